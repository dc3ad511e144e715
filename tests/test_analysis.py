"""Frontend analysis tests."""
import math

import pytest

from edgetherm_hvgen.analysis import calibration, linearity
from edgetherm_hvgen.analysis.calibration import CalibrationError
from edgetherm_hvgen.analysis.linearity import LinearityError

HEADER = "temp_c,vsample_v,deselected_current_pa,residual_c\n"


def line_points(slope=-2e-3, intercept=1.07, temps=range(0, 101, 10)):
    return [(t, intercept + slope * t) for t in temps]


def write_csv(tmp_path, rows, header=HEADER, name="frontend.csv"):
    p = tmp_path / name
    p.write_text(header + "".join(",".join(str(x) for x in r) + "\n" for r in rows))
    return p


# linearity

def test_straight_line_fits_exactly():
    f = linearity.fit(line_points())
    print(f)
    assert f.slope == pytest.approx(-2e-3) and f.intercept == pytest.approx(1.07)
    assert f.r2 == pytest.approx(1.0) and f.nonlinearity_c == pytest.approx(0, abs=1e-9)


def test_nonlinearity_of_a_bow_worked_by_hand():
    # V = 1 - 2 mV/C T + 1 uV at 50 C only: the fit rises by 1/3 uV everywhere, so the deviation at 50 C is
    # 2/3 uV, or 1/3 mC at 2 mV/C
    points = [(0, 1.0), (50, 1.0 - 0.1 + 1e-6), (100, 0.8)]
    f = linearity.fit(points)
    assert f.slope == pytest.approx(-2e-3)
    assert f.nonlinearity_c == pytest.approx((2e-6 / 3) / 2e-3, rel=1e-6)


def test_three_points_fit_and_two_fail():
    linearity.fit(line_points(temps=(0, 50, 100)))
    with pytest.raises(LinearityError, match="at least 3"):
        linearity.fit(line_points(temps=(0, 100)))


@pytest.mark.parametrize("points, match", [
    ([(0, 1.0), (0, 0.9), (100, 0.8)], "repeated"),
    ([(0, 1.0), (50, math.nan), (100, 0.8)], "finite"),
    ([(0, 1.0), (50, 1.0), (100, 1.0)], "does not change"),
])
def test_unfittable_points_fail(points, match):
    with pytest.raises(LinearityError, match=match):
        linearity.fit(points)


# calibration

def test_residuals_of_three_points_worked_by_hand():
    # TC -2 mV/C, V(27) = 1.000 V. At 0 C V = 1.060 V reads 27 - 30 = -3 C, so -3 C; at 100 C
    # V = 0.850 V reads 27 + 75 = 102 C, so +2 C
    got = dict(calibration.residuals([(0, 1.060), (27, 1.000), (100, 0.850)], -2e-3))
    print(got)
    assert got[27] == 0
    assert got[0] == pytest.approx(-3.0) and got[100] == pytest.approx(2.0)


@pytest.mark.parametrize("rows, expected", [
    ([(0, -3.0), (100, 2.0)], (0, -3.0)),
    ([(100, 2.0), (0, -3.0)], (0, -3.0)),
    ([(0, -2.0), (100, 3.0)], (100, 3.0)),
    ([(100, 3.0), (0, -2.0)], (100, 3.0)),
])
def test_worst_keeps_the_sign_and_judges_the_magnitude_in_either_order(rows, expected):
    w = calibration.worst(rows)
    assert (w.temp_c, w.residual_c) == expected


def test_residuals_need_one_point_at_27c_and_a_tc():
    with pytest.raises(CalibrationError, match="0 points at the calibration"):
        calibration.residuals([(0, 1.0), (100, 0.8)], -2e-3)
    with pytest.raises(CalibrationError, match="TC is zero"):
        calibration.residuals([(0, 1.0), (27, 0.95)], 0)


def corner_rows(worst_temp, worst):
    return [(t, 1.0, 0.1, worst if t == worst_temp else 0.1) for t in (0, 27, 100)]


@pytest.mark.parametrize("order", [("tt", "ss"), ("ss", "tt")])
def test_worst_across_corners_in_either_order(tmp_path, order):
    tables = {"tt": corner_rows(100, -0.4), "ss": corner_rows(0, 0.9)}
    paths = {c: write_csv(tmp_path, tables[c], name=f"{c}.csv") for c in order}
    overall, each = calibration.worst_across(paths)
    print(overall, each)
    assert (overall.corner, overall.temp_c, overall.residual_c) == ("ss", 0, 0.9)
    assert [w.corner for w in each] == list(order)


