library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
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
     * Left out: D/CLK/hold_rising/DE (rise_constraint worst 12.9 ps between grid points after refinement).
     * Left out: DE/CLK/setup_rising/D&!Q (fall_constraint worst 8.5 ps between grid points after refinement).
     * Left out: DE/CLK/setup_rising/!D&Q (rise_constraint worst 9.0 ps between grid points after refinement).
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
            capacitance : 0.0012097416;
            rise_capacitance : 0.0012752414;
            fall_capacitance : 0.0011442419;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1427318579, 0.5000000000, 1.5000000000");
                    values("0.2378864298, 0.2485757735, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1703205827, 0.5000000000, 1.5000000000");
                    values("0.2838676379, 0.2838676379, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0007907583;
            rise_capacitance : 0.0007943186;
            fall_capacitance : 0.0007871981;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2526039546, 0.2978164546, 0.3490289546, 0.4022914546, 0.4535539546, 0.6245465213, 0.7609262934", \
                        "0.1965717080, 0.2416368754, 0.2931712504, 0.3459074927, 0.3982293677, 0.5709719344, 0.7081017065", \
                        "0.1606394613, 0.2070265037, 0.2583519613, 0.3111475786, 0.3631144613, 0.5356070280, 0.6734868001", \
                        "0.1347072147, 0.1801536321, 0.2325384647, 0.2851309570, 0.3368947147, 0.5087012004, 0.6463309725", \
                        "0.1127749680, 0.1582807605, 0.2107249680, 0.2631143353, 0.3146749680, 0.4872314537, 0.6240473068", \
                        "0.0769211484, 0.1224540417, 0.1739253501, 0.2272522174, 0.2777503501, 0.4494431016, 0.5870089547", \
                        "0.0470673287, 0.0936273229, 0.1451257322, 0.1983900995, 0.2488257322, 0.4192684837, 0.5571980711", \
                        "0.0232135090, 0.0699610032, 0.1216469126, 0.1745091790, 0.2245427108, 0.3947519811, 0.5324315685", \
                        "0.0033596893, 0.0492946835, 0.1021680929, 0.1546282584, 0.2042596893, 0.3742189597, 0.5116320281");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.1087326725, 0.2721826725, 0.4477106029", \
                        "0.0428880275, 0.1963380275, 0.3569159580", \
                        "0.0147612011, 0.1651612011, 0.3169457721");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0023632224;
            rise_capacitance : 0.0024334526;
            fall_capacitance : 0.0022929922;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1831597597, -0.2846327572, -0.3780057548, -0.5358965952, -0.6637874357", \
                        "-0.1400597597, -0.2424369389, -0.3360599364, -0.4946507769, -0.6222916174", \
                        "-0.1129597597, -0.2122411206, -0.3061141181, -0.4654549586, -0.5948957991", \
                        "-0.0898097597, -0.1888411206, -0.2838099364, -0.4432573152, -0.5719481557", \
                        "-0.0706597597, -0.1694411206, -0.2635057548, -0.4232031335, -0.5532874357", \
                        "0.0261794572, -0.0751019037, -0.1676665378, -0.3248639165, -0.4544482188");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0991861979, -0.2468424479, -0.4184942336", \
                        "-0.0398111979, -0.1834674479, -0.3481192336", \
                        "-0.0123877285, -0.1560439785, -0.3176957642");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1151620773, -0.2450125753, -0.3178746056, -0.4240704029, -0.5065736430", \
                        "-0.0869370773, -0.2012635050, -0.2749531195, -0.3799114168, -0.4631771569", \
                        "-0.0828245773, -0.1905647971, -0.2638440308, -0.3692081912, -0.4513551813", \
                        "-0.0767120773, -0.1818660891, -0.2547349421, -0.3599803526, -0.4424839796", \
                        "-0.0653134803, -0.1705096015, -0.2410034545, -0.3466966266, -0.4294502537", \
                        "-0.0559148834, -0.1611531139, -0.2312719669, -0.3372151390, -0.4200210044", \
                        "-0.0495162864, -0.1543795170, -0.2247062607, -0.3304836998, -0.4130395652", \
                        "-0.0451176895, -0.1496059200, -0.2201405544, -0.3256679936, -0.4078895918");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2336263021, -0.2776888021, -0.3037513021, -0.3398763021, -0.3844196694, -0.4129630368", \
                        "-0.1531263021, -0.1976888021, -0.2242513021, -0.2593763021, -0.3049196694, -0.3324630368", \
                        "-0.1086263021, -0.1526888021, -0.1787513021, -0.2148763021, -0.2594196694, -0.2879630368", \
                        "-0.0485284067, -0.0929034067, -0.1192784067, -0.1545284067, -0.1990717740, -0.2276151414", \
                        "-0.0259794590, -0.0713857090, -0.0967919590, -0.1323544590, -0.1768978263, -0.2054411937", \
                        "-0.0074305113, -0.0523680113, -0.0783055113, -0.1141805113, -0.1587238786, -0.1872672460");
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
                    values("0.3187745748, 0.3370878494, 0.3699977632, 0.4269500056, 0.5243974404, 0.7195904174, 1.1939656904", \
                        "0.3241416584, 0.3424474209, 0.3753608320, 0.4323175588, 0.5297716040, 0.7249682588, 1.1993358041", \
                        "0.3358648119, 0.3540815865, 0.3868876253, 0.4438465416, 0.5413206068, 0.7365199775, 1.2108749800", \
                        "0.3613941075, 0.3796584293, 0.4124023222, 0.4691845781, 0.5667921723, 0.7620301124, 1.2362718139", \
                        "0.4068906374, 0.4251495102, 0.4580102853, 0.5142824607, 0.6112250013, 0.8060896822, 1.2799385538", \
                        "0.4778972723, 0.4961750354, 0.5290430214, 0.5857438516, 0.6830108942, 0.8820971475, 1.3660890784", \
                        "0.5800158523, 0.5982835383, 0.6311150768, 0.6875591462, 0.7856285602, 0.9822256004, 1.4706463153");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.1973515731, 0.2101450551, 0.2370167275, 0.2975664470, 0.4463039916, 0.8332850730, 1.8549642647", \
                        "0.2027245423, 0.2155153287, 0.2423780426, 0.3029175084, 0.4516526022, 0.8386367347, 1.8603087629", \
                        "0.2153414702, 0.2282510459, 0.2552940691, 0.3157476545, 0.4644561645, 0.8514476147, 1.8731036385", \
                        "0.2436200665, 0.2564355388, 0.2836511196, 0.3452583081, 0.4932919227, 0.8801854145, 1.9017635399", \
                        "0.2914157223, 0.3043122066, 0.3315839354, 0.3928974030, 0.5425452731, 0.9304707650, 1.9518070897", \
                        "0.3627334902, 0.3755838683, 0.4028494346, 0.4637511348, 0.6137506498, 1.0200655194, 2.0466606093", \
                        "0.4598663265, 0.4727552571, 0.4997497128, 0.5609625810, 0.7118318025, 1.0990973584, 2.1442152106");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0483171792, 0.0583691027, 0.0785090054, 0.1172050708, 0.1981635338, 0.4143189393, 1.0271296130", \
                        "0.0483774942, 0.0584639697, 0.0785933426, 0.1172631218, 0.1981789192, 0.4143330052, 1.0271303050", \
                        "0.0483698880, 0.0585111983, 0.0789162698, 0.1174787393, 0.1984209738, 0.4143585148, 1.0271344517", \
                        "0.0484432884, 0.0585218950, 0.0793592468, 0.1192401526, 0.1995865290, 0.4147462776, 1.0272071198", \
                        "0.0484528803, 0.0585519928, 0.0790870924, 0.1193320152, 0.2018791511, 0.4165116183, 1.0273494626", \
                        "0.0484713909, 0.0586583470, 0.0792721902, 0.1185962302, 0.2000583288, 0.4179775607, 1.0288901942", \
                        "0.0486077722, 0.0587577652, 0.0790375438, 0.1195292945, 0.2013950585, 0.4189368726, 1.0358058391");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0264297902, 0.0378882260, 0.0664871156, 0.1427326300, 0.3473354254, 0.8965037427, 2.3526582373", \
                        "0.0267110973, 0.0380581176, 0.0665678560, 0.1427497919, 0.3473477984, 0.8965058059, 2.3526594063", \
                        "0.0265899758, 0.0384278292, 0.0670059598, 0.1429068136, 0.3474035282, 0.8965035323, 2.3526636914", \
                        "0.0268436871, 0.0381445019, 0.0672992166, 0.1434121938, 0.3476979065, 0.8965427286, 2.3526619721", \
                        "0.0269191740, 0.0382868667, 0.0673439168, 0.1437167364, 0.3477270210, 0.8969633667, 2.3527643212", \
                        "0.0266939994, 0.0381784899, 0.0673863376, 0.1428024650, 0.3477911202, 0.8974346962, 2.3536915580", \
                        "0.0269172016, 0.0385055434, 0.0670667564, 0.1433863580, 0.3482494987, 0.8974652743, 2.3536477225");
                }
            }
        }
    }
}
