# frontend_ss16 and frontend_ss4 over supply and mismatch

`make frontend-mc` (`benches/frontend_mc.py`) wrote this page, so you do not edit it. It records run mc-1, made on Sun Dec 20 08:26:20 UTC 2026 at commit ae456bf. You make it again from the repository root with `make frontend-mc MC_RUN=NAME`.

P1's body is on VPWR, so V_SENSOR follows VPWR through the body effect. The readout therefore measures VPWR beside V_SENSOR and reads the temperature as follows.

```
T = 27 + (V - V27 - SV x (VPWR - 3.3)) / TC
```

V27 is trimmed at 27 C and VPWR 3.3 V only. TC is the type's stated TC, and SV is its stored supply coefficient, `sv_frontend_ss16_v_per_v` or `sv_frontend_ss4_v_per_v` in `[frontend]` of the rule table. This page shows how well that reading holds at VPWR 3.0 and 3.6 V at every corner, and how far mismatch spreads the residual of each type.

## What was run

Each bench had one `signoff sim` call a purpose on the extracted cells, on 8 cores, each into its own folder under `build/study/frontend_mc`. The supply runs leave the mismatch rows out, and the mismatch runs take signoff's fixed seeds, samples 1 to 30.

| type | purpose | command |
|---|---|---|
| frontend_ss16 | supply | `signoff sim signoff/edgetherm_hv.toml frontend -j 8 --out build/study/frontend_mc/frontend_supply --corner tt_025C_3v30,ss_100C_3v00,ff_n40C_3v60 --at vdd=3.0,3.3,3.6 --samples 0` |
| frontend_ss16 | mismatch | `signoff sim signoff/edgetherm_hv.toml frontend -j 8 --out build/study/frontend_mc/frontend_mismatch --corner tt_025C_3v30 --at vdd=3.3 --samples 30` |
| frontend_ss4 | supply | `signoff sim signoff/edgetherm_hv.toml frontend_ss4 -j 8 --out build/study/frontend_mc/frontend_ss4_supply --corner tt_025C_3v30,ss_100C_3v00,ff_n40C_3v60 --at vdd=3.0,3.3,3.6 --samples 0` |
| frontend_ss4 | mismatch | `signoff sim signoff/edgetherm_hv.toml frontend_ss4 -j 8 --out build/study/frontend_mc/frontend_ss4_mismatch --corner tt_025C_3v30 --at vdd=3.3 --samples 30` |

## How to read the supply tables

Each table holds one type at one corner, trimmed at 27 C with the type's stated TC. At VPWR 3.0 and 3.6 V the bench also runs a 3.3 V reference at 27 C in the same ngspice session, whose V_SENSOR is the V27 of the corrected reading.

| column | bench figure | meaning |
|---|---|---|
| V_SENSOR at 27 C | vsample_27_v | V_SENSOR at 27 C at this VPWR |
| shift at 27 C | supply_shift_27_v | V_SENSOR at 27 C at this VPWR less V_SENSOR at 27 C at 3.3 V |
| coefficient |  | the shift divided by the supply step of 0.3 V, the measured supply coefficient |
| corrected | residual_supply_c | worst \|T - T_true\| over 0 to 100 C of the reading above, with the stored SV |
| paper's way | residual_c | worst \|T - T_true\| over 0 to 100 C with V27 trimmed again at 27 C at this VPWR |
| uncorrected | residual_no_correction_c | the reading above with SV taken as 0, the error of a readout that ignores VPWR |

The paper's way is that of section 2.5 of "A Sub-50 um2, Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor Frontend for On-Chip Thermal Monitoring", a fixed TC and one trim at each supply. It shows how linear the frontend stays at another supply, but a readout that trims at 3.3 V alone meets the corrected residual instead. The row at 3.3 V is the trim supply, where all three residuals are the bench's residual_c.

Where a corner's coefficient differs from the stored SV, the reading at 27 C is off by that difference times the supply step, divided by TC. The corrected residual holds this offset.

## Supply, frontend_ss16

### frontend_ss16 at tt_025C_3v30

| VPWR (V) | V_SENSOR at 27 C (V) | shift at 27 C (mV) | coefficient (V/V) | corrected (C) | paper's way (C) | uncorrected (C) |
|---|---|---|---|---|---|---|
| 3.0 | 1.1091 | -49.04 | 0.1635 | 0.474 | 0.200 | 24.243 |
| 3.3 (trim) | 1.1582 | 0 |  | 0.179 | 0.179 | 0.179 |
| 3.6 | 1.2055 | +47.36 | 0.1579 | 0.434 | 0.308 | 23.659 |

### frontend_ss16 at ss_100C_3v00

| VPWR (V) | V_SENSOR at 27 C (V) | shift at 27 C (mV) | coefficient (V/V) | corrected (C) | paper's way (C) | uncorrected (C) |
|---|---|---|---|---|---|---|
| 3.0 | 1.1527 | -49.50 | 0.1650 | 0.649 | 0.302 | 24.418 |
| 3.3 (trim) | 1.2022 | 0 |  | 0.380 | 0.380 | 0.380 |
| 3.6 | 1.2500 | +47.81 | 0.1594 | 0.313 | 0.510 | 24.082 |

### frontend_ss16 at ff_n40C_3v60

