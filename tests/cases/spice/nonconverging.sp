* Made not to converge, for tests/unit/test_spice.cpp
* B1 switches between 0 and a ramp on its own output, with no delay or capacitance on that node.
* Past v(in) = 0.05 V the node has no consistent value: ngspice aborts near 28 ps with "Timestep
* too small ... trouble with node "b"".
V1 in 0 PWL(0 0 1n 1.8)
B1 b 0 V = v(b,0) > 0.9 ? 0 : 1.8*v(in)*10
R1 b x 1
C1 x 0 1e-15
.end
