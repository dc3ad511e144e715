# frontend_ss16 and frontend_ss4

`edgetherm_hvgen/cells/frontend.py` draws both frontends from one declaration of sizes. This page describes
their circuit and layout, and it states the rules that both cells and their bench must meet.

## Circuit

P1 is a `sky130_fd_pr__pfet_g5v0d10v5` of unit fingers in parallel, 16 in frontend_ss16 and 4 in
frontend_ss4. Its source is V_SENSOR, its drain VGND and its body VPWR, through the cell's own n-tap. A local
inverter drives its gate G = !SEL. A selected frontend has G at 0 V, and P1 discharges V_SENSOR towards
|Vth|. A deselected frontend has G at VPWR, and P1 is off. P2 and C_sample are shared by the frontends on one
V_SENSOR line and lie outside the cell. In a bench they are a pfet_g5v0d10v5 and a 1 pF capacitor in the
fixture.

The bench pre-charges V_SENSOR, discharges it through P1 and samples it at t_sample 10 us. It runs 0 to
100 C in 10 C steps and the 27 C calibration point in one ngspice session a corner. The stated TC holds
at that t_sample alone. `doc/studies/linear-window.md` gives the window of t_sample over which both types
stay linear, and the TC to store at each t_sample.

| port | direction | LEF use | what |
|---|---|---|---|
| SEL | input | signal | Selects the frontend when high. |
| VGND | inout | ground | P1's drain, the inverter's source and the substrate, through the cell's own p-tap. |
| VPWR | inout | power | The inverter's source and the n-well, through the cell's own n-tap. |
| V_SENSOR | inout | analog | P1's source, the sampled line. |

The CDL, LEF and CIRCUIT list the ports in the order of the table. P1 is one device of m = 16 in the CDL.
Its unit finger is W 0.84 um and L 0.78 um, which the unit finger study chose for the least residual
across the process corners within 50 um2 (`doc/studies/frontend-unit.md`). The inverter has inv_1's
sizes, an nfet of W 0.75 um and a pfet of W 1.5 um at L 0.5 um.

## Layout of frontend_ss16

frontend_ss16 is 25 sites wide (12.00 by 4.07 um, 48.84 um2) on the row template of the other cells. P1
is folded into an n-well island below the logic cells' n-well band, and the local inverter stands right of
it.

- P1's 16 unit fingers are 8 poly gates, and each gate crosses two stacked p-diffusion stripes. With W
  0.84 um the lower stripe runs from y 1.33 to 2.17 um and the upper one from 2.47 to 3.31 um. Each stripe
  has 9 contact columns that alternate V_SENSOR and VGND and start and end on V_SENSOR.
- The island hangs from the n-well band over P1, from `island_bottom` (1.0 um) up to `nwell_bottom`. The
  lower stripe stands difftap.17 above its bottom, and the upper stripe difftap.15a above the lower one.
  Over the island the body implant is psdm, and the hvntm band leaves the island's x span. The edge implant
  bands stay full width.
- The gates join on a poly strap below the island. The strap holds one contact right of the last VGND
  column, licon.9 below the island's psdm, and li1 joins it to the inverter's drain strap as G. No gate
  contact fits above the upper stripe, where its li1 would come within li.3 of the VPWR rail.
- Each VGND column straps on li1 through both stripes down to the VGND rail. Each V_SENSOR column joins
  its two stripes on li1 and holds an mcon on one met1 bar along the highest met1 track over the
  straps. A via joins the bar to the V_SENSOR met2 strip, which runs the full row height centred on
  `v_sensor_x` (0.72 um, vertical track 1), left of the island. V_SENSOR has no other met1 or met2.
- The inverter keeps inv_1's devices. Its nfet stands in the p-substrate with the n-row's implants,
  difftap.9 right of the island, and its pfet stands in the p-row above it. Its drain column G faces P1,
  its source column lies at the right edge, and its sources strap on li1 to the rails.
