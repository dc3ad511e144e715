"""Generator drawing tests."""
import klayout.db as kdb
import pytest

from edgetherm_hvgen.cells import registry
from edgetherm_hvgen.draw.route import reach_track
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


def test_inv_1_sizes_follow_the_declaration():
    circ, draw = REG["inv_1"]
    c = draw(R, "inv_1")
    gates = kdb.Region(c.top.begin_shapes_rec(c.li("poly"))) & kdb.Region(c.top.begin_shapes_rec(c.li("diff")))
    widths = sorted(p.bbox().height() for p in gates.each())
    lengths = {p.bbox().width() for p in gates.each()}
    assert widths == sorted(round(d.w_um * 1000) for d in circ.devices)
    assert lengths == {round(circ.devices[0].l_um * 1000)}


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


def test_inv_1_is_three_sites():
    c = REG["inv_1"][1](R, "inv_1")
    assert c.width == 3 * R.nm("site_width") == 1440


def test_tap_1_is_one_site():
    c = REG["tap_1"][1](R, "tap_1")
    assert c.width == R.nm("site_width")


@pytest.mark.parametrize("span, landing", [
    ((1620, 1950), (1580, 1950)),    # track 1.665 lies inside, the landing grows the bottom
    ((1700, 1900), (1580, 1900)),    # track 1.665 is nearer than 2.035
    ((1900, 2000), (1900, 2120)),    # track 2.035 is nearer than 1.665
    ((500, 3600), (500, 3600)),      # a long strap already holds a landing
])
def test_reach_track_grows_least(span, landing):
    assert reach_track(R, *span, "m1_pitch", "m1_offset") == landing


@pytest.mark.parametrize("name", ["A", "Y"])
def test_inv_1_pins_hold_an_mcon_on_a_track_crossing(name):
    c = REG["inv_1"][1](R, "inv_1")
    pins = c.top.shapes(c.li("li1_pin"))
    at = [s.text_pos for s in pins.each() if s.is_text() and s.text_string == name][0]
    box = [s.box for s in pins.each() if s.is_box() and s.box.contains(at)][0]
    assert reach_track(R, box.left, box.right, "vtrack_pitch", "vtrack_offset") == (box.left, box.right)
    assert reach_track(R, box.bottom, box.top, "m1_pitch", "m1_offset") == (box.bottom, box.top)
