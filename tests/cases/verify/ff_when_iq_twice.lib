/* A test input of decor verify, made from flops.lib: edfxtp_1 with an output Q_N of IQ_N; a when of DE with Q_N and Q both high */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    cell ("sky130_fd_sc_hd__edfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
        pin ("CLK") {
            direction : "input";
            clock : "true";
            timing () {
                related_pin : "CLK";
                timing_type : "min_pulse_width";
                related_output_pin : "Q";
            }
        }
        pin ("D") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "DE";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "DE";
            }
        }
        pin ("DE") {
            direction : "input";
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "D&Q_N&Q";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "D&!Q";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                when : "!D&!Q_N";
            }
            timing () {
                related_pin : "CLK";
                timing_type : "hold_rising";
                when : "!D&Q";
            }
        }
        pin ("Q_N") {
            direction : "output";
            function : "IQ_N";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                timing_sense : "non_unate";
            }
        }
    }
}
