#!/usr/bin/env python3
"""Frontend bench."""
from __future__ import annotations

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.analysis.calibration import (T_CAL, V_TRIM, CalibrationError, residuals,  # noqa: E402
                                                  supply_residuals)
from edgetherm_hvgen.analysis.linearity import LinearityError, fit  # noqa: E402
from edgetherm_hvgen.rules import RuleError, load  # noqa: E402

CELL = "edgetherm_hv__frontend_ss16"
FIT_TEMPS = tuple(range(0, 101, 10))
TEMPS = FIT_TEMPS + (27,)
# fixture node of each port of the cell
PORT_NODES = {"SEL": "sel", "V_SENSOR": "port", "VPWR": "vpwr", "VGND": "vgnd"}
T0_US = 1.0
EDGE_NS = 1.0
STEPS = 1000
# The deselected phase lasts half of t_sample. The current is averaged from a tenth of t_sample after
# the deselecting edge to the end. Where the two halves of that window disagree, the larger one stands.
DESELECTED_SPAN = 0.5
SETTLE_SPAN = 0.1
SETTLE_REL = 0.05
SETTLE_ABS_PA = 0.001
# Trapezoidal integration rings on the held V_SENSOR after deselection by tens of nA from one step to the
# next, far above the pA being measured, so the bench integrates with gear.
# At ngspice's default gmin of 1e-12 S the shunts across P1's source junctions carry about 35 pA into
# V_SENSOR. At 1e-15 S they still carry about 0.04 pA, a fifth of the schematic's deselected current, and at
# 1e-18 S under 0.1 fA. abstol 1 fA lets the solver resolve a current of a tenth of a pA.
OPTIONS = "method=gear gmin=1e-18 abstol=1e-15"
# Each step between neighbouring temperatures must move V_SENSOR by 0.5 to 2 times the stated TC, to show
# that the temperature took effect
FOLLOW_TC = (0.5, 2.0)
TEMP_READ_C = 1e-6
SEED = 1
ERROR = re.compile(r"^\s*(error\b|fatal\b)|error:|failed!|simulation\(s\) aborted|timestep too small|"
                   r"no such vector|unable to open|undefined parameter|not a valid .* line", re.I)


class BenchError(RuntimeError):
    """A run that gave no figure, or a figure that is missing or not a number."""


@dataclass(frozen=True)
class Point:
    temp_c: float
    vsample_v: float
    current_pa: float
    first_pa: float
    second_pa: float
    temp_read_c: float
    vearly_v: float | None = None


@dataclass(frozen=True)
class Setup:
    cell: str
    vdd: float
    t_sample_s: float
    c_sample_f: float
    p2_w_um: float
    p2_l_um: float
    tc_v_per_c: float
    sv_v_per_v: float = 0.0


def setup_of(vdd: float, rules_path: Path | None = None, cell: str = CELL) -> Setup:
    """The bench's constants for CELL, whose stated TC and supply coefficient are the rule table's
    tc_TYPE_mv_per_c and sv_TYPE_v_per_v."""
    r = load(rules_path)
    kind = cell.removeprefix("edgetherm_hv__")
    return Setup(cell, vdd, r.frontend("t_sample_us") * 1e-6, r.frontend("c_sample_pf") * 1e-12,
                 r.frontend("p2_w_um"), r.frontend("p2_l_um"), r.frontend(f"tc_{kind}_mv_per_c") * 1e-3,
                 r.frontend(f"sv_{kind}_v_per_v"))


# netlist

def subckt_ports(netlist: Path, cell: str = CELL) -> list[str]:
    """The ports of CELL's .subckt line, continuation lines joined; the name is matched in any case."""
    if not netlist.is_file():
        raise BenchError(f"{netlist}: no such file")
    lines: list[str] = []
    for raw in netlist.read_text().splitlines():
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            return [w for w in words[2:] if "=" not in w]
    raise BenchError(f"{netlist}: no subckt {cell}")


