# Ring pair: the cubic two-point fit

This study turns the frequencies of ro_ctat and ro_ptat into a temperature with the method of "All-digital
SoC Thermal Sensor using On-chip High Order Temperature Curvature Correction", and judges it at process
corners that the fit never uses. The cells and their bench are described in `doc/ring-pair.md`.

## Method

Each part's F_CTAT and F_PTAT are fitted by polynomials of T, and the readout solves

```
P(T) = sum over k of (a_k - b_k Code / (2^N - 1)) T^k = 0,   Code = floor((2^N - 1) F_CTAT / F_PTAT)
```

for T by Newton-Raphson (section II, equations 1 to 3). A two-point calibration fits a_0, a_1, b_0 and b_1
of each part. The higher coefficients are interpolated between a slow and a fast part that are
characterised over the whole range (section III). `edgetherm_hvgen/analysis/ring_fit.py` holds the method,
and `benches/ring_fit.py` runs it on the bench tables.

| choice | value | reason |
|---|---|---|
| characterised parts | sf and fs | The PTAT ring spreads most over the processes, from 5.9 MHz at sf to 48.8 MHz at fs at -40 C, and sf and fs bound it. |
| placing a part between them | the logarithm of F_PTAT at the first calibration temperature | It gave the least error at the held-out corners, as the table below shows. The paper places a part by the frequency itself. |
| calibration temperatures | -20 C and 70 C | The least worst cubic error at tt, ss and ff of every pair on the bench's 10 C grid. |
| counter width N | 10 bits | The middle of the paper's 8 to 11 bits. One code step is about 0.006 C at 27 C. |
| Newton-Raphson | from 30 C, at most 20 steps, stopping under 1e-4 C | A run that does not stop fails. |

The tables come from `signoff sim signoff/ring_pair.toml`, which runs both ring benches on the extracted
cells at tt, ss, ff, sf and fs, every corner at VPWR 3.3 V and LVPWR 1.5 V. Note that the calibration
temperatures were chosen on the held-out corners, so those corners judge the parts and the order but are
not blind to the calibration pair. The 30 mismatch samples at tt are blind to every choice.

You run the fit and the study from the repository root after `make extract`.

```sh
make ring-fit     # the benches at five corners, then the chosen fit, failing over its limit
make ring-study   # every choice, the mismatch samples and the plot
```

## Results

The table gives run ring-pair-first, the commands of `make ring-study` run by hand on the commit that
added this study, in C. Each cell
is the most negative and the most positive error from -40 to 100 C. sf and fs are the characterised parts.

| order | tt | ss | ff | sf | fs | 30 samples at tt | paper, 30 dies |
|---|---|---|---|---|---|---|---|
| linear | -4.98 / +2.49 | -3.03 / +2.42 | -5.73 / +3.41 | -2.47 / +5.94 | -6.66 / +4.49 | -5.28 / +2.79 | -2.86 / +1.91 |
| quadratic | -1.68 / +0.73 | -3.26 / +1.17 | -0.08 / +0.19 | -2.05 / +3.75 | -0.67 / +1.36 | -1.92 / +0.83 | -1.37 / +1.29 |
| cubic | -1.41 / +0.76 | -1.54 / +1.39 | -0.82 / +0.40 | -0.02 / +0.65 | -0.02 / +0.03 | -1.57 / +0.88 | -0.95 / +0.97 |

![error against temperature for each order and corner](ring-fit.png)

The cubic's worst error at the held-out corners is -1.54 C at ss and -40 C, and over the mismatch samples
-1.57 C at 100 C. Both miss the paper's +-1 C, at tt and ss, and those misses stand in `signoff/pending`.
The characterised parts do not read zero, because a cubic does not follow their whole curve either.

`make ring-fit` fails when the cubic's worst error at tt, ss and ff passes 1.8 C, the project's own limit,
fixed from this run's -1.54 C with 0.25 C to spare.

## Choices

Run ring-fit-sweep, `benches/ring_fit.py sweep` on the same tables, tried every pair of calibration
temperatures on the 10 C grid, each order, and both ways of placing a part. It gives the best three pairs
of each.

| placing | order | best pairs, worst error at tt, ss and ff |
|---|---|---|
| frequency | linear | -20/80 C: -3.96 / +4.24, -30/80 C: -4.11 / +5.05 |
| frequency | quadratic | -10/80 C: -2.76 / +2.27, 0/80 C: -2.80 / +1.98 |
| frequency | cubic | -30/70 C: -2.79 / +2.65, -30/80 C: -1.77 / +3.04 |
| logarithm | quadratic | -40/80 C: -2.12 / +1.41, -40/90 C: -1.13 / +2.14 |
| logarithm | cubic | -20/70 C: -1.54 / +1.39, -30/70 C: -1.61 / +1.59 |

The linear fit has no higher coefficient, so the placing does not matter to it. F_PTAT spreads by a factor
of 8 over the processes, and its curvature follows the logarithm of the frequency more closely than the
frequency itself.

The same sweep sets the parts that bound the CTAT ring beside the chosen ones, with the chosen calibration.
With ss and ff as the parts, the cubic reads -0.21 / +0.33 C at tt but -1.13 / +3.11 C at sf and
-0.44 / +1.29 C at fs, because it extrapolates the PTAT ring's curvature there. sf and fs keep every other
corner inside the parts.

## Hand calculation

`tests/test_ring_fit.py` pins the solver with a linear pair solved by hand. F_CTAT = 100 MHz - 0.2 MHz/C T
and F_PTAT = 5 MHz + 0.05 MHz/C T give the ratio 12 at 50 C, so T = (a_0 - r b_0) / (r b_1 - a_1) =
(100 - 60) / (0.6 + 0.2) = 50 C. The analysis's Newton-Raphson must agree within 1e-4 C with the same
formula on the quantised code. The tests also recover a synthetic cubic pair exactly, and fail a pair
with no root.

## What was not run

The study runs VPWR at 3.3 V and LVPWR at 1.5 V only. It does not try a third calibration point for the
PTAT ring, a fit over both frequencies at once, or another LVPWR, which could bring the held-out corners
nearer the paper's figure. Global process variation beyond the five corners and mismatch at corners other
than tt are not run.

The fit's figures hold only with VPWR and LVPWR at their values at calibration. F_PTAT follows LVPWR
steeply, and this release states no tolerance for either supply.
