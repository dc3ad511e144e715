"""Liberty and Verilog writers and the specify check."""
import json

import pytest

from edgetherm_hvgen.cells import Circuit, registry
from edgetherm_hvgen.checks import specify
from edgetherm_hvgen.libread import LibertyError, parse, read
from edgetherm_hvgen.write.liberty import liberty_text, max_capacitance
from edgetherm_hvgen.write.verilog import SPECIFY_POINT, verilog_expr, verilog_text

CORNER = "tt_025C_3v30"
SLEWS = [0.02, 0.05, 0.1, 0.2, 0.5, 1.0, 2.0]
LOADS = [0.0005, 0.001, 0.003, 0.01, 0.03, 0.06, 0.15]
INV = registry()["inv_1"][0]
NOR = Circuit(cell="nor2t_1", ports=("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"), devices=(),
              function="!(A|B)", inputs=("A", "B"), outputs=("Y",))
FRONTEND = registry()["frontend_ss16"][0]
CONB = registry()["conb_1"][0]


def table(base: float) -> list[list[float]]:
    return [[round(base + 0.01 * i + 0.002 * j, 6) for j in range(len(LOADS))] for i in range(len(SLEWS))]


def char_json(circ, corner=CORNER) -> dict:
    arcs = []
    for k, pin in enumerate(circ.inputs):
        arcs.append({"pin": circ.outputs[0], "related_pin": pin, "sense": "negative_unate", "side_states": [""],
                     "cell_rise": table(0.3 + k), "cell_fall": table(0.2 + k), "rise_transition": table(0.4),
                     "fall_transition": table(0.25), "rise_energy_pj": table(0.01), "fall_energy_pj": table(0.02)})
    return {"cell": f"edgetherm_hv__{circ.cell}", "corner": corner, "process": "tt", "vdd": 3.3, "temp": 25.0,
            "stamp": "0" * 64, "index_slew_ns": SLEWS, "index_load_pf": LOADS,
            "thresholds": {"input_pct": 50, "output_pct": 50, "slew_lower_pct": 20, "slew_upper_pct": 80,
                           "slew_derate": 1.0},
            "pins": {p: {"rise_capacitance_pf": 0.004, "fall_capacitance_pf": 0.0038} for p in circ.inputs},
            "arcs": arcs,
            "leakage": [{"when": "!A", "power_nw": 0.012}, {"when": "A", "power_nw": 0.034}],
            "run": {"ngspice_processes": 1, "model_load_s": 1.0, "wall_s": 2.0}}


def frontend_json() -> dict:
    data = char_json(INV)
    data["cell"] = "edgetherm_hv__frontend_ss16"
    data["arcs"] = []
    data["pins"] = {"SEL": {"rise_capacitance_pf": 0.00432512, "fall_capacitance_pf": 0.00431967},
                    "V_SENSOR": {"rise_capacitance_pf": 0.0087763, "fall_capacitance_pf": 0.0087527}}
    data["leakage"] = [{"when": "!SEL", "power_nw": 0.0120234}, {"when": "SEL", "power_nw": 0.000341827}]
    return data


def tie_json() -> dict:
    data = char_json(CONB)
    data["cell"] = "edgetherm_hv__conb_1"
    data["leakage"] = [{"when": "", "power_nw": 0.0}]
    data["output_levels_v"] = {"HI": 3.3, "LO": 5.30687e-17}
    data["vpwr_current_a"] = -5.55112e-17
    return data


@pytest.fixture
def build(tmp_path):
    (tmp_path / "char" / CORNER).mkdir(parents=True)
    (tmp_path / "lef").mkdir()
    for circ in (INV, NOR, FRONTEND, CONB):
        name = f"edgetherm_hv__{circ.cell}"
        data = {FRONTEND: frontend_json, CONB: tie_json}.get(circ, lambda: char_json(circ))()
        (tmp_path / "char" / CORNER / f"{name}.json").write_text(json.dumps(data))
        width = "14.880" if circ is FRONTEND else "1.440"
        (tmp_path / "lef" / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width} BY 4.070 ;\nEND {name}\n")
    return tmp_path


def spoil(build, cell, damage):
    """Apply DAMAGE to the characterisation of CELL in BUILD."""
    path = build / "char" / CORNER / f"edgetherm_hv__{cell}.json"
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data))


