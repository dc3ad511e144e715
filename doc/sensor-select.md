# Sensor select block

The sensor select block puts six frontend_ss16 and two frontend_ss4 cells on one V_SENSOR line and selects
one of them with a 3-to-8 decoder that uses every logic cell of the library. It also holds one ring pair,
ro_ctat and ro_ptat, with its own enable, its two outputs and its own supply LVPWR, so that the block uses
every row cell. It is placed and routed twice from one set-up, with V_SENSOR shielded and unshielded, so
that the sensor select study can compare a quiet line with an exposed one. signoff judges the shielded
routing in `signoff/edgetherm_hv.toml` (the `routed` check), which wants a routed block on every row cell.

![shielded routing](sensor-select-shielded.png)

![unshielded routing](sensor-select-unshielded.png)

The pictures show the shielded routing first and the unshielded one below it, drawn by `make block-picture`
from the blocks of run test-rings, the `make test` of the ring pair's block on 8 cores. The frontend column fills rows 4 to 11, and V_SENSOR
runs from it down through the decoder rows to its pin on the bottom edge. In the shielded routing the three
met2 lines in the middle are V_SENSOR and its two VGND shields. In the unshielded routing V_SENSOR is the
single line, and decoder wires run beside it and cross it. The ring pair stands at the top left, ro_ctat
beside frontend7 and ro_ptat alone in the top row, and the short met2 line above ro_ptat is the LVPWR lead.

## Ports

| port | direction | what |
|---|---|---|
| `A[2:0]` | input | Number of the frontend to select, a pin on the bottom edge. |
| `EN` | input | Selects frontend `A` when high, and no frontend when low. A pin on the bottom edge. |
| `V_SENSOR` | inout | The eight frontends' V_SENSOR, one met2 line to a pin on the bottom edge. |
| `RING_EN` | input | Runs both rings while high. A pin on the top edge. |
| `F_CTAT` | output | ro_ctat's OUT, whose frequency falls as the block warms. Low while RING_EN is low. A pin on the top edge. |
| `F_PTAT` | output | ro_ptat's OUT, a VPWR signal whose frequency rises as the block warms. Low while RING_EN is low once LVPWR is up. A pin on the top edge. |
| `LVPWR` | supply | ro_ptat's ring supply, at `lvpwr_v` of `[ring]` in `rules/sky130_hv.toml`. Bring LVPWR up with or after VPWR, and never above it, because LVPWR above VPWR forward-biases the ring pfets' sources into the n-well. A met2 pin on the top edge. |
| `VPWR`, `VGND` | supply | Pins on met5. |

| EN | A[2:0] | selected frontend | type |
|---|---|---|---|
| 0 | any | none | |
| 1 | 000 to 101 | frontend0 to frontend5 | frontend_ss16 |
| 1 | 110, 111 | frontend6, frontend7 | frontend_ss4 |

The frontends and the line add to C_sample, so the stated TC of `doc/frontend.md` does not hold on this
block's line.

The ring pair runs apart from the decoder, and a readout counts F_CTAT in a window that F_PTAT sets, as
`doc/ring-pair.md` describes. The coupling figures of `doc/studies/block-coupling.md` hold for a frontend
that samples while RING_EN is low.

## Netlist

`flow/sensor_select/sensor_select.v` is written by hand, and the flow uses it as written. nand2_1 cells
predecode A[1:0] into four terms and EN with A[2] into two. The term of A[2] = 1 drives the upper spine
through buf_8, and the term of A[2] = 0 drives the lower spine through inv_2 and inv_4, each spine to four
select gates. Every select gate is an a21oi_1 used as a NOR2 of its predecode term and its spine, with A2
tied high by conb_1. RING_EN drives the EN pins of both rings, and each ring's OUT is a block output. The
netlist gives the truth table and each net's function. Its ports are declared in the body, because
`edgetherm_hvgen/write/block_spice.py` reads a port list of plain names when it writes the block's
schematic.

