# Central select block

The central select block puts eight frontend_ss16 cells on one V_SENSOR line and selects one of them with
a 3-to-8 decoder built from the library's own logic cells. It is placed and routed with the
OpenROAD-flow-scripts in `$FLOW_HOME` on the library's own platform, and signoff judges the routed block
in `signoff/central.toml` (the `routed` check).

![routed central select block](central-select.png)

The picture shows the routed block with the folded frontend_ss16 of 25 sites, drawn by `make block-picture`
from the block that `make test` routed for commit 31a9bb1. The three met2 lines at the left are the
V_SENSOR line in the middle and its two VGND shields, running down the frontend column and on to the pin at
the bottom edge.

## Ports

| port | direction | what |
|---|---|---|
| `A[2:0]` | input | Number of the frontend to select. |
| `EN` | input | Selects frontend `A` when high, and no frontend when low. |
| `V_SENSOR` | inout | The eight frontends' V_SENSOR, one met2 line to a pin on the bottom edge. |
| `VPWR`, `VGND` | supply | Pins on met5. |

## Netlist

`flow/central_select/central_select.v` is written by hand, and the flow uses it as written. It holds no
constant and no tie cell. Every a21oi_1 is a NOR2, with A1 tied to A2. The first level predecodes A[1:0]
into four terms and A[2] with EN into two terms. The second level ANDs one term of each as a NOR of their
complements, and buf_2 cells drive the two upper complements, each to four gates. The netlist gives the
truth table and each net's function.

| cell | count | used for |
|---|---|---|
| `edgetherm_hv__buf_2` | 6 | four input buffers and the two spine buffers |
| `edgetherm_hv__inv_1` | 10 | input and predecode complements |
| `edgetherm_hv__a21oi_1` | 14 | six predecode NORs and eight select NORs |
| `edgetherm_hv__frontend_ss16` | 8 | one a row, in one column |
| `edgetherm_hv__tap_1` | 24 taps, 198 fillers | taps, and the filler, because the block holds central cells only |

The testbench `flow/select_tb.v`, which the sensor select block shares, applies all 16 values of EN and A
and compares each frontend's own SEL pin with the table. `tests/test_central_select.py` runs it with
iverilog on the committed cell models, and also runs three faulted copies that must fail.

## Running the flow

You build the block from the repository root after `make`. `FLOW_HOME` must point at the flow folder of
the OpenROAD-flow-scripts.

```sh
make block            # with SHIELD=1, into build/block/central, then both sensor select routings
make block-picture    # writes doc/central-select.png from build/block/central/6_final.gds
signoff run signoff/central.toml --only routed
```

`make block` removes `build/block/central` and runs the flow into it, so that `6_final.odb`, `6_final.gds`,
the logs and the reports lie where `signoff/central.toml` names them. It then routes the sensor select
block twice (`doc/sensor-select.md`). `make test` runs it before the sign-off runs.

The flow's own output goes to `build/block/central/flow.log`, and each step's log to the `logs/` folder
beside it. `flow/run_flow.py` runs the flow and prints one line a step with the time from the step's log.
When the flow fails, or a step log holds no time, it prints the last 40 lines of `flow.log` and exits
with an error.

## Platform

`flow/platform/edgetherm_hv` is the flow's `PLATFORM_DIR`. Each file states its sources in its opening
lines.

| file | what |
|---|---|
| `config.mk` | The kit's sky130_fd_sc_hd technology LEF where it lies under `PDK_ROOT`, the library's site and cell LEFs, the tt Liberty and the GDS under `build/`, tap_1 as tap, fill_1 as filler unless the design sets `FILL_CELLS`, and the sky130hd KLayout set-up where it lies. |
| `make_tracks.tcl` | li1 and met1 on the rule table's met1 tracks (0.37 um, offset 0.185 um) and vertical tracks (0.48 um, offset 0.24 um), met2 on the vertical tracks, met3 to met5 as the technology LEF. |
| `pdn.tcl` | met1 followpin rails 0.48 um wide (`rail_width`), met4 and met5 straps. |
| `tapcell.tcl` | tap_1 at both row ends and at most 62 sites (`tap_pitch_max`, 29.76 um) after the last tap, moved left past any fixed cell. |
| `setRC.tcl` | The sky130hd platform's file, sourced where it lies, because the metal stack is the same. |