def instance(ports: list[str], cell: str = CELL, name: str = "xdut", nodes: dict[str, str] = PORT_NODES) -> str:
    """The cell's instance line, each port on its fixture node by name."""
    upper = [p.upper() for p in ports]
    unknown = [p for p in ports if p.upper() not in nodes]
    missing = [p for p in nodes if p not in upper]
    if unknown or missing or len(set(upper)) != len(upper):
        raise BenchError(f"{cell} has ports {' '.join(ports)}, the bench connects exactly {' '.join(nodes)}")
    return f"{name} {' '.join(nodes[p] for p in upper)} {cell}"


# deck

def timing(s: Setup, steps: int = STEPS) -> dict[str, float]:
    """Times of the run in s: sample point, current window, stop and maximum step."""
    t0, ts = T0_US * 1e-6, s.t_sample_s
    sample = t0 + ts
    return {"t0": t0, "edge": EDGE_NS * 1e-9, "sample": sample, "from": sample + SETTLE_SPAN * ts,
            "middle": sample + (SETTLE_SPAN + DESELECTED_SPAN) / 2 * ts, "stop": sample + DESELECTED_SPAN * ts,
            "step": ts / steps}


def deck(s: Setup, header: Path, netlist: Path, ports: list[str], corner: str, seed: int = SEED,
         temps: tuple = TEMPS, steps: int = STEPS, early: float | None = None) -> str:
    """One ngspice deck that runs every temperature in turn.

    With EARLY, a fraction of t_sample, it also reads V_SENSOR that long after the discharge starts, for the
    linear window study. The bench itself never sets it. At a VPWR other than the trim supply the deck
    ends with one more run at the trim supply and 27 C, in the same session, so that a mismatch sample
    is trimmed with its own V27."""
    t = timing(s, steps)
    g = lambda x: f"{x:.9g}"  # noqa: E731
    hi, on, off = "{vpwr_run}", g(t["t0"]), g(t["t0"] + t["edge"])
    down, low = g(t["sample"]), g(t["sample"] + t["edge"])
    loop = " ".join(f"{x:g}" for x in temps)
    read_early, print_early = "", ""
    if early is not None:
        if not 0 < early < 1:
            raise BenchError(f"the early read at {early:g} of t_sample does not lie inside the discharge")
        read_early = f"\n  meas tran fe_early find v(vsensor) at={g(t['t0'] + early * s.t_sample_s)}"
        print_early = " fe_early"
    trim = ""
    if s.vdd != V_TRIM:
        trim = f"""* trim reference of the same sample at {V_TRIM:g} V and {T_CAL:g} C
alterparam vpwr_run={g(V_TRIM)}
reset
option temp={T_CAL:g}
tran {g(t["step"])} {g(t["sample"] + t["edge"])} 0 {g(t["step"])}
meas tran fe_trim_vsample find v(vsensor) at={g(t["sample"])}
meas tran fe_trim_temp find v(tread) at={g(t["sample"])}
echo TRIM
print fe_trim_vsample fe_trim_temp
echo ENDTRIM
"""
    return f"""* frontend bench of {s.cell} at {corner}, written by benches/frontend.py
.include {header}
.include {netlist}
* gear and a small gmin, to avoid ringing on the held V_SENSOR and shunts across P1's junctions
.option {OPTIONS}

* VPWR as a parameter, which the trim reference alters
.param vpwr_run={g(s.vdd)}

* drive SEL high from t0 to the sample point, P2 off from t0, and P2's switch open from the sample point
vpwr vpwr 0 dc {hi}
vgnd vgnd 0 dc 0
vsel sel 0 pwl(0 0 {on} 0 {off} {hi} {down} {hi} {low} 0)
vg2 g2 0 pwl(0 0 {on} 0 {off} {hi})
vsw sw 0 pwl(0 {hi} {down} {hi} {low} 0)

* fixture: P2 pre-charges V_SENSOR, C_sample holds it, pin order d g s b
* P2's off-current (about 2 pA at 100 C) would keep V_SENSOR rising while the deselected frontend's
* current is measured, and the frontend's own capacitance on V_SENSOR would draw part of it through the
* ammeter. A switch therefore parts P2 from V_SENSOR once the sample is taken.
xp2 pre g2 vpwr vpwr sky130_fd_pr__pfet_g5v0d10v5 w={g(s.p2_w_um)} l={g(s.p2_l_um)}
sp2 pre vsensor sw 0 p2switch
.model p2switch sw vt={{vpwr_run/2}} vh=0.1 ron=1 roff=1e18
csample vsensor vgnd {g(s.c_sample_f)}
* current from the cell's V_SENSOR port into the V_SENSOR node
vport port vsensor dc 0
{instance(ports, s.cell)}
* the simulator's temperature, read back at every point
btemp tread 0 v=temper

.control
set num_threads=1
set rndseed={seed}
set numdgt=12
foreach t {loop}
  option temp=$t
  tran {g(t["step"])} {g(t["stop"])} 0 {g(t["step"])}
  meas tran fe_vsample find v(vsensor) at={g(t["sample"])}
  meas tran fe_temp find v(tread) at={g(t["sample"])}
  meas tran fe_current avg i(vport) from={g(t["from"])} to={g(t["stop"])}
  meas tran fe_first avg i(vport) from={g(t["from"])} to={g(t["middle"])}
  meas tran fe_second avg i(vport) from={g(t["middle"])} to={g(t["stop"])}{read_early}
  echo POINT $t
  print fe_vsample fe_current fe_first fe_second fe_temp{print_early}
  echo ENDPOINT
  destroy all
end
{trim}echo DONE
.endc
.end
"""


