library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__dlclkp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * Clock gate, against CLK's rising edge (which closes its latch), per data edge: an enable
     *   rising before the edge must give a whole GCLK pulse (GCLK 50% within 1.10x the CLK->GCLK
     *   delay with the enable held high, not back through 50%, within 10% of the rail at the end);
     *   falling, no GCLK above 10% of the swing. Hold keeps the pulse the old enable chose.
     * min_pulse_width of CLK: high, the enable high, a whole GCLK pulse that ends low; low, the
     *   enable changed while CLK is high, the latch takes it (a whole GCLK pulse after CLK rises, or
     *   GCLK below 10% of the swing by the end of CLK's rise and no rise through 10% after CLK
     *   falls); both with the ramp bound below.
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
     * Constraint and pulse-width benches load the watched output with 0.00336862 pF;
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
    default_operating_conditions : "tt_085C_1v50";
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.5000000000);
    voltage_map("LOWLVPWR", 1.5000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    voltage_map("VPWRIN", 1.5000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 85.0000000000;
    nom_voltage : 1.5000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    operating_conditions ("tt_085C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 85.0000000000;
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
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5168000000;
        cell_footprint : "sky130_fd_sc_hd__dlclkp";
        clock_gating_integrated_cell : "latch_posedge";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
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
            clock_gate_clock_pin : "true";
            capacitance : 0.0023659652;
            rise_capacitance : 0.0024477111;
            fall_capacitance : 0.0022842193;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1497364955, 0.5000000000, 1.5000000000");
                    values("0.2226371705, 0.2503420758, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0842063766, 0.5000000000, 1.5000000000");
                    values("0.1299479167, 0.1411252110, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011754480;
            rise_capacitance : 0.0012156383;
            fall_capacitance : 0.0011352577;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1618489583, 0.2540427083, 0.3362364583, 0.4714953869, 0.5827543155", \
                        "0.1202809902, 0.2122302083, 0.2948283184, 0.4285872470, 0.5385605655", \
                        "0.0907130220, 0.1824177083, 0.2654201785, 0.3996791071, 0.5103668155", \
                        "0.0462239583, 0.1381661446, 0.2215614583, 0.3578517592, 0.4680793155", \
                        "-0.0167107355, 0.0787314508, 0.1619392141, 0.2987295150, 0.4100545725", \
                        "-0.0575454294, 0.0393967569, 0.1237920706, 0.2609660660, 0.3723099277");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1233843727, 0.1660172653, 0.2026501578, 0.2351863119, 0.2617224660, 0.3482587095, 0.4107949529", \
                        "0.0773756164, 0.1193264171, 0.1569710925, 0.1888439312, 0.2158875862, 0.3022496972, 0.3628892568", \
                        "0.0586333584, 0.0999323801, 0.1352920271, 0.1655515504, 0.1919110738, 0.2743406849, 0.3349835606", \
                        "0.0478615882, 0.0879906335, 0.1201803042, 0.1481399928, 0.1721996815, 0.2512215519, 0.3092721684", \
                        "0.0509813146, 0.0903603599, 0.1218000306, 0.1485097193, 0.1713194079, 0.2460787783, 0.3010560503", \
                        "0.0681010411, 0.1068449034, 0.1376493911, 0.1639942627, 0.1864391344, 0.2604503778, 0.3144616212");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1437254159, -0.2358764479, -0.3160274800, -0.4453826347, -0.5491221781", \
                        "-0.0732782803, -0.1654293124, -0.2475803445, -0.3811854992, -0.4901750425", \
                        "-0.0268311448, -0.1199821768, -0.2031332089, -0.3387389929, -0.4492279069", \
                        "0.0364394440, -0.0605429979, -0.1445185921, -0.2813743762, -0.3921201379", \
                        "0.0757100328, -0.0241038191, -0.1079176709, -0.2441247235, -0.3550123689");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0574707031, -0.1360488281, -0.1926269531, -0.2726196189, -0.3286122848", \
                        "-0.0347050781, -0.1076582031, -0.1606113281, -0.2371039939, -0.2905966598", \
                        "-0.0269394531, -0.0972675781, -0.1465957031, -0.2195883689, -0.2725810348", \
                        "-0.0184082031, -0.0879863281, -0.1325644531, -0.2015571189, -0.2525497848", \
                        "-0.0143922592, -0.0822203842, -0.1245485092, -0.1877911751, -0.2360338409", \
                        "-0.0183763154, -0.0844544404, -0.1275325654, -0.1880252312, -0.2325178970");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.1529030000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0883264242, 0.0957179281, 0.1099932343, 0.1383008026, 0.2020999959, 0.3627583589, 0.7785274039", \
                        "0.0941385588, 0.1014959076, 0.1157634749, 0.1440807182, 0.2078786735, 0.3685270075, 0.7842899300", \
                        "0.1081845048, 0.1155525603, 0.1297745393, 0.1580145563, 0.2217852186, 0.3824244473, 0.7981811053", \
                        "0.1415358049, 0.1488352301, 0.1630495701, 0.1915148386, 0.2555270273, 0.4161300203, 0.8318735471", \
                        "0.2147981671, 0.2226317644, 0.2375419706, 0.2665403422, 0.3307941471, 0.4919780267, 0.9077627434", \
                        "0.3362943599, 0.3464513962, 0.3644255547, 0.3968530998, 0.4640551717, 0.6265962436, 1.0529505391", \
                        "0.5233780357, 0.5377322852, 0.5620283659, 0.6014659437, 0.6736359689, 0.8379682846, 1.2676423761");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0880301909, 0.0990588860, 0.1226243852, 0.1767320154, 0.3116271275, 0.6592251344, 1.5605508729", \
                        "0.0930198865, 0.1040303795, 0.1275701090, 0.1816881682, 0.3166039326, 0.6641976854, 1.5655063337", \
                        "0.1030501903, 0.1140757267, 0.1376638518, 0.1917985442, 0.3267290098, 0.6743677113, 1.5756816612", \
                        "0.1256635132, 0.1366700613, 0.1601133110, 0.2140955621, 0.3491293003, 0.6967987201, 1.5981513315", \
                        "0.1695832462, 0.1813439725, 0.2056354350, 0.2602881014, 0.3958275608, 0.7433373428, 1.6446699163", \
                        "0.2396009093, 0.2531054098, 0.2793626709, 0.3351376078, 0.4712165853, 0.8214613765, 1.7315889818", \
                        "0.3328536074, 0.3510813689, 0.3830417250, 0.4425839748, 0.5790019727, 0.9278624409, 1.8357633607");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0156795247, 0.0208914624, 0.0330198150, 0.0628909068, 0.1421696733, 0.3544583581, 0.9089305568", \
                        "0.0157556367, 0.0211446408, 0.0330935008, 0.0629842251, 0.1421805719, 0.3544684579, 0.9089322283", \
                        "0.0157747762, 0.0210448291, 0.0332853814, 0.0634394061, 0.1423380286, 0.3545221820, 0.9089611732", \
                        "0.0158746208, 0.0210469763, 0.0334496842, 0.0634442929, 0.1426118522, 0.3546711091, 0.9090735440", \
                        "0.0184270625, 0.0235177405, 0.0355911009, 0.0647620844, 0.1441469034, 0.3565753397, 0.9094182620", \
                        "0.0272982879, 0.0327047162, 0.0441933025, 0.0722875716, 0.1478829708, 0.3596174480, 0.9125640258", \
                        "0.0434844386, 0.0500830385, 0.0623218147, 0.0883710376, 0.1592575620, 0.3637888390, 0.9184693270");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0226853471, 0.0331719643, 0.0598863183, 0.1313922930, 0.3213712217, 0.8165415734, 2.1019377529", \
                        "0.0227573959, 0.0332150126, 0.0599377948, 0.1314106401, 0.3213806453, 0.8165457499, 2.1019380282", \
                        "0.0227397968, 0.0332843394, 0.0601047825, 0.1315424400, 0.3214100981, 0.8165536601, 2.1019335413", \
                        "0.0230346490, 0.0334089590, 0.0601334338, 0.1315686719, 0.3214454559, 0.8166940923, 2.1019539969", \
                        "0.0257003020, 0.0360900235, 0.0622388918, 0.1326635372, 0.3220225610, 0.8173086400, 2.1022572695", \
                        "0.0320644664, 0.0420850277, 0.0671960537, 0.1353110059, 0.3233526146, 0.8176363141, 2.1032288966", \
                        "0.0473591737, 0.0579195144, 0.0807207035, 0.1428497844, 0.3256483204, 0.8197850896, 2.1047920446");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