The netlist names no supply. The flow connects VPWR, VGND and ro_ptat's LVPWR by global connections, and
`block_spice.py` ties each cell's VPWR and VPB to VPWR, VGND and VNB to VGND, and LVPWR to LVPWR. It adds
LVPWR to the block's ports after VPWR and VGND only when a cell uses it, so the schematic's port list is
`A[2] A[1] A[0] EN V_SENSOR RING_EN F_CTAT F_PTAT VPWR VGND LVPWR`.

| cell | count | used for |
|---|---|---|
| `edgetherm_hv__buf_2` | 4 | Input buffers of A[2:0] and EN, so that each pin drives one small input. |
| `edgetherm_hv__inv_1` | 3 | Complements of A[2:0], each to one or two nand2_1 inputs. |
| `edgetherm_hv__nand2_1` | 6 | The predecode terms P0_N to P3_N of A[1:0], and Q0_PRE and Q1_PRE of EN with A[2]. |
| `edgetherm_hv__buf_8` | 1 | Drives Q1_N, the longer spine, past the lower four frontends to the select gates of frontend4 to frontend7 (57 um routed). |
| `edgetherm_hv__inv_2`, `edgetherm_hv__inv_4` | 1 each | In series they drive Q0_N, the shorter spine (28 um routed), to the select gates of frontend0 to frontend3, with buf_8's polarity. |
| `edgetherm_hv__a21oi_1` | 8 | One select gate a frontend. |
| `edgetherm_hv__conb_1` | 1 | HI ties A2 of every select gate, so that each predecode term drives one input a gate, where tying A1 to A2 as in the central block would give it two. LO drives a net that no gate reads. |
| `edgetherm_hv__frontend_ss16` | 6 | frontend0 to frontend5, rows 4 to 9 of the column. |
| `edgetherm_hv__frontend_ss4` | 2 | frontend6 and frontend7, rows 10 and 11 at the top of the column, so that codes 0 to 5 step through equal frontend_ss16 cells. |
| `edgetherm_hv__ro_ctat` | 1 | ring_ctat, which drives F_CTAT. RING_EN reaches its EN without a buffer, because it is held for a whole count window and the two rings load it with 7 fF only. |
| `edgetherm_hv__ro_ptat` | 1 | ring_ptat, which drives F_PTAT, with its ring on LVPWR. |
| `edgetherm_hv__tap_1` | 39 | Placed by the platform's `tapcell.tcl` at both row ends and at most 62 sites apart. |
| `edgetherm_hv__fill_1` | 609 | Placed by the flow in every gap, as the platform's filler. |

The testbench `flow/select_tb.v`, which the central select block shares, applies all 16 values of EN and A
and compares each frontend's own SEL pin with the table. With the macro `RINGS`, which only the sensor
select block's test defines, it also checks the ring pair on the cells' Verilog models. F_CTAT and F_PTAT
must stay low with no edge while RING_EN is low through the decoder sweep. With RING_EN high for 500 ns
both must toggle, F_CTAT with more rising edges than F_PTAT, and both must be low 1 ns after RING_EN falls.
`tests/test_sensor_select.py` runs it with iverilog on the committed cell models. It also runs four
faulted decoders that must fail, with two select outputs swapped, one select gate tied low, the enable left
out of the upper half and the upper spine inverted. Three faulted ring pairs must fail too, with the rings
enabled by EN, the outputs swapped and ro_ptat never enabled. It checks that the netlist uses every row
cell but tap_1 and fill_1, and that the schematic writer connects every pin, LVPWR to ro_ptat alone.

## Floorplan

The die is 48.00 x 61.05 um, with a core of thirteen rows of 80 sites. The frontends stand in one column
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
edge up to the VGND rail over the column at y 53.15 um. Each shield is tied to the seven VGND rails it
crosses, as in the central select block. With `SHIELD=0` those tracks are left to the router. Nothing else
differs between the two routings.

