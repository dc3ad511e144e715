"""Specify delay check.

    python -m edgetherm_hvgen.checks.specify LIBERTY VERILOG ...
"""
from __future__ import annotations

import re
import sys
from pathlib import Path

from ..libread import Group, LibertyError, read

MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
POINT = re.compile(r"index_1\[(\d+)\]\s*=\s*(\S+)\s*ns.*?index_2\[(\d+)\]\s*=\s*(\S+)\s*pF", re.S)
BLOCK = re.compile(r"^\s*specify\s*$(.*?)^\s*endspecify\s*$", re.S | re.M)
PATH = re.compile(r"^\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(\s*([^,\s]+)\s*,\s*([^)\s]+)\s*\)\s*;$")


class SpecifyError(ValueError):
    pass


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise SpecifyError(f"{where}: {text!r} is not a number") from None


def read_verilog(path: Path) -> tuple[str, tuple[int, int] | None, dict, list[tuple[str, str, float, float]]]:
    """Module name, stated table point (or None), stated index values and the specify paths."""
    if not path.is_file():
        raise SpecifyError(f"{path}: no such Verilog file")
    text = path.read_text()
    mods = set(MODULE.findall(text))
    if len(mods) != 1:
        raise SpecifyError(f"{path}: {len(mods)} module names, expected one")
    name = mods.pop()
    blocks = BLOCK.findall(text)
    if not blocks:
        return name, None, {}, []
    if len(blocks) != 1:
        raise SpecifyError(f"{path}: {len(blocks)} specify blocks, expected one")
    m = POINT.search(text)
    if not m:
        raise SpecifyError(f"{path}: the header states no table point (index_1[i] = .. ns, index_2[j] = .. pF)")
    point = (int(m.group(1)), int(m.group(3)))
    stated = {"slew": _number(m.group(2), str(path)), "load": _number(m.group(4), str(path))}
    paths = []
    for line in blocks[0].splitlines():
        line = line.strip()
        if not line:
            continue
        p = PATH.match(line)
        if not p:
            raise SpecifyError(f"{path}: cannot read specify line {line!r}")
        paths.append((p.group(1), p.group(2), _number(p.group(3), str(path)), _number(p.group(4), str(path))))
    if not paths:
        raise SpecifyError(f"{path}: empty specify block")
    return name, point, stated, paths


def _table(t: Group, kind: str, point: tuple[int, int]) -> float:
    rows = t.one(kind).values()
    i, j = point
    if i >= len(rows) or j >= len(rows[i]):
        raise SpecifyError(f"{kind}: no entry [{i}][{j}] in a {len(rows)}-row table")
    return rows[i][j]


def check(lib: Group, verilog: list[Path]) -> list[str]:
    """Failures, one line each; an empty list passes. Prints each path it judged."""
    fails: list[str] = []
    cells = {c.name: c for c in lib.sub("cell")}
    seen = set()
    for path in verilog:
        name, point, stated, paths = read_verilog(path)
        seen.add(name)
        cell = cells.get(name)
        if cell is None:
            if paths:
                fails.append(f"{name}: specify paths but no Liberty cell")
            else:
                print(f"specify: {name}: no Liberty cell and no specify block, a cell with no logic")
            continue
        arcs = {}
        for pin in cell.sub("pin"):
            for t in pin.sub("timing"):
                arcs[(t.attrs.get("related_pin"), pin.name)] = t
        if not paths:
            if arcs:
                fails.append(f"{name}: the Liberty has arcs and the Verilog no specify block")
            else:
                print(f"specify: {name}: no Liberty arc and no specify block, a cell with no timing")
            continue
        template = lib.one("lu_table_template", "delay_template")
        i, j = point
        idx1, idx2 = template.index(1), template.index(2)
        if i >= len(idx1) or j >= len(idx2):
            fails.append(f"{name}: stated point [{i}][{j}] lies outside the {len(idx1)} x {len(idx2)} grid")
            continue
        if stated["slew"] != idx1[i] or stated["load"] != idx2[j]:
            fails.append(f"{name}: stated point {stated['slew']} ns, {stated['load']} pF is not "
                         f"index_1[{i}] = {idx1[i]}, index_2[{j}] = {idx2[j]}")
        judged = set()
        for src, dst, rise, fall in paths:
            key = (src, dst)
            if key in judged:
                fails.append(f"{name}: ({src} => {dst}) twice")
                continue
            judged.add(key)
            t = arcs.get(key)
            if t is None:
                fails.append(f"{name}: ({src} => {dst}) has no Liberty arc")
                continue
            want = (_table(t, "cell_rise", point), _table(t, "cell_fall", point))
            if (rise, fall) != want:
                fails.append(f"{name}: ({src} => {dst}) = ({rise}, {fall}) but the Liberty gives "
                             f"cell_rise {want[0]}, cell_fall {want[1]} at [{i}][{j}]")
            else:
                print(f"specify: {name}: ({src} => {dst}) = ({rise}, {fall}) ok")
        for key in sorted(set(arcs) - judged):
            fails.append(f"{name}: Liberty arc {key[0]} -> {key[1]} has no specify path")
    for name in sorted(set(cells) - seen):
        fails.append(f"{name}: in the Liberty but no Verilog file given")
    return fails


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lib = read(args[0])
        fails = check(lib, [Path(a) for a in args[1:]])
    except (LibertyError, SpecifyError) as e:
        print(f"specify: cannot run: {e}", file=sys.stderr)
        return 2
    for f in fails:
        print(f"specify: FAIL {f}")
    print(f"specify: {len(args) - 1} Verilog files against {args[0]}, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
