#!/usr/bin/env python3
"""Coupling hand check."""
from __future__ import annotations

import argparse
import importlib.util
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.checks.coupling_hand import hand_step_mv, judge_step  # noqa: E402
from edgetherm_hvgen.checks.hand import HandError  # noqa: E402
from edgetherm_hvgen.modelcards import COMBINED, ModelError, section_cards  # noqa: E402
from edgetherm_hvgen.rules import RuleError  # noqa: E402

spec = importlib.util.spec_from_file_location("block_coupling", ROOT / "benches" / "block_coupling.py")
bench = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = bench
spec.loader.exec_module(bench)

PROCESS = "tt"
TEMP_C = 25
VDD = 3.3
# one known capacitor from V_SENSOR to the address input A[0], which an inv_1 reads so that the fixture's
# schematic wires it as a net of the block
CC_F = 1e-15
# The fixture has the block's ports but no ring pair, so a resistor to VGND holds each ring output low
# where the ring's own output stage would, and the node has a DC path.
OUTPUT_TIE_OHM = 1e6
FRONTEND = "edgetherm_hv__frontend_ss16"
INVERTER = "edgetherm_hv__inv_1"


def subckt(path: Path, cell: str) -> tuple[list[str], str]:
    """The ports and the whole text of CELL's .subckt in PATH."""
    if not path.is_file():
        raise HandError(f"{path}: no such file; make extract writes it")
    text = path.read_text()
    ports = bench.subckt_ports(path, cell)
    start = text.lower().index(f".subckt {cell.lower()}")
    end = text.lower().index(".ends", start)
    return ports, text[start:end + len(".ends")]


def connect(ports: list[str], nodes: dict[str, str]) -> str:
    missing = [p for p in ports if p not in nodes]
    if missing:
        raise HandError(f"the fixture does not connect {', '.join(missing)}")
    return " ".join(nodes[p] for p in ports)


def fixture(build: Path, folder: Path) -> tuple[Path, Path, float]:
    """The small block, its schematic and the hand's C_total less C_sample: the frontend's own wiring on
    V_SENSOR from its extracted netlist and Cc. The frontend selects itself from EN."""
    fe_ports, fe_text = subckt(build / "extracted" / f"{FRONTEND}.spice", FRONTEND)
    inv_ports, inv_text = subckt(build / "extracted" / f"{INVERTER}.spice", INVERTER)
    fe = f"xfe {connect(fe_ports, {'SEL': 'EN', 'V_SENSOR': 'V_SENSOR', 'VPWR': 'VPWR', 'VGND': 'VGND'})} {FRONTEND}"
    inv = (f"xinv {connect(inv_ports, {'A': 'A[0]', 'Y': 'a0_n', 'VPWR': 'VPWR', 'VPB': 'VPWR', 'VGND': 'VGND', 'VNB': 'VGND'})} "
           f"{INVERTER}")
    top = f".subckt {bench.BLOCK} {' '.join(bench.PORT_NODES)}\n{fe}\n{inv}\n"
    ties = "".join(f"rtie_{p.lower()} {p} VGND {OUTPUT_TIE_OHM:g}\n" for p in ("F_CTAT", "F_PTAT"))
    netlist = folder / "fixture.spice"
    netlist.write_text(f"* small coupling fixture, written by benches/hand/coupling_run.py\n{fe_text}\n{inv_text}\n"
                       f"{top}{ties}cc V_SENSOR A[0] {CC_F:g}\n.ends\n")
    schematic = folder / "fixture_schematic.spice"
    schematic.write_text(f"* schematic of the small coupling fixture\n{top}.ends\n")
    own, total = bench.couplings(build / "extracted" / f"{FRONTEND}.spice", set())
    return netlist, schematic, total + CC_F


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the block coupling bench against dV = Cc / C_total x swing")
    ap.add_argument("--build", type=Path, default=Path("build"))
    args = ap.parse_args(argv)
    rows = []
    try:
        if not os.environ.get("PDK_ROOT"):
            raise HandError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise HandError("ngspice is not on PATH")
        build = args.build.resolve()
        folder = build / "hand" / "coupling"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        netlist, schematic, wiring_f = fixture(build, folder)
        header = folder / "header.spice"
        header.write_text(f"* {PROCESS} models, written by benches/hand/coupling_run.py\n"
                          + "\n".join(section_cards(Path(os.environ["PDK_ROOT"]) / COMBINED, PROCESS))
                          + f"\n.option seed=1\n.temp {TEMP_C}\n")

        # run the bench on the fixture
        s = bench.setup_of(VDD)
        print(f"coupling-hand: {CC_F * 1e15:g} fF from V_SENSOR to A[0], edge {bench.TOGGLE_AT:g} t_sample, "
              f"{PROCESS} at {TEMP_C} C, in {folder}")
        got = bench.measure(folder, header, netlist, schematic, s)

        # work out the step by hand and compare each direction
        c_total = s.c_sample_f + wiring_f
        step = hand_step_mv(CC_F, c_total, s.vdd)
        print(f"coupling-hand: dV = Cc / C_total x swing = {CC_F * 1e15:g} fF / {c_total * 1e15:.3f} fF x "
              f"{s.vdd:g} V = {step:.4f} mV, C_total being C_sample, Cc and the frontend's own wiring on V_SENSOR")
        for name, sign in (("toggle_up", 1), ("toggle_down", -1)):
            bench_mv = (got.plain[name] - got.grounded[name]) * 1e3
            rows.append(judge_step(f"{name}_mv", sign * step, bench_mv))
    except (HandError, ModelError, RuleError, bench.BenchError, OSError) as e:
        print(f"coupling-hand: cannot run: {e}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"coupling-hand: {len(rows)} comparisons, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
