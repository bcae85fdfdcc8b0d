* Hand bench: sky130_fd_sc_hd__sdfxtp_1 min_pulse_width of CLK, the low pulse (fall_constraint)
* Written by tests/cases/hand/make_sweeps.py.
* A plain simulation for tests/unit/test_app_hand_repairs.cpp, which fills $PDK_ROOT, the corner
* (@PROCESS@, @TEMP_C@, @VDD@), the slew of CLK's two pulse edges @CLK_SLEW_NS@, Q's load
* @LOAD_PF@, the written width @V_NS@ (50% to 50%), D's old level @D_OLD@ (0 or 1) and Q's
* crossings toward the new value @TOWARD@ and back @BACK@ (RISE or FALL), runs `ngspice -b` and
* reads the .meas lines. SCD and SCE are low. CLK's first rise at 0.3 ns stores Q0, D's old level,
* and CLK stays high. D changes at 4.4 ns, so the old levels stand more than 4 ns before it; CLK
* falls at tdn = 5.6 ns and rises again after the width. The master must take the new D while CLK
* is low: Q must cross 50% toward it within 1.10x the reference delay from CLK's rising 50%, not
* cross back through 50%, and end within 10% of the swing of the new rail. Edges that no table
* indexes ramp at 0.05 ns.
* Copies share the supplies and D:
*   XREF         a low pulse 2 ns wider than its ramp (the reference)
*   XBND         the ramp bound, a pulse as wide as its ramp
*   XM32 .. XP56 V + k ps, k from -32 to 56 in steps of 8, none narrower than the bound; XP08 and
*                XM08 are the check at V + 8 ps and V - 8 ps
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp @TEMP_C@

.param vdd = @VDD@
.param cl = {@LOAD_PF@ * 1e-12}
* ramps rail to rail in slew / 0.6, placed by their 50% time
.param r = {@CLK_SLEW_NS@ * 1e-9 / 0.6}
.param ra = {0.05e-9 / 0.6}
.param v = {@V_NS@ * 1e-9}
.param dold = {@D_OLD@ * vdd}
.param td = 4.4e-9
.param tdn = 5.6e-9
.param wide = {r + 2e-9}
* the window opens 0.5 ns before CLK falls and ends 1.2 ns after the widest pulse
.param tw = {tdn - 0.5e-9}
.param tstop = {tdn + wide + r/2 + 1.2e-9}
* widths, 50% to 50%
.param w_m32 = {max(v - 32e-12, r)}
.param w_m24 = {max(v - 24e-12, r)}
.param w_m16 = {max(v - 16e-12, r)}
.param w_m08 = {max(v - 8e-12, r)}
.param w_p00 = {max(v + 0e-12, r)}
.param w_p08 = {max(v + 8e-12, r)}
.param w_p16 = {max(v + 16e-12, r)}
.param w_p24 = {max(v + 24e-12, r)}
.param w_p32 = {max(v + 32e-12, r)}
.param w_p40 = {max(v + 40e-12, r)}
.param w_p48 = {max(v + 48e-12, r)}
.param w_p56 = {max(v + 56e-12, r)}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VD d 0 PWL(0 {dold} {td - ra/2} {dold} {td + ra/2} {vdd - dold})

* CLK of one copy as its three edges in series: the init rise, then the low pulse's fall at tdn
* and rise w later. A pulse as narrow as its ramp needs no other form.
* subcircuit ports: CLK D SCD SCE VGND VNB VPB VPWR Q
.subckt low_pulse d q vgnd vpwr params: w=0
VK1 k k1 PWL(0 0 {0.3n - ra/2} 0 {0.3n + ra/2} {vdd})
VK2 k1 k2 PWL(0 0 {tdn - r/2} 0 {tdn + r/2} {-vdd})
VK3 k2 0 PWL(0 0 {tdn + w - r/2} 0 {tdn + w + r/2} {vdd})
X1 k d vgnd vgnd vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__sdfxtp_1
C1 q 0 {cl}
.ends

XREF d q_ref vgnd vpwr low_pulse w={wide}
XBND d q_bnd vgnd vpwr low_pulse w={r}
XM32 d q_m32 vgnd vpwr low_pulse w={w_m32}
XM24 d q_m24 vgnd vpwr low_pulse w={w_m24}
XM16 d q_m16 vgnd vpwr low_pulse w={w_m16}
XM08 d q_m08 vgnd vpwr low_pulse w={w_m08}
XP00 d q_p00 vgnd vpwr low_pulse w={w_p00}
XP08 d q_p08 vgnd vpwr low_pulse w={w_p08}
XP16 d q_p16 vgnd vpwr low_pulse w={w_p16}
XP24 d q_p24 vgnd vpwr low_pulse w={w_p24}
XP32 d q_p32 vgnd vpwr low_pulse w={w_p32}
XP40 d q_p40 vgnd vpwr low_pulse w={w_p40}
XP48 d q_p48 vgnd vpwr low_pulse w={w_p48}
XP56 d q_p56 vgnd vpwr low_pulse w={w_p56}

