"""Characterisation results and tables."""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

from .decks import (CAP_KEYS, RESULT_KEYS, SETTLE_TOLERANCE, Arc, CharacteriseError, Function, capacitance_runs,
                    input_vectors, when, window_s)

THRESHOLDS = {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80, "slew_derate": 1.0}

# A tie cell's current from VPWR at or under this is read as no leakage. Once a tie settles, every channel
# and junction of its devices sits at zero bias and the kit's models give them no gate current, so ngspice
# returns only the rounding of the operating point, from -6e-17 A to 6e-17 A for conb_1 at the three
# corners. The floor lies well above that and well under the 9e-15 A of inv_1 with A high, the smallest
# leakage of the other cells.
TIE_LEAKAGE_FLOOR_A = 1e-15

# Significant digits kept in the JSON, as many as ngspice prints
DIGITS = 6

# Pin capacitance is read at the grid point nearest this slew and load, on a log scale. In the library's
# grid it is the point of the Verilog specify delays.
CAP_SLEW_S = 0.253e-9
CAP_LOAD_F = 8.66e-15


def cap_point(slews_s: list[float], loads_f: list[float]) -> tuple[int, int]:
    """Slew and load index of the grid point nearest (CAP_SLEW_S, CAP_LOAD_F)."""
    def nearest(values: list[float], target: float) -> int:
        return min(range(len(values)), key=lambda k: abs(math.log(values[k] / target)))
    return nearest(slews_s, CAP_SLEW_S), nearest(loads_f, CAP_LOAD_F)


_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def _value(text: str, where: str) -> float:
    if not _NUMBER.fullmatch(text):
        raise CharacteriseError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise CharacteriseError(f"{where}: {text!r} is not finite")
    return value


def _values(keys: tuple[str, ...], words: list[str], where: str) -> dict[str, float]:
    """The key=value words of a result line, in the order of KEYS."""
    values = {}
    for key, word in zip(keys, words):
        name, _, text = word.partition("=")
        if name != key:
            raise CharacteriseError(f"{where}: expected {key}=, read {word!r}")
        values[key] = _value(text, f"{where}, {key}")
    return values


