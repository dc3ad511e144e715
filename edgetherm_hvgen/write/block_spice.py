"""Block schematic from structural Verilog.

    python -m edgetherm_hvgen.write.block_spice VERILOG --cdl DIR [--top NAME] [-o FILE]
"""
from __future__ import annotations

import argparse
import re
import sys
from pathlib import Path

# The block's schematic connects every instance by pin name against its cell's CDL .subckt line, because
# the Verilog models and the CDL list their ports in different orders, and ties every supply port to the
# block's VPWR, VGND or LVPWR. It never reads the layout, so LVS judges the drawing against the netlist as
# written.

SUPPLY = {"VPWR": "VPWR", "VPB": "VPWR", "VGND": "VGND", "VNB": "VGND", "LVPWR": "LVPWR"}
# Every block has VPWR and VGND as ports. LVPWR is a port only of a block whose cells use it, so that a
# block without ro_ptat keeps its port list.
BLOCK_SUPPLIES = ("VPWR", "VGND")
OWN_SUPPLIES = ("LVPWR",)
NAME = r"[A-Za-z_][A-Za-z0-9_$]*"
NET = re.compile(rf"^({NAME})(?:\[(\d+)\])?$")
COMMENT = re.compile(r"//[^\n]*|/\*.*?\*/", re.S)
PORT_DECL = re.compile(rf"^(input|output|inout|wire)\s+(?:\[(\d+):(\d+)\]\s+)?({NAME}(?:\s*,\s*{NAME})*)$")
INSTANCE = re.compile(rf"^({NAME})\s+({NAME})\s*\((.*)\)$", re.S)
PIN = re.compile(rf"^\.({NAME})\s*\(\s*([^()]*?)\s*\)$")


class BlockError(ValueError):
    pass


def read_cdl(folder: Path) -> dict[str, tuple[list[str], str]]:
    """The port order and the text of every .subckt in the CDL files of FOLDER."""
    if not folder.is_dir():
        raise BlockError(f"{folder}: no CDL folder")
    cells: dict[str, tuple[list[str], str]] = {}
    for path in sorted(folder.glob("*.cdl")):
        current, ports, body = None, [], []
        for line in path.read_text().splitlines():
            words = line.split()
            head = words[0].lower() if words else ""
            if head == ".subckt":
                if len(words) < 2:
                    raise BlockError(f"{path}: .subckt line with no name")
                current, ports, body = words[1], words[2:], [line]
            elif current is not None:
                body.append(line)
                if head == ".ends":
                    cells[current] = (ports, "\n".join(body))
                    current = None
        if current is not None:
            raise BlockError(f"{path}: .subckt {current} has no .ends")
    if not cells:
        raise BlockError(f"{folder}: no .subckt in any CDL file")
    return cells


def _bits(name: str, msb: str | None, lsb: str | None) -> list[str]:
    if msb is None:
        return [name]
    hi, lo = int(msb), int(lsb)
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


