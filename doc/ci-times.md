# CI times

The times below were measured with `bash .ci/run` on a clean clone of main, with CI=true and an empty
HOME. They are wall-clock times, taken from the start stamps that each `make` recipe prints
(`[TARGET start HH:MM:SS]`). The whole CI run must stay within 60 minutes on 2 cores.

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
No ngspice process runs in CI yet. Characterisation and the frontend bench will add the first ones.
