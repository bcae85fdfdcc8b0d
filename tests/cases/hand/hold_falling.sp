* Hand bench: sky130_fd_sc_hd__dlxtp_1 hold_falling rise_constraint, tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand.cpp, which fills @HOLD_NS@ (the written
* rise_constraint at the first grid point, GATE and D slew 0.01 ns) and $PDK_ROOT, runs `ngspice -b`
* and reads the .meas lines. Two copies share one GATE closing through 50% at tc; D and Q start low,
* and D rises hold +/- 10 ps after tc (before it for a negative hold); Q load 0.0034215700 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param hold = {@HOLD_NS@ * 1e-9}
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform
.param rg = {0.01e-9 / 0.6}
.param rd = {0.01e-9 / 0.6}
.param tc = 1.0e-9
.param tpass = {tc + hold + 10e-12}
.param tfail = {tc + hold - 10e-12}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VG g 0 PWL(0 {vdd} {tc - rg/2} {vdd} {tc + rg/2} 0)
VDP dp 0 PWL(0 0 {tpass - rd/2} 0 {tpass + rd/2} {vdd})
VDF df 0 PWL(0 0 {tfail - rd/2} 0 {tfail + rd/2} {vdd})
* subcircuit ports: D GATE VGND VNB VPB VPWR Q
* XP: D rises at tc + hold + 10 ps, Q keeps 0 (no excursion above 10% of 1.8 V)
* XF: D rises at tc + hold - 10 ps, Q moves above 10% of 1.8 V
XP dp g vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__dlxtp_1
XF df g vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__dlxtp_1
CP qp 0 0.0034215700p
CF qf 0 0.0034215700p

.tran 1p 3.0n 0 1p
* highest Q over the run, Q at the end
.meas tran qp_max MAX v(qp) FROM=0 TO=3.0e-9
.meas tran qf_max MAX v(qf) FROM=0 TO=3.0e-9
.meas tran qp_end FIND v(qp) AT=2.99e-9
.meas tran qf_end FIND v(qf) AT=2.99e-9
* D and GATE 50% times, to check the placement
.meas tran tdp WHEN v(dp)={vdd/2} RISE=1
.meas tran tdf WHEN v(df)={vdd/2} RISE=1
.meas tran tg WHEN v(g)={vdd/2} FALL=1
.end