| VPWR (V) | V_SENSOR at 27 C (V) | shift at 27 C (mV) | coefficient (V/V) | corrected (C) | paper's way (C) | uncorrected (C) |
|---|---|---|---|---|---|---|
| 3.0 | 1.0654 | -48.56 | 0.1619 | 0.346 | 0.283 | 24.115 |
| 3.3 (trim) | 1.1139 | 0 |  | 0.262 | 0.262 | 0.262 |
| 3.6 | 1.1608 | +46.90 | 0.1563 | 0.722 | 0.221 | 23.344 |

The table below gives the worst of frontend_ss16 over every corner at 3.0 and 3.6 V.

| figure at 3.0 and 3.6 V | value | where |
|---|---|---|
| corrected, worst | 0.722 C | ff_n40C_3v60, 3.6 V |
| paper's way, worst | 0.510 C | ss_100C_3v00, 3.6 V |
| uncorrected, worst | 24.418 C | ss_100C_3v00, 3.0 V |
| coefficient, least | 0.1563 V/V | ff_n40C_3v60, 3.6 V |
| coefficient, greatest | 0.1650 V/V | ss_100C_3v00, 3.0 V |

## Supply, frontend_ss4

### frontend_ss4 at tt_025C_3v30

| VPWR (V) | V_SENSOR at 27 C (V) | shift at 27 C (mV) | coefficient (V/V) | corrected (C) | paper's way (C) | uncorrected (C) |
|---|---|---|---|---|---|---|
| 3.0 | 1.1545 | -48.83 | 0.1628 | 0.506 | 0.209 | 25.939 |
| 3.3 (trim) | 1.2033 | 0 |  | 0.195 | 0.195 | 0.195 |
| 3.6 | 1.2505 | +47.18 | 0.1573 | 0.458 | 0.307 | 25.303 |

### frontend_ss4 at ss_100C_3v00

| VPWR (V) | V_SENSOR at 27 C (V) | shift at 27 C (mV) | coefficient (V/V) | corrected (C) | paper's way (C) | uncorrected (C) |
|---|---|---|---|---|---|---|
| 3.0 | 1.1984 | -49.29 | 0.1643 | 0.687 | 0.390 | 26.120 |
| 3.3 (trim) | 1.2477 | 0 |  | 0.452 | 0.452 | 0.452 |
| 3.6 | 1.2953 | +47.61 | 0.1587 | 0.367 | 0.571 | 25.800 |

### frontend_ss4 at ff_n40C_3v60

| VPWR (V) | V_SENSOR at 27 C (V) | shift at 27 C (mV) | coefficient (V/V) | corrected (C) | paper's way (C) | uncorrected (C) |
|---|---|---|---|---|---|---|
| 3.0 | 1.1104 | -48.36 | 0.1612 | 0.392 | 0.314 | 25.825 |
| 3.3 (trim) | 1.1587 | 0 |  | 0.300 | 0.300 | 0.300 |
| 3.6 | 1.2055 | +46.73 | 0.1557 | 0.787 | 0.265 | 25.022 |

The table below gives the worst of frontend_ss4 over every corner at 3.0 and 3.6 V.

| figure at 3.0 and 3.6 V | value | where |
|---|---|---|
| corrected, worst | 0.787 C | ff_n40C_3v60, 3.6 V |
| paper's way, worst | 0.571 C | ss_100C_3v00, 3.6 V |
| uncorrected, worst | 26.120 C | ss_100C_3v00, 3.0 V |
| coefficient, least | 0.1557 V/V | ff_n40C_3v60, 3.6 V |
| coefficient, greatest | 0.1643 V/V | ss_100C_3v00, 3.0 V |

## Mismatch

Each mismatch run takes 30 samples at tt_025C_3v30 and VPWR 3.3 V. Each sample is trimmed at 27 C with the type's stated TC, and its residual_c is its worst error over 0 to 100 C. The first row gives the same run without mismatch. The standard deviation is that of a sample (n - 1), as signoff's sigma statistics take it. The 3 sigma span is the mean less and plus three standard deviations.

The paper gives +-1.1 C, 3 sigma of the error after a one-point trim over 40 measured SS16 (section 4.1), and it stands beside each type. Note that residual_c is each sample's largest error over the range, so it is never negative, while the paper's error spreads about zero. The upper end of the 3 sigma span is therefore the figure to set beside +1.1 C.

### frontend_ss16

| figure | frontend_ss16, 30 samples (C) | paper, 40 measured SS16 (C) |
|---|---|---|
| residual without mismatch | 0.179 |  |
| least | 0.297 |  |
| mean | 0.395 |  |
| standard deviation | 0.074 |  |
| greatest | 0.552 |  |
| 3 sigma about the mean | 0.172 to 0.618 | -1.1 to +1.1 |

### frontend_ss4

| figure | frontend_ss4, 30 samples (C) | paper, 40 measured SS16 (C) |
|---|---|---|
| residual without mismatch | 0.195 |  |
| least | 0.198 |  |
| mean | 0.380 |  |
| standard deviation | 0.147 |  |
| greatest | 0.846 |  |
| 3 sigma about the mean | -0.062 to 0.822 | -1.1 to +1.1 |

![residual_c of the 30 mismatch samples of each type](frontend-mc.png)
