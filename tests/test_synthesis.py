"""Synthesis onto the library with Yosys and ABC."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "synth"
LIBERTY = ROOT / "views" / "lib" / "edgetherm_hv__tt_025C_3v30.lib"
TIE = "edgetherm_hv__conb_1"


def synthesise(folder: Path, liberty: Path = LIBERTY) -> tuple[Path, str]:
    """Map the case RTL onto LIBERTY alone; the mapped netlist and Yosys's log."""
    assert shutil.which("yosys"), "yosys is needed and missing"
    shutil.copy(CASE / "select_logic.v", folder)
    script = "\n".join([
        "read_verilog select_logic.v",
        "synth -top select_logic -flatten",
        f"abc -liberty {liberty}",
        f"hilomap -singleton -hicell {TIE} HI -locell {TIE} LO",
        "opt_clean",
        "select -assert-none t:$_*",
        "rename select_logic select_logic_map",
        f"stat -liberty {liberty}",
        "write_verilog -noattr -noexpr mapped.v",
    ]) + "\n"
    (folder / "map.ys").write_text(script)
    p = subprocess.run(["yosys", "-q", "-l", "map.log", "-s", "map.ys"], cwd=folder, capture_output=True,
                       text=True, timeout=600)
    log = (folder / "map.log").read_text() if (folder / "map.log").is_file() else ""
    if p.returncode != 0:
        raise RuntimeError(f"yosys exited {p.returncode}: {p.stderr.strip()[-2000:]}")
    return folder / "mapped.v", log


def instances(mapped: Path) -> dict[str, int]:
    """Cell name -> instance count in a mapped netlist."""
    counts: dict[str, int] = {}
    for cell in re.findall(r"^\s*(\w+)\s+[\\\w$.\[\]]+\s*\(", mapped.read_text(), re.M):
        if cell != "module":
            counts[cell] = counts.get(cell, 0) + 1
    return counts


def simulate(folder: Path, mapped: Path) -> str:
    """The mapped netlist against the RTL over every input, with the library's Verilog models."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp are needed and missing"
    models = sorted((ROOT / "views" / "verilog").glob("*.v"))
    p = subprocess.run(["iverilog", "-g2012", "-o", "sim", str(CASE / "select_logic_tb.v"),
                        str(CASE / "select_logic.v"), str(mapped), *map(str, models)],
                       cwd=folder, capture_output=True, text=True, timeout=600)
    if p.returncode != 0:
        raise RuntimeError(f"iverilog exited {p.returncode}: {p.stderr.strip()}")
    p = subprocess.run(["vvp", "-n", "sim"], cwd=folder, capture_output=True, text=True, timeout=600)
    if p.returncode != 0:
        raise RuntimeError(f"vvp exited {p.returncode}: {p.stderr.strip()}")
    return p.stdout


def errors_of(output: str) -> int:
    found = re.findall(r"^RESULT vectors 256 errors (\d+)$", output, re.M)
    if len(found) != 1:
        raise RuntimeError(f"the testbench printed {len(found)} RESULT lines")
    return int(found[0])


def test_rtl_maps_onto_the_tt_liberty_and_matches_it(tmp_path):
    print(f"synthesis: select_logic onto {LIBERTY.name} with Yosys and ABC")
    mapped, log = synthesise(tmp_path)
    counts = instances(mapped)
    print(f"synthesis: {sum(counts.values())} cells mapped: {counts}")
    assert counts and all(name.startswith("edgetherm_hv__") for name in counts), counts
    # hilomap places one conb_1 for the constant ones and one for the zeros
    assert counts.get(TIE) == 2, counts
    assert counts.get("edgetherm_hv__nand2_1"), "ABC maps onto nand2_1"
    output = simulate(tmp_path, mapped)
    print(output.strip().splitlines()[-1])
    assert errors_of(output) == 0


def test_simulation_catches_a_swapped_output(tmp_path):
    print("synthesis: a mapped netlist with sel[0] and sel[1] swapped must mismatch")
    mapped, _ = synthesise(tmp_path)
    text = mapped.read_text()
    swapped = re.sub(r"\bsel\[0\]", "SEL_A", text)
    swapped = re.sub(r"\bsel\[1\]", "sel[0]", swapped).replace("SEL_A", "sel[1]")
    assert swapped != text
    mapped.write_text(swapped)
    assert errors_of(simulate(tmp_path, mapped)) > 0


def test_missing_liberty_stops_the_mapping(tmp_path):
    with pytest.raises(RuntimeError, match="yosys exited"):
        synthesise(tmp_path, tmp_path / "nokit.lib")


def test_testbench_without_its_result_line_fails():
    with pytest.raises(RuntimeError, match="0 RESULT lines"):
        errors_of("MISMATCH inputs 00000000\n")
