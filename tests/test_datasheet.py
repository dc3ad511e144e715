"""Datasheet writer, figure check and comparison tests."""
import csv
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from edgetherm_hvgen import full_name
from edgetherm_hvgen.cells import registry
from edgetherm_hvgen.checks import datasheet as check
from edgetherm_hvgen.checks import rebuilt
from edgetherm_hvgen.libread import read
from edgetherm_hvgen.markdown import cells, line, tables
from edgetherm_hvgen.rules import load
from edgetherm_hvgen.write.datasheet import (DatasheetError, Release, Sources, read_release, read_values,
                                             ring_bench_rows, write_all)
from edgetherm_hvgen.write.liberty import num

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
TT, SS, FF = "tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60"
CELLS = ["inv_1", "a21oi_1", "conb_1", "tap_1", "fill_1", "frontend_ss16"]
REG = registry()


def make_build(build: Path, cells: list[str]) -> Path:
    """A build folder of the committed views, GDS drawn by the generator, and the values and bench logs of
    tests/cases/datasheet in the places that signoff writes them."""
    r = load()
    for kind, ext in (("lib", "lib"), ("lef", "lef"), ("cdl", "cdl")):
        (build / kind).mkdir(parents=True)
        for path in (ROOT / "views" / kind).glob(f"*.{ext}"):
            shutil.copy(path, build / kind)
    (build / "gds").mkdir()
    for cell in cells:
        REG[cell][1](r, cell).write(str(build / "gds" / f"{full_name(cell)}.gds"))
    spec = build / "signoff" / "edgetherm_hv" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "values.csv", spec / "values.csv")
    for corner in (TT, SS, FF):
        (spec / "frontend" / f"{corner}_vdd_3.3").mkdir(parents=True)
        shutil.copy(CASES / f"frontend_{corner}.out", spec / "frontend" / f"{corner}_vdd_3.3" / "command.log")
    return build


def sources(build: Path) -> Sources:
    return Sources(build, config=ROOT / "signoff" / "edgetherm_hv.toml", kit_context=ROOT / "doc" / "kit-context.md",
                   rules=ROOT / "rules" / "sky130_hv.toml")


@pytest.fixture(scope="module")
def sheets(tmp_path_factory):
    """The sheets of CELLS and their index, written once from a build folder of their own."""
    base = tmp_path_factory.mktemp("datasheet")
    build = make_build(base / "build", CELLS)
    out = base / "sheets"
    print(f"datasheet: writing {', '.join(CELLS)} into {out}")
    write_all(CELLS, {n: REG[n][0] for n in REG}, sources(build), load(), out)
    return out


def sheet_table(text: str, header: str):
    found = [t for t in tables(text) if header in t.header]
    assert found, f"no table with a column {header!r}"
    return found


def plant(sheet: Path, out: Path, entry: str, column: str, value: str) -> Path:
    """A copy of SHEET in OUT whose row of ENTRY holds VALUE in COLUMN."""
    lines = sheet.read_text().splitlines()
    rows = [k for k, text in enumerate(lines) if f"| {entry} |" in text]
    assert len(rows) == 1, f"{len(rows)} rows of {entry!r}"
    header = next(cells(lines[k]) for k in range(rows[0], -1, -1) if lines[k + 1].startswith("|---"))
    row = cells(lines[rows[0]])
    print(f"datasheet: {sheet.name}: {entry} {column} {row[header.index(column)]} -> {value}")
    row[header.index(column)] = value
    lines[rows[0]] = line(row)
    out.mkdir(parents=True, exist_ok=True)
    (out / sheet.name).write_text("\n".join(lines) + "\n")
    return out / sheet.name


