"""Characteriser tests."""
from __future__ import annotations

import json
import shutil
from pathlib import Path

import pytest

from edgetherm_hvgen.characterise import CellSpec, CharacteriseError, Corner, cell_stamp, characterise_cell
from edgetherm_hvgen.characterise import pool
from edgetherm_hvgen.characterise.decks import (FunctionError, SETTLE_TOLERANCE, DeckError, arcs, no_output_deck,
                                                number, tie_deck)
from edgetherm_hvgen.characterise.tables import (TIE_LEAKAGE_FLOOR_A, check_settled, check_tail, no_output_tables,
                                                 parse_log, parse_no_output_log, parse_tie_log, tables, tie_tables,
                                                 worst)

CASES = Path(__file__).resolve().parent / "cases" / "char"
TT = Corner("tt_025C_3v30", "tt", 3.3, 25.0)
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
INV = CellSpec("test_inv", ("A",) + SUPPLIES + ("Y",), ("A",), ("Y",), "!A")
BROKEN = CellSpec("test_inv_broken", ("A",) + SUPPLIES + ("Y",), ("A",), ("Y",), "!A")
A21OI = CellSpec("test_a21oi", ("A1", "A2", "B1") + SUPPLIES + ("Y",), ("A1", "A2", "B1"), ("Y",),
                 "!((A1&A2)|B1)")
FRONTEND = CellSpec("test_frontend", ("SEL", "VGND", "VPWR", "V_SENSOR"), ("SEL",), (), "", ("V_SENSOR",))
TIE_FUNCTIONS = (("HI", "1"), ("LO", "0"))
CONB = CellSpec("test_conb", ("HI", "LO") + SUPPLIES, (), ("HI", "LO"), "", (), TIE_FUNCTIONS)
SWAPPED = CellSpec("test_conb_swapped", ("HI", "LO") + SUPPLIES, (), ("HI", "LO"), "", (), TIE_FUNCTIONS)
SLEWS_NS = [0.05, 1.0]
LOADS_PF = [0.002, 0.05]


# ---- arcs from the function -------------------------------------------------------------------

def summary(function: str, inputs: tuple[str, ...]) -> list[tuple]:
    return [(a.related_pin, a.sense, [s.label for s in a.states]) for a in arcs(inputs, ("Y",), function)]


def test_inv_has_one_negative_arc_with_no_side_inputs():
    assert summary("!A", ("A",)) == [("A", "negative_unate", [""])]


def test_buf_has_one_positive_arc():
    assert summary("A", ("A",)) == [("A", "positive_unate", [""])]


def test_a21oi_side_states_and_senses():
    assert summary("!((A1&A2)|B1)", ("A1", "A2", "B1")) == [
        ("A1", "negative_unate", ["A2=1 B1=0"]),
        ("A2", "negative_unate", ["A1=1 B1=0"]),
        ("B1", "negative_unate", ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]),
    ]


def test_liberty_operators_and_precedence():
    assert summary("A^B", ("A", "B")) == [("A", "non_unate", ["B=0", "B=1"]), ("B", "non_unate", ["A=0", "A=1"])]
    # & binds tighter than |, and a space is an AND
    assert summary("A B+C'", ("A", "B", "C"))[2] == ("C", "negative_unate", ["A=0 B=0", "A=0 B=1", "A=1 B=0"])


@pytest.mark.parametrize("function", ["!(A&B", "A&Z", "A&&B", "A%B", ""])
def test_unreadable_function_fails(function):
    with pytest.raises(FunctionError):
        arcs(("A", "B"), ("Y",), function)


# ---- result lines -----------------------------------------------------------------------------

SLEWS = [number(5e-11), number(1e-9)]
LOADS = [number(2e-15), number(5e-14)]


