* conb_1 leakage
*
* Hand-written second simulation of edgetherm_hv__conb_1's Liberty leakage, run by
* benches/hand/conb_liberty_run.py. The runner writes point.sp (models, temperature, .param vdd) and
* netlist.sp (the extracted cell) beside this deck. Leakage is vdd times the current out of VPWR at the DC
* operating point, in nW, with HI and LO open as in the characteriser.
*
* gmin is set to 1e-15 S, the characteriser's leakage gmin. The runs at the default gmin and at 1e-21 S
* are printed for information, and show how far the rounding of the operating point moves the current.

.include point.sp
.include netlist.sp

.csparam vdd = {vdd}

* supplies and the cell, with HI and LO on no other element
vpwr vpwr 0 dc {vdd}
vgnd vgnd 0 dc 0
* the subckt's ports are HI LO VGND VNB VPB VPWR, with VPB on VPWR and VNB on VGND
xdut hi lo vgnd vgnd vpwr vpwr edgetherm_hv__conb_1

.control
set num_threads=1
set rndseed=1
set numdgt=7

* solve the operating point at the stated gmin
option gmin=1e-15
op
let leak = -vdd * i(vpwr) * 1e9
let high = v(hi)
let low = v(lo)
let across = vdd - v(hi)
echo "RESULT leakage $&leak"
echo "RESULT hi $&high"
echo "RESULT lo $&low"
echo "INFO VPWR - HI = $&across V and LO = $&low V, the bias across the pfet's and the nfet's channel"
destroy

* repeat at the default gmin and at a negligible one, for information
foreach g 1e-12 1e-21
  option gmin=$g
  op
  let leak = -vdd * i(vpwr) * 1e9
  echo "INFO leakage at gmin $g: $&leak nW"
  destroy
end
quit
.endc
.end
