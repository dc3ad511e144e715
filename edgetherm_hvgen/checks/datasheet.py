"""Datasheet figure check.

    python -m edgetherm_hvgen.checks.datasheet SHEET ...

Reads every figure of a table with a "Liberty entry" column back from each sheet and compares it with the
entry it names, in the Liberty of its column's corner, which the sheet's Sources table names. A table point's
slew and load columns must be that entry's index values too. A corner with no Liberty must say so in every row,
and an entry of "none" must have no figure. The sheet's own cell is named in its title, and the index names
one in each row's cell column.

A frontend's bench figures name their source instead, and are compared with the files that the Sources
table names for them. A source is one of these.

    values.csv row NAME                                      the row's one value at the column's corner
    values.csv row NAME at POINT                             the values at "CORNER POINT", such as vdd=3.0,
                                                             two of them written as "LOW to HIGH"
    greatest of values.csv row NAME at POINT sample 1 to N   the greatest of samples 1 to N at that point
    command.log KEY                                          the bench log's line "KEY = number"

A frontend's constants, written as "is VALUE UNIT, `KEY` in [SECTION] of `RULES`", are compared with the
rule table entry that they name, and a sheet with bench figures must state at least one.
"""
from __future__ import annotations

import csv
import re
import sys
import tomllib
from pathlib import Path

from ..libread import Group, LibertyError, entry, read
from ..markdown import Table, TableError, tables

ENTRY = "Liberty entry"
NONE = "none"
NO_LIBERTY = "no Liberty"
SOURCE = re.compile(r"Liberty at (\S+)")
BENCH_SOURCE = re.compile(r"(greatest of )?values\.csv row (\w+)(?: at (.+))?|command\.log (\w+)")
SAMPLES = re.compile(r"(.+) sample 1 to (\d+)")
CONSTANT = re.compile(r"is (\S+) (\S+), `(\w+)` in \[(\w+)\] of `([^`]+)`")
VALUES = "bench figures with a row"
LOGS = "bench figures with no row"
TITLE = re.compile(r"# (\w+__\w+)\n")
LINK = re.compile(r"\[(\w+)\]\(\S+\)")


class CheckError(ValueError):
    pass


def liberty_sources(found: list[Table], sheet: Path) -> dict[str, Path | None]:
    """Corner -> the Liberty path of each "Liberty at CORNER" row of the Sources table, or None."""
    sources = [t for t in found if t.header[:2] == ["figures", "file"]]
    if len(sources) != 1:
        raise CheckError(f"{sheet}: {len(sources)} Sources tables, expected one")
    out: dict[str, Path | None] = {}
    for row in sources[0].rows:
        m = SOURCE.fullmatch(row[0])
        if not m:
            continue
        path = re.fullmatch(r"`([^`]+)`", row[1])
        if path:
            out[m.group(1)] = Path(path.group(1))
        elif row[1] == "none in this release":
            out[m.group(1)] = None
        else:
            raise CheckError(f"{sheet}: cannot read the Liberty of {m.group(1)} in {row[1]!r}")
    return out


def bench_sources(found: list[Table], sheet: Path) -> dict[str, str]:
    """The values file and the log path, with CORNER in it, that the Sources table names."""
    sources = [t for t in found if t.header[:2] == ["figures", "file"]][0]
    out = {}
    for row in sources.rows:
        path = re.fullmatch(r"`([^`]+)`", row[1])
        if row[0] in (VALUES, LOGS):
            if not path:
                raise CheckError(f"{sheet}: cannot read the file of {row[0]} in {row[1]!r}")
            out[row[0]] = path.group(1)
    return out


def read_values(path: Path) -> dict[tuple[str, str], list[float]]:
    """(row, point) -> every value of signoff's values.csv at that point, in the file's order."""
    if not path.is_file():
        raise CheckError(f"{path}: no values file")
    out: dict[tuple[str, str], list[float]] = {}
    with open(path, newline="") as f:
        for k, row in enumerate(csv.DictReader(f), 2):
            try:
                out.setdefault((row["row"], row["where"]), []).append(float(row["value"]))
            except (KeyError, TypeError, ValueError):
                raise CheckError(f"{path}: cannot read line {k}") from None
    return out


def at_point(values: dict, path: str, row: str, where: str) -> list[float]:
    if (row, where) not in values:
        raise CheckError(f"{path} has no row {row} at {where}")
    return values[(row, where)]


