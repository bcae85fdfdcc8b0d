library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK
     *   rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's
     *   own levels when they do, else the nearest levels that do), stays high 0.5 ns and falls;
     *   the inputs then move to the point's levels. Inputs a when leaves free are held low.
     *   A setup, hold or pulse-width point holds those levels 2 ns before its first measured
     *   ramp.
     * CLK->Q (rising_edge, non_unate): the input a side state leaves free starts at the level that
     *   stores 0 and moves to store 1 (its ramp ending 1 ns before CLK's starts; Q rises), then
     *   back before the next rise (Q falls); each entry of each table the slowest of the side states:
     *     DE (D toggles).
     * Setup and hold (setup_rising, hold_rising), per data edge, the side pins at the when's levels,
     *   Q0 the when's Q, else what the old levels (setup) or the new levels (hold) store. The
     *   sampled value is what the new levels (setup) or the old levels (hold) store with IQ = Q0.
     *   When it differs from Q0, Q must take it with CLK->Q at most 1.10x the reference, not back
     *   through 50%, within 10% of the rail at the end; when it equals Q0, Q stays with
     *   no excursion above 10% of the swing. Reference: the pin's edge 2 ns beyond the ramps
     *   on the check's side of CLK (before for setup, after for hold), else the arc's other edge so,
     *   else either edge on the other side, the first that changes Q; it ramps at the slew below.
     * min_pulse_width of CLK, the data written under the arc's side, per data edge, the greater:
     *   high, the data set 2 ns before CLK rises, Q takes it within 1.10x the wide-pulse CLK->Q
     *   and keeps it after CLK falls; low, the data changed while CLK is high, Q takes it within 1.10x
     *   the wide-low-pulse CLK->Q after CLK rises and keeps it.
     *   No full-swing pulse is narrower than its ramp (slew / 0.6); where that bound passes it is
     *   the value.
     * Constraints are searched to a bracket of 1 ps, each entry from a seed: a table's first entry
     *   from the whole window; on the kit's grid the plane through the three neighbours before it
     *   (+-2 ps), in its first row or column the line through the entries before it (+-50 ps); on a
     *   refined grid the table before the round, interpolated, plus its neighbours' residuals
     *   (+-1 ps). Both ends are checked first and widened by doubling, a bounded number of times, then
     *   halving, or Brent's method on the measured margin (pushout or excursion against its limit)
     *   where both ends have one, with at most one step more than halving; then a probe 5 ps to the
     *   passing side (monotonicity). A pulse width's later data edge is tried at the value so far and
     *   5 ps beyond, and searched only where it fails there.
     * Between grid points, a setup or hold table is checked against its 8 ps bound by two runs at its
     *   value plus and minus 8 ps; where they do not bracket the threshold, the point is searched to
     *   1 ps and has its error. Refinement points (the centre of every grid cell and the middle of
     *   every cell edge; delay and slew: the middles of picked intervals, crossed and on the outer grid
     *   lines) grow the grid; held-out points (a third of each interval on every grid line, (1/3, 2/3)
     *   in each cell) then judge the finished table once. A pulse width's knee, where its width meets
     *   the ramp bound, is an index searched until its entry lies within 1 ps of its own bound.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00349805 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables gain index points where they miss their bound at their refinement points
     *   (up to 9 points an axis, no round limit below that), then are checked once at held-out points
     *   at the whole bound; an arc that misses there is not written.
     */
    technology("cmos");
    delay_model : "table_lookup";
    bus_naming_style : "%s[%d]";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    revision : 1.0000000000;
    default_cell_leakage_power : 0.0000000000;
    default_fanout_load : 1.0000000000;
    default_inout_pin_cap : 0.0000000000;
    default_input_pin_cap : 0.0000000000;
    default_max_transition : 1.5000000000;
    default_output_pin_cap : 0.0000000000;
    default_leakage_power_density : 0.0000000000;
    default_operating_conditions : "tt_025C_1v80";
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
        tree_type : "balanced_tree";
    }
    power_lut_template ("power_inputs_1") {
        variable_1 : "input_transition_time";
        index_1("1, 2, 3, 4, 5, 6, 7");
    }
    power_lut_template ("power_outputs_1") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("constraint_3_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2, 3");
    }
    lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }
    lu_table_template ("driver_waveform_template") {
        variable_1 : "input_net_transition";
        variable_2 : "normalized_voltage";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224745000, 0.2823108000, 0.5000000000, 0.6507428000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 0.0192088333, 0.0384176667", \
            "0.0000000000, 0.0442774167, 0.0885548333", \
            "0.0000000000, 0.1020620833, 0.2041241667", \
            "0.0000000000, 0.2352590000, 0.4705180000", \
            "0.0000000000, 0.4166666667, 0.8333333333", \
            "0.0000000000, 0.5422856667, 1.0845713333", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        area : 30.0288000000;
        cell_footprint : "sky130_fd_sc_hd__edfxtp";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            next_state : "(D&DE) | (IQ&!DE)";
            clocked_on : "CLK";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
            related_bias_pin : "VNB";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
            physical_connection : "device_layer";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
            related_bias_pin : "VPB";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            capacitance : 0.0012491010;
            rise_capacitance : 0.0013199877;
            fall_capacitance : 0.0011782144;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1035726231, 0.5000000000, 1.5000000000");
                    values("0.1569062051, 0.1734022885, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1097131951, 0.5000000000, 1.5000000000");
                    values("0.1918319736, 0.1836365751, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0007908664;
            rise_capacitance : 0.0007335066;
            fall_capacitance : 0.0008482263;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1666828395, 0.2123287102, 0.2639745809, 0.3136204517, 0.3572663224, 0.5011146915, 0.5620137239, 0.6169127562", \
                        "0.1291141299, 0.1747664378, 0.2263357443, 0.2761242352, 0.3198519872, 0.4652210136, 0.5260441673, 0.5815512438", \
                        "0.1136454203, 0.1592626646, 0.2107969076, 0.2606780188, 0.3044591300, 0.4503074991, 0.5115646925, 0.5678417224", \
                        "0.0958524927, 0.1415884871, 0.1932414800, 0.2433637279, 0.2873859757, 0.4326321265, 0.4943223497, 0.5510324095", \
                        "0.0846068751, 0.1315928695, 0.1824958624, 0.2313681102, 0.2751403580, 0.4201365088, 0.4822267320, 0.5393367918", \
                        "0.0914612574, 0.1371972518, 0.1888502447, 0.2374724926, 0.2809947404, 0.4245616206, 0.4865914791, 0.5436411742");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0718386730, 0.1440886730, 0.1843386730, 0.2290919315, 0.2414685608, 0.2498451901", \
                        "0.0529136730, 0.1215949230, 0.1593252031, 0.2000736756, 0.2115163755, 0.2196444155", \
                        "0.0499886730, 0.1170011730, 0.1527561611, 0.1920094197, 0.2029911901, 0.2109189606", \
                        "0.0521386730, 0.1179136730, 0.1516886730, 0.1894419315, 0.2008455608, 0.2071951901", \
                        "0.0687116322, 0.1346491322, 0.1666866322, 0.2024398907, 0.2123435200, 0.2191931493", \
                        "0.0931845913, 0.1588962021, 0.1897845913, 0.2245378499, 0.2344414792, 0.2412911085");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1077908808, -0.2909792809, -0.4205641051, -0.5228990092", \
                        "-0.0713401636, -0.2586810515, -0.3947592417, -0.5025875117", \
                        "-0.0562283808, -0.2443828221, -0.3831923435, -0.4942760143", \
                        "-0.0471455467, -0.2342999880, -0.3760090841, -0.4898552549", \
                        "-0.0500627126, -0.2382171539, -0.3800330712, -0.4951603461");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0544553558, -0.1212743885, -0.1560934212, -0.1885144185, -0.2010180445", \
                        "-0.0391597872, -0.1036038199, -0.1360541645, -0.1687251618, -0.1809287878", \
                        "-0.0357642186, -0.0998332513, -0.1319149079, -0.1648359052, -0.1778395312", \
                        "-0.0370983292, -0.1004173619, -0.1317363946, -0.1650616382, -0.1786610179", \
                        "-0.0524265569, -0.1152455896, -0.1460646223, -0.1786398659, -0.1944892456", \
                        "-0.0757547845, -0.1380738172, -0.1683928500, -0.2014051616, -0.2163174732");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0024548813;
            rise_capacitance : 0.0024990414;
            fall_capacitance : 0.0024107211;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1390625000, 0.2300000000, 0.3109375000, 0.4422420281, 0.5515465561", \
                        "0.0952031250, 0.1866406250, 0.2680781250, 0.4016326531, 0.5121871811", \
                        "0.0773437500, 0.1692812500, 0.2512187500, 0.3850232781, 0.4968278061", \
                        "0.0663498087, 0.1585373087, 0.2397248087, 0.3745293367, 0.4863338648", \
                        "0.0693558673, 0.1627933673, 0.2442308673, 0.3780353954, 0.4898399235");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0739169652, 0.1347880795, 0.1725741738, 0.2166071547, 0.2299096411, 0.2392121275", \
                        "0.0549146751, 0.1139670394, 0.1495767162, 0.1909722992, 0.2035805198, 0.2116915945", \
                        "0.0519123851, 0.1110459993, 0.1451734973, 0.1853777354, 0.1972715443, 0.2051250616", \
                        "0.0539078049, 0.1127114092, 0.1456150135, 0.1852765046, 0.1961273960, 0.2049379957", \
                        "0.0705402944, 0.1289438987, 0.1618475030, 0.2005089941, 0.2108598855, 0.2191704852", \
                        "0.0952727838, 0.1531263881, 0.1869799924, 0.2236881570, 0.2350157117, 0.2423029747");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1299479167, -0.3009384990, -0.4295419022, -0.5366736792", \
                        "-0.0869974590, -0.2604630413, -0.3932200101, -0.5025053526", \
                        "-0.0699470013, -0.2439875836, -0.3773285873, -0.4883370261", \
                        "-0.0617449266, -0.2367855089, -0.3698168388, -0.4821349513");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0667154948, -0.1275436198, -0.1643717448, -0.2060522295, -0.2277327142", \
                        "-0.0505592448, -0.1106373698, -0.1449654948, -0.1850209795, -0.2050764642", \
                        "-0.0484029948, -0.1077311198, -0.1415592448, -0.1799897295, -0.2004202142", \
                        "-0.0510904948, -0.1099186198, -0.1427467448, -0.1809272295, -0.2011077142", \
                        "-0.0678653672, -0.1266934922, -0.1595216172, -0.1969521019, -0.2163825866", \
                        "-0.0926402397, -0.1514683647, -0.1842964897, -0.2209769744, -0.2396574591");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.1031738281, 0.1937832031, 0.2523925781, 0.4202018893", \
                        "0.0816269531, 0.1732363281, 0.2308457031, 0.3986550143", \
                        "0.0820800781, 0.1726894531, 0.2312988281, 0.3991081393", \
                        "0.0963995934, 0.1867589684, 0.2451183434, 0.4129276547", \
                        "0.1187191087, 0.2088284837, 0.2669378587, 0.4347471700");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1901556577, 0.2177091245, 0.2292625913, 0.2359820620, 0.2387015327, 0.2408098522, 0.2389181716, 0.2340764911, 0.2272348105", \
                        "0.1524307366, 0.1812935784, 0.1922940690, 0.1988228862, 0.2015935386, 0.2034180869, 0.2013468214, 0.1960796755, 0.1895969627", \
                        "0.1368058155, 0.1659780323, 0.1771502491, 0.1836260616, 0.1863771719, 0.1880221352, 0.1858754712, 0.1805750766, 0.1740591150", \
                        "0.1190202570, 0.1483942257, 0.1597681945, 0.1660045144, 0.1685161320, 0.1711610953, 0.1680144314, 0.1631397040, 0.1570494098", \
                        "0.1079544980, 0.1373284668, 0.1487024355, 0.1544387554, 0.1584503730, 0.1599703364, 0.1576986724, 0.1521989451, 0.1454836508", \
                        "0.1149887391, 0.1432205834, 0.1554524278, 0.1608308721, 0.1644846141, 0.1663795774, 0.1644829135, 0.1588581861, 0.1520178919");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.0991186912, -0.1893212645, -0.2475238378, -0.4158603532", \
                        "-0.0781283821, -0.1693309554, -0.2274835287, -0.3948700442", \
                        "-0.0790380731, -0.1692406463, -0.2274432196, -0.3957797351", \
                        "-0.0935672939, -0.1838127197, -0.2420152930, -0.4098768085", \
                        "-0.1161822198, -0.2063847931, -0.2645873663, -0.4319738818");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.1584309896, -0.1869856771, -0.1985403646, -0.2076497396, -0.1955961682", \
                        "-0.1127903646, -0.1418450521, -0.1528997396, -0.1630091146, -0.1499555432", \
                        "-0.0951497396, -0.1242044271, -0.1352591146, -0.1443684896, -0.1323149182", \
                        "-0.0823426605, -0.1117723480, -0.1232020355, -0.1325614105, -0.1205078391", \
                        "-0.0829391210, -0.1121813085, -0.1234234960, -0.1331578710, -0.1211042995", \
                        "-0.0855355814, -0.1145902689, -0.1256449564, -0.1357543314, -0.1237007600");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1712140000;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2162359505, 0.2296692641, 0.2539502882, 0.2956528461, 0.3669939249, 0.5095123402, 0.8542531943", \
                        "0.2206976834, 0.2341082999, 0.2583715812, 0.3000721159, 0.3714291312, 0.5139482417, 0.8586878018", \
                        "0.2303124794, 0.2437104514, 0.2678594487, 0.3093316501, 0.3807598223, 0.5232829624, 0.8680006412", \
                        "0.2485342539, 0.2619228458, 0.2861024322, 0.3276861820, 0.3988221142, 0.5414447261, 0.8861147384", \
                        "0.2745099059, 0.2878965413, 0.3120943981, 0.3537592021, 0.4240660593, 0.5738513915, 0.9182187984", \
                        "0.3044707960, 0.3178625795, 0.3421156810, 0.3831962926, 0.4554447355, 0.5978278703, 0.9395347294", \
                        "0.3256405916, 0.3390548919, 0.3631845669, 0.4044269027, 0.4749108817, 0.6217126274, 0.9677732732");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.1413332871, 0.1506771018, 0.1706528752, 0.2165347696, 0.3304591296, 0.6274922910, 1.4115357088", \
                        "0.1460238182, 0.1553883617, 0.1753594859, 0.2212238259, 0.3351362369, 0.6321693469, 1.4162115094", \
                        "0.1569378585, 0.1663057066, 0.1864889266, 0.2322092205, 0.3460797283, 0.6430965289, 1.4271354023", \
                        "0.1771292620, 0.1865361539, 0.2066177015, 0.2533132127, 0.3676077630, 0.6645530374, 1.4485671154", \
                        "0.2038593966, 0.2132293845, 0.2333784904, 0.2796236692, 0.3969724134, 0.7034619538, 1.4871584083", \
                        "0.2330163807, 0.2424340213, 0.2625052100, 0.3090334211, 0.4234995554, 0.7265350928, 1.5037049329", \
                        "0.2468703136, 0.2562669514, 0.2764602028, 0.3227309316, 0.4376884235, 0.7443423712, 1.5325482940");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0351764288, 0.0429511455, 0.0574790103, 0.0849311111, 0.1428409762, 0.2971941681, 0.7347854960", \
                        "0.0352442247, 0.0430059294, 0.0575445698, 0.0850061572, 0.1429014173, 0.2972070443, 0.7347891525", \
                        "0.0352107946, 0.0429957136, 0.0578383145, 0.0852201770, 0.1431722342, 0.2972470836, 0.7348004863", \
                        "0.0352268246, 0.0430178770, 0.0577868060, 0.0854886015, 0.1449257682, 0.2979234728, 0.7349765559", \
                        "0.0352628265, 0.0430075790, 0.0577885432, 0.0854729168, 0.1456509398, 0.3000524136, 0.7357917739", \
                        "0.0353353409, 0.0431608902, 0.0578001046, 0.0858177155, 0.1446761194, 0.2991787582, 0.7399727602", \
                        "0.0353718615, 0.0432293967, 0.0582759574, 0.0862415921, 0.1458727942, 0.3015615145, 0.7367081790");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0190309106, 0.0276367501, 0.0493767118, 0.1079736441, 0.2653511565, 0.6867727959, 1.8035862899", \
                        "0.0193322596, 0.0278319451, 0.0494699806, 0.1080062293, 0.2653663975, 0.6867771736, 1.8035879567", \
                        "0.0191503020, 0.0278112071, 0.0500718403, 0.1081480131, 0.2653845256, 0.6867952955, 1.8035938395", \
                        "0.0193259224, 0.0280461956, 0.0496687175, 0.1083307036, 0.2658305013, 0.6869083449, 1.8035994847", \
                        "0.0193374060, 0.0279180393, 0.0497819204, 0.1082253460, 0.2659157865, 0.6874294909, 1.8037728504", \
                        "0.0193867760, 0.0281070366, 0.0497284038, 0.1084430026, 0.2656006246, 0.6872600936, 1.8053251780", \
                        "0.0192712162, 0.0279757373, 0.0499502411, 0.1086081792, 0.2654830989, 0.6875167781, 1.8051807012");
                }
            }
        }
    }
}
