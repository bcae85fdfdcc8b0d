# a flop_delay side state that leaves out two inputs
cell = "sky130_fd_sc_hd__sdfxtp_1"
footprint = "sky130_fd_sc_hd__sdfxtp"
kind = "ff"
constraint_load_pf = 0.0034410100
aux_slew_ns = 0.05
cap_slew_ns = 0.1224745

[storage]
iq = "IQ"
iq_n = "IQ_N"
clocked_on = "CLK"
next_state = "(D&!SCE) | (SCD&SCE)"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "SCD"
direction = "input"

[[pin]]
name = "SCE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[arc]]
bench = "flop_delay"
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
side_states = [{ SCD = 0, SCE = 0 }, { SCE = 1 }, { D = 1, SCD = 0 }]
