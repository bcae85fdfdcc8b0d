library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__dlclkp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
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
            capacitance : 0.0024281686;
            rise_capacitance : 0.0024987193;
            fall_capacitance : 0.0023576179;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1082020780, 0.5000000000, 1.5000000000");
                    values("0.1547209644, 0.1811180466, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0559514348, 0.5000000000, 1.5000000000");
                    values("0.0918619792, 0.0940336414, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0012164436;
            rise_capacitance : 0.0012665953;
            fall_capacitance : 0.0011662919;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1124423797, 0.2640048797, 0.3792229919, 0.4764411042", \
                        "0.0865329534, 0.2375954534, 0.3511885656, 0.4461433757", \
                        "0.0706235271, 0.2231860271, 0.3371541394, 0.4328456473", \
                        "0.0528046746, 0.2063671746, 0.3220852868, 0.4178033991", \
                        "0.0398709743, 0.1964334743, 0.3126515866, 0.4088696988", \
                        "0.0429372740, 0.2004997740, 0.3162178863, 0.4139359985");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0866405335, 0.1185753679, 0.1424596323, 0.1597970246, 0.1731344169, 0.1910595866, 0.2029847563, 0.2109099260, 0.2148350957", \
                        "0.0571364862, 0.0897510699, 0.1127228654, 0.1293311108, 0.1420067699, 0.1602340506, 0.1707790692, 0.1777334681, 0.1806682140", \
                        "0.0568704869, 0.0876210810, 0.1092336270, 0.1250389612, 0.1366967670, 0.1533673367, 0.1643202625, 0.1694804504, 0.1729937579", \
                        "0.0731004404, 0.1024591336, 0.1226797787, 0.1375432122, 0.1482591171, 0.1648912649, 0.1738057687, 0.1793525346, 0.1812524202", \
                        "0.1819496419, 0.2099608483, 0.2288340066, 0.2435199269, 0.2540583187, 0.2694154664, 0.2790549702, 0.2843767361, 0.2860516218");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1022481114, -0.1848574864, -0.2514668614, -0.3594418805, -0.4493168996", \
                        "-0.0567918614, -0.1411593716, -0.2104768818, -0.3249519009, -0.4193269200", \
                        "-0.0372356114, -0.1223612568, -0.1934869022, -0.3086013354, -0.4053369404", \
                        "-0.0278678085, -0.1179934539, -0.1881190994, -0.3043922783, -0.4019691376");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0386718750, -0.0936875000, -0.1207031250, -0.1454397321, -0.1521763393", \
                        "-0.0288671875, -0.0757578125, -0.1001484375, -0.1220100446, -0.1263716518", \
                        "-0.0300625000, -0.0748281250, -0.0965937500, -0.1165803571, -0.1205669643", \
                        "-0.0394531250, -0.0809687500, -0.1004843750, -0.1177209821, -0.1209575893", \
                        "-0.0665471939, -0.1065628189, -0.1235784439, -0.1383150510, -0.1400516582", \
                        "-0.0996412628, -0.1391568878, -0.1546725128, -0.1679091199, -0.1691457270");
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
                    values("0.0652487848, 0.0707465152, 0.0813303277, 0.1021934103, 0.1487258034, 0.2654190267, 0.5674249260", \
                        "0.0707673047, 0.0762610760, 0.0867990304, 0.1076698746, 0.1541994014, 0.2708856164, 0.5728878370", \
                        "0.0841861608, 0.0896729336, 0.1002151187, 0.1210545008, 0.1675525904, 0.2842290790, 0.5862327676", \
                        "0.1160374526, 0.1214727900, 0.1320041490, 0.1529723519, 0.1995746223, 0.3158393745, 0.6178297409", \
                        "0.1771325954, 0.1836717354, 0.1954433540, 0.2176581194, 0.2653253932, 0.3833177200, 0.6834505929", \
                        "0.2745583794, 0.2833841732, 0.2985436780, 0.3239192577, 0.3737222479, 0.4922429153, 0.7899752788", \
                        "0.4313908128, 0.4434299554, 0.4639304895, 0.4963497162, 0.5511376469, 0.6708268947, 0.9751611337");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0619089897, 0.0701067550, 0.0879191901, 0.1293758391, 0.2330117505, 0.4998685556, 1.1916743994", \
                        "0.0656602252, 0.0738769090, 0.0917188092, 0.1331473586, 0.2367996747, 0.5036620125, 1.1954617385", \
                        "0.0735253951, 0.0817293088, 0.0995056644, 0.1410244516, 0.2447556713, 0.5116694226, 1.2034843958", \
                        "0.0900665208, 0.0984870630, 0.1164143356, 0.1578639359, 0.2617673637, 0.5291629532, 1.2210821516", \
                        "0.1154480641, 0.1245357567, 0.1431861423, 0.1850785814, 0.2893920773, 0.5571167331, 1.2499376623", \
                        "0.1429223639, 0.1539379342, 0.1745677443, 0.2174436630, 0.3216946698, 0.5904266212, 1.2784774776", \
                        "0.1522663696, 0.1671836275, 0.1934160394, 0.2401584025, 0.3447412672, 0.6126816093, 1.3060876311");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0117800941, 0.0154926262, 0.0240813815, 0.0453506045, 0.1017988372, 0.2535367474, 0.6504697261", \
                        "0.0118278710, 0.0156246122, 0.0243579110, 0.0454805352, 0.1018462127, 0.2535531708, 0.6504728274", \
                        "0.0118374623, 0.0156660839, 0.0244703881, 0.0460247756, 0.1020210987, 0.2536098289, 0.6504995186", \
                        "0.0119959380, 0.0157128513, 0.0243995282, 0.0461103473, 0.1022947449, 0.2539698534, 0.6506739531", \
                        "0.0163359562, 0.0199512703, 0.0281412686, 0.0482515349, 0.1043065700, 0.2551871687, 0.6517935631", \
                        "0.0245516680, 0.0288967392, 0.0369538385, 0.0554988963, 0.1080827649, 0.2575762406, 0.6541726727", \
                        "0.0372918528, 0.0429987751, 0.0528029061, 0.0709409321, 0.1181403491, 0.2623722875, 0.6536218438");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0165550939, 0.0244874581, 0.0450004007, 0.0999925957, 0.2458256939, 0.6256168246, 1.6114687013", \
                        "0.0165321439, 0.0246134709, 0.0451066406, 0.1000317652, 0.2458360422, 0.6256169919, 1.6114711635", \
                        "0.0166582529, 0.0246337804, 0.0450762795, 0.1001374649, 0.2459158032, 0.6256515229, 1.6114662878", \
                        "0.0176167605, 0.0255770450, 0.0456948200, 0.1003285490, 0.2460354392, 0.6258034537, 1.6115267852", \
                        "0.0202849799, 0.0280834130, 0.0477830895, 0.1014554281, 0.2464094241, 0.6262696148, 1.6119331833", \
                        "0.0270274284, 0.0344896474, 0.0527472575, 0.1038250293, 0.2474565801, 0.6271326831, 1.6129044557", \
                        "0.0390594940, 0.0481228914, 0.0655365517, 0.1111163355, 0.2494000653, 0.6274157448, 1.6135001674");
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
