# ro_ctat and ro_ptat

`edgetherm_hvgen/cells/ring.py` draws the ring-oscillator pair from one declaration of sizes. The pair
follows section II of "All-digital SoC Thermal Sensor using On-chip High Order Temperature Curvature
Correction", which runs two ordinary rings, one at the nominal supply, whose frequency falls as it warms
(CTAT), and one at a low supply, whose frequency rises (PTAT). A readout counts one ring in a window that
the other sets, so its code follows F_CTAT / F_PTAT. This page describes the circuit, the layout, the
choices and their runs, and the bench.

## Circuit

Both cells hold one ring of 9 stages, an enable NAND2 and 8 inverters, with every device inv_1's (nfet W
0.75 um, pfet W 1.5 um, L 0.5 um). EN drives the NAND's input next to VGND in its n-stack, and the last
stage, ring8, drives the input next to the output. EN's gates are the ring's own, so no buffer stands
before them. While EN is low the NAND holds ring0 high, every even node is high, and OUT is low. While EN
is high the ring oscillates and OUT follows it.

| cell | ring supply | OUT's path |
|---|---|---|
| ro_ctat | VPWR | an inv_1 on VPWR from ring8 |
| ro_ptat | LVPWR, with the pfets' bodies on VPB | a level shifter from ring7 and ring8, then an inv_1 on VPWR from its output |

ro_ptat's ring runs at LVPWR 1.5 V, `lvpwr_v` in [ring] of `rules/sky130_hv.toml`. Its pfets stand in the
cell's n-well at VPWR, because a second n-well potential does not fit a 4.07 um row (nwell.8, 2.0 um).
Note that their bodies then sit 1.8 V above their sources at VPWR 3.3 V, so F_PTAT also follows VPWR.

The level shifter brings the ring's output up to VPWR. ring8 drives an nfet of two fingers of W 0.975 um
that pulls shifted_b down, and ring7 drives one of the same size that pulls shifted down. A cross-coupled
pair of pfets of W 0.42 um and L 0.5 um pulls the other node up to VPWR. The nfets are as wide as the
n-row allows in two fingers, and the pfets stay weak, so that the nfets win at the lowest LVPWR. OUT is an
inv_1 on VPWR from shifted, so OUT is a 3.3 V signal that is low while EN is low once LVPWR is up.

| port | direction | LEF use | what |
|---|---|---|---|
| EN | input | signal | Runs the ring while high. |
| LVPWR | inout | power | ro_ptat's ring supply, on its own met2 strip. Bring LVPWR up with or after VPWR, and never above it, because LVPWR above VPWR forward-biases the ring pfets' sources into the n-well. ro_ctat has no LVPWR. |
| VGND | inout | ground | The nfets' sources. |
| VNB | inout | ground | The nfets' bodies, the substrate. |
| VPB | inout | power | The pfets' bodies, the n-well, tied to VPWR by tap_1. |
| VPWR | inout | power | ro_ctat's ring, and the level shifter and OUT's inverter of both cells. |
| OUT | output | signal | The ring's frequency, from VGND to VPWR. |

The CDL, LEF and CIRCUIT list the ports in the order of the table. The cells are tapless, as a logic cell
is, so you place tap_1 beside them as the tap rule of the row asks.

## Layout

Each cell is one row of diffusion islands on the row template of the other cells.

- The NAND's island is nand2_1's, with EN on its first gate. Its output columns join on li1 and through a
  met1 jumper over the supply column.
- Each pair of inverters shares one island of five columns, first drain, gate, source, gate, second drain,
  so that two stages take 1.85 um of diffusion and one gap. A met1 jumper carries the first drain to the
  second gate, and another carries the node before into the first gate.
- ro_ctat's buffer is inv_1's island. ring8 reaches its gate on li1 along the gate-contact row, over the
  buffer's source column, and OUT's drain strap is widened to a vertical track as inv_1's Y is.
- ro_ptat's level shifter is one n-row of nine columns, VGND and the two drains alternating, under a p-row
  of three columns that stands over the two drains and VPWR between them. Each nfet's two gates join on
  thin poly below the gate-contact row. The pfet gates are contacted above the p-row, licon.9 clear of it,
  and two met1 jumpers cross them over to the opposite drains.

