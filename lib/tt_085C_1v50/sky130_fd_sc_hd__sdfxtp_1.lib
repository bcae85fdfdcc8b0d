library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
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
            capacitance : 0.0012083372;
            rise_capacitance : 0.0012766659;
            fall_capacitance : 0.0011400085;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0769512452, 0.1439024905, 0.5000000000, 1.5000000000");
                    values("0.2216272198, 0.2213232022, 0.2406187342, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0928148212, 0.5000000000, 1.5000000000");
                    values("0.1491795142, 0.1554726187, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011023303;
            rise_capacitance : 0.0011879915;
            fall_capacitance : 0.0010166691;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2087063101, 0.2532021851, 0.3056980601, 0.3571939351, 0.4066898101, 0.5680807782, 0.6955717464", \
                        "0.1536918647, 0.1994752863, 0.2511200057, 0.3037538675, 0.3531005171, 0.5160553716, 0.6454629185", \
                        "0.1203741550, 0.1664632511, 0.2185886029, 0.2703871257, 0.3202389968, 0.4821299650, 0.6113540905", \
                        "0.0740123957, 0.1192202418, 0.1724643436, 0.2246784454, 0.2729458957, 0.4343868638, 0.5638278320", \
                        "0.0116420900, 0.0576612158, 0.1097165973, 0.1613466394, 0.2090300299, 0.3697185222, 0.4986227393", \
                        "-0.0305500412, 0.0167190847, 0.0680244662, 0.1191772883, 0.1663834588, 0.3259035876, 0.4542554916");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1016541667, 0.1479606614, 0.1902671561, 0.2245736508, 0.2548801456, 0.3489278329, 0.3852779039, 0.4156279750", \
                        "0.0628379009, 0.1096147339, 0.1501482620, 0.1831595207, 0.2120289495, 0.3025140904, 0.3377303679, 0.3675779709", \
                        "0.0464002448, 0.0924581112, 0.1321373680, 0.1637493905, 0.1911534130, 0.2782003479, 0.3112328319, 0.3401653159", \
                        "0.0257041667, 0.0712665321, 0.1104502878, 0.1410424841, 0.1674266804, 0.2503111909, 0.2825388907, 0.3106665904", \
                        "0.0018887937, 0.0477824091, 0.0853974148, 0.1153708611, 0.1411363074, 0.2197654294, 0.2508404349, 0.2778154404", \
                        "-0.0100265793, 0.0346380993, 0.0730241683, 0.1029890514, 0.1267459345, 0.2049148113, 0.2349895508, 0.2609642904");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1008781708, -0.1456820620, -0.1984859532, -0.2880561718, -0.4201215211, -0.5179844665", \
                        "-0.0648350204, -0.1093818226, -0.1629786248, -0.2563082343, -0.3981686479, -0.5058369064", \
                        "-0.0406918700, -0.0850315832, -0.1374712963, -0.2325602968, -0.3782157747, -0.4916893462", \
                        "-0.0018864208, -0.0479761340, -0.1001658471, -0.1950644218, -0.3422998214, -0.4594352210", \
                        "0.0522246681, 0.0054197597, -0.0461949534, -0.1408435281, -0.2895063584, -0.4082143273", \
                        "0.0903357569, 0.0426558486, -0.0094436693, -0.1038422440, -0.2519325050, -0.3722130433");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0615432024, -0.1464469478, -0.2019833904, -0.2745807755, -0.3223134637", \
                        "-0.0231421159, -0.1055458613, -0.1587388603, -0.2338362455, -0.2854313938", \
                        "-0.0057790627, -0.0880491567, -0.1402192507, -0.2144092877, -0.2665493240", \
                        "0.0128481207, -0.0683989733, -0.1200690673, -0.1927591043, -0.2443991406", \
                        "0.0214753041, -0.0601485832, -0.1109648839, -0.1837755687, -0.2352949572");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011214238;
            rise_capacitance : 0.0011365236;
            fall_capacitance : 0.0011063240;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2799657854, 0.3320312393, 0.3800966931, 0.4281621470, 0.4742276008, 0.6429321512, 0.7796367015", \
                        "0.2254093269, 0.2778757411, 0.3257693723, 0.3741883196, 0.4202519887, 0.5893104766, 0.7273682949", \
                        "0.1912957531, 0.2439416853, 0.2921447326, 0.3396158327, 0.3864842517, 0.5556888021, 0.6931998883", \
                        "0.1460421590, 0.1978068411, 0.2471286385, 0.2944926470, 0.3412539744, 0.5109585248, 0.6486630751", \
                        "0.0850830164, 0.1379664485, 0.1864069958, 0.2337435212, 0.2804773655, 0.4504194158, 0.5899003975", \
                        "0.0447168037, 0.0977189858, 0.1462782831, 0.1938797917, 0.2408786191, 0.4098902458, 0.5492377198");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1326473100, 0.1763276233, 0.2180079366, 0.2556882498, 0.2893685631, 0.3482281189, 0.3990876746, 0.4436477648, 0.4842078551", \
                        "0.0933400828, 0.1375308733, 0.1785649366, 0.2149424998, 0.2484098115, 0.3055727132, 0.3563792382, 0.4000854637, 0.4395685642", \
                        "0.0763463100, 0.1204178505, 0.1612299366, 0.1979642498, 0.2300175631, 0.2872005590, 0.3358170518, 0.3785462876, 0.4170292734", \
                        "0.0560453100, 0.1003553505, 0.1414059366, 0.1774267498, 0.2087665631, 0.2650894804, 0.3128458944, 0.3550086851, 0.3929252258", \
                        "0.0215752404, 0.0651352808, 0.1054358669, 0.1417066801, 0.1732964934, 0.2286194107, 0.2753758247, 0.3165386154, 0.3534551561");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1386734917, -0.3265799095, -0.4659667120, -0.5761766696", \
                        "-0.0903905706, -0.2822969884, -0.4344817453, -0.5562519440", \
                        "-0.0581076495, -0.2500140673, -0.4069829297, -0.5338517920", \
                        "-0.0097051701, -0.2026115879, -0.3612929502, -0.4919243125", \
                        "0.0246973094, -0.1692091084, -0.3289946275, -0.4600968331");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0902990258, -0.1742490258, -0.2402990258, -0.3386707064, -0.4127734655", \
                        "-0.0522221317, -0.1359346317, -0.2018781593, -0.3020123399, -0.3774004583", \
                        "-0.0354530114, -0.1189280114, -0.1845030114, -0.2840461869, -0.3600274511", \
                        "-0.0081014965, -0.0920764965, -0.1581514965, -0.2575162389, -0.3327259363");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0021975757;
            rise_capacitance : 0.0022548539;
            fall_capacitance : 0.0021402975;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1556729748, 0.2610427186, 0.2997775905, 0.3325124624, 0.4405390489, 0.4845173187, 0.5244955884", \
                        "0.1164803907, 0.2227334068, 0.2613891769, 0.2945941179, 0.4016500148, 0.4453632801, 0.4851030884", \
                        "0.0995209748, 0.2061282186, 0.2448528251, 0.2778733081, 0.3843998946, 0.4279786984, 0.4678185884", \
                        "0.0793689748, 0.1852137186, 0.2240381523, 0.2571584624, 0.3636311434, 0.4072558228, 0.4471415884", \
                        "0.0553332083, 0.1611779521, 0.2000023858, 0.2331226959, 0.3395953769, 0.3842200563, 0.4231058219", \
                        "0.0432974418, 0.1490415379, 0.1879162954, 0.2210869293, 0.3280784923, 0.3714437308, 0.4110700553");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2611939928, 0.3044130228, 0.3296320527, 0.3478055488, 0.3619790449, 0.3862624898, 0.4045459347, 0.4188293796, 0.4311128245", \
                        "0.2069491665, 0.2511681964, 0.2754754019, 0.2944666077, 0.3081322454, 0.3317466613, 0.3499988350, 0.3649747592, 0.3767655325", \
                        "0.1744759153, 0.2176949452, 0.2429139751, 0.2609252786, 0.2753413581, 0.2987587889, 0.3171203075, 0.3320044249, 0.3433199702", \
                        "0.1277578377, 0.1710747355, 0.1962916333, 0.2142148735, 0.2285428897, 0.2529603205, 0.2703218391, 0.2857835403, 0.2976766694", \
                        "0.0649183178, 0.1093075462, 0.1336967746, 0.1518840406, 0.1664760826, 0.1898935134, 0.2082550320, 0.2234942257, 0.2351648473", \
                        "0.0231083984, 0.0668453005, 0.0925822026, 0.1105247610, 0.1248720954, 0.1487895262, 0.1676510448, 0.1826127460, 0.1940058750");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1132576046, -0.2191753780, -0.2897721285, -0.3957185385, -0.4785197387", \
                        "-0.0751634265, -0.1800812000, -0.2517228120, -0.3574317220, -0.4398626569", \
                        "-0.0578400843, -0.1624691793, -0.2343546082, -0.3399877869, -0.4221522184", \
                        "-0.0382166878, -0.1438166661, -0.2144645950, -0.3203477737, -0.4027622053", \
                        "-0.0304932914, -0.1354060578, -0.2060578153, -0.3123873107, -0.3948554255");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1468964201, -0.1903328568, -0.2156692934, -0.2496363340, -0.2920783536, -0.3185203732", \
                        "-0.0896578023, -0.1329754890, -0.1581931756, -0.1916824166, -0.2331244362, -0.2608067555", \
                        "-0.0700384934, -0.1133781871, -0.1376678808, -0.1708957575, -0.2138377771, -0.2398999466", \
                        "-0.0524191845, -0.0958808853, -0.1212425861, -0.1542090984, -0.1966511180, -0.2230931377", \
                        "0.0005402821, -0.0432288406, -0.0688979633, -0.1021144756, -0.1437939952, -0.1704735148", \
                        "0.0210200154, -0.0237095829, -0.0484391812, -0.0817023204, -0.1245005900, -0.1507988596", \
                        "0.0374997487, -0.0062903253, -0.0319803992, -0.0652901652, -0.1072071848, -0.1351242044");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2206053530, 0.2707140104, 0.3188226678, 0.3659313252, 0.4110399826, 0.5650911859, 0.6880484546", \
                        "0.1662806744, 0.2169556931, 0.2643109918, 0.3121966015, 0.3570884477, 0.5116911217, 0.6361734963", \
                        "0.1335999532, 0.1830693545, 0.2309947985, 0.2781096191, 0.3241289571, 0.4786801604, 0.6023985380", \
                        "0.0865945535, 0.1365639548, 0.1849893987, 0.2325570323, 0.2770291831, 0.4322446650, 0.5560376551", \
                        "0.0244299106, 0.0753993119, 0.1228247559, 0.1701136346, 0.2143070306, 0.3690225125, 0.4925582858", \
                        "-0.0175936523, 0.0338757490, 0.0818011930, 0.1288688265, 0.1728409774, 0.3259501901, 0.4498494493");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1148912940, 0.1620051574, 0.2071190207, 0.2462328841, 0.2793467474, 0.3846911911, 0.4259913471, 0.4612915031", \
                        "0.0758497940, 0.1231156574, 0.1673275207, 0.2051203841, 0.2374871211, 0.3388870417, 0.3792132056, 0.4137557760", \
                        "0.0589162940, 0.1058071574, 0.1496440207, 0.1860618841, 0.2163717474, 0.3150806252, 0.3534339306, 0.3877895031", \
                        "0.0389412940, 0.0860821574, 0.1281690207, 0.1638368841, 0.1933967474, 0.2878421252, 0.3260636806, 0.3582875031", \
                        "0.0155052235, 0.0621460869, 0.1037329502, 0.1389008136, 0.1679606769, 0.2592945053, 0.2949352859, 0.3265783336", \
                        "0.0039691530, 0.0500850164, 0.0921468798, 0.1263397431, 0.1544246065, 0.2440792454, 0.2794730712, 0.3108691642");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1102662567, -0.2902513731, -0.4178718845, -0.5165489897", \
                        "-0.0504219345, -0.2342596231, -0.3729584314, -0.4841355367", \
                        "-0.0122827567, -0.1962678731, -0.3387405894, -0.4525654897", \
                        "0.0800321761, -0.1089029404, -0.2508358431, -0.3682005570");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0716705967, -0.1601152150, -0.2208893467, -0.3028153310, -0.3591356472", \
                        "-0.0333581270, -0.1203027453, -0.1780233940, -0.2617118784, -0.3199480065", \
                        "-0.0162453153, -0.1016905822, -0.1594640653, -0.2417189711, -0.3007603658", \
                        "0.0032118519, -0.0830600231, -0.1405960062, -0.2213509119, -0.2798923067", \
                        "0.0107690192, -0.0742067905, -0.1314997308, -0.2122018811, -0.2707960313");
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
                    values("0.2105043377, 0.2179198600, 0.2321961482, 0.2608937217, 0.3271811515, 0.4972999674, 0.9431136733", \
                        "0.2158508233, 0.2232755164, 0.2375462832, 0.2662446053, 0.3325272227, 0.5026411347, 0.9484536564", \
                        "0.2283441044, 0.2357909170, 0.2501822007, 0.2791966960, 0.3454352988, 0.5155341501, 0.9613431894", \
                        "0.2562194953, 0.2636544842, 0.2780565146, 0.3072164969, 0.3743886322, 0.5443811968, 0.9901418958", \
                        "0.3035081889, 0.3109496568, 0.3253423896, 0.3544376396, 0.4227947614, 0.5958562077, 1.0415650776", \
                        "0.3744139561, 0.3818688976, 0.3962739944, 0.4252338114, 0.4934234721, 0.6701563387, 1.1414624604", \
                        "0.4711460454, 0.4785739394, 0.4929174820, 0.5218926303, 0.5904238542, 0.7694987551, 1.2203122318");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2432878165, 0.2533057591, 0.2759093697, 0.3311724864, 0.4729032961, 0.8420073657, 1.8090941378", \
                        "0.2487086613, 0.2587221598, 0.2813225914, 0.3365681145, 0.4782864349, 0.8473883900, 1.8144750209", \
                        "0.2610758876, 0.2711051297, 0.2937594929, 0.3490924164, 0.4907898671, 0.8598729645, 1.8269543068", \
                        "0.2888323922, 0.2988716671, 0.3215835325, 0.3770072924, 0.5199770501, 0.8889792602, 1.8560296141", \
                        "0.3377109080, 0.3477582265, 0.3704545785, 0.4260781753, 0.5703945970, 0.9468527897, 1.9138056077", \
                        "0.4119711041, 0.4220247845, 0.4447201936, 0.5001076090, 0.6430161912, 1.0234030864, 1.9926893946", \
                        "0.5174679395, 0.5275015956, 0.5501447009, 0.6055801827, 0.7488201189, 1.1265937557, 2.1060298661");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0146381280, 0.0198150029, 0.0320483979, 0.0628226427, 0.1462089054, 0.3718614881, 0.9668692890", \
                        "0.0146895357, 0.0200990235, 0.0322628433, 0.0629001822, 0.1462444403, 0.3718682772, 0.9668712698", \
                        "0.0148113690, 0.0201082484, 0.0323110370, 0.0633918640, 0.1463656522, 0.3719215321, 0.9668871875", \
                        "0.0146763452, 0.0199037917, 0.0324414701, 0.0636045145, 0.1469134424, 0.3721618734, 0.9669176589", \
                        "0.0147413433, 0.0199407782, 0.0324740833, 0.0637446491, 0.1477091510, 0.3739933618, 0.9671358379", \
                        "0.0147456240, 0.0200915493, 0.0325502892, 0.0633666450, 0.1467454622, 0.3730264693, 0.9695236862", \
                        "0.0148377471, 0.0199646933, 0.0322352467, 0.0633369294, 0.1470001357, 0.3739870873, 0.9709055141");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0201067068, 0.0303542714, 0.0579199366, 0.1331438264, 0.3330859354, 0.8586010735, 2.2377148665", \
                        "0.0202276162, 0.0304428424, 0.0579993288, 0.1331701303, 0.3330933753, 0.8586015389, 2.2377153359", \
                        "0.0201379445, 0.0304176119, 0.0580377606, 0.1332826081, 0.3331337949, 0.8586242350, 2.2377216097", \
                        "0.0201442895, 0.0304304927, 0.0581133168, 0.1332625863, 0.3333648742, 0.8587348416, 2.2377710529", \
                        "0.0201213561, 0.0304324887, 0.0580852584, 0.1333928895, 0.3335989623, 0.8593077642, 2.2380219817", \
                        "0.0201941364, 0.0305204160, 0.0581233151, 0.1332608125, 0.3333429476, 0.8593198394, 2.2392590606", \
                        "0.0202701453, 0.0304604062, 0.0579798772, 0.1332555496, 0.3331713163, 0.8596141640, 2.2408138874");
                }
            }
        }
    }
}
