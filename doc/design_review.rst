=============
Design review
=============

This page is the project's review table. It lists every finding of the first design review (DR1 to DR10),
of the template change (TR1 to TR5), of the second review (cases 1 and 2, with the probe that decided
each), of the frontend layout review (FL1 and FL2) and of the window review (RW1 to RW5). A run named
in a table is ``make test`` in CI on a clean clone, and ``doc/ci-times.md`` gives its times, unless the
row names a study's run. The sign-off runs named below are ``signoff run signoff/central.toml`` in the
8-core CI runs of these commits.

============  ========  ==================================================
run           commit    what it first held
============  ========  ==================================================
A             8f2b3bc   the template at the kit's width
B             16836f2   buf_2, a21oi_1 and the Liberty at tt and ss
C             32b3cbc   frontend_ss16, its bench and its three faults
D             9cc7788   the routed central select block, SIGNOFF PASS
============  ========  ==================================================

Each review below is one table. A row gives the failing case that the review found, its severity, the
fix or the reason for none, and the test or run that covers the fix. The severity is one of three, judged
by what the failing case does to the library.

======================  ======================================================================================
severity                meaning
======================  ======================================================================================
blocks the design       A cell, a block or a sign-off run cannot pass, or CI cannot finish within its budget.
costs area or margin    The design passes, but a cell is larger or a figure is worse than it need be.
cosmetic                Nothing fails and no figure changes. The fix is in the words only.
======================  ======================================================================================

