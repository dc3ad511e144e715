"""Characterisation decks."""
from __future__ import annotations

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

SUPPLY_PORTS = {"VPWR": "vpwr", "VPB": "vpwr", "VGND": "vgnd", "VNB": "vgnd"}

# Input edges start here, so that the operating point holds before the first edge
EDGE_START_S = 1e-10

# The output must end each window within this share of vdd of its rail
SETTLE_TOLERANCE = 0.01

# The window after an input ramp grows by 100 ns a pF of load, ten time constants of a 10 kOhm driver.
# The settle check fails the job where a weaker cell has not settled by its end.
SETTLE_BASE_S = 1e-9
SETTLE_S_PER_F = 1e5

# The window after an input ramp of a cell with no output, in which a frontend's inverter settles P1's
# gates. The tail check below fails the job where a cell has not settled by its end.
NO_OUTPUT_SETTLE_S = 1e-8

# The input charge over the last TAIL_SHARE of each window must stay within SETTLE_TOLERANCE of the
# charge over the whole window
TAIL_SHARE = 0.1

# Junction shunt conductance of the leakage operating points, and ngspice's default for the rest
LEAKAGE_GMIN = 1e-15
DEFAULT_GMIN = 1e-12

# Time step limits by count. A ramp holds at least this many steps and a whole tran at least
# TRAN_STEPS, so that the ramp's corners and the output's crossings are resolved at any slew.
RAMP_STEPS = 40
TRAN_STEPS = 2000


class CharacteriseError(RuntimeError):
    """A characterisation job that failed, with the reason."""


class DeckError(CharacteriseError):
    """A cell, netlist or grid that no deck can be written for."""


class FunctionError(DeckError):
    """A cell function that cannot be read."""


# ---- cell function ----------------------------------------------------------------------------

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]]*)|([01])\b|(.))")


def _tokens(text: str) -> list[str]:
    out = []
    pos = 0
    text = text.strip()
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        pos = m.end()
        tok = m.group(1) or m.group(2) or m.group(3)
        if m.group(3) and tok not in "!'&*|+^()":
            raise FunctionError(f"function {text!r}: unexpected {tok!r}")
        out.append(tok)
    return out


