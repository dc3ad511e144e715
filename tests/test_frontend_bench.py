"""Frontend bench helpers."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)

TC = -2.071e-3


def log_of(points, done=True):
    """An ngspice log as the bench's deck writes it, from (temp, vsample, current A, first, second, temp read)."""
    text = "Circuit: frontend bench\n"
    for t, v, i, i1, i2, tr in points:
        text += (f"fe_vsample          =  {v:e}\nfe_temp             =  {tr:e}\n"
                 f"fe_current          =  {i:e} from=  1.2e-05 to=  1.6e-05\n"
                 f"POINT {t:g}\nfe_vsample = {v!r}\nfe_current = {i!r}\nfe_first = {i1!r}\nfe_second = {i2!r}\n"
                 f"fe_temp = {tr!r}\nENDPOINT\n")
    return text + ("DONE\n" if done else "")


def clean(current=lambda t: 0.16e-12):
    return [(t, 1.068 + TC * t, current(t), current(t), current(t), float(t)) for t in bench.TEMPS]


def test_stand_in_ports_are_read_and_connected_by_name():
    ports = bench.subckt_ports(CASES / "frontend_ss16_schematic.spice")
    assert ports == ["SEL", "V_SENSOR", "VPWR", "VGND"]
    assert bench.instance(["VGND", "VPWR", "V_SENSOR", "SEL"]) == "xdut vgnd vpwr port sel edgetherm_hv__frontend_ss16"


@pytest.mark.parametrize("ports", [["SEL", "V_SENSOR", "VPWR"], ["SEL", "V_SENSOR", "VPWR", "VGND", "VPB"],
                                   ["SEL", "V_SENSOR", "VPWR", "VPWR"]])
def test_missing_extra_or_repeated_port_fails(ports):
    with pytest.raises(bench.BenchError, match="connects exactly"):
        bench.instance(ports)


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.subckt_ports(tmp_path / "none.spice")
    (tmp_path / "other.spice").write_text(".subckt nokit_cell A Y\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subckt"):
        bench.subckt_ports(tmp_path / "other.spice")


def test_deck_loops_every_temperature_with_a_step_by_count():
    s = bench.Setup(bench.CELL, 3.3, 10e-6, 1e-12, 0.84, 0.5, TC)
    text = bench.deck(s, Path("/h.spice"), Path("/n.spice"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt")
    print(text)
    assert "foreach t 0 10 20 30 40 50 60 70 80 90 100 27" in text
    assert "xdut sel port vpwr vgnd edgetherm_hv__frontend_ss16" in text
    assert "tran 1e-08 1.6e-05 0 1e-08" in text and "set num_threads=1" in text
    assert bench.timing(s, 2000)["step"] == pytest.approx(5e-9)


def test_clean_log_is_read():
    points = bench.read_points(log_of(clean()))
    assert len(points) == 12
    assert points[27.0].current_pa == pytest.approx(0.16)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("POINT 50\n", "POINT 50\nError: measure fe_vsample failed!\n"), "ngspice"),
    (lambda t: t.replace("DONE\n", ""), "stopped before"),
    (lambda t: t.replace("fe_second = 1.6e-13\nfe_temp = 50.0\n", "fe_temp = 50.0\n"), "50 C: no value of fe_second"),
    (lambda t: t.replace("fe_first = 1.6e-13\nfe_second = 1.6e-13\nfe_temp = 60.0", "fe_first = nan\n"
                                                                                      "fe_second = 1.6e-13\nfe_temp = 60.0"),
     "60 C: fe_first is nan"),
    (lambda t: t.replace("POINT 70\n", "POINT 60\n"), "60 C twice"),
])
def test_failed_or_garbled_log_fails(edit, match):
    text = edit(log_of(clean()))
    assert text != log_of(clean())
    with pytest.raises(bench.BenchError, match=match):
        bench.read_points(text)


def test_missing_temperature_fails():
    with pytest.raises(bench.BenchError, match="expected"):
        bench.read_points(log_of(clean()[:-1]))


def test_temperature_that_did_not_take_fails():
    points = bench.read_points(log_of(clean()))
    bench.check_temperatures(points, TC)
    stuck = [(t, v, i, i1, i2, 25.0) for t, v, i, i1, i2, _ in clean()]
    with pytest.raises(bench.BenchError, match="ran at 25 C"):
        bench.check_temperatures(bench.read_points(log_of(stuck)), TC)


@pytest.mark.parametrize("ratio, ok", [(0.51, True), (0.49, False), (1.99, True), (2.01, False), (-1.0, False)])
def test_v_sensor_must_follow_the_stated_tc(ratio, ok):
    points = {float(t): bench.Point(t, 1.068 + TC * ratio * t, 0.16, 0.16, 0.16, t) for t in bench.TEMPS}
    if ok:
        bench.check_temperatures(points, TC)
    else:
        with pytest.raises(bench.BenchError, match="times the stated TC"):
            bench.check_temperatures(points, TC)