| met1 track, y in um | what |
|---|---|
| 1.295 | the loop from ring8 back to the NAND, and in ro_ptat shifted to OUT's inverter |
| 1.665 | each pair's first drain to its second gate, and EN's landing |
| 2.035 | the node before each pair into its first gate |
| 2.775 | the NAND's output columns, and one of the shifter's crossing jumpers |
| 3.145 | the other crossing jumper |
| 3.515 | ro_ptat's LVPWR bar over the ring's supply columns |

ro_ptat's LVPWR bar joins the supply columns of the NAND and the four pairs, and a via joins it to the
full-height LVPWR met2 strip at `lvpwr_x` (1.20 um, vertical track 2). ro_ptat cells stacked in one column
join their LVPWR by abutment, as frontends join V_SENSOR. LVPWR's track lies one from V_SENSOR's, so a
ro_ptat above a frontend keeps m2.2 between the two strips. The LEF lists LVPWR with USE POWER and its
PORT on the met2 strip alone, and `edgetherm_hvgen/write/lef.py` moves the net's li1 and met1 into OBS as
it does V_SENSOR's. The template check holds the strip as it holds V_SENSOR's (`doc/template-check.md`).

| cell | sites | width | area |
|---|---|---|---|
| ro_ctat | 26 | 12.48 um | 50.7936 um2 |
| ro_ptat | 33 | 15.84 um | 64.4688 um2 |

Each cell is the fewest whole sites that hold its islands, their gaps of difftap.15a and the side insets.
ro_ptat keeps 0.01 um to spare and ro_ctat 0.36 um.

## Stage count

A 3.3 V counter must follow OUT at ss. `benches/ring_stages.py` clocks a toggle flip-flop of nand2_1 and
inv_1 devices, a master and a slave latch with Q fed back, and bisects the highest clock at which it
toggles every cycle at ss and 3.0 V. It also runs rings of 5 to 13 stages of the same devices, and takes
the fewest stages whose frequency the flip-flop follows with a factor of 2 to spare at every temperature.
The factor covers the wiring and fan-out of a drawn counter, because the sketch gives each node only
0.5 fF. Both run on plain devices with the junctions of a lone contacted column and 0.5 fF a node.

```sh
.venv/bin/python benches/ring_stages.py
```

Run stages-first gave a toggle limit of 1462 MHz at -40 C, 1256 MHz at 27 C and 1104 MHz at 100 C.

| stages | -40 C, MHz | 27 C, MHz | 100 C, MHz | least ratio |
|---|---|---|---|---|
| 5 | 1199.4 | 1049.4 | 926.1 | 1.19 |
| 7 | 881.7 | 772.5 | 682.2 | 1.62 |
| 9 | 697.1 | 611.7 | 540.6 | 2.04 |
| 11 | 576.2 | 506.3 | 447.6 | 2.47 |
| 13 | 490.7 | 431.8 | 381.9 | 2.89 |

Nine stages are the fewest with a ratio of 2 or more, so both rings have 9. The drawn ro_ctat runs at
566 MHz at ss and -40 C, slower than the sketch, because of its wiring and OUT's buffer.

## LVPWR

`benches/ring_lvpwr.py` runs the extracted ro_ptat at tt, ss, ff, sf and fs for LVPWR from 1.20 to
1.80 V in 0.05 V steps. At VPWR 3.3 V it reads F(100 C) / F(-40 C), the PTAT ratio, and at VPWR 3.6 V and
-40 C, where the shifter's nfets are weakest against its pfets, it reads whether OUT swings over 90 % of
VPWR. It uses the bench's own deck, and each run prints one line a supply.

```sh
.venv/bin/python benches/ring_lvpwr.py
```

Run lvpwr-first gave this table. The least and most ratio are over the five processes, the spread is
their quotient, and the last column says whether OUT switched at every process.

