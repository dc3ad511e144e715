# frontend_ss16: P1's unit finger

This study chooses the unit finger of P1, the sensing pfet of frontend_ss16, for the least residual
across the process corners within the 50 um2 of the frontend paper's title. The circuit is described in
`doc/frontend.md`.

## Why the unit finger matters

The readout stores one TC for every part and trims each part's offset at 27 C. One stored TC cannot
follow a slope that moves with the process corner, so the worst residual after the trim is set by the
spread of P1's slope over tt, ss and ff. The first frontend_ss16, with a unit of W 0.84 um by L 0.5 um,
had an ff slope 1.4 % shallower than tt's and a worst residual of 1.235 C at ff and 100 C. That spread
depends on the unit finger's W and L, and so does the folded cell's width, because each of its 8 gates
widens the cell by the extra length.

## Method

`benches/frontend_unit.py` runs P1 as 16 unit fingers of plain devices (no layout), with P2 of W 0.84 um
by L 0.5 um, a 1 pF C_sample, t_sample 10 us, VPWR 3.3 V and the temperatures 0 to 100 C in 10 C steps
plus 27 C, in one ngspice process a corner and point. For each point it reports the slope at each corner,
the worst nonlinearity, and the worst residual over the corners after the 27 C trim with that point's tt
slope as the stated TC. `folded_sites()` in `edgetherm_hvgen/cells/frontend.py` gives the width that the
generator draws for that unit, so the area is the drawn cell's.

You run the study in three steps from the repository root.

```sh
.venv/bin/python benches/frontend_unit.py sweep
.venv/bin/python benches/frontend_unit.py choose build/study/frontend_unit/sweep/points.csv
.venv/bin/python benches/frontend_unit.py plot build/study/frontend_unit/sweep/points.csv doc/studies/frontend-unit.png
.venv/bin/python benches/frontend_unit.py check --w 0.84 --l 0.78
```

The sweep covers W of 0.5, 0.6, 0.65, 0.8, 0.84, 0.9 and 0.95 um and L of 0.5, 0.6, 0.7, 0.72, 0.74, 0.76,
0.78, 0.8, 0.9, 1.1, 1.3, 1.5 and 1.8 um, 91 points at three corners. The run named unit-sweep below took
174 s on 8 cores. L is swept finely from 0.7 to 0.8 um, because that is where the folded cell reaches
50 um2.

The device models are binned. The script reads the bin that ngspice chose for each point, which for the
pfet_g5v0d10v5 has its W edges at 0.42, 0.75, 1.0 and 3.0 um and its L edges at 0.5, 0.6, 0.8, 1.0 and
2.0 um. A point is chosen only if the folded cell fits 50 um2, the point lies inside its bin and not on
an edge, and each neighbour in the sweep (the next W and L up and down) has a worst residual at most
0.1 C larger than its own. Among those points the least worst residual wins.

## Results

The table gives a part of run unit-sweep, the sweep on the commit that added the fine L points. Slopes
are in mV/C, residuals in C.

