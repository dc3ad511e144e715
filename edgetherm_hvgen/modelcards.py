"""Kit model cards."""
from __future__ import annotations

import re
from pathlib import Path

# the kit's combined model library under $PDK_ROOT, whose sections are the process corners
COMBINED = "sky130A/libs.tech/combined/sky130.lib.spice"


class ModelError(RuntimeError):
    """A model library or section that cannot be written out."""


def section_cards(lib: Path, section: str) -> list[str]:
    """The cards of one section of the kit's model library, its nested sections and includes written out.

    ngspice reads a .lib line far more slowly than the same section's includes, so a deck's header carries
    the includes themselves.
    """
    lib = Path(lib)
    if not lib.is_file():
        raise ModelError(f"{lib}: no such file")
    m = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", lib.read_text(), re.S | re.M)
    if not m:
        raise ModelError(f"{lib}: no section {section}")
    cards = []
    for line in m[1].splitlines():
        words = [w.strip("\"'") for w in line.split()]
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".lib" and len(words) == 3:
            cards += section_cards(lib.parent / words[1], words[2])
        elif words[0].lower() == ".include" and len(words) == 2:
            cards.append(f".include {lib.parent / words[1]}")
        elif words[0].startswith("."):
            cards.append(line.strip())
        else:
            raise ModelError(f"{lib}: section {section} holds {line.strip()!r}, which cannot be placed in a header")
    return cards
