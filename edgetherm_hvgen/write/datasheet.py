"""Datasheets."""
from __future__ import annotations

import csv
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import LIBRARY, full_name
from ..cells import Circuit
from ..libread import Group, LibertyError, entry, read
from ..markdown import TableError, table, tables
from ..rules import Rules
from .liberty import num
from .picture import CELL_LABELS, CELL_LAYERS, PIXELS_PER_UM, PictureError, cell_picture
from .verilog import SPECIFY_POINT

# Every sheet is made from the built views, signoff's results and committed files, and names each file and
# the command that writes it by path, never by commit or date, so that a rebuild from the same files gives
# the same bytes. Each figure taken from a Liberty names its entry in the libread.ENTRY form, each bench
# figure its values.csv row and point or its log line, and each frontend constant its rule table key, and
# `python -m edgetherm_hvgen.checks.datasheet` reads every one back.

WRITER = "edgetherm_hvgen/write/datasheet.py"
COMMAND = "make datasheets"
CONFIG = Path("signoff/edgetherm_hv.toml")
KIT_CONTEXT = Path("doc/kit-context.md")
RULES = Path("rules/sky130_hv.toml")
INDEX = "README.md"
NO_LIBERTY = "no Liberty"
NONE = "none"

# the light load is the grid's first, and every load point takes the specify point's slew
LIGHT_LOAD = 0

# the study plot of each frontend type, relative to doc/datasheets
STUDY_PLOTS = {"frontend_ss16": "../studies/frontend-ss16-folded.png",
               "frontend_ss4": "../studies/frontend-types.png"}

# the linear window study of both frontend types, relative to doc/datasheets
WINDOW_STUDY = "../studies/linear-window.md"

# the bench figures of a frontend sheet: key, name and unit. The bench prints every key to its log, and
# signoff writes those of a spec row to values.csv.
BENCH_FIGURES = (("slope_mv_per_c", "slope", "mV/C"), ("r2", "R2", ""), ("nonlinearity_c", "nonlinearity", "C"),
                 ("residual_c", "residual after the 27 C trim", "C"), ("vsample_27_v", "V_SENSOR at 27 C", "V"),
                 ("deselected_current_pa", "deselected current", "pA"))
BENCH_LOG = "command.log"

# the figures of the supply rows, at each VPWR other than the trim supply: key, name and unit
SUPPLY_FIGURES = (("residual_supply_c", "residual after the trim and supply correction", "C"),)

# each statistic of a sample row that a sheet gives: its name and the count of values that signoff writes
# to values.csv for it. 3sigma is a span about the mean, so values.csv gives its two ends.
STATISTICS = {"3sigma": ("mean - 3 sigma to mean + 3 sigma", 2)}

# a point of values.csv as signoff spells it, such as "tt_025C_3v30 vdd=3.0", "tt_025C_3v30 vdd=3.3 sample 7"
# or "tt_025C_3v30 vdd=3.3, 3sigma of 30 samples"
WHERE = re.compile(r"(\S+) vdd=([^\s,]+)(?: sample (\d+))?(?:, (\S+) of (\d+) samples)?")

TIMING = (("cell_rise", "delay, {out} rising"), ("cell_fall", "delay, {out} falling"),
          ("rise_transition", "transition, {out} rising"), ("fall_transition", "transition, {out} falling"))
ENERGY = (("rise_power", "energy, {out} rising"), ("fall_power", "energy, {out} falling"))


class DatasheetError(ValueError):
    pass


# ---------------------------------------------------------------- inputs

@dataclass(frozen=True)
class Sources:
    """Where the sheets' figures come from. Paths are written into the sheets as given."""
    build: Path
    config: Path = CONFIG
    kit_context: Path = KIT_CONTEXT
    rules: Path = RULES

    def lib(self, corner: str) -> Path:
        return self.build / "lib" / f"{LIBRARY}__{corner}.lib"

    def view(self, kind: str, cell: str) -> Path:
        return self.build / kind / f"{full_name(cell)}.{kind}"


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    use: str
    layers: tuple[str, ...]


@dataclass(frozen=True)
class Macro:
    cls: str
    width: float
    height: float
    pins: tuple[Pin, ...]


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    terminals: tuple[str, str, str, str]
    w: str
    l: str
    m: str


def read_lef(path: Path, cell: str) -> Macro:
    """Class, size and pins of CELL's macro in the LEF at PATH."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no LEF of {cell}; make gds writes it")
    text = path.read_text()
    name = full_name(cell)
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}$", text, re.M | re.S)
    if not m:
        raise DatasheetError(f"{path}: no MACRO {name}")
    body = m.group(1)
    cls = re.search(r"^\s*CLASS ([A-Z ]+?) ;", body, re.M)
    size = re.search(r"^\s*SIZE ([0-9.]+) BY ([0-9.]+) ;", body, re.M)
    if not cls or not size:
        raise DatasheetError(f"{path}: {name} has no CLASS or SIZE line")
    pins = []
    for p in re.finditer(r"^  PIN (\S+)\n(.*?)^  END \1$", body, re.M | re.S):
        direction = re.search(r"^\s*DIRECTION (\w+) ;", p.group(2), re.M)
        use = re.search(r"^\s*USE (\w+) ;", p.group(2), re.M)
        if not direction or not use:
            raise DatasheetError(f"{path}: {name} PIN {p.group(1)} has no DIRECTION or USE")
        layers = tuple(dict.fromkeys(re.findall(r"^\s*LAYER (\S+) ;", p.group(2), re.M)))
        pins.append(Pin(p.group(1), direction.group(1).lower(), use.group(1).lower(), layers))
    if not pins:
        raise DatasheetError(f"{path}: {name} has no PIN")
    return Macro(cls.group(1), float(size.group(1)), float(size.group(2)), tuple(pins))


def read_cdl(path: Path, cell: str) -> tuple[tuple[str, ...], tuple[Device, ...]]:
    """Ports and devices of CELL's subcircuit in the CDL at PATH."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no CDL of {cell}; make gds writes it")
    name = full_name(cell)
    ports: tuple[str, ...] | None = None
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*") or words[0] == ".ends":
            continue
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports = tuple(words[2:])
            continue
        d = re.fullmatch(r"X(\S+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+)(?: m=(\d+))?", line.strip())
        if ports is None or not d:
            raise DatasheetError(f"{path}: cannot read the line {line!r}")
        devices.append(Device(d.group(1), d.group(6), (d.group(2), d.group(3), d.group(4), d.group(5)),
                              d.group(7), d.group(8), d.group(9) or "1"))
    if ports is None:
        raise DatasheetError(f"{path}: no .subckt {name}")
    return ports, tuple(devices)


def gds_layers(path: Path, r: Rules) -> list[str]:
    """The rule table's names of the layers that hold a shape in the GDS at PATH."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no GDS; make gds writes it")
    layout = db.Layout()
    layout.read(str(path))
    names = {tuple(v): k for k, v in r.data["layers"].items()}
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if layout.top_cell().bbox_per_layer(index).empty():
            continue
        key = (info.layer, info.datatype)
        if key not in names:
            raise DatasheetError(f"{path}: layer {info.layer}/{info.datatype} is not in the rule table's [layers]")
        found.append(names[key])
    return sorted(found, key=list(r.data["layers"]).index)


@dataclass(frozen=True)
class Summary:
    """A cell's row of the index: its function, and its slowest arc at the specify point with the entry."""
    function: str
    arc: str = NONE
    entry: str = NONE


