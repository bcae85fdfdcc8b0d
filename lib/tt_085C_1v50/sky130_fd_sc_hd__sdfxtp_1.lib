library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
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
     * Left out: SCE/CLK/setup_rising/D&!SCD (rise_constraint worst 9.0 ps between grid points after refinement).
     * Left out: SCE/CLK/setup_rising/D&!SCD (fall_constraint worst 11.1 ps between grid points after refinement).
     * Left out: SCE/CLK/hold_rising/D&!SCD (rise_constraint worst 9.0 ps between grid points after refinement).
     * Left out: SCE/CLK/hold_rising/!D&SCD (rise_constraint worst 12.0 ps between grid points after refinement).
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
    default_operating_conditions : "tt_085C_1v50";
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.5000000000);
    voltage_map("LOWLVPWR", 1.5000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.5000000000);
    voltage_map("VPWR", 1.5000000000);
    voltage_map("VPWRIN", 1.5000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 85.0000000000;
    nom_voltage : 1.5000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    operating_conditions ("tt_085C_1v50") {
        voltage : 1.5000000000;
        process : 1.0000000000;
        temperature : 85.0000000000;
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
            capacitance : 0.0012083372;
            rise_capacitance : 0.0012766659;
            fall_capacitance : 0.0011400085;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1333124028, 0.5000000000, 1.5000000000");
                    values("0.2221873380, 0.2349458380, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0895541202, 0.5000000000, 1.5000000000");
                    values("0.1492568670, 0.1548797357, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011023303;
            rise_capacitance : 0.0011879915;
            fall_capacitance : 0.0010166691;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2086281413, 0.2540735809, 0.3051326506, 0.3570211561, 0.4066116413, 0.5674734621, 0.6955714755", \
                        "0.1536203114, 0.1994032004, 0.2517859883, 0.3035274956, 0.3532391921, 0.5156446452, 0.6446827081", \
                        "0.1210003346, 0.1658332237, 0.2185137660, 0.2702443084, 0.3200519246, 0.4820297648, 0.6111245634", \
                        "0.0949779499, 0.1403590629, 0.1931167528, 0.2458744427, 0.2947225955, 0.4563130600, 0.5853536244", \
                        "0.0739460075, 0.1193271206, 0.1724094389, 0.2245417573, 0.2728692740, 0.4350445119, 0.5643614889", \
                        "0.0395900995, 0.0849712126, 0.1370354510, 0.1890996894, 0.2376059278, 0.3988052277, 0.5282072741", \
                        "0.0114781273, 0.0575234288, 0.1096432896, 0.1608131505, 0.2091486988, 0.3698866511, 0.4986772342", \
                        "-0.0108693460, 0.0351759555, 0.0876485194, 0.1383138037, 0.1856527464, 0.3454236789, 0.4751693488", \
                        "-0.0306077163, 0.0162298001, 0.0681575534, 0.1191353067, 0.1664906227, 0.3254026733, 0.4544343225");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1016541667, 0.1895938314, 0.2548777543, 0.3486982165, 0.3848690398, 0.4156207035", \
                        "0.0628501667, 0.1498398314, 0.2127794961, 0.3028309343, 0.3372957848, 0.3682026354", \
                        "0.0463541667, 0.1317418314, 0.1913859068, 0.2781000420, 0.3111136278, 0.3407641773", \
                        "0.0343062205, 0.1197054986, 0.1779359297, 0.2622284203, 0.2948615531, 0.3231501592", \
                        "0.0257041667, 0.1101534448, 0.1673777543, 0.2503926396, 0.2825744985, 0.3103239560", \
                        "-0.0100265779, 0.0726670005, 0.1270581667, 0.2044405591, 0.2347139522, 0.2608979515");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0986012977, -0.1452132584, -0.1965943106, -0.2870326584, -0.4184757151, -0.5168710885", \
                        "-0.0632821154, -0.1085677147, -0.1619193141, -0.2550184880, -0.3970987273, -0.5050571076", \
                        "-0.0388277176, -0.0841133170, -0.1362475331, -0.2311622744, -0.3769976270, -0.4905183158", \
                        "-0.0015677977, -0.0468533970, -0.0989876132, -0.1937883786, -0.3413868681, -0.4575313747", \
                        "0.0533910156, 0.0061641053, -0.0452182297, -0.1400689107, -0.2876747291, -0.4073792458", \
                        "0.0911562792, 0.0429793689, -0.0094170244, -0.1038697454, -0.2506716624, -0.3701945487");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0367758289, -0.1377258289, -0.1716832043, -0.1992773941, -0.2736025875, -0.3216784460", \
                        "-0.0177206270, -0.0963479639, -0.1297562488, -0.1563901447, -0.2329920443, -0.2845939439", \
                        "-0.0044895565, -0.0850106581, -0.1111828583, -0.1375626632, -0.2132128776, -0.2655994328", \
                        "0.0064042218, -0.0754208798, -0.1038334306, -0.1268974399, -0.2008144014, -0.2532893630", \
                        "0.0138556011, -0.0683675977, -0.0964601050, -0.1195631899, -0.1917859088, -0.2447323198", \
                        "0.0187843285, -0.0625699984, -0.0907471619, -0.1144978991, -0.1864077718, -0.2386985896", \
                        "0.0218599009, -0.0597888089, -0.0871631638, -0.1112132059, -0.1825414641, -0.2343223715");
                }
            }
        }
        pin ("SCD") {
            direction : "input";
            clock : "false";
            capacitance : 0.0011214238;
            rise_capacitance : 0.0011365236;
            fall_capacitance : 0.0011063240;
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
                    values("0.2798946276, 0.3314571276, 0.3798946276, 0.4273821276, 0.4741678362, 0.6425849661, 0.7796280907", \
                        "0.2256033128, 0.2779054061, 0.3259425077, 0.3742129964, 0.4201778993, 0.5900556405, 0.7271207112", \
                        "0.1917433996, 0.2430954930, 0.2920889698, 0.3400850837, 0.3869005519, 0.5557176095, 0.6932205528", \
                        "0.1667151757, 0.2190172690, 0.2674637851, 0.3149603012, 0.3624568173, 0.5312893768, 0.6688719364", \
                        "0.1459649967, 0.1982670900, 0.2463105668, 0.2943540436, 0.3413745367, 0.5109515872, 0.6489488933", \
                        "0.0853203884, 0.1377932113, 0.1862172029, 0.2334979813, 0.2807787597, 0.4505964900, 0.5897243341", \
                        "0.0446355479, 0.0980583707, 0.1462617337, 0.1935150968, 0.2400450879, 0.4101020638, 0.5492567356");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1325644233, 0.1768792184, 0.2174389453, 0.2551172337, 0.2893559035, 0.3482757111, 0.3986252061, 0.4439450383, 0.4843385163", \
                        "0.0934333243, 0.1373723224, 0.1789068141, 0.2148996899, 0.2477963224, 0.3055429993, 0.3561493611, 0.3999445967, 0.4400083008", \
                        "0.0763144233, 0.1202534213, 0.1612794977, 0.1983953500, 0.2303784131, 0.2865235984, 0.3358124746, 0.3784501073, 0.4168021897", \
                        "0.0559624233, 0.0999014213, 0.1409274977, 0.1767289020, 0.2091432406, 0.2653405530, 0.3128637331, 0.3552756707, 0.3924122379", \
                        "0.0215382857, 0.0645272837, 0.1054367395, 0.1412529051, 0.1732292506, 0.2286392622, 0.2759440157, 0.3169987693, 0.3533649140");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1314440262, -0.3226806348, -0.4626053816, -0.5733985294", \
                        "-0.0859959995, -0.2781826081, -0.4304116286, -0.5529888677", \
                        "-0.0537247238, -0.2459113324, -0.4023817903, -0.5294904709", \
                        "-0.0068496888, -0.1990362974, -0.3577244928, -0.4885752493", \
                        "0.0263280973, -0.1668085113, -0.3251928954, -0.4566876567");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0204652385, -0.1504259839, -0.2315978499, -0.3423630830, -0.3831645462, -0.4181220428", \
                        "-0.0324877699, -0.1066876723, -0.1891775344, -0.2989129672, -0.3402735993, -0.3758965135", \
                        "-0.0304847615, -0.1046846639, -0.1713283632, -0.2822123211, -0.3228971695, -0.3587642849", \
                        "-0.0226850475, -0.1051725098, -0.1639639721, -0.2708374251, -0.3117741516, -0.3475298393", \
                        "-0.0161559829, -0.0986434452, -0.1638669317, -0.2628850395, -0.3034808898, -0.3394077613", \
                        "-0.0109309183, -0.0945045659, -0.1599413404, -0.2575477524, -0.2988188296, -0.3350399691", \
                        "-0.0083082859, -0.0911036993, -0.1576870629, -0.2565644151, -0.2953548964, -0.3317604471");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0021975757;
            rise_capacitance : 0.0022548539;
            fall_capacitance : 0.0021402975;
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
                    values("0.2205469816, 0.2705469816, 0.3185304816, 0.3655639816, 0.4110088259, 0.5651928145, 0.6880408406", \
                        "0.1668516744, 0.2168455950, 0.2646931432, 0.3120904771, 0.3573801859, 0.5119361402, 0.6361920945", \
                        "0.1335708790, 0.1826147997, 0.2309340379, 0.2783032761, 0.3240885630, 0.4781807242, 0.6021655492", \
                        "0.1077418268, 0.1575666433, 0.2054853112, 0.2534039792, 0.2980762536, 0.4532385434, 0.5771508333", \
                        "0.0865253108, 0.1363501274, 0.1845283672, 0.2317566070, 0.2769871552, 0.4322435731, 0.5561978996", \
                        "0.0249272865, 0.0749012538, 0.1230299172, 0.1700321759, 0.2149576849, 0.3687905378, 0.4930994892", \
                        "-0.0176506516, 0.0339235515, 0.0820019886, 0.1283014258, 0.1728111927, 0.3259257110, 0.4495715838");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1148369302, 0.2069647081, 0.2793976289, 0.3844933522, 0.4257185906, 0.4613230725", \
                        "0.0760329302, 0.1672107081, 0.2375166940, 0.3393066355, 0.3791081595, 0.4145919605", \
                        "0.0595369302, 0.1497647081, 0.2169225574, 0.3151629235, 0.3534289936, 0.3874532897", \
                        "0.0483140987, 0.1378460691, 0.2034398271, 0.2998046392, 0.3375400361, 0.3707503068", \
                        "0.0388869302, 0.1284189006, 0.1935851599, 0.2879904964, 0.3258943447, 0.3583458329", \
                        "0.0039769950, 0.0918132757, 0.1551068996, 0.2443441030, 0.2794310040, 0.3109205115");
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
                    values("0.2105043377, 0.2179198600, 0.2321961482, 0.2608937217, 0.3271811515, 0.4972999674, 0.9431136733", \
                        "0.2158508233, 0.2232755164, 0.2375462832, 0.2662446053, 0.3325272227, 0.5026411347, 0.9484536564", \
                        "0.2283441044, 0.2357909170, 0.2501822007, 0.2791966960, 0.3454352988, 0.5155341501, 0.9613431894", \
                        "0.2562194953, 0.2636544842, 0.2780565146, 0.3072164969, 0.3743886322, 0.5443811968, 0.9901418957", \
                        "0.3035081889, 0.3109496568, 0.3253423896, 0.3544376396, 0.4227947614, 0.5958562077, 1.0415650776", \
                        "0.3744139561, 0.3818688976, 0.3962739944, 0.4252338114, 0.4934234721, 0.6701563387, 1.1414624604", \
                        "0.4711460454, 0.4785739394, 0.4929174820, 0.5218926303, 0.5904238542, 0.7694987551, 1.2203122318");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.2432878165, 0.2533057591, 0.2759093697, 0.3311724864, 0.4729032961, 0.8420073657, 1.8090941378", \
                        "0.2487086613, 0.2587221598, 0.2813225914, 0.3365681145, 0.4782864349, 0.8473883900, 1.8144750209", \
                        "0.2610758876, 0.2711051297, 0.2937594929, 0.3490924164, 0.4907898671, 0.8598729645, 1.8269543068", \
                        "0.2888323922, 0.2988716671, 0.3215835325, 0.3770072924, 0.5199770501, 0.8889792602, 1.8560296141", \
                        "0.3377109080, 0.3477582265, 0.3704545785, 0.4260781753, 0.5703945970, 0.9468527897, 1.9138056077", \
                        "0.4119711041, 0.4220247845, 0.4447201936, 0.5001076090, 0.6430161912, 1.0234030864, 1.9926893946", \
                        "0.5174679395, 0.5275015956, 0.5501447009, 0.6055801827, 0.7488201189, 1.1265937557, 2.1060298661");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0146381280, 0.0198150029, 0.0320483979, 0.0628226427, 0.1462089054, 0.3718614881, 0.9668692890", \
                        "0.0146895357, 0.0200990235, 0.0322628433, 0.0629001822, 0.1462444403, 0.3718682772, 0.9668712698", \
                        "0.0148113690, 0.0201082484, 0.0323110370, 0.0633918640, 0.1463656522, 0.3719215321, 0.9668871875", \
                        "0.0146763452, 0.0199037917, 0.0324414701, 0.0636045145, 0.1469134424, 0.3721618734, 0.9669176589", \
                        "0.0147413433, 0.0199407782, 0.0324740833, 0.0637446491, 0.1477091510, 0.3739933618, 0.9671358379", \
                        "0.0147456240, 0.0200915493, 0.0325502892, 0.0633666450, 0.1467454622, 0.3730264693, 0.9695236862", \
                        "0.0148377471, 0.0199646933, 0.0322352467, 0.0633369294, 0.1470001357, 0.3739870873, 0.9709055141");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013116800, 0.0034410100, 0.0090270100, 0.0236811000, 0.0621241000, 0.1629740000");
                    values("0.0201067068, 0.0303542714, 0.0579199366, 0.1331438264, 0.3330859354, 0.8586010735, 2.2377159477", \
                        "0.0202276162, 0.0304428424, 0.0579993288, 0.1331701303, 0.3330933753, 0.8586015389, 2.2377153359", \
                        "0.0201379445, 0.0304176119, 0.0580377606, 0.1332826081, 0.3331337949, 0.8586242350, 2.2377228269", \
                        "0.0201442895, 0.0304304927, 0.0581133168, 0.1332625863, 0.3333648742, 0.8587348416, 2.2377711489", \
                        "0.0201213561, 0.0304324887, 0.0580852584, 0.1333928895, 0.3335989623, 0.8593077642, 2.2380211505", \
                        "0.0201941364, 0.0305204160, 0.0581233151, 0.1332608125, 0.3333429476, 0.8593198394, 2.2392590606", \
                        "0.0202701453, 0.0304604062, 0.0579798772, 0.1332555496, 0.3331713163, 0.8596141640, 2.2408154721");
                }
            }
        }
    }
}