# log

FIELDS = ("fe_vsample", "fe_current", "fe_first", "fe_second", "fe_temp")
EARLY_FIELD = "fe_early"


def read_points(text: str, temps: tuple = TEMPS, early: bool = False) -> dict[float, Point]:
    """The figures of every temperature from the log; an error, a failed measure or a gap stops it. With
    EARLY, every point must also hold the early read of a deck written with one."""
    fields = FIELDS + (EARLY_FIELD,) if early else FIELDS
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0][:200]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    points: dict[float, Point] = {}
    current, values, done = None, {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["POINT"]:
            try:
                current = float(words[1])
            except (IndexError, ValueError):
                raise BenchError(f"garbled line {line!r}") from None
            if current in points:
                raise BenchError(f"{current:g} C twice")
            values = {}
        elif words[:1] == ["ENDPOINT"] and current is not None:
            missing = [f for f in fields if f not in values]
            if missing:
                raise BenchError(f"{current:g} C: no value of {', '.join(missing)}")
            points[current] = Point(current, values["fe_vsample"], values["fe_current"] * 1e12,
                                    values["fe_first"] * 1e12, values["fe_second"] * 1e12, values["fe_temp"],
                                    values.get(EARLY_FIELD) if early else None)
            current = None
        elif words[:1] == ["DONE"]:
            done = True
        elif current is not None and len(words) == 3 and words[1] == "=" and words[0].lower() in fields:
            try:
                v = float(words[2])
            except ValueError:
                raise BenchError(f"{current:g} C: {words[0]} = {words[2]} is not a number") from None
            if not math.isfinite(v):
                raise BenchError(f"{current:g} C: {words[0]} is {words[2]}")
            values[words[0].lower()] = v
    if not done:
        raise BenchError("the run stopped before its last point")
    want = {float(t) for t in temps}
    if set(points) != want:
        raise BenchError(f"points at {sorted(points)} C, expected {sorted(want)} C")
    return points


# checks of the run

def check_temperatures(points: dict[float, Point], tc_v_per_c: float) -> None:
    """Every point ran at its own temperature, and V_SENSOR followed it at about the stated TC."""
    for p in points.values():
        if abs(p.temp_read_c - p.temp_c) > TEMP_READ_C:
            raise BenchError(f"the point at {p.temp_c:g} C ran at {p.temp_read_c:g} C")
    ordered = sorted(points.values(), key=lambda p: p.temp_c)
    lo, hi = FOLLOW_TC
    for a, b in zip(ordered, ordered[1:]):
        ratio = (b.vsample_v - a.vsample_v) / (b.temp_c - a.temp_c) / tc_v_per_c
        if not lo <= ratio <= hi:
            raise BenchError(f"V_SENSOR moved {(b.vsample_v - a.vsample_v) * 1e3:+.3f} mV from {a.temp_c:g} to "
                             f"{b.temp_c:g} C, {ratio:.3f} times the stated TC, outside {lo:g} to {hi:g}")


def settle(points: dict[float, Point]) -> tuple[dict[float, Point], list[str]]:
    """Points whose deselected current is the same in both halves of its window keep the average. Elsewhere the
    half with the larger magnitude stands, so an unsettled current can only read worse, and a note says so."""
    out, notes = {}, []
    for temp, p in points.items():
        if abs(p.first_pa - p.second_pa) > SETTLE_REL * abs(p.current_pa) + SETTLE_ABS_PA:
            worse = max(p.first_pa, p.second_pa, key=abs)
            notes.append(f"the deselected current at {p.temp_c:g} C has not settled ({p.first_pa:+.4g} pA, then "
                         f"{p.second_pa:+.4g} pA), so the larger half stands")
            p = replace(p, current_pa=worse)
        out[temp] = p
    return out, notes


TRIM_FIELDS = ("fe_trim_vsample", "fe_trim_temp")


def read_trim(text: str) -> float:
    """V_SENSOR of the trim reference run, which must have run at T_CAL."""
    values, inside, seen = {}, False, 0
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["TRIM"]:
            inside, seen = True, seen + 1
        elif words[:1] == ["ENDTRIM"]:
            inside = False
        elif inside and len(words) == 3 and words[1] == "=" and words[0].lower() in TRIM_FIELDS:
            try:
                values[words[0].lower()] = float(words[2])
            except ValueError:
                raise BenchError(f"trim reference: {words[0]} = {words[2]} is not a number") from None
    if seen != 1:
        raise BenchError(f"{seen} trim reference runs in the log, expected one")
    missing = [f for f in TRIM_FIELDS if f not in values or not math.isfinite(values[f])]
    if missing:
        raise BenchError(f"trim reference: no value of {', '.join(missing)}")
    if abs(values["fe_trim_temp"] - T_CAL) > TEMP_READ_C:
        raise BenchError(f"the trim reference ran at {values['fe_trim_temp']:g} C, not {T_CAL:g} C")
    return values["fe_trim_vsample"]


def worst_current(points: dict[float, Point]) -> Point:
    """The point whose deselected current has the largest magnitude."""
    return max(points.values(), key=lambda p: abs(p.current_pa))


# figures

def figures(points: dict[float, Point], s: Setup, v27_trim: float) -> tuple[dict[str, float], dict, dict]:
    """The printed figures, the residual of every point after its own 27 C trim, and the residual of every
    point read with the trim at V_TRIM and the supply correction."""
    tc_v_per_c = s.tc_v_per_c
    line = fit([(t, points[float(t)].vsample_v) for t in FIT_TEMPS])
    res = dict(residuals([(p.temp_c, p.vsample_v) for p in points.values()], tc_v_per_c, T_CAL))
    pairs = [(p.temp_c, p.vsample_v) for p in points.values()]
    corrected = dict(supply_residuals(pairs, v27_trim, tc_v_per_c, s.sv_v_per_v, s.vdd))
    uncorrected = dict(supply_residuals(pairs, v27_trim, tc_v_per_c, 0.0, s.vdd))
    worst = worst_current(points)
    return {
        "slope_mv_per_c": line.slope * 1e3,
        "r2": line.r2,
        "nonlinearity_c": line.nonlinearity_c,
        "residual_c": max(abs(res[float(t)]) for t in FIT_TEMPS),
        "vsample_27_v": points[T_CAL].vsample_v,
        "deselected_current_pa": worst.current_pa,
        "residual_supply_c": max(abs(corrected[float(t)]) for t in FIT_TEMPS),
        "residual_no_correction_c": max(abs(uncorrected[float(t)]) for t in FIT_TEMPS),
        "supply_shift_27_v": points[T_CAL].vsample_v - v27_trim,
        "vsample_27_trim_v": v27_trim,
    }, res, corrected


def write_csv(path: Path, points: dict[float, Point], res: dict[float, float], corrected: dict[float, float]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["temp_c", "vsample_v", "deselected_current_pa", "residual_c", "residual_supply_c"])
        for t in sorted(points):
            p = points[t]
            w.writerow([f"{t:g}", f"{p.vsample_v:.9f}", f"{p.current_pa:.6g}", f"{res[t]:.6f}",
                        f"{corrected[t]:.6f}"])


# run

def run_ngspice(folder: Path, name: str, text: str) -> str:
    """Write the deck into FOLDER and run it in one single-threaded ngspice process; the log's text."""
    folder.mkdir(parents=True, exist_ok=True)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    with open(folder / f"{name}.log", "w") as log:
        try:
            rc = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env).returncode
        except OSError as e:
            raise BenchError(f"cannot start ngspice: {e}") from None
    text = (folder / f"{name}.log").read_text(errors="replace")
    if rc != 0:
        raise BenchError(f"ngspice exited {rc}; see {folder / (name + '.log')}")
    return text


