#!/usr/bin/env python3
"""buf_8 first stage sweep.

    python benches/buf8_first_stage.py [--build build]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.cells.inv import SIZES as INV_SIZES  # noqa: E402
from edgetherm_hvgen.draw.mos import row_length  # noqa: E402
from edgetherm_hvgen.rules import load  # noqa: E402

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"
PROCESS = "tt"
VDD = 3.3
TEMP_C = 25.0
SEED = 1
K_SWEEP = (1, 2, 3, 4)
SECOND_STAGE = 8
BOUND_SITES = 20

# Loads on X in fF. A buf_8 in the block drives a select spine of eight SEL inputs of about 4.3 fF each
# and their wire, taken as 60 fF. The second load is eight of the grid's heaviest 150 fF.
LOADS_FF = {"spine": 60.0, "8x150": 1200.0}
CHOICE_LOAD = "spine"

# The ramp's 20 to 80 % time is the Liberty's specify slew, so the whole ramp lasts slew / 0.6
SLEW_NS = 0.253
RAMP_NS = SLEW_NS / 0.6
# Each edge holds 30 ns, many times the slowest delay of the sweep, and read_points checks that X settled
HOLD_NS = 30.0
# Step at most ramp / 200, so that a 50 % crossing is placed to 0.5 % of the ramp
RAMP_STEPS = 200
# X must lie within 1 % of its rail at the end of each edge
SETTLED = 0.01

ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|failed!|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|not a valid .* line", re.I)
RESULT = re.compile(r"RESULT k=(\S+) load=(\S+) rise=(\S+) fall=(\S+) x_low=(\S+) x_high=(\S+)$")


class SweepError(RuntimeError):
    """A run whose log lacks a point, holds an unreadable one, or reports an error."""


def sites_of(k: int) -> float:
    """Sites that one diffusion of k + 8 shared fingers takes with its side insets."""
    r = load()
    length = row_length(r, "c" + "gc" * (k + SECOND_STAGE), round(INV_SIZES["inv_1"]["l"] / r.dbu))
    return (length + 2 * r.nm("diff_side_inset")) / r.nm("site_width")


def deck(models: Path, loads_ff: dict[str, float] = LOADS_FF, ks: tuple[int, ...] = K_SWEEP) -> str:
    """One ngspice deck with a driver and a buf_8 for each k on the one ramp, and one tran a load."""
    s = INV_SIZES["inv_1"]
    ramp, hold = RAMP_NS * 1e-9, HOLD_NS * 1e-9
    t1 = 1e-9
    t2 = t1 + ramp + hold
    stop = t2 + ramp + hold
    g = lambda x: f"{x:.9g}"  # noqa: E731
    initial = next(iter(loads_ff.values()))
    copies = "\n".join(f"xdrv{k} in a{k} vpwr vgnd inv1\nxbuf{k} a{k} x{k} vpwr vgnd buf8 k={k}\n"
                       f"cload{k} x{k} 0 {g(initial * 1e-15)}" for k in ks)
    blocks = []
    for name, c in loads_ff.items():
        blocks.append(f"* load {name}, {g(c)} fF on every X")
        blocks += [f"alter cload{k} c={g(c * 1e-15)}" for k in ks]
        blocks.append(f"tran {g(ramp / RAMP_STEPS)} {g(stop)} 0 {g(ramp / RAMP_STEPS)}")
        for k in ks:
            blocks += [
                f"meas tran fall{k} trig v(in) val={g(VDD / 2)} rise=1 targ v(x{k}) val={g(VDD / 2)} fall=1",
                f"meas tran rise{k} trig v(in) val={g(VDD / 2)} fall=1 targ v(x{k}) val={g(VDD / 2)} rise=1",
                f"meas tran low{k} find v(x{k}) at={g(t2)}",
                f"meas tran high{k} find v(x{k}) at={g(stop)}",
                f'echo "RESULT k={k} load={name} rise=$&rise{k} fall=$&fall{k} x_low=$&low{k} x_high=$&high{k}"']
        blocks.append("destroy all")
    control = "\n".join(blocks)
    return f"""* buf_8 first stage sweep, written by benches/buf8_first_stage.py
.lib {models} {PROCESS}
.temp {g(TEMP_C)}

* inv_1 and buf_8 as plain devices of inv_1's finger, pin order d g s b. No drain or source area is
* given, so the kit's subckt leaves junction capacitance out.
.subckt inv1 a y vpwr vgnd
xn y a vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={g(s["wn"])} l={g(s["l"])}
xp y a vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={g(s["wp"])} l={g(s["l"])}
.ends
.subckt buf8 a x vpwr vgnd k=1
xn1 mid a vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={g(s["wn"])} l={g(s["l"])} m={{k}}
xp1 mid a vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={g(s["wp"])} l={g(s["l"])} m={{k}}
xn2 x mid vgnd vgnd sky130_fd_pr__nfet_g5v0d10v5 w={g(s["wn"])} l={g(s["l"])} m={SECOND_STAGE}
xp2 x mid vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={g(s["wp"])} l={g(s["l"])} m={SECOND_STAGE}
.ends

