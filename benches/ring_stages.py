#!/usr/bin/env python3
"""Ring stage count sweep.

    python benches/ring_stages.py [--build build] [--workers N]
"""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.cells.ring import RING_SIZES  # noqa: E402

MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
SPINIT = "sky130A/libs.tech/combined/spinit"

# The counter runs on VPWR at ss, the slow Liberty corner's process and supply
PROCESS = "ss"
VDD = 3.0
TEMPS = (-40, 27, 100)
STAGES = (5, 7, 9, 11, 13)
# A counter must toggle at twice the ring's frequency or more. The flip-flop below is a sketch of 0.5 fF a
# node, so the factor of 2 covers the wiring and fan-out of a drawn counter.
MARGIN = 2.0

# Every node carries this wiring capacitance, about what the extracted cells give a short li1 net
WIRE_F = 0.5e-15
# Junctions of a lone contacted column, 0.285 um long, as the cells draw a row's end
COLUMN_UM = 0.285

# The toggle frequency is bisected over this span in this many steps
TOGGLE_SPAN_HZ = (2e8, 4e9)
BISECT_STEPS = 8
# The flip-flop runs this many clock cycles, and the count skips the first few
TOGGLE_CYCLES = 40
TOGGLE_SKIP = 4
# The ring settles for this many periods and is read over the next ones, at this many steps a period
RING_SETTLE = 4
RING_CYCLES = 8
RING_STEPS = 200
# First period estimate of the ring of five stages, scaled by the stage count
RING_ESTIMATE_S = 1.5e-9

ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|failed!|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|not a valid .* line", re.I)


class SweepError(RuntimeError):
    """A run that gave no figure, or a figure that is missing or not a number."""


# devices

def device(name: str, kind: str, d: str, g: str, s: str, b: str, w: float, l: float) -> str:
    """A plain thick-oxide device with the junctions of a lone contacted column."""
    area, perimeter = COLUMN_UM * w, 2 * (COLUMN_UM + w)
    return (f"x{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_g5v0d10v5 w={w:g} l={l:g} ad={area:.6g} "
            f"as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")


def inverter(name: str, a: str, y: str) -> list[str]:
    s = RING_SIZES
    return [device(f"n{name}", "nfet", y, a, "vgnd", "vgnd", s["wn"], s["l"]),
            device(f"p{name}", "pfet", y, a, "vpwr", "vpwr", s["wp"], s["l"])]


def nand(name: str, a: str, b: str, y: str) -> list[str]:
    s = RING_SIZES
    return [device(f"na{name}", "nfet", y, a, f"s{name}", "vgnd", s["wn"], s["l"]),
            device(f"nb{name}", "nfet", f"s{name}", b, "vgnd", "vgnd", s["wn"], s["l"]),
            device(f"pa{name}", "pfet", y, a, "vpwr", "vpwr", s["wp"], s["l"]),
            device(f"pb{name}", "pfet", y, b, "vpwr", "vpwr", s["wp"], s["l"])]


def wires(nodes: list[str]) -> list[str]:
    return [f"cw_{n} {n} 0 {WIRE_F:.6g}" for n in nodes]


# decks

def count_lines(node: str, level: float, start: float, tag: str) -> list[str]:
    """Control lines that count the crossings of NODE through LEVEL after START into the vector TAG."""
    return [f"let {tag}_v = v({node}) - {level:.6g}",
            f"let {tag}_on = pos({tag}_v) * pos(time - {start:.9g})",
            f"let {tag}_n = length({tag}_on)",
            f"let {tag}_d = abs({tag}_on[1,{tag}_n - 1] - {tag}_on[0,{tag}_n - 2])",
            f"let {tag} = mean({tag}_d) * length({tag}_d)"]