Every gap in a row needs a filler that carries the HV wells and bands. With the n-well 0.33 um past every
side edge, an empty gap of 2 to 5 sites breaks nwell.8 (2.0 um) between the neighbours' wells, and one of a
single site breaks hvntm.2 (0.7 um) between their hvntm bands. fill_1 and tap_1 both carry them. The central select block fills with
tap_1, because `signoff/central.toml` signs off the five central cells and fill_1 is not one of them.

Note that met2's vertical tracks are 0.48 um apart, not the technology LEF's 0.46 um, so that the
V_SENSOR strip and its shields lie on router tracks. The die and core origins must then be multiples of
0.48 um in x and 0.37 um in y.

## Design set-up

| file | hook | what |
|---|---|---|
| `config.mk` | | The die of 48.00 x 40.70 um, a core of eight rows of 80 sites, tap_1 as filler, and the settings that keep the netlist as written. |
| `constraint.sdc` | | A virtual clock of 20 ns, input delays of 2 ns, and at most 18 ns from the inputs to every frontend's SEL pin. |
| `keep_netlist.tcl` | before the floorplan | Connects the supplies, then marks every instance and signal net dont_touch. |
| `place_frontends.tcl` | before tap insertion | Fixes frontend0 to frontend7 one site from the row start, one a row, in the row's orientation. |
| `sensor_line.tcl` | after the power grid | Marks V_SENSOR special, draws its met2 lead and pin, and reserves the shield tracks. |
| `sensor_shield.tcl` | before the final report | Replaces the reservations by VGND met2 wires tied to every VGND rail they cross. |

The frontends stack in a column of abutting rows, and each takes its row's orientation, R0 or MX, so
their V_SENSOR strips join into one line at `v_sensor_x`. With `SHIELD=1` the shields are 0.26 um wide,
0.48 um from the line's centre on either side, and they hold the kit's M1M2_PR via at each of the five
VGND rails.

## Results

The figures below come from `make block` in the CI run of commit 95cad2e on 2 cores (`doc/ci-times.md`),
with the folded frontend_ss16 of 25 sites, and the sign-off items from that run's
`signoff run signoff/central.toml`, which ended SIGNOFF PASS.

| figure | value | source |
|---|---|---|
| die area | 1953.6 um2 (48.00 x 40.70 um) | `finish__design__die__area` in `logs/6_report.json` |
| core area | 1250.3 um2 (38.40 x 32.56 um), filled to 100 % | `finish__design__core__area` |
| instances | 308, of which 270 tap_1 as taps and fillers | `finish__design__instance__count` |
| routed signal wire length | 373 um, 157 vias, 0 DRC violations | `detailedroute__route__*` in `logs/5_2_route.json` |
| longest path | 1.25 ns, from A[1] through buf_a1, inv_a1, nor_p3, inv_p3 and nor_sel7 to frontend7/SEL, 14.75 ns inside the 18 ns bound | `reports/6_finish.rpt` |
| routed check | 8 of 8 items, every central row cell as now drawn, LVS and Magic's and KLayout's DRC with no violation | `build/signoff/central/report.json` |

The wire length counts the routed nets only. The V_SENSOR lead (4.07 um) and the two shields (36.87 um
each) are special wires. Note that OpenSTA warns that each frontend's SEL pin "is not a valid endpoint",
because the frontend's Liberty cell has no timing check, but it still times the max-delay paths to those
pins and reports them as internal path endpoints.

The flow's steps took 9.0 s in all in that run, by the step logs, and the whole `make block` step took
27 s, most of it the flow's make overhead and the GDS merge.

## Workarounds

| what the flow does | why |
|---|---|
| The shields are drawn after filler placement, in reserved tracks. | Detailed and filler placement fail a row cell that a vertical met2 special wire crosses where the cell has met2 of its own (DPL-0010, blocked layers), and the frontend's V_SENSOR strip is met2. |
| The supplies are connected before dont_touch is set. | `global_connect` skips a dont_touch instance. |
| No tie-cell repair runs. | The hand netlists must stay as written, and the central one holds no constant. |
