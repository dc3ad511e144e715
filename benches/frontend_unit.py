#!/usr/bin/env python3
"""Frontend unit finger study."""
from __future__ import annotations

import argparse
import csv
import importlib
import math
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(1, str(ROOT / "benches"))

from edgetherm_hvgen.analysis.calibration import T_CAL, CalibrationError, residuals, worst  # noqa: E402
from edgetherm_hvgen.analysis.linearity import LinearityError, fit  # noqa: E402
from edgetherm_hvgen.rules import RuleError, load  # noqa: E402
# the signoff bench's numerics, so that W 0.84 um L 0.5 um repeats its figures
from frontend import EDGE_NS, ERROR, FIT_TEMPS, OPTIONS, SEED, STEPS, T0_US, TEMP_READ_C, TEMPS  # noqa: E402

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"
RUN = Path("study/frontend_unit")
VDD = 3.3
FINGERS = 16
CORNERS = ("tt", "ss", "ff")
CHECK_CORNERS = ("sf", "fs")
W_SWEEP = (0.5, 0.6, 0.65, 0.8, 0.84, 0.9, 0.95)
# L is swept finely from 0.7 to 0.8 um, because a longer gate widens the folded cell by 8 x dL and the 50 um2
# of the folded frontend_ss16 is expected to end there
L_SWEEP = (0.5, 0.6, 0.7, 0.72, 0.74, 0.76, 0.78, 0.8, 0.9, 1.1, 1.3, 1.5, 1.8)

# A point lies on a bin edge when its W or L is within a fifth of the 0.005 um grid of its bin's bound.
EDGE_TOL_UM = 0.001
AREA_LIMIT_UM2 = 50.0
# A neighbour is good when its worst residual is at most 0.1 C larger in magnitude than the point's own
NEIGHBOUR_MARGIN_C = 0.1
AREA_MODULE = "edgetherm_hvgen.cells.frontend"
AREA_FUNCTION = "folded_sites"

POINT_COLUMNS = ("w_um", "l_um", "model", "w_bin_lo_um", "w_bin_hi_um", "l_bin_lo_um", "l_bin_hi_um",
                 "slope_tt_mv_per_c", "slope_ss_mv_per_c", "slope_ff_mv_per_c", "nonlinearity_c",
                 "nonlinearity_corner", "residual_c", "residual_corner", "residual_temp_c", "vsample_27_tt_v")
TEXT_COLUMNS = ("model", "nonlinearity_corner", "residual_corner")


class StudyError(RuntimeError):
    """A run, a log, a CSV or an area that gives no figure, or a sweep with no point to choose."""


@dataclass(frozen=True)
class Setup:
    device: str
    t_sample_s: float
    c_sample_f: float
    p2_w_um: float
    p2_l_um: float


@dataclass(frozen=True)
class Bin:
    model: str
    w_lo: float
    w_hi: float
    l_lo: float
    l_hi: float

    def edges(self, w_um: float, l_um: float) -> list[str]:
        """W and L, each named when it lies on a bound of this bin."""
        on = []
        if min(abs(w_um - self.w_lo), abs(w_um - self.w_hi)) < EDGE_TOL_UM:
            on.append("W")
        if min(abs(l_um - self.l_lo), abs(l_um - self.l_hi)) < EDGE_TOL_UM:
            on.append("L")
        return on

    def text(self) -> str:
        return f"W {self.w_lo:g}-{self.w_hi:g} L {self.l_lo:g}-{self.l_hi:g} ({self.model})"


@dataclass(frozen=True)
class Run:
    corner: str
    vsample: dict[float, float]
    bin: Bin


@dataclass(frozen=True)
class Point:
    w_um: float
    l_um: float
    bin: Bin
    slopes_mv_per_c: dict[str, float]
    nonlinearity_c: float
    nonlinearity_corner: str
    residual_c: float
    residual_corner: str
    residual_temp_c: float
    vsample_27_tt_v: float

    @property
    def key(self) -> tuple[float, float]:
        return (self.w_um, self.l_um)

    def edges(self) -> list[str]:
        return self.bin.edges(self.w_um, self.l_um)


