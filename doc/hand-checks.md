# Hand checks

## inv_1 Liberty

The Liberty of edgetherm_hv is made by the project's own characteriser, and signoff simulates it again with
loose bounds on capacitance, leakage and energy. The hand checks pin every kind of Liberty figure of
`edgetherm_hv__inv_1` at one table point with a hand calculation or a hand-written ngspice deck that shares no
code with the characteriser. Each bound is tight enough that a figure twice or half as large, or the other
edge's figure, fails.

### Files

| file | what |
|---|---|
| `benches/hand/inv_1_timing.sp` | deck: delay, transition and internal energy of both output edges |
| `benches/hand/inv_1_leakage.sp` | deck: leakage of the input states A = 0 and A = 1 |
| `benches/hand/inv_1_pin_cap.py` | calculation: Cox W L of the two gates on pin A, and the terms that set the band |
| `benches/hand/run.py` | runs the decks and the calculation, reads the Liberty and prints one line a figure |
| `edgetherm_hvgen/checks/hand.py` | the bounds and the comparison, tested by `tests/test_hand.py` without ngspice |

### Running the checks

You run the checks from the repository root after the Liberty and the extracted netlist are built.

```sh
make hand-check
```

`make test` runs the same target after `specify-check`. The target runs
`.venv/bin/python benches/hand/run.py --build build --corner tt_025C_3v30`, which needs `PDK_ROOT` and
ngspice. The runner empties its run folder `build/hand/tt_025C_3v30/` and writes into it the kit's spinit as
`.spiceinit`, the decks, their logs and `point.sp`. That file holds the models section, the extracted
netlist, the corner's temperature and the parameters vdd, slew and load. Each deck runs in its own ngspice
process with one thread (`OMP_NUM_THREADS=1` and `set num_threads=1`). The time step is bounded by a count
of steps a ramp, and no run has a wall-clock limit.

The runner prints the working of the pin capacitance, then one line a figure with the hand value, the
Liberty value, the difference or ratio, the bound and `ok` or `FAIL`. The exit code is 0 when every line
passes, 1 when a figure fails and 2 when something cannot run. A missing Liberty, cell, arc, table entry or
netlist, an ngspice error or failed measure, a garbled or missing `RESULT` line and an output that has not
settled all count as cannot run.

### The table point

Every table figure is read at `SPECIFY_POINT` of `edgetherm_hvgen/write/verilog.py`, index_1[3] and
index_2[3] of the Liberty's delay template, which is also the point of the Verilog specify delays. The
runner takes the slew and load from the Liberty, so the decks follow the characteriser's grid.

### What is compared

| figure | Liberty entry | hand source | bound |
|---|---|---|---|
| cell_rise, cell_fall | timing A to Y, at the table point | `inv_1_timing.sp` | 3 % or 2 ps |
| rise_transition, fall_transition | timing A to Y, at the table point | `inv_1_timing.sp` | 3 % or 2 ps |
| rise_power, fall_power | internal_power from A, at the table point | `inv_1_timing.sp` | 10 % |
| leakage_a0, leakage_a1 | leakage_power when `!A` and when `A` | `inv_1_leakage.sp` | 5 % |
| rise_capacitance, fall_capacitance | pin A | `inv_1_pin_cap.py` | Liberty / Cox W L from 1.0 to 1.6 |
| max_capacitance | pin Y | `inv_1_timing.sp` at the top slew, into max_capacitance and into the next load | the slower edge within the top slew at the first load and past it at the second |

The bounds have these reasons.

- Delay and transition come from the same netlist, models and input ramp as the characteriser's, so only
  the time step and the interpolation of a crossing separate the two simulations.
- Leakage is a DC operating point of the same netlist at the same gmin, so only the solver's tolerance
  separates the two.
- Internal energy is the supply's energy less the load's C vdd^2. A 1 % error in the integrated charge
  becomes several percent of that difference when the output rises.
- The capacitance band follows from the terms in the next section. It is narrower than a factor of 2, so a
  doubled or halved Liberty value falls outside it.

The runner also checks that the hand values of each rise and fall pair, and of the two leakage states,
differ by more than the sum of both bounds. Otherwise a Liberty with the two swapped could pass, so that
line fails too.

### max_capacitance

