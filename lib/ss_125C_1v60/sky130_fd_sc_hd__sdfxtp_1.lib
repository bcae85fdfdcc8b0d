library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * A delay arc with several side states takes, in each entry of each table, the slowest of them.
     * Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK
     *   rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's
     *   own levels when they do, else the nearest levels that do), stays high 0.5 ns and falls;
     *   the inputs then move to the point's levels. Inputs a when leaves free are held low.
     *   A setup, hold or pulse-width point holds those levels 2 ns before its first measured
     *   ramp.
     * CLK->Q (rising_edge, non_unate): the input a side state leaves free starts at the level that
     *   stores 0 and moves to store 1 (its ramp ending 1 ns before CLK's starts; Q rises), then
     *   back before the next rise (Q falls); each entry of each table the slowest of the side states:
     *     !SCD&!SCE (D toggles), SCD&!SCE (D toggles), !D&SCE (SCD toggles)
     *     D&SCE (SCD toggles), !D&SCD (SCE toggles), D&!SCD (SCE toggles).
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
     * Constraint and pulse-width benches load the watched output with 0.00344101 pF;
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
    cell ("sky130_fd_sc_hd__sdfxtp_1") {
        area : 26.2752000000;
        cell_footprint : "sky130_fd_sc_hd__sdfxtp";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            next_state : "(D&!SCE) | (SCD&SCE)";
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
            capacitance : 0.0011881345;
            rise_capacitance : 0.0012424873;
            fall_capacitance : 0.0011337818;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0786422177, 0.1472844354, 0.5000000000, 1.5000000000");
                    values("0.2305600663, 0.2302965818, 0.2462553091, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1086948939, 0.5000000000, 1.5000000000");
                    values("0.1719666667, 0.1819394066, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0010867990;
            rise_capacitance : 0.0011630437;
            fall_capacitance : 0.0010105543;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2122591523, 0.2561751518, 0.3060911514, 0.4019231504, 0.5519398943, 0.6699566382", \
                        "0.1572721287, 0.2013664972, 0.2513608657, 0.3478116148, 0.4987533587, 0.6183479514", \
                        "0.1203851051, 0.1646078426, 0.2147305801, 0.3118000792, 0.4615668231, 0.5807392646", \
                        "0.0710630098, 0.1154044973, 0.1656459848, 0.2616770079, 0.4109568522, 0.5287104957", \
                        "0.0045500065, 0.0498210062, 0.0990920058, 0.1931104737, 0.3406278179, 0.4586189614", \
                        "-0.0409200588, 0.0044696909, 0.0538594405, 0.1466439394, 0.2930777150, 0.4106274271");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1352405270, 0.1810519304, 0.2228633338, 0.2596747372, 0.2904861405, 0.3921372624, 0.4318289200, 0.4675205776", \
                        "0.0944463300, 0.1399738458, 0.1814628868, 0.2171626393, 0.2481158841, 0.3460915030, 0.3850559220, 0.4193231426", \
                        "0.0776521330, 0.1228765239, 0.1640624398, 0.1978022876, 0.2278456277, 0.3219628649, 0.3597414847, 0.3926029832", \
                        "0.0581637390, 0.1027313023, 0.1432603907, 0.1766581255, 0.2043593526, 0.2938581140, 0.3302303120, 0.3616853888", \
                        "0.0356652737, 0.0793515870, 0.1189994254, 0.1520159102, 0.1793358873, 0.2638724433, 0.2987635386, 0.3287375128", \
                        "0.0231668084, 0.0679724492, 0.1067396152, 0.1393742724, 0.1663124219, 0.2493423825, 0.2820245702, 0.3117896367");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1025200186, -0.1960323900, -0.2835447615, -0.4088732620, -0.5022017624", \
                        "-0.0380359343, -0.1320483058, -0.2220606773, -0.3567868289, -0.4614629805", \
                        "0.0024481499, -0.0910642216, -0.1805765930, -0.3176408665, -0.4246241987", \
                        "0.0608893272, -0.0339230442, -0.1236854157, -0.2602496891, -0.3687330214", \
                        "0.1013305046, 0.0062681331, -0.0826942384, -0.2193991340, -0.3287418440");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0876766729, -0.1735134254, -0.2345516729, -0.3200542302, -0.3796308666", \
                        "-0.0516996189, -0.1360363714, -0.1942156209, -0.2782181781, -0.3393910095", \
                        "-0.0368954229, -0.1208237408, -0.1777704229, -0.2597081034, -0.3208496166", \
                        "-0.0199394659, -0.1038269659, -0.1602736481, -0.2409738286, -0.2998778418", \
                        "-0.0129835089, -0.0955268355, -0.1518585089, -0.2317948484, -0.2899877026");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011204159;
            rise_capacitance : 0.0011342150;
            fall_capacitance : 0.0011066168;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2915176250, 0.3857454787, 0.4298594055, 0.4739733323, 0.6297290076, 0.7544350688", \
                        "0.2371641782, 0.3318678230, 0.3759022134, 0.4199366039, 0.5763110292, 0.7024814250", \
                        "0.1989107314, 0.2939901672, 0.3389450213, 0.3818998754, 0.5388930507, 0.6645277812", \
                        "0.1498030498, 0.2451199856, 0.2891643714, 0.3332087571, 0.4894788584, 0.6146204936", \
                        "0.0840785825, 0.1791455183, 0.2241239772, 0.2671024360, 0.4236100373, 0.5497347759", \
                        "0.0404541151, 0.1352710509, 0.1800654367, 0.2228598224, 0.3791620987, 0.5052215590");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1763688408, 0.2195998080, 0.2608307752, 0.3000617425, 0.3352927097, 0.3970398465, 0.4507869833, 0.4980072310, 0.5412274788", \
                        "0.1351114878, 0.1784410922, 0.2196368254, 0.2580997616, 0.2927112079, 0.3539658847, 0.4069082540, 0.4533271488, 0.4966564573", \
                        "0.1183378773, 0.1615782477, 0.2024428755, 0.2403483964, 0.2746751486, 0.3351646442, 0.3871086974, 0.4326866530, 0.4741854358", \
                        "0.0985910471, 0.1413314175, 0.1816960453, 0.2193948650, 0.2535149161, 0.3134838296, 0.3649073006, 0.4096930792, 0.4503996851", \
                        "0.0639108560, 0.1071512264, 0.1480158542, 0.1852146739, 0.2188347249, 0.2775661384, 0.3277521095, 0.3722503881, 0.4126694940");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1470873812, -0.3219672850, -0.4509946290, -0.5508601313", \
                        "-0.0952745418, -0.2746544456, -0.4149774490, -0.5256054513", \
                        "-0.0594617025, -0.2393416063, -0.3843630294, -0.4992844526", \
                        "-0.0081373479, -0.1880172517, -0.3347511748, -0.4534350980", \
                        "0.0291870067, -0.1506928971, -0.2980018927, -0.4176857434");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1260167314, -0.2801047874, -0.3880906500, -0.4695702079", \
                        "-0.0900613489, -0.2429912805, -0.3512162649, -0.4341184009", \
                        "-0.0752354814, -0.2283735374, -0.3354030764, -0.4187954449", \
                        "-0.0595678793, -0.2122309354, -0.3192043891, -0.4013592576", \
                        "-0.0519002773, -0.2040883333, -0.3114613035, -0.3935602408");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0021900397;
            rise_capacitance : 0.0022469552;
            fall_capacitance : 0.0021331242;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1928000000, 0.2941277209, 0.3298415814, 0.3615554419, 0.4142837630, 0.4590120842, 0.4986904054, 0.5343687266", \
                        "0.1520554981, 0.2532582191, 0.2897617785, 0.3205609400, 0.3735392612, 0.4185175823, 0.4579995367, 0.4933742247", \
                        "0.1353109962, 0.2363887172, 0.2728297766, 0.3035664381, 0.3567947593, 0.4020230804, 0.4412550348, 0.4763797228", \
                        "0.1159219925, 0.2167497134, 0.2530657728, 0.2836774343, 0.3367246763, 0.3817719183, 0.4211849518, 0.4564907190", \
                        "0.0933222195, 0.1936316399, 0.2299476994, 0.2605593608, 0.3136066028, 0.3586538448, 0.3980668784, 0.4333726455", \
                        "0.0807224466, 0.1816339290, 0.2179081077, 0.2484778885, 0.3023107962, 0.3461437039, 0.3857710717, 0.4212911732");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2731685888, 0.3185600528, 0.3459515167, 0.3821943393, 0.4302089887, 0.4472163134, 0.4622236381", \
                        "0.2182161810, 0.2638576450, 0.2914991089, 0.3273624939, 0.3752528104, 0.3922369678, 0.4071211252", \
                        "0.1813637732, 0.2272552372, 0.2551467011, 0.2906306485, 0.3383966320, 0.3553076221, 0.3701186123", \
                        "0.1321522819, 0.1777166691, 0.2052810564, 0.2411780324, 0.2889440159, 0.3061256735, 0.3212073312", \
                        "0.0651830911, 0.1108662284, 0.1385493656, 0.1749636529, 0.2227296363, 0.2397713884, 0.2547131404", \
                        "0.0203139004, 0.0655317538, 0.0937496071, 0.1302896509, 0.1780556344, 0.1952372920, 0.2103189497");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1435213192, -0.2443137149, -0.3109560442, -0.4072191748, -0.4818326620", \
                        "-0.1074980181, -0.2080529138, -0.2744900986, -0.3707532291, -0.4451788662", \
                        "-0.0927400692, -0.1930605079, -0.2592247942, -0.3561515120, -0.4301014120", \
                        "-0.0756429670, -0.1764343164, -0.2425986027, -0.3395253205, -0.4134752205", \
                        "-0.0685458648, -0.1687382273, -0.2350305898, -0.3315968992, -0.4059072076");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1572165215, -0.2027847971, -0.2302530728, -0.2666814258, -0.3151372259, -0.3475930261", \
                        "-0.0957030181, -0.1407712938, -0.1677395695, -0.2051875231, -0.2524058233, -0.2854103010", \
                        "-0.0554516184, -0.1009814498, -0.1284112813, -0.1649165227, -0.2128973229, -0.2448781231", \
                        "0.0017056563, -0.0444513884, -0.0725084331, -0.1082592480, -0.1562400482, -0.1892208484", \
                        "0.0227842936, -0.0233007593, -0.0513358122, -0.0878806107, -0.1348614109, -0.1673422111", \
                        "0.0418629309, -0.0042501301, -0.0322631912, -0.0696019734, -0.1175827736, -0.1495635737");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2263558160, 0.3180745004, 0.3619338425, 0.4037931847, 0.5445229061, 0.6543221834", \
                        "0.1711241751, 0.2634592539, 0.3073129847, 0.3500667156, 0.4909651869, 0.6014673107", \
                        "0.1339925343, 0.2269440074, 0.2707421269, 0.3124402465, 0.4534074678, 0.5646124381", \
                        "0.0845999396, 0.1777889127, 0.2214381105, 0.2629873083, 0.4035211238, 0.5144663070", \
                        "0.0184321680, 0.1113711411, 0.1545364803, 0.1956018195, 0.3356356350, 0.4460688196", \
                        "-0.0270950352, 0.0665939379, 0.1094931357, 0.1502923335, 0.2887130255, 0.3997713322");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1544200877, 0.1996473141, 0.2448745405, 0.2861017668, 0.3213289932, 0.4352375375, 0.4814191086, 0.5216006797", \
                        "0.1125083526, 0.1582952613, 0.2034310514, 0.2438317752, 0.2782589517, 0.3898622257, 0.4348031943, 0.4740183684", \
                        "0.0958988545, 0.1415943269, 0.1859875623, 0.2255750099, 0.2591889102, 0.3663693583, 0.4101285021, 0.4480052016", \
                        "0.0762791315, 0.1213949763, 0.1652085842, 0.2036600842, 0.2361380370, 0.3404143792, 0.3813532735, 0.4184097235", \
                        "0.0418077922, 0.0868469877, 0.1305839461, 0.1676120956, 0.1986666977, 0.2968025410, 0.3358116848, 0.3709383842");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1130390721, -0.2809091621, -0.3976727118, -0.4862255656", \
                        "-0.0488136770, -0.2202087670, -0.3462437490, -0.4440680352", \
                        "-0.0085882819, -0.1795083719, -0.3084786471, -0.4099105047", \
                        "0.0495150684, -0.1239300216, -0.2526627968, -0.3558571544", \
                        "0.0896184187, -0.0843516713, -0.2134110002, -0.3178038041");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1008323408, -0.1894264308, -0.2559125207, -0.3506047573, -0.4181257888", \
                        "-0.0646208027, -0.1519773926, -0.2158561372, -0.3087983738, -0.3777101638", \
                        "-0.0500510908, -0.1364428278, -0.2001812707, -0.2909375983, -0.3593945388", \
                        "-0.0253924280, -0.1118484842, -0.1745726078, -0.2636907527, -0.3297858759");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1629740000;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2444718993, 0.2526002896, 0.2684857707, 0.3007837670, 0.3760124205, 0.5694101261, 1.0761692030", \
                        "0.2496813281, 0.2578000249, 0.2736979880, 0.3059975534, 0.3812167619, 0.5746118084, 1.0813679577", \
                        "0.2619652676, 0.2701100226, 0.2860957328, 0.3185697927, 0.3937536813, 0.5871286746, 1.0938775647", \
                        "0.2903752797, 0.2985293090, 0.3145377624, 0.3471737417, 0.4234580102, 0.6167414395, 1.1234505997", \
                        "0.3414488909, 0.3496013530, 0.3655784685, 0.3985741514, 0.4766429801, 0.6786916447, 1.1852079286", \
                        "0.4179705613, 0.4261264942, 0.4421435856, 0.4747384483, 0.5527197651, 0.7648376558, 1.3040935923", \
                        "0.5241315414, 0.5323071633, 0.5483161884, 0.5811405520, 0.6575812809, 0.8616615731, 1.3778825426");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2748504505, 0.2853034390, 0.3086398453, 0.3648330134, 0.5083912233, 0.8820289493, 1.8609133493", \
                        "0.2801627193, 0.2906148395, 0.3139433105, 0.3701213398, 0.5136712029, 0.8873065485, 1.8661901392", \
                        "0.2923433363, 0.3028191488, 0.3261761757, 0.3824226373, 0.5259301633, 0.8995498815, 1.8784293222", \
                        "0.3204403948, 0.3309250415, 0.3543332298, 0.4107075206, 0.5545953461, 0.9281846532, 1.9070286202", \
                        "0.3730767515, 0.3835523170, 0.4069703177, 0.4636371022, 0.6087283579, 0.9869314794, 1.9657058091", \
                        "0.4535776184, 0.4640599301, 0.4874908095, 0.5438159598, 0.6896285733, 1.0767928469, 2.0546891111", \
                        "0.5691155719, 0.5796190696, 0.6030668330, 0.6595443113, 0.8037539697, 1.1814919567, 2.1580611842");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0158274065, 0.0216771673, 0.0355522833, 0.0707600986, 0.1663205121, 0.4240410881, 1.1030462403", \
                        "0.0159561146, 0.0217939634, 0.0357391325, 0.0708415672, 0.1663508259, 0.4240483322, 1.1030498463", \
                        "0.0158381020, 0.0219537963, 0.0359278684, 0.0711283753, 0.1664308411, 0.4240895182, 1.1030705632", \
                        "0.0159873277, 0.0219925851, 0.0361219494, 0.0717177307, 0.1671658109, 0.4242098186, 1.1031713759", \
                        "0.0158703079, 0.0218302408, 0.0358617982, 0.0718132132, 0.1680210822, 0.4259489621, 1.1033624251", \
                        "0.0160071575, 0.0219669621, 0.0360496037, 0.0710559168, 0.1680589435, 0.4268289782, 1.1044505520", \
                        "0.0158710469, 0.0220373583, 0.0361515278, 0.0711303299, 0.1672543383, 0.4252411595, 1.1093668970");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0212275177, 0.0316589998, 0.0592856185, 0.1346755713, 0.3357760403, 0.8646688370, 2.2527926525", \
                        "0.0213620033, 0.0317308410, 0.0593859677, 0.1346838385, 0.3357857399, 0.8646729818, 2.2527942711", \
                        "0.0212797353, 0.0318273654, 0.0595280701, 0.1348620521, 0.3358504634, 0.8646873033, 2.2527983081", \
                        "0.0212510005, 0.0318483388, 0.0594507196, 0.1349994085, 0.3361449616, 0.8647446001, 2.2528117804", \
                        "0.0212507417, 0.0317249939, 0.0594089724, 0.1349571448, 0.3364481268, 0.8656221343, 2.2530798695", \
                        "0.0213189482, 0.0317706706, 0.0595346837, 0.1348645389, 0.3365647719, 0.8664763640, 2.2536574430", \
                        "0.0212913859, 0.0318269886, 0.0594324194, 0.1349374177, 0.3362812202, 0.8657433598, 2.2576822997");
                }
            }
        }
    }
}
