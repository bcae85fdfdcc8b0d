/* Hand-made test library: a dlclkp_1-like latch gate with made-up tables that lacks
 * clock_gating_integrated_cell and the clock_gate_*_pin attributes. */
library ("decor_test_no_gating") {
    technology("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    current_unit : "1mA";
    pulling_resistance_unit : "1kohm";
    leakage_power_unit : "1nW";
    capacitive_load_unit(1.0000000000, "pf");
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    default_max_transition : 1.5000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
    }
    default_operating_conditions : "tt_025C_1v80";
    voltage_map("VGND", 0.0000000000);
    voltage_map("VNB", 0.0000000000);
    voltage_map("VPB", 1.8000000000);
    voltage_map("VPWR", 1.8000000000);
    lu_table_template ("del_2_2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2");
        index_2("1, 2");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("sky130_fd_sc_hd__dlclkp_1") {
        area : 17.500000000;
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
            capacitance : 0.0040000000;
            clock : "true";
            direction : "input";
        }
        pin ("GATE") {
            capacitance : 0.0020000000;
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0100000000, 1.0000000000");
                    values("0.1000000000, 0.3000000000", \
                        "0.0500000000, 0.2500000000");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0100000000, 1.0000000000");
                    values("0.1200000000, 0.3500000000", \
                        "0.0600000000, 0.2800000000");
                }
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                rise_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0100000000, 1.0000000000");
                    values("-0.0500000000, -0.2000000000", \
                        "-0.0200000000, -0.1500000000");
                }
                fall_constraint ("vio_2_2") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0100000000, 1.0000000000");
                    values("-0.1000000000, -0.3000000000", \
                        "-0.0100000000, -0.2500000000");
                }
            }
        }
        pin ("GCLK") {
            direction : "output";
            max_capacitance : 0.1500000000;
            state_function : "(CLK*M0)";
            timing () {
                related_pin : "CLK";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1500000000");
                    values("0.2000000000, 1.0000000000", \
                        "0.4000000000, 1.2000000000");
                }
                rise_transition ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1500000000");
                    values("0.0300000000, 1.4000000000", \
                        "0.0600000000, 1.4500000000");
                }
                cell_fall ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1500000000");
                    values("0.2500000000, 0.8000000000", \
                        "0.4500000000, 1.0000000000");
                }
                fall_transition ("del_2_2") {
                    index_1("0.0100000000, 1.5000000000");
                    index_2("0.0005000000, 0.1500000000");
                    values("0.0300000000, 0.9000000000", \
                        "0.0600000000, 0.9500000000");
                }
            }
        }
        pin ("M0") {
            direction : "internal";
            internal_node : "M0";
        }
        statetable ("CLK GATE","M0") {
            table : "L L : - : L,L H : - : H,H - : - : N";
        }
    }
}
