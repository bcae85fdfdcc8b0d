* RC deck with a .save list, for tests/unit/test_spice.cpp
* V1 steps 0 to 1 V in 1 ps; out charges through R1 into C1 (tau = 1 ns); mid, the divider's
* v(in) / 2, is not saved. Only time, out and V1's branch current come back.
V1 in 0 PWL(0 0 1e-12 1)
R1 in out 1k
C1 out 0 1p
R3 in mid 1k
R4 mid 0 1k
.save v(out) i(V1)
.end