def test_every_written_sheet_passes_the_check(sheets):
    checker = check.Checker()
    for path in sorted(sheets.glob("*.md")):
        count, fails = checker.sheet(path)
        print(f"datasheet: {path.name}: {count} figures, {len(fails)} failures")
        assert not fails, fails
        assert count > 0 or path.name in (f"{full_name('tap_1')}.md", f"{full_name('fill_1')}.md")
    assert sorted(p.name for p in sheets.iterdir()) == sorted(
        ["README.md"] + [f"{full_name(c)}.{ext}" for c in CELLS for ext in ("md", "png")])


def test_inv_1_delays_at_the_specify_point_are_the_liberty_cell_rise_and_cell_fall(sheets):
    lib = read(ROOT / "views" / "lib" / f"edgetherm_hv__{TT}.lib")
    timing = lib.one("cell", full_name("inv_1")).one("pin", "Y").one("timing")
    want = {"delay, Y rising": timing.one("cell_rise").values()[3][3],
            "delay, Y falling": timing.one("cell_fall").values()[3][3]}
    t = sheet_table((sheets / f"{full_name('inv_1')}.md").read_text(), "point")[0]
    got = {row[t.column("figure")]: float(row[t.column(f"{TT}, ns")]) for row in t.rows
           if row[t.column("point")] == "specify point" and row[t.column("figure")].startswith("delay")}
    print(f"datasheet: inv_1 at the specify point {got}, Liberty {want}")
    assert got == want


def test_the_ff_corner_says_it_has_no_liberty(sheets):
    text = (sheets / f"{full_name('inv_1')}.md").read_text()
    for t in sheet_table(text, "Liberty entry"):
        assert all(row[t.column(FF)] == "no Liberty" for row in t.rows)
    assert "Note that ff_n40C_3v60 has no Liberty in this release" in text


def test_conb_1_has_no_arc_and_gives_hi_lo_and_leakage(sheets):
    text = (sheets / f"{full_name('conb_1')}.md").read_text()
    print(text)
    assert "has no arc" in text and "| HI | 1 |" in text and "| LO | 0 |" in text
    assert "| every state | leakage_power | 0 | 0 | no Liberty |" in text


def test_index_gives_none_where_a_cell_has_no_arc(sheets):
    t = sheet_table((sheets / "README.md").read_text(), "cell")[0]
    delays = {row[0].split("]")[0][1:]: row[-1] for row in t.rows}
    print(f"datasheet: index delays {delays}")
    assert [c for c, d in delays.items() if d == "none"] == [full_name(c) for c in CELLS[2:]]


@pytest.mark.parametrize("sheet, entry, neighbour", [
    ("inv_1", "pin Y timing A cell_rise[3][3]", (3, 4)),
    ("inv_1", "pin Y timing A cell_fall[3][3]", (2, 3)),
    ("inv_1", "pin Y timing A fall_transition[3][0]", (3, 1)),
    ("inv_1", "pin Y internal_power A rise_power[3][3]", (4, 3)),
    ("a21oi_1", "pin Y timing B1 rise_transition[3][5]", (3, 4)),
])
def test_a_figure_of_the_neighbouring_table_entry_fails(sheets, tmp_path, sheet, entry, neighbour):
    lib = read(ROOT / "views" / "lib" / f"edgetherm_hv__{TT}.lib")
    pin, group, related, name = entry.split()[1], entry.split()[2], entry.split()[3], entry.split()[4].split("[")[0]
    table_group = [g for g in lib.one("cell", full_name(sheet)).one("pin", pin).sub(group)
                   if g.attrs["related_pin"] == related][0].one(name)
    i, j = neighbour
    value = table_group.values()[i][j]
    unit = "pJ" if group == "internal_power" else "ns"
    path = plant(sheets / f"{full_name(sheet)}.md", tmp_path, entry, f"{TT}, {unit}", num(value))
    count, fails = check.Checker().sheet(path)
    for f in fails:
        print(f"datasheet: {f}")
    assert len(fails) == 1 and entry in fails[0] and TT in fails[0]


