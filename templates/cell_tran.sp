* DECOR {bench_set}: {cell} at {corner}
* Deck template (templates/cell_tran.sp). One session loads this once; each point re-applies every
* source's PWL and every load by alter, then runs tran. {PDK_ROOT} is filled in at load time.
.lib "{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice" {process}
.include "{PDK_ROOT}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.temp {temp}
.options {options}
* supplies and wells at the corner's voltage
{supplies}
* one PWL source a signal input (held at 0 until a point sets it)
{sources}
X0 {ports} {cell}
* one load a signal output
{loads}
.save {saves}
.end