@dataclass(frozen=True)
class Verdict:
    point: Point
    sites: int | None
    area_um2: float | None
    bad_neighbours: list[tuple[float, float]]

    @property
    def fits(self) -> bool:
        return self.area_um2 is not None and self.area_um2 <= AREA_LIMIT_UM2

    @property
    def eligible(self) -> bool:
        return self.fits and not self.point.edges() and not self.bad_neighbours

    def reason(self) -> str:
        if self.sites is None:
            return "unit does not fit the folded cell"
        if not self.fits:
            return f"over {AREA_LIMIT_UM2:g} um2"
        why = [f"on the {' and '.join(self.point.edges())} edge of its bin"] if self.point.edges() else []
        if self.bad_neighbours:
            why.append("neighbour " + ", ".join(f"W {w:g} L {l:g}" for w, l in self.bad_neighbours) + " not good")
        return ", ".join(why) or "eligible"


def setup_of(rules_path: Path | None = None) -> Setup:
    r = load(rules_path)
    return Setup(r.device("pfet"), r.frontend("t_sample_us") * 1e-6, r.frontend("c_sample_pf") * 1e-12,
                 r.frontend("p2_w_um"), r.frontend("p2_l_um"))


def name_of(w_um: float, l_um: float) -> str:
    return f"w{w_um:g}_l{l_um:g}"


# deck

def deck(s: Setup, models: Path, corner: str, w_um: float, l_um: float, temps: tuple = TEMPS,
         steps: int = STEPS) -> str:
    """One ngspice deck of plain devices that samples V_SENSOR at every temperature in turn."""
    g = lambda x: f"{x:.9g}"  # noqa: E731
    t0, edge, step = T0_US * 1e-6, EDGE_NS * 1e-9, s.t_sample_s / steps
    sample = t0 + s.t_sample_s
    loop = " ".join(f"{t:g}" for t in temps)
    p1 = f"m.xp1.m{s.device}"
    return f"""* frontend unit study, P1 {FINGERS} x W {g(w_um)} L {g(l_um)} at {corner}, written by benches/frontend_unit.py
.lib {models} {corner}
.option {OPTIONS}

* pre-charge until t0, then P2 off and P1's gate low
vpwr vpwr 0 dc {g(VDD)}
vgnd vgnd 0 dc 0
vg2 g2 0 pwl(0 0 {g(t0)} 0 {g(t0 + edge)} {g(VDD)})
vg g 0 pwl(0 {g(VDD)} {g(t0)} {g(VDD)} {g(t0 + edge)} 0)

* fixture, pin order d g s b
xp2 vsensor g2 vpwr vpwr {s.device} w={g(s.p2_w_um)} l={g(s.p2_l_um)}
xp1 vgnd g vsensor vpwr {s.device} w={g(w_um)} l={g(l_um)} m={FINGERS}
csample vsensor vgnd {g(s.c_sample_f)}
* the simulator's temperature, read back at every point
btemp tread 0 v=temper

.control
set num_threads=1
set rndseed={SEED}
set numdgt=12
foreach t {loop}
  option temp=$t
  tran {g(step)} {g(sample + 10 * step)} 0 {g(step)}
  meas tran fu_vsample find v(vsensor) at={g(sample)}
  meas tran fu_temp find v(tread) at={g(sample)}
  echo POINT $t
  print fu_vsample fu_temp
  echo ENDPOINT
  destroy all
end
* name the model bin that ngspice chose for P1
echo BIN
showmod {p1} : lmin lmax wmin wmax
echo ENDBIN
echo DONE
.endc
.end
"""


# log

