"""Frontend Liberty hand check comparisons."""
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
from edgetherm_hvgen.checks import frontend_liberty as fl
from edgetherm_hvgen.checks import hand
from edgetherm_hvgen.checks.hand import HandError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LIB = CASES / "frontend_liberty.lib"
CAP_LOG = (CASES / "frontend_vsensor_cap.out").read_text()
LEAKAGE_LOG = (CASES / "frontend_leakage.out").read_text()
SCHEMATIC_LOG = (CASES / "frontend_leakage_schematic.out").read_text()
RUNNER = ROOT / "benches" / "hand" / "frontend_liberty_run.py"
VDD = 3.3
# the figures of tests/cases/frontend_liberty.lib
LIBERTY = {"v_sensor_rise_capacitance": 0.0087763, "v_sensor_fall_capacitance": 0.0087527,
           "sel_rise_capacitance": 0.00432509, "sel_fall_capacitance": 0.00431967,
           "leakage_sel0": 0.0120244, "leakage_sel1": 0.000341002}
# hand values that pass against LIBERTY
HAND = {"v_sensor_rise_capacitance": 0.0087756, "v_sensor_fall_capacitance": 0.0087756,
        "sel_rise_capacitance": 0.0033204, "sel_fall_capacitance": 0.0033204,
        "leakage_sel0": 0.0120, "leakage_sel1": 0.000342}
# the figures judged against a bound of their own, and SEL's on the Cox W L band
BOUNDED = [n for n in fl.FIGURES if not n.startswith("sel_")]
BANDED = [n for n in fl.FIGURES if n.startswith("sel_")]


def failed(rows) -> list[str]:
    return [r.name for r in rows if not r.ok]


def test_liberty_figures_are_read_from_v_sensor_and_by_when():
    print(f"reading {LIB}")
    assert fl.liberty_figures(hand.load_liberty(LIB)) == LIBERTY


def test_matching_values_pass():
    rows = fl.compare(HAND, LIBERTY)
    for r in rows:
        print(r.line())
    assert failed(rows) == []
    assert len(rows) == len(fl.FIGURES) + len(fl.PAIRS)


@pytest.mark.parametrize("name", BOUNDED)
def test_just_past_each_bound_fails_on_both_sides(name):
    value = HAND[name]
    bound = fl.bound_of(name, value)
    print(f"{name}: hand {value}, bound {bound}")
    for sign in (1, -1):
        assert fl.judge(name, value, value + sign * bound * 0.999).ok
        assert not fl.judge(name, value, value + sign * bound * 1.001).ok


@pytest.mark.parametrize("name", BANDED)
def test_sel_just_past_each_end_of_the_band_fails(name):
    value = HAND[name]
    low, high = hand.CAP_BAND
    print(f"{name}: Cox W L {value}, band {low} to {high}")
    assert fl.judge(name, value, value * low * 1.001).ok
    assert not fl.judge(name, value, value * low * 0.999).ok
    assert fl.judge(name, value, value * high * 0.999).ok
    assert not fl.judge(name, value, value * high * 1.001).ok


def test_sel_read_from_v_sensor_fails():
    wrong = dict(LIBERTY, sel_rise_capacitance=LIBERTY["v_sensor_rise_capacitance"])
    assert failed(fl.compare(HAND, wrong)) == ["sel_rise_capacitance"]


@pytest.mark.parametrize("name", list(fl.FIGURES))
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_liberty_doubled_or_halved_fails(name, factor):
    liberty = dict(LIBERTY, **{name: LIBERTY[name] * factor})
    rows = fl.compare(HAND, liberty)
    print(next(r.line() for r in rows if r.name == name))
    assert failed(rows) == [name]


def test_swapped_leakage_states_fail():
    swapped = dict(LIBERTY, leakage_sel0=LIBERTY["leakage_sel1"], leakage_sel1=LIBERTY["leakage_sel0"])
    assert failed(fl.compare(HAND, swapped)) == ["leakage_sel0", "leakage_sel1"]


def test_leakage_states_too_close_to_tell_fail():
    close = dict(HAND, leakage_sel1=HAND["leakage_sel0"] * 0.95)
    rows = fl.compare(close, dict(LIBERTY, leakage_sel1=close["leakage_sel1"]))
    assert failed(rows) == ["leakage_sel0/leakage_sel1"]


