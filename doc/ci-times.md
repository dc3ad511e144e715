# CI times

The times below were measured with `bash .ci/run` on a clean clone of the commit named, with CI=true and
an empty HOME. They are wall-clock times, taken from the start stamps that each `make` recipe prints
(`[TARGET start HH:MM:SS]`). The whole CI run must stay within 60 minutes on 2 cores.

## Run of 2026-12-24, 16:52 UTC, 2 cores, commit 2fb303c

The run was limited to two cores with `taskset -c 0,1`, with no other build on the machine. The commit
lowers hvi to y -0.265 um in every cell and adds the template check's difftap.22 cases, so every cell is
characterised again. `signoff run signoff/central.toml` ended SIGNOFF PASS with four faults caught.
`signoff run signoff/edgetherm_hv.toml` left only the frontend_ss16 area row open, in `signoff/pending`,
with the routed check passing. Both `signoff run signoff/sensor_select.toml` runs ended SIGNOFF PASS, and
the comparison passed.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 5 |
| .venv, python3 -m venv and pip install (empty pip cache) | 16 |
| unit, pytest with 1461 tests | 53 |
| gds, fourteen cells | 9 |
| template-check and extract | 7 |
| characterise, 24 jobs on 2 workers, 26 ngspice processes | 639 |
| lib, verilog and specify-check | 3 |
| hand-check, with the rings' edge counts | 95 |
| frontend-hand | 25 |
| coupling-hand | 1 |
| block, the central block and both routings of the sensor select block | 176 |
| signoff run signoff/central.toml | 168 |
| signoff run signoff/edgetherm_hv.toml | 207 |
| both signoff run signoff/sensor_select.toml and the comparison | 71 |
| ring-fit, the ring benches at five corners and the fit | 93 |
| datasheets, their figure check and the comparison | 2 |
| whole .ci/run | 1570 |

The whole CI took 26 minutes on 2 cores, inside the 60 minutes. Characterisation is 41 % of it.

## Run of 2026-12-20, 21:10 UTC, 2 cores, commit cd8e652

The run was limited to two cores with `taskset -c 0,1`, with no other build on the machine. The commit
changes documents and one sentence of the frontend datasheets alone, so the steps are those of the run of
3ff7cb3 below. `signoff run signoff/central.toml` ended SIGNOFF PASS with four faults caught.
`signoff run signoff/edgetherm_hv.toml` left only the frontend_ss16 area row open, in `signoff/pending`,
with the routed check passing. Both `signoff run signoff/sensor_select.toml` runs ended SIGNOFF PASS, and
the comparison passed.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 5 |
| .venv, python3 -m venv and pip install (empty pip cache) | 16 |
| unit, pytest with 1450 tests | 67 |
| gds, fourteen cells | 12 |
| template-check and extract | 8 |
| characterise, 24 jobs on 2 workers, 26 ngspice processes | 665 |
| lib, verilog and specify-check | 3 |
| hand-check, with the rings' edge counts | 89 |
| frontend-hand | 32 |
| coupling-hand | 3 |
| block, the central block and both routings of the sensor select block | 185 |
| signoff run signoff/central.toml | 175 |
| signoff run signoff/edgetherm_hv.toml | 225 |
| both signoff run signoff/sensor_select.toml and the comparison | 68 |
| ring-fit, the ring benches at five corners and the fit | 87 |
| datasheets, their figure check and the comparison | 2 |
| whole .ci/run | 1642 |

The whole CI took 27 minutes on 2 cores, inside the 60 minutes. Characterisation is 40 % of it.

## Run of 2026-12-20, 11:31 UTC, 2 cores, commit 3ff7cb3

The run was limited to two cores with `taskset -c 0,1`, while another worktree's `make test` ran on the
machine until 11:40, through characterisation, whose model loads took 10 s against 6.7 s on an idle
machine. The commit
adds the ring pair, the sensor select block with the ring pair, both routings' sign-off as analog cells
with their coupling comparison, and the ring fit. `signoff run signoff/central.toml` ended SIGNOFF PASS
with four faults caught. `signoff run signoff/edgetherm_hv.toml` left only the frontend_ss16 area row
open, in `signoff/pending`, with the routed check passing. Both `signoff run signoff/sensor_select.toml`
runs ended SIGNOFF PASS, and the comparison passed.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 5 |
| .venv, python3 -m venv and pip install (empty pip cache) | 21 |
| unit, pytest with 1450 tests | 74 |
| gds, fourteen cells | 15 |
| template-check and extract | 8 |
| characterise, 24 jobs on 2 workers, 26 ngspice processes | 781 |
| lib, verilog and specify-check | 3 |
| hand-check, with the rings' edge counts | 99 |
| frontend-hand | 32 |
| coupling-hand | 2 |
| block, the central block and both routings of the sensor select block | 188 |
| signoff run signoff/central.toml | 186 |
| signoff run signoff/edgetherm_hv.toml | 220 |
| both signoff run signoff/sensor_select.toml and the comparison | 80 |
| ring-fit, the ring benches at five corners and the fit | 102 |
| datasheets, their figure check and the comparison | 3 |
| whole .ci/run | 1819 |

