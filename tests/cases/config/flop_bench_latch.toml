# a flop bench in a latch
cell = "sky130_fd_sc_hd__dlxtp_1"
footprint = "sky130_fd_sc_hd__dlxtp"
kind = "latch"
constraint_load_pf = 0.0034215700
aux_slew_ns = 0.05
cap_slew_ns = 0.1224745

[storage]
data_in = "D"
enable = "GATE"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE"
direction = "input"
clock = true

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[arc]]
bench = "flop_setup"
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
output = "Q"
