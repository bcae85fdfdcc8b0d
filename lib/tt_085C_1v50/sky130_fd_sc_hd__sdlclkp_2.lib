library ("sky130_fd_sc_hd__tt_085C_1v50") {
    /*
     * DECOR: sky130_fd_sc_hd__sdlclkp_2 at tt_085C_1v50 (tt process, 1.5 V, 85 C), from ngspice runs of the kit's netlist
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
                    index_1("0.0100000000, 0.0825458765, 0.1550917529, 0.5000000000, 1.5000000000");
                    values("0.1932119422, 0.2056035682, 0.2592675049, 0.8333333333, 2.5000000000");
                }
                rise_constraint ("constraint_3_0_1") {
                    index_1("0.0100000000, 0.1072485036, 0.5000000000, 1.5000000000");
                    values("0.1426432292, 0.1795287560, 0.8333333333, 2.5000000000");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1874837240, 0.2351790365, 0.2868743490, 0.3395696615, 0.3882649740, 0.5470344255, 0.6738038770", \
                        "0.1405540365, 0.1873743490, 0.2401946615, 0.2930149740, 0.3418352865, 0.5022297380, 0.6291241895", \
                        "0.1136243490, 0.1615696615, 0.2135149740, 0.2664602865, 0.3154055990, 0.4754250505, 0.6024445020", \
                        "0.0757649740, 0.1234602865, 0.1771555990, 0.2298509115, 0.2785462240, 0.4373156755, 0.5650851270", \
                        "0.0262037495, 0.0751490620, 0.1280943745, 0.1800396870, 0.2279849995, 0.3867544510, 0.5155239025", \
                        "-0.0053574750, 0.0438378375, 0.0970331500, 0.1482284625, 0.1954237750, 0.3536932265, 0.4819626780");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1169835712, 0.2018729266, 0.2341844159, 0.2604959052, 0.3454995624, 0.4065032196", \
                        "0.0692757933, 0.1548595438, 0.1861168302, 0.2130186138, 0.2970958100, 0.3580814310", \
                        "0.0466358825, 0.1299461610, 0.1595992445, 0.1861523280, 0.2667920575, 0.3256596423", \
                        "0.0283964167, 0.1104499387, 0.1377293447, 0.1619087508, 0.2386939869, 0.2949160651", \
                        "0.0198799563, 0.0996834782, 0.1273378842, 0.1498922903, 0.2236558944, 0.2766739821", \
                        "0.0253634958, 0.1038939855, 0.1314349076, 0.1538758298, 0.2263362230, 0.2787966163");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1450800938, -0.1912939516, -0.2435078095, -0.3399355252, -0.4844950369, -0.5929555097", \
                        "-0.1118900469, -0.1600748275, -0.2127596081, -0.3105668911, -0.4602895236, -0.5754128768", \
                        "-0.0927000000, -0.1403557033, -0.1930114066, -0.2921982570, -0.4450840102, -0.5648702440", \
                        "-0.0605690187, -0.1086042894, -0.1616395601, -0.2624609889, -0.4176225030, -0.5407840171", \
                        "-0.0173332278, -0.0657434985, -0.1191537692, -0.2187251980, -0.3750867121, -0.5014982262", \
                        "0.0119025631, -0.0373827076, -0.0906679783, -0.1889894071, -0.3450043835, -0.4723124353");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0512044271, -0.1355169271, -0.1918294271, -0.2699805750, -0.3241317230", \
                        "-0.0283763021, -0.1095638021, -0.1612513021, -0.2364024500, -0.2883035980", \
                        "-0.0185481771, -0.0986106771, -0.1486731771, -0.2208243250, -0.2724754730", \
                        "-0.0058919271, -0.0852044271, -0.1335169271, -0.2036680750, -0.2538192230", \
                        "0.0051109428, -0.0729515572, -0.1205140572, -0.1881652051, -0.2368163531", \
                        "0.0061138127, -0.0711986873, -0.1185111873, -0.1846623352, -0.2328134832");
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
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.2034342448, 0.2556764323, 0.3039186198, 0.3511608073, 0.3964029948, 0.5485442575, 0.6706855203", \
                        "0.1565045573, 0.2078092448, 0.2571139323, 0.3044186198, 0.3497233073, 0.5023645700, 0.6250058328", \
                        "0.1295748698, 0.1809420573, 0.2303092448, 0.2776764323, 0.3230436198, 0.4761848825, 0.5993261453", \
                        "0.0917154948, 0.1432076823, 0.1926998698, 0.2401920573, 0.2856842448, 0.4398255075, 0.5639667703", \
                        "0.0425448953, 0.0955370828, 0.1445292703, 0.1915214578, 0.2365136453, 0.3906549081, 0.5147961708", \
                        "0.0113742958, 0.0643664833, 0.1133586708, 0.1603508583, 0.2053430458, 0.3594843086, 0.4836255713");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1231394507, 0.2131872616, 0.2480454110, 0.2769035604, 0.3697163703, 0.4374903442", \
                        "0.0756116517, 0.1663321741, 0.2004831453, 0.2293952555, 0.3218315725, 0.3896459002", \
                        "0.0528409539, 0.1415770866, 0.1739708795, 0.2022646725, 0.2920467747, 0.3578014562", \
                        "0.0346395505, 0.1224327464, 0.1530792655, 0.1796257846, 0.2648275551, 0.3282125683", \
                        "0.0261291788, 0.1119223746, 0.1420688937, 0.1681154128, 0.2502744336, 0.3115666971", \
                        "0.0316188070, 0.1162838768, 0.1464944589, 0.1726050411, 0.2531144520, 0.3130208258");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1605530795, -0.3483431366, -0.4877929222, -0.5971427078", \
                        "-0.1083903771, -0.3006804342, -0.4481620646, -0.5650436949", \
                        "-0.0762276748, -0.2700177319, -0.4205312070, -0.5409446821", \
                        "-0.0332313434, -0.2270214006, -0.3796348757, -0.5022983508", \
                        "-0.0041350121, -0.1979250692, -0.3506570675, -0.4738520194");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0574707031, -0.1472519531, -0.2090332031, -0.2956106904, -0.3581881776", \
                        "-0.0346425781, -0.1219238281, -0.1797050781, -0.2627825654, -0.3233600526", \
                        "-0.0238144531, -0.1105957031, -0.1663769531, -0.2479544404, -0.3065319276", \
                        "-0.0121582031, -0.0979394531, -0.1517207031, -0.2312981904, -0.2888756776", \
                        "-0.0011553332, -0.0854365832, -0.1397178332, -0.2167953205, -0.2728728077", \
                        "-0.0001524633, -0.0839337133, -0.1377149633, -0.2132924506, -0.2688699378");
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
