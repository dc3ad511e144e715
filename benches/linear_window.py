#!/usr/bin/env python3
"""Frontend linear window study."""
from __future__ import annotations

import argparse
import csv
import importlib.util
import math
import os
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.analysis.calibration import T_CAL, CalibrationError, residuals, worst  # noqa: E402
from edgetherm_hvgen.analysis.linearity import LinearityError, fit  # noqa: E402
from edgetherm_hvgen.analysis.window import (COLUMNS, DISCHARGE, Row, Window, WindowError, find,  # noqa: E402
                                             read_rows)
from edgetherm_hvgen.modelcards import COMBINED, ModelError, section_cards  # noqa: E402
from edgetherm_hvgen.rules import RuleError, load  # noqa: E402

spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)

LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
RUN = Path("study/linear_window")
KINDS = ("frontend_ss16", "frontend_ss4")
VDD = 3.3
# tt, ss and ff are the sign-off corners that set the window, and sf and fs are only checked against it
CHECK_CORNERS = ("sf", "fs")
# Three points a decade, rounded to four digits so that a point can be named exactly. The sweep starts a
# decade below 1 us, because at 1 us both types already sample the threshold and the lower end lies lower.
SWEEP_US = tuple(float(f"{10 ** (k / 3 - 1):.4g}") for k in range(16))
# V_SENSOR is also read at 0.9 t_sample. In threshold sampling P1 conducts below threshold, so V_SENSOR
# falls by n kT/q per e-fold of time, with a slope factor n of about 1.2 to 1.6. While P1 is still in
# strong inversion the fall per e-fold is its overdrive, so a fall past 3 kT/q means that the discharge
# has not reached threshold sampling.
EARLY = 0.9
DECLINE_LIMIT_KT = 3.0
BOLTZMANN_V_PER_K = 8.617333e-5
KELVIN = 273.15


class StudyError(RuntimeError):
    """A run, a log or a table that gives no figure."""


@dataclass(frozen=True)
class Job:
    kind: str
    corner: str
    t_sample_us: float

    @property
    def name(self) -> str:
        return f"{self.kind}/{self.corner}/t{self.t_sample_us:g}us"


def spec_max(name: str, limits: Path = LIMITS) -> float:
    """The max of the limits file's one spec row NAME."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StudyError(f"{limits}: {e}") from None
    rows = [r for r in data.get("spec", []) if r.get("name") == name]
    if len(rows) != 1 or not isinstance(rows[0].get("max"), (int, float)):
        raise StudyError(f"{limits}: no single {name} row with a max")
    return float(rows[0]["max"])


def signoff_corners(limits: Path = LIMITS) -> tuple[tuple[str, ...], float]:
    """The processes of the limits file's corners, and the nonlinearity row's limit."""
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StudyError(f"{limits}: {e}") from None
    corners = tuple(dict.fromkeys(c.get("process", "") for c in data.get("corner", [])))
    if not corners or "" in corners:
        raise StudyError(f"{limits}: no corner with a process")
    return corners, spec_max("nonlinearity_c", limits)


def kt_v(temp_c: float) -> float:
    return BOLTZMANN_V_PER_K * (temp_c + KELVIN)


# figures

def decline_kt(point) -> float:
    """The fall of V_SENSOR per e-fold of time at the sample, in units of kT/q at the point's temperature."""
    if point.vearly_v is None:
        raise StudyError(f"the point at {point.temp_c:g} C has no early read")
    return (point.vearly_v - point.vsample_v) / math.log(1 / EARLY) / kt_v(point.temp_c)


def line_of(points: dict):
    """The straight fit of V_SENSOR over 0 to 100 C of one run."""
    return fit([(t, points[float(t)].vsample_v) for t in bench.FIT_TEMPS])


