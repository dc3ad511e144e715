# Characterisation, Liberty and Verilog

The project characterises its own logic cells, frontends and rings with ngspice and writes one Liberty
file a corner and one Verilog model a cell from the results. signoff's liberty, arcs and logic checks then
simulate the cells again and compare. This page tells you how the figures are made and where they go.

## Running it

`make lib verilog` extracts the cells, characterises every logic, frontend and ring cell of the Makefile's
CELLS at the corners of `signoff/central.toml` and writes the views. The process, vdd and temperature of
each corner come from `signoff/central.limits.toml`, the limits file that it includes. You can run one cell
or one corner by hand.

```sh
.venv/bin/python -m edgetherm_hvgen.characterise --build build --corner tt_025C_3v30 inv_1
```

A job is one cell at one corner. It runs as one ngspice process with one thread in
`build/char/work/CORNER/CELL/`, which keeps its deck and log, and a pool runs one job a core. Every arc,
side state, input slew and load of the job runs in that one process, in a loop of `alter` commands,
because each ngspice process spends about 7 s loading the kit's models. The netlist is the one that
`signoff extract` writes to `build/extracted/`, and a missing netlist is an error. A job is skipped as up
to date when its result holds the same stamp, a sha256 of the netlist, the characteriser's source, the
corner, the grid, the model file path and the cell's pins and function. A fault's copy that changes one
cell therefore characterises that cell again and no other.

| output | contents |
|---|---|
| `build/char/CORNER/CELL.json` | index grid, pin capacitances, arcs (delay, transition and internal energy tables, none for a frontend), leakage of every input vector, and the job's run figures |
| `build/char/summary.json` | each job's wall time and ngspice process count, and the model load time of each corner |
| `build/lib/edgetherm_hv__CORNER.lib` | the Liberty of tt_025C_3v30 and ss_100C_3v00, written by `edgetherm_hvgen/write/liberty.py` |
| `build/verilog/CELL.v` | one module a cell, written by `edgetherm_hvgen/write/verilog.py` |

## Method

The input is a straight ramp from 0 V to vdd whose 20 to 80 % time is the slew index, so the whole ramp
lasts slew / 0.6. Delays are taken from 50 % of the input to 50 % of the output, and transitions are the
output's 20 to 80 % time. The Liberty header states these thresholds, with `slew_derate_from_library` 1.

| figure | method |
|---|---|
| delay and transition | one tran for each side state, slew and load holds an input rise and an input fall, and each table entry takes the side state with the slowest delay for that output edge |
| pin capacitance | charge from the input source over its edge, divided by vdd, at 0.253 ns and 8.66 fF, the largest over the side states |
| leakage | vdd times the current from VPWR at the operating point of each input vector, in nW, solved with gmin 1e-15 S |
| internal energy | vdd times the charge from VPWR over the edge's window, less leakage over the window, less C_load vdd^2 where the output rises, in pJ, for the same side state as the delay |

Leakage is solved at gmin 1e-15 S because ngspice's default of 1e-12 S puts more current across the
junctions than a thick-oxide device leaks at 25 C. For inv_1 at tt with A high, the default gives
10.9 pW and 1e-15 S gives 0.031 pW (`make hand-check` prints both). The transients run at the default.

Note that some entries are negative, which is expected. At the slowest input slew and the lightest load
the output crosses 50 % before the input does, and a fast rising input pushes charge back into VPWR
through the p-device's gate overlap, so the fall energy is negative there. The sum of rise and fall
energy stays positive.

A job fails with its reason and a non-zero exit where ngspice reports an error, a measurement fails, a
result line is missing or unreadable, or the output has not settled by the end of its window.

## Cells with no output

A frontend has an input and an analog port but no output, so it has no arcs. Its job runs one ngspice
process as a logic cell's does, with a deck of its own.

| figure | method |
|---|---|
| input capacitance | charge from the input source over its edge, divided by vdd, at the slew of 0.253 ns with nothing on the analog ports, the largest over the other inputs' states |
| analog port capacitance | the same, with the port driven and every input low, which deselects a frontend and turns P1 off |
| leakage | vdd times the current from VPWR at the operating point of each input vector, in nW, solved with gmin 1e-15 S, with the analog ports open |

