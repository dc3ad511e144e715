#!/usr/bin/env python3
"""LVPWR sweep of ro_ptat.

    python benches/ring_lvpwr.py [--build build] [--workers N]
"""
from __future__ import annotations

import argparse
import importlib.util
import os
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.analysis.ring import RingError  # noqa: E402
from edgetherm_hvgen.rules import RuleError  # noqa: E402

spec = importlib.util.spec_from_file_location("ring_bench", ROOT / "benches" / "ring.py")
ring = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = ring
spec.loader.exec_module(ring)

CELL = "edgetherm_hv__ro_ptat"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LVPWRS = tuple(round(1.25 + 0.05 * k, 2) for k in range(12))
# The ratio runs at the typical supply. The shifter runs at the cold end and the top of VPWR's range, where
# its nfets are weakest against its pfets.
VPWR_RATIO = 3.3
RATIO_TEMPS = (-40, 27, 100)
VPWR_SHIFTER = 3.6
SHIFTER_TEMPS = (-40,)
# F_PTAT must rise by half or more from -40 to 100 C at every corner, well clear of the supply where its
# TC turns. Of the supplies that give that, the highest spreads least over the corners.
MIN_RATIO = 1.5
# OUT switches where it swings over this share of VPWR
SWITCHED = 0.9
# Near its lower end the ring runs at a few kHz at ss and sf and -40 C, so each temperature may take more
# runs than the bench's, each with four times the period of the one before
TRIES = 9


@dataclass(frozen=True)
class Result:
    """One process at one LVPWR: the ratio F(100 C) / F(-40 C) and F(-40 C) at VPWR_RATIO, and whether OUT
    switched at VPWR_SHIFTER and -40 C. A ring that gave no edge of OUT has no ratio."""
    process: str
    lvpwr: float
    ratio: float | None
    f_cold_hz: float | None
    switched: bool


def session(folder: Path, text: str) -> str:
    """The log of the deck TEXT run in FOLDER. A finished log of the same deck is read again, not rerun, so
    that an interrupted sweep goes on where it stopped."""
    deck, log = folder / "ring.sp", folder / "ring.log"
    if deck.is_file() and log.is_file() and deck.read_text() == text:
        old = log.read_text(errors="replace")
        if re.search(r"^DONE$", old, re.M):
            return old
    return ring.run_ngspice(folder, "ring", text)


def run_point(folder: Path, models: Path, netlist: Path, ports: list[str], process: str, lvpwr: float) -> Result:
    """Both sessions of one process and LVPWR, each in its own folder."""
    header = f".lib {models} {process}\n.include {netlist}"
    name = f"{process}_{lvpwr:.2f}"
    s = replace(ring.setup_of(CELL, VPWR_RATIO, lvpwr=lvpwr), temps=RATIO_TEMPS, tries=TRIES)
    ratio_points = points_of(session(folder / name / "ratio", ring.deck(s, header, ports, name)), RATIO_TEMPS)
    s = replace(ring.setup_of(CELL, VPWR_SHIFTER, lvpwr=lvpwr), temps=SHIFTER_TEMPS, tries=TRIES)
    shifter_points = points_of(session(folder / name / "shifter", ring.deck(s, header, ports, name)), SHIFTER_TEMPS)
    ratio = f_cold = None
    if len(ratio_points) == len(RATIO_TEMPS):
        f_cold = ratio_points[-40.0].freq_hz
        ratio = ratio_points[100.0].freq_hz / f_cold
    cold = shifter_points.get(-40.0)
    switched = cold is not None and (cold.out_high_v - cold.out_low_v) >= SWITCHED * VPWR_SHIFTER
    return Result(process, lvpwr, ratio, f_cold, switched)


def points_of(text: str, temps: tuple) -> dict:
    """The points of a log that found OUT's edges; a temperature with too few edges is left out, and an
    error or a garbled log stops the sweep."""
    found = ring.read_points(text, temps, partial=True)
    return {t: p for t, (p, _) in found.items() if t in temps}


