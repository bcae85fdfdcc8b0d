/* A clock gate whose min_pulse_width names GATE as related_output_pin, not the out pin */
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
            capacitance : 0.0021234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "GATE";
                fall_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.5118000000", \
                        "0.8116000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4815000000", \
                        "0.7810000000");
                }
            }
        }
        pin ("GATE") {
            direction : "input";
            clock : "false";
            clock_gate_enable_pin : "true";
            capacitance : 0.0041234567;
            max_transition : 1.5000000000;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0909000000, 0.1013000000", \
                        "0.1302000000, 0.1419000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1014000000, 0.1109000000", \
                        "0.1315000000, 0.1402000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0103000000, 0.0220000000", \
                        "0.0501000000, 0.0612000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0209000000, 0.0313000000", \
                        "0.0512000000, 0.0612000000");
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
                    values("0.1713000000, 0.1807000000", \
                        "0.2211000000, 0.2303000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2100000000, 0.2219000000", \
                        "0.2713000000, 0.2811000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0319000000, 0.0409000000", \
                        "0.0417000000, 0.0517000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0504000000, 0.0605000000", \
                        "0.0706000000, 0.0805000000");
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
