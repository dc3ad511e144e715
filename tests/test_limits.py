"""Sign-off limits file tests."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff"
CONFIGS = sorted(p.stem for p in SIGNOFF.glob("*.toml") if not p.name.endswith(".limits.toml"))
# the specification's part of a configuration, as signoff help names it for an included file
SPECIFICATION = {"kind", "kit", "corner", "spec", "goal"}


def read(name: str) -> dict:
    return tomllib.loads((SIGNOFF / f"{name}.toml").read_text())


def test_signoff_holds_the_configurations_and_their_limits_files_alone():
    found = sorted(p.name for p in SIGNOFF.glob("*.toml"))
    print(f"limits: signoff/ holds {', '.join(found)}")
    assert "central" in CONFIGS and "edgetherm_hv" in CONFIGS
    assert found == sorted(f"{n}{kind}.toml" for n in CONFIGS for kind in ("", ".limits"))


@pytest.mark.parametrize("name", CONFIGS)
def test_a_configuration_includes_its_own_limits_file_alone(name):
    include = read(name)["include"]
    print(f"limits: {name}.toml includes {include}")
    assert include == f"signoff/{name}.limits.toml"


@pytest.mark.parametrize("name", CONFIGS)
def test_a_limits_file_holds_no_path_or_cell_list(name):
    limits = read(f"{name}.limits")
    print(f"limits: {name}.limits.toml holds {', '.join(sorted(limits))}")
    assert set(limits) <= SPECIFICATION
    assert not [c["name"] for c in limits.get("corner", []) if "lib" in c]


@pytest.mark.parametrize("name", CONFIGS)
def test_every_row_and_goal_of_a_limits_file_is_measured_by_its_run(name):
    config, limits = read(name), read(f"{name}.limits")
    cells = config.get("library", {}).get("cells", []) + [c["name"] for c in config.get("cell", [])]
    measured = {b["name"] for b in config.get("bench", [])} | set(cells)
    figures = [r["figure"] for r in limits.get("spec", []) + limits.get("goal", [])]
    print(f"limits: {name} runs {', '.join(sorted(measured))}")
    print(f"limits: {name}.limits.toml judges {len(figures)} figures")
    assert not [f for f in figures if f.split(".", 1)[0] not in measured]


def test_the_library_limits_hold_every_central_corner_row_and_goal():
    central, library = read("central.limits"), read("edgetherm_hv.limits")
    rows = {r["name"]: r for r in library["spec"]}
    differ = [r["name"] for r in central["spec"] if rows.get(r["name"]) != r]
    print(f"limits: {len(central['spec'])} central rows, {len(differ)} not alike in the library's file")
    assert [central[k] for k in ("kind", "kit", "corner")] == [library[k] for k in ("kind", "kit", "corner")]
    assert not differ
    assert all(g in library.get("goal", []) for g in central.get("goal", []))


@pytest.mark.parametrize("path", sorted(p.name for p in SIGNOFF.glob("*.toml")))
def test_signoff_reads_every_configuration_and_limits_file(path):
    assert shutil.which("signoff"), "signoff is needed and missing"
    p = subprocess.run(["signoff", "validate", f"signoff/{path}"], cwd=ROOT, capture_output=True, text=True,
                       timeout=60)
    print(p.stdout + p.stderr)
    assert p.returncode == 0
