=====================
Design review cases
=====================

Written from probe run ``second-review-probe`` (2026-12-19, 19:40 UTC; ngspice-45, models
``sky130.lib.spice`` section tt only, schematic fixture of architecture section 6, no extracted cell).
Decks: ``benches/probes/second_review_supply.sp`` and ``benches/probes/second_review_fingers.sp``.
Commands, tables and what was not run: ``docs/studies/second-review-probe.md``.

Both cases held. In both, the probe's figures are larger than the review's.

Case 1: supply shift after a 3.3 V trim
=======================================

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

:Verdict: holds. The error is 20.2 C, not 13 C; the slope is 0.136 V/V, not 0.09 V/V.
:Rule: the frontend bench has a spec row that trims each frontend at 27 C and VPWR 3.3 V with the stored
   TC, then reads it at VPWR 3.0 V and 3.6 V without a new trim, and prints the worst residual in C. Its
   limit is not set by this probe.
:Status: not built yet. The frontend cells, the bench and the row do not exist. Pending row:
   ``plan:spec:residual_supply_c`` in ``signoff/pending``.

Case 2: one TC for frontend_ss16 and frontend_ss4
=================================================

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

:Verdict: holds. The offset is 45.8 mV, not 36 mV; the errors are 5.0 C and 22.1 to 27.1 C, not 4.2 C
   and 17 C.
:Rule: the rule table stores one TC per frontend type (frontend_ss16, frontend_ss4). Each instance is
   trimmed at 27 C with its own type's TC. The frontend bench and its spec rows run on both frontend_ss16
   and frontend_ss4.
:Status: not built yet. frontend_ss4, the stored TCs and the bench rows on frontend_ss4 do not exist.
   Pending row: ``plan:spec:per_type_tc`` in ``signoff/pending``.