def good_log() -> str:
    lines = ["Circuit: test", "LEAK 0 i=-6.88391E-12", "LEAK 1 i=-3.30623E-12"]
    for s in SLEWS:
        for c in LOADS:
            lines.append(f"RESULT 0 {s} {c} dr=3.58E-11 tr=2.4E-11 qr=2.6E-15 cr=-1.4E-14 vr=-0.0001 "
                         f"df=3.7E-11 tf=3.1E-11 qf=-1.5E-14 cf=1.4E-14 vf=3.3")
    return "\n".join(lines + ["DONE", ""])


def test_good_result_block_parses():
    leak, results = parse_log(good_log(), 1, SLEWS, LOADS, 2)
    assert leak == [-6.88391e-12, -3.30623e-12]
    assert sorted(results) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (0, 1, 1)]
    assert results[(0, 1, 1)]["df"] == 3.7e-11


@pytest.mark.parametrize("change, message", [
    (("dr=3.58E-11 ", ""), "garbled result line"),                  # a value left out
    (("tr=2.4E-11", "tr="), "is not a number"),                       # a failed measure prints nothing
    (("qf=-1.5E-14", "qf=abc"), "is not a number"),
    (("cr=-1.4E-14", "cx=-1.4E-14"), "expected cr="),
    (("LEAK 1 i=-3.30623E-12", "LEAK 1 i=nan"), "is not a number"),
    (("LEAK 1 i=-3.30623E-12", "LEAK 1"), "garbled leakage line"),
    (("vf=3.3", "vf=1e999"), "is not finite"),
])
def test_garbled_or_non_numeric_line_fails(change, message):
    old, new = change
    log = good_log().replace(old, new, 1)
    with pytest.raises(CharacteriseError, match=message):
        parse_log(log, 1, SLEWS, LOADS, 2)


@pytest.mark.parametrize("drop, message", [
    ("RESULT 0 1e-09 5e-14", "no result line"),
    ("LEAK 0", "no leakage line"),
    ("DONE", "did not reach its end"),
])
def test_missing_line_fails(drop, message):
    log = "\n".join(line for line in good_log().splitlines() if not line.startswith(drop))
    with pytest.raises(CharacteriseError, match=message):
        parse_log(log, 1, SLEWS, LOADS, 2)


def test_repeated_line_fails():
    log = good_log().replace("DONE", good_log().splitlines()[3] + "\nDONE")
    with pytest.raises(CharacteriseError, match="second result"):
        parse_log(log, 1, SLEWS, LOADS, 2)


# ---- result lines of a cell with no output ---------------------------------------------------------

def good_frontend_log() -> str:
    return "\n".join(["Circuit: test", "LEAK 0 i=-3.64345E-12", "LEAK 1 i=-1.03584E-13",
                      "CAP 0 cr=-1.42729E-14 zr=2.78761E-21 cf=1.42549E-14 zf=2.47682E-21",
                      "CAP 1 cr=-2.89618E-14 zr=3.45358E-20 cf=2.88839E-14 zf=5.50052E-20", "DONE", ""])


def test_good_frontend_lines_parse():
    leak, runs = parse_no_output_log(good_frontend_log(), 2, 2)
    print(f"leakage {leak}, runs {runs}")
    assert leak == [-3.64345e-12, -1.03584e-13]
    assert runs[0] == {"cr": -1.42729e-14, "zr": 2.78761e-21, "cf": 1.42549e-14, "zf": 2.47682e-21}
    assert runs[1]["cf"] == 2.88839e-14


@pytest.mark.parametrize("change, message", [
    (("zr=2.78761E-21 ", ""), "garbled capacitance line"),
    (("cf=1.42549E-14", "cf="), "is not a number"),
    (("cr=-1.42729E-14", "cx=-1.42729E-14"), "expected cr="),
    (("CAP 1", "CAP 2"), "unexpected capacitance run"),
    (("CAP 1", "CAP 0"), "unexpected capacitance run"),
    (("LEAK 1 i=-1.03584E-13", "LEAK 1 i=abc"), "is not a number"),
])
def test_garbled_frontend_line_fails(change, message):
    old, new = change
    with pytest.raises(CharacteriseError, match=message):
        parse_no_output_log(good_frontend_log().replace(old, new, 1), 2, 2)


