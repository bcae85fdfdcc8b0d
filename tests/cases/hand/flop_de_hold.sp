* Hand bench: sky130_fd_sc_hd__edfxtp_1 hold_rising of DE (when D&!Q) against CLK, DE falling,
* tt 25 C 1.8 V. A second simulation for tests/unit/test_app_hand_flop.cpp, which fills $PDK_ROOT
* and @Y_PASS_NS@, @Y_FAIL_NS@, @Y_TWICE_NS@ (DE's 50% after CLK's 50%, before it when negative:
* the written fall_constraint at CLK and DE slew 0.5 ns plus 3 ps, minus 3 ps, and twice it), runs
* `ngspice -b` and reads the .meas lines. Four copies share one CLK and D: a first CLK rise at 1 ns
* with D low and DE high stores 0, CLK falls at 3 ns, D rises at 4 ns (Q stays 0: D&!Q), the
* measured rise is at tc = 9 ns. CLK samples DE high and D high, so Q must rise even though DE
* falls just after. Q is loaded by 0.0034980500 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform; D's edge 0.05 ns
.param rk = {0.5e-9 / 0.6}
.param re = {0.5e-9 / 0.6}
.param rd = {0.05e-9 / 0.6}
.param tc = 9e-9
.param tstop = 12e-9
.param tpass = {tc + @Y_PASS_NS@ * 1e-9}
.param tfail = {tc + @Y_FAIL_NS@ * 1e-9}
.param ttwice = {tc + @Y_TWICE_NS@ * 1e-9}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {1n - rk/2} 0 {1n + rk/2} {vdd} {3n - rk/2} {vdd} {3n + rk/2} 0 {tc - rk/2} 0 {tc + rk/2} {vdd})
VD d 0 PWL(0 0 {4n - rd/2} 0 {4n + rd/2} {vdd})
VEH eh 0 {vdd}
VEP ep 0 PWL(0 {vdd} {tpass - re/2} {vdd} {tpass + re/2} 0)
VEF ef 0 PWL(0 {vdd} {tfail - re/2} {vdd} {tfail + re/2} 0)
VET et 0 PWL(0 {vdd} {ttwice - re/2} {vdd} {ttwice + re/2} 0)
* subcircuit ports: CLK D DE VGND VNB VPB VPWR Q
* XR: DE high throughout, the reference CLK->Q
* XP: DE falls hold + 3 ps after CLK: Q rises within 1.10x the reference, stays high
* XF: DE falls hold - 3 ps after CLK: Q misses, is pushed out over 10%, or falls back
* XT: DE falls at twice the hold: the same miss
XR k d eh vgnd vgnd vpwr vpwr qr sky130_fd_sc_hd__edfxtp_1
XP k d ep vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__edfxtp_1
XF k d ef vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__edfxtp_1
XT k d et vgnd vgnd vpwr vpwr qt sky130_fd_sc_hd__edfxtp_1
CR qr 0 0.0034980500p
CP qp 0 0.0034980500p
CF qf 0 0.0034980500p
CT qt 0 0.0034980500p

.tran 1p {tstop} 0 1p
.meas tran tk WHEN v(k)={vdd/2} RISE=2
.meas tran tp WHEN v(ep)={vdd/2} FALL=1
.meas tran tf WHEN v(ef)={vdd/2} FALL=1
.meas tran tt WHEN v(et)={vdd/2} FALL=1
* Q low before the measured rise (the first CLK rise stored 0)
.meas tran z_r FIND v(qr) AT={tc - rk}
.meas tran z_p FIND v(qp) AT={tc - rk}
.meas tran z_f FIND v(qf) AT={tc - rk}
.meas tran z_t FIND v(qt) AT={tc - rk}
* CLK->Q at 50%: a missing line means Q never rose after the measured CLK edge
.meas tran d_r TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qr) VAL={vdd/2} RISE=1 TD={tc - rk}
.meas tran d_p TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qp) VAL={vdd/2} RISE=1 TD={tc - rk}
.meas tran d_f TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qf) VAL={vdd/2} RISE=1 TD={tc - rk}
.meas tran d_t TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qt) VAL={vdd/2} RISE=1 TD={tc - rk}
* a 50% fall after the measured edge (missing line: none), Q at the end
.meas tran b_p WHEN v(qp)={vdd/2} FALL=1 TD={tc - rk}
.meas tran b_f WHEN v(qf)={vdd/2} FALL=1 TD={tc - rk}
.meas tran b_t WHEN v(qt)={vdd/2} FALL=1 TD={tc - rk}
.meas tran e_p FIND v(qp) AT={tstop - 10e-12}
.meas tran e_f FIND v(qf) AT={tstop - 10e-12}
.meas tran e_t FIND v(qt) AT={tstop - 10e-12}
.end