def reduce(runs: dict[Job, dict], corners: tuple[str, ...]) -> list[Row]:
    """One Row a job, each corner trimmed at 27 C with the tt slope of its type at its t_sample."""
    rows = []
    keys = sorted({(j.kind, j.t_sample_us) for j in runs})
    for kind, t_us in keys:
        tt = Job(kind, "tt", t_us)
        if tt not in runs:
            raise StudyError(f"{kind} at {t_us:g} us has no tt run, whose slope is the TC")
        lines = {c: line_of(runs[Job(kind, c, t_us)]) for c in corners if Job(kind, c, t_us) in runs}
        tc = lines["tt"].slope
        for c, line in lines.items():
            points = runs[Job(kind, c, t_us)]
            bad = worst([(t, r) for t, r in residuals([(p.temp_c, p.vsample_v) for p in points.values()], tc, T_CAL)
                         if t in bench.FIT_TEMPS], c)
            decline = {t: decline_kt(p) for t, p in points.items()}
            steep = max(decline, key=decline.get)
            rows.append(Row(kind, c, t_us, line.slope * 1e3, line.nonlinearity_c, tc * 1e3, bad.residual_c,
                            bad.temp_c, decline[steep], steep, points[T_CAL].vsample_v,
                            bench.worst_current(points).current_pa))
    return rows


