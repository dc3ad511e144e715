"""Template check tests."""
from __future__ import annotations

import random
import re

import pytest

from cases.template_cases import CASES, diff_box, draw, move_edge, pin_edge_at_landing, strip_box, write
from edgetherm_hvgen.cells import registry
from edgetherm_hvgen.checks import template
from edgetherm_hvgen.checks.template import check_cell, main
from edgetherm_hvgen.rules import DEFAULT, load


@pytest.fixture(scope="module")
def rules():
    return load()


@pytest.mark.parametrize("case", CASES, ids=[c.name for c in CASES])
def test_case(rules, case, tmp_path):
    fails = check_cell(rules, case.make(rules, tmp_path))
    print(f"{case.name}: expect {case.fails or 'pass'}")
    for f in fails:
        print(f"  {f}")
    if case.fails is None:
        assert fails == []
    else:
        assert any(f.startswith(f"{case.fails}: ") for f in fails), fails


def test_pin_message_names_pin_and_shortfall(rules, tmp_path):
    c = draw(rules, "inv_1")
    pin_edge_at_landing("A", "top", 1)(c)
    fails = [f for f in check_cell(rules, write(c, tmp_path)) if f.startswith("pin: ")]
    print("\n".join(fails))
    assert len(fails) == 1 and fails[0].startswith("pin: A ")
    assert f"mcon_size {rules.nm('mcon_size') * rules.dbu:.3f} um mcon" in fails[0]

    # expect the uncovered part of the landing to be one grid step tall and one mcon wide
    gap = re.search(r"lies off the pin over x ([-0-9.]+)\.\.([-0-9.]+), y ([-0-9.]+)\.\.([-0-9.]+) um$", fails[0])
    x0, x1, y0, y1 = map(float, gap.groups())
    assert round(y1 - y0, 3) == rules.grid
    assert round(x1 - x0, 3) == round(rules.nm("mcon_size") * rules.dbu, 3)


def _fails_of(rules, tmp_path, name, prefix):
    """The failures of the case NAME that start with PREFIX."""
    case = next(c for c in CASES if c.name == name)
    fails = [f for f in check_cell(rules, case.make(rules, tmp_path)) if f.startswith(prefix)]
    print(f"{name}:")
    for f in fails:
        print(f"  {f}")
    return fails


def _island_fails(rules, tmp_path, name):
    return _fails_of(rules, tmp_path, name, "frontend island: ")


def test_island_under_island_bottom_names_its_bottom(rules, tmp_path):
    # frontends mirrored about VGND keep nwell.8 between islands only from island_bottom up
    fails = _island_fails(rules, tmp_path, "frontend_ss16 drawn with its island one step under island_bottom, "
                                           "mirrored about VGND")
    bottom = rules.nm("island_bottom") - round(rules.grid / rules.dbu)
    assert len(fails) == 1
    assert re.fullmatch(rf"frontend island: x [0-9.]+\.\.[0-9.]+, y {bottom * rules.dbu:.3f}\.\.1\.850 um starts at "
                        rf"y {bottom * rules.dbu:.3f} um, under island_bottom 1\.000 um", fails[0]), fails[0]


def test_island_drawn_without_island_space_names_its_side(rules, tmp_path):
    # drawn with no island_space, the island keeps only island_side_inset from the left edge
    fails = _island_fails(rules, tmp_path, "frontend_ss16 drawn with no island_space")
    assert any("from the left edge, under half of island_space 2.000 um" in f for f in fails)


def test_island_one_step_short_of_island_space_names_the_width(rules, tmp_path):
    # two frontends side by side leave a notch of the cell width less the island's width between islands
    fails = _island_fails(rules, tmp_path, "frontend_ss16 with its island one step inside half of island_space "
                                           "from both side edges")
    widths = [re.fullmatch(r"frontend island: cell width ([0-9.]+) um is under the island's width ([0-9.]+) um "
                           r"plus island_space 2\.000 um", f) for f in fails]
    (width,) = [m for m in widths if m]
    assert round(float(width.group(1)) - float(width.group(2)), 3) == round(2.0 - 2 * rules.grid, 3)
    assert any("from the left edge, under half of island_space" in f for f in fails)
    assert any("from the right edge, under half of island_space" in f for f in fails)


def _enclosure_fails(rules, tmp_path, name):
    return _fails_of(rules, tmp_path, name, "hvi: encloses ")


def test_tap_one_step_inside_hvi_enc_difftap_names_the_strip(rules, tmp_path):
    # the p-tap strip's bottom edge at y -0.085 lies 0.175 um inside hvi, one grid step short of difftap.22
    fails = _enclosure_fails(rules, tmp_path, "tap_1 hvi bottom one step inside hvi_enc_difftap")
    assert fails == ["hvi: encloses tap by 0.175 um along its edge at x 0.000..0.480, y -0.085..-0.085 um, "
                     "under hvi_enc_difftap 0.180 um"]


def test_tap_at_hvi_enc_difftap_passes_it(rules, tmp_path):
    assert _enclosure_fails(rules, tmp_path, "tap_1 hvi bottom one step under hvi_bottom") == []
    assert _enclosure_fails(rules, tmp_path, "clean tap_1") == []


def test_frontend_with_hvi_from_the_strip_bottom_fails_enclosure(rules, tmp_path):
    # hvi drawn from ptap_bottom leaves the strip's bottom edge on hvi's own edge, enclosed by 0
    fails = _enclosure_fails(rules, tmp_path, "frontend_ss16 drawn with hvi_bottom at ptap_bottom")
    assert fails == ["hvi: encloses tap by 0.000 um along its edge at x 0.000..12.000, y -0.085..-0.085 um, "
                     "under hvi_enc_difftap 0.180 um"]


