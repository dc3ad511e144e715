# Sensor select block: V_SENSOR coupling, shielded against unshielded

This study shows, on the extracted sensor select block, how much the decoder's own wiring disturbs
V_SENSOR at the sample, and that the VGND shields beside the line reduce it. The block, its two
routings and their floorplan are described in `doc/sensor-select.md`.

## Set-up

`signoff/sensor_select.toml` signs off the routed block as one analog cell. Its variable `routing` picks
the layout, `build/block/shielded` or `build/block/unshielded`, and names the report folder, so the two
runs keep apart. The schematic is written by `edgetherm_hvgen/write/block_spice.py` from
`flow/sensor_select/sensor_select.v`, and `parasitics = "c"` keeps the coupling capacitance in the
extracted netlist. `make block` writes both, and `flow/sensor_select/pin_metal.py` draws each block pin
on its metal as well as on the pin purpose, because the flow's GDS draws a pin on the pin purpose alone
where it reaches past its wire, and Magic then reads the pin's label on no metal.

`benches/block_coupling.py` is the configuration's bench `coupling`. Its fixture holds P2, the 1 pF
C_sample and ideal drivers of EN and A[2:0] with 1 ns edges. EN rises at t0 = 1 us, when P2 turns off, and
V_SENSOR is read at t0 + t_sample, 10 us later. Every run of one netlist is one ngspice session.

| run | address | what it shows |
|---|---|---|
| idle | 000 held, and 101 held | V_SENSOR with no address edge |
| toggling | 000 to 101, and 101 to 000, 0.1 us before the sample | the edges with the routing's coupling |
| toggling, coupling grounded | the same, with every capacitor between V_SENSOR and a net of the block's routing moved to VGND | the edges without it |

The selection moves between frontend0 and frontend5, both frontend_ss16, so that sensing goes on at one
strength. They lie farthest apart among the equal frontends of the column, and the address bits that
change, A[0] and A[2], move in one direction in each run. The edges come in the last tenth of t_sample,
because P1 pulls V_SENSOR back after an earlier edge, and edges of both directions in one run would
cancel. The nets that follow the address still switch both ways, as the decoder makes them.

The bench prints these figures, each also in C through the stated TC of frontend_ss16.

| figure | meaning |
|---|---|
| `coupling_error_mv` | toggling less toggling with the coupling grounded, the larger of the two edge directions, sign kept |
| `exposure_mv` | the sum over the nets of the block's routing of \|Cc\| x VPWR / C_total, from the extracted netlist |
| `disturbance_mv` | toggling less idle, the larger of the two edge directions, with the selection's own switching |

A net of the block's routing is a net that the block's schematic wires between its instances. A net
inside a cell, such as a frontend's own gate G, never counts. Its coupling to V_SENSOR is the same in both
routings, and it switches with the selection, so it belongs to the disturbance alone. C_total is C_sample
plus every capacitor on V_SENSOR in the extracted netlist.

`edgetherm_hvgen/analysis/coupling.py` reads both routings' `report.json` and fails unless the shielded
routing is smaller in both |coupling error| and exposure. It prints the disturbance beside them and judges
nothing by it. `make test` runs both sign-off runs at tt after the library's, and then the comparison.

```sh
make block
signoff run signoff/sensor_select.toml -D routing=shielded
signoff run signoff/sensor_select.toml -D routing=unshielded
.venv/bin/python -m edgetherm_hvgen.analysis.coupling build/signoff/sensor_select-shielded/report.json \
  build/signoff/sensor_select-unshielded/report.json
make block-study      # the bench of both routings at tt, ss and ff into build/study/block_coupling
```

## Results

The table gives run block-study-first, `make block-study` on the blocks of the commit that added this
study. At tt its figures equal those of both sign-off runs, block-coupling-first, which ended SIGNOFF
PASS (drc, lvs, pex and spec) and whose comparison passed.

