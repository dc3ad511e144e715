#!/usr/bin/env python3
"""Kit context table.

    python benches/kit_context.py [--build build] [--out doc/kit-context.md]
"""
from __future__ import annotations

import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from edgetherm_hvgen import full_name
from edgetherm_hvgen.cells import registry
from edgetherm_hvgen.libread import Group, LibertyError, read

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "edgetherm_hv.limits.toml"
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
KIT_LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
KIT_CORNER = ("tt_025C_1v80", "tt", 1.8, 25.0)
OUR_CORNER = "tt_025C_3v30"

# kit cell, ports in its subckt order, inputs, outputs, function, our cell of the same kind
KIT_CELLS = (
    ("sky130_fd_sc_hd__inv_1", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), "!A", "inv_1"),
    ("sky130_fd_sc_hd__inv_2", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), "!A", "inv_2"),
    ("sky130_fd_sc_hd__inv_4", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",), "!A", "inv_4"),
    ("sky130_fd_sc_hd__buf_2", ("A", "VGND", "VNB", "VPB", "VPWR", "X"), ("A",), ("X",), "A", "buf_2"),
    ("sky130_fd_sc_hd__buf_8", ("A", "VGND", "VNB", "VPB", "VPWR", "X"), ("A",), ("X",), "A", "buf_8"),
    ("sky130_fd_sc_hd__a21oi_1", ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A1", "A2", "B1"), ("Y",),
     "!((A1&A2)|B1)", "a21oi_1"),
    ("sky130_fd_sc_hd__nand2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A", "B"), ("Y",), "!(A&B)",
     "nand2_1"),
)
# tie cells, compared by their one leakage state: kit cell, ports in its subckt order, (output, function),
# our cell of the same kind
KIT_TIES = (
    ("sky130_fd_sc_hd__conb_1", ("VGND", "VNB", "VPB", "VPWR", "HI", "LO"), (("HI", "1"), ("LO", "0")), "conb_1"),
)
# Each kit cell is read at index_1[3] of its own delay tables and at index_2[0], 0.5 fF, the lightest load
# of every kit cell. The kit's grids differ from cell to cell, so the slew differs too. The characteriser
# needs a grid of two by two, so the kit cell's next slew and a second load are added, and only the first
# point is read.
SLEW_INDEX = 3
LOAD_PF = 0.0005
# A tie cell has no input, so the characteriser runs its operating point alone and reads no slew of this
# grid, which it still needs.
SLEW_INDEX_NS_TIE = 0.1
SECOND_LOAD_PF = 0.00115039
EDGES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class ContextError(RuntimeError):
    pass


def _at(values: list[float], want: float, what: str) -> int:
    hits = [k for k, v in enumerate(values) if math.isclose(v, want, rel_tol=1e-6)]
    if len(hits) != 1:
        raise ContextError(f"{what}: {want} is not on the kit's index {values}")
    return hits[0]


def _timing(lib: Group, cell: str, pin: str, related: str) -> Group:
    c = lib.one("cell", cell)
    timing = [t for t in c.one("pin", pin).sub("timing") if t.attrs.get("related_pin") == related]
    if len(timing) != 1:
        raise ContextError(f"{cell}: {len(timing)} timing groups {related} -> {pin} in the kit's Liberty")
    return timing[0]


def kit_point(lib: Group, cell: str, pin: str, related: str) -> tuple[float, float]:
    """The slew at SLEW_INDEX of the kit cell's cell_rise table and the slew after it, in ns."""
    slews = _timing(lib, cell, pin, related).one("cell_rise").index(1)
    if len(slews) <= SLEW_INDEX + 1:
        raise ContextError(f"{cell}: the kit's slew index {slews} has no index_1[{SLEW_INDEX + 1}]")
    return slews[SLEW_INDEX], slews[SLEW_INDEX + 1]


