"""Writes the four sweep decks of tests/unit/test_app_hand_repairs.cpp into tests/cases/hand/:
flop_de_setup_sweep.sp, flop_d_hold_sweep.sp, gating_low_pulse_sweep.sp and flop_low_pulse_sweep.sp.
The text of each deck is written out below, and the copies of a sweep (their .param, instance and
.meas lines) are filled in from its offsets. Run from the project root:
python3 tests/cases/hand/make_sweeps.py, or with a folder as the argument to write the decks there."""
import os
import sys

# offsets from the written value (ps)
CONSTRAINT_SWEEP = range(-64, 65, 8)
PULSE_SWEEP = range(-32, 57, 8)

DE_SETUP = """\
* Hand bench: sky130_fd_sc_hd__edfxtp_1 setup_rising of DE (when !D&Q) against CLK, DE falling
* Written by tests/cases/hand/make_sweeps.py.
* A plain simulation for tests/unit/test_app_hand_repairs.cpp, which fills $PDK_ROOT, the corner
* (@PROCESS@, @TEMP_C@, @VDD@), the slews @CLK_SLEW_NS@ and @DE_SLEW_NS@, Q's load @LOAD_PF@ and
* the written value @V_NS@ (DE's 50% before CLK's 50%), runs `ngspice -b` and reads the .meas
* lines. CLK's first rise at 0.3 ns with D and DE high stores Q0 = 1; CLK falls at 0.8 ns and D
* falls at 1 ns, so the master takes 0 while Q holds 1. These old levels stand more than 4 ns
* before the first measured ramp; CLK's measured rise is at tc = 7.2 ns. CLK samples DE low and
* keeps Q, so Q must stay within 10% of the swing of 1 to the end; a DE still high at the rise
* stores D, and Q falls. Edges that no table indexes ramp at 0.05 ns.
* Copies share the supplies, CLK and D:
*   XREF         DE falls with D and rises 2 ns beyond both ramps before CLK: Q falls (the
*                reference CLK->Q, which sets the window)
*   XM64 .. XP64 DE falls V + k ps before CLK, k from -64 to 64 in steps of 8; XP08 and XM08 are
*                the check at V + 8 ps and V - 8 ps
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp @TEMP_C@

.param vdd = @VDD@
.param cl = {@LOAD_PF@ * 1e-12}
* ramps rail to rail in slew / 0.6, placed by their 50% time
.param rk = {@CLK_SLEW_NS@ * 1e-9 / 0.6}
.param re = {@DE_SLEW_NS@ * 1e-9 / 0.6}
.param ra = {0.05e-9 / 0.6}
.param v = {@V_NS@ * 1e-9}
.param tc = 7.2e-9
.param tref = {tc - rk/2 - ra/2 - 2e-9}
* the window opens 1 ns before CLK's rise and ends 1.2 ns after it
.param tw = {tc - 1e-9}
.param tstop = {tc + 1.2e-9}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {0.3n - ra/2} 0 {0.3n + ra/2} {vdd} {0.8n - ra/2} {vdd} {0.8n + ra/2} 0
+ {tc - rk/2} 0 {tc + rk/2} {vdd})
VD d 0 PWL(0 {vdd} {1n - ra/2} {vdd} {1n + ra/2} 0)
VER er 0 PWL(0 {vdd} {1n - ra/2} {vdd} {1n + ra/2} 0 {tref - ra/2} 0 {tref + ra/2} {vdd})

* one copy: DE falls x before CLK's 50%
* subcircuit ports: CLK D DE VGND VNB VPB VPWR Q
.subckt de_falls k d q vgnd vpwr params: x=0
VE e 0 PWL(0 {vdd} {tc - x - re/2} {vdd} {tc - x + re/2} 0)
X1 k d e vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__edfxtp_1
C1 q 0 {cl}
.ends

XREF k d er vgnd vgnd vpwr vpwr q_ref sky130_fd_sc_hd__edfxtp_1
CREF q_ref 0 {cl}
<copies>

.tran 1p {tstop} 0 3p
* the run's end, CLK's measured 50%, D's fall to the old levels, the reference's DE rise, and
* DE's fall in the check's copies and in the earliest
.meas tran tend PARAM={tstop}
.meas tran tk WHEN v(k)={vdd/2} RISE=2
.meas tran tdf WHEN v(d)={vdd/2} FALL=1
.meas tran te_ref WHEN v(er)={vdd/2} RISE=1
.meas tran te_p08 WHEN v(xp08.e)={vdd/2} FALL=1
.meas tran te_m08 WHEN v(xm08.e)={vdd/2} FALL=1
.meas tran te_p64 WHEN v(xp64.e)={vdd/2} FALL=1
* reference: Q as the window opens, CLK->Q at 50%, Q's fall from 80% to 20%
.meas tran z_ref FIND v(q_ref) AT={tw}
.meas tran d_ref TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_ref) VAL={vdd/2} FALL=1 TD={tw}
.meas tran s_ref TRIG v(q_ref) VAL={0.8*vdd} FALL=1 TD={tw} TARG v(q_ref) VAL={0.2*vdd} FALL=1 TD={tw}
* each copy: Q as the window opens, lowest Q in the window
<meas>
.end
"""

