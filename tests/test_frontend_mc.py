"""Frontend supply and mismatch study: reading signoff's runs back, the table math and the page."""
import importlib.util
import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "frontend_mc"
CONFIG = CASES / "rows.toml"
spec = importlib.util.spec_from_file_location("frontend_mc", ROOT / "benches" / "frontend_mc.py")
study = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = study
spec.loader.exec_module(study)

CORNERS = ("tt_025C_3v30", "ss_100C_3v00")


def runs(tmp_path: Path) -> Path:
    """The case runs laid out as signoff sim leaves them. The case logs are kept as command.out, because
    .gitignore hides *.log."""
    folder = tmp_path / "study"
    shutil.copytree(CASES, folder)
    for log in folder.rglob("command.out"):
        log.rename(log.with_name(study.LOG))
    print(f"case runs in {folder}")
    return folder


def rows():
    return study.needed_rows(study.spec_rows(study.config_tables(CONFIG)))


def supply(folder: Path, bench: str = "frontend_ss4"):
    return study.read_supply(folder / f"{bench}_supply", bench, CORNERS, rows())


def mismatch(folder: Path, bench: str = "frontend"):
    return study.read_mismatch(folder / f"{bench}_mismatch", bench, rows())


def edit(path: Path, change) -> None:
    path.write_text(change(path.read_text()))


def without(text: str, words: str) -> str:
    """TEXT with every line that holds WORDS taken out."""
    return "".join(x for x in text.splitlines(True) if words not in x)


# configuration

def test_the_repository_config_gives_the_corners_of_its_limits_file():
    corners = study.corners_of(study.config_tables(ROOT / study.CONFIG))
    print(f"corners {corners}")
    assert set(corners) == {"tt_025C_3v30", "ss_100C_3v00", "ff_n40C_3v60"}


def test_the_rows_of_both_benches_are_found_and_the_statistic_rows_passed_over():
    found = rows()
    print(found)
    assert found[("frontend", "residual_c")] == "residual_c"
    assert found[("frontend", "residual_supply_c")] == "residual_supply_c"
    assert found[("frontend", study.MISMATCH)] == "residual_c_mismatch"
    assert found[("frontend_ss4", study.MISMATCH)] == "frontend_ss4_residual_c_mismatch"


@pytest.mark.parametrize("old, new, message", [
    ('"frontend_ss4.residual_supply_c"', '"frontend_ss4.other"',
     "no \\[\\[spec\\]\\] row without samples on frontend_ss4.residual_supply_c"),
    ('name = "residual_c_mismatch"\n', 'name = "residual_c_mismatch"\nstatistic = "mean"\n',
     "no \\[\\[spec\\]\\] row with samples and no statistic on frontend.residual_c"),
])
def test_a_missing_row_fails(tmp_path, old, new, message):
    assert old in CONFIG.read_text()
    (tmp_path / "rows.toml").write_text(CONFIG.read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=message):
        study.needed_rows(study.spec_rows(study.config_tables(tmp_path / "rows.toml")))


def test_the_calls_run_each_bench_and_purpose_into_its_own_folder():
    got = [study.argv_of(c, Path("signoff/edgetherm_hv.toml"), CORNERS, 8, study.STUDY) for c in study.calls()]
    for argv in got:
        print(" ".join(argv))
    assert got[0] == ["signoff", "sim", "signoff/edgetherm_hv.toml", "frontend", "-j", "8", "--out",
                      "build/study/frontend_mc/frontend_supply", "--corner", "tt_025C_3v30,ss_100C_3v00",
                      "--at", "vdd=3.0,3.3,3.6", "--samples", "0"]
    assert got[1] == ["signoff", "sim", "signoff/edgetherm_hv.toml", "frontend", "-j", "8", "--out",
                      "build/study/frontend_mc/frontend_mismatch", "--corner", "tt_025C_3v30",
                      "--at", "vdd=3.3", "--samples", "30"]
    assert [a[3] for a in got] == ["frontend", "frontend", "frontend_ss4", "frontend_ss4"]
    assert len({a[7] for a in got}) == 4


# points

