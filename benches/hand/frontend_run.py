#!/usr/bin/env python3
"""Frontend hand checks."""
from __future__ import annotations

import argparse
import csv
import importlib.util
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.checks.frontend_hand import (HandError, hold_current_pa, judge_current,  # noqa: E402
                                                  judge_nonlinearity, judge_reading, judge_residual, judge_slope,
                                                  judge_supply_coefficient, nonlinearity_by_hand, read_printed)
from edgetherm_hvgen.modelcards import COMBINED, ModelError, section_cards  # noqa: E402
from edgetherm_hvgen.rules import RuleError  # noqa: E402

spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)
spec = importlib.util.spec_from_file_location("linear_window", ROOT / "benches" / "linear_window.py")
study = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = study
spec.loader.exec_module(study)

LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
# wrapper nodes of the hand decks
WRAPPER = {"SEL": "sel", "V_SENSOR": "vsensor", "VPWR": "vpwr", "VGND": "vgnd"}
FIGURES = ("slope_mv_per_c", "r2", "nonlinearity_c", "residual_c", "vsample_27_v", "deselected_current_pa")
ENDS = (0.0, 100.0)
THREE = (0.0, 27.0, 100.0)
# At 0.16 pA the hold moves V_SENSOR by about 140 uV between thold/10 and thold, far above the printed
# digits, and at the spec's 2.90 pA by 2.6 mV, little enough that the current stays put.
THOLD_S = 1e-3
# run the bench's own deck once with the maximum step halved, to show t_sample / 1000 is fine enough
HALVED_STEPS = 2 * bench.STEPS
# The linear window study is pinned at the t_sample fault's point, the first sweep point past the window's
# upper end, at the corner that fails there
WINDOW_CORNER = "ff_n40C_3v60"
WINDOW_T_SAMPLE_US = 215.4
# The supply coefficient is stored at tt and 27 C, and the corrected reading is worked out by hand at the
# two supplies of the residual_supply_c rows
SUPPLY_CORNER = "tt_025C_3v30"
SUPPLIES = (3.0, 3.6)


def corners() -> dict[str, dict]:
    """Every corner of the limits file, with the VPWR at which signoff runs the frontend bench there."""
    data = tomllib.loads(LIMITS.read_text())
    rows = [r for r in data.get("spec", []) if str(r.get("figure", "")).startswith("frontend.")
            and str(r["figure"]).removeprefix("frontend.") in FIGURES and "samples" not in r]
    at = {r.get("at", {}).get("vdd") for r in rows}
    if len(at) != 1:
        raise HandError(f"{LIMITS}: the frontend rows run at VPWR {sorted(at, key=str)}, expected one value")
    vdd = at.pop()
    return {c["name"]: dict(c, bench_vdd=c["vdd"] if vdd is None else vdd) for c in data.get("corner", [])}


def run_spice(folder: Path, deck: str) -> str:
    """Copy DECK from benches/hand into FOLDER and start ngspice on it; the process and its open log."""
    shutil.copy(HERE / deck, folder / deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log = open(folder / deck.replace(".sp", ".log"), "w")
    print(f"frontend-hand: running ngspice on {deck} in {folder}")
    return subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=env), log


def finish(proc, log, folder: Path, deck: str, names: tuple[str, ...]) -> dict[str, float]:
    rc = proc.wait()
    log.close()
    path = folder / deck.replace(".sp", ".log")
    if rc != 0:
        raise HandError(f"ngspice exited {rc} on {deck}; see {path}")
    try:
        return read_printed(path.read_text(errors="replace"), names)
    except HandError as e:
        raise HandError(f"{path}: {e}") from None


def point_file(folder: Path, cards: list[str], netlist: Path, wrapper: str, temp: float, params: dict) -> None:
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "point.sp").write_text(
        "* models, cell and point, written by benches/hand/frontend_run.py\n" + "\n".join(cards) + "\n"
        f".include {netlist}\n.subckt frontend_dut sel vsensor vpwr vgnd\n{wrapper}\n.ends\n.temp {temp:g}\n"
        + "".join(f".param {k} = {v:.9g}\n" for k, v in params.items()))


def read_table(path: Path) -> dict[float, dict[str, float]]:
    """The bench's frontend.csv by temperature."""
    if not path.is_file():
        raise HandError(f"{path}: no such file")
    with open(path, newline="") as f:
        try:
            return {float(r["temp_c"]): {k: float(v) for k, v in r.items()} for r in csv.DictReader(f)}
        except (KeyError, TypeError, ValueError) as e:
            raise HandError(f"{path}: garbled row ({e})") from None


