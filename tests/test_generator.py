"""Generator drawing tests."""
import sys

import klayout.db as kdb
import pytest

from edgetherm_hvgen.cells import frontend, registry
from edgetherm_hvgen.checks.template import check_cell
from edgetherm_hvgen.draw.layout import CellLayout
from edgetherm_hvgen.draw.mos import Row, draw_row, place_row
from edgetherm_hvgen.draw.place import fit
from edgetherm_hvgen.draw.route import jumper, poly_strap, reach_track, widen
from edgetherm_hvgen.rules import load

R = load()
REG = registry()
PIN_LAYERS = ("li1_pin", "met1_pin", "met2_pin", "nwell_pin", "pwell_pin")


def labels(c):
    out = set()
    for name in PIN_LAYERS:
        for s in c.top.shapes(c.li(name)).each():
            if s.is_text():
                out.add(s.text.string)
    return out


@pytest.mark.parametrize("name", sorted(REG))
def test_cell_draws_on_whole_sites_with_its_ports(name):
    circ, draw = REG[name]
    c = draw(R, name)
    assert c.width % R.nm("site_width") == 0
    assert labels(c) == set(circ.ports)
    bbox = kdb.Region(c.top.begin_shapes_rec(c.li("prboundary"))).bbox()
    assert (bbox.left, bbox.bottom, bbox.right, bbox.top) == (0, 0, c.width, R.nm("row_height"))


LOGIC = sorted(name for name, (circ, _) in REG.items() if circ.devices)


def region(c, layer):
    return kdb.Region(c.top.begin_shapes_rec(c.li(layer))).merged()


@pytest.mark.parametrize("name", [n for n in LOGIC if REG[n][0].kind == "logic"])
def test_gate_sizes_follow_the_declaration(name):
    circ, draw = REG[name]
    sizes = sys.modules[draw.__module__].SIZES[name]
    c = draw(R, name)
    gates = region(c, "poly") & region(c, "diff")
    widths = sorted(p.bbox().height() for p in gates.each())
    lengths = {p.bbox().width() for p in gates.each()}
    declared = sorted(round(sizes["wn" if d.model == "nfet" else "wp"] * 1000) for d in circ.devices)
    print(f"{name}: gate widths {widths} nm, declared {declared} nm, lengths {lengths} nm")
    assert widths == declared == sorted(round(d.w_um * 1000) for d in circ.devices)
    assert lengths == {round(sizes["l"] * 1000)} == {round(d.l_um * 1000) for d in circ.devices}


def test_frontend_fingers_follow_the_declaration():
    circ, draw = REG["frontend_ss16"]
    sizes = sys.modules[draw.__module__].SIZES["frontend_ss16"]
    c = draw(R, "frontend_ss16")
    gates = region(c, "poly") & region(c, "diff")
    widths = sorted(p.bbox().height() for p in gates.each())
    lengths = {p.bbox().width() for p in gates.each()}
    print(f"frontend_ss16: {len(widths)} gates, widths {sorted(set(widths))} nm, lengths {lengths} nm")
    declared = [round(sizes[k] * 1000) for k in ("w_sensor",) * sizes["fingers"] + ("wn", "wp")]
    assert widths == sorted(declared) == sorted(round(d.w_um * 1000) for d in circ.devices for _ in range(d.m))
    assert lengths == {round(sizes[k] * 1000) for k in ("l_sensor", "l")}
    assert lengths == {round(d.l_um * 1000) for d in circ.devices}
    p1 = [d for d in circ.devices if d.s == "V_SENSOR"]
    assert [(d.model, d.d, d.g, d.b, d.m) for d in p1] == [("pfet", "VGND", "G", "VPWR", 16)]


def test_frontend_v_sensor_strip_and_taps():
    c = REG["frontend_ss16"][1](R, "frontend_ss16")
    x, H = R.nm("v_sensor_x"), R.nm("row_height")
    strip = region(c, "met2")
    print(f"frontend_ss16: {c.sites} sites, met2 {strip.bbox()}, via {region(c, 'via').bbox()}")
    sizes = frontend.SIZES["frontend_ss16"]
    assert c.sites == frontend.folded_sites(R, sizes["fingers"], sizes["w_sensor"], sizes["l_sensor"])
    assert strip.count() == 1 and strip.is_box()
    box = strip.bbox()
    assert (box.left + box.right, box.bottom, box.top) == (2 * x, 0, H)
    assert box.width() == R.nm("via_size") + 2 * R.nm("m2_enc_via")
    via = region(c, "via")
    assert via.count() == 1 and (via - strip).is_empty() and (via - region(c, "met1")).is_empty()

    # hold a licon under every rail mcon on both tap strips
    taps = region(c, "tap")
    assert taps.count() == 2
    for tap in taps.each():
        assert (region(c, "licon1") & kdb.Region(tap.bbox())).count() == c.sites


