# edgetherm_hv

A SKY130 library of 3.3 V thick-oxide standard cells (`sky130_fd_pr__nfet_g5v0d10v5`,
`sky130_fd_pr__pfet_g5v0d10v5`, L >= 0.5 um) whose headline cells are thermal-sensor frontends that place
like standard cells in a digital block: the direct threshold-voltage-sampling frontend of "A Sub-50 um2,
Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor Frontend for On-Chip Thermal Monitoring"
(section 2.1), with the cells that select and buffer them.

One Python generator, `edgetherm_hvgen`, draws every cell with klayout.db from one rule table
(`rules/sky130_hv.toml`) and writes every view. The plan is the project's architecture document; what is not
built yet stands in `signoff/pending`.

## Row template

| item | value | source |
|---|---|---|
| row height | 4.07 um | rules/sky130_hv.toml `row_height` |
| site | `edgetherm_hv_site`, 0.48 um | `site_width` |
| horizontal met1 tracks | pitch 0.37 um, offset 0.185 um | `m1_pitch`, `m1_offset` |
| vertical tracks | pitch 0.48 um, offset 0.24 um | `vtrack_pitch`, `vtrack_offset` |
| rails | VGND (bottom), VPWR (top) on met1 over li1, 0.48 um, centred on the edge | `rail_width` |
| pins | li1, each crossed by a met1 track and a vertical track | `pin_layer` |
| n-well | y 1.85 um to 4.40 um, full width (difftap.9, difftap.19) | `nwell_bottom`, `nwell_top` |
| hvi | whole cell and the n-well overhang (nwell.9, hvi.2a) | `hvi_bottom`, `hvi_top` |
| nsdm / psdm | meet at y 1.85 um, full width | `implant_split` |
| hvntm (MV N+ tip implant) | y 0.545 um to 1.695 um, full width | `hvntm_bottom`, `hvntm_top` |
| taps | separate: logic cells have none and keep VPB and VNB as ports; `tap_1` ties them | `[policy]` |

## Cells

| cell | function | sites | area | state |
|---|---|---|---|---|
| `edgetherm_hv__inv_1` | Y = !A (nfet W 0.75 um, pfet W 1.5 um, L 0.5 um) | 5 | 9.768 um2 | drawn; drc, abutment, lvs, pex, lef, original pass (run: `signoff run signoff/central.toml`, 2026-12-19) |
| `edgetherm_hv__tap_1` | n-well to VPWR, substrate to VGND; ports VPWR VGND | 1 | 1.9536 um2 | drawn; same checks pass (same run) |
| the other ten release cells | see `signoff/pending` | | | not drawn yet |

Areas are the `CELL.area_um2` figures of that run.

## Commands

Set-up is two commands, from the repository root (PDK_ROOT must point at the kit, with `sky130A` in it):

```sh
make        # builds every cell and view that exists under build/: GDS, CDL, LEF, extracted netlists
make test   # unit tests, the template check and every sign-off run; prints signoff/pending
```

Other targets: `make gds` (drawing, CDL and LEF only), `make views` (copies build/cdl and build/lef to
views/, for a commit), `make template-check` (the project's own template check on build/gds).
`make block`, `make frontend-mc` and `make datasheets` are not built yet and fail with that message.
Python runs in `.venv`, made by the Makefile from `pyproject.toml`'s pinned versions.

## Tools the project needs

| tool | used for |
|---|---|
| `signoff` | the project's sign-off (`signoff run signoff/central.toml`, `signoff run signoff/edgetherm_hv.toml`, `signoff extract`) |
| Magic | `lef write` from the GDS (edgetherm_hvgen/write/lef_write.tcl); signoff's drc, lvs and extraction |
| KLayout (klayout.db from PyPI, pinned) | drawing every cell; the template check |
| ngspice, netgen | run by signoff |
| make, python3 with venv | the build |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`; it is not a sign-off. The release is cut only when `signoff/pending` is empty.

## Reading signoff/pending

One row an item: a key and its reason. `central:CHECK:ITEM` and `edgetherm_hv:CHECK:ITEM` are signoff's
items of the two configurations (for example `central:drc:edgetherm_hv__buf_2`: that cell is not drawn yet).
Rows under `plan:` are the project's own, for parts of the architecture that no signoff item covers yet
(benches, spec rows, the block, the four faults, the later ring-oscillator pair). A reason that starts
with `tool:` would say what signoff was seen doing wrong; there is none.

## Layout

| path | what |
|---|---|
| `rules/sky130_hv.toml` | the rule table: every kit rule the drawing uses (with its rule name) and the template decisions |
| `edgetherm_hvgen/` | the generator: `rules.py`, `draw/` (template, MOS rows, wiring), `cells/` (CIRCUIT and draw() a family), `write/` (CDL, LEF), `checks/template.py` |
| `signoff/` | `edgetherm_hv.limits.toml`, `central.toml`, `edgetherm_hv.toml`, `pending` |
| `views/cdl`, `views/lef` | committed views, copies of build/ made by `make views` |
| `tests/` | pytest; `tests/cases/` (inputs written here) |
| `docs/` | `review.md` (design-review findings and the tests that hold them), `ci-times.md`, `studies/` |
| `doc/design_review.rst` | cases from the second review of the plan, with the probe that decided each |
| `benches/probes/` | plain ngspice decks of the second review probe |
