# ==============================================================================
# test_kit.py    kit paths, corners and model sections
# ==============================================================================
import pytest

from tarn_sizer import ROOT
from tarn_sizer.kit import Corner, Kit, KitError, read_corners


# ------------------------------------------------------------------------------
# Temperatures
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("temp", [-273.15, -300.0, float("nan"), "cold"])
def test_corner_at_or_below_absolute_zero_fails(temp):
    with pytest.raises(KitError, match="tt"):
        Corner("tt", "tt", 1.2, temp)
    with pytest.raises(KitError):
        Corner("tt", "tt", 1.2, 27.0).at(temp=temp)


def test_corner_just_above_absolute_zero_stands():
    assert Corner("tt", "tt", 1.2, -273.0).temp == -273.0


# ------------------------------------------------------------------------------
# Kit paths
# ------------------------------------------------------------------------------
def test_unknown_kit_fails():
    with pytest.raises(KitError, match=r"kit 'nokit' is not one this flow supports \(ihp-sg13g2\)"):
        Kit("nokit")


def test_kit_not_installed_under_root_fails(tmp_path):
    with pytest.raises(KitError, match="not installed under PDK_ROOT"):
        Kit("ihp-sg13g2", root=tmp_path)


def test_kit_lacking_capacitor_library_fails(tmp_path):
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".lib mos_tt\n.endl mos_tt\n")
    with pytest.raises(KitError, match="cornerCAP.lib"):
        Kit("ihp-sg13g2", root=tmp_path)


def test_kit_gives_its_standard_cells(kit):
    path = kit.standard_cells()
    assert path.is_file() and ".subckt sg13g2_inv_2 " in path.read_text()


def test_kit_lacking_its_standard_cells_fails(tmp_path):
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "models").mkdir(parents=True)
    for name in ("cornerMOSlv.lib", "cornerCAP.lib"):
        (folder / "models" / name).write_text("* placeholder\n")
    (folder / ".spiceinit").write_text("* placeholder\n")
    with pytest.raises(KitError, match="sg13g2_stdcell.spice"):
        Kit("ihp-sg13g2", root=tmp_path).standard_cells()


def test_kit_finds_corner_libraries(kit):
    assert (kit.models / "cornerMOSlv.lib").is_file()
    assert (kit.models / "cornerCAP.lib").is_file()
    assert kit.environment()["PDK"] == "ihp-sg13g2"


def test_capacitor_sections_are_typ_bcs_wcs(kit):
    assert {"cap_typ", "cap_bcs", "cap_wcs"} <= kit.sections("cornerCAP.lib")
    assert "cap_tt" not in kit.sections("cornerCAP.lib")


# ------------------------------------------------------------------------------
# Model sections
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("process, cap, mismatch, mos_section, cap_section", [
    ("tt", "typ", False, "mos_tt",          "cap_typ"),
    ("ff", "bcs", False, "mos_ff",          "cap_bcs"),
    ("ss", "wcs", False, "mos_ss",          "cap_wcs"),
    ("tt", "typ", True,  "mos_tt_mismatch", "cap_typ_mismatch"),
    ("ff", "bcs", True,  "mos_ff_mismatch", "cap_bcs_mismatch"),
    ("ss", "wcs", True,  "mos_ss_mismatch", "cap_wcs_mismatch"),
])
def test_model_lines_name_kit_sections(kit, process, cap, mismatch, mos_section, cap_section):
    corner = Corner(process, process, 1.2, 27, cap=cap)
    assert kit.model_lines(corner, mismatch=mismatch) == [
        f".lib {kit.models / 'cornerMOSlv.lib'} {mos_section}",
        f".lib {kit.models / 'cornerCAP.lib'} {cap_section}",
    ]


def test_unknown_capacitor_section_fails(kit):
    with pytest.raises(KitError, match="'cap_tt' is not in the kit's cornerCAP.lib"):
        kit.section("cornerCAP.lib", "cap_tt")


def test_capacitor_corner_tt_fails_in_model_lines(kit):
    with pytest.raises(KitError, match="capacitor corner 'tt'"):
        kit.model_lines(Corner("tt", "tt", 1.2, 27, cap="tt"))


def test_capacitor_name_as_process_fails_in_model_lines(kit):
    with pytest.raises(KitError, match="process 'typ'"):
        kit.model_lines(Corner("typ", "typ", 1.2, 27))


def test_missing_model_library_fails(kit):
    with pytest.raises((KitError, OSError)):
        kit.section("cornerNONE.lib", "mos_tt")


# ------------------------------------------------------------------------------
# Corners of a limits table
# ------------------------------------------------------------------------------
def test_read_corners_gives_kit_and_corners(cases):
    name, corners = read_corners(cases / "corners.limits.toml")
    assert name == "ihp-sg13g2"
    assert corners == [
        Corner("tt",      "tt", 1.2,  27,  "typ", "typ"),
        Corner("ff_hot",  "ff", 1.32, 85,  "bcs", "bcs"),
        Corner("ss_cold", "ss", 1.08, -40, "wcs", "wcs"),
    ]


def test_corner_at_changes_only_temperature_and_supply():
    corner = Corner("ss_cold", "ss", 1.08, -40, "wcs", "wcs")
    assert corner.at(temp=85) == Corner("ss_cold", "ss", 1.08, 85, "wcs", "wcs")
    assert corner.at(vdd=1.2) == Corner("ss_cold", "ss", 1.2, -40, "wcs", "wcs")


def test_read_corners_garbled_fails(cases):
    with pytest.raises(KitError, match="not readable"):
        read_corners(cases / "garbled.toml")


def test_read_corners_without_corner_fails(cases):
    with pytest.raises(KitError, match=r"no \[\[corner\]\]"):
        read_corners(cases / "no_corner.limits.toml")


def test_read_corners_lacking_process_fails(cases):
    with pytest.raises(KitError, match="lacks 'process'"):
        read_corners(cases / "no_process.limits.toml")


def test_read_corners_missing_file_fails(tmp_path):
    with pytest.raises((KitError, OSError)):
        read_corners(tmp_path / "none.limits.toml")


def test_limits_corner_with_cap_tt_fails_in_model_lines(kit, cases):
    _, corners = read_corners(cases / "cap_tt.limits.toml")
    with pytest.raises(KitError, match="capacitor corner 'tt'"):
        kit.model_lines(corners[0])


def test_signoff_corners_resolve_to_kit_sections(kit):
    name, corners = read_corners(ROOT / "signoff" / "dlsar.limits.toml")
    assert name == kit.name
    for corner in corners:
        assert len(kit.model_lines(corner)) == 2
        assert len(kit.model_lines(corner, mismatch=True)) == 2
