library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__sdlclkp_2 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * A delay arc with several side states takes, in each entry of each table, the slowest of them.
     * Clock gate, against CLK's rising edge (which closes its latch), per data edge: an enable
     *   rising before the edge must give a whole GCLK pulse (GCLK 50% within 1.10x the CLK->GCLK
     *   delay with the enable held high, not back through 50%, within 10% of the rail at the end);
     *   falling, no GCLK above 10% of the swing. Hold keeps the pulse the old enable chose.
     * min_pulse_width of CLK: high, the enable high, a whole GCLK pulse that ends low; low, the
     *   enable changed while CLK is high, the latch takes it (a whole GCLK pulse after CLK rises, or
     *   GCLK below 10% of the swing by the end of CLK's rise and no rise through 10% after CLK
     *   falls); both with the ramp bound below.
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
     * Constraint and pulse-width benches load the watched output with 0.00422286 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables gain index points where they miss their bound at their refinement points
     *   (up to 9 points an axis, no round limit below that), then are checked once at held-out points
     *   at the whole bound; an arc that misses there is not written.
     * Left out: SCE/CLK/setup_rising (fall_constraint misses a held-out point by 8.0 ps at 4x4 points).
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
    cell ("sky130_fd_sc_hd__sdlclkp_2") {
        area : 20.0192000000;
        cell_footprint : "sky130_fd_sc_hd__sdlclkp";
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK GATE SCE","M0") {
            table : "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N";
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
            clock_gate_clock_pin : "true";
            capacitance : 0.0024284358;
            rise_capacitance : 0.0024988517;
            fall_capacitance : 0.0023580199;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0576042235, 0.1052084470, 0.5000000000, 1.5000000000");
                    values("0.1257513536, 0.1419011554, 0.1761286616, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0683795342, 0.5000000000, 1.5000000000");
                    values("0.0995633071, 0.1147471403, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011772589;
            rise_capacitance : 0.0013089561;
            fall_capacitance : 0.0010455617;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1208333333, 0.3083333333, 0.4437379889, 0.5511426446", \
                        "0.0955286458, 0.2822786458, 0.4179333014, 0.5275879571", \
                        "0.0842239583, 0.2722239583, 0.4081286139, 0.5180332696", \
                        "0.0716145833, 0.2601145833, 0.3975192389, 0.5089238946", \
                        "0.0774181548, 0.2649181548, 0.4023228104, 0.5157274660");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0825177282, 0.1436998859, 0.1602909648, 0.1728820437, 0.1907169421, 0.2025518406, 0.2093867390, 0.2122216375", \
                        "0.0506566487, 0.1103681793, 0.1265054670, 0.1389333578, 0.1568807562, 0.1668281547, 0.1727865461, 0.1757229515", \
                        "0.0455703563, 0.1022025141, 0.1177398018, 0.1289846719, 0.1460445703, 0.1551044687, 0.1606753602, 0.1632242656", \
                        "0.0546229845, 0.1094560912, 0.1243679044, 0.1349873000, 0.1495721984, 0.1581570969, 0.1627529884, 0.1643268938", \
                        "0.1467449361, 0.2008036804, 0.2141026749, 0.2251092516, 0.2394441501, 0.2477790485, 0.2521249400, 0.2534488454");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0957649205, -0.1930233707, -0.2742818209, -0.3930512983, -0.4878207757", \
                        "-0.0716787967, -0.1720770945, -0.2564753922, -0.3887580364, -0.4940275138", \
                        "-0.0635926729, -0.1641308183, -0.2506689636, -0.3855389613, -0.4942079184", \
                        "-0.0632638488, -0.1635644942, -0.2498651395, -0.3858846169, -0.4968035739", \
                        "-0.0729350247, -0.1739981701, -0.2590613154, -0.3957054772, -0.5076002702");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0352539062, -0.0719335937, -0.0946132812, -0.1219726562, -0.1448518017, -0.1497309471", \
                        "-0.0250820312, -0.0588242187, -0.0785664062, -0.1018007812, -0.1229299267, -0.1268090721", \
                        "-0.0249101562, -0.0587148437, -0.0765195312, -0.0996289062, -0.1190080517, -0.1218871971", \
                        "-0.0305664062, -0.0632460937, -0.0819257812, -0.1022851562, -0.1211643017, -0.1240434471", \
                        "-0.0536426180, -0.0858223055, -0.1040019930, -0.1238613680, -0.1409905134, -0.1431196588", \
                        "-0.0827188297, -0.1146485172, -0.1325782047, -0.1524375797, -0.1688167251, -0.1711958705");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.0012186732;
            rise_capacitance : 0.0012776901;
            fall_capacitance : 0.0011596563;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1073693477, -0.1983508241, -0.2693323005, -0.3826708002, -0.4739093000", \
                        "-0.0834509837, -0.1756949600, -0.2529889364, -0.3754011501, -0.4757633638", \
                        "-0.0755326196, -0.1680390960, -0.2465455723, -0.3718193265, -0.4756174275", \
                        "-0.0846097050, -0.1791161814, -0.2576226577, -0.3843866177, -0.4897445129");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0398111979, -0.0795299479, -0.1052486979, -0.1366861979, -0.1678038637, -0.1789215295", \
                        "-0.0291393229, -0.0672955729, -0.0894518229, -0.1180143229, -0.1466319887, -0.1564996545", \
                        "-0.0284674479, -0.0660611979, -0.0876549479, -0.1153424479, -0.1424601137, -0.1510777795", \
                        "-0.0351236979, -0.0710924479, -0.0930611979, -0.1189986979, -0.1451163637, -0.1532340295", \
                        "-0.0581999097, -0.0944186597, -0.1146374097, -0.1400749097, -0.1644425755, -0.1728102413", \
                        "-0.0872761214, -0.1227448714, -0.1442136214, -0.1691511214, -0.1927687872, -0.2003864530");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.3012180000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0890447772, 0.0941688499, 0.1047351310, 0.1252975993, 0.1688732709, 0.2799429388, 0.5974778753", \
                        "0.0947004748, 0.0997925735, 0.1103221291, 0.1309003563, 0.1744897023, 0.2855532623, 0.6030820451", \
                        "0.1081984245, 0.1133149423, 0.1238572317, 0.1443213506, 0.1878788864, 0.2989370792, 0.6164506712", \
                        "0.1400998147, 0.1452163751, 0.1557108231, 0.1762410140, 0.2200483146, 0.3311423654, 0.6486505648", \
                        "0.2103528151, 0.2159561900, 0.2272271619, 0.2484246697, 0.2925131773, 0.4034402056, 0.7208500883", \
                        "0.3277460586, 0.3352269940, 0.3500254794, 0.3760449606, 0.4241596611, 0.5377973621, 0.8634056993", \
                        "0.5153434882, 0.5252671015, 0.5453360121, 0.5800099013, 0.6377085552, 0.7555482158, 1.0754107850");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0806399152, 0.0872530804, 0.1021480518, 0.1363124593, 0.2247460964, 0.4757978536, 1.2030747726", \
                        "0.0845764061, 0.0911967835, 0.1061168430, 0.1402673272, 0.2286968486, 0.4797551520, 1.2070253526", \
                        "0.0927209318, 0.0993297430, 0.1142485634, 0.1484373414, 0.2368325655, 0.4879017056, 1.2151867707", \
                        "0.1114342244, 0.1180742111, 0.1329634542, 0.1670718805, 0.2555222103, 0.5067853699, 1.2341474547", \
                        "0.1446618698, 0.1519585335, 0.1678309952, 0.2028180753, 0.2916682638, 0.5432153457, 1.2708981231", \
                        "0.1881250846, 0.1970477998, 0.2152420601, 0.2523855248, 0.3418845148, 0.5939887349, 1.3215392855", \
                        "0.2239863695, 0.2358253006, 0.2596242478, 0.3029094528, 0.3949159507, 0.6463625458, 1.3758673596");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0159981175, 0.0189179541, 0.0255309971, 0.0418913214, 0.0875293515, 0.2266102214, 0.6428443634", \
                        "0.0161247840, 0.0190379946, 0.0257116238, 0.0419933730, 0.0875718269, 0.2266287125, 0.6428513780", \
                        "0.0160135181, 0.0189750913, 0.0258860577, 0.0421822364, 0.0878600922, 0.2267019886, 0.6428867093", \
                        "0.0160814231, 0.0191012489, 0.0257747283, 0.0425786906, 0.0885313293, 0.2270992920, 0.6430043627", \
                        "0.0192126040, 0.0221999408, 0.0284460541, 0.0443759544, 0.0893234631, 0.2282455328, 0.6437726534", \
                        "0.0290768272, 0.0326851353, 0.0399840032, 0.0548933399, 0.0967524293, 0.2312373889, 0.6480669406", \
                        "0.0451031477, 0.0497199584, 0.0592086516, 0.0760794745, 0.1138552432, 0.2406110819, 0.6473669135");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0182005444, 0.0235348448, 0.0375889258, 0.0771849023, 0.1970697341, 0.5529959897, 1.5890957030", \
                        "0.0182950591, 0.0237585279, 0.0377832852, 0.0772135815, 0.1970719355, 0.5529980925, 1.5890980676", \
                        "0.0182137134, 0.0236594012, 0.0377268972, 0.0773275822, 0.1970987115, 0.5530362818, 1.5891023342", \
                        "0.0187281389, 0.0239753408, 0.0379453661, 0.0774838044, 0.1974072776, 0.5531804427, 1.5891575902", \
                        "0.0215371018, 0.0270120614, 0.0407629590, 0.0794564956, 0.1977763604, 0.5535235104, 1.5894490376", \
                        "0.0287156511, 0.0342165096, 0.0473725364, 0.0838883775, 0.1997796607, 0.5543780799, 1.5915328880", \
                        "0.0416244641, 0.0485964618, 0.0626806047, 0.0961099681, 0.2047084107, 0.5552427024, 1.5911599007");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
    }
}
