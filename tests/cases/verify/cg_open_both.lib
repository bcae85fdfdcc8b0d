/* A clock gate whose node follows GATE at both clock levels */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.5000000000;
        cell_footprint : "sky130_fd_sc_hd__dlclkp";
        clock_gating_integrated_cell : "latch_posedge";
        driver_waveform_fall : "ramp";
        driver_waveform_rise : "ramp";
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H L : - : L,H H : - : H";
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
            capacitance : 0.0041234567;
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
                        "0.8101000000");
                }
                rise_constraint ("constraint_2_0_1") {
                    index_1("0.0100000000, 0.6000000000");
                    values("0.4810000000", \
                        "0.7812000000");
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
                    values("0.0905000000, 0.1016000000", \
                        "0.1300000000, 0.1411000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.1020000000, 0.1106000000", \
                        "0.1306000000, 0.1417000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                fall_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0105000000, 0.0211000000", \
                        "0.0511000000, 0.0601000000");
                }
                rise_constraint ("vio_2_2_1") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0100000000, 0.6000000000");
                    values("0.0208000000, 0.0313000000", \
                        "0.0501000000, 0.0604000000");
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
                    values("0.1702000000, 0.1805000000", \
                        "0.2208000000, 0.2307000000");
                }
                cell_rise ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.2110000000, 0.2214000000", \
                        "0.2714000000, 0.2807000000");
                }
                fall_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0308000000, 0.0400000000", \
                        "0.0406000000, 0.0517000000");
                }
                rise_transition ("del_1_2_2") {
                    index_1("0.0100000000, 0.6000000000");
                    index_2("0.0010000000, 0.0500000000");
                    values("0.0501000000, 0.0610000000", \
                        "0.0704000000, 0.0815000000");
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
