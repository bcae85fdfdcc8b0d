* Hand bench: sky130_fd_sc_hd__sdlclkp_2 min_pulse_width of CLK, the low pulse (fall_constraint)
* Written by tests/cases/hand/make_sweeps.py.
* A plain simulation for tests/unit/test_app_hand_repairs.cpp, which fills $PDK_ROOT, the corner
* (@PROCESS@, @TEMP_C@, @VDD@), the slew of CLK's two pulse edges @CLK_SLEW_NS@, GCLK's load
* @LOAD_PF@, the written width @V_NS@ (50% to 50%) and GATE's old level @GATE_OLD@ (0 or 1), runs
* `ngspice -b` and reads the .meas lines. SCE is low. The latch takes the old GATE while CLK is
* low at the start; CLK rises at 0.3 ns, GATE changes at 1.3 ns while CLK is high, CLK falls at
* tdn = 2.5 ns and rises again after the width. GATE rising (new 1): GCLK must rise through 50%
* within 1.10x the reference delay from CLK's 50%, not fall back through 50%, and end within 10%
* of the swing of the rail. GATE falling (new 0): GCLK must be below 10% of the swing by the end of
* CLK's rising ramp and never above it afterwards. Edges that no table indexes ramp at 0.05 ns.
* Copies share the supplies and GATE:
*   XREF         a low pulse 2 ns wider than its ramp (with GATE rising, the reference)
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
.param gold = {@GATE_OLD@ * vdd}
.param tg = 1.3e-9
.param tdn = 2.5e-9
.param wide = {r + 2e-9}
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
VG g 0 PWL(0 {gold} {tg - ra/2} {gold} {tg + ra/2} {vdd - gold})

* CLK of one copy as its three edges in series: the init rise, then the low pulse's fall at tdn
* and rise w later. A pulse as narrow as its ramp needs no other form.
* subcircuit ports: CLK GATE SCE VGND VNB VPB VPWR GCLK
.subckt low_pulse g q vgnd vpwr params: w=0
VK1 k k1 PWL(0 0 {0.3n - ra/2} 0 {0.3n + ra/2} {vdd})
VK2 k1 k2 PWL(0 0 {tdn - r/2} 0 {tdn + r/2} {-vdd})
VK3 k2 0 PWL(0 0 {tdn + w - r/2} 0 {tdn + w + r/2} {vdd})
X1 k g vgnd vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__sdlclkp_2
C1 q 0 {cl}
.ends

XREF g q_ref vgnd vpwr low_pulse w={wide}
XBND g q_bnd vgnd vpwr low_pulse w={r}
XM32 g q_m32 vgnd vpwr low_pulse w={w_m32}
XM24 g q_m24 vgnd vpwr low_pulse w={w_m24}
XM16 g q_m16 vgnd vpwr low_pulse w={w_m16}
XM08 g q_m08 vgnd vpwr low_pulse w={w_m08}
XP00 g q_p00 vgnd vpwr low_pulse w={w_p00}
XP08 g q_p08 vgnd vpwr low_pulse w={w_p08}
XP16 g q_p16 vgnd vpwr low_pulse w={w_p16}
XP24 g q_p24 vgnd vpwr low_pulse w={w_p24}
XP32 g q_p32 vgnd vpwr low_pulse w={w_p32}
XP40 g q_p40 vgnd vpwr low_pulse w={w_p40}
XP48 g q_p48 vgnd vpwr low_pulse w={w_p48}
XP56 g q_p56 vgnd vpwr low_pulse w={w_p56}

