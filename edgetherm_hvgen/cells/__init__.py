"""Cell families. Each module holds its family's CIRCUIT (the schematic source: devices and nets) and draw()
(the geometry and its wiring). The two are written separately from one declaration of sizes, so no schematic
net is read from the drawing and no drawing connection from the schematic.
"""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    model: str        # "nfet" or "pfet": the rule table's [devices] names the kit model
    d: str
    g: str
    s: str
    b: str
    w_um: float
    l_um: float
    m: int = 1


@dataclass(frozen=True)
class Circuit:
    cell: str                 # short name, e.g. inv_1
    ports: tuple[str, ...]    # in the order the CDL .subckt lists them
    devices: tuple[Device, ...]
    function: str = ""        # Liberty-style function of the output, "" for cells with no logic
    kind: str = "logic"       # logic | tap | fill | frontend | ring
    inputs: tuple[str, ...] = ()
    outputs: tuple[str, ...] = ()
    analog: tuple[str, ...] = ()   # inout analog ports, such as a frontend's V_SENSOR
    functions: tuple[tuple[str, str], ...] = ()   # (output, function) where outputs differ, as in a tie cell

    def function_of(self, pin: str) -> str:
        """Liberty-style function of the output PIN."""
        return dict(self.functions).get(pin, self.function)

    def pin_use(self, port: str) -> tuple[str, str]:
        """LEF DIRECTION and USE of a port, from its name and role."""
        if port in self.inputs:
            return "input", "signal"
        if port in self.outputs:
            return "output", "signal"
        if port in self.analog:
            return "inout", "analog"
        if port in ("VPWR", "VPB", "LVPWR"):
            return "inout", "power"
        if port in ("VGND", "VNB"):
            return "inout", "ground"
        raise ValueError(f"{self.cell}: port {port} has no role")


def registry():
    """Short cell name -> (Circuit, draw function)."""
    from . import a21oi, buf, conb, fill, frontend, inv, nand2, ring, tap
    out = {}
    for mod in (inv, buf, a21oi, nand2, conb, tap, fill, frontend, ring):
        for name, circ in mod.CIRCUITS.items():
            out[name] = (circ, mod.draw)
    return out
