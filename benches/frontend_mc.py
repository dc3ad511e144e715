#!/usr/bin/env python3
"""Frontend supply and mismatch study."""
from __future__ import annotations

import argparse
import csv
import json
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from dataclasses import asdict, dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.markdown import TableError, table  # noqa: E402

CONFIG = Path("signoff/edgetherm_hv.toml")
STUDY = Path("build/study/frontend_mc")
PAGE = Path("doc/studies/frontend-mc.md")
PLOT = Path("doc/studies/frontend-mc.png")
RECORD = "run.json"
# the bench's own output in each run folder
LOG = "command.log"
# each bench and the frontend type that it runs
BENCHES = {"frontend": "frontend_ss16", "frontend_ss4": "frontend_ss4"}
SUPPLY, MISMATCH = "supply", "mismatch"
TRIM_VDD = 3.3
SUPPLIES = (3.0, 3.3, 3.6)
MISMATCH_CORNER = "tt_025C_3v30"
SAMPLES = 30
# error after a one-point trim, 3 sigma over 40 measured SS16, section 4.1 of the frontend paper
PAPER_3SIGMA_C = 1.1
PAPER = ("A Sub-50 um2, Voltage-Scalable, Digital-Standard-Cell-Compatible Thermal Sensor Frontend for "
         "On-Chip Thermal Monitoring")
# figures that the bench prints at every supply and that have no spec row of their own
LOG_FIGURES = ("vsample_27_v", "supply_shift_27_v", "residual_no_correction_c", "residual_c")
COLUMNS = ("row", "where", "value", "unit", "netlist")
# CORNER [NAME=VALUE ...], then a sample or a row's statistic over its samples
WHERE = re.compile(r"(\S+)((?: \w+=[^\s,]+)*)(?: sample (\d+)|, (\S+) of (\d+) samples)?")


class StudyError(RuntimeError):
    """A run, a file or a figure that the study cannot use."""


@dataclass(frozen=True)
class Where:
    """A point of signoff's runs as values.csv names it, or a statistic over its samples there. The text is
    signoff's own spelling, which names the run folder."""
    corner: str
    vdd: float | None = None
    sample: int | None = None
    statistic: str | None = None
    text: str = field(default="", compare=False)

    def __str__(self) -> str:
        return self.text or " ".join([self.corner, *([f"vdd={self.vdd}"] if self.vdd is not None else []),
                                      *([f"sample {self.sample}"] if self.sample is not None else [])])

    @property
    def folder(self) -> str:
        """The run folder that signoff names after the point."""
        return re.sub(r"[^\w.+-]", "_", str(self))


@dataclass(frozen=True)
class SpecRow:
    name: str
    figure: str
    samples: int
    statistic: str


@dataclass(frozen=True)
class Call:
    bench: str
    purpose: str

    @property
    def folder(self) -> str:
        return f"{self.bench}_{self.purpose}"


@dataclass(frozen=True)
class Point:
    """One type at one corner and supply, trimmed at 27 C and 3.3 V."""
    corner: str
    vdd: float
    vsample_27_v: float
    supply_shift_27_v: float
    residual_supply_c: float
    residual_c: float
    residual_no_correction_c: float

    @property
    def coefficient_v_per_v(self) -> float:
        return self.supply_shift_27_v / (self.vdd - TRIM_VDD)


@dataclass(frozen=True)
class Spread:
    least: float
    mean: float
    sigma: float
    greatest: float

    @property
    def low(self) -> float:
        return self.mean - 3 * self.sigma

    @property
    def high(self) -> float:
        return self.mean + 3 * self.sigma


@dataclass(frozen=True)
class Mismatch:
    row: str
    residual_c: float
    samples_c: tuple[float, ...]

    @property
    def spread(self) -> Spread:
        return spread(self.samples_c)


@dataclass(frozen=True)
class Record:
    run: str
    commit: str
    changed: bool
    date: str
    cores: int
    commands: tuple[str, ...]


# configuration

def config_tables(path: Path, root: Path = ROOT) -> list[dict]:
    """The configuration and every file that it includes, whose paths are relative to ROOT."""
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise StudyError(f"{path}: {e}") from None
    include = data.get("include", [])
    tables = [data]
    for name in [include] if isinstance(include, str) else include:
        tables += config_tables(root / name, root)
    return tables