@dataclass
class Release:
    """The corners, Liberties, spec rows and goals of the library's sign-off configuration."""
    corners: list[str]                  # every corner, in the order of the limits file
    libs: dict[str, Group]              # the corners with a Liberty
    lib_paths: dict[str, Path]
    limits: Path                        # the limits file, as the configuration includes it
    specs: list[dict]
    goals: dict[str, float]             # figure -> max
    benches: dict[str, str]             # cell -> bench
    name: str
    typical: list[str]                  # the corners of process tt, where signoff runs the sample rows


def _toml(path: Path) -> dict:
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as e:
        raise DatasheetError(f"{path}: not a readable TOML file: {e}") from None


def read_release(src: Sources) -> Release:
    """The configuration and its limits file, and the Liberty of every corner that has one."""
    config = _toml(src.config)
    include = config.get("include", [])
    include = [include] if isinstance(include, str) else include
    if len(include) != 1:
        raise DatasheetError(f"{src.config}: {len(include)} included files, expected its one limits file")
    limits = Path(include[0])
    data = _toml(src.config.resolve().parent.parent / limits)
    corners = [c["name"] for c in data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{limits}: no corner")
    typical = [c["name"] for c in data.get("corner", []) if c.get("process") == "tt"]
    goals = {}
    for goal in data.get("goal", []):
        if "max" not in goal:
            raise DatasheetError(f"{limits}: the goal {goal.get('figure')} has no max")
        goals[goal["figure"]] = goal["max"]
    libs, lib_paths = {}, {}
    for corner in config.get("corner", []):
        if corner.get("lib"):
            lib_paths[corner["name"]] = src.lib(corner["name"])
    for corner, path in lib_paths.items():
        if corner not in corners:
            raise DatasheetError(f"{src.config}: the Liberty corner {corner} is not a corner of its limits")
        try:
            libs[corner] = read(path)
        except LibertyError as e:
            raise DatasheetError(f"{e}; make lib writes it") from None
    benches = {b["cell"].removeprefix(f"{LIBRARY}__"): b["name"] for b in config.get("bench", [])}
    return Release(corners, libs, lib_paths, limits, data.get("spec", []), goals, benches,
                   config.get("name", src.config.stem), typical)


def lib_cell(release: Release, corner: str, cell: str) -> Group:
    try:
        return release.libs[corner].one("cell", full_name(cell))
    except LibertyError:
        raise DatasheetError(f"{release.lib_paths[corner]}: no cell {full_name(cell)}") from None


def values_path(src: Sources, release: Release) -> Path:
    return src.build / "signoff" / release.name / "spec" / "values.csv"


def read_values(path: Path) -> dict[tuple[str, str], list[tuple[str, str]]]:
    """(row, where) -> every (value as written, unit) of signoff's values.csv, in the file's order. A point
    of a statistic may hold two values."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no values file; signoff run signoff/edgetherm_hv.toml writes it")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path}: no header row,where,value,unit")
        for k, row in enumerate(reader, 2):
            try:
                float(row["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: line {k}: {row['value']!r} is not a number") from None
            out.setdefault((row["row"], row["where"]), []).append((row["value"], row["unit"]))
    return out


def read_log(path: Path, key: str) -> str:
    """The number that a bench log prints as 'KEY = number', as written."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no bench log; signoff run signoff/edgetherm_hv.toml writes it")
    found = re.findall(rf"^{re.escape(key)} = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lines '{key} = ...', expected one")
    try:
        float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: {key} = {found[0]!r} is not a number") from None
    return found[0]


