# Second review probe: supply shift and finger count of the frontend

This page records probe run `second-review-probe` (2026-12-19, 19:40 UTC), made in a scratch folder
outside the repository. The run was repeated at 19:44 UTC with the commands below in
build/probes/second-review-probe, which is not committed, and gave the same RESULT lines and byte-equal CSV
files. Every figure below is copied from that run's `supply.log`, `supply.csv`, `fingers.log` and
`fingers.csv`. The decks are benches/probes/second_review_supply.sp (case 1) and
benches/probes/second_review_fingers.sp (case 2).

## What was run

| item | value |
|---|---|
| simulator | ngspice-45 (KLU), `set num_threads=1`, OMP_NUM_THREADS=1, one process a deck, one core |
| models | $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, section tt; kit spinit as .spiceinit (ngbehavior=hsa) |
| P1 | sky130_fd_pr__pfet_g5v0d10v5, w 0.84 um, l 0.5 um, m 16 (ss16) or m 4 (ss4); source V_SENSOR, drain VGND, body VPWR |
| P2 | sky130_fd_pr__pfet_g5v0d10v5, w 0.84 um, l 0.5 um, VPWR to V_SENSOR |
| C_sample | 1 pF, V_SENSOR to ground |
| drive | ideal gate sources, 1 ns edges: pre-charge is the t = 0 operating point (P2 on, G = VPWR, V_SENSOR = VPWR); at t0 = 1 us P2 off and G = 0 V |
| read | V(V_SENSOR) at t0 + t_sample, t_sample 10 us |
| time step | maximum t_sample/1000 = 10 ns |
| temperatures | 0, 10, ..., 100 C and 27 C (12 points) |
| supplies | case 1: VPWR 3.0, 3.3, 3.6 V (alter); case 2: 3.3 V |
| TC | least-squares straight line over the 11 points 0..100 C |
| trim | one point at 27 C: T_est = 27 + (V - V27)/TC; error = T_est - T |
| transients | 36 (case 1), 12 (case 2, both fixtures in one netlist) |
| wall time | 6.1 s a deck |

You repeat the run with these commands from the repository root.

```sh
RUN=build/probes/second-review-probe; mkdir -p $RUN
cp $PDK_ROOT/sky130A/libs.tech/combined/spinit $RUN/.spiceinit
sed "s|\$PDK_ROOT|$PDK_ROOT|" benches/probes/second_review_supply.sp > $RUN/supply.sp
(cd $RUN && OMP_NUM_THREADS=1 ngspice -b supply.sp > supply.log 2>&1)
sed "s|\$PDK_ROOT|$PDK_ROOT|" benches/probes/second_review_fingers.sp > $RUN/fingers.sp
(cd $RUN && OMP_NUM_THREADS=1 ngspice -b fingers.sp > fingers.log 2>&1)
grep RESULT $RUN/supply.log $RUN/fingers.log
```

## What was not run

- Corners ss and ff, and every other kit corner. Only tt was run.
- Extracted netlists. frontend_ss16 and frontend_ss4 are not built, so the decks use the schematic fixture.
- Mismatch (Monte Carlo), C_sample spread, wire capacitance on V_SENSOR, deselected frontends on V_SENSOR.
- The local inverter that drives G. Ideal gate sources stand in for it.
- The check of review finding DR8 (halving the 10 ns maximum step), other t_sample values, and supply steps
  during t_sample.
- `signoff sim` or `signoff run`, because no bench or configuration row exists yet.

## Case 1: supply shift without a new trim (frontend_ss16 fixture, run supply.log)

| figure | review (or first probe) | probe | unit |
|---|---|---|---|
| TC at 3.3 V, 0..100 C | -2.07 (first probe) | -2.071 | mV/C |
| R2 at 3.3 V | | 0.999993 | |
| nonlinearity at 3.3 V | | 0.146 | C |
| V_SENSOR(27 C, 3.3 V) | | 1.0123 | V |
| V(3.0 V) - V(3.3 V) at 27 C | -27 | -41.6 | mV |
| V(3.6 V) - V(3.3 V) at 27 C | +27 | +40.0 | mV |
| dV_SENSOR/dVPWR at 27 C, 3.0 to 3.6 V | 0.09 | 0.136 | V/V |
| dV_SENSOR/dVPWR at 27 C, 3.0 to 3.3 V / 3.3 to 3.6 V | | 0.139 / 0.133 | V/V |
| TC at 3.0 V / 3.6 V (own fits, not used in the trim) | | -2.077 / -2.065 | mV/C |
| worst error at 3.3 V (trim residual) | | 0.19 | C |
| worst error at 3.0 V, no new trim | 13 | +20.2 (at 60 C) | C |
| worst error at 3.6 V, no new trim | 13 | -19.7 (at 100 C) | C |

Per temperature (supply.csv; error = T_est - T, trim at 27 C and 3.3 V, TC -2.071 mV/C):

