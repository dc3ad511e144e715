#!/usr/bin/env python3
"""V_SENSOR coupling table.

Reads the SPEF that extract_line.tcl writes for each routing of the sensor select block, and prints
V_SENSOR's coupling to each net of the block's own routing and its exposure in mV and in C:

    python flow/sensor_select/coupling.py --shielded build/block/shielded/sensor_line.spef \\
        --unshielded build/block/unshielded/sensor_line.spef --out build/block/coupling.md
"""
from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# the rule table loader lies in the package at the repository root
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from edgetherm_hvgen import rules  # noqa: E402

LINE = "V_SENSOR"
SUPPLIES = {"VGND", "VPWR"}
# The exposure takes one full supply swing on each coupled net, at the supply where the readout trims.
VPWR_V = 3.3
# The unshielded routing must show at least this much, so that the study compares a quiet line with an
# exposed one.
EXPOSED_LEAST_C = 0.1
UNITS_FF = {"FF": 1.0, "PF": 1e3, "NF": 1e6, "F": 1e15}


class SpefError(ValueError):
    """A SPEF that the table cannot be made from."""


@dataclass
class Line:
    """V_SENSOR's extracted capacitances, in fF."""
    total_ff: float
    coupling_ff: dict[str, float]
    inside_cells_ff: dict[str, float]

    @property
    def routing_ff(self) -> float:
        return sum(abs(c) for c in self.coupling_ff.values())

    @property
    def supplies_ff(self) -> float:
        """What the line has to VGND, VPWR and the substrate, which the extractor grounds."""
        return self.total_ff - sum(self.coupling_ff.values()) - sum(self.inside_cells_ff.values())


def _header(text: str, key: str) -> str:
    found = re.search(rf"^\*{key}\s+(.+?)\s*$", text, re.M)
    if not found:
        raise SpefError(f"no *{key} line")
    return found.group(1).strip().strip('"')


def _number(word: str, where: str) -> float:
    try:
        return float(word)
    except ValueError:
        raise SpefError(f"{where}: {word!r} is not a number") from None


def read_spef(text: str) -> tuple[dict[str, str], dict[str, dict], float]:
    """Each node's net, each net's total and CAP lines, and the capacitance unit in fF."""
    if not text.startswith("*SPEF"):
        raise SpefError("no *SPEF header")
    scale, unit = _header(text, "C_UNIT").split()
    if unit.upper() not in UNITS_FF:
        raise SpefError(f"unknown *C_UNIT {unit}")
    unit_ff = _number(scale, "*C_UNIT") * UNITS_FF[unit.upper()]
    delimiter = _header(text, "DELIMITER")

    # read the name map
    names: dict[str, str] = {}
    map_text = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?:PORTS|D_NET|POWER_NETS|GROUND_NETS)\b", text, re.M | re.S)
    for line in (map_text.group(1).splitlines() if map_text else []):
        words = line.split()
        if len(words) == 2 and words[0].startswith("*"):
            names[words[0]] = words[1]
        elif words:
            raise SpefError(f"name map line {line.strip()!r}")

    def name(word: str) -> str:
        return names.get(word, word)

    def node(word: str) -> str:
        base, mark, rest = word.partition(delimiter)
        return name(base) + mark + rest

    # read each net
    nets: dict[str, dict] = {}
    owner: dict[str, str] = {}
    blocks = re.findall(r"^\*D_NET\s+(.*?)^\*END\s*$", text, re.M | re.S)
    if text.count("*D_NET") != len(blocks):
        raise SpefError(f"{text.count('*D_NET')} *D_NET sections and {len(blocks)} *END lines")
    for body in blocks:
        lines = body.splitlines()
        head = lines[0].split()
        if len(head) != 2:
            raise SpefError(f"*D_NET line {lines[0].strip()!r}")
        net = name(head[0])
        caps, section = [], None
        for line in lines[1:]:
            words = line.split()
            if not words:
                continue
            if words[0] in ("*CONN", "*CAP", "*RES", "*INDUC"):
                section = words[0]
            elif section == "*CONN":
                if words[0] not in ("*P", "*I") or len(words) < 2:
                    raise SpefError(f"{net}: connection line {line.strip()!r}")
                owner[node(words[1])] = net
            elif section == "*CAP":
                if len(words) not in (3, 4):
                    raise SpefError(f"{net}: capacitance line {line.strip()!r}")
                caps.append([node(w) for w in words[1:-1]] + [_number(words[-1], net) * unit_ff])
            elif section is None:
                raise SpefError(f"{net}: line {line.strip()!r} before any section")
        nets[net] = {"total_ff": _number(head[1], net) * unit_ff, "caps": caps}
    if not nets:
        raise SpefError("no *D_NET section")

    # give every internal node its net
    for net, data in nets.items():
        for cap in data["caps"]:
            for point in cap[:-1]:
                base = point.partition(delimiter)[0]
                if base in nets:
                    owner.setdefault(point, base)
    return owner, nets, unit_ff


