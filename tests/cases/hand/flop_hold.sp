* Hand bench: sky130_fd_sc_hd__sdfxtp_1 hold_rising of D (when !SCE) against CLK, D falling,
* tt 25 C 1.8 V. A second simulation for tests/unit/test_app_hand_flop.cpp, which fills $PDK_ROOT
* and @Y_PASS_NS@, @Y_FAIL_NS@, @Y_TWICE_NS@ (D's 50% after CLK's 50%, before it when negative:
* the written fall_constraint at CLK and D slew 0.5 ns plus 3 ps, minus 3 ps, and twice it), runs
* `ngspice -b` and reads the .meas lines. SCD and SCE are low. Four copies share one CLK: a first
* rise at 1 ns with D low stores 0, CLK falls at 3 ns, D rises at 5 ns, the measured rise is at
* tc = 9 ns, and D falls around it: the flop must store the 1 that D held before it fell, Q rising
* from the 0 stored first. Q is loaded by 0.0034410100 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform
.param rk = {0.5e-9 / 0.6}
.param rd = {0.5e-9 / 0.6}
.param tc = 9e-9
.param tstop = 12e-9
.param tup = 5e-9
.param tref = {tc + 2e-9}
.param tpass = {tc + @Y_PASS_NS@ * 1e-9}
.param tfail = {tc + @Y_FAIL_NS@ * 1e-9}
.param ttwice = {tc + @Y_TWICE_NS@ * 1e-9}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {1n - rk/2} 0 {1n + rk/2} {vdd} {3n - rk/2} {vdd} {3n + rk/2} 0 {tc - rk/2} 0 {tc + rk/2} {vdd})
VDR dr 0 PWL(0 0 {tup - rd/2} 0 {tup + rd/2} {vdd} {tref - rd/2} {vdd} {tref + rd/2} 0)
VDP dp 0 PWL(0 0 {tup - rd/2} 0 {tup + rd/2} {vdd} {tpass - rd/2} {vdd} {tpass + rd/2} 0)
VDF df 0 PWL(0 0 {tup - rd/2} 0 {tup + rd/2} {vdd} {tfail - rd/2} {vdd} {tfail + rd/2} 0)
VDT dt 0 PWL(0 0 {tup - rd/2} 0 {tup + rd/2} {vdd} {ttwice - rd/2} {vdd} {ttwice + rd/2} 0)
* subcircuit ports: CLK D SCD SCE VGND VNB VPB VPWR Q
* XR: D falls 2 ns after CLK, the reference CLK->Q (Q rises)
* XP: D falls hold + 3 ps after CLK: Q rises within 1.10x the reference, stays high
* XF: D falls hold - 3 ps after CLK: Q misses, is pushed out over 10%, or falls back
* XT: D falls at twice the hold: the same miss
XR k dr vgnd vgnd vgnd vgnd vpwr vpwr qr sky130_fd_sc_hd__sdfxtp_1
XP k dp vgnd vgnd vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__sdfxtp_1
XF k df vgnd vgnd vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__sdfxtp_1
XT k dt vgnd vgnd vgnd vgnd vpwr vpwr qt sky130_fd_sc_hd__sdfxtp_1
CR qr 0 0.0034410100p
CP qp 0 0.0034410100p
CF qf 0 0.0034410100p
CT qt 0 0.0034410100p

.tran 1p {tstop} 0 1p
* CLK's measured rise and D's falling 50% times, to check the placement
.meas tran tk WHEN v(k)={vdd/2} RISE=2
.meas tran tp WHEN v(dp)={vdd/2} FALL=1
.meas tran tf WHEN v(df)={vdd/2} FALL=1
.meas tran tt WHEN v(dt)={vdd/2} FALL=1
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