First review
============

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - ``make test`` rebuilt views/ in place, so [[rebuilt]] compared a stale committed LEF with itself
       after overwriting it. CDL had no built file of its own, so its comparison could not run.
     - blocks the design
     - Views are written under build/. ``make views`` alone copies them to views/, and [[rebuilt]] pairs
       views/cdl, views/lef, views/lib and views/verilog with build/.
     - tests/test_make.py (``make test`` names no views/ path, and ``make views`` copies build/ to views/).
       In sign-off run B the check rebuilt passes 15 of 15 items on the four pairs.
   * - DR2
     - A frontend's own taps short VPB to VPWR and VNB to VGND, so the clean frontend_ss16 fails LVS with
       two schematic ports on one extracted net, and the body fault has no passing item to turn.
     - blocks the design
     - tap_1 has the ports VPWR and VGND only. Frontends have the ports SEL, V_SENSOR, VPWR and VGND, with
       their bodies on VPWR and VGND in the schematic.
     - tests/test_views.py::test_tap_1_cdl_has_two_ports_and_no_device, and
       tests/test_generator.py::test_cell_draws_on_whole_sites_with_its_ports for frontend_ss16's port
       texts. In sign-off run C lvs reports "3 devices and 4 ports match" for frontend_ss16 and "0 devices
       and 2 ports match" for tap_1, and the fault body_on_vsensor is caught by lvs. frontend_ss4 is not
       drawn yet.
   * - DR3
     - The first block named cells that were not drawn, so the flow could not link. A gap of 1 to 4 sites
       between HV wells breaks nwell.8 (2.0 um) and hvi.2a (0.7 um).
     - blocks the design
     - The central block uses central cells only. tap_1, one site wide, fills gaps.
     - In sign-off run D the routed check passes. The block uses inv_1, buf_2, a21oi_1, tap_1 (24 taps and
       198 fillers) and frontend_ss16 as now drawn, and Magic's and KLayout's DRC find no violation.
       tests/test_central_select.py simulates the decoder over all 16 inputs.
   * - DR4
     - ``yosys write_spice`` connects by the Verilog port order, which differs from the CDL order, and adds
       no supplies, so the block schematic cannot pass LVS.
     - blocks the design
     - The project's own writer, edgetherm_hvgen/write/block_spice.py, connects by pin name against each CDL
       .subckt line and ties every supply. It never reads the layout.
     - tests/test_block_spice.py::test_pins_out_of_cdl_order_connect_by_name, and the cases in
       tests/test_block_spice.py::test_broken_netlists_fail (a missing cell, an unconnected or unknown pin,
       a positional connection and a constant tie fail). The block study that uses it is not built yet.
   * - DR5
     - Stepping the address swings P1 gates and mixes frontend sizes, a term equal in both routings, so the
       coupling comparison could pass a useless shield or fail a working one. The second routing's run
       also emptied the first's report folder.
     - blocks the design
     - The coupling error is taken against a copy with its V_SENSOR coupling grounded, with toggling only
       through equal frontends, and each routing runs under a name of its own.
     - ``benches/block_coupling.py`` takes the coupling error against the same netlist with every
       capacitor between V_SENSOR and a net of the block's routing moved to VGND, and moves the selection
       between frontend0 and frontend5, both frontend_ss16. ``signoff/sensor_select.toml`` names each run
       sensor_select-shielded or sensor_select-unshielded. In run block-coupling-first of
       ``doc/studies/block-coupling.md`` both runs end SIGNOFF PASS, and the disturbance, which holds the
       selection's switching, lies within 0.06 mV of the coupling error.
   * - DR6
     - The deselected-leakage row was a lone max on a figure that is negative in a clean frontend, and
       signoff fails a lone max that is met only by being negative. The gate-undriven fault then had no
       passing row to turn.
     - blocks the design
     - The bench prints the signed current into V_SENSOR, and its row is bounded on both sides.
     - The row deselected_current_pa holds -2.96 to +2.96 pA (now -2.90 to +2.90 pA, from the folded cell's
       stated TC). In sign-off run C it passes with +0.186 pA at
       every corner, and the fault gate_undriven is caught by it with -8311 to -9031 pA.
       tests/test_frontend_bench.py checks the worst current in both orders and of both signs.
   * - DR7
     - An ff corner seemed to demand an ff Liberty of every cell.
     - cosmetic
     - None needed, because signoff notes a corner with no Liberty, judges the Liberty and the arcs at tt
       and ss, and still runs the logic check and the benches at ff. The README says that ff has no
       Liberty.
     - In sign-off run B the liberty check notes "corners with no lib: ff_n40C_3v60", and the logic check
       passes an ff_n40C_3v60 item for each of inv_1, buf_2 and a21oi_1. Every datasheet in doc/datasheets of
       a cell in the Liberty gives ff_n40C_3v60 a column that says "no Liberty", with a note under its pins
       (tests/test_datasheet.py::test_the_ff_corner_says_it_has_no_liberty).
   * - DR8
     - A fixed 10 ns maximum step costs 15 to 50 minutes of one core for each run of the t_sample fault at
       3 to 10 ms, and about 58 minutes on 2 cores for the window sweep.
     - blocks the design
     - The maximum step is t_sample / 1000, a count, checked once by halving it at 10 us.
     - ``make frontend-hand`` in the CI run of commit 32b3cbc moved V_SENSOR at 27 C by 33 to 41 uV (under
       0.02 C of reading) when the step was halved, within its bound of 0.05 C. The t_sample fault waits
       for the linear window study.
   * - DR9
     - ``make`` in a fault's copy runs ``signoff extract``, which stops when layout and schematic differ, so
       the LVS fault's build could not succeed. Each fault also characterised every cell again, about
       11 minutes a fault on 2 cores.
     - blocks the design
     - ``make gds`` builds the drawing, CDL and LEF only. Characterisation is stamped per cell on its
       extracted netlist, so a fault's copy characterises at most the cell it changes.
     - tests/test_make.py::test_make_gds_builds_no_extraction,
       tests/test_characterise.py::test_stamp_follows_netlist_source_and_corner and
       tests/test_characterise.py::test_result_with_the_same_stamp_is_up_to_date. The three faults of
       sign-off run C build with ``make gds``.
   * - DR10
     - Each ngspice process loads the models for about 7 s, so one process per table point would cost
       about 980 processes and 57 minutes on 2 cores.
     - blocks the design
     - One process runs one cell at one corner, with every arc, slew and load in a loop of ``alter``
       commands.
     - The characterise step of the CI run of commit 16836f2 ran 6 jobs in 8 ngspice processes (one a job
       and one a corner to time the model load, 6.6 s at tt and 7.9 s at ss). ``doc/ci-times.md`` gives
       both CI runs.

Template change
===============

The first template drew inv_1 in 5 sites (9.768 um2), because n-diffusion kept 0.535 um from both side
edges to stay clear of tap_1's p-tap. The new template puts the taps on the rail lines and lets
n-diffusion come to 0.15 um of the side edges, so that inv_1 fits in 3 sites. The change rests on the way
Magic regenerates the MV N+ tip implant (hvntm), which the comment above ``[template]`` in
``rules/sky130_hv.toml`` describes.

With the new template inv_1 is 3 sites wide (1.44 by 4.07 um, 5.8608 um2) and tap_1 stays one site
(1.9536 um2), as sign-off run A measured them. The abutment array of that run, which signoff writes to
``build/signoff/central/abutment/placed.gds``, held these placements, and its KLayout and Magic DRC found
no violation.