def test_rise_and_fall_are_each_judged_against_the_one_integral():
    # Rise and fall are one integral, so a swap of the two is no fault; each must still be compared.
    assert HAND["v_sensor_rise_capacitance"] == HAND["v_sensor_fall_capacitance"]
    rise_off = dict(LIBERTY, v_sensor_rise_capacitance=LIBERTY["v_sensor_rise_capacitance"] * 1.02)
    fall_off = dict(LIBERTY, v_sensor_fall_capacitance=LIBERTY["v_sensor_fall_capacitance"] * 0.98)
    assert failed(fl.compare(HAND, rise_off)) == ["v_sensor_rise_capacitance"]
    assert failed(fl.compare(HAND, fall_off)) == ["v_sensor_fall_capacitance"]


@pytest.mark.parametrize("name", BOUNDED)
def test_bound_rejects_a_factor_of_two(name):
    value = HAND[name]
    assert fl.bound_of(name, value) < 0.5 * value


@pytest.mark.parametrize("bad", [0.0, -1e-3])
def test_hand_value_that_is_not_positive_cannot_run(bad):
    with pytest.raises(HandError, match="not positive"):
        fl.judge("leakage_sel1", bad, LIBERTY["leakage_sel1"])


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, True])
def test_non_numbers_cannot_be_judged(bad):
    with pytest.raises(HandError, match="not a finite number"):
        fl.judge("leakage_sel0", HAND["leakage_sel0"], bad)
    with pytest.raises(HandError, match="not a finite number"):
        fl.judge("leakage_sel0", bad, LIBERTY["leakage_sel0"])


def test_liberty_value_of_zero_fails():
    assert not fl.judge("v_sensor_rise_capacitance", HAND["v_sensor_rise_capacitance"], 0.0).ok


def test_missing_figure_cannot_run():
    with pytest.raises(HandError, match="no Liberty value of leakage_sel1"):
        fl.compare(HAND, {k: v for k, v in LIBERTY.items() if k != "leakage_sel1"})
    with pytest.raises(HandError, match="no hand value of v_sensor_fall_capacitance"):
        fl.compare({k: v for k, v in HAND.items() if k != "v_sensor_fall_capacitance"}, LIBERTY)
    with pytest.raises(HandError, match="no bound"):
        fl.judge("sel_capacitance", 1.0, 1.0)
    with pytest.raises(HandError, match="no bound"):
        fl.bound_of("sel_rise_capacitance", 1.0)


# Liberty

def edited(tmp_path, old, new):
    text = LIB.read_text()
    assert old in text
    path = tmp_path / "x.lib"
    path.write_text(text.replace(old, new, 1))
    return hand.load_liberty(path)


@pytest.mark.parametrize("old, new, match", [
    ('cell ("edgetherm_hv__frontend_ss16")', 'cell ("edgetherm_hv__frontend_ss4")', "0 groups cell"),
    ('pin ("V_SENSOR")', 'pin ("VSENSOR")', "0 groups pin"),
    ("rise_capacitance : 0.0087763;", "", "no numeric rise_capacitance"),
    ("fall_capacitance : 0.0087527;", "fall_capacitance : x;", "no numeric fall_capacitance"),
    ('when : "!SEL";', 'when : "SEL";', "two leakage_power"),
    ('when : "!SEL";', 'when : "!S";', "no leakage_power when '!SEL'"),
    ('      when : "SEL";\n', "", "no leakage_power when 'SEL'"),
    ("value : 0.0120244;", "value : x;", "has no numeric value"),
    ("value : 0.000341002;", "value : nan;", "not a finite number"),
])
def test_missing_cell_pin_when_or_figure_cannot_run(tmp_path, old, new, match):
    lib = edited(tmp_path, old, new)
    with pytest.raises(HandError, match=match):
        fl.liberty_figures(lib)


def test_missing_or_garbled_liberty_cannot_run(tmp_path):
    with pytest.raises(HandError, match="no such Liberty"):
        hand.load_liberty(tmp_path / "none.lib")
    path = tmp_path / "x.lib"
    path.write_text(LIB.read_text().replace("leakage_power () {", "leakage_power (( {", 1))
    with pytest.raises(HandError):
        hand.load_liberty(path)


