# ==============================================================================
# test_hold.py    hold window of S0 against its leakage current
# ==============================================================================
import math

import pytest

from tarn_sizer import ROOT, hold, runner

LIMITS = ROOT / "signoff" / "dlsar.limits.toml"

# Cin of the test sizing at cap_bcs: 0.9 x 1.5 fF/um2 x 25.75 um x 25.75 um and 40 aF/um x 103 um
CIN_BCS = 0.9 * 1.5e-15 * 25.75 ** 2 + 40e-18 * 4 * 25.75
PROBE   = 0.015


def leakage_deck(kit, corner, temp):
    return "\n".join([
        "* S0 off current with 1.2 V held and the input at 0 V",
        *kit.model_lines(corner), f".include {ROOT / 'netlist' / 'dlsar_switch.spice'}", f".temp {temp:g}",
        "xswitch vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd 0 dlsar_switch",
        f"vavdd avdd 0 {corner.vdd:g}", "vphi0 phi0 0 0", f"vphi0_b phi0_b 0 {corner.vdd:g}",
        "vphi1 phi1 0 0", f"vphi1_b phi1_b 0 {corner.vdd:g}",
        "vvra vra 0 0.6", "vvrbt vrbt 0 0.3", "vvin vin 0 0", "vvcin vcin 0 1.2",
        ".control", "op", "echo \"tarn leakage = $&i(vvcin)\"", f"alter vvcin dc = {1.2 - PROBE:g}", "op",
        "echo \"tarn leakage_low = $&i(vvcin)\"", ".endc", ".end", ""])


def test_droop_matches_leakage_current_by_hand(kit, tmp_path):
    corner = hold.corner_named("ff", LIMITS)
    droops = hold.droops(kit, corner, 85, tmp_path / "hold", ROOT / "netlist")
    values = runner.run(kit, leakage_deck(kit, corner, 85), tmp_path / "leakage", ["leakage", "leakage_low"])
    current, lower = -values["leakage"], -values["leakage_low"]

    # The PMOS of S0 turns further off as the held node falls, so the current falls as
    # exp(-droop / slope); then the droop is slope x ln(1 + I t / (C slope)).
    assert current > lower > 0
    slope = PROBE / math.log(current / lower)
    droop = slope * math.log(1 + current * hold.HOLD_NS * 1e-9 / (CIN_BCS * slope))
    assert droops["full_scale_held_input_at_zero"] == pytest.approx(-droop / hold.LSB, rel=0.1)
    assert droops["zero_held_input_at_full"] > 0


def test_input_goes_to_opposite_rail_in_both_directions():
    opposite = [(held, vin) for _, held, vin in hold.CASES if held != vin]
    assert sorted(opposite) == [(0.0, 1.2), (1.2, 0.0)]


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner 'nokit' is not in"):
        hold.corner_named("nokit", LIMITS)


def test_missing_netlists_fail(kit, tmp_path):
    corner = hold.corner_named("ff", LIMITS)
    with pytest.raises(RuntimeError, match="does not exist"):
        hold.droops(kit, corner, 85, tmp_path / "hold", tmp_path)