def run_bench(folder: Path, name: str, corner: dict, vdd: float, cards: list[str], netlist: Path,
              names: tuple[str, ...]) -> tuple[dict[str, float], dict[float, dict[str, float]]]:
    """Run benches/frontend.py in FOLDER as signoff would, at VDD; its printed NAMES and its CSV."""
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(f"* {name}, written by benches/hand/frontend_run.py\n" + "\n".join(cards)
                      + f"\n.option seed=1\n.temp {corner['temp']}\n.param vdd={vdd:g}\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_CORNER=name, SIGNOFF_PROCESS=corner["process"], SIGNOFF_VDD=f"{vdd:g}",
               SIGNOFF_TEMP=f"{corner['temp']:g}", SIGNOFF_SEED="")
    print(f"frontend-hand: running benches/frontend.py at {name} and VPWR {vdd:g} V in {folder}")
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "frontend.py")], env=env, capture_output=True,
                          text=True)
    (folder / "stdout.txt").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise HandError(f"the bench exited {done.returncode}: {done.stderr.strip()}")
    return read_printed(done.stdout, names), read_table(folder / "frontend.csv")


def check_corner(name: str, corner: dict, netlist: Path, build: Path, pdk_root: Path) -> list:
    run = build / "hand" / "frontend" / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    vdd = float(corner["bench_vdd"])
    s = bench.setup_of(vdd)
    cards = section_cards(pdk_root / COMBINED, corner["process"])
    ports = bench.subckt_ports(netlist)
    wrapper = bench.instance(ports, name="xcell", nodes=WRAPPER)

    # run the bench as signoff would
    figs, table = run_bench(run / "bench", name, corner, vdd, cards, netlist, FIGURES)
    header = run / "bench" / "header.spice"
    missing = [t for t in (*THREE, *ENDS) if t not in table]
    if missing:
        raise HandError(f"the bench's CSV has no row at {missing} C")
    worst_temp = max(table, key=lambda t: abs(table[t]["deselected_current_pa"]))

    # start the separate runs at 0 C and 100 C, and the hold at the worst temperature
    sample = {"vdd": vdd, "tsample": s.t_sample_s, "tstep": s.t_sample_s / bench.STEPS, "csample": s.c_sample_f,
              "p2w": s.p2_w_um, "p2l": s.p2_l_um}
    jobs = {}
    for t in ENDS:
        folder = run / f"sample_{t:g}C"
        point_file(folder, cards, netlist, wrapper, t, sample)
        jobs[t] = (folder, *run_spice(folder, "frontend_sample.sp"))
    hold_folder = run / f"hold_{worst_temp:g}C"
    point_file(hold_folder, cards, netlist, wrapper, worst_temp,
               {"vdd": vdd, "vstart": table[worst_temp]["vsample_v"], "thold": THOLD_S, "csample": s.c_sample_f})
    hold_job = run_spice(hold_folder, "frontend_hold.sp")

    # run the bench's deck at 27 C with the maximum step halved
    print(f"frontend-hand: running the bench's deck at 27 C with {HALVED_STEPS} steps a t_sample")
    halved = bench.deck(s, header, netlist, ports, name, temps=(27,), steps=HALVED_STEPS)
    try:
        halved_point = bench.read_points(bench.run_ngspice(run / "halved_step", "frontend", halved), temps=(27,))[27.0]
    except bench.BenchError as e:
        raise HandError(f"halved-step run: {e}") from None

    # collect the separate runs
    ends = {}
    for t, (folder, proc, log) in jobs.items():
        got = finish(proc, log, folder, "frontend_sample.sp", ("hand_vsample", "hand_temp"))
        if abs(got["hand_temp"] - t) > bench.TEMP_READ_C:
            raise HandError(f"{folder}: the run at {t:g} C ran at {got['hand_temp']:g} C")
        ends[t] = got["hand_vsample"]
    held = finish(*hold_job, hold_folder, "frontend_hold.sp", ("hand_first_uv", "hand_last_uv"))
    hold_pa = hold_current_pa(held["hand_first_uv"] * 1e-6, held["hand_last_uv"] * 1e-6, 0.9 * THOLD_S, s.c_sample_f)
    print(f"frontend-hand: hold at {worst_temp:g} C from {table[worst_temp]['vsample_v']:.6f} V: V_SENSOR "
          f"{held['hand_first_uv']:+.4f} uV at {THOLD_S / 10 * 1e3:g} ms, {held['hand_last_uv']:+.4f} uV at "
          f"{THOLD_S * 1e3:g} ms, C_sample dV/dt {hold_pa:+.5g} pA")

    # work out three residuals by hand
    tc = s.tc_v_per_c
    v27 = table[27.0]["vsample_v"]
    residuals = {}
    for t in THREE:
        v = table[t]["vsample_v"]
        t_est = 27 + (v - v27) / tc
        residuals[t] = t_est - t
        print(f"frontend-hand: residual at {t:g} C: T_est = 27 + ({v:.9f} - {v27:.9f}) V / ({tc * 1e3:g} mV/C) "
              f"= {t_est:.6f} C, so T_est - T = {residuals[t]:+.6f} C")

    # compare
    chord = (ends[100.0] - ends[0.0]) / 100.0 * 1e3
    rows = [judge_slope(chord, figs["slope_mv_per_c"]),
            judge_reading("vsample_0c_v", ends[0.0], table[0.0]["vsample_v"], tc),
            judge_reading("vsample_100c_v", ends[100.0], table[100.0]["vsample_v"], tc),
            judge_current(hold_pa, figs["deselected_current_pa"])]
    rows += [judge_residual(f"residual_{t:g}c", residuals[t], table[t]["residual_c"]) for t in THREE]
    rows.append(judge_reading("vsample_27_v_halved_step", halved_point.vsample_v, figs["vsample_27_v"], tc))
    return rows


