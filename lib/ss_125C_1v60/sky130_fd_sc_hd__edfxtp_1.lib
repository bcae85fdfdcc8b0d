library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   (no wiring parasitics) with the kit's combined device models;
     *   grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-22T17:27:45Z-1d537cf9a2c2-8cores.
     * Stamp: source 0da8f6255d5d1494222d568f19adba2c, writer 98faf186e02e540bdc5868fa6064dfae.
     * Delay: 50% of the input to 50% of the output; slew: 20% to 80% times slew_derate_from_library.
     * Inputs are straight rail-to-rail ramps of slew / (0.8 - 0.2), the header's driver waveform.
     * Flip-flop, against CLK's rising edge. Every point starts with CLK low and an init edge: CLK
     *   rises with the inputs at levels that store the start value Q0 whatever IQ held (the point's
     *   own levels when they do, else the nearest levels that do), stays high 0.5 ns and falls;
     *   the inputs then move to the point's levels. Inputs a when leaves free are held low.
     *   A setup, hold or pulse-width point holds those levels 2 ns before its first measured
     *   ramp.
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
     * Constraint and pulse-width benches load the watched output with 0.00349805 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables gain index points where they miss their bound at their refinement points
     *   (up to 9 points an axis, no round limit below that), then are checked once at held-out points
     *   at the whole bound; an arc that misses there is not written.
     * Left out: D/CLK/hold_rising/DE (rise_constraint misses a held-out point by 9.0 ps at 4x5 points).
     * Left out: DE/CLK/hold_rising/!D&Q (fall_constraint misses a held-out point by 8.5 ps at 5x5 points).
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
                    index_1("0.0100000000, 0.1556209536, 0.5000000000, 1.5000000000");
                    values("0.2523494502, 0.2601495061, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.2008162750, 0.5000000000, 1.5000000000");
                    values("0.3351937917, 0.3354750417, 0.8333333333, 2.5000000000");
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
                    values("0.2630322858, 0.3066750905, 0.3563178951, 0.4556035044, 0.6163105961, 0.7426700590", \
                        "0.2056775983, 0.2514547780, 0.3003819576, 0.3999611255, 0.5622869671, 0.6900914666", \
                        "0.1664229108, 0.2113844655, 0.2604460201, 0.3603187465, 0.5222633382, 0.6495128742", \
                        "0.1138135358, 0.1588938405, 0.2080741451, 0.3073347544, 0.4683791178, 0.5953513090", \
                        "0.0429376548, 0.0871830288, 0.1375284028, 0.2359588734, 0.3962407368, 0.5224504280", \
                        "-0.0058382262, 0.0392821478, 0.0895025218, 0.1866829924, 0.3461162697, 0.4716495470");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1428992793, 0.1895689810, 0.2342386827, 0.3085780861, 0.4183418778, 0.5006448805", \
                        "0.1077602153, 0.1547271340, 0.1992861709, 0.2721161610, 0.3795559062, 0.4595034353", \
                        "0.0945195854, 0.1413615041, 0.1853589888, 0.2561732031, 0.3598067267, 0.4379546503", \
                        "0.0781398915, 0.1245148999, 0.1680454743, 0.2378186982, 0.3375915592, 0.4133644202", \
                        "0.0512778755, 0.0973447942, 0.1405672788, 0.2079566822, 0.3038532345, 0.3757497868");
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
                    values("0.2114095052, 0.3046438802, 0.3918782552, 0.5390769159, 0.6562755766", \
                        "0.1621829427, 0.2565423177, 0.3439016927, 0.4906003534, 0.6082990141", \
                        "0.1299563802, 0.2234407552, 0.3109251302, 0.4571237909, 0.5753224516", \
                        "0.0825032552, 0.1762376302, 0.2639720052, 0.4101706659, 0.5283693266", \
                        "0.0190912654, 0.1135756404, 0.2000600154, 0.3460086761, 0.4639573368", \
                        "-0.0243207244, 0.0709136506, 0.1561480256, 0.3018466863, 0.4195453470");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1456713982, 0.1888667107, 0.2280620232, 0.2642573357, 0.2964526482, 0.4016889259, 0.4439408528, 0.4821927796", \
                        "0.1106748306, 0.1535868297, 0.1930521542, 0.2293087047, 0.2604360025, 0.3636736391, 0.4054266673, 0.4437807256", \
                        "0.0973678862, 0.1401017603, 0.1790460112, 0.2148619367, 0.2456741362, 0.3477538439, 0.3889102276, 0.4258711196", \
                        "0.0810643741, 0.1239169982, 0.1629799991, 0.1973896746, 0.2287956241, 0.3287131873, 0.3694090774, 0.4059094759", \
                        "0.0545133046, 0.0971159286, 0.1359289296, 0.1700886050, 0.2012445546, 0.2993974244, 0.3394506612, 0.3753084063");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1949178805, -0.2883333947, -0.3757489089, -0.5206412579, -0.6364582413", \
                        "-0.1179847516, -0.2118003429, -0.2993078838, -0.4444502329, -0.5609886556", \
                        "-0.0718154720, -0.1658685633, -0.2535965003, -0.3989514436, -0.5153058328", \
                        "-0.0105132485, -0.1043288397, -0.1906430512, -0.3357604944, -0.4530536092", \
                        "0.0327889751, -0.0627891162, -0.1480420533, -0.2928558299, -0.4088013857");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1339355469, -0.2159355469, -0.2839355469, -0.3872780214, -0.4666204959", \
                        "-0.1034824219, -0.1856074219, -0.2527324219, -0.3546998964, -0.4331673709", \
                        "-0.0910292969, -0.1732792969, -0.2395292969, -0.3401217714, -0.4177142459", \
                        "-0.0761230469, -0.1576230469, -0.2231230469, -0.3229655214, -0.3988079959", \
                        "-0.0511071030, -0.1311071030, -0.1971071030, -0.2959495775, -0.3707920520");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1869140625, 0.2870078125, 0.3541015625, 0.4505448023, 0.5249880421", \
                        "0.1557890625, 0.2568828125, 0.3234765625, 0.4202948023, 0.4946130421", \
                        "0.1426640625, 0.2427578125, 0.3098515625, 0.4060448023, 0.4802380421", \
                        "0.1244140625, 0.2250078125, 0.2916015625, 0.3875448023, 0.4614880421", \
                        "0.1032948023, 0.2038885523, 0.2704823023, 0.3664255421, 0.4403687819", \
                        "0.0921755421, 0.1922692921, 0.2593630421, 0.3553062819, 0.4292495217");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.3006910127, 0.3466652127, 0.3746394128, 0.4137411308, 0.4635580586, 0.4963749863", \
                        "0.2443863252, 0.2916699002, 0.3189534753, 0.3577618103, 0.4075929778, 0.4414799235", \
                        "0.2040816377, 0.2516745877, 0.2792675378, 0.3177824898, 0.3676278971, 0.4005848606", \
                        "0.1514722627, 0.1979687090, 0.2264651553, 0.2654723808, 0.3153177881, 0.3481062363", \
                        "0.0811761911, 0.1271726374, 0.1561690837, 0.1951763093, 0.2450217165, 0.2778101648", \
                        "0.0329801195, 0.0795755899, 0.1081710603, 0.1469802377, 0.1968256450, 0.2296140932");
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