Each edge has a window of its ramp and 10 ns. The job fails where more than 1 % of the edge's charge
flows in the last tenth of the window. For frontend_ss16 at tt and ss that share is under 1e-5.

The analog port is measured on a second instance of the cell with supplies of its own, so that the first
instance keeps its analog ports open and VPWR's current is that instance's alone. Note that a selected
frontend conducts from V_SENSOR to VGND, so the charge in that state is no capacitance.

## Ring oscillators

A ring, ro_ctat or ro_ptat, has an enable input and an output that oscillates while the enable is high, so
it has no arcs and no function. Its job runs one ngspice process with a deck of its own, which holds each
supply other than VPWR at its stated level, ro_ptat's LVPWR at `lvpwr_v` of the rule table.

| figure | method |
|---|---|
| EN capacitance | EN rises at the slew of 0.253 ns and stays high for 2 us, which starts the ring, and then falls, which stops it. An integrator holds the charge drawn through EN. The rise takes the charge averaged over the second half of the 2 us, against the charge before the edge, and the fall takes the charge 0.5 us after the falling edge against that average. Each is divided by vdd. |
| leakage | vdd times the current from VPWR at the operating point with EN low, with the power of LVPWR added as a current from VPWR, in nW, solved with gmin 1e-15 S, one state `!EN` |

While the ring runs, EN draws a charge that swings with the ring through the gate-drain capacitance of its
devices, so the charge at any one moment depends on the ring's phase. The average over the second half of
the window holds many periods of both rings at tt and ss. The job fails where the averages over the third
and the last quarter of the window differ by more than 1 % of the rise's charge, or where the charge moves
by more than 1 % of the fall's over the last tenth of the fall's window. In the `make` run for this
release, the first share is under 2e-4 for both rings at tt.

## Tie cells

A tie cell such as conb_1 has outputs and no input, so it has no arcs and no pin capacitance. Its job runs
one ngspice process with a deck of its own, which solves the operating point with the outputs open at gmin
1e-15 S. The job fails unless each output lies within 1 % of vdd of the rail that its function names, so a
tie whose outputs are swapped is caught.

| figure | method |
|---|---|
| leakage | vdd times the current from VPWR at the operating point, in nW, one state with no condition |

The result also keeps each output's level as `output_levels_v` and the current it read as `vpwr_current_a`.

Note that conb_1's leakage is written as 0. Once HI and LO settle, no channel or junction of its two devices
carries a bias, the kit's thick-oxide models have no gate current, and the extracted netlist holds no n-well
diode. The current from VPWR is then the rounding of the operating point alone, and it takes either sign.
The characteriser reads a tie's current at or under 1e-15 A as no leakage (`TIE_LEAKAGE_FLOOR_A` in
`edgetherm_hvgen/characterise/tables.py`). In the `make` run of commit ef17679, conb_1's results hold
-5.55e-17 A at tt and 2.08e-17 A at ss. The smallest leakage of the other cells, inv_1's with A high, is
9.5e-15 A at tt.

## Grid

Both corners use one grid of 7 input slews by 9 output loads, stated in
`edgetherm_hvgen/characterise/__init__.py` with its reasons.

| index | values |
|---|---|
| input slew, ns (index_1) | 0.02, 0.0466, 0.109, 0.253, 0.589, 1.37, 3.2 |
| output load, pF (index_2) | 0.0005, 0.00129, 0.00335, 0.00866, 0.0224, 0.058, 0.15, 0.389, 1.01 |

The loads run from under one gate input to 1.01 pF. inv_1's slowest output edge into 150 fF is 2.44 ns at
ss, so an eight-finger output reaches about the same edge near 1.2 pF, and the grid's top load keeps an
eight-finger cell inside the slews. The slews run up to 3.2 ns, above inv_1's slowest output edge into
150 fF.

Each output pin's `max_capacitance` is the largest grid load at which every rise and fall transition of
the pin, at every input slew, stays within the top slew of 3.2 ns. A cell driven by that output then reads
its own tables inside the grid. The limit is set for each corner's Liberty by
`max_capacitance` in `edgetherm_hvgen/write/liberty.py`, so a weak cell is limited where its edges grow
slow and a strong cell may use the heavy end of the grid.

