#!/usr/bin/env python3
"""Hand checks of inv_1.

    python benches/hand/run.py [--build build] [--corner tt_025C_3v30]
"""
from __future__ import annotations

import argparse
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from edgetherm_hvgen.checks.hand import (FIGURES, HandError, check_levels, compare, corner_of, liberty_figures,
                                         load_liberty, max_capacitance_point, max_capacitance_rows, read_results,
                                         subckt_ports, table_point)
from edgetherm_hvgen.libread import LibertyError

sys.path.insert(0, str(Path(__file__).resolve().parent))
from inv_1_pin_cap import hand_pin_cap  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
CELL = "edgetherm_hv__inv_1"
# the decks wire the subckt by position, so its ports must stand in this order
PORTS = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"
DECKS = {
    "inv_1_timing.sp": ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy",
                        "fall_energy", "y_after_fall", "y_after_rise"),
    "inv_1_leakage.sp": ("leakage_a0", "y_a0", "leakage_a1", "y_a1"),
}



def run_decks(run: Path, pdk_root: Path, netlist: Path, corner: dict, slew_ns: float, load_pf: float,
              decks: tuple[str, ...] = tuple(DECKS)) -> dict:
    """Each of DECKS in its own ngspice process, all in one run folder; the RESULT values of each."""
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    shutil.copy(pdk_root / SPINIT, run / ".spiceinit")
    (run / "point.sp").write_text(
        "* table point and corner, written by benches/hand/run.py\n"
        f".lib {pdk_root / MODELS} {corner['process']}\n"
        f".include {netlist.resolve()}\n"
        f".temp {corner['temp']}\n"
        f".param vdd = {corner['vdd']} slew = {slew_ns * 1e-9:.9g} load = {load_pf * 1e-12:.9g}\n")
    env = dict(os.environ, OMP_NUM_THREADS="1")
    procs = {}
    for deck in decks:
        shutil.copy(HERE / deck, run / deck)
        log = open(run / deck.replace(".sp", ".log"), "w")
        print(f"hand: running ngspice on {deck} in {run}")
        procs[deck] = (subprocess.Popen(["ngspice", "-b", deck], cwd=run, stdout=log, stderr=subprocess.STDOUT,
                                        env=env), log)
    results = {}
    for deck, (proc, log) in procs.items():
        rc = proc.wait()
        log.close()
        text = (run / deck.replace(".sp", ".log")).read_text()
        if rc != 0:
            raise HandError(f"ngspice exited {rc} on {deck}; see {run / deck.replace('.sp', '.log')}")
        try:
            results[deck] = read_results(text, DECKS[deck])
        except HandError as e:
            raise HandError(f"{deck}: {e}") from None
        for line in text.splitlines():
            if line.startswith("INFO "):
                print(f"hand: info: {line[5:]}")
    return results


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="hand checks of inv_1 against the Liberty")
    ap.add_argument("--build", default="build")
    ap.add_argument("--corner", default="tt_025C_3v30")
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        pdk_root = Path(os.environ["PDK_ROOT"])
        corner = corner_of(LIMITS, args.corner)

        # read the Liberty and its figures at the table point
        lib_path = build / "lib" / f"edgetherm_hv__{args.corner}.lib"
        lib = load_liberty(lib_path)
        slew, load = table_point(lib)
        liberty = liberty_figures(lib, CELL)
        print(f"hand: {lib_path}, {CELL}, table point slew {slew:g} ns, load {load:g} pF")

        # check the netlist's port order against the decks
        netlist = build / "extracted" / f"{CELL}.spice"
        ports = subckt_ports(netlist, CELL)
        if ports != PORTS:
            raise HandError(f"{netlist}: ports {' '.join(ports)}, the decks expect {' '.join(PORTS)}")

        # work out the pin capacitance by hand
        cap, working = hand_pin_cap(pdk_root, netlist)
        for line in working:
            print(f"hand: pin cap: {line}")

        # simulate the delays, transitions, energies and leakage
        results = run_decks(build / "hand" / args.corner, pdk_root, netlist, corner, slew, load)
        timing, leakage = results["inv_1_timing.sp"], results["inv_1_leakage.sp"]
        vdd = float(corner["vdd"])
        check_levels(timing, vdd, low=("y_after_fall",), high=("y_after_rise",))
        check_levels(leakage, vdd, low=("y_a1",), high=("y_a0",))
        hand = {k: timing[k] for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
        hand |= {"rise_power": timing["rise_energy"], "fall_power": timing["fall_energy"],
                 "leakage_a0": leakage["leakage_a0"], "leakage_a1": leakage["leakage_a1"],
                 "rise_capacitance": cap, "fall_capacitance": cap}
        rows = compare(hand, liberty)

        # simulate the slowest input into max_capacitance and into the next load of the grid
        limit, next_load, top_slew = max_capacitance_point(lib, CELL)
        transitions = {}
        for load in (limit, next_load):
            if load is None:
                continue
            edge = run_decks(build / "hand" / args.corner / f"max_cap_{load:g}pF", pdk_root, netlist, corner,
                             top_slew, load, ("inv_1_timing.sp",))["inv_1_timing.sp"]
            check_levels(edge, vdd, low=("y_after_fall",), high=("y_after_rise",))
            transitions[load] = (edge["rise_transition"], edge["fall_transition"])
            print(f"hand: max_cap: at {top_slew:g} ns and {load:g} pF the output rises in "
                  f"{edge['rise_transition']:.4g} ns and falls in {edge['fall_transition']:.4g} ns")
        rows += max_capacitance_rows(top_slew, limit, next_load, transitions)
    except (HandError, LibertyError, OSError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"hand: cannot run: {e}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"hand: {len(FIGURES)} figures and max_capacitance of {CELL} at {args.corner} against {lib_path}, "
          f"{len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
