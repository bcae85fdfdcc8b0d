library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__sdlclkp_2 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T01:27:50Z-97fe2f329048-6cores.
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
     * Constraints are searched by bisection to 1 ps, brackets checked at both ends and widened by
     *   doubling at most 4 times, with a probe 5 ps to the passing side (monotonicity).
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00422286 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
     * Left out: SCE/CLK/setup_rising (fall_constraint worst 9.4 ps between grid points after refinement).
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1965983073, 0.2419108073, 0.2926920573, 0.3880045573, 0.5356448634, 0.6528483073", \
                        "0.1473795573, 0.1928385417, 0.2437662760, 0.3401529948, 0.4891963621, 0.6062084795", \
                        "0.1176920573, 0.1631510417, 0.2143717448, 0.3110514323, 0.4595128481, 0.5767561517", \
                        "0.0950358073, 0.1412272135, 0.1928873698, 0.2891764323, 0.4368765280, 0.5541078736", \
                        "0.0770670573, 0.1232584635, 0.1745279948, 0.2708170573, 0.4188878481, 0.5357564706", \
                        "0.0240377206, 0.0700378003, 0.1213073315, 0.2160338940, 0.3637140598, 0.4809254757", \
                        "-0.0114055192, 0.0353758105, 0.0868366683, 0.1800007308, 0.3263814706, 0.4432819808");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1419108073, 0.1887858073, 0.2278483073, 0.2598795573, 0.2887858073, 0.3787730522, 0.4447807053", \
                        "0.0934733073, 0.1403971354, 0.1795084635, 0.2119791667, 0.2405436198, 0.3305707244, 0.3963790790", \
                        "0.0708170573, 0.1177408854, 0.1553873698, 0.1860026042, 0.2133951823, 0.3002733711, 0.3644953098", \
                        "0.0536295573, 0.0997721354, 0.1358561198, 0.1649088542, 0.1903483073, 0.2726506032, 0.3334286644", \
                        "0.0476824910, 0.0922625691, 0.1275653035, 0.1558367878, 0.1797137410, 0.2556703736, 0.3116652716");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1543131510, -0.1996256510, -0.2496256510, -0.3418131510, -0.4815134061, -0.5877474623", \
                        "-0.1168131510, -0.1625162760, -0.2129069010, -0.3066569010, -0.4479834317, -0.5572787123", \
                        "-0.0933756510, -0.1398600260, -0.1902506510, -0.2855631510, -0.4273281383, -0.5394056255", \
                        "-0.0597819010, -0.1062662760, -0.1574381510, -0.2519694010, -0.3956715694, -0.5090325388", \
                        "-0.0130982276, -0.0603638526, -0.1113683169, -0.2049509061, -0.3498448794, -0.4650513526", \
                        "0.0190765173, -0.0281891077, -0.0791935720, -0.1715484827, -0.3162778923, -0.4324540949");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0705729167, -0.1557291667, -0.1873697917, -0.2143229167, -0.2993356718, -0.3592527636", \
                        "-0.0385416667, -0.1203776042, -0.1486979167, -0.1731119792, -0.2511213861, -0.3080370429", \
                        "-0.0276041667, -0.1088541667, -0.1361979167, -0.1596354167, -0.2349861820, -0.2900244473", \
                        "-0.0189147534, -0.0986022534, -0.1259460034, -0.1486022534, -0.2207961310, -0.2737776361", \
                        "-0.0169137968, -0.0966012968, -0.1239450468, -0.1466012968, -0.2178823873, -0.2704134779", \
                        "-0.0172565901, -0.0961628401, -0.1231159651, -0.1461628401, -0.2167942177, -0.2686118197");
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
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1714029948, -0.3479654948, -0.4781313111, -0.5793908774", \
                        "-0.0768717448, -0.2573404948, -0.3946172805, -0.5022065662", \
                        "-0.0304112856, -0.2108800356, -0.3501099463, -0.4596523570", \
                        "0.0012054236, -0.1792633264, -0.3173213621, -0.4272543979");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0785481771, -0.1699544271, -0.2047200521, -0.2347981771, -0.3286597842, -0.3982069781", \
                        "-0.0465169271, -0.1349934896, -0.1672200521, -0.1947591146, -0.2824145674, -0.3481950202", \
                        "-0.0355794271, -0.1230794271, -0.1551106771, -0.1816731771, -0.2674352944, -0.3306049373", \
                        "-0.0298874628, -0.1166062128, -0.1478362830, -0.1751601031, -0.2581240699, -0.3207755368", \
                        "-0.0268900138, -0.1128275138, -0.1440775138, -0.1706400138, -0.2538630687, -0.3152031516", \
                        "-0.0254550648, -0.1113925648, -0.1422718697, -0.1684636745, -0.2511605814, -0.3119824883", \
                        "-0.0252318506, -0.1111693506, -0.1416381006, -0.1682006006, -0.2500564679, -0.3099735597");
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
