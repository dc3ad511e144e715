#!/usr/bin/env python3
"""Frontend plot."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.analysis.calibration import CalibrationError, corner_paths, read_csv  # noqa: E402


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="plot V_SENSOR against temperature from the frontend bench's CSVs")
    ap.add_argument("csv", nargs="+", help="LABEL=PATH, or PATH in a folder named after its corner, under one "
                                           "named after its bench where signoff wrote it")
    ap.add_argument("--out", type=Path, default=Path("build/frontend_vsensor.png"))
    ap.add_argument("--title", default="edgetherm_hv__frontend_ss16")
    args = ap.parse_args(argv)

    # read every corner first, so a bad table stops the plot
    try:
        tables = {corner: read_csv(path) for corner, path in corner_paths(args.csv).items()}
    except CalibrationError as e:
        print(f"plot: cannot run: {e}", file=sys.stderr)
        return 2

    # draw one line a table
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for corner, rows in tables.items():
        rows = sorted(rows, key=lambda r: r["temp_c"])
        ax.plot([r["temp_c"] for r in rows], [r["vsample_v"] for r in rows], marker="o", markersize=3, label=corner)
        print(f"plot: {corner}, {len(rows)} points")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("V_SENSOR at t_sample (V)")
    ax.set_title(args.title)
    ax.grid(True, alpha=0.3)
    ax.legend()
    fig.tight_layout()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(args.out, dpi=120)
    print(f"plot: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
