library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__dlclkp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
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
     * Constraint and pulse-width benches load the watched output with 0.00336862 pF;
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
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5168000000;
        cell_footprint : "sky130_fd_sc_hd__dlclkp";
        clock_gating_integrated_cell : "latch_posedge";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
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
            capacitance : 0.0023497498;
            rise_capacitance : 0.0024226363;
            fall_capacitance : 0.0022768633;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1567638742, 0.5000000000, 1.5000000000");
                    values("0.2366687679, 0.2620543736, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0998880346, 0.5000000000, 1.5000000000");
                    values("0.1485026042, 0.1672613077, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011691648;
            rise_capacitance : 0.0012053663;
            fall_capacitance : 0.0011329633;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1709635417, 0.2553447917, 0.3297260417, 0.4499942177, 0.5482623937", \
                        "0.1287616263, 0.2137057215, 0.2870086530, 0.4065268290, 0.5015733236", \
                        "0.0984597109, 0.1819666514, 0.2561912643, 0.3749594403, 0.4708842534", \
                        "0.0502072611, 0.1347142016, 0.2089697611, 0.3294655722, 0.4255061132", \
                        "-0.0180821687, 0.0689247718, 0.1436803313, 0.2656761423, 0.3622666833", \
                        "-0.0642715986, 0.0242353419, 0.1004909014, 0.2217590775, 0.3190272535");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1432465670, 0.1839029962, 0.2225594255, 0.2557158547, 0.2848722839, 0.3762954885, 0.4434770664", \
                        "0.0946517478, 0.1368489894, 0.1759505236, 0.2094743479, 0.2376072741, 0.3293164754, 0.3967528645", \
                        "0.0743483435, 0.1149906901, 0.1514416218, 0.1832828411, 0.2110240604, 0.3004374622, 0.3660286626", \
                        "0.0595501200, 0.0995747655, 0.1334079961, 0.1633419165, 0.1891758368, 0.2738067336, 0.3365802588", \
                        "0.0591058535, 0.0980089644, 0.1307206603, 0.1585330460, 0.1822454317, 0.2626138285, 0.3226845844", \
                        "0.0706615871, 0.1089206544, 0.1409883069, 0.1682016667, 0.1913150266, 0.2694922376, 0.3296694486");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1516523433, -0.2356627797, -0.3076732161, -0.4225915805, -0.5135099449", \
                        "-0.0782334934, -0.1634939298, -0.2367779279, -0.3551962923, -0.4504706389", \
                        "-0.0286737312, -0.1151841676, -0.1896946040, -0.3092859103, -0.4055313329", \
                        "0.0388278489, -0.0506825875, -0.1260492138, -0.2461405200, -0.3437134722", \
                        "0.0829619902, -0.0085484462, -0.0840588826, -0.2042541810, -0.3018956114");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0705729167, -0.1491041667, -0.2096354167, -0.2951765519, -0.3567176871", \
                        "-0.0446354167, -0.1200416667, -0.1764479167, -0.2583640519, -0.3172801871", \
                        "-0.0366979167, -0.1089791667, -0.1612604167, -0.2395515519, -0.2978426871", \
                        "-0.0268229167, -0.0968541667, -0.1448854167, -0.2189265519, -0.2749676871", \
                        "-0.0172247024, -0.0847559524, -0.1292872024, -0.1938283376, -0.2443694728");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.1529030000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0936665973, 0.1018451325, 0.1177964712, 0.1496582419, 0.2219614658, 0.4045410648, 0.8771166530", \
                        "0.0992902297, 0.1074119278, 0.1233861987, 0.1552548548, 0.2275539963, 0.4101239396, 0.8826889397", \
                        "0.1128627213, 0.1210143049, 0.1369198223, 0.1687246731, 0.2409924626, 0.4235653010, 0.8961266685", \
                        "0.1450452017, 0.1531484004, 0.1690213600, 0.2010664303, 0.2735554665, 0.4560357363, 0.9286191119", \
                        "0.2156017747, 0.2242009157, 0.2407453019, 0.2732774305, 0.3461760650, 0.5288549390, 1.0012457639", \
                        "0.3305198101, 0.3415069522, 0.3611313067, 0.3970861623, 0.4727875416, 0.6585785312, 1.1369768645", \
                        "0.5023427118, 0.5174799114, 0.5435637786, 0.5865435661, 0.6668699782, 0.8536313855, 1.3286685127");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.1048434479, 0.1169071837, 0.1420608130, 0.1979001160, 0.3348195496, 0.6867881628, 1.5991451763", \
                        "0.1097808947, 0.1218765972, 0.1470131230, 0.2028570891, 0.3397904079, 0.6917543761, 1.6040972841", \
                        "0.1197756972, 0.1318658153, 0.1570428126, 0.2129777315, 0.3499077555, 0.7018871822, 1.6142263739", \
                        "0.1420242258, 0.1540466217, 0.1791028403, 0.2349609475, 0.3721400544, 0.7241138908, 1.6364846089", \
                        "0.1876320969, 0.2003891724, 0.2262745242, 0.2826121441, 0.4203790752, 0.7729853688, 1.6854053714", \
                        "0.2619725868, 0.2765597885, 0.3046851651, 0.3627680676, 0.5013035352, 0.8569620947, 1.7727263946", \
                        "0.3641992618, 0.3834283088, 0.4174502014, 0.4801002505, 0.6196221842, 0.9733414601, 1.8797991537");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0170485930, 0.0229272171, 0.0366280246, 0.0706599722, 0.1613966087, 0.4039002805, 1.0366701482", \
                        "0.0172548520, 0.0231636417, 0.0367111928, 0.0706972140, 0.1614259274, 0.4039090336, 1.0366731823", \
                        "0.0171447636, 0.0232905678, 0.0371982068, 0.0710691006, 0.1615000889, 0.4039478327, 1.0366978233", \
                        "0.0172054286, 0.0231538188, 0.0369323460, 0.0711056081, 0.1617807200, 0.4040704862, 1.0367742459", \
                        "0.0197794780, 0.0254913793, 0.0390700624, 0.0723887072, 0.1628169451, 0.4057197914, 1.0369096833", \
                        "0.0285613550, 0.0345933811, 0.0476445592, 0.0798636001, 0.1670619236, 0.4084263128, 1.0406943225", \
                        "0.0439575633, 0.0516176573, 0.0654989021, 0.0953943173, 0.1776010829, 0.4109435628, 1.0483009023");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0012978100, 0.0033686200, 0.0087436600, 0.0226952000, 0.0589081000, 0.1529030000");
                    values("0.0253443853, 0.0361930696, 0.0630411237, 0.1341117004, 0.3244901287, 0.8227725451, 2.1165826344", \
                        "0.0254183811, 0.0362524027, 0.0631179161, 0.1341428798, 0.3244998948, 0.8227741983, 2.1165838958", \
                        "0.0254282092, 0.0364178037, 0.0632897967, 0.1343083027, 0.3245625809, 0.8227776213, 2.1165914799", \
                        "0.0255923835, 0.0364019558, 0.0632749006, 0.1343298646, 0.3245395263, 0.8228808332, 2.1166285157", \
                        "0.0282031077, 0.0389632703, 0.0653162141, 0.1353198148, 0.3249572027, 0.8234184704, 2.1168710386", \
                        "0.0343775714, 0.0453051609, 0.0710385691, 0.1391557746, 0.3266239006, 0.8239116173, 2.1175274859", \
                        "0.0489939940, 0.0606580854, 0.0847658115, 0.1479686674, 0.3294599420, 0.8259353016, 2.1209547461");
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