@pytest.mark.parametrize("text, where, folder", [
    ("tt_025C_3v30 vdd=3.0", study.Where("tt_025C_3v30", 3.0), "tt_025C_3v30_vdd_3.0"),
    ("tt_025C_3v30 vdd=3.3 sample 17", study.Where("tt_025C_3v30", 3.3, 17), "tt_025C_3v30_vdd_3.3_sample_17"),
    ("tt_025C_3v30 sample 2", study.Where("tt_025C_3v30", None, 2), "tt_025C_3v30_sample_2"),
    ("tt_025C_3v30 vdd=3.3, 3sigma of 30 samples", study.Where("tt_025C_3v30", 3.3, None, "3sigma"), None),
])
def test_a_point_is_read_as_signoff_names_it(text, where, folder):
    got = study.parse_where(text)
    print(f"{text!r} -> {got!r}")
    assert got == where and str(got) == text
    if folder:
        assert got.folder == folder


@pytest.mark.parametrize("text, message", [
    ("", "is not CORNER"),
    ("tt_025C_3v30 vdd=3.3 temp=25", "sets temp"),
    ("tt_025C_3v30 vdd=3.x", "is not a number"),
])
def test_a_garbled_point_fails(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.parse_where(text)


# values.csv

def test_a_good_values_csv_is_read(tmp_path):
    values = study.read_values(runs(tmp_path) / "frontend_mismatch" / "spec" / "values.csv")
    print(f"{len(values)} points")
    assert len(values) == 2 + 30 + 1
    assert values[("residual_c", study.Where("tt_025C_3v30", 3.3))] == (0.17891831,)
    assert values[("residual_c_mismatch", study.Where("tt_025C_3v30", 3.3, 30))] == (0.47561774,)
    assert len(values[("residual_c_paper", study.Where("tt_025C_3v30", 3.3, None, "3sigma"))]) == 2


def test_a_missing_values_csv_fails(tmp_path):
    with pytest.raises(study.StudyError, match="values.csv: no such file"):
        study.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace(",0.17891831,", ",0.1789x,", 1), "'0.1789x' is not a number"),
    (lambda t: t.replace(",0.17891831,", ",nan,", 1), "'nan' is not a finite number"),
    (lambda t: t.replace(",0.17891831,", ",,", 1), "'' is not a number"),
    (lambda t: t.replace("netlist", "source", 1), "no column netlist"),
    (lambda t: t.replace(",C,layout\n", ",C\n", 1), "does not have the 5 columns"),
    (lambda t: t.replace(",C,layout\n", ",C,schematic\n", 1), "from the schematic netlist"),
])
def test_a_garbled_values_csv_fails(tmp_path, change, message):
    path = runs(tmp_path) / "frontend_mismatch" / "spec" / "values.csv"
    edit(path, change)
    with pytest.raises(study.StudyError, match=message):
        study.read_values(path)


# mismatch runs

def test_the_thirty_samples_are_read_in_order(tmp_path):
    got = mismatch(runs(tmp_path))
    print(got)
    assert got.row == "residual_c_mismatch" and got.residual_c == 0.17891831
    assert len(got.samples_c) == 30 and got.samples_c[29] == 0.47561774


@pytest.mark.parametrize("change, message", [
    (lambda t: without(t, "vdd=3.3 sample 17,"), "residual_c_mismatch has 29 samples of 30, sample 17 missing"),
    (lambda t: t.replace("vdd=3.3 sample 5,", "vdd=3.0 sample 5,"),
     "at tt_025C_3v30 vdd=3.0 sample 5, expected tt_025C_3v30 vdd=3.3"),
])
def test_a_missing_or_misplaced_sample_fails(tmp_path, change, message):
    folder = runs(tmp_path)
    edit(folder / "frontend_mismatch" / "spec" / "values.csv", change)
    with pytest.raises(study.StudyError, match=message):
        mismatch(folder)


def test_a_mismatch_run_without_its_plain_point_fails_and_quotes_signoff(tmp_path):
    folder = runs(tmp_path)
    edit(folder / "frontend_mismatch" / "spec" / "values.csv", lambda t: without(t, "residual_c,"))
    (folder / "frontend_mismatch.out").write_text("row residual_c, not measured: 1 of 31 runs gave no value\n")
    with pytest.raises(study.StudyError, match="no values of residual_c at tt_025C_3v30 vdd=3.3, expected one; "
                                               "signoff sim printed: row residual_c, not measured"):
        mismatch(folder)