def corners_of(tables: list[dict]) -> tuple[str, ...]:
    """The corners of the limits file, those with a process, in order."""
    found = tuple(dict.fromkeys(c.get("name", "") for t in tables for c in t.get("corner", []) if "process" in c))
    if not found or "" in found:
        raise StudyError("the configuration has no named [[corner]] with a process")
    if MISMATCH_CORNER not in found:
        raise StudyError(f"the configuration has no corner {MISMATCH_CORNER} for the mismatch runs")
    return found


def spec_rows(tables: list[dict]) -> list[SpecRow]:
    return [SpecRow(r.get("name", ""), r.get("figure", ""), int(r.get("samples", 0)), r.get("statistic", "worst"))
            for t in tables for r in t.get("spec", [])]


def row_of(rows: list[SpecRow], figure: str, mismatch: bool = False) -> str:
    """The first row that gives FIGURE at every point, or at every sample, in values.csv.

    A row with a statistic writes only that statistic to values.csv, so only a row of the default
    statistic, worst, gives each sample's value."""
    for r in rows:
        if r.figure == figure and bool(r.samples) == mismatch and r.statistic == "worst":
            return r.name
    kind = "with samples and no statistic" if mismatch else "without samples"
    raise StudyError(f"the configuration has no [[spec]] row {kind} on {figure}")


def needed_rows(rows: list[SpecRow]) -> dict[tuple[str, str], str]:
    """(bench, purpose) -> the rows that the study reads, each checked to exist."""
    out = {}
    for b in BENCHES:
        out[(b, "residual_c")] = row_of(rows, f"{b}.residual_c")
        out[(b, "residual_supply_c")] = row_of(rows, f"{b}.residual_supply_c")
        out[(b, MISMATCH)] = row_of(rows, f"{b}.residual_c", mismatch=True)
    return out


# signoff's files

def number(text: str | None, what: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise StudyError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise StudyError(f"{what}: {text!r} is not a finite number")
    return value


def parse_where(text: str) -> Where:
    m = WHERE.fullmatch(text or "")
    if not m:
        raise StudyError(f"the point {text!r} is not CORNER [NAME=VALUE ...] [sample N]")
    changes = dict(word.split("=", 1) for word in m[2].split())
    other = sorted(set(changes) - {"vdd"})
    if other:
        raise StudyError(f"the point {text!r} sets {', '.join(other)}, which the study never asks for")
    vdd = number(changes["vdd"], f"the point {text!r}") if "vdd" in changes else None
    return Where(m[1], vdd, int(m[3]) if m[3] else None, m[4], text)


def read_values(path: Path) -> dict[tuple[str, Where], tuple[float, ...]]:
    """(row, point) -> values of signoff's values.csv, each from the extracted layout. A point holds two values
    where a row's statistic is a span, as 3sigma is."""
    if not path.is_file():
        raise StudyError(f"{path}: no such file; signoff sim writes it")
    out: dict[tuple[str, Where], tuple[float, ...]] = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise StudyError(f"{path}: no column {', '.join(missing)}")
        for line, entry in enumerate(reader, 2):
            if None in entry or any(entry[c] is None for c in COLUMNS):
                raise StudyError(f"{path}: line {line} does not have the {len(COLUMNS)} columns of the header")
            where = parse_where(entry["where"])
            value = number(entry["value"], f"{path}: line {line}, {entry['row']} at {where}")
            if entry["netlist"] != "layout":
                raise StudyError(f"{path}: line {line}, {entry['row']} at {where} comes from the {entry['netlist']} "
                                 "netlist, not the extracted layout")
            out[(entry["row"], where)] = out.get((entry["row"], where), ()) + (value,)
    return out


def read_log(path: Path, names: tuple[str, ...] = LOG_FIGURES) -> dict[str, float]:
    """The figures NAMES of one run's log, each printed once as 'name = number'."""
    if not path.is_file():
        raise StudyError(f"{path}: no such file; signoff sim writes it")
    found: dict[str, float] = {}
    for k, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in names:
            if words[0] in found:
                raise StudyError(f"{path}: line {k}: {words[0]} a second time")
            found[words[0]] = number(words[2], f"{path}: line {k}, {words[0]}")
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"{path}: no line '{missing[0]} = number'"
                         + (f" (nor {', '.join(missing[1:])})" if missing[1:] else ""))
    return found


