# ==============================================================================
# test_discharge.py    discharge law, subtraction and phase-two budget
# ==============================================================================
import math

import pytest

from tarn_sizer import spec as specification
from tarn_sizer.sizing import discharge

SPEC = specification.read()


# ------------------------------------------------------------------------------
# Discharge law
# ------------------------------------------------------------------------------
def test_fraction_by_hand():
    # R_S2 1 kOhm, R_S6 500 Ohm, Cin 1 pF, Cix 2 pF, 1 ns on: tau1 = tau2 = 1 ns and
    # 2 R_S2 Cix = 4 ns, so 4 s^2 + 9 s + 4 = 0, alpha and beta = (2.25 -+ sqrt(1.0625)) / 2
    alpha, beta = 0.6096118, 1.6403882
    charge = ((1 - math.exp(-alpha)) / alpha - (1 - math.exp(-beta)) / beta) / (2 * (beta - alpha))
    assert charge == pytest.approx(0.124824, rel=1e-5)
    assert discharge.fraction(1.0, 1e3, 500.0, 1e-12, 2e-12) == pytest.approx(charge, rel=1e-5)


def test_fraction_is_not_symmetric_in_the_switches():
    swapped = discharge.fraction(1.0, 500.0, 1e3, 1e-12, 2e-12)
    assert abs(swapped / 0.124824 - 1) > 0.1
    assert discharge.fraction_eq15(1.0, 500.0, 1e3, 1e-12, 2e-12) == pytest.approx(0.5, rel=1e-12)


def test_short_pulse_takes_half_of_eq15():
    on = 1e-3
    ratio = discharge.fraction(on, 1e3, 1e3, 1e-12, 1e-12) / discharge.fraction_eq15(on, 1e3, 1e3, 1e-12, 1e-12)
    assert ratio == pytest.approx(0.5, rel=1e-3)


@pytest.mark.parametrize("arguments", [
    (-0.1, 1e3, 1e3, 1e-12, 1e-12),
    (0.1, 0.0, 1e3, 1e-12, 1e-12),
    (0.1, 1e3, math.nan, 1e-12, 1e-12),
    (0.1, 1e3, 1e3, "1p", 1e-12),
])
def test_garbled_law_input_fails(arguments):
    with pytest.raises(discharge.DischargeError):
        discharge.fraction(*arguments)


# ------------------------------------------------------------------------------
# Active subtraction
# ------------------------------------------------------------------------------
def test_one_pulse_by_hand():
    # Vi 1.19 V, Vr 0.6 V: Vcin 0.593333 V and Vcrb 0.003333 V after the passive share,
    # one pulse of 0.01 takes 5.9667 mV and leaves Crb at -2.6333 mV
    stop = discharge.subtraction(1.19, 0.6, 0.01, 4.0, 80, 1.4)
    assert stop.pulses == 1 and stop.time_ns == pytest.approx(1.4)
    assert stop.last_step_v == pytest.approx(5.9667e-3, rel=1e-4)
    assert stop.overshoot_v == pytest.approx(-2.6333e-3, rel=1e-4)


def test_subtraction_that_never_stops_is_a_time_out():
    with pytest.raises(discharge.DischargeTimeout, match="time-out"):
        discharge.subtraction(0.7, 0.6, 1e-9, 1.0, 0, 1.4)


@pytest.mark.parametrize("vi, vr, share, strength, threshold, cycle", [
    (0.8, 0.6, 0.0, 1.0, 0, 1.4),
    (0.8, 0.6, 0.5, 1.0, 0, 1.4),
    (0.8, 0.6, 0.01, 60.0, 0, 1.4),
    (0.8, 0.6, 0.01, 4.0, 2.5, 1.4),
    (0.8, 0.6, 0.01, 4.0, 80, -1.4),
    (0.5, 0.6, 0.01, 4.0, 80, 1.4),
    (1.3, 0.6, 0.01, 4.0, 80, 1.4),
])
def test_garbled_subtraction_input_fails(vi, vr, share, strength, threshold, cycle):
    with pytest.raises(discharge.DischargeError):
        discharge.subtraction(vi, vr, share, strength, threshold, cycle)


