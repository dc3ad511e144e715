"""Tie cell Liberty hand check comparisons."""
import importlib.util
import math
import os
import re
import shutil
import stat
import subprocess
import sys
from pathlib import Path

import pytest

from edgetherm_hvgen.characterise.decks import LEAKAGE_GMIN
from edgetherm_hvgen.checks import conb_liberty as cl
from edgetherm_hvgen.checks import hand
from edgetherm_hvgen.checks.hand import HandError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIB = CASES / "conb_liberty.lib"
LEAKAGE_LOG = (CASES / "conb_leakage.out").read_text()
RUNNER = ROOT / "benches" / "hand" / "conb_liberty_run.py"
VDD = 3.3
FLOOR = cl.LEAKAGE_FLOOR_A * VDD * 1e9
# the figures of tests/cases/conb_liberty.lib and the hand value of tests/cases/conb_leakage.out
LIBERTY = {"leakage_power": 0.0, "cell_leakage_power": 0.0}
HAND = 1.83187e-07
# a hand value well above the floor, where the relative bound rules, as inv_1's leakage with A low
ABOVE = 0.0118377


def failed(rows) -> list[str]:
    return [r.name for r in rows if not r.ok]


def test_liberty_figures_are_read_from_the_one_leakage_state():
    print(f"reading {LIB}")
    assert cl.liberty_figures(hand.load_liberty(LIB)) == LIBERTY


def test_matching_values_pass():
    rows = cl.compare(HAND, LIBERTY, VDD)
    for r in rows:
        print(r.line())
    assert failed(rows) == [] and len(rows) == len(cl.FIGURES)


@pytest.mark.parametrize("hand_value", [ABOVE, HAND, 0.0])
def test_just_past_the_bound_fails_on_both_sides(hand_value):
    bound = cl.bound_of(hand_value, VDD)
    print(f"hand {hand_value} nW, bound {bound} nW")
    for sign in (1, -1):
        assert cl.judge("leakage_power", hand_value, hand_value + sign * bound * 0.999, VDD).ok
        assert not cl.judge("leakage_power", hand_value, hand_value + sign * bound * 1.001, VDD).ok


@pytest.mark.parametrize("name", list(cl.FIGURES))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_liberty_doubled_or_halved_fails(name, factor):
    liberty = dict(LIBERTY, **{n: ABOVE for n in cl.FIGURES})
    liberty[name] = ABOVE * factor
    rows = cl.compare(ABOVE, liberty, VDD)
    print(next(r.line() for r in rows if r.name == name))
    assert failed(rows) == [name]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_is_caught_from_twice_the_floor(factor):
    # under twice the floor, half of the hand value lies within the floor, so only a doubled value fails
    for hand_value, caught in ((2.01 * FLOOR, True), (1.01 * FLOOR, factor == 2.0), (0.99 * FLOOR, False)):
        row = cl.judge("leakage_power", hand_value, hand_value * factor, VDD)
        print(f"hand {hand_value:.4g} nW, Liberty x {factor}: {row.line()}")
        assert row.ok is not caught


def test_inv_1_leakage_in_the_tie_cell_fails():
    rows = cl.compare(HAND, {n: ABOVE for n in cl.FIGURES}, VDD)
    assert failed(rows) == list(cl.FIGURES)


def test_floor_is_a_femtoamp_at_vdd_and_under_inv_1_with_a_high():
    assert cl.floor_nw(VDD) == pytest.approx(3.3e-6)
    assert cl.floor_nw(VDD) < 3.13707e-05 / 2


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, True])
def test_non_numbers_cannot_be_judged(bad):
    with pytest.raises(HandError, match="not a finite number"):
        cl.judge("leakage_power", HAND, bad, VDD)
    with pytest.raises(HandError, match="not a finite number"):
        cl.judge("leakage_power", bad, 0.0, VDD)


def test_current_into_vpwr_cannot_be_judged():
    cl.judge("leakage_power", -0.99 * FLOOR, 0.0, VDD)
    with pytest.raises(HandError, match="current into VPWR"):
        cl.judge("leakage_power", -1.01 * FLOOR, 0.0, VDD)


