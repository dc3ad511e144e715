# Frontend linear window

This study finds the range of sampling times over which frontend_ss16 and frontend_ss4 read temperature
linearly, and the TC that a readout must store at each sampling time. The circuit and the bench are
described in `doc/frontend.md`.

## Why t_sample matters

A selected frontend discharges V_SENSOR through P1 from VPWR towards P1's threshold. Once P1 conducts
below threshold, V_SENSOR falls logarithmically with time, so the voltage at the sample, and its slope
against temperature, depend on when the sample is taken. The bench samples at t_sample 10 us, and the
stated TC of each type is the tt slope there. A readout that samples at another time must store the TC of
that time, because the slope of frontend_ss16 moves from -1.79 mV/C at 1 us to -2.47 mV/C at 1 ms.

The window is therefore judged by the nonlinearity alone, which does not depend on the stored TC. A
t_sample lies inside the window when the nonlinearity at tt, ss and ff is within the limit of the
`nonlinearity_c` row of `signoff/edgetherm_hv.limits.toml` and the discharge has reached threshold
sampling at those corners. The window is the unbroken run of such points around 10 us. The sf and fs
corners are run as a check and choose nothing.

## Method

`benches/linear_window.py` runs the bench's own deck (`benches/frontend.py`) on the extracted cells of
both types, with P2, a 1 pF C_sample and VPWR 3.3 V as in the bench. Each point is one ngspice process that
loops the temperatures 0 to 100 C in 10 C steps and 27 C, and its maximum time step is t_sample / 1000, so
a point's cost does not grow with t_sample. The sweep runs t_sample from 0.1 us to 10 ms at three points a
decade, at tt, ss, ff, sf and fs. It starts a decade below 1 us, because both types sample the threshold
at 1 us already.

For each point and corner the study reports the following figures.

| figure | meaning |
|---|---|
| slope | least-squares slope of V_SENSOR over 0 to 100 C |
| nonlinearity | largest deviation from that line, divided by the slope, in C |
| TC to store | the tt slope of the same type at the same t_sample |
| worst residual | worst error over 0 to 100 C after the 27 C trim with the TC to store |
| largest fall | the fall of V_SENSOR per e-fold of time at the sample, the largest over the temperatures, in kT/q |

The fall is read from V_SENSOR at 0.9 t_sample and at t_sample. Below threshold P1's current is
exponential in its gate voltage, so V_SENSOR falls by n kT/q per e-fold of time, where n is the slope
factor, about 1.2 to 1.6. While P1 is still in strong inversion the fall per e-fold equals its overdrive.
A fall of more than 3 kT/q at a sign-off corner therefore means that the discharge has not reached
threshold sampling, and that point lies outside the window.

You run the study in three steps from the repository root, after `make extract`.

```sh
.venv/bin/python benches/linear_window.py sweep
.venv/bin/python benches/linear_window.py window build/study/linear_window/sweep/points.csv
.venv/bin/python benches/linear_window.py plot build/study/linear_window/sweep/points.csv doc/studies/linear-window.png
```

`sweep` writes `points.csv` and `vsample.csv`, every voltage and early read, into
`build/study/linear_window/sweep`. `window` prints the tables below and both ends of each window. The
plot needs matplotlib, which `pip install -e '.[plot]'` adds to `.venv`.

## Results

The tables below are run window-first, the sweep on the commit that added this study, which took 101 s on
8 cores. Slopes and TCs are in mV/C, nonlinearities and residuals in C.

### frontend_ss16

