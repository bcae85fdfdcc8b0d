library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__sdlclkp_2 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T13:17:12Z-53655eb44fa5-6cores.
     * Stamp: source bf4f3fcc43b7007805c451c8b055bc1f, writer 9a6e3941278c2208c714d7fc0678a13a.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * A delay arc with several side states takes, in each entry of each table, the slowest of them.
     * Clock gate, against CLK's rising edge (which closes its latch), per data edge: an enable
     *   rising before the edge must give a whole GCLK pulse (GCLK 50% within 1.10x the CLK->GCLK
     *   delay with the enable held high, not back through 50%, within 10% of the rail at the end);
     *   falling, no GCLK above 10% of the swing. Hold keeps the pulse the old enable chose.
     * min_pulse_width of CLK: high, the enable high, a whole GCLK pulse that ends low; low, the
     *   enable changed while CLK is high, the latch takes it (a whole GCLK pulse after CLK rises, or
     *   none above 10% of the swing); both with the ramp bound below.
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
     * Constraint and pulse-width benches load the watched output with 0.00422286 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
     * Left out: CLK/CLK/min_pulse_width (fall_constraint worst 16.1 ps between grid points after refinement).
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
            capacitance : 0.0023506960;
            rise_capacitance : 0.0024236977;
            fall_capacitance : 0.0022776942;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011323324;
            rise_capacitance : 0.0012528051;
            fall_capacitance : 0.0010118598;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1965983073, 0.2419108073, 0.2926920573, 0.3419108073, 0.3880045573, 0.5362985624, 0.6528483073", \
                        "0.1473795573, 0.1932760417, 0.2430787760, 0.2933424479, 0.3396998698, 0.4890700866, 0.6064090535", \
                        "0.1176920573, 0.1635885417, 0.2141217448, 0.2646549479, 0.3105514323, 0.4596027716, 0.5767982435", \
                        "0.0950358073, 0.1417135417, 0.1922975260, 0.2428815104, 0.2887779948, 0.4374808009, 0.5541523570", \
                        "0.0770670573, 0.1229635417, 0.1742779948, 0.2248111979, 0.2708170573, 0.4187523251, 0.5357564706", \
                        "0.0466461389, 0.0933238733, 0.1446891077, 0.1944918420, 0.2403883264, 0.3878711070, 0.5048851376", \
                        "0.0238463940, 0.0705241284, 0.1211198315, 0.1709342847, 0.2160495190, 0.3634745828, 0.4808613813", \
                        "0.0049528991, 0.0516306335, 0.1022146179, 0.1512361023, 0.1963513366, 0.3430484030, 0.4608392193", \
                        "-0.0114055192, 0.0360534651, 0.0866491683, 0.1349011214, 0.1800007308, 0.3265807690, 0.4432819808");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1423379454, 0.1885609589, 0.2272506585, 0.2601026172, 0.2885352702, 0.3788869257, 0.4445464911", \
                        "0.0931191954, 0.1409343514, 0.1792920867, 0.2121125481, 0.2407241824, 0.3303548421, 0.3961519009", \
                        "0.0711455355, 0.1179524415, 0.1550032664, 0.1867727181, 0.2138609973, 0.3001537518, 0.3651428464", \
                        "0.0536936383, 0.0995505443, 0.1355348692, 0.1651268569, 0.1904721123, 0.2721544353, 0.3338386477", \
                        "0.0477868891, 0.0926937951, 0.1273706154, 0.1555382983, 0.1794639761, 0.2551415271, 0.3123877796");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1541265476, -0.1996600096, -0.2499861606, -0.3414231464, -0.4814885088, -0.5878098511", \
                        "-0.1166471479, -0.1622197189, -0.2136247488, -0.3071022326, -0.4478726077, -0.5576782351", \
                        "-0.0939022350, -0.1394748060, -0.1908639323, -0.2854894369, -0.4270402116, -0.5395473462", \
                        "-0.0592448200, -0.1057673910, -0.1571565173, -0.2515311165, -0.3953084442, -0.5094617713", \
                        "-0.0135154016, -0.0600379726, -0.1114270989, -0.2045472598, -0.3499469707, -0.4647941146", \
                        "0.0193557503, -0.0281168207, -0.0785559470, -0.1711241961, -0.3164302405, -0.4318707988");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0705729167, -0.1557291667, -0.1873697917, -0.2143229167, -0.2993356718, -0.3592527636", \
                        "-0.0385416667, -0.1197916667, -0.1486354167, -0.1727916667, -0.2510761054, -0.3082667942", \
                        "-0.0276041667, -0.1088541667, -0.1361979167, -0.1596354167, -0.2349861820, -0.2900244473", \
                        "-0.0219122024, -0.1023809524, -0.1293340774, -0.1523809524, -0.2259409014, -0.2799696003", \
                        "-0.0189147534, -0.0986647534, -0.1252585034, -0.1487272534, -0.2202993197, -0.2733764881", \
                        "-0.0174798044, -0.0964485544, -0.1234329294, -0.1465110544, -0.2177196003, -0.2701781463", \
                        "-0.0172565901, -0.0962253401, -0.1232097151, -0.1461628401, -0.2164115646, -0.2686118197");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.0011759852;
            rise_capacitance : 0.0012267836;
            fall_capacitance : 0.0011251868;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2136881510, 0.2629069010, 0.3082194010, 0.3519694010, 0.3941569010, 0.5327570286, 0.6421479725", \
                        "0.1636881510, 0.2135104167, 0.2586451823, 0.3029596354, 0.3449303385, 0.4849893309, 0.5953608232", \
                        "0.1347819010, 0.1838229167, 0.2293522135, 0.2741002604, 0.3161100260, 0.4563284572, 0.5663172964", \
                        "0.1121256510, 0.1619479167, 0.2078639323, 0.2522174479, 0.2942272135, 0.4340972709, 0.5442798283", \
                        "0.0941569010, 0.1431979167, 0.1895084635, 0.2334752604, 0.2754069010, 0.4160877046, 0.5265548602", \
                        "0.0411275643, 0.0909498299, 0.1360845956, 0.1804167065, 0.2216238175, 0.3624723572, 0.4736333968", \
                        "0.0064655745, 0.0570690901, 0.1018171370, 0.1457839339, 0.1869343245, 0.3267701026, 0.4380503959");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1505999014, 0.1989595058, 0.2417782886, 0.2773777503, 0.3082093359, 0.4076200658, 0.4806424930", \
                        "0.1021624014, 0.1511445576, 0.1929786348, 0.2292586380, 0.2603062279, 0.3587272399, 0.4321482520", \
                        "0.0792382985, 0.1282204548, 0.1691617421, 0.2036164891, 0.2340851856, 0.3295601420, 0.4015992078", \
                        "0.0617474230, 0.1107295793, 0.1506626166, 0.1830897663, 0.2114642836, 0.3030056564, 0.3713855442", \
                        "0.0554158346, 0.1029438659, 0.1420982207, 0.1740826960, 0.2011197271, 0.2877638784, 0.3515996099");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1708333333, -0.3485526412, -0.4783363736, -0.5787624985", \
                        "-0.0761645589, -0.2574418667, -0.3945013700, -0.5023955562", \
                        "-0.0305137686, -0.2111122981, -0.3494956994, -0.4591060002", \
                        "0.0018456778, -0.1784816301, -0.3173136040, -0.4276637448");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0785481771, -0.1699544271, -0.2047200521, -0.2347981771, -0.3286597842, -0.3982069781", \
                        "-0.0465169271, -0.1347981771, -0.1663763021, -0.1948294271, -0.2828396312, -0.3481935852", \
                        "-0.0355794271, -0.1230794271, -0.1551106771, -0.1816731771, -0.2674352944, -0.3306049373", \
                        "-0.0298874628, -0.1166062128, -0.1482468378, -0.1744187128, -0.2586212000, -0.3209486873", \
                        "-0.0268900138, -0.1126712638, -0.1446243888, -0.1711087638, -0.2534270036, -0.3150979220", \
                        "-0.0254550648, -0.1112363148, -0.1424081898, -0.1688925648, -0.2510952115, -0.3114228582", \
                        "-0.0252318506, -0.1110131006, -0.1421849756, -0.1682006006, -0.2501680750, -0.3099735597");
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
                    values("0.1286420947, 0.1359684279, 0.1514576573, 0.1823290435, 0.2490060810, 0.4221580541, 0.9190398603", \
                        "0.1343399373, 0.1416811768, 0.1571624583, 0.1880614935, 0.2547428291, 0.4278854834, 0.9247535773", \
                        "0.1481540506, 0.1554520479, 0.1708585647, 0.2016652039, 0.2683743024, 0.4414955869, 0.9383583253", \
                        "0.1804271170, 0.1877524504, 0.2031800822, 0.2339671695, 0.3005753426, 0.4736234215, 0.9704498308", \
                        "0.2556572805, 0.2629058369, 0.2782950252, 0.3091132385, 0.3760807200, 0.5481412772, 1.0449879869", \
                        "0.3961182171, 0.4053929258, 0.4240184392, 0.4587226609, 0.5289810915, 0.7043292351, 1.1986543890", \
                        "0.6111351285, 0.6237989047, 0.6490806063, 0.6934836401, 0.7728483290, 0.9522293135, 1.4511108384");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.1393519446, 0.1496726348, 0.1721901072, 0.2208480740, 0.3395943807, 0.6710219151, 1.6302223019", \
                        "0.1445589237, 0.1548741666, 0.1773904894, 0.2260540989, 0.3448104528, 0.6762381377, 1.6354281528", \
                        "0.1548519744, 0.1651908580, 0.1877366633, 0.2365250048, 0.3552520876, 0.6866751965, 1.6458594014", \
                        "0.1775045899, 0.1878205662, 0.2103419365, 0.2590073839, 0.3779565599, 0.7093792402, 1.6685782211", \
                        "0.2288486951, 0.2394555705, 0.2622481380, 0.3109933279, 0.4297834923, 0.7606702861, 1.7199000678", \
                        "0.3201880759, 0.3322968598, 0.3576479073, 0.4093521772, 0.5300046742, 0.8625353396, 1.8214691547", \
                        "0.4574770044, 0.4730655903, 0.5042454752, 0.5624697715, 0.6870157139, 1.0205099144, 1.9896237460");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0222776689, 0.0267799451, 0.0372752923, 0.0634227866, 0.1366953158, 0.3600228526, 1.0241416276", \
                        "0.0225050521, 0.0269070063, 0.0374542637, 0.0634887688, 0.1367179018, 0.3600332895, 1.0241453825", \
                        "0.0224287885, 0.0271752630, 0.0377673577, 0.0641144250, 0.1369625490, 0.3600719968, 1.0241563768", \
                        "0.0224870995, 0.0268959904, 0.0378761289, 0.0644515345, 0.1380283821, 0.3603867216, 1.0242810370", \
                        "0.0229708512, 0.0272754346, 0.0383400771, 0.0645280697, 0.1382954048, 0.3620294926, 1.0248323929", \
                        "0.0331728041, 0.0381033479, 0.0484597440, 0.0731379673, 0.1439059402, 0.3648074463, 1.0271730324", \
                        "0.0524505607, 0.0584023350, 0.0708374600, 0.0955800197, 0.1606663546, 0.3737817609, 1.0325206465");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0296001484, 0.0372778883, 0.0564796422, 0.1081707181, 0.2630714135, 0.7287381528, 2.0884444882", \
                        "0.0297325867, 0.0373795216, 0.0565410750, 0.1082038954, 0.2630696506, 0.7287390653, 2.0884456372", \
                        "0.0297496034, 0.0374989513, 0.0568481178, 0.1083358823, 0.2631633132, 0.7287726275, 2.0884536864", \
                        "0.0296867014, 0.0374521324, 0.0568566037, 0.1086645748, 0.2634135797, 0.7287813867, 2.0885097145", \
                        "0.0314020720, 0.0389630679, 0.0577750609, 0.1090862340, 0.2636167692, 0.7291034311, 2.0887597094", \
                        "0.0376840204, 0.0457188280, 0.0647014296, 0.1147279428, 0.2663975717, 0.7305680258, 2.0901082068", \
                        "0.0528909735, 0.0617250849, 0.0807723847, 0.1278578064, 0.2729398400, 0.7314381852, 2.0921249174");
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