- SEL is an li1 pad over the inverter's gate contact that holds an mcon where a met1 track and a
  vertical track cross, as in inv_1.
- The p-tap and n-tap strips run the full width on the rail lines with a licon under every rail mcon,
  and the edge implant bands reach `tap_implant_overhang` past both side edges, as in tap_1.

The island sets the cell's width. Frontends side by side leave a notch of p-substrate between their
islands below `nwell_bottom`, and Magic judges it by nwell.8 (2.0 um). The KLayout deck does not. A
frontend may be flipped, so either side may meet the same side of its neighbour, and each side edge keeps
half of `island_space` from the island. The cell is then at least the island width plus `island_space`
wide. Below `nwell_bottom` the island also keeps `island_side_inset` from each side edge, for difftap.9
to a neighbour's n-diffusion. Frontends mirrored about a shared VGND line keep nwell.8 between their
islands because each island starts at `island_bottom` or higher. The template check enforces all of these
(`doc/template-check.md`).

| key | value | rule |
|---|---|---|
| `island_bottom` | 1.0 um | nwell.8 across a shared VGND line, half of 2.0 um. An island at 0.995 um fails in Magic. |
| `island_side_inset` | 0.19 um | difftap.9 (0.34 um) to a neighbour's n-diffusion at `diff_side_inset` (0.15 um) |
| `island_space` | 2.0 um | nwell.8 across the notch between two frontends' islands |
| `pc_to_psdm` | 0.11 um | licon.9, P1's gate contact to the island's psdm |

Note that a frontend of 20 sites would have room for the island and `island_space`, but its left side
would then keep only 0.85 um. Two such frontends with their left sides together, one of them flipped,
leave 1.70 um between their islands, and signoff's abutment run fails nwell.8 there. The inverter needs
1.56 um right of the island (difftap.9, its row and `diff_side_inset`), so the other side keeps at least
1.0 um only at 21 sites, the width at L 0.5 um. Each longer gate widens the island by its extra length.

`edgetherm_hvgen/cells/frontend.py` draws the cell from `SIZES`. `folded_sites(r, fingers, w_um, l_um)`
returns the width in sites that the generator draws for another unit finger and raises ValueError for one
that does not fit. The fingers fill two stripes, so their count is even. W may run from difftap.14 up to
1.015 um, where the upper stripe's column straps still keep li.3 from the VPWR rail, and W does not change
the width. A longer L gives the same width or a wider one.

| W, um | L 0.5 um | L 1.0 um | L 1.5 um | L 2.0 um |
|---|---|---|---|---|
| 0.50 | 21 | 30 | 40 | 49 |
| 0.84 | 21 | 30 | 40 | 49 |
| 0.95 | 21 | 30 | 40 | 49 |

frontend_ss4 draws 4 fingers of the same unit as 2 gates across both stripes, with the same inverter,
taps and V_SENSOR strip. It is 12 sites wide (5.76 by 4.07 um, 23.4432 um2).

Frontends stacked in one column join their V_SENSOR strips by abutment, so every frontend puts its strip
at `v_sensor_x`. The template check enforces the strip and the taps.

The LEF lists V_SENSOR's PORT on the met2 strip alone, on the layer that `v_sensor_layer` names. Magic's
`lef write` puts every shape of the net under the PORT, so `edgetherm_hvgen/write/lef.py` moves V_SENSOR's li1
straps and met1 bar into OBS and stops the build when any other layer is left under the PORT. A router
therefore reaches V_SENSOR only on its own met2 track. Note that Magic's `-pinonly` option is not used,
because it also splits the rails' li1 and the wells at the cell edge into PIN and OBS halves.

## Bench

`benches/frontend.py` is the signoff bench `frontend` of `signoff/central.toml` and
`signoff/edgetherm_hv.toml`, a `command` bench on `edgetherm_hv__frontend_ss16`. With
`--cell edgetherm_hv__frontend_ss4` it is also the bench `frontend_ss4` of `signoff/edgetherm_hv.toml`.
signoff runs each once a corner with the corner's models and VPWR, and you can run them by hand.

