library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__dlxtp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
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
    default_operating_conditions : "ss_125C_1v60";
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.6000000000);
    voltage_map("LOWLVPWR", 1.6000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.6000000000);
    voltage_map("VPWR", 1.6000000000);
    voltage_map("VPWRIN", 1.6000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 125.0000000000;
    nom_voltage : 1.6000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    operating_conditions ("ss_125C_1v60") {
        voltage : 1.6000000000;
        process : 1.0000000000;
        temperature : 125.0000000000;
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
            capacitance : 0.0012374764;
            rise_capacitance : 0.0012886416;
            fall_capacitance : 0.0011863111;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "setup_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.0865180273, 0.1828657597, 0.2473214564, 0.3431000069, 0.4174162773", \
                        "-0.0206171703, 0.0759805621, 0.1406862589, 0.2359648093, 0.3093888989", \
                        "-0.0957523679, 0.0020993467, 0.0660510613, 0.1607127635, 0.2341458822", \
                        "-0.1995571325, -0.1009554179, -0.0376626893, 0.0554990128, 0.1282269793", \
                        "-0.2747397893, -0.1772971374, -0.1139363601, -0.0211655831, 0.0501584607");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2288634017, 0.2979255219, 0.3184565819, 0.3349876420, 0.3617576626, 0.3825276831, 0.3992977037, 0.4140677242", \
                        "0.1843799600, 0.2538243302, 0.2748355938, 0.2913364503, 0.3181711456, 0.3393565102, 0.3563065276, 0.3705327909", \
                        "0.1638965184, 0.2337231385, 0.2534844021, 0.2697852587, 0.2966346286, 0.3173839985, 0.3343193413, 0.3488653409", \
                        "0.1504586350, 0.2174168647, 0.2367300735, 0.2525828753, 0.2784322452, 0.2981816152, 0.3141169579, 0.3276629575", \
                        "0.1521179707, 0.2149300909, 0.2331182997, 0.2478461015, 0.2715704715, 0.2891948414, 0.3035051841, 0.3154261838", \
                        "0.1637773065, 0.2215250962, 0.2389435250, 0.2529015467, 0.2740009167, 0.2910002866, 0.3041856294, 0.3149816290");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "hold_falling";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0667154948, -0.1673092448, -0.2339029948, -0.3311274846, -0.4063519744", \
                        "0.0357845052, -0.0633092448, -0.1294029948, -0.2256274846, -0.2998519744", \
                        "0.1082845052, 0.0086907552, -0.0569029948, -0.1521274846, -0.2253519744", \
                        "0.2100121838, 0.1109184338, 0.0458246838, -0.0482748060, -0.1203742958", \
                        "0.2857398624, 0.1870961124, 0.1225523624, 0.0285778726, -0.0433966172");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2131184896, -0.2555169271, -0.2839153646, -0.3217122396, -0.3698190636, -0.4019258875", \
                        "-0.1680716146, -0.2124700521, -0.2398684896, -0.2776653646, -0.3258971886, -0.3576290125", \
                        "-0.1450247396, -0.1884231771, -0.2158216146, -0.2536184896, -0.3019753136, -0.3333321375", \
                        "-0.1209309896, -0.1645794271, -0.1922278646, -0.2295247396, -0.2761315636, -0.3067383875", \
                        "-0.0920496120, -0.1355730495, -0.1620964870, -0.1991433620, -0.2462501860, -0.2753570100", \
                        "-0.0796089233, -0.1228198608, -0.1495307983, -0.1864526733, -0.2333094972, -0.2621663212", \
                        "-0.0671682345, -0.1105666720, -0.1379651095, -0.1747619845, -0.2213688085, -0.2499756324");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "true";
            capacitance : 0.0012135977;
            rise_capacitance : 0.0012728909;
            fall_capacitance : 0.0011543046;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "GATE";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1211587767, 0.5000000000, 1.5000000000");
                    values("0.2007408705, 0.2027125445, 0.8333333333, 2.5000000000");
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
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2304038287, 0.2387378565, 0.2543624102, 0.2863367710, 0.3607430838, 0.5512936876, 1.0488822032", \
                        "0.2356081390, 0.2435064811, 0.2591653272, 0.2912162865, 0.3657136688, 0.5563464671, 1.0539820423", \
                        "0.2489372647, 0.2568528079, 0.2725945282, 0.3048694037, 0.3793164419, 0.5699252377, 1.0675399807", \
                        "0.2807400519, 0.2886712557, 0.3044176427, 0.3366755671, 0.4112279574, 0.6017982879, 1.0994623799", \
                        "0.3386801617, 0.3465937304, 0.3623142605, 0.3949308255, 0.4716168650, 0.6670070823, 1.1644265309", \
                        "0.4286183591, 0.4365413912, 0.4522772625, 0.4844911072, 0.5601725190, 0.7684140915, 1.2599371826", \
                        "0.5039380762, 0.5119648706, 0.5276375549, 0.5600478892, 0.6367691007, 0.8419778055, 1.4039275302", \
                        "0.5655266003, 0.5734511279, 0.5891371459, 0.6215557266, 0.6967996010, 0.8969711200, 1.3934961046");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.3277702579, 0.3381800568, 0.3612475998, 0.4168510312, 0.5585850887, 0.9263782733, 1.8871095247", \
                        "0.3327999550, 0.3431857448, 0.3662451358, 0.4218330016, 0.5635627550, 0.9313531615, 1.8920830354", \
                        "0.3444584135, 0.3548837627, 0.3780115836, 0.4337239031, 0.5754256642, 0.9431927500, 1.9039217681", \
                        "0.3678413439, 0.3782957781, 0.4015087626, 0.4574945846, 0.6004926592, 0.9681957479, 1.9288923648", \
                        "0.4035935520, 0.4140357522, 0.4371711589, 0.4932354535, 0.6367563002, 1.0157047574, 1.9761430150", \
                        "0.4538989655, 0.4643482525, 0.4875224651, 0.5432736001, 0.6867435424, 1.0660584903, 1.9957477839", \
                        "0.4905945495, 0.5010563322, 0.5241502734, 0.5801532684, 0.7226172785, 1.1010047617, 2.0926029818", \
                        "0.5166736897, 0.5271201725, 0.5502179062, 0.6061913530, 0.7488111181, 1.1208798795, 2.0330549518");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0154252798, 0.0212796599, 0.0351573049, 0.0701487089, 0.1645604386, 0.4181831663, 1.0845530663", \
                        "0.0154502359, 0.0215632496, 0.0353535034, 0.0702342774, 0.1645751482, 0.4181897472, 1.0845563117", \
                        "0.0155101573, 0.0213808755, 0.0356613188, 0.0706670477, 0.1647240107, 0.4182416362, 1.0845679992", \
                        "0.0156052713, 0.0215879538, 0.0357091176, 0.0710152003, 0.1652119663, 0.4184231789, 1.0846647551", \
                        "0.0154934852, 0.0214140901, 0.0353375718, 0.0711134987, 0.1661540511, 0.4194701185, 1.0852657839", \
                        "0.0155866242, 0.0216302340, 0.0356300919, 0.0704216329, 0.1655784833, 0.4202963007, 1.0884590811", \
                        "0.0154804484, 0.0216605692, 0.0355165732, 0.0711857428, 0.1662972807, 0.4209528913, 1.0957956184", \
                        "0.0156648505, 0.0216869948, 0.0354528069, 0.0704527164, 0.1655910471, 0.4196750274, 1.0926597633");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.0753715000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0214599909, 0.0316521345, 0.0589729126, 0.1336600797, 0.3321488440, 0.8526524705, 2.2149813870", \
                        "0.0215517492, 0.0318383231, 0.0590119101, 0.1336764559, 0.3321566761, 0.8526572849, 2.2149817034", \
                        "0.0215999430, 0.0317818956, 0.0591626488, 0.1338047720, 0.3321833538, 0.8526748298, 2.2149778596", \
                        "0.0215413199, 0.0317798820, 0.0590963447, 0.1337316476, 0.3325710275, 0.8528026647, 2.2149923831", \
                        "0.0215188417, 0.0317520863, 0.0590998718, 0.1337459973, 0.3328182257, 0.8531628467, 2.2152898981", \
                        "0.0216143259, 0.0318477743, 0.0591492508, 0.1338150952, 0.3322781499, 0.8544448174, 2.2163747980", \
                        "0.0215141723, 0.0318455282, 0.0591130838, 0.1339440357, 0.3324197327, 0.8541157048, 2.2176068798", \
                        "0.0215297208, 0.0318201360, 0.0590496491, 0.1339541920, 0.3325721692, 0.8533552771, 2.2177181413");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2480906941, 0.2561271467, 0.2718607673, 0.3038489077, 0.3781643021, 0.5685374399, 1.0658904680", \
                        "0.2532386549, 0.2612591771, 0.2770046134, 0.3089960101, 0.3833043663, 0.5736729567, 1.0710186458", \
                        "0.2655307251, 0.2735988121, 0.2894390923, 0.3216409621, 0.3959140492, 0.5862629606, 1.0835977594", \
                        "0.2927375744, 0.3007900490, 0.3166051536, 0.3492550896, 0.4242192156, 0.6144766991, 1.1117723708", \
                        "0.3372274384, 0.3452967945, 0.3611779843, 0.3934598759, 0.4704566720, 0.6622908046, 1.1595039642", \
                        "0.4022558503, 0.4103256587, 0.4261268432, 0.4586404147, 0.5335749331, 0.7330392914, 1.2413200992", \
                        "0.4879247609, 0.4959800318, 0.5118411275, 0.5442093919, 0.6200013440, 0.8151332524, 1.2879780543");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.2986507233, 0.3091033759, 0.3322439777, 0.3878645787, 0.5296028404, 0.8973946306, 1.8581220525", \
                        "0.3039142550, 0.3143691408, 0.3375036683, 0.3931090923, 0.5348398824, 0.9026283081, 1.8633552679", \
                        "0.3155307876, 0.3259989497, 0.3492670154, 0.4049588247, 0.5466436603, 0.9144216417, 1.8751417379", \
                        "0.3414276955, 0.3519062707, 0.3751290351, 0.4310651703, 0.5742861216, 0.9419815214, 1.9026667594", \
                        "0.3870374542, 0.3975331278, 0.4208207877, 0.4766492261, 0.6213969905, 0.9889026153, 1.9494727893", \
                        "0.4565328798, 0.4670362674, 0.4902313278, 0.5461703190, 0.6892203081, 1.0704312547, 2.0172604824", \
                        "0.5565315691, 0.5670022350, 0.5902981373, 0.6461624692, 0.7900957480, 1.1627057708, 2.1719678891");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0157607265, 0.0216513690, 0.0353819807, 0.0702545460, 0.1645832079, 0.4181820494, 1.0845527549", \
                        "0.0158753000, 0.0218403744, 0.0355886300, 0.0703210866, 0.1646044454, 0.4181858182, 1.0845557098", \
                        "0.0159574896, 0.0219744562, 0.0359716486, 0.0705771061, 0.1646598141, 0.4182229878, 1.0845740517", \
                        "0.0158090871, 0.0218147291, 0.0355786633, 0.0712211197, 0.1654400989, 0.4184908286, 1.0846637470", \
                        "0.0158866657, 0.0218678941, 0.0358982981, 0.0708645706, 0.1661036243, 0.4190776559, 1.0852247395", \
                        "0.0159061788, 0.0219241057, 0.0355582565, 0.0711185823, 0.1655767531, 0.4226886603, 1.0885671794", \
                        "0.0159361125, 0.0218632014, 0.0358834985, 0.0712670753, 0.1661768538, 0.4208327408, 1.0937216798");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013079700, 0.0034215700, 0.0089506200, 0.0234143000, 0.0612504000, 0.1602270000");
                    values("0.0214947791, 0.0317749508, 0.0590663976, 0.1336775995, 0.3321490363, 0.8526520332, 2.2149814298", \
                        "0.0216324528, 0.0319501700, 0.0591550413, 0.1336870550, 0.3321519758, 0.8526562956, 2.2149814945", \
                        "0.0216296622, 0.0318767394, 0.0591891212, 0.1338654605, 0.3322214778, 0.8526799471, 2.2149856413", \
                        "0.0215337617, 0.0318404150, 0.0591617599, 0.1338867933, 0.3325557711, 0.8527966108, 2.2150053392", \
                        "0.0215447429, 0.0319634697, 0.0592482233, 0.1338869050, 0.3326058218, 0.8535188395, 2.2150877658", \
                        "0.0216451492, 0.0319089901, 0.0591997057, 0.1338412554, 0.3324623365, 0.8544087104, 2.2166276097", \
                        "0.0215409036, 0.0318997392, 0.0592707772, 0.1339639259, 0.3326997502, 0.8537696702, 2.2199850378");
                }
            }
        }
    }
}
