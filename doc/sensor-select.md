# Sensor select block

The sensor select block puts six frontend_ss16 and two frontend_ss4 cells on one V_SENSOR line and selects
one of them with a 3-to-8 decoder that uses every logic cell of the library. It is placed and routed twice
from one set-up, with V_SENSOR shielded and unshielded, so that the sensor select study can compare a quiet
line with an exposed one. signoff judges the shielded routing in `signoff/edgetherm_hv.toml` (the `routed`
check), which wants a routed block on every row cell.

![shielded routing](sensor-select-shielded.png)

![unshielded routing](sensor-select-unshielded.png)

The pictures show the shielded routing first and the unshielded one below it, drawn by `make block-picture`
from the blocks that `make -k test` routed for commit 7d4ee8e on 8 cores. The frontend column fills the top
eight rows, and V_SENSOR runs from it down through the decoder rows to its pin on the bottom edge. In the
shielded routing the three met2 lines in the middle are V_SENSOR and its two VGND shields. In the
unshielded routing V_SENSOR is the single line, and decoder wires run beside it and cross it.

## Ports

| port | direction | what |
|---|---|---|
| `A[2:0]` | input | Number of the frontend to select, a pin on the bottom edge. |
| `EN` | input | Selects frontend `A` when high, and no frontend when low. A pin on the bottom edge. |
| `V_SENSOR` | inout | The eight frontends' V_SENSOR, one met2 line to a pin on the bottom edge. |
| `VPWR`, `VGND` | supply | Pins on met5. |

| EN | A[2:0] | selected frontend | type |
|---|---|---|---|
| 0 | any | none | |
| 1 | 000 to 101 | frontend0 to frontend5 | frontend_ss16 |
| 1 | 110, 111 | frontend6, frontend7 | frontend_ss4 |

## Netlist

`flow/sensor_select/sensor_select.v` is written by hand, and the flow uses it as written. nand2_1 cells
predecode A[1:0] into four terms and EN with A[2] into two. The term of A[2] = 1 drives the upper spine
through buf_8, and the term of A[2] = 0 drives the lower spine through inv_2 and inv_4, each spine to four
select gates. Every select gate is an a21oi_1 used
as a NOR2 of its predecode term and its spine, with A2 tied high by conb_1. The netlist gives the truth
table and each net's function. Its ports are declared in the body, because
`edgetherm_hvgen/write/block_spice.py` reads a port list of plain names when it writes the block's
schematic.

| cell | count | used for |
|---|---|---|
| `edgetherm_hv__buf_2` | 4 | Input buffers of A[2:0] and EN, so that each pin drives one small input. |
| `edgetherm_hv__inv_1` | 3 | Complements of A[2:0], each to one or two nand2_1 inputs. |
| `edgetherm_hv__nand2_1` | 6 | The predecode terms P0_N to P3_N of A[1:0], and Q0_PRE and Q1_PRE of EN with A[2]. |
| `edgetherm_hv__buf_8` | 1 | Drives Q1_N, the longer spine, past the lower four frontends to the select gates of frontend4 to frontend7 (45 um routed). |
| `edgetherm_hv__inv_2`, `edgetherm_hv__inv_4` | 1 each | In series they drive Q0_N, the shorter spine (31 um routed), to the select gates of frontend0 to frontend3, with buf_8's polarity. |
| `edgetherm_hv__a21oi_1` | 8 | One select gate a frontend. |
| `edgetherm_hv__conb_1` | 1 | HI ties A2 of every select gate, so that each predecode term drives one input a gate, where tying A1 to A2 as in the central block would give it two. LO drives a net that no gate reads. |
| `edgetherm_hv__frontend_ss16` | 6 | frontend0 to frontend5, rows 4 to 9 of the column. |
| `edgetherm_hv__frontend_ss4` | 2 | frontend6 and frontend7, rows 10 and 11 at the top, so that codes 0 to 5 step through equal frontend_ss16 cells. |
| `edgetherm_hv__tap_1` | 36 | Placed by the platform's `tapcell.tcl` at both row ends and at most 62 sites apart. |
| `edgetherm_hv__fill_1` | 591 | Placed by the flow in every gap, as the platform's filler. |

