"""Thick-oxide MOS finger rows."""
from __future__ import annotations

from dataclasses import dataclass, field

from ..rules import Rules
from .layout import CellLayout


# A row is a left-to-right sequence of 'c' (a contacted source or drain column), 'u' (a column as wide as a
# contacted one but with no contact, for a series node, so that the gates line up with the other row) and 'g'
# (a gate). Two gates side by side share an uncontacted diffusion of poly.2 width, which makes series devices.
# The n-row hangs from ndiff_top and the p-row stands on pdiff_bottom, so the gate contact row lies between
# them. Implants, hvi and the tip implant come from the template's bands.


@dataclass
class Row:
    kind: str                     # "n" or "p"
    y0: int                       # diffusion bottom, nm
    y1: int                       # diffusion top, nm
    x0: int                       # diffusion left, nm
    x1: int = 0                   # diffusion right, nm
    contacts: list[int] = field(default_factory=list)             # x centre of each column, 'u' ones too
    contact_ys: list[tuple[int, int]] = field(default_factory=list)  # (bottom, top) of each licon in a column
    gates: list[tuple[int, int]] = field(default_factory=list)    # (left, right) of each gate
    bare: set[int] = field(default_factory=set)                  # indexes of the 'u' columns


def place_row(r: Rules, seq: str, x0: int, l_nm: int) -> tuple[list[int], list[tuple[int, int]], int]:
    """Column centres, gate spans and right end of a row sequence whose diffusion starts at X0 (nm)."""
    if not seq or seq[0] != "c" or seq[-1] != "c":
        raise ValueError(f"row sequence {seq!r} must start and end on a contact")
    ct, lg, enc = r.nm("licon_size"), r.nm("licon_to_gate"), r.nm("licon_diff_enc_dir")
    columns, gates = [], []
    x = x0
    for i, s in enumerate(seq):
        if s == "g":
            gates.append((x, x + l_nm))
            x += l_nm
            if i + 1 < len(seq) and seq[i + 1] == "g":
                x += r.nm("poly_space")
        elif s in "cu":
            x += enc if i == 0 else lg
            columns.append(x + ct // 2)
            x += ct + (enc if i == len(seq) - 1 else lg)
        else:
            raise ValueError(f"row sequence {seq!r}: '{s}' is neither c, u nor g")
    return columns, gates, x


def row_length(r: Rules, seq: str, l_nm: int) -> int:
    """Diffusion length of a row sequence such as 'cgc' or 'cggc'."""
    return place_row(r, seq, 0, l_nm)[2]


def licon_ys(r: Rules, y0: int, y1: int) -> list[tuple[int, int]]:
    """As many licon as fit along a column of a diffusion from y0 to y1, centred on the 5 nm grid."""
    ct, sp, enc = r.nm("licon_size"), r.nm("licon_space"), r.nm("licon_diff_enc")
    grid = round(r.grid / r.dbu)
    n = (y1 - y0 - 2 * enc - ct) // (ct + sp) + 1
    if n < 1:
        raise ValueError(f"diffusion {y1 - y0} nm too narrow for a contact")
    span = n * ct + (n - 1) * sp
    start = y0 + (y1 - y0 - span) // 2
    start -= start % grid
    return [(start + i * (ct + sp), start + i * (ct + sp) + ct) for i in range(n)]


def contact_ys(c: CellLayout, y0: int, y1: int) -> list[tuple[int, int]]:
    """The licon of a column of C's diffusion from y0 to y1, as licon_ys() places them."""
    try:
        return licon_ys(c.r, y0, y1)
    except ValueError as e:
        raise ValueError(f"{c.name}: {e}") from None


def draw_row(c: CellLayout, kind: str, seq: str, x0: int, w_nm: int, l_nm: int, bottom: int | None = None) -> Row:
    """A row of fingers from X0. A p-row stands on BOTTOM where given, as a frontend's P1 stripes do."""
    r = c.r
    if bottom is not None and kind != "p":
        raise ValueError(f"{c.name}: only a p-row stands on a bottom of its own")
    if kind == "n":
        y1 = r.nm("ndiff_top")
        y0 = y1 - w_nm
        if y0 < r.nm("ndiff_floor"):
            raise ValueError(f"{c.name}: n finger of {w_nm} nm does not fit the template")
    elif kind == "p":
        y0 = r.nm("pdiff_bottom") if bottom is None else bottom
        y1 = y0 + w_nm
        if y1 > r.nm("pdiff_ceiling"):
            raise ValueError(f"{c.name}: p finger of {w_nm} nm does not fit the template")
    else:
        raise ValueError(kind)
    if w_nm < r.nm("diff_width_mv") or l_nm < r.nm("gate_length_min"):
        raise ValueError(f"{c.name}: W {w_nm} nm or L {l_nm} nm under the kit's minimum")
    ct = r.nm("licon_size")
    row = Row(kind, y0, y1, x0)
    row.contact_ys = contact_ys(c, y0, y1)
    row.contacts, row.gates, row.x1 = place_row(r, seq, x0, l_nm)
    row.bare = {i for i, s in enumerate(seq.replace("g", "")) if s == "u"}
    for i, x in enumerate(row.contacts):
        if i not in row.bare:
            for (cy0, cy1) in row.contact_ys:
                c.box("licon1", x - ct // 2, cy0, x + ct // 2, cy1)
    c.box("diff", x0, y0, row.x1, y1)
    return row


def draw_gates(c: CellLayout, nrow: Row, prow: Row) -> list[tuple[int, int]]:
    """One poly strip for each gate, across both rows and past them by poly.8; returns the gate spans."""
    if nrow.gates != prow.gates:
        raise ValueError(f"{c.name}: the n-row and p-row gates do not line up")
    ext = c.r.nm("poly_ext_gate")
    for gx0, gx1 in nrow.gates:
        c.box("poly", gx0, nrow.y0 - ext, gx1, prow.y1 + ext)
    return nrow.gates
