* Second review probe, case 2, frontend_ss4 against frontend_ss16 at tt
* Two independent frontend fixtures in one netlist, VPWR 3.3 V, sharing only the supplies
* and the gate drives: P1 = sky130_fd_pr__pfet_g5v0d10v5 (w 0.84 um, l 0.5 um, m 16 on vs16 and m 4 on
* vs4; source V_SENSOR, drain VGND, body VPWR), each with its own P2 = pfet_g5v0d10v5 (w 0.84 um,
* l 0.5 um) from VPWR to its V_SENSOR and its own C_sample = 1 pF to ground. No extracted cell: neither
* frontend is built yet.
* Timing: the operating point at t = 0 is the pre-charge (P2 on, G = VPWR, V_SENSOR = VPWR). At t0 = 1 us,
* with 1 ns edges, P2's gate goes to VPWR (off) and G goes to 0 V (selected). V(V_SENSOR) is read at
* t0 + t_sample = 11 us (t_sample 10 us). Maximum time step t_sample/1000 = 10 ns.
* Sweep: one ngspice session; temperature 0, 10, ..., 100 and 27 C.
* TC: least-squares straight line over 0..100 C (11 points) for each fixture. Readings of ss4:
*   own trim:  T_est = 27 + (V4 - V4(27 C))/TC16   (ss16 TC, ss4's own 27 C offset)
*   ss16 trim: T_est = 27 + (V4 - V16(27 C))/TC16  (ss16 TC and ss16 offset)
*
* Run (from the repository root; $PDK_ROOT is replaced by sed, the kit's spinit sets ngbehavior=hsa):
*   RUN=build/probes/second-review-probe; mkdir -p $RUN
*   cp $PDK_ROOT/sky130A/libs.tech/combined/spinit $RUN/.spiceinit
*   sed "s|\$PDK_ROOT|$PDK_ROOT|" benches/probes/second_review_fingers.sp > $RUN/fingers.sp
*   (cd $RUN && OMP_NUM_THREADS=1 ngspice -b fingers.sp > fingers.log 2>&1)
* Outputs in $RUN: fingers.log (figures as "name = value unit" lines) and fingers.csv (per temperature).

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vpwr vpwr 0 dc 3.3
vgnd vgnd 0 dc 0
* sel: 0 during pre-charge, 1 from t0 = 1 us
vsel sel 0 pulse(0 1 1u 1n 1n 1 2)
* P2 gate: 0 V during pre-charge, VPWR after t0
bg2 g2 0 v = v(vpwr)*v(sel)
* P1 gate G = !SEL: VPWR during pre-charge (deselected), 0 V after t0 (selected)
bg1 g 0 v = v(vpwr)*(1-v(sel))

* pin order d g s b
* frontend_ss16 fixture
xp2a vs16 g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xp1a vgnd g vs16 vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 m=16
csa vs16 0 1p
* frontend_ss4 fixture
xp2b vs4 g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5
xp1b vgnd g vs4 vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 m=4
csb vs4 0 1p

.control
set num_threads=1
set numdgt=7
setplot new
set res = $curplot
let temps = vector(12)
let v16 = vector(12)
let v4 = vector(12)
let k = 0
foreach t 0 10 20 30 40 50 60 70 80 90 100 27
  option temp = $t
  tran 10n 11u 0 10n
  meas tran va find v(vs16) at=11u
  meas tran vb find v(vs4) at=11u
  let {$res}.v16[{$res}.k] = va
  let {$res}.v4[{$res}.k] = vb
  let {$res}.temps[{$res}.k] = $t
  let {$res}.k = {$res}.k + 1
end
setplot $res

let tf = temps[0,10]
let tm = mean(tf)
let sxx = mean((tf-tm)*(tf-tm))
let tc16 = mean((tf-tm)*(v16[0,10]-mean(v16[0,10])))/sxx
let tc4 = mean((tf-tm)*(v4[0,10]-mean(v4[0,10])))/sxx
let r2_16 = mean((tf-tm)*(v16[0,10]-mean(v16[0,10])))^2/(sxx*mean((v16[0,10]-mean(v16[0,10]))^2))
let r2_4 = mean((tf-tm)*(v4[0,10]-mean(v4[0,10])))^2/(sxx*mean((v4[0,10]-mean(v4[0,10]))^2))
let v16_27 = v16[11]
let v4_27 = v4[11]
let dv27 = 1000*(v16_27-v4_27)
let ktqln4 = 1000*8.617333e-5*300.15*ln(4)
let tc16mv = 1000*tc16
let tc4mv = 1000*tc4
let dtc = tc4mv-tc16mv
* ss16 read with its own TC and trim (reference)
let err16 = 27 + (v16-v16_27)/tc16 - temps
* ss4 read with the ss16 TC and its own 27 C trim
let errown = 27 + (v4-v4_27)/tc16 - temps
* ss4 read with the ss16 TC and the ss16 27 C trim
let err16off = 27 + (v4-v16_27)/tc16 - temps
* ss4 read with its own TC and its own 27 C trim (reference)
let err4self = 27 + (v4-v4_27)/tc4 - temps
let eown100 = errown[10]
let e16off100 = err16off[10]
let wown = vecmax(abs(errown))
let w16off = vecmax(abs(err16off))
let w16 = vecmax(abs(err16))
let w4self = vecmax(abs(err4self))
echo "RESULT vsensor_27C_ss16 = $&v16_27 V"
echo "RESULT vsensor_27C_ss4 = $&v4_27 V"
echo "RESULT dv27_ss16_minus_ss4 = $&dv27 mV"
echo "RESULT kT/q_ln4_at_27C = $&ktqln4 mV"
echo "RESULT slope_ss16 = $&tc16mv mV/C"
echo "RESULT slope_ss4 = $&tc4mv mV/C"
echo "RESULT slope_ss4_minus_ss16 = $&dtc mV/C"
echo "RESULT r2_ss16 = $&r2_16"
echo "RESULT r2_ss4 = $&r2_4"
echo "RESULT ss4_ss16TC_owntrim_error_100C = $&eown100 C"
echo "RESULT ss4_ss16TC_owntrim_worst_abs = $&wown C"
echo "RESULT ss4_ss16TC_ss16trim_error_100C = $&e16off100 C"
echo "RESULT ss4_ss16TC_ss16trim_worst_abs = $&w16off C"
echo "RESULT ss16_owntrim_worst_abs = $&w16 C"
echo "RESULT ss4_ownTC_owntrim_worst_abs = $&w4self C"
print temps v16 v4 err16 errown err16off err4self
set wr_singlescale
set wr_vecnames
wrdata fingers.csv v16 v4 err16 errown err16off err4self
.endc
.end
