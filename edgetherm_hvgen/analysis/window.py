"""Frontend linear window."""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("kind", "corner", "t_sample_us", "slope_mv_per_c", "nonlinearity_c", "tc_mv_per_c", "residual_c",
           "residual_temp_c", "decline_kt", "decline_temp_c", "vsample_27_v", "deselected_current_pa")
TEXT_COLUMNS = ("kind", "corner")
NONLINEARITY = "nonlinearity"
DISCHARGE = "discharge"


class WindowError(ValueError):
    """A table from which no window can be found."""


@dataclass(frozen=True)
class Row:
    """One frontend type at one corner and t_sample.

    tc_mv_per_c is the tt slope of the same type at the same t_sample, the TC that a readout sampling there
    must store, and residual_c the worst error over 0 to 100 C after the 27 C trim with it. decline_kt is
    the largest fall of V_SENSOR per e-fold of time at the sample over the temperatures, in units of kT/q
    at that temperature.
    """
    kind: str
    corner: str
    t_sample_us: float
    slope_mv_per_c: float
    nonlinearity_c: float
    tc_mv_per_c: float
    residual_c: float
    residual_temp_c: float
    decline_kt: float
    decline_temp_c: float
    vsample_27_v: float
    deselected_current_pa: float


@dataclass(frozen=True)
class Miss:
    """Why a point lies outside the window: the criterion, the corner and its figure there."""
    cause: str
    corner: str
    figure: float


@dataclass(frozen=True)
class End:
    """One end of the window: the last point inside, and the first outside with its misses, or None
    for both where the end lies beyond the sweep."""
    inside_us: float
    outside_us: float | None
    misses: tuple[Miss, ...]

    @property
    def in_sweep(self) -> bool:
        return self.outside_us is not None


@dataclass(frozen=True)
class Window:
    kind: str
    reference_us: float
    lower: End
    upper: End


def _number(text: str, what: str) -> float:
    try:
        v = float(text)
    except (TypeError, ValueError):
        raise WindowError(f"{what} {text!r} is not a number") from None
    if not math.isfinite(v):
        raise WindowError(f"{what} is {text}")
    return v


def read_rows(path: Path) -> list[Row]:
    """Every row of the study's points.csv, each figure a finite number and no point twice."""
    path = Path(path)
    if not path.is_file():
        raise WindowError(f"{path}: no such file")
    rows, seen = [], set()
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise WindowError(f"{path}: no column {', '.join(missing)}")
        for n, raw in enumerate(reader, 2):
            if None in raw or any(raw[c] is None for c in COLUMNS):
                raise WindowError(f"{path}:{n}: the row does not have {len(reader.fieldnames)} fields")
            v = {c: raw[c].strip() if c in TEXT_COLUMNS else _number(raw[c], f"{path}:{n}: {c}") for c in COLUMNS}
            if not v["kind"] or not v["corner"]:
                raise WindowError(f"{path}:{n}: no kind or corner")
            if v["t_sample_us"] <= 0:
                raise WindowError(f"{path}:{n}: t_sample {v['t_sample_us']:g} us is not positive")
            key = (v["kind"], v["corner"], v["t_sample_us"])
            if key in seen:
                raise WindowError(f"{path}:{n}: {key[0]} at {key[1]} and {key[2]:g} us twice")
            seen.add(key)
            rows.append(Row(**v))
    if not rows:
        raise WindowError(f"{path}: no rows")
    return rows


def misses(rows: list[Row], limit_c: float, decline_limit_kt: float) -> tuple[Miss, ...]:
    """Every miss among ROWS, one point of one type at several corners: a nonlinearity past LIMIT_C, or a
    discharge that falls faster than DECLINE_LIMIT_KT per e-fold, so that it has not reached threshold
    sampling. Each cause keeps its worst corner, the nonlinearity first."""
    found = []
    over = [r for r in rows if r.nonlinearity_c > limit_c]
    if over:
        r = max(over, key=lambda r: r.nonlinearity_c)
        found.append(Miss(NONLINEARITY, r.corner, r.nonlinearity_c))
    fast = [r for r in rows if r.decline_kt > decline_limit_kt]
    if fast:
        r = max(fast, key=lambda r: r.decline_kt)
        found.append(Miss(DISCHARGE, r.corner, r.decline_kt))
    return tuple(found)


def find(rows: list[Row], kind: str, corners: tuple[str, ...], limit_c: float, decline_limit_kt: float,
         reference_us: float) -> Window:
    """The window of KIND around REFERENCE_US, judged at CORNERS alone.

    A point lies inside when no corner misses there. The window is the unbroken run of inside points that
    holds REFERENCE_US, so each end is the first point outside on its side, or lies beyond the sweep.
    """
    if not corners:
        raise WindowError("no sign-off corner given")
    mine = [r for r in rows if r.kind == kind]
    if not mine:
        raise WindowError(f"no rows of {kind}")
    points = sorted({r.t_sample_us for r in mine})
    at = {(r.corner, r.t_sample_us): r for r in mine}
    lost = [f"{c} at {t:g} us" for t in points for c in corners if (c, t) not in at]
    if lost:
        raise WindowError(f"{kind}: no row of {', '.join(lost[:4])}")
    if reference_us not in points:
        raise WindowError(f"{kind}: the sweep has no point at the bench's t_sample {reference_us:g} us")
    miss = {t: misses([at[(c, t)] for c in corners], limit_c, decline_limit_kt) for t in points}
    if miss[reference_us]:
        m = miss[reference_us][0]
        raise WindowError(f"{kind}: the bench's t_sample {reference_us:g} us lies outside the window, "
                          f"{m.cause} {m.figure:.4g} at {m.corner}")

    # walk out from the reference on each side
    i = points.index(reference_us)
    ends = []
    for step, last in ((-1, 0), (1, len(points) - 1)):
        j = i
        while j != last and not miss[points[j + step]]:
            j += step
        if j == last:
            ends.append(End(points[j], None, ()))
        else:
            ends.append(End(points[j], points[j + step], miss[points[j + step]]))
    return Window(kind, reference_us, ends[0], ends[1])
