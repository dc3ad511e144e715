# edgetherm_hv

edgetherm_hv is a SKY130 library of 3.3 V thick-oxide standard cells (`sky130_fd_pr__nfet_g5v0d10v5`,
`sky130_fd_pr__pfet_g5v0d10v5`, L >= 0.5 um). Its headline cells are thermal-sensor frontends that place
like standard cells in a digital block. They follow the direct threshold-voltage-sampling frontend of "A
Sub-50 um2, Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor Frontend for On-Chip Thermal
Monitoring" (section 2.1), and the library adds the cells that select and buffer them.

One Python generator, `edgetherm_hvgen`, draws every cell with klayout.db from one rule table,
`rules/sky130_hv.toml`, and writes every view. Everything that is not built yet is listed in
`signoff/pending`.

## Row template

Every cell is drawn on one row template, so that cells abut in any order and rows flip about either rail.
The table gives each value with the key in `rules/sky130_hv.toml` that states it, and the rule table gives
the reason beside each key. A y value is measured from the VGND edge of the cell, and a negative y lies
below that edge.

| item | value | key |
|---|---|---|
| row height | 4.07 um | `row_height` |
| site | `edgetherm_hv_site`, 0.48 um | `site_width` |
| horizontal met1 tracks | pitch 0.37 um, offset 0.185 um | `m1_pitch`, `m1_offset` |
| vertical tracks | pitch 0.48 um, offset 0.24 um | `vtrack_pitch`, `vtrack_offset` |
| rails | VGND (bottom) and VPWR (top) on met1 over li1, 0.48 um wide, centred on the cell edge | `rail_layer`, `rail_width`, `rail_li1_width` |
| pins | li1, each crossed by a met1 track and a vertical track, and widened by the generator to hold an mcon where two tracks cross | `pin_layer` |
| tap strips | on the rail lines across the whole site, p-tap at y -0.085 to 0.085 um and n-tap at 3.985 to 4.155 um | `ptap_bottom`, `ptap_top`, `ntap_bottom`, `ntap_top` |
| edge implant bands | psdm at y -0.21 to 0.21 um and nsdm at 3.86 to 4.28 um, full width in every cell, 0.125 um past the side edges in `tap_1` and the frontends | `edge_psdm_bottom`, `edge_psdm_top`, `edge_nsdm_bottom`, `edge_nsdm_top`, `tap_implant_overhang` |
| body implants | nsdm at y 0.21 to 1.85 um and psdm at 1.85 to 3.86 um, full width | `implant_split` |
| n-well | y 1.85 to 4.485 um, 0.33 um past both side edges | `nwell_bottom`, `nwell_top`, `well_side_overhang` |
| hvi | y -0.265 to 4.485 um, 0.33 um past both side edges, so that it encloses every tap strip by difftap.22 (0.18 um) at a block's outer rows | `hvi_bottom`, `hvi_top`, `well_side_overhang`, `hvi_enc_difftap` |
| hvntm (MV N+ tip implant) | y 0.35 to 1.695 um, full width | `hvntm_bottom`, `hvntm_top` |
| n-diffusion | y 0.535 to 1.51 um, at least 0.15 um from the side edges | `ndiff_floor`, `ndiff_top`, `diff_side_inset` |
| p-diffusion | y 2.18 to 3.715 um, at least 0.15 um from the side edges | `pdiff_bottom`, `pdiff_ceiling`, `diff_side_inset` |
| taps | separate, so logic cells and `fill_1` have no taps and keep VPB and VNB as ports, and `tap_1` ties them. A frontend draws its own tap strips as `tap_1` does. | `[policy]` |
| tap spacing | at most 62 sites (29.76 um) between `tap_1` cells, for LU.2 and LU.3 | `tap_pitch_max` |
| V_SENSOR | a frontend's full-height met2 strip, centred at x 0.72 um on vertical track 1 | `v_sensor_x` |
| LVPWR | ro_ptat's full-height met2 strip, centred at x 1.20 um on vertical track 2 | `lvpwr_x` |

