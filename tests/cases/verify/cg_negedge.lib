/* A clock gate that calls itself latch_negedge with a latch open at clock low */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5000000000;
        cell_footprint : "sky130_fd_sc_hd__dlclkp";
        clock_gating_integrated_cell : "latch_negedge";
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
            capacitance : 0.0031234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GCLK";
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.5102000000", \
                        "0.8119000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4815000000", \
                        "0.7817000000");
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
                    values("0.0902000000, 0.1017000000", \
                        "0.1306000000, 0.1419000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1005000000, 0.1105000000", \
                        "0.1310000000, 0.1404000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0107000000, 0.0219000000", \
                        "0.0518000000, 0.0616000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0213000000, 0.0318000000", \
                        "0.0519000000, 0.0611000000");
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
                    values("0.1701000000, 0.1815000000", \
                        "0.2209000000, 0.2315000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2113000000, 0.2206000000", \
                        "0.2701000000, 0.2819000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0303000000, 0.0409000000", \
                        "0.0407000000, 0.0506000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0515000000, 0.0620000000", \
                        "0.0705000000, 0.0813000000");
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
