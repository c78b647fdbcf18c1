# ==============================================================================
# test_capacitor_sizing.py    unit capacitor noise, matching and Monte Carlo
# ==============================================================================
import copy
import math
import tomllib

import numpy as np
import pytest
from scipy.stats import chi2

from tarn_sizer import ROOT
from tarn_sizer.benches import share
from tarn_sizer.sizing import capacitor as cs
from tarn_sizer.spec import Specification

PF   = 1e-12
LSB  = 1.2 / 256
SIDE = 25.77


@pytest.fixture()
def table():
    return tomllib.loads((ROOT / "design" / "dlsar.toml").read_text())


@pytest.fixture()
def spec(table):
    return Specification.from_table(table)


# ------------------------------------------------------------------------------
# kT/C
# ------------------------------------------------------------------------------
def test_sampled_noise_of_one_picofarad_at_27_c():
    # kT = 1.380649e-23 * 300.15 = 4.1440e-21 J, over 1 pF: 4.1440e-9 V2, 64.37 uV
    assert cs.sampled_noise(1 * PF, 27.0) == pytest.approx(64.374e-6, rel=1e-4)
    assert cs.noise_lsb(1 * PF, 27.0, LSB) == pytest.approx(64.374e-6 / 4.6875e-3, rel=1e-4)


def test_hotter_and_smaller_is_noisier():
    assert cs.sampled_noise(1 * PF, 85.0) > cs.sampled_noise(1 * PF, 27.0)
    assert cs.sampled_noise(0.5 * PF, 27.0) == pytest.approx(math.sqrt(2) * cs.sampled_noise(1 * PF, 27.0))


def test_halving_chain_with_unequal_pair_carries_kt_over_crb():
    # Cra 1 pF, Crb 3 pF, in kT/pF: Cra noise 1/16, Crb reset (3/4)^2 / 3 = 3/16,
    # partition 1 / (3 * 4) = 1/12, so 1/3 on Crb, and Cra goes on with kT/Cra
    kt = 1.380649e-23 * 300.15
    expected = math.sqrt(kt / PF * (1 / 16 + 3 / 16 + 1 / 12))
    noise = cs.halving_noise(1 * PF, 3 * PF, 27.0, 8)
    assert len(noise) == 8
    assert noise == pytest.approx(np.full(8, expected), rel=1e-9)


def test_least_capacitance_for_a_tenth_of_an_lsb():
    # 4.1440e-21 / (0.1 * 4.6875e-3)^2 = 18.86 fF
    assert cs.least_capacitance_for_noise(0.1, LSB, 27.0) == pytest.approx(18.860e-15, rel=1e-3, abs=1e-20)


# ------------------------------------------------------------------------------
# Unit and pair
# ------------------------------------------------------------------------------
def test_drawn_unit_is_one_picofarad():
    # 1.5 fF/um2 * 664.09 um2 + 40 aF/um * 103.08 um = 996.14 + 4.12 fF
    assert cs.cmim_capacitance(SIDE, SIDE) == pytest.approx(1000.26e-15, rel=1e-5, abs=1e-20)
    assert cs.side_for_capacitance(1 * PF) == 25.77


def test_pair_sigma_of_drawn_unit():
    # 1 % um / 25.77 um = 0.03880 %, times sqrt(2) for the ratio of two = 0.05488 %
    assert cs.unit_sigma(SIDE, SIDE) == pytest.approx(3.8805e-4, rel=1e-4)
    assert cs.pair_sigma(SIDE, SIDE) == pytest.approx(5.4878e-4, rel=1e-4)


def test_split_charge_of_one_pair_is_halving_error():
    # M = 2, alpha = 1, 1.2 V against 0: s^2 * 1.44 / 16 * 2, so 1.2 * s * sqrt(2) / 4
    sigma = cs.unit_sigma(SIDE, SIDE)
    assert math.sqrt(cs.split_charge_variance(1, 2, sigma, 1.2, 0.0)) == pytest.approx(1.2 * sigma * math.sqrt(2) / 4)


@pytest.mark.parametrize("low, high", [(3, 4), (5, 4), (1, 2), (7, 6)])
def test_split_charge_peaks_at_half_the_units(low, high):
    sigma = cs.unit_sigma(SIDE, SIDE)
    assert cs.split_charge_peak(8) == 4
    assert cs.split_charge_variance(high, 8, sigma, 1.2, 0.0) > cs.split_charge_variance(low, 8, sigma, 1.2, 0.0)


def test_chained_reference_error_grows_with_the_step():
    # Cra/Crb = 1.001: each halving is 1 + 0.001/2.001 high, so step 8 is 8 * 0.0004998 + 28 * 0.0004998^2
    errors = cs.halved_reference_errors(8, 1.001, 1.0)
    assert errors[0] == pytest.approx(0.001 / 2.001, rel=1e-9)
    assert errors[7] == pytest.approx(8 * 0.0004998 + 28 * 0.0004998 ** 2, rel=1e-3)
    assert np.all(cs.halved_reference_errors(8, 1.0, 1.001) < 0)


def test_subtraction_error_takes_more_from_a_smaller_cin():
    assert cs.subtraction_error(0.6, 1.0, 1.01) == pytest.approx(0.006)
    assert cs.subtraction_error(0.6, 1.01, 1.0) < 0