def read_run(text: str, corner: str, temps: tuple = TEMPS) -> Run:
    """V_SENSOR at every temperature and P1's bin from one log. An error, a gap or a garbled line stops it."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise StudyError(f"ngspice: {errors[0][:200]}")
    vsample: dict[float, float] = {}
    bounds: dict[str, float] = {}
    model, current, values, in_bin, done = None, None, {}, False, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["POINT"]:
            try:
                current = float(words[1])
            except (IndexError, ValueError):
                raise StudyError(f"garbled line {line.strip()!r}") from None
            if current in vsample:
                raise StudyError(f"{current:g} C twice")
            values = {}
        elif words[:1] == ["ENDPOINT"] and current is not None:
            missing = [f for f in ("fu_vsample", "fu_temp") if f not in values]
            if missing:
                raise StudyError(f"{current:g} C: no value of {', '.join(missing)}")
            if abs(values["fu_temp"] - current) > TEMP_READ_C:
                raise StudyError(f"the point at {current:g} C ran at {values['fu_temp']:g} C")
            vsample[current] = values["fu_vsample"]
            current = None
        elif words[:1] == ["BIN"]:
            in_bin = True
        elif words[:1] == ["ENDBIN"]:
            in_bin = False
        elif words[:1] == ["DONE"]:
            done = True
        elif current is not None and len(words) == 3 and words[1] == "=" and words[0] in ("fu_vsample", "fu_temp"):
            values[words[0]] = _number(words[2], f"{current:g} C: {words[0]}")
        elif in_bin and len(words) == 2 and words[0] == "model":
            model = words[1].rpartition(":")[2]
        elif in_bin and len(words) == 2 and words[0] in ("lmin", "lmax", "wmin", "wmax"):
            bounds[words[0]] = _number(words[1], f"bin {words[0]}") * 1e6
    if not done:
        raise StudyError("the run stopped before its last line")
    want = {float(t) for t in temps}
    if set(vsample) != want:
        raise StudyError(f"points at {sorted(vsample)} C, expected {sorted(want)} C")
    if model is None or len(bounds) != 4:
        raise StudyError("no model bin of P1 in the log")

    # check that V_SENSOR falls at every step
    ordered = sorted(vsample)
    for a, b in zip(ordered, ordered[1:]):
        if vsample[b] >= vsample[a]:
            raise StudyError(f"V_SENSOR does not fall from {a:g} to {b:g} C ({vsample[a]:.6f} to {vsample[b]:.6f} V)")
    return Run(corner, vsample, Bin(model, bounds["wmin"], bounds["wmax"], bounds["lmin"], bounds["lmax"]))


def _number(text: str, what: str) -> float:
    try:
        v = float(text)
    except ValueError:
        raise StudyError(f"{what} = {text} is not a number") from None
    if not math.isfinite(v):
        raise StudyError(f"{what} is {text}")
    return v


# figures

def summarise(w_um: float, l_um: float, runs: dict[str, Run], corners: tuple = CORNERS) -> Point:
    """The figures of one point from its runs at CORNERS, trimmed with the tt slope as the stated TC."""
    missing = [c for c in corners if c not in runs]
    if missing or "tt" not in corners:
        raise StudyError(f"W {w_um:g} L {l_um:g}: no run at {', '.join(missing or ['tt'])}")
    bins = {runs[c].bin for c in corners}
    if len(bins) != 1:
        raise StudyError(f"W {w_um:g} L {l_um:g}: the corners chose different model bins")
    fits = {c: fit([(t, runs[c].vsample[float(t)]) for t in FIT_TEMPS]) for c in corners}
    tc = fits["tt"].slope
    each = [worst(residuals(list(runs[c].vsample.items()), tc, T_CAL), c) for c in corners]
    bad = max(each, key=lambda x: abs(x.residual_c))
    bow = max(corners, key=lambda c: fits[c].nonlinearity_c)
    return Point(w_um, l_um, bins.pop(), {c: fits[c].slope * 1e3 for c in corners}, fits[bow].nonlinearity_c, bow,
                 bad.residual_c, bad.corner, bad.temp_c, runs["tt"].vsample[T_CAL])


def line_of(p: Point) -> str:
    edges = p.edges()
    where = f"on the {' and '.join(edges)} edge" if edges else "inside"
    slopes = " ".join(f"{c} {v:.4f}" for c, v in p.slopes_mv_per_c.items())
    return (f"W {p.w_um:<4g} L {p.l_um:<3g}  bin {p.bin.text()} {where}  slope {slopes} mV/C  "
            f"nonlinearity {p.nonlinearity_c:.3f} C ({p.nonlinearity_corner})  residual {p.residual_c:+.3f} C "
            f"({p.residual_corner}, {p.residual_temp_c:g} C)  V27 tt {p.vsample_27_tt_v:.4f} V")


# CSV

def write_points(path: Path, points: list[Point]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(POINT_COLUMNS)
        for p in points:
            s = p.slopes_mv_per_c
            w.writerow([f"{p.w_um:g}", f"{p.l_um:g}", p.bin.model, f"{p.bin.w_lo:g}", f"{p.bin.w_hi:g}",
                        f"{p.bin.l_lo:g}", f"{p.bin.l_hi:g}", f"{s['tt']:.6f}", f"{s['ss']:.6f}", f"{s['ff']:.6f}",
                        f"{p.nonlinearity_c:.6f}", p.nonlinearity_corner, f"{p.residual_c:.6f}", p.residual_corner,
                        f"{p.residual_temp_c:g}", f"{p.vsample_27_tt_v:.9f}"])


def write_vsample(path: Path, runs: dict[tuple[float, float, str], Run], tc_of: dict[tuple[float, float], float]) -> None:
    """Every sampled voltage, with its residual under the point's tt slope."""
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["w_um", "l_um", "corner", "temp_c", "vsample_v", "residual_c"])
        for (w_um, l_um, corner), run in runs.items():
            res = dict(residuals(list(run.vsample.items()), tc_of[(w_um, l_um)], T_CAL))
            for t in sorted(run.vsample):
                w.writerow([f"{w_um:g}", f"{l_um:g}", corner, f"{t:g}", f"{run.vsample[t]:.9f}", f"{res[t]:.6f}"])