@pytest.mark.parametrize("second, settled", [(0.16 * 1.05 + 0.0009, True), (0.16 * 1.05 + 0.0011, False)])
def test_current_just_past_the_settle_limit_takes_the_larger_half(second, settled):
    points, notes = bench.settle({0.0: bench.Point(0, 1.0, 0.16, 0.16, second, 0)})
    print(notes)
    assert points[0.0].current_pa == (0.16 if settled else second)
    assert bool(notes) is not settled


@pytest.mark.parametrize("first, second", [(-9076.0, -6307.0), (-6307.0, -9076.0)])
def test_unsettled_current_keeps_the_larger_magnitude_in_both_orders(first, second):
    points, notes = bench.settle({100.0: bench.Point(100, 1.0, (first + second) / 2, first, second, 100)})
    assert points[100.0].current_pa == -9076.0 and "not settled" in notes[0]


@pytest.mark.parametrize("currents, worst", [
    ({0: -0.5, 100: 0.3}, (0, -0.5)), ({100: 0.3, 0: -0.5}, (0, -0.5)),
    ({0: -0.3, 100: 0.5}, (100, 0.5)), ({100: 0.5, 0: -0.3}, (100, 0.5)),
])
def test_worst_current_keeps_its_sign_in_either_order(currents, worst):
    points = {float(t): bench.Point(t, 1.0, i, i, i, t) for t, i in currents.items()}
    w = bench.worst_current(points)
    assert (w.temp_c, w.current_pa) == worst


def setup(vdd=3.3, sv=0.16):
    return bench.Setup(bench.CELL, vdd, 10e-6, 1e-12, 0.84, 0.5, TC, sv)


def test_figures_and_csv(tmp_path):
    current = {0: -0.2e-12, 100: 0.9e-12}
    points = bench.read_points(log_of(clean(lambda t: current.get(t, 0.1e-12))))
    figs, res, corrected = bench.figures(points, setup(), points[27.0].vsample_v)
    print(figs)
    assert figs["slope_mv_per_c"] == pytest.approx(-2.071)
    assert figs["residual_c"] == pytest.approx(0, abs=1e-9) and figs["r2"] == pytest.approx(1)
    assert figs["deselected_current_pa"] == pytest.approx(0.9)
    assert figs["residual_supply_c"] == pytest.approx(0, abs=1e-9) and figs["supply_shift_27_v"] == 0
    bench.write_csv(tmp_path / "frontend.csv", points, res, corrected)
    lines = (tmp_path / "frontend.csv").read_text().splitlines()
    assert lines[0] == "temp_c,vsample_v,deselected_current_pa,residual_c,residual_supply_c" and len(lines) == 13


# the supply correction

def shifted(vdd, sv=0.16, error_at=None):
    """A part read at VDD whose voltages follow VPWR by SV from a trim at 3.3 V, with ERROR_AT {temp: C} of
    reading error added."""
    error_at = error_at or {}
    rows = [(t, 1.068 + TC * t + sv * (vdd - 3.3) + TC * error_at.get(t, 0.0), 1e-13, 1e-13, 1e-13, float(t))
            for t in bench.TEMPS]
    return bench.read_points(log_of(rows))


@pytest.mark.parametrize("vdd", [3.0, 3.6])
def test_a_part_that_follows_the_stored_coefficient_reads_true(vdd):
    points = shifted(vdd)
    figs, _, corrected = bench.figures(points, setup(vdd), 1.068 + TC * 27)
    print(f"{vdd} V: {figs}")
    assert figs["residual_supply_c"] == pytest.approx(0, abs=1e-9)
    assert figs["supply_shift_27_v"] == pytest.approx(0.16 * (vdd - 3.3))
    # with no correction, 0.3 V at 0.16 V/V reads 48 mV / 2.071 mV/C = 23.2 C wrong
    assert figs["residual_no_correction_c"] == pytest.approx(0.16 * 0.3 / 2.071e-3)


@pytest.mark.parametrize("errors, worst", [({0: 0.5, 100: -0.8}, 0.8), ({0: -0.8, 100: 0.5}, 0.8),
                                           ({10: 0.3, 90: 0.2}, 0.3), ({10: 0.2, 90: 0.3}, 0.3)])
def test_the_worst_supply_error_over_temperature_in_either_order(errors, worst):
    figs, _, corrected = bench.figures(shifted(3.0, error_at=errors), setup(3.0), 1.068 + TC * 27)
    assert figs["residual_supply_c"] == pytest.approx(worst)
    assert corrected[0.0] == pytest.approx(errors.get(0, 0.0))