The whole CI took 30 minutes on 2 cores under that load, inside the 60 minutes. Characterisation is 43 %
of it. The four jobs of the two ring cells took 69 s of its 1540 s of ngspice time.

## Run of 2026-12-20, 09:24 UTC, 2 cores, commit 75409a9

The run was limited to two cores with `taskset -c 0,1`, while two other worktrees built and simulated on
the machine's other cores, so every step ran slower than on an idle machine (the load average stood near
13 on 8 cores). The commit adds the supply and mismatch rows of both frontend types, the limits files of
each configuration, and the sensor select block in both routings. `signoff run signoff/central.toml` ended
SIGNOFF PASS with four faults caught, and `signoff run signoff/edgetherm_hv.toml` left only the frontend_ss16
area row open, in `signoff/pending`. Its routed check passed on the shielded sensor select block.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 6 |
| .venv, python3 -m venv and pip install (empty pip cache) | 27 |
| unit, pytest with 1230 tests | 75 |
| gds, twelve cells | 9 |
| template-check and extract | 7 |
| characterise, 20 jobs on 2 workers, 22 ngspice processes | 667 |
| lib, verilog and specify-check | 3 |
| hand-check | 62 |
| frontend-hand, with the supply check and the window point | 34 |
| block, the central block and both routings of the sensor select block | 258 |
| signoff run signoff/central.toml, with the supply and mismatch rows | 195 |
| signoff run signoff/edgetherm_hv.toml | 152 |
| datasheets, their figure check and the comparison of 25 files | 2 |
| whole .ci/run | 1497 |

The whole CI took 25 minutes on 2 cores under that load, inside the 60 minutes. Characterisation took 667 s,
against 274 s in the run of 9aae61a on an idle machine with the same jobs, which gives the load's share.
Each sensor select flow took 85 to 92 s, of which 30 to 37 s in the flow's steps.

## Run of 2026-12-20, 04:39 UTC, 2 cores, commit 9aae61a

The run was limited to two cores with `taskset -c 0,1`, with nothing else running on the machine. The
commit adds the datasheets, which `make test` writes, checks and compares after the sign-off runs.
`signoff run signoff/central.toml` ended SIGNOFF PASS, and `signoff run signoff/edgetherm_hv.toml` left only
the full block and the frontend_ss16 area row open, both in `signoff/pending`. The log has 441 lines.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 2 |
| .venv, python3 -m venv and pip install (empty pip cache) | 8 |
| unit, pytest with 1037 tests | 20 |
| gds, twelve cells | 5 |
| template-check and extract | 3 |
| characterise, 20 jobs on 2 workers, 22 ngspice processes | 274 |
| lib, verilog and specify-check | 1 |
| hand-check | 20 |
| frontend-hand | 7 |
| block, the OpenROAD flow on the central select block | 29 |
| signoff run signoff/central.toml | 35 |
| signoff run signoff/edgetherm_hv.toml | 19 |
| datasheets, their figure check of 419 figures and the comparison of 25 files | less than 1 |
| whole .ci/run | 424 |

The whole CI takes 7.1 minutes on 2 cores, inside the 60 minutes. Characterisation is 65 % of it.

## Run of 2026-12-20, 04:11 UTC, 2 cores, commit 31a9bb1

The run was limited to two cores with `taskset -c 0,1`, while another worktree's `make test` used other
cores of the machine. The commit adds frontend_ss4 and its bench. `signoff run signoff/central.toml` ended
SIGNOFF PASS, and in `signoff run signoff/edgetherm_hv.toml` every item of the twelve release cells passed.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 3 |
| .venv, python3 -m venv and pip install (empty pip cache) | 10 |
| unit, pytest with 1003 tests | 25 |
| gds, twelve cells | 6 |
| template-check and extract | 6 |
| characterise, 20 jobs on 2 workers, 22 ngspice processes | 276 |
| lib, verilog and specify-check | 2 |
| hand-check | 20 |
| frontend-hand | 7 |
| block, the OpenROAD flow on the central select block | 30 |
| signoff run signoff/central.toml | 34 |
| signoff run signoff/edgetherm_hv.toml, with frontend_ss4's bench | 17 |
| whole .ci/run | 436 |

