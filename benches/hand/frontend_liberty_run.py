#!/usr/bin/env python3
"""Hand checks of frontend_ss16's Liberty.

    python benches/hand/frontend_liberty_run.py [--build build] [--corner tt_025C_3v30]
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.checks.frontend_liberty import (CELL, FIGURES, INTERVALS, PORTS, compare,  # noqa: E402
                                                     liberty_figures, read_cap_log, read_leakage_log,
                                                     swing_average)
from edgetherm_hvgen.checks.hand import HandError, load_liberty, subckt_ports  # noqa: E402
from edgetherm_hvgen.libread import LibertyError  # noqa: E402

LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"
CAP_DECK = "frontend_vsensor_cap.sp"
LEAKAGE_DECK = "frontend_leakage.sp"


def corner_of(name: str) -> dict:
    corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text()).get("corner", [])}
    if name not in corners:
        raise HandError(f"{LIMITS}: no corner {name}")
    return corners[name]


def netlist_of(path: Path) -> Path:
    """A netlist of CELL whose ports stand in the decks' order."""
    ports = subckt_ports(path, CELL)
    if ports != PORTS:
        raise HandError(f"{path}: ports {' '.join(ports)}, the decks expect {' '.join(PORTS)}")
    return path.resolve()


def run_decks(run: Path, pdk_root: Path, extracted: Path, schematic: Path, corner: dict) -> dict[str, str]:
    """Both decks in their own ngspice processes, in one run folder; the log text of each."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(pdk_root / SPINIT, run / ".spiceinit")
    (run / "point.sp").write_text(
        "* models, corner and swing, written by benches/hand/frontend_liberty_run.py\n"
        f".lib {pdk_root / MODELS} {corner['process']}\n"
        f".temp {corner['temp']}\n"
        f".param vdd = {corner['vdd']} intervals = {INTERVALS}\n")
    (run / "extracted.sp").write_text(f"* extracted netlist\n.include {extracted}\n")
    (run / "schematic.sp").write_text(f"* schematic\n.include {schematic}\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    procs = {}
    for deck in (CAP_DECK, LEAKAGE_DECK):
        shutil.copy(HERE / deck, run / deck)
        log = open(run / deck.replace(".sp", ".log"), "w")
        print(f"frontend-liberty: running ngspice on {deck} in {run}")
        procs[deck] = (subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                        stdin=subprocess.DEVNULL, env=env), log)
    logs = {}
    for deck, (proc, log) in procs.items():
        rc = proc.wait()
        log.close()
        path = run / deck.replace(".sp", ".log")
        if rc != 0:
            raise HandError(f"ngspice exited {rc} on {deck}; see {path}")
        logs[deck] = path.read_text(errors="replace")
    return logs


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="second simulations of frontend_ss16's Liberty capacitance and leakage")
    ap.add_argument("--build", default="build")
    ap.add_argument("--corner", default="tt_025C_3v30")
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        corner = corner_of(args.corner)
        vdd = float(corner["vdd"])

        # read the Liberty's figures
        lib_path = build / "lib" / f"edgetherm_hv__{args.corner}.lib"
        liberty = liberty_figures(load_liberty(lib_path))
        print(f"frontend-liberty: {lib_path}, {CELL}")

        # check both netlists' port order against the decks
        extracted = netlist_of(build / "extracted" / f"{CELL}.spice")
        schematic = netlist_of(build / "cdl" / f"{CELL}.cdl")
        print(f"frontend-liberty: capacitance on {extracted}, leakage on {schematic}")

        # simulate the capacitance and the leakage
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        run = build / "hand" / "frontend_liberty" / args.corner
        logs = run_decks(run, Path(os.environ["PDK_ROOT"]), extracted, schematic, corner)
        try:
            levels, caps = read_cap_log(logs[CAP_DECK], vdd)
        except HandError as e:
            raise HandError(f"{run / CAP_DECK.replace('.sp', '.log')}: {e}") from None
        try:
            leakage = read_leakage_log(logs[LEAKAGE_DECK], vdd)
        except HandError as e:
            raise HandError(f"{run / LEAKAGE_DECK.replace('.sp', '.log')}: {e}") from None
        for line in (logs[CAP_DECK] + logs[LEAKAGE_DECK]).splitlines():
            if line.startswith("INFO "):
                print(f"frontend-liberty: info: {line[5:]}")

        # integrate C(V) over the swing
        average_pf = swing_average(levels, [c * 1e12 for c in caps], vdd)
        print(f"frontend-liberty: C(V_SENSOR) {caps[0] * 1e15:.4f} fF at 0 V, {caps[len(caps) // 2] * 1e15:.4f} fF "
              f"at {levels[len(levels) // 2]:g} V, {caps[-1] * 1e15:.4f} fF at {levels[-1]:g} V; integral over "
              f"the swing / {vdd:g} V = {average_pf * 1e3:.4f} fF (Simpson, {INTERVALS} intervals)")
        hand_values = {"v_sensor_rise_capacitance": average_pf, "v_sensor_fall_capacitance": average_pf} | leakage
        rows = compare(hand_values, liberty)
    except (HandError, LibertyError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as e:
        print(f"frontend-liberty: cannot run: {e}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"frontend-liberty: {len(FIGURES)} figures of {CELL} at {args.corner} against {lib_path}, "
          f"{len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