`doc/design_review.rst` gives the review findings TR1 to TR5 that set the taps, bands and wells above.

## Cells

Each release cell has a generated datasheet in `doc/datasheets/`, with its pins, size, timing, power and a
picture of its layout, and `doc/datasheets/README.md` indexes them.

| cell | function | sites | area | devices (L 0.5 um) |
|---|---|---|---|---|
| `edgetherm_hv__inv_1` | Y = !A | 3 | 5.8608 um2 | nfet W 0.75 um, pfet W 1.5 um |
| `edgetherm_hv__inv_2` | Y = !A | 5 | 9.768 um2 | two inv_1 fingers |
| `edgetherm_hv__inv_4` | Y = !A | 8 | 15.6288 um2 | four inv_1 fingers |
| `edgetherm_hv__buf_2` | X = A, two stages | 7 | 13.6752 um2 | first stage as inv_1, second stage two such fingers |
| `edgetherm_hv__buf_8` | X = A, two stages | 20 | 39.072 um2 | first stage three inv_1 fingers, second stage eight |
| `edgetherm_hv__a21oi_1` | Y = !((A1 & A2) \| B1) | 7 | 13.6752 um2 | every nfet W 0.75 um, every pfet W 1.5 um |
| `edgetherm_hv__nand2_1` | Y = !(A & B) | 5 | 9.768 um2 | every nfet W 0.75 um, every pfet W 1.5 um, A next to Y in the n-stack |
| `edgetherm_hv__conb_1` | HI = 1, LO = 0 | 3 | 5.8608 um2 | pfet W 0.58 um from VPWR to HI gated by LO, nfet W 0.58 um from VGND to LO gated by HI |
| `edgetherm_hv__tap_1` | n-well to VPWR, substrate to VGND, ports VPWR and VGND | 1 | 1.9536 um2 | none |
| `edgetherm_hv__fill_1` | filler with the rails, implant bands, n-well and hvi, ports VGND, VNB, VPB and VPWR | 1 | 1.9536 um2 | none |
| `edgetherm_hv__frontend_ss16` | thermal-sensor frontend, P1 discharges V_SENSOR while SEL is high (`doc/frontend.md`) | 25 | 48.84 um2 | P1 16 fingers of W 0.84 um by L 0.78 um, folded into an n-well island, inverter as inv_1 |
| `edgetherm_hv__frontend_ss4` | thermal-sensor frontend of a quarter of frontend_ss16's fingers | 12 | 23.4432 um2 | P1 4 fingers of the same unit, folded, inverter as inv_1 |
| `edgetherm_hv__ro_ctat` | ring oscillator on VPWR whose frequency falls as it warms, OUT toggles while EN is high (`doc/ring-pair.md`) | 26 | 50.7936 um2 | a ring of an enable NAND2 and 8 inverters of inv_1 devices, OUT buffered by an inv_1 |
| `edgetherm_hv__ro_ptat` | ring oscillator on LVPWR whose frequency rises as it warms, OUT a VPWR signal | 33 | 64.4688 um2 | the same ring with its pfets' sources on LVPWR, a level shifter of nfets 2 x W 0.975 um and pfets W 0.42 um, OUT buffered by an inv_1 |

`signoff run signoff/central.toml` ends SIGNOFF PASS in CI on a clean clone (`doc/ci-times.md` names the
runs), so the five central cells and the central select block are signed off, with the four frontend faults
caught. In the same runs `signoff run signoff/edgetherm_hv.toml` passes every check but the frontend_ss16
area row, which stands in `signoff/pending`. Every drawn cell passes drc, abutment, lvs, pex and lef. The
seven logic cells also pass original and logic at tt, ss and ff, liberty at tt and ss, and their area goals,
and every one but conb_1 passes arcs at tt and ss. conb_1 has no arc, and its leakage is pinned by
`make hand-check`. The frontends and the rings pass original and every binding spec row of their benches,
which stand in for their logic and arcs. The routed check passes on the shielded sensor select block, which
uses every row cell. signoff compares no cell without devices with the kit's cells, so tap_1 and fill_1 have
no original item, and they have no logic to judge. frontend_ss16's Liberty cell holds its SEL and V_SENSOR
capacitances and its leakage, and no arcs (`doc/characterisation.md`).

