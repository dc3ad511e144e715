#!/usr/bin/env python3
"""Ring oscillator bench.

    python benches/ring.py --cell edgetherm_hv__ro_ctat          signoff's command bench, with SIGNOFF_* set
    python benches/ring.py pair CTAT_CSV PTAT_CSV                F_CTAT / F_PTAT of two tables of one corner
"""
from __future__ import annotations

import argparse
import csv
import importlib.util
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from edgetherm_hvgen.analysis.ring import (DIRECTION, REPORTED, TEMPS, Point, RingError, figures,  # noqa: E402
                                           least_step, pair_ratios)
from edgetherm_hvgen.rules import RuleError, load  # noqa: E402

# the netlist reader, the ngspice runner and signoff's environment are the frontend bench's own
spec = importlib.util.spec_from_file_location("frontend_bench", ROOT / "benches" / "frontend.py")
frontend = importlib.util.module_from_spec(spec)
sys.modules[spec.name] = frontend
spec.loader.exec_module(frontend)
BenchError, ERROR = frontend.BenchError, frontend.ERROR
subckt_ports, run_ngspice, environment = frontend.subckt_ports, frontend.run_ngspice, frontend.environment

CELLS = ("edgetherm_hv__ro_ctat", "edgetherm_hv__ro_ptat")
# fixture node of each port of either cell
PORT_NODES = {"EN": "en", "OUT": "out", "VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd",
              "LVPWR": "lvpwr"}
# EN rises at T_EN with an edge of EDGE, after the operating point of the disabled ring
T_EN_S = 1e-9
EDGE_S = 1e-10
# The time step is a fixed fraction of the ring's period, so that a run costs the same number of steps at
# any frequency. A run reads the last CYCLES periods of OUT after at least SETTLE more, and lasts the time
# OUT took to start at the run before and SETTLE + CYCLES + SPARE periods.
STEPS = 200
SETTLE = 3
CYCLES = 8
SPARE = 3
# Each temperature starts from the period of the one before. A run with under two edges of OUT is run
# again with four times the period. A run with too few edges to read is run again past its last edge,
# because a ring on a low LVPWR at -40 C takes many slow periods to start. A run whose period lies outside
# the band around its estimate is run again past its first edge read with the period it read, so that the
# step of the run that counts lies within the band's share of period / STEPS. TRIES bounds the runs of one
# temperature.
TRIES = 6
BAND = (0.8, 1.25)
# first period estimate of each cell, near its period at tt and 27 C
ESTIMATE_S = {"edgetherm_hv__ro_ctat": 2e-9, "edgetherm_hv__ro_ptat": 40e-9}
TEMP_READ_C = 1e-6
SEED = 1
FIELDS = ("period", "out_low", "out_high", "temp_read", "rises", "tries")
@dataclass(frozen=True)
class Setup:
    cell: str
    vdd: float
    lvpwr: float | None
    load_f: float
    estimate_s: float
    temps: tuple = TEMPS
    tries: int = TRIES


def setup_of(cell: str, vdd: float, rules_path: Path | None = None, lvpwr: float | None = None) -> Setup:
    """The bench's constants for CELL at VPWR VDD. ro_ptat's LVPWR is the rule table's lvpwr_v unless
    LVPWR is given, as the LVPWR sweep gives it."""
    if cell not in CELLS:
        raise BenchError(f"{cell} is not one of {', '.join(CELLS)}")
    r = load(rules_path)
    low = None
    if cell.endswith("ro_ptat"):
        low = r.ring("lvpwr_v") if lvpwr is None else lvpwr
    return Setup(cell, vdd, low, r.ring("out_load_ff") * 1e-15, ESTIMATE_S[cell])


def short(cell: str) -> str:
    return cell.removeprefix("edgetherm_hv__")


# netlist

