* frontend_ss16 V_SENSOR capacitance by small-signal AC
*
* Hand-written second simulation of V_SENSOR's Liberty capacitance, run by
* benches/hand/frontend_liberty_run.py. The runner writes point.sp (models, temperature, .param vdd and
* intervals) and netlist.sp (the extracted netlist) beside this deck. SEL is low and the supplies are at
* vdd and 0 V, as in the characteriser's second instance, so P1 is off.
*
* V_SENSOR is held at intervals + 1 evenly spaced levels from 0 V to vdd. At each level the deck prints the
* gate node G from the operating point and C = Im(Y) / (2 pi f) from an AC run at 1 MHz. The runner
* integrates C(V) over the swing.
*
* The inverter's pfet holds G. At 1 MHz G stays at AC ground, so the AC run gives dQ/dV of V_SENSOR with G
* settled, as the charge over swing counts it at the end of its window. The deck also prints C at the
* middle level at 100 kHz and 10 MHz, for information.

.include point.sp
.include netlist.sp

.csparam vdd = {vdd}
.csparam intervals = {intervals}

* supplies and a deselected frontend
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
vsel sel 0 dc 0
vsense vsensor 0 dc 0 ac 1
xdut sel vgnd vpwr vsensor edgetherm_hv__frontend_ss16

.control
set num_threads=1
set rndseed=1
set numdgt=7
let freq = 1e6
let k = 0
while k <= intervals
  let level = vdd * k / intervals
  alter vsense dc = $&level

  * read G at the operating point
  op
  let gate = v(xdut.g)
  echo "RESULT level_$&k $&level"
  echo "RESULT gate_$&k $&gate"
  destroy

  * take C from the current into V_SENSOR
  ac lin 1 $&freq $&freq
  let cap = -imag(i(vsense)) / (2 * pi * freq)
  echo "RESULT cap_$&k $&cap"
  destroy
  let k = k + 1
end

* repeat the middle level at two other frequencies, for information
let level = vdd / 2
alter vsense dc = $&level
foreach f 1e5 1e7
  ac lin 1 $f $f
  let cap = -imag(i(vsense)) / (2 * pi * $f)
  echo "INFO C at $&level V and $f Hz: $&cap F"
  destroy
end
quit
.endc
.end
