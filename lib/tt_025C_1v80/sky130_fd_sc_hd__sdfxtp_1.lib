library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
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
                    index_1("0.0100000000, 0.0984694319, 0.5000000000, 1.5000000000");
                    values("0.1433760630, 0.1648969698, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0603118846, 0.5000000000, 1.5000000000");
                    values("0.0996292724, 0.1013010576, 0.8333333333, 2.5000000000");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1316638295, 0.1773647559, 0.2290656824, 0.3164675354, 0.4525312305, 0.5604093226", \
                        "0.0986581025, 0.1446763362, 0.1955993135, 0.2844118084, 0.4201505035, 0.5293978012", \
                        "0.0835523755, 0.1293402883, 0.1800329446, 0.2683560814, 0.4056697765, 0.5162862799", \
                        "0.0655409215, 0.1108288343, 0.1630214905, 0.2503446274, 0.3877655210, 0.4992864146", \
                        "0.0535685663, 0.0997314791, 0.1507991354, 0.2368722722, 0.3747931658, 0.4878140594", \
                        "0.0555962112, 0.1031341240, 0.1535767803, 0.2393999171, 0.3770484886, 0.4903417043");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0651958333, 0.1319973580, 0.1517999274, 0.1676024968, 0.1904944840, 0.2053864712, 0.2158749065, 0.2223633419", \
                        "0.0426148819, 0.1056290714, 0.1240243893, 0.1374971220, 0.1579080337, 0.1722109453, 0.1809265228, 0.1860264452", \
                        "0.0379339305, 0.0989979552, 0.1161174365, 0.1294997472, 0.1483755833, 0.1611434193, 0.1687513115, 0.1736895484", \
                        "0.0380208333, 0.0967991651, 0.1130069162, 0.1254774968, 0.1434717081, 0.1553579193, 0.1626329582, 0.1672383419", \
                        "0.0518454743, 0.1096608054, 0.1248685565, 0.1363391371, 0.1532083484, 0.1639695596, 0.1706195985, 0.1745999822", \
                        "0.0737701153, 0.1314984471, 0.1462311982, 0.1572267788, 0.1734709901, 0.1836072013, 0.1901322402, 0.1939876239");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0772651935, -0.1235487558, -0.1738323182, -0.2522994428, -0.3681776827, -0.4595121966", \
                        "-0.0366578596, -0.0829414219, -0.1332249842, -0.2158220476, -0.3436298699, -0.4459439660", \
                        "-0.0203104031, -0.0670689654, -0.1178275278, -0.1993446524, -0.3288316664, -0.4342757354", \
                        "-0.0090048339, -0.0558883962, -0.1067719585, -0.1885390832, -0.3187778609, -0.4259951662", \
                        "-0.0116992646, -0.0602078269, -0.1097163893, -0.1917335139, -0.3227240554, -0.4297145969");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0427615849, -0.0808471761, -0.1049327673, -0.1323632407, -0.1564865228, -0.1604051152", \
                        "-0.0270365849, -0.0632471761, -0.0854577673, -0.1112987643, -0.1364220465, -0.1431801152", \
                        "-0.0293115849, -0.0659619989, -0.0866124128, -0.1119132407, -0.1368841779, -0.1439551152", \
                        "-0.0475485792, -0.0824489932, -0.1033494071, -0.1281502350, -0.1518836723, -0.1597171095", \
                        "-0.0717855736, -0.1069359875, -0.1280864014, -0.1523872293, -0.1759331666, -0.1834791039");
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
                    values("0.1786516041, 0.2256641041, 0.2706766041, 0.3136891041, 0.3527016041, 0.4878392229, 0.5444620323, 0.5970848417", \
                        "0.1455077085, 0.1926159421, 0.2377976922, 0.2809659421, 0.3205979764, 0.4549960631, 0.5125985726, 0.5659930821", \
                        "0.1323516041, 0.1795116756, 0.2245839560, 0.2670753679, 0.3079016041, 0.4442609033, 0.5027391130, 0.5570093226", \
                        "0.1161516041, 0.1636866756, 0.2091339560, 0.2530003679, 0.2932016041, 0.4325178031, 0.4915986832, 0.5464715633", \
                        "0.1069865939, 0.1545216654, 0.1999689458, 0.2428353577, 0.2840365939, 0.4242997491, 0.4851446511, 0.5407815531", \
                        "0.1118215837, 0.1593566552, 0.2048039356, 0.2486703474, 0.2888715837, 0.4300816951, 0.4906906190, 0.5470915429");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0864618734, 0.1513775090, 0.1747853268, 0.1941931446, 0.2468030950, 0.2641529884, 0.2775028817", \
                        "0.0637365586, 0.1278297256, 0.1494267944, 0.1676145492, 0.2171098651, 0.2336824123, 0.2460856457", \
                        "0.0591152438, 0.1225308794, 0.1441927306, 0.1616056446, 0.2095246351, 0.2252158363, 0.2366990374", \
                        "0.0592868734, 0.1221525090, 0.1437097955, 0.1610181446, 0.2074392325, 0.2226056373, 0.2335640422", \
                        "0.0951123309, 0.1579779665, 0.1795352529, 0.1968436021, 0.2416042669, 0.2560885993, 0.2663649317");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1077426851, -0.1984980364, -0.2732533877, -0.3926598660, -0.4899663443", \
                        "-0.0767530310, -0.1686312731, -0.2485095153, -0.3786294936, -0.4841994719", \
                        "-0.0637633768, -0.1557645099, -0.2377656429, -0.3706491212, -0.4795325995", \
                        "-0.0624596864, -0.1559608194, -0.2374619525, -0.3730009873, -0.4872289091");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0637726309, -0.1260740708, -0.1637726309, -0.2071640877, -0.2284475445", \
                        "-0.0479707744, -0.1100347143, -0.1474957744, -0.1918872312, -0.2151706880", \
                        "-0.0502689180, -0.1127439180, -0.1493189180, -0.1934542810, -0.2179938315", \
                        "-0.0674121764, -0.1299871764, -0.1665621764, -0.2104600394, -0.2347620899", \
                        "-0.0925554348, -0.1550304348, -0.1916054348, -0.2352722909, -0.2593303484");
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
                    values("0.1036381105, 0.1950287355, 0.2544193605, 0.4246361972", \
                        "0.0807134354, 0.1725050604, 0.2318260109, 0.4013303125", \
                        "0.0767407603, 0.1678813853, 0.2271326613, 0.3961027761", \
                        "0.0764631105, 0.1673537355, 0.2262443605, 0.3955111972", \
                        "0.0903167413, 0.1812573663, 0.2401479913, 0.4094148280", \
                        "0.1122703721, 0.2041109971, 0.2620516221, 0.4313184588");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1735625208, 0.1996511651, 0.2097398094, 0.2146120348, 0.2174842602, 0.2155233615, 0.2105429122, 0.2035624629", \
                        "0.1401887862, 0.1665274305, 0.1768660748, 0.1816758002, 0.1845855256, 0.1827133972, 0.1776385628, 0.1706637284", \
                        "0.1247150517, 0.1518036960, 0.1618923402, 0.1666895656, 0.1695867910, 0.1678034330, 0.1626842134, 0.1556649938", \
                        "0.1078675826, 0.1344497122, 0.1440318418, 0.1488605818, 0.1517893219, 0.1500059638, 0.1448867443, 0.1378675247", \
                        "0.0953319313, 0.1225328109, 0.1327336905, 0.1376811806, 0.1407286707, 0.1381828126, 0.1331823430, 0.1262818735", \
                        "0.0987962801, 0.1263306541, 0.1358650281, 0.1417165238, 0.1436680195, 0.1423596614, 0.1374779418, 0.1306962222");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0805013273, -0.1715013273, -0.2305013273, -0.3211689458, -0.3978365643", \
                        "-0.0649516366, -0.1557141366, -0.2144266366, -0.3050942551, -0.3818118737", \
                        "-0.0674019460, -0.1579269460, -0.2164519460, -0.3081195645, -0.3837871830", \
                        "-0.0844102304, -0.1749352304, -0.2334602304, -0.3251278489, -0.4017954674", \
                        "-0.1094185147, -0.1999435147, -0.2584685147, -0.3491361333, -0.4258037518");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.1152866045, -0.1421066715, -0.1529267385, -0.1609156253, -0.1467242368", \
                        "-0.0777299343, -0.1039312512, -0.1141325682, -0.1216394380, -0.1079480495", \
                        "-0.0616842299, -0.0882617440, -0.0988392581, -0.1063632507, -0.0931718622", \
                        "-0.0516632671, -0.0783330223, -0.0890027775, -0.0965267701, -0.0833353816", \
                        "-0.0556423042, -0.0821891316, -0.0927359590, -0.1003213250, -0.0871299365");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1415627599, 0.1873391744, 0.2311155888, 0.3087684178, 0.4333653998, 0.5341672547", \
                        "0.1080186377, 0.1538917662, 0.1978648948, 0.2759367956, 0.4010401814, 0.5030995079", \
                        "0.0923745155, 0.1383943581, 0.1825142007, 0.2610051734, 0.3871021554, 0.4900634980", \
                        "0.0751862711, 0.1208248637, 0.1645634563, 0.2433419289, 0.3699713838, 0.4747407659", \
                        "0.0633733595, 0.1092619521, 0.1532505447, 0.2315290174, 0.3581584723, 0.4639278543", \
                        "0.0655604479, 0.1121990405, 0.1569376331, 0.2357161058, 0.3614155243, 0.4671149427");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0743796159, 0.1463939520, 0.1697171856, 0.1890404191, 0.2364902703, 0.2502151959, 0.2599401215", \
                        "0.0514422561, 0.1209326858, 0.1422165293, 0.1590606691, 0.2036802180, 0.2162604057, 0.2256585255", \
                        "0.0469404907, 0.1144548269, 0.1352075766, 0.1509769191, 0.1931402703, 0.2050322930, 0.2138374616", \
                        "0.0472046159, 0.1135350175, 0.1331919219, 0.1478654191, 0.1881619020, 0.1994819388, 0.2077151215", \
                        "0.0604877782, 0.1261056798, 0.1453813342, 0.1596735814, 0.1974700643, 0.2080401011, 0.2155232838", \
                        "0.0837709404, 0.1485763421, 0.1664707465, 0.1813817437, 0.2168065949, 0.2275624476, 0.2352314461");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0859725833, -0.1736317655, -0.2431909477, -0.3527465022, -0.4409150470", \
                        "-0.0445359513, -0.1336951335, -0.2076652497, -0.3268867128, -0.4237211663", \
                        "-0.0289211872, -0.1175803694, -0.1921395516, -0.3132948876, -0.4125272856", \
                        "-0.0205676016, -0.1117017838, -0.1868359660, -0.3079798329, -0.4112236999");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0498792656, -0.1160925938, -0.1481179487, -0.1789464117, -0.1898085545", \
                        "-0.0346292656, -0.0970925938, -0.1275096034, -0.1590919200, -0.1715662619", \
                        "-0.0373792656, -0.0989986072, -0.1286179487, -0.1599209590, -0.1733239693", \
                        "-0.0545062767, -0.1156256182, -0.1447449598, -0.1757979701, -0.1889509804", \
                        "-0.0796332877, -0.1402526292, -0.1688719708, -0.1996749811, -0.2125779914");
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
