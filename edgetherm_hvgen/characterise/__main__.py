"""Characteriser command line.

    python -m edgetherm_hvgen.characterise [--build build] [--config signoff/central.toml] [--corner NAME ...]
                                           [--workers N] [CELL ...]

CELL is a short name such as inv_1 (default: every logic, frontend and ring cell of the registry). A frontend
gets its input capacitances and leakage only, a tie cell its leakage only, a ring its enable's capacitance and
its leakage while disabled, and a tap is left out. The corners default to
those of the configuration's [[corner]] tables, and their process, vdd and temp come from the limits
file that the configuration includes. Each job reads build/extracted/CELL.spice and writes
build/char/CORNER/CELL.json, and build/char/summary.json holds the run's figures.
"""
from __future__ import annotations

import argparse
import sys
import time
import tomllib
from concurrent.futures import Future
from pathlib import Path

from .. import full_name
from ..cells import registry
from . import (LOADS_PF, SLEWS_NS, CharacteriseError, Corner, cell_stamp, default_models, load_corners,
               model_load_seconds, run_cell, spec_of)
from .pool import cores, run_pool
from .tables import read_result, write_json

# Cell kinds the characteriser takes
KINDS = ("logic", "frontend", "ring")


def config_corners(config: Path, names: list[str] | None) -> list[Corner]:
    """The named corners, or those the configuration lists, read from the limits files it includes."""
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharacteriseError(f"{config}: cannot read the configuration ({e})") from e
    includes = data.get("include", [])
    includes = [includes] if isinstance(includes, str) else includes
    known: dict[str, Corner] = {}
    for path in includes:
        known.update(load_corners(Path(path)))
    wanted = names or [c["name"] for c in data.get("corner", [])]
    if not wanted:
        raise CharacteriseError(f"{config}: no [[corner]] and no --corner given")
    for name in wanted:
        if name not in known:
            raise CharacteriseError(f"corner {name}: not in {', '.join(includes) or 'any limits file'}")
    return [known[name] for name in wanted]


