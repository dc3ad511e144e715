#!/usr/bin/env python3
"""Block coupling bench."""
from __future__ import annotations

import argparse
import importlib.util
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.rules import RuleError, load  # noqa: E402

# the frontend bench's ngspice runner, one single-threaded process a deck in its own folder
spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
frontend = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = frontend
spec.loader.exec_module(frontend)

BLOCK = "sensor_select"
SCHEMATIC = Path("build/block/sensor_select.spice")
SUPPLIES = ("VPWR", "VGND", "LVPWR")
# fixture node of each port of the block
PORT_NODES = {"A[2]": "a2", "A[1]": "a1", "A[0]": "a0", "EN": "en", "V_SENSOR": "vsensor", "RING_EN": "ring_en",
              "F_CTAT": "f_ctat", "F_PTAT": "f_ptat", "VPWR": "vpwr", "VGND": "vgnd", "LVPWR": "lvpwr"}
ADDRESS = ("A[2]", "A[1]", "A[0]")
T0_US = 1.0
EDGE_NS = 1.0
STEPS = 1000
# The address edges come once, all in one direction, 0.1 us before the sample at t_sample 10 us. P1 pulls
# V_SENSOR back after an edge, by more the earlier the edge comes, so an edge this late keeps nearly the
# whole step, and edges of both directions in one run would cancel.
TOGGLE_AT = 0.99
# The selection moves between frontend0 and frontend5, both frontend_ss16, so that sensing goes on at one
# strength. They lie farthest apart in the column of equal frontends, and every address bit that changes
# moves the same way, A[0] and A[2] up from 000 to 101 and down again in the reversed run.
LOW_CODE, HIGH_CODE = 0, 5
OPTIONS = "method=gear gmin=1e-18 abstol=1e-15"
ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|failed!|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|not a valid .* line", re.I)
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
# the runs of one session, each a start and an end code
RUNS = {"idle_up": (LOW_CODE, LOW_CODE), "toggle_up": (LOW_CODE, HIGH_CODE),
        "idle_down": (HIGH_CODE, HIGH_CODE), "toggle_down": (HIGH_CODE, LOW_CODE)}
GROUNDED_RUNS = ("toggle_up", "toggle_down")


class BenchError(RuntimeError):
    """A run that gave no figure, or a netlist the bench cannot read."""


@dataclass(frozen=True)
class Setup:
    vdd: float
    t_sample_s: float
    c_sample_f: float
    p2_w_um: float
    p2_l_um: float
    tc_v_per_c: float
    lvpwr_v: float


def setup_of(vdd: float, rules_path: Path | None = None) -> Setup:
    """The fixture's constants from the rule table, with frontend_ss16's stated TC, the type of both
    frontends between which the selection moves, and ro_ptat's LVPWR."""
    r = load(rules_path)
    return Setup(vdd, r.frontend("t_sample_us") * 1e-6, r.frontend("c_sample_pf") * 1e-12, r.frontend("p2_w_um"),
                 r.frontend("p2_l_um"), r.frontend("tc_frontend_ss16_mv_per_c") * 1e-3, r.ring("lvpwr_v"))


# netlists

def value_of(text: str) -> float:
    """A SPICE capacitance in F."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)f?", text.lower())
    if not m:
        raise BenchError(f"capacitance {text!r} is not a number")
    return float(m[1]) * SUFFIX.get(m[2], 1.0)


def block_nets(schematic: Path, block: str = BLOCK) -> set[str]:
    """The nets that the block's own schematic wires between its instances, supplies left out."""
    if not schematic.is_file():
        raise BenchError(f"{schematic}: no such file")
    nets, inside = set(), False
    for line in schematic.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == block
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "xX":
            nets |= set(words[1:-1])
    nets -= set(SUPPLIES)
    if not nets:
        raise BenchError(f"{schematic}: no instance of {block}")
    return nets


def couplings(netlist: Path, own: set[str]) -> tuple[dict[str, float], float]:
    """V_SENSOR's capacitance to each of the block's own nets in NETLIST, and its whole capacitance."""
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such file")
    found, total = {}, 0.0
    for line in netlist.read_text().splitlines():
        m = CAPACITOR.match(line)
        if not m or "V_SENSOR" not in (m[1], m[2]):
            continue
        other = m[2] if m[1] == "V_SENSOR" else m[1]
        c = value_of(m[3])
        total += c
        if other in own:
            found[other] = found.get(other, 0.0) + c
    if total == 0:
        raise BenchError(f"{netlist}: no capacitor on V_SENSOR, so the netlist holds no parasitics")
    return found, total


