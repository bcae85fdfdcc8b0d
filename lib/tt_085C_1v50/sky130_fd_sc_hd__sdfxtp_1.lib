library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores.
     * Stamp: source 23549106edb8b1f4c5c6cc316f527464, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * A delay arc with several side states takes, in each entry of each table, the slowest of them.
     * Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK
     *   rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's
     *   own levels when they do, else the nearest levels that do), stays high 0.5 ns and falls;
     *   the inputs then move to the point's levels. Inputs a when leaves free are held low.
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
     * Between grid points, a setup or hold table is checked against its 8 ps bound by two runs at its
     *   value plus and minus 8 ps; where they do not bracket the threshold, the point is searched to
     *   1 ps and has its error. Refinement points (the centre of every grid cell and the middle of
     *   every cell edge; delay and slew: the middles of picked intervals, crossed and on the outer grid
     *   lines) grow the grid; held-out points (a third of each interval on every grid line, (1/3, 2/3)
     *   in each cell) then judge the finished table once.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00344101 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables gain index points where they miss their bound at their refinement points
     *   (up to 9 points an axis, no round limit below that), then are checked once at held-out points
     *   at the whole bound; an arc that misses there is not written.
     * Left out: SCD/CLK/hold_rising/SCE (rise_constraint a refinement point could not be checked at 9x9 points (unseen point 0.0253125 / 0.017656250000000002: bracket inverted: pass end x=-9.37646e-12 fails and fail end x=-2.53765e-11 passes); the worst error is over the 0 points before it).
     * Left out: CLK/CLK/min_pulse_width (fall_constraint misses a held-out point by 9.0 ps at 4 points).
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
                    values("0.2086281413, 0.2541240163, 0.3056198913, 0.3571157663, 0.4066116413, 0.5680415584, 0.6955714755", \
                        "0.1536106165, 0.1994139249, 0.2510730103, 0.3036863229, 0.3530661828, 0.5160344550, 0.6454541618", \
                        "0.1202955802, 0.1664061372, 0.2185163244, 0.2703019770, 0.3201974345, 0.4821273516, 0.6113368481", \
                        "0.0739460075, 0.1191753145, 0.1724042518, 0.2245869772, 0.2728795075, 0.4343594246, 0.5638393417", \
                        "0.0115767980, 0.0576133170, 0.1096494662, 0.1612499027, 0.2089601441, 0.3696775612, 0.4985863199", \
                        "-0.0306077163, 0.0156788027, 0.0679649519, 0.1190904654, 0.1663257837, 0.3258311775, 0.4542356179");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1016541667, 0.1479600636, 0.1902659605, 0.2245718574, 0.2548777543, 0.3489270844, 0.3852738940, 0.4156207035", \
                        "0.0628045155, 0.1096094728, 0.1501424701, 0.1831555629, 0.2120229577, 0.3025122987, 0.3372276977, 0.3675787342", \
                        "0.0463907844, 0.0924768420, 0.1321269797, 0.1637432685, 0.1911515573, 0.2781975129, 0.3117315014, 0.3401654899", \
                        "0.0257041667, 0.0712927623, 0.1104454380, 0.1410393992, 0.1674253603, 0.2503106452, 0.2820384393, 0.3106662334", \
                        "0.0018887944, 0.0478086401, 0.0853925657, 0.1153677769, 0.1411349880, 0.2197652313, 0.2503405046, 0.2778157778", \
                        "-0.0100265779, 0.0346669061, 0.0730244701, 0.1029885429, 0.1267446157, 0.2049146586, 0.2344899904, 0.2609653223");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0986012977, -0.2870326584, -0.4189228417, -0.5168710885", \
                        "-0.0394460149, -0.2314023756, -0.3769987354, -0.4897624808", \
                        "-0.0015677977, -0.1930491584, -0.3406493706, -0.4581495828", \
                        "0.0532942408, -0.1397121199, -0.2878123322, -0.4068125444", \
                        "0.0911562792, -0.1033750815, -0.2508001469, -0.3704755060");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0367758289, -0.1376229720, -0.1992773941, -0.2735968272, -0.3216784460", \
                        "-0.0176326927, -0.0970298358, -0.1560293467, -0.2333487799, -0.2850353098", \
                        "-0.0044895565, -0.0848841346, -0.1369911216, -0.2131916476, -0.2653921735", \
                        "0.0136851722, -0.0683209001, -0.1194278872, -0.1916284131, -0.2438289391", \
                        "0.0218599009, -0.0598119392, -0.1106416643, -0.1824804130, -0.2350427162");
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
                    values("0.2798946276, 0.3319629297, 0.3800312319, 0.4280995340, 0.4741678362, 0.6428979635, 0.7796280907", \
                        "0.2253331490, 0.2773039635, 0.3257191492, 0.3741305739, 0.4202166286, 0.5892836186, 0.7273590339", \
                        "0.1912059134, 0.2433621187, 0.2920840811, 0.3395501210, 0.3864391464, 0.5556692737, 0.6931899771", \
                        "0.1459649967, 0.1982403774, 0.2470815152, 0.2944250693, 0.3411916089, 0.5109217362, 0.6486518635", \
                        "0.0850153644, 0.1374094951, 0.1863693829, 0.2336766627, 0.2804069280, 0.4503745553, 0.5898871391", \
                        "0.0446355479, 0.0971484286, 0.1462270664, 0.1938081205, 0.2408121601, 0.4098062922, 0.5492224147");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1325644233, 0.1762622933, 0.2179601634, 0.2556580335, 0.2893559035, 0.3482201220, 0.3990843404, 0.4437114284, 0.4843385163", \
                        "0.0932293871, 0.1374655433, 0.1785171634, 0.2149122835, 0.2483976948, 0.3055712268, 0.3563780959, 0.4001250740, 0.4396380979", \
                        "0.0762634233, 0.1203803295, 0.1611821634, 0.1979340335, 0.2300049035, 0.2872050404, 0.3358397598, 0.3785726739, 0.4170376795", \
                        "0.0559624233, 0.1000678295, 0.1408581634, 0.1771465335, 0.2087539035, 0.2650758154, 0.3128323097, 0.3550054670, 0.3929107158", \
                        "0.0215382857, 0.0648936919, 0.1049340258, 0.1414723959, 0.1733297659, 0.2286516778, 0.2754081721, 0.3165813294, 0.3534865782");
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
                    values("0.1556304437, 0.2610251533, 0.2997725081, 0.3325198629, 0.4405381836, 0.4845195352, 0.5245008869", \
                        "0.1164440396, 0.2227305134, 0.2613788864, 0.2945899257, 0.4016355765, 0.4453602885, 0.4851083869", \
                        "0.0994784437, 0.2061106533, 0.2448226545, 0.2778598759, 0.3843781965, 0.4279736553, 0.4678238869", \
                        "0.0793264437, 0.1852124030, 0.2240265228, 0.2571658629, 0.3636327448, 0.4072624294, 0.4471468869", \
                        "0.0553344226, 0.1612041322, 0.2000182520, 0.2331575921, 0.3396244740, 0.3832541586, 0.4231386161", \
                        "0.0433424014, 0.1490188840, 0.1879377422, 0.2211818207, 0.3281723327, 0.3715402022, 0.4111628447");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2611341888, 0.3043644892, 0.3295947896, 0.3477725364, 0.3619502831, 0.3862495658, 0.4045488486, 0.4188481314, 0.4311474142", \
                        "0.2068780048, 0.2511083052, 0.2754248928, 0.2944277953, 0.3080892148, 0.3317202097, 0.3499704852, 0.3649703944, 0.3767450621", \
                        "0.1744096936, 0.2176399940, 0.2428702944, 0.2608907035, 0.2752958142, 0.2987246874, 0.3170858928, 0.3319895431, 0.3432994222", \
                        "0.1276851983, 0.1710004260, 0.1962156538, 0.2141661223, 0.2285012925, 0.2519301657, 0.2702913712, 0.2857917830, 0.2976984236", \
                        "0.0648513431, 0.1092353208, 0.1336192985, 0.1518241470, 0.1664136970, 0.1898425702, 0.2082037756, 0.2234568706, 0.2351161944", \
                        "0.0230458905, 0.0667822604, 0.0925186303, 0.1104729567, 0.1248119848, 0.1487408579, 0.1676020634, 0.1816024752, 0.1940091159");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0787954767, -0.1610859134, -0.2152937606, -0.2901586862, -0.3960290924, -0.4784804123", \
                        "-0.0609779538, -0.1438834417, -0.1987063401, -0.2725141922, -0.3784470716, -0.4609594408", \
                        "-0.0601604308, -0.1336809700, -0.1891189197, -0.2638696983, -0.3698650507, -0.4524384694", \
                        "-0.0620964767, -0.1199796215, -0.1755151706, -0.2501518023, -0.3562721008, -0.4389676183", \
                        "-0.0553974767, -0.1124870769, -0.1591290814, -0.2327606862, -0.3391265382, -0.4220819809", \
                        "-0.0374860359, -0.0954656091, -0.1429975868, -0.2133916915, -0.3202575436, -0.4027129863", \
                        "-0.0295745950, -0.0874258580, -0.1348295255, -0.2059878044, -0.3114912209, -0.3933090992");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1444413089, -0.1894527612, -0.2144642135, -0.2487579188, -0.2916518502, -0.3185457816", \
                        "-0.0888902803, -0.1321444328, -0.1572985853, -0.1907068903, -0.2326008217, -0.2602384369", \
                        "-0.0681147660, -0.1123984741, -0.1366321822, -0.1706313760, -0.2130253074, -0.2392910807", \
                        "-0.0513392517, -0.0947525154, -0.1200657791, -0.1526558617, -0.1955497931, -0.2224437245", \
                        "0.0016628473, -0.0422846135, -0.0681320744, -0.1012221571, -0.1431160884, -0.1700100198", \
                        "0.0211638969, -0.0227984369, -0.0477607706, -0.0809369103, -0.1233308417, -0.1502247731", \
                        "0.0386649464, -0.0063622602, -0.0313894668, -0.0646516635, -0.1075455949, -0.1344395263");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2205469816, 0.2706624427, 0.3187779038, 0.3658933648, 0.4110088259, 0.5650754971, 0.6880408406", \
                        "0.1661998821, 0.2168987674, 0.2642614558, 0.3121511511, 0.3570525458, 0.5116681021, 0.6361595614", \
                        "0.1335361462, 0.1830267738, 0.2309340379, 0.2780534524, 0.3240838369, 0.4786505080, 0.6023782822", \
                        "0.0865253108, 0.1365159385, 0.1849232025, 0.2324996939, 0.2769871552, 0.4322063968, 0.5560191698", \
                        "0.0243641559, 0.0753547835, 0.1227620476, 0.1700443914, 0.2142377051, 0.3689569468, 0.4925125918", \
                        "-0.0176506516, 0.0333399760, 0.0817472401, 0.1288237314, 0.1728111927, 0.3258578566, 0.4498432074");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1148369302, 0.1619771049, 0.2071172795, 0.2462574542, 0.2793976289, 0.3847253106, 0.4260241915, 0.4613230725", \
                        "0.0757954302, 0.1230876049, 0.1673257795, 0.2051449542, 0.2374944059, 0.3388980412, 0.3792478265, 0.4137790819", \
                        "0.0588619302, 0.1057791049, 0.1496422795, 0.1860864542, 0.2164226289, 0.3151218507, 0.3534970010, 0.3878210725", \
                        "0.0388869302, 0.0860541049, 0.1281672795, 0.1638614542, 0.1934476289, 0.2878833507, 0.3261267510, 0.3583190725", \
                        "0.0154819626, 0.0621491373, 0.1037623119, 0.1389564866, 0.1680426613, 0.2593328140, 0.2949784298, 0.3265729667", \
                        "0.0039769950, 0.0501191697, 0.0922073443, 0.1264265190, 0.1545376937, 0.2440732086, 0.2794755742, 0.3108268610");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1039938055, -0.2034002355, -0.2867066654, -0.4146457231, -0.5131855401", \
                        "-0.0469857359, -0.1433921658, -0.2306985957, -0.3694880330, -0.4805278500", \
                        "-0.0099776662, -0.1053840961, -0.1926905260, -0.3354175902, -0.4491694007", \
                        "0.0809420059, -0.0189644240, -0.1067708539, -0.2481189644, -0.3652497286");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0415859747, -0.1493920133, -0.2175359747, -0.3022328460, -0.3579021406", \
                        "-0.0263225300, -0.1085485779, -0.1747598410, -0.2604567123, -0.3194787145", \
                        "-0.0150590854, -0.0981883800, -0.1566891225, -0.2410875835, -0.3010552884", \
                        "0.0031911916, -0.0825873269, -0.1393380695, -0.2204990305, -0.2792292354", \
                        "0.0114414686, -0.0739201368, -0.1311885685, -0.2119506514, -0.2706047344");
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