| T (C) | V 3.0 V (V) | V 3.3 V (V) | V 3.6 V (V) | error 3.0 V (C) | error 3.3 V (C) | error 3.6 V (C) |
|---|---|---|---|---|---|---|
| 0 | 1.02722 | 1.06864 | 1.10846 | +19.81 | -0.19 | -19.42 |
| 10 | 1.00627 | 1.04774 | 1.08762 | +19.92 | -0.10 | -19.36 |
| 20 | 0.98536 | 1.02689 | 1.06683 | +20.01 | -0.04 | -19.32 |
| 27 | 0.97075 | 1.01232 | 1.05231 | +20.07 | 0.00 | -19.31 |
| 30 | 0.96450 | 1.00608 | 1.04609 | +20.09 | +0.01 | -19.30 |
| 40 | 0.94367 | 0.98531 | 1.02538 | +20.14 | +0.04 | -19.31 |
| 50 | 0.92289 | 0.96458 | 1.00472 | +20.18 | +0.05 | -19.33 |
| 60 | 0.90214 | 0.94389 | 0.98409 | +20.19 | +0.04 | -19.37 |
| 70 | 0.88144 | 0.92324 | 0.96351 | +20.19 | +0.01 | -19.44 |
| 80 | 0.86076 | 0.90262 | 0.94296 | +20.17 | -0.04 | -19.52 |
| 90 | 0.84013 | 0.88204 | 0.92245 | +20.13 | -0.10 | -19.61 |
| 100 | 0.81953 | 0.86150 | 0.90198 | +20.08 | -0.19 | -19.73 |

Verdict: the case holds, and the probe's figures are larger than the review's. dV_SENSOR/dVPWR is
0.136 V/V, not 0.09 V/V. A step of 0.3 V on VPWR moves V_SENSOR by 40 to 42 mV, not 27 mV, and the error
without a new trim is up to 20.2 C, not 13 C. The shift is an offset, because the TC changes by only
0.012 mV/C between 3.0 V and 3.6 V.
P1's body is on VPWR (A Sub-50 um2, Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor
Frontend for On-Chip Thermal Monitoring, section 2.4), so VPWR sets its source-body bias.

## Case 2: frontend_ss4 against frontend_ss16 (VPWR 3.3 V, run fingers.log)

| figure | review (or first probe) | probe | unit |
|---|---|---|---|
| V_SENSOR(27 C), ss16 | | 1.0123 | V |
| V_SENSOR(27 C), ss4 | | 1.0581 | V |
| V(ss4) - V(ss16) at 27 C | 36 | 45.8 | mV |
| (kT/q) ln 4 at 27 C (computed in the deck) | 36 | 35.9 | mV |
| TC ss16, 0..100 C | -2.07 (first probe) | -2.071 | mV/C |
| TC ss4, 0..100 C | | -1.934 | mV/C |
| TC ss4 - TC ss16 | 0.12 | 0.137 | mV/C |
| R2 ss16 / ss4 | | 0.999993 / 0.999991 | |
| ss4, ss16 TC, own 27 C trim: error at 100 C | 4.2 | -5.02 | C |
| ss4, ss16 TC, own 27 C trim: worst over 0..100 C | | 5.02 (at 100 C) | C |
| ss4, ss16 TC, ss16 27 C trim: error at 27 C | 17 | -22.1 | C |
| ss4, ss16 TC, ss16 27 C trim: error at 100 C / worst | | -27.1 / 27.1 (at 100 C) | C |
| ss16, own TC and trim: worst (reference) | | 0.19 | C |
| ss4, own TC and trim: worst (reference) | | 0.22 | C |

Per temperature (fingers.csv; error = T_est - T, TC -2.071 mV/C of ss16 unless named):

| T (C) | V ss16 (V) | V ss4 (V) | ss4, own trim (C) | ss4, ss16 trim (C) | ss4, own TC and trim (C) |
|---|---|---|---|---|---|
| 0 | 1.06864 | 1.11075 | +1.58 | -20.52 | -0.22 |
| 10 | 1.04774 | 1.09121 | +1.02 | -21.09 | -0.12 |
| 20 | 1.02689 | 1.07172 | +0.43 | -21.68 | -0.04 |
| 27 | 1.01232 | 1.05810 | 0.00 | -22.10 | 0.00 |
| 30 | 1.00608 | 1.05227 | -0.19 | -22.29 | +0.01 |
| 40 | 0.98531 | 1.03287 | -0.82 | -22.92 | +0.04 |
| 50 | 0.96458 | 1.01351 | -1.47 | -23.57 | +0.05 |
| 60 | 0.94389 | 0.99419 | -2.14 | -24.25 | +0.04 |
| 70 | 0.92324 | 0.97491 | -2.84 | -24.94 | +0.01 |
| 80 | 0.90262 | 0.95567 | -3.55 | -25.65 | -0.05 |
| 90 | 0.88204 | 0.93647 | -4.28 | -26.38 | -0.12 |
| 100 | 0.86150 | 0.91730 | -5.02 | -27.13 | -0.21 |

Verdict: the case holds, and the probe's figures are larger than the review's. ss4 reads 45.8 mV above
ss16 at 27 C, 1.28 times (kT/q) ln 4 rather than 1.0 times, and the TCs differ by 0.137 mV/C. The ss16 TC
with ss4's own trim errs by 5.0 C at 100 C. The ss16 TC with the ss16 trim errs by 22.1 C at 27 C and
27.1 C at 100 C.
With its own TC and trim, ss4 errs by at most 0.22 C.

The ss16 figures of both decks agree (1.01232 V at 27 C, -2.071 mV/C), because both runs use the same
fixture. These TCs are probe figures, not the stored TCs. The rule table will state the stored TCs from the
frontend bench's first recorded run on the extracted cells.
