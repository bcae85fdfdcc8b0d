* Hand bench: sky130_fd_sc_hd__dlxtp_1 setup_falling rise_constraint, tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand.cpp, which fills @SETUP_NS@ (the written
* rise_constraint at the first grid point, GATE and D slew 0.01 ns) and $PDK_ROOT, runs `ngspice -b`
* and reads the .meas lines. Three copies share one GATE closing through 50% at tc; D rises; Q is
* loaded by 0.0034215700 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param setup = {@SETUP_NS@ * 1e-9}
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform
.param rg = {0.01e-9 / 0.6}
.param rd = {0.01e-9 / 0.6}
.param tc = 2.5e-9
.param tref = {tc - 2e-9}
.param tpass = {tc - setup - 10e-12}
.param tfail = {tc - setup + 10e-12}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VG g 0 PWL(0 {vdd} {tc - rg/2} {vdd} {tc + rg/2} 0)
VDR dr 0 PWL(0 0 {tref - rd/2} 0 {tref + rd/2} {vdd})
VDP dp 0 PWL(0 0 {tpass - rd/2} 0 {tpass + rd/2} {vdd})
VDF df 0 PWL(0 0 {tfail - rd/2} 0 {tfail + rd/2} {vdd})
* subcircuit ports: D GATE VGND VNB VPB VPWR Q
* XR: D rises 2 ns before the close, the reference D->Q delay with the latch open
* XP: D rises setup + 10 ps before, stored: Q within 1.10x the reference, high after the close
* XF: D rises setup - 10 ps before, not stored: Q misses, is pushed out over 10%, or falls back
XR dr g vgnd vgnd vpwr vpwr qr sky130_fd_sc_hd__dlxtp_1
XP dp g vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__dlxtp_1
XF df g vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__dlxtp_1
CR qr 0 0.0034215700p
CP qp 0 0.0034215700p
CF qf 0 0.0034215700p

.tran 1p 4.5n 0 1p
* D->Q at 50%: reference, pass side, fail side; a missing line means Q never rose
.meas tran d_ref TRIG v(dr) VAL={vdd/2} RISE=1 TARG v(qr) VAL={vdd/2} RISE=1
.meas tran d_pass TRIG v(dp) VAL={vdd/2} RISE=1 TARG v(qp) VAL={vdd/2} RISE=1
.meas tran d_fail TRIG v(df) VAL={vdd/2} RISE=1 TARG v(qf) VAL={vdd/2} RISE=1
* Q kept after the close: lowest Q from 0.3 ns after it, Q at the end, a 50% fall if any
.meas tran qp_min MIN v(qp) FROM={tc + 0.3e-9} TO=4.5e-9
.meas tran qf_min MIN v(qf) FROM={tc + 0.3e-9} TO=4.5e-9
.meas tran qp_end FIND v(qp) AT=4.49e-9
.meas tran qf_end FIND v(qf) AT=4.49e-9
.meas tran qp_back WHEN v(qp)={vdd/2} FALL=1
.meas tran qf_back WHEN v(qf)={vdd/2} FALL=1
* reference Q 20-80% time, the rise_transition at slew 0.01 ns and this load
.meas tran s_ref TRIG v(qr) VAL={0.2*vdd} RISE=1 TARG v(qr) VAL={0.8*vdd} RISE=1
.end
