"""Ring pair fit study: reading signoff's run folders and judging the held-out corners."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("ring_fit_study", ROOT / "benches" / "ring_fit.py")
study = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = study
spec.loader.exec_module(study)

TEMPS = [-40, -30, -20, -10, 0, 10, 20, 27, 30, 40, 50, 60, 70, 80, 90, 100]
# polynomials in T (C) of F_CTAT and F_PTAT in MHz, with the PTAT ring spreading most over the processes
RINGS = {"sf": ((100, -0.20, 1.0e-4, 2.0e-6), (5, 0.05, 3.0e-4, 1.0e-6)),
         "fs": ((140, -0.28, 1.4e-4, 3.0e-6), (20, 0.12, 6.0e-4, 2.0e-6)),
         "tt": ((120, -0.24, 1.2e-4, 2.4e-6), (10, 0.085, 4.4e-4, 1.6e-6)),
         "ss": ((110, -0.22, 1.1e-4, 2.2e-6), (7, 0.07, 3.6e-4, 1.3e-6)),
         "ff": ((130, -0.26, 1.3e-4, 2.8e-6), (14, 0.10, 5.2e-4, 1.8e-6))}


def run_folder(tmp_path, rings=RINGS, drop=None):
    names = study.corners()
    for process, (ctat, ptat) in rings.items():
        for bench, poly in zip(study.BENCHES, (ctat, ptat)):
            folder = tmp_path / "spec" / bench / names[process]
            folder.mkdir(parents=True)
            rows = [f"{t},{sum(c * t ** k for k, c in enumerate(poly)):.9g},0,3.3,1" for t in TEMPS if t != drop]
            (folder / "ring.csv").write_text("temp_c,freq_mhz,out_low_v,out_high_v,runs\n" + "\n".join(rows) + "\n")
    return tmp_path


def test_the_limits_file_names_five_corners():
    assert set(study.corners()) == {"tt", "ss", "ff", "sf", "fs"}


def test_the_fit_reads_the_run_and_prints_every_order(tmp_path, capsys):
    rc = study.main(["check", str(run_folder(tmp_path))])
    out = capsys.readouterr().out
    print(out)
    assert rc == 0 and "order 3:" in out and "(paper -0.95 / +0.97)" in out
    assert (tmp_path / "ring_fit.csv").is_file()


@pytest.mark.parametrize("scale, rc", [(0.999, 1), (1.001, 0)])
def test_a_worst_error_just_past_the_limit_fails(tmp_path, monkeypatch, capsys, scale, rc):
    parts = study.read_corners(run_folder(tmp_path))
    lo, hi = study.rf.worst({c: e for c, e in study.fit_all(parts, study.HELD_OUT, 3).items()})
    worst = max(-lo.error_c, hi.error_c)
    monkeypatch.setattr(study, "HELD_OUT_LIMIT_C", worst * scale)
    assert study.main(["check", str(tmp_path)]) == rc
    print(capsys.readouterr().out)


def test_a_missing_table_or_temperature_cannot_be_fitted(tmp_path, capsys):
    rings = dict(RINGS)
    del rings["ss"]
    assert study.main(["check", str(run_folder(tmp_path / "a", rings))]) == 2
    assert "no such file" in capsys.readouterr().err
    assert study.main(["check", str(run_folder(tmp_path / "b", drop=70))]) == 2
    assert "no point at 70 C" in capsys.readouterr().err


def test_a_garbled_table_cannot_be_fitted(tmp_path, capsys):
    run = run_folder(tmp_path)
    table = run / "spec" / "ring_ptat" / study.corners()["tt"] / "ring.csv"
    table.write_text(table.read_text().replace("\n-20,", "\n-20x,", 1))
    assert study.main(["check", str(run)]) == 2
    assert "is not two numbers" in capsys.readouterr().err


def test_parts_placed_by_the_ring_that_spreads_less_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(study.CHOSEN, "selector", "ctat")
    assert study.main(["check", str(run_folder(tmp_path))]) == 2
    assert "spreads most" in capsys.readouterr().err