* rise at t1 and fall at t2 on one ideal ramp into every driver
vpwr vpwr 0 dc {g(VDD)}
vgnd vgnd 0 dc 0
vin in 0 pwl(0 0 {g(t1)} 0 {g(t1 + ramp)} {g(VDD)} {g(t2)} {g(VDD)} {g(t2 + ramp)} 0)

* one driver, buf_8 and load for each k
{copies}

.control
set num_threads=1
set rndseed={SEED}
set numdgt=7
{control}
echo DONE
.endc
.end
"""


def read_points(text: str, ks: tuple[int, ...] = K_SWEEP,
                loads: tuple[str, ...] = tuple(LOADS_FF)) -> dict[tuple[int, str], tuple[float, float]]:
    """(rise, fall) delay in ns of every k and load from the log, each once, settled and finite."""
    points: dict[tuple[int, str], tuple[float, float]] = {}
    done = False
    for n, line in enumerate(text.splitlines(), 1):
        if ERROR.search(line):
            raise SweepError(f"line {n}: ngspice reports {line.strip()[:200]!r}")
        if line.strip() == "DONE":
            done = True
        if not line.startswith("RESULT"):
            continue
        m = RESULT.match(line.strip())
        if not m:
            raise SweepError(f"line {n}: cannot read {line.strip()!r}")
        try:
            k, name = int(m[1]), m[2]
            rise, fall, low, high = (float(v) for v in m.groups()[2:])
        except ValueError:
            raise SweepError(f"line {n}: a figure is not a number in {line.strip()!r}") from None
        if not all(math.isfinite(v) for v in (rise, fall, low, high)) or rise <= 0 or fall <= 0:
            raise SweepError(f"line {n}: delays must be finite and positive in {line.strip()!r}")
        if (k, name) not in {(a, b) for a in ks for b in loads}:
            raise SweepError(f"line {n}: unexpected point k={k} load={name}")
        if (k, name) in points:
            raise SweepError(f"line {n}: k={k} load={name} twice")

        # fail a point whose X has not settled by the end of its edge
        if low > SETTLED * VDD or high < (1 - SETTLED) * VDD:
            raise SweepError(f"line {n}: X of k={k} at {name} is {low:g} V and {high:g} V at the window ends")
        points[(k, name)] = (rise * 1e9, fall * 1e9)
    missing = [f"k={k} load={name}" for k in ks for name in loads if (k, name) not in points]
    if missing:
        raise SweepError(f"no result line for {', '.join(missing)}")
    if not done:
        raise SweepError("the log ends before DONE")
    return points


def choose(points: dict[tuple[int, str], tuple[float, float]], fits: dict[int, bool],
           load_name: str = CHOICE_LOAD) -> tuple[int, int]:
    """(chosen k, best k) by the least mean delay at LOAD_NAME, the chosen one among the k that fit."""
    mean = {k: sum(points[(k, load_name)]) / 2 for k in fits}
    best = min(mean, key=lambda k: (mean[k], k))
    fitting = [k for k in mean if fits[k]]
    if not fitting:
        raise SweepError("no k fits the bound")
    return min(fitting, key=lambda k: (mean[k], k)), best


def run(folder: Path, pdk_root: Path) -> str:
    """Run the deck in FOLDER with one ngspice process and one thread; the log's text."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(pdk_root / SPINIT, folder / ".spiceinit")
    (folder / "sweep.sp").write_text(deck(pdk_root / MODELS))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    print(f"buf8: running ngspice on {folder / 'sweep.sp'}")
    with open(folder / "sweep.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    if rc != 0:
        raise SweepError(f"ngspice exited {rc}; see {folder / 'sweep.log'}")
    return (folder / "sweep.log").read_text()


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="buf_8 first stage sweep")
    ap.add_argument("--build", default="build")
    args = ap.parse_args(argv)
    try:
        if not os.environ.get("PDK_ROOT"):
            raise SweepError("PDK_ROOT is not set")
        if shutil.which("ngspice") is None:
            raise SweepError("ngspice is not on PATH")
        points = read_points(run(Path(args.build) / "benches" / "buf8_first_stage", Path(os.environ["PDK_ROOT"])))
        sites = {k: sites_of(k) for k in K_SWEEP}
        fits = {k: math.ceil(sites[k]) <= BOUND_SITES for k in K_SWEEP}
        chosen, best = choose(points, fits)
    except (SweepError, OSError) as e:
        print(f"buf8: cannot run: {e}", file=sys.stderr)
        return 2

    # print one line a point and the choice
    print(f"buf8: {PROCESS}, {VDD:g} V, {TEMP_C:g} C, input slew {SLEW_NS:g} ns, delay inv_1 input to X in ns")
    for k in K_SWEEP:
        for name, c in LOADS_FF.items():
            rise, fall = points[(k, name)]
            print(f"buf8: k={k} sites={sites[k]:.1f} load={name} ({c:g} fF) rise={rise:.4f} fall={fall:.4f} "
                  f"mean={(rise + fall) / 2:.4f}")
    if best != chosen:
        print(f"buf8: k={best} has the least mean delay at {CHOICE_LOAD} but does not fit {BOUND_SITES} sites")
    print(f"buf8: choice k={chosen}, the least mean delay at {CHOICE_LOAD} among the k that fit {BOUND_SITES} sites")
    return 0


if __name__ == "__main__":
    sys.exit(main())
