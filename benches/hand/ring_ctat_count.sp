* ro_ctat frequency by edge count
*
* Hand-written second simulation of the ring bench's frequency of edgetherm_hv__ro_ctat, run by
* benches/hand/ring_run.py. The runner writes point.sp (models, temperature, .param vdd, tstart, window
* and tstep) and netlist.sp (the extracted cell) beside this deck. The deck counts the rising edges of OUT
* through vdd / 2 over a fixed window that starts long after EN rises, with a fixed time step, so that no
* period of the bench sets the run. The frequency is the count over the window.
*
* OUT carries the bench's load, out_load_ff of [ring] in rules/sky130_hv.toml.

.include point.sp
.include netlist.sp

.csparam vdd = {vdd}
.csparam tstart = {tstart}
.csparam window = {window}
.csparam tstep = {tstep}

* supplies, and EN rising after the disabled ring's operating point
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
ven en 0 pwl(0 0 1n 0 1.1n {vdd})
* the subckt's ports are EN VGND VNB VPB VPWR OUT
xdut en vgnd vgnd vpwr vpwr out edgetherm_hv__ro_ctat
cload out 0 8.66f
* the simulator's temperature
btemp tread 0 v=temper

.control
set num_threads=1
set rndseed=1
set numdgt=9
let tstop = tstart + window
set tstop = "$&tstop"
set tstep = "$&tstep"
tran $tstep $tstop 0 $tstep

* count the steps where OUT has just crossed vdd / 2 upwards inside the window
let above = pos(v(out) - vdd / 2)
let n = length(above)
let rising = pos(above[1,n - 1] - above[0,n - 2])
let later = time[1,n - 1]
let inside = pos(later - tstart)
let count = mean(rising * inside) * (n - 1)
let temp_read = v(tread)[n - 1]
echo "RESULT count $&count"
echo "RESULT window $&window"
echo "RESULT temp_read $&temp_read"
quit
.endc
.end
