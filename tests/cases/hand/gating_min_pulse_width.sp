* Hand bench: sky130_fd_sc_hd__dlclkp_1 min_pulse_width of CLK, high and low pulses, tt 25 C 1.8 V
* A second simulation for tests/unit/test_app_hand_gate.cpp, which fills @W_HIGH_NS@ and
* @W_LOW_NS@ (rise_constraint and fall_constraint at CLK slew 0.01 ns) and $PDK_ROOT, runs
* `ngspice -b` and reads the .meas lines. Widths are 50% to 50%; the pulse edges are ramps of
* 0.01 / 0.6 ns, the other edges 0.05 / 0.6 ns. GCLK is loaded by 0.0033686200 pF.
* High pulse: GATE high throughout, CLK rises at th; GCLK must cross 50% within 1.10x the delay of
* a wide pulse, reach 90% of 1.8 V, and be low at the end.
* Low pulse: CLK rises at tu (the latch holds the old GATE), GATE changes at tg while CLK is high,
* CLK falls at tl and rises again after the width; the latch must take the new GATE: new 1, GCLK
* rises within 1.10x the delay after a wide low pulse, stays up and ends high; new 0, GCLK never
* rises through 10% after CLK falls and ends low.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp 25

.param vdd = 1.8
.param whigh = {@W_HIGH_NS@ * 1e-9}
.param wlow = {@W_LOW_NS@ * 1e-9}
.param r = {0.01e-9 / 0.6}
.param ra = {0.05e-9 / 0.6}
.param th = 0.3e-9
.param tu = 0.2e-9
.param tg = 0.5e-9
.param tl = 0.8e-9
.param wide = 1.0e-9
.param tstop = 2.8e-9
.param whp = {whigh + 10e-12}
.param whn = {whigh - 10e-12}
.param wlp = {wlow + 10e-12}
.param wln = {wlow - 10e-12}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VGH gh 0 {vdd}
* high pulses: wide (the reference), W + 10 ps, W - 10 ps
VKH1 kh1 0 PWL(0 0 {th - r/2} 0 {th + r/2} {vdd} {th + wide - r/2} {vdd} {th + wide + r/2} 0)
VKHP khp 0 PWL(0 0 {th - r/2} 0 {th + r/2} {vdd} {th + whp - r/2} {vdd} {th + whp + r/2} 0)
VKHN khn 0 PWL(0 0 {th - r/2} 0 {th + r/2} {vdd} {th + whn - r/2} {vdd} {th + whn + r/2} 0)
* low pulses: wide (the reference), W + 10 ps, W - 10 ps; CLK high to the end after them
VKL1 kl1 0 PWL(0 0 {tu - ra/2} 0 {tu + ra/2} {vdd} {tl - r/2} {vdd} {tl + r/2} 0
+ {tl + wide - r/2} 0 {tl + wide + r/2} {vdd})
VKLP klp 0 PWL(0 0 {tu - ra/2} 0 {tu + ra/2} {vdd} {tl - r/2} {vdd} {tl + r/2} 0
+ {tl + wlp - r/2} 0 {tl + wlp + r/2} {vdd})
VKLN kln 0 PWL(0 0 {tu - ra/2} 0 {tu + ra/2} {vdd} {tl - r/2} {vdd} {tl + r/2} 0
+ {tl + wln - r/2} 0 {tl + wln + r/2} {vdd})
* GATE changed while CLK is high: rising (old 0, new 1) and falling (old 1, new 0)
VGR gr 0 PWL(0 0 {tg - ra/2} 0 {tg + ra/2} {vdd})
VGF gf 0 PWL(0 {vdd} {tg - ra/2} {vdd} {tg + ra/2} 0)
* subcircuit ports: CLK GATE VGND VNB VPB VPWR GCLK
* XH1: wide high pulse, the reference CLK->GCLK delay
* XHP: high pulse W + 10 ps: a whole GCLK pulse, low after
* XHN: high pulse W - 10 ps: pushed out, a runt, or none
* XL1: wide low pulse, GATE rising: the reference delay after the low pulse
* XLPR/XLPF: low pulse W + 10 ps, GATE rising / falling: both taken
* XLNR/XLNF: low pulse W - 10 ps: at least one not taken (W is the worse of the two)
XH1 kh1 gh vgnd vgnd vpwr vpwr qh1 sky130_fd_sc_hd__dlclkp_1
XHP khp gh vgnd vgnd vpwr vpwr qhp sky130_fd_sc_hd__dlclkp_1
XHN khn gh vgnd vgnd vpwr vpwr qhn sky130_fd_sc_hd__dlclkp_1
XL1 kl1 gr vgnd vgnd vpwr vpwr ql1 sky130_fd_sc_hd__dlclkp_1
XLPR klp gr vgnd vgnd vpwr vpwr qlpr sky130_fd_sc_hd__dlclkp_1
XLPF klp gf vgnd vgnd vpwr vpwr qlpf sky130_fd_sc_hd__dlclkp_1
XLNR kln gr vgnd vgnd vpwr vpwr qlnr sky130_fd_sc_hd__dlclkp_1
XLNF kln gf vgnd vgnd vpwr vpwr qlnf sky130_fd_sc_hd__dlclkp_1
CH1 qh1 0 0.0033686200p
CHP qhp 0 0.0033686200p
CHN qhn 0 0.0033686200p
CL1 ql1 0 0.0033686200p
CLPR qlpr 0 0.0033686200p
CLPF qlpf 0 0.0033686200p
CLNR qlnr 0 0.0033686200p
CLNF qlnf 0 0.0033686200p

