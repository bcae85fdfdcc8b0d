library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T18:22:08Z-d8d3ba665e86-7cores.
     * Stamp: source 94b4736ddd9f1fceb7e32da742bff9e1, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK
     *   rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's
     *   own levels when they do, else the nearest levels that do), stays high 0.5 ns and falls;
     *   the inputs then move to the point's levels. Inputs a when leaves free are held low.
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
     *   high, the data set 1 ns before CLK rises, Q takes it within 1.10x the wide-pulse CLK->Q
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
     * Between grid points, a setup or hold table is checked at the gate's points against its 8 ps
     *   bound by two runs at its value plus and minus 8 ps; where they do not bracket the threshold,
     *   the point is searched to 1 ps, and its error decides refinement.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00349805 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
     * Left out: D/CLK/setup_rising/DE (rise_constraint worst 9.0 ps between grid points after refinement).
     * Left out: DE/CLK/setup_rising/D&!Q (rise_constraint worst 8.9 ps between grid points after refinement).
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
                    index_1("0.0100000000, 0.0940418510, 0.5000000000, 1.5000000000");
                    values("0.1567364184, 0.1689632827, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1151193312, 0.5000000000, 1.5000000000");
                    values("0.1918655520, 0.1918655520, 0.8333333333, 2.5000000000");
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
                timing_type : "hold_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1059285584, -0.2897520964, -0.5217558570", \
                        "-0.0543660584, -0.2421895964, -0.4933717146", \
                        "-0.0500864665, -0.2369600046, -0.4931421227");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0454457206, -0.1198194159, -0.1402408554, -0.1546622949, -0.1883435252, -0.2000247554", \
                        "-0.0342769307, -0.0976506260, -0.1170220655, -0.1304435050, -0.1638872353, -0.1763309655", \
                        "-0.0371081408, -0.0994818360, -0.1168532756, -0.1303247151, -0.1645309453, -0.1787371756", \
                        "-0.0432117498, -0.1055839910, -0.1228960555, -0.1363081200, -0.1700143503, -0.1842205806", \
                        "-0.0523153588, -0.1146861459, -0.1319388354, -0.1452915250, -0.1779977552, -0.1937039855", \
                        "-0.0629189678, -0.1251710049, -0.1423056715, -0.1555403380, -0.1887465683, -0.2044527985", \
                        "-0.0755225768, -0.1376558639, -0.1546725075, -0.1677891511, -0.2009953813, -0.2162016116");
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
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.1285654797, -0.2993589079, -0.5360840621", \
                        "-0.0688464065, -0.2426898347, -0.4874831770", \
                        "-0.0613426379, -0.2361442560, -0.4809375982");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0667154948, -0.1271529948, -0.1473717448, -0.1635904948, -0.2062550356, -0.2269195764", \
                        "-0.0485123698, -0.1071998698, -0.1255436198, -0.1408873698, -0.1803019106, -0.1997164514", \
                        "-0.0503092448, -0.1092467448, -0.1277154948, -0.1421842448, -0.1813487856, -0.2005133264", \
                        "-0.0583840216, -0.1161965216, -0.1348527716, -0.1495090216, -0.1876735624, -0.2063381032", \
                        "-0.0674587984, -0.1261462984, -0.1449900484, -0.1598337984, -0.1964983392, -0.2161628800", \
                        "-0.0800335751, -0.1385960751, -0.1561273251, -0.1706585751, -0.2078231160, -0.2274876568", \
                        "-0.0926083519, -0.1510458519, -0.1692646019, -0.1834833519, -0.2206478928, -0.2398124336");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    values("0.0951985677, 0.1933235677, 0.2243860677, 0.2514485677, 0.4203261187", \
                        "0.0795579427, 0.1719329427, 0.2031204427, 0.2303079427, 0.3981854937", \
                        "0.0819173177, 0.1725423177, 0.2038548177, 0.2311673177, 0.3980448687", \
                        "0.0960056468, 0.1863806468, 0.2175681468, 0.2447556468, 0.4121331978", \
                        "0.1180939759, 0.2092189759, 0.2397814759, 0.2663439759, 0.4342215269");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1891680454, 0.2286930454, 0.2382180454, 0.2403304163, 0.2384427871, 0.2336051580, 0.2267675289", \
                        "0.1514542245, 0.1923479745, 0.2012417245, 0.2030165953, 0.2008414662, 0.1955927655, 0.1886926364", \
                        "0.1357404036, 0.1770029036, 0.1862654036, 0.1877527744, 0.1853401453, 0.1800289446, 0.1734148871", \
                        "0.1260765826, 0.1657460293, 0.1758772793, 0.1775521502, 0.1753270211, 0.1699283204, 0.1632267628", \
                        "0.1184127617, 0.1589509584, 0.1684127617, 0.1702751326, 0.1682375035, 0.1627513027, 0.1559622452", \
                        "0.1075310375, 0.1480692342, 0.1575310375, 0.1591434084, 0.1568557793, 0.1519681501, 0.1454290926", \
                        "0.1146493133, 0.1541875100, 0.1646493133, 0.1660116842, 0.1634740550, 0.1588364259, 0.1521987968");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.0909811340, -0.1881248393, -0.2472311340, -0.4153274350", \
                        "-0.0784811340, -0.1690998393, -0.2276811340, -0.3948274350", \
                        "-0.0929760319, -0.1835760319, -0.2411573267, -0.4093036277", \
                        "-0.1154709299, -0.2060709299, -0.2646709299, -0.4318172309");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    values("-0.1578613281, -0.1974707031, -0.2032753906, -0.2070800781, -0.1950265067", \
                        "-0.1122207031, -0.1528300781, -0.1586347656, -0.1614394531, -0.1493858817", \
                        "-0.0945800781, -0.1341894531, -0.1409941406, -0.1437988281, -0.1317452567", \
                        "-0.0827729990, -0.1226323740, -0.1285620615, -0.1324917490, -0.1204381776", \
                        "-0.0849659200, -0.1260752950, -0.1316299825, -0.1351846700, -0.1231310985");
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