The ring pair stands at site 1 beside each row's first tap, ro_ctat in row 11 beside frontend7 and ro_ptat
in row 12, the top row, which holds no other cell of the netlist. Both rings end at x 21.12 um or less,
8.4 um left of V_SENSOR and above the decoder, and their pins RING_EN, F_CTAT and F_PTAT lie on the top
edge between x 8 and 22 um, so the rings' wires stay clear of the line and the decoder. The die has a
thirteenth row for ro_ptat, because with both rings in rows 10 and 11 of a twelve-row die the shielded
routing's coupling error came out larger than the unshielded one's, and the comparison of
`doc/studies/block-coupling.md` failed. The floorplan was changed, and the shield was not.

LVPWR is a power net of its own and no part of the platform's grid. `flow/sensor_select/keep_netlist.tcl`
connects ro_ptat's LVPWR pin to it by a global connection. `flow/sensor_select/lvpwr_lead.tcl` then draws
one met2 special wire of LVPWR, as wide as the strip (0.26 um), from the top of ro_ptat's full-height LVPWR
strip at x 6.48 um straight up through the margin to the block pin LVPWR on the top edge. The lead meets
the strip end to end at the core's top edge, so no row cell stands under it, and ro_ptat must stand in the
top row.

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

The sensor select block's own hooks run the central block's hooks and add the ring pair. The central block
keeps its own hooks and its own routing.

| file | hook | what |
|---|---|---|
| `flow/sensor_select/config.mk` | | The die and core, the column at row 4 and site 50, the rings from row 11 at site 1, the pins on the bottom and top edges, the settings that keep the netlist as written, and the extraction rules. |
| `flow/central_select/constraint.sdc` | | The central block's constraints, 18 ns from the inputs to every SEL pin. They leave the ring pair's pins untimed, because RING_EN is held for a whole count window and F_CTAT and F_PTAT run free. |
| `flow/sensor_select/keep_netlist.tcl` | before the floorplan | Adds the global connection of LVPWR, then runs `flow/central_select/keep_netlist.tcl`, which connects the supplies and marks every instance and signal net dont_touch. |
| `flow/sensor_select/place_rings.tcl` | before tap insertion | Runs `flow/central_select/place_frontends.tcl`, which fixes the column from `FRONTEND_FIRST_ROW` at `FRONTEND_COLUMN_SITE`, then fixes ro_ctat in row `RING_FIRST_ROW` and ro_ptat in the top row above it, at `RING_COLUMN_SITE`. |
| `flow/sensor_select/lvpwr_lead.tcl` | after the power grid | Runs `flow/central_select/sensor_line.tcl`, which marks V_SENSOR special, draws its lead and pin and with `SHIELD=1` reserves the shield tracks, then draws the LVPWR lead and pin. |
| `flow/sensor_select/pin_sides.tcl` | before pin placement | Holds A[2:0] and EN to the bottom edge and the ring pair's pins to the top edge. |
| `flow/central_select/sensor_shield.tcl` | before the final report | Draws the shields in the reserved tracks. |
| `flow/sensor_select/extract_line.tcl` | after the final report | Extracts the block and writes `sensor_line.spef`. |

## Results

The figures below come from the `make block` of run test-rings, and the routed check from run
block-coupling-rings, a `signoff run signoff/edgetherm_hv.toml --only routed` on the same blocks. The
`make block` of run block-study-rings gave the same blocks and figures.

| figure | shielded | unshielded | source |
|---|---|---|---|
| die area | 2930.4 um2 (48.00 x 61.05 um) | the same | `finish__design__die__area` in `logs/6_report.json` |
| core area | 2031.7 um2 (38.40 x 52.91 um), 41.4 % under the netlist's cells and the taps | the same | `finish__design__core__area`, `finish__design__instance__utilization` |
| instances | 683, the 35 of the netlist, 39 tap_1 and 609 fill_1 | the same | `6_final.def` |
| routed signal wire length | 522 um | 522 um | `detailedroute__route__wirelength` in `logs/5_2_route.json` |
| vias | 156 | 156 | `detailedroute__route__vias` |
| DRC violations | 0 | 0 | `detailedroute__route__drc_errors` |
| longest path | 1.05 ns, 14.95 ns inside the 18 ns bound | the same | `reports/6_finish.rpt` |
| routed check | 17 of 17 items, every row cell as now drawn, LVS of 210 devices and Magic's and KLayout's DRC with no violation | not in the configuration | `build/signoff/edgetherm_hv/report.json` |