def check_supply(name: str, corner: dict, netlist: Path, build: Path, pdk_root: Path) -> list:
    """The stored supply coefficient against two runs of the hand deck at 27 C, and the bench's corrected
    reading at each supply against a hand calculation at three temperatures."""
    run = build / "hand" / "frontend" / f"supply_{name}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    cards = section_cards(pdk_root / COMBINED, corner["process"])
    wrapper = bench.instance(bench.subckt_ports(netlist), name="xcell", nodes=WRAPPER)
    s = bench.setup_of(bench.V_TRIM)

    # start the hand deck at 27 C at both supplies
    jobs = {}
    for vdd in SUPPLIES:
        folder = run / f"sample_{vdd:g}V"
        point_file(folder, cards, netlist, wrapper, bench.T_CAL,
                   {"vdd": vdd, "tsample": s.t_sample_s, "tstep": s.t_sample_s / bench.STEPS,
                    "csample": s.c_sample_f, "p2w": s.p2_w_um, "p2l": s.p2_l_um})
        jobs[vdd] = (folder, *run_spice(folder, "frontend_sample.sp"))

    # run the bench at both supplies and work out three corrected readings by hand
    rows = []
    for vdd in SUPPLIES:
        figs, table = run_bench(run / f"bench_{vdd:g}V", name, corner, vdd, cards, netlist,
                                ("residual_supply_c", "vsample_27_trim_v"))
        missing = [t for t in THREE if t not in table or "residual_supply_c" not in table[t]]
        if missing:
            raise HandError(f"the bench's CSV at {vdd:g} V has no residual_supply_c at {missing} C")
        v27 = figs["vsample_27_trim_v"]
        shift = s.sv_v_per_v * (vdd - bench.V_TRIM)
        for t in THREE:
            v = table[t]["vsample_v"]
            t_est = bench.T_CAL + (v - v27 - shift) / s.tc_v_per_c
            print(f"frontend-hand: at {vdd:g} V and {t:g} C: T_est = 27 + ({v:.9f} - {v27:.9f} - {s.sv_v_per_v:g} x "
                  f"({vdd:g} - {bench.V_TRIM:g})) V / ({s.tc_v_per_c * 1e3:g} mV/C) = {t_est:.6f} C")
            rows.append(judge_residual(f"supply_{vdd:g}v_{t:g}c", t_est - t, table[t]["residual_supply_c"]))

    # compare the hand deck's chord with the stored coefficient
    got = {}
    for vdd, (folder, proc, log) in jobs.items():
        got[vdd] = finish(proc, log, folder, "frontend_sample.sp", ("hand_vsample", "hand_temp"))["hand_vsample"]
    lo, hi = SUPPLIES
    chord = (got[hi] - got[lo]) / (hi - lo)
    print(f"frontend-hand: V_SENSOR at 27 C {got[lo]:.6f} V at {lo:g} V and {got[hi]:.6f} V at {hi:g} V, chord "
          f"{chord:.6f} V/V")
    return [judge_supply_coefficient(chord, s.sv_v_per_v)] + rows