def grounded(netlist: Path, own: set[str], out: Path) -> int:
    """Write NETLIST to OUT with every capacitor between V_SENSOR and a net of OWN moved to VGND; the count."""
    lines, moved = [], 0
    for line in netlist.read_text().splitlines():
        m = CAPACITOR.match(line)
        if m and "V_SENSOR" in (m[1], m[2]) and (m[2] if m[1] == "V_SENSOR" else m[1]) in own:
            words = line.split()
            words[1], words[2] = "V_SENSOR", "VGND"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    out.write_text("\n".join(lines) + "\n")
    return moved


def subckt_ports(netlist: Path, block: str = BLOCK) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == block:
            return words[2:]
    raise BenchError(f"{netlist}: no subckt {block}")


def instance(ports: list[str], block: str = BLOCK) -> str:
    unknown = [p for p in ports if p not in PORT_NODES]
    missing = [p for p in PORT_NODES if p not in ports]
    if unknown or missing:
        raise BenchError(f"{block} has ports {' '.join(ports)}, the bench connects exactly {' '.join(PORT_NODES)}")
    return f"xblock {' '.join(PORT_NODES[p] for p in ports)} {block}"


# deck

def timing(s: Setup) -> dict[str, float]:
    t0 = T0_US * 1e-6
    return {"t0": t0, "edge": EDGE_NS * 1e-9, "toggle": t0 + TOGGLE_AT * s.t_sample_s,
            "sample": t0 + s.t_sample_s, "step": s.t_sample_s / STEPS}


def bits(code: int) -> dict[str, int]:
    return {name: (code >> (2 - i)) & 1 for i, name in enumerate(ADDRESS)}


def deck(s: Setup, header: Path, netlist: Path, ports: list[str], runs: tuple[str, ...]) -> str:
    """One ngspice session that runs RUNS in turn, each address bit a parameter of its start and end.

    RING_EN is held low, so the ring pair stays off and F_CTAT and F_PTAT stay low. A running ring would
    switch at tens to hundreds of MHz with no relation to the address edges, its phase at the sample would
    differ between the runs, and a step of t_sample / STEPS could not follow it. LVPWR stands at lvpwr_v.
    """
    t = timing(s)
    g = lambda x: f"{x:.9g}"  # noqa: E731
    lines = []
    for node in ("a2", "a1", "a0"):
        lines.append(f"v{node} {node} 0 pwl(0 {{{node}_from*{g(s.vdd)}}} {g(t['toggle'])} {{{node}_from*{g(s.vdd)}}} "
                     f"{g(t['toggle'] + t['edge'])} {{{node}_to*{g(s.vdd)}}})")
    loop = []
    for name in runs:
        start, end = (bits(c) for c in RUNS[name])
        sets = " ".join(f"{n.lower().replace('[', '').replace(']', '')}_from={start[n]} "
                        f"{n.lower().replace('[', '').replace(']', '')}_to={end[n]}" for n in ADDRESS)
        loop += [f"alterparam {p}" for p in sets.split()]
        loop += ["reset", f"tran {g(t['step'])} {g(t['sample'] + t['edge'])} 0 {g(t['step'])}",
                 f"meas tran bc_vsample find v(vsensor) at={g(t['sample'])}",
                 f"echo RUN {name}", "print bc_vsample", "echo ENDRUN", "destroy all"]
    params = " ".join(f"{p}_from=0 {p}_to=0" for p in ("a2", "a1", "a0"))
    newline = "\n"
    return f"""* block coupling bench, written by benches/block_coupling.py
.include {header}
.include {netlist}
.option {OPTIONS}
.param {params}

* supplies, LVPWR for ro_ptat
vpwr vpwr 0 dc {g(s.vdd)}
vgnd vgnd 0 dc 0
vlvpwr lvpwr 0 dc {g(s.lvpwr_v)}

* ring pair off
vring_en ring_en 0 dc 0

* pre-charge until t0, then P2 off and EN high, and the address edges at the toggle time
ven en 0 pwl(0 0 {g(t['t0'])} 0 {g(t['t0'] + t['edge'])} {g(s.vdd)})
vg2 g2 0 pwl(0 0 {g(t['t0'])} 0 {g(t['t0'] + t['edge'])} {g(s.vdd)})
{newline.join(lines)}

* fixture, pin order d g s b
xp2 vsensor g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={g(s.p2_w_um)} l={g(s.p2_l_um)}
csample vsensor vgnd {g(s.c_sample_f)}
{instance(ports)}

.control
set num_threads=1
set numdgt=12
{newline.join(loop)}
echo DONE
.endc
.end
"""


