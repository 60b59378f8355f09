# ==============================================================================
# test_kit.py    kit location, Liberty header, LEF areas and corners
# ==============================================================================

import pytest

from synthetic import CASES, KIT_LIBERTY, KIT_ROOT, LIMITS, fake_kit, replace_line
from tandem_wave import kit
from tandem_wave.kit import KitError

CELLS = ["sg13g2_inv_1", "sg13g2_buf_8"]
LEF = KIT_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"


# ------------------------------------------------------------------------------
# Kit location
# ------------------------------------------------------------------------------

def test_no_pdk_root_is_a_kit_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit.kit_paths()


def test_empty_pdk_root_is_a_kit_error(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=f"kit ihp-sg13g2 not found under PDK_ROOT={tmp_path}"):
        kit.kit_paths()


def test_wrong_kit_name_raises(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.kit_paths("nokit")
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        kit.build_conventions(CELLS, LIMITS, kit="nokit")


def test_kit_paths_of_installed_kit(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(KIT_ROOT))
    paths = kit.kit_paths()
    assert paths["lef"] == LEF
    assert paths["liberty_dir"] == KIT_LIBERTY


def test_kit_missing_lef_names_the_file(monkeypatch, tmp_path):
    root, _ = fake_kit(tmp_path, edit=lambda text: text, leave_out=("lef",))
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match="kit file missing: .*sg13g2_stdcell.lef"):
        kit.kit_paths()


# ------------------------------------------------------------------------------
# Kit Liberty header
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("edit, complaint", [
    (replace_line("input_threshold_pct_rise : 50;", "input_threshold_pct_rise : fifty;"),
     "input_threshold_pct_rise is not a number"),
    (replace_line("  slew_upper_threshold_pct_fall : 80;\n", ""),
     "header lacks slew_upper_threshold_pct_fall"),
    (replace_line("  time_unit : \"1ns\";\n", ""), "header lacks time_unit"),
    (replace_line("nom_voltage : 1.2;", "nom_voltage : 1.200001;"),
     "nom_voltage 1.200001 differs from corner tt"),
    (replace_line("  delay_model : table_lookup;", "  delay_model : table_lookup;\n  {"),
     "kit Liberty cannot be parsed"),
    (None, "kit Liberty not found"),
])
def test_garbled_kit_liberty_raises_naming_the_file(monkeypatch, tmp_path, edit, complaint):
    root, liberty = fake_kit(tmp_path, edit)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match=complaint) as raised:
        kit.build_conventions(CELLS, LIMITS)
    assert str(liberty) in str(raised.value)


def test_kit_liberty_header_of_typical_corner():
    header = kit.read_liberty_header(KIT_LIBERTY / "sg13g2_stdcell_typ_1p20V_25C.lib", CELLS)
    assert header["input_threshold_pct_rise"] == 50.0
    assert header["slew_lower_threshold_pct_fall"] == 20.0
    assert header["slew_upper_threshold_pct_rise"] == 80.0
    assert header["time_unit"] == {"scale": 1.0, "unit": "ns"}
    assert header["capacitive_load_unit"] == {"scale": 1.0, "unit": "pf"}
    assert header["cells"]["sg13g2_buf_8"]["pins"]["X"]["max_capacitance"] == pytest.approx(2.4)
    assert header["cells"]["sg13g2_inv_1"]["pins"]["Y"]["max_capacitance"] == pytest.approx(0.3)


# ------------------------------------------------------------------------------
# LEF areas
# ------------------------------------------------------------------------------

def test_read_lef_areas_of_built_cells():
    areas = kit.read_lef_areas(LEF, CELLS)
    assert areas["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78)
    assert areas["sg13g2_buf_8"] == pytest.approx(6.24 * 3.78)


def test_read_lef_areas_macro_without_size_raises():
    with pytest.raises(KitError, match="MACRO sg13g2_inv_1 has no SIZE"):
        kit.read_lef_areas(CASES / "lef_without_size.lef", ["sg13g2_inv_1"])


def test_read_lef_areas_absent_macro_raises():
    with pytest.raises(KitError, match="no MACRO sg13g2_buf_8"):
        kit.read_lef_areas(CASES / "lef_without_size.lef", ["sg13g2_buf_8"])


def test_read_lef_areas_missing_file_raises(tmp_path):
    with pytest.raises(KitError, match="sg13g2_stdcell.lef"):
        kit.read_lef_areas(tmp_path / "sg13g2_stdcell.lef", CELLS)


# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

def test_liberty_name_of_the_three_corners():
    corners, _ = kit.read_corners(LIMITS)
    names = {name: kit.liberty_name(corner) for name, corner in corners.items()}
    assert names == {"tt": "sg13g2_stdcell_typ_1p20V_25C",
                     "ss": "sg13g2_stdcell_slow_1p08V_125C",
                     "ff": "sg13g2_stdcell_fast_1p32V_m40C"}
    for name in names.values():
        assert (KIT_LIBERTY / f"{name}.lib").is_file()


def test_liberty_name_rounds_supply_and_temperature():
    corner = {"process": "ff", "vdd": 1.65, "temp": -40.2}
    assert kit.liberty_name(corner) == "sg13g2_stdcell_fast_1p65V_m40C"


@pytest.mark.parametrize("case, complaint", [
    ("limits_garbled", "limits_garbled.toml"),
    ("limits_nokit", "kit is 'nokit', expected ihp-sg13g2"),
    ("limits_corner_without_vdd", "corner without 'vdd'"),
    ("limits_unknown_process", "process 'sf' has no MOS corner"),
    ("limits_no_corner", "no corner"),
])
def test_read_corners_bad_limits_raise(case, complaint):
    with pytest.raises(KitError, match=complaint):
        kit.read_corners(CASES / f"{case}.toml")


def test_read_corners_missing_file_raises(tmp_path):
    with pytest.raises(KitError, match="limits file not found"):
        kit.read_corners(tmp_path / "limits.toml")


def test_model_section_missing_raises():
    corners, _ = kit.read_corners(LIMITS)
    with pytest.raises(KitError, match="section mos_ss not found"):
        kit.check_model_sections(CASES / "models_without_ss.lib", corners)
    kit.check_model_sections(KIT_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
                             / "cornerMOSlv.lib", corners)