def check_window(name: str, corner: dict, netlist: Path, build: Path, pdk_root: Path) -> list:
    """The window study's point at WINDOW_T_SAMPLE_US against the hand deck, run once a fit temperature."""
    run = build / "hand" / "frontend" / f"window_{name}"
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    t_sample = WINDOW_T_SAMPLE_US * 1e-6
    s = bench.setup_of(float(corner["bench_vdd"]))
    cards = section_cards(pdk_root / COMBINED, corner["process"])
    wrapper = bench.instance(bench.subckt_ports(netlist), name="xcell", nodes=WRAPPER)

    # run the study's own point
    job = study.Job("frontend_ss16", corner["process"], WINDOW_T_SAMPLE_US)
    print(f"frontend-hand: running the window study's point {job.name} in {run / 'study'}")
    (run / "study").mkdir()
    head = study.header(run / "study", corner["process"], pdk_root)
    try:
        points = study.run_job(job, run / "study" / "point", head, netlist)
    except study.StudyError as e:
        raise HandError(f"window study point: {e}") from None
    line = study.line_of(points)

    # run the hand deck once a temperature, as many at once as there are cores
    params = {"vdd": s.vdd, "tsample": t_sample, "tstep": t_sample / bench.STEPS, "csample": s.c_sample_f,
              "p2w": s.p2_w_um, "p2l": s.p2_l_um}
    cores = len(os.sched_getaffinity(0))
    temps = [float(t) for t in bench.FIT_TEMPS]
    hand = {}
    for first in range(0, len(temps), cores):
        jobs = {}
        for t in temps[first:first + cores]:
            folder = run / f"sample_{t:g}C"
            point_file(folder, cards, netlist, wrapper, t, params)
            jobs[t] = (folder, *run_spice(folder, "frontend_sample.sp"))
        for t, (folder, proc, log) in jobs.items():
            got = finish(proc, log, folder, "frontend_sample.sp", ("hand_vsample", "hand_temp"))
            if abs(got["hand_temp"] - t) > bench.TEMP_READ_C:
                raise HandError(f"{folder}: the run at {t:g} C ran at {got['hand_temp']:g} C")
            hand[t] = got["hand_vsample"]

    # fit the hand deck's voltages by hand and compare
    slope, bow_c = nonlinearity_by_hand(hand)
    print(f"frontend-hand: window point {WINDOW_T_SAMPLE_US:g} us at {name}: hand slope {slope * 1e3:.5g} mV/C, "
          f"nonlinearity {bow_c:.4f} C over {len(hand)} runs; study slope {line.slope * 1e3:.5g} mV/C, "
          f"nonlinearity {line.nonlinearity_c:.4f} C")
    return [judge_slope(slope * 1e3, line.slope * 1e3),
            judge_nonlinearity("window_nonlinearity_c", bow_c, line.nonlinearity_c)]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="second simulations and hand calculations of the frontend bench")
    ap.add_argument("--netlist", required=True, type=Path, help="netlist that holds edgetherm_hv__frontend_ss16")
    ap.add_argument("--corner", action="append", help="corner of signoff/edgetherm_hv.limits.toml (default every one)")
    ap.add_argument("--build", default="build", type=Path)
    args = ap.parse_args(argv)
    results = {}
    try:
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        known = corners()
        chosen = args.corner or list(known)
        for name in chosen:
            if name not in known:
                raise HandError(f"{LIMITS}: no corner {name}")
        netlist = args.netlist.resolve()
        for name in chosen:
            results[name] = check_corner(name, known[name], netlist, args.build.resolve(), Path(os.environ["PDK_ROOT"]))
            for row in results[name]:
                print(f"{row.line()}  ({name})")

        # pin the supply coefficient and the corrected reading
        if SUPPLY_CORNER not in known:
            raise HandError(f"{LIMITS}: no corner {SUPPLY_CORNER}, at which the supply coefficient is stored")
        label = f"supply, {SUPPLY_CORNER}"
        results[label] = check_supply(SUPPLY_CORNER, known[SUPPLY_CORNER], netlist, args.build.resolve(),
                                      Path(os.environ["PDK_ROOT"]))
        for row in results[label]:
            print(f"{row.line()}  ({label})")

        # pin the window study outside the window
        if WINDOW_CORNER not in known:
            raise HandError(f"{LIMITS}: no corner {WINDOW_CORNER}, at which the window study is pinned")
        label = f"window {WINDOW_T_SAMPLE_US:g} us, {WINDOW_CORNER}"
        results[label] = check_window(WINDOW_CORNER, known[WINDOW_CORNER], netlist, args.build.resolve(),
                                      Path(os.environ["PDK_ROOT"]))
        for row in results[label]:
            print(f"{row.line()}  ({label})")
    except (HandError, ModelError, study.StudyError, bench.BenchError, RuleError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"frontend-hand: cannot run: {e}", file=sys.stderr)
        return 2
    rows = [r for rs in results.values() for r in rs]
    fails = [r for r in rows if not r.ok]
    print(f"frontend-hand: {len(rows)} comparisons in {len(results)} runs on {args.netlist}, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