def line_capacitance(text: str) -> Line:
    """V_SENSOR's total, its coupling to each routing net, and what it couples to inside cells."""
    owner, nets, _ = read_spef(text)
    divider = _header(text, "DIVIDER")
    if LINE not in nets:
        raise SpefError(f"no *D_NET {LINE}")
    coupling: dict[str, float] = {}
    inside: dict[str, float] = {}
    for cap in nets[LINE]["caps"]:
        if len(cap) == 2:
            continue
        first, second, value = cap
        found = [owner.get(first), owner.get(second)]
        if None in found:
            raise SpefError(f"{LINE}: coupling node {[first, second][found.index(None)]} is on no net")
        if found.count(LINE) != 1:
            raise SpefError(f"{LINE}: coupling {first} {second} does not join {LINE} to another net")
        other = found[1] if found[0] == LINE else found[0]

        # sort the coupled net
        # A net named with the divider lies inside a cell instance, and a routing cannot change it.
        if divider in other:
            inside[other] = inside.get(other, 0.0) + value
        elif other in SUPPLIES:
            continue
        else:
            coupling[other] = coupling.get(other, 0.0) + value
    return Line(nets[LINE]["total_ff"], coupling, inside)


def largest(coupling: dict[str, float]) -> tuple[str, float] | None:
    """The net with the greatest coupling magnitude, the first one read where two are equal."""
    best = None
    for net, value in coupling.items():
        if best is None or abs(value) > abs(best[1]):
            best = (net, value)
    return best


@dataclass
class Exposure:
    total_ff: float
    mv: float
    c: float


def exposure(line: Line, c_sample_pf: float, tc_mv_per_c: float) -> Exposure:
    """The sum over routing nets of |Cc| x VPWR / C_total, in mV and in C through the stated TC."""
    total = c_sample_pf * 1e3 + line.total_ff
    mv = line.routing_ff * VPWR_V * 1e3 / total
    return Exposure(total, mv, mv / abs(tc_mv_per_c))


def table(routings: dict[str, Line], c_sample_pf: float, tc_mv_per_c: float) -> str:
    """The summary table and the table of coupled nets, in Markdown."""
    rows = ["| routing | line, fF | to the supplies, fF | to routing nets, fF | routing nets | largest | "
            "C_total, fF | exposure, mV | exposure, C |",
            "|---|---|---|---|---|---|---|---|---|"]
    for name, line in routings.items():
        found = exposure(line, c_sample_pf, tc_mv_per_c)
        best = largest(line.coupling_ff)
        rows.append(f"| {name} | {line.total_ff:.3f} | {line.supplies_ff:.3f} | {line.routing_ff:.3f} | "
                    f"{len(line.coupling_ff)} | {f'`{best[0]}`, {best[1]:.3f} fF' if best else 'none'} | "
                    f"{found.total_ff:.1f} | {found.mv:.3f} | {found.c:.3f} |")
    nets = sorted({n for line in routings.values() for n in line.coupling_ff},
                  key=lambda n: (-max(abs(line.coupling_ff.get(n, 0.0)) for line in routings.values()), n))
    rows += ["", "| net | " + " | ".join(f"{name}, fF" for name in routings) + " |",
             "|---|" + "---|" * len(routings)]
    for net in nets:
        rows.append(f"| `{net}` | " + " | ".join(
            f"{line.coupling_ff[net]:.3f}" if net in line.coupling_ff else "" for line in routings.values()) + " |")
    inside = sorted({n for line in routings.values() for n in line.inside_cells_ff})
    if inside:
        rows += ["", f"Not counted, inside cell instances: {', '.join(inside)}."]
    return "\n".join(rows) + "\n"


def check(routings: dict[str, Line], c_sample_pf: float, tc_mv_per_c: float) -> list[str]:
    """What the two routings must show: an exposed unshielded line and a smaller shielded exposure."""
    shielded = exposure(routings["shielded"], c_sample_pf, tc_mv_per_c).c
    unshielded = exposure(routings["unshielded"], c_sample_pf, tc_mv_per_c).c
    faults = []
    if unshielded < EXPOSED_LEAST_C:
        faults.append(f"the unshielded exposure {unshielded:.3f} C is under {EXPOSED_LEAST_C} C")
    if shielded >= unshielded:
        faults.append(f"the shielded exposure {shielded:.3f} C is not under the unshielded {unshielded:.3f} C")
    return faults


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--shielded", type=Path, required=True, help="SPEF of the SHIELD=1 routing")
    parser.add_argument("--unshielded", type=Path, required=True, help="SPEF of the SHIELD=0 routing")
    parser.add_argument("--rules", type=Path, default=None, help="rule table, rules/sky130_hv.toml when unset")
    parser.add_argument("--out", type=Path, default=None, help="Markdown file for the tables")
    args = parser.parse_args(argv)
    try:
        table_rules = rules.load(args.rules)
        c_sample_pf = table_rules.frontend("c_sample_pf")
        tc_mv_per_c = table_rules.frontend("tc_frontend_ss16_mv_per_c")

        # read both routings
        routings = {}
        for name, path in (("shielded", args.shielded), ("unshielded", args.unshielded)):
            print(f"coupling: reading the {name} routing from {path}")
            if not path.is_file():
                raise SpefError(f"{path}: no SPEF")
            try:
                routings[name] = line_capacitance(path.read_text())
            except SpefError as error:
                raise SpefError(f"{path}: {error}") from None
    except (SpefError, rules.RuleError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 2

    # write the tables and judge them
    text = table(routings, c_sample_pf, tc_mv_per_c)
    print(text, end="")
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        print(f"coupling: wrote {args.out}")
    faults = check(routings, c_sample_pf, tc_mv_per_c)
    for fault in faults:
        print(f"coupling: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