signoff does not judge max_capacitance, so the runner pins inv_1's at tt. It runs the timing deck again
with the template's top slew (3.2 ns) into the Liberty's max_capacitance and into the next load of the
grid, each in its own folder under `build/hand/tt_025C_3v30/`. The slower output edge must lie within the
top slew at the limit and past it at the next load, so a limit one grid load too high or too low fails. In
the run of `benches/hand/run.py` on the build of commit b32bb6b, inv_1's slower edge took 1.954 ns at
0.15 pF and 4.215 ns at 0.389 pF, against 1.954 ns and 4.216 ns in the Liberty.

### The decks

The timing deck drives pin A with a straight ramp from 0 to vdd that lasts slew / 0.6, so its 20 % to 80 %
time is the slew. The input rises and then falls, with 40 ns between the edges. VPB is tied to VPWR and VNB
to VGND, and an ideal capacitor to ground is the load. Delay runs from 50 % of the input to 50 % of the
output, and transition from 20 % to 80 % of the output. The time step is at most the ramp / 200.

Each edge's internal energy is vdd times the charge from VPWR over a window, less the standing current at
the window's end times the window, less load x vdd^2 when the output rises. A window runs from the start of
the ramp to half way to the next edge. To avoid counting the next edge's gate current as standing current,
the window ends well before that edge starts. The output must have settled within 1 % of vdd of its rail at
the window's end. Note that the fall energy is negative at tt, because the rising gate pushes more charge
back into VPWR through the pfet's gate capacitance than the short-circuit current draws.

The leakage deck solves the DC operating point with A at 0 V and at vdd and takes vdd times the current out
of VPWR. It sets gmin to 1e-15 S, because ngspice's default of 1e-12 S shunts every junction and the
3.3 pA that the shunt carries across the reverse-biased drain junction is as large as the nfet's whole
off-current. The log also gives both states at the default gmin and at 1e-21 S, for information.

### Pin capacitance

Cox is epsrox x eps0 / toxe. toxe and epsrox are read from
`$PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice`, in the `.model` bin that the device's
subckt uses at the extracted W and L. At the time of writing these are `nhv_model.49` (toxe 1.16e-8 m) for
the nfet and `phv_model.35` (toxe 1.175e-8 m) for the pfet. W and L are read from the extracted netlist.
The two gates give Cox W L = 3.32 fF.

The Liberty's charge over swing differs from Cox W L by these terms, with the tt model values.

| term | effect |
|---|---|
| channel shortened by dlc for capacitance (66 nm in the nfet, 45 nm in the pfet at each end) | intrinsic part at most 2.63 fF |
| depletion below threshold, about 0.8 V of the 3.3 V swing | about -0.5 fF |
| overlaps cgso and cgdo | +0.41 fF (nfet), +0.58 fF (pfet) |
| cgsl, cgdl and fringe cf | about +0.13 fF |
| Miller effect on the drain overlaps and the drain's share of the channel | +0.5 fF to +0.9 fF |
| extracted wiring on A, to the rails and wells, and to Y counted twice | about +0.55 fF |

So the charge over swing should lie near 4.1 fF to 4.7 fF, a ratio of 1.23 to 1.42. A window that ends
with the input ramp misses part of the Miller charge and gives about 1.2. The band 1.0 to 1.6 keeps a margin
of about 0.2 on both sides.

### A failing figure

A `FAIL` line means that the characteriser and the hand deck disagree by more than the bound. You first
compare the two definitions, such as the supplies that count, the energy window and the gmin of the
leakage. A failing figure is listed as a miss and is never passed by widening its bound.

## Frontend bench

The frontend checks pin the figures of `benches/frontend.py` with second simulations and a hand calculation
that do not use its deck, except the check of the time step, which must use it.

| file | what |
|---|---|
| `benches/hand/frontend_sample.sp` | deck: V_SENSOR at t0 + t_sample at one temperature, in its own process |
| `benches/hand/frontend_hold.sp` | deck: V_SENSOR floating on C_sample with only the deselected frontend on it, and no P2 |
| `benches/hand/frontend_run.py` | runs the bench and the decks at every corner, works out three residuals, runs the window point and prints one line a comparison |
| `edgetherm_hvgen/checks/frontend_hand.py` | the bounds and the comparison, tested by `tests/test_frontend_hand.py` without ngspice |