def test_missing_figure_or_bad_vdd_cannot_run():
    with pytest.raises(HandError, match="no Liberty value of cell_leakage_power"):
        cl.compare(HAND, {"leakage_power": 0.0}, VDD)
    with pytest.raises(HandError, match="no bound"):
        cl.judge("leakage", HAND, 0.0, VDD)
    with pytest.raises(HandError, match="vdd"):
        cl.bound_of(HAND, 0.0)


# Liberty

def edited(tmp_path, old, new):
    text = LIB.read_text()
    assert old in text
    path = tmp_path / "x.lib"
    path.write_text(text.replace(old, new, 1))
    return hand.load_liberty(path)


@pytest.mark.parametrize("old, new, match", [
    ('cell ("edgetherm_hv__conb_1")', 'cell ("edgetherm_hv__conb_2")', "0 groups cell"),
    ("      value : 0;\n    }", '      value : 0;\n      when : "HI";\n    }', "no leakage_power when ''"),
    ("    leakage_power () {\n      value : 0;\n    }\n", "", "0 leakage_power groups"),
    ("    leakage_power () {\n      value : 0;\n    }\n",
     "    leakage_power () {\n      value : 0;\n    }\n    leakage_power () {\n      value : 0;\n    }\n",
     "2 leakage_power groups"),
    ("value : 0;", "value : x;", "has no numeric value"),
    ("value : 0;", "value : nan;", "not a finite number"),
    ("cell_leakage_power : 0;", "", "no numeric cell_leakage_power"),
    ("cell_leakage_power : 0;", "cell_leakage_power : zero;", "no numeric cell_leakage_power"),
])
def test_missing_cell_state_or_figure_cannot_run(tmp_path, old, new, match):
    lib = edited(tmp_path, old, new)
    with pytest.raises(HandError, match=match):
        cl.liberty_figures(lib)


def test_missing_or_garbled_liberty_cannot_run(tmp_path):
    with pytest.raises(HandError, match="no such Liberty"):
        hand.load_liberty(tmp_path / "none.lib")
    path = tmp_path / "x.lib"
    path.write_text(LIB.read_text().replace("leakage_power () {", "leakage_power (( {", 1))
    with pytest.raises(HandError):
        hand.load_liberty(path)


# leakage deck

def test_leakage_log_is_read():
    assert cl.read_leakage_log(LEAKAGE_LOG, VDD) == HAND


@pytest.mark.parametrize("old, new, match", [
    ("RESULT leakage 1.83187E-07", "RESULT leakage 1.8x", "not a number"),
    ("RESULT leakage 1.83187E-07", "RESULT leakage nan", "not finite"),
    ("RESULT leakage 1.83187E-07\n", "", "no result line for leakage"),
    ("RESULT leakage 1.83187E-07", "RESULT leakage 1.83187E-07\nRESULT leakage 0", "twice"),
    ("RESULT leakage 1.83187E-07", "RESULT leak 1.83187E-07", "unexpected result"),
    ("RESULT hi 3.3", "RESULT hi 3.2", "not settled at 3.3 V"),
    ("RESULT lo 5.30687E-17", "RESULT lo 0.04", "not settled at 0 V"),
    ("RESULT leakage 1.83187E-07", "Error: singular matrix\nRESULT leakage 1.83187E-07", "ngspice reports"),
    ("RESULT leakage 1.83187E-07", "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
                                   "RESULT leakage 1.83187E-07", "iteration limit"),
])
def test_garbled_or_failed_leakage_log_cannot_run(old, new, match):
    assert old in LEAKAGE_LOG
    with pytest.raises(HandError, match=re.escape(match)):
        cl.read_leakage_log(LEAKAGE_LOG.replace(old, new), VDD)


def test_empty_log_cannot_run():
    with pytest.raises(HandError, match="no result line"):
        cl.read_leakage_log("", VDD)


def test_leakage_deck_uses_the_characterisers_gmin():
    deck = (ROOT / "benches" / "hand" / "conb_1_leakage.sp").read_text()
    gmins = re.findall(r"^option gmin=(\S+)$", deck, re.M)
    print(f"deck gmin {gmins}, characteriser {LEAKAGE_GMIN}")
    assert [float(g) for g in gmins] == [LEAKAGE_GMIN]


# runner, with a stand-in for ngspice that prints the case log