## Run of 2026-12-20, 03:57 UTC, 2 cores, commit 95cad2e

The run was limited to two cores with `taskset -c 0,1`. The commit folds frontend_ss16 into 25 sites with
its new unit finger and stated TC. `signoff run signoff/central.toml` ended SIGNOFF PASS, and its faults
step, on the folded cell, took 26 s.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 2 |
| .venv, python3 -m venv and pip install (empty pip cache) | 9 |
| unit, pytest with 994 tests | 19 |
| gds, eleven cells | 5 |
| template-check and extract | 3 |
| characterise, 18 jobs on 2 workers, 20 ngspice processes | 256 |
| lib, verilog and specify-check | 1 |
| hand-check | 19 |
| frontend-hand | 7 |
| block, the OpenROAD flow on the central select block | 27 |
| signoff run signoff/central.toml | 43 |
| signoff run signoff/edgetherm_hv.toml | 22 |
| whole .ci/run | 413 |

The unit finger study, `benches/frontend_unit.py sweep`, is not part of CI. Its run of 91 points at three
corners took 174 s on 8 cores.

## Run of 2026-12-20, 03:15 UTC, 2 cores, commit 4e43805

The run was limited to two cores with `taskset -c 0,1`. The commit adds nand2_1, conb_1 and fill_1 and the
synthesis test. `signoff run signoff/central.toml` ended SIGNOFF PASS, and in
`signoff run signoff/edgetherm_hv.toml` only frontend_ss4 and the full block stayed open.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 2 |
| .venv, python3 -m venv and pip install (empty pip cache) | 9 |
| unit, pytest with 925 tests | 19 |
| gds, eleven cells | 5 |
| template-check and extract | 4 |
| characterise, 18 jobs on 2 workers, 20 ngspice processes | 272 |
| lib, verilog and specify-check | 1 |
| hand-check, inv_1, frontend_ss16, conb_1 and the drive check | 27 |
| frontend-hand | 7 |
| block, the OpenROAD flow on the central select block | 32 |
| signoff run signoff/central.toml | 42 |
| signoff run signoff/edgetherm_hv.toml | 25 |
| whole .ci/run | 445 |

Characterisation took 4.5 minutes, with the models loading in 3.8 s at tt and 4.2 s at ss. a21oi_1 is
still the longest job at 95 s a corner, then buf_8 at 59 s and nand2_1 at 30 s. The hand-check step now
runs inv_1's max_capacitance decks too. The log has 398 lines.

## Run of 2026-12-20, 02:42 UTC, 2 cores, commit d73a20e

The run was limited to two cores with `taskset -c 0,1`. The commit adds inv_2, inv_4 and buf_8 and
widens the load grid from 7 to 9 loads, up to 1.01 pF. `signoff run signoff/central.toml` ended SIGNOFF
PASS, and in `signoff run signoff/edgetherm_hv.toml` every item of the eight drawn cells passed.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 2 |
| .venv, python3 -m venv and pip install (empty pip cache) | 8 |
| unit, pytest with 738 tests | 12 |
| gds, eight cells | 3 |
| template-check and extract | 2 |
| characterise, 14 jobs on 2 workers, 16 ngspice processes | 209 |
| lib, verilog and specify-check | 1 |
| hand-check, inv_1, frontend_ss16 and the drive check | 8 |
| frontend-hand | 6 |
| block, the OpenROAD flow on the central select block | 24 |
| signoff run signoff/central.toml | 28 |
| signoff run signoff/edgetherm_hv.toml | 19 |
| whole .ci/run | 322 |

Characterisation took 3.5 minutes, with the models loading in 3.2 s at tt and 3.5 s at ss. Its 14 jobs
are the six logic cells and frontend_ss16 at tt and ss, one ngspice process each, and two more processes
time the model load. a21oi_1 is the longest job, 83 s a corner for its five arc states, and buf_8 takes
50 s. The two loads added above 150 fF cost most of the growth from 42 s, because the window of an edge
grows with its load while the time step stays bound to the input ramp.

