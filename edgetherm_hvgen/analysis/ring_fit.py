"""Ring pair temperature fit."""
from __future__ import annotations

import csv
import math
from dataclasses import dataclass
from pathlib import Path

COLUMNS = ("corner", "temp_c", "f_ctat_hz", "f_ptat_hz")
# Newton-Raphson on P(T) = 0 starts in the middle of the range and must move by less than STOP_C within
# MAX_ITERATIONS steps. Each step of a well-fitted pair shrinks the error by orders of magnitude, so a run
# that needs more is a fit that has no root in the range.
START_C = 30.0
STOP_C = 1e-4
MAX_ITERATIONS = 20
# T is scaled by 100 C inside the fits, so that the normal equations of a cubic stay well conditioned
SCALE_C = 100.0


class RingFitError(ValueError):
    """A table, a fit or a solve that gives no temperature."""


@dataclass(frozen=True)
class Part:
    """One part's measured frequencies over temperature."""
    corner: str
    temps: tuple[float, ...]
    f_ctat: tuple[float, ...]
    f_ptat: tuple[float, ...]

    def at(self, temp: float) -> tuple[float, float]:
        if temp not in self.temps:
            raise RingFitError(f"{self.corner}: no point at {temp:g} C")
        i = self.temps.index(temp)
        return self.f_ctat[i], self.f_ptat[i]


@dataclass(frozen=True)
class Method:
    """The choices of a fit: its order, the characterised slow and fast parts, the ring whose frequency at
    the first calibration temperature places a part between them, the calibration temperatures, the counter
    width N, and whether a part is placed by its frequency, as the paper does, or by its logarithm."""
    order: int
    slow: str
    fast: str
    selector: str          # "ctat" or "ptat"
    calibration_c: tuple[float, float]
    counter_bits: int
    interpolation: str = "linear"   # "linear" or "log"


# polynomials

def solve_linear(matrix: list[list[float]], rhs: list[float]) -> list[float]:
    """Gaussian elimination with partial pivoting."""
    n = len(rhs)
    m = [row[:] + [rhs[i]] for i, row in enumerate(matrix)]
    for col in range(n):
        pivot = max(range(col, n), key=lambda r: abs(m[r][col]))
        if abs(m[pivot][col]) < 1e-300:
            raise RingFitError("the fit's equations are singular")
        m[col], m[pivot] = m[pivot], m[col]
        for r in range(col + 1, n):
            f = m[r][col] / m[col][col]
            for c in range(col, n + 1):
                m[r][c] -= f * m[col][c]
    x = [0.0] * n
    for r in range(n - 1, -1, -1):
        x[r] = (m[r][n] - sum(m[r][c] * x[c] for c in range(r + 1, n))) / m[r][r]
    return x


def fit(temps: tuple[float, ...], values: tuple[float, ...], order: int) -> list[float]:
    """Least-squares coefficients c_0..c_order of sum c_k x^k, with x = T / SCALE_C."""
    if len(temps) <= order:
        raise RingFitError(f"{len(temps)} points cannot fit order {order}")
    xs = [t / SCALE_C for t in temps]
    matrix = [[sum(x ** (i + j) for x in xs) for j in range(order + 1)] for i in range(order + 1)]
    rhs = [sum(v * x ** i for x, v in zip(xs, values)) for i in range(order + 1)]
    return solve_linear(matrix, rhs)


def value(coeffs: list[float], temp: float) -> float:
    x = temp / SCALE_C
    return sum(c * x ** k for k, c in enumerate(coeffs))


def slope(coeffs: list[float], temp: float) -> float:
    """d/dT of the polynomial, per C."""
    x = temp / SCALE_C
    return sum(k * c * x ** (k - 1) for k, c in enumerate(coeffs) if k) / SCALE_C


# calibration

def higher(slow: Part, fast: Part, part: Part, m: Method) -> tuple[list[float], list[float]]:
    """The coefficients of order 2 and up of PART's CTAT and PTAT fits, interpolated linearly between the
    characterised parts by the selecting ring's frequency at the first calibration temperature."""
    fits = {}
    for p in (slow, fast):
        fits[p.corner] = (fit(p.temps, p.f_ctat, m.order), fit(p.temps, p.f_ptat, m.order))
    pick = 0 if m.selector == "ctat" else 1
    t1 = m.calibration_c[0]
    f_slow, f_fast, f_part = slow.at(t1)[pick], fast.at(t1)[pick], part.at(t1)[pick]
    if f_fast == f_slow:
        raise RingFitError(f"the characterised parts {slow.corner} and {fast.corner} run at one frequency")
    if m.interpolation == "linear":
        w = (f_part - f_slow) / (f_fast - f_slow)
    elif m.interpolation == "log":
        w = math.log(f_part / f_slow) / math.log(f_fast / f_slow)
    else:
        raise RingFitError(f"interpolation {m.interpolation!r} is not linear or log")
    out = []
    for ring in (0, 1):
        s, f = fits[slow.corner][ring], fits[fast.corner][ring]
        out.append([s[k] + w * (f[k] - s[k]) for k in range(2, m.order + 1)])
    return out[0], out[1]


