* Hand bench: sky130_fd_sc_hd__sdfxtp_1 setup_rising of D (when !SCE) against CLK, D rising,
* tt 25 C 1.8 V. A second simulation for tests/unit/test_app_hand_flop.cpp, which fills $PDK_ROOT
* and @X_PASS_NS@, @X_FAIL_NS@, @X_HALF_NS@ (D's 50% before CLK's 50%: the written rise_constraint
* at CLK and D slew 0.5 ns plus 3 ps, minus 3 ps, and at half of it), runs `ngspice -b` and reads
* the .meas lines. SCD and SCE are low. Four copies share one CLK: a first rise at 1 ns with D low
* stores 0, CLK falls at 3 ns, the measured rise is at tc = 9 ns. Q is loaded by 0.0034410100 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform
.param rk = {0.5e-9 / 0.6}
.param rd = {0.5e-9 / 0.6}
.param tc = 9e-9
.param tstop = 12e-9
.param tref = {tc - 4e-9}
.param tpass = {tc - @X_PASS_NS@ * 1e-9}
.param tfail = {tc - @X_FAIL_NS@ * 1e-9}
.param thalf = {tc - @X_HALF_NS@ * 1e-9}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {1n - rk/2} 0 {1n + rk/2} {vdd} {3n - rk/2} {vdd} {3n + rk/2} 0 {tc - rk/2} 0 {tc + rk/2} {vdd})
VDR dr 0 PWL(0 0 {tref - rd/2} 0 {tref + rd/2} {vdd})
VDP dp 0 PWL(0 0 {tpass - rd/2} 0 {tpass + rd/2} {vdd})
VDF df 0 PWL(0 0 {tfail - rd/2} 0 {tfail + rd/2} {vdd})
VDH dh 0 PWL(0 0 {thalf - rd/2} 0 {thalf + rd/2} {vdd})
* subcircuit ports: CLK D SCD SCE VGND VNB VPB VPWR Q
* XR: D rises 4 ns before CLK, the reference CLK->Q
* XP: D rises setup + 3 ps before CLK: Q rises within 1.10x the reference, stays high
* XF: D rises setup - 3 ps before CLK: Q misses, is pushed out over 10%, or falls back
* XH: D rises half the setup before CLK: the same miss
XR k dr vgnd vgnd vgnd vgnd vpwr vpwr qr sky130_fd_sc_hd__sdfxtp_1
XP k dp vgnd vgnd vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__sdfxtp_1
XF k df vgnd vgnd vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__sdfxtp_1
XH k dh vgnd vgnd vgnd vgnd vpwr vpwr qh sky130_fd_sc_hd__sdfxtp_1
CR qr 0 0.0034410100p
CP qp 0 0.0034410100p
CF qf 0 0.0034410100p
CH qh 0 0.0034410100p

.tran 1p {tstop} 0 1p
* CLK's measured rise and D's 50% times, to check the placement
.meas tran tk WHEN v(k)={vdd/2} RISE=2
.meas tran tp WHEN v(dp)={vdd/2} RISE=1
.meas tran tf WHEN v(df)={vdd/2} RISE=1
.meas tran th WHEN v(dh)={vdd/2} RISE=1
* Q low before the measured rise (the first CLK rise stored 0)
.meas tran z_r FIND v(qr) AT={tc - rk}
.meas tran z_p FIND v(qp) AT={tc - rk}
.meas tran z_f FIND v(qf) AT={tc - rk}
.meas tran z_h FIND v(qh) AT={tc - rk}
* CLK->Q at 50%: a missing line means Q never rose after the measured CLK edge
.meas tran d_r TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qr) VAL={vdd/2} RISE=1 TD={tc - rk}
.meas tran d_p TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qp) VAL={vdd/2} RISE=1 TD={tc - rk}
.meas tran d_f TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qf) VAL={vdd/2} RISE=1 TD={tc - rk}
.meas tran d_h TRIG v(k) VAL={vdd/2} RISE=2 TARG v(qh) VAL={vdd/2} RISE=1 TD={tc - rk}
* a 50% fall after the measured edge (missing line: none), Q at the end
.meas tran b_p WHEN v(qp)={vdd/2} FALL=1 TD={tc - rk}
.meas tran b_f WHEN v(qf)={vdd/2} FALL=1 TD={tc - rk}
.meas tran b_h WHEN v(qh)={vdd/2} FALL=1 TD={tc - rk}
.meas tran e_p FIND v(qp) AT={tstop - 10e-12}
.meas tran e_f FIND v(qf) AT={tstop - 10e-12}
.meas tran e_h FIND v(qh) AT={tstop - 10e-12}
.end
