# a clock-gate role Liberty does not have
cell = "sky130_fd_sc_hd__dlclkp_1"
footprint = "sky130_fd_sc_hd__dlclkp"
constraint_load_pf = 0.0033686200
aux_slew_ns = 0.05
cap_slew_ns = 0.1224745

kind = "clock_gate"
clock_gating_integrated_cell = "latch_posedge"

[statetable]
inputs = "CLK GATE"
internal = "M0"
table = "L L : - : L,L H : - : H,H - : - : N"

[[pin]]
name = "CLK"
direction = "input"
clock = true
clock_gate = "clock"

[[pin]]
name = "GATE"
direction = "input"
clock_gate = "data"

[[pin]]
name = "GCLK"
direction = "output"
clock_gate = "out"
state_function = "(CLK*M0)"

[[pin]]
name = "M0"
direction = "internal"
internal_node = "M0"

[[arc]]
bench = "delay"
pin = "GCLK"
related_pin = "CLK"
timing_type = "combinational"
timing_sense = "positive_unate"

