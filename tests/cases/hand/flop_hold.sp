* Hand bench: sky130_fd_sc_hd__sdfxtp_1 hold_rising of D (when !SCE) against CLK, D falling,
* tt 25 C 1.8 V. A second simulation for tests/unit/test_app_hand_flop.cpp, which fills $PDK_ROOT
* and @Y_PASS_NS@, @Y_FAIL_NS@, @Y_TWICE_NS@ (D's 50% after CLK's 50%, before it when negative:
* the written fall_constraint at CLK and D slew 0.5 ns plus 3 ps, minus 3 ps, and twice it), runs
* `ngspice -b` and reads the .meas lines. SCD and SCE are low. Three copies share one CLK: a first
* rise at 1 ns with D high stores 1, CLK falls at 3 ns, the measured rise is at tc = 9 ns; D falls
* around it. Q is loaded by 0.0034410100 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param rk = {0.5e-9 / 0.6}
.param rd = {0.5e-9 / 0.6}
.param tc = 9e-9
.param tstop = 12e-9
.param tpass = {tc + @Y_PASS_NS@ * 1e-9}
.param tfail = {tc + @Y_FAIL_NS@ * 1e-9}
.param ttwice = {tc + @Y_TWICE_NS@ * 1e-9}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {1n - rk/2} 0 {1n + rk/2} {vdd} {3n - rk/2} {vdd} {3n + rk/2} 0 {tc - rk/2} 0 {tc + rk/2} {vdd})
VDP dp 0 PWL(0 {vdd} {tpass - rd/2} {vdd} {tpass + rd/2} 0)
VDF df 0 PWL(0 {vdd} {tfail - rd/2} {vdd} {tfail + rd/2} 0)
VDT dt 0 PWL(0 {vdd} {ttwice - rd/2} {vdd} {ttwice + rd/2} 0)
* subcircuit ports: CLK D SCD SCE VGND VNB VPB VPWR Q
* XP: D falls hold + 3 ps after CLK: Q stays high, no dip below 90% of 1.8 V
* XF: D falls hold - 3 ps after CLK: Q dips below 90% (or falls)
* XT: D falls at twice the hold: the same
XP k dp vgnd vgnd vgnd vgnd vpwr vpwr qp sky130_fd_sc_hd__sdfxtp_1
XF k df vgnd vgnd vgnd vgnd vpwr vpwr qf sky130_fd_sc_hd__sdfxtp_1
XT k dt vgnd vgnd vgnd vgnd vpwr vpwr qt sky130_fd_sc_hd__sdfxtp_1
CP qp 0 0.0034410100p
CF qf 0 0.0034410100p
CT qt 0 0.0034410100p

.tran 1p {tstop} 0 1p
.meas tran tk WHEN v(k)={vdd/2} RISE=2
.meas tran tp WHEN v(dp)={vdd/2} FALL=1
.meas tran tf WHEN v(df)={vdd/2} FALL=1
.meas tran tt WHEN v(dt)={vdd/2} FALL=1
* Q high before D moves and CLK's measured rise (the first CLK rise stored 1)
.meas tran z_p FIND v(qp) AT=4n
.meas tran z_f FIND v(qf) AT=4n
.meas tran z_t FIND v(qt) AT=4n
* lowest Q from well before CLK's measured rise to the end
.meas tran m_p MIN v(qp) FROM=4n TO={tstop}
.meas tran m_f MIN v(qf) FROM=4n TO={tstop}
.meas tran m_t MIN v(qt) FROM=4n TO={tstop}
.end
