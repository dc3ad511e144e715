"""Frontend unit finger study: reading and choosing."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("frontend_unit", ROOT / "benches" / "frontend_unit.py")
unit = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = unit
spec.loader.exec_module(unit)

# pfet_g5v0d10v5's bin bounds in the kit. A W or L on a bound lies in the bin above it, as ngspice chose.
W_EDGES = (0.42, 0.75, 1.0)
L_EDGES = (0.5, 0.6, 0.8, 1.0, 2.0)
SITE_UM2 = 0.48 * 4.07


def bin_of(w, l):
    wi = max(i for i, e in enumerate(W_EDGES[:-1]) if w >= e)
    li = max(i for i, e in enumerate(L_EDGES[:-1]) if l >= e)
    return unit.Bin(f"phv_model.{wi}{li}", W_EDGES[wi], W_EDGES[wi + 1], L_EDGES[li], L_EDGES[li + 1])


def grid(residual=None, base=0.5):
    """Every point of the sweep, each with residual BASE unless RESIDUAL names it."""
    residual = residual or {}
    points = []
    for w in unit.W_SWEEP:
        for l in unit.L_SWEEP:
            r = residual.get((w, l), base)
            points.append(unit.Point(w, l, bin_of(w, l), {"tt": -2.0, "ss": -2.01, "ff": -1.99}, 0.13, "ff",
                                     -r, "ss", 100.0, 1.1))
    return points


def stand_in(sites=None, default=20, no_fit=()):
    """An area function as the generator will have it, with SITES by (W, L) and ValueError for NO_FIT."""
    sites = sites or {}

    def folded_sites(r, fingers, w_um, l_um):
        assert fingers == unit.FINGERS and r is not None
        if (w_um, l_um) in no_fit:
            raise ValueError(f"a unit of W {w_um} L {l_um} does not fit")
        return sites.get((w_um, l_um), default)
    return folded_sites


def pick(tmp_path, monkeypatch, points, folded_sites):
    path = tmp_path / "points.csv"
    unit.write_points(path, points)
    monkeypatch.setattr(unit, "area_function", lambda: folded_sites)
    chosen, verdicts = unit.choose_from(path)
    print(f"chosen W {chosen.point.w_um} L {chosen.point.l_um}, residual {chosen.point.residual_c}")
    return chosen, {v.point.key: v for v in verdicts}


# choosing

def test_least_residual_wins_in_either_order(tmp_path, monkeypatch):
    a, b = (0.84, 1.3), (0.65, 0.9)
    chosen, _ = pick(tmp_path, monkeypatch, grid({a: 0.45, b: 0.47}), stand_in())
    assert chosen.point.key == a
    chosen, _ = pick(tmp_path, monkeypatch, grid({a: 0.47, b: 0.45}), stand_in())
    assert chosen.point.key == b


def test_equal_residuals_go_to_the_smaller_area(tmp_path, monkeypatch):
    a, b = (0.84, 1.3), (0.65, 0.9)
    chosen, _ = pick(tmp_path, monkeypatch, grid({a: 0.45, b: 0.45}), stand_in({a: 24, b: 22}))
    assert chosen.point.key == b


@pytest.mark.parametrize("edge", [(0.84, 0.8), (0.84, 0.6), (0.84, 0.5)])
def test_point_on_an_l_edge_is_rejected(tmp_path, monkeypatch, edge):
    chosen, verdicts = pick(tmp_path, monkeypatch, grid({edge: 0.42, (0.84, 1.3): 0.45}), stand_in())
    print(verdicts[edge].reason())
    assert chosen.point.key == (0.84, 1.3)
    assert not verdicts[edge].eligible and "L edge" in verdicts[edge].reason()


def test_point_on_a_w_edge_is_rejected(tmp_path, monkeypatch):
    points = grid({(0.84, 1.3): 0.42, (0.9, 1.3): 0.45})
    points = [unit.Point(p.w_um, p.l_um, unit.Bin("phv_model.x", 0.84, 1.0, 1.0, 2.0), p.slopes_mv_per_c,
                         p.nonlinearity_c, p.nonlinearity_corner, p.residual_c, p.residual_corner, p.residual_temp_c,
                         p.vsample_27_tt_v) if p.key == (0.84, 1.3) else p for p in points]
    chosen, verdicts = pick(tmp_path, monkeypatch, points, stand_in())
    assert chosen.point.key == (0.9, 1.3)
    assert "W edge" in verdicts[(0.84, 1.3)].reason()


def test_point_with_a_bad_neighbour_is_rejected(tmp_path, monkeypatch):
    # the neighbour L 1.5 is 0.11 C worse than the best point, and the next point's neighbours are 0.08 C worse
    best, next_best = (0.84, 1.3), (0.65, 0.9)
    residual = {best: 0.30, (0.84, 1.5): 0.41, (0.84, 1.1): 0.38, (0.8, 1.3): 0.38, (0.9, 1.3): 0.38}
    residual |= {next_best: 0.35, (0.6, 0.9): 0.43, (0.8, 0.9): 0.43, (0.65, 0.8): 0.43, (0.65, 1.1): 0.43}
    chosen, verdicts = pick(tmp_path, monkeypatch, grid(residual, base=0.6), stand_in())
    print(verdicts[best].reason())
    assert chosen.point.key == next_best
    assert verdicts[best].bad_neighbours == [(0.84, 1.5)]
    assert "neighbour W 0.84 L 1.5 not good" in verdicts[best].reason()


def test_neighbours_are_the_next_w_and_l_that_exist():
    points = {p.key: p for p in grid()}
    keys = set(points)
    assert unit.neighbours(points[(0.84, 1.3)], keys) == [(0.8, 1.3), (0.9, 1.3), (0.84, 1.1), (0.84, 1.5)]
    assert unit.neighbours(points[(0.5, 1.8)], keys) == [(0.6, 1.8), (0.5, 1.5)]


def test_point_over_50_um2_or_with_no_fit_is_rejected(tmp_path, monkeypatch):
    best, second, third = (0.84, 1.3), (0.9, 1.1), (0.65, 0.9)
    folded = stand_in({best: 26, second: 25}, no_fit=[third])
    chosen, verdicts = pick(tmp_path, monkeypatch, grid({best: 0.40, third: 0.42, second: 0.45}), folded)
    print(verdicts[best].reason(), "|", verdicts[third].reason())
    assert chosen.point.key == second and chosen.area_um2 == pytest.approx(25 * SITE_UM2)
    assert verdicts[best].area_um2 == pytest.approx(50.7936) and "over 50 um2" in verdicts[best].reason()
    assert verdicts[third].sites is None and "does not fit" in verdicts[third].reason()


def test_no_point_fitting_fails(tmp_path, monkeypatch):
    count = len(unit.W_SWEEP) * len(unit.L_SWEEP)
    with pytest.raises(unit.StudyError, match=f"no point can be chosen, 0 of {count} fit 50 um2"):
        pick(tmp_path, monkeypatch, grid(), stand_in(default=26))


def test_fitting_points_all_on_edges_fail(tmp_path, monkeypatch):
    sites = {(w, l): 20 for w in unit.W_SWEEP for l in (0.5, 0.6, 0.8)}
    count = len(unit.W_SWEEP) * len(unit.L_SWEEP)
    with pytest.raises(unit.StudyError, match=f"no point can be chosen, {len(sites)} of {count}"):
        pick(tmp_path, monkeypatch, grid(), stand_in(sites, default=30))


@pytest.mark.parametrize("sites", [0, 12.5, "20", True])
def test_garbled_area_fails(tmp_path, monkeypatch, sites):
    with pytest.raises(unit.StudyError, match="the area function gave"):
        pick(tmp_path, monkeypatch, grid(), stand_in(default=sites))


def test_missing_area_function_fails_with_a_clear_message(tmp_path, monkeypatch, capsys):
    path = tmp_path / "points.csv"
    unit.write_points(path, grid())
    monkeypatch.setattr(unit, "AREA_MODULE", "edgetherm_hvgen.analysis.linearity")
    assert unit.main(["choose", str(path)]) == 2
    err = capsys.readouterr().err
    print(err)
    assert "edgetherm_hvgen.analysis.linearity has no folded_sites(r, fingers, w_um, l_um) yet" in err
    monkeypatch.setattr(unit, "AREA_MODULE", "edgetherm_hvgen.no_such_module")
    with pytest.raises(unit.StudyError, match="cannot import"):
        unit.area_function()


def test_choose_command_writes_its_table(tmp_path, monkeypatch, capsys):
    path = tmp_path / "points.csv"
    unit.write_points(path, grid({(0.9, 1.3): 0.42}))
    monkeypatch.setattr(unit, "area_function", lambda: stand_in())
    assert unit.main(["choose", str(path)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "choose: chosen W 0.9 L 1.3 um, 20 sites 39.07 um2" in out
    rows = (tmp_path / "choice.csv").read_text().splitlines()
    assert len(rows) == len(unit.W_SWEEP) * len(unit.L_SWEEP) + 1
    assert "0.9,1.3,20,39.0720,-0.420000,eligible,1" in rows


# CSV

def test_points_read_back_from_their_csv(tmp_path):
    path = tmp_path / "points.csv"
    points = grid({(0.84, 0.5): 1.235})
    unit.write_points(path, points)
    back = unit.read_points(path)
    assert [p.key for p in back] == [p.key for p in points]
    p = next(p for p in back if p.key == (0.84, 0.5))
    assert p.residual_c == pytest.approx(-1.235) and p.edges() == ["L"] and p.bin.model == "phv_model.10"


@pytest.mark.parametrize("edit, match", [
    (lambda rows: rows[:20] + rows[21:], f"no row of W {unit.W_SWEEP[19 // len(unit.L_SWEEP)]} L {unit.L_SWEEP[19 % len(unit.L_SWEEP)]}"),
    (lambda rows: rows + [rows[5]], f":{len(unit.W_SWEEP) * len(unit.L_SWEEP) + 2}: W 0.5 L {unit.L_SWEEP[4]} twice"),
    (lambda rows: rows[:9] + [rows[9].replace("-2.000000", "x", 1)] + rows[10:], "slope_tt_mv_per_c = x is not a number"),
    (lambda rows: rows[:9] + [rows[9].replace("-2.000000", "nan", 1)] + rows[10:], "slope_tt_mv_per_c is nan"),
    (lambda rows: rows[:9] + [rows[9].rsplit(",", 3)[0]] + rows[10:], "does not have 16 fields"),
    (lambda rows: rows[:9] + [rows[9] + ",1"] + rows[10:], "does not have 16 fields"),
    (lambda rows: rows[:9] + [rows[9].replace(",ss,", ",sf,")] + rows[10:], "residual_corner 'sf'"),
    (lambda rows: [rows[0].replace("residual_c,", "residual,")] + rows[1:], "no column residual_c"),
])
def test_missing_or_garbled_csv_row_fails(tmp_path, edit, match):
    path = tmp_path / "points.csv"
    unit.write_points(path, grid())
    rows = path.read_text().splitlines()
    path.write_text("\n".join(edit(rows)) + "\n")
    with pytest.raises(unit.StudyError, match=match):
        unit.read_points(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(unit.StudyError, match="no such file"):
        unit.read_points(tmp_path / "points.csv")


# ngspice log

def log_of(vsample, temps=None, bin_lines=True, done=True, readback=None):
    """An ngspice log as the study's deck writes it."""
    temps = temps if temps is not None else unit.TEMPS
    readback = readback or {}
    text = "Circuit: * frontend unit study\n"
    for t in temps:
        text += (f"fu_vsample          =  {vsample(t):e}\nPOINT {t:g}\nfu_vsample = {vsample(t)!r}\n"
                 f"fu_temp = {float(readback.get(t, t))!r}\nENDPOINT\n")
    if bin_lines:
        text += ("BIN\n BSIM4v5 models (Berkeley Short Channel IGFET Model-4)\n      model      xp1:phv_model.39\n\n"
                 "       lmin                 1e-06\n       lmax                 2e-06\n"
                 "       wmin               7.5e-07\n       wmax                 1e-06\n\nENDBIN\n")
    return text + ("DONE\n" if done else "")


