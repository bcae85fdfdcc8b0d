library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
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
     * Left out: CLK/CLK/min_pulse_width (fall_constraint misses a held-out point by 10.2 ps at 4 points).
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1316443403, 0.1773461907, 0.2290480410, 0.3164517417, 0.4525232509, 0.5604047247", \
                        "0.0981603984, 0.1446500788, 0.1955767692, 0.2843927998, 0.4201393090, 0.5293888530", \
                        "0.0825764564, 0.1290724719, 0.1800054974, 0.2683338578, 0.4056553670, 0.5162729812", \
                        "0.0655085726, 0.1110045880, 0.1629376135, 0.2503159740, 0.3877424654, 0.4992689569", \
                        "0.0535230952, 0.0998941107, 0.1507021362, 0.2368304966, 0.3747569881, 0.4877834796", \
                        "0.0555376179, 0.1032836333, 0.1534666588, 0.2393450193, 0.3770195139, 0.4902980022");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0651958333, 0.1320093093, 0.1518099755, 0.1676106416, 0.1905049395, 0.2053992375, 0.2158895178, 0.2223797981", \
                        "0.0420804140, 0.1056165757, 0.1240267541, 0.1374983682, 0.1579149234, 0.1722234787, 0.1809325853, 0.1860359111", \
                        "0.0379169946, 0.0989929706, 0.1156280970, 0.1294940948, 0.1483789073, 0.1611557199, 0.1687537624, 0.1736920242", \
                        "0.0380208333, 0.0968032375, 0.1135290038, 0.1254856416, 0.1434819307, 0.1553702199, 0.1626423994, 0.1672547981", \
                        "0.0518429294, 0.1096526376, 0.1243784040, 0.1363350417, 0.1532063309, 0.1639696200, 0.1706167995, 0.1746041982", \
                        "0.0737650256, 0.1314974297, 0.1457481960, 0.1572298338, 0.1734761230, 0.1836144121, 0.1901365916, 0.1939989903");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0764021181, -0.1730343039, -0.2515664897, -0.3673249881, -0.4590447990", \
                        "-0.0357768584, -0.1324090442, -0.2151536864, -0.3427158688, -0.4452893636", \
                        "-0.0195765117, -0.1162086975, -0.1987408832, -0.3280874057, -0.4334339282", \
                        "-0.0115483263, -0.1096289669, -0.1917096075, -0.3220195518, -0.4294526525");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0363327341, -0.0778464111, -0.1033600881, -0.1322874421, -0.1559273080, -0.1593113255", \
                        "-0.0257327341, -0.0616401611, -0.0835475881, -0.1107363764, -0.1356262422, -0.1431863255", \
                        "-0.0291327341, -0.0648589111, -0.0865850881, -0.1120374421, -0.1360493838, -0.1440613255", \
                        "-0.0474226576, -0.0822738346, -0.1031250116, -0.1278273657, -0.1518393074, -0.1598512490", \
                        "-0.0717125812, -0.1066887582, -0.1276649352, -0.1516172892, -0.1756292309, -0.1836411726");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1786516032, 0.2256641032, 0.2706766032, 0.3136891032, 0.3527016032, 0.4878392179, 0.5444620252, 0.5970848326", \
                        "0.1455077064, 0.1926159417, 0.2377976946, 0.2809659417, 0.3205979796, 0.4549960581, 0.5125985659, 0.5659930736", \
                        "0.1323516032, 0.1795116770, 0.2245839572, 0.2670753658, 0.3079016032, 0.4442608984, 0.5027391065, 0.5570093146", \
                        "0.1161516032, 0.1636866770, 0.2091339572, 0.2530003658, 0.2932016032, 0.4325178000, 0.4915986773, 0.5464715547", \
                        "0.1069865930, 0.1545216668, 0.1999689470, 0.2428353556, 0.2840365930, 0.4242997459, 0.4851446452, 0.5407815445", \
                        "0.1118215828, 0.1593566566, 0.2048039368, 0.2486703454, 0.2888715828, 0.4300816918, 0.4906906131, 0.5470915343");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0864361574, 0.1513691441, 0.1747856375, 0.1942021308, 0.2468057491, 0.2641942189, 0.2775826887", \
                        "0.0637234117, 0.1278250726, 0.1494333896, 0.1676101930, 0.2176623797, 0.2336942568, 0.2460872199", \
                        "0.0591146660, 0.1225476527, 0.1442144676, 0.1616146308, 0.2094984426, 0.2256340108, 0.2366901469", \
                        "0.0592611574, 0.1221441441, 0.1437189633, 0.1610271308, 0.2074398291, 0.2220238620, 0.2335284626", \
                        "0.0957920781, 0.1581750647, 0.1794998839, 0.1965580514, 0.2413337173, 0.2562612664, 0.2661093832");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1050291812, -0.1960581812, -0.2710871812, -0.3910012293, -0.4888152774", \
                        "-0.0743184850, -0.1661099850, -0.2459014850, -0.3760665586, -0.4831816322", \
                        "-0.0616077889, -0.1531617889, -0.2347157889, -0.3681818879, -0.4776479870", \
                        "-0.0614427025, -0.1539967025, -0.2365507025, -0.3709025106, -0.4854829006");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0438452257, -0.1201145899, -0.1613823600, -0.2058197005, -0.2272040628", \
                        "-0.0434952257, -0.1030156881, -0.1454345566, -0.1908718970, -0.2142562593", \
                        "-0.0491452257, -0.1103159894, -0.1474867531, -0.1930814212, -0.2173084558", \
                        "-0.0678082104, -0.1294737866, -0.1668945503, -0.2097392184, -0.2342162530", \
                        "-0.0924711951, -0.1541419588, -0.1918127225, -0.2348950681, -0.2586344252");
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
                timing_type : "setup_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.1036317641, 0.1950223891, 0.2544130141, 0.4246298508", \
                        "0.0807100904, 0.1725017154, 0.2318227575, 0.4013302366", \
                        "0.0767404167, 0.1678810417, 0.2271325009, 0.3961037026", \
                        "0.0764567641, 0.1673473891, 0.2262380141, 0.3955048508", \
                        "0.0903132735, 0.1812538985, 0.2401445235, 0.4094113602", \
                        "0.1122697829, 0.2041104079, 0.2620510329, 0.4313178696");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1735352485, 0.1996273636, 0.2097194788, 0.2145939620, 0.2174684452, 0.2155192379, 0.2105446342, 0.2035700305", \
                        "0.1401594770, 0.1665015922, 0.1768437073, 0.1816556906, 0.1845676738, 0.1827049324, 0.1776370957, 0.1706692591", \
                        "0.1246837056, 0.1522758207, 0.1618679359, 0.1666674191, 0.1695669024, 0.1677906269, 0.1626795573, 0.1556684876", \
                        "0.1078321627, 0.1339147318, 0.1439973009, 0.1488313302, 0.1517653595, 0.1499890840, 0.1448780144, 0.1378669447", \
                        "0.0952881976, 0.1219895168, 0.1326908359, 0.1376436151, 0.1406963944, 0.1381576190, 0.1331652993, 0.1262729797", \
                        "0.0987442326, 0.1257909505, 0.1358376685, 0.1416825489, 0.1436274294, 0.1423261539, 0.1374525843, 0.1306790146");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0704730001, -0.1306634850, -0.1708061702, -0.2295876903, -0.3212996190, -0.3971115478", \
                        "-0.0624855001, -0.1147510724, -0.1549688452, -0.2135501903, -0.3045057635, -0.3815613368", \
                        "-0.0663980001, -0.1187005724, -0.1569553452, -0.2155126903, -0.3077202350, -0.3840277797", \
                        "-0.0847148368, -0.1369924091, -0.1752221819, -0.2327795270, -0.3247995717, -0.4008196165", \
                        "-0.1090316735, -0.1613342459, -0.1995890186, -0.2581463637, -0.3489289085, -0.4257114532");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.1137257808, -0.1413890902, -0.1520523996, -0.1602790185, -0.1465366250", \
                        "-0.0767302186, -0.1032747780, -0.1138193374, -0.1209636662, -0.1074991250", \
                        "-0.0606007808, -0.0873082263, -0.0980156718, -0.1062040185, -0.0924616250", \
                        "-0.0509344520, -0.0786665115, -0.0884985709, -0.0964494176, -0.0832070241", \
                        "-0.0552681233, -0.0818468065, -0.0924254898, -0.0999213611, -0.0871789676");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1415627517, 0.1873391664, 0.2311155812, 0.3087684107, 0.4333657161, 0.5341672468", \
                        "0.1080186295, 0.1538917584, 0.1978648873, 0.2759367885, 0.4010400975, 0.5030995006", \
                        "0.0923745074, 0.1383943504, 0.1825141934, 0.2610051664, 0.3871024718, 0.4900634908", \
                        "0.0751862630, 0.1208248561, 0.1645634491, 0.2433419221, 0.3699713768, 0.4747407581", \
                        "0.0633733518, 0.1092619448, 0.1532505378, 0.2315290108, 0.3581584656, 0.4639278469", \
                        "0.0655604405, 0.1121990336, 0.1569376266, 0.2357160996, 0.3614155176, 0.4671149356");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0743737221, 0.1463923587, 0.1697180022, 0.1890436457, 0.2364911958, 0.2502149709, 0.2599387460", \
                        "0.0514388020, 0.1209310914, 0.1422181077, 0.1590638957, 0.2036807113, 0.2165283474, 0.2256583040", \
                        "0.0469376442, 0.1144562808, 0.1352114417, 0.1509801457, 0.1931411958, 0.2053009878, 0.2138373696", \
                        "0.0471987221, 0.1135336839, 0.1331943932, 0.1478686457, 0.1881616821, 0.1997494191, 0.2077137460", \
                        "0.0604865525, 0.1261090142, 0.1453884735, 0.1596814760, 0.1974745124, 0.2083122495, 0.2155265763", \
                        "0.0837743828, 0.1485843446, 0.1664825539, 0.1813943064, 0.2168168565, 0.2278398366, 0.2352394066");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0837712039, -0.1715716827, -0.2412721616, -0.3512773458, -0.4399597407", \
                        "-0.0427734220, -0.1310739009, -0.2059973598, -0.3245025439, -0.4227349388", \
                        "-0.0272216001, -0.1160220790, -0.1907225579, -0.3117573515, -0.4114101370", \
                        "-0.0200617785, -0.1108122574, -0.1855627363, -0.3075595320, -0.4093003154");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0419520743, -0.0864280201, -0.1149039658, -0.1478558572, -0.1784103001, -0.1889860264", \
                        "-0.0333846519, -0.0694855976, -0.0955865433, -0.1270439633, -0.1585984062, -0.1718686039", \
                        "-0.0367172294, -0.0744431751, -0.0981691208, -0.1276210123, -0.1596159724, -0.1727511815", \
                        "-0.0539380509, -0.0910249546, -0.1161118582, -0.1443262497, -0.1748212098, -0.1884564188", \
                        "-0.0791588724, -0.1156473181, -0.1401357638, -0.1691126553, -0.1996277398, -0.2122428244");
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
