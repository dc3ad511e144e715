"""Rule table loader."""
from __future__ import annotations

import math
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "rules" / "sky130_hv.toml"

# Every key the generator reads. Section -> key -> kind of entry.
#   "um": {um = number, rule|why = text}   "um2": {um2 = number, rule = text}
#   "layer": {layer = name, why = text}    "gds": [layer, datatype]   "str": text
#   "mv_per_c", "v_per_v", "us", "pf": {unit = number, why = text}, the frontend's design constants
#   "v", "ff", "ns": {unit = number, why = text}, the ring's design constants
SCHEMA: dict[str, dict[str, str]] = {
    "meta": {"library": "str", "grid_um": "num", "dbu_um": "num"},
    "layers": {k: "gds" for k in (
        "nwell", "nwell_label", "nwell_pin", "pwell_label", "pwell_pin", "diff", "tap", "poly",
        "licon1", "npc", "nsdm", "psdm", "hvi", "hvntm", "li1", "li1_label", "li1_pin", "mcon",
        "met1", "met1_label", "met1_pin", "via", "met2", "met2_label", "met2_pin", "prboundary")},
    "devices": {"nfet": "str", "pfet": "str"},
    "kit": {
        **{k: "um" for k in (
            "gate_length_min", "poly_width", "poly_space", "poly_ext_gate", "diff_ext_gate",
            "poly_to_diff", "diff_width_mv", "tap_width", "diff_space_mv", "diff_to_tap_mv",
            "ndiff_to_ptap_mv", "nwdiff_to_ptap_mv", "ndiff_to_nwell_mv", "ptap_to_nwell",
            "nwell_enc_pdiff_mv", "nwell_enc_ntap_mv", "nwell_width", "nwell_space_hv", "hvi_width",
            "hvi_space", "hvi_enc_difftap", "hvntm_width", "hvntm_space", "hvntm_enc_ndiff", "implant_width",
            "implant_space", "implant_enc_diff", "licon_size", "licon_space", "licon_diff_enc",
            "licon_diff_enc_dir", "licon_tap_enc_dir", "licon_to_gate", "licon_poly_enc",
            "licon_poly_enc_dir", "pc_to_diff", "pc_to_pdiff", "pc_to_psdm", "npc_enc_pc", "npc_width",
            "npc_space", "licon_diff_to_npc", "li_width", "li_space", "li_enc_licon_dir", "mcon_size",
            "mcon_space", "m1_enc_mcon", "m1_enc_mcon_dir", "m1_width", "m1_space", "tap_distance",
            "via_size", "m1_enc_via", "m1_enc_via_dir", "m2_width", "m2_space", "m2_enc_via",
            "m2_enc_via_dir")},
        "tap_area": "um2", "li_area": "um2"},
    "template": {
        **{k: "um" for k in (
            "row_height", "site_width", "m1_pitch", "m1_offset", "vtrack_pitch", "vtrack_offset",
            "rail_width", "rail_li1_width", "rail_mcon_pitch", "nwell_bottom", "nwell_top",
            "well_side_overhang", "hvi_bottom", "hvi_top", "ptap_bottom", "ptap_top", "ntap_bottom",
            "ntap_top", "edge_psdm_bottom", "edge_psdm_top", "edge_nsdm_bottom", "edge_nsdm_top",
            "implant_split", "tap_implant_overhang", "hvntm_bottom", "hvntm_top", "ndiff_floor",
            "ndiff_top", "pdiff_bottom", "pdiff_ceiling", "diff_side_inset", "gate_contact_bottom",
            "gate_contact_top", "tap_pitch_max", "v_sensor_x", "lvpwr_x", "island_bottom", "island_side_inset",
            "island_space")},
        "rail_layer": "layer", "pin_layer": "layer", "v_sensor_layer": "layer", "lvpwr_layer": "layer"},
    "frontend": {"tc_frontend_ss16_mv_per_c": "mv_per_c", "tc_frontend_ss4_mv_per_c": "mv_per_c",
                 "sv_frontend_ss16_v_per_v": "v_per_v", "sv_frontend_ss4_v_per_v": "v_per_v",
                 "t_sample_us": "us", "c_sample_pf": "pf", "p2_w_um": "um", "p2_l_um": "um"},
    "ring": {"lvpwr_v": "v", "out_load_ff": "ff", "period_ro_ctat_ns": "ns", "period_ro_ptat_ns": "ns"},
    "policy": {"taps": "str", "tap_cell": "str"},
}

