library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__sdlclkp_2 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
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
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0849325402, 0.1598650804, 0.5000000000, 1.5000000000");
                    values("0.2074287074, 0.2169805627, 0.2672230506, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1305274333, 0.5000000000, 1.5000000000");
                    values("0.1709635417, 0.2183269721, 0.8333333333, 2.5000000000");
                }
            }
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1965983073, 0.2419498698, 0.2933014323, 0.3426529948, 0.3880045573, 0.5364264323, 0.6528483073", \
                        "0.1472154948, 0.1924420573, 0.2436686198, 0.2936451823, 0.3396217448, 0.4891686198, 0.6067154948", \
                        "0.1178326823, 0.1639342448, 0.2140358073, 0.2646373698, 0.3112389323, 0.4599108073, 0.5765826823", \
                        "0.0770670573, 0.1229186198, 0.1747701823, 0.2246217448, 0.2704733073, 0.4183951823, 0.5363170573", \
                        "0.0238307690, 0.0699323315, 0.1220338940, 0.1711354565, 0.2162370190, 0.3636588940, 0.4810807690", \
                        "-0.0114055192, 0.0354460433, 0.0862976058, 0.1351491683, 0.1800007308, 0.3259226058, 0.4438444808");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1423379454, 0.1888872766, 0.2274366078, 0.2599859390, 0.2885352702, 0.3785408807, 0.4445464911", \
                        "0.0932570826, 0.1408829782, 0.1792140878, 0.2119829275, 0.2399295944, 0.3302938064, 0.3958619438", \
                        "0.0709657919, 0.1173234658, 0.1549915677, 0.1860299160, 0.2131682644, 0.3001467321, 0.3651993375", \
                        "0.0536936383, 0.1001378009, 0.1358923914, 0.1653166773, 0.1908409631, 0.2723465735, 0.3338521840", \
                        "0.0442402637, 0.0900594263, 0.1251890168, 0.1534883027, 0.1778875885, 0.2555440446, 0.3127005006", \
                        "0.0477868891, 0.0929012466, 0.1273260320, 0.1555801229, 0.1799342139, 0.2557415156, 0.3115488173");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1541265476, -0.1989506973, -0.2497748470, -0.3414231464, -0.4807126391, -0.5878098511", \
                        "-0.1168523777, -0.1620858995, -0.2133194212, -0.3064572128, -0.4482091283, -0.5572642650", \
                        "-0.0935782079, -0.1392211017, -0.1908639955, -0.2854912791, -0.4277056176, -0.5387186789", \
                        "-0.0592448200, -0.1060127138, -0.1567806076, -0.2515414188, -0.3956344628, -0.5096275067", \
                        "-0.0129445348, -0.0599624287, -0.1109803225, -0.2042411337, -0.3499966776, -0.4647522216", \
                        "0.0193557503, -0.0279121435, -0.0791800373, -0.1709408485, -0.3162267848, -0.4320769365");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0705729167, -0.1554479167, -0.2143229167, -0.2987878401, -0.3592527636", \
                        "-0.0470807292, -0.1304557292, -0.1845807292, -0.2657956526, -0.3245105761", \
                        "-0.0385885417, -0.1204635417, -0.1728385417, -0.2508034651, -0.3077683886", \
                        "-0.0276041667, -0.1084791667, -0.1593541667, -0.2348190901, -0.2902840136", \
                        "-0.0184303784, -0.0985553784, -0.1486803784, -0.2198953019, -0.2731102253", \
                        "-0.0172565901, -0.0956315901, -0.1460065901, -0.2159715136, -0.2679364371");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2136881510, 0.2628053385, 0.3079225260, 0.3520397135, 0.3941569010, 0.5331524368, 0.6421479725", \
                        "0.1643053385, 0.2134850260, 0.2586647135, 0.3028444010, 0.3450240885, 0.4853946243, 0.5952651600", \
                        "0.1349225260, 0.1841647135, 0.2294069010, 0.2736490885, 0.3158912760, 0.4556368118, 0.5663823475", \
                        "0.0941569010, 0.1435240885, 0.1888912760, 0.2332584635, 0.2756256510, 0.4161211868, 0.5266167225", \
                        "0.0408112378, 0.0915534253, 0.1362956128, 0.1802878003, 0.2222799878, 0.3627755235, 0.4742710592", \
                        "0.0064655745, 0.0565827620, 0.1016999495, 0.1453171370, 0.1869343245, 0.3264298602, 0.4379253959");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1505999014, 0.1990022600, 0.2414046186, 0.2778069772, 0.3082093359, 0.4068887741, 0.4806424930", \
                        "0.1016069429, 0.1510231994, 0.1930481621, 0.2290045014, 0.2597743858, 0.3591726137, 0.4328690889", \
                        "0.0791236622, 0.1283489776, 0.1691646154, 0.2034884805, 0.2334394358, 0.3295564533, 0.4011956849", \
                        "0.0617474230, 0.1102630693, 0.1503690378, 0.1830494026, 0.2113568575, 0.3025659221, 0.3717900147", \
                        "0.0525816288, 0.1007160250, 0.1404407436, 0.1722398584, 0.1996660633, 0.2871282087, 0.3525553822", \
                        "0.0554158346, 0.1029518344, 0.1420781565, 0.1742131677, 0.2019752691, 0.2869906123, 0.3514207497");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1708333333, -0.3485526412, -0.4782575622, -0.5787624985", \
                        "-0.1109904632, -0.2906184763, -0.4250858973, -0.5304781113", \
                        "-0.0761645589, -0.2569338667, -0.3946137954, -0.5021937241", \
                        "-0.0302094406, -0.2109787484, -0.3493211771, -0.4596636057", \
                        "0.0018456778, -0.1789236301, -0.3168941218, -0.4272334874");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0785481771, -0.1696731771, -0.2347981771, -0.3285025776, -0.3982069781", \
                        "-0.0545559896, -0.1449309896, -0.2055559896, -0.2963853901, -0.3632147906", \
                        "-0.0465638021, -0.1341888021, -0.1943138021, -0.2822682026, -0.3482226031", \
                        "-0.0355794271, -0.1237044271, -0.1818294271, -0.2670338276, -0.3302382281", \
                        "-0.0269056388, -0.1127806388, -0.1711556388, -0.2536100393, -0.3150644398", \
                        "-0.0252318506, -0.1108568506, -0.1684818506, -0.2501862511, -0.3098906516");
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
