"""Drive ratio check.

    python -m edgetherm_hvgen.checks.drive LIBERTY CELL ...

Each CELL's input capacitance in the Liberty, over inv_1's, must follow the gate area on that input over
inv_1's, which CIRCUIT gives by hand. A cell of four inv_1 fingers then carries four times inv_1's input
capacitance, and a finger count or a pin mixed up by a factor of 2 fails.
"""
from __future__ import annotations

import sys
from dataclasses import dataclass

from ..cells import Circuit, registry
from ..libread import Group, LibertyError, read

REFERENCE = "inv_1"
PIN = "A"
# The ratio of ratios must lie in this band. Both cells' charge over swing holds the same gate, overlap and
# Miller terms per unit of gate area, so they cancel in the ratio. The extracted wiring on the pin does not
# grow with the gate area, and the Miller share changes with the load on the first stage. The band is
# narrower than a factor of 2 on either side.
BAND = (0.8, 1.25)


class DriveError(ValueError):
    pass


@dataclass
class Row:
    name: str
    text: str
    ok: bool

    def line(self) -> str:
        return f"drive: {self.name:<22} {self.text}  {'ok' if self.ok else 'FAIL'}"


def gate_area(circ: Circuit, pin: str) -> float:
    """W x L x m summed over the devices gated by PIN, in um2."""
    area = sum(d.w_um * d.l_um * d.m for d in circ.devices if d.g == pin)
    if area <= 0:
        raise DriveError(f"{circ.cell}: no device is gated by {pin}")
    return area


def pin_capacitance(lib: Group, cell: str, pin: str) -> dict[str, float]:
    """Rise and fall capacitance of PIN of CELL, in pF."""
    try:
        p = lib.one("cell", f"edgetherm_hv__{cell}").one("pin", pin)
    except LibertyError as e:
        raise DriveError(str(e)) from None
    values = {}
    for edge in ("rise", "fall"):
        try:
            values[edge] = float(p.attrs[f"{edge}_capacitance"])
        except (KeyError, ValueError):
            raise DriveError(f"{cell}: pin {pin} has no numeric {edge}_capacitance") from None
        if not values[edge] > 0:
            raise DriveError(f"{cell}: pin {pin} {edge}_capacitance {values[edge]} is not positive")
    return values


def judge(cell: str, edge: str, capacitance: float, reference: float, area_ratio: float) -> Row:
    """One cell's capacitance ratio against its gate area ratio."""
    ratio = capacitance / reference
    ok = BAND[0] <= ratio / area_ratio <= BAND[1]
    return Row(f"{cell} {edge}", f"C {capacitance * 1e3:.4g} fF / {REFERENCE} {reference * 1e3:.4g} fF = {ratio:.3f}, "
                                 f"gate area ratio {area_ratio:.3f}, quotient {ratio / area_ratio:.3f}  "
                                 f"bound {BAND[0]:g} to {BAND[1]:g}", ok)


def check(lib: Group, cells: list[str], circuits: dict[str, Circuit]) -> list[Row]:
    """Every cell of CELLS against inv_1, both edges."""
    missing = [c for c in [REFERENCE, *cells] if c not in circuits]
    if missing:
        raise DriveError(f"no cell {', '.join(missing)} in the generator")
    reference = pin_capacitance(lib, REFERENCE, PIN)
    reference_area = gate_area(circuits[REFERENCE], PIN)
    rows = []
    for cell in cells:
        area_ratio = gate_area(circuits[cell], PIN) / reference_area
        for edge, value in pin_capacitance(lib, cell, PIN).items():
            rows.append(judge(cell, edge, value, reference[edge], area_ratio))
    return rows


def main(argv=None) -> int:
    args = sys.argv[1:] if argv is None else argv
    if len(args) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        lib = read(args[0])
        circuits = {name: circ for name, (circ, _) in registry().items()}
        rows = check(lib, args[1:], circuits)
    except (LibertyError, DriveError, OSError) as e:
        print(f"drive: cannot run: {e}", file=sys.stderr)
        return 2
    for row in rows:
        print(row.line())
    fails = [r for r in rows if not r.ok]
    print(f"drive: {len(args) - 1} cells against {REFERENCE} in {args[0]}, {len(fails)} failures")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
