"""Hand deck jobs."""
from __future__ import annotations

import os
import shutil
import subprocess
from pathlib import Path

from edgetherm_hvgen.checks.hand import HandError

HERE = Path(__file__).resolve().parent
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"


def run_jobs(run: Path, pdk_root: Path, jobs: dict[str, tuple[str, Path]], corner: dict, params: str,
             label: str) -> dict[str, str]:
    """Each job, a deck of this folder on a netlist, in its own ngspice process with one thread and its own
    folder under RUN, which is emptied first. Each folder holds the kit's spinit, point.sp (models,
    temperature, .param vdd and PARAMS), netlist.sp and the deck. Returns each log's text; an ngspice that
    exits with an error is a HandError."""
    if run.exists():
        shutil.rmtree(run)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    procs = {}
    for job, (deck, netlist) in jobs.items():
        folder = run / job
        folder.mkdir(parents=True)
        shutil.copy(pdk_root / SPINIT, folder / ".spiceinit")
        (folder / "point.sp").write_text(
            f"* models, corner and supply, written by benches/hand/deck_jobs.py for {label}\n"
            f".lib {pdk_root / MODELS} {corner['process']}\n"
            f".temp {corner['temp']}\n"
            f".param vdd = {corner['vdd']} {params}\n")
        (folder / "netlist.sp").write_text(f"* {job} netlist\n.include {netlist}\n")
        shutil.copy(HERE / deck, folder / deck)
        log_path = folder / deck.replace(".sp", ".log")
        log = open(log_path, "w")
        print(f"{label}: running ngspice on {deck} in {folder}")
        procs[job] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                       stdin=subprocess.DEVNULL, env=env), log, log_path)
    logs = {}
    for job, (proc, log, log_path) in procs.items():
        rc = proc.wait()
        log.close()
        if rc != 0:
            raise HandError(f"ngspice exited {rc} on {log_path}")
        logs[job] = log_path.read_text(errors="replace")
    return logs
