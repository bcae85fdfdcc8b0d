library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T23:19:27Z-cec6ec7e7c57-8cores.
     * Stamp: source 23549106edb8b1f4c5c6cc316f527464, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK
     *   rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's
     *   own levels when they do, else the nearest levels that do), stays high 0.5 ns and falls;
     *   the inputs then move to the point's levels. Inputs a when leaves free are held low.
     * CLK->Q (rising_edge, non_unate): the input a side state leaves free starts at the level that
     *   stores 0 and moves to store 1 (its ramp ending 1 ns before CLK's starts; Q rises), then
     *   back before the next rise (Q falls); each entry of each table the slowest of the side states:
     *     DE (D toggles).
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
     * Constraint and pulse-width benches load the watched output with 0.00349805 pF;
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
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        area : 30.0288000000;
        cell_footprint : "sky130_fd_sc_hd__edfxtp";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        ff ("IQ","IQ_N") {
            next_state : "(D&DE) | (IQ&!DE)";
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
            capacitance : 0.0011871763;
            rise_capacitance : 0.0012460339;
            fall_capacitance : 0.0011283186;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1511611329, 0.5000000000, 1.5000000000");
                    values("0.2519352215, 0.2588787976, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.2011850500, 0.5000000000, 1.5000000000");
                    values("0.3353084167, 0.3360896667, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0008365568;
            rise_capacitance : 0.0008556777;
            fall_capacitance : 0.0008174359;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2630307274, 0.3066739457, 0.3563171641, 0.4556036008, 0.6163106425, 0.7426700202", \
                        "0.2056760399, 0.2514536332, 0.3003812266, 0.3999607067, 0.5622864984, 0.6900917196", \
                        "0.1664213524, 0.2113833207, 0.2604452891, 0.3603178126, 0.5222623543, 0.6495134190", \
                        "0.1138119774, 0.1588926957, 0.2080734141, 0.3073348508, 0.4683791638, 0.5953512702", \
                        "0.0429369363, 0.0871827311, 0.1375285260, 0.2359598098, 0.3962416227, 0.5224512291", \
                        "-0.0058381048, 0.0392826901, 0.0895034849, 0.1866847687, 0.3461179784, 0.4716511881");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1426613600, 0.1886441552, 0.2346269504, 0.2746097456, 0.3085925408, 0.4183198921, 0.4624838825, 0.5006478730", \
                        "0.1073523017, 0.1547584343, 0.1990637993, 0.2381447747, 0.2720660149, 0.3795205058, 0.4212689116, 0.4596057222", \
                        "0.0943126681, 0.1405344256, 0.1855407585, 0.2236998588, 0.2558188489, 0.3598087002, 0.4015977309, 0.4382991810", \
                        "0.0779639761, 0.1237919837, 0.1684045665, 0.2056949169, 0.2369451569, 0.3384478230, 0.3777929463, 0.4140504891", \
                        "0.0512284988, 0.0975565063, 0.1406690892, 0.1774594396, 0.2082096796, 0.3032511910, 0.3418268916, 0.3753150117");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1639129969, -0.2169192968, -0.2679255967, -0.3659381964, -0.5202800917, -0.6409921535", \
                        "-0.1171971094, -0.1714156702, -0.2236842310, -0.3213205482, -0.4769124434, -0.5979019209", \
                        "-0.0963812219, -0.1408620436, -0.1934428654, -0.2907028999, -0.4455447952, -0.5668116884", \
                        "-0.0547494469, -0.0989802686, -0.1493110904, -0.2467746464, -0.4014648593, -0.5238286035", \
                        "0.0043432941, -0.0408380058, -0.0911193057, -0.1856819054, -0.3401346184, -0.4632608626", \
                        "0.0454360350, 0.0002547351, -0.0500265647, -0.1445891645, -0.2974427101, -0.4206931216");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.0712500000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0570312500, -0.1299368865, -0.1842940809, -0.2635569119, -0.3662309650, -0.4369050182", \
                        "-0.0428740703, -0.1100030082, -0.1642456145, -0.2429931893, -0.3444699780, -0.4134686469", \
                        "-0.0487187500, -0.1000709893, -0.1541990075, -0.2324313262, -0.3327108504, -0.4020341352", \
                        "-0.0544062500, -0.0884793131, -0.1405523763, -0.2177541827, -0.3171907358, -0.3871632522", \
                        "-0.0507812500, -0.0946402788, -0.1316253538, -0.1995833873, -0.2976618385, -0.3679814936", \
                        "-0.0351536990, -0.0792912102, -0.1205547676, -0.1845128011, -0.2764810352, -0.3456904731", \
                        "-0.0255261480, -0.0696271542, -0.1108542067, -0.1743282853, -0.2659507474, -0.3342855229");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0023678350;
            rise_capacitance : 0.0024440966;
            fall_capacitance : 0.0022915733;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1977376302, 0.3014407552, 0.3891438802, 0.5369563802, 0.6547688802", \
                        "0.1484407552, 0.2527688802, 0.3405970052, 0.4887845052, 0.6069720052", \
                        "0.1251438802, 0.2200970052, 0.3080501302, 0.4546126302, 0.5731751302", \
                        "0.0805501302, 0.1727532552, 0.2609563802, 0.4082688802, 0.5255813802", \
                        "0.0177679236, 0.1117210486, 0.1976741736, 0.3434866736, 0.4612991736", \
                        "-0.0250142831, 0.0696888419, 0.1543919669, 0.2997044669, 0.4170169669");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1451046190, 0.1872999315, 0.2274952440, 0.2636905565, 0.2958858690, 0.4012366051, 0.4435108521, 0.4817850992", \
                        "0.1097457200, 0.1530109793, 0.1924483780, 0.2288756540, 0.2598395690, 0.3632063637, 0.4049246546, 0.4433327396", \
                        "0.0969498140, 0.1389775733, 0.1783904390, 0.2145552149, 0.2457310640, 0.3470818001, 0.3882412960, 0.4253951141", \
                        "0.0807950090, 0.1228227683, 0.1622356340, 0.1974004100, 0.2275762590, 0.3279651013, 0.3687231342, 0.4054754892", \
                        "0.0544310863, 0.0959588456, 0.1348717113, 0.1705364872, 0.2012123363, 0.2988361102, 0.3385016772, 0.3741615665");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1815431606, -0.2849013115, -0.3722594624, -0.5173725048, -0.6337709512", \
                        "-0.1355604637, -0.2405498646, -0.3282559551, -0.4736189974, -0.5902169498", \
                        "-0.1137681606, -0.2083888115, -0.2964428415, -0.4420558839, -0.5588533421", \
                        "-0.0699931606, -0.1628763115, -0.2497594624, -0.3964389848, -0.5132709512", \
                        "-0.0093015040, -0.1021846549, -0.1880678058, -0.3329973281, -0.4510792945", \
                        "0.0333901527, -0.0614929982, -0.1463761491, -0.2904429644, -0.4068876379");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1333658854, -0.2153658854, -0.2833658854, -0.3867083599, -0.4660508344", \
                        "-0.1019127604, -0.1855377604, -0.2521627604, -0.3541302349, -0.4325977094", \
                        "-0.0904596354, -0.1727096354, -0.2389596354, -0.3395521099, -0.4171445844", \
                        "-0.0755533854, -0.1570533854, -0.2225533854, -0.3223958599, -0.3982383344", \
                        "-0.0505374415, -0.1315374415, -0.1965374415, -0.2953799160, -0.3702223905");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1453287760, 0.2280865885, 0.2828444010, 0.3523600260, 0.4502257786, 0.5240915311", \
                        "0.1128834635, 0.1978912760, 0.2518990885, 0.3219147135, 0.4196554661, 0.4938962186", \
                        "0.1194381510, 0.1826959635, 0.2379537760, 0.3084694010, 0.4050851536, 0.4797009061", \
                        "0.1195475260, 0.1738053385, 0.2200631510, 0.2905787760, 0.3869445286, 0.4613102811", \
                        "0.1027401281, 0.1579979406, 0.2032557531, 0.2697713781, 0.3658871306, 0.4400028832", \
                        "0.0919327301, 0.1461905426, 0.1924483551, 0.2589639801, 0.3548297327, 0.4286954852");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2984816993, 0.3448857535, 0.3732898078, 0.4126413131, 0.4631307149, 0.4956201168", \
                        "0.2424314564, 0.2890855106, 0.3177395649, 0.3565910702, 0.4069246447, 0.4407211955", \
                        "0.2023812135, 0.2492852677, 0.2781893220, 0.3165408273, 0.3667185744, 0.3998222743", \
                        "0.1502807277, 0.1967018031, 0.2251228785, 0.2644403415, 0.3146180887, 0.3474191452", \
                        "0.0803631808, 0.1266593572, 0.1559555337, 0.1940231988, 0.2442009459, 0.2770020025", \
                        "0.0325456339, 0.0785742185, 0.1076028030, 0.1457060560, 0.1956954579, 0.2286848597");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1390625000, -0.2217522787, -0.2756567832, -0.3459070635, -0.4429506738, -0.5170407387", \
                        "-0.1066318339, -0.1908966097, -0.2463261115, -0.3163804274, -0.4124240377, -0.4864682584", \
                        "-0.1133049257, -0.1770946987, -0.2321991976, -0.3020575492, -0.3991011595, -0.4730995360", \
                        "-0.1140625000, -0.1680354488, -0.2133231234, -0.2841080349, -0.3812849254, -0.4552417102", \
                        "-0.0976456016, -0.1521837518, -0.1980366279, -0.2638215394, -0.3607609300, -0.4344802147", \
                        "-0.0872287032, -0.1415965853, -0.1872791933, -0.2532742381, -0.3494160757, -0.4234579133");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2461588542, -0.2926744792, -0.3211901042, -0.3602213542, -0.4105022853, -0.4437832164", \
                        "-0.1948463542, -0.2425494792, -0.2712526042, -0.3101588542, -0.3601897853, -0.3937207164", \
                        "-0.1615338542, -0.2084244792, -0.2373151042, -0.2760963542, -0.3258772853, -0.3596582164", \
                        "-0.1149088542, -0.1611744792, -0.1894401042, -0.2279713542, -0.2787522853, -0.3115332164", \
                        "-0.0511677827, -0.0973084077, -0.1254490327, -0.1642302827, -0.2137612139, -0.2472921450", \
                        "-0.0267972470, -0.0743753720, -0.1019534970, -0.1403597470, -0.1907656781, -0.2231716093", \
                        "-0.0064267113, -0.0534423363, -0.0824579613, -0.1204892113, -0.1697701424, -0.2030510736");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            max_capacitance : 0.1712140000;
            function : "IQ";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
                cell_fall ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.3647186070, 0.3848448962, 0.4216306549, 0.4862263729, 0.5987251216, 0.8218773685, 1.3614611517", \
                        "0.3700213984, 0.3901595729, 0.4269435154, 0.4915426610, 0.6040446331, 0.8272004627, 1.3667800572", \
                        "0.3818108459, 0.4018191698, 0.4384970533, 0.5031080435, 0.6156515713, 0.8388150058, 1.3783836911", \
                        "0.4083563748, 0.4284441031, 0.4648484207, 0.5293804139, 0.6419546045, 0.8651703468, 1.4046866910", \
                        "0.4578622033, 0.4779274897, 0.5145415141, 0.5790670033, 0.6915115310, 0.9199424763, 1.4592195110", \
                        "0.5353500178, 0.5554558045, 0.5920503113, 0.6566070447, 0.7697627411, 0.9920613363, 1.5435171960", \
                        "0.6477078743, 0.6678088992, 0.7045391312, 0.7688297874, 0.8822386103, 1.1055805573, 1.6765134371");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.2455837630, 0.2605367376, 0.2908364303, 0.3554727707, 0.5079528203, 0.8996332759, 1.9343539112", \
                        "0.2507868194, 0.2657534920, 0.2960500190, 0.3606827155, 0.5131571623, 0.9048777042, 1.9395551026", \
                        "0.2631726439, 0.2781944800, 0.3085509828, 0.3731586033, 0.5256019248, 0.9173938060, 1.9519736130", \
                        "0.2919007168, 0.3068750663, 0.3373087849, 0.4028131255, 0.5550955255, 0.9469681834, 1.9813894081", \
                        "0.3433976719, 0.3584222959, 0.3890317799, 0.4544979713, 0.6075408827, 1.0047756534, 2.0388842041", \
                        "0.4200131011, 0.4350840231, 0.4656701762, 0.5308052883, 0.6864385125, 1.0921337642, 2.1258038142", \
                        "0.5258716719, 0.5408570825, 0.5713131627, 0.6367443339, 0.7903356278, 1.1839740236, 2.2632428438");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0530345943, 0.0646807989, 0.0876555550, 0.1329347623, 0.2266327550, 0.4727461435, 1.1712227976", \
                        "0.0531075782, 0.0647551615, 0.0877452536, 0.1329874980, 0.2266517051, 0.4727578968, 1.1712228424", \
                        "0.0531982736, 0.0649943232, 0.0880568648, 0.1332682594, 0.2268606430, 0.4728129075, 1.1712402788", \
                        "0.0532169346, 0.0647616707, 0.0882863801, 0.1344851897, 0.2274021417, 0.4731689086, 1.1713085123", \
                        "0.0532219967, 0.0649677843, 0.0882443703, 0.1353595889, 0.2287825302, 0.4740406409, 1.1717636125", \
                        "0.0532837839, 0.0652198034, 0.0885118816, 0.1343477425, 0.2294102641, 0.4768302487, 1.1724673480", \
                        "0.0533884069, 0.0650977149, 0.0884277413, 0.1344007613, 0.2313868150, 0.4779504144, 1.1753331565");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0318381523, 0.0441525812, 0.0734077615, 0.1492472273, 0.3525697693, 0.9038522068, 2.3694821135", \
                        "0.0320566028, 0.0442902367, 0.0734708112, 0.1492724730, 0.3525810021, 0.9038530085, 2.3694856078", \
                        "0.0322088877, 0.0449975626, 0.0736242502, 0.1493409236, 0.3526359172, 0.9038740734, 2.3694912147", \
                        "0.0325307132, 0.0444437885, 0.0739957369, 0.1497973089, 0.3527127811, 0.9039437138, 2.3695211784", \
                        "0.0325339711, 0.0446644166, 0.0746940020, 0.1504551519, 0.3528762310, 0.9041635975, 2.3694497830", \
                        "0.0321274222, 0.0450268282, 0.0747092092, 0.1498125343, 0.3529597283, 0.9051964755, 2.3700759526", \
                        "0.0325345019, 0.0444387662, 0.0739962016, 0.1503947945, 0.3537313298, 0.9049463321, 2.3737038318");
                }
            }
        }
    }
}
