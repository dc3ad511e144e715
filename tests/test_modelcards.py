"""Kit model cards written out of a library section."""
import pytest

from edgetherm_hvgen.modelcards import ModelError, section_cards


def library(tmp_path):
    (tmp_path / "corners").mkdir()
    (tmp_path / "corners" / "tt.spice").write_text("* tt\n")
    (tmp_path / "parameters.spice").write_text(".lib fet\n.param tox = 1\n.include 'fet.spice'\n.endl\n")
    path = tmp_path / "models.lib.spice"
    path.write_text("* models\n.lib tt\n.param corner = 0\n.include \"corners/tt.spice\"\n"
                    ".lib parameters.spice fet\n.endl\n.lib ss\n.endl\n")
    return path


def test_a_section_gives_its_params_includes_and_nested_sections(tmp_path):
    cards = section_cards(library(tmp_path), "tt")
    print("\n".join(cards))
    assert cards == [".param corner = 0", f".include {tmp_path / 'corners' / 'tt.spice'}", ".param tox = 1",
                     f".include {tmp_path / 'fet.spice'}"]


def test_an_empty_section_gives_no_cards(tmp_path):
    assert section_cards(library(tmp_path), "ss") == []


def test_a_missing_library_or_section_fails(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        section_cards(tmp_path / "none.lib.spice", "tt")
    with pytest.raises(ModelError, match="no section ff"):
        section_cards(library(tmp_path), "ff")


def test_a_device_line_in_a_section_fails(tmp_path):
    path = library(tmp_path)
    path.write_text(path.read_text().replace(".param corner = 0", "m1 d g s b nfet"))
    with pytest.raises(ModelError, match="cannot be placed"):
        section_cards(path, "tt")