def calibrate(part: Part, high: list[float], m: Method, ring: int) -> list[float]:
    """c_0 and c_1 of one ring from its frequencies at the two calibration temperatures, with HIGH fixed."""
    t1, t2 = m.calibration_c
    if t1 == t2:
        raise RingFitError("the two calibration temperatures are equal")
    rows, rhs = [], []
    for t in (t1, t2):
        f = part.at(t)[ring]
        x = t / SCALE_C
        rows.append([1.0, x])
        rhs.append(f - sum(h * x ** (k + 2) for k, h in enumerate(high)))
    return solve_linear(rows, rhs) + high


def code_of(f_ctat: float, f_ptat: float, bits: int) -> int:
    """The result code, (2^N - 1) F_CTAT / F_PTAT counted down to a whole number."""
    if f_ptat <= 0 or f_ctat <= 0:
        raise RingFitError(f"frequencies {f_ctat:g} and {f_ptat:g} Hz must be positive")
    return math.floor((2 ** bits - 1) * f_ctat / f_ptat)


def solve(a: list[float], b: list[float], code: int, bits: int) -> float:
    """T where P(T) = A(T) - code / (2^N - 1) B(T) = 0, by Newton-Raphson from START_C."""
    r = code / (2 ** bits - 1)
    t = START_C
    for _ in range(MAX_ITERATIONS):
        p = value(a, t) - r * value(b, t)
        d = slope(a, t) - r * slope(b, t)
        if d == 0 or not math.isfinite(d):
            raise RingFitError(f"P'(T) is {d} at {t:g} C, so Newton cannot go on")
        step = p / d
        t -= step
        if not math.isfinite(t):
            raise RingFitError("Newton left the real numbers")
        if abs(step) < STOP_C:
            return t
    raise RingFitError(f"Newton did not converge within {MAX_ITERATIONS} steps (last step {step:.3g} C)")


def errors(part: Part, slow: Part, fast: Part, m: Method) -> dict[float, float]:
    """T_corrected - T at every temperature of PART, after its own two-point calibration."""
    if m.order not in (1, 2, 3):
        raise RingFitError(f"order {m.order} is not 1, 2 or 3")
    high_a, high_b = higher(slow, fast, part, m) if m.order > 1 else ([], [])
    a = calibrate(part, high_a, m, 0)
    b = calibrate(part, high_b, m, 1)
    out = {}
    for t, fc, fp in zip(part.temps, part.f_ctat, part.f_ptat):
        out[t] = solve(a, b, code_of(fc, fp, m.counter_bits), m.counter_bits) - t
    return out


@dataclass(frozen=True)
class Worst:
    corner: str
    temp_c: float
    error_c: float


def worst(per_corner: dict[str, dict[float, float]]) -> tuple[Worst, Worst]:
    """The most negative and the most positive error over every corner and temperature."""
    flat = [Worst(c, t, e) for c, errs in per_corner.items() for t, e in errs.items()]
    if not flat:
        raise RingFitError("no errors to judge")
    return min(flat, key=lambda w: w.error_c), max(flat, key=lambda w: w.error_c)


# tables

def read_table(path: Path) -> dict[str, Part]:
    """Every corner's part from a table of corner, temp_c, f_ctat_hz and f_ptat_hz."""
    path = Path(path)
    if not path.is_file():
        raise RingFitError(f"{path}: no such file")
    rows: dict[str, list[tuple[float, float, float]]] = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        missing = [c for c in COLUMNS if c not in (reader.fieldnames or [])]
        if missing:
            raise RingFitError(f"{path}: no column {', '.join(missing)}")
        for n, raw in enumerate(reader, 2):
            if None in raw or any(raw[c] is None or not raw[c].strip() for c in COLUMNS):
                raise RingFitError(f"{path}:{n}: the row does not have {len(COLUMNS)} fields")
            try:
                t, fc, fp = (float(raw[c]) for c in COLUMNS[1:])
            except ValueError:
                raise RingFitError(f"{path}:{n}: a figure is not a number") from None
            if not all(math.isfinite(v) for v in (t, fc, fp)) or fc <= 0 or fp <= 0:
                raise RingFitError(f"{path}:{n}: a figure is not a positive finite number")
            rows.setdefault(raw["corner"].strip(), []).append((t, fc, fp))
    if not rows:
        raise RingFitError(f"{path}: no rows")
    parts = {}
    for corner, pts in rows.items():
        pts.sort()
        temps = tuple(p[0] for p in pts)
        if len(set(temps)) != len(temps):
            raise RingFitError(f"{path}: {corner} repeats a temperature")
        parts[corner] = Part(corner, temps, tuple(p[1] for p in pts), tuple(p[2] for p in pts))
    grids = {p.temps for p in parts.values()}
    if len(grids) != 1:
        raise RingFitError(f"{path}: the corners have different temperatures")
    return parts


def spread_ring(parts: dict[str, Part], temp: float) -> str:
    """The ring whose frequency at TEMP spreads most over the parts, as a ratio of greatest to least."""
    ratios = {}
    for ring, pick in (("ctat", 0), ("ptat", 1)):
        fs = [p.at(temp)[pick] for p in parts.values()]
        ratios[ring] = max(fs) / min(fs)
    return max(ratios, key=ratios.get)
