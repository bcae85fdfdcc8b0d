library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__dlxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * Setup (latch, against the closing edge): the output takes the new value within 1.10x its
     *   delay with the data far before the close (10% pushout) and keeps it after the close.
     * Hold: the output keeps its old value with no glitch above 10% of the swing.
     * min_pulse_width: the narrowest full-swing pulse after which the cell stores and propagates
     *   with at most 10% pushout; no full-swing pulse is narrower than its ramp (slew / 0.6), and
     *   where that bound passes it is the value.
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
     * Constraint and pulse-width benches load the watched output with 0.00342157 pF;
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
    cell ("sky130_fd_sc_hd__dlxtp_1") {
        area : 15.0144000000;
        cell_footprint : "sky130_fd_sc_hd__dlxtp";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        latch ("IQ","IQ_N") {
            data_in : "D";
            enable : "GATE";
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
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0012486283;
            rise_capacitance : 0.0013017044;
            fall_capacitance : 0.0011955523;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.0579214438, 0.1602339599, 0.2312835418, 0.3370070216, 0.4207946775", \
                        "-0.0497157185, 0.0519717976, 0.1214332886, 0.2269192684, 0.3084694243", \
                        "-0.1272790626, -0.0248980136, 0.0435830354, 0.1473696650, 0.2281441711", \
                        "-0.2377958914, -0.1359148424, -0.0675773431, 0.0339592865, 0.1138874590", \
                        "-0.3201437198, -0.2187626708, -0.1512816218, -0.0507685862, 0.0282795139");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2100980811, 0.2752209490, 0.2941845151, 0.3091480811, 0.3338361523, 0.3525242234, 0.3677122945, 0.3789003657", \
                        "0.1642518126, 0.2303166628, 0.2491022800, 0.2644721076, 0.2887161446, 0.3076000035, 0.3223848572, 0.3343071447", \
                        "0.1424055441, 0.2073985414, 0.2261580998, 0.2412214387, 0.2653087892, 0.2839708351, 0.2987926464, 0.3104948078", \
                        "0.1262447963, 0.1895328646, 0.2072619402, 0.2212947963, 0.2442624179, 0.2618047349, 0.2755068173, 0.2860892499", \
                        "0.1260217206, 0.1838345228, 0.2006824996, 0.2138342567, 0.2348018784, 0.2503441953, 0.2620462778, 0.2706287103", \
                        "0.1338986450, 0.1867488289, 0.2021724511, 0.2138998537, 0.2333674753, 0.2474097923, 0.2586118747, 0.2666943073");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0433593750, -0.1485312500, -0.2207031250, -0.3281192602, -0.4115353954", \
                        "0.0626562500, -0.0422656250, -0.1121875000, -0.2183536352, -0.3010197704", \
                        "0.1386718750, 0.0345000000, -0.0356718750, -0.1395880102, -0.2215041454", \
                        "0.2483555485, 0.1446836735, 0.0750117985, -0.0279043367, -0.1078204719", \
                        "0.3320392219, 0.2278673469, 0.1596954719, 0.0577793367, -0.0221367985");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1971679688, -0.2375585938, -0.2639492188, -0.2833398438, -0.2987304688, -0.3429219228, -0.3691133769", \
                        "-0.1501085938, -0.1917492188, -0.2173898438, -0.2367304688, -0.2531210937, -0.2969375478, -0.3242540019", \
                        "-0.1249492188, -0.1668398438, -0.1927304688, -0.2120710938, -0.2275117187, -0.2709531728, -0.2973946269", \
                        "-0.0987304688, -0.1403710938, -0.1660117188, -0.1851023438, -0.2002929688, -0.2419844228, -0.2676758769", \
                        "-0.0632152902, -0.1046059152, -0.1299965402, -0.1485871652, -0.1632777902, -0.2047192443, -0.2291606983", \
                        "-0.0464577009, -0.0879733259, -0.1124889509, -0.1323295759, -0.1472702009, -0.1885866550, -0.2134031091", \
                        "-0.0297001116, -0.0713407366, -0.0969813616, -0.1160719866, -0.1312626116, -0.1724540657, -0.1976455198");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0012274657;
            rise_capacitance : 0.0012939708;
            fall_capacitance : 0.0011609605;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1060205646, 0.5000000000, 1.5000000000");
                    values("0.1790212506, 0.1774821909, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1602270000;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "D";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1947058593, 0.2021883747, 0.2162236862, 0.2446045242, 0.3101296949, 0.4777180960, 0.9154432423", \
                        "0.2001155656, 0.2073112500, 0.2213623034, 0.2497981249, 0.3153879702, 0.4830355618, 0.9207897741", \
                        "0.2140642809, 0.2212617927, 0.2353872194, 0.2641369897, 0.3296881563, 0.4973111840, 0.9350700533", \
                        "0.2472322559, 0.2544317869, 0.2685749627, 0.2971785842, 0.3627089470, 0.5302477782, 0.9680286854", \
                        "0.3087186758, 0.3159381671, 0.3300619197, 0.3586240189, 0.4262899742, 0.5934084783, 1.0310242822", \
                        "0.4064635254, 0.4136860865, 0.4277586602, 0.4565486067, 0.5240054607, 0.7056168487, 1.1377230786", \
                        "0.5593352932, 0.5665559541, 0.5806722894, 0.6093802622, 0.6757448236, 0.8461233924, 1.3409664829");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.3001048135, 0.3100493988, 0.3324050487, 0.3870887904, 0.5270054429, 0.8903403168, 1.8394962560", \
                        "0.3052079345, 0.3151202556, 0.3375069377, 0.3921734082, 0.5320812303, 0.8954117103, 1.8445679965", \
                        "0.3168452330, 0.3268064682, 0.3490858034, 0.4039446454, 0.5438153320, 0.9071296932, 1.8562750901", \
                        "0.3385042051, 0.3484764287, 0.3709772380, 0.4261193449, 0.5698302550, 0.9330470303, 1.8821555279", \
                        "0.3716255511, 0.3816017545, 0.4040497964, 0.4589809346, 0.6011164199, 0.9711478911, 1.9201521636", \
                        "0.4178827951, 0.4278661816, 0.4502425155, 0.5053169290, 0.6464582350, 1.0182550820, 1.9506944114", \
                        "0.4727682005, 0.4827396594, 0.5051707254, 0.5600824853, 0.7007368046, 1.0726282495, 1.9862462517");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0141415089, 0.0193776198, 0.0316257623, 0.0622276030, 0.1446297976, 0.3667173642, 0.9506634596", \
                        "0.0142114941, 0.0196302447, 0.0317673717, 0.0623058888, 0.1446626265, 0.3667196235, 0.9506672186", \
                        "0.0142987578, 0.0195070984, 0.0318519126, 0.0627614206, 0.1447976454, 0.3667770055, 0.9506915637", \
                        "0.0141648847, 0.0195077035, 0.0319201023, 0.0630504093, 0.1456339259, 0.3668816757, 0.9507887875", \
                        "0.0142372825, 0.0196264124, 0.0319275798, 0.0624691001, 0.1458799891, 0.3688217582, 0.9514041092", \
                        "0.0142487323, 0.0196723827, 0.0318784891, 0.0625702697, 0.1460116570, 0.3700196558, 0.9522144482", \
                        "0.0143272621, 0.0197098730, 0.0319961353, 0.0630677768, 0.1455736717, 0.3690207132, 0.9604812813");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0203103318, 0.0303551246, 0.0576270727, 0.1321382896, 0.3294670729, 0.8466534596, 2.2001435882", \
                        "0.0204088677, 0.0304202943, 0.0577011467, 0.1321686566, 0.3294685195, 0.8466509575, 2.2001385847", \
                        "0.0203529755, 0.0304014513, 0.0578153099, 0.1323095473, 0.3294835711, 0.8466802544, 2.2001365405", \
                        "0.0203506996, 0.0303797268, 0.0577751630, 0.1323416862, 0.3297207689, 0.8467119892, 2.2001893464", \
                        "0.0204115225, 0.0304736162, 0.0576596683, 0.1322543684, 0.3300069101, 0.8471114444, 2.2004062981", \
                        "0.0204249077, 0.0304291135, 0.0577262969, 0.1323786924, 0.3299916451, 0.8480942227, 2.2012750180", \
                        "0.0203809800, 0.0304324746, 0.0577496764, 0.1322485634, 0.3297743733, 0.8474693231, 2.2014923828");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2069804549, 0.2142356892, 0.2283122276, 0.2566852362, 0.3221338142, 0.4895803442, 0.9271181687", \
                        "0.2122814703, 0.2195220912, 0.2336065744, 0.2619755589, 0.3274171860, 0.4948591789, 0.9323892664", \
                        "0.2247633350, 0.2320412170, 0.2462444950, 0.2747896618, 0.3401930226, 0.5076087040, 0.9451388257", \
                        "0.2507942405, 0.2580724994, 0.2723362745, 0.3010084660, 0.3671389846, 0.5344298574, 0.9719164361", \
                        "0.2918947814, 0.2991716018, 0.3132973276, 0.3421390151, 0.4090791986, 0.5820020436, 1.0193461363", \
                        "0.3520939262, 0.3593750458, 0.3735558503, 0.4021352862, 0.4689716010, 0.6427016607, 1.0991959820", \
                        "0.4289322591, 0.4362147011, 0.4503690211, 0.4790828518, 0.5453659500, 0.7137816367, 1.1875431331");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2684785804, 0.2784700624, 0.3008769616, 0.3555724614, 0.4954956611, 0.8588285855, 1.8079784679", \
                        "0.2737463292, 0.2837180414, 0.3061006415, 0.3607825374, 0.5006951253, 0.8640273707, 1.8131763995", \
                        "0.2851858635, 0.2951974865, 0.3177193297, 0.3727801893, 0.5126542038, 0.8759659978, 1.8251084037", \
                        "0.3097451440, 0.3197544340, 0.3422530354, 0.3968350309, 0.5377803701, 0.9010299411, 1.8501706294", \
                        "0.3515173122, 0.3615378119, 0.3839821949, 0.4391830411, 0.5802877530, 0.9494832708, 1.8983753555", \
                        "0.4150042965, 0.4250165144, 0.4475407549, 0.5022005235, 0.6433965321, 1.0167762870, 1.9651707027", \
                        "0.5048545262, 0.5148903214, 0.5373744233, 0.5923282802, 0.7335602987, 1.0983207258, 2.0169006685");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0145040042, 0.0196168181, 0.0317664745, 0.0622900848, 0.1446434554, 0.3667170543, 0.9506624776", \
                        "0.0146616009, 0.0196663648, 0.0319943397, 0.0623630845, 0.1446643338, 0.3667305385, 0.9506649137", \
                        "0.0146698266, 0.0198741232, 0.0322374823, 0.0628308037, 0.1448124391, 0.3667802465, 0.9506916990", \
                        "0.0145321048, 0.0197364851, 0.0322475951, 0.0628193601, 0.1457528316, 0.3670235863, 0.9507318368", \
                        "0.0146687871, 0.0197653596, 0.0319834717, 0.0631552066, 0.1454476661, 0.3680219259, 0.9514714427", \
                        "0.0145913571, 0.0197078889, 0.0321042473, 0.0628013280, 0.1448815871, 0.3691783476, 0.9543140472", \
                        "0.0146416477, 0.0198504789, 0.0321143203, 0.0630081690, 0.1455459592, 0.3689072026, 0.9552342163");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0203029481, 0.0304391906, 0.0576906838, 0.1321515054, 0.3294650934, 0.8466539218, 2.2001434407", \
                        "0.0203260300, 0.0305314018, 0.0577696994, 0.1321712383, 0.3294752466, 0.8466573163, 2.2001455102", \
                        "0.0204524466, 0.0305635531, 0.0578523987, 0.1323288792, 0.3294927669, 0.8466819523, 2.2001498527", \
                        "0.0203664189, 0.0305235947, 0.0578566799, 0.1322941985, 0.3296464092, 0.8468105641, 2.2001977702", \
                        "0.0204175933, 0.0305629202, 0.0577901536, 0.1323667543, 0.3297897993, 0.8473699387, 2.2002883448", \
                        "0.0203487838, 0.0304878180, 0.0578729523, 0.1322014228, 0.3296253713, 0.8480856373, 2.2007988345", \
                        "0.0204921719, 0.0306410664, 0.0578235445, 0.1322812699, 0.3300215470, 0.8470483657, 2.2002555351");
                }
            }
        }
    }
}
