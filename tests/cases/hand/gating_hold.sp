* Hand bench: sky130_fd_sc_hd__dlclkp_1 hold_rising of GATE against CLK, tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand_gate.cpp, which fills @HOLD_RISE_NS@ and
* @HOLD_FALL_NS@ (rise_constraint and fall_constraint at the first grid point, CLK and GATE slew
* 0.01 ns) and $PDK_ROOT, runs `ngspice -b` and reads the .meas lines. Five copies share one CLK
* rising through 50% at tc and staying high to the end; GATE changes hold +/- 10 ps after tc
* (before it for a negative hold). GCLK is loaded by 0.0033686200 pF.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param hrise = {@HOLD_RISE_NS@ * 1e-9}
.param hfall = {@HOLD_FALL_NS@ * 1e-9}
* ramps rail to rail in slew / 0.6, the header's "ramp" driver waveform
.param rk = {0.01e-9 / 0.6}
.param rg = {0.01e-9 / 0.6}
.param tc = 1.0e-9
.param tstop = 2.0e-9
.param trp = {tc + hrise + 10e-12}
.param trf = {tc + hrise - 10e-12}
.param tfp = {tc + hfall + 10e-12}
.param tff = {tc + hfall - 10e-12}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {tc - rk/2} 0 {tc + rk/2} {vdd})
VGH gh 0 {vdd}
VRP grp 0 PWL(0 0 {trp - rg/2} 0 {trp + rg/2} {vdd})
VRF grf 0 PWL(0 0 {trf - rg/2} 0 {trf + rg/2} {vdd})
VFP gfp 0 PWL(0 {vdd} {tfp - rg/2} {vdd} {tfp + rg/2} 0)
VFF gff 0 PWL(0 {vdd} {tff - rg/2} {vdd} {tff + rg/2} 0)
* subcircuit ports: CLK GATE VGND VNB VPB VPWR GCLK
* XREF: GATE high from the start, the reference CLK->GCLK delay
* XRP: GATE rises hold_rise + 10 ps after CLK: no pulse (GCLK under 10% of 1.8 V)
* XRF: GATE rises hold_rise - 10 ps after CLK: GCLK above 10%
* XFP: GATE falls hold_fall + 10 ps after CLK: a whole pulse (within 1.10x, stays up, ends high)
* XFF: GATE falls hold_fall - 10 ps after CLK: no whole pulse
XREF k gh vgnd vgnd vpwr vpwr qref sky130_fd_sc_hd__dlclkp_1
XRP k grp vgnd vgnd vpwr vpwr qrp sky130_fd_sc_hd__dlclkp_1
XRF k grf vgnd vgnd vpwr vpwr qrf sky130_fd_sc_hd__dlclkp_1
XFP k gfp vgnd vgnd vpwr vpwr qfp sky130_fd_sc_hd__dlclkp_1
XFF k gff vgnd vgnd vpwr vpwr qff sky130_fd_sc_hd__dlclkp_1
CREF qref 0 0.0033686200p
CRP qrp 0 0.0033686200p
CRF qrf 0 0.0033686200p
CFP qfp 0 0.0033686200p
CFF qff 0 0.0033686200p

.tran 1p {tstop} 0 1p
* CLK and GATE 50% times, to check the placement
.meas tran tk WHEN v(k)={vdd/2} RISE=1
.meas tran trp WHEN v(grp)={vdd/2} RISE=1
.meas tran trf WHEN v(grf)={vdd/2} RISE=1
.meas tran tfp WHEN v(gfp)={vdd/2} FALL=1
.meas tran tff WHEN v(gff)={vdd/2} FALL=1
* CLK->GCLK at 50%: the reference
.meas tran d_ref TRIG v(k) VAL={vdd/2} RISE=1 TARG v(qref) VAL={vdd/2} RISE=1
* rising GATE: highest GCLK over the run
.meas tran m_rp MAX v(qrp) FROM=0 TO={tstop}
.meas tran m_rf MAX v(qrf) FROM=0 TO={tstop}
* falling GATE: first 50% rise, a 50% fall back (missing line: none), GCLK at the end
.meas tran d_fp TRIG v(k) VAL={vdd/2} RISE=1 TARG v(qfp) VAL={vdd/2} RISE=1
.meas tran d_ff TRIG v(k) VAL={vdd/2} RISE=1 TARG v(qff) VAL={vdd/2} RISE=1
.meas tran b_fp WHEN v(qfp)={vdd/2} FALL=1
.meas tran b_ff WHEN v(qff)={vdd/2} FALL=1
.meas tran e_fp FIND v(qfp) AT={tstop - 10e-12}
.meas tran e_ff FIND v(qff) AT={tstop - 10e-12}
.end