You run them from the repository root with `make frontend-hand`, which reads
`build/extracted/edgetherm_hv__frontend_ss16.spice`. To run them on another netlist you give it yourself.

```sh
.venv/bin/python benches/hand/frontend_run.py --netlist tests/cases/frontend_ss16_schematic.spice --corner tt_025C_3v30
```

The runner empties `build/hand/frontend/CORNER/` and writes the models, the corner's temperature and the
VPWR of the frontend spec rows (3.3 V) into it. It runs the bench as signoff would, then the decks, each in its own single-threaded ngspice process.
The exit code is 0 when every line passes, 1 when a comparison fails and 2 when something cannot run.

| figure | hand source | bound |
|---|---|---|
| `slope_mv_per_c` | (V(100 C) - V(0 C)) / 100 C from two separate processes | 3 % |
| V(0 C) and V(100 C) | the same two runs against the bench's CSV | 0.05 C of reading at the stated TC |
| `deselected_current_pa` | C_sample dV/dt of the hold run, from the bench's V_SENSOR at the worst temperature, over 0.1 to 1 ms | 5 % or 0.01 pA |
| `residual_c` at 0, 27 and 100 C | T_est - T worked out from the bench's CSV voltages and the stated TC | 0.001 C |
| `vsample_27_v` | the bench's deck at 27 C with the maximum step t_sample / 2000 (review finding DR8) | 0.05 C of reading at the stated TC |
| stored supply coefficient, `sv_frontend_ss16_v_per_v` | chord of V_SENSOR at 27 C from two separate runs at VPWR 3.0 and 3.6 V, at tt | 3 % |
| `residual_supply_c` at 0, 27 and 100 C, at 3.0 and 3.6 V | T_est - T worked out from the bench's CSV voltages, its trim V27 at 3.3 V, the stored coefficient and the stated TC | 0.001 C |
| window study's slope at 215.4 us and ff | least squares by hand through the sample deck's V(T), one process a temperature from 0 to 100 C, at that t_sample | 3 % |
| window study's nonlinearity at 215.4 us and ff | largest distance from that line over its slope, from the same runs | 10 % |

The bounds have these reasons.

- The chord of V(T) between 0 C and 100 C equals the least-squares slope over evenly spaced points for any
  quadratic, so only the cubic and higher terms separate the two. With a nonlinearity near 0.15 C they
  stay below 0.5 %. A slope twice as large, half as large or of the other sign fails.
- Two simulations of one circuit at one temperature must agree within 0.05 C of reading, a fifth of the
  nonlinearity limit of 0.25 C. The separate runs also show that the bench's temperature loop sets the
  same temperature as a `.temp` line.
- The hold run counts C_sample alone. The frontend's own capacitance on V_SENSOR is about 1 % of 1 pF, and
  the current hardly changes over the hold's 0.1 mV to 3 mV. The bench parts P2 from V_SENSOR once the
  sample is taken, so P2's off-current (about 2 pA at 100 C) moves neither figure.
- The CSV holds residuals to 1e-6 C.
- The stored supply coefficient is the chord of the bench's first recorded run at tt, rounded to four
  digits, so the hand deck's chord must agree with it far inside 3 %. A coefficient twice as large, half
  as large or of the other sign fails.
- The window point is the t_sample fault's point, outside the window, where the nonlinearity is large enough
  that 10 % separates a correct study from one that is off by a factor of 2 (`doc/studies/linear-window.md`).
  The study and the hand deck simulate one circuit, and the sample deck keeps P2 on V_SENSOR through the
  discharge as the bench does.

## frontend_ss16 Liberty

The frontend Liberty check pins the V_SENSOR and SEL capacitances and the two leakage states of
`edgetherm_hv__frontend_ss16` in the tt Liberty with hand-written decks and a hand calculation that share no
code with the characteriser. signoff does not simulate these figures again, because the frontend bench
stands in for the cell's arcs.

### Files