def write_views(build, cells=(INV, NOR)):
    text = liberty_text(CORNER, list(cells), build / "char", build / "lef")
    lib_file = build / "x.lib"
    lib_file.write_text(text)
    lib = read(lib_file)
    paths = []
    for circ in cells:
        p = build / f"edgetherm_hv__{circ.cell}.v"
        p.write_text(verilog_text(circ, lib, "x.lib"))
        paths.append(p)
    return lib_file, paths


def test_liberty_reads_back_with_area_function_and_arcs(build):
    print("writing a Liberty from two synthetic characterisations")
    text = liberty_text(CORNER, [INV, NOR], build / "char", build / "lef")
    lib = parse(text)
    cell = lib.one("cell", "edgetherm_hv__nor2t_1")
    assert float(cell.attrs["area"]) == pytest.approx(1.44 * 4.07)
    y = cell.one("pin", "Y")
    assert y.attrs["function"] == "!(A|B)"
    assert sorted(t.attrs["related_pin"] for t in y.sub("timing")) == ["A", "B"]
    rise = [t for t in y.sub("timing") if t.attrs["related_pin"] == "B"][0].one("cell_rise")
    assert rise.values() == table(1.3)
    assert rise.index(1) == SLEWS and rise.index(2) == LOADS
    assert [g.name for g in cell.sub("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]


def test_liberty_is_byte_stable(build):
    a = liberty_text(CORNER, [INV, NOR], build / "char", build / "lef")
    b = liberty_text(CORNER, [NOR, INV], build / "char", build / "lef")
    assert a == b


def test_cells_with_no_logic_stay_out(build):
    tap, fill = registry()["tap_1"][0], registry()["fill_1"][0]
    text = liberty_text(CORNER, [INV, tap, fill], build / "char", build / "lef")
    assert "tap_1" not in text and "fill_1" not in text


@pytest.mark.parametrize("damage, match", [
    (lambda d: d.pop("arcs"), "no 'arcs'"),
    (lambda d: d.update(corner="ss_100C_3v00"), "corner"),
    (lambda d: d["arcs"][0]["cell_rise"].pop(), "is not 7 x 7"),
    (lambda d: d["arcs"][0]["cell_fall"][2].append(0.1), "is not 7 x 7"),
    (lambda d: d["arcs"].pop(), "no arc to Y from B"),
    (lambda d: d["arcs"][0]["cell_rise"][0].__setitem__(0, float("nan")), "not a finite number"),
])
def test_damaged_characterisation_fails(build, damage, match):
    spoil(build, "nor2t_1", damage)
    with pytest.raises(ValueError, match=match):
        liberty_text(CORNER, [INV, NOR], build / "char", build / "lef")


def test_missing_characterisation_or_lef_fails(build):
    (build / "lef" / "edgetherm_hv__inv_1.lef").write_text("MACRO edgetherm_hv__inv_1\nEND\n")
    with pytest.raises(ValueError, match="no SIZE"):
        liberty_text(CORNER, [INV], build / "char", build / "lef")
    (build / "char" / CORNER / "edgetherm_hv__inv_1.json").unlink()
    with pytest.raises(FileNotFoundError):
        liberty_text(CORNER, [INV], build / "char", build / "lef")


def test_cells_on_different_grids_fail(build):
    path = build / "char" / CORNER / "edgetherm_hv__nor2t_1.json"
    data = json.loads(path.read_text())
    data["index_load_pf"] = LOADS[:-1] + [0.2]
    path.write_text(json.dumps(data))
    with pytest.raises(ValueError, match="index_load_pf differs"):
        liberty_text(CORNER, [INV, NOR], build / "char", build / "lef")


def test_verilog_specify_holds_the_stated_entry(build):
    lib_file, paths = write_views(build)
    text = paths[1].read_text()
    i, j = SPECIFY_POINT
    assert f"index_1[{i}] = {SLEWS[i]:g} ns" in text and f"index_2[{j}] = {LOADS[j]:g} pF" in text
    assert f"(B => Y) = ({table(1.3)[i][j]:g}, {table(1.2)[i][j]:g});" in text
    assert "assign Y = ~(A|B);" in text


def test_specify_check_passes_on_written_views(build):
    print("checking the specify delays of freshly written views")
    lib_file, paths = write_views(build)
    assert specify.main([str(lib_file)] + [str(p) for p in paths]) == 0


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_specify_one_entry_off_fails(build):
    lib_file, paths = write_views(build)
    i, j = SPECIFY_POINT
    t = table(1.3)
    edit(paths[1], f"(B => Y) = ({t[i][j]:g},", f"(B => Y) = ({t[i][j + 1]:g},")
    fails = specify.check(read(lib_file), paths)
    assert len(fails) == 1 and "(B => Y)" in fails[0]


@pytest.mark.parametrize("which", ["rise", "fall"])
def test_specify_rise_and_fall_swapped_fail(build, which):
    lib_file, paths = write_views(build)
    i, j = SPECIFY_POINT
    r, f = table(0.3)[i][j], table(0.2)[i][j]
    # swap the two, and in the second case write both as the other one
    new = f"({f:g}, {r:g})" if which == "rise" else f"({f:g}, {f:g})"
    edit(paths[0], f"({r:g}, {f:g})", new)
    assert specify.check(read(lib_file), paths)


def test_specify_stated_point_moved_fails(build):
    lib_file, paths = write_views(build)
    i, j = SPECIFY_POINT
    edit(paths[0], f"index_1[{i}] = {SLEWS[i]:g} ns", f"index_1[{i}] = {SLEWS[i + 1]:g} ns")
    fails = specify.check(read(lib_file), paths)
    assert any("stated point" in f for f in fails)


def test_specify_missing_and_extra_paths_fail(build):
    lib_file, paths = write_views(build)
    text = paths[1].read_text()
    line = [x for x in text.splitlines() if "(A => Y)" in x][0]
    paths[1].write_text(text.replace(line + "\n", ""))
    fails = specify.check(read(lib_file), paths)
    assert any("A -> Y has no specify path" in f for f in fails)
    paths[1].write_text(text.replace(line, line + "\n" + line.replace("(A => Y)", "(C => Y)")))
    fails = specify.check(read(lib_file), paths)
    assert any("(C => Y) has no Liberty arc" in f for f in fails)


def test_specify_missing_verilog_of_a_liberty_cell_fails(build):
    lib_file, paths = write_views(build)
    fails = specify.check(read(lib_file), paths[:1])
    assert any("no Verilog file" in f for f in fails)


def test_specify_garbled_or_missing_inputs_cannot_run(build):
    lib_file, paths = write_views(build)
    edit(paths[0], "(A => Y) = (", "(A => Y) = (x")
    with pytest.raises(specify.SpecifyError, match="not a number"):
        specify.check(read(lib_file), paths)
    assert specify.main([str(lib_file), str(build / "none.v")]) == 2
    assert specify.main([str(build / "none.lib"), str(paths[1])]) == 2
    lib_file.write_text(lib_file.read_text().replace("cell_rise (", "cell_rise ((", 1))
    with pytest.raises(LibertyError):
        read(lib_file)
    assert specify.main([str(lib_file), str(paths[1])]) == 2


def test_liberty_reader_rejects_stray_text():
    with pytest.raises(LibertyError, match="after the library"):
        parse('library ("x") { a : 1; }\nfoo : 2;')
    with pytest.raises(LibertyError, match="not library"):
        parse('cell ("x") { }')
    with pytest.raises(LibertyError, match="expected"):
        parse('library ("x") { a : 1 }')


def test_tap_verilog_has_no_specify():
    tap = registry()["tap_1"][0]
    text = verilog_text(tap, None, "x.lib")
    assert "specify" not in text and "module edgetherm_hv__tap_1" in text
    with pytest.raises(ValueError, match="needs the Liberty"):
        verilog_text(INV, None, "x.lib")


def test_fill_verilog_holds_its_supply_ports_only():
    text = verilog_text(registry()["fill_1"][0], None, "x.lib")
    print(text)
    assert "module edgetherm_hv__fill_1 (VGND, VNB, VPB, VPWR);" in text
    assert "module edgetherm_hv__fill_1 ();" in text
    for line in ("  supply0 VGND;", "  supply0 VNB;", "  supply1 VPB;", "  supply1 VPWR;"):
        assert line in text
    assert not any(word in text for word in ("input", "output", "assign", "specify"))


def test_frontend_cell_has_its_inputs_analog_pin_and_leakage(build):
    print("writing a Liberty with the frontend from a synthetic characterisation")
    lib = parse(liberty_text(CORNER, [INV, FRONTEND], build / "char", build / "lef"))
    cell = lib.one("cell", "edgetherm_hv__frontend_ss16")
    assert float(cell.attrs["area"]) == pytest.approx(14.88 * 4.07)
    assert [g.name for g in cell.sub("pg_pin")] == ["VGND", "VPWR"]
    assert [(g.attrs["pg_type"], "related_bias_pin" in g.attrs) for g in cell.sub("pg_pin")] == [
        ("primary_ground", False), ("primary_power", False)]
    assert [g.name for g in cell.sub("pin")] == ["SEL", "V_SENSOR"]
    sel = cell.one("pin", "SEL")
    assert sel.attrs["direction"] == "input"
    assert float(sel.attrs["rise_capacitance"]) == 0.00432512 and float(sel.attrs["fall_capacitance"]) == 0.00431967
    assert float(sel.attrs["capacitance"]) == pytest.approx((0.00432512 + 0.00431967) / 2, rel=1e-5)
    assert (sel.attrs["related_power_pin"], sel.attrs["related_ground_pin"]) == ("VPWR", "VGND")
    sensor = cell.one("pin", "V_SENSOR")
    print(f"V_SENSOR attributes {sensor.attrs}")
    assert sensor.attrs["direction"] == "inout" and sensor.attrs["is_analog"] == "true"
    assert "function" not in sensor.attrs and not sensor.groups
    assert float(sensor.attrs["rise_capacitance"]) == 0.0087763 and float(sensor.attrs["fall_capacitance"]) == 0.0087527
    assert [(g.attrs["when"], float(g.attrs["value"])) for g in cell.sub("leakage_power")] == [
        ("!SEL", 0.0120234), ("SEL", 0.000341827)]
    assert not any(pin.sub("timing") or pin.sub("internal_power") for pin in cell.sub("pin"))


def test_liberty_with_the_frontend_is_byte_stable(build):
    a = liberty_text(CORNER, [INV, FRONTEND, NOR], build / "char", build / "lef")
    b = liberty_text(CORNER, [FRONTEND, NOR, INV], build / "char", build / "lef")
    assert a == b


@pytest.mark.parametrize("damage, match", [
    (lambda d: d["arcs"].append(char_json(INV)["arcs"][0]), "a frontend has no arcs"),
    (lambda d: d["pins"].pop("SEL"), "no capacitance of pin SEL"),
    (lambda d: d["pins"].pop("V_SENSOR"), "no capacitance of pin V_SENSOR"),
    (lambda d: d.update(leakage=[]), "no leakage state"),
    (lambda d: d["pins"]["SEL"].update(rise_capacitance_pf=float("inf")), "not a finite number"),
])
def test_damaged_frontend_characterisation_fails(build, damage, match):
    spoil(build, "frontend_ss16", damage)
    with pytest.raises(ValueError, match=match):
        liberty_text(CORNER, [INV, FRONTEND], build / "char", build / "lef")


def test_frontend_verilog_has_its_ports_and_no_logic(build):
    frontend = registry()["frontend_ss16"][0]
    text = verilog_text(frontend, None, "x.lib")
    print(text)
    lines = text.splitlines()
    assert "module edgetherm_hv__frontend_ss16 (" in lines
    assert lines.index("  input SEL,") < lines.index("  inout V_SENSOR") < lines.index(");")
    powered = lines[lines.index("`ifdef USE_POWER_PINS"):lines.index("`endif")]
    assert powered[1:] == ["  inout VGND,", "  inout VPWR,"]
    assert "  supply0 VGND;" in lines and "  supply1 VPWR;" in lines
    assert not any(word in text for word in ("assign", "specify", "VPB", "VNB"))

    # let the specify check pass it, a Liberty cell with no arcs
    lib_file, paths = write_views(build, (INV, frontend))
    assert specify.check(read(lib_file), paths) == []
    print("specify check passes the frontend with no arcs and no specify block")


def test_specify_liberty_arc_with_no_specify_block_fails(build):
    lib_file, paths = write_views(build, (INV, FRONTEND))
    # give the frontend's V_SENSOR a timing group in the Liberty
    edit(lib_file, "is_analog : true;", 'is_analog : true;\n      timing () {\n        related_pin : "SEL";\n      }')
    fails = specify.check(read(lib_file), paths)
    print(fails)
    assert fails == ["edgetherm_hv__frontend_ss16: the Liberty has arcs and the Verilog no specify block"]


# max_capacitance: the largest load whose transitions stay within the top slew (2.0 ns here)

def transitions(rise_at_top: list[float], fall_at_top: list[float]) -> dict:
    """An arc whose transitions at the slowest slew are given by load, and smaller at faster slews."""
    def grid(top: list[float]) -> list[list[float]]:
        return [[round(v * (i + 1) / len(SLEWS), 6) for v in top] for i in range(len(SLEWS))]
    return {"rise_transition": grid(rise_at_top), "fall_transition": grid(fall_at_top)}


FAST = [0.1, 0.2, 0.3, 0.5, 0.8, 1.2, 1.6]


def test_max_capacitance_is_the_top_load_when_every_transition_fits():
    print("max_capacitance: all within 2.0 ns")
    assert max_capacitance([transitions(FAST, FAST)], SLEWS, LOADS, "x") == LOADS[-1]


@pytest.mark.parametrize("top, expected", [(2.0, LOADS[-1]), (2.000001, LOADS[-2])])
def test_max_capacitance_just_past_the_top_slew(top, expected):
    print(f"max_capacitance: last transition {top} ns")
    slow = FAST[:-1] + [top]
    assert max_capacitance([transitions(slow, FAST)], SLEWS, LOADS, "x") == expected


@pytest.mark.parametrize("order", ["rise first", "fall first"])
def test_max_capacitance_takes_the_slower_edge_in_both_orders(order):
    slow = [0.1, 0.2, 0.3, 2.5, 3.0, 4.0, 5.0]
    arc = transitions(slow, FAST) if order == "rise first" else transitions(FAST, slow)
    print(f"max_capacitance: slow {order}")
    assert max_capacitance([arc], SLEWS, LOADS, "x") == LOADS[2]


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_takes_the_slower_arc_in_both_orders(order):
    arcs = [transitions(FAST, FAST), transitions([0.1, 0.2, 2.1, 2.2, 3, 4, 5], FAST)]
    assert max_capacitance(arcs[::1 if order else -1], SLEWS, LOADS, "x") == LOADS[1]


def test_max_capacitance_fails_when_even_the_lightest_load_is_too_slow():
    with pytest.raises(ValueError, match="even at the lightest load"):
        max_capacitance([transitions([2.5] * 7, FAST)], SLEWS, LOADS, "x")


@pytest.mark.parametrize("damage", ["missing table", "short table", "no arcs", "loads out of order"])
def test_max_capacitance_of_a_garbled_characterisation_fails(damage):
    arc = transitions(FAST, FAST)
    arcs, loads = [arc], LOADS
    if damage == "missing table":
        del arc["fall_transition"]
    elif damage == "short table":
        arc["rise_transition"] = [row[:-1] for row in arc["rise_transition"]]
    elif damage == "no arcs":
        arcs = []
    else:
        loads = LOADS[::-1]
    with pytest.raises(ValueError):
        max_capacitance(arcs, SLEWS, loads, "x")


def test_liberty_writes_each_output_its_own_max_capacitance(build):
    print("max_capacitance in the written Liberty: inv_1 slow past the fifth load, nor2t_1 within the grid")
    spoil(build, "inv_1", lambda d: d["arcs"][0].update(transitions([0.1, 0.2, 0.3, 0.5, 0.8, 2.5, 3.0], FAST)))
    lib = parse(liberty_text(CORNER, [INV, NOR], build / "char", build / "lef"))
    limit = {c: float(lib.one("cell", f"edgetherm_hv__{c}").one("pin", "Y").attrs["max_capacitance"])
             for c in ("inv_1", "nor2t_1")}
    assert limit == {"inv_1": LOADS[4], "nor2t_1": LOADS[-1]}


# tie cell

def test_tie_cell_has_constant_outputs_area_and_one_leakage_state(build):
    print("writing a Liberty with conb_1 from a synthetic characterisation")
    lib = parse(liberty_text(CORNER, [INV, CONB], build / "char", build / "lef"))
    cell = lib.one("cell", "edgetherm_hv__conb_1")
    assert float(cell.attrs["area"]) == pytest.approx(1.44 * 4.07)
    assert [g.name for g in cell.sub("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    assert [g.name for g in cell.sub("pin")] == ["HI", "LO"]
    for pin, function in (("HI", "1"), ("LO", "0")):
        attrs = cell.one("pin", pin).attrs
        print(f"{pin}: {attrs}")
        assert attrs == {"direction": "output", "function": function, "related_power_pin": "VPWR",
                         "related_ground_pin": "VGND"}
        assert not cell.one("pin", pin).groups
    (leak,) = cell.sub("leakage_power")
    assert leak.attrs == {"value": "0"} and cell.attrs["cell_leakage_power"] == "0"


def test_tie_cell_leaves_the_other_cells_byte_for_byte(build):
    before = liberty_text(CORNER, [INV, NOR, FRONTEND], build / "char", build / "lef")
    after = liberty_text(CORNER, [INV, NOR, FRONTEND, CONB], build / "char", build / "lef")
    start = after.index('  cell ("edgetherm_hv__conb_1")')
    end = after.index('  cell ("edgetherm_hv__frontend_ss16")')
    print(after[start:end])
    assert after[:start] + after[end:] == before


@pytest.mark.parametrize("damage, match", [
    (lambda d: d["arcs"].append(char_json(INV)["arcs"][0]), "a tie cell has no arcs"),
    (lambda d: d["pins"].update(HI={"rise_capacitance_pf": 0.001, "fall_capacitance_pf": 0.001}),
     "a tie cell has no arcs and no pin capacitance"),
    (lambda d: d.update(leakage=[]), "no leakage state"),
    (lambda d: d["leakage"].append({"when": "", "power_nw": 0.0}), "one leakage state"),
    (lambda d: d["leakage"][0].update(when="HI"), "one leakage state with no condition"),
    (lambda d: d["leakage"][0].update(power_nw=float("nan")), "not a finite number"),
    (lambda d: d.pop("leakage"), "no 'leakage'"),
    (lambda d: d.update(corner="ss_100C_3v00"), "corner"),
])
def test_damaged_tie_characterisation_fails(build, damage, match):
    spoil(build, "conb_1", damage)
    with pytest.raises(ValueError, match=match):
        liberty_text(CORNER, [INV, CONB], build / "char", build / "lef")


def test_missing_tie_characterisation_fails(build):
    (build / "char" / CORNER / "edgetherm_hv__conb_1.json").unlink()
    with pytest.raises(FileNotFoundError, match="no characterisation"):
        liberty_text(CORNER, [INV, CONB], build / "char", build / "lef")


def test_tie_output_of_another_function_fails(build):
    from dataclasses import replace
    odd = replace(CONB, functions=(("HI", "1"), ("LO", "!HI")))
    with pytest.raises(ValueError, match="function '!HI', not 0 or 1"):
        liberty_text(CORNER, [INV, odd], build / "char", build / "lef")


def test_tie_verilog_assigns_constants_with_supplies_and_no_specify():
    text = verilog_text(CONB, None, "x.lib")
    print(text)
    lines = text.splitlines()
    assert "module edgetherm_hv__conb_1 (" in lines
    assert lines.index("  output HI,") < lines.index("  output LO") < lines.index(");")
    powered = lines[lines.index("`ifdef USE_POWER_PINS"):lines.index("`endif")]
    assert powered[1:] == ["  inout VGND,", "  inout VNB,", "  inout VPB,", "  inout VPWR,"]
    assert ["  supply0 VGND;", "  supply0 VNB;", "  supply1 VPB;", "  supply1 VPWR;"] == [
        x for x in lines if x.startswith("  supply")]
    assert "  assign HI = 1'b1;" in lines and "  assign LO = 1'b0;" in lines
    assert "specify" not in text and "index_1" not in text


def test_verilog_of_a_constant_function():
    assert (verilog_expr("1"), verilog_expr("0"), verilog_expr("!A")) == ("1'b1", "1'b0", "~A")


def test_specify_check_passes_a_tie_with_no_specify_block_and_no_arc(build, capsys):
    lib_file, paths = write_views(build, (INV, CONB))
    assert specify.check(read(lib_file), paths) == []
    out = capsys.readouterr().out
    print(out)
    assert "edgetherm_hv__conb_1: no Liberty arc and no specify block, a cell with no timing" in out
    assert specify.main([str(lib_file)] + [str(p) for p in paths]) == 0


def test_specify_tie_with_a_liberty_arc_and_no_specify_block_fails(build):
    lib_file, paths = write_views(build, (INV, CONB))
    edit(lib_file, 'function : "1";', 'function : "1";\n      timing () {\n        related_pin : "LO";\n      }')
    fails = specify.check(read(lib_file), paths)
    print(fails)
    assert fails == ["edgetherm_hv__conb_1: the Liberty has arcs and the Verilog no specify block"]