def said(folder: Path, row: str) -> str:
    """What signoff sim printed of ROW, where it printed anything."""
    out = folder.with_suffix(".out")
    if not out.is_file():
        return ""
    lines = [x.strip() for x in out.read_text(errors="replace").splitlines() if x.startswith(f"row {row},")]
    return f"; signoff sim printed: {lines[0]}" if lines else ""


def value_at(values: dict, folder: Path, row: str, where: Where) -> float:
    """The one value of ROW at WHERE."""
    found = values.get((row, where), ())
    if len(found) != 1:
        raise StudyError(f"{folder / 'spec' / 'values.csv'}: {len(found) or 'no'} values of {row} at {where}, "
                         f"expected one{said(folder, row)}")
    return found[0]


def read_supply(folder: Path, bench: str, corners: tuple[str, ...], rows: dict) -> list[Point]:
    """One Point a corner and supply of a supply run's folder."""
    values = read_values(folder / "spec" / "values.csv")
    points = []
    for corner in corners:
        for vdd in SUPPLIES:
            where = Where(corner, vdd)
            residual = value_at(values, folder, rows[(bench, "residual_c")], where)
            supply = value_at(values, folder, rows[(bench, "residual_supply_c")], where)
            # name the run folder as signoff spelled the point
            named = next(w for _, w in values if w == where)
            log = folder / "spec" / bench / named.folder / LOG
            figures = read_log(log)
            if not math.isclose(figures["residual_c"], residual, rel_tol=1e-9, abs_tol=1e-12):
                raise StudyError(f"{log}: residual_c = {figures['residual_c']:.8g}, and values.csv gives "
                                 f"{residual:.8g} at {where}")
            points.append(Point(corner, vdd, figures["vsample_27_v"], figures["supply_shift_27_v"], supply, residual,
                                figures["residual_no_correction_c"]))
    return points


def read_mismatch(folder: Path, bench: str, rows: dict, samples: int = SAMPLES) -> Mismatch:
    """Every sample's residual of a mismatch run's folder, and the residual without mismatch."""
    values = read_values(folder / "spec" / "values.csv")
    row = rows[(bench, MISMATCH)]
    plain = value_at(values, folder, rows[(bench, "residual_c")], Where(MISMATCH_CORNER, TRIM_VDD))
    wrong = [str(w) for (r, w) in values if r == row and w.sample is not None
             and (w.corner, w.vdd) != (MISMATCH_CORNER, TRIM_VDD)]
    if wrong:
        raise StudyError(f"{folder / 'spec' / 'values.csv'}: {row} at {wrong[0]}, expected {MISMATCH_CORNER} "
                         f"vdd={TRIM_VDD:g} only")
    found = {w.sample: value_at(values, folder, row, w) for (r, w) in values if r == row and w.sample is not None}
    want = set(range(1, samples + 1))
    if set(found) != want:
        missing, extra = sorted(want - set(found)), sorted(set(found) - want)
        raise StudyError(f"{folder / 'spec' / 'values.csv'}: {row} has {len(found)} samples of {samples}"
                         + (f", sample {', '.join(map(str, missing))} missing" if missing else "")
                         + (f", sample {', '.join(map(str, extra))} not asked for" if extra else "")
                         + said(folder, row))
    return Mismatch(row, plain, tuple(found[k] for k in sorted(found)))


def write_record(path: Path, record: Record) -> None:
    path.write_text(json.dumps(asdict(record), indent=1) + "\n")


def read_record(path: Path) -> Record:
    try:
        data = json.loads(path.read_text())
        return Record(data["run"], data["commit"], bool(data["changed"]), data["date"], int(data["cores"]),
                      tuple(data["commands"]))
    except FileNotFoundError:
        raise StudyError(f"{path}: no such file; benches/frontend_mc.py sim writes it") from None
    except (OSError, ValueError, KeyError, TypeError) as e:
        raise StudyError(f"{path}: {e!r}") from None


