"""Fault patch tests."""
import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_the_four_frontend_faults_are_there():
    assert [p.name for p in PATCHES] == ["body_on_vsensor.patch", "gate_undriven.patch", "tsample_past_window.patch",
                                         "vsensor_on_rail.patch"]


def test_the_t_sample_fault_moves_the_bench_to_a_sweep_point_past_the_window(tmp_path):
    # apply the patch to a copy of the bench and read the t_sample it sets
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "frontend.py", tmp_path / "benches" / "frontend.py")
    patch = ROOT / "tests" / "faults" / "tsample_past_window.patch"
    p = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stdout + p.stderr
    text = (tmp_path / "benches" / "frontend.py").read_text()
    assert 'r.frontend("t_sample_us")' not in text and "return Setup(cell, vdd, 215.4e-6," in text

    # the point must be one of the window study's
    spec = importlib.util.spec_from_file_location("window_for_faults", ROOT / "benches" / "linear_window.py")
    study = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = study
    spec.loader.exec_module(study)
    assert 215.4 in study.SWEEP_US
    print("the fault samples at 215.4 us, a point of the window sweep")


@pytest.mark.parametrize("patch", PATCHES, ids=[p.stem for p in PATCHES])
def test_fault_patch_is_marked_and_applies(patch):
    assert shutil.which("patch"), "patch is needed and missing"
    assert patch.read_text().startswith("Deliberate test bug: ")
    p = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT, capture_output=True,
                       text=True, timeout=60)
    print(p.stdout + p.stderr)
    assert p.returncode == 0 and "FAILED" not in p.stdout and "fuzz" not in p.stdout