def at_corner(values: dict, path: str, row: str, corner: str) -> float:
    """The one value of ROW at any point of CORNER."""
    found = [v for (name, where), v in values.items() if name == row and where.split(" ", 1)[0] == corner]
    if len(found) != 1 or len(found[0]) != 1:
        raise CheckError(f"{path} has {sum(map(len, found)) or 'no'} values of {row} at {corner}, expected one")
    return found[0][0]


def read_constant(path: Path, section: str, key: str, unit: str) -> float:
    """The number of a rule table entry such as {mv_per_c = -2.0283, why = ...}, whose key is UNIT's."""
    if not path.is_file():
        raise CheckError(f"{path}: no rule table")
    try:
        entry = tomllib.loads(path.read_text()).get(section, {}).get(key)
    except tomllib.TOMLDecodeError as e:
        raise CheckError(f"{path}: not a readable TOML file: {e}") from None
    name = unit.lower().replace("/", "_per_")
    if not isinstance(entry, dict) or not isinstance(entry.get(name), (int, float)):
        raise CheckError(f"{path}: no entry {key} with a number {name} in [{section}]")
    return float(entry[name])


def read_log(path: Path, key: str) -> float:
    """The number of the one line 'KEY = number' of a bench log."""
    if not path.is_file():
        raise CheckError(f"{path}: no bench log")
    found = re.findall(rf"^{re.escape(key)} = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise CheckError(f"{path}: {len(found)} lines '{key} = ...', expected one")
    return _number(found[0], str(path))


def corner_of(header: str, corners: dict[str, Path | None]) -> str | None:
    name = header.split(",")[0].strip()
    return name if name in corners else None


def _number(text: str, where: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise CheckError(f"{where}: {text!r} is not a number") from None


class Checker:
    def __init__(self) -> None:
        self.libs: dict[Path, Group] = {}
        self.values: dict[str, dict] = {}

    def lib(self, path: Path) -> Group:
        if path not in self.libs:
            try:
                self.libs[path] = read(path)
            except LibertyError as e:
                raise CheckError(str(e)) from None
        return self.libs[path]

    def row(self, sheet: Path, t: Table, k: int, cell: str, corners: dict) -> tuple[int, list[str]]:
        """Figures compared and failures of row K of table T."""
        row = t.rows[k]
        where = f"{sheet} line {t.line + 2 + k}, {cell} {row[t.column(ENTRY)]!r}"
        text = row[t.column(ENTRY)]
        count, fails = 0, []
        for column, head in enumerate(t.header):
            corner = corner_of(head, corners)
            if corner is None:
                continue
            value = row[column]
            if corners[corner] is None:
                if value != NO_LIBERTY:
                    fails.append(f"{where}: {corner} has no Liberty but its column says {value!r}")
                continue
            if text == NONE:
                if value != NONE:
                    fails.append(f"{where}: an entry of none with the figure {value!r} at {corner}")
                continue
            try:
                got = entry(self.lib(corners[corner]).one("cell", cell), text)
            except LibertyError as e:
                raise CheckError(f"{where}: {corners[corner]}: {e}") from None
            count += 1
            if _number(value, where) != got.value:
                fails.append(f"{where}: {value} at {corner}, but {corners[corner]} gives {got.value:.6g}")
            for point, index, name in (("slew, ns", got.slew, "index_1"), ("load, pF", got.load, "index_2")):
                if point in t.header and index is not None and _number(row[t.column(point)], where) != index:
                    fails.append(f"{where}: {point} {row[t.column(point)]}, but the entry's {name} is "
                                 f"{index:.6g} in {corners[corner]}")
        return count, fails

    def bench(self, sheet: Path, t: Table, files: dict[str, str], corners: dict) -> tuple[int, list[str]]:
        """Figures compared and failures of a table of bench figures."""
        count, fails = 0, []
        for k, row in enumerate(t.rows):
            source = row[t.column("source")]
            m = BENCH_SOURCE.fullmatch(source)
            if not m or (m[1] and not (m[3] and SAMPLES.fullmatch(m[3]))):
                raise CheckError(f"{sheet} line {t.line + 2 + k}: cannot read the source {source!r}")
            for column, head in enumerate(t.header):
                if head not in corners:
                    continue
                where = f"{sheet} line {t.line + 2 + k}, {source} at {head}"
                if m[4]:
                    if LOGS not in files:
                        raise CheckError(f"{sheet}: its Sources name no bench log")
                    want = [read_log(Path(files[LOGS].replace("CORNER", head)), m[4])]
                else:
                    want = self.from_values(sheet, files, m, head, where)
                got = [_number(text, where) for text in row[column].split(" to ")]
                count += 1
                if got != want:
                    fails.append(f"{where}: {row[column]}, but the source gives "
                                 f"{' to '.join(f'{w:.8g}' for w in want)}")
        return count, fails

    def from_values(self, sheet: Path, files: dict[str, str], m: re.Match, corner: str, where: str) -> list[float]:
        """The values of a values.csv source at CORNER, lowest first."""
        if VALUES not in files:
            raise CheckError(f"{sheet}: its Sources name no values file")
        path = files[VALUES]
        if path not in self.values:
            self.values[path] = read_values(Path(path))
        values = self.values[path]
        try:
            if m[1]:
                point, samples = SAMPLES.fullmatch(m[3]).groups()
                found = [at_point(values, path, m[2], f"{corner} {point} sample {n}")
                         for n in range(1, int(samples) + 1)]
                if any(len(f) != 1 for f in found):
                    raise CheckError(f"{path} has a sample of {m[2]} at {corner} {point} with several values")
                return [max(f[0] for f in found)]
            if m[3]:
                return sorted(at_point(values, path, m[2], f"{corner} {m[3]}"))
            return [at_corner(values, path, m[2], corner)]
        except CheckError as e:
            raise CheckError(f"{where}: {e}") from None

    def constants(self, sheet: Path, text: str) -> tuple[int, list[str]]:
        """Constants compared and failures of the rule table constants that a sheet states."""
        count, fails = 0, []
        for m in CONSTANT.finditer(text):
            value, unit, key, section, path = m.groups()
            want = read_constant(Path(path), section, key, unit)
            count += 1
            if _number(value, f"{sheet}, {key}") != want:
                fails.append(f"{sheet}: {key} is {value} {unit}, but {path} gives {want:.8g}")
        return count, fails

    def sheet(self, path: Path) -> tuple[int, list[str]]:
        """Figures compared and failures of one sheet."""
        if not path.is_file():
            raise CheckError(f"{path}: no such sheet")
        text = path.read_text()
        try:
            found = tables(text)
        except TableError as e:
            raise CheckError(f"{path}: {e}") from None
        corners = liberty_sources(found, path)
        title = TITLE.match(text)
        count, fails, benches = 0, [], 0
        for t in found:
            if "source" in t.header and any(h in corners for h in t.header):
                n, f = self.bench(path, t, bench_sources(found, path), corners)
                count += n
                fails += f
                benches += 1
            if ENTRY not in t.header:
                continue
            columns = [h for h in t.header if corner_of(h, corners)]
            if not any(corners[corner_of(h, corners)] for h in columns):
                raise CheckError(f"{path} line {t.line}: a table of Liberty entries with no column of a Liberty")
            for k, row in enumerate(t.rows):
                if "cell" in t.header:
                    link = LINK.fullmatch(row[t.column("cell")])
                    cell = link.group(1) if link else row[t.column("cell")]
                elif title:
                    cell = title.group(1)
                else:
                    raise CheckError(f"{path}: no cell in its title or in a cell column")
                n, f = self.row(path, t, k, cell, corners)
                count += n
                fails += f
        if count == 0 and any(corners.values()):
            raise CheckError(f"{path}: its Sources name a Liberty but it holds no figure of a Liberty entry")
        n, f = self.constants(path, text)
        if benches and n == 0:
            raise CheckError(f"{path}: it has bench figures but states no rule table constant")
        return count + n, fails + f


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if not args:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    checker = Checker()
    fails, total = [], 0
    try:
        for name in args:
            count, failed = checker.sheet(Path(name))
            print(f"datasheet: {name}: {count} figures against their entries, {len(failed)} failures")
            total += count
            fails += failed
    except CheckError as e:
        print(f"datasheet: cannot run: {e}", file=sys.stderr)
        return 2
    for f in fails:
        print(f"datasheet: FAIL {f}")
    print(f"datasheet: {len(args)} sheets, {total} figures, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