- tap_1 between two inv_1, in a row flipped about VPWR against a row of inv_1 and about VGND against a
  row of tap_1.
- inv_1 beside inv_1 in the three pairings of mirrored and unmirrored cells.
- tap_1 beside tap_1, and tap_1 at both ends of every row.
- inv_1 over inv_1 across a shared VPWR rail and across a shared VGND rail.

The findings below come from Magic DRC probes of the new template, style drc(full), on synthetic 3-site
cells without contacts. The probes placed a lone tap_1, ``cell|tap|cell``, rows flipped about VGND and
about VPWR, and a four-row stack. The KLayout deck was not run in that probe. TR5 was found by reasoning.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - TR1
     - hvi stopped at the cell edge. Magic reads each cell alone, so the half of a rail-line p-tap below
       y 0 lies outside hvi and reads as a low-voltage tap. diff/tap.1, licon.1, licon.7 and diff/tap.3
       fail at a lone tap_1 and in ``cell|tap|cell``. Rows flipped about VGND show overlap and LU.2 errors.
     - blocks the design
     - Every cell draws hvi from y -0.085 um or lower to 4.485 um or higher.
     - Sign-off run A: drc and abutment pass for tap_1 and inv_1. Template check item hvi, case "hvi
       bottom one step high".
   * - TR2
     - The n-well top at 4.40 um encloses the n-tap strip (top 4.155 um) by 0.245 um, less than difftap.19
       0.33 um. This fails in the top and bottom rows of a block and at a lone tap_1.
     - blocks the design
     - The n-well top is at 4.485 um or higher in every cell. The n-well and hvi of tap_1 reach 0.33 um
       past its sides.
     - Sign-off run A: drc and abutment pass for tap_1 and inv_1, in the top and bottom rows of the
       abutment array. Template check item nwell, case "nwell top one step low".
   * - TR3
     - p-diffusion 0.15 um from a side edge breaks difftap.17 where the n-well band ends at the cell edge,
       because the enclosure is then 0.15 um, less than 0.33 um. A row end, a gap or a neighbour without
       n-well leaves it so.
     - blocks the design
     - Logic cells draw n-well and hvi past their side edges, by 0.33 um in the rule table. A 0.33 um
       p-diffusion inset instead would not fit inv_1 in 3 sites.
     - Template check items nwell and hvi, cases of the n-well and hvi overhang one step short on either
       side. Note that sign-off run A puts tap_1 at every row end, so no sign-off run shows inv_1 beside
       a cell without n-well.
   * - TR4
     - A strip of 0.21 by 0.17 um fails psd.10b and nsd.10b (0.07011 um2) and licon.7. Two abutting tap_1
       leave 0.07 um between their strips, which fails diff/tap.3.
     - blocks the design
     - Strips run the whole site, x 0 to 0.48 um (0.0816 um2), and merge with a neighbouring tap_1. A strip
       must not be taller than 0.17 um, because the p-tap's cut of the regenerated tip implant would then
       reach the n-diffusion implant.
     - Sign-off run A: drc and abutment pass, with tap_1 beside tap_1 in the array. Template check item
       taps, cases of each strip edge one step in and out.
   * - TR5
     - Found by reasoning and flagged by neither deck. In rows flipped about VGND, half of the other row's
       tap strip lies under the logic cell's nsdm. A tap_1 psdm kept inside its outline is 0.21 um tall at
       a block edge, less than psdm.2 0.38 um.
     - blocks the design
     - Every cell draws full-width edge bands, psdm from -0.21 to 0.21 um and nsdm from 3.86 to 4.28 um.
       The body is nsdm from 0.21 to 1.85 um and psdm from 1.85 to 3.86 um.
     - Sign-off run A: drc and abutment pass. Template check item implant, cases of each edge-band edge
       one step low and high.

Values that must hold
---------------------

