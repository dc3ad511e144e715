"""Markdown tables."""
from __future__ import annotations

import re
from dataclasses import dataclass

# The datasheet writer writes its tables with these helpers, and the datasheet check and the kit-context
# reader read tables back with them. A pipe inside a cell is written as \|, as in a Liberty function. The
# module sits beside libread.py, so that write/ and checks/ both import it and neither imports the other.

SPLIT = re.compile(r"(?<!\\)\|")
RULE = re.compile(r"\|(\s*:?-+:?\s*\|)+")


class TableError(ValueError):
    pass


@dataclass
class Table:
    header: list[str]
    rows: list[list[str]]
    line: int                     # line of the header, counted from 1

    def column(self, name: str) -> int:
        if name not in self.header:
            raise TableError(f"table at line {self.line}: no column {name!r}")
        return self.header.index(name)


def cells(line: str, number: int = 0) -> list[str]:
    """The cells of one table line, stripped, with \\| read as a pipe."""
    text = line.strip()
    if not (text.startswith("|") and text.endswith("|") and not text.endswith("\\|")):
        raise TableError(f"line {number}: a table line must start and end with |")
    return [c.strip().replace("\\|", "|") for c in SPLIT.split(text[1:-1])]


def tables(text: str) -> list[Table]:
    """Every table of TEXT, each a header line, a rule line and its rows, all of the header's width."""
    found: list[Table] = []
    lines = text.splitlines()
    k = 0
    while k < len(lines):
        if not lines[k].lstrip().startswith("|"):
            k += 1
            continue
        header = cells(lines[k], k + 1)
        if k + 1 >= len(lines) or not RULE.fullmatch(lines[k + 1].strip().replace(" ", "")):
            raise TableError(f"line {k + 1}: a table header with no rule line under it")
        rows = []
        j = k + 2
        while j < len(lines) and lines[j].lstrip().startswith("|"):
            row = cells(lines[j], j + 1)
            if len(row) != len(header):
                raise TableError(f"line {j + 1}: {len(row)} cells under a header of {len(header)}")
            rows.append(row)
            j += 1
        found.append(Table(header, rows, k + 1))
        k = j
    return found


def line(values: list[str]) -> str:
    """One table line, with each pipe in a cell written as \\|."""
    return "| " + " | ".join(str(v).replace("|", "\\|") for v in values) + " |"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    """The lines of a table."""
    for row in rows:
        if len(row) != len(header):
            raise TableError(f"a row of {len(row)} cells under a header of {len(header)}: {row}")
    return [line(header), "|" + "---|" * len(header)] + [line(r) for r in rows]
