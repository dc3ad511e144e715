* Second review probe, case 1, supply shift at tt
* Frontend fixture of frontend_ss16 (P1 = sky130_fd_pr__pfet_g5v0d10v5, w 0.84 um,
* l 0.5 um, m 16; source V_SENSOR, drain VGND, body VPWR), P2 = pfet_g5v0d10v5 (w 0.84 um, l 0.5 um)
* from VPWR to V_SENSOR, C_sample = 1 pF from V_SENSOR to ground. No extracted cell: frontend_ss16 is
* not built yet.
* Timing: the operating point at t = 0 is the pre-charge (P2 on, G = VPWR, V_SENSOR = VPWR). At t0 = 1 us,
* with 1 ns edges, P2's gate goes to VPWR (off) and G goes to 0 V (selected). V(V_SENSOR) is read at
* t0 + t_sample = 11 us (t_sample 10 us). Maximum time step t_sample/1000 = 10 ns.
* Sweep: one ngspice session; VPWR 3.0, 3.3, 3.6 V by alter; temperature 0, 10, ..., 100 and 27 C.
* TC: least-squares straight line over 0..100 C (11 points) at VPWR 3.3 V. Trim: one point, 27 C and
* 3.3 V: T_est = 27 + (V - V27_3v3)/TC. The errors at 3.0 V and 3.6 V use that trim, not a new one.
*
* Run (from the repository root; $PDK_ROOT is replaced by sed, the kit's spinit sets ngbehavior=hsa):
*   RUN=build/probes/second-review-probe; mkdir -p $RUN
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit $RUN/.spiceinit
*   sed "s|\$PDK_ROOT|$PDK_ROOT|" benches/probes/second_review_supply.sp > $RUN/supply.sp
*   (cd $RUN && OMP_NUM_THREADS=1 ngspice -b supply.sp > supply.log 2>&1)
* Outputs in $RUN: supply.log (figures as "name = value unit" lines) and supply.csv (per temperature).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vpwr vpwr 0 dc 3.3
vgnd vgnd 0 dc 0
* sel: 0 during pre-charge, 1 from t0 = 1 us
vsel sel 0 pulse(0 1 1u 1n 1n 1 2)
* P2 gate: 0 V during pre-charge, VPWR after t0 (follows VPWR under alter)
bg2 g2 0 v = v(vpwr)*v(sel)
* P1 gate G = !SEL: VPWR during pre-charge (deselected), 0 V after t0 (selected)
bg1 g 0 v = v(vpwr)*(1-v(sel))

* pin order d g s b
xp2 vsensor g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xp1 vgnd g vsensor vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 m=16
csample vsensor 0 1p

.control
set num_threads=1
set numdgt=7
setplot new
set res = $curplot
let temps = vector(12)
let v30 = vector(12)
let v33 = vector(12)
let v36 = vector(12)
let k = 0
foreach t 0 10 20 30 40 50 60 70 80 90 100 27
  option temp = $t
  alter vpwr dc = 3.0
  tran 10n 11u 0 10n
  meas tran vs find v(vsensor) at=11u
  let {$res}.v30[{$res}.k] = vs
  alter vpwr dc = 3.3
  tran 10n 11u 0 10n
  meas tran vs find v(vsensor) at=11u
  let {$res}.v33[{$res}.k] = vs
  alter vpwr dc = 3.6
  tran 10n 11u 0 10n
  meas tran vs find v(vsensor) at=11u
  let {$res}.v36[{$res}.k] = vs
  let {$res}.temps[{$res}.k] = $t
  let {$res}.k = {$res}.k + 1
end
setplot $res

* straight line over 0..100 C (indices 0..10) at 3.3 V
let tf = temps[0,10]
let vf = v33[0,10]
let tm = mean(tf)
let vm = mean(vf)
let tc = mean((tf-tm)*(vf-vm))/mean((tf-tm)*(tf-tm))
let r2 = mean((tf-tm)*(vf-vm))^2/(mean((tf-tm)*(tf-tm))*mean((vf-vm)*(vf-vm)))
let nonlin = vecmax(abs(vf-(vm+tc*(tf-tm))))/abs(tc)
* one-point trim at 27 C (index 11) and 3.3 V
let v27 = v33[11]
let err30 = 27 + (v30-v27)/tc - temps
let err33 = 27 + (v33-v27)/tc - temps
let err36 = 27 + (v36-v27)/tc - temps
let tcmv = tc*1000
let w30 = vecmax(abs(err30))
let w33 = vecmax(abs(err33))
let w36 = vecmax(abs(err36))
let d30 = (v33[11]-v30[11])/0.3
let d36 = (v36[11]-v33[11])/0.3
let d = (v36[11]-v30[11])/0.6
let s30 = 1000*mean((tf-tm)*(v30[0,10]-mean(v30[0,10])))/mean((tf-tm)*(tf-tm))
let s36 = 1000*mean((tf-tm)*(v36[0,10]-mean(v36[0,10])))/mean((tf-tm)*(tf-tm))
let dv27_30 = 1000*(v30[11]-v33[11])
let dv27_36 = 1000*(v36[11]-v33[11])
let e27_30 = err30[11]
let e27_36 = err36[11]
echo "RESULT slope_3v3 = $&tcmv mV/C"
echo "RESULT r2_3v3 = $&r2"
echo "RESULT nonlinearity_3v3 = $&nonlin C"
echo "RESULT slope_3v0 = $&s30 mV/C"
echo "RESULT slope_3v6 = $&s36 mV/C"
echo "RESULT vsensor_27C_3v3 = $&v27 V"
echo "RESULT dv27_3v0_minus_3v3 = $&dv27_30 mV"
echo "RESULT dv27_3v6_minus_3v3 = $&dv27_36 mV"
echo "RESULT dVsensor_dVPWR_27C_3v0_to_3v6 = $&d V/V"
echo "RESULT dVsensor_dVPWR_27C_3v0_to_3v3 = $&d30 V/V"
echo "RESULT dVsensor_dVPWR_27C_3v3_to_3v6 = $&d36 V/V"
echo "RESULT error_27C_3v0 = $&e27_30 C"
echo "RESULT error_27C_3v6 = $&e27_36 C"
echo "RESULT worst_abs_error_3v3 = $&w33 C"
echo "RESULT worst_abs_error_3v0 = $&w30 C"
echo "RESULT worst_abs_error_3v6 = $&w36 C"
print temps v30 v33 v36 err30 err33 err36
set wr_singlescale
set wr_vecnames
wrdata supply.csv v30 v33 v36 err30 err33 err36
.endc
.end