The testbench `flow/select_tb.v`, which the central select block shares, applies all 16 values of EN and A
and compares each frontend's own SEL pin with the table. `tests/test_sensor_select.py` runs it with iverilog
on the committed cell models. It also runs four faulted copies that must fail, with two select outputs
swapped, one select gate tied low, the enable left out of the upper half and the upper spine inverted. It
checks that the netlist uses every row cell but tap_1 and fill_1, and that the schematic writer connects
every pin.

## Floorplan

The die is 48.00 x 56.98 um, with a core of twelve rows of 80 sites. The frontends stand in one column
at site 50, one a row in rows 4 to 11, so their V_SENSOR strips join into one line at x 29.52 um. The
global placer puts the decoder in rows 0 to 3 below the column and in the rows beside it, each select
gate between its spine and its frontend's SEL pin.

V_SENSOR runs on met2 from the bottom frontend straight down to its pin, a lead of 20.35 um through the
decoder rows, as a sensor line to a remote backend does. A[2:0] and EN come from the same backend, so
their pins lie on the bottom edge too, left of x 24 um. The input buffers then stand left of the line, the
predecode straddles it, and the select gates stand on both sides of the column, so the decoder's nets
cross the line on met1 and met3. In the unshielded routing the router is also free to run them on the met2
tracks beside it. The column stands at site 50 so that the line runs midway between the met4 straps of the
platform's `pdn.tcl` at x 22.80 and 34.80 um, and no via stack lands on it or its shields.

With `SHIELD=1` the tracks 0.48 um either side of the line hold VGND shields 0.26 um wide, from the die
edge up to the top VGND rail at y 53.15 um. Each shield is tied to the seven VGND rails it crosses, as in
the central select block. With `SHIELD=0` those tracks are left to the router. Nothing else differs between
the two routings.

## Running the flow

You build the blocks from the repository root after `make`. `FLOW_HOME` must point at the flow folder of
the OpenROAD-flow-scripts.

```sh
make block            # central, then SHIELD=1 into build/block/shielded and SHIELD=0 into build/block/unshielded
make block-picture    # writes doc/sensor-select-shielded.png and -unshielded.png, and doc/central-select.png
signoff run signoff/edgetherm_hv.toml --only routed
```

`make block` removes each block's folder and runs the flow into it through `flow/run_flow.py`, which prints
one line a step. After the flows it writes V_SENSOR's coupling table to `build/block/coupling.md` with
`flow/sensor_select/coupling.py`. It fails when the unshielded routing's exposure is under 0.1 C, or when
the shielded routing's is not smaller. `make test` runs it before the sign-off runs.

| file | hook | what |
|---|---|---|
| `flow/sensor_select/config.mk` | | The die and core, the column at row 4 and site 50, the pins on the bottom edge, the settings that keep the netlist as written, and the extraction rules. |
| `flow/central_select/constraint.sdc` | | The central block's constraints, 18 ns from the inputs to every SEL pin. |
| `flow/central_select/keep_netlist.tcl` | before the floorplan | Connects the supplies and marks every instance and signal net dont_touch. |
| `flow/central_select/place_frontends.tcl` | before tap insertion | Fixes the column from `FRONTEND_FIRST_ROW` at `FRONTEND_COLUMN_SITE`. |
| `flow/central_select/sensor_line.tcl` | after the power grid | Marks V_SENSOR special, draws its lead and pin, and with `SHIELD=1` reserves the shield tracks. |
| `flow/central_select/sensor_shield.tcl` | before the final report | Draws the shields in the reserved tracks. |
| `flow/sensor_select/extract_line.tcl` | after the final report | Extracts the block and writes `sensor_line.spef`. |

## Results

The figures below come from `make block` in the `make -k test` run of commit 7d4ee8e on 8 cores, and the
routed check from that run's `signoff run signoff/edgetherm_hv.toml`.

| figure | shielded | unshielded | source |
|---|---|---|---|
| die area | 2735.0 um2 (48.00 x 56.98 um) | the same | `finish__design__die__area` in `logs/6_report.json` |
| core area | 1875.5 um2 (38.40 x 48.84 um), 38.4 % under the netlist's cells and the taps | the same | `finish__design__core__area`, `finish__design__instance__utilization` |
| instances | 660, the 33 of the netlist, 36 tap_1 and 591 fill_1 | the same | `6_final.def` |
| routed signal wire length | 515 um | 511 um | `detailedroute__route__wirelength` in `logs/5_2_route.json` |
| vias | 147 | 155 | `detailedroute__route__vias` |
| DRC violations | 0 | 0 | `detailedroute__route__drc_errors` |
| longest path | 1.03 ns, 14.97 ns inside the 18 ns bound | the same | `reports/6_finish.rpt` |
| routed check | 15 of 15 items, every row cell as now drawn, LVS of 162 devices and Magic's and KLayout's DRC with no violation | not in the configuration | `build/signoff/edgetherm_hv/report.json` |