.tran 1p {tstop} 0 1p
* pulse widths as simulated, 50% to 50%
.meas tran whp TRIG v(khp) VAL={vdd/2} RISE=1 TARG v(khp) VAL={vdd/2} FALL=1
.meas tran whn TRIG v(khn) VAL={vdd/2} RISE=1 TARG v(khn) VAL={vdd/2} FALL=1
.meas tran wlp TRIG v(klp) VAL={vdd/2} FALL=1 TARG v(klp) VAL={vdd/2} RISE=2
.meas tran wln TRIG v(kln) VAL={vdd/2} FALL=1 TARG v(kln) VAL={vdd/2} RISE=2
* high pulse: CLK->GCLK at 50% (missing line: no crossing), highest GCLK, GCLK at the end
.meas tran d_h1 TRIG v(kh1) VAL={vdd/2} RISE=1 TARG v(qh1) VAL={vdd/2} RISE=1
.meas tran d_hp TRIG v(khp) VAL={vdd/2} RISE=1 TARG v(qhp) VAL={vdd/2} RISE=1
.meas tran d_hn TRIG v(khn) VAL={vdd/2} RISE=1 TARG v(qhn) VAL={vdd/2} RISE=1
.meas tran m_hp MAX v(qhp) FROM=0 TO={tstop}
.meas tran m_hn MAX v(qhn) FROM=0 TO={tstop}
.meas tran e_hp FIND v(qhp) AT={tstop - 10e-12}
.meas tran e_hn FIND v(qhn) AT={tstop - 10e-12}
* low pulse: CLK's 50% fall and second rise
.meas tran tl1 WHEN v(kl1)={vdd/2} RISE=2
.meas tran tlp WHEN v(klp)={vdd/2} RISE=2
.meas tran tln WHEN v(kln)={vdd/2} RISE=2
.meas tran fl1 WHEN v(kl1)={vdd/2} FALL=1
.meas tran flp WHEN v(klp)={vdd/2} FALL=1
.meas tran fln WHEN v(kln)={vdd/2} FALL=1
* new 1: GCLK's first 50% rise after CLK falls, a 50% fall after it, GCLK at the end
.meas tran u_l1 WHEN v(ql1)={vdd/2} RISE=1 FROM={tl}
.meas tran u_lpr WHEN v(qlpr)={vdd/2} RISE=1 FROM={tl}
.meas tran u_lnr WHEN v(qlnr)={vdd/2} RISE=1 FROM={tl}
.meas tran b_lpr WHEN v(qlpr)={vdd/2} FALL=1 FROM={tl}
.meas tran b_lnr WHEN v(qlnr)={vdd/2} FALL=1 FROM={tl}
.meas tran e_lpr FIND v(qlpr) AT={tstop - 10e-12}
.meas tran e_lnr FIND v(qlnr) AT={tstop - 10e-12}
* new 0: a 10% rise after CLK falls (missing line: none), GCLK at the end
.meas tran u_lpf WHEN v(qlpf)={0.1*vdd} RISE=1 FROM={tl}
.meas tran u_lnf WHEN v(qlnf)={0.1*vdd} RISE=1 FROM={tl}
.meas tran e_lpf FIND v(qlpf) AT={tstop - 10e-12}
.meas tran e_lnf FIND v(qlnf) AT={tstop - 10e-12}
.end