@pytest.mark.parametrize("drop, message", [
    ("CAP 1", "no capacitance line"),
    ("LEAK 1", "no leakage line"),
    ("DONE", "did not reach its end"),
])
def test_missing_frontend_line_fails(drop, message):
    log = "\n".join(line for line in good_frontend_log().splitlines() if not line.startswith(drop))
    with pytest.raises(CharacteriseError, match=message):
        parse_no_output_log(log, 2, 2)


def test_frontend_tables_give_capacitance_and_leakage():
    _, runs = parse_no_output_log(good_frontend_log(), 2, 2)
    pins, leakage = no_output_tables(("SEL",), [-3.64345e-12, -1.03584e-13], runs, 3.3, ("V_SENSOR",))
    print(f"pins {pins}, leakage {leakage}")
    assert pins == {"SEL": {"rise_capacitance_pf": 0.00432512, "fall_capacitance_pf": 0.00431967},
                    "V_SENSOR": {"rise_capacitance_pf": 0.00877630, "fall_capacitance_pf": 0.00875270}}
    assert leakage == [{"when": "!SEL", "power_nw": 0.0120234}, {"when": "SEL", "power_nw": 0.000341827}]


def run_values(charge: float) -> dict:
    return {"cr": -charge, "zr": 0.0, "cf": charge, "zf": 0.0}


@pytest.mark.parametrize("order", [(2e-14, 1e-14), (1e-14, 2e-14)])
def test_largest_capacitance_over_the_other_inputs_states(order):
    # runs are A with B low, A with B high, then B with A low, B with A high
    runs = [run_values(order[0]), run_values(order[1]), run_values(5e-15), run_values(5e-15)]
    pins, _ = no_output_tables(("A", "B"), [0.0] * 4, runs, 2.0)
    print(f"A charges {order}: {pins['A']}")
    assert pins["A"] == {"rise_capacitance_pf": 0.01, "fall_capacitance_pf": 0.01}


@pytest.mark.parametrize("charge", [0.0, -1e-15])
def test_capacitance_that_is_not_positive_fails(charge):
    with pytest.raises(CharacteriseError, match="not positive"):
        no_output_tables(("SEL",), [0.0, 0.0], [run_values(charge)], 3.3)


@pytest.mark.parametrize("share, settled", [(0.99, True), (1.01, False)])
def test_input_charge_just_past_the_tail_limit_fails(share, settled):
    tail = share * SETTLE_TOLERANCE * 1e-14
    if settled:
        check_tail(1e-14, tail, "case")
    else:
        with pytest.raises(CharacteriseError, match="has not settled"):
            check_tail(1e-14, tail, "case")


def test_frontend_tables_need_every_run():
    _, runs = parse_no_output_log(good_frontend_log(), 2, 2)
    with pytest.raises(ValueError):
        no_output_tables(("SEL",), [0.0, 0.0], runs[:1], 3.3, ("V_SENSOR",))


def test_no_output_deck_leaves_the_measured_instance_analog_port_open():
    deck = no_output_deck("test_frontend", FRONTEND.ports, FRONTEND.inputs, FRONTEND.analog, Path("x.spice"),
                          "m", "tt", 3.3, 25.0, 2.5e-10)
    elements = [line.split() for line in deck.split(".control")[0].splitlines()[4:]]
    (dut,) = [e for e in elements if e[0] == "xdut"]
    sensor = dut[1 + FRONTEND.ports.index("V_SENSOR")]
    users = [e[0] for e in elements if sensor in e[1:]]
    print(f"xdut's V_SENSOR is {sensor}, on {users}")
    assert users == ["xdut"]
    # the analog instance has supplies of its own, so VPWR's current is xdut's alone
    assert [e[0] for e in elements if "vpwr" in e[1:]] == ["vpwr", "xdut"]


