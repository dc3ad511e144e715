"""Select decoder simulation."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TESTBENCH = ROOT / "flow" / "select_tb.v"
MODELS = ROOT / "views" / "verilog"


def simulate(block: str, netlist: Path, cells: list[str], tmp_path: Path,
             macros: tuple[str, ...] = ()) -> subprocess.CompletedProcess:
    """Compile the testbench with BLOCK's NETLIST, the committed models of CELLS and MACROS defined, and
    run it."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is needed and missing"
    binary = tmp_path / f"{block}.vvp"
    sources = [TESTBENCH, netlist, *(MODELS / f"edgetherm_hv__{cell}.v" for cell in cells)]
    compiled = subprocess.run(["iverilog", "-g2012", f"-DBLOCK={block}", *(f"-D{m}" for m in macros), "-o",
                               str(binary), *map(str, sources)],
                              capture_output=True, text=True, timeout=60)
    print(compiled.stdout, compiled.stderr)
    if compiled.returncode != 0:
        return compiled
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=60)
    print(run.stdout, run.stderr)
    return run


def faulted(netlist: Path, tmp_path: Path, *edits: tuple[str, str]) -> Path:
    """A copy of NETLIST in TMP_PATH with each edit's one place OLD replaced by NEW, in turn."""
    text = netlist.read_text()
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / netlist.name
    path.write_text(text)
    return path