def test_diffusion_one_step_inside_hvi_enc_difftap_fails(rules, tmp_path):
    fails = _enclosure_fails(rules, tmp_path, "inv_1 hvi left edge one step inside hvi_enc_difftap of its "
                                              "diffusion")
    assert fails and all(f.startswith("hvi: encloses diff by 0.175 um along its edge at x ") for f in fails)
    assert _enclosure_fails(rules, tmp_path, "inv_1 hvi left edge at hvi_enc_difftap of its diffusion") == []


def test_tap_outside_hvi_fails(rules, tmp_path):
    fails = _fails_of(rules, tmp_path, "tap_1 hvi bottom above the p-tap strip's bottom", "hvi: tap outside ")
    assert fails == ["hvi: tap outside hvi at x 0.000..0.480, y -0.085..-0.080 um"]


def _clean(rules, tmp_path):
    return [write(draw(rules, cell), tmp_path) for cell in ("inv_1", "tap_1")]


def test_command_passes_clean_cells(rules, tmp_path, capsys):
    assert main([str(p) for p in _clean(rules, tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "PASS edgetherm_hv__inv_1", "PASS edgetherm_hv__tap_1", "template-check: 2 cells, 0 failed"]


def test_command_fails_one_faulty_cell(rules, tmp_path, capsys):
    tap = write(draw(rules, "tap_1"), tmp_path)
    c = draw(rules, "inv_1")
    move_edge(c, "nwell", "bottom", -c.grid)
    bad = write(c, tmp_path)
    assert main([str(bad), str(tap)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("FAIL edgetherm_hv__inv_1: nwell: ")
    assert out[-2:] == ["PASS edgetherm_hv__tap_1", "template-check: 2 cells, 1 failed"]


def test_fill_1_is_of_kind_fill(rules):
    kind = registry()["fill_1"][0].kind
    print(f"fill_1: registry kind {kind}, template kinds {', '.join(template.KINDS)}")
    assert kind == "fill" and kind in template.KINDS


def test_command_fails_fill_with_diffusion_or_a_tap(rules, tmp_path, capsys):
    paths = [write(draw(rules, "fill_1"), tmp_path)]
    for folder, edit in (("diff", diff_box("ndiff_floor", "ndiff_top")), ("tap", strip_box("ntap_bottom", "ntap_top"))):
        c = draw(rules, "fill_1")
        edit(c)
        (tmp_path / folder).mkdir()
        paths.append(write(c, tmp_path / folder))
    assert main([str(p) for p in paths]) == 1
    out = capsys.readouterr().out.splitlines()
    print("\n".join(out))
    assert out[0] == "PASS edgetherm_hv__fill_1"
    assert out[1].startswith("FAIL edgetherm_hv__fill_1: diffusion: a fill cell carries diffusion")
    assert out[2].startswith("FAIL edgetherm_hv__fill_1: taps: a fill cell carries tap shapes")
    assert out[-1] == "template-check: 3 cells, 2 failed"


def test_command_fails_missing_gds(tmp_path, capsys):
    assert main([str(tmp_path / "edgetherm_hv__inv_1.gds")]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("FAIL edgetherm_hv__inv_1: gds: ")
    assert out[-1] == "template-check: 1 cells, 1 failed"


@pytest.mark.parametrize("table", ["missing", "random bytes", "garbled key"])
def test_command_fails_bad_rule_table(rules, tmp_path, capsys, table):
    gds = _clean(rules, tmp_path)
    path = tmp_path / "sky130_hv.toml"
    if table == "random bytes":
        path.write_bytes(random.Random(30).randbytes(2048))
    elif table == "garbled key":
        text, n = re.subn(r"^(row_height\s*=\s*\{\s*um\s*=\s*)([0-9.]+)", r'\1"\2"', DEFAULT.read_text(),
                          flags=re.M)
        assert n == 1
        path.write_text(text)
    assert main(["--rules", str(path)] + [str(p) for p in gds]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line.split(": ")[0:2] for line in out[:-1]] == [
        ["FAIL edgetherm_hv__inv_1", "rules"], ["FAIL edgetherm_hv__tap_1", "rules"]]
    assert out[-1] == "template-check: 2 cells, 2 failed"


def test_command_fails_empty_band(rules, tmp_path, capsys):
    gds = _clean(rules, tmp_path)
    path = tmp_path / "sky130_hv.toml"
    bottom = rules.data["template"]["hvntm_bottom"]["um"]
    top = rules.data["template"]["hvntm_top"]["um"]
    text, n = re.subn(r"^(hvntm_bottom\s*=\s*\{\s*um\s*=\s*)([-0-9.]+)", rf"\g<1>{round(top + bottom, 3)}",
                      DEFAULT.read_text(), flags=re.M)
    assert n == 1
    path.write_text(text)
    assert main(["--rules", str(path)] + [str(p) for p in gds]) == 1
    out = capsys.readouterr().out.splitlines()
    print("\n".join(out))
    assert any(line.startswith("FAIL edgetherm_hv__inv_1: rules: hvntm_bottom, hvntm_top give an empty box")
               for line in out)
    assert out[-1] == "template-check: 2 cells, 2 failed"


def test_command_fails_crash(rules, tmp_path, capsys, monkeypatch):
    def crash(c, out):
        raise RuntimeError("crash")
    monkeypatch.setattr(template, "ITEMS", template.ITEMS + (crash,))
    assert main([str(p) for p in _clean(rules, tmp_path)]) == 1
    out = capsys.readouterr().out.splitlines()
    print("\n".join(out))
    assert out == ["FAIL edgetherm_hv__inv_1: check: could not run: RuntimeError: crash",
                   "FAIL edgetherm_hv__tap_1: check: could not run: RuntimeError: crash",
                   "template-check: 2 cells, 2 failed"]