def read_points(path: Path, grid: tuple[tuple, tuple] = (W_SWEEP, L_SWEEP)) -> list[Point]:
    """Every point of the sweep's CSV, each of the grid's W and L exactly once and every figure readable."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    points: dict[tuple[float, float], Point] = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = [c for c in POINT_COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise StudyError(f"{path}: no column {', '.join(missing)}")
        for n, raw in enumerate(reader, 2):
            if None in raw or any(raw[c] is None for c in POINT_COLUMNS):
                raise StudyError(f"{path}:{n}: the row does not have {len(reader.fieldnames)} fields")
            v = {c: raw[c].strip() if c in TEXT_COLUMNS else _number(raw[c], f"{path}:{n}: {c}")
                 for c in POINT_COLUMNS}
            for c in ("nonlinearity_corner", "residual_corner"):
                if v[c] not in CORNERS:
                    raise StudyError(f"{path}:{n}: {c} {v[c]!r} is not one of {', '.join(CORNERS)}")
            if not v["model"]:
                raise StudyError(f"{path}:{n}: no model")
            p = Point(v["w_um"], v["l_um"], Bin(v["model"], v["w_bin_lo_um"], v["w_bin_hi_um"], v["l_bin_lo_um"],
                                                 v["l_bin_hi_um"]),
                      {c: v[f"slope_{c}_mv_per_c"] for c in CORNERS}, v["nonlinearity_c"], v["nonlinearity_corner"],
                      v["residual_c"], v["residual_corner"], v["residual_temp_c"], v["vsample_27_tt_v"])
            if p.key in points:
                raise StudyError(f"{path}:{n}: W {p.w_um:g} L {p.l_um:g} twice")
            points[p.key] = p
    want = {(float(w), float(l)) for w in grid[0] for l in grid[1]}
    lost = sorted(want - set(points))
    extra = sorted(set(points) - want)
    if lost or extra:
        names = lambda keys: ", ".join(f"W {w:g} L {l:g}" for w, l in keys[:4])  # noqa: E731
        raise StudyError(f"{path}: " + " and ".join(([f"no row of {names(lost)}"] if lost else []) +
                                                   ([f"a row of {names(extra)} outside the sweep"] if extra else [])))
    return sorted(points.values(), key=lambda p: p.key)


# choice

def area_function(module: str | None = None, name: str | None = None):
    """The generator's folded_sites(r, fingers, w_um, l_um), or a StudyError that says it is not there yet."""
    module, name = module or AREA_MODULE, name or AREA_FUNCTION
    try:
        found = getattr(importlib.import_module(module), name, None)
    except ImportError as e:
        raise StudyError(f"cannot import {module}: {e}") from None
    if not callable(found):
        raise StudyError(f"{module} has no {name}(r, fingers, w_um, l_um) yet, so no folded area can be given. "
                         "The sweep's CSV stands, and choose and plot run once the generator gains it.")
    return found