.tran 1p {tstop} 0 3p
* the run's end, CLK's init rise, D's change, CLK's falling 50% and the check's widths as
* simulated
.meas tran tend PARAM={tstop}
.meas tran ti WHEN v(xref.k)={vdd/2} RISE=1
.meas tran tdm WHEN v(d)={vdd/2} CROSS=1
.meas tran tf WHEN v(xref.k)={vdd/2} FALL=1
.meas tran pw_p08 TRIG v(xp08.k) VAL={vdd/2} FALL=1 TARG v(xp08.k) VAL={vdd/2} RISE=2
.meas tran pw_m08 TRIG v(xm08.k) VAL={vdd/2} FALL=1 TARG v(xm08.k) VAL={vdd/2} RISE=2
.meas tran pw_bnd TRIG v(xbnd.k) VAL={vdd/2} FALL=1 TARG v(xbnd.k) VAL={vdd/2} RISE=2
* reference: Q at 20% and 80% of the swing on its way to the new value
.meas tran t20_ref WHEN v(q_ref)={0.2*vdd} @TOWARD@=1 TD={tw}
.meas tran t80_ref WHEN v(q_ref)={0.8*vdd} @TOWARD@=1 TD={tw}
* each copy: Q as the window opens, CLK->Q at 50% from the rise that ends the pulse (missing: Q
* never moved), a crossing back through 50% (missing: none), Q at the end
.meas tran z_ref FIND v(q_ref) AT={tw}
.meas tran d_ref TRIG v(xref.k) VAL={vdd/2} RISE=2 TARG v(q_ref) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_ref WHEN v(q_ref)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_ref FIND v(q_ref) AT={tstop - 10e-12}
.meas tran z_bnd FIND v(q_bnd) AT={tw}
.meas tran d_bnd TRIG v(xbnd.k) VAL={vdd/2} RISE=2 TARG v(q_bnd) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_bnd WHEN v(q_bnd)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_bnd FIND v(q_bnd) AT={tstop - 10e-12}
.meas tran z_m32 FIND v(q_m32) AT={tw}
.meas tran d_m32 TRIG v(xm32.k) VAL={vdd/2} RISE=2 TARG v(q_m32) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_m32 WHEN v(q_m32)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_m32 FIND v(q_m32) AT={tstop - 10e-12}
.meas tran z_m24 FIND v(q_m24) AT={tw}
.meas tran d_m24 TRIG v(xm24.k) VAL={vdd/2} RISE=2 TARG v(q_m24) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_m24 WHEN v(q_m24)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_m24 FIND v(q_m24) AT={tstop - 10e-12}
.meas tran z_m16 FIND v(q_m16) AT={tw}
.meas tran d_m16 TRIG v(xm16.k) VAL={vdd/2} RISE=2 TARG v(q_m16) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_m16 WHEN v(q_m16)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_m16 FIND v(q_m16) AT={tstop - 10e-12}
.meas tran z_m08 FIND v(q_m08) AT={tw}
.meas tran d_m08 TRIG v(xm08.k) VAL={vdd/2} RISE=2 TARG v(q_m08) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_m08 WHEN v(q_m08)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_m08 FIND v(q_m08) AT={tstop - 10e-12}
.meas tran z_p00 FIND v(q_p00) AT={tw}
.meas tran d_p00 TRIG v(xp00.k) VAL={vdd/2} RISE=2 TARG v(q_p00) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p00 WHEN v(q_p00)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p00 FIND v(q_p00) AT={tstop - 10e-12}
.meas tran z_p08 FIND v(q_p08) AT={tw}
.meas tran d_p08 TRIG v(xp08.k) VAL={vdd/2} RISE=2 TARG v(q_p08) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p08 WHEN v(q_p08)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p08 FIND v(q_p08) AT={tstop - 10e-12}
.meas tran z_p16 FIND v(q_p16) AT={tw}
.meas tran d_p16 TRIG v(xp16.k) VAL={vdd/2} RISE=2 TARG v(q_p16) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p16 WHEN v(q_p16)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p16 FIND v(q_p16) AT={tstop - 10e-12}
.meas tran z_p24 FIND v(q_p24) AT={tw}
.meas tran d_p24 TRIG v(xp24.k) VAL={vdd/2} RISE=2 TARG v(q_p24) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p24 WHEN v(q_p24)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p24 FIND v(q_p24) AT={tstop - 10e-12}
.meas tran z_p32 FIND v(q_p32) AT={tw}
.meas tran d_p32 TRIG v(xp32.k) VAL={vdd/2} RISE=2 TARG v(q_p32) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p32 WHEN v(q_p32)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p32 FIND v(q_p32) AT={tstop - 10e-12}
.meas tran z_p40 FIND v(q_p40) AT={tw}
.meas tran d_p40 TRIG v(xp40.k) VAL={vdd/2} RISE=2 TARG v(q_p40) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p40 WHEN v(q_p40)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p40 FIND v(q_p40) AT={tstop - 10e-12}
.meas tran z_p48 FIND v(q_p48) AT={tw}
.meas tran d_p48 TRIG v(xp48.k) VAL={vdd/2} RISE=2 TARG v(q_p48) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p48 WHEN v(q_p48)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p48 FIND v(q_p48) AT={tstop - 10e-12}
.meas tran z_p56 FIND v(q_p56) AT={tw}
.meas tran d_p56 TRIG v(xp56.k) VAL={vdd/2} RISE=2 TARG v(q_p56) VAL={vdd/2} @TOWARD@=1 TD={tw}
.meas tran b_p56 WHEN v(q_p56)={vdd/2} @BACK@=1 TD={tw}
.meas tran e_p56 FIND v(q_p56) AT={tstop - 10e-12}
.end
