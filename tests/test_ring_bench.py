"""Ring bench: deck, log reading and figures."""
import importlib.util
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

import pytest

from edgetherm_hvgen.analysis.ring import (DIRECTION, GRID, TEMPS, Point, RingError, figures, least_step,
                                           pair_ratios, steps_pct)

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)

CTAT, PTAT = bench.CELLS
LIMITS = tomllib.loads((ROOT / "signoff" / "edgetherm_hv.limits.toml").read_text())
CTAT_PORTS = ["EN", "VGND", "VNB", "VPB", "VPWR", "OUT"]
PTAT_PORTS = ["EN", "LVPWR", "VGND", "VNB", "VPB", "VPWR", "OUT"]


def ctat_freq(t):
    return 620e6 * (1 - 0.0016 * (t - 27))


def ptat_freq(t):
    return 48e6 * 1.045 ** ((t - 27) / 10)


def log_of(freq=ctat_freq, temps=TEMPS, done=True, vdd=3.3, skip=(), extra=""):
    """An ngspice log as the bench's deck writes it, one point a temperature of TEMPS."""
    text = "Circuit: ring bench\n"
    for t in temps:
        if t in skip:
            continue
        text += (f"t_first             =  1.0e-08\nPOINT {t:g}\nmeasured = {1 / freq(t)!r}\nout_low = -0.05\n"
                 f"out_high = {vdd + 0.05!r}\ntemp_read = {float(t)!r}\nrises = 12\ntries = 1\nENDPOINT\n")
    return text + extra + ("DONE\n" if done else "")


def plain(points):
    return {t: p for t, (p, _) in points.items()}


def row(name):
    (found,) = [r for r in LIMITS["spec"] if r["name"] == name]
    return found


def holds(name, value):
    r = row(name)
    return r.get("min", -float("inf")) <= value <= r.get("max", float("inf"))


# deck

def test_ports_are_connected_by_name_and_ro_ptat_alone_has_lvpwr():
    ctat, ptat = bench.setup_of(CTAT, 3.3), bench.setup_of(PTAT, 3.3)
    print(bench.instance(list(reversed(CTAT_PORTS)), ctat))
    assert bench.instance(CTAT_PORTS, ctat) == f"xdut en vgnd vgnd vpwr vpwr out {CTAT}"
    assert bench.instance(PTAT_PORTS, ptat) == f"xdut en lvpwr vgnd vgnd vpwr vpwr out {PTAT}"
    with pytest.raises(bench.BenchError, match="connects exactly"):
        bench.instance(PTAT_PORTS, ctat)
    with pytest.raises(bench.BenchError, match="connects exactly"):
        bench.instance(CTAT_PORTS, ptat)


def test_unknown_cell_fails():
    with pytest.raises(bench.BenchError, match="is not one of"):
        bench.setup_of("edgetherm_hv__nokit_ring", 3.3)


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.subckt_ports(tmp_path / "none.spice", CTAT)
    (tmp_path / "other.spice").write_text(".subckt nokit_cell A Y\n.ends\n")
    with pytest.raises(bench.BenchError, match="no subckt"):
        bench.subckt_ports(tmp_path / "other.spice", CTAT)


def test_deck_steps_by_a_share_of_the_period_in_one_thread():
    s = bench.setup_of(PTAT, 3.6)
    text = bench.deck(s, ".include /h.spice", PTAT_PORTS, "ff_n40C_3v60")
    print(text)
    assert f"foreach t {' '.join(f'{t:g}' for t in TEMPS)}" in text
    assert f"let step = $period / {bench.STEPS}" in text and "tran $step $stop 0 $step" in text
    assert f"repeat {bench.TRIES}" in text and "set num_threads=1" in text
    assert f"vlvpwr lvpwr 0 dc {s.lvpwr:g}" in text and "vpwr vpwr 0 dc 3.6" in text
    assert "vlvpwr" not in bench.deck(bench.setup_of(CTAT, 3.3), "", CTAT_PORTS, "tt")