# ------------------------------------------------------------------------------
# Budget and its checks
# ------------------------------------------------------------------------------
def test_budget_step_is_the_subtraction_at_its_slowest_input():
    found = discharge.budget(SPEC, {("ss", -40.0): 0.0125}, 4.0, 80, 1.4)[("ss", -40.0)]
    row = found["steps"][0]
    stop = discharge.subtraction(row["slowest_ratio"] * row["vr_v"], row["vr_v"], 0.0125, 4.0, 80, 1.4)
    assert row["pulses"] == stop.pulses and row["time_ns"] == pytest.approx(stop.time_ns)
    each = found["phase_one_ns"] + found["halving_ns"] + found["passive_ns"]
    assert found["total_ns"] == pytest.approx(sum(each + step["time_ns"] for step in found["steps"]))


@pytest.mark.parametrize("value, over", [(0.151, [2]), (0.149, [])])
def test_last_step_against_its_row(value, over):
    rows = [{"step": 1, "last_step_lsb": 0.1}, {"step": 2, "last_step_lsb": value}]
    assert discharge.check_last_step(rows) == over


def test_last_step_without_a_figure_fails():
    with pytest.raises(discharge.DischargeError):
        discharge.check_last_step([{"step": 1}])
    with pytest.raises(discharge.DischargeError):
        discharge.check_last_step([])


@pytest.mark.parametrize("times, step", [((100.0, 150.0), 2), ((150.0, 100.0), 1)])
def test_longest_step(times, step):
    assert discharge.longest([{"step": index + 1, "time_ns": time} for index, time in enumerate(times)]) == step


# ------------------------------------------------------------------------------
# Power and wake-up
# ------------------------------------------------------------------------------
def test_power_by_hand():
    # 272 cycles of 60 fJ in 1 us, 8.95 uA at 1.2 V, 12 uW of fixed lines
    assert discharge.power(SPEC, 272, 60.0, 8.95)["total_uw"] == pytest.approx(16.32 + 10.74 + 12.0, rel=1e-12)


def test_cycle_energy_without_the_static_current_by_hand():
    # the loop bench's 295 fJ over 2.7 ns less 10 uA at 1.2 V over it, 32.4 fJ
    assert SPEC.loop_cells["cycle_energy_fj"] == 295.0 and SPEC.loop_cells["cycle_ns"] == 2.7
    assert discharge.cycle_energy(SPEC, 10.0) == pytest.approx(262.6, rel=1e-12)


@pytest.mark.parametrize("static_ua", [92.0, 0.0, -1.0], ids=["past_the_cycle", "none", "negative"])
def test_cycle_energy_of_an_impossible_static_current_fails(static_ua):
    # 295 fJ over 2.7 ns at 1.2 V holds 91.05 uA at most
    with pytest.raises(discharge.DischargeError):
        discharge.cycle_energy(SPEC, static_ua)


def test_wake_up_by_hand():
    # boosters ready at 150 ns, then 7 trim bits of 5 comparisons of 2 ns
    assert discharge.wake_up(150.0, 70.0)["total_ns"] == pytest.approx(220.0)


def test_passive_settling_by_hand():
    # tau 2/3 of 0.9 ns, from 1.8 V to 1.171875 mV: 0.6 ns times ln(1536)
    assert discharge.passive_settling(0.9, 0.6, 1.2 / 1024) == pytest.approx(0.6 * math.log(1536), rel=1e-12)
    # each halving of Vr takes ln 2 of tau off
    first, second = discharge.passive_settling(0.9, 0.6, 1.2 / 1024), discharge.passive_settling(0.9, 0.3, 1.2 / 1024)
    assert first - second == pytest.approx(0.6 * math.log(2), rel=1e-12)
    with pytest.raises(discharge.DischargeError):
        discharge.passive_settling(-0.9, 0.6, 1.2 / 1024)
