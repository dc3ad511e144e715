# Datasheets

Each release cell has a short datasheet in `doc/datasheets/`, so that you can pick a cell without opening a
Liberty file. `edgetherm_hvgen/write/datasheet.py` writes every sheet, its layout picture and the index
`README.md` from the views that the generator makes and from signoff's own results. You never edit a sheet.
This page tells you how the sheets are made and checked.

## Making them

`make test` writes the sheets into `build/datasheets/` after the sign-off runs, then checks them. When a
view or a sign-off result changes, you copy them into `doc/datasheets/` with `make views` and commit them
with the views.

```sh
make test     # the sign-off runs, then the sheets, the figure check and the comparison with doc/datasheets
make views    # copies build/datasheets to doc/datasheets, and the other views to views/
```

`make datasheets` writes the sheets alone. It builds the views first, but it reads the frontends' bench
figures from the results of `signoff run signoff/edgetherm_hv.toml`, so that run must have finished in the
same build folder. A missing Liberty, LEF, CDL, GDS, values file or bench log, a cell that a Liberty lacks, or a
spec row, supply point or sample that `values.csv` lacks, stops it with the file's path and a non-zero exit.

Every sheet names the files and commands that its figures come from by path, never by commit or date, so a
rebuild from the same files gives the same bytes.

## What a sheet holds

| kind | cells | contents |
|---|---|---|
| logic cell | inv_1, inv_2, inv_4, buf_2, buf_8, a21oi_1, nand2_1 | function, pins with direction, LEF use and capacitance, sites, width, area and its bound, devices, delay and transition of every arc at three load points, max_capacitance, internal energy at the specify point, leakage of each input state, and the kit's nearest sky130_fd_sc_hd cell at 1.8 V |
| tie cell | conb_1 | HI and LO, pins, size, devices, its one leakage state and the kit's conb_1, and a note that it has no arc |
| frontend | frontend_ss16, frontend_ss4 | pins with capacitance, size, devices, the stated TC and supply coefficient of its type, its bench figures at every corner at the trim supply, at the other supplies and over the mismatch samples, each with its limit, leakage, and a link to its study plot |
| ring oscillator | ro_ctat, ro_ptat | pins with EN's capacitance, size, devices, the bench's load on OUT, its bench figures at every corner with their limits, its leakage with EN low, and ro_ptat's LVPWR |
| tap and filler | tap_1, fill_1 | size, LEF class, ports with their LEF layers, the layers of the GDS, and how you place the cell |

A logic cell's timing is read at the specify point, index_1[3] and index_2[3] (0.253 ns and 8.66 fF), at
the light load index_2[0] (0.5 fF), and at a heavy load. The heavy load is the largest grid load at or under
the output's max_capacitance at every corner with a Liberty, so it differs from cell to cell, and the sheet
states it. Every row takes the specify point's input slew.

Each corner of `signoff/edgetherm_hv.limits.toml` has a column. The ff corner has no Liberty in this
release, so its column says "no Liberty" in every table of Liberty figures, and each such sheet says so
under its pins.

The index gives each cell's function, sites, area and its slowest `cell_rise` or `cell_fall` at tt and the
specify point, or "none" for a cell with no arc.

## Frontend figures

A frontend sheet sorts the spec rows of its bench into three tables by the points at which signoff runs them.

| table | spec rows | what it gives |
|---|---|---|
| Sensor figures | one vdd and no samples, which must be the same for every such row | each figure at every corner at the trim supply, with the figures that have no row from the bench's log |
| Supply | a list of vdd | each figure at every corner and each supply of the row |
| Mismatch | samples | at the typical corner, the greatest of the samples for a row with no statistic, and the statistic as `values.csv` gives it for a row with one |

The stated TC and the supply coefficient are the rule table's `tc_TYPE_mv_per_c` and `sv_TYPE_v_per_v`,
and the sheet names each key beside its value. A readout trims each instance at 27 C and the trim supply,
and corrects a reading at another supply with the supply coefficient. The Supply section gives the formula.

Every sample of a row with no statistic must hold the row's limit, so the sheet gives the greatest, which it
picks by value. A 3sigma row holds two values in `values.csv`, the mean minus and plus 3 sigma, and the
sheet gives both as "LOW to HIGH". In the Supply and Mismatch tables a stretch row has its own line, and
its limit is marked "(stretch)". The Sensor figures table gives a stretch row in the limit of the binding row
of the same figure.