def write_rows(path: Path, rows: list[Row]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(COLUMNS)
        for r in rows:
            w.writerow([r.kind, r.corner, f"{r.t_sample_us:g}", f"{r.slope_mv_per_c:.6f}", f"{r.nonlinearity_c:.6f}",
                        f"{r.tc_mv_per_c:.6f}", f"{r.residual_c:.6f}", f"{r.residual_temp_c:g}",
                        f"{r.decline_kt:.5f}", f"{r.decline_temp_c:g}", f"{r.vsample_27_v:.9f}",
                        f"{r.deselected_current_pa:.6g}"])


def write_voltages(path: Path, runs: dict[Job, dict]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["kind", "corner", "t_sample_us", "temp_c", "vsample_v", "vearly_v", "decline_kt",
                    "deselected_current_pa"])
        for job, points in runs.items():
            for t in sorted(points):
                p = points[t]
                w.writerow([job.kind, job.corner, f"{job.t_sample_us:g}", f"{t:g}", f"{p.vsample_v:.9f}",
                            f"{p.vearly_v:.9f}", f"{decline_kt(p):.5f}", f"{p.current_pa:.6g}"])


# run

def header(folder: Path, process: str, pdk_root: Path) -> Path:
    """One model header a process, written once and read by every job of that process."""
    path = folder / f"header_{process}.spice"
    if not path.is_file():
        cards = section_cards(pdk_root / COMBINED, process)
        path.write_text(f"* {process} models, written by benches/linear_window.py\n" + "\n".join(cards)
                        + "\n.option seed=1\n")
    return path


def run_job(job: Job, folder: Path, head: Path, netlist: Path, rules_path: Path | None = None) -> dict:
    """One transient a temperature at the job's t_sample, in one single-threaded ngspice process."""
    s = replace(bench.setup_of(VDD, rules_path, f"edgetherm_hv__{job.kind}"), t_sample_s=job.t_sample_us * 1e-6)
    ports = bench.subckt_ports(netlist, s.cell)
    text = bench.deck(s, head, netlist, ports, job.corner, early=EARLY)
    log = bench.run_ngspice(folder, "window", text)
    try:
        points = bench.read_points(log, early=True)
    except bench.BenchError as e:
        raise StudyError(f"{folder / 'window.log'}: {e}") from None
    for p in points.values():
        if abs(p.temp_read_c - p.temp_c) > bench.TEMP_READ_C:
            raise StudyError(f"{folder}: the point at {p.temp_c:g} C ran at {p.temp_read_c:g} C")
    return bench.settle(points)[0]


def run_jobs(run: Path, jobs: list[Job], build: Path, rules_path: Path | None = None) -> dict[Job, dict]:
    """Every job on a pool of the cores this process may use, one run folder each."""
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not os.environ.get("PDK_ROOT") or not (pdk_root / COMBINED).is_file():
        raise StudyError(f"PDK_ROOT is not set or holds no {COMBINED}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    netlists = {k: (build / "extracted" / f"edgetherm_hv__{k}.spice").resolve() for k in {j.kind for j in jobs}}
    for k, path in netlists.items():
        if not path.is_file():
            raise StudyError(f"{path}: no such file; make extract writes it")
    run = run.resolve()
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    heads = {c: header(run, c, pdk_root) for c in {j.corner for j in jobs}}
    cores = len(os.sched_getaffinity(0))
    print(f"window: {len(jobs)} ngspice runs of {len(bench.TEMPS)} temperatures on {cores} cores in {run}")

    # run every job, then report every failure
    runs, failed = {}, []
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {pool.submit(run_job, j, run / j.name, heads[j.corner], netlists[j.kind], rules_path): j
                   for j in jobs}
        for n, future in enumerate(as_completed(futures), 1):
            j = futures[future]
            try:
                runs[j] = future.result()
                print(f"window: {n}/{len(jobs)} {j.name} done")
            except (StudyError, bench.BenchError, RuleError, OSError) as e:
                failed.append(f"{j.name}: {e}")
                print(f"window: {n}/{len(jobs)} {j.name} FAILED: {e}")
    if failed:
        raise StudyError(f"{len(failed)} of {len(jobs)} runs failed, the first {failed[0]}")
    return {j: runs[j] for j in jobs}


# window

def windows(rows: list[Row], rules_path: Path | None = None, limits: Path = LIMITS) -> list[Window]:
    corners, limit = signoff_corners(limits)
    reference = load(rules_path).frontend("t_sample_us")
    kinds = list(dict.fromkeys(r.kind for r in rows))
    return [find(rows, k, corners, limit, DECLINE_LIMIT_KT, reference) for k in kinds]


def end_text(w: Window, side: str) -> str:
    end = w.lower if side == "lower" else w.upper
    if not end.in_sweep:
        edge = "below" if side == "lower" else "above"
        return f"{side} end {edge} the sweep, which is inside up to {end.inside_us:g} us (finding, not a pass)"
    why = ", ".join(f"{m.cause} {m.figure:.4g}{' kT/q' if m.cause == DISCHARGE else ' C'} at {m.corner}"
                    for m in end.misses)
    return f"{side} end between {end.inside_us:g} us (inside) and {end.outside_us:g} us ({why})"


def report(rows: list[Row], found: list[Window], corners: tuple[str, ...]) -> list[str]:
    """One Markdown table a type, for doc/studies/linear-window.md."""
    lines = []
    order = [c for c in ("tt", "ss", "ff", *CHECK_CORNERS) if any(r.corner == c for r in rows)]
    for w in found:
        mine = {(r.corner, r.t_sample_us): r for r in rows if r.kind == w.kind}
        lo = w.lower.inside_us
        hi = w.upper.inside_us
        lines += [f"### {w.kind}", "",
                  "| t_sample (us) | TC to store (mV/C) | " + " | ".join(f"nonlinearity {c}" for c in order)
                  + " | worst residual (C) | sf, fs residual (C) | largest fall (kT/q) | window |",
                  "|---" * (len(order) + 6) + "|"]
        for t in sorted({r.t_sample_us for r in mine.values()}):
            signed = [mine[(c, t)] for c in corners if (c, t) in mine]
            checked = [mine[(c, t)] for c in CHECK_CORNERS if (c, t) in mine]
            bad = max(signed, key=lambda r: abs(r.residual_c))
            steep = max(signed, key=lambda r: r.decline_kt)
            skew = max(checked, key=lambda r: abs(r.residual_c)) if checked else None
            inside = "inside" if lo <= t <= hi else "outside"
            lines.append(f"| {t:g} | {mine[('tt', t)].tc_mv_per_c:.4f} | "
                         + " | ".join(f"{mine[(c, t)].nonlinearity_c:.3f}" for c in order)
                         + f" | {bad.residual_c:+.3f} ({bad.corner}, {bad.residual_temp_c:g} C) | "
                         + (f"{skew.residual_c:+.3f} ({skew.corner})" if skew else "not run")
                         + f" | {steep.decline_kt:.2f} ({steep.corner}) | {inside} |")
        lines.append("")
    return lines


def plot(out: Path, rows: list[Row], found: list[Window], limit: float, residual_limit: float) -> None:
    """Nonlinearity and residual against t_sample, a row of two panels a type, the window shaded."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(len(found), 2, figsize=(10, 3.6 * len(found)), squeeze=False)
    styles = {"tt": ("tab:green", "-"), "ss": ("tab:blue", "-"), "ff": ("tab:red", "-"),
              "sf": ("tab:purple", "--"), "fs": ("tab:orange", "--")}
    for (left, right), w in zip(axes, found):
        for c, (color, dash) in styles.items():
            mine = sorted((r for r in rows if r.kind == w.kind and r.corner == c), key=lambda r: r.t_sample_us)
            if not mine:
                continue
            ts = [r.t_sample_us for r in mine]
            left.plot(ts, [r.nonlinearity_c for r in mine], marker="o", ms=3, color=color, linestyle=dash, label=c)
            right.plot(ts, [abs(r.residual_c) for r in mine], marker="o", ms=3, color=color, linestyle=dash, label=c)

        # mark the limit, the window and the bench's t_sample
        left.axhline(limit, color="black", linestyle=":", linewidth=1, label=f"limit {limit:g} C")
        right.axhline(residual_limit, color="black", linestyle=":", linewidth=1,
                      label=f"residual limit at 10 us, {residual_limit:g} C")
        for ax in (left, right):
            ax.axvspan(w.lower.inside_us, w.upper.inside_us, color="tab:gray", alpha=0.15)
            ax.axvline(w.reference_us, color="black", linewidth=0.8)
            ax.set_xscale("log")
            ax.set_yscale("log")
            ax.set_xlabel("t_sample (us)")
            ax.grid(True, which="both", alpha=0.3)
        left.set_ylabel("nonlinearity (C)")
        right.set_ylabel("|worst residual| with the tt TC there (C)")
        left.set_title(f"{w.kind}, window shaded, bench t_sample marked", fontsize=10)
        right.set_title(f"{w.kind}, 27 C trim, TC restated per t_sample", fontsize=10)
        left.legend(fontsize=7)
        right.legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)


# commands

def sweep(args) -> int:
    start = time.monotonic()
    corners, _ = signoff_corners()
    every = tuple(dict.fromkeys((*corners, *CHECK_CORNERS)))
    if "tt" not in every:
        raise StudyError("the corners hold no tt, whose slope is the TC")
    run = args.build / RUN / "sweep"
    jobs = [Job(k, c, t) for k in args.kind for t in SWEEP_US for c in every]
    runs = run_jobs(run, jobs, args.build, args.rules)

    # reduce every point and write both tables
    rows = reduce(runs, every)
    write_rows(run / "points.csv", rows)
    write_voltages(run / "vsample.csv", runs)
    for r in rows:
        print(f"window: {r.kind} {r.corner} {r.t_sample_us:>7g} us  slope {r.slope_mv_per_c:.4f} mV/C  nonlinearity "
              f"{r.nonlinearity_c:.3f} C  residual {r.residual_c:+.3f} C ({r.residual_temp_c:g} C, TC "
              f"{r.tc_mv_per_c:.4f})  fall {r.decline_kt:.2f} kT/q  deselected {r.deselected_current_pa:+.3g} pA")
    print(f"window: table in {run / 'points.csv'}, voltages in {run / 'vsample.csv'}, "
          f"wall time {time.monotonic() - start:.0f} s")
    return 0


def window_command(args) -> int:
    rows = read_rows(args.csv)
    corners, limit = signoff_corners()
    found = windows(rows, args.rules)
    for line in report(rows, found, corners):
        print(line)
    for w in found:
        print(f"window: {w.kind}, nonlinearity limit {limit:g} C at {', '.join(corners)}, discharge limit "
              f"{DECLINE_LIMIT_KT:g} kT/q, bench t_sample {w.reference_us:g} us")
        print(f"window: {w.kind} {end_text(w, 'lower')}")
        print(f"window: {w.kind} {end_text(w, 'upper')}")
    return 0


def plot_command(args) -> int:
    rows = read_rows(args.csv)
    _, limit = signoff_corners()
    found = windows(rows, args.rules)
    plot(args.out, rows, found, limit, spec_max("residual_c"))
    print(f"window: wrote {args.out}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the t_sample window of the extracted frontends")
    ap.add_argument("--rules", type=Path, default=None, help="rule table (default rules/sky130_hv.toml)")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("sweep", help="run every t_sample at every corner and write points.csv")
    p.add_argument("--build", type=Path, default=Path("build"))
    p.add_argument("--kind", nargs="+", default=list(KINDS), choices=KINDS)
    p.set_defaults(func=sweep)
    p = sub.add_parser("window", help="find each type's window in a sweep's points.csv and print the tables")
    p.add_argument("csv", type=Path)
    p.set_defaults(func=window_command)
    p = sub.add_parser("plot", help="draw nonlinearity and residual against t_sample into a PNG")
    p.add_argument("csv", type=Path)
    p.add_argument("out", type=Path)
    p.set_defaults(func=plot_command)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except (StudyError, WindowError, ModelError, bench.BenchError, RuleError, LinearityError, CalibrationError,
            OSError) as e:
        print(f"window: cannot run: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
