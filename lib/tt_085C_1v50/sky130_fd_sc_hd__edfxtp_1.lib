library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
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
     * Left out: D/CLK/hold_rising/DE (rise_constraint misses a held-out point by 9.0 ps at 5x5 points).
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
                    index_1("0.0100000000, 0.1503413416, 0.5000000000, 1.5000000000");
                    values("0.2382273491, 0.2513501527, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1673585145, 0.5000000000, 1.5000000000");
                    values("0.2844528713, 0.2797121076, 0.8333333333, 2.5000000000");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2528351766, 0.2980476766, 0.3492601766, 0.4025226766, 0.4537851766, 0.6245928720, 0.7609079010", \
                        "0.1960329931, 0.2418095327, 0.2932880125, 0.3460100745, 0.3976486049, 0.5712204086, 0.7088184396", \
                        "0.1608852898, 0.2069712044, 0.2585477898, 0.3111617168, 0.3626402499, 0.5359479453, 0.6727289783", \
                        "0.1129354031, 0.1591400677, 0.2108354031, 0.2634031001, 0.3148354031, 0.4863709165, 0.6239581275", \
                        "0.0471055322, 0.0934211185, 0.1452273755, 0.1984341508, 0.2485055322, 0.4195410456, 0.5566282566", \
                        "0.0033756612, 0.0495662475, 0.1022475046, 0.1548292799, 0.2042756612, 0.3747870235, 0.5113983857");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1093710715, 0.1563624651, 0.2013538588, 0.2396124651, 0.2718710715, 0.3736696592, 0.4134010264, 0.4471323936", \
                        "0.0748844064, 0.1230371751, 0.1662359438, 0.2026559251, 0.2342936824, 0.3330860561, 0.3708382364, 0.4043625544", \
                        "0.0613517414, 0.1081888851, 0.1520720287, 0.1871763851, 0.2173267414, 0.3123878292, 0.3502181345, 0.3821630636", \
                        "0.0434324114, 0.0907469114, 0.1331074114, 0.1674719114, 0.1968824114, 0.2890380724, 0.3250585911, 0.3571937335", \
                        "0.0141637173, 0.0611471529, 0.1031765886, 0.1373690129, 0.1646074373, 0.2523352451, 0.2866964769, 0.3171723325");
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
                timing_type : "setup_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2057128906, 0.3051972656, 0.3986816406, 0.5596354034, 0.6885891661", \
                        "0.1585488281, 0.2581582031, 0.3520175781, 0.5125963409, 0.6424251036", \
                        "0.1273847656, 0.2271191406, 0.3213535156, 0.4815572784, 0.6122610411", \
                        "0.0830566406, 0.1830410156, 0.2770253906, 0.4374791534, 0.5679329161", \
                        "0.0237878268, 0.1247722018, 0.2172565768, 0.3774603396, 0.5086641024", \
                        "-0.0164809869, 0.0855033881, 0.1774877631, 0.3374415258, 0.4673952886");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1120023466, 0.1553075966, 0.1946128466, 0.2294180966, 0.2602233466, 0.3604942650, 0.4016297242, 0.4367651834", \
                        "0.0779509261, 0.1207831761, 0.1605614261, 0.1943936761, 0.2239025859, 0.3220454941, 0.3618941927, 0.3971075964", \
                        "0.0629535057, 0.1067857557, 0.1455640057, 0.1788962557, 0.2091745057, 0.3048080088, 0.3437643039, 0.3775093135", \
                        "0.0459046647, 0.0884869147, 0.1280151647, 0.1605974147, 0.1901256647, 0.2841441659, 0.3227366459, 0.3561178404", \
                        "0.0172614363, 0.0601186863, 0.0979219363, 0.1317291863, 0.1604824363, 0.2531556031, 0.2898957503, 0.3234246120");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1887379592, -0.2880190099, -0.3813000605, -0.5388355221, -0.6662709837", \
                        "-0.1161848552, -0.2154005810, -0.3096756173, -0.4682110789, -0.5973820952", \
                        "-0.0725301857, -0.1729959115, -0.2660922869, -0.4256277485, -0.5550632101", \
                        "-0.0146786533, -0.1153943791, -0.2077407545, -0.3670350945, -0.4972278327", \
                        "0.0251728792, -0.0767928467, -0.1693892221, -0.3276881467, -0.4573956589");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0997558594, -0.1821933594, -0.2466308594, -0.3448314334, -0.4190320073", \
                        "-0.0704121094, -0.1529746094, -0.2160371094, -0.3122376834, -0.3846882573", \
                        "-0.0570683594, -0.1397558594, -0.2014433594, -0.2966439334, -0.3683445073", \
                        "-0.0403808594, -0.1223183594, -0.1842558594, -0.2774564334, -0.3486570073", \
                        "-0.0129573900, -0.0943948900, -0.1558323900, -0.2480329640, -0.3182335379");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1498860677, 0.2551673177, 0.3264485677, 0.4316768840, 0.5149052004", \
                        "0.1194251302, 0.2257063802, 0.2962376302, 0.4024659465, 0.4851942629", \
                        "0.1049641927, 0.2102454427, 0.2820266927, 0.3872550090, 0.4694833254", \
                        "0.0850423177, 0.1903235677, 0.2616048177, 0.3668331340, 0.4500614504", \
                        "0.0617033509, 0.1677346009, 0.2377658509, 0.3439941672, 0.4262224835", \
                        "0.0503643840, 0.1551456340, 0.2259268840, 0.3311552004, 0.4143835167");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2835089379, 0.3275882557, 0.3536675735, 0.3735295058, 0.3893914381, 0.4343898182, 0.4503890083, 0.4623881983", \
                        "0.2276459450, 0.2719752628, 0.2992524370, 0.3182668903, 0.3339112114, 0.3785256598, 0.3948461738, 0.4065277805", \
                        "0.1922576914, 0.2378370092, 0.2634163270, 0.2832937881, 0.2985922226, 0.3433428191, 0.3586439981, 0.3712638595", \
                        "0.1450064449, 0.1890566492, 0.2151068535, 0.2352874127, 0.2508889452, 0.2956395417, 0.3111032824, 0.3238857053", \
                        "0.0789721149, 0.1236410692, 0.1503100234, 0.1701093326, 0.1853296151, 0.2300802116, 0.2455439523, 0.2583263753", \
                        "0.0350377848, 0.0796586020, 0.1062794192, 0.1263643654, 0.1418702851, 0.1873686652, 0.2024585141, 0.2148670453");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1427323006, -0.2476573006, -0.3186823006, -0.4242966907, -0.5072561401", \
                        "-0.0990914482, -0.2040164482, -0.2754094013, -0.3810237914, -0.4636152878", \
                        "-0.0794505959, -0.1844787345, -0.2554005959, -0.3612261369, -0.4439744355", \
                        "-0.0564375893, -0.1616472061, -0.2325690676, -0.3381571086, -0.4206679072", \
                        "-0.0453245827, -0.1502495827, -0.2212745827, -0.3266115025, -0.4088984223");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2353352865, -0.2792024740, -0.3050696615, -0.3408040365, -0.3858314599, -0.4138588834", \
                        "-0.1858899740, -0.2310696615, -0.2572493490, -0.2926087240, -0.3373861474, -0.3651635709", \
                        "-0.1544446615, -0.1999368490, -0.2254290365, -0.2604134115, -0.3059408349, -0.3334682584", \
                        "-0.1095540365, -0.1541712240, -0.1807884115, -0.2160227865, -0.2605502099, -0.2890776334", \
                        "-0.0490495722, -0.0935417597, -0.1200339472, -0.1555183222, -0.2000457456, -0.2285731691", \
                        "-0.0075451079, -0.0529122954, -0.0792794829, -0.1150138579, -0.1600412814, -0.1880687048");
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
