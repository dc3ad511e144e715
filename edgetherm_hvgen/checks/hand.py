"""Hand check comparisons."""
from __future__ import annotations

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..write.verilog import SPECIFY_POINT
from ..libread import Group, LibertyError, read

# Bounds of the Liberty against the hand figures. Each one is tight enough that a value twice or half as
# large, or the other edge's value, fails.
#
# Delay and transition come from the same netlist, models and input ramp, so only the time step and the
# interpolation of a crossing separate the two simulations.
DELAY_REL = 0.03
DELAY_ABS_NS = 0.002
# Leakage is a DC operating point of the same netlist at the same gmin, so only solver tolerance separates
# the two.
LEAKAGE_REL = 0.05
# Internal energy is the supply's energy less the load's C vdd^2, so a 1 % error in the integrated charge
# becomes several percent of the difference when the output rises.
ENERGY_REL = 0.10
# Pin capacitance is judged as the ratio Liberty / (Cox W L of the pin's gates).
# benches/hand/inv_1_pin_cap.py works out the terms that place the ratio in this band. The band is narrower
# than a factor of 2 (1.6 / 1.0), so a doubled or halved Liberty value falls outside it.
CAP_BAND = (1.0, 1.6)

EPSILON_0 = 8.8541878128e-12  # F/m

# figure name: (kind, unit)
FIGURES = {
    "cell_rise": ("delay", "ns"),
    "cell_fall": ("delay", "ns"),
    "rise_transition": ("delay", "ns"),
    "fall_transition": ("delay", "ns"),
    "rise_power": ("energy", "pJ"),
    "fall_power": ("energy", "pJ"),
    "leakage_a0": ("leakage", "nW"),
    "leakage_a1": ("leakage", "nW"),
    "rise_capacitance": ("capacitance", "pF"),
    "fall_capacitance": ("capacitance", "pF"),
}
# Pairs whose values must differ by more than both bounds, so that a swap of the two fails
PAIRS = (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition"), ("rise_power", "fall_power"),
         ("leakage_a0", "leakage_a1"))
LEAKAGE_WHEN = {"leakage_a0": "!A", "leakage_a1": "A"}

RESULT = re.compile(r"^RESULT\s+(\w+)\s+(\S+)\s*$")
NGSPICE_ERROR = re.compile(r"^\s*error\b|failed!", re.I)


class HandError(ValueError):
    """An input that cannot be read or a run that did not give its figures."""


@dataclass(frozen=True)
class Row:
    name: str
    text: str
    ok: bool

    def line(self) -> str:
        return f"hand: {self.name:<17} {self.text}  {'ok' if self.ok else 'FAIL'}"


def _fmt(v: float) -> str:
    return f"{v:.6g}"


def bound_of(name: str, hand: float) -> float:
    """The largest allowed |Liberty - hand| of a delay, leakage or energy figure."""
    kind = FIGURES[name][0]
    if kind == "delay":
        return max(DELAY_REL * abs(hand), DELAY_ABS_NS)
    if kind == "leakage":
        return LEAKAGE_REL * abs(hand)
    if kind == "energy":
        return ENERGY_REL * abs(hand)
    raise HandError(f"{name}: a capacitance is judged by its ratio, not a difference")


def _bound_text(name: str) -> str:
    kind = FIGURES[name][0]
    if kind == "delay":
        return f"{DELAY_REL * 100:g} % or {DELAY_ABS_NS:g} ns"
    if kind == "leakage":
        return f"{LEAKAGE_REL * 100:g} %"
    if kind == "energy":
        return f"{ENERGY_REL * 100:g} %"
    return f"ratio {CAP_BAND[0]:g} to {CAP_BAND[1]:g}"


def judge(name: str, hand: float, liberty: float) -> Row:
    """One figure against its bound."""
    if name not in FIGURES:
        raise HandError(f"no bound for figure {name!r}")
    for what, v in (("hand", hand), ("Liberty", liberty)):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise HandError(f"{name}: {what} value {v!r} is not a finite number")
    kind, unit = FIGURES[name]
    head = f"hand {_fmt(hand)} {unit}  liberty {_fmt(liberty)} {unit}"
    if hand == 0:
        return Row(name, f"{head}  the hand value is zero, so nothing is judged", False)
    if kind == "capacitance":
        ratio = liberty / hand
        ok = CAP_BAND[0] <= ratio <= CAP_BAND[1]
        return Row(name, f"{head}  ratio {ratio:.4f}  bound {_bound_text(name)}", ok)
    diff = liberty - hand
    ok = abs(diff) <= bound_of(name, hand)
    return Row(name, f"{head}  diff {diff:+.4g} {unit} ({diff / abs(hand) * 100:+.2f} %)  bound {_bound_text(name)}",
               ok)