# log

def test_clean_log_reads_every_point():
    points = bench.read_points(log_of())
    print(sorted(points))
    assert sorted(points) == sorted(float(t) for t in TEMPS)
    assert points[27.0][0].freq_hz == pytest.approx(620e6)


@pytest.mark.parametrize("case, text, message", [
    ("missing DONE", log_of(done=False), "stopped before its last point"),
    ("missing point", log_of(skip=(40,)), "expected"),
    ("error line", log_of(extra="Error: measure  t_last  when(WHEN) : out of interval\n"), "ngspice"),
    ("failed measure", log_of(extra="meas tran t_last failed!\n"), "ngspice"),
    ("empty log", "", "stopped before its last point"),
    ("garbled value", log_of().replace("out_low = -0.05", "out_low = nan", 1), "out_low"),
    ("word for a number", log_of().replace("out_low = -0.05", "out_low = low", 1), "not a number"),
    ("garbled point line", log_of().replace("POINT -40", "POINT minus40", 1), "garbled"),
    ("repeated point", log_of().replace("POINT -30", "POINT -40", 1), "twice"),
    ("missing field", log_of().replace("temp_read = -40.0\n", "", 1), "no value of temp_read"),
    ("negative period", log_of().replace(f"measured = {1 / ctat_freq(-40)!r}", "measured = -1e-09", 1),
     "not positive"),
])
def test_a_garbled_or_missing_log_fails(case, text, message):
    print(f"ring log: {case}")
    with pytest.raises(bench.BenchError, match=message):
        bench.read_points(text)


def test_missing_log_file_fails_the_pair(tmp_path):
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.read_csv(tmp_path / "ring.csv")
    (tmp_path / "ring.csv").write_text("temp_c,freq_mhz\n27,abc\n")
    with pytest.raises(bench.BenchError, match="not two numbers"):
        bench.read_csv(tmp_path / "ring.csv")


@pytest.mark.parametrize("off, fails", [(bench.TEMP_READ_C * 0.9, False), (bench.TEMP_READ_C * 1.1, True)])
def test_a_point_run_at_another_temperature_fails(off, fails):
    points = bench.read_points(log_of())
    point, values = points[27.0]
    points[27.0] = (point, values | {"temp_read": 27.0 + off})
    print(f"temperature read {off:g} C off")
    if fails:
        with pytest.raises(bench.BenchError, match="ran at"):
            bench.check_run(points)
    else:
        bench.check_run(points)


@pytest.mark.parametrize("rises, fails", [(bench.SETTLE + 1 + bench.CYCLES, False),
                                          (bench.SETTLE + bench.CYCLES, True)])
def test_a_point_with_too_few_edges_fails(rises, fails):
    points = bench.read_points(log_of())
    point, values = points[0.0]
    points[0.0] = (point, values | {"rises": rises})
    if fails:
        with pytest.raises(bench.BenchError, match="rising edges"):
            bench.check_run(points)
    else:
        bench.check_run(points)


# figures

def test_figures_of_a_falling_table():
    figs = figures(plain(bench.read_points(log_of())), DIRECTION["ro_ctat"], 3.3)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    assert figs["f_n40_mhz"] == pytest.approx(ctat_freq(-40) / 1e6)
    assert figs["f_27_mhz"] == pytest.approx(620)
    assert figs["f_low_mhz"] == pytest.approx(ctat_freq(100) / 1e6)
    assert figs["f_high_mhz"] == pytest.approx(ctat_freq(-40) / 1e6)
    assert figs["ratio_100_n40"] == pytest.approx(ctat_freq(100) / ctat_freq(-40))
    assert figs["swing_share"] == pytest.approx(3.4 / 3.3)
    assert figs["least_step_pct"] < 0