| W (um) | L (um) | tt | ss | ff | nonlinearity | worst residual | sites | area (um2) | verdict |
|---|---|---|---|---|---|---|---|---|---|
| 0.84 | 0.5 | -2.0715 | -2.0941 | -2.0419 | 0.151 | 1.236 (ff, 100 C) | 21 | 41.03 | on the L edge of its bin |
| 0.84 | 0.7 | -2.0540 | -2.0462 | -2.0622 | 0.141 | 0.446 (ss, 100 C) | 24 | 46.89 | neighbour L 0.6 not good |
| 0.84 | 0.74 | -2.0408 | -2.0343 | -2.0476 | 0.140 | 0.403 (ss, 100 C) | 25 | 48.84 | eligible |
| 0.84 | 0.76 | -2.0346 | -2.0285 | -2.0408 | 0.140 | 0.388 (ss, 100 C) | 25 | 48.84 | eligible |
| 0.84 | 0.78 | -2.0286 | -2.0229 | -2.0344 | 0.140 | 0.377 (ss, 100 C) | 25 | 48.84 | chosen |
| 0.84 | 0.8 | -2.0229 | -2.0190 | -2.0264 | 0.142 | 0.309 (ss, 100 C) | 26 | 50.79 | over 50 um2 |
| 0.84 | 0.9 | -2.0106 | -2.0067 | -2.0140 | 0.130 | 0.299 (ss, 100 C) | 27 | 52.75 | over 50 um2 |
| 0.84 | 1.3 | -1.9549 | -1.9563 | -1.9541 | 0.121 | 0.190 (ff, 100 C) | 34 | 66.42 | over 50 um2 |
| 0.8 | 0.78 | -2.0259 | -2.0201 | -2.0316 | 0.139 | 0.380 (ss, 100 C) | 25 | 48.84 | neighbour W 0.65 not good |
| 0.9 | 0.78 | -2.0327 | -2.0269 | -2.0386 | 0.142 | 0.380 (ss, 100 C) | 25 | 48.84 | eligible |
| 0.95 | 0.78 | -2.0360 | -2.0302 | -2.0421 | 0.143 | 0.385 (ss, 100 C) | 25 | 48.84 | eligible |
| 0.65 | 0.78 | -1.9918 | -1.9738 | -2.0086 | 0.143 | 0.840 (ss, 100 C) | 25 | 48.84 | eligible |
| 0.95 | 1.3 | -1.9505 | -1.9506 | -1.9508 | 0.122 | 0.165 (ff, 0 C) | 34 | 66.42 | over 50 um2 |

`build/study/frontend_unit/sweep/points.csv` and `choice.csv` hold every point of the run.

![worst residual against the folded cell's area for every point that draws](frontend-unit.png)

The plot shows what a larger cell would buy. Within 50 um2 the worst residual falls to about 0.38 C.
Past it, at L 1.3 um and 66 um2, the three corners' slopes agree to 0.001 mV/C and the residual falls to
about 0.17 C, which is the curvature of tt alone. Units of W under 0.75 um stay above 0.6 C at every L,
because their ss slope is shallower than tt's. L 0.5 um, the MV minimum and a bin edge, is the worst row.

## Choice

The chosen unit is W 0.84 um by L 0.78 um, with a worst residual of 0.377 C at ss and 100 C over the
plain devices, 25 sites and 48.84 um2. W 0.8 um has a slightly smaller residual at L 0.74 to 0.78 um, but
its lower W neighbour, 0.65 um, lies in the other W bin and reads 0.45 C worse, so a unit of W 0.8 um sits
too near a large change of the models. W 0.84 um is the next point up, inside the same bin as 0.8, 0.9 and
0.95 um, which read within 0.02 C of it. L 0.78 um lies inside the bin from 0.6 to 0.8 um. Its neighbours
L 0.76 um and L 0.8 um read 0.388 C and 0.309 C.

The residual is compared with the paper's measured +-1.1 C (3 sigma, section 4.1), which it is not a pass
mark for. The project's own residual limit stands in `signoff/edgetherm_hv.limits.toml`.

## Check at sf and fs

The chosen unit was not chosen on the skewed corners, so `benches/frontend_unit.py check --w 0.84 --l 0.78`
runs it at sf and fs with its tt slope of -2.0287 mV/C as the TC (run unit-check).

| corner | slope (mV/C) | nonlinearity (C) | worst residual (C) | V_SENSOR at 27 C (V) |
|---|---|---|---|---|
| sf | -2.0296 | 0.132 | 0.188 at 0 C | 1.2425 |
| fs | -2.0272 | 0.150 | 0.249 at 100 C | 1.0734 |

Both lie inside the worst residual of the three corners that chose the unit.

## What the study leaves out

The study runs plain devices with no junction areas and no wiring, no mismatch, and VPWR at 3.3 V only.
The extracted cell with its own stated TC is recorded in `doc/studies/frontend-ss16.md`. Mismatch moves
the offset, which the trim removes, far more than the slope, so the corners decide. The supply case and
mismatch Monte Carlo stand in `signoff/pending`.