ENTRY_KEYS = {"um": ({"um"}, {"rule", "why"}), "um2": ({"um2"}, {"rule", "why"}),
              "layer": ({"layer"}, {"why"}), "mv_per_c": ({"mv_per_c"}, {"why"}), "us": ({"us"}, {"why"}),
              "v_per_v": ({"v_per_v"}, {"why"}), "pf": ({"pf"}, {"why"}), "v": ({"v"}, {"why"}),
              "ff": ({"ff"}, {"why"}), "ns": ({"ns"}, {"why"})}
NUMERIC = ("um", "um2", "mv_per_c", "v_per_v", "us", "pf", "v", "ff", "ns")
KNOWN_ROUTING_LAYERS = {"li1", "met1", "met2"}


class RuleError(ValueError):
    """The rule table is missing, garbled or names a key the generator does not know."""


class Rules:
    def __init__(self, data: dict, path: Path):
        self.path = path
        self.data = data
        self.dbu = float(data["meta"]["dbu_um"])
        self.grid = float(data["meta"]["grid_um"])

    # values -----------------------------------------------------------------------------------
    def um(self, section: str, key: str) -> float:
        return float(self.data[section][key]["um"])

    def nm(self, key: str) -> int:
        """A kit or template length, in database units (nm); template keys win no clash (none exist)."""
        section = "kit" if key in self.data["kit"] else "template"
        if key not in self.data[section]:
            raise RuleError(f"{self.path}: no rule '{key}' in [kit] or [template]")
        entry = self.data[section][key]
        if "um" not in entry:
            raise RuleError(f"{self.path}: [{section}] {key} is not a length")
        return round(entry["um"] / self.dbu)

    def area_um2(self, key: str) -> float:
        return float(self.data["kit"][key]["um2"])

    def layer(self, name: str) -> tuple[int, int]:
        if name not in self.data["layers"]:
            raise RuleError(f"{self.path}: no layer '{name}' in [layers]")
        a, b = self.data["layers"][name]
        return int(a), int(b)

    def device(self, kind: str) -> str:
        return self.data["devices"][kind]

    def choice(self, key: str) -> str:
        return self.data["template"][key]["layer"]

    def frontend(self, key: str) -> float:
        """A frontend design constant, in the unit its key names."""
        if key not in self.data["frontend"]:
            raise RuleError(f"{self.path}: no constant '{key}' in [frontend]")
        entry = self.data["frontend"][key]
        return float(next(entry[k] for k in NUMERIC if k in entry))

    def ring(self, key: str) -> float:
        """A ring design constant, in the unit its key names."""
        if key not in self.data["ring"]:
            raise RuleError(f"{self.path}: no constant '{key}' in [ring]")
        entry = self.data["ring"][key]
        return float(next(entry[k] for k in NUMERIC if k in entry))

    def rule_name(self, key: str) -> str:
        section = "kit" if key in self.data["kit"] else "template"
        e = self.data[section][key]
        return e.get("rule") or e.get("why", "")