The longest path runs from A[2] through buf_a2, inv_a2, nand_q0, spine_q0_first, spine_q0 and nor_sel2
to frontend2/SEL. The wire length counts the routed nets only, and V_SENSOR's lead, the shields and the
LVPWR lead are special wires. The two routings place every cell alike and differ in the wires beside the
line alone, which happen to add up to the same length and via count. The rings' own nets are short, with
RING_EN routed over 15.6 um, F_CTAT over 10.7 um and F_PTAT over 4.9 um.

| routing | steps | in all | longest steps |
|---|---|---|---|
| shielded | 22.5 s | 62.5 s | GDS merge 4.7 s, detailed route 3.0 s, clock tree 2.9 s |
| unshielded | 21.9 s | 59.6 s | GDS merge 5.1 s, clock tree 2.8 s, detailed route 2.4 s |

The times come from `flow/run_flow.py` in run test-rings, with `NUM_CORES` at 8. Note that about 40 s of
each run lies outside the steps, in the flow's make and the tools' start-up, and that the global placement
steps vary with the machine's load. In run block-study-rings, while other jobs shared the machine, one of
them took 9.5 s in the shielded routing and another 19.1 s in the unshielded one, against under 1 s in run
test-rings.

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
in run test-rings, and run block-study-rings gave the same tables.

| routing | line, fF | to the supplies, fF | to routing nets, fF | routing nets | largest | C_total, fF | exposure, mV | exposure, C |
|---|---|---|---|---|---|---|---|---|
| shielded | 12.479 | 12.307 | 0.173 | 1 | `p3_n`, 0.173 fF | 1012.5 | 0.563 | 0.278 |
| unshielded | 7.620 | 3.447 | 4.173 | 8 | `p2_n`, 2.647 fF | 1007.6 | 13.666 | 6.738 |

| net | shielded, fF | unshielded, fF |
|---|---|---|
| `p2_n` |  | 2.647 |
| `q1_n` |  | 0.759 |
| `sel[6]` |  | 0.286 |
| `a0_buf` |  | 0.257 |
| `p3_n` | 0.173 | 0.220 |
| `q0_n` |  | 0.005 |
| `a1_buf` |  | 0.000 |
| `sel[7]` |  | 0.000 |

The unshielded line is exposed by 6.74 C, far over the bound of `make block`, and the shields bring it to
0.28 C. Note that the shields cover the met2 tracks beside the line only. p3_n still couples in the
shielded routing, because it runs on met4 1.46 um left of the line from y 13.9 to 29.6 um. No net of the
ring pair couples to the line in either routing.

## Workarounds

| what the flow does | why |
|---|---|
| `extract_line.tcl` gives V_SENSOR a regular wire over its lead and strips before it extracts. | OpenRCX extracts regular wires only, and V_SENSOR's lead is a special wire. The hook runs after `6_final.odb` and the DEF for the GDS are written, so the change reaches neither. |
| The extraction's coupling threshold is 0. | The default of 0.1 fF grounds every smaller coupling, and the exposure sums them. |
| The rules are named by `LINE_RCX_RULES`, not `RCX_RULES`. | `RCX_RULES` would also make the final report extract and run the IR drop analysis. |
| The sensor select block adds the global connection of LVPWR in a hook of its own. | `add_global_connection` creates its net, so the shared `keep_netlist.tcl` would give the central block an empty LVPWR net. |
| The pins are held to their edges by `set_io_pin_constraint` in `pin_sides.tcl` as well as by `PLACE_PINS_ARGS`. | `PLACE_PINS_ARGS` leaves part of both the bottom and the top edge free, so without the constraints a decoder pin could land on the top edge or a ring pin on the bottom edge. |