```sh
signoff sim signoff/central.toml frontend --corner tt_025C_3v30 --schematic
```

The bench writes one deck, `frontend.sp`, in the run folder and runs it in one single-threaded ngspice
process. The deck connects the cell's ports by name, so their order in the netlist does not matter. The
fixture and the timing take their values from `[frontend]` of `rules/sky130_hv.toml`.

| phase | time | drive | what is read |
|---|---|---|---|
| pre-charge | 0 to t0 = 1 us | P2 on, SEL low | |
| selected | t0 to t0 + t_sample | P2 off, SEL high, 1 ns edges | V(V_SENSOR) at t0 + t_sample |
| deselected | t_sample / 2 after that | SEL low again, and a switch parts P2 from V_SENSOR | current from the V_SENSOR port into the V_SENSOR node, averaged from t_sample / 10 after the edge to the end |

The switch keeps P2's off-current, about 2 pA at 100 C, from moving V_SENSOR while the frontend's own
current is measured, because the frontend's capacitance on V_SENSOR would otherwise draw part of it
through the ammeter. The maximum time step is t_sample / 1000. The deck integrates with gear, because
trapezoidal integration rings on the held V_SENSOR by tens of nA, and it sets gmin to 1e-18 S, because the
default shunts carry about 35 pA into V_SENSOR. Every point reads its own temperature back from the
simulator, and each 10 C step between neighbouring temperatures must move V_SENSOR by 0.5 to 2 times the
stated TC. Where the two halves of the current window differ by more than 5 % or 1 fA, the half with the
larger magnitude stands and the bench prints a note, so an unsettled current can only read worse. A
failed simulation, measure or check stops the bench with exit code 2 and no figure.

Most spec rows run the bench at VPWR 3.3 V at every corner, the supply at which the readout trims. The
corner sets the process models only, because the bench sweeps its own temperatures. The supply rows run
it at 3.0 and 3.6 V. There the deck ends with one more run at 3.3 V and 27 C in the same ngspice session,
after `alterparam` and `reset`, so that every part, and every mismatch sample, is trimmed with its own
V27 at 3.3 V. The mismatch rows run it on 30 samples at the typical corner.

| figure | meaning |
|---|---|
| `slope_mv_per_c` | least-squares slope of V_SENSOR over 0 to 100 C |
| `r2` | R2 of that fit |
| `nonlinearity_c` | largest deviation from the fit, divided by the slope |
| `residual_c` | worst \|T_est - T\| over 0 to 100 C, with T_est = 27 + (V(T) - V(27)) / TC and the stated TC |
| `vsample_27_v` | V_SENSOR at 27 C |
| `deselected_current_pa` | the deselected current at the temperature where its magnitude is largest, sign kept, positive when it charges V_SENSOR |
| `residual_supply_c` | worst \|T_est - T\| over 0 to 100 C with T_est = 27 + (V(T) - V27 - SV (VPWR - 3.3)) / TC, V27 from the 3.3 V run and SV the stored supply coefficient |
| `residual_no_correction_c` | the same with SV taken as 0 |
| `supply_shift_27_v` | V_SENSOR at 27 C less V27 at 3.3 V |
| `vsample_27_trim_v` | V27 at 3.3 V, the trim |

Each type is trimmed with its own stated TC, `tc_frontend_ss16_mv_per_c` or `tc_frontend_ss4_mv_per_c` in
`[frontend]` of the rule table, because a readout stores one TC per type. The stated TC is the tt slope of
the type's first recorded run on its extracted cell. It holds for one frontend on exactly the 1 pF
C_sample. Further capacitance on V_SENSOR, such as the V_SENSOR pins of deselected frontends and the wire
of a shared line, makes the slope shallower. A frontend that is trimmed with the stated TC on a shared line
therefore reads a larger residual than the bench gives. No run of this release trims a frontend on a shared
line, such as the sensor select block's, so the 0.65 C of the residual row is not assured there. A readout
of a shared line must store a TC that was taken on that line.

