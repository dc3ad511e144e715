"""Makefile structure tests."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def dry(target: str, *variables: str) -> str:
    assert shutil.which("make"), "make is needed and missing"
    p = subprocess.run(["make", "-n", "-B", target, *variables], cwd=ROOT, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, p.stderr
    return p.stdout


def test_make_gds_builds_no_extraction():
    out = dry("gds")
    assert "edgetherm_hvgen gds" in out
    assert "signoff extract" not in out and "signoff run" not in out


def test_make_test_never_writes_views():
    out = dry("test")
    assert "signoff run signoff/central.toml" in out
    assert out.index("signoff run signoff/central.toml") < out.index("signoff run signoff/edgetherm_hv.toml")
    assert "views/" not in out


def test_make_views_copies_build_to_views():
    out = dry("views")
    assert "cp build/cdl/*.cdl views/cdl/" in out and "cp build/lef/*.lef views/lef/" in out


def test_make_views_copies_the_datasheets_to_doc():
    out = dry("views")
    print(out)
    assert "edgetherm_hvgen datasheets --build build" in out
    assert "cp build/datasheets/* doc/datasheets/" in out
    assert out.index("edgetherm_hvgen datasheets") < out.index("cp build/datasheets/* doc/datasheets/")


def test_make_test_writes_and_checks_the_datasheets_after_the_library_signoff():
    out = dry("test")
    steps = ["signoff run signoff/edgetherm_hv.toml", "edgetherm_hvgen datasheets --build build",
             "edgetherm_hvgen.checks.datasheet build/datasheets/*.md",
             "edgetherm_hvgen.checks.rebuilt doc/datasheets build/datasheets"]
    at = [out.index(step) for step in steps]
    print(dict(zip(steps, at)))
    assert at == sorted(at)
    assert "cp build/datasheets" not in out


def test_make_datasheets_names_every_release_cell():
    out = dry("datasheets")
    line = [x for x in out.splitlines() if "edgetherm_hvgen datasheets" in x]
    assert line, "make datasheets runs no writer"
    import tomllib
    cells = tomllib.loads((ROOT / "signoff" / "edgetherm_hv.toml").read_text())["library"]["cells"]
    assert line[0].split("--build build")[1].split() == [c.removeprefix("edgetherm_hv__") for c in cells]


def test_make_characterise_runs_after_extraction():
    out = dry("characterise")
    assert "edgetherm_hvgen.characterise --build build" in out
    assert out.index("signoff extract") < out.index("edgetherm_hvgen.characterise")


def test_make_test_runs_the_hand_check_after_the_specify_check():
    out = dry("test")
    assert "benches/hand/run.py --build build --corner tt_025C_3v30" in out
    assert out.index("edgetherm_hvgen.checks.specify") < out.index("benches/hand/run.py")
    assert out.index("benches/hand/run.py") < out.index("signoff run signoff/central.toml")


def test_kit_context_stays_out_of_make_test():
    assert "benches/kit_context.py" not in dry("test")
    assert "benches/kit_context.py --build build" in dry("kit-context")


def test_make_test_runs_the_frontend_hand_check_on_the_extracted_cell_before_signoff():
    out = dry("frontend-hand")
    assert "benches/hand/frontend_run.py --build build --netlist build/extracted/edgetherm_hv__frontend_ss16.spice" in out
    assert out.index("signoff extract") < out.index("frontend_run.py")
    test = dry("test")
    assert test.index("frontend_run.py") < test.index("signoff run signoff/central.toml")


def test_make_frontend_mc_runs_the_study_after_extraction_and_stays_out_of_make_test():
    out = dry("frontend-mc", "MC_RUN=probe")
    steps = ["signoff extract", "benches/frontend_mc.py sim --run probe", "benches/frontend_mc.py page"]
    at = [out.index(step) for step in steps]
    print(dict(zip(steps, at)))
    assert at == sorted(at)
    assert "pip install --quiet --disable-pip-version-check -e '.[plot]'" in out
    assert "frontend_mc.py" not in dry("test")


def test_make_frontend_mc_needs_a_run_name():
    p = subprocess.run(["make", "-n", "frontend-mc"], cwd=ROOT, capture_output=True, text=True, timeout=60)
    print(p.stderr)
    assert p.returncode != 0 and "needs a run name" in p.stderr


def test_make_test_routes_the_block_before_the_central_signoff():
    out = dry("test")
    assert "flow/central_select/config.mk" in out and "SHIELD=1" in out
    assert out.index("/Makefile DESIGN_CONFIG=") < out.index("signoff run signoff/central.toml")


def test_make_block_routes_three_blocks_each_into_its_own_folder_then_the_coupling_table():
    out = dry("block")
    runs = [line for line in out.splitlines() if "flow/run_flow.py" in line]
    print("\n".join(runs))
    expected = [("central_select", "central", "1"), ("sensor_select", "shielded", "1"),
                ("sensor_select", "unshielded", "0")]
    assert len(runs) == len(expected)
    for line, (design, folder, shield) in zip(runs, expected):
        assert f"--dir {ROOT}/build/block/{folder} -- " in line
        assert f"DESIGN_CONFIG={ROOT}/flow/{design}/config.mk" in line
        assert f"RESULTS_DIR={ROOT}/build/block/{folder} " in line and f" SHIELD={shield} " in line
    table = out.index("flow/sensor_select/coupling.py --shielded build/block/shielded/sensor_line.spef")
    assert all(out.index(line) < table for line in runs)


def test_central_liberty_holds_exactly_the_cells_of_central_toml():
    import tomllib
    cells = tomllib.loads((ROOT / "signoff" / "central.toml").read_text())["library"]["cells"]
    libs = [c["lib"] for c in tomllib.loads((ROOT / "signoff" / "central.toml").read_text())["corner"]]
    out = dry("lib")
    line = [x for x in out.splitlines() if "--out build/lib/central" in x]
    print(line)
    assert line, "make lib writes no central Liberty"
    written = set(line[0].split("--out build/lib/central")[1].split("&&")[0].split())
    assert written == {c.removeprefix("edgetherm_hv__") for c in cells}
    assert all(path[0].startswith("build/lib/central/") for path in libs)


def filler(tmp_path: Path, design: Path | None, *overrides: str) -> str:
    """FILL_CELLS as the flow reads it: the design's config.mk first, then the platform's."""
    platform = ROOT / "flow" / "platform" / "edgetherm_hv" / "config.mk"
    if design is None:
        design = tmp_path / "config.mk"
        design.write_text(f"export PLATFORM_DIR = {platform.parent}\n")
    p = subprocess.run(["make", "--no-print-directory", "-f", str(design), "-f", str(platform),
                        "--eval", "show: ; @echo $(FILL_CELLS)", "show", *overrides],
                       cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert p.returncode == 0, p.stderr
    return p.stdout.strip()


def test_platform_fills_with_fill_1_and_the_central_block_with_tap_1(tmp_path):
    central = ROOT / "flow" / "central_select" / "config.mk"
    sensor = ROOT / "flow" / "sensor_select" / "config.mk"
    found = {"a design of its own": filler(tmp_path, None), "central select": filler(tmp_path, central),
             "central select, FILL_CELLS given": filler(tmp_path, central, "FILL_CELLS=edgetherm_hv__fill_1"),
             "sensor select": filler(tmp_path, sensor)}
    for design, cell in found.items():
        print(f"filler of {design}: {cell}")
    assert found == {"a design of its own": "edgetherm_hv__fill_1", "central select": "edgetherm_hv__tap_1",
                     "central select, FILL_CELLS given": "edgetherm_hv__fill_1",
                     "sensor select": "edgetherm_hv__fill_1"}


def test_make_test_signs_off_both_routings_after_the_library_then_compares_them():
    out = dry("test")
    library = out.index("signoff run signoff/edgetherm_hv.toml")
    shielded = out.index("signoff run signoff/sensor_select.toml -D routing=shielded")
    unshielded = out.index("signoff run signoff/sensor_select.toml -D routing=unshielded")
    compare = out.index("-m edgetherm_hvgen.analysis.coupling build/signoff/sensor_select-shielded/report.json "
                        "build/signoff/sensor_select-unshielded/report.json")
    assert library < shielded < unshielded < compare
    assert out.index("benches/hand/coupling_run.py --build build") < library


def test_make_block_writes_the_block_schematic_and_both_routings_gds_for_their_sign_off():
    import tomllib
    out = dry("block")
    config = tomllib.loads((ROOT / "signoff" / "sensor_select.toml").read_text())
    (cell,) = config["cell"]
    assert f"-o {cell['schematic']}" in out
    for routing in ("shielded", "unshielded"):
        assert f"build/block/{routing}/6_final.gds build/block/{routing}/sensor_select.gds" in out
        assert cell["layout"].replace("$routing", routing) == f"build/block/{routing}/sensor_select.gds"


def test_make_block_study_runs_both_routings_at_every_corner():
    out = dry("block-study")
    for routing in ("shielded", "unshielded"):
        assert (f"signoff sim signoff/sensor_select.toml coupling -D routing={routing} --corner "
                f"tt_025C_3v30,ss_100C_3v00,ff_n40C_3v60 --out build/study/block_coupling/{routing}") in out


def test_make_hand_check_pins_the_ring_frequency_before_signoff():
    out = dry("test")
    assert "benches/hand/ring_run.py --build build --corner tt_025C_3v30" in out
    assert out.index("benches/hand/ring_run.py") < out.index("signoff run signoff/central.toml")