def environment() -> dict[str, str]:
    need = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [k for k in need if not os.environ.get(k)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff sets them, or you set them by hand")
    return {k: os.environ[k] for k in need} | {"SIGNOFF_SEED": os.environ.get("SIGNOFF_SEED", "")}


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description="frontend bench for signoff: V_SENSOR over 0 to 100 C and 27 C, "
                                             "and the deselected current, at the corner in SIGNOFF_*")
    ap.add_argument("--rules", type=Path, default=None, help="rule table (default rules/sky130_hv.toml)")
    ap.add_argument("--cell", default=CELL, help=f"the frontend (default {CELL})")
    args = ap.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        try:
            vdd = float(env["SIGNOFF_VDD"])
            seed = int(env["SIGNOFF_SEED"] or SEED)
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} or SIGNOFF_SEED {env['SIGNOFF_SEED']!r} "
                             "is not a number") from None
        s = setup_of(vdd, args.rules, args.cell)
        header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
        if not header.is_file():
            raise BenchError(f"{header}: no such file")
        ports = subckt_ports(netlist, s.cell)
        t = timing(s)
        print(f"frontend: {s.cell} at {env['SIGNOFF_CORNER']}, VPWR {vdd:g} V, {len(TEMPS)} temperatures, "
              f"t_sample {s.t_sample_s * 1e6:g} us, maximum step {t['step'] * 1e9:g} ns, in {folder}")

        # simulate every temperature in one process
        start = time.monotonic()
        log = run_ngspice(folder, "frontend", deck(s, header, netlist, ports, env["SIGNOFF_CORNER"], seed))
        print(f"frontend: ngspice ran {len(TEMPS)} transients in {time.monotonic() - start:.1f} s")
        points = read_points(log)
        v27_trim = points[T_CAL].vsample_v if vdd == V_TRIM else read_trim(log)

        # check the run, then reduce it
        check_temperatures(points, s.tc_v_per_c)
        points, notes = settle(points)
        for note in notes:
            print(f"frontend: note: {note}")
        figs, res, corrected = figures(points, s, v27_trim)
        write_csv(folder / "frontend.csv", points, res, corrected)
    except (BenchError, RuleError, LinearityError, CalibrationError, OSError) as e:
        print(f"frontend: cannot run: {e}", file=sys.stderr)
        return 2
    for temp in sorted(points):
        p = points[temp]
        print(f"frontend: {temp:5g} C  vsample {p.vsample_v:.6f} V  deselected {p.current_pa:+.4f} pA  "
              f"residual {res[temp]:+.3f} C")
    print(f"frontend: worst deselected current at {worst_current(points).temp_c:g} C, stated TC "
          f"{s.tc_v_per_c * 1e3:g} mV/C, supply coefficient {s.sv_v_per_v:g} V/V, V27 trimmed at {V_TRIM:g} V "
          f"{v27_trim:.6f} V, table in {folder / 'frontend.csv'}")
    for name, value in figs.items():
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
