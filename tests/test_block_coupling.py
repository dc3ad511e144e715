"""Block coupling bench: nets, capacitors, runs and figures."""
import importlib.util
import sys
from pathlib import Path

import pytest

from edgetherm_hvgen.checks import coupling_hand as ch
from edgetherm_hvgen.checks.hand import HandError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "block_coupling"
spec = importlib.util.spec_from_file_location("block_coupling", ROOT / "benches" / "block_coupling.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)

SETUP = bench.Setup(3.3, 10e-6, 1e-12, 0.84, 0.5, -2.0283e-3, 1.5)
PORTS = ["A[2]", "A[1]", "A[0]", "EN", "V_SENSOR", "RING_EN", "F_CTAT", "F_PTAT", "VPWR", "VGND", "LVPWR"]


# nets and capacitors

def test_the_block_nets_are_those_between_its_instances():
    nets = bench.block_nets(CASES / "schematic.spice")
    print(sorted(nets))
    assert {"a0_buf", "sel[3]", "sel[0]", "A[0]", "V_SENSOR", "RING_EN", "F_PTAT"} <= nets
    assert not {"VPWR", "VGND", "LVPWR"} & nets


def test_only_the_routing_nets_count_and_a_net_inside_a_cell_does_not():
    own, total = bench.couplings(CASES / "extracted.spice", bench.block_nets(CASES / "schematic.spice"))
    assert own == {"a0_buf": pytest.approx(2.5e-16), "sel[3]": pytest.approx(0.5e-15)}
    assert total == pytest.approx(12e-15 + 5e-15 + 2.5e-16 + 0.5e-15 + 8.7e-16 + 0.3e-15)


def test_grounding_moves_the_routing_couplings_alone(tmp_path):
    out = tmp_path / "grounded.spice"
    moved = bench.grounded(CASES / "extracted.spice", bench.block_nets(CASES / "schematic.spice"), out)
    text = out.read_text()
    print(text)
    assert moved == 2
    assert "Cw3 V_SENSOR VGND 2.5e-16" in text and "Cw4 V_SENSOR VGND 0.5f" in text
    assert "Cw5 V_SENSOR xfrontend0_g 8.7e-16" in text and "Cw6 a0_buf VGND 1e-15" in text
    assert "Cw7 LVPWR V_SENSOR 0.3f" in text
    own, total = bench.couplings(out, bench.block_nets(CASES / "schematic.spice"))
    assert own == {} and total == pytest.approx(12e-15 + 5e-15 + 2.5e-16 + 0.5e-15 + 8.7e-16 + 0.3e-15)


@pytest.mark.parametrize("text, value", [("1f", 1e-15), ("2.5e-16", 2.5e-16), ("0.3fF", 0.3e-15), ("1p", 1e-12)])
def test_capacitances_are_read_with_their_suffix(text, value):
    assert bench.value_of(text) == pytest.approx(value)


def test_a_garbled_capacitance_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt sensor_select V_SENSOR\nC1 V_SENSOR a0 1.2x\n.ends\n")
    with pytest.raises(bench.BenchError, match="is not a number"):
        bench.couplings(path, {"a0"})


def test_a_netlist_with_no_parasitics_or_no_file_fails(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt sensor_select V_SENSOR\nX0 a b c d nfet\n.ends\n")
    with pytest.raises(bench.BenchError, match="no capacitor on V_SENSOR"):
        bench.couplings(path, {"a0"})
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.couplings(tmp_path / "none.spice", {"a0"})
    with pytest.raises(bench.BenchError, match="no such file"):
        bench.block_nets(tmp_path / "none.spice")


def test_the_fixture_connects_exactly_the_block_ports():
    assert bench.instance(PORTS) == \
        "xblock a2 a1 a0 en vsensor ring_en f_ctat f_ptat vpwr vgnd lvpwr sensor_select"
    with pytest.raises(bench.BenchError, match="connects exactly"):
        bench.instance(PORTS[1:])
    with pytest.raises(bench.BenchError, match="connects exactly"):
        bench.instance([p for p in PORTS if p != "LVPWR"])


def test_the_rings_are_off_and_lvpwr_is_the_rule_tables():
    text = bench.deck(SETUP, Path("/h.spice"), Path("/n.spice"), PORTS, tuple(bench.RUNS))
    assert "vring_en ring_en 0 dc 0\n" in text
    assert "vlvpwr lvpwr 0 dc 1.5\n" in text
    assert bench.setup_of(3.3).lvpwr_v == pytest.approx(1.5)


# the deck

def test_the_edges_come_once_in_one_direction_within_the_last_tenth():
    text = bench.deck(SETUP, Path("/h.spice"), Path("/n.spice"), PORTS, tuple(bench.RUNS))
    print(text)
    t = bench.timing(SETUP)
    assert 0.9 * SETUP.t_sample_s < t["toggle"] - t["t0"] < SETUP.t_sample_s
    up = text.index("echo RUN toggle_up")
    run = text[text.rindex("reset", 0, up) - 200:up]
    assert "alterparam a2_from=0" in run and "alterparam a2_to=1" in run and "alterparam a1_to=0" in run
    assert "alterparam a0_from=0" in run and "alterparam a0_to=1" in run
    down = text.index("echo RUN toggle_down")
    run = text[text.rindex("reset", 0, down) - 200:down]
    assert "alterparam a2_from=1" in run and "alterparam a2_to=0" in run and "alterparam a0_to=0" in run


def log(values, done=True):
    text = "".join(f"RUN {k}\nbc_vsample = {v}\nENDRUN\n" for k, v in values.items())
    return text + ("DONE\n" if done else "")


def test_the_runs_are_read():
    got = bench.read_runs(log({"toggle_up": 1.1, "toggle_down": 1.2}), bench.GROUNDED_RUNS)
    assert got == {"toggle_up": 1.1, "toggle_down": 1.2}


@pytest.mark.parametrize("text, match", [
    (log({"toggle_up": 1.1}), "expected"),
    (log({"toggle_up": 1.1, "toggle_down": 1.2}, done=False), "stopped before"),
    (log({"toggle_up": "1.1x", "toggle_down": 1.2}), "is not a number"),
    (log({"toggle_up": "nan", "toggle_down": 1.2}), "is nan"),
    ("RUN toggle_up\nENDRUN\nDONE\n", "no value of bc_vsample"),
    ("Error: measure bc_vsample failed!\n" + log({"toggle_up": 1.1, "toggle_down": 1.2}), "ngspice"),
])
def test_a_failed_or_garbled_log_fails(text, match):
    with pytest.raises(bench.BenchError, match=match):
        bench.read_runs(text, bench.GROUNDED_RUNS)


# figures

def plain(up=1.1005, down=1.0995, idle=1.1):
    return {"idle_up": idle, "toggle_up": up, "idle_down": idle, "toggle_down": down}


@pytest.mark.parametrize("up, down, error", [(1.1008, 1.0995, 0.8), (1.1005, 1.0992, -0.8)])
def test_the_larger_coupling_error_is_kept_with_its_sign_in_either_order(up, down, error):
    figs = bench.figures(plain(up, down), {"toggle_up": 1.1, "toggle_down": 1.1}, {"a0": 1e-15}, 10e-15, SETUP)
    assert figs["coupling_error_mv"] == pytest.approx(error)
    assert figs["coupling_error_c"] == pytest.approx(error / 2.0283)


def test_the_disturbance_holds_the_selection_switching():
    figs = bench.figures(plain(1.1005, 1.0998, idle=1.1001), {"toggle_up": 1.1003, "toggle_down": 1.1},
                         {"a0": 1e-15}, 10e-15, SETUP)
    assert figs["coupling_error_mv"] == pytest.approx(0.2)
    assert figs["disturbance_mv"] == pytest.approx(0.4)


def test_the_exposure_is_the_sum_of_magnitudes_over_c_total():
    figs = bench.figures(plain(), {"toggle_up": 1.1, "toggle_down": 1.1}, {"a0": 1e-15, "b": 2e-15}, 9e-15, SETUP)
    # 3 fF x 3.3 V / (1 pF + 9 fF) = 9.812 mV
    assert figs["exposure_mv"] == pytest.approx(3e-15 * 3.3 / 1.009e-12 * 1e3)
    assert figs["c_total_ff"] == pytest.approx(1009)


# the hand check

def test_the_hand_step_of_1ff_on_1pf_from_3v3():
    assert ch.hand_step_mv(1e-15, 1.004e-12, 3.3) == pytest.approx(3.2869, rel=1e-4)


@pytest.mark.parametrize("bench_mv, ok", [(3.287 * (1 - ch.COUPLING_REL * 0.99), True),
                                          (3.287 * (1 - ch.COUPLING_REL * 1.01), False),
                                          (3.287 * (1 + ch.COUPLING_REL * 1.01), False),
                                          (6.574, False), (1.6435, False), (-3.287, False)])
def test_the_coupling_bound_catches_a_factor_of_two_and_a_sign(bench_mv, ok):
    row = ch.judge_step("toggle_up_mv", 3.287, bench_mv)
    print(row.line())
    assert row.ok is ok


@pytest.mark.parametrize("args, match", [((0.0, 1e-12, 3.3), "give no step"), ((1e-12, 1e-12, 3.3), "give no step"),
                                         ((1e-15, float("nan"), 3.3), "not a finite number")])
def test_a_hand_step_that_cannot_be_worked_fails(args, match):
    with pytest.raises(HandError, match=match):
        ch.hand_step_mv(*args)