.tran 1p {tstop} 0 3p
* the run's end, CLK's falling 50% and the check's widths as simulated
.meas tran tend PARAM={tstop}
.meas tran tf WHEN v(xref.k)={vdd/2} FALL=1
.meas tran pw_p08 TRIG v(xp08.k) VAL={vdd/2} FALL=1 TARG v(xp08.k) VAL={vdd/2} RISE=2
.meas tran pw_m08 TRIG v(xm08.k) VAL={vdd/2} FALL=1 TARG v(xm08.k) VAL={vdd/2} RISE=2
.meas tran pw_bnd TRIG v(xbnd.k) VAL={vdd/2} FALL=1 TARG v(xbnd.k) VAL={vdd/2} RISE=2
* reference: GCLK's rise from 20% to 80%
.meas tran s_ref TRIG v(q_ref) VAL={0.2*vdd} RISE=1 TD={tdn} TARG v(q_ref) VAL={0.8*vdd} RISE=1 TD={tdn}
* each copy: GCLK's first 50% rise after CLK falls (missing: none), a 50% fall after it
* (missing: none), GCLK at the end, and its highest from the end of CLK's rising ramp
.meas tran u_ref WHEN v(q_ref)={vdd/2} RISE=1 TD={tdn}
.meas tran b_ref WHEN v(q_ref)={vdd/2} FALL=1 TD={tdn}
.meas tran e_ref FIND v(q_ref) AT={tstop - 10e-12}
.meas tran h_ref MAX v(q_ref) FROM={tdn + wide + r/2} TO={tstop}
.meas tran u_bnd WHEN v(q_bnd)={vdd/2} RISE=1 TD={tdn}
.meas tran b_bnd WHEN v(q_bnd)={vdd/2} FALL=1 TD={tdn}
.meas tran e_bnd FIND v(q_bnd) AT={tstop - 10e-12}
.meas tran h_bnd MAX v(q_bnd) FROM={tdn + r + r/2} TO={tstop}
.meas tran u_m32 WHEN v(q_m32)={vdd/2} RISE=1 TD={tdn}
.meas tran b_m32 WHEN v(q_m32)={vdd/2} FALL=1 TD={tdn}
.meas tran e_m32 FIND v(q_m32) AT={tstop - 10e-12}
.meas tran h_m32 MAX v(q_m32) FROM={tdn + w_m32 + r/2} TO={tstop}
.meas tran u_m24 WHEN v(q_m24)={vdd/2} RISE=1 TD={tdn}
.meas tran b_m24 WHEN v(q_m24)={vdd/2} FALL=1 TD={tdn}
.meas tran e_m24 FIND v(q_m24) AT={tstop - 10e-12}
.meas tran h_m24 MAX v(q_m24) FROM={tdn + w_m24 + r/2} TO={tstop}
.meas tran u_m16 WHEN v(q_m16)={vdd/2} RISE=1 TD={tdn}
.meas tran b_m16 WHEN v(q_m16)={vdd/2} FALL=1 TD={tdn}
.meas tran e_m16 FIND v(q_m16) AT={tstop - 10e-12}
.meas tran h_m16 MAX v(q_m16) FROM={tdn + w_m16 + r/2} TO={tstop}
.meas tran u_m08 WHEN v(q_m08)={vdd/2} RISE=1 TD={tdn}
.meas tran b_m08 WHEN v(q_m08)={vdd/2} FALL=1 TD={tdn}
.meas tran e_m08 FIND v(q_m08) AT={tstop - 10e-12}
.meas tran h_m08 MAX v(q_m08) FROM={tdn + w_m08 + r/2} TO={tstop}
.meas tran u_p00 WHEN v(q_p00)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p00 WHEN v(q_p00)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p00 FIND v(q_p00) AT={tstop - 10e-12}
.meas tran h_p00 MAX v(q_p00) FROM={tdn + w_p00 + r/2} TO={tstop}
.meas tran u_p08 WHEN v(q_p08)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p08 WHEN v(q_p08)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p08 FIND v(q_p08) AT={tstop - 10e-12}
.meas tran h_p08 MAX v(q_p08) FROM={tdn + w_p08 + r/2} TO={tstop}
.meas tran u_p16 WHEN v(q_p16)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p16 WHEN v(q_p16)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p16 FIND v(q_p16) AT={tstop - 10e-12}
.meas tran h_p16 MAX v(q_p16) FROM={tdn + w_p16 + r/2} TO={tstop}
.meas tran u_p24 WHEN v(q_p24)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p24 WHEN v(q_p24)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p24 FIND v(q_p24) AT={tstop - 10e-12}
.meas tran h_p24 MAX v(q_p24) FROM={tdn + w_p24 + r/2} TO={tstop}
.meas tran u_p32 WHEN v(q_p32)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p32 WHEN v(q_p32)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p32 FIND v(q_p32) AT={tstop - 10e-12}
.meas tran h_p32 MAX v(q_p32) FROM={tdn + w_p32 + r/2} TO={tstop}
.meas tran u_p40 WHEN v(q_p40)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p40 WHEN v(q_p40)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p40 FIND v(q_p40) AT={tstop - 10e-12}
.meas tran h_p40 MAX v(q_p40) FROM={tdn + w_p40 + r/2} TO={tstop}
.meas tran u_p48 WHEN v(q_p48)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p48 WHEN v(q_p48)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p48 FIND v(q_p48) AT={tstop - 10e-12}
.meas tran h_p48 MAX v(q_p48) FROM={tdn + w_p48 + r/2} TO={tstop}
.meas tran u_p56 WHEN v(q_p56)={vdd/2} RISE=1 TD={tdn}
.meas tran b_p56 WHEN v(q_p56)={vdd/2} FALL=1 TD={tdn}
.meas tran e_p56 FIND v(q_p56) AT={tstop - 10e-12}
.meas tran h_p56 MAX v(q_p56) FROM={tdn + w_p56 + r/2} TO={tstop}
.end