def test_no_output_deck_refuses_an_unknown_port():
    with pytest.raises(DeckError, match="neither an input, an analog port"):
        no_output_deck("x", ("SEL", "VGND", "VPWR", "V_SENSOR"), ("SEL",), (), Path("x.spice"), "m", "tt",
                       3.3, 25.0, 2.5e-10)


# ---- result lines of a tie cell ---------------------------------------------------------------

def good_tie_log() -> str:
    return "\n".join(["Circuit: test", "LEAK 0 i=-5.55112E-17", "LEVEL HI v=3.3", "LEVEL LO v=5.30687E-17",
                      "DONE", ""])


def test_good_tie_lines_parse():
    current, levels = parse_tie_log(good_tie_log(), ("HI", "LO"))
    print(f"current {current} A, levels {levels}")
    assert current == -5.55112e-17 and levels == {"HI": 3.3, "LO": 5.30687e-17}


@pytest.mark.parametrize("change, message", [
    (("LEVEL HI v=3.3", "LEVEL HI 3.3"), "garbled level line"),
    (("LEVEL HI v=3.3", "LEVEL HI v="), "is not a number"),
    (("LEVEL LO v=5.30687E-17", "LEVEL HI v=0"), "unexpected level of HI"),
    (("LEVEL LO v=5.30687E-17", "LEVEL X v=0"), "unexpected level of X"),
    (("LEAK 0 i=-5.55112E-17", "LEAK 0 i=abc"), "is not a number"),
    (("LEAK 0 i=-5.55112E-17", "LEAK 1 i=0"), "unexpected leakage vector 1"),
])
def test_garbled_tie_line_fails(change, message):
    old, new = change
    with pytest.raises(CharacteriseError, match=message):
        parse_tie_log(good_tie_log().replace(old, new, 1), ("HI", "LO"))


@pytest.mark.parametrize("drop, message", [
    ("LEVEL LO", "no level line for output LO"),
    ("LEAK 0", "no leakage line"),
    ("DONE", "did not reach its end"),
])
def test_missing_tie_line_fails(drop, message):
    log = "\n".join(line for line in good_tie_log().splitlines() if not line.startswith(drop))
    with pytest.raises(CharacteriseError, match=message):
        parse_tie_log(log, ("HI", "LO"))


@pytest.mark.parametrize("pin, level", [("HI", 3.3 * (1 - 1.01 * SETTLE_TOLERANCE)),
                                        ("LO", 3.3 * 1.01 * SETTLE_TOLERANCE)])
def test_tie_output_just_off_its_rail_fails(pin, level):
    levels = dict({"HI": 3.3, "LO": 0.0}, **{pin: level})
    print(f"{pin} at {level:.4f} V")
    with pytest.raises(CharacteriseError, match=f"output {pin} is at"):
        tie_tables(("HI", "LO"), dict(TIE_FUNCTIONS), 0.0, levels, 3.3)
    tie_tables(("HI", "LO"), dict(TIE_FUNCTIONS), 0.0, {"HI": 3.3 * (1 - 0.99 * SETTLE_TOLERANCE),
                                                        "LO": 3.3 * 0.99 * SETTLE_TOLERANCE}, 3.3)


@pytest.mark.parametrize("current, power", [(-5.55112e-17, 0.0), (2.08e-17, 0.0), (TIE_LEAKAGE_FLOOR_A, 0.0),
                                            (-TIE_LEAKAGE_FLOOR_A, 0.0), (-2e-15, 6.6e-06), (-1e-12, 0.0033)])
def test_tie_leakage_under_the_floor_reads_as_none(current, power):
    leakage = tie_tables(("HI", "LO"), dict(TIE_FUNCTIONS), current, {"HI": 3.3, "LO": 0.0}, 3.3)
    print(f"{current} A from VPWR: {leakage}")
    assert leakage == [{"when": "", "power_nw": power}]


def test_tie_output_with_no_function_fails():
    with pytest.raises(CharacteriseError, match="output LO has no function"):
        tie_tables(("HI", "LO"), {"HI": "1"}, 0.0, {"HI": 3.3, "LO": 0.0}, 3.3)