def instance(ports: list[str], s: Setup) -> str:
    """The cell's instance line, each port on its fixture node by name. ro_ptat alone has LVPWR."""
    want = [p for p in PORT_NODES if p != "LVPWR" or s.lvpwr is not None]
    upper = [p.upper() for p in ports]
    if sorted(upper) != sorted(want):
        raise BenchError(f"{s.cell} has ports {' '.join(ports)}, the bench connects exactly {' '.join(want)}")
    return f"xdut {' '.join(PORT_NODES[p] for p in upper)} {s.cell}"


# deck

def g(x: float) -> str:
    return f"{x:.9g}"


def deck(s: Setup, header: str, ports: list[str], corner: str, seed: int = SEED) -> str:
    """One ngspice deck that runs every temperature in turn, each from the period of the one before.

    HEADER holds the lines that bring in the models and the cell, as signoff's header and netlist or as a
    .lib line of the kit's models and the netlist. Each point prints its period, OUT's lowest and highest
    level over the periods read, the simulator's temperature, the rising edges counted and the runs it
    took."""
    mid = s.vdd / 2
    need = SETTLE + 1 + CYCLES
    loop = " ".join(f"{t:g}" for t in s.temps)
    low = "" if s.lvpwr is None else f"vlvpwr lvpwr 0 dc {g(s.lvpwr)}\n"
    return f"""* ring bench of {s.cell} at {corner}, written by benches/ring.py
{header}

* supplies, and EN rising after the disabled ring's operating point
vpwr vpwr 0 dc {g(s.vdd)}
vgnd vgnd 0 dc 0
{low}ven en 0 pwl(0 0 {g(T_EN_S)} 0 {g(T_EN_S + EDGE_S)} {g(s.vdd)})
{instance(ports, s)}
cload out 0 {g(s.load_f)}
* the simulator's temperature, read back at every point
btemp tread 0 v=temper

.control
set num_threads=1
set rndseed={seed}
set numdgt=12
set period = {g(s.estimate_s)}
set up = 0
foreach t {loop}
  option temp=$t
  set tries = 0
  set done = 0
  repeat {s.tries}
    if $done = 0
      let runs = $tries + 1
      set tries = "$&runs"
      let step = $period / {STEPS}
      let stop = {g(T_EN_S)} + $up + $period * {SETTLE + CYCLES + SPARE}
      set step = "$&step"
      set stop = "$&stop"
      tran $step $stop 0 $step

      * count OUT's rising edges before measuring, so that no measure fails
      let above = pos(v(out) - {g(mid)})
      let n = length(above)
      let rises = floor(mean(pos(above[1,n - 1] - above[0,n - 2])) * (n - 1) + 0.5)
      if rises < 2
        let longer = $period * 4
        set period = "$&longer"
      else
        meas tran t_up when v(out)={g(mid)} rise=1
        set last = "$&rises"
        meas tran t_seen when v(out)={g(mid)} rise=$last
        if rises < {need}
          * run on past the last edge seen, with the mean period of the edges seen where it is longer
          set up = "$&t_seen"
          let mean = (t_seen - t_up) / (rises - 1)
          if mean > $period
            set period = "$&mean"
          end
        else
          let k = rises - {CYCLES}
          set first = "$&k"
          meas tran t_first when v(out)={g(mid)} rise=$first
          let t_last = t_seen
          let measured = (t_last - t_first) / {CYCLES}
          let share = measured / $period
          set period = "$&measured"
          set up = "$&t_first"
          if share > {BAND[0]}
            if share < {BAND[1]}
              set done = 1
              set up = "$&t_up"
            end
          end
        end
      end
      if $done = 1
        set from = "$&t_first"
        set to = "$&t_last"
        meas tran out_low min v(out) from=$from to=$to
        meas tran out_high max v(out) from=$from to=$to
        meas tran temp_read find v(tread) at=$to
        let tries = $tries
        echo POINT $t
        print measured out_low out_high temp_read rises tries
        echo ENDPOINT
      end
      destroy all
    end
  end
end
echo DONE
.endc
.end
"""


# log