# capacitance deck and its integral

def test_cap_log_is_read_and_integrated():
    levels, caps = fl.read_cap_log(CAP_LOG, VDD)
    average = fl.swing_average(levels, [c * 1e12 for c in caps], VDD)
    print(f"{len(levels)} levels, C from {caps[0]:.6g} F to {caps[-1]:.6g} F, average {average:.6g} pF")
    assert len(levels) == fl.INTERVALS + 1
    assert average == pytest.approx(0.00877555, rel=1e-5)


@pytest.mark.parametrize("shape", ["constant", "linear", "cubic"])
def test_simpson_is_exact_up_to_a_cubic(shape):
    f = {"constant": lambda v: 8.0, "linear": lambda v: 8.0 + 0.6 * v,
         "cubic": lambda v: 8.0 + 0.1 * v - 0.2 * v * v + 0.05 * v ** 3}[shape]
    exact = {"constant": 8.0, "linear": 8.0 + 0.3 * VDD,
             "cubic": 8.0 + 0.05 * VDD - 0.2 * VDD ** 2 / 3 + 0.05 * VDD ** 3 / 4}[shape]
    levels = [VDD * k / fl.INTERVALS for k in range(fl.INTERVALS + 1)]
    assert fl.swing_average(levels, [f(v) for v in levels], VDD) == pytest.approx(exact, rel=1e-12)


def test_swing_that_is_not_the_even_split_cannot_run():
    levels = [VDD * k / 4 for k in range(5)]
    with pytest.raises(HandError, match="level 2"):
        fl.swing_average(levels[:2] + [1.7] + levels[3:], [8.0] * 5, VDD)
    with pytest.raises(HandError, match="odd number"):
        fl.swing_average(levels[:4], [8.0] * 4, VDD)
    with pytest.raises(HandError, match="odd number"):
        fl.swing_average(levels, [8.0] * 4, VDD)
    with pytest.raises(HandError, match="not positive"):
        fl.swing_average(levels, [8.0, 8.0, -1.0, 8.0, 8.0], VDD)
    with pytest.raises(HandError, match="vdd"):
        fl.swing_average(levels, [8.0] * 5, 0.0)


@pytest.mark.parametrize("old, new, match", [
    ("RESULT cap_16 8.65479E-15", "RESULT cap_16 ", "cannot read"),
    ("RESULT cap_16 8.65479E-15", "RESULT cap_16 8.6x", "not a number"),
    ("RESULT cap_16 8.65479E-15", "RESULT cap_16 nan", "not finite"),
    ("RESULT cap_16 8.65479E-15\n", "", "no result line for cap_16"),
    ("RESULT cap_16 8.65479E-15", "RESULT cap_16 8.65479E-15\nRESULT cap_16 8.6E-15", "twice"),
    ("RESULT cap_16 8.65479E-15", "Error: no such vector i(vsense)\nRESULT cap_16 8.65479E-15", "ngspice reports"),
    ("RESULT gate_16 3.3", "RESULT gate_16 0.2", "not settled at 3.3 V"),
    ("RESULT level_16 1.65", "RESULT level_16 1.7", "level 16"),
    ("RESULT cap_16 8.65479E-15", "RESULT cap_16 -8.65479E-15", "not positive"),
])
def test_garbled_or_failed_cap_log_cannot_run(old, new, match):
    assert old in CAP_LOG
    with pytest.raises(HandError, match=match):
        levels, caps = fl.read_cap_log(CAP_LOG.replace(old, new), VDD)
        fl.swing_average(levels, caps, VDD)


def test_empty_logs_cannot_run():
    with pytest.raises(HandError, match="no result line"):
        fl.read_cap_log("", VDD)
    with pytest.raises(HandError, match="no result line"):
        fl.read_leakage_log("", VDD)


# leakage deck

def test_leakage_log_is_read():
    assert fl.read_leakage_log(LEAKAGE_LOG, VDD) == {"leakage_sel0": 0.0120234, "leakage_sel1": 0.000341827}
    assert fl.read_leakage_log(SCHEMATIC_LOG, VDD) == {"leakage_sel0": 0.012815, "leakage_sel1": 0.00143472}


