library ("sky130_fd_sc_hd__tt_025C_1v80") {
    /*
     * DECOR: sky130_fd_sc_hd__edfxtp_1 at tt_025C_1v80 (tt process, 1.8 V, 25 C), from ngspice runs of the kit's netlist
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
     * Left out: D/CLK/hold_rising/DE (rise_constraint misses a held-out point by 9.0 ps at 5x5 points).
     * Left out: DE/CLK/hold_rising/!D&Q (fall_constraint misses a held-out point by 9.0 ps at 5x5 points).
     * Left out: CLK/CLK/min_pulse_width (fall_constraint misses a held-out point by 8.2 ps at 4 points).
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
    default_operating_conditions : "tt_025C_1v80";
    library_features("report_delay_calculation");
    voltage_map("VSS", 0.0000000000);
    voltage_map("KAPWR", 1.8000000000);
    voltage_map("LOWLVPWR", 1.8000000000);
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    voltage_map("VPWRIN", 1.8000000000);
    in_place_swap_mode : "match_footprint";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.0000000000;
    nom_voltage : 1.8000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.0000000000;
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
            capacitance : 0.0012491010;
            rise_capacitance : 0.0013199877;
            fall_capacitance : 0.0011782144;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("D") {
            direction : "input";
            clock : "false";
            capacitance : 0.0007908664;
            rise_capacitance : 0.0007335066;
            fall_capacitance : 0.0008482263;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1665332651, 0.2122050025, 0.2638767399, 0.3135484773, 0.3572202147, 0.5010996053, 0.5620144596, 0.6169293138", \
                        "0.1289864334, 0.1746654329, 0.2266095106, 0.2762242206, 0.3198152055, 0.4652030632, 0.5260854620, 0.5815474591", \
                        "0.1135396016, 0.1593584024, 0.2114422813, 0.2609499639, 0.3043576464, 0.4504745370, 0.5117404723, 0.5678383917", \
                        "0.0957643479, 0.1415831488, 0.1936670277, 0.2431091626, 0.2864512975, 0.4325430874, 0.4944107500, 0.5511103966", \
                        "0.0845263650, 0.1312201659, 0.1821790448, 0.2314961797, 0.2747133146, 0.4203051045, 0.4814477671, 0.5394224137", \
                        "0.0913883822, 0.1379571830, 0.1887910619, 0.2369831968, 0.2810753318, 0.4244999069, 0.4867011768, 0.5437344308");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0718246580, 0.1440746580, 0.1843246580, 0.2290826652, 0.2414616688, 0.2498406724", \
                        "0.0528996580, 0.1215809080, 0.1593234872, 0.2000737670, 0.2115154131, 0.2196446196", \
                        "0.0499746580, 0.1169871580, 0.1527608616, 0.1920188688, 0.2029961573, 0.2109194459", \
                        "0.0521246580, 0.1188496580, 0.1516746580, 0.1894326652, 0.2008386688, 0.2071906724", \
                        "0.0686976172, 0.1346351172, 0.1667226172, 0.2024806244, 0.2123866279, 0.2192386315", \
                        "0.0931705763, 0.1589109469, 0.1897705763, 0.2245285835, 0.2344345871, 0.2412865907");
                }
            }
        }
        pin ("DE") {
            direction : "input";
            clock : "false";
            capacitance : 0.0024548813;
            rise_capacitance : 0.0024990414;
            fall_capacitance : 0.0024107211;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("0.1373535156, 0.2292910156, 0.3092285156, 0.4409236687, 0.5506188217", \
                        "0.0928847656, 0.1850722656, 0.2672597656, 0.4002049187, 0.5111500717", \
                        "0.0764160156, 0.1678535156, 0.2492910156, 0.3844861687, 0.4956813217", \
                        "0.0684600207, 0.1618975207, 0.2433350207, 0.3765301738, 0.4897253268");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.0737138019, 0.1343521006, 0.1723757771, 0.2164051962, 0.2297241778, 0.2390431593", \
                        "0.0547347082, 0.1145042569, 0.1493668716, 0.1907640513, 0.2033811777, 0.2115188944", \
                        "0.0517556145, 0.1106564132, 0.1449539779, 0.1851277258, 0.1970405874, 0.2049486295", \
                        "0.0537974271, 0.1126034147, 0.1455094023, 0.1841817510, 0.1964703351, 0.2047540998", \
                        "0.0705245957, 0.1286805833, 0.1623365709, 0.2002714196, 0.2106912537, 0.2191062683", \
                        "0.0953517643, 0.1536577519, 0.1860637395, 0.2232627001, 0.2348129782, 0.2423584369");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    index_2("0.0100000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.1285654797, -0.2993589079, -0.4284224673, -0.5360840621", \
                        "-0.0857559431, -0.2590243713, -0.3921049778, -0.5017836195", \
                        "-0.0688464065, -0.2426898347, -0.3761735272, -0.4874831770", \
                        "-0.0613426379, -0.2361442560, -0.3688696483, -0.4809375982");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    values("-0.0667154948, -0.1271529948, -0.1635904948, -0.2062550356, -0.2269195764", \
                        "-0.0506139323, -0.1099264323, -0.1442389323, -0.1852784731, -0.2043180139", \
                        "-0.0485123698, -0.1066998698, -0.1408873698, -0.1803019106, -0.1997164514", \
                        "-0.0503092448, -0.1092467448, -0.1421842448, -0.1813487856, -0.2005133264", \
                        "-0.0674587984, -0.1261462984, -0.1598337984, -0.1964983392, -0.2161628800", \
                        "-0.0926083519, -0.1510458519, -0.1834833519, -0.2206478928, -0.2398124336");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&Q";
                fall_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.5000000000");
                    values("0.0951985677, 0.1542610677, 0.1933235677, 0.2514485677, 0.4203261187", \
                        "0.0793782552, 0.1370032552, 0.1766282552, 0.2348782552, 0.4022558062", \
                        "0.0795579427, 0.1327454427, 0.1719329427, 0.2303079427, 0.3981854937", \
                        "0.0819173177, 0.1342298177, 0.1725423177, 0.2311673177, 0.3980448687", \
                        "0.0960056468, 0.1481931468, 0.1863806468, 0.2447556468, 0.4121331978", \
                        "0.1180939759, 0.1706564759, 0.2092189759, 0.2663439759, 0.4342215269");
                }
                rise_constraint ("vio_3_3_1") {
                    index_1("0.0100000000, 0.1325000000, 0.2550000000, 0.5000000000, 1.0000000000, 1.5000000000");
                    index_2("0.0100000000, 0.1325000000, 0.2550000000, 0.3775000000, 0.5000000000, 0.7500000000, 1.0000000000, 1.2500000000, 1.5000000000");
                    values("0.1891680454, 0.2168190520, 0.2284700586, 0.2353440520, 0.2382180454, 0.2403304163, 0.2384427871, 0.2336051580, 0.2267675289", \
                        "0.1514947131, 0.1804550947, 0.1915241828, 0.1981784697, 0.2009414630, 0.2028914646, 0.2008414662, 0.1955916348, 0.1891189839", \
                        "0.1359213808, 0.1651911374, 0.1764608940, 0.1820041809, 0.1857648807, 0.1875525130, 0.1853401453, 0.1800667018, 0.1735704390", \
                        "0.1184127617, 0.1477008178, 0.1589888738, 0.1645921113, 0.1684127617, 0.1700753940, 0.1677380263, 0.1634615455, 0.1559622452", \
                        "0.1075033747, 0.1367914307, 0.1480794867, 0.1536715557, 0.1574810375, 0.1591436698, 0.1568063021, 0.1525298213, 0.1450305210", \
                        "0.1146493133, 0.1435101599, 0.1543710065, 0.1604014534, 0.1646493133, 0.1663119456, 0.1639745779, 0.1586980970, 0.1521987968");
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
                    values("0.2162359505, 0.2296692641, 0.2539502882, 0.2956528461, 0.3669939249, 0.5095123402, 0.8542531943", \
                        "0.2206976834, 0.2341082999, 0.2583715812, 0.3000721159, 0.3714291312, 0.5139482417, 0.8586878018", \
                        "0.2303124794, 0.2437104514, 0.2678594487, 0.3093316501, 0.3807598223, 0.5232829624, 0.8680006412", \
                        "0.2485342539, 0.2619228458, 0.2861024322, 0.3276861820, 0.3988221142, 0.5414447261, 0.8861147384", \
                        "0.2745099059, 0.2878965413, 0.3120943981, 0.3537592021, 0.4240660593, 0.5738513915, 0.9182187984", \
                        "0.3044707960, 0.3178625795, 0.3421156810, 0.3831962926, 0.4554447355, 0.5978278703, 0.9395347294", \
                        "0.3256405916, 0.3390548919, 0.3631845669, 0.4044269027, 0.4749108817, 0.6217126274, 0.9677732732");
                }
                cell_rise ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.1413332871, 0.1506771018, 0.1706528752, 0.2165347696, 0.3304591296, 0.6274922910, 1.4115357088", \
                        "0.1460238182, 0.1553883617, 0.1753594859, 0.2212238259, 0.3351362369, 0.6321693469, 1.4162115094", \
                        "0.1569378585, 0.1663057066, 0.1864889266, 0.2322092205, 0.3460797283, 0.6430965289, 1.4271354023", \
                        "0.1771292620, 0.1865361539, 0.2066177015, 0.2533132127, 0.3676077630, 0.6645530374, 1.4485671154", \
                        "0.2038593966, 0.2132293845, 0.2333784904, 0.2796236692, 0.3969724134, 0.7034619538, 1.4871584083", \
                        "0.2330163807, 0.2424340213, 0.2625052100, 0.3090334211, 0.4234995554, 0.7265350928, 1.5037049329", \
                        "0.2468703136, 0.2562669514, 0.2764602028, 0.3227309316, 0.4376884235, 0.7443423712, 1.5325482940");
                }
                fall_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0351764288, 0.0429511455, 0.0574790103, 0.0849311111, 0.1428409762, 0.2971941681, 0.7347854960", \
                        "0.0352442247, 0.0430059294, 0.0575445698, 0.0850061572, 0.1429014173, 0.2972070443, 0.7347891525", \
                        "0.0352107946, 0.0429957136, 0.0578383145, 0.0852201770, 0.1431722342, 0.2972470836, 0.7348004863", \
                        "0.0352268246, 0.0430178770, 0.0577868060, 0.0854886015, 0.1449257682, 0.2979234728, 0.7349765559", \
                        "0.0352628265, 0.0430075790, 0.0577885432, 0.0854729168, 0.1456509398, 0.3000524136, 0.7357917739", \
                        "0.0353353409, 0.0431608902, 0.0578001046, 0.0858177155, 0.1446761194, 0.2991787582, 0.7399727602", \
                        "0.0353718615, 0.0432293967, 0.0582759574, 0.0862415921, 0.1458727942, 0.3015615145, 0.7367081790");
                }
                rise_transition ("del_1_7_7") {
                    index_1("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
                    index_2("0.0005000000, 0.0013225100, 0.0034980500, 0.0092523900, 0.0244727000, 0.0647307000, 0.1712140000");
                    values("0.0190309106, 0.0276367501, 0.0493767118, 0.1079736441, 0.2653511565, 0.6867727959, 1.8035862899", \
                        "0.0193322596, 0.0278319451, 0.0494699806, 0.1080062293, 0.2653663975, 0.6867771736, 1.8035879567", \
                        "0.0191503020, 0.0278112071, 0.0500718403, 0.1081480131, 0.2653845256, 0.6867952955, 1.8035938395", \
                        "0.0193259224, 0.0280461956, 0.0496687175, 0.1083307036, 0.2658305013, 0.6869083449, 1.8035994847", \
                        "0.0193374060, 0.0279180393, 0.0497819204, 0.1082253460, 0.2659157865, 0.6874294909, 1.8037728504", \
                        "0.0193867760, 0.0281070366, 0.0497284038, 0.1084430026, 0.2656006246, 0.6872600936, 1.8053251780", \
                        "0.0192712162, 0.0279757373, 0.0499502411, 0.1086081792, 0.2654830989, 0.6875167781, 1.8051807012");
                }
            }
        }
    }
}
