"""One-point calibration residuals."""
from __future__ import annotations

import argparse
import csv
import math
import sys
from dataclasses import dataclass
from pathlib import Path

T_CAL = 27.0
# the supply at which every part is trimmed
V_TRIM = 3.3
COLUMNS = ("temp_c", "vsample_v", "deselected_current_pa", "residual_c")


class CalibrationError(ValueError):
    """Points or a CSV from which no residual can be taken."""


@dataclass(frozen=True)
class Worst:
    corner: str
    temp_c: float
    residual_c: float


def _number(x, what: str) -> float:
    if isinstance(x, bool) or not isinstance(x, (int, float)) or not math.isfinite(x):
        raise CalibrationError(f"{what} {x!r} is not a finite number")
    return float(x)


def residuals(points: list[tuple[float, float]], tc_v_per_c: float, t_cal: float = T_CAL) -> list[tuple[float, float]]:
    """T_est - T at each (temperature, voltage) point, trimmed at t_cal with the stated TC.

    T_est = t_cal + (V(T) - V(t_cal)) / TC, so the point at t_cal has residual 0.
    """
    tc = _number(tc_v_per_c, "TC")
    if tc == 0:
        raise CalibrationError("the stated TC is zero")
    points = [(_number(t, "temperature"), _number(v, "voltage")) for t, v in points]
    at_cal = [v for t, v in points if t == t_cal]
    if len(at_cal) != 1:
        raise CalibrationError(f"{len(at_cal)} points at the calibration temperature {t_cal:g} C, expected one")
    return [(t, t_cal + (v - at_cal[0]) / tc - t) for t, v in points]


def supply_residuals(points: list[tuple[float, float]], v27_trim: float, tc_v_per_c: float, sv_v_per_v: float,
                     vpwr: float, v_trim: float = V_TRIM, t_cal: float = T_CAL) -> list[tuple[float, float]]:
    """T_est - T at each (temperature, voltage) point read at VPWR, for a part trimmed at t_cal and V_TRIM.

    T_est = t_cal + (V(T) - V27_trim - SV (VPWR - V_TRIM)) / TC, where V27_trim is the part's voltage at t_cal
    and V_TRIM and SV the stored supply coefficient.
    """
    tc = _number(tc_v_per_c, "TC")
    if tc == 0:
        raise CalibrationError("the stated TC is zero")
    v27 = _number(v27_trim, "V27 at the trim supply")
    sv = _number(sv_v_per_v, "supply coefficient")
    shift = sv * (_number(vpwr, "VPWR") - _number(v_trim, "trim supply"))
    points = [(_number(t, "temperature"), _number(v, "voltage")) for t, v in points]
    return [(t, t_cal + (v - v27 - shift) / tc - t) for t, v in points]


def worst(rows: list[tuple[float, float]], corner: str = "") -> Worst:
    """The (temperature, residual) of largest magnitude, its sign kept."""
    if not rows:
        raise CalibrationError(f"no residuals{' at ' + corner if corner else ''}")
    t, r = max(rows, key=lambda row: abs(row[1]))
    return Worst(corner, t, r)


def read_csv(path: Path) -> list[dict[str, float]]:
    """The rows of one corner's frontend.csv, every column a finite number and a row at 27 C."""
    path = Path(path)
    if not path.is_file():
        raise CalibrationError(f"{path}: no such file")
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise CalibrationError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for n, raw in enumerate(reader, 2):
            row = {}
            for c in COLUMNS:
                try:
                    row[c] = float(raw[c])
                except (TypeError, ValueError):
                    raise CalibrationError(f"{path}:{n}: {c} {raw[c]!r} is not a number") from None
                if not math.isfinite(row[c]):
                    raise CalibrationError(f"{path}:{n}: {c} is {raw[c]}")
            rows.append(row)
    temps = [r["temp_c"] for r in rows]
    if len(set(temps)) != len(temps):
        raise CalibrationError(f"{path}: a temperature is repeated")
    if T_CAL not in temps:
        raise CalibrationError(f"{path}: no row at the calibration temperature {T_CAL:g} C")
    return rows


def worst_across(csvs: dict[str, Path], t_min: float = 0.0, t_max: float = 100.0) -> tuple[Worst, list[Worst]]:
    """The worst residual over every corner's CSV in t_min..t_max, and each corner's own worst."""
    if not csvs:
        raise CalibrationError("no corner given")
    each = []
    for corner, path in csvs.items():
        rows = [(r["temp_c"], r["residual_c"]) for r in read_csv(path) if t_min <= r["temp_c"] <= t_max]
        each.append(worst(rows, corner))
    return max(each, key=lambda w: abs(w.residual_c)), each


def label_of(path: Path) -> str:
    """BENCH/CORNER of a bench table that signoff wrote as spec/BENCH/CORNER/frontend.csv, so that the label
    names the frontend type and the corner, or the corner alone for a table in a corner's folder."""
    bench = path.parent.parent.name
    return f"{bench}/{path.parent.name}" if path.parent.parent.parent.name == "spec" else path.parent.name


def corner_paths(args: list[str]) -> dict[str, Path]:
    """LABEL=PATH, or PATH alone, labelled by label_of()."""
    found = {}
    for arg in args:
        corner, _, path = arg.rpartition("=") if "=" in arg else (label_of(Path(arg)), "", arg)
        if corner in found:
            raise CalibrationError(f"{corner} given twice")
        found[corner] = Path(path)
    return found


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="worst one-point calibration residual across the corners' frontend.csv")
    ap.add_argument("csv", nargs="+", help="LABEL=PATH, or PATH in a folder named after its corner, under one "
                                           "named after its bench where signoff wrote it")
    args = ap.parse_args(argv)
    try:
        overall, each = worst_across(corner_paths(args.csv))
    except CalibrationError as e:
        print(f"calibration: cannot run: {e}", file=sys.stderr)
        return 2
    for w in each:
        print(f"calibration: {w.corner}: worst residual {w.residual_c:+.4f} C at {w.temp_c:g} C")
    print(f"calibration: worst over {len(each)} tables {overall.residual_c:+.4f} C, at {overall.corner} "
          f"and {overall.temp_c:g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