frontend_ss16 folds P1 into an n-well island, 25 sites and 48.84 um2, under the 50 um2 of the frontend
paper's title. Its unit finger of W 0.84 um by L 0.78 um was chosen for the least residual across the
process corners (`doc/studies/frontend-unit.md`). After the 27 C trim with its stated TC of
-2.0283 mV/C, the worst residual over tt, ss and ff is 0.380 C at ss and 100 C for one frontend on 1 pF
alone, against 1.235 C of the first cell (`doc/studies/frontend-ss16.md`). signoff's spec row on its area
stays in `signoff/pending`, because signoff measures it on the layout's bounding box.

frontend_ss16 reads linearly from t_sample 0.1 us or less, and frontend_ss4 from 0.4642 us. Both windows
reach 100 us and end before 215.4 us, where the nonlinearity at ff passes its limit. The stated TC
holds at the bench's 10 us. A readout that samples at another time stores the tt slope of that time
(`doc/studies/linear-window.md`).

V_SENSOR follows VPWR by about 0.16 V/V, because P1's body is on VPWR, so a readout that trims at 3.3 V
and reads at 3.0 V without a correction is about 24 C off. The readout measures VPWR and corrects with
each type's stored supply coefficient,

```
T = 27 + (V - V27 - SV x (VPWR - 3.3)) / TC
```

where V27 is trimmed at 27 C and 3.3 V. With it the worst residual at 3.0 and 3.6 V over tt, ss and ff is
0.72 C for frontend_ss16 and 0.79 C for frontend_ss4. Over 30 mismatch samples at tt the residual reaches
0.55 C and 0.85 C. `doc/studies/frontend-mc.md` gives the tables of run mc-1, and `make frontend-mc`
makes it again.

ro_ctat and ro_ptat are the ring-oscillator pair of "All-digital SoC Thermal Sensor using On-chip High
Order Temperature Curvature Correction" (section II), rings of 9 stages whose frequencies fall and rise as
they warm. ro_ptat's ring runs on LVPWR at 1.5 V and shifts its output up to VPWR. In
`signoff run signoff/edgetherm_hv.toml` both pass drc, abutment, lvs, pex, lef, original, liberty and every
binding spec row of their bench, `benches/ring.py`, which stands in for their logic and arcs.
`doc/ring-pair.md` gives the circuit, the runs that chose the stage count and LVPWR, and the bench's
frequencies at each corner.

The pair reads temperature through the paper's cubic two-point fit, with sf and fs as the characterised
parts, because the PTAT ring spreads most over the processes. At tt, ss and ff, which the fit never uses,
it reads -1.54 to +1.39 C from -40 to 100 C, and over 30 mismatch samples at tt -1.57 to +0.88 C, against
the paper's measured -0.95/+0.97 C (`doc/studies/ring-fit.md`). The fit's figures hold only with VPWR and
LVPWR at their values at calibration. F_PTAT follows LVPWR steeply, and this release states no tolerance
for either supply. The misses at tt and ss stand in `signoff/pending`.

No logic cell is larger than the kit's own 3.3 V cell of the same function and drive. The goals in
`signoff/edgetherm_hv.limits.toml` hold each logic cell's area to that bound, and each of the seven logic
cells meets it, inv_2, inv_4, buf_8 and nand2_1 at exactly their bound. buf_8's first stage has three
fingers, the least delay behind inv_1 of the one to four fingers swept (`benches/buf8_first_stage.py`).