Each cell must keep the values below. The keys name where ``rules/sky130_hv.toml`` states each one, with
the rule it rests on.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - value
     - must hold
     - key in rules/sky130_hv.toml
   * - n-diffusion bottom
     - 0.535 um or higher, so that rows flipped about VGND keep hvntm.2 between their tip implants.
       In Magic 0.53 um fails and 0.535 um passes.
     - ``[template] ndiff_floor``
   * - p-diffusion top
     - 3.715 um or lower, for diff/tap.3 to the n-tap strip.
     - ``[template] pdiff_ceiling``
   * - tap strips
     - p-tap from y -0.085 to 0.085 um and n-tap from 3.985 to 4.155 um, both across x 0 to 0.48 um.
     - ``[template] ptap_bottom``, ``ptap_top``, ``ntap_bottom``, ``ntap_top``
   * - hvi bottom
     - y -0.265 um or lower, so that hvi encloses the p-tap strip by difftap.22 (0.18 um) where no flipped
       row lies below it, as on the outer rail of a block's first or last row.
     - ``[template] hvi_bottom``, ``[kit] hvi_enc_difftap``
   * - n-diffusion to p-tap
     - 0.45 um, at least difftap.15b 0.37 um.
     - ``[kit] ndiff_to_ptap_mv`` and the reason of ``[template] ndiff_floor``
   * - tap_1 spacing
     - tap_1 at most every 62 sites, start to start (29.76 um), for LU.2 and LU.3. The tap licons then lie
       29.59 um apart, so every diffusion lies within 14.8 um of one, inside the 15 um that Magic grows
       from a tap licon. The review's Magic probe found 61 sites clean and 64 failing.
     - ``[template] tap_pitch_max``, ``[kit] tap_distance``

Second review
=============

The two cases were decided by probe run ``second-review-probe`` (2026-12-19, 19:40 UTC). The run used
ngspice-45 and the tt section of ``sky130.lib.spice`` only. Because no frontend cell is drawn yet, it ran
on a schematic fixture of the frontend and on no extracted cell. The decks are
``benches/probes/second_review_supply.sp`` and ``benches/probes/second_review_fingers.sp``. The commands,
the full tables and what was not run are in ``doc/studies/second-review-probe.md``.

Both cases held. In both, the probe's figures are larger than the review's.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - case 1
     - A frontend trimmed at 27 C and VPWR 3.3 V and read at 3.0 V or 3.6 V carries the shift of V_SENSOR
       with VPWR as a temperature error, 20.2 C at worst in the probe.
     - costs area or margin
     - A spec row trims at 27 C and 3.3 V and reads at 3.0 V and 3.6 V with no new trim. Its limit is not
       set by the probe.
     - None yet. The row is not built (``plan:spec:residual_supply_c`` in signoff/pending).
   * - case 2
     - One stored TC and trim for frontend_ss16 and frontend_ss4 misreads ss4 by 5.0 C with its own trim
       and by up to 27.1 C with the ss16 trim.
     - costs area or margin
     - The rule table stores one TC per frontend type, and the bench and its rows run on both types.
     - The rows frontend_ss4_slope_mv_per_c, frontend_ss4_nonlinearity_c, frontend_ss4_residual_c and
       frontend_ss4_deselected_current_pa in signoff/edgetherm_hv.limits.toml, beside frontend_ss16's. In
       the first run of frontend_ss4, trimmed with frontend_ss16's TC, its residual was 5.0 to 5.5 C. With
       its own TC it is 0.45 C at worst (``doc/studies/frontend-ss16.md``).

Case 1: supply shift after a 3.3 V trim
---------------------------------------

:Case: P1's body is on VPWR, so V_SENSOR at t_sample follows VPWR. A frontend trimmed at 27 C and
   VPWR 3.3 V and then read at 3.0 V or 3.6 V carries that shift as a temperature error.
:Review: 0.09 V/V, 27 mV for 0.3 V, about 13 C at 2.07 mV/C.
:Probe: frontend_ss16 fixture, run ``supply.log``.

   ===============================================  ======================
   figure                                           probe
   ===============================================  ======================
   TC at 3.3 V, 0..100 C                            -2.071 mV/C
   dV_SENSOR/dVPWR at 27 C, 3.0 to 3.6 V             0.136 V/V
   V(3.0 V) - V(3.3 V) / V(3.6 V) - V(3.3 V), 27 C   -41.6 mV / +40.0 mV
   worst error at 3.0 V, no new trim                 +20.2 C (at 60 C)
   worst error at 3.6 V, no new trim                 -19.7 C (at 100 C)
   worst error at 3.3 V (trim residual)              0.19 C
   ===============================================  ======================

:Verdict: holds. The error is 20.2 C, not 13 C, and the slope is 0.136 V/V, not 0.09 V/V.
:Rule: the frontend bench has a spec row that trims each frontend at 27 C and VPWR 3.3 V with the stored
   TC, then reads it at VPWR 3.0 V and 3.6 V without a new trim, and prints the worst residual in C. Its
   limit is not set by this probe.
