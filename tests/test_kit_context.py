"""Kit context table helpers."""
import importlib.util
from pathlib import Path

import pytest

from edgetherm_hvgen.libread import parse

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("kit_context", ROOT / "benches" / "kit_context.py")
kit_context = importlib.util.module_from_spec(spec)
spec.loader.exec_module(kit_context)

SLEW = 0.122474
SLEWS = f"0.01, 0.02, 0.05, {SLEW}, 0.28"
LOADS = f"{kit_context.LOAD_PF}, 0.002"


def kit_lib(related="A", slews=SLEWS) -> str:
    rows = ", ".join(f'"{k}, 9"' for k in range(len(slews.split(","))))
    tables = "".join(f'{edge} ("del") {{ index_1("{slews}"); index_2("{LOADS}"); values({rows}); }}\n'
                     for edge in kit_context.EDGES)
    return (f'library ("x") {{ cell ("sky130_fd_sc_hd__inv_1") {{ pin ("Y") {{ timing () {{ '
            f'related_pin : "{related}";\n{tables} }} }} }} }}')


def result(slew=SLEW) -> dict:
    table = [[0.5, 0.6], [0.7, 0.8]]
    arc = {"pin": "Y", "related_pin": "A", **{edge: table for edge in kit_context.EDGES}}
    return {"cell": "sky130_fd_sc_hd__inv_1", "index_slew_ns": [slew, 0.3],
            "index_load_pf": [kit_context.LOAD_PF, 0.002], "arcs": [arc]}


def test_kit_point_is_the_fourth_slew_and_the_next():
    lib = parse(kit_lib())
    print(kit_context.kit_point(lib, "sky130_fd_sc_hd__inv_1", "Y", "A"))
    assert kit_context.kit_point(lib, "sky130_fd_sc_hd__inv_1", "Y", "A") == (SLEW, 0.28)


def test_kit_grid_too_short_for_the_point_fails():
    lib = parse(kit_lib(slews=f"0.01, 0.02, 0.05, {SLEW}"))
    with pytest.raises(kit_context.ContextError, match="no index_1"):
        kit_context.kit_point(lib, "sky130_fd_sc_hd__inv_1", "Y", "A")


def test_kit_entries_are_read_at_the_stated_point():
    lib = parse(kit_lib())
    got = kit_context.kit_entries(lib, "sky130_fd_sc_hd__inv_1", "Y", "A", SLEW)
    print(got)
    assert got == {edge: 3 for edge in kit_context.EDGES}


def test_point_off_the_kit_grid_fails():
    lib = parse(kit_lib())
    with pytest.raises(kit_context.ContextError, match="not on the kit's index"):
        kit_context.kit_entries(lib, "sky130_fd_sc_hd__inv_1", "Y", "A", 0.2)


def test_missing_kit_arc_fails():
    lib = parse(kit_lib(related="B"))
    with pytest.raises(kit_context.ContextError, match="0 timing groups"):
        kit_context.kit_entries(lib, "sky130_fd_sc_hd__inv_1", "Y", "A", SLEW)


def test_our_entries_take_the_first_point_only_on_the_stated_grid():
    assert kit_context.our_entries(result(), "Y", "A", SLEW) == {edge: 0.5 for edge in kit_context.EDGES}
    with pytest.raises(kit_context.ContextError, match="does not start"):
        kit_context.our_entries(result(slew=0.2), "Y", "A", SLEW)
    with pytest.raises(kit_context.ContextError, match="0 arcs"):
        kit_context.our_entries(result(), "Y", "B", SLEW)


def test_kit_tie_leakage_is_read_and_a_missing_one_fails():
    lib = parse('library ("x") { cell ("sky130_fd_sc_hd__conb_1") { cell_leakage_power : 0.00324; } '
                'cell ("sky130_fd_sc_hd__inv_1") { area : 1; } }')
    assert kit_context.kit_leakage(lib, "sky130_fd_sc_hd__conb_1") == 0.00324
    with pytest.raises(kit_context.ContextError, match="no numeric cell_leakage_power"):
        kit_context.kit_leakage(lib, "sky130_fd_sc_hd__inv_1")


def test_our_tie_leakage_is_its_one_unconditional_state():
    assert kit_context.our_leakage({"cell": "c", "leakage": [{"when": "", "power_nw": 0.002}]}) == 0.002
    for states in ([], [{"when": "A", "power_nw": 1.0}], [{"when": "", "power_nw": 1.0}] * 2):
        with pytest.raises(kit_context.ContextError, match="a tie cell has one"):
            kit_context.our_leakage({"cell": "c", "leakage": states})