# supply runs

def test_every_corner_and_supply_is_read(tmp_path):
    points = supply(runs(tmp_path))
    for p in points:
        print(p)
    assert [(p.corner, p.vdd) for p in points] == [(c, v) for c in CORNERS for v in study.SUPPLIES]
    p = points[5]
    assert (p.corner, p.vdd, p.residual_supply_c, p.residual_c) == ("ss_100C_3v00", 3.6, 0.61730268, 0.57060351)
    assert p.supply_shift_27_v == 0.047608 and p.vsample_27_v == 1.295311
    assert p.coefficient_v_per_v == pytest.approx(0.047608 / 0.3)
    assert points[0].coefficient_v_per_v == pytest.approx(-0.048786 / -0.3)


@pytest.mark.parametrize("words, message", [
    ("ss_100C_3v00 vdd=3.6,", "no values of frontend_ss4_residual_c at ss_100C_3v00 vdd=3.6"),
    ("frontend_ss4_residual_supply_c,", "no values of frontend_ss4_residual_supply_c at tt_025C_3v30 vdd=3.0"),
])
def test_a_missing_supply_or_supply_row_fails(tmp_path, words, message):
    folder = runs(tmp_path)
    edit(folder / "frontend_ss4_supply" / "spec" / "values.csv", lambda t: without(t, words))
    with pytest.raises(study.StudyError, match=message):
        supply(folder)


def test_a_missing_log_fails(tmp_path):
    folder = runs(tmp_path)
    (folder / "frontend_ss4_supply" / "spec" / "frontend_ss4" / "ss_100C_3v00_vdd_3.0" / study.LOG).unlink()
    with pytest.raises(study.StudyError, match="ss_100C_3v00_vdd_3.0/command.log: no such file"):
        supply(folder)


@pytest.mark.parametrize("change, message", [
    (lambda t: t.replace("supply_shift_27_v = ", "supply_shift_v = "), "no line 'supply_shift_27_v = number'"),
    (lambda t: t.replace("residual_no_correction_c = 2", "residual_no_correction_c = x2"),
     "'x25.333492' is not a number"),
    (lambda t: t + "vsample_27_v = 1.2\n", "vsample_27_v a second time"),
    (lambda t: t.replace("residual_c = 0.3", "residual_c = 0.2"), "and values.csv gives 0.30673449"),
])
def test_a_garbled_log_fails(tmp_path, change, message):
    folder = runs(tmp_path)
    edit(folder / "frontend_ss4_supply" / "spec" / "frontend_ss4" / "tt_025C_3v30_vdd_3.6" / study.LOG, change)
    with pytest.raises(study.StudyError, match=message):
        supply(folder)


# table math

def test_the_spread_gives_least_mean_sample_sigma_and_greatest():
    s = study.spread([2.0, 4.0, 1.0, 3.0])
    print(s)
    assert (s.least, s.mean, s.greatest) == (1.0, 2.5, 4.0)
    assert s.sigma == pytest.approx(math.sqrt(5 / 3))
    assert (s.low, s.high) == (pytest.approx(2.5 - 3 * math.sqrt(5 / 3)), pytest.approx(2.5 + 3 * math.sqrt(5 / 3)))


def test_a_spread_of_one_value_fails():
    with pytest.raises(study.StudyError, match="two values or more"):
        study.spread([0.4])


@pytest.mark.parametrize("pairs", [[(0.3, "tt 3.0 V"), (-0.5, "ss 3.6 V")], [(-0.5, "ss 3.6 V"), (0.3, "tt 3.0 V")]])
def test_the_worst_of_two_unequal_values_in_either_order(pairs):
    assert study.worst(pairs) == (-0.5, "ss 3.6 V")


def test_the_worst_table_names_the_corner_and_supply(tmp_path):
    lines = study.worst_table(supply(runs(tmp_path)))
    print("\n".join(lines))
    assert "| corrected, worst | 0.617 C | ss_100C_3v00, 3.6 V |" in lines
    assert "| uncorrected, worst | 26.528 C | ss_100C_3v00, 3.0 V |" in lines
    assert "| coefficient, least | 0.1574 V/V | tt_025C_3v30, 3.6 V |" in lines


