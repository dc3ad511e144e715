#!/usr/bin/env python3
"""Hand check of conb_1's Liberty leakage.

    python benches/hand/conb_liberty_run.py [--build build] [--corner tt_025C_3v30]
"""
from __future__ import annotations

import argparse
import os
import shutil
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.checks.conb_liberty import (CELL, FIGURES, PORTS, compare, floor_nw,  # noqa: E402
                                                 liberty_figures, read_leakage_log)
from edgetherm_hvgen.checks.hand import HandError, corner_of, load_liberty, subckt_ports  # noqa: E402
from edgetherm_hvgen.libread import LibertyError  # noqa: E402

sys.path.insert(0, str(HERE))
from deck_jobs import run_jobs  # noqa: E402

LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
DECK = "conb_1_leakage.sp"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="second simulation of conb_1's Liberty leakage")
    ap.add_argument("--build", default="build")
    ap.add_argument("--corner", default="tt_025C_3v30")
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        corner = corner_of(LIMITS, args.corner)
        vdd = float(corner["vdd"])

        # read the Liberty's figures
        lib_path = build / "lib" / f"edgetherm_hv__{args.corner}.lib"
        liberty = liberty_figures(load_liberty(lib_path))
        print(f"conb-liberty: {lib_path}, {CELL}")

        # check the netlist's port order against the deck
        netlist = build / "extracted" / f"{CELL}.spice"
        ports = subckt_ports(netlist, CELL)
        if ports != PORTS:
            raise HandError(f"{netlist}: ports {' '.join(ports)}, the deck expects {' '.join(PORTS)}")

        # simulate the leakage
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        run = build / "hand" / "conb_liberty" / args.corner
        text = run_jobs(run, Path(os.environ["PDK_ROOT"]), {"leakage": (DECK, netlist.resolve())}, corner, "",
                        "conb-liberty")["leakage"]
        try:
            leakage = read_leakage_log(text, vdd)
        except HandError as e:
            raise HandError(f"{run}: {e}") from None
        for line in text.splitlines():
            if line.startswith("INFO "):
                print(f"conb-liberty: info: {line[5:]}")
        print(f"conb-liberty: floor {floor_nw(vdd):.4g} nW, a current from VPWR of 1e-15 A at {vdd:g} V")
        rows = compare(leakage, liberty, vdd)
    except (HandError, LibertyError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"conb-liberty: cannot run: {e}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"conb-liberty: {len(FIGURES)} figures of {CELL} at {args.corner} against {lib_path}, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