| file | what |
|---|---|
| `benches/hand/frontend_vsensor_cap.sp` | deck: C(V) of V_SENSOR by small-signal AC at 33 levels from 0 V to vdd, on the extracted netlist |
| `benches/hand/frontend_leakage.sp` | deck: leakage with SEL low and with SEL high, on the extracted netlist, and once more on the CDL for the listed miss |
| `benches/hand/frontend_liberty_run.py` | runs the decks, integrates C(V), works out Cox W L of SEL, reads the Liberty and prints one line a figure |
| `edgetherm_hvgen/checks/frontend_liberty.py` | the bounds, the integral and the comparison, tested by `tests/test_frontend_liberty.py` without ngspice |

### Running the check

`make hand-check` runs the check after inv_1's, as
`.venv/bin/python benches/hand/frontend_liberty_run.py --build build --corner tt_025C_3v30`. The runner reads
`build/lib/`, `build/extracted/` and `build/cdl/`, and it needs `PDK_ROOT` and ngspice. It empties its run
folder `build/hand/frontend_liberty/tt_025C_3v30/` and gives each deck run a folder of its own there,
`vsensor_cap/`, `leakage/` and `leakage_schematic/`. Each holds the kit's spinit as `.spiceinit`, `point.sp`
(models, temperature, vdd and the number of intervals), `netlist.sp` and the deck, and each deck runs in its
own ngspice process with one thread.

The runner prints the information lines of the decks, C(V) at both ends and the middle of the swing, the
working of Cox W L and the listed miss. Then it prints one line a figure with the hand value, the Liberty
value, the ratio or difference, the bound and `ok` or `FAIL`. The exit code is 0 when every figure passes,
1 when a figure fails and 2 when something cannot run. A missing Liberty, cell, pin, capacitance or leakage
`when`, a missing netlist or one whose ports stand in another order, an ngspice error or aborted operating
point, a garbled or missing `RESULT` line and a gate node G that is not at its rail all count as cannot run,
in the schematic run too. So does a hand value that is not positive.

### What is compared

| figure | Liberty entry | hand source | bound |
|---|---|---|---|
| v_sensor_rise_capacitance, v_sensor_fall_capacitance | pin V_SENSOR, `rise_capacitance` and `fall_capacitance` | the integral of C(V) from 0 V to vdd, divided by vdd | 1 % |
| sel_rise_capacitance, sel_fall_capacitance | pin SEL, `rise_capacitance` and `fall_capacitance` | Cox W L of SEL's two gates | Liberty / Cox W L from 1.0 to 1.6 |
| leakage_sel0, leakage_sel1 | `leakage_power` when `!SEL` and when `SEL` | `frontend_leakage.sp` on the extracted netlist | 5 % |

The runner also checks that the two hand leakage states differ by more than the sum of both bounds, so that
a Liberty with the two states swapped fails. Rise and fall capacitance of a pin are both compared with one
hand value, because a settled circuit takes the same charge over the swing in both directions. A swap of the
two is therefore no fault.

### V_SENSOR capacitance

The characteriser drives V_SENSOR of a second instance, with SEL low and its own supplies at vdd and 0 V,
from 0 V to vdd and back. It divides the charge from the source over each edge's window by vdd. The AC deck
holds V_SENSOR at 33 evenly spaced levels over the same swing with the same bias. At each level it takes
C = Im(Y) / 2 pi f at 1 MHz, and the runner integrates C(V) by Simpson's rule and divides by vdd.

The two agree because each AC value is dQ/dV of V_SENSOR with the gate node G held at VPWR by the inverter,
and the transient's window ends with G settled at VPWR again. The integral of C(V) is therefore the charge
between the two settled states that the transient counts. P1 stays off at every level, because its gate is
at VPWR and V_SENSOR never rises above it, so the DC current through P1 adds nothing measurable to that
charge.

These terms separate the two.

- The numerical error of the transient's integrated charge. The characteriser's rise and fall, which are
  equal in principle, differ by 0.27 %.
- The frequency of the AC run. The deck prints C at the middle level at 100 kHz and 10 MHz for information,
  and both agree with 1 MHz to five digits.
- Simpson's rule over 32 intervals. C(V) rises smoothly from 8.11 fF at 0 V to 10.11 fF at vdd as the
  reverse bias of P1's source junctions falls, so the rule's error stays far below 0.1 %.

The bound of 1 % is about four times the transient's error, and a doubled or halved Liberty value fails.

### SEL capacitance

