"""Rule table loader tests."""
import re
from pathlib import Path

import pytest

from edgetherm_hvgen.rules import DEFAULT, RuleError, load

TEXT = DEFAULT.read_text()


def write(tmp_path: Path, text: str) -> Path:
    p = tmp_path / "rules.toml"
    p.write_text(text)
    return p


def test_clean_table_loads():
    r = load()
    assert r.nm("row_height") == 4070
    assert r.nm("site_width") == 480
    assert r.layer("hvi") == (75, 20)
    assert r.device("nfet") == "sky130_fd_pr__nfet_g5v0d10v5"


def test_missing_file_fails(tmp_path):
    with pytest.raises(RuleError, match="not found"):
        load(tmp_path / "none.toml")


def test_garbled_file_fails(tmp_path):
    with pytest.raises(RuleError, match="not a readable TOML"):
        load(write(tmp_path, TEXT.replace("[kit]", "[kit", 1)))


def test_binary_file_fails(tmp_path):
    p = tmp_path / "rules.toml"
    p.write_bytes(bytes(range(256)))
    with pytest.raises(RuleError):
        load(p)


def test_missing_key_named(tmp_path):
    text = re.sub(r"^licon_size .*\n", "", TEXT, flags=re.M)
    with pytest.raises(RuleError, match="missing key 'licon_size'"):
        load(write(tmp_path, text))


def test_misspelt_key_named(tmp_path):
    text = TEXT.replace("licon_space ", "licon_spase ", 1)
    with pytest.raises(RuleError, match="unknown key 'licon_spase'"):
        load(write(tmp_path, text))


def test_unknown_section_named(tmp_path):
    with pytest.raises(RuleError, match=r"unknown section \[extra\]"):
        load(write(tmp_path, TEXT + "\n[extra]\nx = 1\n"))


def edited_fails(tmp_path: Path, old: str, new: str, match: str) -> None:
    """Replace OLD by NEW in the clean table and expect the loader to stop with MATCH."""
    text = TEXT.replace(old, new, 1)
    assert text != TEXT, f"{old!r} is not in the table"
    with pytest.raises(RuleError, match=match):
        load(write(tmp_path, text))


def test_value_of_wrong_type_fails(tmp_path):
    edited_fails(tmp_path, 'row_height           = { um = 4.07,', 'row_height           = { um = "4.07",',
                 "row_height")


def test_entry_without_source_fails(tmp_path):
    edited_fails(tmp_path, 'licon_size           = { um = 0.17,   rule = "licon.1" }', 'licon_size = { um = 0.17 }',
                 "licon_size names no source")


@pytest.mark.parametrize("value", ["0.172", "0.168"])
def test_off_grid_value_fails_both_sides(tmp_path, value):
    edited_fails(tmp_path, "licon_size           = { um = 0.17,", f"licon_size           = {{ um = {value},",
                 "off the 0.005 um grid")


def test_bad_gds_pair_fails(tmp_path):
    with pytest.raises(RuleError, match="li1"):
        load(write(tmp_path, TEXT.replace("li1          = [67, 20]", "li1          = [67]", 1)))


def test_wrong_kit_library_name_fails(tmp_path):
    with pytest.raises(RuleError, match="library"):
        load(write(tmp_path, TEXT.replace('library = "edgetherm_hv"', 'library = "nokit"', 1)))


def test_unknown_rule_lookup_fails():
    with pytest.raises(RuleError, match="no rule 'nokit_width'"):
        load().nm("nokit_width")


def test_negative_template_y_loads():
    assert load().nm("hvi_bottom") == -265


def test_negative_kit_rule_fails(tmp_path):
    edited_fails(tmp_path, "licon_size           = { um = 0.17,", "licon_size           = { um = -0.17,",
                 "licon_size: um must be >= 0")


@pytest.mark.parametrize("value", ["29.755", "29.765"])
def test_tap_pitch_off_whole_sites_fails_both_sides(tmp_path, value):
    edited_fails(tmp_path, "tap_pitch_max        = { um = 29.76,", f"tap_pitch_max        = {{ um = {value},",
                 "tap_pitch_max is not a whole number of sites")


