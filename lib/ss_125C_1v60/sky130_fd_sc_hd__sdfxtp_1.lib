library ("sky130_fd_sc_hd__ss_125C_1v60") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at ss_125C_1v60 (ss process, 1.6 V, 125 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T13:17:12Z-53655eb44fa5-6cores.
     * Stamp: source bf4f3fcc43b7007805c451c8b055bc1f, writer 9a6e3941278c2208c714d7fc0678a13a.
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
     * Constraints are searched to a bracket of 1 ps: both ends checked first and widened by doubling
     *   at most 4 times, then halving, or Brent's method on the measured margin (pushout or
     *   excursion against its limit) where both ends have one, with at most one step more than
     *   halving; then a probe 5 ps to the passing side (monotonicity).
     * Between grid points, a setup or hold table is checked at the gate's points against its 8 ps
     *   bound by two runs at its value plus and minus 8 ps; where they do not bracket the threshold,
     *   the point is searched to 1 ps, and its error decides refinement.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00344101 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
     * Left out: D/CLK/hold_rising/!SCE (rise_constraint worst 13.0 ps between grid points after refinement).
     * Left out: SCD/CLK/hold_rising/SCE (rise_constraint worst 10.9 ps between grid points after refinement).
     * Left out: SCE/CLK/setup_rising/D&!SCD (rise_constraint worst 9.0 ps between grid points after refinement).
     * Left out: SCE/CLK/setup_rising/D&!SCD (fall_constraint worst 12.0 ps between grid points after refinement).
     * Left out: SCE/CLK/hold_rising/D&!SCD (rise_constraint worst 8.0 ps between grid points after refinement).
     * Left out: SCE/CLK/hold_rising/!D&SCD (rise_constraint worst 14.3 ps between grid points after refinement).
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
                    index_1("0.0100000000, 0.1385025706, 0.5000000000, 1.5000000000");
                    values("0.2308376177, 0.2423802911, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1031800000, 0.5000000000, 1.5000000000");
                    values("0.1719666667, 0.1807291667, 0.8333333333, 2.5000000000");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2121719954, 0.2564560201, 0.3062138816, 0.4018804634, 0.5515308259, 0.6699252263", \
                        "0.1569247768, 0.2013814490, 0.2517425176, 0.3483520672, 0.4990405725, 0.6184790779", \
                        "0.1204773311, 0.1649340033, 0.2146625878, 0.3111184760, 0.4618159800, 0.5807659789", \
                        "0.0934673888, 0.1379240610, 0.1884246734, 0.2842032073, 0.4339955076, 0.5525378079", \
                        "0.0709697123, 0.1154263844, 0.1651549689, 0.2616281803, 0.4102299922, 0.5287805618", \
                        "0.0339931700, 0.0784498422, 0.1288775230, 0.2234144978, 0.3717066344, 0.4905073093", \
                        "0.0048492616, 0.0493059338, 0.0990083902, 0.1931675187, 0.3412593743, 0.4592902034", \
                        "-0.0195283677, 0.0249283045, 0.0749431683, 0.1678087601, 0.3153685005, 0.4331237017", \
                        "-0.0409954665, 0.0042712354, 0.0539612613, 0.1461050015, 0.2929576807, 0.4106110159");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1351284752, 0.1810954752, 0.2225047852, 0.2589310952, 0.2904284752, 0.3925564684, 0.4326333152, 0.4675277784", \
                        "0.0940300101, 0.1398830692, 0.1816177973, 0.2170646331, 0.2481342873, 0.3463912023, 0.3856383363, 0.4193707215", \
                        "0.0776155813, 0.1225186404, 0.1640478301, 0.1983646316, 0.2270774418, 0.3219321800, 0.3592295369, 0.3927369183", \
                        "0.0581582308, 0.1030612899, 0.1432864796, 0.1760259000, 0.2044761391, 0.2937108516, 0.3298485269, 0.3614963274", \
                        "0.0231436554, 0.0680467144, 0.1069679041, 0.1396390938, 0.1658616514, 0.2495029723, 0.2823189866, 0.3115669617");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2914710391, 0.3405210391, 0.3856670552, 0.4298630714, 0.4739353058, 0.6297719769, 0.7544176591", \
                        "0.2370270728, 0.2860770728, 0.3309979363, 0.3759071301, 0.4196393518, 0.5758427052, 0.7017460586", \
                        "0.1991480412, 0.2481980412, 0.2939097694, 0.3386423450, 0.3821163898, 0.5385665421, 0.6644516847", \
                        "0.1722210925, 0.2212710925, 0.2667630925, 0.3113050925, 0.3548970925, 0.5114795206, 0.6368119487", \
                        "0.1496936714, 0.1987436714, 0.2444553996, 0.2892171279, 0.3329666349, 0.4890486937, 0.6149770285", \
                        "0.0842311436, 0.1334434936, 0.1790978437, 0.2235312574, 0.2670146712, 0.4242307822, 0.5502576397", \
                        "0.0403315876, 0.0895439377, 0.1350933158, 0.1796926940, 0.2226545511, 0.3791411115, 0.5055677656");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1761440786, 0.2198266333, 0.2609943050, 0.2998126456, 0.3350860786, 0.3973284331, 0.4511389877, 0.4981013325, 0.5412440493", \
                        "0.1344749649, 0.1783416815, 0.2189065362, 0.2580549324, 0.2927782116, 0.3536821561, 0.4064818379, 0.4541364780, 0.4966719916", \
                        "0.1180755580, 0.1619422746, 0.2023687843, 0.2398448378, 0.2741620106, 0.3344991388, 0.3863415473, 0.4331290678, 0.4740213276", \
                        "0.0985651973, 0.1414819139, 0.1819084236, 0.2201065019, 0.2538683707, 0.3133636547, 0.3647325722, 0.4097273472, 0.4509676907", \
                        "0.0641423980, 0.1070591145, 0.1474856243, 0.1846717042, 0.2184948941, 0.2776457868, 0.3283243349, 0.3727528831, 0.4119531831");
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
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2262686904, 0.2742521904, 0.3182540532, 0.3622559159, 0.4037612894, 0.5439771725, 0.6543082202", \
                        "0.1709061873, 0.2188896873, 0.2633151873, 0.3074428494, 0.3493354478, 0.4904683831, 0.6014217096", \
                        "0.1341631168, 0.1821466168, 0.2268829043, 0.2706691917, 0.3128731508, 0.4538842084, 0.5648037490", \
                        "0.1070875852, 0.1550710852, 0.1994965852, 0.2439220852, 0.2851081115, 0.4262193880, 0.5370306645", \
                        "0.0845056503, 0.1324891503, 0.1772254377, 0.2210117252, 0.2625904228, 0.4036828497, 0.5142976564", \
                        "0.0185376369, 0.0671959915, 0.1115044011, 0.1547715036, 0.1960532074, 0.3357683926, 0.4464618545", \
                        "-0.0271761555, 0.0224321990, 0.0662290335, 0.1090758680, 0.1499586170, 0.2884984580, 0.3987871044");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1543067103, 0.1993237103, 0.2447599274, 0.2861631445, 0.3213131379, 0.4358062080, 0.4813107420, 0.5216185882", \
                        "0.1119177492, 0.1581207401, 0.2033737309, 0.2437976785, 0.2788060715, 0.3906514409, 0.4344359176, 0.4741873942", \
                        "0.0955076049, 0.1407605958, 0.1859087177, 0.2251846371, 0.2590506977, 0.3664398573, 0.4100488936, 0.4478790168", \
                        "0.0762706827, 0.1215236736, 0.1650697955, 0.2036657409, 0.2359603399, 0.3400198677, 0.3812474901, 0.4188673630", \
                        "0.0420134836, 0.0872664745, 0.1308125964, 0.1671587183, 0.1990315925, 0.2972996210, 0.3365985293, 0.3710392128");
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