def test_tie_deck_reads_every_output_and_refuses_an_input():
    deck = tie_deck("test_conb", CONB.ports, CONB.outputs, Path("x.spice"), "m", "tt", 3.3, 25.0)
    print(deck)
    assert "option gmin=1e-15" in deck and deck.count('echo "LEVEL') == 2
    assert "xdut n_hi n_lo vgnd vgnd vpwr vpwr test_conb" in deck
    with pytest.raises(DeckError, match="neither an output nor a supply"):
        tie_deck("x", ("A",) + CONB.ports, CONB.outputs, Path("x.spice"), "m", "tt", 3.3, 25.0)
    with pytest.raises(DeckError, match="needs an output"):
        tie_deck("x", SUPPLIES, (), Path("x.spice"), "m", "tt", 3.3, 25.0)


# ---- worst side state -------------------------------------------------------------------------

SLOW = {"delay": 2e-10, "transition": 5e-11, "energy": 1e-13}
FAST = {"delay": 1e-10, "transition": 9e-11, "energy": 3e-13}


@pytest.mark.parametrize("order", [(SLOW, FAST), (FAST, SLOW)])
def test_slowest_state_wins_with_its_own_transition_and_energy(order):
    print(f"delays in order: {[c['delay'] for c in order]}")
    assert worst(list(order)) is SLOW


@pytest.mark.parametrize("slow", [2, 4])
def test_tables_take_the_slowest_b1_state_entry_by_entry(slow):
    arc_list = arcs(A21OI.inputs, A21OI.outputs, A21OI.function)
    results = {}
    for k in range(5):
        delay = 3e-10 if k == slow else 1e-10 + k * 1e-12
        results[(k, 0, 0)] = {"dr": delay, "tr": 1e-10 + k * 1e-11, "qr": -k * 1e-15, "cr": -1e-14, "vr": 0.0,
                              "df": delay, "tf": 2e-10 + k * 1e-11, "qf": -1e-14, "cf": 1e-14, "vf": 3.3}
    arcs_out, _, _ = tables(arc_list, A21OI.inputs, [0.0] * 8, results, 3.3, [1e-10], [1e-14])
    b1 = arcs_out[2]
    print(f"slowest B1 state {slow}: cell_fall {b1['cell_fall']}, fall_transition {b1['fall_transition']}")
    assert b1["cell_fall"] == [[0.3]] and b1["cell_rise"] == [[0.3]]
    assert b1["fall_transition"] == [[round(0.1 + slow * 0.01, 6)]]
    assert b1["rise_transition"] == [[round(0.2 + slow * 0.01, 6)]]
    assert b1["fall_energy_pj"] == [[round(3.3 * slow * 1e-3, 6)]]


def test_no_state_to_pick_fails():
    with pytest.raises(CharacteriseError):
        worst([])


@pytest.mark.parametrize("offset, settled", [(0.99, True), (1.01, False)])
def test_output_just_past_the_settle_limit_fails(offset, settled):
    values = {"vr": 3.3 - offset * SETTLE_TOLERANCE * 3.3}
    if settled:
        check_settled(values, "r", 3.3, 3.3, "case")
    else:
        with pytest.raises(CharacteriseError, match="end of the window"):
            check_settled(values, "r", 3.3, 3.3, "case")


# ---- stamp ------------------------------------------------------------------------------------