def read_points(text: str, temps: tuple = TEMPS,
                partial: bool = False) -> dict[float, tuple[Point, dict[str, float]]]:
    """Each temperature's point and its run figures from the log; an error, a garbled line or a gap stops
    it. With PARTIAL, as the LVPWR sweep reads a ring that may not run, a temperature with no point is
    left out."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"ngspice: {errors[0][:200]}" + (f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""))
    points: dict[float, tuple[Point, dict[str, float]]] = {}
    current, values, done = None, {}, False
    names = {"measured": "period", "out_low": "out_low", "out_high": "out_high", "temp_read": "temp_read",
             "rises": "rises", "tries": "tries"}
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
            missing = [f for f in FIELDS if f not in values]
            if missing:
                raise BenchError(f"{current:g} C: no value of {', '.join(missing)}")
            if values["period"] <= 0:
                raise BenchError(f"{current:g} C: period {values['period']:g} s is not positive")
            point = Point(current, 1 / values["period"], values["out_low"], values["out_high"])
            points[current] = (point, values)
            current = None
        elif words[:1] == ["DONE"]:
            done = True
        elif current is not None and len(words) == 3 and words[1] == "=" and words[0].lower() in names:
            try:
                v = float(words[2])
            except ValueError:
                raise BenchError(f"{current:g} C: {words[0]} = {words[2]} is not a number") from None
            if not math.isfinite(v):
                raise BenchError(f"{current:g} C: {words[0]} is {words[2]}")
            values[names[words[0].lower()]] = v
    if not done:
        raise BenchError("the run stopped before its last point")
    if partial:
        return points
    want = {float(t) for t in temps}
    if set(points) != want:
        missing = sorted(want - set(points))
        raise BenchError(f"points at {sorted(points)} C, expected {sorted(want)} C"
                         + (f"; {', '.join(f'{t:g}' for t in missing)} C found too few edges of OUT"
                            if missing else ""))
    return points


def check_run(points: dict[float, tuple[Point, dict[str, float]]]) -> None:
    """Every point ran at its own temperature and read CYCLES whole periods."""
    for t, (_, values) in points.items():
        if abs(values["temp_read"] - t) > TEMP_READ_C:
            raise BenchError(f"the point at {t:g} C ran at {values['temp_read']:g} C")
        if values["rises"] < SETTLE + 1 + CYCLES:
            raise BenchError(f"the point at {t:g} C counted {values['rises']:g} rising edges of OUT, under "
                             f"{SETTLE + 1 + CYCLES}")


def write_csv(path: Path, points: dict[float, tuple[Point, dict[str, float]]]) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(["temp_c", "freq_mhz", "out_low_v", "out_high_v", "runs"])
        for t in sorted(points):
            p, values = points[t]
            w.writerow([f"{t:g}", f"{p.freq_hz / 1e6:.9g}", f"{p.out_low_v:.6f}", f"{p.out_high_v:.6f}",
                        f"{values['tries']:g}"])


def read_csv(path: Path) -> dict[float, float]:
    """Frequency in Hz at each temperature of a table that the bench wrote."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    out = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"temp_c", "freq_mhz"} <= set(reader.fieldnames):
            raise BenchError(f"{path}: no header with temp_c and freq_mhz")
        for k, row in enumerate(reader, 2):
            try:
                t, f_mhz = float(row["temp_c"]), float(row["freq_mhz"])
            except (TypeError, ValueError):
                raise BenchError(f"{path}: line {k} is not two numbers") from None
            if t in out or not (math.isfinite(f_mhz) and f_mhz > 0):
                raise BenchError(f"{path}: line {k} repeats {t:g} C or holds no positive frequency")
            out[t] = f_mhz * 1e6
    if not out:
        raise BenchError(f"{path}: no rows")
    return out


# run