## Where the figures come from

| figure | file | written by |
|---|---|---|
| capacitance, delay, transition, internal energy, leakage, max_capacitance | `build/lib/edgetherm_hv__CORNER.lib` | `make lib` |
| sites, width, area, pin direction and LEF use | `build/lef/CELL.lef` | `make gds` |
| devices, and a frontend's finger count | `build/cdl/CELL.cdl` | `make gds` |
| picture and a tap or filler's layers | `build/gds/CELL.gds` | `make gds` |
| area bound | `signoff/edgetherm_hv.limits.toml` | the project's goals |
| bench figures with a spec row | `build/signoff/edgetherm_hv/spec/values.csv` | `signoff run signoff/edgetherm_hv.toml` |
| R2 and V_SENSOR at 27 C | `build/signoff/edgetherm_hv/spec/BENCH/CORNER_vdd_3.3/command.log` | the same run |
| a ring's bench figures with no spec row | `build/signoff/edgetherm_hv/spec/BENCH/CORNER/command.log` | the same run, at the corner's own VPWR |
| limits | `signoff/edgetherm_hv.limits.toml` | the project's spec rows |
| stated TC, supply coefficient, tap spacing, a ring's load on OUT, LVPWR | `rules/sky130_hv.toml` | the rule table |
| kit context | `doc/kit-context.md` | `make kit-context` |

R2 and V_SENSOR at 27 C have no binding spec row, so signoff writes no row of them to `values.csv`. The
bench prints them to its own output, which signoff keeps as `command.log` in the bench's run folder. Note
that `frontend.log` in the same folder is ngspice's log and holds no figure.

Each figure from a Liberty names its entry beside it, such as `pin Y timing A cell_rise[3][3]` or
`leakage_power when !A`, with table indices counted from 0. `libread.ENTRY` in `edgetherm_hvgen/libread.py`
gives the forms. Each bench figure names its source in one of these forms. A point is written as signoff
writes it in `values.csv`, without the corner, which is the figure's column.

| source | figure |
|---|---|
| `values.csv row NAME` | the row's one value at the corner |
| `values.csv row NAME at vdd=3.0` | the row's value at that point of the corner, or its two values as "LOW to HIGH" |
| `greatest of values.csv row NAME at vdd=3.3 sample 1 to 30` | the greatest value of samples 1 to 30 at that point of the corner |
| `command.log KEY` | the bench log's line `KEY = number` at the corner |

## Pictures

Each picture is a PNG drawn with KLayout from the cell's GDS, at 80 pixels a micron for every cell, so that
you can compare cells by eye. It shows the cell outline, the wells, diffusions, poly, contacts and metals
with the pin names, and a legend of the layers that the cell holds. The implant layers are left out so
that the devices stay readable. `edgetherm_hvgen/write/picture.py` holds the layer styles, which the
central select block's picture shares. The pictures are 4 to 33 kB.

## Checks

`make test` runs two checks on the sheets after writing them.

| command | what it does | fails on |
|---|---|---|
| `python -m edgetherm_hvgen.checks.datasheet build/datasheets/*.md` | reads every figure back from each sheet and the index, and compares it with the entry it names in the Liberty that the sheet's Sources table names, with the `values.csv` point or log line it names, or with the rule table entry that a stated TC, supply coefficient, ring load or LVPWR names | a figure that differs from its entry, a slew or load that is not the entry's index value, a figure in a corner with no Liberty, a figure beside an entry of "none" |
| `python -m edgetherm_hvgen.checks.rebuilt doc/datasheets build/datasheets` | compares the committed sheets with the fresh ones, file by file | a file that differs, giving its first differing line, a file built but not committed, and a file committed but not built |

An entry that names nothing in the Liberty, an unreadable table or source, a missing Liberty, a `values.csv`
point or sample that a source names and the file lacks, a sheet with no figure of a Liberty it names, or a
sheet with bench figures and no rule table constant stops the figure check with exit code 2, which is a
failure.

KLayout writes the same PNG bytes from the same GDS, so the comparison compares pictures by their bytes as
it does the sheets. Where a picture differs, it also reads both with KLayout and says whether their pixels
differ, which tells a drawing change from a change in KLayout's PNG writer.

When the comparison fails after a change that you meant, you run `make views` and commit `doc/datasheets/`
with the views.