def test_stamp_follows_netlist_source_and_corner(tmp_path, monkeypatch):
    netlist = tmp_path / "test_inv.spice"
    shutil.copyfile(CASES / "test_inv.spice", netlist)
    sources = []
    for path in pool.source_files():
        sources.append(tmp_path / path.name)
        shutil.copyfile(path, sources[-1])
    monkeypatch.setattr(pool, "source_files", lambda: sources)

    def now(corner=TT):
        return cell_stamp(INV, netlist, corner, SLEWS_NS, LOADS_PF, "/kit/sky130.lib.spice")

    base = now()
    assert now() == base
    print("stamp unchanged when nothing changes")
    assert cell_stamp(INV, netlist, TT, SLEWS_NS, [0.002, 0.06], "/kit/sky130.lib.spice") != base
    assert cell_stamp(INV, netlist, TT, SLEWS_NS, LOADS_PF, "/other/sky130.lib.spice") != base
    assert now(Corner("ss_100C_3v00", "ss", 3.0, 100.0)) != base
    assert now(Corner("tt_025C_3v30", "tt", 3.3, 26.0)) != base
    netlist.write_text(netlist.read_text().replace("w=1.5", "w=1.6"))
    changed = now()
    assert changed != base
    sources[0].write_text(sources[0].read_text() + "\n")
    assert now() != changed
    print("stamp changed with the grid, model path, corner, netlist and a source file")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError, match="cannot read the netlist"):
        cell_stamp(INV, tmp_path / "none.spice", TT, SLEWS_NS, LOADS_PF, "/kit/sky130.lib.spice")


# ---- ngspice ----------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Characterise the test netlists at tt on a 2 x 2 grid, all at once on the worker pool."""
    root = tmp_path_factory.mktemp("char")
    specs = (INV, BROKEN, A21OI, FRONTEND, CONB, SWAPPED)
    tasks = [lambda s=s: characterise_cell(s, CASES / f"{s.subckt}.spice", TT, root / s.subckt, SLEWS_NS,
                                           LOADS_PF, model_load_s=0.0)
             for s in specs]
    out = {}
    for task, result, error in pool.run_pool(tasks):
        spec = specs[tasks.index(task)]
        print(f"{spec.subckt}: {'failed: ' + str(error) if error else 'characterised'}")
        out[spec.subckt] = error or result
    return out


def test_inverter_delays_are_positive(runs):
    result = runs["test_inv"]
    assert not isinstance(result, Exception), result
    json.dumps(result)
    (arc,) = result["arcs"]
    assert arc["sense"] == "negative_unate" and arc["side_states"] == [""]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        print(f"{key}: {arc[key]}")
        assert len(arc[key]) == 2 and all(len(row) == 2 for row in arc[key])
        assert all(v > 0 for row in arc[key] for v in row)
        assert arc[key][0][1] > arc[key][0][0]
    pin = result["pins"]["A"]
    assert 0.001 < pin["rise_capacitance_pf"] < 0.02 and 0.001 < pin["fall_capacitance_pf"] < 0.02
    assert [x["when"] for x in result["leakage"]] == ["!A", "A"]
    assert result["run"]["ngspice_processes"] == 1


def test_a21oi_takes_b1_over_three_side_states(runs):
    result = runs["test_a21oi"]
    assert not isinstance(result, Exception), result
    b1 = [a for a in result["arcs"] if a["related_pin"] == "B1"][0]
    assert b1["side_states"] == ["A1=0 A2=0", "A1=0 A2=1", "A1=1 A2=0"]
    assert all(v > 0 for row in b1["cell_rise"] + b1["cell_fall"] for v in row)
    assert len(result["leakage"]) == 8


def test_frontend_has_a_positive_sel_capacitance_and_two_leakage_states(runs):
    result = runs["test_frontend"]
    assert not isinstance(result, Exception), result
    json.dumps(result)
    print(f"pins {result['pins']}, leakage {result['leakage']}")
    assert result["arcs"] == [] and sorted(result["pins"]) == ["SEL", "V_SENSOR"]
    # the netlist gives its devices no junction area, so V_SENSOR holds little more than gate overlap
    for name, least in (("SEL", 0.001), ("V_SENSOR", 0.0001)):
        pin = result["pins"][name]
        assert least < pin["rise_capacitance_pf"] < 0.02 and least < pin["fall_capacitance_pf"] < 0.02
    assert [x["when"] for x in result["leakage"]] == ["!SEL", "SEL"]
    assert all(x["power_nw"] > 0 for x in result["leakage"])
    assert result["run"]["ngspice_processes"] == 1


