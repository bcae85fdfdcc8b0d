* Hand bench: sky130_fd_sc_hd__sdfxtp_1 CLK->Q (rising_edge), tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand_flop.cpp, which fills $PDK_ROOT, runs
* `ngspice -b` and reads the .meas lines. CLK slew 0.1224740 ns (the fourth index), Q load
* 0.0034410100 pF (the third). Six copies share one CLK: a first rise at 1 ns stores 0 (each copy's
* free input at the level that stores 0), CLK falls at 3 ns; the free input moves to store 1 at
* 4 ns, CLK rises at 6 ns (Q rises), falls at 8 ns; the input moves back at 9 ns, CLK rises at
* 11 ns (Q falls). Side states (the free input toggles):
*   X1 SCD=0 SCE=0 (D)   X2 SCD=1 SCE=0 (D)   X3 D=0 SCE=1 (SCD)   X4 D=1 SCE=1 (SCD)
*   X5 D=0 SCD=1 (SCE rises to store 1)       X6 D=1 SCD=0 (SCE falls to store 1)
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform; data edges 0.05 ns
.param rk = {0.1224740e-9 / 0.6}
.param rd = {0.05e-9 / 0.6}
.param tstop = 14e-9

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {1n - rk/2} 0 {1n + rk/2} {vdd} {3n - rk/2} {vdd} {3n + rk/2} 0
+ {6n - rk/2} 0 {6n + rk/2} {vdd} {8n - rk/2} {vdd} {8n + rk/2} 0 {11n - rk/2} 0 {11n + rk/2} {vdd})
* a free input that stores 1 when high, and one that stores 1 when low
VUP up 0 PWL(0 0 {4n - rd/2} 0 {4n + rd/2} {vdd} {9n - rd/2} {vdd} {9n + rd/2} 0)
VDN dn 0 PWL(0 {vdd} {4n - rd/2} {vdd} {4n + rd/2} 0 {9n - rd/2} 0 {9n + rd/2} {vdd})
VHI hi 0 {vdd}
* subcircuit ports: CLK D SCD SCE VGND VNB VPB VPWR Q
X1 k up vgnd vgnd vgnd vgnd vpwr vpwr q1 sky130_fd_sc_hd__sdfxtp_1
X2 k up hi vgnd vgnd vgnd vpwr vpwr q2 sky130_fd_sc_hd__sdfxtp_1
X3 k vgnd up hi vgnd vgnd vpwr vpwr q3 sky130_fd_sc_hd__sdfxtp_1
X4 k hi up hi vgnd vgnd vpwr vpwr q4 sky130_fd_sc_hd__sdfxtp_1
X5 k vgnd hi up vgnd vgnd vpwr vpwr q5 sky130_fd_sc_hd__sdfxtp_1
X6 k hi vgnd dn vgnd vgnd vpwr vpwr q6 sky130_fd_sc_hd__sdfxtp_1
C1 q1 0 0.0034410100p
C2 q2 0 0.0034410100p
C3 q3 0 0.0034410100p
C4 q4 0 0.0034410100p
C5 q5 0 0.0034410100p
C6 q6 0 0.0034410100p

.tran 1p {tstop} 0 1p
* Q before the measured rise (the first CLK rise stored 0)
.meas tran z1 FIND v(q1) AT=5.5n
.meas tran z2 FIND v(q2) AT=5.5n
.meas tran z3 FIND v(q3) AT=5.5n
.meas tran z4 FIND v(q4) AT=5.5n
.meas tran z5 FIND v(q5) AT=5.5n
.meas tran z6 FIND v(q6) AT=5.5n
* CLK 50% (second rise) to Q 50% rising; CLK 50% (third rise) to Q 50% falling
.meas tran dr1 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q1) VAL={vdd/2} RISE=1 TD=5.5n
.meas tran dr2 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q2) VAL={vdd/2} RISE=1 TD=5.5n
.meas tran dr3 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q3) VAL={vdd/2} RISE=1 TD=5.5n
.meas tran dr4 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q4) VAL={vdd/2} RISE=1 TD=5.5n
.meas tran dr5 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q5) VAL={vdd/2} RISE=1 TD=5.5n
.meas tran dr6 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q6) VAL={vdd/2} RISE=1 TD=5.5n
.meas tran df1 TRIG v(k) VAL={vdd/2} RISE=3 TARG v(q1) VAL={vdd/2} FALL=1 TD=10.5n
.meas tran df2 TRIG v(k) VAL={vdd/2} RISE=3 TARG v(q2) VAL={vdd/2} FALL=1 TD=10.5n
.meas tran df3 TRIG v(k) VAL={vdd/2} RISE=3 TARG v(q3) VAL={vdd/2} FALL=1 TD=10.5n
.meas tran df4 TRIG v(k) VAL={vdd/2} RISE=3 TARG v(q4) VAL={vdd/2} FALL=1 TD=10.5n
.meas tran df5 TRIG v(k) VAL={vdd/2} RISE=3 TARG v(q5) VAL={vdd/2} FALL=1 TD=10.5n
.meas tran df6 TRIG v(k) VAL={vdd/2} RISE=3 TARG v(q6) VAL={vdd/2} FALL=1 TD=10.5n
* Q 20-80% rising and 80-20% falling
.meas tran sr1 TRIG v(q1) VAL={0.2*vdd} RISE=1 TD=5.5n TARG v(q1) VAL={0.8*vdd} RISE=1 TD=5.5n
.meas tran sr2 TRIG v(q2) VAL={0.2*vdd} RISE=1 TD=5.5n TARG v(q2) VAL={0.8*vdd} RISE=1 TD=5.5n
.meas tran sr3 TRIG v(q3) VAL={0.2*vdd} RISE=1 TD=5.5n TARG v(q3) VAL={0.8*vdd} RISE=1 TD=5.5n
.meas tran sr4 TRIG v(q4) VAL={0.2*vdd} RISE=1 TD=5.5n TARG v(q4) VAL={0.8*vdd} RISE=1 TD=5.5n
.meas tran sr5 TRIG v(q5) VAL={0.2*vdd} RISE=1 TD=5.5n TARG v(q5) VAL={0.8*vdd} RISE=1 TD=5.5n
.meas tran sr6 TRIG v(q6) VAL={0.2*vdd} RISE=1 TD=5.5n TARG v(q6) VAL={0.8*vdd} RISE=1 TD=5.5n
.meas tran sf1 TRIG v(q1) VAL={0.8*vdd} FALL=1 TD=10.5n TARG v(q1) VAL={0.2*vdd} FALL=1 TD=10.5n
.meas tran sf2 TRIG v(q2) VAL={0.8*vdd} FALL=1 TD=10.5n TARG v(q2) VAL={0.2*vdd} FALL=1 TD=10.5n
.meas tran sf3 TRIG v(q3) VAL={0.8*vdd} FALL=1 TD=10.5n TARG v(q3) VAL={0.2*vdd} FALL=1 TD=10.5n
.meas tran sf4 TRIG v(q4) VAL={0.8*vdd} FALL=1 TD=10.5n TARG v(q4) VAL={0.2*vdd} FALL=1 TD=10.5n
.meas tran sf5 TRIG v(q5) VAL={0.8*vdd} FALL=1 TD=10.5n TARG v(q5) VAL={0.2*vdd} FALL=1 TD=10.5n
.meas tran sf6 TRIG v(q6) VAL={0.8*vdd} FALL=1 TD=10.5n TARG v(q6) VAL={0.2*vdd} FALL=1 TD=10.5n
.end
