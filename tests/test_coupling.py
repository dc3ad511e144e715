"""Shielded against unshielded coupling comparison."""
import json

import pytest

from edgetherm_hvgen.analysis import coupling as c


def report(tmp_path, name, coupling_mv, exposure_mv, disturbance_mv=1.0):
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps({"name": name, "figures": {"spec.coupling_error_mv": coupling_mv,
                                                          "spec.exposure_mv": exposure_mv,
                                                          "spec.disturbance_mv": disturbance_mv,
                                                          "spec.other": 3.0}}))
    return path


def run(tmp_path, shielded, unshielded, capsys):
    rc = c.main([str(report(tmp_path, "sensor_select-shielded", *shielded)),
                 str(report(tmp_path, "sensor_select-unshielded", *unshielded))])
    out = capsys.readouterr()
    print(out.out + out.err)
    return rc, out.out + out.err


def test_a_quieter_shielded_routing_passes(tmp_path, capsys):
    rc, out = run(tmp_path, (0.01, 0.02), (0.40, 0.50), capsys)
    assert rc == 0 and "smaller in both" in out and "disturbance (judges nothing)" in out


def test_the_routings_swapped_fail_in_both_figures(tmp_path, capsys):
    rc, out = run(tmp_path, (0.40, 0.50), (0.01, 0.02), capsys)
    assert rc == 1 and "2 failures: coupling_error_mv, exposure_mv" in out


@pytest.mark.parametrize("shielded, unshielded, failed", [((0.4, 0.02), (0.01, 0.5), "coupling_error_mv"),
                                                          ((0.01, 0.5), (0.4, 0.02), "exposure_mv")])
def test_one_figure_in_the_wrong_order_fails(tmp_path, capsys, shielded, unshielded, failed):
    rc, out = run(tmp_path, shielded, unshielded, capsys)
    assert rc == 1 and f"1 failures: {failed}" in out


def test_equal_figures_fail(tmp_path, capsys):
    rc, out = run(tmp_path, (0.2, 0.3), (0.2, 0.3), capsys)
    assert rc == 1


def test_the_coupling_error_is_judged_by_its_magnitude(tmp_path, capsys):
    # a shielded error of -0.5 mV is larger than an unshielded +0.3 mV
    rc, out = run(tmp_path, (-0.5, 0.02), (0.3, 0.5), capsys)
    assert rc == 1 and "1 failures: coupling_error_mv" in out
    rc, out = run(tmp_path, (0.1, 0.02), (-0.3, 0.5), capsys)
    assert rc == 0


def test_a_missing_report_cannot_be_compared(tmp_path, capsys):
    rc = c.main([str(tmp_path / "none.json"), str(report(tmp_path, "u", 0.4, 0.5))])
    assert rc == 2 and "no such file" in capsys.readouterr().err


@pytest.mark.parametrize("text, match", [
    ("{not json", "not JSON"),
    ('{"name": "s"}', "no figures"),
    ('{"name": "s", "figures": {"spec.coupling_error_mv": 0.1, "spec.exposure_mv": 0.2}}', "spec.disturbance_mv"),
    ('{"name": "s", "figures": {"spec.coupling_error_mv": "0.1", "spec.exposure_mv": 0.2, "spec.disturbance_mv": 0}}',
     "not a finite number"),
    ('{"name": "s", "figures": {"spec.coupling_error_mv": NaN, "spec.exposure_mv": 0.2, "spec.disturbance_mv": 0}}',
     "not a finite number"),
    ('{"figures": {"spec.coupling_error_mv": 0.1, "spec.exposure_mv": 0.2, "spec.disturbance_mv": 0}}', "no name"),
])
def test_a_garbled_report_cannot_be_compared(tmp_path, text, match):
    path = tmp_path / "report.json"
    path.write_text(text)
    with pytest.raises(c.CouplingError, match=match):
        c.read_report(path)