def test_the_steps_leave_out_27_c():
    points = plain(bench.read_points(log_of()))
    steps = [(a, b) for a, b, _ in steps_pct(points)]
    print(steps)
    assert len(steps) == len(GRID) - 1 and all(b - a == 10 for a, b in steps)


def test_a_falling_frequency_fails_the_rising_check():
    # ro_ptat's table with the step from 40 to 50 C falling by about 1 %
    def dip(t):
        return ptat_freq(t) * (0.947 if t >= 50 else 1.0)
    clean = figures(plain(bench.read_points(log_of(ptat_freq))), DIRECTION["ro_ptat"], 3.3)
    falling = figures(plain(bench.read_points(log_of(dip))), DIRECTION["ro_ptat"], 3.3)
    print(f"least step: clean {clean['least_step_pct']:+.3f} %, with a dip {falling['least_step_pct']:+.3f} %")
    assert falling["least_step_pct"] < 0
    assert holds("ro_ptat_least_step_pct", clean["least_step_pct"])
    assert not holds("ro_ptat_least_step_pct", falling["least_step_pct"])


def test_a_rising_frequency_fails_the_falling_check():
    rising = figures(plain(bench.read_points(log_of(ptat_freq))), DIRECTION["ro_ctat"], 3.3)
    print(f"ro_ctat rows on a rising table: ratio {rising['ratio_100_n40']:.3f}, step {rising['least_step_pct']:+.3f} %")
    assert not holds("ro_ctat_ratio_100_n40", rising["ratio_100_n40"])
    assert not holds("ro_ctat_least_step_pct", rising["least_step_pct"])


@pytest.mark.parametrize("direction", [1, -1])
def test_the_least_step_is_the_worst_in_either_order(direction):
    # two steps of unequal size, in both orders on the grid
    def table(first, second):
        f, out = 100.0, {}
        for t in GRID:
            out[float(t)] = Point(float(t), f, 0.0, 3.3)
            f *= 1 + direction * (first if t == -40 else second if t == 0 else 0.05)
        return out
    for first, second in ((0.01, 0.02), (0.02, 0.01)):
        a, b, pct = least_step(table(first, second), direction)
        print(f"direction {direction:+d}, steps {first}, {second}: least {pct:+.3f} % from {a:g} C")
        assert pct == pytest.approx(100 * direction * min(first, second))
    with pytest.raises(RingError, match="neither"):
        least_step(table(0.01, 0.02), 0)


def test_figures_fail_on_a_missing_or_garbled_point():
    points = plain(bench.read_points(log_of()))
    del points[100.0]
    with pytest.raises(RingError, match="expected"):
        figures(points, -1, 3.3)
    points = plain(bench.read_points(log_of()))
    points[27.0] = replace(points[27.0], freq_hz=0.0)
    with pytest.raises(RingError, match="not positive"):
        figures(points, -1, 3.3)


def test_pair_ratio_falls_and_fails_on_unlike_tables():
    ctat = {float(t): ctat_freq(t) for t in TEMPS}
    ptat = {float(t): ptat_freq(t) for t in TEMPS}
    ratios = pair_ratios(ctat, ptat)
    print({t: round(r, 3) for t, r in ratios.items()})
    temps = sorted(ratios)
    assert all(ratios[b] < ratios[a] for a, b in zip(temps, temps[1:]))
    del ptat[27.0]
    with pytest.raises(RingError, match="hold"):
        pair_ratios(ctat, ptat)


def test_pair_command_reads_two_tables(tmp_path, capsys):
    for name, freq in (("ctat", ctat_freq), ("ptat", ptat_freq)):
        points = bench.read_points(log_of(freq))
        bench.write_csv(tmp_path / f"{name}.csv", points)
    assert bench.main(["pair", str(tmp_path / "ctat.csv"), str(tmp_path / "ptat.csv")]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "the ratio falls over every step" in out and "ratio_27 = " in out
    assert bench.main(["pair", str(tmp_path / "ctat.csv"), str(tmp_path / "none.csv")]) == 2