def test_a_delay_of_the_index_from_the_neighbouring_entry_fails(sheets, tmp_path):
    lib = read(ROOT / "views" / "lib" / f"edgetherm_hv__{TT}.lib")
    value = lib.one("cell", full_name("inv_1")).one("pin", "Y").one("timing").one("cell_rise").values()[3][2]
    index = sheets / "README.md"
    path = plant(index, tmp_path, "pin Y timing A cell_rise[3][3]", f"{TT}, ns", num(value))
    _, fails = check.Checker().sheet(path)
    print(fails)
    assert len(fails) == 1 and "edgetherm_hv__inv_1" in fails[0]


def test_a_load_that_is_not_the_entry_index_fails(sheets, tmp_path):
    path = plant(sheets / f"{full_name('inv_1')}.md", tmp_path, "pin Y timing A cell_rise[3][3]", "load, pF", "0.0224")
    _, fails = check.Checker().sheet(path)
    print(fails)
    assert len(fails) == 2 and all("index_2" in f for f in fails)


def test_a_bench_figure_of_another_corner_fails(sheets, tmp_path):
    path = plant(sheets / f"{full_name('frontend_ss16')}.md", tmp_path, "values.csv row residual_c", TT, "0.38007198")
    _, fails = check.Checker().sheet(path)
    print(fails)
    assert len(fails) == 1 and "residual_c" in fails[0]


@pytest.mark.parametrize("old, new, match", [
    ("pin Y timing A cell_rise[3][3]", "pin Y timing A cell_rise[3]", "cannot read the entry"),
    ("pin Y timing A cell_rise[3][3]", "pin Y timing B cell_rise[3][3]", "0 timing groups"),
    ("pin Y timing A cell_rise[3][3]", "pin Y timing A cell_rise[3][9]", "outside its 7 x 9 table"),
])
def test_an_entry_that_names_nothing_cannot_run(sheets, tmp_path, old, new, match):
    text = (sheets / f"{full_name('inv_1')}.md").read_text().replace(f"| {old} |", f"| {new} |")
    path = tmp_path / f"{full_name('inv_1')}.md"
    path.write_text(text)
    with pytest.raises(check.CheckError, match=match):
        check.Checker().sheet(path)


def test_check_of_a_sheet_whose_liberty_is_missing_cannot_run(sheets, tmp_path, capsys):
    lib = f"edgetherm_hv__{TT}.lib"
    text = (sheets / f"{full_name('inv_1')}.md").read_text()
    path = tmp_path / f"{full_name('inv_1')}.md"
    path.write_text(text.replace(f"/lib/{lib}", f"/missing/{lib}"))
    assert check.main([str(path)]) == 2
    err = capsys.readouterr().err
    print(err)
    assert "cannot run" in err and "no such Liberty file" in err