def line(t):
    return 1.2 - 2e-3 * (t - 27)


AT_40 = f"fu_vsample = {line(40)!r}\n"


def test_real_log_is_read():
    run = unit.read_run((CASES / "frontend_unit_tt.out").read_text(), "tt")
    print(run.bin, run.vsample[27.0])
    assert run.bin == unit.Bin("phv_model.42", 0.75, 1.0, 0.5, 0.6)
    assert run.vsample[0.0] == pytest.approx(1.068391) and run.vsample[27.0] == pytest.approx(1.01206)
    assert len(run.vsample) == 12


def test_synthetic_log_is_read():
    run = unit.read_run(log_of(line), "ss")
    assert run.corner == "ss" and run.bin.model == "phv_model.39"
    assert run.bin.l_lo == pytest.approx(1.0) and run.bin.w_lo == pytest.approx(0.75)
    assert run.vsample[100.0] == pytest.approx(line(100))


@pytest.mark.parametrize("text, match", [
    (log_of(line).replace(AT_40, ""), "40 C: no value of fu_vsample"),
    (log_of(line).replace(AT_40, "fu_vsample = 1.1a74\n"), "40 C: fu_vsample = 1.1a74 is not"),
    (log_of(line).replace(AT_40, "fu_vsample = inf\n"), "40 C: fu_vsample is inf"),
    (log_of(line).replace("POINT 40\n", "POINT forty\n"), "garbled line 'POINT forty'"),
    (log_of(line).replace("POINT 50\n", "POINT 40\n"), "40 C twice"),
    (log_of(line, temps=unit.TEMPS[:-1]), "expected"),
    (log_of(line, done=False), "stopped before its last line"),
    (log_of(line, bin_lines=False), "no model bin"),
    (log_of(line).replace("       wmax                 1e-06\n", ""), "no model bin"),
    ("Error: measure  fu_vsample  :  failed!\n" + log_of(line), "ngspice"),
    (log_of(line, readback={60: 27.0}), "the point at 60 C ran at 27 C"),
    (log_of(lambda t: line(t) + (0.03 if t == 70 else 0)), "does not fall from 60 to 70 C"),
])
def test_missing_or_garbled_result_line_fails(text, match):
    with pytest.raises(unit.StudyError, match=match):
        unit.read_run(text, "tt")