# the folded frontend's area goal, from the paper's title
FRONTEND_AREA_MAX_UM2 = 50.0


def frontend_bound(fingers, w_um, l_um, l_inverter_um=0.5):
    """The narrowest width in sites that the rule table allows a folded frontend, from its keys alone.

    The island holds one stripe of fingers / 2 gates and difftap.17 around it. Each side edge keeps
    island_side_inset and half of island_space from it, and the inverter stands difftap.9 right of it.
    """
    gates, l, l_inverter = fingers // 2, round(l_um * 1000), round(l_inverter_um * 1000)
    ct, to_gate, end = R.nm("licon_size"), R.nm("licon_to_gate"), R.nm("licon_diff_enc_dir")
    island = 2 * end + (gates + 1) * ct + 2 * gates * to_gate + gates * l + 2 * R.nm("nwell_enc_pdiff_mv")
    inverter = 2 * end + 2 * ct + 2 * to_gate + l_inverter
    side = max(R.nm("island_side_inset"), R.nm("island_space") // 2)
    need = max(side + island + R.nm("ndiff_to_nwell_mv") + inverter + R.nm("diff_side_inset"),
               island + R.nm("island_space"))
    return -(-need // R.nm("site_width"))


def test_frontend_ss16_within_its_area_and_rule_table_width():
    c = REG["frontend_ss16"][1](R, "frontend_ss16")
    area = c.width * c.height * R.dbu ** 2
    sizes = frontend.SIZES["frontend_ss16"]
    bound = frontend_bound(16, sizes["w_sensor"], sizes["l_sensor"], sizes["l"])
    print(f"frontend_ss16: {c.sites} sites, {area:.4f} um2, rule-table width {bound} sites, "
          f"goal {FRONTEND_AREA_MAX_UM2} um2")
    assert area <= FRONTEND_AREA_MAX_UM2
    assert c.sites <= bound


def island_of(c):
    """A frontend's n-well below nwell_bottom, merged."""
    return region(c, "nwell") & kdb.Region(kdb.Box(0, -c.height, c.width, R.nm("nwell_bottom")))


def test_frontend_ss16_holds_the_island_keys():
    c = REG["frontend_ss16"][1](R, "frontend_ss16")
    below = island_of(c)
    island = below.bbox()
    left, right = island.left, c.width - island.right
    print(f"frontend_ss16: island {island}, {left} nm and {right} nm from the side edges, cell {c.width} nm")
    assert below.count() == 1 and below.is_box() and island.top == R.nm("nwell_bottom")
    assert island.bottom >= R.nm("island_bottom")
    assert min(left, right) >= R.nm("island_side_inset")
    assert 2 * min(left, right) >= R.nm("island_space")
    assert c.width - island.width() >= R.nm("island_space")

    # stand P1 in the island under psdm, clear of hvntm, with its n-well enclosure (difftap.17)
    p1 = region(c, "diff").inside(kdb.Region(kdb.Box(island.left, 0, island.right, c.height)))
    enc = R.nm("nwell_enc_pdiff_mv")
    assert p1.count() == 2
    assert (p1 - region(c, "psdm")).is_empty() and (p1 & region(c, "hvntm")).is_empty()
    assert (p1.sized(enc) - region(c, "nwell")).is_empty()


@pytest.mark.parametrize("w_um", [0.5, 0.84, 0.95])
def test_folded_sites_grow_with_l(w_um):
    sites = [frontend.folded_sites(R, 16, w_um, l_um) for l_um in (0.5, 1.0, 1.5, 2.0)]
    print(f"W {w_um} um: {sites} sites at L 0.5, 1.0, 1.5 and 2.0 um")
    assert sites == sorted(sites)
    assert all(s <= frontend_bound(16, w_um, l_um) for s, l_um in zip(sites, (0.5, 1.0, 1.5, 2.0)))


@pytest.mark.parametrize("fingers, w_um, l_um, match", [
    (16, 1.02, 0.5, "li.3 of the VPWR rail"),     # the widest unit that two stripes fit is 1.015 um
    (16, 1.05, 0.5, "pdiff_ceiling"),
    (16, 0.28, 0.5, "difftap.14"),
    (16, 0.84, 0.45, "poly.13"),
    (15, 0.84, 0.5, "two stripes"),
])
def test_folded_sites_refuse_a_unit_that_does_not_fit(fingers, w_um, l_um, match):
    with pytest.raises(ValueError, match=match):
        frontend.folded_sites(R, fingers, w_um, l_um)


@pytest.mark.parametrize("fingers, w_um, l_um", [(16, 0.42, 0.5), (16, 1.015, 0.5), (16, 0.84, 2.0),
                                                  (4, 0.84, 0.5)])
def test_folded_frontend_draws_another_unit(monkeypatch, tmp_path, fingers, w_um, l_um):
    sizes = dict(frontend.SIZES["frontend_ss16"], fingers=fingers, w_sensor=w_um, l_sensor=l_um)
    monkeypatch.setitem(frontend.SIZES, "frontend_ss16", sizes)
    c = frontend.draw(R, "frontend_ss16")
    path = tmp_path / f"{c.name}.gds"
    c.write(str(path))
    fails = check_cell(R, path)
    gates = region(c, "poly") & region(c, "diff")
    print(f"{fingers} fingers of W {w_um} um, L {l_um} um: {c.sites} sites, {gates.count()} gates, "
          f"template check {fails or 'pass'}")
    assert c.sites == frontend.folded_sites(R, fingers, w_um, l_um) <= frontend_bound(fingers, w_um, l_um)
    assert gates.count() == fingers + 2
    assert fails == []


def test_a_finger_wider_than_the_template_fails():
    from edgetherm_hvgen.cells import inv
    old = dict(inv.SIZES["inv_1"])
    try:
        # ndiff_top - ndiff_floor is 0.975 um
        inv.SIZES["inv_1"]["wn"] = 0.98
        with pytest.raises(ValueError, match="does not fit the template"):
            inv.draw(R, "inv_1")
        inv.SIZES["inv_1"]["wn"] = 0.975
        inv.draw(R, "inv_1")
    finally:
        inv.SIZES["inv_1"].update(old)


@pytest.mark.parametrize("name, sites", [("inv_1", 3), ("inv_2", 5), ("inv_4", 8), ("buf_2", 7), ("buf_8", 20),
                                         ("a21oi_1", 7), ("nand2_1", 5), ("conb_1", 3)])
def test_logic_cell_width(name, sites):
    c = REG[name][1](R, name)
    print(f"{name}: {c.sites} sites, {c.width} nm")
    assert c.width == sites * R.nm("site_width")


# area of the kit's 3.3 V cell of the same function and drive, um2
AREA_BOUND = {"inv_1": 5.8608, "inv_2": 9.768, "inv_4": 15.6288, "buf_2": 13.6752, "buf_8": 39.072,
              "a21oi_1": 13.6752, "nand2_1": 9.768, "conb_1": 9.768}


def over_bound(name, c):
    """The cell's area past its bound in um2, or 0 when it lies within."""
    area = c.width * c.height * R.dbu ** 2
    return max(0.0, round(area - AREA_BOUND[name], 6))


@pytest.mark.parametrize("name", sorted(AREA_BOUND))
def test_logic_cell_within_its_bound(name):
    c = REG[name][1](R, name)
    area = c.width * c.height * R.dbu ** 2
    print(f"{name}: {c.sites} sites, {area:.4f} um2, bound {AREA_BOUND[name]} um2")
    assert c.width % R.nm("site_width") == 0
    assert over_bound(name, c) == 0


def test_a_wider_inv_2_goes_over_its_bound():
    from edgetherm_hvgen.cells import inv
    old = dict(inv.SIZES["inv_2"])
    try:
        # L 0.75 um lengthens the row by 0.5 um, which takes a sixth site
        inv.SIZES["inv_2"]["l"] = 0.75
        c = inv.draw(R, "inv_2")
        print(f"inv_2 at L 0.75 um: {c.sites} sites, {over_bound('inv_2', c)} um2 over")
        assert c.sites == 6
        assert over_bound("inv_2", c) == pytest.approx(1.9536)
    finally:
        inv.SIZES["inv_2"].update(old)


def test_buf_8_joins_its_x_drains_and_each_stage_gates():
    c = REG["buf_8"][1](R, "buf_8")

    # find the li1 that holds the X text and count the drain columns it contacts
    at = [s.text_pos for s in c.top.shapes(c.li("li1_pin")).each() if s.is_text() and s.text_string == "X"][0]
    x_net = [p for p in region(c, "li1").each() if p.bbox().contains(at) and p.inside(at)][0]
    drains = region(c, "licon1") & region(c, "diff") & kdb.Region(x_net)
    columns = {(p.bbox().left + p.bbox().right) // 2 for p in drains.each()}
    print(f"buf_8: X on li1 {x_net.bbox()}, drain columns at x {sorted(columns)} nm")
    assert len(columns) == 4

    # count the gates under each poly shape, three A gates and eight stage 2 gates
    gates = region(c, "poly") & region(c, "diff")
    counts = sorted((gates & kdb.Region(p)).count() // 2 for p in region(c, "poly").each())
    print(f"buf_8: gates a poly shape {counts}")
    assert counts == [3, 8]


RAILS = ("VPWR", "VGND")


@pytest.mark.parametrize("name", LOGIC)
def test_no_device_gate_is_on_a_rail_in_the_schematic(name):
    circ = REG[name][0]
    print(f"{name}: gates on {sorted({d.g for d in circ.devices})}")
    assert not [d.name for d in circ.devices if d.g in RAILS]


@pytest.mark.parametrize("name", LOGIC)
def test_no_gate_contact_is_on_a_rail_in_the_drawing(name):
    # find the li1 of each poly contact and expect none of it to reach a rail's li1
    c = REG[name][1](R, name)
    li, poly = region(c, "li1"), region(c, "poly")
    contacts = (region(c, "licon1") & poly) - region(c, "diff")
    rails = kdb.Region()
    for y in (0, c.height):
        rails.insert(kdb.Box(0, y - 1, c.width, y + 1))
    nets = li.interacting(contacts)
    print(f"{name}: {contacts.count()} poly contacts on {nets.count()} li1 shapes")
    assert contacts.count() and nets.interacting(rails).is_empty()


def test_conb_1_ties_each_output_to_the_other_gate():
    circ = REG["conb_1"][0]
    wiring = {(d.model, d.d, d.g, d.s, d.b) for d in circ.devices}
    print(f"conb_1: {wiring}")
    assert wiring == {("pfet", "HI", "LO", "VPWR", "VPB"), ("nfet", "LO", "HI", "VGND", "VNB")}
    assert (circ.inputs, circ.outputs) == ((), ("HI", "LO"))
    assert (circ.function_of("HI"), circ.function_of("LO")) == ("1", "0")


def test_a_conb_1_row_with_two_contacts_leaves_no_room_for_its_bands():
    from edgetherm_hvgen.cells import conb
    old = dict(conb.SIZES["conb_1"])
    try:
        # 0.59 um holds a second contact, which lifts the VGND strap into the HI band's room
        conb.SIZES["conb_1"]["wn"] = 0.59
        with pytest.raises(ValueError, match="no li.3 room for the HI and LO bands"):
            conb.draw(R, "conb_1")
    finally:
        conb.SIZES["conb_1"].update(old)


def test_tap_1_is_one_site():
    c = REG["tap_1"][1](R, "tap_1")
    assert c.width == R.nm("site_width")


def test_fill_1_is_one_site_with_its_ports_and_no_device_layers():
    circ, draw = REG["fill_1"]
    c = draw(R, "fill_1")
    print(f"fill_1: {c.sites} site, {c.width} nm, ports {' '.join(circ.ports)}, labels {sorted(labels(c))}")
    assert c.width == R.nm("site_width")
    assert circ.kind == "fill" and circ.devices == ()
    assert labels(c) == set(circ.ports) == {"VGND", "VNB", "VPB", "VPWR"}
    for layer in ("diff", "tap", "poly", "licon1"):
        assert region(c, layer).is_empty(), f"fill_1 carries {layer}"

    # draw the wells and bands exactly as inv_1 draws them over the same columns
    inv = REG["inv_1"][1](R, "inv_1")
    H, side = R.nm("row_height"), R.nm("well_side_overhang")
    window = kdb.Region(kdb.Box(-side, -H, c.width, 2 * H))
    for layer in ("nwell", "hvi", "hvntm", "nsdm", "psdm"):
        differ = (region(c, layer) & window) ^ (region(inv, layer) & window)
        print(f"fill_1 {layer}: {region(c, layer).bbox()}, differs from inv_1 over {differ.bbox()}")
        assert differ.is_empty()


@pytest.mark.parametrize("span, landing", [
    ((1620, 1950), (1580, 1950)),    # track 1.665 lies inside, the landing grows the bottom
    ((1700, 1900), (1580, 1900)),    # track 1.665 is nearer than 2.035
    ((1900, 2000), (1900, 2120)),    # track 2.035 is nearer than 1.665
    ((500, 3600), (500, 3600)),      # a long strap already holds a landing
])
def test_reach_track_grows_least(span, landing):
    assert reach_track(R, *span, "m1_pitch", "m1_offset") == landing


PINS = [(name, port) for name in LOGIC for port in REG[name][0].inputs + REG[name][0].outputs]


def landings(box):
    """The mcon boxes centred on a met1 track and a vertical track that lie wholly inside BOX."""
    half = R.nm("mcon_size") // 2
    out = []
    for x in range(R.nm("vtrack_offset"), box.right, R.nm("vtrack_pitch")):
        for y in range(R.nm("m1_offset"), box.top, R.nm("m1_pitch")):
            mcon = kdb.Box(x - half, y - half, x + half, y + half)
            if box.contains(mcon.p1) and box.contains(mcon.p2):
                out.append(mcon)
    return out


@pytest.mark.parametrize("name, port", PINS)
def test_pin_holds_a_reachable_mcon_on_a_track_crossing(name, port):
    c = REG[name][1](R, name)
    pins = c.top.shapes(c.li("li1_pin"))
    at = [s.text_pos for s in pins.each() if s.is_text() and s.text_string == port][0]
    box = [s.box for s in pins.each() if s.is_box() and s.box.contains(at)][0]
    assert reach_track(R, box.left, box.right, "vtrack_pitch", "vtrack_offset") == (box.left, box.right)
    assert reach_track(R, box.bottom, box.top, "m1_pitch", "m1_offset") == (box.bottom, box.top)

    # keep a landing's met1 pad clear of the cell's own met1 (rails and jumpers) by m1.2
    met1 = region(c, "met1")
    along, across = R.nm("m1_enc_mcon_dir"), R.nm("m1_enc_mcon")
    clear = [m for m in landings(box)
             if (kdb.Region(m.enlarged(along, across)).sized(R.nm("m1_space") - 1) & met1).is_empty()]
    print(f"{name} {port}: pin {box}, {len(landings(box))} landings, {len(clear)} clear of met1")
    assert clear


def pin_box(c, port):
    """The li1 pin box that holds PORT's text."""
    pins = c.top.shapes(c.li("li1_pin"))
    at = [s.text_pos for s in pins.each() if s.is_text() and s.text_string == port][0]
    return [s.box for s in pins.each() if s.is_box() and s.box.contains(at)][0]


@pytest.mark.parametrize("name", [n for n in LOGIC if REG[n][0].kind == "logic"])
def test_no_two_pins_share_a_landing(name):
    circ, draw = REG[name]
    c = draw(R, name)
    ports = circ.inputs + circ.outputs
    held = {port: {(m.center().x, m.center().y) for m in landings(pin_box(c, port))} for port in ports}
    print(f"{name}: landings {dict((port, len(points)) for port, points in held.items())}")
    for i, port in enumerate(ports):
        for other in ports[i + 1:]:
            assert not held[port] & held[other], f"{port} and {other} share a landing"


def test_nand2_1_has_a_next_to_y_in_the_n_stack():
    c = REG["nand2_1"][1](R, "nand2_1")
    ndiff = region(c, "diff") & kdb.Region(kdb.Box(0, 0, c.width, R.nm("implant_split")))

    # find Y's contact column on the n-diffusion
    at = pin_box(c, "Y").center()
    y_net = [p for p in region(c, "li1").each() if p.bbox().contains(at) and p.inside(at)][0]
    y_licons = region(c, "licon1") & ndiff & kdb.Region(y_net)
    y_columns = {(p.bbox().left + p.bbox().right) // 2 for p in y_licons.each()}
    assert len(y_columns) == 1
    y_column, y_box = y_columns.pop(), y_licons.bbox()

    # find each input's gate by the poly under its pad's contact
    gate = {}
    for port in ("A", "B"):
        contact = region(c, "licon1") & kdb.Region(pin_box(c, port)) & region(c, "poly")
        poly = [p for p in region(c, "poly").each() if not (kdb.Region(p) & contact).is_empty()]
        assert len(poly) == 1
        gate[port] = (kdb.Region(poly[0]) & ndiff).bbox()

    # take the n-gate nearest Y's column, with no gate or contact between them
    n_gates = region(c, "poly") & ndiff
    nearest = min((p.bbox() for p in n_gates.each()), key=lambda b: abs((b.left + b.right) // 2 - y_column))
    if nearest.right <= y_box.left:
        between = kdb.Box(nearest.right, nearest.bottom, y_box.left, nearest.top)
    else:
        between = kdb.Box(y_box.right, nearest.bottom, nearest.left, nearest.top)
    print(f"nand2_1: Y column at x {y_column} nm, A gate {gate['A']}, B gate {gate['B']}")
    assert nearest == gate["A"]
    assert (n_gates & kdb.Region(between)).is_empty()
    assert (region(c, "licon1") & kdb.Region(between)).is_empty()


def test_uncontacted_column_keeps_the_gates_in_line():
    assert place_row(R, "cgugcgc", 300, 500)[1] == place_row(R, "cgcgcgc", 300, 500)[1]
    c = CellLayout(R, "t", 7)
    row = draw_row(c, "n", "cgugcgc", 300, 750, 500)
    licons = region(c, "licon1")
    columns = {(p.bbox().left + p.bbox().right) // 2 for p in licons.each()}
    assert row.bare == {1}
    assert columns == {x for i, x in enumerate(row.contacts) if i != 1}


def test_widen_takes_a_farther_track_when_the_nearest_leaves_the_room():
    # 1385..1555 grows least to track 1.68 (1595..1765), which the room refuses, and next to 1.2
    assert widen(R, 1385, 1555, (0, 3000)) == (1385, 1765)
    assert widen(R, 1385, 1555, (975, 1605)) == (1115, 1555)
    assert widen(R, 1385, 1555, (1120, 1605)) is None


@pytest.mark.parametrize("y, fails", [(495, False), (490, True), (3575, False), (3580, True)])
def test_jumper_keeps_m1_2_from_the_rails(y, fails):
    # 0.495 um is rail 0.24 + m1.2 0.14 + m1.4 0.03 + half an mcon 0.085
    c = CellLayout(R, "t", 3)
    if fails:
        with pytest.raises(ValueError, match="within m1.2 of a rail"):
            jumper(c, y, [300, 1100])
    else:
        jumper(c, y, [300, 1100])


@pytest.mark.parametrize("side, x, fails", [("left", 215, False), ("left", 210, True),
                                             ("right", 1225, False), ("right", 1230, True)])
def test_jumper_keeps_half_m1_2_from_the_side_edges(side, x, fails):
    # an mcon at 0.215 um has met1 from 0.215 - 0.085 - 0.06 = 0.07 um, half of m1.2
    c = CellLayout(R, "t", 3)
    xs = [x, 700] if side == "left" else [700, x]
    if fails:
        with pytest.raises(ValueError, match="side edge"):
            jumper(c, 925, xs)
    else:
        jumper(c, 925, xs)


@pytest.mark.parametrize("ntop, pbottom, fails", [
    (1575, 2180, False), (1580, 2180, True), (1510, 1995, False), (1510, 1990, True)])
def test_poly_strap_keeps_poly_4_from_the_rows(ntop, pbottom, fails):
    # the strap runs 1.65..1.92 um, and poly.4 is 0.075 um
    c = CellLayout(R, "t", 3)
    nrow, prow = Row("n", 760, ntop, 200), Row("p", pbottom, 3680, 200)
    if fails:
        with pytest.raises(ValueError, match="poly.4"):
            poly_strap(c, 300, 1100, nrow, prow)
    else:
        poly_strap(c, 300, 1100, nrow, prow)


def test_fit_fails_when_no_width_holds_the_cell():
    with pytest.raises(ValueError, match="no placement up to"):
        fit(R, "empty", 1000, lambda width, x0: None)
    assert fit(R, "t", 1000, lambda width, x0: width > 1440 or None)[0] == 4