SEL drives an inverter of inv_1's sizes, so its two gates are those of inv_1's pin A, and the terms that
separate the charge over swing from Cox W L are the ones listed for inv_1 above. The inverter's output G
carries P1's 16 gates, so G moves more slowly than inv_1's Y and the Miller charge on the drain overlaps is
taken in full within the window. The band 1.0 to 1.6 of inv_1 therefore holds, and a doubled or halved value
fails it. SEL's Cox W L is 3.32 fF, as for inv_1.

### Leakage

The leakage deck solves the DC operating point of the extracted netlist with V_SENSOR open, SEL at 0 V and at
vdd, and gmin 1e-15 S, as the characteriser does. Leakage is vdd times the current out of VPWR. The deck
shares the netlist and models with the characteriser, so only the solver's tolerance separates the two, and
the bound is inv_1's 5 %.

The runner solves the same deck on the CDL and prints the result against the Liberty as a listed miss,
which never fails the check. The CDL gives no diffusion area or perimeter, so the models give each of its
source and drain junctions a fixed saturation current of about 10 fA, while the extracted netlist gives
each junction its drawn geometry. In the run below the schematic reads 12.815 pW with SEL low and 1.435 pW
with SEL high, 6 % and 76 % over the Liberty, and the n-well junctions of P1 and the inverter's pfet draw
1.410 pW of the 1.435 pW. A bound wide enough for that current would pass a doubled SEL figure, so the
schematic run is kept for information only.

### Results

The `make hand-check` step of the 8-core CI run of commit 19b52df gave these figures.

| figure | hand | Liberty | ratio or difference | result |
|---|---|---|---|---|
| v_sensor_rise_capacitance | 8.7756 fF | 8.7763 fF | ratio 1.0001 | ok |
| v_sensor_fall_capacitance | 8.7756 fF | 8.7527 fF | ratio 0.9974 | ok |
| sel_rise_capacitance | 3.3204 fF (Cox W L) | 4.3251 fF | ratio 1.3026 | ok |
| sel_fall_capacitance | 3.3204 fF (Cox W L) | 4.3197 fF | ratio 1.3009 | ok |
| leakage_sel0 (`!SEL`) | 12.023 pW | 12.024 pW | +0.01 % | ok |
| leakage_sel1 (`SEL`) | 0.3418 pW | 0.3410 pW | -0.24 % | ok |
| listed miss, schematic `!SEL` | 12.815 pW | 12.024 pW | -6.17 % | outside the bound, not gating |
| listed miss, schematic `SEL` | 1.4347 pW | 0.3410 pW | -76.2 % | outside the bound, not gating |

## conb_1 leakage

The tie check pins the one leakage state of `edgetherm_hv__conb_1` in the tt Liberty with a hand-written
deck that shares no code with the characteriser. signoff does not simulate this figure again, because its
arcs check finds no Liberty arc in a tie cell to simulate.

### Files

| file | what |
|---|---|
| `benches/hand/conb_1_leakage.sp` | deck: the DC operating point of the extracted cell with HI and LO open |
| `benches/hand/conb_liberty_run.py` | runs the deck, reads the Liberty and prints one line a figure |
| `edgetherm_hvgen/checks/conb_liberty.py` | the bound and the comparison, tested by `tests/test_conb_liberty.py` without ngspice |

### Running the check

`make hand-check` runs the check after frontend_ss16's, as
`.venv/bin/python benches/hand/conb_liberty_run.py --build build --corner tt_025C_3v30`. The runner reads
`build/lib/` and `build/extracted/`, and it needs `PDK_ROOT` and ngspice. It empties its run folder
`build/hand/conb_liberty/tt_025C_3v30/` and writes into its `leakage/` folder the kit's spinit as
`.spiceinit`, `point.sp` (models, temperature and vdd), `netlist.sp` and the deck, which runs in one ngspice
process with one thread. `benches/hand/deck_jobs.py` prepares and runs the folders of this check and of the
frontend_ss16 Liberty check.

The runner prints the deck's information lines and the floor, then one line a figure with the hand value,
the Liberty value, the difference, the bound and `ok` or `FAIL`. The exit code is 0 when both figures pass,
1 when one fails and 2 when something cannot run. A missing or garbled Liberty, a cell with no leakage
state, with two or with one that has a `when`, a missing `cell_leakage_power`, a missing netlist or one
whose ports stand in another order, an ngspice error or aborted operating point, a garbled or missing
`RESULT` line, and HI or LO off its rail all count as cannot run. So does a hand value under minus the
floor, which would be a current into VPWR.

