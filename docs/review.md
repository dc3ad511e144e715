# Review table: design-review findings and what shows each fix holds

One row for each finding of the first design review (DR1 to DR10). "Not yet built" names the issue part
that builds the fix. A run named here is `make test` in CI on a clean clone (see docs/ci-times.md).

| id | finding | fix | shown by | state |
|---|---|---|---|---|
| DR1 | [[rebuilt]] compared a view with itself | views are written under build/; `make views` alone copies them to views/; [[rebuilt]] pairs views/cdl and views/lef with build/ | tests/test_make.py (`make test` names no views/ path; `make views` copies build/ to views/); `signoff run signoff/central.toml`: check rebuilt passes on the two pairs | holds for CDL and LEF; Liberty and Verilog pairs come with characterisation (central cells II) |
| DR2 | a frontend's own taps would short VPB to VPWR | tap_1 has ports VPWR and VGND only; frontends have SEL V_SENSOR VPWR VGND | tests/test_views.py::test_tap_1_cdl_has_two_ports_and_no_device; `signoff run signoff/central.toml`: lvs "0 devices and 2 ports match" for tap_1 | holds for tap_1; the frontend part is not yet built (central cells III) |
| DR3 | the first block needed cells not yet drawn; gaps break HV rules | central block of central cells only; tap_1 one site wide fills gaps | tap_1 is one site (tests/test_generator.py, signoff lef size 0.48 by 4.07 um); abutment of tap_1 with itself and inv_1 in every flip passes | the central block is not yet built (central block issue) |
| DR4 | `yosys write_spice` cannot give the block schematic | own writer by pin name | | not yet built (full block, R6) |
| DR5 | the coupling comparison measured selection switching | coupling error against a grounded-coupling copy; equal frontends only | | not yet built (R6) |
| DR6 | the deselected-leakage row was a lone max on a negative figure | signed current, bounded on both sides | | not yet built (central cells III) |
| DR7 | ff seemed to need an ff Liberty | Liberty at tt and ss; ff carries logic and benches | the limits file lists ff_n40C_3v60 with no lib; signoff's logic check lists ff items for each cell | the datasheet note waits for datasheets (R4) |
| DR8 | the t_sample fault's bench cost grew with t_sample | maximum step t_sample / 1000, checked once by halving | | not yet built (central cells III) |
| DR9 | faults rebuilt everything, and the LVS fault's build could not succeed | `make gds` builds drawing, CDL and LEF only | tests/test_make.py::test_make_gds_builds_no_extraction | holds |
| DR10 | each ngspice process loads the models for about 7 s | one process a cell and corner | | not yet built (central cells II) |