def _check(data: dict, path: Path) -> None:
    for section, keys in SCHEMA.items():
        if section not in data:
            raise RuleError(f"{path}: missing section [{section}]")
        if not isinstance(data[section], dict):
            raise RuleError(f"{path}: [{section}] is not a table")
        for key in data[section]:
            if key not in keys:
                raise RuleError(f"{path}: unknown key '{key}' in [{section}] (misspelt?)")
        for key, kind in keys.items():
            if key not in data[section]:
                raise RuleError(f"{path}: missing key '{key}' in [{section}]")
            _check_entry(path, section, key, kind, data[section][key])
    for section in data:
        if section not in SCHEMA:
            raise RuleError(f"{path}: unknown section [{section}]")
    grid = data["meta"]["grid_um"]
    for section in ("kit", "template"):
        for key, e in data[section].items():
            if "um" in e:
                steps = e["um"] / grid
                if abs(steps - round(steps)) > 1e-6:
                    raise RuleError(f"{path}: [{section}] {key} = {e['um']} um is off the {grid} um grid")
    tmpl = data["template"]
    sites = tmpl["tap_pitch_max"]["um"] / tmpl["site_width"]["um"]
    if abs(sites - round(sites)) > 1e-6:
        raise RuleError(f"{path}: [template] tap_pitch_max is not a whole number of sites")
    strips = {}
    for key in ("v_sensor_x", "lvpwr_x"):
        tracks = (tmpl[key]["um"] - tmpl["vtrack_offset"]["um"]) / tmpl["vtrack_pitch"]["um"]
        if tracks < 0 or abs(tracks - round(tracks)) > 1e-6:
            raise RuleError(f"{path}: [template] {key} lies on no vertical track")
        strips[key] = round(tracks)
    if strips["v_sensor_x"] == strips["lvpwr_x"]:
        raise RuleError(f"{path}: [template] lvpwr_x and v_sensor_x lie on one vertical track")
    for key in ("rail_layer", "pin_layer", "v_sensor_layer", "lvpwr_layer"):
        if data["template"][key]["layer"] not in KNOWN_ROUTING_LAYERS:
            raise RuleError(f"{path}: [template] {key} names no routing layer of the kit")
    if data["meta"]["library"] != "edgetherm_hv":
        raise RuleError(f"{path}: [meta] library is not edgetherm_hv")


def _check_entry(path: Path, section: str, key: str, kind: str, value) -> None:
    where = f"{path}: [{section}] {key}"
    if kind == "str":
        if not isinstance(value, str) or not value:
            raise RuleError(f"{where} must be a non-empty string")
    elif kind == "num":
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise RuleError(f"{where} must be a positive number")
    elif kind == "gds":
        if (not isinstance(value, list) or len(value) != 2
                or not all(isinstance(v, int) and not isinstance(v, bool) and 0 <= v < 256 for v in value)):
            raise RuleError(f"{where} must be [layer, datatype], two integers 0 to 255")
    else:
        if not isinstance(value, dict):
            raise RuleError(f"{where} must be an inline table such as {{ um = 0.17, rule = \"licon.1\" }}")
        need, cite = ENTRY_KEYS[kind]
        have = set(value)
        extra = have - need - cite
        if extra:
            raise RuleError(f"{where} has unknown field(s) {sorted(extra)}")
        if not need <= have:
            raise RuleError(f"{where} lacks {sorted(need - have)}")
        if not (have & cite):
            raise RuleError(f"{where} names no source (one of {sorted(cite)})")
        for c in have & cite:
            if not isinstance(value[c], str) or not value[c].strip():
                raise RuleError(f"{where}: '{c}' must be a non-empty string")
        if kind in NUMERIC:
            v = value[kind]
            if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
                raise RuleError(f"{where}: {kind} must be a finite number")
            # allow negative template y values, which lie below the VGND edge
            if v < 0 and section not in ("template", "frontend"):
                raise RuleError(f"{where}: {kind} must be >= 0")
            if section == "ring" and v == 0:
                raise RuleError(f"{where}: {kind} must be > 0")
            # a TC may take either sign, and every other frontend constant is a size or a time
            if section == "frontend" and (v == 0 or v < 0 and kind != "mv_per_c"):
                raise RuleError(f"{where}: {kind} must be " + ("non-zero" if kind == "mv_per_c" else "> 0"))
        if kind == "layer" and not isinstance(value["layer"], str):
            raise RuleError(f"{where}: layer must be a layer name")


def load(path: str | Path | None = None) -> Rules:
    p = Path(path) if path else DEFAULT
    if not p.is_file():
        raise RuleError(f"{p}: rule table not found")
    try:
        data = tomllib.loads(p.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as e:
        raise RuleError(f"{p}: not a readable TOML file: {e}") from e
    _check(data, p)
    return Rules(data, p)