def read_runs(text: str, runs: tuple[str, ...]) -> dict[str, float]:
    """V_SENSOR at the sample of every run; an error, a failed measure or a gap stops it."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0][:200]}")
    found, current, done = {}, None, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["RUN"] and len(words) == 2:
            current = words[1]
            if current in found:
                raise BenchError(f"run {current} twice")
        elif words[:1] == ["ENDRUN"]:
            if current is not None and current not in found:
                raise BenchError(f"run {current}: no value of bc_vsample")
            current = None
        elif words[:1] == ["DONE"]:
            done = True
        elif current is not None and len(words) == 3 and words[:2] == ["bc_vsample", "="]:
            try:
                v = float(words[2])
            except ValueError:
                raise BenchError(f"run {current}: bc_vsample = {words[2]} is not a number") from None
            if not math.isfinite(v):
                raise BenchError(f"run {current}: bc_vsample is {words[2]}")
            found[current] = v
    if not done:
        raise BenchError("the run stopped before its last line")
    if set(found) != set(runs):
        raise BenchError(f"runs {sorted(found)}, expected {sorted(runs)}")
    return found


# figures

def larger(a: float, b: float) -> float:
    """The one of larger magnitude, its sign kept; the first where they are equal."""
    return b if abs(b) > abs(a) else a


def figures(plain: dict[str, float], cut: dict[str, float], own: dict[str, float], total_f: float,
            s: Setup) -> dict[str, float]:
    """The printed figures in mV and in C through the stated TC."""
    coupling = larger(plain["toggle_up"] - cut["toggle_up"], plain["toggle_down"] - cut["toggle_down"]) * 1e3
    disturbance = larger(plain["toggle_up"] - plain["idle_up"], plain["toggle_down"] - plain["idle_down"]) * 1e3
    c_total = s.c_sample_f + total_f
    exposure = sum(abs(c) for c in own.values()) * s.vdd / c_total * 1e3
    tc = abs(s.tc_v_per_c) * 1e3
    return {"coupling_error_mv": coupling, "coupling_error_c": coupling / tc, "exposure_mv": exposure,
            "exposure_c": exposure / tc, "disturbance_mv": disturbance, "disturbance_c": disturbance / tc,
            "routing_coupling_ff": sum(own.values()) * 1e15, "c_total_ff": c_total * 1e15}


# run

@dataclass(frozen=True)
class Measured:
    figures: dict[str, float]
    plain: dict[str, float]
    grounded: dict[str, float]
    couplings: dict[str, float]
    total_f: float


def measure(folder: Path, header: Path, netlist: Path, schematic: Path, s: Setup) -> Measured:
    """Both sessions, the plain netlist and the one with the routing's coupling to V_SENSOR grounded."""
    own_nets = block_nets(schematic)
    own, total = couplings(netlist, own_nets)
    if not own:
        raise BenchError(f"{netlist}: V_SENSOR couples to no net of the block's own routing")
    ports = subckt_ports(netlist)
    cut_netlist = folder / "grounded.spice"
    moved = grounded(netlist, own_nets, cut_netlist)
    print(f"block_coupling: V_SENSOR {total * 1e15:.3f} fF in all, {sum(own.values()) * 1e15:.3f} fF to "
          f"{len(own)} nets of the block's routing, {moved} capacitors moved to VGND in {cut_netlist}")
    try:
        plain_log = frontend.run_ngspice(folder, "plain", deck(s, header, netlist, ports, tuple(RUNS)))
        cut_log = frontend.run_ngspice(folder, "grounded", deck(s, header, cut_netlist, ports, GROUNDED_RUNS))
    except frontend.BenchError as e:
        raise BenchError(str(e)) from None
    plain, cut = read_runs(plain_log, tuple(RUNS)), read_runs(cut_log, GROUNDED_RUNS)
    for name, v in plain.items():
        print(f"block_coupling: {name:<12} V_SENSOR {v:.7f} V" + (f", coupling grounded {cut[name]:.7f} V"
                                                                  if name in cut else ""))
    return Measured(figures(plain, cut, own, total, s), plain, cut, own, total)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="V_SENSOR's disturbance by the decoder's address edges, with and "
                                             "without the routing's coupling, at the corner in SIGNOFF_*")
    ap.add_argument("--rules", type=Path, default=None, help="rule table (default rules/sky130_hv.toml)")
    ap.add_argument("--schematic", type=Path, default=SCHEMATIC, help="the block's schematic, for its own nets")
    args = ap.parse_args(argv)
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    try:
        missing = [k for k in need if not os.environ.get(k)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set; signoff sets them, or you set them by hand")
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD {os.environ['SIGNOFF_VDD']!r} is not a number") from None
        s = setup_of(vdd, args.rules)
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        if not header.is_file():
            raise BenchError(f"{header}: no such file")
        print(f"block_coupling: {BLOCK} at {os.environ['SIGNOFF_CORNER']}, VPWR {vdd:g} V, t_sample "
              f"{s.t_sample_s * 1e6:g} us, address edges at {TOGGLE_AT:g} t_sample, in {folder}")
        figs = measure(folder, header, netlist, args.schematic.resolve(), s).figures
    except (BenchError, RuleError, OSError) as e:
        print(f"block_coupling: cannot run: {e}", file=sys.stderr)
        return 2
    for name, value in figs.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