def read_study(study: Path, config: Path) -> tuple[Record, dict[str, list[Point]], dict[str, Mismatch]]:
    tables = config_tables(config)
    corners, rows = corners_of(tables), needed_rows(spec_rows(tables))
    record = read_record(study / RECORD)
    supply = {b: read_supply(study / Call(b, SUPPLY).folder, b, corners, rows) for b in BENCHES}
    mismatch = {b: read_mismatch(study / Call(b, MISMATCH).folder, b, rows) for b in BENCHES}
    return record, supply, mismatch


# figures

def spread(values: tuple[float, ...] | list[float]) -> Spread:
    """Least, mean, sample standard deviation (n - 1, as signoff's sigma statistics) and greatest."""
    if len(values) < 2:
        raise StudyError(f"a spread needs two values or more, not {len(values)}")
    return Spread(min(values), statistics.fmean(values), statistics.stdev(values), max(values))


def worst(pairs: list[tuple[float, str]]) -> tuple[float, str]:
    """The (value, where) of largest magnitude, the first of equal ones."""
    if not pairs:
        raise StudyError("no value to take the worst of")
    return max(pairs, key=lambda p: abs(p[0]))


# page

def supply_table(points: list[Point], corner: str) -> list[str]:
    rows = []
    for p in (p for p in points if p.corner == corner):
        if p.vdd == TRIM_VDD:
            rows.append([f"{p.vdd:.1f} (trim)", f"{p.vsample_27_v:.4f}", "0", "", f"{p.residual_c:.3f}",
                         f"{p.residual_c:.3f}", f"{p.residual_c:.3f}"])
        else:
            rows.append([f"{p.vdd:.1f}", f"{p.vsample_27_v:.4f}", f"{p.supply_shift_27_v * 1e3:+.2f}",
                         f"{p.coefficient_v_per_v:.4f}", f"{p.residual_supply_c:.3f}", f"{p.residual_c:.3f}",
                         f"{p.residual_no_correction_c:.3f}"])
    return table(["VPWR (V)", "V_SENSOR at 27 C (V)", "shift at 27 C (mV)", "coefficient (V/V)",
                  "corrected (C)", "paper's way (C)", "uncorrected (C)"], rows)


def worst_table(points: list[Point]) -> list[str]:
    """The worst residuals of one type over its corners at 3.0 and 3.6 V, and its coefficient's range."""
    off = [p for p in points if p.vdd != TRIM_VDD]
    place = lambda p: f"{p.corner}, {p.vdd:.1f} V"  # noqa: E731
    rows = []
    for label, figure in (("corrected", "residual_supply_c"), ("paper's way", "residual_c"),
                          ("uncorrected", "residual_no_correction_c")):
        value, where = worst([(getattr(p, figure), place(p)) for p in off])
        rows.append([f"{label}, worst", f"{value:.3f} C", where])
    low = min(off, key=lambda p: p.coefficient_v_per_v)
    high = max(off, key=lambda p: p.coefficient_v_per_v)
    rows += [["coefficient, least", f"{low.coefficient_v_per_v:.4f} V/V", place(low)],
             ["coefficient, greatest", f"{high.coefficient_v_per_v:.4f} V/V", place(high)]]
    return table(["figure at 3.0 and 3.6 V", "value", "where"], rows)


def mismatch_table(kind: str, m: Mismatch) -> list[str]:
    s = m.spread
    rows = [["residual without mismatch", f"{m.residual_c:.3f}", ""],
            ["least", f"{s.least:.3f}", ""],
            ["mean", f"{s.mean:.3f}", ""],
            ["standard deviation", f"{s.sigma:.3f}", ""],
            ["greatest", f"{s.greatest:.3f}", ""],
            ["3 sigma about the mean", f"{s.low:.3f} to {s.high:.3f}", f"-{PAPER_3SIGMA_C:g} to +{PAPER_3SIGMA_C:g}"]]
    return table(["figure", f"{kind}, {len(m.samples_c)} samples (C)", "paper, 40 measured SS16 (C)"], rows)