def test_schematic_miss_is_judged_and_never_gates():
    rows = fl.schematic_rows(fl.read_leakage_log(SCHEMATIC_LOG, VDD), LIBERTY)
    for r in rows:
        print(r.line())
    assert [r.name for r in rows] == ["leakage_sel0", "leakage_sel1"] and failed(rows) == [r.name for r in rows]
    with pytest.raises(HandError, match="no schematic or Liberty value of leakage_sel1"):
        fl.schematic_rows({"leakage_sel0": 0.0128}, LIBERTY)


@pytest.mark.parametrize("old, new, match", [
    ("RESULT leakage_sel1 0.000341827", "RESULT leakage_sel1 0.0014x", "not a number"),
    ("RESULT leakage_sel1 0.000341827\n", "", "no result line for leakage_sel1"),
    ("RESULT gate_sel0 3.3", "RESULT gate_sel0 2.79654E-11", "not settled at 3.3 V"),
    ("RESULT gate_sel1 2.79654E-11", "RESULT gate_sel1 3.3", "not settled at 0 V"),
    ("RESULT leakage_sel0 0.0120234", "Error: singular matrix\nRESULT leakage_sel0 0.0120234", "ngspice reports"),
    ("RESULT leakage_sel0 0.0120234", "RESULT leakage_sel2 0.0120234", "unexpected result"),
    ("RESULT leakage_sel0 0.0120234", "doAnalyses: iteration limit reached\nrun simulation(s) aborted\n"
                                     "RESULT leakage_sel0 0.0120234", "iteration limit"),
])
def test_garbled_or_failed_leakage_log_cannot_run(old, new, match):
    assert old in LEAKAGE_LOG
    with pytest.raises(HandError, match=match):
        fl.read_leakage_log(LEAKAGE_LOG.replace(old, new), VDD)


def test_leakage_deck_uses_the_characterisers_gmin():
    deck = (ROOT / "benches" / "hand" / "frontend_leakage.sp").read_text()
    gmins = re.findall(r"^option gmin=(\S+)$", deck, re.M)
    print(f"deck gmin {gmins}, characteriser {LEAKAGE_GMIN}")
    assert [float(g) for g in gmins] == [LEAKAGE_GMIN]


# runner, with a stand-in for ngspice that prints the case logs

