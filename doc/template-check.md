# Row template check

The row template check judges each built cell GDS against the `[template]` values of
`rules/sky130_hv.toml`. It catches a cell that would not abut, flip or tap like the others before
signoff's DRC and abutment runs do. You run it on every built cell with `make template-check`, and
`make test` runs it too.

## Usage

```sh
make template-check
.venv/bin/python -m edgetherm_hvgen.checks.template [--rules FILE] GDS [GDS ...]
```

Each GDS must hold one top cell named `edgetherm_hv__CELL`, where CELL is a cell of the generator's
registry. The check takes the cell's kind from the registry. A logic cell leaves its taps to tap_1 and
carries the VPB and VNB ports. A ring oscillator, ro_ctat or ro_ptat, is tapless and judged as a logic
cell. A fill cell, such as fill_1, is judged as a logic cell for its rails, wells and bands, and it carries
no diffusion and no pin but its rails and body ports. A tap cell and a frontend draw their own tap strips
and carry no body ports.
Every length comes from the rule table, so the check holds no number of its own.

The command prints one `PASS CELL` line, or one `FAIL CELL: ITEM: ...` line for each failure, and a last
line `template-check: N cells, M failed`. It exits 1 when any cell fails.

## Items

In the table, W is the cell's width from its outline, and the column is the strip between the side edges,
x 0 to W at any y.

| item | holds when |
|---|---|
| outline | prboundary is one box from (0, 0), `row_height` tall and a whole number of `site_width` wide. |
| rail | `rail_layer` (met1) covers x 0 to W over `rail_width`, centred on y 0 (VGND) and on `row_height` (VPWR). li1 covers the same over `rail_li1_width`, and a met1 pin text VGND or VPWR sits on each. |
| nwell | n-well covers x -`well_side_overhang` to W + `well_side_overhang`, y `nwell_bottom` to `nwell_top`, and none lies below `nwell_bottom` in the column but a frontend's island, which the frontend island item judges. More n-well above `nwell_top` is allowed. |
| hvi | hvi covers x -`well_side_overhang` to W + `well_side_overhang`, y `hvi_bottom` to `hvi_top`, and every n-well shape. It encloses every diffusion and tap shape by `hvi_enc_difftap` (difftap.22), with the cell judged alone. |
| hvntm | hvntm covers x 0 to W, y `hvntm_bottom` to `hvntm_top`, none lies outside that band in the column, and every n-diffusion (diff under nsdm) lies inside the band. In a frontend the band may leave the island's x span. |
| implant | psdm is exactly `edge_psdm_bottom` to `edge_psdm_top` and `implant_split` to `edge_nsdm_bottom`, and nsdm is exactly `edge_psdm_top` to `implant_split` and `edge_nsdm_bottom` to `edge_nsdm_top`, all x 0 to W. In a tap cell or a frontend, the two edge bands, and only those, reach `tap_implant_overhang` past both side edges. In a logic or fill cell, none does. Over a frontend's island, from its bottom up to `implant_split`, the body implant is psdm instead of nsdm. |
| taps | A logic or fill cell has no tap shapes and carries VPB on nwell_pin and VNB on pwell_pin. A tap cell or a frontend has exactly two tap strips, the p-tap at x 0 to W, y `ptap_bottom` to `ptap_top` under psdm, and the n-tap at x 0 to W, y `ntap_bottom` to `ntap_top` under nsdm. Each strip holds a licon, and the cell carries no VPB or VNB text. |
| diffusion | Every n-diffusion starts at or above `ndiff_floor`, every p-diffusion ends at or below `pdiff_ceiling`, and every diffusion keeps `diff_side_inset` from both side edges. A fill cell has no diffusion. |
| frontend island | A frontend carries exactly one box of n-well below `nwell_bottom` in the column, its island, and the island reaches up to `nwell_bottom`. Its bottom lies at `island_bottom` or higher. Each side edge keeps `island_side_inset` and half of `island_space` from it, and W is at least the island's width plus `island_space`. At least one diffusion lies within the island's x span, P1's, and all of it lies under psdm and under no hvntm. |
| pin | Every li1 pin shape has its text and holds a whole mcon of `mcon_size`, centred where a met1 track (y = `m1_offset` + k `m1_pitch`) crosses a vertical track (x = `vtrack_offset` + k `vtrack_pitch`). A fill cell has no li1 pin shape and no text other than VGND, VPWR, VPB and VNB. |
| V_SENSOR | A frontend must carry a met2 pin text V_SENSOR, and any other cell may. The text's met2 is one box over the full row height, centred on `v_sensor_x` at mid-row, and it spreads no wider inside a rail's band. No other met2 in the cell lies closer than `vtrack_pitch` to it, no via from it lands in a rail's band, and no met1 that it reaches touches a rail. No V_SENSOR text may sit on li1 or met1. |
| LVPWR | The V_SENSOR item again for LVPWR, with `lvpwr_x` and `lvpwr_layer`. A cell with an LVPWR port, ro_ptat, must carry the text, and any other cell may. |

The frontend island item holds the two findings of the frontend layout review in `doc/design_review.rst`.
Frontends mirrored about a shared VGND line face their islands across it, so an island that starts under
`island_bottom` leaves less than nwell.8 (2.0 um) between them. Frontends side by side leave a notch of
p-substrate between their islands, which Magic judges by nwell.8 and the KLayout deck does not. The notch
is W less the island's width, so W must be at least the island's width plus `island_space`. A frontend
may be flipped, and two frontends may then meet with the same side, so each side keeps half of
`island_space` on its own. Note that this half binds before `island_side_inset` does.

The hvi item judges the enclosure of difftap.22 on the cell alone, because a tap strip on the outer rail
of a block's first or last row has no flipped row beyond it. The kit's KLayout deck measures it as
Euclidean distance, and an edge of a tap strip that lies on hvi's edge is enclosed by 0 and fails.

The pin item judges each pin after merging its boxes, because a landing may straddle two boxes of one pin.
Note that a pin with a track on its edge fails, since half of the landing lies off it, and so does a pin
whose two tracks meet off the pin. The kit asks only that li1 covers an mcon (ct.4), with no enclosure
beyond it, so the landing is the mcon itself, as the generator's `reach_track` draws it. A failing pin is named by its text. The message gives
the nearest landing and the part of it that lies off the pin, which shows how far you must widen the pin.

The reason for each value stands beside its key in the rule table. The rule table's loader refuses a
`v_sensor_x` or an `lvpwr_x` that lies on no vertical track, and the two on one track. Note that a cell
holding both strips on neighbouring tracks fails the LVPWR and V_SENSOR items, because each strip keeps
every other met2 of its cell a track away.

## Inputs that cannot be judged

A check that cannot run fails the cell. This covers a missing or unreadable GDS, none or two top cells, a
cell outside the registry, a missing or garbled rule table, a rule table whose values give an empty box, a
layer that the check needs with no shapes, and a crash of the check itself.

The tests in `tests/test_template_check.py` draw the real cells, move one edge a grid step past each limit
(on both sides where both matter) and expect the named item to fail. The two review cases of the frontend
island draw frontend_ss16 from a copy of the rule table, once with `island_bottom` one grid step lower and
once with no `island_space`, which gives 19 sites, one short of the island plus 2.0 um. The hvi case draws
frontend_ss16 from a copy with `hvi_bottom` at `ptap_bottom`, so that the p-tap strip's bottom edge lies
on hvi's edge.
