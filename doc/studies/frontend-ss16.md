# frontend_ss16 and frontend_ss4: V_SENSOR against temperature

This page records the figures of frontend_ss16 from its bench, `benches/frontend.py`, first for the
cell as it was first drawn and then for the folded cell that replaced it, and then frontend_ss4 beside it. The circuit, the layout and the
bench are described in `doc/frontend.md`, and the choice of the folded cell's unit finger in
`doc/studies/frontend-unit.md`.

| run | what was run |
|---|---|
| frontend-first | `signoff sim signoff/central.toml frontend --corner CORNER` at the three corners on the extracted cell of commit 2aef912, before the limits were fixed. Its tt run gave the slope that became the first stated TC. The same command was then repeated at the three corners with the rows at VPWR 3.3 V and the new stated TC, as committed in 2dbdbd0, and that repeat gave the spread from which the limits were fixed. |
| sign-off run C | `signoff run signoff/central.toml` in the CI run of commit 32b3cbc on 8 cores, with the limits fixed and the bench in its final form. The per-temperature tables are its `build/signoff/central/spec/frontend/CORNER_vdd_3.3/frontend.csv`. |
| frontend-redrawn-first | `signoff sim signoff/central.toml frontend --out build/study/frontend-redrawn-first` on the folded cell of unit W 0.84 um by L 0.78 um, with the old stated TC. Its tt slope, -2.0282555 mV/C, became the stated TC of the folded cell. |
| frontend-redrawn-tc | the same command into `build/study/frontend-redrawn-tc` with the new stated TC, whose spread set the tightened residual limit. |
| sign-off run E | `signoff run signoff/central.toml` in the CI run of commit 95cad2e on 2 cores, the folded cell with its stated TC and limits. Its figures equal those of run frontend-redrawn-tc. |
| frontend-ss4-first | `signoff sim signoff/edgetherm_hv.toml frontend_ss4 --out build/study/frontend-ss4-first` on the extracted frontend_ss4, trimmed with frontend_ss16's TC. Its tt slope, -1.8873373 mV/C, became frontend_ss4's stated TC. |
| frontend-ss4-tc | the same command into `build/study/frontend-ss4-tc` with frontend_ss4's own TC |
| sign-off run F | `signoff run signoff/edgetherm_hv.toml` in the CI run of commit 31a9bb1 on 2 cores, both types with their own TCs |
| frontend-supply-first | `signoff sim signoff/edgetherm_hv.toml frontend frontend_ss4 --corner tt_025C_3v30 --at vdd=3.0,3.3,3.6 --out build/study/frontend-supply-first` on the extracted cells of the commit that added the supply rows, before the supply coefficients were stored. The chord of V_SENSOR at 27 C from 3.0 to 3.6 V, 0.1606633 V/V for frontend_ss16 and 0.1600150 V/V for frontend_ss4, became each type's stored coefficient. |
| frontend-supply-sv | `signoff sim signoff/edgetherm_hv.toml frontend frontend_ss4 --at vdd=3.0,3.6 --out build/study/frontend-supply-sv` with the stored coefficients, whose spread set the limit of the supply rows |
| frontend-mc-first | `signoff sim signoff/edgetherm_hv.toml frontend --samples 30` and the same for frontend_ss4 at tt_025C_3v30, the first mismatch runs, whose spread set the limits of the mismatch rows |

## The first cell and the folded cell

The first frontend_ss16 put P1's 16 fingers of W 0.84 um by L 0.5 um in one diffusion of the p-row. The
folded cell draws them as 8 gates across two stripes in an n-well island, with the unit finger of
W 0.84 um by L 0.78 um that the unit finger study chose. Each cell's residual uses its own stated TC, the
tt slope of its first recorded run, -2.0711 mV/C for the first cell and -2.0283 mV/C for the folded one.

| figure | first cell (sign-off run C) | folded cell (sign-off run E) | limit |
|---|---|---|---|
| sites, area | 31, 60.5616 um2 | 25, 48.84 um2 | 50 um2 (goal on the outline) |
| slope, tt / ss / ff (mV/C) | -2.0711 / -2.0937 / -2.0415 | -2.0283 / -2.0225 / -2.0340 | -100 to -0.1 |
| R2, worst | 0.999992 | 0.999993 | |
| nonlinearity, tt / ss / ff (C) | 0.146 / 0.145 / 0.150 | 0.136 / 0.133 / 0.140 | at most 0.25 |
| residual after the 27 C trim, tt / ss / ff (C) | 0.193 / 0.608 / 1.235 | 0.179 / 0.380 / 0.262 | at most 0.65 (1.5 before) |
| worst residual | 1.235 C at ff and 100 C | 0.380 C at ss and 100 C | |
| V_SENSOR at 27 C, tt / ss / ff (V) | 1.0122 / 1.0773 / 0.9451 | 1.1582 / 1.2022 / 1.1139 | |
| deselected current, every corner (pA) | +0.1864 | +0.2230 | -2.90 to +2.90 (-2.96 to +2.96 before) |

