library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__sdlclkp_2 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
     *   with the kit's combined device models; grid indices of the kit's tt_025C_1v80 tables.
     * Run 2026-12-21T13:17:12Z-53655eb44fa5-6cores.
     * Stamp: source bf4f3fcc43b7007805c451c8b055bc1f, writer 9a6e3941278c2208c714d7fc0678a13a.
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
     * Constraints are searched to a bracket of 1 ps: both ends checked first and widened by doubling
     *   at most 4 times, then halving, or Brent's method on the measured margin (pushout or
     *   excursion against its limit) where both ends have one, with at most one step more than
     *   halving; then a probe 5 ps to the passing side (monotonicity).
     * Between grid points, a setup or hold table is checked at the gate's points against its 8 ps
     *   bound by two runs at its value plus and minus 8 ps; where they do not bracket the threshold,
     *   the point is searched to 1 ps, and its error decides refinement.
     * Capacitance: charge delivered by the pin's source during its ramp, over the swing; rise and fall.
     * Constraint and pulse-width benches load the watched output with 0.00422286 pF;
     *   edges no table indexes have a slew of 0.05 ns.
     * Tables are checked between grid points and gain index points where they miss (at most 2 rounds, 9 points an axis).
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
            capacitance : 0.0023661538;
            rise_capacitance : 0.0024476826;
            fall_capacitance : 0.0022846249;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1160546875, 0.5000000000, 1.5000000000");
                    values("0.1934244792, 0.2061197917, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.0855859375, 0.1010340625, 0.5000000000, 1.5000000000");
                    values("0.1426432292, 0.1683901042, 0.1762026042, 0.8333333333, 2.5000000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011370364;
            rise_capacitance : 0.0012569813;
            fall_capacitance : 0.0010170914;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1874837240, 0.2351399740, 0.2874837240, 0.3390462240, 0.3882649740, 0.5469703311, 0.6738038770", \
                        "0.1398274740, 0.1878548177, 0.2405696615, 0.2934251302, 0.3423743490, 0.5023233286, 0.6286785581", \
                        "0.1140462240, 0.1612923177, 0.2144055990, 0.2667376302, 0.3155462240, 0.4757024740, 0.6025838515", \
                        "0.0929524740, 0.1401985677, 0.1936946615, 0.2464095052, 0.2952180990, 0.4553781755, 0.5819445020", \
                        "0.0757649740, 0.1230110677, 0.1769055990, 0.2292376302, 0.2781087240, 0.4377388260, 0.5652739025", \
                        "0.0477196933, 0.0957470371, 0.1492431308, 0.2011767246, 0.2499853183, 0.4096127360, 0.5372089036", \
                        "0.0265462240, 0.0745735677, 0.1279849995, 0.1798339312, 0.2278612750, 0.3871724995, 0.5152070424", \
                        "0.0092790046, 0.0580875983, 0.1108024421, 0.1627360358, 0.2099821296, 0.3690590051, 0.4968858806", \
                        "-0.0053574750, 0.0442323687, 0.0968625505, 0.1479302322, 0.1954237750, 0.3541187198, 0.4817439280");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1169835712, 0.2018956216, 0.2335066617, 0.2604959052, 0.3458213351, 0.3776785806, 0.4065032196", \
                        "0.0690941342, 0.1546717743, 0.1864484195, 0.2130372042, 0.2975128563, 0.3294386090, 0.3574341674", \
                        "0.0465849832, 0.1299553649, 0.1601606342, 0.1854467861, 0.2667869349, 0.2986648661, 0.3259004058", \
                        "0.0283964167, 0.1097502985, 0.1378485621, 0.1620432829, 0.2388053474, 0.2690495747, 0.2950258448", \
                        "0.0197302631, 0.0996300198, 0.1270901925, 0.1499268394, 0.2233785984, 0.2518642759, 0.2773754121", \
                        "0.0253634958, 0.1042352970, 0.1315579651, 0.1538236938, 0.2259943554, 0.2545404644, 0.2796315560");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1450800938, -0.1918442571, -0.2437891286, -0.3399355252, -0.4845901610, -0.5929555097", \
                        "-0.1123754510, -0.1594144751, -0.2123433618, -0.3108007299, -0.4601716342, -0.5752947778", \
                        "-0.0919550938, -0.1399441179, -0.1928335843, -0.2917378894, -0.4448334839, -0.5652262676", \
                        "-0.0605690187, -0.1085580429, -0.1623975092, -0.2617496996, -0.4167916422, -0.5404932012", \
                        "-0.0177019461, -0.0656909702, -0.1195304366, -0.2184869799, -0.3747293985, -0.5007976304", \
                        "0.0119025631, -0.0376884611, -0.0899259274, -0.1884574666, -0.3450396982, -0.4723554864");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0512044271, -0.1363606771, -0.1664388021, -0.1918294271, -0.2704646312, -0.3241317230", \
                        "-0.0183919271, -0.0980794271, -0.1257513021, -0.1487356771, -0.2206744526, -0.2723007281", \
                        "-0.0058919271, -0.0847981771, -0.1109700521, -0.1340169271, -0.2038670546, -0.2533090189", \
                        "0.0013944250, -0.0775118250, -0.1036837000, -0.1251680750, -0.1943040763, -0.2431275776", \
                        "0.0044078178, -0.0729749947, -0.0991664009, -0.1206703072, -0.1881288531, -0.2372200521", \
                        "0.0058587107, -0.0715241018, -0.0969342581, -0.1184381643, -0.1851363467, -0.2338657791", \
                        "0.0061138127, -0.0712689998, -0.0966791560, -0.1181049373, -0.1844633557, -0.2325500903");
                }
            }
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.0011799153;
            rise_capacitance : 0.0012320131;
            fall_capacitance : 0.0011278175;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2034342448, 0.2549967448, 0.3034342448, 0.3503092448, 0.3964029948, 0.5486032499, 0.6706855203", \
                        "0.1557779948, 0.2080846354, 0.2564850260, 0.3041979167, 0.3487858073, 0.5026521976, 0.6252685879", \
                        "0.1292154948, 0.1815221354, 0.2302545573, 0.2774244792, 0.3226998698, 0.4762473825, 0.5992464259", \
                        "0.1089029948, 0.1604283854, 0.2096100260, 0.2572291667, 0.3025045573, 0.4567744871, 0.5797944170", \
                        "0.0917154948, 0.1432408854, 0.1927545573, 0.2399244792, 0.2854654948, 0.4400971912, 0.5636861581", \
                        "0.0426561836, 0.0949628242, 0.1441444648, 0.1911347391, 0.2365625133, 0.3907320000, 0.5152139866", \
                        "0.0113742958, 0.0644621864, 0.1131946083, 0.1603645302, 0.2051242958, 0.3589109667, 0.4833449591");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1231394507, 0.2131877176, 0.2474603726, 0.2769035604, 0.3703327146, 0.4374903442", \
                        "0.0762644507, 0.1663127176, 0.2004999516, 0.2294112362, 0.3224164795, 0.3894782279", \
                        "0.0528100421, 0.1415847390, 0.1745656808, 0.2023237892, 0.2920565900, 0.3577393907", \
                        "0.0346395505, 0.1224059975, 0.1529113258, 0.1796563943, 0.2651516091, 0.3275999728", \
                        "0.0316188070, 0.1167809122, 0.1471699451, 0.1721152810, 0.2531979931, 0.3130632107");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1605530795, -0.3483431366, -0.4883122708, -0.5971427078", \
                        "-0.1084775976, -0.3003006547, -0.4482981415, -0.5651987578", \
                        "-0.0762276748, -0.2697453564, -0.4207703784, -0.5417613651", \
                        "-0.0339269223, -0.2274446039, -0.3800451325, -0.5023797638", \
                        "-0.0041350121, -0.1986026937, -0.3511994261, -0.4742711148");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0574707031, -0.1473144531, -0.1805175781, -0.2090332031, -0.2957360092, -0.3581881776", \
                        "-0.0246582031, -0.1105957031, -0.1404160156, -0.1671113281, -0.2479467873, -0.3069072465", \
                        "-0.0121582031, -0.0973144531, -0.1273925781, -0.1520019531, -0.2313546317, -0.2889598613", \
                        "-0.0048718511, -0.0900281011, -0.1193249761, -0.1439343511, -0.2223252950, -0.2788412388", \
                        "-0.0018584582, -0.0854912707, -0.1148076770, -0.1394365832, -0.2165252312, -0.2729027822", \
                        "-0.0004075654, -0.0840403779, -0.1133567841, -0.1379856904, -0.2137594467, -0.2700019531", \
                        "-0.0001524633, -0.0837852758, -0.1131016821, -0.1376524633, -0.2136409837, -0.2690459582");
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
                    values("0.1220690991, 0.1287786042, 0.1427775035, 0.1704135184, 0.2296468310, 0.3822633031, 0.8194348350", \
                        "0.1279862753, 0.1346702351, 0.1486821996, 0.1763377507, 0.2355792904, 0.3881882479, 0.8253502332", \
                        "0.1422326073, 0.1489014405, 0.1628487599, 0.1903873315, 0.2496353381, 0.4022268438, 0.8393820154", \
                        "0.1756189602, 0.1822998868, 0.1962375949, 0.2238273533, 0.2828950647, 0.4354112278, 0.8725460908", \
                        "0.2534448878, 0.2601056251, 0.2740281312, 0.3016547107, 0.3610962804, 0.5128148010, 0.9497072867", \
                        "0.4004234749, 0.4090985804, 0.4262359330, 0.4575938103, 0.5204591416, 0.6753402043, 1.1086116882", \
                        "0.6307453614, 0.6430670528, 0.6669423670, 0.7078096845, 0.7796723660, 0.9391176942, 1.3812858052");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.1154688650, 0.1246410423, 0.1449251046, 0.1903062763, 0.3057960609, 0.6328114176, 1.5803359949", \
                        "0.1206283202, 0.1297875188, 0.1500680723, 0.1954499216, 0.3109519162, 0.6379676608, 1.5854790740", \
                        "0.1309464972, 0.1401363593, 0.1604548281, 0.2059027128, 0.3213710088, 0.6483908236, 1.5958953096", \
                        "0.1542677871, 0.1634207383, 0.1836774664, 0.2290863361, 0.3448750411, 0.6718392264, 1.6193703229", \
                        "0.2049022752, 0.2145044243, 0.2353583800, 0.2810540769, 0.3966066452, 0.7241508637, 1.6716900855", \
                        "0.2918153051, 0.3029009052, 0.3260828448, 0.3743250553, 0.4912666709, 0.8192945981, 1.7659679691", \
                        "0.4189947514, 0.4337425402, 0.4627815751, 0.5169969806, 0.6366607217, 0.9647723378, 1.9176461974");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0210173864, 0.0249394168, 0.0342287703, 0.0573877034, 0.1215883721, 0.3167561340, 0.8984912887", \
                        "0.0211573017, 0.0251186370, 0.0343836770, 0.0574953904, 0.1216151916, 0.3167688852, 0.8984957013", \
                        "0.0211208496, 0.0251991315, 0.0345605542, 0.0579298539, 0.1218458222, 0.3168130782, 0.8985069652", \
                        "0.0212269977, 0.0251058934, 0.0345766153, 0.0584021719, 0.1233097753, 0.3169065775, 0.8986341063", \
                        "0.0215692124, 0.0255263798, 0.0351764373, 0.0586400569, 0.1223362371, 0.3192822933, 0.8992214743", \
                        "0.0322403871, 0.0362700029, 0.0453345544, 0.0673379516, 0.1287383958, 0.3209156017, 0.9030690380", \
                        "0.0526178316, 0.0576257533, 0.0681418415, 0.0894642127, 0.1461400628, 0.3303236436, 0.9048140951");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0014530800, 0.0042228600, 0.0122723000, 0.0356652000, 0.1036480000, 0.3012180000");
                    values("0.0257485391, 0.0328584027, 0.0513610830, 0.1028790019, 0.2586796371, 0.7225332420, 2.0734407412", \
                        "0.0259582847, 0.0329855106, 0.0515006107, 0.1029123177, 0.2586910904, 0.7225332227, 2.0734426200", \
                        "0.0257997496, 0.0330379875, 0.0516718182, 0.1030104687, 0.2587446974, 0.7225599833, 2.0734501867", \
                        "0.0258153299, 0.0329671522, 0.0515299698, 0.1032877174, 0.2591325576, 0.7227035277, 2.0734669986", \
                        "0.0281647833, 0.0353105530, 0.0534914449, 0.1040986555, 0.2589683193, 0.7233665277, 2.0737655936", \
                        "0.0347810595, 0.0418398500, 0.0599208714, 0.1093248537, 0.2614825651, 0.7237261006, 2.0744469227", \
                        "0.0506459015, 0.0586989031, 0.0759462337, 0.1213507962, 0.2668253494, 0.7257954313, 2.0768752944");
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
