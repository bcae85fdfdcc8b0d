library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T13:17:12Z-53655eb44fa5-6cores.
     * Stamp: source bf4f3fcc43b7007805c451c8b055bc1f, writer 9a6e3941278c2208c714d7fc0678a13a.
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
     * Constraints are searched to a bracket of 1 ps: both ends checked first and widened by doubling
     *   at most 4 times, then halving, or Brent's method on the measured margin (pushout or
     *   excursion against its limit) where both ends have one, with at most one step more than
     *   halving; then a probe 5 ps to the passing side (monotonicity).
     * Between grid points, a setup or hold table is checked at the gate's points against its 8 ps
     *   bound by two runs at its value plus and minus 8 ps; where they do not bracket the threshold,
     *   the point is searched to 1 ps, and its error decides refinement.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00344101 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
     * Left out: D/CLK/hold_rising/!SCE (rise_constraint worst 8.0 ps between grid points after refinement).
     * Left out: SCE/CLK/setup_rising/D&!SCD (fall_constraint worst 9.0 ps between grid points after refinement).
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
            capacitance : 0.0012534226;
            rise_capacitance : 0.0013237012;
            fall_capacitance : 0.0011831439;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0856908591, 0.5000000000, 1.5000000000");
                    values("0.1428180985, 0.1584430985, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0597748507, 0.5000000000, 1.5000000000");
                    values("0.0996247512, 0.1015778762, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011384718;
            rise_capacitance : 0.0012305867;
            fall_capacitance : 0.0010463569;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1316443403, 0.1777112353, 0.2284386088, 0.3164517417, 0.4532703803, 0.5604047247", \
                        "0.0984562063, 0.1446518621, 0.1955369591, 0.2838571532, 0.4203524470, 0.5291187409", \
                        "0.0832068403, 0.1284524962, 0.1800054974, 0.2685263397, 0.4054311199, 0.5155375058", \
                        "0.0722039993, 0.1183850025, 0.1696273496, 0.2579672395, 0.3955073151, 0.5062683906", \
                        "0.0655085726, 0.1116895757, 0.1623072296, 0.2503159740, 0.3876310672, 0.4993404653", \
                        "0.0529008759, 0.0997316794, 0.1503553901, 0.2372621215, 0.3739977979, 0.4874513090", \
                        "0.0555376179, 0.1031564497, 0.1541396658, 0.2393950193, 0.3768355367, 0.4896142058");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0651958333, 0.1320925648, 0.1520909305, 0.1676106416, 0.1904629780, 0.2052702813, 0.2160909981, 0.2223797981", \
                        "0.0426176274, 0.1052773170, 0.1239351934, 0.1377437121, 0.1578632686, 0.1720907535, 0.1809277295, 0.1862067055", \
                        "0.0380208333, 0.0986675648, 0.1155409305, 0.1293700025, 0.1485108637, 0.1612021492, 0.1689939662, 0.1737432879", \
                        "0.0380208333, 0.0973852842, 0.1132746645, 0.1254869446, 0.1432099652, 0.1553301815, 0.1623477235, 0.1674392124", \
                        "0.0515820252, 0.1095653234, 0.1245585591, 0.1362986216, 0.1530579326, 0.1641455965, 0.1706606818, 0.1749812307", \
                        "0.0737650256, 0.1317483237, 0.1456965628, 0.1567884901, 0.1731750763, 0.1838477846, 0.1901578216, 0.1940241320");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011505166;
            rise_capacitance : 0.0011621696;
            fall_capacitance : 0.0011388636;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1786516032, 0.2255450719, 0.2705181426, 0.3135990645, 0.3527016032, 0.4873038019, 0.5970848326", \
                        "0.1452495338, 0.1925210212, 0.2376176186, 0.2808482024, 0.3199413118, 0.4553270127, 0.5657127135", \
                        "0.1321301770, 0.1794016645, 0.2245841622, 0.2677307233, 0.3075889018, 0.4443253444, 0.5571153031", \
                        "0.1228713490, 0.1701428365, 0.2155950711, 0.2591018097, 0.2990505483, 0.4369992013, 0.5510504439", \
                        "0.1161516032, 0.1634230906, 0.2086055883, 0.2527399208, 0.2931689413, 0.4321559408, 0.5464171009", \
                        "0.1118215828, 0.1600430702, 0.2042755679, 0.2485080656, 0.2888389209, 0.4299729481, 0.5465407947");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("0.0864361574, 0.1942021308, 0.2775826887", \
                        "0.0592611574, 0.1607771308, 0.2334944283", \
                        "0.0957920781, 0.1963580514, 0.2663615769");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1050291812, -0.2710871812, -0.3914841200, -0.4888152774", \
                        "-0.0736187841, -0.2463063047, -0.3763700854, -0.4825058205", \
                        "-0.0616077889, -0.2353158140, -0.3676188568, -0.4782620689", \
                        "-0.0614427025, -0.2361007276, -0.3712546087, -0.4850828276");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0438452257, -0.1197952257, -0.1613823600, -0.2062966843, -0.2272040628", \
                        "-0.0491452257, -0.1096875313, -0.1479323600, -0.1934537277, -0.2169816300", \
                        "-0.0571493073, -0.1192557831, -0.1554625497, -0.2004381583, -0.2241878780", \
                        "-0.0680033890, -0.1298730901, -0.1667427912, -0.2097870792, -0.2342958517", \
                        "-0.0798074706, -0.1416771717, -0.1785468728, -0.2218921465, -0.2455374203", \
                        "-0.0924711951, -0.1543408962, -0.1920395795, -0.2353823716, -0.2586903638");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0022431961;
            rise_capacitance : 0.0022699303;
            fall_capacitance : 0.0022164619;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.0704730001, -0.1704730001, -0.2295876903, -0.3971115478", \
                        "-0.0626510105, -0.1551250952, -0.2132861103, -0.3809780086", \
                        "-0.0663980001, -0.1568900792, -0.2161376903, -0.3842288948", \
                        "-0.0847797909, -0.1753852116, -0.2333332292, -0.4011057502", \
                        "-0.1090316735, -0.1996370942, -0.2581734826, -0.4256570214");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    values("-0.1137257808, -0.1518627158, -0.1574693467, -0.1602790185, -0.1465366250", \
                        "-0.0761230594, -0.1133099945, -0.1187451185, -0.1216658794, -0.1077437058", \
                        "-0.0606007808, -0.0980690542, -0.1026025402, -0.1058566469, -0.0921085486", \
                        "-0.0506718502, -0.0885623851, -0.0933891255, -0.0967496455, -0.0831870116", \
                        "-0.0552681233, -0.0924871296, -0.0975533117, -0.1005239894, -0.0867355798");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1415627517, 0.1868930705, 0.2306930054, 0.3087684107, 0.4327120745, 0.5341672468", \
                        "0.1079628251, 0.1537978894, 0.1981341265, 0.2757021658, 0.4005069416, 0.5026567534", \
                        "0.0923440017, 0.1381790661, 0.1825917989, 0.2612895962, 0.3863682539, 0.4898992060", \
                        "0.0816914578, 0.1275265222, 0.1716350515, 0.2509533386, 0.3773965288, 0.4806766456", \
                        "0.0751862630, 0.1200713274, 0.1644840603, 0.2438340638, 0.3698805238, 0.4745632492", \
                        "0.0655604405, 0.1123944665, 0.1567430732, 0.2347293241, 0.3613427429, 0.4674719435");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0743737221, 0.1467268901, 0.1704034740, 0.1890436457, 0.2361543944, 0.2504303010, 0.2599387460", \
                        "0.0513017242, 0.1208193754, 0.1423419419, 0.1595491605, 0.2034787059, 0.2165297724, 0.2254869328", \
                        "0.0467237221, 0.1145236513, 0.1349736159, 0.1510735805, 0.1931866242, 0.2054539106, 0.2138680627", \
                        "0.0471987221, 0.1133500762, 0.1329269055, 0.1482816707, 0.1883206391, 0.1991347345, 0.2074824346", \
                        "0.0606681099, 0.1259830761, 0.1451905592, 0.1600480423, 0.1972732166, 0.2080909943, 0.2157483909", \
                        "0.0837743828, 0.1484768490, 0.1670102571, 0.1804775288, 0.2169902430, 0.2278128426, 0.2350308880");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.5000000000");
                    values("-0.0837712039, -0.2412721616, -0.4399597407", \
                        "-0.0272216001, -0.1900441910, -0.4119025083", \
                        "-0.0200617785, -0.1859302366, -0.4100933015");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0419520743, -0.1143319955, -0.1333868592, -0.1478558572, -0.1783752675, -0.1889860264", \
                        "-0.0329082153, -0.0954451438, -0.1130797605, -0.1271401536, -0.1585795129, -0.1718206558", \
                        "-0.0367172294, -0.0983888354, -0.1144646455, -0.1277423540, -0.1594232330, -0.1724362620", \
                        "-0.0446173554, -0.1062889614, -0.1219724678, -0.1348174156, -0.1664390292, -0.1793106428", \
                        "-0.0547689471, -0.1161654361, -0.1326568056, -0.1449630434, -0.1751417917, -0.1886144572", \
                        "-0.0660166335, -0.1274131226, -0.1434102875, -0.1562824524, -0.1868115224, -0.1997144350", \
                        "-0.0791588724, -0.1405553614, -0.1570164139, -0.1692432885, -0.1987865475, -0.2124253006");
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
                    values("0.1501873557, 0.1556906764, 0.1662367675, 0.1873345161, 0.2356576016, 0.3592687465, 0.6831550730", \
                        "0.1548279848, 0.1603323314, 0.1709178232, 0.1920209525, 0.2403384650, 0.3639438047, 0.6878252076", \
                        "0.1655975403, 0.1710982838, 0.1816936897, 0.2029250436, 0.2512616546, 0.3748616849, 0.6987333013", \
                        "0.1853582657, 0.1908738591, 0.2014615681, 0.2227853701, 0.2732192866, 0.3973276351, 0.7211447779", \
                        "0.2116001451, 0.2171144953, 0.2277588384, 0.2492339657, 0.2983678725, 0.4287186847, 0.7591295413", \
                        "0.2403710994, 0.2458983645, 0.2565241695, 0.2779336981, 0.3283664388, 0.4544063622, 0.7738611945", \
                        "0.2539544776, 0.2594559170, 0.2700880521, 0.2913489033, 0.3409611381, 0.4685301119, 0.7856424832");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.1679991767, 0.1754349136, 0.1925572725, 0.2349671099, 0.3438704355, 0.6272796715, 1.3695924556", \
                        "0.1726653432, 0.1801176086, 0.1972412781, 0.2396380935, 0.3485276794, 0.6319356661, 1.3742448904", \
                        "0.1833257904, 0.1907840895, 0.2079958252, 0.2505639407, 0.3594691707, 0.6428624853, 1.3851703288", \
                        "0.2038432969, 0.2113042902, 0.2284514577, 0.2710003710, 0.3805165834, 0.6652849246, 1.4075196898", \
                        "0.2320522675, 0.2395092259, 0.2567014752, 0.2993499061, 0.4088875879, 0.6921095532, 1.4349858055", \
                        "0.2643619719, 0.2718331903, 0.2890233422, 0.3316646049, 0.4416893854, 0.7313149722, 1.4714667076", \
                        "0.2865407472, 0.2939938038, 0.3111753933, 0.3536644328, 0.4633380580, 0.7602068791, 1.5111317324");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0108327751, 0.0145866682, 0.0232826543, 0.0452699074, 0.1047348126, 0.2661143081, 0.6920734084", \
                        "0.0109323477, 0.0146909153, 0.0234727308, 0.0453153437, 0.1047843104, 0.2661224522, 0.6920793258", \
                        "0.0108084742, 0.0145988488, 0.0235535577, 0.0459066480, 0.1049635273, 0.2661504279, 0.6921000550", \
                        "0.0109297919, 0.0147038725, 0.0233802200, 0.0455224573, 0.1057879153, 0.2666433434, 0.6922103117", \
                        "0.0108656797, 0.0146158265, 0.0233841089, 0.0458433119, 0.1054794264, 0.2680171915, 0.6932606292", \
                        "0.0108461657, 0.0147313560, 0.0235510542, 0.0459402473, 0.1058912150, 0.2670493335, 0.6959176366", \
                        "0.0109026558, 0.0146285240, 0.0235987342, 0.0456082495, 0.1052719975, 0.2680956144, 0.6978449460");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0147836736, 0.0225560684, 0.0437758531, 0.1016882912, 0.2551239908, 0.6581979235, 1.7159279427", \
                        "0.0147632603, 0.0225953278, 0.0438843895, 0.1017134557, 0.2551323114, 0.6582011855, 1.7159284812", \
                        "0.0147683206, 0.0225927628, 0.0438953974, 0.1018392706, 0.2552016820, 0.6582266215, 1.7159411267", \
                        "0.0148103236, 0.0226089524, 0.0438241598, 0.1017868192, 0.2554503217, 0.6583797868, 1.7159776860", \
                        "0.0147588254, 0.0225944332, 0.0438843644, 0.1017863899, 0.2553305221, 0.6583963044, 1.7161577207", \
                        "0.0147886227, 0.0226429748, 0.0438981835, 0.1017571406, 0.2555060750, 0.6587474628, 1.7167758514", \
                        "0.0148980069, 0.0226388778, 0.0438757438, 0.1017977666, 0.2553316809, 0.6586496392, 1.7182443516");
                }
            }
        }
    }
}
