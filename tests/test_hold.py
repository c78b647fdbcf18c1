# ==============================================================================
# test_hold.py    hold bench: stimulus, settling, figures and a hand check
# ==============================================================================
import math

import numpy as np
import pytest

from tarn_sizer import ROOT, decks, render, runner, spec as specification
from tarn_sizer.benches import hold, stimulus, switch
from tarn_sizer.benches.waveform import settle_to
from tarn_sizer.kit import Corner

NS  = 1e-9
LSB = 1.2 / 256


@pytest.fixture(scope="module")
def spec():
    return specification.read()


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def test_phases_are_complementary_and_end_in_the_phase(spec):
    begin, end, _, stop = hold.timing(spec, spec.sample_ns)
    phi, phi_b = stimulus.phases(1.2, begin, spec.sample_ns, stop)
    times = np.linspace(0, stop, 20001)
    high = np.interp(times, *zip(*phi))
    low = np.interp(times, *zip(*phi_b))
    assert np.allclose(high + low, 1.2)
    assert np.all(high[(times > begin + 0.1) & (times < end - 0.1)] == 1.2)
    assert np.all(high[times > end + 0.1] == 0.0)
    # three toggles before the phase, each a rise and a fall
    assert sum(1 for index in range(1, len(phi)) if phi[index][1] > phi[index - 1][1]) == stimulus.TOGGLES + 1


def test_s0_holds_each_end_against_the_other():
    held = [(target, start) for _, start, target in hold.S0_CASES]
    assert sorted(held) == [(0.0, 1.0), (1.0, 0.0)]


def test_s1_holds_cra_full_and_empty_against_the_other():
    cases = {case: (vra, vrbt, far) for case, vra, vrbt, far in hold.S1_CASES}
    # after the halving Cra holds (vra + vrbt) / 2 against far
    assert {case: ((vra + vrbt) / 2, far) for case, (vra, vrbt, far) in cases.items()} == \
        {"fall": (0.5, 0.0), "rise": (0.0, 0.5)}


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def test_settling_of_an_exponential_is_tau_log():
    # 10 ns time constant, 1.2 V step, 1.17 mV band: 10 ns x ln(1024) = 69.3 ns
    times = np.linspace(0, 100e-9, 20001)
    values = 1.2 * (1 - np.exp(-times / 10e-9))
    assert settle_to(times, values, np.full_like(times, 1.2), 0.0, 1.2 / 1024) == \
        pytest.approx(10e-9 * math.log(1024), rel=1e-3)


def test_settling_just_past_the_band_at_the_end_fails():
    times = np.linspace(0, 100e-9, 1001)
    values = np.where(times < 50e-9, 0.0, 1.2 - 1.18e-3)
    with pytest.raises(ValueError, match="not settled"):
        settle_to(times, values, np.full_like(times, 1.2), 0.0, 1.17e-3)


def test_settling_just_inside_the_band_at_the_end_passes():
    times = np.linspace(0, 100e-9, 1001)
    values = np.where(times < 50e-9, 0.0, 1.2 - 1.16e-3)
    assert settle_to(times, values, np.full_like(times, 1.2), 0.0, 1.17e-3) == pytest.approx(50e-9, abs=0.2e-9)


def test_settling_that_never_leaves_the_band_fails():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="never leaves"):
        settle_to(times, np.full_like(times, 1.2), np.full_like(times, 1.2), 0.0, 1e-3)


def test_settling_of_unequal_waveforms_fails():
    times = np.linspace(0, 100e-9, 101)
    with pytest.raises(ValueError, match="equal length"):
        settle_to(times, times[:-1], times, 0.0, 1e-3)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def results(first, second, third, fourth):
    values = {("s0", "rise"): first, ("s0", "fall"): second, ("s1", "fall"): third, ("s1", "rise"): fourth}
    return {key: {"droop_lsb": value, "injection_lsb": -value, "feedthrough_lsb": 0.0} for key, value in values.items()}


@pytest.mark.parametrize("values", [(0.01, -0.03, 0.002, -0.004), (-0.03, 0.01, -0.004, 0.002)])
def test_figures_take_the_largest_droop_and_step_in_either_order(spec, monkeypatch, tmp_path, values):
    monkeypatch.setattr(hold, "s0_settling", lambda path, spec: 20e-9)
    monkeypatch.setattr(hold, "s1_settling", lambda path, spec: 5e-9)
    figures = hold.figures(spec, results(*values), {key: tmp_path for key in results(*values)})
    assert figures["droop_s0_lsb"] == pytest.approx(0.03)
    assert figures["droop_s1_lsb"] == pytest.approx(0.004)
    assert figures["injection_s0_lsb"] == pytest.approx(0.03)
    assert figures["injection_s1_lsb"] == pytest.approx(0.004)
    assert (figures["settling_s0_ns"], figures["settling_s1_ns"]) == (pytest.approx(20), pytest.approx(5))


def test_figures_without_a_waveform_fail(spec, tmp_path):
    folders = {key: tmp_path / "none" for key in results(0, 0, 0, 0)}
    with pytest.raises(runner.SimulationError, match="no readable waveform"):
        hold.figures(spec, results(0.01, 0.01, 0.01, 0.01), folders)


def test_bench_outside_signoff_fails():
    with pytest.raises(RuntimeError, match="SIGNOFF_"):
        hold.main({})


# ------------------------------------------------------------------------------
# Droop against the off current by hand
# ------------------------------------------------------------------------------
def test_droop_matches_the_off_current_by_hand(kit, spec, tmp_path):
    """S0 holding full scale with the input at ground, ff 85 C, on the schematic: the
    bench's droop against the off current of the same switch at the held level, times
    the hold over Cin at cap_bcs."""
    sizing = render.read_sizing(ROOT / "design" / "sizing.toml")
    corner = Corner("ff", "ff", spec.vdd, spec.hot, cap="bcs")
    setup = switch.Schematic(kit, sizing, corner, tmp_path / "cells")
    droop = runner.run(kit, hold.s0_deck(setup, spec, 0.0, spec.vref, 0.0), tmp_path / "hold", hold.EXPECT)["droop_lsb"]

    leakage = decks.render("s0_leakage", models=kit.model_lines(corner, thick=True), netlist=setup.netlist,
                           temp=spec.hot, vdd=corner.vdd, held=spec.vref, vin=0.0, probe=0.015)
    values = runner.run(kit, leakage, tmp_path / "leakage", ["leakage", "leakage_low"])
    side = sizing["capacitor"]["cin_w_um"]
    cin = 0.9 * 1.5e-15 * side ** 2 + 4 * 40e-18 * side
    current = -values["leakage"]
    assert current > 0
    assert -droop == pytest.approx(current * spec.hold_s / cin / spec.lsb, rel=0.2)