def separation(hand: dict[str, float]) -> list[Row]:
    """Rise and fall (and the two leakage states) must differ by more than both bounds, so a swap fails."""
    rows = []
    for a, b in PAIRS:
        gap = abs(hand[a] - hand[b])
        need = bound_of(a, hand[a]) + bound_of(b, hand[b])
        rows.append(Row(f"{a}/{b}", f"hand values differ by {gap:.4g} {FIGURES[a][1]}, a swap needs more than "
                                    f"{need:.4g}", gap > need))
    return rows


def compare(hand: dict[str, float], liberty: dict[str, float]) -> list[Row]:
    """Every figure, then the swap separation. A missing figure on either side cannot run."""
    for side, values in (("hand", hand), ("Liberty", liberty)):
        missing = [n for n in FIGURES if n not in values]
        if missing:
            raise HandError(f"no {side} value of {', '.join(missing)}")
    return [judge(n, hand[n], liberty[n]) for n in FIGURES] + separation(hand)


# ngspice output

def read_results(text: str, names: tuple[str, ...] | list[str]) -> dict[str, float]:
    """The "RESULT name value" lines of an ngspice log, exactly NAMES, each once and a finite number.

    Any ngspice error line or failed measure makes the whole log unreadable.
    """
    found: dict[str, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        if NGSPICE_ERROR.search(line):
            raise HandError(f"line {n}: ngspice reports {line.strip()!r}")
        if not line.startswith("RESULT"):
            continue
        m = RESULT.match(line)
        if not m:
            raise HandError(f"line {n}: cannot read {line.strip()!r}")
        name, text_value = m.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise HandError(f"line {n}: {name} = {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise HandError(f"line {n}: {name} = {text_value} is not finite")
        if name not in names:
            raise HandError(f"line {n}: unexpected result {name}")
        if name in found:
            raise HandError(f"line {n}: {name} twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise HandError(f"no result line for {', '.join(missing)}")
    return found


def check_levels(results: dict[str, float], vdd: float, low: tuple[str, ...], high: tuple[str, ...]) -> None:
    """Outputs that must have settled within 1 % of vdd of their rail."""
    for name in low:
        if not abs(results[name]) <= 0.01 * vdd:
            raise HandError(f"{name} = {results[name]} V, not settled at 0 V")
    for name in high:
        if not abs(results[name] - vdd) <= 0.01 * vdd:
            raise HandError(f"{name} = {results[name]} V, not settled at {vdd} V")


# Liberty

def load_liberty(path: Path) -> Group:
    try:
        return read(path)
    except LibertyError as e:
        raise HandError(str(e)) from None


def table_point(lib: Group) -> tuple[float, float]:
    """Input slew (ns) and load (pF) at SPECIFY_POINT of the delay template."""
    try:
        t = lib.one("lu_table_template", "delay_template")
        i, j = SPECIFY_POINT
        idx1, idx2 = t.index(1), t.index(2)
    except LibertyError as e:
        raise HandError(str(e)) from None
    if i >= len(idx1) or j >= len(idx2):
        raise HandError(f"delay_template is {len(idx1)} x {len(idx2)}, with no point [{i}][{j}]")
    return idx1[i], idx2[j]


def _entry(group: Group, kind: str, point: tuple[float, float], where: str) -> float:
    try:
        t = group.one(kind)
        rows = t.values()
    except LibertyError as e:
        raise HandError(f"{where}: {e}") from None
    i, j = SPECIFY_POINT
    if i >= len(rows) or j >= len(rows[i]):
        raise HandError(f"{where}: {kind} has no entry [{i}][{j}]")
    for n, want in ((1, point[0]), (2, point[1])):
        if f"index_{n}" in t.complex:
            try:
                idx = t.index(n)
            except LibertyError as e:
                raise HandError(f"{where}: {e}") from None
            at = i if n == 1 else j
            if at >= len(idx) or not math.isclose(idx[at], want, rel_tol=1e-9):
                raise HandError(f"{where}: {kind} index_{n} does not hold {want} at [{at}]")
    return rows[i][j]


def _one_related(pin: Group, kind: str, related: str, where: str) -> Group:
    found = [g for g in pin.sub(kind) if g.attrs.get("related_pin") == related]
    if len(found) != 1:
        raise HandError(f"{where}: {len(found)} {kind} groups from {related}, expected one")
    return found[0]


def leakage_states(c: Group, cell: str, states: dict[str, str]) -> dict[str, float]:
    """The leakage_power value of each `when` in STATES (figure name: when), one group each."""
    leak = {}
    for g in c.sub("leakage_power"):
        when = re.sub(r"\s", "", g.attrs.get("when", ""))
        if when in leak:
            raise HandError(f"{cell}: two leakage_power groups when {when!r}")
        try:
            leak[when] = float(g.attrs["value"])
        except (KeyError, ValueError):
            raise HandError(f"{cell}: leakage_power when {when!r} has no numeric value") from None
    values = {}
    for name, when in states.items():
        if when not in leak:
            raise HandError(f"{cell}: no leakage_power when {when!r}")
        values[name] = leak[when]
    return values


def corner_of(limits: Path, name: str) -> dict:
    """The [[corner]] NAME of a limits file."""
    corners = {c["name"]: c for c in tomllib.loads(limits.read_text()).get("corner", [])}
    if name not in corners:
        raise HandError(f"{limits}: no corner {name}")
    return corners[name]


def liberty_figures(lib: Group, cell: str, pin: str = "A", out: str = "Y") -> dict[str, float]:
    """The Liberty's figures of CELL at SPECIFY_POINT, named as in FIGURES."""
    point = table_point(lib)
    try:
        c = lib.one("cell", cell)
        p_in, p_out = c.one("pin", pin), c.one("pin", out)
    except LibertyError as e:
        raise HandError(str(e)) from None
    where = f"{cell} {pin} -> {out}"
    timing = _one_related(p_out, "timing", pin, where)
    power = _one_related(p_out, "internal_power", pin, where)
    values = {k: _entry(timing, k, point, where)
              for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    values |= {k: _entry(power, k, point, where) for k in ("rise_power", "fall_power")}
    values |= leakage_states(c, cell, LEAKAGE_WHEN)
    for name in ("rise_capacitance", "fall_capacitance"):
        try:
            values[name] = float(p_in.attrs[name])
        except (KeyError, ValueError):
            raise HandError(f"{cell}: pin {pin} has no numeric {name}") from None
    return values


# extracted netlist and kit models

def _logical_lines(path: Path) -> list[tuple[int, str]]:
    """Lines with '+' continuations joined, each with its first line number; comments dropped."""
    if not path.is_file():
        raise HandError(f"{path}: no such file")
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise HandError(f"{path}:{n}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((n, line))
    return out


def _subckt_body(path: Path, name: str) -> tuple[list[str], list[str]]:
    lines = _logical_lines(path)
    for k, (_, line) in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [w for w in words[2:] if "=" not in w]
            body = []
            for _, inner in lines[k + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise HandError(f"{path}: subckt {name} has no .ends")
    raise HandError(f"{path}: no subckt {name}")


PARAM = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)")


def subckt_ports(netlist: Path, subckt: str) -> list[str]:
    return _subckt_body(netlist, subckt)[0]


def gate_devices(netlist: Path, subckt: str, pin: str) -> list[dict]:
    """Devices of SUBCKT whose gate is PIN: name, model, w_um, l_um (W times any m)."""
    _, body = _subckt_body(netlist, subckt)
    found = []
    for line in body:
        words = line.split()
        if words[0][0].upper() != "X" or len(words) < 6 or words[2] != pin:
            continue
        params = dict(PARAM.findall(line))
        try:
            w, l = float(params["w"]), float(params["l"])
            m = float(params.get("m", params.get("mult", "1")))
        except (KeyError, ValueError):
            raise HandError(f"{netlist}: {words[0]} has no numeric w and l") from None
        found.append({"name": words[0], "model": words[5], "w_um": w * m, "l_um": l})
    if not found:
        raise HandError(f"{netlist}: no device of {subckt} has its gate on {pin}")
    return found


def wire_caps(netlist: Path, subckt: str, pin: str) -> dict[str, float]:
    """Extracted capacitors on PIN, in F, by the other node."""
    _, body = _subckt_body(netlist, subckt)
    caps: dict[str, float] = {}
    for line in body:
        words = line.split()
        if words[0][0].upper() != "C" or len(words) < 4 or pin not in words[1:3]:
            continue
        other = words[2] if words[1] == pin else words[1]
        try:
            caps[other] = caps.get(other, 0.0) + float(words[3])
        except ValueError:
            raise HandError(f"{netlist}: {words[0]} value {words[3]!r} is not a number") from None
    return caps


def model_oxide(models: Path, device: str, l_um: float, w_um: float) -> dict:
    """toxe (m) and epsrox of the model bin that DEVICE uses at L and W, from the kit's model file.

    The device is a subckt whose M line names a binned model; the bin is the .model BASE.N whose lmin <= L <
    lmax and wmin <= W < wmax, compared in whole nm.
    """
    _, body = _subckt_body(models, device)
    base = None
    for line in body:
        words = line.split()
        if words[0][0].upper() == "M" and len(words) > 5:
            base = words[5]
    if base is None:
        raise HandError(f"{models}: subckt {device} has no M line")
    l_nm, w_nm = round(l_um * 1000), round(w_um * 1000)
    bins = []
    for n, line in _logical_lines(models):
        words = line.split()
        if words[0].lower() != ".model" or len(words) < 3 or not words[1].startswith(base + "."):
            continue
        p = {k.lower(): v for k, v in PARAM.findall(line)}
        try:
            lo_l, hi_l = round(float(p["lmin"]) * 1e9), round(float(p["lmax"]) * 1e9)
            lo_w, hi_w = round(float(p["wmin"]) * 1e9), round(float(p["wmax"]) * 1e9)
        except (KeyError, ValueError):
            raise HandError(f"{models}:{n}: {words[1]} has no numeric lmin, lmax, wmin and wmax") from None
        if lo_l <= l_nm < hi_l and lo_w <= w_nm < hi_w:
            bins.append((n, words[1], p))
    if len(bins) != 1:
        raise HandError(f"{models}: {len(bins)} bins of {base} hold L {l_um} um, W {w_um} um, expected one")
    n, name, p = bins[0]
    try:
        toxe, epsrox = float(p["toxe"]), float(p.get("epsrox", "3.9"))
    except (KeyError, ValueError):
        raise HandError(f"{models}:{n}: {name} has no numeric toxe") from None
    if not (0 < toxe < 1e-6):
        raise HandError(f"{models}:{n}: {name} toxe {toxe} m is not an oxide thickness")
    return {"model": name, "line": n, "toxe": toxe, "epsrox": epsrox}


def gate_oxide_cap(models: Path, netlist: Path, subckt: str, pin: str) -> tuple[float, list[str]]:
    """Cox W L summed over the gates on PIN, in pF, and one line of working per device."""
    total, lines = 0.0, []
    for d in gate_devices(netlist, subckt, pin):
        ox = model_oxide(models, d["model"], d["l_um"], d["w_um"])
        cox = ox["epsrox"] * EPSILON_0 / ox["toxe"] * 1e3    # F/m2 to fF/um2
        c = cox * d["w_um"] * d["l_um"] * 1e-3               # fF to pF
        total += c
        lines.append(f"{d['name']} {d['model']}: toxe {ox['toxe']:g} m, epsrox {ox['epsrox']:g} "
                     f"({models.name} line {ox['line']}, .model {ox['model']}), Cox {cox:.4f} fF/um2, "
                     f"W {d['w_um']:g} um x L {d['l_um']:g} um, {c * 1e3:.4f} fF")
    return total, lines


# max_capacitance

def max_capacitance_point(lib: Group, cell: str, pin: str = "Y") -> tuple[float, float | None, float]:
    """The pin's max_capacitance, the next load of the delay template after it (None at the top) and the
    template's top slew, in pF and ns. A max_capacitance off the template's loads cannot be judged."""
    try:
        t = lib.one("lu_table_template", "delay_template")
        slews, loads = t.index(1), t.index(2)
        value = float(lib.one("cell", cell).one("pin", pin).attrs["max_capacitance"])
    except (LibertyError, KeyError, ValueError) as e:
        raise HandError(f"{cell}: no numeric max_capacitance of pin {pin} or no delay template ({e})") from None
    hits = [k for k, load in enumerate(loads) if math.isclose(load, value, rel_tol=1e-9)]
    if len(hits) != 1:
        raise HandError(f"{cell}: max_capacitance {value} pF is not one load of the delay template {loads}")
    k = hits[0]
    return value, (loads[k + 1] if k + 1 < len(loads) else None), max(slews)


def max_capacitance_rows(top_slew: float, limit: float, next_load: float | None,
                         transitions: dict[float, tuple[float, float]]) -> list[Row]:
    """At the top input slew, the slower output edge must lie within the top slew at the Liberty's
    max_capacitance and past it at the next load of the grid, if there is one. TRANSITIONS holds the hand
    deck's (rise, fall) transition in ns at each load in pF."""
    rows = []
    for load, want_within in ((limit, True), (next_load, False)):
        if load is None:
            continue
        if load not in transitions:
            raise HandError(f"no hand transition at {load} pF")
        worst = max(transitions[load])
        within = worst <= top_slew
        sense = "within" if want_within else "past"
        rows.append(Row(f"max_cap {load:g} pF", f"slower edge {worst:.4g} ns from a {top_slew:g} ns input, "
                                                 f"must lie {sense} {top_slew:g} ns", within == want_within))
    return rows
