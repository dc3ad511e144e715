"""Cell characterisation with ngspice."""
from __future__ import annotations

import time
import tomllib
from dataclasses import asdict, dataclass
from pathlib import Path

from .. import kit_path
from .decks import (CharacteriseError, arcs, capacitance_runs, characterisation_deck, input_vectors, no_output_deck,
                    number, oscillator_deck, subckt_ports, tie_deck)
from .pool import model_load_seconds as _model_load_seconds
from .pool import run_ngspice, stamp
from .tables import (CAP_LOAD_F, THRESHOLDS, cap_point, no_output_tables, parse_log, parse_no_output_log,
                     parse_tie_log, tables, tie_tables)

__all__ = ["CellSpec", "Corner", "CharacteriseError", "SLEWS_NS", "LOADS_PF", "characterise_cell",
           "cell_stamp", "default_models", "load_corners", "model_load_seconds", "spec_of"]

# The grid is 7 input slews by 9 output loads in geometric steps of about 2.6. The loads span 0.5 fF,
# under any one gate input, to 1.01 pF, where an eight-finger output's transition at ss (about 8 x 150 fF
# for inv_1's 2.44 ns) still lies inside the slews. The slews span 20 ps, the fastest output edge at tt into
# 0.5 fF, to 3.2 ns, above inv_1's slowest output edge into 150 fF. Each output's max_capacitance in the
# Liberty is the largest load at which its transitions stay within 3.2 ns, so a weak cell is never asked
# to drive the heavy end of the grid. Pin capacitance is taken at the fourth point, 0.253 ns and 8.66 fF,
# and a cell with no output takes it at that slew.
SLEWS_NS = [0.02, 0.0466, 0.109, 0.253, 0.589, 1.37, 3.2]
LOADS_PF = [0.0005, 0.00129, 0.00335, 0.00866, 0.0224, 0.058, 0.15, 0.389, 1.01]


@dataclass(frozen=True)
class CellSpec:
    """A cell as the characteriser sees it. Supplies are the ports VPWR, VGND, VPB (tied to VPWR) and
    VNB (tied to VGND), and every other port is an input, an output or an analog port. A cell with no
    output, such as a frontend, gets pin capacitances and leakage only. A cell with outputs and no input,
    such as a tie cell, gets its one leakage state once each output is found at the rail its function
    names."""
    subckt: str
    ports: tuple[str, ...]       # in the order of the netlist's .subckt line
    inputs: tuple[str, ...]
    outputs: tuple[str, ...]
    function: str                # Liberty syntax, of the one output, "" with no output
    analog: tuple[str, ...] = ()
    functions: tuple[tuple[str, str], ...] = ()   # (output, function) of a tie cell's outputs
    kind: str = "logic"          # the registry's kind
    supplies: tuple[tuple[str, float], ...] = ()  # (port, volts) of each supply other than VPWR, as LVPWR


@dataclass(frozen=True)
class Corner:
    name: str
    process: str                 # the section of the kit's combined sky130.lib.spice
    vdd: float
    temp: float


def default_models() -> str:
    """The kit's combined model library under PDK_ROOT."""
    try:
        return str(kit_path("libs.tech", "combined", "sky130.lib.spice"))
    except RuntimeError as e:
        raise CharacteriseError(str(e)) from None


def load_corners(limits: Path) -> dict[str, Corner]:
    """Every [[corner]] of a sign-off limits file, by name."""
    try:
        data = tomllib.loads(limits.read_text())
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise CharacteriseError(f"{limits}: cannot read the corners ({e})") from e
    out = {}
    for c in data.get("corner", []):
        try:
            out[c["name"]] = Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
        except (KeyError, TypeError, ValueError) as e:
            raise CharacteriseError(f"{limits}: corner {c.get('name', '?')} lacks name, process, vdd or temp") from e
    if not out:
        raise CharacteriseError(f"{limits}: no [[corner]]")
    return out


def spec_of(circuit, subckt: str) -> CellSpec:
    """The CellSpec of a registry Circuit. LVPWR takes the rule table's lvpwr_v."""
    supplies = ()
    if "LVPWR" in circuit.ports:
        from ..rules import load
        supplies = (("LVPWR", load().ring("lvpwr_v")),)
    return CellSpec(subckt, tuple(circuit.ports), tuple(circuit.inputs), tuple(circuit.outputs), circuit.function,
                    tuple(circuit.analog), tuple(circuit.functions), circuit.kind, supplies)


def cell_stamp(spec: CellSpec, netlist: Path, corner: Corner, slews_ns: list[float], loads_pf: list[float],
               models: str) -> str:
    return stamp(netlist, asdict(corner), {"slews_ns": list(slews_ns), "loads_pf": list(loads_pf)}, models,
                 asdict(spec))


def model_load_seconds(corner: Corner, run_dir: Path, models: str | None = None) -> float:
    """Wall time of one ngspice process that loads the corner's models and solves an operating point."""
    return _model_load_seconds(models or default_models(), corner.process, corner.temp, run_dir)