:Status: built. The readout corrects with a stored supply coefficient of each type,
   ``sv_frontend_ss16_v_per_v`` (0.1607 V/V) and ``sv_frontend_ss4_v_per_v`` (0.1600 V/V) in the rule
   table, from run frontend-supply-first of ``doc/studies/frontend-ss16.md``. The rows
   ``residual_supply_c`` and ``frontend_ss4_residual_supply_c`` judge the corrected reading at 3.0 and
   3.6 V at every corner. Without the correction the bench reads 23.3 to 26.1 C wrong, and with it at
   most 0.79 C (``doc/studies/frontend-mc.md``, run mc-1). ``make frontend-hand`` compares the stored
   coefficient with two runs of the hand deck at 3.0 and 3.6 V, and the corrected reading with a hand
   calculation at three temperatures.

Case 2: one TC for frontend_ss16 and frontend_ss4
-------------------------------------------------

:Case: frontend_ss4 has a quarter of ss16's P1 width. Its V_SENSOR at t_sample sits higher and its TC is
   smaller in magnitude, so the ss16 TC, or the ss16 offset, misreads ss4.
:Review: 36 mV at 27 C ((kT/q) ln 4), 0.12 mV/C between the TCs, 4.2 C at 100 C with ss4's own trim,
   17 C with the ss16 trim.
:Probe: both fixtures at VPWR 3.3 V, run ``fingers.log``.

   ===============================================  ======================
   figure                                           probe
   ===============================================  ======================
   V_SENSOR(27 C), ss16 / ss4                       1.0123 V / 1.0581 V
   V(ss4) - V(ss16) at 27 C                          45.8 mV
   TC ss16 / ss4, 0..100 C                          -2.071 / -1.934 mV/C
   TC ss4 - TC ss16                                  0.137 mV/C
   ss4, ss16 TC, own 27 C trim, at 100 C (worst)     -5.0 C
   ss4, ss16 TC, ss16 27 C trim, at 27 C             -22.1 C
   ss4, ss16 TC, ss16 27 C trim, at 100 C (worst)    -27.1 C
   ss4, own TC and own 27 C trim, worst              0.22 C
   ===============================================  ======================

:Verdict: holds. The offset is 45.8 mV, not 36 mV. The errors are 5.0 C and 22.1 to 27.1 C, not 4.2 C
   and 17 C.
:Rule: the rule table stores one TC per frontend type (frontend_ss16, frontend_ss4). Each instance is
   trimmed at 27 C with its own type's TC. The frontend bench and its spec rows run on both frontend_ss16
   and frontend_ss4.
:Status: built. The rule table stores ``tc_frontend_ss16_mv_per_c`` and ``tc_frontend_ss4_mv_per_c``, and
   both types have their bench and rows in the library's sign-off run.

Frontend layout review
======================

