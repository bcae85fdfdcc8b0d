* DECOR {bench_set}: {cell} at {corner}
* Loaded once a session. Each point re-applies every PWL and load by alter, then runs tran: no
* state carries over from the point before.
* The kit root is filled in at load time: the hashed deck holds no absolute path.
.lib "{PDK_ROOT}/{pdk}/libs.tech/combined/sky130.lib.spice" {process}
.include "{PDK_ROOT}/{pdk}/libs.ref/{library}/spice/{library}.spice"
.temp {temp}
.options {options}
* supplies and wells at the corner's voltage
{supplies}
* one PWL source a signal input, 0 until a point sets it
{sources}
X0 {ports} {cell}
* one load a signal output
{loads}
.save {saves}
.end