## Run of 2026-12-20, 02:24 UTC, 2 cores, commit 02678fd

The run was limited to two cores with `taskset -c 0,1`. The commit keeps V_SENSOR's LEF pin on met2 alone,
pins frontend_ss16's Liberty capacitances and leakage in `hand-check`, and sends the flow's output to
`build/block/central/flow.log`. `signoff run signoff/central.toml` ended SIGNOFF PASS. The CI log has
450 lines, against about 1,900 before the flow's output went to its log.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 3 |
| .venv, python3 -m venv and pip install (empty pip cache) | 10 |
| unit, pytest with 676 tests | 14 |
| gds, five cells | 2 |
| template-check and extract | 2 |
| characterise, eight jobs on 2 workers, 10 ngspice processes | 42 |
| lib, verilog and specify-check | 0 |
| hand-check, inv_1 and frontend_ss16 | 9 |
| frontend-hand | 5 |
| block, the OpenROAD flow on the central select block | 21 |
| signoff run signoff/central.toml | 18 |
| signoff run signoff/edgetherm_hv.toml | 9 |
| whole .ci/run | 135 |

Characterisation took 0.7 minutes, with the models loading in 3.9 s at tt and 3.1 s at ss. The flow's
steps took 5.9 s of the block's 21 s by their logs. This machine ran the same work faster than the one of
the earlier runs below, so the times of different days do not compare step by step.

The 8-core CI run of commit 19b52df took 107 s, with 27 s for the block, and its log has 452 lines.

## Run of 2026-12-19, 22:17 UTC, 2 cores, commit 9cc7788

The run was limited to two cores with `taskset -c 0,1`. The commit holds the central select block with
its decoder timed, and frontend_ss16's Liberty cell. `signoff run signoff/central.toml` ended SIGNOFF
PASS.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 3 |
| .venv, python3 -m venv and pip install (empty pip cache) | 13 |
| unit, pytest with 541 tests | 22 |
| gds, five cells | 3 |
| template-check and extract | 3 |
| characterise, eight jobs on 2 workers, 10 ngspice processes | 102 |
| lib, verilog and specify-check | 1 |
| hand-check | 8 |
| frontend-hand | 12 |
| block, the OpenROAD flow on the central select block | 43 |
| signoff run signoff/central.toml | 46 |
| signoff run signoff/edgetherm_hv.toml | 21 |
| whole .ci/run | 277 |

Characterisation took 1.7 minutes. Its eight jobs are the three logic cells and frontend_ss16 at tt and
ss, one ngspice process each, and two more processes time the model load. The block flow took 0.7
minutes. In the central run, signoff's routed check took 20 s, spec 21 s and faults 19 s.

The 8-core CI run of the same commit took 192 s, with 44 s for the block.

## Run of 2026-12-19, 22:03 UTC, 2 cores, commit 74a4b87

The run was limited to two cores with `taskset -c 0,1`. The commit adds the central select block, and
`make test` runs `make block` before the sign-off runs.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 4 |
| .venv, python3 -m venv and pip install (empty pip cache) | 14 |
| unit, pytest with 498 tests | 22 |
| gds, five cells | 4 |
| template-check and extract | 3 |
| characterise, six jobs on 2 workers | 99 |
| lib, verilog and specify-check | 1 |
| hand-check | 9 |
| frontend-hand | 15 |
| block, the OpenROAD flow on the central select block | 49 |
| signoff run signoff/central.toml, with routed | 45 |
| signoff run signoff/edgetherm_hv.toml | 20 |
| whole .ci/run | 285 |

In the central run, signoff's routed check took 20 s.

## Run of 2026-12-19, 21:38 UTC, 2 cores, commit 32b3cbc

The run was limited to two cores with `taskset -c 0,1`. The commit adds frontend_ss16, its bench with
four spec rows at three corners, its second simulations and its three faults.

| step | seconds |
|---|---|
| apt-get update and install (already present) | 4 |
| .venv, python3 -m venv and pip install (empty pip cache) | 14 |
| unit, pytest with 491 tests | 22 |
| gds, five cells | 4 |
| template-check and extract | 3 |
| characterise, six jobs on 2 workers, 8 ngspice processes | 96 |
| lib, verilog and specify-check | 1 |
| hand-check | 9 |
| frontend-hand, the frontend bench and its second simulations at three corners | 12 |
| signoff run signoff/central.toml, with the bench at three corners and three faults | 39 |
| signoff run signoff/edgetherm_hv.toml | 20 |
| whole .ci/run | 224 |