| LVPWR, V | least ratio | most ratio | spread | slowest F(-40 C), MHz | OUT switches |
|---|---|---|---|---|---|
| 1.25 | 26.361 at fs | 516.857 at sf | 19.61 | 0.007 at sf | no |
| 1.30 | no edge at sf | | | | no |
| 1.35 | 5.535 at fs | 107.201 at sf | 19.37 | 0.140 at sf | yes |
| 1.40 | 3.220 at fs | 47.130 at sf | 14.64 | 0.528 at sf | yes |
| 1.45 | 2.228 at fs | 19.332 at sf | 8.68 | 1.912 at sf | yes |
| 1.50 | 1.740 at fs | 8.610 at sf | 4.95 | 5.874 at sf | yes |
| 1.55 | 1.467 at fs | 4.536 at sf | 3.09 | 14.360 at sf | yes |
| 1.60 | 1.298 at fs | 2.887 at sf | 2.22 | 27.801 at sf | yes |
| 1.65 | 1.186 at fs | 2.124 at sf | 1.79 | 45.041 at sf | yes |
| 1.70 | 1.106 at fs | 1.719 at sf | 1.55 | 64.722 at sf | yes |
| 1.75 | 1.047 at fs | 1.476 at sf | 1.41 | 85.877 at sf | yes |
| 1.80 | 1.001 at fs | 1.318 at sf | 1.32 | 105.768 at ss | yes |

LVPWR is the highest supply of the sweep at which the ratio is 1.5 or more at every process, so that F_PTAT
rises by half or more from -40 to 100 C everywhere, well clear of the supply where its TC turns. The ratio
falls towards 1 at fs first as LVPWR rises, and reaches it at 1.8 V (1.001). A lower LVPWR gives a steeper
PTAT ring but spreads it more over the processes and slows it at sf and -40 C. At 1.5 V the spread is 4.95 and
the slowest ring runs at 5.9 MHz. OUT switches at every process from 1.35 V up, so 1.5 V keeps 0.15 V over
that bound. Below it the ring at ss and sf and -40 C runs at a few kHz. At 1.25 and 1.30 V some of those runs
ended before they found enough edges of OUT, so the sweep counts them as not switching, although OUT swung
over 3.3 V in every run that read it.

## Bench

`benches/ring.py` is the signoff bench `ring_ctat` on ro_ctat and `ring_ptat` on ro_ptat of
`signoff/edgetherm_hv.toml`, a `command` bench chosen by `--cell`. signoff runs it once a corner and cell
with the corner's models and VPWR, and you can run it by hand.

```sh
signoff sim signoff/edgetherm_hv.toml ring_ptat --corner ss_100C_3v00
```

The bench writes one deck, `ring.sp`, in the run folder and runs it in one single-threaded ngspice process.
The deck connects the cell's ports by name, holds ro_ptat's LVPWR at `lvpwr_v`, loads OUT with
`out_load_ff` (8.66 fF), and raises EN 1 ns after the operating point of the disabled ring. It runs -40 to
100 C in 10 C steps with 27 C between 20 and 30 C, each temperature from the period of the one before. The
time step is the period over 200, so a run costs the same number of steps at any frequency.

Each run first counts the rising edges of OUT, so that no measure fails. It reads the period over the last
8 periods of OUT, after at least 3 more. A run with too few edges is run again, with four times the
period when it holds under two edges, and otherwise with the period of its first two edges and room for
the start it saw, because ro_ptat at -40 C takes many periods to start. A run whose period lies outside
0.8 to 1.25 times its estimate is run again with the period it read. Each temperature has 6 runs at the
most. Every point reads its own temperature back from the simulator. A failed simulation, a garbled log or
a missing point stops the bench with exit code 2 and no figure.

| figure | meaning |
|---|---|
| `f_n40_mhz`, `f_27_mhz`, `f_100_mhz` | the frequency of OUT at -40, 27 and 100 C |
| `f_low_mhz`, `f_high_mhz` | the lowest and highest frequency over the range, the ends of the cell's band |
| `ratio_100_n40` | F(100 C) / F(-40 C) |
| `least_step_pct` | the 10 C step that moves least in the cell's direction, in % of the lower temperature's frequency, sign kept |
| `out_low_v`, `out_high_v` | OUT's highest low level and lowest high level over the periods read |
| `swing_share` | OUT's least swing over VPWR at any temperature |

The per-temperature values go to `ring.csv` in the run folder. The spec rows of both cells are in
`signoff/edgetherm_hv.limits.toml`. The ratio and step rows hold both bounds, so they pin F_CTAT falling
and F_PTAT rising over every step at every corner, and the frequency rows hold each band.

`.venv/bin/python benches/ring.py pair CTAT_CSV PTAT_CSV` prints F_CTAT / F_PTAT at each temperature of
the two tables of one corner, and fails unless the ratio falls over every step.