def test_negative_worst_across_corners_keeps_its_sign(tmp_path):
    paths = {"tt": write_csv(tmp_path, corner_rows(100, -1.2), name="tt.csv"),
             "ff": write_csv(tmp_path, corner_rows(0, 0.9), name="ff.csv")}
    overall, _ = calibration.worst_across(paths)
    assert (overall.corner, overall.temp_c, overall.residual_c) == ("tt", 100, -1.2)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(CalibrationError, match="no such file"):
        calibration.worst_across({"tt": tmp_path / "none.csv"})


@pytest.mark.parametrize("header, rows, match", [
    (HEADER, [(0, 1.0, 0.1, "x"), (27, 1.0, 0.1, 0)], "is not a number"),
    (HEADER, [(0, 1.0, 0.1, "nan"), (27, 1.0, 0.1, 0)], "residual_c is nan"),
    ("temp_c,vsample_v,residual_c\n", [(0, 1.0, 0.1), (27, 1.0, 0)], "no column deselected_current_pa"),
    (HEADER, [(0, 1.0, 0.1, 0.2), (100, 1.0, 0.1, 0.3)], "no row at the calibration"),
    (HEADER, [(0, 1.0, 0.1, 0.2), (27, 1.0, 0.1, 0), (27, 1.0, 0.1, 0)], "repeated"),
    (HEADER, [(0, 1.0, 0.1), (27, 1.0, 0.1, 0)], "is not a number"),
])
def test_garbled_csv_fails(tmp_path, header, rows, match):
    with pytest.raises(CalibrationError, match=match):
        calibration.read_csv(write_csv(tmp_path, rows, header))


def test_command_line_names_the_worst_corner(tmp_path, capsys):
    (tmp_path / "tt_025C_3v30").mkdir()
    tt = write_csv(tmp_path / "tt_025C_3v30", corner_rows(100, -0.4))
    ff = write_csv(tmp_path, corner_rows(0, 1.5), name="ff.csv")
    assert calibration.main([str(tt), f"ff_n40C_3v60={ff}"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "worst over 2 tables +1.5000 C, at ff_n40C_3v60 and 0 C" in out
    assert calibration.main([f"tt={tmp_path / 'none.csv'}"]) == 2


@pytest.mark.parametrize("order", [0, 1])
def test_command_line_names_the_type_of_the_worst_in_either_order(tmp_path, capsys, order):
    print("calibration: signoff's spec/BENCH/CORNER tables of two frontend types")
    paths = []
    for bench, residual in (("frontend", -0.38), ("frontend_ss4", 0.45)):
        folder = tmp_path / "spec" / bench / "ss_100C_3v00_vdd_3.3"
        folder.mkdir(parents=True)
        paths.append(str(write_csv(folder, corner_rows(100, residual))))
    assert calibration.main(paths[::1 if order else -1]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "at frontend_ss4/ss_100C_3v00_vdd_3.3 and 100 C" in out
    assert "frontend/ss_100C_3v00_vdd_3.3: worst residual -0.3800 C" in out


def test_supply_residuals_of_three_points_worked_by_hand():
    # read at 3.0 V, trimmed at 27 C and 3.3 V with V27 1.158 V, TC -2 mV/C and SV 0.16 V/V:
    # 0 C: 27 + (1.1592 - 1.158 + 0.048) / -0.002 = 27 - 24.6 = 2.4 C, so +2.4 C
    # 27 C: 27 + (1.110 - 1.158 + 0.048) / -0.002 = 27 C, so 0
    # 100 C: 27 + (0.9630 - 1.158 + 0.048) / -0.002 = 27 + 73.5 = 100.5 C, so +0.5 C
    from edgetherm_hvgen.analysis.calibration import supply_residuals
    got = dict(supply_residuals([(0.0, 1.1592), (27.0, 1.110), (100.0, 0.9630)], 1.158, -2e-3, 0.16, 3.0))
    assert got[0.0] == pytest.approx(2.4) and got[27.0] == pytest.approx(0.0, abs=1e-9)
    assert got[100.0] == pytest.approx(0.5)


def test_supply_residuals_with_the_sign_of_the_coefficient_swapped_read_wrong():
    from edgetherm_hvgen.analysis.calibration import supply_residuals
    good = dict(supply_residuals([(27.0, 1.110)], 1.158, -2e-3, 0.16, 3.0))
    swapped = dict(supply_residuals([(27.0, 1.110)], 1.158, -2e-3, -0.16, 3.0))
    assert good[27.0] == pytest.approx(0.0, abs=1e-9) and swapped[27.0] == pytest.approx(48.0)
