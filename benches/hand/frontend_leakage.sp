* frontend_ss16 leakage of both SEL states
*
* Hand-written second simulation of frontend_ss16's Liberty leakage, run by
* benches/hand/frontend_liberty_run.py. The runner writes point.sp (models, temperature, .param vdd) and
* netlist.sp (the extracted cell, or its CDL for the listed schematic run) beside this deck. Leakage is vdd
* times the current out of VPWR at the DC operating point, in nW, with V_SENSOR open as in the characteriser.
*
* gmin is set to 1e-15 S, the characteriser's leakage gmin, because ngspice's default of 1e-12 S shunts
* every junction with more current than a thick-oxide device leaks at 25 C.

.include point.sp
.include netlist.sp

.csparam vdd = {vdd}

* supplies, SEL and the cell, with V_SENSOR on no other element
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
vsel sel 0 dc 0
xdut sel vgnd vpwr vsensor edgetherm_hv__frontend_ss16

.control
set num_threads=1
set rndseed=1
set numdgt=7
option gmin=1e-15

* solve SEL low, then SEL high
foreach state 0 1
  let level = vdd * $state
  alter vsel dc = $&level
  op
  let leak = -vdd * i(vpwr) * 1e9
  let gate = v(xdut.g)
  let float = v(vsensor)
  echo "RESULT leakage_sel$state $&leak"
  echo "RESULT gate_sel$state $&gate"
  echo "INFO SEL=$state: V_SENSOR floats at $&float V"
  destroy
end
quit
.endc
.end
