"""Liberty reader."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

# A Liberty file is a tree of groups, name (args) { ... }, holding simple attributes, name : value ;
# and complex attributes, name (args) ;. This reader keeps exactly that tree, so the Verilog writer, the own
# checks and the kit-context table read our Liberty and the kit's with one parser. Any text it cannot place
# is an error. It sits beside rules.py, so that write/ and checks/ both import it and neither imports the other.

TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list[str]
    attrs: dict[str, str] = field(default_factory=dict)
    complex: dict[str, list[list[str]]] = field(default_factory=dict)
    groups: list["Group"] = field(default_factory=list)

    @property
    def name(self) -> str:
        return self.args[0] if self.args else ""

    def sub(self, kind: str) -> list["Group"]:
        return [g for g in self.groups if g.kind == kind]

    def one(self, kind: str, name: str | None = None) -> "Group":
        found = [g for g in self.sub(kind) if name is None or g.name == name]
        if len(found) != 1:
            what = f"{kind} ({name})" if name is not None else kind
            raise LibertyError(f"{self.kind} ({self.name}): {len(found)} groups {what}, expected one")
        return found[0]

    def values(self, line: int | None = None) -> list[list[float]]:
        """The rows of a table's values(...), as floats."""
        rows = self.complex.get("values")
        if not rows or len(rows) != 1:
            raise LibertyError(f"{self.kind} ({self.name}) at line {line}: no single values(...)")
        return [_floats(r, self.kind) for r in rows[0]]

    def index(self, n: int) -> list[float]:
        rows = self.complex.get(f"index_{n}")
        if not rows or len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{self.kind} ({self.name}): no single index_{n}(...)")
        return _floats(rows[0][0], self.kind)


def _floats(text: str, where: str) -> list[float]:
    try:
        return [float(v) for v in text.split(",")]
    except ValueError:
        raise LibertyError(f"{where}: {text!r} is not a list of numbers") from None


def _tokens(text: str) -> list[tuple[str, int]]:
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = TOKEN.match(text, pos)
        if not m:
            raise LibertyError(f"line {line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok.isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n"):
            out.append((tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def _unquote(tok: str) -> str:
    return tok[1:-1] if tok.startswith('"') else tok


def parse(text: str) -> Group:
    toks = _tokens(text)
    i = 0

    def expect(want: str) -> int:
        nonlocal i
        if i >= len(toks) or toks[i][0] != want:
            got = toks[i] if i < len(toks) else ("end of file", "-")
            raise LibertyError(f"line {got[1]}: expected {want!r}, found {got[0]!r}")
        i += 1
        return i

    def args() -> list[str]:
        nonlocal i
        expect("(")
        out, cur = [], []
        while i < len(toks) and toks[i][0] != ")":
            if toks[i][0] == ",":
                out.append(" ".join(cur))
                cur = []
            elif toks[i][0] in ("(", "{", "}", ";", ":"):
                raise LibertyError(f"line {toks[i][1]}: {toks[i][0]!r} inside an argument list")
            else:
                cur.append(_unquote(toks[i][0]))
            i += 1
        expect(")")
        if cur or out:
            out.append(" ".join(cur))
        return out

    def body(g: Group) -> None:
        nonlocal i
        while i < len(toks) and toks[i][0] != "}":
            name, line = toks[i]
            i += 1
            if i >= len(toks):
                raise LibertyError(f"line {line}: {name!r} ends the file")
            if toks[i][0] == ":":
                i += 1
                if i >= len(toks):
                    raise LibertyError(f"line {line}: {name} has no value")
                g.attrs[name] = _unquote(toks[i][0])
                i += 1
                expect(";")
            elif toks[i][0] == "(":
                a = args()
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    child = Group(name, a)
                    body(child)
                    expect("}")
                    g.groups.append(child)
                else:
                    expect(";")
                    g.complex.setdefault(name, []).append(a)
            else:
                raise LibertyError(f"line {line}: {name!r} is followed by {toks[i][0]!r}")

    if not toks:
        raise LibertyError("empty Liberty file")
    name = toks[0][0]
    i = 1
    if name != "library":
        raise LibertyError(f"line {toks[0][1]}: the file starts with {name!r}, not library")
    lib = Group("library", args())
    expect("{")
    body(lib)
    expect("}")
    if i != len(toks):
        raise LibertyError(f"line {toks[i][1]}: text after the library group")
    return lib


def read(path: str | Path) -> Group:
    p = Path(path)
    if not p.is_file():
        raise LibertyError(f"{p}: no such Liberty file")
    try:
        return parse(p.read_text())
    except LibertyError as e:
        raise LibertyError(f"{p}: {e}") from None


# An entry names one number of a cell, so that a datasheet can say where each of its figures comes from
# and a check can read it again. Table indices count from 0.
#
#     area                                  the cell's area
#     leakage_power                         the cell's one leakage state with no condition
#     leakage_power when COND               the leakage state of that condition
#     pin P ATTRIBUTE                       a number of pin P, such as capacitance or max_capacitance
#     pin P timing R TABLE[i][j]            entry [i][j] of TABLE in P's timing group from R
#     pin P internal_power R TABLE[i][j]    entry [i][j] of TABLE in P's internal power group from R
ENTRY = re.compile(r"(?P<area>area)"
                   r"|leakage_power(?: when (?P<when>\S+))?"
                   r"|pin (?P<pin>\w+) (?:(?P<group>timing|internal_power) (?P<related>\w+) "
                   r"(?P<table>\w+)\[(?P<i>\d+)\]\[(?P<j>\d+)\]|(?P<attr>\w+))")


@dataclass(frozen=True)
class Entry:
    value: float
    slew: float | None = None    # index_1 of a table entry, ns
    load: float | None = None    # index_2 of a table entry, pF


def _number(g: Group, attr: str) -> float:
    if attr not in g.attrs:
        raise LibertyError(f"{g.kind} ({g.name}): no {attr}")
    try:
        return float(g.attrs[attr])
    except ValueError:
        raise LibertyError(f"{g.kind} ({g.name}): {attr} {g.attrs[attr]!r} is not a number") from None


def entry(cell: Group, text: str) -> Entry:
    """The number of CELL that the entry TEXT names, with its table point where it lies in a table."""
    m = ENTRY.fullmatch(text)
    if not m:
        raise LibertyError(f"cell ({cell.name}): cannot read the entry {text!r}")
    if m["area"]:
        return Entry(_number(cell, "area"))
    if not m["pin"]:
        states = [g for g in cell.sub("leakage_power") if g.attrs.get("when") == m["when"]]
        if len(states) != 1:
            raise LibertyError(f"cell ({cell.name}): {len(states)} leakage_power groups for {text!r}, expected one")
        return Entry(_number(states[0], "value"))
    pin = cell.one("pin", m["pin"])
    if m["attr"]:
        return Entry(_number(pin, m["attr"]))
    groups = [g for g in pin.sub(m["group"]) if g.attrs.get("related_pin") == m["related"]]
    if len(groups) != 1:
        raise LibertyError(f"cell ({cell.name}): {len(groups)} {m['group']} groups from {m['related']} to "
                           f"{m['pin']}, expected one")
    table = groups[0].one(m["table"])
    i, j = int(m["i"]), int(m["j"])
    rows, slews, loads = table.values(), table.index(1), table.index(2)
    if i >= len(slews) or j >= len(loads) or len(rows) != len(slews) or any(len(r) != len(loads) for r in rows):
        raise LibertyError(f"cell ({cell.name}): {text!r} lies outside its {len(slews)} x {len(loads)} table")
    return Entry(rows[i][j], slews[i], loads[j])