def page(record: Record, corners: tuple[str, ...], supply: dict[str, list[Point]], mismatch: dict[str, Mismatch],
         plot_name: str) -> str:
    if len(record.commands) != len(calls()):
        raise StudyError(f"the run record holds {len(record.commands)} commands, expected {len(calls())}")
    changed = " with uncommitted changes to tracked files" if record.changed else ""
    lines = [
        "# frontend_ss16 and frontend_ss4 over supply and mismatch",
        "",
        f"`make frontend-mc` (`benches/frontend_mc.py`) wrote this page, so you do not edit it. It records run "
        f"{record.run}, made on {record.date} at commit {record.commit}{changed}. You make it again from the "
        "repository root with `make frontend-mc MC_RUN=NAME`.",
        "",
        "P1's body is on VPWR, so V_SENSOR follows VPWR through the body effect. The readout therefore measures "
        "VPWR beside V_SENSOR and reads the temperature as follows.",
        "",
        "```",
        "T = 27 + (V - V27 - SV x (VPWR - 3.3)) / TC",
        "```",
        "",
        "V27 is trimmed at 27 C and VPWR 3.3 V only. TC is the type's stated TC, and SV is its stored supply "
        "coefficient, `sv_frontend_ss16_v_per_v` or `sv_frontend_ss4_v_per_v` in `[frontend]` of the rule table. "
        "This page shows how well that reading holds at VPWR 3.0 and 3.6 V at every corner, and how far mismatch "
        "spreads the residual of each type.",
        "",
        "## What was run",
        "",
        f"Each bench had one `signoff sim` call a purpose on the extracted cells, on {record.cores} cores, each "
        f"into its own folder under `{STUDY}`. The supply runs leave the mismatch rows out, and the mismatch runs "
        f"take signoff's fixed seeds, samples 1 to {SAMPLES}.",
        "",
        *table(["type", "purpose", "command"], [[BENCHES[c.bench], c.purpose, f"`{command}`"]
                                                for c, command in zip(calls(), record.commands)]),
        "",
        "## How to read the supply tables",
        "",
        "Each table holds one type at one corner, trimmed at 27 C with the type's stated TC. At VPWR 3.0 and "
        "3.6 V the bench also runs a 3.3 V reference at 27 C in the same ngspice session, whose V_SENSOR is the "
        "V27 of the corrected reading.",
        "",
        *table(["column", "bench figure", "meaning"], [
            ["V_SENSOR at 27 C", "vsample_27_v", "V_SENSOR at 27 C at this VPWR"],
            ["shift at 27 C", "supply_shift_27_v", "V_SENSOR at 27 C at this VPWR less V_SENSOR at 27 C at 3.3 V"],
            ["coefficient", "", "the shift divided by the supply step of 0.3 V, the measured supply coefficient"],
            ["corrected", "residual_supply_c", "worst |T - T_true| over 0 to 100 C of the reading above, with "
             "the stored SV"],
            ["paper's way", "residual_c", "worst |T - T_true| over 0 to 100 C with V27 trimmed again at 27 C "
             "at this VPWR"],
            ["uncorrected", "residual_no_correction_c", "the reading above with SV taken as 0, the error of a "
             "readout that ignores VPWR"]]),
        "",
        f"The paper's way is that of section 2.5 of \"{PAPER}\", a fixed TC and one trim at each supply. It "
        "shows how linear the frontend stays at another supply, but a readout that trims at 3.3 V alone meets "
        "the corrected residual instead. The row at 3.3 V is the trim supply, where all three residuals are the "
        "bench's residual_c.",
        "",
        "Where a corner's coefficient differs from the stored SV, the reading at 27 C is off by that difference "
        "times the supply step, divided by TC. The corrected residual holds this offset.",
        "",
    ]
    for bench, kind in BENCHES.items():
        lines += [f"## Supply, {kind}", ""]
        for corner in corners:
            lines += [f"### {kind} at {corner}", "", *supply_table(supply[bench], corner), ""]
        lines += [f"The table below gives the worst of {kind} over every corner at 3.0 and 3.6 V.", "",
                  *worst_table(supply[bench]), ""]
    lines += [
        "## Mismatch",
        "",
        f"Each mismatch run takes {SAMPLES} samples at {MISMATCH_CORNER} and VPWR {TRIM_VDD:g} V. Each sample is "
        "trimmed at 27 C with the type's stated TC, and its residual_c is its worst error over 0 to 100 C. The "
        "first row gives the same run without mismatch. The standard deviation is that of a sample (n - 1), as "
        "signoff's sigma statistics take it. The 3 sigma span is the mean less and plus three standard "
        "deviations.",
        "",
        f"The paper gives +-{PAPER_3SIGMA_C:g} C, 3 sigma of the error after a one-point trim over 40 measured "
        "SS16 (section 4.1), and it stands beside each type. Note that residual_c is each sample's largest error "
        "over the range, so it is never negative, while the paper's error spreads about zero. The upper end of "
        f"the 3 sigma span is therefore the figure to set beside +{PAPER_3SIGMA_C:g} C.",
        "",
    ]
    for bench, kind in BENCHES.items():
        lines += [f"### {kind}", "", *mismatch_table(kind, mismatch[bench]), ""]
    lines += [f"![residual_c of the {SAMPLES} mismatch samples of each type]({plot_name})", ""]
    return "\n".join(lines)