D_HOLD = """\
* Hand bench: sky130_fd_sc_hd__edfxtp_1 hold_rising of D (when DE) against CLK, D rising
* Written by tests/cases/hand/make_sweeps.py.
* A plain simulation for tests/unit/test_app_hand_repairs.cpp, which fills $PDK_ROOT, the corner
* (@PROCESS@, @TEMP_C@, @VDD@), the slews @CLK_SLEW_NS@ and @D_SLEW_NS@, Q's load @LOAD_PF@ and
* the written value @V_NS@ (D's 50% after CLK's 50%, before it when negative), runs `ngspice -b`
* and reads the .meas lines. DE is high throughout. CLK's first rise at 0.3 ns with D high stores
* Q0 = 1, what the new levels store; CLK falls at 0.8 ns and D falls at 1 ns. These old levels
* stand more than 4 ns before the first measured ramp; CLK's measured rise is at tc = 5.5 ns. CLK
* samples D low, so Q must fall through 50% within 1.10x the reference CLK->Q, not rise back
* through 50%, and end within 10% of the swing of 0; a D that rises too early is stored, and Q
* stays at 1. Edges that no table indexes ramp at 0.05 ns.
* Copies share the supplies, CLK and DE:
*   XREF         D rises 2 ns beyond both ramps after CLK, after the run's end (the reference)
*   XM64 .. XP64 D rises V + k ps after CLK, k from -64 to 64 in steps of 8; XP08 and XM08 are the
*                check at V + 8 ps and V - 8 ps
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" @PROCESS@
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp @TEMP_C@

.param vdd = @VDD@
.param cl = {@LOAD_PF@ * 1e-12}
* ramps rail to rail in slew / 0.6, placed by their 50% time
.param rk = {@CLK_SLEW_NS@ * 1e-9 / 0.6}
.param rd = {@D_SLEW_NS@ * 1e-9 / 0.6}
.param ra = {0.05e-9 / 0.6}
.param v = {@V_NS@ * 1e-9}
.param tc = 5.5e-9
.param tref = {tc + rk/2 + ra/2 + 2e-9}
* the window opens 1 ns before CLK's rise and ends 1.2 ns after it
.param tw = {tc - 1e-9}
.param tstop = {tc + 1.2e-9}

VPWR vpwr 0 {vdd}
VGND vgnd 0 0
VK k 0 PWL(0 0 {0.3n - ra/2} 0 {0.3n + ra/2} {vdd} {0.8n - ra/2} {vdd} {0.8n + ra/2} 0
+ {tc - rk/2} 0 {tc + rk/2} {vdd})
VDR dr 0 PWL(0 {vdd} {1n - ra/2} {vdd} {1n + ra/2} 0 {tref - ra/2} 0 {tref + ra/2} {vdd})

* one copy: D rises x after CLK's 50%
* subcircuit ports: CLK D DE VGND VNB VPB VPWR Q
.subckt d_rises k q vgnd vpwr params: x=0
VD d 0 PWL(0 {vdd} {1n - ra/2} {vdd} {1n + ra/2} 0 {tc + x - rd/2} 0 {tc + x + rd/2} {vdd})
X1 k d vpwr vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__edfxtp_1
C1 q 0 {cl}
.ends

XREF k dr vpwr vgnd vgnd vpwr vpwr q_ref sky130_fd_sc_hd__edfxtp_1
CREF q_ref 0 {cl}
<copies>

.tran 1p {tstop} 0 3p
* the run's end, CLK's measured 50%, D's fall to the old levels, and D's rise in the check's
* copies, the earliest and the latest
.meas tran tend PARAM={tstop}
.meas tran tk WHEN v(k)={vdd/2} RISE=2
.meas tran tdf WHEN v(dr)={vdd/2} FALL=1
.meas tran td_p08 WHEN v(xp08.d)={vdd/2} RISE=1
.meas tran td_m08 WHEN v(xm08.d)={vdd/2} RISE=1
.meas tran td_m64 WHEN v(xm64.d)={vdd/2} RISE=1
.meas tran td_p64 WHEN v(xp64.d)={vdd/2} RISE=1
* reference: Q as the window opens, CLK->Q at 50%, Q's fall from 80% to 20%
.meas tran z_ref FIND v(q_ref) AT={tw}
.meas tran d_ref TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_ref) VAL={vdd/2} FALL=1 TD={tw}
.meas tran s_ref TRIG v(q_ref) VAL={0.8*vdd} FALL=1 TD={tw} TARG v(q_ref) VAL={0.2*vdd} FALL=1 TD={tw}
* each copy: Q as the window opens, CLK->Q at 50% (missing: Q never fell), a rise back through
* 50% (missing: none), Q at the end
<meas>
.end
"""

