# ==============================================================================
# test_equations.py    halving and passive-subtraction hand calculations
# ==============================================================================
import math

import numpy as np
import pytest

from tarn_sizer.sizing import equations as eq

PF        = 1e-12
OHM       = 1e3
TOLERANCE = 1.2 / 256 * 0.25


def linear(difference):
    return difference / OHM


# ------------------------------------------------------------------------------
# Halving
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("cra, crb, final", [
    (1 * PF, 1 * PF, 0.6),
    (1 * PF, 2 * PF, 0.4),
    (2 * PF, 1 * PF, 0.8),
])
def test_halving_final_shares_charge(cra, crb, final):
    assert eq.halving_final(1.2, cra, crb) == pytest.approx(final, rel=1e-12)


def test_halving_time_of_linear_switch_equals_tau_log():
    # tau = R C / 2 = 0.5 ns, from 1.2 V down to twice the tolerance: about 3.119 ns
    expected = 0.5e-9 * math.log(1.2 / (2 * TOLERANCE))
    assert expected == pytest.approx(3.119e-9, rel=1e-3)
    assert eq.halving_time(linear, 1.2, 1 * PF, 1 * PF, TOLERANCE) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("cra, crb, end", [
    (1 * PF, 2 * PF, 3 * TOLERANCE),
    (2 * PF, 1 * PF, 1.5 * TOLERANCE),
])
def test_halving_time_with_unequal_caps(cra, crb, end):
    tau = OHM * cra * crb / (cra + crb)
    assert eq.halving_time(linear, 1.2, cra, crb, TOLERANCE) == pytest.approx(tau * math.log(1.2 / end), rel=0.005)


def test_halving_tau_is_resistance_times_series_caps():
    assert eq.halving_tau(OHM, 1 * PF, 1 * PF) == pytest.approx(0.5e-9, rel=1e-12)
    assert eq.halving_tau(OHM, 1 * PF, 3 * PF) == pytest.approx(0.75e-9, rel=1e-12)


def test_halving_nodes_meet_at_final_value():
    high, low = eq.halving_nodes(0.3, 1.2, 1 * PF, 2 * PF)
    assert high == pytest.approx(0.4 + 0.2, rel=1e-12)
    assert low  == pytest.approx(0.4 - 0.1, rel=1e-12)
    assert high - low == pytest.approx(0.3, rel=1e-12)


def test_tolerance_not_below_halving_step_fails():
    assert eq.halving_time(linear, 1.2, 1 * PF, 1 * PF, 0.599) > 0
    with pytest.raises(ValueError, match="not below the halving step"):
        eq.halving_time(linear, 1.2, 1 * PF, 1 * PF, 0.6)


@pytest.mark.parametrize("current", [
    lambda difference: 0.0,
    lambda difference: -difference / OHM,
    lambda difference: math.nan,
    lambda difference: difference / OHM if difference > 0.01 else 0.0,
], ids=["zero", "negative", "nan", "zero_near_end"])
def test_current_not_positive_fails(current):
    with pytest.raises(ValueError, match="switch current must be positive"):
        eq.halving_time(current, 1.2, 1 * PF, 1 * PF, TOLERANCE)


# ------------------------------------------------------------------------------
# Passive subtraction
# ------------------------------------------------------------------------------
def test_vcin_passive_without_parasitic():
    assert eq.vcin_passive(0.9, 0.6, 1 * PF, 0) == pytest.approx(0.4, rel=1e-12)


def test_vcin_passive_with_parasitic_equal_to_cin():
    assert eq.vcin_passive(0.9, 0.6, 1 * PF, 1 * PF) == pytest.approx(1.2 / 5, rel=1e-12)


@pytest.mark.parametrize("cp", [0.0, 0.1 * PF, 1 * PF])
def test_general_subtraction_with_equal_caps_equals_vcin_passive(cp):
    general = eq.vcin_passive_general(0.9, 0.6, 1 * PF, 1 * PF, 1 * PF, cp)
    assert general == pytest.approx(eq.vcin_passive(0.9, 0.6, 1 * PF, cp), rel=1e-12)


@pytest.mark.parametrize("cin, crb, vcin", [
    (2 * PF, 1 * PF, 0.6),
    (1 * PF, 2 * PF, 0.3),
])
def test_general_subtraction_with_unequal_caps(cin, crb, vcin):
    assert eq.vcin_passive_general(0.9, 0.6, cin, crb, 1 * PF, 0.0) == pytest.approx(vcin, rel=1e-12)


# ------------------------------------------------------------------------------
# Charge sharing
# ------------------------------------------------------------------------------
# Cin and Cix to avss, Crb between vrbb and vrbt, before S2 closes
NODES    = ["vcin", "vrbb", "vrbt", "vcix", "avss"]
COUPLING = np.array([
    [0, 0, 0, 0, 1],
    [0, 0, 1, 0, 0],
    [0, 1, 0, 0, 0],
    [0, 0, 0, 0, 1],
    [1, 0, 0, 1, 0],
]) * PF
INITIAL  = {"vcin": 0.9, "vrbb": 0.0, "vrbt": 0.6, "vcix": 0.0, "avss": 0.0}
FIXED    = {"avss": 0.0}


