# frontend_ss16 and frontend_ss4

The frontend cells are not drawn yet. This page states the rules that they and their bench must meet, so
that you can draw and test them against it.

## Circuit

P1 is a `sky130_fd_pr__pfet_g5v0d10v5` of unit fingers in parallel, 16 in frontend_ss16 and 4 in
frontend_ss4. Its source is V_SENSOR, its drain VGND and its body VPWR, through the cell's own n-tap. A local
inverter drives its gate G = !SEL. A selected frontend has G at 0 V, and P1 discharges V_SENSOR towards
|Vth|. A deselected frontend has G at VPWR, and P1 is off. P2 and C_sample are shared by the frontends on one
V_SENSOR line and lie outside the cell. In a bench they are a pfet_g5v0d10v5 and a 1 pF capacitor in the
fixture.

The bench pre-charges V_SENSOR, discharges it through P1 and samples it at t_sample 10 us. It runs 0 to
100 C in 10 C steps and the 27 C calibration point in one ngspice session a corner.

## Rules

| rule | reason | pending row |
|---|---|---|
| Ports SEL, V_SENSOR, VPWR and VGND. P1's body is on VPWR through the cell's own n-tap. | The frontend's own taps would short VPB to VPWR and VNB to VGND (review finding DR2). | `edgetherm_hv:*:edgetherm_hv__frontend_*` |
| The cell's own p-tap and n-tap are strips on the rail lines, as in tap_1, and its diffusions keep the template's floor, ceiling and side inset. | The template check judges every cell by the same bands, and rows flip about either rail. | same |
| V_SENSOR runs on its own full-height met2 strip at a fixed x, never on a rail. The template check enforces it. | Frontends stacked in a column join their V_SENSOR by abutment. | same |
| A spec row trims each frontend at 27 C and VPWR 3.3 V with the stored TC and reads it at VPWR 3.0 V and 3.6 V with no new trim. It prints the worst residual in C. | Second review case 1 in doc/design_review.rst. | `plan:spec:residual_supply_c` |
| The rule table stores one TC per frontend type. Each instance is trimmed at 27 C with its own type's TC. The bench and its spec rows run on frontend_ss16 and frontend_ss4. | Second review case 2 in doc/design_review.rst. | `plan:spec:per_type_tc` |

The probe figures behind the two cases come from run `second-review-probe` at tt, on the schematic fixture
(doc/studies/second-review-probe.md). A supply step of 0.3 V moves V_SENSOR by about 41 mV (0.136 V/V),
which reads as up to 20.2 C with no new trim. frontend_ss4 sits 45.8 mV above frontend_ss16 at 27 C, and
its TC is -1.934 mV/C against -2.071 mV/C.