The folded cell is 0.81 times the first cell's area and its worst residual is 0.31 times the first cell's.
The three corners' slopes now lie within 0.6 % of each other, against 2.6 % before, so one stored TC
follows all three. The longer gate raises V_SENSOR by about 0.15 V, because P1 conducts less. The
deselected current rises by a fifth with P1's larger source junctions.

![V_SENSOR at t_sample against temperature of the folded cell at tt, ss and ff](frontend-ss16-folded.png)

The plot of the folded cell was made from the three tables of sign-off run E with this command.

```sh
.venv/bin/python benches/plot_frontend.py build/signoff/central/spec/frontend/*/frontend.csv \
    --out doc/studies/frontend-ss16-folded.png
```

## frontend_ss4 beside frontend_ss16

frontend_ss4 draws 4 fingers of the same unit. Its V_SENSOR sits about 45 mV higher and its slope is
7 % shallower, so frontend_ss16's TC misreads it. In run frontend-ss4-first, trimmed with frontend_ss16's
TC, its worst residual was 5.0 to 5.5 C at every corner. Each type is therefore trimmed with its own
stated TC.

| figure (sign-off run F) | frontend_ss16 | frontend_ss4 | limit |
|---|---|---|---|
| sites, area | 25, 48.84 um2 | 12, 23.4432 um2 | 50 um2 (goal on the outline) |
| stated TC (mV/C) | -2.0283 | -1.8873 | |
| slope, tt / ss / ff (mV/C) | -2.0283 / -2.0225 / -2.0340 | -1.8873 / -1.8804 / -1.8942 | -100 to -0.1 |
| nonlinearity, tt / ss / ff (C) | 0.136 / 0.133 / 0.140 | 0.147 / 0.144 / 0.152 | at most 0.25 |
| residual, own TC, tt / ss / ff (C) | 0.179 / 0.380 / 0.262 | 0.195 / 0.452 / 0.300 | at most 0.65 |
| V_SENSOR at 27 C, tt / ss / ff (V) | 1.1582 / 1.2022 / 1.1139 | 1.2033 / 1.2477 / 1.1587 | |
| deselected current, every corner (pA) | +0.2230 | +0.1113 | -2.90 to +2.90 |

The worst residual of both types is -0.452 C, at frontend_ss4, ss_100C_3v00 and 100 C, as
`python -m edgetherm_hvgen.analysis.calibration` reports from the six tables of sign-off run F. frontend_ss4
reads a little worse than frontend_ss16, because its smaller P1 spreads its slope over the corners a little
more. Its deselected current is half of frontend_ss16's, from its smaller source junctions.

![V_SENSOR at t_sample against temperature of both types at tt, ss and ff](frontend-types.png)

The plot of both types was made from the six tables of sign-off run F with this command, one label a table.

```sh
S=build/signoff/edgetherm_hv/spec
.venv/bin/python benches/plot_frontend.py "ss16 tt=$S/frontend/tt_025C_3v30_vdd_3.3/frontend.csv" \
    "ss16 ss=$S/frontend/ss_100C_3v00_vdd_3.3/frontend.csv" "ss16 ff=$S/frontend/ff_n40C_3v60_vdd_3.3/frontend.csv" \
    "ss4 tt=$S/frontend_ss4/tt_025C_3v30_vdd_3.3/frontend.csv" \
    "ss4 ss=$S/frontend_ss4/ss_100C_3v00_vdd_3.3/frontend.csv" \
    "ss4 ff=$S/frontend_ss4/ff_n40C_3v60_vdd_3.3/frontend.csv" \
    --title "edgetherm_hv frontend_ss16 and frontend_ss4" --out doc/studies/frontend-types.png
```

The rest of this page records the first cell.

## Set-up

Every corner runs with VPWR at 3.3 V, the process models of the corner, and the temperatures 0 to 100 C
in 10 C steps plus 27 C. P1 is 16 fingers of W 0.84 um and L 0.5 um, P2 is a pfet_g5v0d10v5 of W 0.84 um
and L 0.5 um, C_sample is 1 pF and t_sample is 10 us. The maximum time step is t_sample / 1000.

## V_SENSOR against temperature