def run_cell(spec: CellSpec, netlist_path: Path, corner: Corner, run_dir: Path, slews_ns: list[float],
             loads_pf: list[float], models: str) -> dict:
    """The result of one job, with no model load time in its run figures yet."""
    start = time.perf_counter()
    netlist = Path(netlist_path).resolve()
    if not netlist.is_file():
        raise CharacteriseError(f"{netlist}: no such netlist")
    if len(slews_ns) < 2 or len(loads_pf) < 2:
        raise CharacteriseError("the grid needs at least two slews and two loads")
    ports = subckt_ports(netlist, spec.subckt)
    if ports != tuple(spec.ports):
        raise CharacteriseError(f"{netlist}: .subckt {spec.subckt} lists ports {' '.join(ports)}, "
                                f"the cell's are {' '.join(spec.ports)}")
    result_stamp = cell_stamp(spec, netlist, corner, slews_ns, loads_pf, models)
    inputs = tuple(spec.inputs)
    slews_s = [s * 1e-9 for s in slews_ns]
    loads_f = [c * 1e-12 for c in loads_pf]
    tie = {}

    if spec.kind == "ring":
        # run the oscillator deck at the pin capacitance slew
        slew_s = slews_s[cap_point(slews_s, [CAP_LOAD_F])[0]]
        deck = oscillator_deck(spec.subckt, ports, inputs, spec.outputs[0], netlist, models, corner.process,
                               corner.vdd, corner.temp, slew_s, tuple(spec.supplies))
        log = run_ngspice(deck, Path(run_dir), "characterise", models)

        # read the enable's capacitance and the disabled leakage
        leak_a, runs = parse_no_output_log(log, 1, 1)
        pins, leakage = no_output_tables(inputs, leak_a, runs, corner.vdd)
        arcs_out = []
    elif spec.outputs and not inputs:
        # run the tie deck
        deck = tie_deck(spec.subckt, ports, tuple(spec.outputs), netlist, models, corner.process, corner.vdd,
                        corner.temp)
        log = run_ngspice(deck, Path(run_dir), "characterise", models)

        # read the supply current and check each output at its rail
        current, levels = parse_tie_log(log, tuple(spec.outputs))
        leakage = tie_tables(tuple(spec.outputs), dict(spec.functions), current, levels, corner.vdd)
        pins, arcs_out = {}, []
        tie = {"output_levels_v": levels, "vpwr_current_a": current}
    elif spec.outputs:
        # write and run the one deck
        arc_list = arcs(inputs, tuple(spec.outputs), spec.function)
        deck = characterisation_deck(spec.subckt, ports, inputs, spec.outputs[0], arc_list, netlist,
                                     models, corner.process, corner.vdd, corner.temp, slews_s, loads_f)
        log = run_ngspice(deck, Path(run_dir), "characterise", models)

        # read the results and pick the slowest side states
        n_states = sum(len(a.states) for a in arc_list)
        leak_a, results = parse_log(log, n_states, [number(s) for s in slews_s], [number(c) for c in loads_f],
                                    len(input_vectors(inputs)))
        arcs_out, pins, leakage = tables(arc_list, inputs, leak_a, results, corner.vdd, slews_s, loads_f)
    else:
        # run the no-output deck at the pin capacitance slew
        slew_s = slews_s[cap_point(slews_s, [CAP_LOAD_F])[0]]
        analog = tuple(spec.analog)
        deck = no_output_deck(spec.subckt, ports, inputs, analog, netlist, models, corner.process, corner.vdd,
                              corner.temp, slew_s)
        log = run_ngspice(deck, Path(run_dir), "characterise", models)

        # read the capacitances and leakage
        leak_a, runs = parse_no_output_log(log, len(capacitance_runs(inputs, analog)), len(input_vectors(inputs)))
        pins, leakage = no_output_tables(inputs, leak_a, runs, corner.vdd, analog)
        arcs_out = []
    return {
        "cell": spec.subckt,
        "corner": corner.name,
        "process": corner.process,
        "vdd": corner.vdd,
        "temp": corner.temp,
        "stamp": result_stamp,
        "thresholds": dict(THRESHOLDS),
        "index_slew_ns": list(slews_ns),
        "index_load_pf": list(loads_pf),
        "pins": pins,
        "arcs": arcs_out,
        "leakage": leakage,
        **tie,
        **({"supplies": dict(spec.supplies)} if spec.supplies else {}),
        "run": {"ngspice_processes": 1, "wall_s": round(time.perf_counter() - start, 2)},
    }


def characterise_cell(spec: CellSpec, netlist_path: Path, corner: Corner, run_dir: Path,
                      slews_ns: list[float] = SLEWS_NS, loads_pf: list[float] = LOADS_PF, *,
                      models: str | None = None, model_load_s: float | None = None) -> dict:
    """Characterise one cell at one corner in one ngspice process run in RUN_DIR.

    MODEL_LOAD_S goes into the result's run figures. Where it is not given, a second ngspice process
    measures it in RUN_DIR/model_load. To avoid that cost for several cells at one corner, you time it
    once with model_load_seconds() and pass it.
    """
    models = models or default_models()
    result = run_cell(spec, netlist_path, corner, run_dir, slews_ns, loads_pf, models)
    if model_load_s is None:
        model_load_s = model_load_seconds(corner, Path(run_dir) / "model_load", models)
        result["run"]["ngspice_processes"] += 1
    result["run"]["model_load_s"] = round(model_load_s, 2)
    return result
