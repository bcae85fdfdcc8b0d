* Hand bench: sky130_fd_sc_hd__dlxtp_1 min_pulse_width of GATE, high pulse, tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand.cpp, which fills @W1_NS@ (the written value at
* GATE slew 0.01 ns) and $PDK_ROOT, runs `ngspice -b` and reads the .meas lines. In each copy GATE
* starts high (Q takes the old D), closes (0.05 ns slew), D changes while it is closed (0.05 ns
* slew), then one high GATE pulse (width 50% to 50%) must store the new D: Q takes it within 1.10x
* the delay after a wide pulse, and keeps it. Q is loaded by 0.0034215700 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param w1 = {@W1_NS@ * 1e-9}
.param ra = {0.05e-9 / 0.6}
.param r1 = {0.01e-9 / 0.6}
.param r2 = {1.5e-9 / 0.6}
.param tclose = 0.3e-9
.param td = 0.6e-9
.param t1 = 1.0e-9
.param t2 = 2.5e-9
.param wref1 = {r1 + 2e-9}
.param wpass = {w1 + 10e-12}
.param wfail = {w1 - 10e-12}
.param wref2 = {r2 + 2e-9}
.param wbound = {r2}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
* D rising (old 0, new 1) and falling (old 1, new 0), changed while GATE is low
VDR dr 0 PWL(0 0 {td - ra/2} 0 {td + ra/2} {vdd})
VDF df 0 PWL(0 {vdd} {td - ra/2} {vdd} {td + ra/2} 0)
* GATE closing at tclose, then a high pulse rising through 50% at t1 or t2
VG1 g1 0 PWL(0 {vdd} {tclose - ra/2} {vdd} {tclose + ra/2} 0 {t1 - r1/2} 0 {t1 + r1/2} {vdd}
+ {t1 + wref1 - r1/2} {vdd} {t1 + wref1 + r1/2} 0)
VGP gp 0 PWL(0 {vdd} {tclose - ra/2} {vdd} {tclose + ra/2} 0 {t1 - r1/2} 0 {t1 + r1/2} {vdd}
+ {t1 + wpass - r1/2} {vdd} {t1 + wpass + r1/2} 0)
VGN gn 0 PWL(0 {vdd} {tclose - ra/2} {vdd} {tclose + ra/2} 0 {t1 - r1/2} 0 {t1 + r1/2} {vdd}
+ {t1 + wfail - r1/2} {vdd} {t1 + wfail + r1/2} 0)
VG2 g2 0 PWL(0 {vdd} {tclose - ra/2} {vdd} {tclose + ra/2} 0 {t2 - r2/2} 0 {t2 + r2/2} {vdd}
+ {t2 + wref2 - r2/2} {vdd} {t2 + wref2 + r2/2} 0)
* at the bound the fall starts where the rise ends, a triangle reaching the rail
VGB gb 0 PWL(0 {vdd} {tclose - ra/2} {vdd} {tclose + ra/2} 0 {t2 - r2/2} 0 {t2 + r2/2} {vdd}
+ {t2 + wbound + r2/2} 0)