def _read_log(log: str, tag: str, n_vectors: int, read_line) -> tuple[list[float], bool]:
    """Read the LEAK lines and the DONE line of a deck's log, and pass each TAG line to READ_LINE.

    Returns the leakage current of each input vector in A and whether DONE came.
    """
    leak: dict[int, float] = {}
    done = False
    for n, line in enumerate(log.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("LEAK", tag, "DONE"):
            continue
        where = f"log line {n}"
        if words[0] == "DONE":
            done = True
        elif words[0] == "LEAK":
            if len(words) != 3 or not words[2].startswith("i=") or not words[1].isdigit():
                raise CharacteriseError(f"{where}: garbled leakage line {line.strip()!r}")
            k = int(words[1])
            if k >= n_vectors or k in leak:
                raise CharacteriseError(f"{where}: unexpected leakage vector {k}")
            leak[k] = _value(words[2][2:], where)
        else:
            read_line(words, line, where)

    # check every leakage line came
    missing = [k for k in range(n_vectors) if k not in leak]
    if missing:
        raise CharacteriseError(f"no leakage line for input vector {missing[0]} ({len(missing)} missing)")
    return [leak[k] for k in range(n_vectors)], done


def _check_done(done: bool) -> None:
    if not done:
        raise CharacteriseError("the deck did not reach its end (no DONE line)")


def parse_log(log: str, n_states: int, slews: list[str], loads: list[str], n_vectors: int):
    """Read the LEAK and RESULT lines of a deck's log.

    Returns (leakage current of each input vector in A, {(state, slew index, load index): {key: value}}).
    A missing, repeated, garbled or non-numeric line raises CharacteriseError, so no point is ever
    taken as zero or skipped.
    """
    results: dict[tuple[int, int, int], dict[str, float]] = {}

    def read_line(words: list[str], line: str, where: str) -> None:
        if len(words) != 4 + len(RESULT_KEYS) or not words[1].isdigit():
            raise CharacteriseError(f"{where}: garbled result line {line.strip()!r}")
        k = int(words[1])
        if k >= n_states or words[2] not in slews or words[3] not in loads:
            raise CharacteriseError(f"{where}: result for an unknown point {' '.join(words[1:4])}")
        point = (k, slews.index(words[2]), loads.index(words[3]))
        if point in results:
            raise CharacteriseError(f"{where}: second result for point {' '.join(words[1:4])}")
        results[point] = _values(RESULT_KEYS, words[4:], where)

    leak, done = _read_log(log, "RESULT", n_vectors, read_line)

    # check every result line came
    missing = [(k, i, j) for k in range(n_states) for i in range(len(slews)) for j in range(len(loads))
               if (k, i, j) not in results]
    if missing:
        k, i, j = missing[0]
        raise CharacteriseError(f"no result line for state {k}, slew {slews[i]}, load {loads[j]} "
                                f"({len(missing)} of {n_states * len(slews) * len(loads)} missing)")
    _check_done(done)
    return leak, results


def parse_no_output_log(log: str, n_runs: int, n_vectors: int):
    """Read the LEAK and CAP lines of a no-output deck's log.

    Returns (leakage current of each input vector in A, [{key: charge in C} of each run]). A missing,
    repeated, garbled or non-numeric line raises CharacteriseError, as in parse_log.
    """
    runs: dict[int, dict[str, float]] = {}

    def read_line(words: list[str], line: str, where: str) -> None:
        if len(words) != 2 + len(CAP_KEYS) or not words[1].isdigit():
            raise CharacteriseError(f"{where}: garbled capacitance line {line.strip()!r}")
        k = int(words[1])
        if k >= n_runs or k in runs:
            raise CharacteriseError(f"{where}: unexpected capacitance run {k}")
        runs[k] = _values(CAP_KEYS, words[2:], where)

    leak, done = _read_log(log, "CAP", n_vectors, read_line)

    # check every capacitance line came
    missing = [k for k in range(n_runs) if k not in runs]
    if missing:
        raise CharacteriseError(f"no capacitance line for run {missing[0]} ({len(missing)} of {n_runs} missing)")
    _check_done(done)
    return leak, [runs[k] for k in range(n_runs)]


def parse_tie_log(log: str, outputs: tuple[str, ...]):
    """Read the LEAK and LEVEL lines of a tie deck's log.

    Returns (the current of VPWR's source in A, {output: volts}). A missing, repeated, garbled or non-numeric
    line raises CharacteriseError, as in parse_log.
    """
    levels: dict[str, float] = {}

    def read_line(words: list[str], line: str, where: str) -> None:
        if len(words) != 3 or not words[2].startswith("v="):
            raise CharacteriseError(f"{where}: garbled level line {line.strip()!r}")
        if words[1] not in outputs or words[1] in levels:
            raise CharacteriseError(f"{where}: unexpected level of {words[1]}")
        levels[words[1]] = _value(words[2][2:], f"{where}, {words[1]}")

    (current,), done = _read_log(log, "LEVEL", 1, read_line)

    # check every output's level came
    missing = [pin for pin in outputs if pin not in levels]
    if missing:
        raise CharacteriseError(f"no level line for output {', '.join(missing)}")
    _check_done(done)
    return current, levels


def tie_tables(outputs: tuple[str, ...], functions: dict[str, str], current_a: float, levels: dict[str, float],
               vdd: float) -> list:
    """The one leakage state of a tie cell in the JSON's units, once each output is found at its rail."""
    for pin in outputs:
        if pin not in functions:
            raise CharacteriseError(f"output {pin} has no function")
        target = vdd * Function(functions[pin], ())({})
        if abs(levels[pin] - target) > SETTLE_TOLERANCE * vdd:
            raise CharacteriseError(f"output {pin} is at {levels[pin]:.4g} V at the operating point, not within "
                                    f"{SETTLE_TOLERANCE:.0%} of vdd of {target:.4g} V")
    power = 0.0 if abs(current_a) <= TIE_LEAKAGE_FLOOR_A else _round(-current_a * vdd * 1e9)
    return [{"when": "", "power_nw": power}]


def worst(candidates: list[dict]) -> dict:
    """The candidate with the slowest delay; the first one where delays tie."""
    if not candidates:
        raise CharacteriseError("no side state to pick the slowest from")
    best = candidates[0]
    for c in candidates[1:]:
        if c["delay"] > best["delay"]:
            best = c
    return best


def _round(x: float) -> float:
    return float(f"{x:.{DIGITS}g}")


def _edge(values: dict, tag: str, slew_s: float, load_f: float, vdd: float, out_rises: bool,
          leak_power_w: float) -> dict:
    """Delay, transition and internal energy of one output edge, in s and J."""
    window = window_s(slew_s, load_f)
    energy = vdd * -values[f"q{tag}"] - leak_power_w * window
    if out_rises:
        energy -= load_f * vdd * vdd
    return {"delay": values[f"d{tag}"], "transition": values[f"t{tag}"], "energy": energy}


def check_settled(values: dict, tag: str, target: float, vdd: float, where: str) -> None:
    """Fail where the output has not reached its rail by the end of the window."""
    if abs(values[f"v{tag}"] - target) > SETTLE_TOLERANCE * vdd:
        raise CharacteriseError(f"{where}: the output is at {values[f'v{tag}']:.4g} V at the end of the window, "
                                f"not within {SETTLE_TOLERANCE:.0%} of vdd of {target:.4g} V")


def tables(arc_list: list[Arc], inputs: tuple[str, ...], leak_a: list[float],
           results: dict, vdd: float, slews_s: list[float], loads_f: list[float]) -> tuple[list, dict, list]:
    """Arcs, pin capacitances and leakage in the JSON's units, the slowest side state taken entry by entry."""
    vectors = input_vectors(inputs)
    leak_w = {v: -i * vdd for v, i in zip(vectors, leak_a)}
    mid = cap_point(slews_s, loads_f)
    caps: dict[str, dict[str, float]] = {}
    arcs_out = []
    k = 0
    for arc in arc_list:
        tables_of = {key: [[0.0] * len(loads_f) for _ in slews_s]
                     for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition",
                                 "rise_energy_pj", "fall_energy_pj")}
        per_state = []
        for state in arc.states:
            per_state.append((k, state))
            k += 1
        # pick each entry's slowest side state, once every output has settled
        for i, slew in enumerate(slews_s):
            for j, load in enumerate(loads_f):
                edges = {"rise": [], "fall": []}
                for index, state in per_state:
                    values = results[(index, i, j)]
                    side = dict(state.side)
                    for tag, level in (("r", 1), ("f", 0)):
                        out_rises = (state.rise_out == "rise") == (level == 1)
                        out_edge = "rise" if out_rises else "fall"
                        where = f"{arc.related_pin} {'rise' if level else 'fall'}, state {state.label or '-'}, " \
                                f"slew {slew * 1e9:.4g} ns, load {load * 1e12:.4g} pF"
                        check_settled(values, tag, vdd if out_rises else 0.0, vdd, where)
                        after = tuple((p, level if p == arc.related_pin else side[p]) for p in inputs)
                        edges[out_edge].append(_edge(values, tag, slew, load, vdd, out_rises, leak_w[after]))
                for out_edge in ("rise", "fall"):
                    pick = worst(edges[out_edge])
                    tables_of[f"cell_{out_edge}"][i][j] = _round(pick["delay"] * 1e9)
                    tables_of[f"{out_edge}_transition"][i][j] = _round(pick["transition"] * 1e9)
                    tables_of[f"{out_edge}_energy_pj"][i][j] = _round(pick["energy"] * 1e12)

        # take the pin capacitance at its grid point, the largest over the side states
        pin = caps.setdefault(arc.related_pin, {"rise_capacitance_pf": -math.inf, "fall_capacitance_pf": -math.inf})
        for index, _ in per_state:
            values = results[(index, *mid)]
            pin["rise_capacitance_pf"] = max(pin["rise_capacitance_pf"], _round(-values["cr"] / vdd * 1e12))
            pin["fall_capacitance_pf"] = max(pin["fall_capacitance_pf"], _round(values["cf"] / vdd * 1e12))
        arcs_out.append({"pin": arc.pin, "related_pin": arc.related_pin, "sense": arc.sense,
                         "side_states": [s.label for s in arc.states], **tables_of})
    leakage = [{"when": when(v), "power_nw": _round(leak_w[v] * 1e9)} for v in vectors]
    return arcs_out, caps, leakage