def test_share_over_s2_groups_reproduces_vcin_passive():
    final = eq.share(NODES, COUPLING, INITIAL, [["vcin", "vrbb"], ["vrbt", "vcix"]], FIXED)
    assert final["vcin"] == pytest.approx(0.4, rel=1e-9)
    assert final["vrbb"] == pytest.approx(0.4, rel=1e-9)
    assert final["vrbt"] == pytest.approx(0.5, rel=1e-9)
    assert final["avss"] == 0.0


def test_share_does_not_depend_on_group_order():
    forward = eq.share(NODES, COUPLING, INITIAL, [["vcin", "vrbb"], ["vrbt", "vcix"]], FIXED)
    reverse = eq.share(NODES, COUPLING, INITIAL, [["vcix", "vrbt"], ["vrbb", "vcin"]], FIXED)
    assert reverse == pytest.approx(forward, rel=1e-12)


def test_share_with_node_in_no_group_fails():
    with pytest.raises(ValueError, match="exactly one group"):
        eq.share(NODES, COUPLING, INITIAL, [["vcin", "vrbb"], ["vrbt"]], FIXED)


def test_share_with_node_both_grouped_and_fixed_fails():
    with pytest.raises(ValueError, match="exactly one group"):
        eq.share(NODES, COUPLING, INITIAL, [["vcin", "vrbb"], ["vrbt", "vcix", "avss"]], FIXED)


def test_share_with_matrix_not_fitting_nodes_fails():
    with pytest.raises(ValueError, match="does not fit"):
        eq.share(NODES[:4], COUPLING, INITIAL, [["vcin", "vrbb"], ["vrbt", "vcix"]], {})


def test_coupling_and_maxwell_are_inverse():
    coupling = np.array([[1.0, 0.2, 0.1],
                         [0.2, 2.0, 0.3],
                         [0.1, 0.3, 3.0]]) * PF
    maxwell  = np.array([[1.3, -0.2, -0.1],
                         [-0.2, 2.5, -0.3],
                         [-0.1, -0.3, 3.4]]) * PF
    assert eq.maxwell_from_coupling(coupling) == pytest.approx(maxwell, rel=1e-12)
    assert eq.coupling_from_maxwell(maxwell) == pytest.approx(coupling, rel=1e-12)
    assert eq.coupling_from_maxwell(eq.maxwell_from_coupling(coupling)) == pytest.approx(coupling, rel=1e-12)


# ------------------------------------------------------------------------------
# Non-positive capacitance and bad limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("call", [
    lambda: eq.halving_final(1.2, 0.0, 1 * PF),
    lambda: eq.halving_final(1.2, 1 * PF, 0.0),
    lambda: eq.halving_final(1.2, -1 * PF, 1 * PF),
    lambda: eq.halving_final(1.2, 1 * PF, -1 * PF),
    lambda: eq.halving_tau(0.0, 1 * PF, 1 * PF),
    lambda: eq.halving_tau(OHM, -1 * PF, 1 * PF),
    lambda: eq.halving_tau(OHM, 1 * PF, -1 * PF),
    lambda: eq.halving_span(1.2, 1 * PF, 1 * PF, 0.0),
    lambda: eq.halving_span(0.0, 1 * PF, 1 * PF, TOLERANCE),
    lambda: eq.vcin_passive(0.9, 0.6, 0.0, 0.0),
    lambda: eq.vcin_passive(0.9, 0.6, 1 * PF, -1e-18),
    lambda: eq.vcin_passive_general(0.9, 0.6, 0.0, 1 * PF, 1 * PF, 0.0),
    lambda: eq.vcin_passive_general(0.9, 0.6, 1 * PF, 0.0, 1 * PF, 0.0),
    lambda: eq.vcin_passive_general(0.9, 0.6, 1 * PF, 1 * PF, -1 * PF, 0.0),
], ids=["final_cra_zero", "final_crb_zero", "final_cra_negative", "final_crb_negative",
        "tau_resistance_zero", "tau_cra_negative", "tau_crb_negative",
        "span_tolerance_zero", "span_vr0_zero", "passive_cin_zero", "passive_cp_negative",
        "general_cin_zero", "general_crb_zero", "general_cix_negative"])
def test_nonpositive_value_fails(call):
    with pytest.raises(ValueError):
        call()


def test_general_subtraction_with_negative_parasitic_fails():
    with pytest.raises(ValueError):
        eq.vcin_passive_general(0.9, 0.6, 1 * PF, 1 * PF, 1 * PF, -0.1 * PF)


@pytest.mark.parametrize("cra, crb", [
    (0.0,     1 * PF),
    (1 * PF,  0.0),
    (-2 * PF, 1 * PF),
    (-1 * PF, -1 * PF),
], ids=["cra_zero", "crb_zero", "cra_negative", "both_negative"])
def test_halving_time_with_nonpositive_cap_fails(cra, crb):
    with pytest.raises(ValueError, match="must be a positive number"):
        eq.halving_time(linear, 1.2, cra, crb, TOLERANCE)