def test_frontend_constants_load():
    r = load()
    print(r.frontend("tc_frontend_ss16_mv_per_c"), r.frontend("t_sample_us"), r.frontend("c_sample_pf"))
    assert r.frontend("tc_frontend_ss16_mv_per_c") == -2.0283
    assert r.frontend("tc_frontend_ss4_mv_per_c") == -1.8873
    assert r.frontend("t_sample_us") == 10 and r.frontend("c_sample_pf") == 1
    assert (r.frontend("p2_w_um"), r.frontend("p2_l_um")) == (0.84, 0.5)


def test_unknown_frontend_constant_fails():
    with pytest.raises(RuleError, match="no constant 'nokit_tc'"):
        load().frontend("nokit_tc")


def test_missing_frontend_constant_fails(tmp_path):
    text = re.sub(r"^c_sample_pf .*\n", "", TEXT, flags=re.M)
    with pytest.raises(RuleError, match="missing key 'c_sample_pf'"):
        load(write(tmp_path, text))


def test_zero_tc_fails(tmp_path):
    edited_fails(tmp_path, "mv_per_c = -2.0283,", "mv_per_c = 0,", "tc_frontend_ss16_mv_per_c: mv_per_c must be non-zero")


@pytest.mark.parametrize("old, new", [("us = 10,", "us = 0,"), ("us = 10,", "us = -10,"), ("pf = 1,", "pf = -1,")])
def test_sample_time_and_capacitor_must_be_positive(tmp_path, old, new):
    edited_fails(tmp_path, old, new, "must be > 0")


def test_frontend_constant_in_another_unit_fails(tmp_path):
    edited_fails(tmp_path, "t_sample_us = { us = 10,", "t_sample_us = { um = 10,", "t_sample_us")


@pytest.mark.parametrize("value", ["0.715", "0.725", "-0.24"])
def test_v_sensor_off_a_vertical_track_fails(tmp_path, value):
    edited_fails(tmp_path, "v_sensor_x           = { um = 0.72,", f"v_sensor_x           = {{ um = {value},",
                 "v_sensor_x lies on no vertical track")


@pytest.mark.parametrize("value", ["1.195", "1.205", "-0.24"])
def test_lvpwr_off_a_vertical_track_fails(tmp_path, value):
    edited_fails(tmp_path, "lvpwr_x              = { um = 1.20,", f"lvpwr_x              = {{ um = {value},",
                 "lvpwr_x lies on no vertical track")


def test_lvpwr_on_the_v_sensor_track_fails(tmp_path):
    print("rules: lvpwr_x moved onto v_sensor_x's track 1 must fail")
    edited_fails(tmp_path, "lvpwr_x              = { um = 1.20,", "lvpwr_x              = { um = 0.72,",
                 "lvpwr_x and v_sensor_x lie on one vertical track")


def test_ring_constants_load():
    r = load()
    print(r.ring("lvpwr_v"), r.ring("out_load_ff"), r.ring("period_ro_ctat_ns"), r.ring("period_ro_ptat_ns"))
    assert r.ring("out_load_ff") == 8.66
    assert 1.3 <= r.ring("lvpwr_v") <= 1.8


def test_unknown_ring_constant_fails():
    with pytest.raises(RuleError, match="no constant 'nokit_v'"):
        load().ring("nokit_v")


@pytest.mark.parametrize("old, new", [("lvpwr_v     = { v = ", "lvpwr_v     = { v = -"),
                                      ("out_load_ff = { ff = 8.66,", "out_load_ff = { ff = 0,")])
def test_ring_constants_must_be_positive(tmp_path, old, new):
    edited_fails(tmp_path, old, new, "must be")


@pytest.mark.parametrize("key", ["rail_layer", "pin_layer", "v_sensor_layer", "lvpwr_layer"])
def test_layer_choice_off_the_routing_layers_fails(tmp_path, key):
    old = re.search(rf'^{key} +=\s*{{ layer = "\w+"', TEXT, re.M).group(0)
    edited_fails(tmp_path, old, old.rsplit('"', 2)[0] + '"met9"', f"{key} names no routing layer")
