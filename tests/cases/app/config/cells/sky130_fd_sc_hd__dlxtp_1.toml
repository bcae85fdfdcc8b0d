# A reduced declaration of dlxtp_1 for the worker-restart test: the two capacitance benches only
# (two points), written as a plain cell so that the writer needs no enable arc.
cell = "sky130_fd_sc_hd__dlxtp_1"
footprint = "sky130_fd_sc_hd__dlxtp"
kind = "comb"
constraint_load_pf = 0.0034215700
aux_slew_ns = 0.05
cap_slew_ns = 0.1224745

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "D"

[[arc]]
bench = "capacitance"
pin = "D"

[[arc]]
bench = "capacitance"
pin = "GATE"