def read_kit_context(path: Path) -> tuple[list[dict[str, str]], list[dict[str, str]]]:
    """The rows of doc/kit-context.md's results table and of its tie table."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no kit context; make kit-context writes it")
    try:
        found = tables(path.read_text())
    except TableError as e:
        raise DatasheetError(f"{path}: {e}") from None
    arcs = [t for t in found if t.header[:3] == ["kit cell", "arc", "edge"]]
    ties = [t for t in found if t.header[:2] == ["kit cell", "ours on the kit's netlist"]]
    if len(arcs) != 1 or len(ties) != 1:
        raise DatasheetError(f"{path}: {len(arcs)} results tables and {len(ties)} tie tables, expected one each")
    return ([dict(zip(arcs[0].header, r)) for r in arcs[0].rows], [dict(zip(ties[0].header, r)) for r in ties[0].rows])


# ---------------------------------------------------------------- figures

def femto(pf: float) -> str:
    return f"{num(pf * 1e3)} fF"


def in_code(path: Path | str) -> str:
    return f"`{path}`"


def corner_header(release: Release, unit: str) -> list[str]:
    return [f"{c}, {unit}" if c in release.libs and unit else c for c in release.corners]


def liberty_row(release: Release, cell: str, text: str) -> list[str]:
    """The figure of the entry TEXT at each corner, or "no Liberty"."""
    out = []
    for corner in release.corners:
        if corner not in release.libs:
            out.append(NO_LIBERTY)
            continue
        try:
            out.append(num(entry(lib_cell(release, corner, cell), text).value))
        except LibertyError as e:
            raise DatasheetError(f"{release.lib_paths[corner]}: {e}") from None
    return out


def none_row(release: Release) -> list[str]:
    return [NONE if c in release.libs else NO_LIBERTY for c in release.corners]


def sites(macro: Macro, r: Rules, cell: str) -> int:
    count = macro.width / r.um("template", "site_width")
    if abs(count - round(count)) > 1e-6:
        raise DatasheetError(f"{cell}: width {macro.width} um is no whole number of sites")
    return round(count)


def area(macro: Macro) -> str:
    return num(round(macro.width * macro.height, 6))


def function_text(release: Release, cell: str, outputs: list[str]) -> str:
    """OUT = FUNCTION of each output, as the Liberties give it, the same at every corner."""
    parts = []
    for out in outputs:
        functions = {lib_cell(release, c, cell).one("pin", out).attrs.get("function") for c in release.libs}
        if len(functions) != 1 or None in functions:
            raise DatasheetError(f"{full_name(cell)}: pin {out} has the functions {functions} over the corners")
        parts.append(f"{out} = {functions.pop()}")
    return ", ".join(parts)


def function_table(function: str) -> list[str]:
    rows = [part.split(" = ", 1) for part in function.split(", ")]
    return ["## Function", "", *table(["output", "function"], rows), ""]


def lib_pins(release: Release, cell: str, direction: str) -> list[str]:
    first = lib_cell(release, next(iter(release.libs)), cell)
    return sorted(p.name for p in first.sub("pin") if p.attrs.get("direction") == direction)


def specify_point(release: Release) -> tuple[int, int, float, float]:
    """SPECIFY_POINT and its slew and load, the same in every Liberty."""
    i, j = SPECIFY_POINT
    grids = {(tuple(t.index(1)), tuple(t.index(2)))
             for t in (lib.one("lu_table_template", "delay_template") for lib in release.libs.values())}
    if len(grids) != 1:
        raise DatasheetError("the Liberties' delay templates differ")
    slews, grid = grids.pop()
    return i, j, slews[i], grid[j]


def loads(release: Release) -> list[float]:
    return release.libs[next(iter(release.libs))].one("lu_table_template", "delay_template").index(2)


# ---------------------------------------------------------------- common parts

def head(cell: str) -> list[str]:
    return [f"# {full_name(cell)}", "",
            f"This sheet is generated by `{COMMAND}` ({in_code(WRITER)}) from the files listed under Sources, "
            "so you do not edit it. A rebuild from the same files gives the same bytes.", ""]


def picture(cell: str, src: Sources, r: Rules, out_dir: Path) -> list[str]:
    gds = {name: r.layer(name) for name in CELL_LAYERS + CELL_LABELS}
    png = f"{full_name(cell)}.png"
    try:
        cell_picture(src.view("gds", cell), out_dir / png, gds)
    except (PictureError, OSError) as e:
        raise DatasheetError(str(e)) from None
    return [f"![layout of {full_name(cell)}]({png})", "",
            f"The picture shows the cell's layout at {PIXELS_PER_UM} pixels a micron with its pin names, and the "
            "legend names each layer drawn.", ""]


def pins_table(release: Release, cell: str, macro: Macro, capacitance: set[str]) -> list[str]:
    rows = []
    for p in macro.pins:
        if p.name in capacitance:
            text = f"pin {p.name} capacitance"
            rows.append([p.name, p.direction, p.use, text] + liberty_row(release, cell, text))
        else:
            rows.append([p.name, p.direction, p.use, NONE] + none_row(release))
    return table(["pin", "direction", "LEF use", "Liberty entry"] + corner_header(release, "pF"), rows)


def size_table(cell: str, macro: Macro, r: Rules, release: Release) -> list[str]:
    rows = [["sites", str(sites(macro, r, cell)), f"{num(r.um('template', 'site_width'))} um sites"],
            ["width", f"{num(macro.width)} um", "LEF SIZE"],
            ["height", f"{num(macro.height)} um", "LEF SIZE, the row height"],
            ["area", f"{area(macro)} um2", "LEF SIZE"]]
    goal = release.goals.get(f"{full_name(cell)}.area_um2")
    if goal:
        rows.append(["area bound", f"{num(goal)} um2", f"goal {full_name(cell)}.area_um2 in {in_code(release.limits)}"])
    return table(["figure", "value", "source"], rows)


def devices_table(devices: tuple[Device, ...]) -> list[str]:
    rows = [[d.name, d.model, *d.terminals, d.w, d.l, d.m] for d in devices]
    return table(["device", "model", "drain", "gate", "source", "body", "W, um", "L, um", "m"], rows)


def leakage_table(release: Release, cell: str) -> list[str]:
    first = lib_cell(release, next(iter(release.libs)), cell)
    states = sorted(g.attrs.get("when", "") for g in first.sub("leakage_power"))
    rows = []
    for when in states:
        text = f"leakage_power when {when}" if when else "leakage_power"
        rows.append([when or "every state", text] + liberty_row(release, cell, text))
    return table(["input state", "Liberty entry"] + corner_header(release, "nW"), rows)


def no_liberty_note(release: Release) -> list[str]:
    missing = [c for c in release.corners if c not in release.libs]
    if not missing:
        return []
    return [f"Note that {' and '.join(missing)} has no Liberty in this release, so its column says "
            f"\"{NO_LIBERTY}\". signoff still runs the logic check and the benches there.", ""]


def sources_table(release: Release, rows: list[list[str]], liberty: bool = True) -> list[str]:
    """The Sources section, with the Liberty of each corner first where the sheet takes figures from it."""
    libs = []
    for c in release.corners if liberty else []:
        if c in release.libs:
            libs.append([f"Liberty at {c}", in_code(release.lib_paths[c]), "`make lib`, from `make characterise`"])
        else:
            libs.append([f"Liberty at {c}", "none in this release", NONE])
    return ["## Sources", "", *table(["figures", "file", "made by"], libs + rows), ""]


def view_sources(src: Sources, release: Release, cell: str) -> list[list[str]]:
    """The Sources rows of the views, the picture and the area goal of a cell with devices."""
    rows = [["size, pins and LEF use", in_code(src.view("lef", cell)), "`make gds`, Magic `lef write`"],
            ["devices", in_code(src.view("cdl", cell)), "`make gds`, from the cell's CIRCUIT"],
            ["picture", f"{in_code(full_name(cell) + '.png')} from {in_code(src.view('gds', cell))}",
             f"`{COMMAND}`, with KLayout"]]
    goal = release.goals.get(f"{full_name(cell)}.area_um2")
    if goal:
        rows.append(["area bound", in_code(release.limits), "the project's goals"])
    return rows


# ---------------------------------------------------------------- logic cells

def load_points(release: Release, cell: str, out: str) -> list[tuple[str, int, int]]:
    """(name, index_1, index_2) of the specify point, the light load and the heavy load of output OUT.

    The heavy load is the largest grid load at or under OUT's max_capacitance at every corner with a
    Liberty.
    """
    i, j, _, _ = specify_point(release)
    grid = loads(release)
    limit = min(entry(lib_cell(release, c, cell), f"pin {out} max_capacitance").value for c in release.libs)
    heavy = max(k for k, v in enumerate(grid) if v <= limit)
    return [("specify point", i, j), ("light load", i, LIGHT_LOAD), ("heavy load", i, heavy)]


def arcs(release: Release, cell: str, out: str) -> list[str]:
    first = lib_cell(release, next(iter(release.libs)), cell)
    return sorted(t.attrs["related_pin"] for t in first.one("pin", out).sub("timing"))


def point_rows(release: Release, cell: str, out: str, kinds: tuple, group: str,
               points: list[tuple[str, int, int]]) -> list[list[str]]:
    """One row for each point, arc to OUT and table of KINDS in the GROUP of the arc."""
    rows = []
    slews = release.libs[next(iter(release.libs))].one("lu_table_template", "delay_template").index(1)
    grid = loads(release)
    for name, i, j in points:
        for related in arcs(release, cell, out):
            for kind, what in kinds:
                text = f"pin {out} {group} {related} {kind}[{i}][{j}]"
                rows.append([name, f"{related} to {out}", what.format(out=out), num(slews[i]), num(grid[j]), text]
                            + liberty_row(release, cell, text))
    return rows


def kit_rows(kit: list[dict[str, str]], cell: str) -> list[list[str]]:
    """The kit's delay rows of doc/kit-context.md beside CELL."""
    mine = [k for k in kit if k["edgetherm_hv cell"] == cell and k["edge"] in ("cell_rise", "cell_fall")]
    rows = [[f"sky130_fd_sc_hd__{k['kit cell']}", k["arc"], k["edge"], k["slew"], k["load"], k["kit"],
             k["at tt_025C_3v30"]] for k in mine]
    if not rows:
        raise DatasheetError(f"{KIT_CONTEXT}: no delay row of {cell}; make kit-context writes it")
    return rows