The table gives the delays in the tt_025C_3v30 Liberty of the CI run of commit 4e43805 at the Verilog
specify point (0.253 ns input slew, 8.66 fF load). `doc/kit-context.md` sets our cells beside the kit's
nearest sky130_fd_sc_hd cells at 1.8 V.

| cell | arc | rising output, ns | falling output, ns |
|---|---|---|---|
| inv_1 | A to Y | 0.1769 | 0.1429 |
| inv_2 | A to Y | 0.1276 | 0.0942 |
| inv_4 | A to Y | 0.1009 | 0.0679 |
| buf_2 | A to X | 0.2232 | 0.2538 |
| buf_8 | A to X | 0.2088 | 0.2417 |
| a21oi_1 | A1, A2, B1 to Y | 0.2892, 0.2692, 0.2769 | 0.2199, 0.2332, 0.1523 |
| nand2_1 | A, B to Y | 0.1890, 0.1997 | 0.2068, 0.1920 |

Note that nand2_1's A, next to Y in the n-stack, is the faster input for a rising Y. For a falling Y at
this slew its B is faster, and a21oi_1's A2 and A1 behave alike (`edgetherm_hvgen/cells/nand2.py`).

The central select block places eight frontend_ss16 cells on one shielded V_SENSOR line with a decoder
of inv_1, buf_2 and a21oi_1 and routes it on the library's own OpenROAD platform
(`doc/central-select.md`). The sensor select block uses every row cell, with six frontend_ss16 and two
frontend_ss4 cells and one ring pair on its own LVPWR pin, and is routed twice, with V_SENSOR shielded and
unshielded (`doc/sensor-select.md`). signoff signs off both routings as analog cells in
`signoff/sensor_select.toml`. On the extracted blocks the decoder's address edges move V_SENSOR by 1.93 mV
through the shielded routing's coupling and by 4.56 mV through the unshielded one's, 0.95 C and 2.25 C of
reading, and the shielded routing's exposure is 41 % of the unshielded one's
(`doc/studies/block-coupling.md`).
`doc/studies/frontend-ss16.md` gives the frontend's slope, linearity and residual at each corner.

## Commands

You build and test from the repository root. PDK_ROOT must point at the kit, with `sky130A` in it.

```sh
make        # builds every cell and view under build/: GDS, CDL, LEF, extracted netlists, Liberty, Verilog
make test   # unit tests, the template check, every sign-off run and the datasheet checks; prints signoff/pending
```

The other targets are listed below. `make test` runs the project's own checks among them, from
`template-check` to `frontend-hand`, and `make block` before the sign-off runs. After them it writes the
datasheets, reads every figure back from its source and compares the sheets with the committed ones in
`doc/datasheets/` (`doc/datasheets.md`).

| target | what it does |
|---|---|
| `make gds` | drawing, CDL and LEF only, with no extraction |
| `make characterise` | characterises the logic cells and frontend_ss16 at tt and ss into `build/char/` |
| `make lib`, `make verilog` | writes `build/lib/` and `build/verilog/` from the characterisation |
| `make views` | copies build/cdl, lef, lib and verilog to views/ and build/datasheets to doc/datasheets/, for a commit |
| `make datasheets` | writes one datasheet and layout picture a release cell and their index into `build/datasheets/`, from the views and the results of `signoff run signoff/edgetherm_hv.toml`, which must have run (`doc/datasheets.md`) |
| `make template-check` | the project's own template check on build/gds (`doc/template-check.md`) |
| `make specify-check` | the project's own check that every Verilog specify delay is the Liberty entry it names |
| `make hand-check` | compares inv_1's Liberty, frontend_ss16's capacitances and leakage, conb_1's leakage and the ring bench's frequency of both rings with the hand calculations and second simulations in benches/hand, and the stronger cells' input capacitance with inv_1's by gate area (`doc/hand-checks.md`) |
| `make frontend-hand` | compares the frontend bench with its second simulations and hand calculation at every corner, on the extracted frontend_ss16 (`doc/hand-checks.md`) |
| `make kit-context` | runs the characteriser on the kit's nearest sky130_fd_sc_hd cells and writes `doc/kit-context.md`, for information only |
| `make block` | places and routes the central select block with the OpenROAD-flow-scripts into `build/block/central` (`doc/central-select.md`), and the sensor select block into `build/block/shielded` and `build/block/unshielded`, then writes V_SENSOR's coupling table to `build/block/coupling.md` (`doc/sensor-select.md`), the block's schematic and each routing's GDS with its pins drawn on metal |
| `make block-picture` | writes `doc/central-select.png`, `doc/sensor-select-shielded.png` and `doc/sensor-select-unshielded.png` from the routed blocks |
| `make coupling-hand` | compares the block coupling bench with a hand calculation on one frontend and one known capacitor (`doc/studies/block-coupling.md`) |
| `make block-study` | runs the block coupling bench of both routings at tt, ss and ff into `build/study/block_coupling` |
| `make ring-fit` | runs both ring benches at tt, ss, ff, sf and fs (`signoff/ring_pair.toml`) and the cubic two-point fit, which fails over its limit at the corners it was not fitted on (`doc/studies/ring-fit.md`) |
| `make ring-study` | every choice of the ring fit, its 30 mismatch samples at tt and its plot |