### What is compared

| figure | Liberty entry | hand source | bound |
|---|---|---|---|
| leakage_power | the `leakage_power` group, which has no `when` | `conb_1_leakage.sp` on the extracted netlist | 5 % of the hand value or the floor, the larger |
| cell_leakage_power | `cell_leakage_power` | the same | the same |

The deck solves the operating point at gmin 1e-15 S and takes vdd times the current out of VPWR, as the
characteriser does. It shares the netlist, models and bias with the characteriser, so only the solver's
tolerance separates the two, and the relative bound is inv_1's 5 %. The floor is a current from VPWR of
1e-15 A at vdd, 3.3e-6 nW at tt. A Liberty figure twice or half as large fails wherever the hand value lies
above twice the floor.

### Why conb_1 reads no leakage

Note that for conb_1 itself the check cannot tell a factor of 2, because the models give the cell no
leakage to tell. Once HI and LO settle, the pfet's source, drain and body are all at vdd and the nfet's
are all at 0 V, so no channel or junction carries a bias. The kit's thick-oxide models have no gate
current (`igcmod` and `igbmod` are 0 in every `nhv_model` and `phv_model` bin), and the extracted netlist
holds no n-well diode. The current out of VPWR is then the rounding of the operating point, which moves
with gmin and takes either sign. The characteriser reads a tie's current at or under 1e-15 A as no
leakage and writes 0 (`doc/characterisation.md`).

The check therefore holds the Liberty within the floor of the hand value. It fails a tie cell that was given
a real leakage, such as inv_1's 0.0118 nW with A low, and an operating point that has lost HI or LO. It
passes any figure within 3.3e-6 nW of zero.

### Results

The `make hand-check` run of commit ef17679 gave these figures at tt.

| figure | hand | Liberty | difference | bound | result |
|---|---|---|---|---|---|
| leakage_power | 1.83187e-7 nW | 0 nW | -1.832e-7 nW | 3.3e-6 nW | ok |
| cell_leakage_power | 1.83187e-7 nW | 0 nW | -1.832e-7 nW | 3.3e-6 nW | ok |

The hand value stands for 5.55e-17 A out of VPWR, which is 2^-54 A. In the same run the deck's information
lines gave HI 6.2e-15 V over vdd and LO at 5.3e-17 V, and the leakage as 1.83187e-7 nW at the default gmin
and as -1.3739e-7 nW at 1e-21 S.

## Ring frequency

The ring check pins the ring bench's frequency of ro_ctat and ro_ptat at one point, tt and 27 C, with a
hand-written deck of each extracted cell that measures another way. The bench reads a period from two
crossings of OUT eight periods apart, with a step of a fixed share of the period. The hand deck counts the
rising edges of OUT over a fixed window with a fixed step, so no period of the bench enters it. A bench
that read half a period as a period, or the period of another node, would lie a factor of 2 off.

### Files

| file | what |
|---|---|
| `benches/hand/ring_ctat_count.sp`, `benches/hand/ring_ptat_count.sp` | decks: the extracted cell enabled at 1 ns, OUT loaded as in the bench, its rising edges through vdd / 2 counted over the window |
| `benches/hand/ring_run.py` | runs both decks and the bench's deck at the same point, and prints one line a cell |
| `edgetherm_hvgen/checks/ring_hand.py` | the bound and the comparison, tested by `tests/test_ring_hand.py` without ngspice |

### Running the check

`make hand-check` runs the check after conb_1's, as
`.venv/bin/python benches/hand/ring_run.py --build build --corner tt_025C_3v30`. The runner reads
`build/extracted/`, and it needs `PDK_ROOT` and ngspice. It writes each deck's folder under
`build/hand/ring/tt_025C_3v30/` as the conb_1 check does, with the window, its start and the step in
`point.sp`, and then runs the bench's own deck at 27 C alone in the `bench/` folder beside it. Every run is
one ngspice process with one thread. The exit code is 0 when both cells pass, 1 when one fails and 2 when
a run, a log or a netlist cannot be read.