| type | stated TC | run |
|---|---|---|
| frontend_ss16 | -2.0283 mV/C | frontend-redrawn-first |
| frontend_ss4 | -1.8873 mV/C | frontend-ss4-first |

The supply coefficient is stored in the same way, `sv_frontend_ss16_v_per_v` or `sv_frontend_ss4_v_per_v`.
It is the chord of V_SENSOR at 27 C from 3.0 to 3.6 V at tt of run frontend-supply-first, 0.1607 V/V for
frontend_ss16 and 0.1600 V/V for frontend_ss4. At 3.3 V both supply residuals equal `residual_c`, the
shift is 0 and the trim V27 is `vsample_27_v`. `doc/studies/frontend-mc.md` gives the supply and mismatch tables.

The per-temperature values go to `frontend.csv` in the run folder. The spec rows of both types are in
`signoff/edgetherm_hv.limits.toml`. `signoff/central.toml` signs off frontend_ss16 alone, so its limits
file, `signoff/central.limits.toml`, repeats frontend_ss16's rows and holds none of frontend_ss4's. You find
the worst residual over several tables with
`.venv/bin/python -m edgetherm_hvgen.analysis.calibration CSV ...`, which names the bench, and so the type,
and the corner of each table that signoff wrote. You plot V_SENSOR with `benches/plot_frontend.py`, which
needs the optional `plot` dependencies.

`make frontend-hand` checks the bench at every corner against two separate runs at 0 C and 100 C, a hold run
at the worst temperature, a hand calculation of three residuals and the bench's own deck with the step halved.
It also checks the stored supply coefficient with two runs at 3.0 and 3.6 V, and the corrected reading with a
hand calculation at three temperatures (`doc/hand-checks.md`).

Note that a schematic netlist gives its devices no junction area. The models then give every source junction
a fixed reverse current of 10 fA, so the schematic's deselected current is 0.16 pA at every temperature and
says nothing about the drawn cell.

## Rules

| rule | reason | pending row |
|---|---|---|
| Ports SEL, V_SENSOR, VPWR and VGND. P1's body is on VPWR through the cell's own n-tap. | The frontend's own taps would short VPB to VPWR and VNB to VGND (review finding DR2). | none, both frontends meet it |
| The cell's own p-tap and n-tap are strips on the rail lines, as in tap_1, and its diffusions keep the template's floor, ceiling and side inset. | The template check judges every cell by the same bands, and rows flip about either rail. | same |
| V_SENSOR runs on its own full-height met2 strip at a fixed x, never on a rail. The template check enforces it. | Frontends stacked in a column join their V_SENSOR by abutment. | same |
| P1 stands in one n-well island from `island_bottom` up to `nwell_bottom`, under psdm and clear of hvntm. Below `nwell_bottom` each side edge keeps `island_side_inset` and half of `island_space` from it. The template check enforces it. | Frontends mirrored about VGND, and frontends side by side in either flip, keep nwell.8 between their islands (review findings FL1 and FL2). | same |
| The supply rows trim each frontend at 27 C and VPWR 3.3 V with the stated TC and read it at VPWR 3.0 V and 3.6 V with no new trim, corrected with the type's stored supply coefficient. They print the worst residual in C. | Second review case 1 in doc/design_review.rst. | none, both types have their rows |
| The rule table stores one TC per frontend type. Each instance is trimmed at 27 C with its own type's TC. The bench and its spec rows run on frontend_ss16 and frontend_ss4. | Second review case 2 in doc/design_review.rst. | none, both types have their rows |

The probe figures behind the two cases come from run `second-review-probe` at tt, on the schematic fixture
(doc/studies/second-review-probe.md). A supply step of 0.3 V moves V_SENSOR by about 41 mV (0.136 V/V),
which reads as up to 20.2 C with no new trim. frontend_ss4 sits 45.8 mV above frontend_ss16 at 27 C, and
its TC is -1.934 mV/C against -2.071 mV/C.
