/* A clock gate with a combinational group from GATE to GCLK */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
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
                    values("0.5120000000", \
                        "0.8108000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4818000000", \
                        "0.7819000000");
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
                    values("0.0912000000, 0.1003000000", \
                        "0.1310000000, 0.1419000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1003000000, 0.1116000000", \
                        "0.1310000000, 0.1418000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0114000000, 0.0205000000", \
                        "0.0518000000, 0.0610000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0200000000, 0.0300000000", \
                        "0.0510000000, 0.0609000000");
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
                    values("0.1715000000, 0.1808000000", \
                        "0.2208000000, 0.2302000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2107000000, 0.2206000000", \
                        "0.2707000000, 0.2808000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0319000000, 0.0404000000", \
                        "0.0400000000, 0.0515000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0505000000, 0.0601000000", \
                        "0.0708000000, 0.0817000000");
                }
            }
            timing () {
                related_pin : "GATE";
                timing_type : "combinational";
                timing_sense : "positive_unate";
                cell_fall ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.1702000000, 0.1804000000", \
                        "0.2210000000, 0.2314000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2106000000, 0.2209000000", \
                        "0.2715000000, 0.2820000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0311000000, 0.0406000000", \
                        "0.0402000000, 0.0509000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0506000000, 0.0602000000", \
                        "0.0710000000, 0.0820000000");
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
