#!/usr/bin/env python3
"""Hand check of the ring bench's frequency.

    python benches/hand/ring_run.py [--build build] [--corner tt_025C_3v30]
"""
from __future__ import annotations

import argparse
import importlib.util
import os
import shutil
import sys
import tomllib
from dataclasses import replace
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.analysis.ring import RingError  # noqa: E402
from edgetherm_hvgen.checks.hand import HandError, corner_of, subckt_ports  # noqa: E402
from edgetherm_hvgen.checks.ring_hand import judge, read_count_log  # noqa: E402
from edgetherm_hvgen.rules import RuleError  # noqa: E402

sys.path.insert(0, str(HERE))
from deck_jobs import MODELS, run_jobs  # noqa: E402

spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)

LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
# the bench's own reported point between its 10 C steps
TEMP_C = 27.0
# Each deck wires its cell by position. The window starts long after EN rises, holds about 60 periods at
# tt, and the fixed step is about a three-hundredth of a period there.
DECKS = {
    "edgetherm_hv__ro_ctat": {"deck": "ring_ctat_count.sp", "ports": ["EN", "VGND", "VNB", "VPB", "VPWR", "OUT"],
                              "tstart": 20e-9, "window": 100e-9, "tstep": 5e-12},
    "edgetherm_hv__ro_ptat": {"deck": "ring_ptat_count.sp",
                              "ports": ["EN", "LVPWR", "VGND", "VNB", "VPB", "VPWR", "OUT"],
                              "tstart": 200e-9, "window": 1.3e-6, "tstep": 50e-12},
}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the ring bench's frequency at one point against an edge count")
    ap.add_argument("--build", default="build")
    ap.add_argument("--corner", default="tt_025C_3v30")
    args = ap.parse_args(argv)
    build = Path(args.build)
    rows = []
    try:
        corner = corner_of(LIMITS, args.corner)
        vdd = float(corner["vdd"])
        point = dict(corner, temp=TEMP_C)
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        pdk_root = Path(os.environ["PDK_ROOT"])

        # check each netlist's port order against its deck
        netlists = {}
        for cell, d in DECKS.items():
            netlist = build / "extracted" / f"{cell}.spice"
            ports = subckt_ports(netlist, cell)
            if ports != d["ports"]:
                raise HandError(f"{netlist}: ports {' '.join(ports)}, the deck expects {' '.join(d['ports'])}")
            netlists[cell] = netlist.resolve()

        # count the edges of both cells, each in its own process
        run = build / "hand" / "ring" / args.corner
        logs = {}
        for cell, d in DECKS.items():
            s = bench.setup_of(cell, vdd)
            params = f"tstart = {d['tstart']:g} window = {d['window']:g} tstep = {d['tstep']:g}"
            if s.lvpwr is not None:
                params += f" lvpwr = {s.lvpwr:g}"
            logs[cell] = run_jobs(run / bench.short(cell), pdk_root, {"count": (d["deck"], netlists[cell])}, point,
                                  params, "ring-hand")["count"]

        # run the bench's deck at the same point, and judge
        for cell, d in DECKS.items():
            count, window = read_count_log(logs[cell], TEMP_C)
            s = replace(bench.setup_of(cell, vdd), temps=(TEMP_C,))
            header = f".lib {pdk_root / MODELS} {corner['process']}\n.include {netlists[cell]}"
            text = bench.deck(s, header, d["ports"], args.corner)
            print(f"ring-hand: running the bench's deck of {cell} at {args.corner} and {TEMP_C:g} C")
            points = bench.read_points(bench.run_ngspice(run / bench.short(cell) / "bench", "ring", text),
                                       s.temps)
            bench.check_run(points)
            rows.append(judge(f"{bench.short(cell)}_f_27", count, window, points[TEMP_C][0].freq_hz))
    except (HandError, RuleError, RingError, bench.BenchError, OSError, KeyError, ValueError,
            tomllib.TOMLDecodeError) as e:
        print(f"ring-hand: cannot run: {e}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"ring-hand: {len(rows)} frequencies at {args.corner} and {TEMP_C:g} C, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