def check_tail(charge: float, tail: float, where: str) -> None:
    """Fail where the input still draws charge at the end of its window."""
    if abs(tail) > SETTLE_TOLERANCE * abs(charge):
        raise CharacteriseError(f"{where}: {abs(tail):.4g} C of {abs(charge):.4g} C flows in the window's tail, "
                                f"more than {SETTLE_TOLERANCE:.0%}, so the cell has not settled")


def no_output_tables(inputs: tuple[str, ...], leak_a: list[float], runs: list[dict], vdd: float,
                     analog: tuple[str, ...] = ()) -> tuple[dict, list]:
    """Pin capacitances and leakage in the JSON's units. An input's capacitance is the largest over the
    other inputs' states."""
    caps: dict[str, dict[str, float]] = {}
    for (pin, side), values in zip(capacitance_runs(inputs, analog), runs, strict=True):
        label = " ".join(f"{p}={v}" for p, v in side) or "no side inputs"
        entry = caps.setdefault(pin, {"rise_capacitance_pf": -math.inf, "fall_capacitance_pf": -math.inf})
        for tag, edge, sign in (("r", "rise", -1), ("f", "fall", 1)):
            where = f"{pin} {edge}, {label}"
            check_tail(values[f"c{tag}"], values[f"z{tag}"], where)
            cap = _round(sign * values[f"c{tag}"] / vdd * 1e12)
            if cap <= 0:
                raise CharacteriseError(f"{where}: capacitance {cap:.4g} pF is not positive")
            entry[f"{edge}_capacitance_pf"] = max(entry[f"{edge}_capacitance_pf"], cap)
    vectors = input_vectors(inputs)
    leakage = [{"when": when(v), "power_nw": _round(-i * vdd * 1e9)} for v, i in zip(vectors, leak_a)]
    return caps, leakage


def write_json(path: Path, data: dict) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, sort_keys=True) + "\n")


def read_result(path: Path) -> dict | None:
    """An existing result, or None where there is none or it cannot be read."""
    try:
        data = json.loads(path.read_text())
    except (OSError, ValueError):
        return None
    return data if isinstance(data, dict) else None