Python runs in `.venv`, which the Makefile makes from the pinned versions in `pyproject.toml`.

## Corners and timing views

The Liberty and Verilog views come from the project's own characteriser, which runs ngspice on the
netlists that `signoff extract` writes. `doc/characterisation.md` describes the method, the table grid and
the views.

| corner | process | VPWR | temperature | Liberty |
|---|---|---|---|---|
| `tt_025C_3v30` | tt | 3.3 V | 25 C | `views/lib/edgetherm_hv__tt_025C_3v30.lib`, and the Verilog specify delays |
| `ss_100C_3v00` | ss | 3.0 V | 100 C | `views/lib/edgetherm_hv__ss_100C_3v00.lib` |
| `ff_n40C_3v60` | ff | 3.6 V | -40 C | none in this release |

Note that the ff corner has no Liberty in this release. signoff notes "corners with no lib" and judges
the Liberty and the arcs at tt and ss only, while its logic check and the benches still run at ff.

## Synthesis

You can map RTL onto the library with Yosys and ABC, reading the tt Liberty alone. Constants go to
conb_1 through `hilomap`, because ABC maps only cells with a logic function.

```
read_verilog design.v
synth -top design -flatten
abc -liberty views/lib/edgetherm_hv__tt_025C_3v30.lib
hilomap -singleton -hicell edgetherm_hv__conb_1 HI -locell edgetherm_hv__conb_1 LO
opt_clean
```