# figures and deck

def test_figures_of_three_straight_corners_worked_by_hand():
    # tt -2 mV/C is the stated TC. ff at -1.98 mV/C reads (0.99 - 1) x 73 = -0.73 C at 100 C, ss at -2.01
    # mV/C reads +0.365 C there, so ff at 100 C is the worst
    runs = {c: unit.read_run(log_of(lambda t, s=s: 1.2 + s * (t - 27)), c)
            for c, s in (("tt", -2e-3), ("ss", -2.01e-3), ("ff", -1.98e-3))}
    p = unit.summarise(0.84, 1.3, runs)
    print(unit.line_of(p))
    assert p.slopes_mv_per_c == pytest.approx({"tt": -2.0, "ss": -2.01, "ff": -1.98})
    assert (p.residual_corner, p.residual_temp_c) == ("ff", 100.0) and p.residual_c == pytest.approx(-0.73)
    assert p.nonlinearity_c == pytest.approx(0, abs=1e-9) and p.vsample_27_tt_v == pytest.approx(1.2)


def test_corners_in_different_bins_fail():
    runs = {c: unit.read_run(log_of(line), c) for c in unit.CORNERS}
    runs["ff"] = unit.read_run(log_of(line).replace("phv_model.39", "phv_model.40"), "ff")
    with pytest.raises(unit.StudyError, match="different model bins"):
        unit.summarise(0.84, 1.3, runs)


def test_deck_holds_the_point_and_a_step_by_count():
    s = unit.Setup("sky130_fd_pr__pfet_g5v0d10v5", 10e-6, 1e-12, 0.84, 0.5)
    text = unit.deck(s, Path("/kit/sky130.lib.spice"), "ss", 0.65, 1.3)
    print(text)
    assert ".lib /kit/sky130.lib.spice ss" in text
    assert "xp1 vgnd g vsensor vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.65 l=1.3 m=16" in text
    assert "xp2 vsensor g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5" in text
    assert "foreach t 0 10 20 30 40 50 60 70 80 90 100 27" in text
    assert "tran 1e-08 1.11e-05 0 1e-08" in text and "at=1.1e-05" in text
    assert "set num_threads=1" in text and "set rndseed=1" in text
    assert "showmod m.xp1.msky130_fd_pr__pfet_g5v0d10v5 : lmin lmax wmin wmax" in text