The table gives the figures of run ring-first, the `signoff run signoff/edgetherm_hv.toml` of this
release.

| corner | VPWR | F_CTAT at -40, 27, 100 C, MHz | F_PTAT at -40, 27, 100 C, MHz | F_CTAT / F_PTAT at -40, 27, 100 C |
|---|---|---|---|---|
| tt_025C_3v30 | 3.3 V | 704.42, 618.32, 545.62 | 22.903, 47.877, 71.342 | 30.76, 12.91, 7.648 |
| ss_100C_3v00 | 3.0 V | 565.87, 496.91, 440.24 | 17.503, 39.838, 61.029 | 32.33, 12.47, 7.214 |
| ff_n40C_3v60 | 3.6 V | 840.97, 740.14, 652.73 | 31.162, 58.765, 84.262 | 26.99, 12.59, 7.746 |

| corner | ro_ctat ratio_100_n40 | ro_ctat least_step_pct | ro_ptat ratio_100_n40 | ro_ptat least_step_pct | swing_share, ro_ctat and ro_ptat |
|---|---|---|---|---|---|
| tt_025C_3v30 | 0.7746 | -1.603 | 3.115 | 4.233 | 1.049, 1.011 |
| ss_100C_3v00 | 0.7780 | -1.532 | 3.487 | 4.451 | 1.053, 1.013 |
| ff_n40C_3v60 | 0.7762 | -1.629 | 2.704 | 3.903 | 1.045, 1.009 |

F_CTAT falls and F_PTAT rises over every 10 C step at every corner, and F_CTAT / F_PTAT falls over every
step, so the code falls monotonically as the part warms. Each cell's bench takes 20 to 33 s a corner with
16 to 17 transients for its 16 temperatures. The limits are the spread of run ring-first with 20 % of each
end's value to spare, and each row states its spread.

## Second simulation

`make hand-check` pins each bench's frequency at tt and 27 C with a hand-written deck of the extracted
cell that counts the rising edges of OUT over a fixed window with a fixed step (`doc/hand-checks.md`).
A count over a window W is known within 1 / W, and the bound adds 1 % for the two solvers, so a period read
from half a period fails.

| cell | hand deck | bench | difference | bound |
|---|---|---|---|---|
| ro_ctat | 61 edges over 100 ns, 610 MHz | 618.09 MHz | +1.33 % | 16.1 MHz |
| ro_ptat | 62 edges over 1.3 us, 47.692 MHz | 47.877 MHz | +0.39 % | 1.246 MHz |

## Characterisation and views

The Liberty holds each ring's EN capacitance and its leakage with EN low, and no arcs, as a frontend's
holds its pins and leakage (`doc/characterisation.md`). The Verilog model holds OUT low while EN is low and
toggles it every half period at tt and 27 C, `period_ro_ctat_ns` and `period_ro_ptat_ns` of the rule
table. Each cell has a datasheet in `doc/datasheets/`.

| cell | EN capacitance at tt, fF | at ss, fF | leakage with EN low at tt, nW | at ss, nW |
|---|---|---|---|---|
| ro_ctat | 4.110 | 4.029 | 0.0571 | 0.774 |
| ro_ptat | 2.953 | 2.983 | 0.0386 | 0.594 |

ro_ptat's EN draws less than ro_ctat's, because the NAND's pfet on EN has its source on LVPWR and turns off
early in EN's rise.

## Sign-off

signoff has no logic function to simulate for an oscillator, so both cells are bench cells of
`signoff/edgetherm_hv.toml`, with the reason "an oscillator has no logic function", and their spec rows
stand in for logic and arcs. In the `signoff run signoff/edgetherm_hv.toml` of this release both cells pass
drc, abutment, lvs, pex, lef, original and liberty, and every binding spec row of their benches at tt, ss
and ff. The run ends SIGNOFF OPEN on the two items that stand in `signoff/pending`, the routed block and
frontend_ss16's area row.

The sweep of LVPWR is the only run at sf and fs, because the sign-off corners are tt, ss and ff. The
bench runs no mismatch samples. The cubic two-point fit of the paper's section III stands in
`signoff/pending` as `plan:fit:cubic_two_point`. The sensor select block holds one ring pair with its own
enable, outputs and LVPWR pin, so the `routed` check judges both cells in a routed block
(`doc/sensor-select.md`).