def neighbours(p: Point, keys: set[tuple[float, float]]) -> list[tuple[float, float]]:
    """The next W and L up and down from P that the sweep holds."""
    ws = sorted({w for w, _ in keys})
    ls = sorted({l for _, l in keys})
    i, j = ws.index(p.w_um), ls.index(p.l_um)
    near = [(ws[k], p.l_um) for k in (i - 1, i + 1) if 0 <= k < len(ws)]
    near += [(p.w_um, ls[k]) for k in (j - 1, j + 1) if 0 <= k < len(ls)]
    return [k for k in near if k in keys]


def choose(points: list[Point], sites_of, site_um2: float) -> tuple[Verdict, list[Verdict]]:
    """The chosen point and the verdict of every point.

    SITES_OF(w_um, l_um) gives the folded cell's sites, or raises ValueError for a unit that does not fit. The
    chosen point fits AREA_LIMIT_UM2, lies inside its bin, and has only good neighbours. Among those it has the
    least worst residual, then the least area."""
    by_key = {p.key: p for p in points}
    verdicts = []
    for p in points:
        try:
            sites = sites_of(p.w_um, p.l_um)
        except ValueError:
            sites = None
        if sites is not None and (isinstance(sites, bool) or not isinstance(sites, int) or sites <= 0):
            raise StudyError(f"W {p.w_um:g} L {p.l_um:g}: the area function gave {sites!r} sites")
        bad = [k for k in neighbours(p, set(by_key))
               if abs(by_key[k].residual_c) > abs(p.residual_c) + NEIGHBOUR_MARGIN_C]
        verdicts.append(Verdict(p, sites, None if sites is None else sites * site_um2, bad))
    eligible = [v for v in verdicts if v.eligible]
    if not eligible:
        fitting = sum(v.fits for v in verdicts)
        raise StudyError(f"no point can be chosen, {fitting} of {len(verdicts)} fit {AREA_LIMIT_UM2:g} um2 and none "
                         "of them lies inside its bin with good neighbours")
    chosen = min(eligible, key=lambda v: (abs(v.point.residual_c), v.area_um2, v.point.key))
    return chosen, verdicts


def choose_from(csv_path: Path, rules_path: Path | None = None) -> tuple[Verdict, list[Verdict]]:
    points = read_points(csv_path)
    folded_sites = area_function()
    r = load(rules_path)
    site_um2 = r.um("template", "site_width") * r.um("template", "row_height")
    return choose(points, lambda w, l: folded_sites(r, FINGERS, w, l), site_um2)


def write_choice(path: Path, chosen: Verdict, verdicts: list[Verdict]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["w_um", "l_um", "sites", "area_um2", "residual_c", "verdict", "chosen"])
        for v in verdicts:
            w.writerow([f"{v.point.w_um:g}", f"{v.point.l_um:g}", "" if v.sites is None else v.sites,
                        "" if v.area_um2 is None else f"{v.area_um2:.4f}", f"{v.point.residual_c:.6f}", v.reason(),
                        int(v is chosen)])