This review judged a folded frontend_ss16, with P1 as 8 gates that cross two stacked p-diffusion stripes
inside an n-well island below the logic cells' n-well, by Magic drc(full) probes of synthetic frontends.
frontend_ss16 is now drawn folded in this way, in 25 sites with its unit finger of W 0.84 um by L 0.78 um
(21 sites at L 0.5 um).

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FL1
     - Every second pair of frontends in a column faces across a VGND line. Islands with their bottoms at
       y 0.52 um lie 1.04 um apart and fail nwell.2a (1.27 um) and nwell.8 (2.0 um). A bottom at 0.995 um
       still fails nwell.8 (1.99 um).
     - blocks the design
     - The island's bottom lies at y 1.0 um or higher. No gate contact then fits above the upper stripe
       (li.3 to the VPWR rail's li1), so the gates are joined on poly and contacted below or beside the
       stripes.
     - ``[template] island_bottom``. Template check item frontend island, case "frontend_ss16 drawn with
       its island one step under island_bottom, mirrored about VGND", and
       tests/test_template_check.py::test_island_under_island_bottom_names_its_bottom.
   * - FL2
     - Two frontends side by side leave a notch between their islands of the cell width less the island
       width, 1.93 um for ss16 at 19 sites and 1.81 um for ss4 at 9 sites. Magic flags nwell.8, and the
       KLayout deck does not.
     - blocks the design
     - The cell width is at least the island width plus 2.0 um, stated in the rule table and held by the
       template check. A flipped frontend may meet another with the same side, so each side edge also
       keeps 1.0 um from the island. At L 0.5 um ss16 takes 21 sites and ss4 would take 11 sites.
     - ``[template] island_space``. Template check item frontend island, cases "frontend_ss16 with its
       island one step inside half of island_space from both side edges" (a notch of 1.99 um) and
       "frontend_ss16 drawn with no island_space", and
       tests/test_template_check.py::test_island_one_step_short_of_island_space_names_the_width and
       test_island_drawn_without_island_space_names_its_side. In the sign-off runs of the folded cell,
       abutment places frontend_ss16 beside itself in every flip with no violation.

Window review
=============

This review judged the plan for the linear window, the supplies, the coupling study and the ring pair by
ngspice probes, among them the extracted frontend_ss16 at t_sample 1 us to 3 ms and the same cell with one
coupling capacitor to an aggressor, and plain rings over the five process corners.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - RW1
     - P1's slope moves with t_sample (tt -1.79 mV/C at 1 us, -2.47 mV/C at 1 ms), but the residual
       uses the stated TC of 10 us. A window set by the residual row would be one sweep point wide, and a
       t_sample fault at the next point keeps the nonlinearity at 0.13 to 0.16 C, so the fault would go
       uncaught.
     - blocks the design
     - The window is set by the nonlinearity row, and its lower end also by the discharge reaching
       threshold sampling. The study restates the TC as the tt slope at each t_sample. The fault moves the
       bench to the first sweep point past the upper end at a sign-off corner.
     - ``benches/linear_window.py`` and ``doc/studies/linear-window.md``, run window-first: both types'
       windows end between 100 us and 215.4 us, where ff reads 0.2875 C (frontend_ss16). The fault
       ``tsample_past_window`` in ``signoff/central.toml`` is caught by spec:nonlinearity_c at
       ff_n40C_3v60. ``make frontend-hand`` compares the study's nonlinearity at 215.4 us and ff with
       separate runs of the hand deck within 10 %. tests/test_linear_window.py covers the code that
       finds the window.
   * - RW2
     - Each frontend's own V_SENSOR-to-gate capacitance (0.93 fF in frontend_ss16) is the same in both
       routings, so a guard that counts it is always met. An address edge early in the discharge is mostly
       recovered, and a net and its complement, or edges of both directions, cancel, so a stimulus that steps
       through the codes during the discharge can hide an exposed line.
     - blocks the design
     - The exposure and the grounded copy count the nets of the block's routing alone. The address edges
       come once, in one direction, 0.1 us before the sample, and again reversed, and the larger stands. The
       shielded routing must be smaller in both |coupling error| and exposure.
     - ``edgetherm_hvgen/analysis/coupling.py`` and tests/test_block_coupling.py (a net inside a cell does
       not count). In run block-coupling-first the shielded routing reads 0.584 mV and 9.14 mV against
       0.827 mV and 19.70 mV unshielded, and the comparison passes.
   * - RW3
     - The hand calculation dV = Cc / C_total x swing ignores P1's recovery after the edge, so a hand case
       with an early edge would fail a correct bench by a factor of 2 or more.
     - costs area or margin
     - The hand case puts its edge 0.1 us before the sample, where the bench's own edges come.
     - ``make coupling-hand``: 1 fF from A[0] gives +3.2270 mV and -3.2310 mV against the hand's 3.2876 mV,
       within the bound of 10 % (``doc/studies/block-coupling.md``).
   * - RW4
     - At LVPWR the PTAT ring is set by its pfets, so sf and fs, not ss and ff, bound it. A cubic fit whose
       characterised parts are ss and ff extrapolates at sf and fs and reads several C wrong there.
     - costs area or margin
     - The characterised parts are chosen by the ring that spreads most over the processes, the PTAT ring,
       so sf and fs, and the fit is judged at tt, ss and ff, which it never uses.
     - ``benches/ring_fit.py`` and ``doc/studies/ring-fit.md``, run ring-fit-sweep: with sf and fs as the
       parts the cubic reads -1.54 to +1.39 C at tt, ss and ff, and with ss and ff as the parts it reads
       -1.13 to +3.11 C at sf. ``make ring-fit`` fails the chosen fit over 1.8 C at tt, ss and ff. The
       corners over the paper's +-1 C stand in ``signoff/pending``.
   * - RW5
     - The documents omitted that the stated TC holds on 1 pF alone, the ring fit at its calibration
       supplies alone, and that LVPWR must not lead VPWR.
     - cosmetic
     - Each condition stands where its figure is given.
     - none, words only