* subcircuit ports: D GATE VGND VNB VPB VPWR Q
* slew 0.01 ns (ramps of 0.01/0.6 ns), GATE rising through 50% at 1.0 ns
*   X1R/X1F: wide pulse (ramp + 2 ns), D rising / falling: the reference GATE->Q delays
*   XPR/XPF: width W + 10 ps: both store
*   XNR/XNF: width W - 10 ps: at least one fails (W is the worse of the two data edges)
* slew 1.5 ns (ramps of 2.5 ns), GATE rising through 50% at 2.5 ns
*   X2R/X2F: wide pulse (2.5 + 2 ns): reference delays
*   XBR/XBF: width 2.5 ns, the ramp bound (no full-swing pulse is narrower): both store
X1R dr g1 vgnd vgnd vpwr vpwr q1r sky130_fd_sc_hd__dlxtp_1
X1F df g1 vgnd vgnd vpwr vpwr q1f sky130_fd_sc_hd__dlxtp_1
XPR dr gp vgnd vgnd vpwr vpwr qpr sky130_fd_sc_hd__dlxtp_1
XPF df gp vgnd vgnd vpwr vpwr qpf sky130_fd_sc_hd__dlxtp_1
XNR dr gn vgnd vgnd vpwr vpwr qnr sky130_fd_sc_hd__dlxtp_1
XNF df gn vgnd vgnd vpwr vpwr qnf sky130_fd_sc_hd__dlxtp_1
X2R dr g2 vgnd vgnd vpwr vpwr q2r sky130_fd_sc_hd__dlxtp_1
X2F df g2 vgnd vgnd vpwr vpwr q2f sky130_fd_sc_hd__dlxtp_1
XBR dr gb vgnd vgnd vpwr vpwr qbr sky130_fd_sc_hd__dlxtp_1
XBF df gb vgnd vgnd vpwr vpwr qbf sky130_fd_sc_hd__dlxtp_1
C1R q1r 0 0.0034215700p
C1F q1f 0 0.0034215700p
CPR qpr 0 0.0034215700p
CPF qpf 0 0.0034215700p
CNR qnr 0 0.0034215700p
CNF qnf 0 0.0034215700p
C2R q2r 0 0.0034215700p
C2F q2f 0 0.0034215700p
CBR qbr 0 0.0034215700p
CBF qbf 0 0.0034215700p

.tran 2p 9.0n 0 2p
* GATE's rising 50% time of each pulse
.meas tran tg1 WHEN v(g1)={vdd/2} RISE=1
.meas tran tgp WHEN v(gp)={vdd/2} RISE=1
.meas tran tgn WHEN v(gn)={vdd/2} RISE=1
.meas tran tg2 WHEN v(g2)={vdd/2} RISE=1
.meas tran tgb WHEN v(gb)={vdd/2} RISE=1
* pulse widths as simulated, 50% to 50%
.meas tran wp TRIG v(gp) VAL={vdd/2} RISE=1 TARG v(gp) VAL={vdd/2} FALL=2
.meas tran wn TRIG v(gn) VAL={vdd/2} RISE=1 TARG v(gn) VAL={vdd/2} FALL=2
.meas tran wb TRIG v(gb) VAL={vdd/2} RISE=1 TARG v(gb) VAL={vdd/2} FALL=2
* Q taking the new value, first 50% crossing; a missing line means never
.meas tran tq1r WHEN v(q1r)={vdd/2} RISE=1
.meas tran tq1f WHEN v(q1f)={vdd/2} FALL=1
.meas tran tqpr WHEN v(qpr)={vdd/2} RISE=1
.meas tran tqpf WHEN v(qpf)={vdd/2} FALL=1
.meas tran tqnr WHEN v(qnr)={vdd/2} RISE=1
.meas tran tqnf WHEN v(qnf)={vdd/2} FALL=1
.meas tran tq2r WHEN v(q2r)={vdd/2} RISE=1
.meas tran tq2f WHEN v(q2f)={vdd/2} FALL=1
.meas tran tqbr WHEN v(qbr)={vdd/2} RISE=1
.meas tran tqbf WHEN v(qbf)={vdd/2} FALL=1
* Q going back afterwards; a missing line means it kept the value
.meas tran bpr WHEN v(qpr)={vdd/2} FALL=1
.meas tran bpf WHEN v(qpf)={vdd/2} RISE=1
.meas tran bnr WHEN v(qnr)={vdd/2} FALL=1
.meas tran bnf WHEN v(qnf)={vdd/2} RISE=1
.meas tran bbr WHEN v(qbr)={vdd/2} FALL=1
.meas tran bbf WHEN v(qbf)={vdd/2} RISE=1
* Q at the end
.meas tran epr FIND v(qpr) AT=8.99e-9
.meas tran epf FIND v(qpf) AT=8.99e-9
.meas tran enr FIND v(qnr) AT=8.99e-9
.meas tran enf FIND v(qnf) AT=8.99e-9
.meas tran ebr FIND v(qbr) AT=8.99e-9
.meas tran ebf FIND v(qbf) AT=8.99e-9
.end
