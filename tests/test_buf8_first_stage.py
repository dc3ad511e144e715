"""buf_8 first stage sweep: reading and choosing."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("buf8_first_stage", ROOT / "benches" / "buf8_first_stage.py")
sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sweep)

FITS = {1: True, 2: True, 3: True, 4: False}


def log(delays: dict[int, float], skip=None, garble=None) -> str:
    """A sweep log with DELAYS (ns, at the spine load) as rise and fall, the other load twice as slow."""
    lines = ["Circuit: buf_8 first stage sweep"]
    for k in sweep.K_SWEEP:
        for name in sweep.LOADS_FF:
            scale = 1 if name == sweep.CHOICE_LOAD else 2
            rise, fall = delays[k] * scale * 1.1e-9, delays[k] * scale * 0.9e-9
            line = f"RESULT k={k} load={name} rise={rise:.6g} fall={fall:.6g} x_low=1e-08 x_high=3.3"
            if (k, name) == skip:
                continue
            if (k, name) == garble:
                line = line.replace(f"fall={fall:.6g}", "fall=nan")
            lines.append(line)
    return "\n".join(lines + ["DONE"]) + "\n"


def choice(delays: dict[int, float]) -> tuple[int, int]:
    return sweep.choose(sweep.read_points(log(delays)), FITS)


def test_least_mean_delay_wins_in_either_order():
    rising = {1: 0.40, 2: 0.41, 3: 0.42, 4: 0.43}
    falling = {1: 0.43, 2: 0.42, 3: 0.41, 4: 0.44}
    print(f"rising: {choice(rising)}, falling: {choice(falling)}")
    assert choice(rising) == (1, 1)
    assert choice(falling) == (3, 3)


def test_best_k_past_the_bound_gives_way_and_is_named():
    got = choice({1: 0.50, 2: 0.45, 3: 0.42, 4: 0.40})
    print(f"chosen, best: {got}")
    assert got == (3, 4)


def test_points_read_back_in_ns():
    points = sweep.read_points(log({1: 0.5, 2: 0.4, 3: 0.3, 4: 0.2}))
    assert points[(2, sweep.CHOICE_LOAD)] == pytest.approx((0.44, 0.36))
    assert points[(2, "8x150")] == pytest.approx((0.88, 0.72))


def test_missing_result_line_fails():
    with pytest.raises(sweep.SweepError, match="no result line for k=3 load=spine"):
        sweep.read_points(log({1: 0.5, 2: 0.4, 3: 0.3, 4: 0.2}, skip=(3, "spine")))


def test_garbled_result_line_fails():
    with pytest.raises(sweep.SweepError, match="finite"):
        sweep.read_points(log({1: 0.5, 2: 0.4, 3: 0.3, 4: 0.2}, garble=(2, "8x150")))
    text = log({1: 0.5, 2: 0.4, 3: 0.3, 4: 0.2}).replace("RESULT k=4 load=spine", "RESULT k=4 spine")
    with pytest.raises(sweep.SweepError, match="cannot read"):
        sweep.read_points(text)


def test_failed_measure_and_unsettled_output_fail():
    text = log({1: 0.5, 2: 0.4, 3: 0.3, 4: 0.2})
    with pytest.raises(sweep.SweepError, match="ngspice reports"):
        sweep.read_points("Error: measure  fall3  :  failed!\n" + text)
    with pytest.raises(sweep.SweepError, match="window ends"):
        sweep.read_points(text.replace("x_high=3.3", "x_high=3.2", 1))
    with pytest.raises(sweep.SweepError, match="before DONE"):
        sweep.read_points(text.replace("DONE\n", ""))


def test_first_stage_sites_bound_the_sweep():
    sites = {k: sweep.sites_of(k) for k in sweep.K_SWEEP}
    print(sites)
    assert round(sites[3], 1) == 19.1 and round(sites[4], 1) == 20.7