def plot(out: Path, chosen: Verdict, verdicts: list[Verdict]) -> None:
    """Worst residual against the folded cell's area of every point that draws, with the area limit and the
    chosen point marked, so that the plot shows what a larger cell would buy."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # draw eligible, rejected and oversized points apart
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    drawn = [v for v in verdicts if v.area_um2 is not None]
    groups = ((lambda v: v.eligible, dict(marker="o", color="tab:blue", label="inside its bin, good neighbours")),
              (lambda v: v.fits and not v.eligible, dict(marker="o", facecolors="none", edgecolors="tab:gray",
                                                         label="on a bin edge or a neighbour not good")),
              (lambda v: not v.fits, dict(marker="x", color="tab:gray", label=f"over {AREA_LIMIT_UM2:g} um2")))
    for member, style in groups:
        group = [v for v in drawn if member(v)]
        ax.scatter([v.area_um2 for v in group], [abs(v.point.residual_c) for v in group], s=24, **style)
    ax.axvline(AREA_LIMIT_UM2, color="tab:red", linestyle="--", linewidth=1)
    ax.scatter([chosen.area_um2], [abs(chosen.point.residual_c)], marker="*", s=220, color="tab:red", zorder=3,
               label=f"chosen, W {chosen.point.w_um:g} L {chosen.point.l_um:g} um")
    ax.set_xlabel("folded frontend_ss16 area (um2)")
    ax.set_ylabel("worst residual over tt, ss, ff (C)")
    ax.set_title(f"P1 unit finger, {FINGERS} fingers, limit {AREA_LIMIT_UM2:g} um2 dashed")
    ax.grid(True, alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=120)
    plt.close(fig)


# run

def run_one(folder: Path, pdk_root: Path, text: str, corner: str) -> Run:
    """Run one deck in its own FOLDER with one single-threaded ngspice process, and read its log."""
    folder.mkdir(parents=True)
    shutil.copy(pdk_root / SPINIT, folder / ".spiceinit")
    (folder / "unit.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / "unit.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            stdin=subprocess.DEVNULL, env=env).returncode
    if rc != 0:
        raise StudyError(f"ngspice exited {rc}; see {folder / 'unit.log'}")
    try:
        return read_run((folder / "unit.log").read_text(errors="replace"), corner)
    except StudyError as e:
        raise StudyError(f"{folder / 'unit.log'}: {e}") from None


def run_points(run: Path, keys: list[tuple[float, float]], corners: tuple,
               rules_path: Path | None = None) -> dict[tuple[float, float, str], Run]:
    """Every point at every corner, one ngspice process each, on a pool of the cores this process may use."""
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not os.environ.get("PDK_ROOT") or not (pdk_root / MODELS).is_file():
        raise StudyError(f"PDK_ROOT is not set or holds no {MODELS}")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    s = setup_of(rules_path)
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    cores = len(os.sched_getaffinity(0))
    jobs = [(w, l, c) for w, l in keys for c in corners]
    print(f"unit: {len(jobs)} ngspice runs of {len(TEMPS)} temperatures on {cores} cores in {run}")

    # run every job, then report every failure
    runs, failed = {}, []
    with ThreadPoolExecutor(max_workers=cores) as pool:
        futures = {pool.submit(run_one, run / name_of(w, l) / c, pdk_root,
                               deck(s, pdk_root / MODELS, c, w, l), c): (w, l, c) for w, l, c in jobs}
        for n, future in enumerate(as_completed(futures), 1):
            w, l, c = futures[future]
            try:
                runs[(w, l, c)] = future.result()
                print(f"unit: {n}/{len(jobs)} W {w:g} L {l:g} {c} done")
            except (StudyError, OSError) as e:
                failed.append(f"W {w:g} L {l:g} {c}: {e}")
                print(f"unit: {n}/{len(jobs)} W {w:g} L {l:g} {c} FAILED: {e}")
    if failed:
        raise StudyError(f"{len(failed)} of {len(jobs)} runs failed, the first {failed[0]}")
    return {j: runs[j] for j in jobs}


# commands

def sweep(args) -> int:
    start = time.monotonic()
    run = args.build / RUN / "sweep"
    keys = [(w, l) for w in W_SWEEP for l in L_SWEEP]
    runs = run_points(run, keys, CORNERS, args.rules)

    # reduce every point and write both tables
    points = [summarise(w, l, {c: runs[(w, l, c)] for c in CORNERS}) for w, l in keys]
    write_points(run / "points.csv", points)
    write_vsample(run / "vsample.csv", runs, {p.key: p.slopes_mv_per_c["tt"] * 1e-3 for p in points})
    print(f"unit: P1 {FINGERS} fingers, VPWR {VDD:g} V, trim at {T_CAL:g} C with each point's tt slope")
    for p in points:
        print(f"unit: {line_of(p)}")
    best = sorted(points, key=lambda p: abs(p.residual_c))[:5]
    print("unit: least worst residual " + ", ".join(f"W {p.w_um:g} L {p.l_um:g} {p.residual_c:+.3f} C" for p in best))
    print(f"unit: table in {run / 'points.csv'}, voltages in {run / 'vsample.csv'}, "
          f"wall time {time.monotonic() - start:.0f} s")
    return 0


def choose_command(args) -> int:
    chosen, verdicts = choose_from(args.csv, args.rules)
    for v in verdicts:
        area = "no fit" if v.area_um2 is None else f"{v.sites} sites {v.area_um2:.2f} um2"
        print(f"choose: W {v.point.w_um:<4g} L {v.point.l_um:<3g} {area}  residual {v.point.residual_c:+.3f} C  "
              f"{v.reason()}")
    out = args.csv.parent / "choice.csv"
    write_choice(out, chosen, verdicts)
    best = min((v for v in verdicts if v.fits), key=lambda v: abs(v.point.residual_c))
    if best is not chosen:
        print(f"choose: W {best.point.w_um:g} L {best.point.l_um:g} has the least residual that fits, "
              f"{best.point.residual_c:+.3f} C, but it is rejected as {best.reason()}")
    p = chosen.point
    print(f"choose: chosen W {p.w_um:g} L {p.l_um:g} um, {chosen.sites} sites {chosen.area_um2:.2f} um2, worst residual "
          f"{p.residual_c:+.3f} C at {p.residual_corner} and {p.residual_temp_c:g} C, table in {out}")
    return 0


def check(args) -> int:
    start = time.monotonic()
    run = args.build / RUN / f"check_{name_of(args.w, args.l)}"
    corners = ("tt",) + CHECK_CORNERS
    runs = run_points(run, [(args.w, args.l)], corners, args.rules)

    # trim each corner at 27 C with the tt slope
    tt = summarise(args.w, args.l, {"tt": runs[(args.w, args.l, "tt")]}, ("tt",))
    tc = tt.slopes_mv_per_c["tt"] * 1e-3
    print(f"check: W {args.w:g} L {args.l:g}, bin {tt.bin.text()}, tt slope {tc * 1e3:.4f} mV/C as the stated TC")
    each = []
    for c in CHECK_CORNERS:
        r = runs[(args.w, args.l, c)]
        if r.bin != tt.bin:
            raise StudyError(f"{c} chose the model bin {r.bin.text()}, tt chose {tt.bin.text()}")
        line = fit([(t, r.vsample[float(t)]) for t in FIT_TEMPS])
        each.append(worst(residuals(list(r.vsample.items()), tc, T_CAL), c))
        print(f"check: {c} slope {line.slope * 1e3:.4f} mV/C, nonlinearity {line.nonlinearity_c:.3f} C, worst "
              f"residual {each[-1].residual_c:+.3f} C at {each[-1].temp_c:g} C, V27 {r.vsample[T_CAL]:.4f} V")
    bad = max(each, key=lambda x: abs(x.residual_c))
    write_vsample(run / "vsample.csv", runs, {(args.w, args.l): tc})
    print(f"check: worst residual at {' and '.join(CHECK_CORNERS)} {bad.residual_c:+.3f} C, at {bad.corner} and "
          f"{bad.temp_c:g} C, voltages in {run / 'vsample.csv'}, wall time {time.monotonic() - start:.0f} s")
    return 0


def plot_command(args) -> int:
    chosen, verdicts = choose_from(args.csv, args.rules)
    plot(args.out, chosen, verdicts)
    print(f"plot: {sum(v.fits for v in verdicts)} points within {AREA_LIMIT_UM2:g} um2, chosen W "
          f"{chosen.point.w_um:g} L {chosen.point.l_um:g}, wrote {args.out}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="unit finger study of frontend_ss16's P1 over W and L at tt, ss and ff")
    ap.add_argument("--rules", type=Path, default=None, help="rule table (default rules/sky130_hv.toml)")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("sweep", help="run every W and L at tt, ss and ff and write points.csv")
    p.add_argument("--build", type=Path, default=Path("build"))
    p.set_defaults(func=sweep)
    p = sub.add_parser("choose", help="add the folded cell's area to a sweep's CSV and choose a point")
    p.add_argument("csv", type=Path)
    p.set_defaults(func=choose_command)
    p = sub.add_parser("check", help="run one point at sf and fs, trimmed with its tt slope")
    p.add_argument("--w", type=float, required=True, help="unit finger W in um")
    p.add_argument("--l", type=float, required=True, help="unit finger L in um")
    p.add_argument("--build", type=Path, default=Path("build"))
    p.set_defaults(func=check)
    p = sub.add_parser("plot", help="draw worst residual against folded area into a PNG")
    p.add_argument("csv", type=Path)
    p.add_argument("out", type=Path)
    p.set_defaults(func=plot_command)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except (StudyError, RuleError, LinearityError, CalibrationError, OSError) as e:
        print(f"unit: cannot run: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