| t_sample (us) | TC to store (mV/C) | nonlinearity tt | nonlinearity ss | nonlinearity ff | nonlinearity sf | nonlinearity fs | worst residual (C) | sf, fs residual (C) | largest fall (kT/q) | window |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | -1.5217 | 0.239 | 0.236 | 0.240 | 0.234 | 0.243 | -0.905 (ss, 100 C) | -0.331 (fs) | 1.95 (ss) | inside |
| 0.2154 | -1.6187 | 0.203 | 0.200 | 0.205 | 0.199 | 0.207 | -0.717 (ss, 100 C) | -0.279 (fs) | 1.66 (ss) | inside |
| 0.4642 | -1.7063 | 0.178 | 0.175 | 0.180 | 0.174 | 0.181 | -0.605 (ss, 100 C) | -0.240 (fs) | 1.50 (ss) | inside |
| 1 | -1.7898 | 0.161 | 0.158 | 0.163 | 0.157 | 0.164 | -0.526 (ss, 100 C) | -0.223 (fs) | 1.40 (ss) | inside |
| 2.154 | -1.8709 | 0.149 | 0.146 | 0.151 | 0.146 | 0.152 | -0.466 (ss, 100 C) | -0.219 (fs) | 1.33 (ss) | inside |
| 4.642 | -1.9504 | 0.140 | 0.138 | 0.144 | 0.138 | 0.146 | -0.418 (ss, 100 C) | -0.228 (fs) | 1.28 (ss) | inside |
| 10 | -2.0283 | 0.136 | 0.133 | 0.140 | 0.133 | 0.150 | -0.378 (ss, 100 C) | -0.250 (fs) | 1.25 (ss) | inside |
| 21.54 | -2.1048 | 0.134 | 0.131 | 0.146 | 0.130 | 0.169 | -0.345 (ss, 100 C) | -0.294 (fs) | 1.22 (ss) | inside |
| 46.42 | -2.1802 | 0.139 | 0.130 | 0.164 | 0.129 | 0.212 | -0.318 (ss, 100 C) | -0.394 (fs) | 1.21 (ss) | inside |
| 100 | -2.2545 | 0.150 | 0.134 | 0.203 | 0.130 | 0.304 | -0.291 (ss, 100 C) | -0.593 (fs) | 1.19 (ss) | inside |
| 215.4 | -2.3276 | 0.178 | 0.145 | 0.287 | 0.136 | 0.501 | -0.341 (ff, 100 C) | -1.018 (fs) | 1.18 (ss) | outside |
| 464.2 | -2.3990 | 0.237 | 0.169 | 0.467 | 0.149 | 0.910 | -0.692 (ff, 100 C) | -1.897 (fs) | 1.17 (ss) | outside |
| 1000 | -2.4673 | 0.358 | 0.217 | 0.840 | 0.177 | 1.753 | -1.405 (ff, 100 C) | -3.682 (fs) | 1.17 (ss) | outside |
| 2154 | -2.5296 | 0.614 | 0.318 | 1.610 | 0.233 | 3.410 | -2.851 (ff, 100 C) | -7.148 (fs) | 1.16 (ss) | outside |
| 4642 | -2.5796 | 1.144 | 0.529 | 3.140 | 0.349 | 6.307 | -5.673 (ff, 100 C) | -13.137 (fs) | 1.16 (ss) | outside |
| 10000 | -2.6047 | 2.220 | 0.964 | 5.866 | 0.592 | 10.066 | -10.620 (ff, 100 C) | -21.255 (fs) | 1.16 (ss) | outside |

### frontend_ss4