def load_runner():
    spec = importlib.util.spec_from_file_location("frontend_liberty_run", RUNNER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def build_tree(tmp_path, lib_text=None) -> Path:
    """A build folder with the case Liberty and frontend_ss16's netlists, written by hand with SEL's two gates."""
    build = tmp_path / "build"
    (build / "lib").mkdir(parents=True)
    (build / "lib" / "edgetherm_hv__tt_025C_3v30.lib").write_text(lib_text or LIB.read_text())
    body = (f".subckt {fl.CELL} SEL VGND VPWR V_SENSOR\n"
            "X0 VGND SEL g VGND sky130_fd_pr__nfet_g5v0d10v5 w=0.75 l=0.5\n"
            "X2 VPWR SEL g VPWR sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5\n.ends\n")
    for folder, name in (("extracted", f"{fl.CELL}.spice"), ("cdl", f"{fl.CELL}.cdl")):
        (build / folder).mkdir()
        (build / folder / name).write_text(body)
    return build


def stand_in(tmp_path, monkeypatch, rc=0, cap_log=CAP_LOG, leakage_log=LEAKAGE_LOG,
             schematic_log=SCHEMATIC_LOG) -> None:
    """PDK_ROOT with a spinit and the kit's model file, and an ngspice on PATH that prints the case log of
    the run folder it is started in and exits RC."""
    combined = tmp_path / "pdk" / "sky130A" / "libs.tech" / "combined"
    (combined / "continuous").mkdir(parents=True)
    (combined / "spinit").write_text("set ngbehavior=hsa\n")
    (combined / "continuous" / "models_fet.spice").symlink_to(
        Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_fet.spice")
    for name, text in (("vsensor_cap", cap_log), ("leakage", leakage_log), ("leakage_schematic", schematic_log)):
        (tmp_path / f"{name}.log").write_text(text)
    exe = tmp_path / "bin" / "ngspice"
    exe.parent.mkdir()
    exe.write_text(f"#!{sys.executable}\nimport os, sys\n"
                   f"name = os.path.basename(os.getcwd()) + '.log'\n"
                   f"print(open({str(tmp_path)!r} + '/' + name).read(), end='')\nsys.exit({rc})\n")
    exe.chmod(exe.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{exe.parent}{os.pathsep}{os.environ['PATH']}")


def test_runner_passes_the_case_and_prints_the_schematic_miss(tmp_path, monkeypatch, capsys):
    stand_in(tmp_path, monkeypatch)
    assert load_runner().main(["--build", str(build_tree(tmp_path))]) == 0
    out = capsys.readouterr().out
    print(out)
    assert re.search(r"v_sensor_rise_capacitance .* ok$", out, re.M)
    assert re.search(r"sel_fall_capacitance .* ratio 1\.30.* ok$", out, re.M)
    assert re.search(r"^frontend-liberty: leakage_sel1 .* ok$", out, re.M)
    assert re.search(r"listed miss, schematic leakage_sel1 .* outside the bound$", out, re.M)
    assert "0 failures" in out


@pytest.mark.parametrize("old, new, name", [("value : 0.000341002;", "value : 0.000682004;", "leakage_sel1"),
                                            ("value : 0.0120244;", "value : 0.0060122;", "leakage_sel0")])
def test_runner_fails_a_liberty_leakage_off_by_two(tmp_path, monkeypatch, capsys, old, new, name):
    stand_in(tmp_path, monkeypatch)
    text = LIB.read_text()
    assert old in text
    assert load_runner().main(["--build", str(build_tree(tmp_path, text.replace(old, new)))]) == 1
    out = capsys.readouterr().out
    print(out)
    assert re.search(rf"^frontend-liberty: {name} .* FAIL$", out, re.M)


@pytest.mark.parametrize("case", ["no liberty", "no extracted netlist", "no schematic", "port order",
                                  "unknown corner", "no PDK_ROOT", "ngspice exits 1", "ngspice error line",
                                  "garbled result", "garbled schematic result"])
def test_runner_that_cannot_run_exits_2(tmp_path, monkeypatch, capsys, case):
    build = build_tree(tmp_path)
    args = ["--build", str(build)]
    stand_in(tmp_path, monkeypatch, rc=1 if case == "ngspice exits 1" else 0,
             cap_log=CAP_LOG.replace("RESULT cap_3 ", "RESULT cap_3 x") if case == "garbled result" else CAP_LOG,
             leakage_log=LEAKAGE_LOG + "Error: singular matrix\n" if case == "ngspice error line" else LEAKAGE_LOG,
             schematic_log=SCHEMATIC_LOG.replace("RESULT leakage_sel1 ", "RESULT leakage_sel1 x")
             if case == "garbled schematic result" else SCHEMATIC_LOG)
    if case == "no liberty":
        (build / "lib" / "edgetherm_hv__tt_025C_3v30.lib").unlink()
    elif case == "no extracted netlist":
        shutil.rmtree(build / "extracted")
    elif case == "no schematic":
        shutil.rmtree(build / "cdl")
    elif case == "port order":
        (build / "cdl" / f"{fl.CELL}.cdl").write_text(f".subckt {fl.CELL} SEL V_SENSOR VPWR VGND\n.ends\n")
    elif case == "unknown corner":
        args += ["--corner", "nokit_corner"]
    elif case == "no PDK_ROOT":
        monkeypatch.delenv("PDK_ROOT")
    assert load_runner().main(args) == 2
    err = capsys.readouterr().err
    print(err)
    assert "cannot run" in err


def test_make_hand_check_runs_the_frontend_liberty_check_after_inv_1():
    assert shutil.which("make"), "make is needed and missing"
    p = subprocess.run(["make", "-n", "-B", "hand-check"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    assert "benches/hand/frontend_liberty_run.py --build build --corner tt_025C_3v30" in p.stdout
    assert p.stdout.index("benches/hand/run.py") < p.stdout.index("frontend_liberty_run.py")