In the central run, signoff's spec check took 18 s and its faults check 17 s. The frontend bench is one
ngspice process a corner of about 2 s, and in this run each fault built its copy with `make gds`.

## Run of 2026-12-19, 21:35 UTC, 8 cores, commit 32b3cbc

| step | seconds |
|---|---|
| unit, pytest with 491 tests | 13 |
| characterise, six jobs on 8 workers | 57 |
| hand-check and frontend-hand | 18 |
| signoff run signoff/central.toml | 22 |
| signoff run signoff/edgetherm_hv.toml | 11 |
| whole .ci/run | 143 |

Sign-off run C in `doc/design_review.rst` and the figures of `doc/studies/frontend-ss16.md` are the
`signoff run signoff/central.toml` of this run.

## Run of 2026-12-19, 21:03 UTC, 2 cores, commit aadb338

The run was limited to two cores with `taskset -c 0,1`, so `nproc` gave 2 and the characteriser ran 2
workers. The commit adds buf_2 and a21oi_1 and the characterisation, Liberty and Verilog at tt and ss.

| step | seconds |
|---|---|
| apt-get update and install (make, python3-venv, git, already present) | 4 |
| .venv, python3 -m venv and pip install of klayout 0.30.12 and pytest 9.2.0 (empty pip cache) | 14 |
| unit, pytest with 349 tests | 23 |
| gds, four cells with GDS, CDL and LEF (Magic lef write) | 3 |
| template-check | 1 |
| extract, signoff extract of four cells | 2 |
| characterise, six jobs on 2 workers | 97 |
| lib, verilog and specify-check | 2 |
| hand-check (two ngspice processes) | 9 |
| signoff run signoff/central.toml | 18 |
| signoff run signoff/edgetherm_hv.toml | 17 |
| whole .ci/run | 190 |

Characterisation took 1.6 minutes. It started 8 ngspice processes, one for each of the six jobs (inv_1,
buf_2 and a21oi_1 at tt_025C_3v30 and ss_100C_3v00) and one a corner that only loads the models, to time
them. Loading the models took 7.5 s at tt and 8.7 s at ss. The jobs took 12 s (inv_1), 18 s (buf_2) and
58 s (a21oi_1, five arc states) at each corner.

## Run of 2026-12-19, 20:56 UTC, 8 cores, commit 16836f2

| step | seconds |
|---|---|
| unit, pytest with 349 tests | 13 |
| characterise, six jobs on 8 workers | 56 |
| hand-check | 8 |
| signoff run signoff/central.toml | 10 |
| signoff run signoff/edgetherm_hv.toml | 10 |
| whole .ci/run | 121 |

The characterise step started 8 ngspice processes, and loading the models took 6.6 s at tt and 7.9 s at
ss. Sign-off run B in `doc/design_review.rst` is the `signoff run signoff/central.toml` of this run. The
same commit on 2 cores took 189 s, but its characteriser counted every core of the machine and ran 8
workers on the 2 cores. Commit aadb338 counts only the cores the process may run on, as `nproc` does.

## Run of 2026-12-19, 20:29 UTC, 2 cores, commit 8f2b3bc

The run was limited to two cores with `taskset -c 0,1`, so `nproc` gave 2. The commit is the one that
brought the template at the kit's width (inv_1 in three sites).

| step | seconds |
|---|---|
| apt-get update and install (make, python3-venv, git, already present) | 4 |
| .venv, python3 -m venv and pip install of klayout 0.30.12 and pytest 9.2.0 (empty pip cache) | 14 |
| unit, pytest with 174 tests | 3 |
| gds, inv_1 and tap_1 with GDS, CDL and LEF (Magic lef write) | 1 |
| template-check | 0 |
| extract, signoff extract of inv_1 and tap_1 | 2 |
| signoff run signoff/central.toml | 10 |
| signoff run signoff/edgetherm_hv.toml | 9 |
| whole .ci/run | 43 |

## Run of 2026-12-19, 20:29 UTC, 8 cores, commit 8f2b3bc

| step | seconds |
|---|---|
| signoff run signoff/central.toml | 8 |
| signoff run signoff/edgetherm_hv.toml | 8 |
| whole .ci/run | 40 |

Sign-off run A in `doc/design_review.rst` is the `signoff run signoff/central.toml` of the 8-core run.
No ngspice process ran in CI at this commit.
