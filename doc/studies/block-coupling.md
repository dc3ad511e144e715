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

The fixture holds RING_EN low, so the ring pair stays off and F_CTAT and F_PTAT stay low through every run.
A running ring would switch at tens to hundreds of MHz with no relation to the address edges, its phase at
the sample would differ from run to run, and the bench's time step of t_sample / 1000 could not follow it.
LVPWR stands at `lvpwr_v` of `[ring]` in `rules/sky130_hv.toml`, and F_CTAT and F_PTAT carry no load.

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

A net of the block's routing is a net that the block's schematic wires between its instances, the supplies
VPWR, VGND and LVPWR left out. A net inside a cell, such as a frontend's own gate G, never counts. Its
coupling to V_SENSOR is the same in both routings, and it switches with the selection, so it belongs to
the disturbance alone. C_total is C_sample plus every capacitor on V_SENSOR in the extracted netlist.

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

The table gives run block-study-rings, `make block-study` on the blocks with the ring pair. At tt its
figures equal those of both sign-off runs of run block-coupling-rings, which ended SIGNOFF PASS (drc, lvs,
pex and spec) and whose comparison passed.

| corner | routing | coupling error (mV) | (C) | exposure (mV) | (C) | disturbance (mV) | (C) |
|---|---|---|---|---|---|---|---|
| tt_025C_3v30 | shielded | -1.927 | -0.950 | 11.325 | 5.584 | -1.909 | -0.941 |
| tt_025C_3v30 | unshielded | -4.556 | -2.246 | 27.746 | 13.680 | -4.602 | -2.269 |
| ss_100C_3v00 | shielded | +1.925 | +0.949 | 11.325 | 5.584 | +1.909 | +0.941 |
| ss_100C_3v00 | unshielded | -4.552 | -2.244 | 27.746 | 13.680 | -4.598 | -2.267 |
| ff_n40C_3v60 | shielded | -1.929 | -0.951 | 11.325 | 5.584 | -1.912 | -0.943 |
| ff_n40C_3v60 | unshielded | -4.561 | -2.249 | 27.746 | 13.680 | -4.608 | -2.272 |

Each corner sets the process models and the temperature, and VPWR stays at 3.3 V. The exposure comes
from the extraction alone, so it is the same at every corner. The shielded routing's two edge directions
give -1.927 and +1.926 mV at tt, equal to within a few microvolts, so the sign of its figure changes
between corners with no change of magnitude.

The shield reduces the routing's coupling to V_SENSOR from 8.63 to 3.54 fF and the exposure to 41 % of the
unshielded one, and it reduces the coupling error by 58 %. The coupling error is far smaller than the
exposure, because only the nets that follow the address switch, and they switch both ways. The exposure
bounds the error of every routing net swinging one way at once. The disturbance lies within 0.05 mV of the
coupling error, so the selection's own switching adds little.

Note that the comparison depends on which switching nets the router runs on the met2 tracks beside the
line, where the shield takes their coupling. In run block-rings-tried, with the ring pair in rows 10 and 11
of the twelve-row die, the switching nets beside the unshielded line pulled both ways and nearly cancelled.
Its coupling error came out at 0.19 mV against 0.77 mV for the shielded routing, and the comparison
failed. The floorplan of `doc/sensor-select.md` was then changed, and the shield was not.

## Coupling capacitances

The table gives V_SENSOR's capacitance to each net in the extracted netlists of run block-coupling-rings,
in fF. Nets inside cells are named after their instance, such as `xfrontend0_g`.

| net | shielded | unshielded |
|---|---|---|
| `VGND` | 16.162 | 6.269 |
| `VPWR` | 5.614 | 6.253 |
| `p2_n` | 0.455 | 3.425 |
| `q1_n` | 0.310 | 1.428 |
| `sel[2]` | 0.688 | 0.692 |
| `sel[3]` | 0.524 | 0.528 |
| `p1_n` | 0.356 | 0.449 |
| `sel[6]` | 0.201 | 0.446 |
| `a0_buf` | 0.039 | 0.375 |
| `sel[7]` | 0.274 | 0.339 |
| `sel[1]` | 0.280 | 0.280 |
| `a1_buf` | 0.060 | 0.155 |
| `sel[4]` | 0.126 | 0.126 |
| other routing nets | 0.226 | 0.390 |
| routing nets in all | 3.538 | 8.633 |
| `xfrontend0_g` to `xfrontend5_g`, each | 0.768 to 0.871 | 0.768 to 0.884 |
| `xfrontend6_g`, `xfrontend7_g` | 0.236, 0.264 | 0.262, 0.297 |
| other nets inside cells | 0.001 | 0.012 |
| V_SENSOR in all | 30.84 | 26.77 |

The shields carry the line's coupling to VGND, and they take most of the coupling to the nets that the
router ran on the met2 tracks beside the line (`p2_n`, `q1_n`, `a0_buf`). They leave the nets that cross
the line on met1 and met3, such as the select nets `sel[1]` to `sel[4]` and `sel[7]` to the frontends' SEL
pins, which is why the shielded routing keeps 3.54 fF. No net of the ring pair, and not LVPWR, couples to
V_SENSOR in either routing. Note that the flow's own OpenRCX table in `doc/sensor-select.md` counts
0.17 fF and 4.17 fF for the same routings, because it extracts the routing wires alone with the sky130hd
rules. The sign-off figures above are Magic's, on the whole GDS.

## Hand calculation

`make coupling-hand` (`benches/hand/coupling_run.py`) runs the bench on a small fixture, one extracted
frontend_ss16 selected by EN and an extracted inv_1 that reads A[0], with one capacitor of 1 fF from
V_SENSOR to A[0]. The fixture has the block's ports but no ring pair, so a 1 Mohm resistor to VGND holds
each of F_CTAT and F_PTAT low. The hand's step is dV = Cc / C_total x swing, with C_total the 1 pF
C_sample, the 1 fF and the frontend's own wiring on V_SENSOR, 1003.762 fF in all, so 3.2876 mV for a swing
of 3.3 V. In run coupling-hand-rings the bench's toggling less grounded run gave +3.2270 mV for the rising
edge and -3.2310 mV for the falling one, 1.8 % and 1.7 % under the hand's step, inside the bound of 10 %.
P1 pulls back part of the step in the 0.1 us before the sample, and the hand leaves out the frontend's
junction capacitance on V_SENSOR.

## What was not run

The study runs VPWR at 3.3 V only, without mismatch, and with ideal drivers on the block's inputs. It
does not run address edges earlier in the discharge, where P1 recovers more of the step, nor other pairs
of frontends. It runs the ring pair off only, so it does not show how a running ring disturbs V_SENSOR.