The `make test` run of commit b32bb6b gave these limits.

| cell | max_capacitance at tt, pF | at ss, pF |
|---|---|---|
| a21oi_1 | 0.058 | 0.058 |
| inv_1 | 0.15 | 0.15 |
| inv_2, buf_2 | 0.389 | 0.389 |
| inv_4 | 1.01 | 0.389 |
| buf_8 | 1.01 | 1.01 |

You can check that the grid covers an eight-finger output in the same run. buf_8's slowest transition at
1.01 pF, from the 3.2 ns input slew, is 1.87 ns at ss and 1.38 ns at tt, well inside the slews, so its limit
is the grid's top load and not its edges.

Pin capacitance is read at the grid point nearest 0.253 ns and 8.66 fF, index_1[3] and index_2[3], which is
also the point of the Verilog specify delays.

## Views

The Liberty holds the logic cells and the frontends, with area from the LEF SIZE and one leakage state
for each input vector. `make lib` also writes a Liberty of the central cells alone into `build/lib/central/`,
which `signoff/central.toml` reads, because signoff's liberty check fails a Liberty that holds cells its
configuration does not list. A logic cell has its supplies as `pg_pin` groups (VPWR, VGND, VPB and VNB), and
one timing group and one internal power group for each arc. A frontend ties its own wells, so its
`pg_pin` groups are VPWR and VGND only. Its SEL is an input with its capacitance, and V_SENSOR is an
`inout` pin with `is_analog : true` and its capacitance, with no function and no timing. A tie cell has a
logic cell's `pg_pin` groups, each output with its function `"1"` or `"0"` and no timing, internal power or
`max_capacitance`, and one `leakage_power` group with no `when`. A ring has a logic cell's `pg_pin` groups,
with LVPWR as a `primary_power` of its own in ro_ptat, EN as an input with its capacitance, OUT as an
output with no function and no timing, and one `leakage_power` group with `when : "!EN"`. The library's
header then holds a `voltage_map` of LVPWR at its stated level. tap_1 has no logic and stays out, as the
kit's tap cells stay out of its Liberty. Numbers carry six significant digits and every list is sorted, so a
rebuild from the same characterisation gives the same bytes.

Each logic cell's Verilog module has a functional `assign`, its supplies as ports under `USE_POWER_PINS`
(or as `supply0` and `supply1` nets without it), and a specify block. A tie cell's module assigns its
constants, such as `assign HI = 1'b1;`, with its supplies as a logic cell's and no specify block. A
frontend's module has its ports and supplies only. A ring's module holds OUT low while EN is low and
toggles it every half period while EN is high, with the period at tt and 27 C that the rule table states
(`period_ro_ctat_ns`, `period_ro_ptat_ns`). Every specify delay is the tt Liberty's `cell_rise` and `cell_fall` at one table point,
index_1[3] and index_2[3] counted from 0 (0.253 ns input slew, 0.00866 pF load). The point is
`SPECIFY_POINT` in `edgetherm_hvgen/write/verilog.py`, and each file's header states it.
`make specify-check` confirms each delay against its Liberty entry, and it passes a cell such as a frontend
or a tie cell that has neither a Liberty arc nor a specify block.

Each cell's datasheet in `doc/datasheets/` sets out its figures from these Liberty files, each beside the
entry it comes from (`doc/datasheets.md`).

## Characterising a netlist that is not the library's

To characterise another netlist, for example a kit cell at another corner, you call the package from a
script, as `benches/kit_context.py` does.

```python
from pathlib import Path
from edgetherm_hvgen.characterise import CellSpec, Corner, characterise_cell

spec = CellSpec("sky130_fd_sc_hd__inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), "!A")
result = characterise_cell(spec, Path("inv_1.spice"), Corner("tt_025C_1v80", "tt", 1.8, 25.0),
                           Path("build/context/inv_1"))
```

The supplies must be the ports VPWR and VGND, with VPB and VNB where the cell has them, and VPB is tied to
VPWR and VNB to VGND. Cells with one output are taken, and cells with none, whose analog ports you give
as the `analog` field of `CellSpec`. So are cells with outputs and no input, whose constant functions you
give as its `functions` field, such as `(("HI", "1"), ("LO", "0"))`.