class Job:
    def __init__(self, cell: str, corner: Corner, build: Path, spec, models: str):
        self.cell, self.corner, self.spec, self.models = cell, corner, spec, models
        self.netlist = build / "extracted" / f"{spec.subckt}.spice"
        self.json = build / "char" / corner.name / f"{spec.subckt}.json"
        self.run_dir = build / "char" / "work" / corner.name / spec.subckt
        if not self.netlist.is_file():
            raise CharacteriseError(f"{self.netlist}: no extracted netlist, which signoff extract "
                                    f"signoff/edgetherm_hv.toml {spec.subckt} writes")
        self.stamp = cell_stamp(spec, self.netlist, corner, SLEWS_NS, LOADS_PF, models)
        self.recorded = read_result(self.json)
        self.up_to_date = self.recorded is not None and self.recorded.get("stamp") == self.stamp


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m edgetherm_hvgen.characterise")
    ap.add_argument("--build", default="build")
    ap.add_argument("--config", default="signoff/central.toml")
    ap.add_argument("--corner", action="append", dest="corners")
    ap.add_argument("--workers", type=int, default=cores())
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    build = Path(args.build)
    start = time.perf_counter()

    # choose the cells and corners
    reg = registry()
    names = args.cells or sorted(n for n, (c, _) in reg.items() if c.kind in KINDS)
    unknown = [n for n in names if n not in reg]
    if unknown:
        print(f"characterise: no cell {', '.join(unknown)} in the registry", file=sys.stderr)
        return 2
    try:
        corners = config_corners(Path(args.config), args.corners)
        models = default_models()
        jobs = []
        for name in names:
            circuit = reg[name][0]
            if circuit.kind not in KINDS:
                print(f"{name}: kind {circuit.kind}, no logic, not characterised")
                continue
            for corner in corners:
                jobs.append(Job(name, corner, build, spec_of(circuit, full_name(name)), models))
    except CharacteriseError as e:
        print(f"characterise: {e}", file=sys.stderr)
        return 1

    # start each corner's model load timing ahead of its cell jobs
    todo = [j for j in jobs if not j.up_to_date]
    loads: dict[str, Future] = {}
    for job in todo:
        if job.corner.name not in loads:
            loads[job.corner.name] = Future()
    tasks = []
    for corner in corners:
        if corner.name in loads:
            tasks.append(_ModelLoadTask(corner, build, models, loads[corner.name]))
    for job in todo:
        tasks.append(_CellTask(job, loads[job.corner.name]))

    # run the pool and report each job as it ends
    summary_jobs = []
    failed = 0
    recorded_load: dict[str, float] = {}
    for job in jobs:
        if job.up_to_date:
            print(f"{job.cell} {job.corner.name}: up to date")
            run = job.recorded.get("run", {})
            recorded_load.setdefault(job.corner.name, run.get("model_load_s"))
            summary_jobs.append({"cell": job.cell, "corner": job.corner.name, "status": "up to date",
                                 "ngspice_processes": run.get("ngspice_processes"), "wall_s": run.get("wall_s")})
    for task, result, error in run_pool(tasks, args.workers):
        if isinstance(task, _ModelLoadTask):
            if error:
                print(f"model load {task.corner.name}: FAILED: {error}")
                failed += 1
            continue
        job = task.job
        if error:
            print(f"{job.cell} {job.corner.name}: FAILED: {error}")
            summary_jobs.append({"cell": job.cell, "corner": job.corner.name, "status": "failed",
                                 "error": str(error), "ngspice_processes": 1, "wall_s": None})
            failed += 1
            continue
        write_json(job.json, result)
        run = result["run"]
        states = sum(len(a["side_states"]) for a in result["arcs"])
        if result["arcs"]:
            what = f"{states} arc state(s) x {len(SLEWS_NS)} slews x {len(LOADS_PF)} loads"
        elif job.spec.kind == "ring":
            what = f"an oscillator, {len(result['pins'])} input and {len(result['leakage'])} leakage state"
        elif "output_levels_v" in result:
            what = (f"tie, {len(result['output_levels_v'])} output(s) at their rails, "
                    f"{result['vpwr_current_a']:.3g} A from VPWR")
        else:
            what = f"no output, {len(result['pins'])} input(s) and {len(result['leakage'])} leakage state(s)"
        print(f"{job.cell} {job.corner.name}: {what} in {run['ngspice_processes']} ngspice process, "
              f"{run['wall_s']:.1f} s (model load {run['model_load_s']:.1f} s), {job.json}")
        summary_jobs.append({"cell": job.cell, "corner": job.corner.name, "status": "characterised",
                             "ngspice_processes": run["ngspice_processes"], "wall_s": run["wall_s"]})

    # write the figures, those of results kept as up to date as they were recorded
    summary_corners = {}
    for corner in corners:
        future = loads.get(corner.name)
        if future is None:
            seconds = recorded_load.get(corner.name)
        else:
            seconds = future.result() if future.done() and not future.exception() else None
        summary_corners[corner.name] = {"model_load_s": None if seconds is None else round(seconds, 2),
                                        "timed_in_this_run": future is not None}
    summary_jobs.sort(key=lambda j: (j["corner"], j["cell"]))
    processes = len(loads) + len(todo)
    write_json(build / "char" / "summary.json", {
        "corners": summary_corners, "jobs": summary_jobs, "workers": args.workers,
        "ngspice_processes_this_run": processes, "wall_s_this_run": round(time.perf_counter() - start, 2)})
    print(f"characterise: {len(jobs)} job(s), {failed} failed, {processes} ngspice process(es) on "
          f"{args.workers} workers, {time.perf_counter() - start:.1f} s")
    return 1 if failed else 0


class _ModelLoadTask:
    def __init__(self, corner: Corner, build: Path, models: str, future: Future):
        self.corner, self.build, self.models, self.future = corner, build, models, future

    def __call__(self) -> float:
        try:
            seconds = model_load_seconds(self.corner, self.build / "char" / "work" / self.corner.name / "model_load",
                                         self.models)
        except Exception as e:
            self.future.set_exception(e)
            raise
        self.future.set_result(seconds)
        return seconds


class _CellTask:
    def __init__(self, job: Job, model_load: Future):
        self.job, self.model_load = job, model_load

    def __call__(self) -> dict:
        job = self.job
        result = run_cell(job.spec, job.netlist, job.corner, job.run_dir, SLEWS_NS, LOADS_PF, job.models)
        result["run"]["model_load_s"] = round(self.model_load.result(), 2)
        return result


if __name__ == "__main__":
    sys.exit(main())
