library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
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
     * Left out: D/CLK/hold_rising/DE (rise_constraint misses a held-out point by 9.1 ps at 6x5 points).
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
            capacitance : 0.0012097416;
            rise_capacitance : 0.0012752414;
            fall_capacitance : 0.0011442419;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1427318579, 0.5000000000, 1.5000000000");
                    values("0.2378864298, 0.2485757735, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1703205827, 0.5000000000, 1.5000000000");
                    values("0.2838676379, 0.2838676379, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0007907583;
            rise_capacitance : 0.0007943186;
            fall_capacitance : 0.0007871981;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2526039546, 0.2978164546, 0.3490289546, 0.4022914546, 0.4535539546, 0.6245745794, 0.7609262934", \
                        "0.1957953034, 0.2416367289, 0.2931559562, 0.3458729783, 0.3975734507, 0.5712761233, 0.7088245025", \
                        "0.1606894613, 0.2068402618, 0.2583519613, 0.3109890037, 0.3625570425, 0.5360776672, 0.6727227115", \
                        "0.1127749680, 0.1590445185, 0.2106749680, 0.2632094698, 0.3146749680, 0.4863273155, 0.6240473068", \
                        "0.0470173287, 0.0933910809, 0.1451257322, 0.1983060322, 0.2484173287, 0.4195696762, 0.5567896675", \
                        "0.0033596893, 0.0496084416, 0.1022180929, 0.1547733929, 0.2042596893, 0.3739458587, 0.5116320281");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1087326725, 0.1570455934, 0.2013585143, 0.2387705934, 0.2721826725, 0.3737488558, 0.4127297293, 0.4477106029", \
                        "0.0751549008, 0.1226198217, 0.1670307426, 0.2026271269, 0.2342336358, 0.3330203079, 0.3712029431, 0.4043142483", \
                        "0.0606311292, 0.1087210501, 0.1517569710, 0.1870106605, 0.2172103500, 0.3130390333, 0.3500497935, 0.3823132804", \
                        "0.0428880275, 0.0903762596, 0.1328104917, 0.1671012596, 0.1963380275, 0.2886269927, 0.3251451120, 0.3569159580", \
                        "0.0147612011, 0.0613632011, 0.1029112011, 0.1365632011, 0.1651612011, 0.2520811046, 0.2868870750, 0.3169457721");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0023632224;
            rise_capacitance : 0.0024334526;
            fall_capacitance : 0.0022929922;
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
                    values("0.2000162760, 0.3020631510, 0.3961100260, 0.5565181893, 0.6869263526", \
                        "0.1533287760, 0.2550006510, 0.3491725260, 0.5097056893, 0.6402388526", \
                        "0.1246412760, 0.2249381510, 0.3182350260, 0.4788931893, 0.6095513526", \
                        "0.0812662760, 0.1798131510, 0.2743600260, 0.4352681893, 0.5661763526", \
                        "0.0224678067, 0.1222646817, 0.2145615567, 0.3747197199, 0.5058778832", \
                        "-0.0173306627, 0.0837162123, 0.1767630873, 0.3351712505, 0.4655794138");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1111872910, 0.1546997910, 0.1942122910, 0.2292247910, 0.2602372910, 0.3605727953, 0.4004832549, 0.4363937145", \
                        "0.0774316788, 0.1204711788, 0.1595066788, 0.1941144881, 0.2234824052, 0.3217150731, 0.3614848536, 0.3966861884", \
                        "0.0627300665, 0.1057695665, 0.1457550665, 0.1784811851, 0.2082533037, 0.3039023994, 0.3430089766, 0.3770705053", \
                        "0.0451193164, 0.0889088164, 0.1276443164, 0.1603838164, 0.1901693164, 0.2838247111, 0.3222249328, 0.3555801059", \
                        "0.0165367151, 0.0590762151, 0.0985617151, 0.1310512151, 0.1605867151, 0.2527171099, 0.2893548315, 0.3229475046");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1831597597, -0.2846327572, -0.3780057548, -0.5359465952, -0.6637874357", \
                        "-0.1130084473, -0.2122411206, -0.3067825617, -0.4657234022, -0.5952087637", \
                        "-0.0706597597, -0.1693924331, -0.2635057548, -0.4233694846, -0.5532874357", \
                        "-0.0132401513, -0.1132228246, -0.2055861463, -0.3646998761, -0.4948678273", \
                        "0.0261794572, -0.0760532161, -0.1676665378, -0.3255229738, -0.4544482188");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0991861979, -0.1820143229, -0.2468424479, -0.3446683408, -0.4184942336", \
                        "-0.0698424479, -0.1526705729, -0.2154986979, -0.3114495908, -0.3844004836", \
                        "-0.0564986979, -0.1393268229, -0.2011549479, -0.2962308408, -0.3683067336", \
                        "-0.0398111979, -0.1216393229, -0.1834674479, -0.2767933408, -0.3481192336", \
                        "-0.0123877285, -0.0932158535, -0.1560439785, -0.2478698714, -0.3176957642");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1219726563, 0.1992539063, 0.2525351563, 0.3250976563, 0.4314774394, 0.5138572226", \
                        "0.0922070313, 0.1686132813, 0.2220195313, 0.2958320313, 0.4017118144, 0.4845915976", \
                        "0.0924414063, 0.1539726563, 0.2075039063, 0.2805664063, 0.3859461894, 0.4693259726", \
                        "0.0829101563, 0.1401914063, 0.1874726563, 0.2600351563, 0.3664149394, 0.4487947226", \
                        "0.0614879624, 0.1181442124, 0.1668004624, 0.2371129624, 0.3432427455, 0.4253725287", \
                        "0.0500657685, 0.1073470185, 0.1546282685, 0.2261907685, 0.3310705517, 0.4139503348");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.2814640285, 0.3258911700, 0.3523183114, 0.3723069278, 0.3882955442, 0.4338798914, 0.4496720649, 0.4614642385", \
                        "0.2255929488, 0.2712075902, 0.2978848355, 0.3170748731, 0.3337164691, 0.3776359736, 0.3930626650, 0.4057933520", \
                        "0.1906287233, 0.2364308647, 0.2622330062, 0.2822336416, 0.2974526305, 0.3424730014, 0.3580179599, 0.3705304165", \
                        "0.1437934181, 0.1877262970, 0.2136591759, 0.2340328781, 0.2496249338, 0.2946453047, 0.3102357173, 0.3227936280", \
                        "0.0781740883, 0.1227257172, 0.1492773461, 0.1692489108, 0.1844388288, 0.2294591997, 0.2450496123, 0.2576075231", \
                        "0.0345712081, 0.0791117178, 0.1056522275, 0.1258932989, 0.1413527238, 0.1863730947, 0.2019635073, 0.2145214181");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1151620773, -0.1923062360, -0.2453251481, -0.3178746056, -0.4243355996, -0.5065736430", \
                        "-0.0868592866, -0.1629192846, -0.2159040359, -0.2896993991, -0.3950416430, -0.4784436189", \
                        "-0.0874370773, -0.1474629145, -0.2012635050, -0.2743047739, -0.3805282678, -0.4630941762", \
                        "-0.0767120773, -0.1343304168, -0.1817235097, -0.2547349421, -0.3605173707, -0.4424839796", \
                        "-0.0559148834, -0.1126466220, -0.1611531139, -0.2314145464, -0.3371969749, -0.4201635838", \
                        "-0.0451176895, -0.1015325533, -0.1497221704, -0.2201405544, -0.3257391350, -0.4078895918");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.2336263021, -0.2776888021, -0.3037513021, -0.3398763021, -0.3844196694, -0.4129630368", \
                        "-0.1833763021, -0.2286888021, -0.2560013021, -0.2916263021, -0.3366696694, -0.3647130368", \
                        "-0.1531263021, -0.1976888021, -0.2242513021, -0.2593763021, -0.3049196694, -0.3324630368", \
                        "-0.1086263021, -0.1526888021, -0.1787513021, -0.2148763021, -0.2594196694, -0.2879630368", \
                        "-0.0485284067, -0.0929034067, -0.1192784067, -0.1545284067, -0.1990717740, -0.2276151414", \
                        "-0.0074305113, -0.0521180113, -0.0788055113, -0.1141805113, -0.1592238786, -0.1872672460");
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
                    values("0.3187745748, 0.3370878494, 0.3699977632, 0.4269500056, 0.5243974404, 0.7195904174, 1.1939656904", \
                        "0.3241416584, 0.3424474209, 0.3753608320, 0.4323175588, 0.5297716040, 0.7249682588, 1.1993358041", \
                        "0.3358648119, 0.3540815865, 0.3868876253, 0.4438465416, 0.5413206068, 0.7365199775, 1.2108749800", \
                        "0.3613941075, 0.3796584293, 0.4124023222, 0.4691845781, 0.5667921723, 0.7620301124, 1.2362718139", \
                        "0.4068906374, 0.4251495102, 0.4580102853, 0.5142824607, 0.6112250013, 0.8060896822, 1.2799385538", \
                        "0.4778972723, 0.4961750354, 0.5290430214, 0.5857438516, 0.6830108942, 0.8820971475, 1.3660890784", \
                        "0.5800158523, 0.5982835383, 0.6311150768, 0.6875591462, 0.7856285602, 0.9822256004, 1.4706463153");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.1973515731, 0.2101450551, 0.2370167275, 0.2975664470, 0.4463039916, 0.8332850730, 1.8549642647", \
                        "0.2027245423, 0.2155153287, 0.2423780426, 0.3029175084, 0.4516526022, 0.8386367347, 1.8603087629", \
                        "0.2153414702, 0.2282510459, 0.2552940691, 0.3157476545, 0.4644561645, 0.8514476147, 1.8731036385", \
                        "0.2436200665, 0.2564355388, 0.2836511196, 0.3452583081, 0.4932919227, 0.8801854145, 1.9017635399", \
                        "0.2914157223, 0.3043122066, 0.3315839354, 0.3928974030, 0.5425452731, 0.9304707650, 1.9518070897", \
                        "0.3627334902, 0.3755838683, 0.4028494346, 0.4637511348, 0.6137506498, 1.0200655194, 2.0466606093", \
                        "0.4598663265, 0.4727552571, 0.4997497128, 0.5609625810, 0.7118318025, 1.0990973584, 2.1442152106");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0483171792, 0.0583691027, 0.0785090054, 0.1172050708, 0.1981635338, 0.4143189393, 1.0271296130", \
                        "0.0483774942, 0.0584639697, 0.0785933426, 0.1172631218, 0.1981789192, 0.4143330052, 1.0271303050", \
                        "0.0483698880, 0.0585111983, 0.0789162698, 0.1174787393, 0.1984209738, 0.4143585148, 1.0271344517", \
                        "0.0484432884, 0.0585218950, 0.0793592468, 0.1192401526, 0.1995865290, 0.4147462776, 1.0272071198", \
                        "0.0484528803, 0.0585519928, 0.0790870924, 0.1193320152, 0.2018791511, 0.4165116183, 1.0273494626", \
                        "0.0484713909, 0.0586583470, 0.0792721902, 0.1185962302, 0.2000583288, 0.4179775607, 1.0288901942", \
                        "0.0486077722, 0.0587577652, 0.0790375438, 0.1195292945, 0.2013950585, 0.4189368726, 1.0358058391");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0264297902, 0.0378882260, 0.0664871156, 0.1427326300, 0.3473354254, 0.8965037427, 2.3526582373", \
                        "0.0267110973, 0.0380581176, 0.0665678560, 0.1427497919, 0.3473477984, 0.8965058059, 2.3526594063", \
                        "0.0265899758, 0.0384278292, 0.0670059598, 0.1429068136, 0.3474035282, 0.8965035323, 2.3526636914", \
                        "0.0268436871, 0.0381445019, 0.0672992166, 0.1434121938, 0.3476979065, 0.8965427286, 2.3526619721", \
                        "0.0269191740, 0.0382868667, 0.0673439168, 0.1437167364, 0.3477270210, 0.8969633667, 2.3527643212", \
                        "0.0266939994, 0.0381784899, 0.0673863376, 0.1428024650, 0.3477911202, 0.8974346962, 2.3536915580", \
                        "0.0269172016, 0.0385055434, 0.0670667564, 0.1433863580, 0.3482494987, 0.8974652743, 2.3536477225");
                }
            }
        }
    }
}
