# DE with D and Q both high: DE does not decide
cell = "sky130_fd_sc_hd__edfxtp_1"
footprint = "sky130_fd_sc_hd__edfxtp"
kind = "ff"
constraint_load_pf = 0.0034410100
aux_slew_ns = 0.05
cap_slew_ns = 0.1224745

[storage]
iq = "IQ"
iq_n = "IQ_N"
clocked_on = "CLK"
next_state = "(D&DE) | (IQ&!DE)"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "DE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[pin]]
name = "Q_N"
direction = "output"
function = "IQ_N"

[[arc]]
bench = "flop_delay"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = [{ DE = 1 }]

[[arc]]
bench = "flop_setup"
pin = "DE"
related_pin = "CLK"
timing_type = "setup_rising"
output = "Q"
when = "D&Q"
