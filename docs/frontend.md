# frontend_ss16 and frontend_ss4: description (not built yet)

The frontend cells are not drawn yet. This page states the rules they and their bench must meet, so the
issue that builds them starts from it. The circuit is architecture section 6; the bench is section 8.

| rule | from | pending row |
|---|---|---|
| Ports SEL, V_SENSOR, VPWR, VGND; P1 body on VPWR through the cell's own n-tap | DR2 | `edgetherm_hv:*:edgetherm_hv__frontend_*` |
| V_SENSOR on its own full-height met2 strip, never on a rail; the template check enforces it | R3 | same |
| A spec row trims each frontend at 27 C and VPWR 3.3 V with the stored TC and reads it at VPWR 3.0 V and 3.6 V with no new trim; it prints the worst residual in C | second review case 1 (doc/design_review.rst) | `plan:spec:residual_supply_c` |
| The rule table stores one TC per frontend type; each instance is trimmed at 27 C with its own type's TC; the bench and its spec rows run on frontend_ss16 and frontend_ss4 | second review case 2 | `plan:spec:per_type_tc` |

Probe figures behind the two cases (run `second-review-probe`, tt, schematic fixture; docs/studies/second-review-probe.md):
a supply step of 0.3 V moves V_SENSOR by about 41 mV (0.136 V/V), which reads as up to 20.2 C with no new trim;
frontend_ss4 sits 45.8 mV above frontend_ss16 at 27 C and its TC is -1.934 mV/C against -2.071 mV/C.