class Function:
    """A Liberty function of the inputs, read once and evaluated for any assignment.

    Precedence as in Liberty: inversion (! and '), then ^, then & (also * and a space), then | (also +).
    """

    def __init__(self, text: str, inputs: tuple[str, ...]):
        self.text = text
        self.inputs = tuple(inputs)
        self._toks = _tokens(text)
        if not self._toks:
            raise FunctionError(f"function {text!r}: empty")
        self._pos = 0
        self.tree = self._or()
        if self._pos != len(self._toks):
            raise FunctionError(f"function {text!r}: unexpected {self._toks[self._pos]!r}")
        missing = sorted(self.names(self.tree) - set(self.inputs))
        if missing:
            raise FunctionError(f"function {text!r}: {', '.join(missing)} is not an input")

    # parse
    def _peek(self) -> str | None:
        return self._toks[self._pos] if self._pos < len(self._toks) else None

    def _take(self) -> str:
        tok = self._peek()
        if tok is None:
            raise FunctionError(f"function {self.text!r}: ends too early")
        self._pos += 1
        return tok

    def _or(self):
        node = self._and()
        while self._peek() in ("|", "+"):
            self._take()
            node = ("|", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while True:
            tok = self._peek()
            if tok in ("&", "*"):
                self._take()
            elif tok is None or tok in ("|", "+", ")", "^", "'"):
                return node
            node = ("&", node, self._xor())

    def _xor(self):
        node = self._unary()
        while self._peek() == "^":
            self._take()
            node = ("^", node, self._unary())
        return node

    def _unary(self):
        tok = self._take()
        if tok == "!":
            node = ("!", self._unary())
        elif tok == "(":
            node = self._or()
            if self._take() != ")":
                raise FunctionError(f"function {self.text!r}: unbalanced parentheses")
        elif tok in ("0", "1"):
            node = ("const", int(tok))
        elif re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", tok):
            node = ("pin", tok)
        else:
            raise FunctionError(f"function {self.text!r}: unexpected {tok!r}")
        while self._peek() == "'":
            self._take()
            node = ("!", node)
        return node

    @classmethod
    def names(cls, node) -> set[str]:
        if node[0] == "pin":
            return {node[1]}
        if node[0] == "const":
            return set()
        return set().union(*(cls.names(n) for n in node[1:]))

    # evaluate
    def __call__(self, values: dict[str, int]) -> int:
        return self._eval(self.tree, values)

    def _eval(self, node, values) -> int:
        op = node[0]
        if op == "pin":
            return values[node[1]]
        if op == "const":
            return node[1]
        if op == "!":
            return 1 - self._eval(node[1], values)
        a, b = self._eval(node[1], values), self._eval(node[2], values)
        return {"&": a & b, "|": a | b, "^": a ^ b}[op]


# ---- arcs -------------------------------------------------------------------------------------

@dataclass(frozen=True)
class ArcState:
    """One sensitising side state of an arc. rise_out is the output edge that the input's rise gives."""
    side: tuple[tuple[str, int], ...]
    rise_out: str          # "rise" or "fall"

    @property
    def label(self) -> str:
        return " ".join(f"{p}={v}" for p, v in self.side)


@dataclass(frozen=True)
class Arc:
    pin: str
    related_pin: str
    sense: str
    states: tuple[ArcState, ...]


def arcs(inputs: tuple[str, ...], outputs: tuple[str, ...], function: str) -> list[Arc]:
    """Every arc of a single-output cell, with its sense and the side states that sensitise it."""
    if len(outputs) != 1:
        raise DeckError(f"{len(outputs)} outputs: the characteriser takes cells with one output or none")
    f = Function(function, inputs)
    out = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            low, high = f({**side, pin: 0}), f({**side, pin: 1})
            if low != high:
                states.append(ArcState(tuple(zip(others, bits)), "rise" if high else "fall"))
        if not states:
            raise DeckError(f"function {function!r}: input {pin} never toggles the output")
        edges = {s.rise_out for s in states}
        sense = "non_unate" if len(edges) == 2 else ("positive_unate" if edges == {"rise"} else "negative_unate")
        out.append(Arc(outputs[0], pin, sense, tuple(states)))
    return out


def input_vectors(inputs: tuple[str, ...]) -> list[tuple[tuple[str, int], ...]]:
    """Every assignment of the inputs, the first input as the most significant bit."""
    return [tuple(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def when(vector) -> str:
    """Liberty condition of one input vector, e.g. !A1&A2."""
    return "&".join(p if v else f"!{p}" for p, v in vector)


# ---- netlist ----------------------------------------------------------------------------------

def subckt_ports(netlist: Path, subckt: str) -> tuple[str, ...]:
    """Ports of SUBCKT in the order its .subckt line lists them, joining + continuation lines."""
    lines = []
    for raw in netlist.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return tuple(w for w in words[2:] if "=" not in w)
    raise DeckError(f"{netlist}: no .subckt {subckt}")


def node(port: str) -> str:
    return SUPPLY_PORTS.get(port.upper(), f"n_{port.lower()}")


def source(pin: str) -> str:
    return f"vin_{pin.lower()}"


# ---- decks ------------------------------------------------------------------------------------

# Per input edge (r, f): delay, output transition, charge through VPWR, charge through the input
# source, output voltage at the window's end
RESULT_KEYS = ("dr", "tr", "qr", "cr", "vr", "df", "tf", "qf", "cf", "vf")

# Per input edge of a cell with no output: charge through the input source over the window and over
# the window's tail
CAP_KEYS = ("cr", "zr", "cf", "zf")


def number(x: float) -> str:
    """A value as the deck writes it and ngspice echoes it back."""
    return f"{x:.6g}"


def _header(title: str, models: str, process: str, temp: float) -> list[str]:
    return [f"* {title}", f".lib {models} {process}", f".temp {number(temp)}"]


def model_load_deck(models: str, process: str, temp: float) -> str:
    """A deck that only loads the models and solves one operating point, to time the model load."""
    lines = _header("model load time", models, process, temp) + [
        "vtime n_time 0 dc 1",
        "rtime n_time 0 1k",
        ".control",
        "set num_threads=1",
        "op",
        'echo "MODELS_LOADED"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def _constant(src: str, level: float) -> str:
    return f"alter @{src}[pulse] = [ {number(level)} {number(level)} 0 1e-9 1e-9 1 2 ]"


def _leakage_lines(inputs: tuple[str, ...], vdd: float) -> list[str]:
    """Leakage at every input vector, solved at LEAKAGE_GMIN, and gmin back at the default after."""
    # ngspice's default gmin of 1e-12 S across every junction carries more current than a thick-oxide
    # device leaks at 25 C, so leakage is solved at LEAKAGE_GMIN and the transients at the default.
    lines = [f"option gmin={number(LEAKAGE_GMIN)}"]
    for k, vector in enumerate(input_vectors(inputs)):
        lines += [_constant(source(p), vdd * v) for p, v in vector]
        lines += ["op", f'echo "LEAK {k} i=$&i(vpwr)"', "set done = $curplot", "setplot $home",
                  "destroy $done"]
    lines.append(f"option gmin={number(DEFAULT_GMIN)}")
    return lines


def characterisation_deck(subckt: str, ports: tuple[str, ...], inputs: tuple[str, ...], output: str,
                          arc_list: list[Arc], netlist: Path, models: str, process: str, vdd: float,
                          temp: float, slews_s: list[float], loads_f: list[float]) -> str:
    """One ngspice deck for a cell at a corner: leakage at every input vector, then one tran for each
    arc state, input slew and load, holding an input rise and an input fall.

    Result lines:
        LEAK <vector index> i=<i(vpwr) in A>
        RESULT <state index> <slew> <load> key=value ... (keys in RESULT_KEYS)
        DONE
    """
    for port in ports:
        if port.upper() not in SUPPLY_PORTS and port not in inputs and port != output:
            raise DeckError(f"{subckt}: port {port} is neither an input, the output nor a supply")
    for pin in inputs + (output,):
        if pin not in ports:
            raise DeckError(f"{subckt}: pin {pin} is not a port of the netlist")
    mid, lo, hi = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    out_node = node(output)

    lines = _header(f"{subckt}: characterisation deck", models, process, temp)
    lines += [f".include {netlist}", f"vpwr vpwr 0 dc {number(vdd)}", "vgnd vgnd 0 dc 0"]
    lines += [f"{source(p)} {node(p)} 0 pulse(0 0 0 1e-9 1e-9 1 2)" for p in inputs]
    lines += [f"xdut {' '.join(node(p) for p in ports)} {subckt}", f"cload {out_node} 0 1e-15"]
    lines += [".control", "set num_threads=1", "set rndseed=1", "set numdgt=7"]
    saved = " ".join([f"v({node(p)})" for p in inputs] + [f"v({out_node})", "i(vpwr)"]
                     + [f"i({source(p)})" for p in inputs])
    lines += [f"save {saved}", "setplot new", "set home = $curplot"]

    # solve leakage at every input vector
    lines += _leakage_lines(inputs, vdd)

    # run every arc state over the grid
    slews = " ".join(number(s) for s in slews_s)
    loads = " ".join(number(c) for c in loads_f)
    states = [(arc, state) for arc in arc_list for state in arc.states]
    for k, (arc, state) in enumerate(states):
        src, in_node = source(arc.related_pin), node(arc.related_pin)
        edge_in_rise, edge_in_fall = state.rise_out, "fall" if state.rise_out == "rise" else "rise"
        lines.append(f"* state {k}: {arc.related_pin} to {output}, {state.label or 'no side inputs'}")
        lines += [_constant(source(p), vdd * v) for p, v in state.side]
        lines += [
            f"foreach s {slews}",
            f"  foreach l {loads}",
            "    setplot $home",
            "    let ramp = $s / 0.6",
            f"    let win = ramp + {number(SETTLE_BASE_S)} + $l * {number(SETTLE_S_PER_F)}",
            f"    let t0 = {number(EDGE_START_S)}",
            "    let t1 = t0 + win",
            "    let t2 = t1 + win",
            "    let tstop = t2 + t0",
            "    let width = win - ramp",
            "    let period = 4 * win",
            f"    let tmax = ramp / {RAMP_STEPS}",
            f"    if tmax > tstop / {TRAN_STEPS}",
            f"      let tmax = tstop / {TRAN_STEPS}",
            "    end",
            "    set ramp = $&ramp",
            "    set width = $&width",
            "    set period = $&period",
            "    set t0 = $&t0",
            "    set t1 = $&t1",
            "    set t2 = $&t2",
            "    set tstop = $&tstop",
            "    set tmax = $&tmax",
            "    alter cload = $l",
            f"    alter @{src}[pulse] = [ 0 {number(vdd)} $t0 $ramp $ramp $width $period ]",
            "    tran $tmax $tstop 0 $tmax",
            "    set sim = $curplot",
        ]
        for tag, edge_in, edge_out, start, stop in (("r", "rise", edge_in_rise, "$t0", "$t1"),
                                                    ("f", "fall", edge_in_fall, "$t1", "$t2")):
            first, second = (lo, hi) if edge_out == "rise" else (hi, lo)
            lines += [
                f"    meas tran d{tag} trig v({in_node}) val={number(mid)} {edge_in}=1 td={start}"
                f" targ v({out_node}) val={number(mid)} {edge_out}=1 td={start}",
                f"    meas tran t{tag} trig v({out_node}) val={number(first)} {edge_out}=1 td={start}"
                f" targ v({out_node}) val={number(second)} {edge_out}=1 td={start}",
                f"    meas tran q{tag} integ i(vpwr) from={start} to={stop}",
                f"    meas tran c{tag} integ i({src}) from={start} to={stop}",
                f"    meas tran v{tag} find v({out_node}) at={stop}",
            ]
        values = " ".join(f"{key}=$&{key}" for key in RESULT_KEYS)
        lines += [f'    echo "RESULT {k} $s $l {values}"', "    setplot $home", "    destroy $sim",
                  "  end", "end"]
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tie_deck(subckt: str, ports: tuple[str, ...], outputs: tuple[str, ...], netlist: Path, models: str,
             process: str, vdd: float, temp: float) -> str:
    """One ngspice deck for a cell with outputs and no inputs, such as a tie cell: the operating point with
    the outputs open, solved at LEAKAGE_GMIN, with the current from VPWR and the level of each output.

    Result lines:
        LEAK 0 i=<i(vpwr) in A>
        LEVEL <output> v=<volts>
        DONE
    """
    if not outputs:
        raise DeckError(f"{subckt}: a tie cell needs an output")
    for port in ports:
        if port.upper() not in SUPPLY_PORTS and port not in outputs:
            raise DeckError(f"{subckt}: port {port} is neither an output nor a supply")
    for pin in outputs:
        if pin not in ports:
            raise DeckError(f"{subckt}: pin {pin} is not a port of the netlist")

    lines = _header(f"{subckt}: characterisation deck, tie", models, process, temp)
    lines += [f".include {netlist}", f"vpwr vpwr 0 dc {number(vdd)}", "vgnd vgnd 0 dc 0"]
    lines += [f"xdut {' '.join(node(p) for p in ports)} {subckt}"]
    lines += [".control", "set num_threads=1", "set rndseed=1", "set numdgt=7"]
    lines += [f"save {' '.join(f'v({node(p)})' for p in outputs)} i(vpwr)"]

    # solve the operating point and read the supply current and each output's level
    lines += [f"option gmin={number(LEAKAGE_GMIN)}", "op", 'echo "LEAK 0 i=$&i(vpwr)"']
    for k, pin in enumerate(outputs):
        lines += [f"let level{k} = v({node(pin)})", f'echo "LEVEL {pin} v=$&level{k}"']
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


# An oscillator's input draws charge for as long as the ring runs, through the gate-drain capacitance of its
# devices. Its capacitance is the charge averaged over the second half of a window of OSCILLATOR_WINDOW_S
# after the edge, over many of the ring's periods, against the charge before the edge. The fall reads the
# charge OSCILLATOR_WINDOW_S / 4 after the falling edge, once the ring has stopped. The window holds over 100
# periods of both rings at tt and ss, and the tail checks fail a ring too slow for it.
OSCILLATOR_WINDOW_S = 2e-6
OSCILLATOR_STEPS = 20000
INTEGRATOR_F = 1e-12


def oscillator_timing(slew_s: float) -> dict[str, float]:
    """Edge times of an oscillator deck's tran: the rise at t0, the fall at t1 and the end at tstop."""
    ramp = slew_s / 0.6
    t0 = EDGE_START_S
    t1 = t0 + OSCILLATOR_WINDOW_S
    stop = t1 + OSCILLATOR_WINDOW_S / 4
    return {"ramp": ramp, "t0": t0, "t1": t1, "tstop": stop, "tmax": OSCILLATOR_WINDOW_S / OSCILLATOR_STEPS}


def oscillator_deck(subckt: str, ports: tuple[str, ...], inputs: tuple[str, ...], output: str, netlist: Path,
                    models: str, process: str, vdd: float, temp: float, slew_s: float,
                    supplies: tuple[tuple[str, float], ...] = ()) -> str:
    """One ngspice deck for a ring oscillator with one enable input: the leakage with the input low, then one
    tran of the input's rise, which starts the ring, and its fall, which stops it. SUPPLIES gives the
    level of each supply port other than VPWR, such as ro_ptat's LVPWR.

    The leakage line carries the current from VPWR that draws the power of all supplies together. An
    integrator holds the charge drawn through the input, and its CAP line gives the charges in the sign
    of the input source's own current, as a no-output deck's does.

    Result lines:
        LEAK 0 i=<A>
        CAP 0 cr=... zr=... cf=... zf=...
        DONE
    """
    if len(inputs) != 1:
        raise DeckError(f"{subckt}: an oscillator has one enable input, not {len(inputs)}")
    extra = dict(supplies)
    for port in ports:
        if port.upper() not in SUPPLY_PORTS and port not in inputs and port != output and port not in extra:
            raise DeckError(f"{subckt}: port {port} is neither the input, the output nor a supply")
    for pin in inputs + (output,) + tuple(extra):
        if pin not in ports:
            raise DeckError(f"{subckt}: pin {pin} is not a port of the netlist")
    (pin,) = inputs
    src, t = source(pin), oscillator_timing(slew_s)
    width = OSCILLATOR_WINDOW_S - t["ramp"]

    lines = _header(f"{subckt}: characterisation deck, oscillator", models, process, temp)
    lines += [f".include {netlist}", f"vpwr vpwr 0 dc {number(vdd)}", "vgnd vgnd 0 dc 0"]
    lines += [f"{source(p)} {node(p)} 0 dc {number(v)}" for p, v in extra.items()]
    lines += [f"{src} {node(pin)} 0 pulse(0 {number(vdd)} {number(t['t0'])} {number(t['ramp'])} "
              f"{number(t['ramp'])} {number(width)} {number(4 * OSCILLATOR_WINDOW_S)})"]
    lines += [f"xdut {' '.join(node(p) for p in ports)} {subckt}"]
    # A current-controlled source feeds the integrator, because a behavioural one makes the operating point
    # at the leakage gmin fail its gmin steps at ss
    lines += ["* the charge drawn through the input, on an integrator of 1 V a pC whose time constant of 1 s",
              "* gives it an operating point and leaks nothing over the run",
              f"fcharge n_charge 0 {src} 1", f"ccharge n_charge 0 {number(INTEGRATOR_F)}",
              f"rcharge n_charge 0 {number(1 / INTEGRATOR_F)}"]
    lines += [".control", "set num_threads=1", "set rndseed=1", "set numdgt=7"]
    saved = " ".join(["v(n_charge)", "i(vpwr)"] + [f"i({source(p)})" for p in extra])
    lines += [f"save {saved}"]

    # solve the leakage with the input low, every supply's power as VPWR's current
    share = "".join(f" + {number(v / vdd)} * i({source(p)})" for p, v in extra.items())
    lines += [f"option gmin={number(LEAKAGE_GMIN)}", "op", f"let current = i(vpwr){share}",
              'echo "LEAK 0 i=$&current"', f"option gmin={number(DEFAULT_GMIN)}"]

    # start the ring, stop it, and read the charge before, during and after
    t0, t1, w = t["t0"], t["t1"], OSCILLATOR_WINDOW_S
    lines += [f"tran {number(t['tmax'])} {number(t['tstop'])} 0 {number(t['tmax'])}",
              f"meas tran q_before find v(n_charge) at={number(t0)}",
              f"meas tran q_early avg v(n_charge) from={number(t0 + w / 2)} to={number(t0 + 3 * w / 4)}",
              f"meas tran q_late avg v(n_charge) from={number(t0 + 3 * w / 4)} to={number(t1)}",
              f"meas tran q_tail find v(n_charge) at={number(t1 + 0.9 * w / 4)}",
              f"meas tran q_after find v(n_charge) at={number(t['tstop'])}",
              f"let cr = (q_before - (q_early + q_late) / 2) * {number(INTEGRATOR_F)}",
              f"let zr = (q_early - q_late) * {number(INTEGRATOR_F)}",
              f"let cf = ((q_early + q_late) / 2 - q_after) * {number(INTEGRATOR_F)}",
              f"let zf = (q_tail - q_after) * {number(INTEGRATOR_F)}"]
    values = " ".join(f"{key}=$&{key}" for key in CAP_KEYS)
    lines += [f'echo "CAP 0 {values}"', 'echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def window_s(slew_s: float, load_f: float) -> float:
    """The window of one input edge: its ramp and the time the output takes to settle."""
    return slew_s / 0.6 + SETTLE_BASE_S + load_f * SETTLE_S_PER_F


def capacitance_runs(inputs: tuple[str, ...],
                     analog: tuple[str, ...] = ()) -> list[tuple[str, tuple[tuple[str, int], ...]]]:
    """Each input with each state of the other inputs, then each analog port with every input low, in the
    order of a no-output deck's CAP lines."""
    runs = []
    for pin in inputs:
        others = tuple(p for p in inputs if p != pin)
        runs += [(pin, side) for side in input_vectors(others)]
    runs += [(pin, tuple((p, 0) for p in inputs)) for pin in analog]
    return runs


def analog_node(pin: str, port: str) -> str:
    """Node of PORT in the instance that drives the analog port PIN."""
    if port == pin:
        return f"n_{pin.lower()}_driven"
    if port.upper() in SUPPLY_PORTS:
        return f"{SUPPLY_PORTS[port.upper()]}_{pin.lower()}"
    return f"n_{pin.lower()}_{port.lower()}"


def no_output_timing(slew_s: float) -> dict[str, float]:
    """Edge times of a no-output deck's tran: the rise at t0, the fall at t1, the end at tstop."""
    ramp = slew_s / 0.6
    win = ramp + NO_OUTPUT_SETTLE_S
    t0 = EDGE_START_S
    t1 = t0 + win
    t2 = t1 + win
    tmax = min(ramp / RAMP_STEPS, (t2 + t0) / TRAN_STEPS)
    return {"ramp": ramp, "win": win, "t0": t0, "t1": t1, "t2": t2, "tstop": t2 + t0, "tmax": tmax}


def no_output_deck(subckt: str, ports: tuple[str, ...], inputs: tuple[str, ...], analog: tuple[str, ...],
                   netlist: Path, models: str, process: str, vdd: float, temp: float, slew_s: float) -> str:
    """One ngspice deck for a cell with no output, such as a frontend: leakage at every input vector, then
    one tran for each input and state of the other inputs, holding an input rise and an input fall at
    SLEW_S, with the analog ports open. Each analog port then gets the same edges in a second instance
    of its own, on supplies of its own and with every input low.

    Result lines:
        LEAK <vector index> i=<i(vpwr) in A>
        CAP <run index> key=value ... (keys in CAP_KEYS, charges in C)
        DONE
    """
    if not inputs:
        raise DeckError(f"{subckt}: a cell with no output needs an input")
    for port in ports:
        if port.upper() not in SUPPLY_PORTS and port not in inputs and port not in analog:
            raise DeckError(f"{subckt}: port {port} is neither an input, an analog port nor a supply")
    for pin in inputs + analog:
        if pin not in ports:
            raise DeckError(f"{subckt}: pin {pin} is not a port of the netlist")
    t = no_output_timing(slew_s)

    lines = _header(f"{subckt}: characterisation deck, no output", models, process, temp)
    lines += [f".include {netlist}", f"vpwr vpwr 0 dc {number(vdd)}", "vgnd vgnd 0 dc 0"]
    lines += [f"{source(p)} {node(p)} 0 pulse(0 0 0 1e-9 1e-9 1 2)" for p in inputs]
    lines += [f"xdut {' '.join(node(p) for p in ports)} {subckt}"]

    # give each analog port an instance of its own, so that the leakage of xdut keeps its analog ports open
    # and VPWR's current is xdut's alone
    for pin in analog:
        suffix = pin.lower()
        lines += [f"vpwr_{suffix} vpwr_{suffix} 0 dc {number(vdd)}", f"vgnd_{suffix} vgnd_{suffix} 0 dc 0",
                  f"{source(pin)} {analog_node(pin, pin)} 0 pulse(0 0 0 1e-9 1e-9 1 2)"]
        wired = [f"vgnd_{suffix}" if p in inputs else analog_node(pin, p) for p in ports]
        lines.append(f"xanalog_{suffix} {' '.join(wired)} {subckt}")
    lines += [".control", "set num_threads=1", "set rndseed=1", "set numdgt=7"]
    saved = " ".join([f"v({node(p)})" for p in inputs] + ["i(vpwr)"]
                     + [f"i({source(p)})" for p in inputs + analog])
    lines += [f"save {saved}", "setplot new", "set home = $curplot"]

    # solve leakage at every input vector
    lines += _leakage_lines(inputs, vdd)

    # run each input's and analog port's rise and fall
    tail = TAIL_SHARE * t["win"]
    for k, (pin, side) in enumerate(capacitance_runs(inputs, analog)):
        src = source(pin)
        label = " ".join(f"{p}={v}" for p, v in side) or "no side inputs"
        lines.append(f"* run {k}: {pin}, {label}")
        if pin in inputs:
            lines += [_constant(source(p), vdd * v) for p, v in side]
        lines += [
            f"alter @{src}[pulse] = [ 0 {number(vdd)} {number(t['t0'])} {number(t['ramp'])} {number(t['ramp'])}"
            f" {number(t['win'] - t['ramp'])} {number(4 * t['win'])} ]",
            f"tran {number(t['tmax'])} {number(t['tstop'])} 0 {number(t['tmax'])}",
            "set sim = $curplot",
        ]
        for tag, start, stop in (("r", t["t0"], t["t1"]), ("f", t["t1"], t["t2"])):
            lines += [
                f"meas tran c{tag} integ i({src}) from={number(start)} to={number(stop)}",
                f"meas tran z{tag} integ i({src}) from={number(stop - tail)} to={number(stop)}",
            ]
        values = " ".join(f"{key}=$&{key}" for key in CAP_KEYS)
        lines += [f'echo "CAP {k} {values}"', "setplot $home", "destroy $sim", _constant(src, 0.0)]
    lines += ['echo "DONE"', ".endc", ".end"]
    return "\n".join(lines) + "\n"