def read_verilog(text: str, top: str | None = None) -> tuple[str, list[str], list[tuple]]:
    """Module name, its port bits in order, and its instances (cell, name, pins)."""
    text = COMMENT.sub(" ", text)
    modules = re.findall(rf"\bmodule\s+({NAME})\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if not modules:
        raise BlockError("no module in the Verilog")
    if top is None:
        if len(modules) != 1:
            raise BlockError(f"{len(modules)} modules and no --top")
        chosen = modules[0]
    else:
        found = [m for m in modules if m[0] == top]
        if not found:
            raise BlockError(f"no module {top}")
        chosen = found[0]
    name, header, body = chosen
    order = [p.strip() for p in header.split(",") if p.strip()]
    for p in order:
        if not re.fullmatch(NAME, p):
            raise BlockError(f"module {name}: port list entry {p!r} is not a plain name")

    # read declarations and instances, one statement at a time
    widths: dict[str, list[str]] = {}
    wires: set[str] = set()
    instances = []
    for statement in (s.strip() for s in body.split(";")):
        if not statement:
            continue
        d = PORT_DECL.match(statement)
        if d:
            kind, msb, lsb, names = d.groups()
            for n in (x.strip() for x in names.split(",")):
                bits = _bits(n, msb, lsb)
                if kind == "wire":
                    wires.update(bits)
                else:
                    widths[n] = bits
            continue
        inst = INSTANCE.match(statement)
        if not inst:
            raise BlockError(f"module {name}: cannot read {statement[:80]!r}")
        cell, iname, conns = inst.groups()
        pins: dict[str, str] = {}
        for conn in (c.strip() for c in _split(conns)):
            p = PIN.match(conn)
            if not p:
                raise BlockError(f"{iname}: connection {conn!r} is not .PIN(NET), so pins cannot be matched by name")
            pin, net = p.groups()
            if not NET.match(net):
                raise BlockError(f"{iname}: pin {pin} is tied to {net!r}, and a block net must be a name or bit")
            if pin in pins:
                raise BlockError(f"{iname}: pin {pin} connected twice")
            pins[pin] = net
        instances.append((cell, iname, pins))
    missing = [p for p in order if p not in widths]
    if missing:
        raise BlockError(f"module {name}: ports {', '.join(missing)} have no direction")
    stray = sorted(set(widths) - set(order))
    if stray:
        raise BlockError(f"module {name}: {', '.join(stray)} declared as ports but not in the port list")
    bits = [b for p in order for b in widths[p]]
    known = set(bits) | wires | set(SUPPLY.values())
    for cell, iname, pins in instances:
        for pin, net in pins.items():
            if net not in known:
                raise BlockError(f"{iname}: pin {pin} is on {net}, which is neither a port nor a wire")
    return name, bits, instances


def _split(conns: str) -> list[str]:
    """Split a connection list at the commas outside parentheses."""
    out, depth, cur = [], 0, []
    for ch in conns:
        if ch == "(":
            depth += 1
        elif ch == ")":
            depth -= 1
        if ch == "," and depth == 0:
            out.append("".join(cur))
            cur = []
        else:
            cur.append(ch)
    if "".join(cur).strip():
        out.append("".join(cur))
    return out


def block_spice(verilog: str, cdl: dict[str, tuple[list[str], str]], top: str | None = None) -> str:
    """The block's .subckt, its ports in Verilog order with VPWR, VGND and any LVPWR added, then each used
    cell's."""
    name, bits, instances = read_verilog(verilog, top)
    lines: list[str] = []
    used: list[str] = []
    for cell, iname, pins in instances:
        if cell not in cdl:
            raise BlockError(f"{iname}: cell {cell} has no CDL .subckt")
        order = cdl[cell][0]
        extra = sorted(set(pins) - set(order))
        if extra:
            raise BlockError(f"{iname}: {cell} has no pin {', '.join(extra)}")
        nets = []
        for port in order:
            if port in pins:
                nets.append(pins[port])
            elif port in SUPPLY:
                nets.append(SUPPLY[port])
            else:
                raise BlockError(f"{iname}: pin {port} of {cell} is not connected")
        lines.append(f"X{iname} {' '.join(nets)} {cell}")
        if cell not in used:
            used.append(cell)
    lines.append(".ends")

    # list the supplies after the signal ports
    wired = {net for line in lines[:-1] for net in line.split()[1:-1]}
    supplies = [s for s in BLOCK_SUPPLIES if s not in bits]
    supplies += [s for s in OWN_SUPPLIES if s in wired and s not in bits]
    lines[:0] = [f"* {name}: generated by edgetherm_hvgen (edgetherm_hvgen/write/block_spice.py) from its",
                 "* structural Verilog and the cells' CDL, connected by pin name; do not edit.",
                 f".subckt {name} {' '.join(bits + supplies)}"]
    for cell in sorted(used):
        lines += ["", cdl[cell][1]]
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m edgetherm_hvgen.write.block_spice")
    ap.add_argument("verilog", type=Path)
    ap.add_argument("--cdl", type=Path, required=True, help="folder of the cells' CDL files")
    ap.add_argument("--top", default=None)
    ap.add_argument("-o", "--out", type=Path, default=None)
    args = ap.parse_args(argv)
    try:
        if not args.verilog.is_file():
            raise BlockError(f"{args.verilog}: no such Verilog file")
        text = block_spice(args.verilog.read_text(), read_cdl(args.cdl), args.top)
    except BlockError as e:
        print(f"block_spice: {e}", file=sys.stderr)
        return 2
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        print(f"block_spice: wrote {args.out}")
    else:
        sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