def load_runner():
    spec = importlib.util.spec_from_file_location("conb_liberty_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_tree(tmp_path, lib_text=None) -> Path:
    """A build folder with the case Liberty and conb_1's netlist, written by hand with its two devices."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "edgetherm_hv__tt_025C_3v30.lib").write_text(lib_text or LIB.read_text())
    (build / "extracted").mkdir()
    (build / "extracted" / f"{cl.CELL}.spice").write_text(
        f".subckt {cl.CELL} HI LO VGND VNB VPB VPWR\n"
        "X0 VPWR LO HI VPB sky130_fd_pr__pfet_g5v0d10v5 w=0.58 l=0.5\n"
        "X1 LO HI VGND VNB sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=0.5\n.ends\n")
    return build


def stand_in(tmp_path, monkeypatch, rc=0, log=LEAKAGE_LOG) -> None:
    """PDK_ROOT with a spinit, and an ngspice on PATH that prints LOG and exits RC."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "spinit").write_text("set ngbehavior=hsa\n")
    (tmp_path / "case.log").write_text(log)
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(f"#!{sys.executable}\nimport sys\n"
                   f"print(open({str(tmp_path / 'case.log')!r}).read(), end='')\nsys.exit({rc})\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")


def test_runner_passes_the_case(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch)
    assert load_runner().main(["--build", str(build_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"^conb-liberty: leakage_power .* ok$", out, re.M)
    assert re.search(r"^conb-liberty: cell_leakage_power .* ok$", out, re.M)
    assert "info: leakage at gmin 1e-21" in out and "0 failures" in out


def test_runner_fails_inv_1_leakage_in_the_tie_cell(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch)
    text = LIB.read_text().replace("value : 0;", "value : 0.0118377;", 1)
    assert load_runner().main(["--build", str(build_tree(tmp_path, text))]) == 1
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"^conb-liberty: leakage_power .* FAIL$", out, re.M)


@pytest.mark.parametrize("case", ["no liberty", "garbled liberty", "no netlist", "port order", "unknown corner",
                                  "no PDK_ROOT", "ngspice exits 1", "ngspice error line", "garbled result",
                                  "missing result"])
def test_runner_that_cannot_run_exits_2(tmp_path, monkeypatch, capsys, case):
    build = build_tree(tmp_path)
    args = ["--build", str(build)]
    log = {"ngspice error line": LEAKAGE_LOG + "Error: singular matrix\n",
           "garbled result": LEAKAGE_LOG.replace("RESULT leakage ", "RESULT leakage x"),
           "missing result": LEAKAGE_LOG.replace("RESULT lo ", "RESULT low ")}.get(case, LEAKAGE_LOG)
    stand_in(tmp_path, monkeypatch, rc=1 if case == "ngspice exits 1" else 0, log=log)
    lib = build / "lib" / "edgetherm_hv__tt_025C_3v30.lib"
    if case == "no liberty":
        lib.unlink()
    elif case == "garbled liberty":
        lib.write_text(lib.read_text().replace("cell_leakage_power : 0;", "cell_leakage_power : 0", 1))
    elif case == "no netlist":
        shutil.rmtree(build / "extracted")
    elif case == "port order":
        (build / "extracted" / f"{cl.CELL}.spice").write_text(f".subckt {cl.CELL} LO HI VGND VNB VPB VPWR\n.ends\n")
    elif case == "unknown corner":
        args += ["--corner", "nokit_corner"]
    elif case == "no PDK_ROOT":
        monkeypatch.delenv("PDK_ROOT")
    assert load_runner().main(args) == 2
    err = capsys.readouterr().err
    print(err)
    assert "cannot run" in err


def test_make_hand_check_runs_the_conb_check_after_the_frontend():
    assert shutil.which("make"), "make is needed and missing"
    p = subprocess.run(["make", "-n", "-B", "hand-check"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    assert "benches/hand/conb_liberty_run.py --build build --corner tt_025C_3v30" in p.stdout
    assert p.stdout.index("frontend_liberty_run.py") < p.stdout.index("conb_liberty_run.py")
    assert p.stdout.index("conb_liberty_run.py") < p.stdout.index("edgetherm_hvgen.checks.drive")
