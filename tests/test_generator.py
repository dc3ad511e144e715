"""Every registered cell draws from the rule table, and its drawing labels exactly its CIRCUIT's ports."""
import klayout.db as kdb
import pytest

from edgetherm_hvgen.cells import registry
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
        inv.SIZES["inv_1"]["wn"] = 0.79   # ndiff_top - ndiff_bottom is 0.78 um
        with pytest.raises(ValueError, match="does not fit the template"):
            inv.draw(R, "inv_1")
        inv.SIZES["inv_1"]["wn"] = 0.78
        inv.draw(R, "inv_1")
    finally:
        inv.SIZES["inv_1"].update(old)
