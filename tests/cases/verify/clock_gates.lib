/* A test input of decor verify in the written form, tables made up: dlclkp_1 and sdlclkp_2 with the statetables of the kit, sdlclkp_4 with SCE before GATE in its statetable; sdlclkp_1 made up with GATE AND SCE */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    capacitive_load_unit(1.0000000000, "pf");
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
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
    lu_table_template ("constraint_2_0_1") {
        variable_1 : "related_pin_transition";
        index_1("1, 2");
    }
    lu_table_template ("del_1_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    normalized_driver_waveform ("driver_waveform_template") {
        index_1("0.0100000000, 1.5000000000");
        index_2("0.0000000000, 0.5000000000, 1.0000000000");
        driver_waveform_name : "ramp";
        values("0.0000000000, 0.0083333333, 0.0166666667", \
            "0.0000000000, 1.2500000000, 2.5000000000");
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5000000000;
        cell_footprint : "sky130_fd_sc_hd__dlclkp";
        clock_gating_integrated_cell : "latch_posedge";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.0011234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.5106000000", \
                        "0.8103000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4813000000", \
                        "0.7801000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0907000000, 0.1001000000", \
                        "0.1310000000, 0.1401000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1009000000, 0.1101000000", \
                        "0.1302000000, 0.1408000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0117000000, 0.0202000000", \
                        "0.0504000000, 0.0613000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0219000000, 0.0312000000", \
                        "0.0508000000, 0.0620000000");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.1500000000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.1711000000, 0.1803000000", \
                        "0.2208000000, 0.2311000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2111000000, 0.2211000000", \
                        "0.2714000000, 0.2802000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0311000000, 0.0404000000", \
                        "0.0402000000, 0.0514000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0511000000, 0.0612000000", \
                        "0.0710000000, 0.0811000000");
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
    cell ("sky130_fd_sc_hd__sdlclkp_2") {
        area : 17.5000000000;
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
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.0021234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.5116000000", \
                        "0.8109000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4818000000", \
                        "0.7807000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0031234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1016000000, 0.1114000000", \
                        "0.1405000000, 0.1511000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1111000000, 0.1218000000", \
                        "0.1415000000, 0.1506000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0220000000, 0.0302000000", \
                        "0.0608000000, 0.0715000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0303000000, 0.0410000000", \
                        "0.0601000000, 0.0713000000");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.1500000000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.1707000000, 0.1807000000", \
                        "0.2210000000, 0.2316000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2101000000, 0.2202000000", \
                        "0.2705000000, 0.2814000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0301000000, 0.0415000000", \
                        "0.0406000000, 0.0512000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0514000000, 0.0609000000", \
                        "0.0714000000, 0.0818000000");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.0031234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1107000000, 0.1219000000", \
                        "0.1507000000, 0.1612000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1210000000, 0.1304000000", \
                        "0.1506000000, 0.1615000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0008000000, 0.0118000000", \
                        "0.0410000000, 0.0503000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0108000000, 0.0206000000", \
                        "0.0403000000, 0.0509000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__sdlclkp_4") {
        area : 17.5000000000;
        cell_footprint : "sky130_fd_sc_hd__sdlclkp";
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK SCE GATE","M0") {
            table : "L L L : - : L,L L H : - : H,L H L : - : H,L H H : - : H,H - - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.0021234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.5114000000", \
                        "0.8120000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4814000000", \
                        "0.7808000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0011234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1003000000, 0.1104000000", \
                        "0.1405000000, 0.1505000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1110000000, 0.1212000000", \
                        "0.1405000000, 0.1500000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0208000000, 0.0307000000", \
                        "0.0611000000, 0.0719000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0314000000, 0.0410000000", \
                        "0.0612000000, 0.0714000000");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.1500000000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.1709000000, 0.1817000000", \
                        "0.2219000000, 0.2314000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2111000000, 0.2208000000", \
                        "0.2708000000, 0.2810000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0308000000, 0.0404000000", \
                        "0.0420000000, 0.0509000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0502000000, 0.0612000000", \
                        "0.0702000000, 0.0811000000");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.0031234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1111000000, 0.1219000000", \
                        "0.1512000000, 0.1601000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1204000000, 0.1308000000", \
                        "0.1513000000, 0.1619000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0012000000, 0.0109000000", \
                        "0.0402000000, 0.0510000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0120000000, 0.0210000000", \
                        "0.0406000000, 0.0503000000");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__sdlclkp_1") {
        area : 17.5000000000;
        cell_footprint : "sky130_fd_sc_hd__sdlclkp";
        clock_gating_integrated_cell : "latch_posedge_precontrol";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK GATE SCE","M0") {
            table : "L L L : - : L,L L H : - : L,L H L : - : L,L H H : - : H,H - - : - : N";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            clock_gate_clock_pin : "true";
            capacitance : 0.0021234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.5115000000", \
                        "0.8110000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4814000000", \
                        "0.7810000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0021234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1019000000, 0.1111000000", \
                        "0.1403000000, 0.1511000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1101000000, 0.1211000000", \
                        "0.1420000000, 0.1517000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0214000000, 0.0305000000", \
                        "0.0607000000, 0.0703000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0315000000, 0.0411000000", \
                        "0.0616000000, 0.0707000000");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            clock_gate_out_pin : "true";
            max_capacitance : 0.1500000000;
            state_function : "(CLK*M0)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.1712000000, 0.1816000000", \
                        "0.2215000000, 0.2304000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2105000000, 0.2208000000", \
                        "0.2716000000, 0.2804000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0310000000, 0.0415000000", \
                        "0.0420000000, 0.0516000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0509000000, 0.0604000000", \
                        "0.0712000000, 0.0807000000");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("SCE") {
            direction : "input";
            clock : "false";
            clock_gate_test_pin : "true";
            capacitance : 0.0011234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1116000000, 0.1214000000", \
                        "0.1507000000, 0.1619000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1202000000, 0.1302000000", \
                        "0.1509000000, 0.1607000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0010000000, 0.0120000000", \
                        "0.0412000000, 0.0500000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0118000000, 0.0207000000", \
                        "0.0413000000, 0.0517000000");
                }
            }
        }
    }
}