| t_sample (us) | TC to store (mV/C) | nonlinearity tt | nonlinearity ss | nonlinearity ff | nonlinearity sf | nonlinearity fs | worst residual (C) | sf, fs residual (C) | largest fall (kT/q) | window |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.1 | -1.2620 | 0.353 | 0.354 | 0.352 | 0.341 | 0.364 | -1.957 (ss, 100 C) | -0.479 (fs) | 3.73 (ss) | outside |
| 0.2154 | -1.4301 | 0.278 | 0.276 | 0.279 | 0.272 | 0.284 | -1.173 (ss, 100 C) | -0.386 (fs) | 2.39 (ss) | outside |
| 0.4642 | -1.5435 | 0.231 | 0.227 | 0.232 | 0.225 | 0.235 | -0.855 (ss, 100 C) | -0.319 (fs) | 1.86 (ss) | inside |
| 1 | -1.6375 | 0.197 | 0.194 | 0.200 | 0.194 | 0.201 | -0.690 (ss, 100 C) | -0.269 (fs) | 1.61 (ss) | inside |
| 2.154 | -1.7238 | 0.174 | 0.171 | 0.177 | 0.170 | 0.178 | -0.587 (ss, 100 C) | -0.238 (fs) | 1.47 (ss) | inside |
| 4.642 | -1.8067 | 0.158 | 0.156 | 0.161 | 0.154 | 0.164 | -0.516 (ss, 100 C) | -0.238 (fs) | 1.38 (ss) | inside |
| 10 | -1.8873 | 0.147 | 0.144 | 0.152 | 0.145 | 0.161 | -0.453 (ss, 100 C) | -0.254 (fs) | 1.32 (ss) | inside |
| 21.54 | -1.9663 | 0.141 | 0.138 | 0.152 | 0.138 | 0.176 | -0.407 (ss, 100 C) | -0.298 (fs) | 1.28 (ss) | inside |
| 46.42 | -2.0437 | 0.141 | 0.134 | 0.168 | 0.133 | 0.218 | -0.367 (ss, 100 C) | -0.397 (fs) | 1.24 (ss) | inside |
| 100 | -2.1196 | 0.151 | 0.134 | 0.206 | 0.130 | 0.312 | -0.331 (ss, 100 C) | -0.605 (fs) | 1.22 (ss) | inside |
| 215.4 | -2.1941 | 0.177 | 0.143 | 0.291 | 0.133 | 0.513 | -0.316 (ff, 100 C) | -1.043 (fs) | 1.20 (ss) | outside |
| 464.2 | -2.2666 | 0.234 | 0.164 | 0.472 | 0.143 | 0.935 | -0.679 (ff, 100 C) | -1.955 (fs) | 1.19 (ss) | outside |
| 1000 | -2.3359 | 0.353 | 0.206 | 0.851 | 0.164 | 1.806 | -1.410 (ff, 100 C) | -3.803 (fs) | 1.18 (ss) | outside |
| 2154 | -2.3995 | 0.604 | 0.298 | 1.636 | 0.209 | 3.525 | -2.895 (ff, 100 C) | -7.399 (fs) | 1.17 (ss) | outside |
| 4642 | -2.4512 | 1.127 | 0.488 | 3.200 | 0.301 | 6.563 | -5.798 (ff, 100 C) | -13.644 (fs) | 1.17 (ss) | outside |
| 10000 | -2.4790 | 2.191 | 0.883 | 6.019 | 0.493 | 10.597 | -10.920 (ff, 100 C) | -22.196 (fs) | 1.16 (ss) | outside |

![nonlinearity and worst residual against t_sample for both types](linear-window.png)

The left panels give the nonlinearity with its limit dotted, and the right panels the worst residual with
the TC restated at each t_sample. The window is shaded and the bench's 10 us is marked.

## The window

| type | lower end | upper end | 10 us |
|---|---|---|---|
| frontend_ss16 | below 0.1 us, outside the sweep | between 100 us (inside) and 215.4 us (outside) | one decade below the upper end |
| frontend_ss4 | between 0.2154 us (outside) and 0.4642 us (inside) | between 100 us (inside) and 215.4 us (outside) | 1.3 decades above the lower end, one decade below the upper end |

The lower end of frontend_ss16 lies below the sweep, so the study does not give it. At 0.1 us the
nonlinearity is 0.234 to 0.243 C over the five corners, close to the limit of 0.25 C, and the fall is
1.95 kT/q. This is a finding of the run, not a pass of a lower end.

The upper end is the same for both types. At 215.4 us the nonlinearity at ff is 0.2875 C for
frontend_ss16 and 0.2907 C for frontend_ss4. The fall there is at most 1.18 kT/q, so P1 samples its
threshold, and the discharge does not set this end. The nonlinearity grows with t_sample in the order of the
pfets' speed, fs, ff, tt, ss and sf (1.753, 0.840, 0.358, 0.217 and 0.177 C for frontend_ss16 at 1 ms),
and the worst residual sits at 100 C. The discharge current at the sample falls as 1/t_sample, while
leakage into V_SENSOR grows steeply with temperature and with the pfets' speed, so the hot points are
held up. The runs point at P2's off-current in the fixture, but they do not separate it from P1's own
junction leakage.

