#!/usr/bin/env python3
"""Hand checks of frontend_ss16's Liberty.

    python benches/hand/frontend_liberty_run.py [--build build] [--corner tt_025C_3v30]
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

from edgetherm_hvgen.checks.frontend_liberty import (CELL, FIGURES, INTERVALS, PORTS, compare,  # noqa: E402
                                                     liberty_figures, read_cap_log, read_leakage_log,
                                                     schematic_rows, swing_average)
from edgetherm_hvgen.checks.hand import HandError, corner_of, gate_oxide_cap, load_liberty, subckt_ports  # noqa: E402
from edgetherm_hvgen.libread import LibertyError  # noqa: E402

sys.path.insert(0, str(HERE))
from deck_jobs import run_jobs  # noqa: E402

LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
# toxe and epsrox of the bins that SEL's two gates use
OXIDE_MODELS = "sky130A/libs.tech/combined/continuous/models_fet.spice"
CAP_DECK = "frontend_vsensor_cap.sp"
LEAKAGE_DECK = "frontend_leakage.sp"



def netlist_of(path: Path) -> Path:
    """A netlist of CELL whose ports stand in the decks' order."""
    ports = subckt_ports(path, CELL)
    if ports != PORTS:
        raise HandError(f"{path}: ports {' '.join(ports)}, the decks expect {' '.join(PORTS)}")
    return path.resolve()


def read_job(read, logs: dict[str, str], job: str, run: Path, vdd: float):
    """One job's figures, with the log's path in any error."""
    try:
        return read(logs[job], vdd)
    except HandError as e:
        raise HandError(f"{run / job}: {e}") from None


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="second simulations of frontend_ss16's Liberty capacitance and leakage")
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
        print(f"frontend-liberty: {lib_path}, {CELL}")

        # check both netlists' port order against the decks
        extracted = netlist_of(build / "extracted" / f"{CELL}.spice")
        schematic = netlist_of(build / "cdl" / f"{CELL}.cdl")
        print(f"frontend-liberty: capacitance and leakage on {extracted}, the listed leakage miss on {schematic}")

        # simulate the capacitance and the leakage
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        pdk_root = Path(os.environ["PDK_ROOT"])
        run = build / "hand" / "frontend_liberty" / args.corner
        jobs = {"vsensor_cap": (CAP_DECK, extracted), "leakage": (LEAKAGE_DECK, extracted),
                "leakage_schematic": (LEAKAGE_DECK, schematic)}
        logs = run_jobs(run, pdk_root, jobs, corner, f"intervals = {INTERVALS}", "frontend-liberty")
        levels, caps = read_job(read_cap_log, logs, "vsensor_cap", run, vdd)
        leakage = read_job(read_leakage_log, logs, "leakage", run, vdd)
        leakage_schematic = read_job(read_leakage_log, logs, "leakage_schematic", run, vdd)
        for job, text in logs.items():
            for line in text.splitlines():
                if line.startswith("INFO "):
                    print(f"frontend-liberty: info ({job}): {line[5:]}")

        # integrate C(V) over the swing
        average_pf = swing_average(levels, [c * 1e12 for c in caps], vdd)
        print(f"frontend-liberty: C(V_SENSOR) {caps[0] * 1e15:.4f} fF at 0 V, {caps[len(caps) // 2] * 1e15:.4f} fF "
              f"at {levels[len(levels) // 2]:g} V, {caps[-1] * 1e15:.4f} fF at {levels[-1]:g} V; integral over "
              f"the swing / {vdd:g} V = {average_pf * 1e3:.4f} fF (Simpson, {INTERVALS} intervals)")

        # work out Cox W L of SEL's gates
        sel_pf, working = gate_oxide_cap(pdk_root / OXIDE_MODELS, extracted, CELL, "SEL")
        for line in working:
            print(f"frontend-liberty: SEL: {line}")
        print(f"frontend-liberty: SEL: Cox W L is {sel_pf * 1e3:.4f} fF")

        hand_values = {"v_sensor_rise_capacitance": average_pf, "v_sensor_fall_capacitance": average_pf,
                       "sel_rise_capacitance": sel_pf, "sel_fall_capacitance": sel_pf} | leakage
        rows = compare(hand_values, liberty)
        misses = schematic_rows(leakage_schematic, liberty)
    except (HandError, LibertyError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"frontend-liberty: cannot run: {e}", file=sys.stderr)
        return 2

    # print the schematic's leakage, a listed miss that never gates the check
    for row in misses:
        print(f"frontend-liberty: listed miss, schematic {row.name:<14} {row.text}  "
              f"{'within the bound' if row.ok else 'outside the bound'}")
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"frontend-liberty: {len(FIGURES)} figures of {CELL} at {args.corner} against {lib_path}, "
          f"{len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