The longest path runs from A[2] through buf_a2, inv_a2, nand_q0, spine_q0_first, spine_q0 and nor_sel2
to frontend2/SEL. The wire length counts the routed nets only, and V_SENSOR's lead and the shields are
special wires.

| routing | steps | in all | global placement |
|---|---|---|---|
| shielded | 67.9 s | 103.8 s | 22.9 s and 26.8 s |
| unshielded | 77.7 s | 115.8 s | 27.6 s and 29.2 s |

The times come from `flow/run_flow.py` in the same run. Note that the two global placement steps take
most of them. The flow ran with `NUM_CORES` at 8 while other jobs shared the machine, and in a separate run
of the shielded routing with `NUM_CORES` at 2 the same steps took 0.5 s and 0.8 s.

## Coupling

The table below is the flow's own estimate, which `make block` uses to hold the unshielded line exposed.
The sign-off figures, from Magic's extraction of the whole GDS and the coupling bench, are in
`doc/studies/block-coupling.md`.

`extract_line.tcl` extracts each routing with OpenRCX and the sky130hd platform's rules in `$FLOW_HOME`,
which hold because the block routes on the same kit metal stack. V_SENSOR's line in the extraction is its
lead and the frontends' joined strips, one met2 wire 0.26 um wide from the pin up to y 52.91 um.
OpenRCX grounds every supply wire, so the line's capacitance to VGND, the shields included, and to VPWR
and the substrate lies in one figure. Coupling to a net inside a cell instance never counts. OpenRCX sees
none because it extracts the block's own routing only, and `coupling.py` leaves out any net named with
the SPEF divider. The frontends' own V_SENSOR-to-gate capacitance, the same in both routings, is thus left
out.

The exposure is the sum over the routing's nets of |Cc| x VPWR / C_total, with VPWR at 3.3 V. C_total is
C_sample, `c_sample_pf` of `[frontend]` in `rules/sky130_hv.toml`, plus the line's own capacitance.
It is given in C through the stated TC `tc_frontend_ss16_mv_per_c`. `coupling.py` wrote the tables below
in the same run.

| routing | line, fF | to the supplies, fF | to routing nets, fF | routing nets | largest | C_total, fF | exposure, mV | exposure, C |
|---|---|---|---|---|---|---|---|---|
| shielded | 12.560 | 12.289 | 0.271 | 1 | `p2_n`, 0.271 fF | 1012.6 | 0.882 | 0.435 |
| unshielded | 6.645 | 4.113 | 2.532 | 7 | `p2_n`, 0.998 fF | 1006.6 | 8.302 | 4.093 |

| net | shielded, fF | unshielded, fF |
|---|---|---|
| `p2_n` | 0.271 | 0.998 |
| `sel[7]` |  | 0.660 |
| `q1_n` |  | 0.440 |
| `a0_buf` |  | 0.232 |
| `a0_n` |  | 0.198 |
| `a1_buf` |  | 0.004 |
| `tie_hi` |  | 0.000 |

The unshielded line is exposed by 4.09 C, far over the bound of `make block`, and the shields bring it to
0.44 C. Note that the shields cover the met2 tracks beside the line only. p2_n still couples in the
shielded routing, because it crosses the line on met1 at y 9.8 um and on met3 at y 18.7 um.

## Workarounds

| what the flow does | why |
|---|---|
| `extract_line.tcl` gives V_SENSOR a regular wire over its lead and strips before it extracts. | OpenRCX extracts regular wires only, and V_SENSOR's lead is a special wire. The hook runs after `6_final.odb` and the DEF for the GDS are written, so the change reaches neither. |
| The extraction's coupling threshold is 0. | The default of 0.1 fF grounds every smaller coupling, and the exposure sums them. |
| The rules are named by `LINE_RCX_RULES`, not `RCX_RULES`. | `RCX_RULES` would also make the final report extract and run the IR drop analysis. |