def run_writer(build: Path, *cells: str) -> subprocess.CompletedProcess:
    p = subprocess.run([sys.executable, "-m", "edgetherm_hvgen", "datasheets", "--build", str(build), *cells],
                       cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(p.stdout + p.stderr)
    return p


@pytest.mark.parametrize("case, cells, match", [
    ("no Liberty", ["inv_1"], f"lib/edgetherm_hv__{TT}.lib: no such Liberty file"),
    ("no cell", ["inv_1"], f"lib/edgetherm_hv__{SS}.lib: no cell edgetherm_hv__inv_1"),
    ("no values", ["frontend_ss16"], "values.csv: no values file"),
    ("no bench log", ["frontend_ss16"], "command.log: no bench log"),
    ("no LEF", ["tap_1"], "edgetherm_hv__tap_1.lef: no LEF of tap_1"),
])
def test_a_missing_input_stops_the_writer(tmp_path, case, cells, match):
    build = make_build(tmp_path / "build", cells)
    spec = build / "signoff" / "edgetherm_hv" / "spec"
    if case == "no Liberty":
        (build / "lib" / f"edgetherm_hv__{TT}.lib").unlink()
    elif case == "no cell":
        lib = build / "lib" / f"edgetherm_hv__{SS}.lib"
        lib.write_text(lib.read_text().replace('cell ("edgetherm_hv__inv_1")', 'cell ("edgetherm_hv__inv_9")'))
    elif case == "no values":
        (spec / "values.csv").unlink()
    elif case == "no bench log":
        (spec / "frontend" / f"{SS}_vdd_3.3" / "command.log").unlink()
    else:
        (build / "lef" / "edgetherm_hv__tap_1.lef").unlink()
    p = run_writer(build, *cells)
    assert p.returncode == 2
    assert match in p.stderr and "Traceback" not in p.stderr


def test_a_configuration_of_two_included_files_stops_the_writer(tmp_path):
    config = tmp_path / "signoff" / "edgetherm_hv.toml"
    config.parent.mkdir()
    text = (ROOT / "signoff" / "edgetherm_hv.toml").read_text()
    old = 'include = "signoff/edgetherm_hv.limits.toml"'
    assert old in text
    config.write_text(text.replace(old, 'include = ["signoff/edgetherm_hv.limits.toml", "signoff/more.toml"]'))
    print(f"datasheet: {config} includes two files")
    with pytest.raises(DatasheetError, match="2 included files, expected its one limits file"):
        read_release(Sources(tmp_path / "build", config=config))


def test_the_writer_gives_the_same_bytes_twice(tmp_path):
    build = make_build(tmp_path / "build", ["inv_1", "frontend_ss16"])
    for out in ("a", "b"):
        write_all(["inv_1", "frontend_ss16"], {n: REG[n][0] for n in REG}, sources(build), load(), tmp_path / out)
    ok, fails = rebuilt.compare(tmp_path / "a", tmp_path / "b")
    for text in ok + fails:
        print(f"rebuilt: {text}")
    assert not fails and len(ok) == 5


@pytest.fixture
def folders(sheets, tmp_path):
    committed, built = tmp_path / "committed", tmp_path / "built"
    shutil.copytree(sheets, committed)
    shutil.copytree(sheets, built)
    return committed, built


def test_comparison_passes_identical_folders(folders):
    assert rebuilt.main([str(f) for f in folders]) == 0


def test_comparison_fails_a_changed_sheet_and_names_its_line(folders, capsys):
    committed, built = folders
    sheet = built / f"{full_name('inv_1')}.md"
    sheet.write_text(sheet.read_text().replace("| A | input | signal |", "| A | input | clock |"))
    assert rebuilt.main([str(committed), str(built)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"FAIL {committed / sheet.name} differs from {sheet} at line" in out


def test_comparison_fails_a_changed_picture_and_says_its_pixels_differ(folders, capsys):
    committed, built = folders
    png = f"{full_name('tap_1')}.png"
    shutil.copy(committed / f"{full_name('fill_1')}.png", built / png)
    assert rebuilt.main([str(committed), str(built)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"FAIL {committed / png} differs from {built / png}" in out and "its pixels differ" in out


def test_comparison_fails_a_file_missing_from_the_committed_copy(folders, capsys):
    committed, built = folders
    (committed / f"{full_name('inv_1')}.png").unlink()
    assert rebuilt.main([str(committed), str(built)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"FAIL {built / full_name('inv_1')}.png was built but is not committed" in out


def test_comparison_fails_an_extra_committed_file(folders, capsys):
    committed, built = folders
    (committed / f"{full_name('nand2_1')}.md").write_text("# edgetherm_hv__nand2_1\n")
    (built / "README.md").unlink()
    assert rebuilt.main([str(committed), str(built)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert f"FAIL {committed / full_name('nand2_1')}.md is committed but was not built" in out
    assert f"FAIL {committed / 'README.md'} is committed but was not built" in out


def test_comparison_of_a_missing_folder_cannot_run(tmp_path, capsys):
    (tmp_path / "built").mkdir()
    (tmp_path / "built" / "README.md").write_text("x\n")
    assert rebuilt.main([str(tmp_path / "committed"), str(tmp_path / "built")]) == 2
    assert "no such folder" in capsys.readouterr().err


# ---------------------------------------------------------------- supply and mismatch rows

SUPPLY_ROW, MISMATCH_ROW, PAPER_ROW = "residual_supply_c", "residual_mismatch_c", "residual_mismatch_paper"


def case_values(name: str = "values.csv") -> list[dict[str, str]]:
    with open(CASES / name, newline="") as f:
        return list(csv.DictReader(f))


def write_values(build: Path, rows: list[dict[str, str]]) -> None:
    path = build / "signoff" / "edgetherm_hv" / "spec" / "values.csv"
    with open(path, "w", newline="") as f:
        writer = csv.DictWriter(f, fieldnames=["row", "where", "value", "unit", "netlist"], lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    print(f"datasheet: {len(rows)} rows in {path}")


def frontend_tables(text: str) -> tuple:
    """The supply table and the mismatch table of a frontend sheet."""
    supply = sheet_table(text, "VPWR, V")[0]
    mismatch = [t for t in sheet_table(text, "source") if t.header[-2:] == [TT, "limit"]]
    assert len(mismatch) == 1, "no mismatch table"
    return supply, mismatch[0]


def test_the_frontend_sheet_gives_each_supply_point_and_the_greatest_sample(sheets):
    text = (sheets / f"{full_name('frontend_ss16')}.md").read_text()
    values = case_values()
    supply, mismatch = frontend_tables(text)
    for t in (supply, mismatch):
        print("\n".join(" | ".join(row) for row in t.rows))

    # each supply point at each corner, as values.csv writes it
    assert [row[1] for row in supply.rows] == ["3.0", "3.6"]
    for row in supply.rows:
        assert row[supply.column("source")] == f"values.csv row {SUPPLY_ROW} at vdd={row[1]}"
        assert row[supply.column("limit")] == "at most 1.05"
        for corner in (TT, SS, FF):
            want = [v["value"] for v in values if v["row"] == SUPPLY_ROW and v["where"] == f"{corner} vdd={row[1]}"]
            assert [row[supply.column(corner)]] == want

    # the greatest sample, and the paper's span as its two ends
    samples = [v["value"] for v in values if v["row"] == MISMATCH_ROW]
    assert len(samples) == 30
    greatest, paper = mismatch.rows
    assert greatest[mismatch.column(TT)] == max(samples, key=float) == samples[0]
    assert greatest[mismatch.column("source")] == f"greatest of values.csv row {MISMATCH_ROW} at vdd=3.3 sample 1 to 30"
    assert greatest[mismatch.column("limit")] == "at most 0.8"
    ends = [v["value"] for v in values if v["row"] == PAPER_ROW]
    assert paper[mismatch.column(TT)] == f"{ends[0]} to {ends[1]}"
    assert paper[mismatch.column("limit")] == "at most 1.1 (stretch)"

    # the stored supply coefficient, named as the stated TC is
    r = load(ROOT / "rules" / "sky130_hv.toml")
    sv = num(r.frontend("sv_frontend_ss16_v_per_v"))
    assert f"is {sv} V/V, `sv_frontend_ss16_v_per_v` in [frontend] of `{ROOT / 'rules' / 'sky130_hv.toml'}`" in text


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_the_greatest_of_unequal_samples_is_picked_in_either_order(tmp_path, order):
    # samples_unequal.csv rises to its greatest at sample 30, and its sample 5 is written with an exponent,
    # so that the greatest text would be the wrong sample
    unequal = case_values("samples_unequal.csv")
    if order == "falling":
        for k, row in enumerate(reversed(unequal)):
            row["where"] = f"{TT} vdd=3.3 sample {k + 1}"
    want = max(unequal, key=lambda v: float(v["value"]))
    print(f"datasheet: {order}, the greatest is {want['value']} at {want['where']}")
    build = make_build(tmp_path / "build", ["frontend_ss16"])
    write_values(build, [v for v in case_values() if v["row"] != MISMATCH_ROW] + unequal)
    write_all(["frontend_ss16"], {n: REG[n][0] for n in REG}, sources(build), load(), tmp_path / "sheets")
    sheet = tmp_path / "sheets" / f"{full_name('frontend_ss16')}.md"
    _, mismatch = frontend_tables(sheet.read_text())
    assert mismatch.rows[0][mismatch.column(TT)] == want["value"] == "0.61"
    assert want["where"].endswith("sample 30" if order == "rising" else "sample 1")
    count, fails = check.Checker().sheet(sheet)
    print(f"datasheet: {count} figures, {fails}")
    assert not fails


@pytest.mark.parametrize("case, drop, match", [
    ("no sample", f"{MISMATCH_ROW} {TT} vdd=3.3 sample 17",
     f"{MISMATCH_ROW} at {TT} vdd=3.3 has no sample 17, expected samples 1 to 30"),
    ("no supply point", f"{SUPPLY_ROW} {SS} vdd=3.6", f"no points of {SUPPLY_ROW} at {SS} vdd=3.6, expected one"),
    ("no supply row", SUPPLY_ROW, f"no row {SUPPLY_ROW}"),
    ("one end of the span", f"{PAPER_ROW} {TT} vdd=3.3, 3sigma of 30 samples",
     f"{PAPER_ROW} at {TT} vdd=3.3, 3sigma of 30 samples gives 1 values, expected 2 over 30 samples"),
], ids=["no sample", "no supply point", "no supply row", "one end of the span"])
def test_a_missing_supply_or_mismatch_value_stops_the_writer(tmp_path, case, drop, match):
    values = case_values()
    row, _, where = drop.partition(" ")
    kept = [v for v in values if not (v["row"] == row and v["where"].startswith(where))]
    # the span drops one of its two ends alone
    if case == "one end of the span":
        kept.append(next(v for v in values if v["row"] == row))
    print(f"datasheet: {case}, {len(values) - len(kept)} rows dropped")
    build = make_build(tmp_path / "build", ["frontend_ss16"])
    write_values(build, kept)
    p = run_writer(build, "frontend_ss16")
    assert p.returncode == 2
    assert match in p.stderr and "Traceback" not in p.stderr


@pytest.mark.parametrize("source, column, value", [
    # the second greatest sample, sample 25
    (f"greatest of values.csv row {MISMATCH_ROW} at vdd=3.3 sample 1 to 30", TT, "0.53833259"),
    # ss at 3.6 V in the row of 3.0 V
    (f"values.csv row {SUPPLY_ROW} at vdd=3.0", SS, "0.31302076"),
    # the upper end of the span alone
    (f"values.csv row {PAPER_ROW} at vdd=3.3, 3sigma of 30 samples", TT, "0.6180622484795142"),
], ids=["second greatest sample", "other supply", "one end of the span"])
def test_a_supply_or_mismatch_figure_that_is_not_its_source_fails(sheets, tmp_path, source, column, value):
    path = plant(sheets / f"{full_name('frontend_ss16')}.md", tmp_path, source, column, value)
    _, fails = check.Checker().sheet(path)
    print(fails)
    assert len(fails) == 1 and f"{column}: {value}, but the source gives" in fails[0]


def test_a_supply_coefficient_that_is_not_the_rule_table_fails(sheets, tmp_path):
    text = (sheets / f"{full_name('frontend_ss16')}.md").read_text()
    old = "is 0.1607 V/V, `sv_frontend_ss16_v_per_v`"
    assert old in text
    path = tmp_path / f"{full_name('frontend_ss16')}.md"
    path.write_text(text.replace(old, "is 0.16 V/V, `sv_frontend_ss16_v_per_v`"))
    _, fails = check.Checker().sheet(path)
    print(fails)
    assert len(fails) == 1 and "sv_frontend_ss16_v_per_v is 0.16 V/V" in fails[0]


def test_check_of_a_sample_missing_from_the_values_cannot_run(sheets, tmp_path):
    sheet = sheets / f"{full_name('frontend_ss16')}.md"
    values = tmp_path / "values.csv"
    text = (CASES / "values.csv").read_text()
    line = f"{MISMATCH_ROW},{TT} vdd=3.3 sample 30,"
    assert line in text
    values.write_text("".join(x for x in text.splitlines(keepends=True) if not x.startswith(line)))
    path = tmp_path / sheet.name
    path.write_text(sheet.read_text().replace(str(sheet.parent.parent / "build" / "signoff" / "edgetherm_hv" / "spec"
                                                  / "values.csv"), str(values)))
    assert str(values) in path.read_text()
    with pytest.raises(check.CheckError, match=f"has no row {MISMATCH_ROW} at {TT} vdd=3.3 sample 30"):
        check.Checker().sheet(path)


# the ring bench's figures

RING_ROW = {"name": "ro_ctat_ratio_100_n40", "figure": "ring_ctat.ratio_100_n40", "min": 0.7, "max": 0.85}
RING_LOG = """f_n40_mhz = 704.41696
f_27_mhz = 618.3226
f_100_mhz = 545.62071
f_low_mhz = 545.62071
f_high_mhz = 704.41696
ratio_100_n40 = 0.77457066
least_step_pct = -1.6034429
swing_share = 1.0489443
"""


def ring_rows(build: Path, values: str) -> list[list[str]]:
    """The ring rows of ro_ctat at tt, from a values file with VALUES and a bench log of the other figures."""
    spec = build / "signoff" / "edgetherm_hv" / "spec"
    (spec / "ring_ctat" / TT).mkdir(parents=True)
    (spec / "ring_ctat" / TT / "command.log").write_text(RING_LOG)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + values)
    release = Release([TT], {}, {}, Path("signoff/edgetherm_hv.limits.toml"), [RING_ROW], {},
                      {"ro_ctat": "ring_ctat"}, "edgetherm_hv", [TT])
    return ring_bench_rows("ro_ctat", release, sources(build), read_values(spec / "values.csv"))


def test_a_ring_row_takes_its_one_value_from_the_values_file(tmp_path):
    rows = ring_rows(tmp_path, f"ro_ctat_ratio_100_n40,{TT},0.77457066,,layout\n")
    print(rows)
    ratio = next(row for row in rows if row[0] == "F(100 C) / F(-40 C)")
    assert ratio == ["F(100 C) / F(-40 C)", "", "values.csv row ro_ctat_ratio_100_n40", "0.77457066", "0.7 to 0.85"]
    assert ["frequency at 27 C", "MHz", "command.log f_27_mhz", "618.3226", "none"] in rows


def test_a_ring_row_with_two_values_at_a_corner_fails(tmp_path):
    with pytest.raises(DatasheetError, match="2 values of ro_ctat_ratio_100_n40"):
        ring_rows(tmp_path, f"ro_ctat_ratio_100_n40,{TT},0.77457066,,layout\n"
                            f"ro_ctat_ratio_100_n40,{TT},0.78,,layout\n")


@pytest.mark.parametrize("cell, keys", [("ro_ctat", ["out_load_ff"]), ("ro_ptat", ["lvpwr_v", "out_load_ff"])])
def test_a_ring_sheet_states_its_rule_table_constants_for_the_check(cell, keys):
    text = (ROOT / "doc" / "datasheets" / f"{full_name(cell)}.md").read_text()
    found = check.CONSTANT.findall(text)
    print(cell, found)
    assert [key for _, _, key, _, _ in found] == keys
    for value, unit, key, section, path in found:
        assert float(value) == check.read_constant(ROOT / path, section, key, unit)