def logic_sheet(cell: str, release: Release, src: Sources, r: Rules, out_dir: Path,
                kit: tuple[list, list]) -> tuple[str, Summary]:
    """The sheet of a logic cell with inputs, its function and its slowest delay at the specify point."""
    macro = read_lef(src.view("lef", cell), cell)
    _, devices = read_cdl(src.view("cdl", cell), cell)
    inputs, outputs = lib_pins(release, cell, "input"), lib_pins(release, cell, "output")
    function = function_text(release, cell, outputs)
    i, j, slew, load = specify_point(release)
    tt = next(iter(release.libs))
    lines = head(cell)
    lines += [f"{full_name(cell)} is a logic cell of {sites(macro, r, cell)} sites with {function}. Its "
              f"figures are the Liberty's at each corner, from the project's own characterisation of the "
              f"extracted cell (`doc/characterisation.md`).", ""]
    lines += picture(cell, src, r, out_dir)
    lines += function_table(function)
    lines += ["## Pins", "", "The capacitance of an input is the Liberty's mean of its rise and fall capacitance.", ""]
    lines += pins_table(release, cell, macro, set(inputs)) + [""]
    lines += no_liberty_note(release)
    lines += ["## Size", "", *size_table(cell, macro, r, release), ""]
    lines += ["## Devices", "", *devices_table(devices), ""]

    # timing at three load points
    rows, limits = [], []
    for out in outputs:
        points = load_points(release, cell, out)
        heavy = points[-1][2]
        rows += point_rows(release, cell, out, TIMING, "timing", points)
        limits.append([out, f"pin {out} max_capacitance"] + liberty_row(release, cell, f"pin {out} max_capacitance"))
    grid = loads(release)
    lines += ["## Timing", "",
              f"Delays run from 50 % of the input to 50 % of the output, and transitions are the output's 20 to "
              f"80 % time. Every row takes the input slew of index_1[{i}], {num(slew)} ns. The specify point is "
              f"index_1[{i}] and index_2[{j}], {num(slew)} ns and {femto(load)}, where the Verilog specify delays "
              f"are read. The light load is index_2[{LIGHT_LOAD}], {femto(grid[LIGHT_LOAD])}, and the heavy load is "
              f"index_2[{heavy}], {num(grid[heavy])} pF, the largest grid load at or under the output's "
              f"max_capacitance at every corner with a Liberty.", ""]
    lines += table(["point", "arc", "figure", "slew, ns", "load, pF", "Liberty entry"] + corner_header(release, "ns"),
                   rows) + [""]
    lines += ["## Load limit", "",
              "An output's max_capacitance is the largest grid load at which every transition of the output stays "
              "within the grid's top slew.", ""]
    lines += table(["output", "Liberty entry"] + corner_header(release, "pF"), limits) + [""]

    # power
    energy = []
    for out in outputs:
        energy += point_rows(release, cell, out, ENERGY, "internal_power", [("specify point", i, j)])
    lines += ["## Power", "",
              f"Internal energy is the energy from VPWR over an output edge less the leakage and, for a rising "
              f"output, less the load's own C V^2, at the specify point. Some entries are negative, as "
              f"`doc/characterisation.md` explains. Leakage is given for each input state.", ""]
    lines += table(["point", "arc", "figure", "slew, ns", "load, pF", "Liberty entry"] + corner_header(release, "pJ"),
                   energy) + [""]
    lines += leakage_table(release, cell) + [""]

    # kit context
    lines += ["## Kit context", "",
              "For context only, the table sets the kit's nearest sky130_fd_sc_hd cell at 1.8 V beside this cell, "
              "at the kit cell's own slew index_1[3] and 0.5 fF. The kit's figure is its Liberty's at tt_025C_1v80, "
              f"and ours is the characteriser's at {tt} on the extracted cell, as {in_code(src.kit_context)} "
              "gives both.", ""]
    lines += table(["kit cell", "arc", "edge", "slew, ns", "load, pF", "kit at tt_025C_1v80, ns",
                    f"{full_name(cell)} at {tt}, ns"], kit_rows(kit[0], cell)) + [""]

    lines += sources_table(release, view_sources(src, release, cell)
                           + [["kit context", in_code(src.kit_context), "`make kit-context`"]])

    # the slowest delay at the specify point, for the index
    slowest = max(((entry(lib_cell(release, tt, cell), f"pin {out} timing {a} {k}[{i}][{j}]").value, out, a, k)
                   for out in outputs for a in arcs(release, cell, out) for k in ("cell_rise", "cell_fall")),
                  key=lambda x: x[0])
    _, out, a, k = slowest
    edge = "rising" if k == "cell_rise" else "falling"
    return "\n".join(lines), Summary(function, f"{a} to {out}, {out} {edge}", f"pin {out} timing {a} {k}[{i}][{j}]")


def tie_sheet(cell: str, release: Release, src: Sources, r: Rules, out_dir: Path,
              kit: tuple[list, list]) -> tuple[str, Summary]:
    """The sheet of a tie cell, which has outputs and no input, so no arc."""
    macro = read_lef(src.view("lef", cell), cell)
    _, devices = read_cdl(src.view("cdl", cell), cell)
    outputs = lib_pins(release, cell, "output")
    function = function_text(release, cell, outputs)
    tt = next(iter(release.libs))
    lines = head(cell)
    lines += [f"{full_name(cell)} is a tie cell of {sites(macro, r, cell)} sites with {function}. It has no input, "
              "so it has no timing arc and no internal energy. Each output holds its rail and drives the inputs "
              "that you tie to a constant.", ""]
    lines += picture(cell, src, r, out_dir)
    lines += function_table(function)
    lines += ["## Pins", "", "The outputs have no capacitance or max_capacitance in the Liberty.", ""]
    lines += pins_table(release, cell, macro, set()) + [""]
    lines += no_liberty_note(release)
    lines += ["## Size", "", *size_table(cell, macro, r, release), ""]
    lines += ["## Devices", "", *devices_table(devices), ""]
    lines += ["## Timing", "", f"{full_name(cell)} has no arc, so it has no delay, transition or internal energy.", ""]
    lines += ["## Power", "",
              "The Liberty holds one leakage state with no condition. `doc/characterisation.md` tells why it is "
              "written as 0.", ""]
    lines += leakage_table(release, cell) + [""]
    ties = [t for t in kit[1] if t["edgetherm_hv cell"] == cell]
    if len(ties) != 1:
        raise DatasheetError(f"{src.kit_context}: {len(ties)} tie rows of {cell}, expected one")
    lines += ["## Kit context", "",
              "For context only, the table sets the kit's cell at 1.8 V beside this cell by its one leakage state, "
              f"as {in_code(src.kit_context)} gives it.", ""]
    lines += table(["kit cell", "kit at tt_025C_1v80, nW", f"{full_name(cell)} at {tt}, nW"],
                   [[f"sky130_fd_sc_hd__{ties[0]['kit cell']}", ties[0]["kit"], ties[0]["at tt_025C_3v30"]]]) + [""]
    lines += sources_table(release, view_sources(src, release, cell)
                           + [["kit context", in_code(src.kit_context), "`make kit-context`"]])
    return "\n".join(lines), Summary(function)


# ---------------------------------------------------------------- frontends

def _limit(row: dict) -> str:
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    return f"at least {low:g}" if low is not None else f"at most {high:g}"


def row_limit(row: dict) -> str:
    return f"{_limit(row)} (stretch)" if row.get("stretch") else _limit(row)


@dataclass(frozen=True)
class BenchRows:
    """The spec rows of a frontend's bench, by the table of the sheet that gives them."""
    bench: str
    main: list[dict]        # one vdd and no samples, the trim supply
    supply: list[dict]      # a list of vdd
    mismatch: list[dict]    # samples, at the typical corner
    vdd: float              # the trim supply