def kit_entries(lib: Group, cell: str, pin: str, related: str, slew_ns: float) -> dict[str, float]:
    """The kit's cell_rise, cell_fall and transitions of one arc at SLEW_NS and LOAD_PF."""
    timing = _timing(lib, cell, pin, related)
    out = {}
    for edge in EDGES:
        t = timing.one(edge)
        i = _at(t.index(1), slew_ns, f"{cell} {edge} index_1")
        j = _at(t.index(2), LOAD_PF, f"{cell} {edge} index_2")
        out[edge] = t.values()[i][j]
    return out


def our_entries(result: dict, pin: str, related: str, slew_ns: float) -> dict[str, float]:
    """Our characteriser's figures of one arc at the grid's first point."""
    if result["index_slew_ns"][0] != slew_ns or result["index_load_pf"][0] != LOAD_PF:
        raise ContextError(f"{result['cell']}: the grid does not start at {slew_ns} ns, {LOAD_PF} pF")
    arcs = [a for a in result["arcs"] if a["pin"] == pin and a["related_pin"] == related]
    if len(arcs) != 1:
        raise ContextError(f"{result['cell']}: {len(arcs)} arcs {related} -> {pin} from the characteriser")
    return {edge: arcs[0][edge][0][0] for edge in EDGES}


def kit_leakage(lib: Group, cell: str) -> float:
    """The kit's cell_leakage_power of CELL, in the Liberty's unit."""
    try:
        return float(lib.one("cell", cell).attrs["cell_leakage_power"])
    except (KeyError, ValueError):
        raise ContextError(f"{cell}: no numeric cell_leakage_power in the kit's Liberty") from None


def our_leakage(result: dict) -> float:
    """Our characteriser's one leakage state of a tie cell, in nW."""
    states = result["leakage"]
    if len(states) != 1 or states[0]["when"]:
        raise ContextError(f"{result['cell']}: {len(states)} leakage states, a tie cell has one with no condition")
    return states[0]["power_nw"]


def source_stamp(package: Path) -> str:
    """sha256 of the characteriser's .py files in name order."""
    h = hashlib.sha256()
    files = sorted(package.glob("*.py"))
    if not files:
        raise ContextError(f"{package}: no characteriser source")
    for f in files:
        h.update(f.name.encode() + b"\0" + f.read_bytes())
    return h.hexdigest()[:12]


def git_state() -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as e:
        raise ContextError(f"git cannot name the commit: {e}") from None
    return f"commit {head}" + (" with uncommitted changes to tracked files" if dirty else "")


def ngspice_version() -> str:
    if shutil.which("ngspice") is None:
        raise ContextError("ngspice is not on PATH")
    text = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    m = re.search(r"ngspice-\S+", text)
    if not m:
        raise ContextError("ngspice -v names no version")
    return m.group(0)


def _pct(ours: float, kit: float) -> str:
    return f"{(ours - kit) / kit * 100:+.1f} %"