def test_transition_levels_with_subtraction_gain():
    # Crb/Cin = 1.01: code 128 begins at Vr_1 alone, code 129 at 1.01 * 128 + 1
    levels = cs.transition_levels(8, 1.0, 1.0, 1 / 1.01)
    assert levels[127] == pytest.approx(128.0, rel=1e-12)
    assert levels[128] == pytest.approx(130.28, rel=1e-12)
    assert cs.transition_levels(8, 1.0, 1.0, 1.0) == pytest.approx(np.arange(1, 256), rel=1e-12)


def test_msb_transition_dnl_sensitivity():
    # DNL(127) = -246 d - 126 g with d = (a - b)/2 and g = b - c, less the mean
    # width change (494 d + 254 g)/254: a -123.972, b -3.028, c +127.000
    dnl, _ = cs.ratio_sensitivities(8)
    assert dnl[126] == pytest.approx([-123.972, -3.028, 127.0], abs=2e-3)


def test_chained_dnl_of_drawn_unit():
    sigma = cs.unit_sigma(SIDE, SIDE)
    chained = cs.chained_linearity(8, sigma)
    assert chained["dnl_code"] in (127, 128)
    assert 3 * chained["dnl_sigma_lsb"] == pytest.approx(3 * sigma * math.hypot(123.972, 3.028, 127.0), rel=1e-4)


@pytest.mark.parametrize("values, index", [([0.1, -0.3, 0.2], 1), ([-0.3, 0.1], 0), ([0.1, -0.3], 1),
                                           ([0.2, 0.3], 1), ([0.3, 0.2], 0)])
def test_worst_takes_largest_magnitude(values, index):
    assert cs.worst(values) == (index, values[index])


def test_least_side_meets_budget_and_one_step_less_fails():
    least = cs.least_side(8, 0.3)
    assert least == pytest.approx(17.76)
    assert 3 * cs.chained_linearity(8, cs.unit_sigma(least, least))["dnl_sigma_lsb"] <= 0.3
    smaller = least - cs.GRID_UM
    assert 3 * cs.chained_linearity(8, cs.unit_sigma(smaller, smaller))["dnl_sigma_lsb"] > 0.3


# ------------------------------------------------------------------------------
# Sizing from the specification
# ------------------------------------------------------------------------------
def test_size_keeps_drawn_unit_when_budget_allows_less(spec):
    sized = cs.size(spec)
    assert sized["least_side_um"] == pytest.approx(17.76)
    assert sized["side_um"] == 25.77
    assert sized["dnl_ratio_lsb"] == pytest.approx(0.2066, abs=1e-4)
    assert sized["margin_lsb"] == pytest.approx(0.3 - sized["dnl_ratio_lsb"])


# the side for 0.3 LSB is 17.7503 um before rounding, so half the budget needs 35.5006 um
@pytest.mark.parametrize("section, key, value, side", [
    ("budget", "dnl_ratio_lsb", 0.15, 35.51),
    ("capacitor", "unit_pf", 0.25, 17.76),
])
def test_size_takes_least_when_it_is_larger(table, section, key, value, side):
    table[section][key] = value
    sized = cs.size(Specification.from_table(table))
    assert sized["side_um"] == pytest.approx(side)
    assert sized["side_um"] == sized["least_side_um"]
    assert sized["side_um"] > sized["drawn_side_um"]


@pytest.mark.parametrize("section, key, value, message", [
    ("budget", "dnl_ratio_lsb", None, r"\[budget\] dnl_ratio_lsb is missing"),
    ("capacitor", "unit_pf", None, r"\[capacitor\] unit_pf is missing"),
    ("converter", "bits", "eight", r"\[converter\] bits must be a number"),
    ("converter", "bits", 8.5, r"\[converter\] bits must be a whole number"),
    ("converter", "vref_v", -1.2, r"\[converter\] vref_v must be positive"),
    ("converter", "temp_max_c", None, r"\[converter\] temp_max_c is missing"),
    ("converter", "temp_max_c", "hot", r"\[converter\] temp_max_c must be a number"),
    ("converter", "temp_max_c", -300.0, r"\[converter\] temp_max_c lies below absolute zero"),
])
def test_size_names_missing_or_garbled_key(table, section, key, value, message):
    table = copy.deepcopy(table)
    if value is None:
        del table[section][key]
    else:
        table[section][key] = value
    with pytest.raises(ValueError, match=message):
        cs.size(Specification.from_table(table))


def test_size_without_budget_table_fails(table):
    del table["budget"]
    with pytest.raises(ValueError, match=r"table \[budget\] is missing"):
        cs.size(Specification.from_table(table))


# ------------------------------------------------------------------------------
# Monte Carlo against the kit
# ------------------------------------------------------------------------------
def test_monte_carlo_of_charge_share_matches_prediction(kit, tmp_path):
    result = share.monte_carlo(kit, tmp_path, SIDE, SIDE, seeds=40)

    # two-sided 0.1 % band of a sample sigma: (n - 1) s^2 / sigma^2 is chi-square with n - 1 degrees
    low, high = (math.sqrt(chi2.ppf(p, 39) / 39) for p in (0.0005, 0.9995))
    assert (low, high) == pytest.approx((0.646, 1.384), abs=1e-3)
    assert low < result["sigma_ratio"] < high

    # 80 single capacitors, and their mean within four standard errors of the nominal
    low, high = (math.sqrt(chi2.ppf(p, 79) / 79) for p in (0.0005, 0.9995))
    assert low < result["unit_measured_sigma"] / result["unit_predicted_sigma"] < high
    assert abs(result["unit_mean_error"]) < 4 * result["unit_predicted_sigma"] / math.sqrt(80)
    assert result["share_residual_ppm"] < 0.01
