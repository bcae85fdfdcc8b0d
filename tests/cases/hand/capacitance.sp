* Hand bench: sky130_fd_sc_hd__dlxtp_1 input capacitance of D and GATE, tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand.cpp, which fills $PDK_ROOT, runs `ngspice -b` and
* reads the .meas lines. Capacitance is the charge the pin's source delivers over its ramp (slew
* 0.1224745 ns, 0.1224745 / 0.6 ns rail to rail) over 1.8 V, taken over the ramp alone and over the
* ramp plus 0.8 ns. Q is loaded by 0.0034215700 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param ra = {0.05e-9 / 0.6}
.param r = {0.1224745e-9 / 0.6}
.param tclose = 0.3e-9
.param t1 = 0.8e-9
.param t2 = 2.0e-9
.param tail = 0.8e-9

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
* XD: GATE closes first (0.05 ns slew), then D rises through 50% at 0.8 ns and falls at 2.0 ns
* XG: D held low, GATE falls through 50% at 0.8 ns and rises at 2.0 ns
VG1 g1 0 PWL(0 {vdd} {tclose - ra/2} {vdd} {tclose + ra/2} 0)
VD1 d1 0 PWL(0 0 {t1 - r/2} 0 {t1 + r/2} {vdd} {t2 - r/2} {vdd} {t2 + r/2} 0)
VG2 g2 0 PWL(0 {vdd} {t1 - r/2} {vdd} {t1 + r/2} 0 {t2 - r/2} 0 {t2 + r/2} {vdd})
VD2 d2 0 0
* subcircuit ports: D GATE VGND VNB VPB VPWR Q
XD d1 g1 vgnd vgnd vpwr vpwr q1 sky130_fd_sc_hd__dlxtp_1
XG d2 g2 vgnd vgnd vpwr vpwr q2 sky130_fd_sc_hd__dlxtp_1
CQ1 q1 0 0.0034215700p
CQ2 q2 0 0.0034215700p

.tran 1p 3.2n 0 1p
* D rise and fall, ramp and ramp plus tail
* A source's branch current is positive into its + terminal: the charge into the pin is minus
* its integral.
.meas tran qd_rise INTEG i(VD1) FROM={t1 - r/2} TO={t1 + r/2}
.meas tran qd_fall INTEG i(VD1) FROM={t2 - r/2} TO={t2 + r/2}
.meas tran qd_rise_tail INTEG i(VD1) FROM={t1 - r/2} TO={t1 + r/2 + tail}
.meas tran qd_fall_tail INTEG i(VD1) FROM={t2 - r/2} TO={t2 + r/2 + tail}
* GATE fall, then rise
.meas tran qg_fall INTEG i(VG2) FROM={t1 - r/2} TO={t1 + r/2}
.meas tran qg_rise INTEG i(VG2) FROM={t2 - r/2} TO={t2 + r/2}
.meas tran qg_fall_tail INTEG i(VG2) FROM={t1 - r/2} TO={t1 + r/2 + tail}
.meas tran qg_rise_tail INTEG i(VG2) FROM={t2 - r/2} TO={t2 + r/2 + tail}
* XD's Q stays low, latch closed while D moves
.meas tran q1_max MAX v(q1) FROM={t1 - r/2} TO=3.2e-9
.end