`tests/test_synthesis.py` maps `tests/cases/synth/select_logic.v`, a select decoder with parity and two
constant outputs, in this way. It then simulates the mapped netlist against the RTL over all 256 inputs
with the library's Verilog models in Icarus Verilog.
In the CI run of commit 4e43805 it mapped the module onto 52 cells, 26 inv_1, 23 nand2_1, one a21oi_1
and two conb_1, and all 256 inputs gave the RTL's outputs.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/central.toml`, `signoff run signoff/edgetherm_hv.toml`, `signoff extract`) |
| Magic | `lef write` from the GDS (edgetherm_hvgen/write/lef_write.tcl), and signoff's drc, lvs and extraction |
| KLayout (klayout.db from PyPI, pinned) | drawing every cell, the template check, and the layout pictures of the datasheets and the block |
| ngspice | the characteriser, and signoff |
| netgen | run by signoff |
| OpenROAD-flow-scripts (OpenROAD, Yosys), with `FLOW_HOME` set | `make block`, and Yosys with ABC for the synthesis test |
| Icarus Verilog | the select decoders' testbench, and the synthesis test |
| make, python3 with venv | the build |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending`, and it is not a sign-off. The release is cut only when `signoff/pending` is empty.

## Reading signoff/pending

Each row is one item, a key followed by its reason. The keys `NAME:CHECK` and `NAME:CHECK:ITEM`, with NAME
`central`, `edgetherm_hv` or `sensor_select`, name signoff's items in the configurations. Keys under
`plan:` are the project's own, for figures that no signoff item judges (the ring pair's fit at the corners
where it misses the paper's +-1 C). A reason that starts with `tool:` says what signoff was seen
doing wrong, and what of the project's own stands in meanwhile. One row has such a reason,
`edgetherm_hv:spec:frontend_ss16_area`, because signoff measures a spec row's area on the layout's bounding
box.

## Layout

| path | what |
|---|---|
| `rules/sky130_hv.toml` | the rule table, with every kit rule the drawing uses (and its rule name) and the template decisions |
| `edgetherm_hvgen/` | the generator, with `rules.py`, `libread.py` (the Liberty reader that the views and the checks share), `markdown.py` (the table reader and writer of the datasheets), `draw/` (template, MOS rows, placement, wiring), `cells/` (CIRCUIT and draw() of a family), `characterise/` (ngspice characterisation), `analysis/` (the frontend's straight fit, one-point calibration and linear window, the ring's figures, and the coupling comparison), `write/` (CDL, LEF, Liberty, Verilog, datasheets and their layout pictures) and `checks/` (template, specify, hand and datasheet checks, and the comparison of rebuilt files) |
| `signoff/` | the sign-off configurations `central.toml`, `edgetherm_hv.toml` and `sensor_select.toml`, `ring_pair.toml` and its `ring_pair.limits.toml` (the ring benches at five process corners for the fit), the limits files `central.limits.toml` (corners and frontend_ss16's spec rows), `edgetherm_hv.limits.toml` (corners, all spec rows of the library and the area goals) and `sensor_select.limits.toml` (the block's coupling rows), and `pending` |
| `views/cdl`, `views/lef`, `views/lib`, `views/verilog` | committed views, copies of build/ made by `make views` |
| `doc/datasheets/` | committed datasheets, one a release cell with its layout picture, and their index `README.md`, copies of build/datasheets made by `make views` |
| `tests/` | pytest, with the inputs written here in `tests/cases/` |
| `doc/` | `design_review.rst` (review findings and cases, with the test or run that shows each fix holds), `characterisation.md`, `hand-checks.md`, `kit-context.md`, `template-check.md`, `frontend.md` (the frontend cells and their rules), `ring-pair.md` (the ring-oscillator pair), `central-select.md` and `sensor-select.md` (the routed blocks), `datasheets.md` (how the datasheets are made), `ci-times.md`, `studies/` |
| `benches/probes/` | plain ngspice decks of the second review probe |
| `benches/hand/` | hand-written ngspice decks and hand calculations that pin inv_1's and frontend_ss16's Liberty figures and the frontend bench's figures, and their runners |
| `benches/kit_context.py` | the script that writes `doc/kit-context.md` |
| `benches/buf8_first_stage.py` | the sweep that sized buf_8's first stage |
| `benches/ring.py` | the ring bench that signoff runs on ro_ctat and ro_ptat (`doc/ring-pair.md`) |
| `benches/ring_stages.py`, `benches/ring_lvpwr.py` | the sweeps that chose the rings' stage count and ro_ptat's LVPWR |
| `benches/frontend.py` | the frontend bench that signoff runs (`doc/frontend.md`), with `benches/plot_frontend.py` to plot its tables |
| `flow/platform/edgetherm_hv/` | the OpenROAD-flow-scripts platform for `edgetherm_hv_site` (`doc/central-select.md`) |
| `flow/central_select/` | the central select block, its hand netlist and flow set-up, the hooks that the sensor select block shares, and the picture script |
| `flow/sensor_select/` | the sensor select block, its hand netlist, flow set-up, line extraction and coupling table |
| `flow/select_tb.v` | the testbench of both select decoders |
| `flow/run_flow.py` | runs the flow with its output in a log, and prints one line a step |
