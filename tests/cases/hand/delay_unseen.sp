* Hand bench: sky130_fd_sc_hd__dlxtp_1 D->Q with the latch open, tt 25 C 1.8 V, at an unseen point
* A second simulation for tests/unit/test_app_hand.cpp: D slew 0.2 ns and Q load 0.02 pF, between
* the grid points of the kit's D->Q tables. GATE is held high; D rises at 1 ns and falls at 4 ns
* as straight rail-to-rail ramps of slew / 0.6; the .meas lines give delays at 50% and the Q edges
* from 20% to 80%.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param r = {0.2e-9 / 0.6}
.param t1 = 1e-9
.param t2 = 4e-9

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VG g 0 {vdd}
VD d 0 PWL(0 0 {t1 - r/2} 0 {t1 + r/2} {vdd} {t2 - r/2} {vdd} {t2 + r/2} 0)
* subcircuit ports: D GATE VGND VNB VPB VPWR Q
X1 d g vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dlxtp_1
CQ q 0 0.02p

.tran 1p 7n 0 1p
.meas tran d_rise TRIG v(d) VAL={vdd/2} RISE=1 TARG v(q) VAL={vdd/2} RISE=1
.meas tran d_fall TRIG v(d) VAL={vdd/2} FALL=1 TARG v(q) VAL={vdd/2} FALL=1
.meas tran s_rise TRIG v(q) VAL={0.2*vdd} RISE=1 TARG v(q) VAL={0.8*vdd} RISE=1
.meas tran s_fall TRIG v(q) VAL={0.8*vdd} FALL=1 TARG v(q) VAL={0.2*vdd} FALL=1
.end
