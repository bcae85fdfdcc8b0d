library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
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
     * Left out: D/CLK/hold_rising/!SCE (rise_constraint misses a held-out point by 9.0 ps at 5x5 points).
     * Left out: SCD/CLK/hold_rising/SCE (rise_constraint misses its refinement points by 45.7 ps at 9x9 points, the cap of 9 an axis).
     * Left out: SCE/CLK/hold_rising/!D&SCD (fall_constraint misses a held-out point by 10.1 ps at 5x5 points).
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
            capacitance : 0.0011881345;
            rise_capacitance : 0.0012424873;
            fall_capacitance : 0.0011337818;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1381783495, 0.5000000000, 1.5000000000");
                    values("0.2302972491, 0.2421847491, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1031800000, 0.5000000000, 1.5000000000");
                    values("0.1719666667, 0.1805602084, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0010867990;
            rise_capacitance : 0.0011630437;
            fall_capacitance : 0.0010105543;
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
                    values("0.2121719954, 0.2560991124, 0.3060262294, 0.4018804634, 0.5519028448, 0.6699252263", \
                        "0.1571763666, 0.2012853876, 0.2512944086, 0.3477673926, 0.4987147740, 0.6183172189", \
                        "0.1202807378, 0.1645216628, 0.2146625878, 0.3117543218, 0.4615267033, 0.5807092116", \
                        "0.0709697123, 0.1153293873, 0.1655890622, 0.2616281803, 0.4108919438, 0.5286729432", \
                        "0.0044592712, 0.0497283041, 0.0989973369, 0.1930705909, 0.3405718544, 0.4585903538", \
                        "-0.0409954665, 0.0043923163, 0.0537800991, 0.1466130015, 0.2929839749, 0.4106077644");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1351284752, 0.1809534752, 0.2227784752, 0.2596034752, 0.2904284752, 0.3921364623, 0.4318321204, 0.4675277784", \
                        "0.0943609141, 0.1399159232, 0.1814046641, 0.2171450991, 0.2480841753, 0.3460911761, 0.3855520907, 0.4193232864", \
                        "0.0775933530, 0.1228452371, 0.1640308530, 0.1978110436, 0.2278398754, 0.3219541584, 0.3592261954, 0.3925899638", \
                        "0.0581582308, 0.1027371343, 0.1432497696, 0.1767046796, 0.2044082308, 0.2938580831, 0.3297092504, 0.3616521492", \
                        "0.0356509431, 0.0793485965, 0.1189799818, 0.1520536418, 0.1793759431, 0.2638768115, 0.2982534869, 0.3287218937", \
                        "0.0231436554, 0.0679767894, 0.1067436554, 0.1394193347, 0.1663436554, 0.2493420201, 0.2825209635, 0.3117916383");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011204159;
            rise_capacitance : 0.0011342150;
            fall_capacitance : 0.0011066168;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2914710391, 0.3857031724, 0.4298192391, 0.4739353058, 0.6297047949, 0.7544176591", \
                        "0.2370845763, 0.3318084008, 0.3758483423, 0.4198882838, 0.5762765229, 0.7024483172", \
                        "0.1987981136, 0.2939136291, 0.3388774455, 0.3818412619, 0.5388482510, 0.6644789753", \
                        "0.1496936714, 0.2450466869, 0.2890773126, 0.3331079382, 0.4894346334, 0.6145402915", \
                        "0.0839626295, 0.1790656450, 0.2240369709, 0.2670082968, 0.4235724920, 0.5496778315", \
                        "0.0403315876, 0.1351846031, 0.1799652288, 0.2227458544, 0.3790827884, 0.5051282077");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1761440786, 0.2203795786, 0.2606150786, 0.2998505786, 0.3350860786, 0.3969354533, 0.4507848280, 0.4980144386, 0.5412440493", \
                        "0.1348885659, 0.1782922235, 0.2195053838, 0.2580579981, 0.2926981330, 0.3539088452, 0.4069060319, 0.4533316232, 0.4966642708", \
                        "0.1182300478, 0.1615573657, 0.2023956889, 0.2403944687, 0.2746513507, 0.3350528187, 0.3871131233, 0.4326917516, 0.4741844924", \
                        "0.0985651973, 0.1413925152, 0.1817308384, 0.2194899668, 0.2535071973, 0.3129547717, 0.3640611827, 0.4093811191, 0.4506151680", \
                        "0.0641423980, 0.1072322159, 0.1478330390, 0.1848546674, 0.2181343980, 0.2772944723, 0.3281133833, 0.3721958197, 0.4121923686");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0021900397;
            rise_capacitance : 0.0022469552;
            fall_capacitance : 0.0021331242;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1928000000, 0.2941272373, 0.3298408559, 0.3615544746, 0.4142831532, 0.4590118317, 0.4986905103, 0.5343691889", \
                        "0.1520543391, 0.2532565764, 0.2897594753, 0.3205588137, 0.3735374923, 0.4185161708, 0.4579989167, 0.4933735280", \
                        "0.1353086782, 0.2363859155, 0.2728263144, 0.3035631528, 0.3567918314, 0.4020205099, 0.4412532558, 0.4763778671", \
                        "0.1159173564, 0.2167445937, 0.2530599926, 0.2836718310, 0.3367218810, 0.3817719311, 0.4211833055, 0.4564865453", \
                        "0.0933199817, 0.1936309620, 0.2299463610, 0.2605581993, 0.3136082494, 0.3586582994, 0.3980696738, 0.4333729136", \
                        "0.0807226070, 0.1816347233, 0.2179076828, 0.2484770816, 0.3023105908, 0.3461440999, 0.3857720152, 0.4212917959");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2730993654, 0.3184990634, 0.3458987614, 0.3821536979, 0.4301780895, 0.4471902853, 0.4622024811", \
                        "0.2181301632, 0.2637798612, 0.2914295592, 0.3273134040, 0.3752142884, 0.3922039769, 0.4070936653", \
                        "0.1812609609, 0.2271606590, 0.2550603570, 0.2905731101, 0.3383504873, 0.3552676685, 0.3700848496", \
                        "0.1320531962, 0.1776174543, 0.2051817123, 0.2411075288, 0.2888849061, 0.3060706090, 0.3211563119", \
                        "0.0650535338, 0.1107526675, 0.1384195499, 0.1748725647, 0.2226499420, 0.2396907957, 0.2546316495", \
                        "0.0201538714, 0.0654164223, 0.0936789733, 0.1301582040, 0.1779355813, 0.1951212842, 0.2102069871");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0919373470, -0.1834025499, -0.2395949311, -0.3120194919, -0.4095598624, -0.4841751695", \
                        "-0.0733633172, -0.1639596605, -0.2197331821, -0.2921925577, -0.3897329281, -0.4641047452", \
                        "-0.0728138102, -0.1544412940, -0.2117959560, -0.2842901462, -0.3818305167, -0.4559588438", \
                        "-0.0837163135, -0.1425060781, -0.2000230209, -0.2725868405, -0.3701272109, -0.4447425180", \
                        "-0.0874952800, -0.1422936547, -0.1858192077, -0.2571541890, -0.3553131335, -0.4293098665", \
                        "-0.0754755591, -0.1301911390, -0.1756338972, -0.2412188786, -0.3388778230, -0.4123745561", \
                        "-0.0674558382, -0.1223472694, -0.1679658788, -0.2341147472, -0.3308005083, -0.4042704247");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1525111194, -0.2018391357, -0.2295053103, -0.2668055620, -0.3148700442, -0.3469345265", \
                        "-0.0940152444, -0.1396388551, -0.1671624657, -0.2033096870, -0.2513741692, -0.2847470223", \
                        "-0.0727673069, -0.1184984720, -0.1451796371, -0.1825117495, -0.2305762317, -0.2632948994", \
                        "-0.0535193694, -0.0994580889, -0.1272968084, -0.1638138120, -0.2118782942, -0.2439427765", \
                        "0.0025613857, -0.0436372797, -0.0717359451, -0.1075029487, -0.1555674309, -0.1876319132", \
                        "0.0236017632, -0.0225492509, -0.0506502650, -0.0870276253, -0.1350921075, -0.1671565897", \
                        "0.0426421408, -0.0035612221, -0.0316645850, -0.0686523018, -0.1167167840, -0.1487812663");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2262686904, 0.3180149899, 0.3618881397, 0.4037612894, 0.5444969940, 0.6543082202", \
                        "0.1710287300, 0.2633881010, 0.3072605652, 0.3500830294, 0.4909374840, 0.6014444122", \
                        "0.1338887697, 0.2268612120, 0.2706829907, 0.3124047694, 0.4533779740, 0.5645806041", \
                        "0.0845056503, 0.1777155926, 0.2213819210, 0.2629482493, 0.4034632604, 0.5144451802", \
                        "0.0183418591, 0.1113018014, 0.1544795739, 0.1955573464, 0.3353223575, 0.4458136658", \
                        "-0.0271761555, 0.0665337868, 0.1094501152, 0.1502664435, 0.2887514180, 0.3987633743");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1543067103, 0.1995583172, 0.2448099241, 0.2860615310, 0.3213131379, 0.4352372379, 0.4814279130, 0.5216185882", \
                        "0.1123873157, 0.1582383807, 0.2033926672, 0.2438156394, 0.2782451325, 0.3898602380, 0.4348385624, 0.4740170023", \
                        "0.0958614783, 0.1406152229, 0.1859754103, 0.2255730083, 0.2591771272, 0.3664228492, 0.4102190174, 0.4480755744", \
                        "0.0762706827, 0.1214565682, 0.1652488965, 0.2037347430, 0.2362271103, 0.3404150516, 0.3814436117, 0.4185325606", \
                        "0.0531920831, 0.0984967186, 0.1424077970, 0.1800123934, 0.2116235108, 0.3113114520, 0.3510650121, 0.3868789610", \
                        "0.0420134836, 0.0869837667, 0.1305604925, 0.1677369414, 0.1989199112, 0.2970726363, 0.3361188045, 0.3712253615");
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
                    values("0.2444718993, 0.2526002896, 0.2684857707, 0.3007837670, 0.3760124205, 0.5694101261, 1.0761692030", \
                        "0.2496813281, 0.2578000249, 0.2736979880, 0.3059975534, 0.3812167619, 0.5746118084, 1.0813679577", \
                        "0.2619652676, 0.2701100226, 0.2860957328, 0.3185697927, 0.3937536813, 0.5871286746, 1.0938775647", \
                        "0.2903752797, 0.2985293090, 0.3145377624, 0.3471737417, 0.4234580102, 0.6167414395, 1.1234505997", \
                        "0.3414488909, 0.3496013530, 0.3655784685, 0.3985741514, 0.4766429801, 0.6786916447, 1.1852079286", \
                        "0.4179705613, 0.4261264942, 0.4421435856, 0.4747384483, 0.5527197651, 0.7648376558, 1.3040935923", \
                        "0.5241315414, 0.5323071633, 0.5483161884, 0.5811405520, 0.6575812809, 0.8616615731, 1.3778825426");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2748504505, 0.2853034390, 0.3086398453, 0.3648330134, 0.5083912233, 0.8820289493, 1.8609133493", \
                        "0.2801627193, 0.2906148395, 0.3139433105, 0.3701213398, 0.5136712029, 0.8873065485, 1.8661901392", \
                        "0.2923433363, 0.3028191488, 0.3261761757, 0.3824226373, 0.5259301633, 0.8995498815, 1.8784293222", \
                        "0.3204403948, 0.3309250415, 0.3543332298, 0.4107075206, 0.5545953461, 0.9281846532, 1.9070286202", \
                        "0.3730767515, 0.3835523170, 0.4069703177, 0.4636371022, 0.6087283579, 0.9869314794, 1.9657058091", \
                        "0.4535776184, 0.4640599301, 0.4874908095, 0.5438159598, 0.6896285733, 1.0767928469, 2.0546891111", \
                        "0.5691155719, 0.5796190696, 0.6030668330, 0.6595443113, 0.8037539697, 1.1814919567, 2.1580611842");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0158274065, 0.0216771673, 0.0355522833, 0.0707600986, 0.1663205121, 0.4240410881, 1.1030462403", \
                        "0.0159561146, 0.0217939634, 0.0357391325, 0.0708415672, 0.1663508259, 0.4240483322, 1.1030498463", \
                        "0.0158381020, 0.0219537963, 0.0359278684, 0.0711283753, 0.1664308411, 0.4240895182, 1.1030705632", \
                        "0.0159873277, 0.0219925851, 0.0361219494, 0.0717177307, 0.1671658109, 0.4242098186, 1.1031713759", \
                        "0.0158703079, 0.0218302408, 0.0358617982, 0.0718132132, 0.1680210822, 0.4259489621, 1.1033624251", \
                        "0.0160071575, 0.0219669621, 0.0360496037, 0.0710559168, 0.1680589435, 0.4268289782, 1.1044505520", \
                        "0.0158710469, 0.0220373583, 0.0361515278, 0.0711303299, 0.1672543383, 0.4252411595, 1.1093668970");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0212275177, 0.0316589998, 0.0592856185, 0.1346755713, 0.3357760403, 0.8646688370, 2.2527926525", \
                        "0.0213620033, 0.0317308410, 0.0593859677, 0.1346838385, 0.3357857399, 0.8646729818, 2.2527942711", \
                        "0.0212797353, 0.0318273654, 0.0595280701, 0.1348620521, 0.3358504634, 0.8646873033, 2.2527983081", \
                        "0.0212510005, 0.0318483388, 0.0594507196, 0.1349994085, 0.3361449616, 0.8647446001, 2.2528117804", \
                        "0.0212507417, 0.0317249939, 0.0594089724, 0.1349571448, 0.3364481268, 0.8656221343, 2.2530798695", \
                        "0.0213189482, 0.0317706706, 0.0595346837, 0.1348645389, 0.3365647719, 0.8664763640, 2.2536574430", \
                        "0.0212913859, 0.0318269886, 0.0594324194, 0.1349374177, 0.3362812202, 0.8657433598, 2.2576822997");
                }
            }
        }
    }
}