![V_SENSOR at t_sample against temperature at tt, ss and ff](frontend-ss16.png)

The plot was made from the three tables of sign-off run C with this command.

```sh
.venv/bin/python benches/plot_frontend.py build/signoff/central/spec/frontend/*/frontend.csv \
    --out doc/studies/frontend-ss16.png
```

## Figures

The table gives sign-off run C. The residual uses the stated TC of -2.0711 mV/C, which is the tt slope of
run frontend-first (-2.071112 mV/C).

| figure | tt_025C_3v30 | ss_100C_3v00 | ff_n40C_3v60 | limit |
|---|---|---|---|---|
| slope (mV/C) | -2.0711 | -2.0937 | -2.0415 | -100 to -0.1 |
| R2 | 0.999993 | 0.999993 | 0.999992 | |
| nonlinearity (C) | 0.146 | 0.145 | 0.150 | at most 0.25 |
| residual after trim at 27 C (C) | 0.193 | 0.608 | 1.235 | at most 1.5 |
| V_SENSOR at 27 C (V) | 1.0122 | 1.0773 | 0.9451 | |
| deselected current (pA) | +0.1864 | +0.1864 | +0.1864 | -2.96 to +2.96 |

The worst residual across the corners is -1.235 C, at ff_n40C_3v60 and 100 C, as
`python -m edgetherm_hvgen.analysis.calibration` reports from the three tables. The residual grows with
the distance from the trim point, because one stored TC cannot follow the slope of every corner. The ff
slope is 1.4 % shallower than the stated TC, which reads as 1.2 C over the 73 C from 27 C to 100 C.

The deselected current is positive, so a deselected frontend charges V_SENSOR. It comes from P1's source
junctions in the n-well at VPWR, and it rises steeply with temperature, from under 0.001 pA at 27 C to
0.186 pA at 100 C at every corner. The bound of 2.96 pA is the current at which seven deselected
frontends would move V_SENSOR by 0.1 C of reading over t_sample, so the figure is 16 times inside it.

## Limits

The nonlinearity and residual limits are the project's own, fixed from the spread of the repeat in run
frontend-first.

| limit | spread in run frontend-first | value | reason |
|---|---|---|---|
| nonlinearity_c | 0.145 to 0.150 C | 0.25 C | 0.1 C over the worst, for layout changes |
| residual_c | 0.19 (tt) to 1.24 C (ff) | 1.5 C | the worst with about 0.25 C to spare |

## Second simulations

`make frontend-hand` (`doc/hand-checks.md`) held every figure of sign-off run C's bench, 24 comparisons at
3 corners with no failure, in the same CI run. At tt the chord of two separate runs at 0 C and 100 C gave
-2.0711 mV/C, and the hold run gave +0.18637 pA by C_sample dV/dt against the bench's +0.18637 pA. With the
maximum step halved, V_SENSOR at 27 C moved by 35 uV, which is 0.017 C of reading.

## Against the paper

The paper is "A Sub-50 um2, Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor Frontend for
On-Chip Thermal Monitoring". Its figures are printed beside ours by the stretch rows and gate nothing.

| figure | paper | frontend_ss16 |
|---|---|---|
| slope | -1.12 mV/C (section 2.1, simulation in 65 nm) | -2.04 to -2.09 mV/C |
| R2 | above 0.9999 (section 2.1) | 0.999992 to 0.999993 |
| error after a one-point trim | +-1.1 C, 3 sigma over 40 measured SS16 (section 4.1) | 1.235 C worst over three process corners, no mismatch, folded 0.380 C |
| area of SS16 | 3.6 x 9.2 um, 33.12 um2, in 65 nm standard-cell format (section 5) | 14.88 x 4.07 um, 60.56 um2 (sign-off run C), folded 12.00 x 4.07 um, 48.84 um2 (sign-off run E) |

Our slope is steeper because P1 is a 5 V thick-oxide device of the kit with a larger threshold-voltage
coefficient. The first cell is 1.8 times the paper's SS16, and most of its width is P1's 16 fingers in
one diffusion of the p-row. The folded cell is 1.47 times it, inside the paper's 50 um2. The row height is
the library's 4.07 um.

## Supplies, mismatch and t_sample

The supply rows, the mismatch rows and their tables are in `doc/studies/frontend-mc.md`, which
`make frontend-mc` writes. Their limits are set in `signoff/edgetherm_hv.limits.toml` from runs
frontend-supply-sv and frontend-mc-first. Other sampling times are studied in
`doc/studies/linear-window.md`.

## What was not run

- A wire capacitance on V_SENSOR beyond the cell's own, and several deselected frontends on one line.