@pytest.mark.parametrize("vdd, other", [(3.0, 3.6), (3.6, 3.0)])
def test_a_part_off_the_coefficient_errs_at_one_supply_and_not_the_other(vdd, other):
    # a part whose V_SENSOR moves 0.17 V/V reads 0.01 x 0.3 V / TC wrong at VDD, and a stored 0.16 V/V
    # that matches it at OTHER reads true there
    near, _, _ = bench.figures(shifted(other, sv=0.16), setup(other), 1.068 + TC * 27)
    far, _, _ = bench.figures(shifted(vdd, sv=0.17), setup(vdd), 1.068 + TC * 27)
    assert near["residual_supply_c"] == pytest.approx(0, abs=1e-9)
    assert far["residual_supply_c"] == pytest.approx(0.01 * 0.3 / 2.071e-3)


def test_a_residual_just_past_the_supply_limit_reads_past_it():
    import tomllib
    rows = tomllib.loads((ROOT / "signoff" / "edgetherm_hv.limits.toml").read_text())["spec"]
    limit = next(r["max"] for r in rows if r["name"] == "residual_supply_c")
    for error, past in ((limit * 0.999, False), (limit * 1.001, True)):
        figs, _, _ = bench.figures(shifted(3.6, error_at={100: error}), setup(3.6), 1.068 + TC * 27)
        print(f"error {error} C reads {figs['residual_supply_c']} C against {limit} C")
        assert (figs["residual_supply_c"] > limit) is past


def test_the_deck_trims_at_3v3_in_the_same_session_below_and_above_it():
    for vdd in (3.0, 3.6):
        text = bench.deck(setup(vdd), Path("/h.spice"), Path("/n.spice"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt")
        assert f".param vpwr_run={vdd:g}" in text and "vpwr vpwr 0 dc {vpwr_run}" in text
        trim = text.index("alterparam vpwr_run=3.3")
        assert text.index("end\n") < trim < text.index("echo DONE")
        assert "reset\noption temp=27\n" in text[trim:]


def test_the_deck_at_3v3_has_no_trim_run():
    text = bench.deck(setup(3.3), Path("/h.spice"), Path("/n.spice"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt")
    assert "alterparam" not in text and "TRIM" not in text


def trim_log(value="1.158176", temp="27", blocks=1):
    return log_of(clean()) + ("TRIM\nfe_trim_vsample = " + value + "\nfe_trim_temp = " + temp + "\nENDTRIM\n") * blocks


def test_the_trim_run_is_read():
    assert bench.read_trim(trim_log()) == pytest.approx(1.158176)


@pytest.mark.parametrize("text, match", [(trim_log(blocks=0), "0 trim reference runs"),
                                         (trim_log(blocks=2), "2 trim reference runs"),
                                         (trim_log(value="1.1x"), "is not a number"),
                                         (trim_log(value="nan"), "no value of fe_trim_vsample"),
                                         (trim_log(temp="25"), "ran at 25 C")])
def test_a_missing_or_garbled_trim_run_fails(text, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.read_trim(text)


def test_a_missing_supply_coefficient_or_vpwr_fails():
    from edgetherm_hvgen.analysis.calibration import CalibrationError, supply_residuals
    with pytest.raises(CalibrationError, match="VPWR"):
        supply_residuals([(27.0, 1.1)], 1.1, TC, 0.16, None)
    with pytest.raises(CalibrationError, match="supply coefficient"):
        supply_residuals([(27.0, 1.1)], 1.1, TC, float("nan"), 3.0)


def test_bench_without_signoff_environment_cannot_run(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"):
        monkeypatch.delenv(k, raising=False)
    assert bench.main([]) == 2
    assert "SIGNOFF_DIR" in capsys.readouterr().err


@pytest.mark.parametrize("cell, key", [("edgetherm_hv__frontend_ss16", "tc_frontend_ss16_mv_per_c"),
                                       ("edgetherm_hv__frontend_ss4", "tc_frontend_ss4_mv_per_c")])
def test_each_frontend_type_is_trimmed_with_its_own_tc(cell, key):
    from edgetherm_hvgen.rules import load
    s = bench.setup_of(3.3, cell=cell)
    print(f"{cell}: stated TC {s.tc_v_per_c * 1e3} mV/C")
    assert s.cell == cell and s.tc_v_per_c == pytest.approx(load().frontend(key) * 1e-3)
    text = bench.deck(s, Path("/h.spice"), Path("/n.spice"), ["SEL", "V_SENSOR", "VPWR", "VGND"], "tt")
    assert f"xdut sel port vpwr vgnd {cell}" in text


def test_a_frontend_type_with_no_stated_tc_cannot_run():
    from edgetherm_hvgen.rules import RuleError
    with pytest.raises(RuleError, match="tc_frontend_nokit_mv_per_c"):
        bench.setup_of(3.3, cell="edgetherm_hv__frontend_nokit")