def bench_spec_rows(cell: str, release: Release, src: Sources) -> BenchRows:
    """The spec rows of CELL's bench, each in exactly one table."""
    bench = release.benches.get(cell)
    if bench is None:
        raise DatasheetError(f"{src.config}: no bench of {full_name(cell)}")
    main, supply, mismatch = [], [], []
    for s in release.specs:
        if not s.get("figure", "").startswith(f"{bench}."):
            continue
        at = s.get("at", {})
        if set(at) != {"vdd"}:
            raise DatasheetError(f"{release.limits}: the row {s['name']} sets {sorted(at)} in its at, and a "
                                 "frontend sheet takes vdd alone")
        several = isinstance(at["vdd"], list)
        if s.get("samples") and several:
            raise DatasheetError(f"{release.limits}: the row {s['name']} has samples at several supplies")
        if s.get("samples"):
            mismatch.append(s)
        elif several:
            supply.append(s)
        else:
            main.append(s)
    supplies = {s["at"]["vdd"] for s in main}
    if len(supplies) != 1:
        raise DatasheetError(f"{full_name(cell)}: the rows of bench {bench} with one vdd and no samples give the "
                             f"supplies {sorted(supplies)}, expected one")
    if not supply or not mismatch:
        raise DatasheetError(f"{release.limits}: bench {bench} has {len(supply)} rows at several supplies and "
                             f"{len(mismatch)} rows with samples, expected at least one of each")
    return BenchRows(bench, main, supply, mismatch, supplies.pop())


@dataclass(frozen=True)
class Point:
    """One point of a row in values.csv, with its values as written."""
    corner: str
    vdd: float
    sample: int | None
    statistic: str | None
    count: int | None           # the samples of a statistic
    where: str                  # as signoff spells it
    values: tuple[str, ...]

    @property
    def spelled(self) -> str:
        """The point without its corner, as a sheet's source names it."""
        return self.where.split(" ", 1)[1]


def row_points(values: dict, path: Path, row: str, unit: str) -> list[Point]:
    """Every point of ROW in values.csv, whose values must be in UNIT."""
    found = []
    for (name, where), entries in values.items():
        if name != row:
            continue
        m = WHERE.fullmatch(where)
        try:
            vdd = float(m[2]) if m else None
        except ValueError:
            vdd = None
        if vdd is None:
            raise DatasheetError(f"{path}: cannot read the point {where!r} of {row}")
        units = sorted({u for _, u in entries})
        if units != [unit]:
            raise DatasheetError(f"{path}: {row} at {where} in {units}, not {unit!r}")
        found.append(Point(m[1], vdd, int(m[3]) if m[3] else None, m[4], int(m[5]) if m[5] else None, where,
                           tuple(v for v, _ in entries)))
    if not found:
        raise DatasheetError(f"{path}: no row {row}; signoff run signoff/edgetherm_hv.toml writes it")
    return found


def one_point(found: list[Point], path: Path, row: str, corner: str, vdd: float,
              statistic: str | None = None) -> Point:
    """The one point of ROW at CORNER and VDD, outside any sample, or of STATISTIC."""
    match = [p for p in found if (p.corner, p.vdd, p.sample, p.statistic) == (corner, vdd, None, statistic)]
    label = f"{corner} vdd={vdd:g}" + (f", {statistic}" if statistic else "")
    if len(match) != 1:
        raise DatasheetError(f"{path}: {len(match) or 'no'} points of {row} at {label}, expected one")
    return match[0]


def one_value(p: Point, path: Path, row: str) -> str:
    if len(p.values) != 1:
        raise DatasheetError(f"{path}: {len(p.values)} values of {row} at {p.where}, expected one")
    return p.values[0]


def sample_points(found: list[Point], path: Path, row: str, corner: str, vdd: float, count: int) -> list[Point]:
    """The points of samples 1 to COUNT of ROW at CORNER and VDD, each with one value."""
    by_sample: dict[int, Point] = {}
    for p in found:
        if (p.corner, p.vdd, p.statistic) != (corner, vdd, None) or p.sample is None:
            continue
        if p.sample in by_sample or not 1 <= p.sample <= count:
            raise DatasheetError(f"{path}: {row} has a second or an extra sample {p.sample} at {p.where}, "
                                 f"expected samples 1 to {count}")
        one_value(p, path, row)
        by_sample[p.sample] = p
    missing = [str(k) for k in range(1, count + 1) if k not in by_sample]
    if missing:
        raise DatasheetError(f"{path}: {row} at {corner} vdd={vdd:g} has no sample {', '.join(missing)}, "
                             f"expected samples 1 to {count}")
    points = [by_sample[k] for k in range(1, count + 1)]
    spelled = {p.spelled.rsplit(" sample ", 1)[0] for p in points}
    if len(spelled) != 1:
        raise DatasheetError(f"{path}: the samples of {row} name their point as {sorted(spelled)}")
    return points


def figure_name(row: dict, figures: tuple, release: Release) -> tuple[str, str]:
    """The name and unit of the figure of a spec row, from FIGURES."""
    key = row["figure"].split(".", 1)[1]
    names = {k: (name, unit) for k, name, unit in figures}
    if key not in names:
        raise DatasheetError(f"{release.limits}: the row {row['name']} gives {row['figure']}, which its table "
                             "of a frontend sheet does not name")
    return names[key]


def sensor_rows(cell: str, rows: BenchRows, release: Release, src: Sources, values: dict) -> list[list[str]]:
    """The bench figures of a frontend at the trim supply at each corner, with their sources and limits."""
    path = values_path(src, release)

    # refuse a row that no figure names
    for s in rows.main:
        figure_name(s, BENCH_FIGURES, release)

    out = []
    for key, name, unit in BENCH_FIGURES:
        figure = f"{rows.bench}.{key}"
        bound = [s for s in rows.main if s["figure"] == figure and not s.get("stretch")]
        stretch = [s for s in rows.main if s["figure"] == figure and s.get("stretch")]
        if len(bound) > 1:
            raise DatasheetError(f"{full_name(cell)}: {len(bound)} binding rows of {figure}")
        found = row_points(values, path, bound[0]["name"], unit) if bound else []
        cells = []
        for corner in release.corners:
            if bound:
                cells.append(one_value(one_point(found, path, bound[0]["name"], corner, rows.vdd), path,
                                       bound[0]["name"]))
            else:
                cells.append(read_log(bench_log(src, release, rows.bench, corner, rows.vdd), key))
        source = f"values.csv row {bound[0]['name']}" if bound else f"{BENCH_LOG} {key}"
        limit = _limit(bound[0]) if bound else NONE
        if stretch:
            limit += "".join(f" (stretch {_limit(s)}, row {s['name']})" for s in stretch)
        out.append([name, unit, source, *cells, limit])
    return out


