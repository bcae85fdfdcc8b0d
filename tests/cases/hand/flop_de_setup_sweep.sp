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
XM64 k d q_m64 vgnd vpwr de_falls x={v - 64e-12}
XM56 k d q_m56 vgnd vpwr de_falls x={v - 56e-12}
XM48 k d q_m48 vgnd vpwr de_falls x={v - 48e-12}
XM40 k d q_m40 vgnd vpwr de_falls x={v - 40e-12}
XM32 k d q_m32 vgnd vpwr de_falls x={v - 32e-12}
XM24 k d q_m24 vgnd vpwr de_falls x={v - 24e-12}
XM16 k d q_m16 vgnd vpwr de_falls x={v - 16e-12}
XM08 k d q_m08 vgnd vpwr de_falls x={v - 8e-12}
XP00 k d q_p00 vgnd vpwr de_falls x={v + 0e-12}
XP08 k d q_p08 vgnd vpwr de_falls x={v + 8e-12}
XP16 k d q_p16 vgnd vpwr de_falls x={v + 16e-12}
XP24 k d q_p24 vgnd vpwr de_falls x={v + 24e-12}
XP32 k d q_p32 vgnd vpwr de_falls x={v + 32e-12}
XP40 k d q_p40 vgnd vpwr de_falls x={v + 40e-12}
XP48 k d q_p48 vgnd vpwr de_falls x={v + 48e-12}
XP56 k d q_p56 vgnd vpwr de_falls x={v + 56e-12}
XP64 k d q_p64 vgnd vpwr de_falls x={v + 64e-12}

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
.meas tran z_m64 FIND v(q_m64) AT={tw}
.meas tran lo_m64 MIN v(q_m64) FROM={tw} TO={tstop}
.meas tran z_m56 FIND v(q_m56) AT={tw}
.meas tran lo_m56 MIN v(q_m56) FROM={tw} TO={tstop}
.meas tran z_m48 FIND v(q_m48) AT={tw}
.meas tran lo_m48 MIN v(q_m48) FROM={tw} TO={tstop}
.meas tran z_m40 FIND v(q_m40) AT={tw}
.meas tran lo_m40 MIN v(q_m40) FROM={tw} TO={tstop}
.meas tran z_m32 FIND v(q_m32) AT={tw}
.meas tran lo_m32 MIN v(q_m32) FROM={tw} TO={tstop}
.meas tran z_m24 FIND v(q_m24) AT={tw}
.meas tran lo_m24 MIN v(q_m24) FROM={tw} TO={tstop}
.meas tran z_m16 FIND v(q_m16) AT={tw}
.meas tran lo_m16 MIN v(q_m16) FROM={tw} TO={tstop}
.meas tran z_m08 FIND v(q_m08) AT={tw}
.meas tran lo_m08 MIN v(q_m08) FROM={tw} TO={tstop}
.meas tran z_p00 FIND v(q_p00) AT={tw}
.meas tran lo_p00 MIN v(q_p00) FROM={tw} TO={tstop}
.meas tran z_p08 FIND v(q_p08) AT={tw}
.meas tran lo_p08 MIN v(q_p08) FROM={tw} TO={tstop}
.meas tran z_p16 FIND v(q_p16) AT={tw}
.meas tran lo_p16 MIN v(q_p16) FROM={tw} TO={tstop}
.meas tran z_p24 FIND v(q_p24) AT={tw}
.meas tran lo_p24 MIN v(q_p24) FROM={tw} TO={tstop}
.meas tran z_p32 FIND v(q_p32) AT={tw}
.meas tran lo_p32 MIN v(q_p32) FROM={tw} TO={tstop}
.meas tran z_p40 FIND v(q_p40) AT={tw}
.meas tran lo_p40 MIN v(q_p40) FROM={tw} TO={tstop}
.meas tran z_p48 FIND v(q_p48) AT={tw}
.meas tran lo_p48 MIN v(q_p48) FROM={tw} TO={tstop}
.meas tran z_p56 FIND v(q_p56) AT={tw}
.meas tran lo_p56 MIN v(q_p56) FROM={tw} TO={tstop}
.meas tran z_p64 FIND v(q_p64) AT={tw}
.meas tran lo_p64 MIN v(q_p64) FROM={tw} TO={tstop}
.end