def toggle_deck(models: Path, process: str, vdd: float, temp: float, freq: float) -> str:
    """A toggle flip-flop of nand2_1 and inv_1 devices, a master and a slave latch with Q fed back, clocked
    through two inverters at FREQ. It prints the crossings of the clock and of Q after the first cycles."""
    period = 1 / freq
    edge = period / 20
    lines = [f"* toggle flip-flop at {freq:.6g} Hz, written by benches/ring_stages.py",
             f".lib {models} {process}", f".temp {temp:g}", f"vpwr vpwr 0 dc {vdd:g}", "vgnd vgnd 0 dc 0",
             f"vin in 0 pulse(0 {vdd:g} {period:.9g} {edge:.9g} {edge:.9g} {period / 2 - edge:.9g} {period:.9g})"]
    lines += inverter("d1", "in", "inb") + inverter("d2", "inb", "clk") + inverter("ck", "clk", "clkb")

    # latch D = QB while the clock is low, and pass it to Q while it is high
    lines += nand("m1", "qb", "clkb", "m1") + nand("m2", "q", "clkb", "m2")
    lines += nand("m3", "m1", "mb", "m") + nand("m4", "m2", "m", "mb")
    lines += nand("s1", "m", "clk", "s1") + nand("s2", "mb", "clk", "s2")
    lines += nand("s3", "s1", "qb", "q") + nand("s4", "s2", "q", "qb")
    lines += wires(["inb", "clk", "clkb", "m1", "m2", "m", "mb", "s1", "s2", "q", "qb"])
    lines.append(f".ic v(q)=0 v(qb)={vdd:g} v(m)=0 v(mb)={vdd:g}")
    start = period * (1 + TOGGLE_SKIP)
    stop = period * (1 + TOGGLE_CYCLES)
    step = period / RING_STEPS
    lines += [".control", "set num_threads=1", f"tran {step:.9g} {stop:.9g} 0 {step:.9g}"]
    lines += count_lines("clk", vdd / 2, start, "nclk") + count_lines("q", vdd / 2, start, "nq")
    lines += ['echo "TOGGLE clk=$&nclk q=$&nq"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_deck(models: Path, process: str, vdd: float, stages: int, temps: tuple = TEMPS) -> str:
    """A ring of a NAND2 and STAGES - 1 inverters, enabled at 1 ns, read at each temperature in turn. Each
    temperature runs from the period of the one before."""
    nodes = [f"n{k}" for k in range(stages)]
    lines = [f"* ring of {stages} stages, written by benches/ring_stages.py", f".lib {models} {process}",
             f"vpwr vpwr 0 dc {vdd:g}", "vgnd vgnd 0 dc 0", f"ven en 0 pwl(0 0 1n 0 1.1n {vdd:g})"]
    lines += nand("0", "en", nodes[-1], nodes[0])
    for k in range(1, stages):
        lines += inverter(str(k), nodes[k - 1], nodes[k])
    lines += wires(nodes)
    lines += [".control", "set num_threads=1", f"set period = {RING_ESTIMATE_S * stages / 5:.6g}"]
    for temp in temps:
        lines += [f"option temp={temp:g}",
                  f"let step = $period / {RING_STEPS}", f"let stop = $period * {RING_SETTLE + RING_CYCLES + 4}",
                  "set step = $&step", "set stop = $&stop", "tran $step $stop 0 $step",
                  f"meas tran t_first when v({nodes[1]})={vdd / 2:.6g} rise={RING_SETTLE}",
                  f"meas tran t_last when v({nodes[1]})={vdd / 2:.6g} rise={RING_SETTLE + RING_CYCLES}",
                  f"let period = (t_last - t_first) / {RING_CYCLES}", "set period = $&period",
                  f'echo "RING {temp:g} $period"', "destroy all"]
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# runs

def run_ngspice(folder: Path, name: str, text: str, spinit: Path) -> str:
    """Write the deck into FOLDER and run it in one single-threaded ngspice process; the log's text."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spinit, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                            env=env).returncode
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if rc != 0 or errors:
        raise SweepError(f"{folder / name}.log: exit {rc}, {errors[0] if errors else 'no error line'}")
    return text


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: {text} is not finite")
    return value


def read_toggle(text: str) -> bool:
    """True where Q crossed once for each rising clock edge, so that the flip-flop toggled every cycle."""
    found = re.findall(r"^TOGGLE clk=(\S+) q=(\S+)$", text, re.M)
    if len(found) != 1:
        raise SweepError(f"{len(found)} TOGGLE lines, expected one")
    clk, q = (number(v, "TOGGLE") for v in found[0])
    if clk < 2 * (TOGGLE_CYCLES - TOGGLE_SKIP - 2):
        raise SweepError(f"the clock crossed {clk:g} times, under the {TOGGLE_CYCLES - TOGGLE_SKIP} cycles counted")
    return abs(q - clk / 2) < 1


def read_ring(text: str, temps: tuple = TEMPS) -> dict[float, float]:
    """The ring's frequency in Hz at each temperature."""
    if not re.search(r"^DONE$", text, re.M):
        raise SweepError("the run stopped before its last temperature")
    found = {number(t, "RING"): number(p, "RING") for t, p in re.findall(r"^RING (\S+) (\S+)$", text, re.M)}
    if sorted(found) != sorted(float(t) for t in temps):
        raise SweepError(f"RING lines at {sorted(found)} C, expected {list(temps)} C")
    if any(p <= 0 for p in found.values()):
        raise SweepError("a period is not positive")
    return {t: 1 / p for t, p in found.items()}


def toggle_limit(folder: Path, models: Path, spinit: Path, temp: float) -> float:
    """The highest clock frequency at which the flip-flop toggles every cycle, bisected on a log scale."""
    low, high = TOGGLE_SPAN_HZ
    name = f"toggle_{temp:g}C"
    if not read_toggle(run_ngspice(folder / name, "low", toggle_deck(models, PROCESS, VDD, temp, low), spinit)):
        raise SweepError(f"the flip-flop fails at {low:g} Hz, the bottom of the span")
    if read_toggle(run_ngspice(folder / name, "high", toggle_deck(models, PROCESS, VDD, temp, high), spinit)):
        raise SweepError(f"the flip-flop toggles at {high:g} Hz, the top of the span")
    for k in range(BISECT_STEPS):
        middle = math.sqrt(low * high)
        deck = toggle_deck(models, PROCESS, VDD, temp, middle)
        if read_toggle(run_ngspice(folder / name, f"step{k}", deck, spinit)):
            low = middle
        else:
            high = middle
    return low


def choose(toggle: dict[float, float], rings: dict[int, dict[float, float]]) -> tuple[int, dict[int, float]]:
    """The fewest stages whose ring the flip-flop follows with MARGIN at every temperature, and the least
    ratio of each stage count."""
    least = {n: min(toggle[t] / f[t] for t in toggle) for n, f in rings.items()}
    fits = [n for n in sorted(least) if least[n] >= MARGIN]
    if not fits:
        raise SweepError(f"no stage count of {sorted(rings)} keeps a margin of {MARGIN:g}")
    return fits[0], least


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="the ring's stage count against a toggle flip-flop at ss")
    ap.add_argument("--build", default="build")
    ap.add_argument("--workers", type=int, default=4)
    args = ap.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        print("ring_stages: PDK_ROOT is not set", file=sys.stderr)
        return 2
    models, spinit = Path(root, MODELS), Path(root, SPINIT)
    folder = Path(args.build) / "study" / "ring_stages"
    print(f"ring_stages: {PROCESS} at {VDD:g} V, {', '.join(f'{t:g}' for t in TEMPS)} C, stages "
          f"{', '.join(map(str, STAGES))}, in {folder}")
    try:
        with ThreadPoolExecutor(args.workers) as pool:
            toggles = {t: pool.submit(toggle_limit, folder, models, spinit, t) for t in TEMPS}
            rings = {n: pool.submit(run_ngspice, folder / f"ring_{n}", "ring", ring_deck(models, PROCESS, VDD, n),
                                    spinit) for n in STAGES}
            toggle = {float(t): f.result() for t, f in toggles.items()}
            ring = {n: read_ring(f.result()) for n, f in rings.items()}
        chosen, least = choose(toggle, ring)
    except (SweepError, OSError) as e:
        print(f"ring_stages: {e}", file=sys.stderr)
        return 2
    print("ring_stages: toggle limit " + ", ".join(f"{toggle[t] / 1e6:.0f} MHz at {t:g} C" for t in toggle))
    print(f"{'stages':>6} " + " ".join(f"{f'{t:g} C, MHz':>12}" for t in toggle) + f" {'least ratio':>12}")
    for n in STAGES:
        print(f"{n:>6} " + " ".join(f"{ring[n][t] / 1e6:>12.1f}" for t in toggle) + f" {least[n]:>12.2f}")
    print(f"ring_stages: {chosen} stages, the fewest with a toggle limit {MARGIN:g} times the ring's frequency "
          "or more at every temperature")
    return 0


if __name__ == "__main__":
    sys.exit(main())