def supply_rows(rows: BenchRows, release: Release, src: Sources, values: dict) -> list[list[str]]:
    """The figures of the supply rows at each of their supplies and each corner."""
    path = values_path(src, release)
    out = []
    for s in rows.supply:
        name, unit = figure_name(s, SUPPLY_FIGURES, release)
        found = row_points(values, path, s["name"], unit)
        for vdd in s["at"]["vdd"]:
            points = [one_point(found, path, s["name"], corner, vdd) for corner in release.corners]
            spelled = {p.spelled for p in points}
            if len(spelled) != 1:
                raise DatasheetError(f"{path}: {s['name']} names its point at VPWR {vdd:g} V as {sorted(spelled)}")
            point = spelled.pop()
            out.append([name, point.removeprefix("vdd="), unit, f"values.csv row {s['name']} at {point}",
                        *(one_value(p, path, s["name"]) for p in points), row_limit(s)])
    return out


def mismatch_rows(rows: BenchRows, release: Release, src: Sources, values: dict) -> list[list[str]]:
    """The greatest sample or the statistic of each row with samples, at each typical corner."""
    path = values_path(src, release)
    if not release.typical:
        raise DatasheetError(f"{release.limits}: no corner of process tt, where signoff runs the rows with samples")
    out = []
    for s in rows.mismatch:
        name, unit = figure_name(s, BENCH_FIGURES, release)
        found = row_points(values, path, s["name"], unit)
        count, vdd, statistic = int(s["samples"]), s["at"]["vdd"], s.get("statistic")
        if statistic is not None and statistic not in STATISTICS:
            raise DatasheetError(f"{release.limits}: the row {s['name']} takes the statistic {statistic}, which "
                                 "a frontend sheet does not give")
        cells, sources = [], set()
        for corner in release.typical:
            if statistic is None:
                # compare the samples by value
                points = sample_points(found, path, s["name"], corner, vdd, count)
                cells.append(max((p.values[0] for p in points), key=float))
                sources.add(f"greatest of values.csv row {s['name']} at "
                            f"{points[0].spelled.rsplit(' sample ', 1)[0]} sample 1 to {count}")
                continue
            label, written = STATISTICS[statistic]
            p = one_point(found, path, s["name"], corner, vdd, statistic)
            if p.count != count or len(p.values) != written:
                raise DatasheetError(f"{path}: {s['name']} at {p.where} gives {len(p.values)} values, expected "
                                     f"{written} over {count} samples")
            cells.append(" to ".join(sorted(p.values, key=float)))
            sources.add(f"values.csv row {s['name']} at {p.spelled}")
        if len(sources) != 1:
            raise DatasheetError(f"{path}: {s['name']} names its points as {sorted(sources)} over the corners")
        what = f"greatest of {count} samples" if statistic is None else f"{STATISTICS[statistic][0]} of {count} samples"
        out.append([f"{name}, {what}", unit, sources.pop(), *cells, row_limit(s)])
    return out


def bench_log(src: Sources, release: Release, bench: str, corner: str, vdd: float) -> Path:
    return src.build / "signoff" / release.name / "spec" / bench / f"{corner}_vdd_{vdd:g}" / BENCH_LOG


def rule_constant(r: Rules, src: Sources, key: str) -> float:
    try:
        return r.frontend(key)
    except (KeyError, ValueError) as e:
        raise DatasheetError(f"{src.rules}: {e}") from None


def frontend_sheet(cell: str, release: Release, src: Sources, r: Rules, out_dir: Path,
                   values: dict) -> tuple[str, Summary]:
    """The sheet of a frontend, with its bench figures from signoff's run."""
    macro = read_lef(src.view("lef", cell), cell)
    _, devices = read_cdl(src.view("cdl", cell), cell)
    analog = [p.name for p in macro.pins if p.use == "analog"]
    sensor = [d for d in devices if set(d.terminals[::2]) & set(analog)]
    if len(sensor) != 1 or not analog:
        raise DatasheetError(f"{src.view('cdl', cell)}: {len(sensor)} devices on an analog port, expected one (P1)")
    p1 = sensor[0]
    tc_key, sv_key = f"tc_{cell}_mv_per_c", f"sv_{cell}_v_per_v"
    tc, sv = rule_constant(r, src, tc_key), rule_constant(r, src, sv_key)
    c_sample = rule_constant(r, src, "c_sample_pf")
    rows = bench_spec_rows(cell, release, src)
    vdd = rows.vdd
    sensor_table = sensor_rows(cell, rows, release, src, values)
    supply_table = supply_rows(rows, release, src, values)
    mismatch_table = mismatch_rows(rows, release, src, values)
    function = f"thermal-sensor frontend, P1 of {p1.m} fingers"
    lines = head(cell)
    lines += [f"{full_name(cell)} is a thermal-sensor frontend of {sites(macro, r, cell)} sites. Its P1, device "
              f"{p1.name} of {p1.m} fingers of W {p1.w} um by L {p1.l} um, discharges V_SENSOR while SEL is high, "
              "and a deselected frontend holds P1 off. It ties its own wells, so it has no VPB or VNB. "
              "`doc/frontend.md` describes its circuit, layout and bench.", ""]
    lines += picture(cell, src, r, out_dir)
    lines += ["## Pins", "",
              "The capacitance of SEL is taken with the analog port open, and that of V_SENSOR with every input "
              "low, which turns P1 off.", ""]
    lines += pins_table(release, cell, macro, {p.name for p in macro.pins if p.use in ("signal", "analog")}) + [""]
    lines += no_liberty_note(release)
    lines += ["## Size", "", *size_table(cell, macro, r, release), ""]
    lines += ["## Devices", "", *devices_table(devices), ""]
    plot = STUDY_PLOTS.get(cell)
    lines += ["## Sensor figures", "",
              f"The stated TC of {cell} is {num(tc)} mV/C, `{tc_key}` in [frontend] of {in_code(src.rules)}. A "
              f"readout trims each instance at 27 C and VPWR {vdd:g} V with it. The figures below hold for one "
              f"frontend on exactly {c_sample:g} pF. The bench runs at VPWR {vdd:g} V at every corner, with the "
              "corner's process models, and sweeps 0 to 100 C itself. The "
              "residual is the worst error over 0 to 100 C after the 27 C trim with the stated TC. The "
              "deselected current is signed, positive when it charges V_SENSOR.", "",
              f"The spec rows are in {in_code(release.limits)}. A figure with no row is read from the bench's "
              "log.", ""]
    lines += table(["figure", "unit", "source", *release.corners, "limit"], sensor_table) + [""]
    if plot:
        lines += [f"The study plot of V_SENSOR against temperature is [{Path(plot).name}]({plot}).", ""]
    lines += ["The stated TC belongs to the bench's t_sample alone, because P1's slope moves with the sampling "
              f"time. The linear window study, [{Path(WINDOW_STUDY).name}]({WINDOW_STUDY}), gives the range of "
              "t_sample over which the nonlinearity stays within its limit, and the TC that a readout must store "
              "at each t_sample.", ""]
    supplies = sorted({row[1] for row in supply_table}, key=float)
    lines += ["## Supply", "",
              f"The supply coefficient of {cell} is {num(sv)} V/V, `{sv_key}` in [frontend] of "
              f"{in_code(src.rules)}. P1's body is on VPWR, so V_SENSOR follows VPWR. A readout measures VPWR "
              f"and corrects the reading with the coefficient, as T = 27 + (V - V27 - SV x (VPWR - {vdd:g})) / TC, "
              f"where V27 is the trim at 27 C and VPWR {vdd:g} V. The bench runs at VPWR "
              f"{' and '.join(supplies)} V at every corner and takes V27 from its own run at {vdd:g} V. The "
              "residual is the worst error over 0 to 100 C after the trim and the correction.", ""]
    lines += table(["figure", "VPWR, V", "unit", "source", *release.corners, "limit"], supply_table) + [""]
    counts = sorted({int(s["samples"]) for s in rows.mismatch})
    lines += ["## Mismatch", "",
              f"The rows with samples run the bench with {' and '.join(map(str, counts))} mismatch samples at "
              f"{' and '.join(release.typical)} alone, and each sample is trimmed at 27 C with the stated TC. Every "
              "sample must hold its row's limit, so the table gives the greatest. A stretch row's statistic is "
              "given as values.csv gives it, and 3 sigma as the two ends of its span about the mean.", ""]
    lines += table(["figure", "unit", "source", *release.typical, "limit"], mismatch_table) + [""]
    lines += ["## Power", "", "Leakage is given for each input state, with V_SENSOR open.", ""]
    lines += leakage_table(release, cell) + [""]
    logs = bench_log(src, release, rows.bench, "CORNER", vdd)
    lines += sources_table(release, view_sources(src, release, cell) + [
        ["bench figures with a row", in_code(values_path(src, release)), "`signoff run signoff/edgetherm_hv.toml`"],
        ["bench figures with no row", in_code(logs), "the same run, bench `benches/frontend.py`"],
        ["limits", in_code(release.limits), "the project's spec rows"],
        ["stated TC and supply coefficient", in_code(src.rules), "the rule table"]])
    return "\n".join(lines), Summary(function)