def bench(cell: str, rules: Path | None) -> int:
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        try:
            vdd = float(env["SIGNOFF_VDD"])
            seed = int(env["SIGNOFF_SEED"] or SEED)
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD {env['SIGNOFF_VDD']!r} or SIGNOFF_SEED {env['SIGNOFF_SEED']!r} "
                             "is not a number") from None
        s = setup_of(cell, vdd, rules)
        header, netlist = Path(env["SIGNOFF_HEADER"]).resolve(), Path(env["SIGNOFF_NETLIST"]).resolve()
        if not header.is_file():
            raise BenchError(f"{header}: no such file")
        ports = subckt_ports(netlist, s.cell)
        supply = "" if s.lvpwr is None else f", LVPWR {s.lvpwr:g} V"
        print(f"ring: {s.cell} at {env['SIGNOFF_CORNER']}, VPWR {vdd:g} V{supply}, {len(s.temps)} temperatures, "
              f"step period / {STEPS}, {CYCLES} periods read after {SETTLE}, in {folder}")

        # simulate every temperature in one process
        start = time.monotonic()
        text = deck(s, f".include {header}\n.include {netlist}", ports, env["SIGNOFF_CORNER"], seed)
        log = run_ngspice(folder, "ring", text)
        points = read_points(log, s.temps)
        runs = sum(values["tries"] for _, values in points.values())
        print(f"ring: ngspice ran {runs:g} transients for {len(points)} temperatures in "
              f"{time.monotonic() - start:.1f} s")

        # check the run, then reduce it
        check_run(points)
        plain = {t: p for t, (p, _) in points.items()}
        figs = figures(plain, DIRECTION[short(s.cell)], vdd, s.temps)
        write_csv(folder / "ring.csv", points)
    except (BenchError, RuleError, RingError, OSError) as e:
        print(f"ring: cannot run: {e}", file=sys.stderr)
        return 2
    for t in sorted(plain):
        p = plain[t]
        print(f"ring: {t:5g} C  {p.freq_hz / 1e6:10.4f} MHz  OUT {p.out_low_v:+.3f} to {p.out_high_v:.3f} V  "
              f"runs {points[t][1]['tries']:g}")
    a, b, pct = least_step(plain, DIRECTION[short(s.cell)])
    way = "falls" if DIRECTION[short(s.cell)] < 0 else "rises"
    print(f"ring: F {way} over every step, least from {a:g} to {b:g} C by {pct:+.3f} %, reported at "
          f"{', '.join(f'{t:g}' for t in REPORTED)} C, table in {folder / 'ring.csv'}")
    for name, value in figs.items():
        print(f"{name} = {value:.8g}")
    return 0


def pair(ctat: Path, ptat: Path) -> int:
    try:
        ratios = pair_ratios(read_csv(ctat), read_csv(ptat))
    except (BenchError, RingError) as e:
        print(f"ring: cannot pair: {e}", file=sys.stderr)
        return 2
    for t, ratio in ratios.items():
        print(f"ring: {t:5g} C  F_CTAT / F_PTAT {ratio:.6f}")
    temps = sorted(ratios)
    falling = all(ratios[b] < ratios[a] for a, b in zip(temps, temps[1:]))
    print(f"ring: the ratio {'falls' if falling else 'does not fall'} over every step")
    for t in REPORTED:
        if t in ratios:
            print(f"ratio_{'n' if t < 0 else ''}{abs(t):g} = {ratios[t]:.8g}")
    return 0 if falling else 1


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["pair"]:
        ap = argparse.ArgumentParser(prog="ring.py pair", description="F_CTAT / F_PTAT at each temperature of "
                                     "two tables of one corner that the bench wrote")
        ap.add_argument("ctat", type=Path)
        ap.add_argument("ptat", type=Path)
        args = ap.parse_args(argv[1:])
        return pair(args.ctat, args.ptat)
    ap = argparse.ArgumentParser(description="ring bench for signoff: the frequency of OUT over -40 to 100 C "
                                             "and its swing, at the corner in SIGNOFF_*")
    ap.add_argument("--rules", type=Path, default=None, help="rule table (default rules/sky130_hv.toml)")
    ap.add_argument("--cell", required=True, choices=CELLS)
    args = ap.parse_args(argv)
    return bench(args.cell, args.rules)


if __name__ == "__main__":
    sys.exit(main())
