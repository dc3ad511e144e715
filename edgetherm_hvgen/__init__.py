"""edgetherm_hvgen: the generator of the edgetherm_hv SKY130 3.3 V thick-oxide cell library."""

LIBRARY = "edgetherm_hv"


def full_name(cell: str) -> str:
    """edgetherm_hv__inv_1 from inv_1."""
    return f"{LIBRARY}__{cell}"