# ---------------------------------------------------------------- ring oscillators

# the bench figures of a ring sheet: key, name and unit, as the ring bench prints them
RING_FIGURES = (("f_n40_mhz", "frequency at -40 C", "MHz"), ("f_27_mhz", "frequency at 27 C", "MHz"),
                ("f_100_mhz", "frequency at 100 C", "MHz"), ("f_low_mhz", "lowest frequency", "MHz"),
                ("f_high_mhz", "highest frequency", "MHz"), ("ratio_100_n40", "F(100 C) / F(-40 C)", ""),
                ("least_step_pct", "least 10 C step", "%"), ("swing_share", "swing of OUT over VPWR", ""))
RING_DOC = "../ring-pair.md"


def ring_log(src: Sources, release: Release, bench: str, corner: str) -> Path:
    """The log of a ring bench, which runs at each corner's own VPWR."""
    return src.build / "signoff" / release.name / "spec" / bench / corner / BENCH_LOG


def ring_bench_rows(cell: str, release: Release, src: Sources, values: dict) -> list[list[str]]:
    """The ring bench's figures of CELL at each corner, with their sources and limits."""
    bench = release.benches.get(cell)
    if bench is None:
        raise DatasheetError(f"{src.config}: no bench of {full_name(cell)}")
    binding = [s for s in release.specs if s.get("figure", "").startswith(f"{bench}.") and not s.get("stretch")]
    if any("at" in s for s in binding):
        raise DatasheetError(f"{full_name(cell)}: a row of bench {bench} sets its own point, the bench runs at "
                             "each corner's VPWR")
    rows = []
    for key, name, unit in RING_FIGURES:
        bound = [s for s in binding if s["figure"] == f"{bench}.{key}"]
        if len(bound) > 1:
            raise DatasheetError(f"{full_name(cell)}: {len(bound)} binding rows of {bench}.{key}")
        cells = []
        for corner in release.corners:
            if bound:
                if (bound[0]["name"], corner) not in values:
                    raise DatasheetError(f"{values_path(src, release)}: no row {bound[0]['name']} at {corner}")
                entries = values[(bound[0]["name"], corner)]
                if len(entries) != 1:
                    raise DatasheetError(f"{values_path(src, release)}: {len(entries)} values of {bound[0]['name']} "
                                         f"at {corner}, expected one")
                [(value, got)] = entries
                if got != unit:
                    raise DatasheetError(f"{values_path(src, release)}: {bound[0]['name']} in {got!r}, not {unit!r}")
                cells.append(value)
            else:
                cells.append(read_log(ring_log(src, release, bench, corner), key))
        source = f"values.csv row {bound[0]['name']}" if bound else f"{BENCH_LOG} {key}"
        rows.append([name, unit, source, *cells, _limit(bound[0]) if bound else NONE])
    return rows


def ring_sheet(cell: str, circ: Circuit, release: Release, src: Sources, r: Rules, out_dir: Path,
               values: dict) -> tuple[str, Summary]:
    """The sheet of a ring oscillator, with its bench figures from signoff's run."""
    macro = read_lef(src.view("lef", cell), cell)
    _, devices = read_cdl(src.view("cdl", cell), cell)
    (enable,), (out,) = circ.inputs, circ.outputs
    stages = sum(1 for d in devices if d.model.endswith("nfet_g5v0d10v5") and d.terminals[0].startswith("ring"))
    low = "LVPWR" in circ.ports
    supply = (f"LVPWR, which is {num(r.ring('lvpwr_v'))} V, `lvpwr_v` in [ring] of {in_code(src.rules)}. A level "
              f"shifter brings its output up to VPWR" if low else "VPWR")
    function = f"ring oscillator of {stages} stages on {'LVPWR' if low else 'VPWR'}, {out} toggles while {enable} is high"
    lines = head(cell)
    lines += [f"{full_name(cell)} is a ring oscillator of {sites(macro, r, cell)} sites. An enable NAND2 and "
              f"{stages - 1} inverters make a ring of {stages} stages on {supply}. {out} is low while {enable} is "
              f"low, and toggles between VGND and VPWR while it is high. The cell is tapless, so you tie its VPB "
              f"and VNB with tap_1 as a logic cell's. [ring-pair.md]({RING_DOC}) describes its circuit, layout and "
              "bench.", ""]
    lines += picture(cell, src, r, out_dir)
    lines += ["## Pins", "",
              f"The capacitance of {enable} is the charge it draws, averaged over the running ring, over its swing. "
              f"{out} has no function and no timing in the Liberty.", ""]
    lines += pins_table(release, cell, macro, {enable}) + [""]
    lines += no_liberty_note(release)
    lines += ["## Size", "", *size_table(cell, macro, r, release), ""]
    lines += ["## Devices", "", *devices_table(devices), ""]
    lines += ["## Oscillator figures", "",
              "The bench runs every corner at its own VPWR and process models, sweeps -40 to 100 C in 10 C steps "
              f"with 27 C between them, and loads {out} with a counter's clock input. The load is "
              f"{num(r.ring('out_load_ff'))} fF, `out_load_ff` in [ring] of {in_code(src.rules)}. The least 10 C "
              "step keeps its sign, so it is negative where the frequency falls over every step.", "",
              f"The spec rows are in {in_code(release.limits)}. A figure with no row is read from the bench's "
              "log.", ""]
    lines += table(["figure", "unit", "source", *release.corners, "limit"],
                   ring_bench_rows(cell, release, src, values)) + [""]
    lines += ["## Power", "", f"The Liberty holds the leakage while {enable} is low, the ring stopped, from every "
              "supply together.", ""]
    lines += leakage_table(release, cell) + [""]
    logs = ring_log(src, release, release.benches[cell], "CORNER")
    rows = view_sources(src, release, cell) + [
        ["bench figures with a row", in_code(values_path(src, release)), "`signoff run signoff/edgetherm_hv.toml`"],
        ["bench figures with no row", in_code(logs), "the same run, bench `benches/ring.py`"],
        ["limits", in_code(release.limits), "the project's spec rows"]]
    rows.append([f"{out}'s load and LVPWR" if low else f"{out}'s load", in_code(src.rules), "the rule table"])
    lines += sources_table(release, rows)
    return "\n".join(lines), Summary(function)