def document(rows: list[dict], run: dict, ties: list[dict] = ()) -> str:
    lines = [
        "# Kit context: our characteriser on sky130_fd_sc_hd cells",
        "",
        "This page is generated by `benches/kit_context.py`, so you do not edit it. You make it again from the "
        f"repository root with `make kit-context`. This copy was made by `{run['command']}` at {run['made']}, "
        f"with the characteriser `edgetherm_hvgen.characterise` ({run['where']}) at source sha256 {run['stamp']} "
        f"(its .py files in name order) and {run['ngspice']}.",
        "",
        "The table is for information only and carries no pass mark. It runs the project's characteriser on the "
        "kit's own netlists of the sky130_fd_sc_hd cells nearest to ours, and compares the result with the "
        "kit's Liberty table at one point of each kit cell's grid. Beside it stands our own cell at "
        f"{OUR_CORNER}, from our characteriser on our extracted netlist at the same slew and load.",
        "",
        "## What was run",
        "",
        "| item | value |",
        "|---|---|",
        f"| kit netlist | `$PDK_ROOT/{KIT_SPICE}` |",
        f"| kit Liberty | `$PDK_ROOT/{KIT_LIB}` |",
        f"| kit corner | {KIT_CORNER[0]}: process {KIT_CORNER[1]}, {KIT_CORNER[2]:g} V, {KIT_CORNER[3]:g} C |",
        f"| our corner | {OUR_CORNER}, from `{LIMITS.relative_to(ROOT)}` |",
        f"| input slew | index_1[{SLEW_INDEX}] of each kit cell's delay tables, given in each row |",
        f"| output load | {LOAD_PF:g} pF, index_2[0], the lightest load of every kit cell's tables |",
        "| method | the characteriser's own: straight input ramp, delay 50 % to 50 %, transition 20 % to 80 % |",
        "",
        "Note that the kit's SPICE netlist holds the transistors only, with no wiring capacitance, so at this "
        "light load our figures from it are expected to come out faster than the kit's tables.",
        "",
        "## Results",
        "",
        "Times are in ns. The difference is ours less the kit's, over the kit's.",
        "",
        f"| kit cell | arc | edge | slew | load | ours | kit | difference | edgetherm_hv cell | at {OUR_CORNER} |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        own = f"{r['own']:.4g}" if r["own"] is not None else "not drawn yet"
        lines.append(f"| {r['kit_cell']} | {r['arc']} | {r['edge']} | {r['slew']:g} | {LOAD_PF:g} | {r['ours']:.4g} | "
                     f"{r['kit']:.4g} | {_pct(r['ours'], r['kit'])} | {r['own_cell']} | {own} |")
    if ties:
        lines += [
            "",
            "## Tie cells",
            "",
            "A tie cell has no arc, so it is set beside the kit's cell by its one leakage state, in nW, from the "
            "same runs. With its outputs open a tie cell draws current only through the junctions of its "
            "netlist, and the kit's netlist of conb_1 holds two poly resistors and no transistor.",
            "",
            f"| kit cell | ours on the kit's netlist | kit | edgetherm_hv cell | at {OUR_CORNER} |",
            "|---|---|---|---|---|",
        ]
        for t in ties:
            own = f"{t['own']:.4g}" if t["own"] is not None else "not drawn yet"
            lines.append(f"| {t['kit_cell']} | {t['ours']:.4g} | {t['kit']:.4g} | {t['own_cell']} | {own} |")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="our characteriser against the kit's tables, for information")
    ap.add_argument("--build", default="build")
    ap.add_argument("--out", default=str(ROOT / "doc" / "kit-context.md"))
    args = ap.parse_args(argv)
    build = Path(args.build)
    try:
        try:
            import edgetherm_hvgen.characterise as char
            from edgetherm_hvgen.characterise import CellSpec, CharacteriseError, Corner, characterise_cell
        except ImportError as e:
            raise ContextError(f"the characteriser cannot be imported: {e}") from None
        if not os.environ.get("PDK_ROOT"):
            raise ContextError("PDK_ROOT is not set")
        pdk = Path(os.environ["PDK_ROOT"])
        version = ngspice_version()
        corners = {c["name"]: c for c in tomllib.loads(LIMITS.read_text()).get("corner", [])}
        if OUR_CORNER not in corners:
            raise ContextError(f"{LIMITS}: no corner {OUR_CORNER}")
        c = corners[OUR_CORNER]
        ours_corner = Corner(OUR_CORNER, c["process"], float(c["vdd"]), float(c["temp"]))
        kit_corner = Corner(*KIT_CORNER)

        # read each kit cell's point from the kit's Liberty
        print(f"kit context: reading $PDK_ROOT/{KIT_LIB}")
        kit_lib = read(pdk / KIT_LIB)
        points = {subckt: kit_point(kit_lib, subckt, outputs[0], inputs[0])
                  for subckt, _, inputs, outputs, _, _ in KIT_CELLS}

        # list the jobs: each kit cell, and each of our cells that is drawn, at the kit cell's point
        reg = registry()
        jobs = {}
        for subckt, ports, inputs, outputs, function, own in KIT_CELLS:
            jobs[subckt] = (CellSpec(subckt, ports, inputs, outputs, function), pdk / KIT_SPICE, kit_corner,
                            points[subckt])
            if own in reg:
                circ = reg[own][0]
                name = full_name(own)
                jobs[name] = (CellSpec(name, tuple(circ.ports), tuple(circ.inputs), tuple(circ.outputs),
                                       circ.function), build / "extracted" / f"{name}.spice", ours_corner,
                              points[subckt])
        for subckt, ports, functions, own in KIT_TIES:
            outputs = tuple(o for o, _ in functions)
            jobs[subckt] = (CellSpec(subckt, ports, (), outputs, "", functions=functions), pdk / KIT_SPICE,
                            kit_corner, (SLEW_INDEX_NS_TIE, SLEW_INDEX_NS_TIE * 2))
            if own in reg:
                circ = reg[own][0]
                name = full_name(own)
                jobs[name] = (CellSpec(name, tuple(circ.ports), (), outputs, "", functions=functions),
                              build / "extracted" / f"{name}.spice", ours_corner,
                              (SLEW_INDEX_NS_TIE, SLEW_INDEX_NS_TIE * 2))
        for name, (_, netlist, _, _) in jobs.items():
            if not netlist.is_file():
                raise ContextError(f"{netlist}: no netlist for {name}")

        # characterise every job in its own run folder, one ngspice process at a time each
        def one(name):
            spec, netlist, corner, slews = jobs[name]
            print(f"kit context: characterising {name} at {corner.name}, {slews[0]:g} ns")
            return characterise_cell(spec, netlist, corner, build / "kit_context" / name, list(slews),
                                     [LOAD_PF, SECOND_LOAD_PF])

        try:
            with ThreadPoolExecutor(max_workers=len(os.sched_getaffinity(0)) or 1) as pool:
                results = dict(zip(jobs, pool.map(one, jobs)))
        except CharacteriseError as e:
            raise ContextError(f"the characteriser failed: {e}") from None

        # pair the kit's tables with ours at each kit cell's point
        rows = []
        for subckt, _, inputs, outputs, _, own in KIT_CELLS:
            own_name = full_name(own)
            slew = points[subckt][0]
            for related in inputs:
                kit = kit_entries(kit_lib, subckt, outputs[0], related, slew)
                ours = our_entries(results[subckt], outputs[0], related, slew)
                mine = None
                if own_name in results:
                    mine = our_entries(results[own_name], reg[own][0].outputs[0], related, slew)
                for edge in EDGES:
                    rows.append({"kit_cell": subckt.removeprefix("sky130_fd_sc_hd__"), "arc": f"{related} to "
                                 f"{outputs[0]}", "edge": edge, "slew": slew, "ours": ours[edge], "kit": kit[edge],
                                 "own_cell": own, "own": mine[edge] if mine else None})
        ties = []
        for subckt, _, _, own in KIT_TIES:
            own_name = full_name(own)
            ties.append({"kit_cell": subckt.removeprefix("sky130_fd_sc_hd__"), "ours": our_leakage(results[subckt]),
                         "kit": kit_leakage(kit_lib, subckt), "own_cell": own,
                         "own": our_leakage(results[own_name]) if own_name in results else None})
        package = Path(char.__file__).resolve().parent
        run = {"command": " ".join(["python", *(sys.argv if argv is None else ["benches/kit_context.py", *argv])]),
               "made": git_state(), "stamp": source_stamp(package), "ngspice": version,
               "where": "the repository's own" if package.is_relative_to(ROOT) else "a copy from outside the repository"}
    except (ContextError, LibertyError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"kit context: cannot run: {e}", file=sys.stderr)
        return 2
    for r in rows:
        print(f"kit context: {r['kit_cell']} {r['arc']} {r['edge']}: ours {r['ours']:.4g} ns, kit {r['kit']:.4g} ns, "
              f"{_pct(r['ours'], r['kit'])}")
    out = Path(args.out)
    for t in ties:
        print(f"kit context: {t['kit_cell']} leakage: ours {t['ours']:.4g} nW, kit {t['kit']:.4g} nW")
    out.write_text(document(rows, run, ties))
    print(f"kit context: wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