The lower end of frontend_ss4 is set by the nonlinearity, at every corner alike (0.272 to 0.284 C at
0.2154 us). Its fall there is 2.39 kT/q, about twice its value deeper in the window, so P1 still carries
some overdrive at the sample. The discharge limit of 3 kT/q is passed only at 0.1 us (3.73 kT/q).
frontend_ss4 has a quarter of frontend_ss16's P1 width, so it takes about four times as long to reach
the same current density.

## Beside the frontend paper

Section 2.2 of "A Sub-50 um2, Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor Frontend
for On-Chip Thermal Monitoring" sets its window from 1 us to 80 us in a 65 nm process. Its upper end is
where leakage bends V_SENSOR against temperature, judged by R2 above 0.9999 at the worst process corner,
and its lower end is where P1 has surely entered weak inversion, a discharge rate under 30 uV/ns. Both
ends have the same causes here. frontend_ss16 falls by 1.36 to 1.40 kT/q per e-fold at 1 us at ss, a
discharge rate of 33 uV/ns at 0 C to 44 uV/ns at 100 C (`vsample.csv` of run window-first). The same section explains why the TC moves with t_sample. The
sampled voltage is a threshold term plus a weak-inversion current term that grows with t_sample, and so
does that term's share of the TC. The paper samples at 10 us to keep that share small, as the bench does.

## The TC to store

The column "TC to store" is the TC that a readout must store for each type at each t_sample. With that
TC, the worst residual over the sign-off corners stays within 0.65 C, the limit of the `residual_c` row at
10 us, from 0.4642 us to 215.4 us for frontend_ss16 and from 2.154 us to 215.4 us for frontend_ss4. Note
that frontend_ss4 reads 0.690 C at 1 us and 0.855 C at 0.4642 us, both inside its window, so a readout that
samples frontend_ss4 below 2 us must accept a larger error.

## Check at sf and fs

fs passes the nonlinearity limit at 100 us, inside the window of both types (0.304 C for frontend_ss16
and 0.312 C for frontend_ss4), and sf stays within it up to 2154 us. The window is judged at tt, ss and ff
alone, so this is a finding of the check and moves no end. A readout that must hold the limit at fs as
well must sample at 46.42 us or earlier.

## Deselected frontends at long t_sample

The `deselected_current_pa` row bounds the current that one deselected frontend leaks into V_SENSOR by
0.1 C x |TC| x C_sample / (7 x t_sample), so that seven of them move a reading by at most 0.1 C. The
bound shrinks as t_sample grows. In run window-first the worst deselected current is 0.223 pA for
frontend_ss16 and 0.111 pA for frontend_ss4 at every point and corner, while the bound with the TC to
store is 0.322 pA at 100 us and 0.154 pA at 215.4 us for frontend_ss16, and 0.146 pA at 215.4 us and
0.070 pA at 464.2 us for frontend_ss4. Seven deselected neighbours therefore end the window of
frontend_ss16 at the same point as the nonlinearity, and that of frontend_ss4 one point later.

## The t_sample fault

`tests/faults/tsample_past_window.patch` moves the bench's t_sample to 215.4 us, the first sweep point
past the upper end. It is a [[fault]] of `signoff/central.toml`, where only frontend_ss16 is benched, and
`spec:nonlinearity_c` must fail. In the faults check of `signoff run signoff/central.toml --only faults`,
on the commit that added this study, signoff caught it at ff_n40C_3v60 with 0.2874563 C against the
limit of 0.25 C.

## Second simulation

`make frontend-hand` pins the study at the fault's point. It runs the study's own deck for frontend_ss16
at 215.4 us and ff, and `benches/hand/frontend_sample.sp` once for each temperature at the same t_sample.
It fits the hand deck's voltages by its own least squares and compares the nonlinearity within 10 % and
the slope within 3 %. On the commit that added this study, both gave a slope of -2.3274 mV/C and a
nonlinearity of 0.2875 C.

## What the study leaves out

The study runs at VPWR 3.3 V only and with no mismatch. The fixture's P2 is the bench's, W 0.84 um by
L 0.5 um, and a readout with a P2 of less off-current may have a longer window. The lower end of
frontend_ss16 lies outside the sweep.