# ---------------------------------------------------------------- taps and fillers

def physical_sheet(cell: str, circ: Circuit, release: Release, src: Sources, r: Rules,
                   out_dir: Path) -> tuple[str, Summary]:
    """The sheet of a tap or filler cell, which has no Liberty cell."""
    macro = read_lef(src.view("lef", cell), cell)
    layers = gds_layers(src.view("gds", cell), r)
    lines = head(cell)
    pitch = r.um("template", "tap_pitch_max")
    every = round(pitch / r.um("template", "site_width"))
    if circ.kind == "tap":
        function = "ties the n-well to VPWR and the substrate to VGND"
        use = [f"{full_name(cell)} {function}. Logic cells and fill cells carry no taps, so you place a "
               f"{cell} in every row at most every {every} sites ({num(pitch)} um, `tap_pitch_max` in "
               f"{in_code(src.rules)}), for LU.2 and LU.3. A frontend ties its own wells and needs none."]
    else:
        function = "filler with the rails, implant bands, n-well and hvi"
        use = [f"{full_name(cell)} is a {function}. You fill every gap in a row with it, because an empty gap "
               "of 2 to 5 sites breaks nwell.8 between the neighbours' wells, and one of a single site breaks "
               "hvntm.2 between their hvntm bands. It has no devices and no taps, so it keeps VPB and VNB as "
               "ports as the logic cells do, and you tie them as you tie theirs."]
    lines += use + [""]
    lines += picture(cell, src, r, out_dir)
    rows = [["sites", str(sites(macro, r, cell))], ["width", f"{num(macro.width)} um"],
            ["height", f"{num(macro.height)} um"], ["area", f"{area(macro)} um2"], ["LEF class", macro.cls]]
    lines += ["## Size", "", *table(["figure", "value"], rows), ""]
    lines += ["## Ports", "", *table(["pin", "direction", "LEF use", "LEF layers"],
                                     [[p.name, p.direction, p.use, ", ".join(p.layers)] for p in macro.pins]), ""]
    lines += ["## Layers", "", "The GDS holds shapes on these layers, named as the rule table names them.", ""]
    lines += table(["layer", "GDS layer and datatype"], [[name, "{}/{}".format(*r.layer(name))] for name in layers])
    lines += [""]
    lines += [f"{full_name(cell)} has no Liberty cell and no timing.", ""]
    rows = [["size, pins and LEF use", in_code(src.view("lef", cell)), "`make gds`, Magic `lef write`"],
            ["layers and picture", f"{in_code(src.view('gds', cell))}, {in_code(full_name(cell) + '.png')}",
             f"`make gds`, then `{COMMAND}` with KLayout"]]
    if circ.kind == "tap":
        rows.append(["tap spacing", in_code(src.rules), "the rule table"])
    lines += sources_table(release, rows, liberty=False)
    return "\n".join(lines), Summary(function)


# ---------------------------------------------------------------- index

def index_text(rows: list[list[str]], release: Release, src: Sources) -> str:
    tt = next(iter(release.libs))
    i, j, slew, load = specify_point(release)
    lines = [f"# {LIBRARY} datasheets", "",
             f"These sheets are generated by `{COMMAND}` ({in_code(WRITER)}) from the files listed under Sources, "
             "so you do not edit them. Each sheet gives one release cell's function, pins, size, timing and power, "
             "with a picture of its layout and the file and run behind each figure.", "",
             f"The delay is the slowest cell_rise or cell_fall over the cell's arcs at {tt}, at the Verilog specify "
             f"point, index_1[{i}] = {num(slew)} ns input slew and index_2[{j}] = {femto(load)} load. A cell with no "
             "arc has none.", ""]
    lines += table(["cell", "function", "sites", "area, um2", "slowest arc at the specify point", "Liberty entry",
                    f"{tt}, ns"], rows) + [""]
    lines += ["## Sources", "",
              "The delays and the logic cells' functions come from the Liberty, the sites and areas from each "
              "cell's LEF, and a frontend's finger count from its CDL.", ""]
    lines += [*table(["figures", "file", "made by"], [
        [f"Liberty at {tt}", in_code(release.lib_paths[tt]), "`make lib`, from `make characterise`"],
        ["sites and area", in_code(src.build / "lef" / "CELL.lef"), "`make gds`, Magic `lef write`"],
        ["finger count of a frontend", in_code(src.build / "cdl" / "CELL.cdl"), "`make gds`"]]), ""]
    return "\n".join(lines)


def write_all(cells: list[str], circuits: dict[str, Circuit], src: Sources, r: Rules, out_dir: Path) -> list[Path]:
    """Write one sheet and picture for each of CELLS and the index into OUT_DIR; the files written."""
    release = read_release(src)
    if not release.libs:
        raise DatasheetError(f"{src.config}: no corner with a Liberty")
    unknown = [c for c in cells if c not in circuits]
    if unknown:
        raise DatasheetError(f"no cell {', '.join(unknown)} in the generator")
    kinds = {c: circuits[c].kind for c in cells}
    kit = read_kit_context(src.kit_context) if any(k == "logic" for k in kinds.values()) else ([], [])
    values = read_values(values_path(src, release)) if {"frontend", "ring"} & set(kinds.values()) else {}
    # empty the folder, so that no sheet of a cell that is no longer written stays in it
    out_dir.mkdir(parents=True, exist_ok=True)
    for old in [*out_dir.glob("*.md"), *out_dir.glob("*.png")]:
        old.unlink()
    written, index = [], []
    for cell in cells:
        circ = circuits[cell]
        print(f"datasheet: {full_name(cell)}")
        if circ.kind == "logic" and circ.inputs:
            text, summary = logic_sheet(cell, release, src, r, out_dir, kit)
        elif circ.kind == "logic":
            text, summary = tie_sheet(cell, release, src, r, out_dir, kit)
        elif circ.kind == "frontend":
            text, summary = frontend_sheet(cell, release, src, r, out_dir, values)
        elif circ.kind == "ring":
            text, summary = ring_sheet(cell, circ, release, src, r, out_dir, values)
        else:
            text, summary = physical_sheet(cell, circ, release, src, r, out_dir)
        path = out_dir / f"{full_name(cell)}.md"
        path.write_text(text)
        written += [path, out_dir / f"{full_name(cell)}.png"]
        macro = read_lef(src.view("lef", cell), cell)
        tt = next(iter(release.libs))
        delay = num(entry(lib_cell(release, tt, cell), summary.entry).value) if summary.entry != NONE else NONE
        index.append([f"[{full_name(cell)}]({full_name(cell)}.md)", summary.function, str(sites(macro, r, cell)),
                      area(macro), summary.arc, summary.entry, delay])
    path = out_dir / INDEX
    path.write_text(index_text(index, release, src))
    written.append(path)
    return written