GATING_LOW_PULSE = """\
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
<widths>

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
<copies>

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
<meas>
.end
"""

FLOP_LOW_PULSE = """\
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
<widths>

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
<copies>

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
<meas>
.end
"""


def per_offset(sweep, *forms):
    """The forms' lines for every offset k, with <n> the copy's name (m08, p16), <N> its instance
    name and <x> the written value moved by k."""
    out = []
    for k in sweep:
        n = f"{'m' if k < 0 else 'p'}{abs(k):02d}"
        fill = {"<n>": n, "<N>": n.upper(), "<x>": f"v {'-' if k < 0 else '+'} {abs(k)}e-12"}
        for form in forms:
            for mark, text in fill.items():
                form = form.replace(mark, text)
            out.append(form + "\n")
    return "".join(out)


def filled(template, **blocks):
    for mark, text in blocks.items():
        line = f"<{mark}>\n"
        assert template.count(line) == 1, mark
        template = template.replace(line, text)
    return template


def decks():
    yield "flop_de_setup_sweep.sp", filled(
        DE_SETUP,
        copies=per_offset(CONSTRAINT_SWEEP, "X<N> k d q_<n> vgnd vpwr de_falls x={<x>}"),
        meas=per_offset(CONSTRAINT_SWEEP,
                        ".meas tran z_<n> FIND v(q_<n>) AT={tw}",
                        ".meas tran lo_<n> MIN v(q_<n>) FROM={tw} TO={tstop}"))

    yield "flop_d_hold_sweep.sp", filled(
        D_HOLD,
        copies=per_offset(CONSTRAINT_SWEEP, "X<N> k q_<n> vgnd vpwr d_rises x={<x>}"),
        meas=per_offset(CONSTRAINT_SWEEP,
                        ".meas tran z_<n> FIND v(q_<n>) AT={tw}",
                        ".meas tran d_<n> TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_<n>) VAL={vdd/2} FALL=1 TD={tw}",
                        ".meas tran b_<n> WHEN v(q_<n>)={vdd/2} RISE=1 TD={tw}",
                        ".meas tran e_<n> FIND v(q_<n>) AT={tstop - 10e-12}"))

    yield "gating_low_pulse_sweep.sp", filled(
        GATING_LOW_PULSE,
        widths=per_offset(PULSE_SWEEP, ".param w_<n> = {max(<x>, r)}"),
        copies=per_offset(PULSE_SWEEP, "X<N> g q_<n> vgnd vpwr low_pulse w={w_<n>}"),
        meas=per_offset(PULSE_SWEEP,
                        ".meas tran u_<n> WHEN v(q_<n>)={vdd/2} RISE=1 TD={tdn}",
                        ".meas tran b_<n> WHEN v(q_<n>)={vdd/2} FALL=1 TD={tdn}",
                        ".meas tran e_<n> FIND v(q_<n>) AT={tstop - 10e-12}",
                        ".meas tran h_<n> MAX v(q_<n>) FROM={tdn + w_<n> + r/2} TO={tstop}"))

    yield "flop_low_pulse_sweep.sp", filled(
        FLOP_LOW_PULSE,
        widths=per_offset(PULSE_SWEEP, ".param w_<n> = {max(<x>, r)}"),
        copies=per_offset(PULSE_SWEEP, "X<N> d q_<n> vgnd vpwr low_pulse w={w_<n>}"),
        meas=per_offset(PULSE_SWEEP,
                        ".meas tran z_<n> FIND v(q_<n>) AT={tw}",
                        ".meas tran d_<n> TRIG v(x<n>.k) VAL={vdd/2} RISE=2 TARG v(q_<n>) VAL={vdd/2} @TOWARD@=1 TD={tw}",
                        ".meas tran b_<n> WHEN v(q_<n>)={vdd/2} @BACK@=1 TD={tw}",
                        ".meas tran e_<n> FIND v(q_<n>) AT={tstop - 10e-12}"))


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__))
    for name, text in decks():
        with open(os.path.join(folder, name), "w") as f:
            f.write(text)


if __name__ == "__main__":
    main()