def plot(out: Path, mismatch: dict[str, Mismatch]) -> None:
    """A histogram of each type's sample residuals, with the mean, its 3 sigma span and the paper's bound."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, axes = plt.subplots(1, len(mismatch), figsize=(5 * len(mismatch), 3.6), squeeze=False)
    every = [v for m in mismatch.values() for v in m.samples_c]
    top = max(PAPER_3SIGMA_C, max(m.spread.high for m in mismatch.values()), max(every)) * 1.05
    bins = [top * k / 30 for k in range(31)]
    for ax, (bench, m) in zip(axes[0], mismatch.items()):
        s = m.spread
        ax.hist(m.samples_c, bins=bins, color="tab:blue", alpha=0.8, label=f"{len(m.samples_c)} samples")

        # mark the mean, the 3 sigma span and the paper
        ax.axvspan(max(s.low, 0.0), s.high, color="tab:gray", alpha=0.15, label="mean +- 3 sigma")
        ax.axvline(s.mean, color="black", linewidth=1, label=f"mean {s.mean:.3f} C")
        ax.axvline(m.residual_c, color="tab:green", linestyle="--", linewidth=1,
                   label=f"without mismatch {m.residual_c:.3f} C")
        ax.axvline(PAPER_3SIGMA_C, color="tab:red", linestyle=":", linewidth=1.2,
                   label=f"paper, 3 sigma {PAPER_3SIGMA_C:g} C")
        ax.set_xlim(0, top)
        ax.set_xlabel("residual_c (C)")
        ax.set_ylabel("samples")
        ax.set_title(f"{BENCHES[bench]}, {MISMATCH_CORNER}, VPWR {TRIM_VDD:g} V", fontsize=10)
        ax.legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    plt.close(fig)


# runs

def argv_of(call: Call, config: Path, corners: tuple[str, ...], cores: int, study: Path) -> list[str]:
    """The signoff sim call of one bench and purpose."""
    argv = ["signoff", "sim", str(config), call.bench, "-j", str(cores), "--out", str(study / call.folder)]
    if call.purpose == SUPPLY:
        return argv + ["--corner", ",".join(corners), "--at", "vdd=" + ",".join(f"{v:.1f}" for v in SUPPLIES),
                       "--samples", "0"]
    return argv + ["--corner", MISMATCH_CORNER, "--at", f"vdd={TRIM_VDD:.1f}", "--samples", str(SAMPLES)]


def calls() -> list[Call]:
    return [Call(b, p) for b in BENCHES for p in (SUPPLY, MISMATCH)]


def git_commit() -> tuple[str, bool]:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                capture_output=True, text=True)
    except OSError as e:
        raise StudyError(f"cannot run git: {e}") from None
    if head.returncode or status.returncode or not head.stdout.strip():
        raise StudyError(f"git gives no commit: {(head.stderr or status.stderr).strip()}")
    return head.stdout.strip(), bool(status.stdout.strip())


def run_date() -> str:
    try:
        done = subprocess.run(["date", "-u"], capture_output=True, text=True)
    except OSError as e:
        raise StudyError(f"cannot run date: {e}") from None
    if done.returncode or not done.stdout.strip():
        raise StudyError("date -u gives no date")
    return done.stdout.strip()


def run_call(argv: list[str], out: Path) -> None:
    """One signoff sim call, its output kept beside its folder. Exit code 1 is a missed row, which the page
    shows, and any other code but 0 is a failure. A row that signoff could not measure is a failure too."""
    if shutil.which(argv[0]) is None:
        raise StudyError(f"{argv[0]} is not on PATH")
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as f:
        try:
            rc = subprocess.run(argv, cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
        except OSError as e:
            raise StudyError(f"cannot start {argv[0]}: {e}") from None
    text = out.read_text(errors="replace")
    for line in text.splitlines():
        if line.startswith("row "):
            print(f"frontend-mc:   {line}")
    if rc not in (0, 1):
        raise StudyError(f"{' '.join(argv[:2])} exited {rc}; see {out}")
    failed = [x for x in text.splitlines() if re.match(r"row \S+, not measured", x)]
    if failed:
        raise StudyError(f"{failed[0]}; see {out}")


def sim(args) -> int:
    if not re.fullmatch(r"[\w.+-]+", args.run):
        raise StudyError(f"the run name {args.run!r} must be letters, digits and _ . + -")

    # check the rows before any run
    tables = config_tables(ROOT / args.config)
    corners = corners_of(tables)
    needed_rows(spec_rows(tables))
    commit, changed = git_commit()
    date = run_date()
    cores = len(os.sched_getaffinity(0))
    study = args.study
    (ROOT / study / RECORD).unlink(missing_ok=True)

    # run each call, then record the run
    commands = []
    for k, call in enumerate(calls(), 1):
        argv = argv_of(call, args.config, corners, cores, study)
        commands.append(" ".join(argv))
        print(f"frontend-mc: {k}/{len(calls())} {call.bench} {call.purpose}: {commands[-1]}", flush=True)
        run_call(argv, ROOT / study / f"{call.folder}.out")
    write_record(ROOT / study / RECORD, Record(args.run, commit, changed, date, cores, tuple(commands)))
    print(f"frontend-mc: run {args.run} at {commit}, record in {study / RECORD}")
    return 0


def page_command(args) -> int:
    study, config = ROOT / args.study, ROOT / args.config
    record, supply, mismatch = read_study(study, config)
    corners = corners_of(config_tables(config))
    plot_name = os.path.relpath(ROOT / args.plot, (ROOT / args.page).parent)
    text = page(record, corners, supply, mismatch, plot_name)

    # write the histogram, then the page that shows it
    plot(ROOT / args.plot, mismatch)
    (ROOT / args.page).write_text(text)
    for bench, kind in BENCHES.items():
        s = mismatch[bench].spread
        bad = worst([(p.residual_supply_c, f"{p.corner} {p.vdd:g} V") for p in supply[bench]])
        print(f"frontend-mc: {kind} corrected residual worst {bad[0]:.3f} C at {bad[1]}, mismatch mean "
              f"{s.mean:.3f} C sigma {s.sigma:.3f} C")
    print(f"frontend-mc: wrote {args.page} and {args.plot} of run {record.run}")
    return 0


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="frontend_ss16 and frontend_ss4 at VPWR 3.0, 3.3 and 3.6 V and under "
                                             "mismatch, through signoff sim, and their study page")
    ap.add_argument("--config", type=Path, default=CONFIG, help=f"signoff configuration (default {CONFIG})")
    ap.add_argument("--study", type=Path, default=STUDY, help=f"folder of the runs (default {STUDY})")
    sub = ap.add_subparsers(dest="command", required=True)
    p = sub.add_parser("sim", help="run the four signoff sim calls and record the run")
    p.add_argument("--run", required=True, help="the run's name, printed in the page")
    p.set_defaults(func=sim)
    p = sub.add_parser("page", help="read the runs back and write the page and its histogram")
    p.add_argument("--page", type=Path, default=PAGE)
    p.add_argument("--plot", type=Path, default=PLOT)
    p.set_defaults(func=page_command)
    args = ap.parse_args(argv)
    try:
        return args.func(args)
    except (StudyError, TableError, OSError) as e:
        print(f"frontend-mc: cannot run: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
