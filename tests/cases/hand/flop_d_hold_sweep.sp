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
XM64 k q_m64 vgnd vpwr d_rises x={v - 64e-12}
XM56 k q_m56 vgnd vpwr d_rises x={v - 56e-12}
XM48 k q_m48 vgnd vpwr d_rises x={v - 48e-12}
XM40 k q_m40 vgnd vpwr d_rises x={v - 40e-12}
XM32 k q_m32 vgnd vpwr d_rises x={v - 32e-12}
XM24 k q_m24 vgnd vpwr d_rises x={v - 24e-12}
XM16 k q_m16 vgnd vpwr d_rises x={v - 16e-12}
XM08 k q_m08 vgnd vpwr d_rises x={v - 8e-12}
XP00 k q_p00 vgnd vpwr d_rises x={v + 0e-12}
XP08 k q_p08 vgnd vpwr d_rises x={v + 8e-12}
XP16 k q_p16 vgnd vpwr d_rises x={v + 16e-12}
XP24 k q_p24 vgnd vpwr d_rises x={v + 24e-12}
XP32 k q_p32 vgnd vpwr d_rises x={v + 32e-12}
XP40 k q_p40 vgnd vpwr d_rises x={v + 40e-12}
XP48 k q_p48 vgnd vpwr d_rises x={v + 48e-12}
XP56 k q_p56 vgnd vpwr d_rises x={v + 56e-12}
XP64 k q_p64 vgnd vpwr d_rises x={v + 64e-12}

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
.meas tran z_m64 FIND v(q_m64) AT={tw}
.meas tran d_m64 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m64) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m64 WHEN v(q_m64)={vdd/2} RISE=1 TD={tw}
.meas tran e_m64 FIND v(q_m64) AT={tstop - 10e-12}
.meas tran z_m56 FIND v(q_m56) AT={tw}
.meas tran d_m56 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m56) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m56 WHEN v(q_m56)={vdd/2} RISE=1 TD={tw}
.meas tran e_m56 FIND v(q_m56) AT={tstop - 10e-12}
.meas tran z_m48 FIND v(q_m48) AT={tw}
.meas tran d_m48 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m48) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m48 WHEN v(q_m48)={vdd/2} RISE=1 TD={tw}
.meas tran e_m48 FIND v(q_m48) AT={tstop - 10e-12}
.meas tran z_m40 FIND v(q_m40) AT={tw}
.meas tran d_m40 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m40) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m40 WHEN v(q_m40)={vdd/2} RISE=1 TD={tw}
.meas tran e_m40 FIND v(q_m40) AT={tstop - 10e-12}
.meas tran z_m32 FIND v(q_m32) AT={tw}
.meas tran d_m32 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m32) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m32 WHEN v(q_m32)={vdd/2} RISE=1 TD={tw}
.meas tran e_m32 FIND v(q_m32) AT={tstop - 10e-12}
.meas tran z_m24 FIND v(q_m24) AT={tw}
.meas tran d_m24 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m24) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m24 WHEN v(q_m24)={vdd/2} RISE=1 TD={tw}
.meas tran e_m24 FIND v(q_m24) AT={tstop - 10e-12}
.meas tran z_m16 FIND v(q_m16) AT={tw}
.meas tran d_m16 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m16) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m16 WHEN v(q_m16)={vdd/2} RISE=1 TD={tw}
.meas tran e_m16 FIND v(q_m16) AT={tstop - 10e-12}
.meas tran z_m08 FIND v(q_m08) AT={tw}
.meas tran d_m08 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_m08) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_m08 WHEN v(q_m08)={vdd/2} RISE=1 TD={tw}
.meas tran e_m08 FIND v(q_m08) AT={tstop - 10e-12}
.meas tran z_p00 FIND v(q_p00) AT={tw}
.meas tran d_p00 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p00) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p00 WHEN v(q_p00)={vdd/2} RISE=1 TD={tw}
.meas tran e_p00 FIND v(q_p00) AT={tstop - 10e-12}
.meas tran z_p08 FIND v(q_p08) AT={tw}
.meas tran d_p08 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p08) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p08 WHEN v(q_p08)={vdd/2} RISE=1 TD={tw}
.meas tran e_p08 FIND v(q_p08) AT={tstop - 10e-12}
.meas tran z_p16 FIND v(q_p16) AT={tw}
.meas tran d_p16 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p16) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p16 WHEN v(q_p16)={vdd/2} RISE=1 TD={tw}
.meas tran e_p16 FIND v(q_p16) AT={tstop - 10e-12}
.meas tran z_p24 FIND v(q_p24) AT={tw}
.meas tran d_p24 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p24) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p24 WHEN v(q_p24)={vdd/2} RISE=1 TD={tw}
.meas tran e_p24 FIND v(q_p24) AT={tstop - 10e-12}
.meas tran z_p32 FIND v(q_p32) AT={tw}
.meas tran d_p32 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p32) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p32 WHEN v(q_p32)={vdd/2} RISE=1 TD={tw}
.meas tran e_p32 FIND v(q_p32) AT={tstop - 10e-12}
.meas tran z_p40 FIND v(q_p40) AT={tw}
.meas tran d_p40 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p40) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p40 WHEN v(q_p40)={vdd/2} RISE=1 TD={tw}
.meas tran e_p40 FIND v(q_p40) AT={tstop - 10e-12}
.meas tran z_p48 FIND v(q_p48) AT={tw}
.meas tran d_p48 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p48) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p48 WHEN v(q_p48)={vdd/2} RISE=1 TD={tw}
.meas tran e_p48 FIND v(q_p48) AT={tstop - 10e-12}
.meas tran z_p56 FIND v(q_p56) AT={tw}
.meas tran d_p56 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p56) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p56 WHEN v(q_p56)={vdd/2} RISE=1 TD={tw}
.meas tran e_p56 FIND v(q_p56) AT={tstop - 10e-12}
.meas tran z_p64 FIND v(q_p64) AT={tw}
.meas tran d_p64 TRIG v(k) VAL={vdd/2} RISE=2 TARG v(q_p64) VAL={vdd/2} FALL=1 TD={tw}
.meas tran b_p64 WHEN v(q_p64)={vdd/2} RISE=1 TD={tw}
.meas tran e_p64 FIND v(q_p64) AT={tstop - 10e-12}
.end