def choose(results: list[Result]) -> tuple[float, float, dict[float, dict]]:
    """The chosen LVPWR, the lowest at which OUT switches at every process, and each LVPWR's summary."""
    table = {}
    for lvpwr in sorted({r.lvpwr for r in results}):
        rows = [r for r in results if r.lvpwr == lvpwr]
        ratios = [r for r in rows if r.ratio is not None]
        complete = len(ratios) == len(rows)
        table[lvpwr] = {
            "switched": all(r.switched for r in rows),
            "least": min(ratios, key=lambda r: r.ratio) if complete else None,
            "most": max(ratios, key=lambda r: r.ratio) if complete else None,
            "coldest": min(ratios, key=lambda r: r.f_cold_hz) if complete else None}
    switching = [v for v, row in table.items() if row["switched"]]
    if not switching:
        raise RingError("OUT switches at every process at no LVPWR of the sweep")
    bound = min(switching)
    if any(v > bound and not table[v]["switched"] for v in table):
        raise RingError(f"OUT switches at {bound:g} V but not at every LVPWR above it")
    fits = [v for v in switching if table[v]["least"] is not None and table[v]["least"].ratio >= MIN_RATIO]
    if not fits:
        raise RingError(f"no LVPWR gives a ratio of {MIN_RATIO:g} or more at every process")
    return max(fits), bound, table


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="ro_ptat's PTAT ratio over LVPWR at every process, and the LVPWR "
                                             "below which its level shifter stops")
    ap.add_argument("--build", default="build")
    ap.add_argument("--workers", type=int, default=4)
    args = ap.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("ring_lvpwr: PDK_ROOT is not set", file=sys.stderr)
        return 2
    models = Path(root, MODELS)
    build = Path(args.build)
    netlist = build / "extracted" / f"{CELL}.spice"
    folder = build / "study" / "ring_lvpwr"
    try:
        # run on a copy, so that an extraction meanwhile leaves the sweep's netlist as it was
        ports = ring.subckt_ports(netlist, CELL)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(netlist, folder / netlist.name)
        print(f"ring_lvpwr: {CELL} from a copy of {netlist}, "
              f"{', '.join(PROCESSES)}, LVPWR {LVPWRS[0]:g} to {LVPWRS[-1]:g} V, ratio at VPWR {VPWR_RATIO:g} V, "
              f"shifter at VPWR {VPWR_SHIFTER:g} V and -40 C, in {folder}")
        with ThreadPoolExecutor(args.workers) as pool:
            jobs = [pool.submit(run_point, folder, models, (folder / netlist.name).resolve(), ports, p, v)
                    for v in LVPWRS for p in PROCESSES]
            results = [j.result() for j in jobs]
        chosen, bound, table = choose(results)
    except (ring.BenchError, RingError, RuleError, OSError) as e:
        print(f"ring_lvpwr: {e}", file=sys.stderr)
        return 2
    print(f"{'LVPWR, V':>8} {'least ratio':>16} {'most ratio':>16} {'spread':>7} {'least F(-40 C), MHz':>22} "
          f"{'OUT switches':>13}")
    for lvpwr, row in table.items():
        least, most, cold = row["least"], row["most"], row["coldest"]
        if least is None:
            print(f"{lvpwr:>8.2f} {'no edge':>16} {'':>16} {'':>7} {'':>22} {'yes' if row['switched'] else 'no':>13}")
            continue
        print(f"{lvpwr:>8.2f} {least.ratio:>9.3f} at {least.process} {most.ratio:>9.3f} at {most.process} "
              f"{most.ratio / least.ratio:>7.2f} {cold.f_cold_hz / 1e6:>15.3f} at {cold.process} "
              f"{'yes' if row['switched'] else 'no':>13}")
    print(f"ring_lvpwr: LVPWR {chosen:g} V, the highest with a ratio of {MIN_RATIO:g} or more at every process; "
          f"OUT switches at every process from {bound:g} V up")
    return 0


if __name__ == "__main__":
    sys.exit(main())