# page

def record(folder: Path) -> None:
    commit, changed = study.git_commit()
    commands = [" ".join(study.argv_of(c, CONFIG.relative_to(ROOT), CORNERS, 8, study.STUDY)) for c in study.calls()]
    study.write_record(folder / study.RECORD, study.Record("case-run", commit, changed, study.run_date(), 8,
                                                           tuple(commands)))


def test_the_page_names_its_run_and_holds_every_table(tmp_path):
    folder = runs(tmp_path)
    record(folder)
    got, supply_points, mismatch_runs = study.read_study(folder, CONFIG)
    text = study.page(got, CORNERS, supply_points, mismatch_runs, "frontend-mc.png")
    print(text)
    assert text.startswith("# frontend_ss16 and frontend_ss4 over supply and mismatch\n")
    assert "`make frontend-mc` (`benches/frontend_mc.py`) wrote this page" in text
    assert f"run case-run, made on {got.date} at commit {got.commit}" in text
    assert text.count("| VPWR (V) | V_SENSOR at 27 C (V) |") == 4
    assert "| 3.0 | 1.1545 | -48.79 | 0.1626 | 0.262 | 0.209 | 26.058 |" in text
    assert "| 3.3 (trim) | 1.2033 | 0 |  | 0.195 | 0.195 | 0.195 |" in text
    assert "| 3 sigma about the mean | 0.234 to 0.665 | -1.1 to +1.1 |" in text
    assert "![residual_c of the 30 mismatch samples of each type](frontend-mc.png)" in text
    assert "/work" not in text and "../shared" not in text and "issue" not in text.lower()


def test_a_page_without_its_run_record_fails(tmp_path):
    folder = runs(tmp_path)
    with pytest.raises(study.StudyError, match="run.json: no such file"):
        study.read_study(folder, CONFIG)
    assert study.main(["--config", str(CONFIG), "--study", str(folder), "page", "--page", str(tmp_path / "p.md"),
                       "--plot", str(tmp_path / "p.png")]) == 2
    assert not (tmp_path / "p.md").exists()


# runs

def signoff(tmp_path: Path, text: str, code: int) -> list[str]:
    """A stand-in for signoff sim that prints TEXT and exits with CODE."""
    path = tmp_path / "signoff"
    path.write_text(f"#!/bin/sh\nprintf '%s\\n' '{text}'\nexit {code}\n")
    path.chmod(0o755)
    return [str(path), "sim"]


def test_a_missed_row_is_a_finding_and_not_a_failure(tmp_path):
    study.run_call(signoff(tmp_path, "row residual_supply_c, missed: 0.71 C (at most 0.65)", 1), tmp_path / "a.out")
    assert "missed" in (tmp_path / "a.out").read_text()


@pytest.mark.parametrize("text, code, message", [
    ("SIGNOFF ERROR", 2, "exited 2"),
    ("row residual_c, not measured: 1 of 9 runs gave no value", 1, "row residual_c, not measured"),
])
def test_a_failed_signoff_sim_fails(tmp_path, text, code, message):
    with pytest.raises(study.StudyError, match=message):
        study.run_call(signoff(tmp_path, text, code), tmp_path / "a.out")


def test_sim_runs_nothing_while_a_row_is_missing(tmp_path, capsys):
    (tmp_path / "rows.toml").write_text(CONFIG.read_text().replace("frontend.residual_supply_c", "frontend.other"))
    code = study.main(["--config", str(tmp_path / "rows.toml"), "--study", str(tmp_path / "study"), "sim",
                       "--run", "case-run"])
    err = capsys.readouterr().err
    print(err)
    assert code == 2 and "no [[spec]] row without samples on frontend.residual_supply_c" in err
    assert not (tmp_path / "study").exists()


def test_sim_takes_no_run_name_with_a_space(tmp_path):
    assert study.main(["--config", str(CONFIG), "--study", str(tmp_path), "sim", "--run", "two words"]) == 2
