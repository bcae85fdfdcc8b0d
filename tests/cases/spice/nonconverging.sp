* Made not to converge (tests/unit/test_spice.cpp): a behavioural source whose output switches
* between 0 and a ramp depending on its own output, with no delay or capacitance on that node.
* Once v(in) passes 0.05 V the node has no consistent value; ngspice reports
* "Timestep too small ... trouble with node "b"" and aborts the transient near 28 ps.
V1 in 0 PWL(0 0 1n 1.8)
B1 b 0 V = v(b,0) > 0.9 ? 0 : 1.8*v(in)*10
R1 b x 1
C1 x 0 1e-15
.end