| cell | window start | window | step |
|---|---|---|---|
| ro_ctat | 20 ns | 100 ns | 5 ps |
| ro_ptat | 200 ns | 1.3 us | 50 ps |

### What is compared

The hand frequency is the count over the window. A count over a window W misses at most one period at
either end, so the bound is 1 / W and 1 % of the hand frequency for the two solvers' steps. Both parts
together are under 3 % at tt, far inside a factor of 2.

### Results

The `make hand-check` run for this release gave these figures at tt and 27 C.

| cell | edges | window | hand | bench | difference | bound | result |
|---|---|---|---|---|---|---|---|
| ro_ctat | 61 | 100 ns | 610 MHz | 618.09 MHz | +1.33 % | 16.1 MHz | ok |
| ro_ptat | 62 | 1.3 us | 47.692 MHz | 47.876 MHz | +0.39 % | 1.246 MHz | ok |

## Drive ratio

The drive check holds the input capacitance of the stronger cells of the inverter and buffer families to
inv_1's. For each cell that `DRIVE` in the Makefile names, it divides the tt Liberty's rise and fall
capacitance of pin A by inv_1's, and divides that ratio by the ratio of the gate area on A, which the
cell's CIRCUIT gives (W x L x m summed over the devices that A gates). The quotient must lie from 0.8 to
1.25, so a finger count or a pin read by a factor of 2 fails. `make hand-check` runs it as
`.venv/bin/python -m edgetherm_hvgen.checks.drive build/lib/edgetherm_hv__tt_025C_3v30.lib CELL ...`, and
`tests/test_drive.py` holds its cases. The exit code is 0 when every cell passes, 1 when one fails and 2
when a cell, pin or capacitance is missing or the Liberty cannot be read.

The gate, overlap and Miller terms of the charge over swing grow with the gate area, so they cancel in the
quotient. The extracted wiring on A and the Miller share, which changes with the load on the first stage,
do not, and the band leaves room for both.

| cell | fingers on A | Liberty / inv_1 | quotient |
|---|---|---|---|
| inv_2 | 2 | 1.982 | 0.991 |
| inv_4 | 4 | 3.988 | 0.997 |
| buf_2 | 1 | 1.032 | 1.032 |
| buf_8 | 3 | 3.008 | 1.003 |

The table comes from the `make hand-check` step of the `make test` run of commit b32bb6b, at tt, where
inv_1's pin A reads 4.298 fF.

## Block coupling bench

The coupling hand check pins the coupling error of `benches/block_coupling.py`, which signoff does not
simulate again apart from the bench itself. `make coupling-hand` runs
`.venv/bin/python benches/hand/coupling_run.py --build build`, which writes a small fixture into
`build/hand/coupling/`. The fixture is a stand-in block with the block's ports, one extracted frontend_ss16
selected by EN, one extracted inv_1 that reads A[0], and one capacitor of 1 fF from V_SENSOR to A[0]. It
has no ring pair, so a 1 Mohm resistor to VGND holds each of F_CTAT and F_PTAT low. The bench runs it at
tt and 25 C, and the rising and the falling edge of A[0] each give the toggling run less the run with the
capacitor moved to VGND.

| figure | hand source | bound |
|---|---|---|
| coupling error of the rising edge | +Cc / C_total x VPWR, C_total being C_sample, Cc and the frontend's own wiring on V_SENSOR from its extracted netlist | 10 % |
| coupling error of the falling edge | the same with the other sign | 10 % |

The edge comes 0.1 us before the sample, as in the bench's own runs, so P1 pulls back only a few per cent
of the step. A step twice as large, half as large or of the other sign fails.
`edgetherm_hvgen/checks/coupling_hand.py` holds the bound, tested by `tests/test_block_coupling.py` without
ngspice.

## Ring fit

The ring fit of `edgetherm_hvgen/analysis/ring_fit.py` is pinned by a linear pair solved by hand in
`tests/test_ring_fit.py`. F_CTAT = 100 MHz - 0.2 MHz/C T and F_PTAT = 5 MHz + 0.05 MHz/C T give the ratio
12 at 50 C, and T = (a_0 - r b_0) / (r b_1 - a_1) on the quantised code must agree with the analysis's
Newton-Raphson within 1e-4 C, far inside a factor of 2 or a swapped sign.
