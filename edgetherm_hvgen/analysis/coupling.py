"""Shielded against unshielded coupling.

    python -m edgetherm_hvgen.analysis.coupling SHIELDED_REPORT UNSHIELDED_REPORT
"""
from __future__ import annotations

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

# the spec rows of signoff/sensor_select.toml whose figures are compared
COUPLING = "coupling_error_mv"
EXPOSURE = "exposure_mv"
DISTURBANCE = "disturbance_mv"
ROWS = (COUPLING, EXPOSURE, DISTURBANCE)


class CouplingError(ValueError):
    """A report from which no comparison can be made."""


@dataclass(frozen=True)
class Routing:
    name: str
    coupling_error_mv: float
    exposure_mv: float
    disturbance_mv: float


def read_report(path: Path) -> Routing:
    """The three figures of one routing from signoff's report.json."""
    path = Path(path)
    if not path.is_file():
        raise CouplingError(f"{path}: no such file")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as e:
        raise CouplingError(f"{path}: not JSON ({e})") from None
    figures = data.get("figures") if isinstance(data, dict) else None
    if not isinstance(figures, dict):
        raise CouplingError(f"{path}: no figures")
    values = {}
    for row in ROWS:
        v = figures.get(f"spec.{row}")
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise CouplingError(f"{path}: spec.{row} is {v!r}, not a finite number")
        values[row] = float(v)
    name = data.get("name")
    if not isinstance(name, str) or not name:
        raise CouplingError(f"{path}: no name")
    return Routing(name, values[COUPLING], values[EXPOSURE], values[DISTURBANCE])


def compare(shielded: Routing, unshielded: Routing) -> list[tuple[str, bool, str]]:
    """One line a figure: the shielded routing must be smaller in |coupling error| and in exposure. The
    disturbance, which holds the selection's own switching, is printed beside them and judges nothing."""
    lines = []
    for row, what in ((COUPLING, "|coupling error|"), (EXPOSURE, "exposure")):
        a, b = abs(getattr(shielded, row)), abs(getattr(unshielded, row))
        lines.append((row, a < b, f"{what}: shielded {a:.4g} mV, unshielded {b:.4g} mV"))
    a, b = shielded.disturbance_mv, unshielded.disturbance_mv
    lines.append((DISTURBANCE, True, f"disturbance (judges nothing): shielded {a:+.4g} mV, unshielded {b:+.4g} mV"))
    return lines


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the shielded routing must couple less into V_SENSOR than the unshielded")
    ap.add_argument("shielded", type=Path, help="report.json of the shielded routing")
    ap.add_argument("unshielded", type=Path, help="report.json of the unshielded routing")
    args = ap.parse_args(argv)
    try:
        shielded, unshielded = read_report(args.shielded), read_report(args.unshielded)
    except CouplingError as e:
        print(f"coupling: cannot compare: {e}", file=sys.stderr)
        return 2
    lines = compare(shielded, unshielded)
    for _, ok, text in lines:
        print(f"coupling: {text}  {'ok' if ok else 'FAIL'}")
    fails = [row for row, ok, _ in lines if not ok]
    print(f"coupling: {shielded.name} against {unshielded.name}, "
          + ("the shielded routing is smaller in both" if not fails else f"{len(fails)} failures: {', '.join(fails)}"))
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