def test_tie_has_its_outputs_at_their_rails_and_one_leakage_state(runs):
    result = runs["test_conb"]
    assert not isinstance(result, Exception), result
    json.dumps(result)
    print(f"levels {result['output_levels_v']}, {result['vpwr_current_a']} A from VPWR, leakage {result['leakage']}")
    assert result["arcs"] == [] and result["pins"] == {}
    assert result["output_levels_v"]["HI"] == pytest.approx(3.3, abs=1e-6)
    assert result["output_levels_v"]["LO"] == pytest.approx(0.0, abs=1e-6)
    assert abs(result["vpwr_current_a"]) <= TIE_LEAKAGE_FLOOR_A
    assert result["leakage"] == [{"when": "", "power_nw": 0.0}]
    assert result["run"]["ngspice_processes"] == 1


def test_tie_with_its_outputs_swapped_fails(runs):
    error = runs["test_conb_swapped"]
    print(error)
    assert isinstance(error, CharacteriseError)
    assert "output HI is at" in str(error)


def test_broken_netlist_fails(runs):
    error = runs["test_inv_broken"]
    assert isinstance(error, CharacteriseError)
    assert "nokit_pfet_missing" in str(error)


# ---- command line -----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    from edgetherm_hvgen.characterise.__main__ import main
    assert main(["--build", str(tmp_path), "inv_1"]) == 1
    err = capsys.readouterr().err
    print(err)
    assert "no extracted netlist" in err


def test_result_with_the_same_stamp_is_up_to_date(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    from edgetherm_hvgen.characterise.__main__ import Job, config_corners, main
    from edgetherm_hvgen.characterise import default_models, spec_of
    from edgetherm_hvgen.cells import registry
    (tmp_path / "extracted").mkdir()
    for cell, case in (("inv_1", "test_inv"), ("frontend_ss16", "test_frontend")):
        name = f"edgetherm_hv__{cell}"
        text = (CASES / f"{case}.spice").read_text().replace(case, name)
        (tmp_path / "extracted" / f"{name}.spice").write_text(text)
        spec = spec_of(registry()[cell][0], name)
        for corner in config_corners(Path("signoff/central.toml"), None):
            job = Job(cell, corner, tmp_path, spec, default_models())
            job.json.parent.mkdir(parents=True, exist_ok=True)
            job.json.write_text(json.dumps({"stamp": job.stamp, "run": {"ngspice_processes": 1, "wall_s": 1.0,
                                                                        "model_load_s": 1.0}}))
    assert main(["--build", str(tmp_path), "inv_1", "tap_1", "frontend_ss16"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert out.count(": up to date") == 4 and "tap_1: kind tap, no logic" in out
    summary = json.loads((tmp_path / "char" / "summary.json").read_text())
    assert summary["ngspice_processes_this_run"] == 0


# ---- the grid point of pin capacitance ----------------------------------------------------------

def test_cap_point_of_the_library_grid_is_the_specify_point():
    from edgetherm_hvgen.characterise import LOADS_PF as GRID_LOADS, SLEWS_NS as GRID_SLEWS
    from edgetherm_hvgen.characterise.tables import cap_point
    from edgetherm_hvgen.write.verilog import SPECIFY_POINT
    point = cap_point([s * 1e-9 for s in GRID_SLEWS], [c * 1e-12 for c in GRID_LOADS])
    print(f"pin capacitance point {point}, specify point {SPECIFY_POINT}")
    assert point == tuple(SPECIFY_POINT)


@pytest.mark.parametrize("below, above, expected", [(0.253e-9 / 1.99, 0.253e-9 * 2.0, 0),
                                                    (0.253e-9 / 2.0, 0.253e-9 * 1.99, 1)])
def test_cap_point_takes_the_nearest_slew_on_a_log_scale_either_side(below, above, expected):
    from edgetherm_hvgen.characterise.tables import cap_point
    print(f"cap point between {below:.4g} and {above:.4g} s")
    assert cap_point([below, above], [8.66e-15]) == (expected, 0)
