# ==============================================================================
# test_hold.py    hold window of S0 against its leakage current
# ==============================================================================
import math

import pytest

from tarn_sizer import ROOT, decks, runner, spec as specification
from tarn_sizer.benches import hold

LIMITS = ROOT / "signoff" / "dlsar.limits.toml"

# Cin of the test sizing at cap_bcs: 0.9 x 1.5 fF/um2 x 25.75 um x 25.75 um and 40 aF/um x 103 um
CIN_BCS = 0.9 * 1.5e-15 * 25.75 ** 2 + 40e-18 * 4 * 25.75
PROBE   = 0.015


@pytest.fixture(scope="module")
def spec():
    return specification.read()


def test_droop_matches_leakage_current_by_hand(kit, spec, tmp_path):
    corner = hold.corner_named("ff", LIMITS)
    droops = hold.droops(kit, spec, corner, 85, tmp_path / "hold", ROOT / "netlist")
    deck = decks.render("s0_leakage", models=kit.model_lines(corner), netlist=ROOT / "netlist" / "dlsar_switch.spice",
                        temp=85, vdd=corner.vdd, held=1.2, vin=0.0, probe=PROBE)
    values = runner.run(kit, deck, tmp_path / "leakage", ["leakage", "leakage_low"])
    current, lower = -values["leakage"], -values["leakage_low"]

    # The PMOS of S0 turns further off as the held node falls, so the current falls as
    # exp(-droop / slope); then the droop is slope x ln(1 + I t / (C slope)).
    assert current > lower > 0
    slope = PROBE / math.log(current / lower)
    droop = slope * math.log(1 + current * spec.hold_s / (CIN_BCS * slope))
    assert droops["full_scale_held_input_at_zero"] == pytest.approx(-droop / spec.lsb, rel=0.1)
    assert droops["zero_held_input_at_full"] > 0


def test_input_goes_to_opposite_rail_in_both_directions():
    opposite = [(held, vin) for _, held, vin in hold.CASES if held != vin]
    assert sorted(opposite) == [(0.0, 1.2), (1.2, 0.0)]


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="corner 'nokit' is not in"):
        hold.corner_named("nokit", LIMITS)


def test_missing_netlists_fail(kit, spec, tmp_path):
    corner = hold.corner_named("ff", LIMITS)
    with pytest.raises(RuntimeError, match="does not exist"):
        hold.droops(kit, spec, corner, 85, tmp_path / "hold", tmp_path)