| corner | routing | coupling error (mV) | (C) | exposure (mV) | (C) | disturbance (mV) | (C) |
|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | shielded | -0.584 | -0.288 | 9.137 | 4.505 | -0.609 | -0.300 |
| tt_025C_3v30 | unshielded | -0.827 | -0.408 | 19.696 | 9.711 | -0.881 | -0.434 |
| ss_100C_3v00 | shielded | +0.584 | +0.288 | 9.137 | 4.505 | -0.609 | -0.300 |
| ss_100C_3v00 | unshielded | -0.827 | -0.408 | 19.696 | 9.711 | -0.879 | -0.433 |
| ff_n40C_3v60 | shielded | -0.585 | -0.288 | 9.137 | 4.505 | -0.610 | -0.301 |
| ff_n40C_3v60 | unshielded | -0.829 | -0.409 | 19.696 | 9.711 | -0.883 | -0.435 |

Each corner sets the process models and the temperature, and VPWR stays at 3.3 V. The exposure comes
from the extraction alone, so it is the same at every corner. The shielded routing's two edge directions
give +0.584 and -0.584 mV to within a microvolt, so the sign of its figure changes between corners with
no change of magnitude.

The shield halves the routing's coupling to V_SENSOR and its exposure, and it reduces the coupling error
by 29 %. The coupling error is far smaller than the exposure, because only the nets that follow the
address switch, and they switch both ways. The exposure bounds the error of every routing net swinging one
way at once. The disturbance lies within 0.06 mV of the coupling error, so the selection's own switching
adds little.

## Coupling capacitances

The table gives V_SENSOR's capacitance to each net in the extracted netlists of run block-coupling-first,
in fF. Nets inside cells are named after their instance, such as `xfrontend0_g`.

| net | shielded | unshielded |
|---|---|---|
| `VGND` | 16.301 | 6.594 |
| `VPWR` | 5.785 | 6.490 |
| `p2_n` | 0.194 | 1.061 |
| `sel[7]` | 0.401 | 1.013 |
| `q1_n` | 0.064 | 0.735 |
| `sel[3]` | 0.524 | 0.534 |
| `p0_n` | 0.380 | 0.525 |
| `tie_hi` | 0.319 | 0.523 |
| `a0_buf` | 0.077 | 0.359 |
| `a0_n` | 0.067 | 0.342 |
| `sel[6]` | 0.285 | 0.295 |
| `sel[2]` | 0.264 | 0.267 |
| `p1_n` | 0.178 | 0.180 |
| `q0_n` | 0.043 | 0.118 |
| other routing nets | 0.057 | 0.167 |
| routing nets in all | 2.853 | 6.119 |
| `xfrontend0_g` to `xfrontend5_g`, each | 0.800 to 0.871 | 0.851 to 0.925 |
| `xfrontend6_g`, `xfrontend7_g` | 0.236, 0.247 | 0.267, 0.280 |
| V_SENSOR in all | 30.55 | 25.16 |

The shields carry the line's coupling to VGND, and they take most of the coupling to the nets that the
router ran on the met2 tracks beside the line (`p2_n`, `q1_n`, `a0_buf`, `a0_n`). They leave the nets
that cross the line on met1 and met3, such as the select nets `sel[2]`, `sel[3]`, `sel[6]` and `sel[7]` to
the frontends' SEL pins, which is why the shielded routing keeps 2.85 fF. Note that the flow's own OpenRCX
table in `doc/sensor-select.md` counts 0.27 fF and 2.53 fF for the same routings, because it extracts the
routing wires alone with the sky130hd rules. The sign-off figures above are Magic's, on the whole GDS.

## Hand calculation

`make coupling-hand` (`benches/hand/coupling_run.py`) runs the bench on a small fixture, one extracted
frontend_ss16 selected by EN and an extracted inv_1 that reads A[0], with one capacitor of 1 fF from
V_SENSOR to A[0]. The hand's step is dV = Cc / C_total x swing, with C_total the 1 pF C_sample, the 1 fF
and the frontend's own wiring on V_SENSOR, 1003.762 fF in all, so 3.2876 mV for a swing of 3.3 V. The
bench's toggling less grounded run gave +3.2270 mV for the rising edge and -3.2310 mV for the falling one,
1.8 % and 1.7 % under the hand's step, inside the bound of 10 %. P1 pulls back part of the step in the
0.1 us before the sample, and the hand leaves out the frontend's junction capacitance on V_SENSOR.

## What was not run

The study runs VPWR at 3.3 V only, without mismatch, and with ideal drivers on the block's inputs. It
does not run address edges earlier in the discharge, where P1 recovers more of the step, nor other pairs
of frontends.
