library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__dlxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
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
     * Left out: D/GATE/setup_falling (rise_constraint misses a held-out point by 9.0 ps at 6x7 points).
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
            capacitance : 0.0012980822;
            rise_capacitance : 0.0013262497;
            fall_capacitance : 0.0012699147;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0302571615, -0.1212571615, -0.1802571615, -0.2723496359, -0.3504421104", \
                        "0.0634772135, -0.0257727865, -0.0840227865, -0.1748652609, -0.2517077354", \
                        "0.1252115885, 0.0357115885, -0.0217884115, -0.1113808859, -0.1869733604", \
                        "0.2172437952, 0.1284937952, 0.0722437952, -0.0165986793, -0.0914411538", \
                        "0.2932760018, 0.2047760018, 0.1492760018, 0.0611835273, -0.0129089472");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1379231771, -0.1651419271, -0.1753606771, -0.1847981771, -0.1834673097, -0.1701364424", \
                        "-0.0980169271, -0.1254544271, -0.1358919271, -0.1450169271, -0.1434360597, -0.1313551924", \
                        "-0.0761106771, -0.1032669271, -0.1144231771, -0.1232356771, -0.1214048097, -0.1085739424", \
                        "-0.0472981771, -0.0743919271, -0.0854856771, -0.0936731771, -0.0903423097, -0.0770114424", \
                        "-0.0229984322, -0.0510328072, -0.0610671822, -0.0693859322, -0.0659300648, -0.0514741975", \
                        "-0.0006986873, -0.0276736873, -0.0386486873, -0.0470986873, -0.0435178199, -0.0279369526", \
                        "0.0216010576, -0.0053145674, -0.0162301924, -0.0243114424, -0.0211055750, -0.0058997077", \
                        "0.0439008025, 0.0170445525, 0.0061883025, -0.0015241975, 0.0013066699, 0.0161375372");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0012659095;
            rise_capacitance : 0.0013230058;
            fall_capacitance : 0.0012088132;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0704242483, 0.5000000000, 1.5000000000");
                    values("0.1223481007, 0.1181549971, 0.8333333333, 2.5000000000");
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
                    values("0.1382998787, 0.1437065665, 0.1540548076, 0.1748899812, 0.2226291456, 0.3443737833, 0.6623425758", \
                        "0.1435493604, 0.1488743969, 0.1592565525, 0.1801175532, 0.2278830465, 0.3496528041, 0.6676303604", \
                        "0.1570992737, 0.1624144615, 0.1728402040, 0.1941391350, 0.2419513209, 0.3636998099, 0.6816653829", \
                        "0.1865226621, 0.1918709318, 0.2022839036, 0.2232823845, 0.2715952300, 0.3940127342, 0.7119183823", \
                        "0.2360278456, 0.2413443078, 0.2517688693, 0.2728116498, 0.3218278377, 0.4452368353, 0.7672082651", \
                        "0.3169895497, 0.3223211554, 0.3327111352, 0.3537223914, 0.4021840726, 0.5270627196, 0.8884801003", \
                        "0.4549197197, 0.4602707767, 0.4706739915, 0.4917456595, 0.5400693803, 0.6643655039, 1.0055848808");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2113415455, 0.2187350469, 0.2356711382, 0.2776241008, 0.3851343244, 0.6641314552, 1.3926919142", \
                        "0.2156249081, 0.2230718803, 0.2401677201, 0.2820969918, 0.3895937199, 0.6685854186, 1.3971464200", \
                        "0.2244475231, 0.2318436675, 0.2488363014, 0.2912302181, 0.3981482255, 0.6771216048, 1.4056802750", \
                        "0.2368038899, 0.2442469142, 0.2612531448, 0.3034700350, 0.4128555705, 0.6921466509, 1.4206435725", \
                        "0.2509642939, 0.2583650869, 0.2753754814, 0.3175519135, 0.4250020717, 0.6945410814, 1.4281839186", \
                        "0.2598335975, 0.2672485557, 0.2842115478, 0.3262991754, 0.4344715794, 0.7154439850, 1.4612790876", \
                        "0.2441031457, 0.2515158354, 0.2685050604, 0.3106306245, 0.4187126493, 0.7083557627, 1.4580575234");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0104589256, 0.0142317123, 0.0229274787, 0.0447957664, 0.1035839941, 0.2624333045, 0.6804705696", \
                        "0.0105417455, 0.0143538110, 0.0232601892, 0.0449444841, 0.1036297213, 0.2624494750, 0.6804731286", \
                        "0.0105531985, 0.0142569893, 0.0230334925, 0.0453261049, 0.1038535140, 0.2625200792, 0.6805091248", \
                        "0.0104543932, 0.0143512247, 0.0232116488, 0.0451759517, 0.1046294885, 0.2627864017, 0.6806447258", \
                        "0.0105351811, 0.0142196989, 0.0232543788, 0.0453456763, 0.1046825403, 0.2643414912, 0.6816451561", \
                        "0.0105655482, 0.0142646900, 0.0231027867, 0.0452034008, 0.1042200479, 0.2643844492, 0.6832881461", \
                        "0.0106209396, 0.0144385661, 0.0233314482, 0.0454078184, 0.1042656490, 0.2645111740, 0.6846823914");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0149505470, 0.0225873217, 0.0435874193, 0.1009181320, 0.2523460686, 0.6490365902, 1.6871140189", \
                        "0.0149708255, 0.0226806284, 0.0436112674, 0.1009329048, 0.2523614221, 0.6490361902, 1.6871108910", \
                        "0.0150120725, 0.0226221708, 0.0435960168, 0.1010650283, 0.2524072716, 0.6490694114, 1.6871121759", \
                        "0.0149671010, 0.0226665266, 0.0436854487, 0.1009945159, 0.2526676236, 0.6492446184, 1.6871520011", \
                        "0.0149983741, 0.0225833720, 0.0436811763, 0.1009774525, 0.2526958962, 0.6500173228, 1.6873786959", \
                        "0.0149500298, 0.0226867821, 0.0436443547, 0.1010178286, 0.2525765298, 0.6497874764, 1.6883606128", \
                        "0.0150209096, 0.0226318283, 0.0436847681, 0.1010781347, 0.2525658411, 0.6494550297, 1.6879025670");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1470524790, 0.1524258395, 0.1628176067, 0.1836562619, 0.2313563804, 0.3530274148, 0.6708996144", \
                        "0.1516558774, 0.1570336845, 0.1674895495, 0.1883353723, 0.2360290039, 0.3576924255, 0.6755606985", \
                        "0.1621130831, 0.1675115977, 0.1779544394, 0.1989331104, 0.2472325316, 0.3688616672, 0.6867231348", \
                        "0.1788590114, 0.1842594370, 0.1946959976, 0.2159232095, 0.2663230766, 0.3870356830, 0.7048454483", \
                        "0.1999703951, 0.2053603887, 0.2157937174, 0.2368517031, 0.2851902931, 0.4132164863, 0.7389975278", \
                        "0.2199281984, 0.2253245549, 0.2357631672, 0.2568731346, 0.3052293169, 0.4345874416, 0.7843811189", \
                        "0.2184525827, 0.2238282212, 0.2342534908, 0.2553358824, 0.3046066075, 0.4341865072, 0.7586037655");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.1870337369, 0.1944599866, 0.2114283270, 0.2533888872, 0.3609056853, 0.6399005827, 1.3684558143", \
                        "0.1913984153, 0.1988047384, 0.2156794598, 0.2576227567, 0.3651304051, 0.6441166255, 1.3726738309", \
                        "0.2008013946, 0.2082322575, 0.2251803602, 0.2665870802, 0.3738562374, 0.6528159676, 1.3813569875", \
                        "0.2173591594, 0.2247925922, 0.2417624499, 0.2838222609, 0.3941430121, 0.6710701087, 1.3996030685", \
                        "0.2397126846, 0.2471507102, 0.2641233412, 0.3059088820, 0.4138680649, 0.6931166317, 1.4215719235", \
                        "0.2638597255, 0.2712969826, 0.2883114510, 0.3300332306, 0.4386166449, 0.7218264094, 1.4613336264", \
                        "0.2759427883, 0.2833772951, 0.3003726790, 0.3422719430, 0.4507177590, 0.7392942991, 1.4468834185");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0107893654, 0.0143688054, 0.0230624082, 0.0448515406, 0.1036013332, 0.2624315310, 0.6804706089", \
                        "0.0108053636, 0.0144679256, 0.0232521810, 0.0449623442, 0.1036430848, 0.2624472653, 0.6804770640", \
                        "0.0108356134, 0.0145616629, 0.0233422160, 0.0454008014, 0.1037940229, 0.2625133040, 0.6804959404", \
                        "0.0107522594, 0.0143902587, 0.0232321471, 0.0454842310, 0.1040851060, 0.2627661079, 0.6805681912", \
                        "0.0108122185, 0.0144030113, 0.0231733081, 0.0451061469, 0.1045693458, 0.2650365553, 0.6812147334", \
                        "0.0108375107, 0.0145549361, 0.0232710264, 0.0454501504, 0.1042984229, 0.2629445949, 0.6854188275", \
                        "0.0108510270, 0.0144751503, 0.0232430565, 0.0455171613, 0.1046163707, 0.2640969613, 0.6839496761");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0149959476, 0.0226605522, 0.0436310450, 0.1009249856, 0.2523455438, 0.6490362582, 1.6871141553", \
                        "0.0149474096, 0.0227284606, 0.0437316275, 0.1009598857, 0.2523617538, 0.6490379259, 1.6871160913", \
                        "0.0150443698, 0.0227463230, 0.0437360129, 0.1010785925, 0.2523880827, 0.6490609822, 1.6871074112", \
                        "0.0149731579, 0.0226504484, 0.0436970432, 0.1010347062, 0.2526925405, 0.6492109913, 1.6871725412", \
                        "0.0150175509, 0.0226717819, 0.0436644780, 0.1009752813, 0.2524961180, 0.6496533952, 1.6875075388", \
                        "0.0149590998, 0.0227297988, 0.0436706896, 0.1010846339, 0.2524912476, 0.6496504986, 1.6883584119", \
                        "0.0150440133, 0.0227264800, 0.0436977744, 0.1010541015, 0.2525520422, 0.6498243204, 1.6887053684");
                }
            }
        }
    }
}
