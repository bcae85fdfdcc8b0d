library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__sdfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T18:22:08Z-d8d3ba665e86-7cores.
     * Stamp: source 94b4736ddd9f1fceb7e32da742bff9e1, writer 98faf186e02e540bdc5868fa6064dfae.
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
     * Between grid points, a setup or hold table is checked at the gate's points against its 8 ps
     *   bound by two runs at its value plus and minus 8 ps; where they do not bracket the threshold,
     *   the point is searched to 1 ps, and its error decides refinement.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00344101 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
     * Left out: SCE/CLK/setup_rising/D&!SCD (rise_constraint worst 9.0 ps between grid points after refinement).
     * Left out: SCE/CLK/setup_rising/D&!SCD (fall_constraint worst 11.1 ps between grid points after refinement).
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
                    index_1("0.0100000000, 0.1331274374, 0.5000000000, 1.5000000000");
                    values("0.2218790623, 0.2353290623, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0895541202, 0.5000000000, 1.5000000000");
                    values("0.1492568670, 0.1551561961, 0.8333333333, 2.5000000000");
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
                    values("0.2086281413, 0.2541240163, 0.3056198913, 0.3571157663, 0.4066116413, 0.5671415584, 0.6955714755", \
                        "0.1536929456, 0.1993898711, 0.2510774523, 0.3035733579, 0.3531286079, 0.5164085250, 0.6445884421", \
                        "0.1207577498, 0.1656463815, 0.2185163244, 0.2710716050, 0.3197455744, 0.4817754915, 0.6117054086", \
                        "0.0953518787, 0.1402998854, 0.1932292033, 0.2457115277, 0.2943125410, 0.4563254932, 0.5860054103", \
                        "0.0739460075, 0.1199533893, 0.1719420822, 0.2243514504, 0.2728795075, 0.4346424597, 0.5638393417", \
                        "0.0397325766, 0.0847485198, 0.1377457742, 0.1887801425, 0.2379331996, 0.3988075761, 0.5276232081", \
                        "0.0116191456, 0.0576436503, 0.1096494662, 0.1613088345, 0.2090868916, 0.3695800182, 0.4985217258", \
                        "-0.0114942853, 0.0349052194, 0.0872860352, 0.1384368420, 0.1857063376, 0.3454671601, 0.4750276177", \
                        "-0.0306077163, 0.0161667884, 0.0689226043, 0.1195648496, 0.1663257837, 0.3257053561, 0.4542356179");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1016541667, 0.1902159605, 0.2548777543, 0.3491992289, 0.3844099662, 0.4156207035", \
                        "0.0628511897, 0.1504751843, 0.2121991788, 0.3026983709, 0.3378152285, 0.3679320860", \
                        "0.0460482127, 0.1317344080, 0.1915206033, 0.2781975129, 0.3112204907, 0.3402434685", \
                        "0.0343761897, 0.1196745858, 0.1775229818, 0.2620121319, 0.2947584914, 0.3235048510", \
                        "0.0257041667, 0.1100647635, 0.1674253603, 0.2497267509, 0.2821964921, 0.3106662334", \
                        "-0.0100265779, 0.0728590189, 0.1267446157, 0.2045359230, 0.2347506226, 0.2609653223");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0986012977, -0.2870326584, -0.4189518734, -0.5168710885", \
                        "-0.0390845477, -0.2320409084, -0.3769987354, -0.4897334490", \
                        "-0.0015677977, -0.1930491584, -0.3408724839, -0.4581495828", \
                        "0.0911562792, -0.1033750815, -0.2511984071, -0.3704755060");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0367758289, -0.1381436385, -0.1717105163, -0.1992773941, -0.2734779200, -0.3216784460", \
                        "-0.0176326927, -0.0965755022, -0.1297575462, -0.1560619240, -0.2332624499, -0.2849629759", \
                        "-0.0044895565, -0.0849073660, -0.1108269100, -0.1369911216, -0.2136916476, -0.2653921735", \
                        "0.0065978078, -0.0756141331, -0.1032836770, -0.1261978887, -0.2003484146, -0.2530489406", \
                        "0.0136851722, -0.0683209001, -0.0957404441, -0.1194046557, -0.1925551817, -0.2438057076", \
                        "0.0187725365, -0.0627335358, -0.0912560140, -0.1140231600, -0.1861736859, -0.2384242119", \
                        "0.0218599009, -0.0591461714, -0.0877715840, -0.1106416643, -0.1827921902, -0.2350427162");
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
                    values("0.2798946276, 0.3319629297, 0.3800312319, 0.4280995340, 0.4741678362, 0.6428979635, 0.7796280907", \
                        "0.2256056003, 0.2778566284, 0.3260576565, 0.3741355463, 0.4202634362, 0.5894935635, 0.7277236908", \
                        "0.1914165730, 0.2438003270, 0.2920840811, 0.3402215587, 0.3864590363, 0.5561891636, 0.6939192908", \
                        "0.1666907848, 0.2191341266, 0.2674774683, 0.3156013955, 0.3618253226, 0.5312831436, 0.6690132709", \
                        "0.1459649967, 0.1984679261, 0.2468708556, 0.2949812322, 0.3411916089, 0.5106494299, 0.6486518635", \
                        "0.0852502723, 0.1378719517, 0.1863936312, 0.2336564632, 0.2809855899, 0.4506809109, 0.5899208445", \
                        "0.0446355479, 0.0973759773, 0.1460164068, 0.1943979888, 0.2408121601, 0.4097449811, 0.5492224147");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1325644233, 0.1762622933, 0.2179601634, 0.2556580335, 0.2893559035, 0.3987972099, 0.4435678631, 0.4843385163", \
                        "0.0934200004, 0.1375088480, 0.1780441634, 0.2155690335, 0.2485169035, 0.3563684849, 0.3999625255, 0.4395565662", \
                        "0.0764366419, 0.1203629349, 0.1611821634, 0.1979570335, 0.2295779035, 0.3358397598, 0.3782571879, 0.4166746161", \
                        "0.0559624233, 0.0998887162, 0.1407079447, 0.1773079241, 0.2087539035, 0.3133093097, 0.3551100128, 0.3929107158", \
                        "0.0215382857, 0.0652145786, 0.1057838071, 0.1411337865, 0.1733297659, 0.2758851721, 0.3166858751, 0.3534865782");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "SCE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1314440262, -0.3226806348, -0.4620395821, -0.5733985294", \
                        "-0.0855843750, -0.2783209836, -0.4304079777, -0.5530294250", \
                        "-0.0537247238, -0.2459613324, -0.4023108265, -0.5297292270", \
                        "0.0263280973, -0.1669085113, -0.3252580053, -0.4566764058");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0204652385, -0.1506757400, -0.2315978499, -0.3417968324, -0.3829594376, -0.4181220428", \
                        "-0.0327680189, -0.1073726244, -0.1892074917, -0.2986564741, -0.3402768271, -0.3765644323", \
                        "-0.0304847615, -0.1050754663, -0.1714947582, -0.2821937407, -0.3229390937, -0.3590189511", \
                        "-0.0229406426, -0.1044240423, -0.1645524452, -0.2706517346, -0.3113314626, -0.3473456950", \
                        "-0.0153965237, -0.0986390343, -0.1634429641, -0.2629425605, -0.3035566635, -0.3395052709", \
                        "-0.0108524048, -0.0941347359, -0.1601977766, -0.2580661230, -0.2985988225, -0.3344660264", \
                        "-0.0083082859, -0.0908497279, -0.1573911699, -0.2556282664, -0.2960795624, -0.3318653628");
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
                timing_type : "hold_rising";
                when : "D&!SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0787954767, -0.2154257741, -0.2901586862, -0.3959752226, -0.4784804123", \
                        "-0.0620964767, -0.1755151706, -0.2507480827, -0.3568145112, -0.4395695931", \
                        "-0.0597469767, -0.1654156706, -0.2407543844, -0.3467626155, -0.4296426435", \
                        "-0.0553974767, -0.1593161706, -0.2327606862, -0.3388938633, -0.4220819809", \
                        "-0.0454417563, -0.1501568787, -0.2204826443, -0.3273633751, -0.4103014927", \
                        "-0.0374860359, -0.1429975868, -0.2142046024, -0.3198353332, -0.4025258971", \
                        "-0.0325803154, -0.1379731164, -0.2091462034, -0.3146174592, -0.3970580231", \
                        "-0.0295745950, -0.1348486459, -0.2059878044, -0.3112090602, -0.3933090992");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("-0.1444413089, -0.1894257156, -0.2146337085, -0.2487579188, -0.3185457816", \
                        "-0.0888815280, -0.1319782635, -0.1572985853, -0.1906727956, -0.2594606584", \
                        "-0.0681103899, -0.1123814185, -0.1367642403, -0.1697761218, -0.2400639845", \
                        "-0.0513392517, -0.0946727804, -0.1200063091, -0.1526558617, -0.2224437245", \
                        "0.0016628473, -0.0427346135, -0.0681320744, -0.1012816271, -0.1700694898", \
                        "0.0211638969, -0.0228585640, -0.0483810249, -0.0814666453, -0.1507545081", \
                        "0.0386649464, -0.0064825144, -0.0316299753, -0.0646516635, -0.1344395263");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&SCD";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2205469816, 0.2706624427, 0.3187779038, 0.3658933648, 0.4110088259, 0.5645248333, 0.6880408406", \
                        "0.1668734985, 0.2168397346, 0.2648059708, 0.3121714319, 0.3575368930, 0.5123029003, 0.6360689076", \
                        "0.1333000154, 0.1831170266, 0.2309340379, 0.2785494990, 0.3241649601, 0.4781809674, 0.6021969747", \
                        "0.1079126631, 0.1579796744, 0.2060466856, 0.2533113716, 0.2985760576, 0.4532368144, 0.5775028217", \
                        "0.0865253108, 0.1368423221, 0.1851593334, 0.2315732443, 0.2769871552, 0.4318979119, 0.5560191698", \
                        "0.0243873296, 0.0750543409, 0.1226213521, 0.1701852630, 0.2143491740, 0.3687599307, 0.4923811886", \
                        "-0.0176506516, 0.0342163596, 0.0819833709, 0.1282972818, 0.1728111927, 0.3257219495, 0.4498432074");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1148369302, 0.2067902549, 0.2793976289, 0.3843313280, 0.4258272002, 0.4613230725", \
                        "0.0759296186, 0.1671329433, 0.2369903173, 0.3397265893, 0.3791565866, 0.4145865838", \
                        "0.0590223070, 0.1494756317, 0.2165830057, 0.3151218507, 0.3534859729, 0.3878500952", \
                        "0.0474546186, 0.1376726452, 0.2030300191, 0.2999371141, 0.3375181999, 0.3710992857", \
                        "0.0388869302, 0.1283549568, 0.1934476289, 0.2887229738, 0.3255210232, 0.3583190725", \
                        "0.0039769950, 0.0914450216, 0.1545376937, 0.2445219005, 0.2796743807, 0.3108268610");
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
