# CI times

The times below were measured with `bash .ci/run` on a clean clone of main, with CI=true and an empty
HOME. They are wall-clock times, taken from the start stamps that each `make` recipe prints
(`[TARGET start HH:MM:SS]`).

## Run of 2026-12-19, 19:45 UTC, 2 cores (`taskset -c 0,1`, nproc 2), commit "Probe run folder under build/"

| step | seconds |
|---|---|
| apt-get update and install (make, python3-venv, git; already present) | 5 |
| .venv: python3 -m venv and pip install of klayout 0.30.12, pytest 9.2.0 (empty pip cache) | 22 |
| unit: pytest, 104 tests | 2 |
| gds: inv_1 and tap_1, GDS, CDL, LEF (Magic lef write) | 2 |
| template-check | 1 |
| extract: signoff extract of inv_1 and tap_1 | 2 |
| signoff run signoff/central.toml | 12 |
| signoff run signoff/edgetherm_hv.toml | 13 |
| whole .ci/run | 59 |

## Run of 2026-12-19, 19:43 UTC, 8 cores, commit "Template check with tests, unit tests, README, CI, ..."

| step | seconds |
|---|---|
| whole .ci/run | 67 |

No ngspice process runs in CI yet. Characterisation and the frontend bench will add the first ones. The
whole CI run must stay within 60 minutes on 2 cores.
