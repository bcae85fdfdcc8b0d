* Hand bench: sky130_fd_sc_hd__dlxtp_1 hold_falling rise_constraint (D rising after GATE closes),
* GATE slew 0.01 ns, D slew 0.01 ns, Q loaded by 0.0034215700 pF, tt, 25 C, 1.8 V.
* Written for tests/unit/test_app_hand.cpp, which fills @HOLD_NS@ with the value under test (the
* written library's rise_constraint at the first grid point) and $PDK_ROOT with the kit's root,
* then runs `ngspice -b` and reads the .meas lines.
* Two copies of the cell share one GATE, which falls through 50% at tc (the closing edge); D starts
* low, so Q starts low, and D rises hold +/- 10 ps after tc (a negative hold is before tc):
*   XP: D rises at tc + hold + 10 ps: Q must keep 0 (no excursion above 10% of 1.8 V);
*   XF: D rises at tc + hold - 10 ps: Q must move above 10% of 1.8 V.
* Inputs are straight ramps rail to rail in slew / 0.6 (the header's "ramp" driver waveform).
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param hold = {@HOLD_NS@ * 1e-9}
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
XP dp g vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__dlxtp_1
XF df g vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__dlxtp_1
CP qp 0 0.0034215700p
CF qf 0 0.0034215700p

.tran 1p 3.0n 0 1p
* Highest Q over the whole run (Q starts at 0 V), and Q at the end.
.meas tran qp_max MAX v(qp) FROM=0 TO=3.0e-9
.meas tran qf_max MAX v(qf) FROM=0 TO=3.0e-9
.meas tran qp_end FIND v(qp) AT=2.99e-9
.meas tran qf_end FIND v(qf) AT=2.99e-9
* Where D crossed 50% (the test checks the placement against the value under test).
.meas tran tdp WHEN v(dp)={vdd/2} RISE=1
.meas tran tdf WHEN v(df)={vdd/2} RISE=1
.meas tran tg WHEN v(g)={vdd/2} FALL=1
.end
