# ==============================================================================
# test_loop.py    subtraction loop design and its lines
# ==============================================================================
import dataclasses
import math

import pytest

from tarn_sizer import spec as specification
from tarn_sizer.sizing import loop
from tarn_sizer.sizing.tables import TableError

SPEC = specification.read()


def holding():
    """Figures of a design that holds every line at three corners."""
    result = {"overruns": 0, "time_ns": 700.0, "enob_b": 7.6, "dnl_lsb": 0.5, "inl_lsb": 0.6}
    return {("ss", 85.0): dict(result), ("tt", 27.0): dict(result), ("ff", -40.0): dict(result)}


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------
def test_holding_design_misses_nothing():
    assert loop.misses(SPEC, holding(), 39.9) == []
    assert loop.excess(SPEC, holding(), 39.9) == 0.0


@pytest.mark.parametrize("corner, key, value, missed", [
    (("ss", 85.0), "time_ns", 801.0, "801 ns at ss 85 C"),
    (("tt", 27.0), "enob_b", 7.29, "ENOB 7.290 b at tt 27 C"),
    (("ff", -40.0), "dnl_lsb", -0.601, "DNL -0.601 LSB at ff -40 C"),
    (("tt", 27.0), "inl_lsb", 0.801, "INL 0.801 LSB at tt 27 C"),
    (("ss", 85.0), "overruns", 1, "1 overruns at ss 85 C"),
])
def test_design_just_past_one_line_misses_that_line_only(corner, key, value, missed):
    figures = holding()
    figures[corner][key] = value
    found = loop.misses(SPEC, figures, 39.9)
    assert len(found) == 1 and found[0].startswith(missed)
    assert loop.excess(SPEC, figures, 39.9) > 0


def test_time_counts_at_ss_only():
    figures = holding()
    figures[("tt", 27.0)]["time_ns"] = 850.0
    assert loop.misses(SPEC, figures, 39.9) == []


def test_power_just_past_its_line_misses():
    assert loop.misses(SPEC, holding(), 40.01) == ["40.0 uW against 40"]
    assert loop.misses(SPEC, holding(), 40.0) == []


def test_power_by_hand():
    # 8.95 uA at 1.2 V, 300 decisions of 30 fJ in 1 us, 20 uW of other lines
    assert loop.power_uw(SPEC, 300, 30.0, 8.95) == pytest.approx(10.74 + 9.0 + 20.0, rel=1e-12)
    energy = loop.energy_allowed_fj(SPEC, 300, 8.95)
    assert loop.power_uw(SPEC, 300, energy, 8.95) == pytest.approx(SPEC.loop["power_uw"], rel=1e-12)


def test_time_outs_take_the_margin_over_the_most_cycles():
    assert loop.timeouts(SPEC, [99, 0, 3]) == (150, 8, 8)


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------
def record(energy, time_ns, missed=()):
    return {"energy_fj": energy, "corners": {("ss", 85.0): {"time_ns": time_ns}}, "misses": list(missed),
            "excess": 0.1 * len(missed)}


def candidate(fraction):
    return loop.Candidate(fraction, 1.0, 20, 1.4, 1.0, 0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("worse, better", [
    (record(30.0, 700.0), record(40.0, 750.0)),   # more energy a decision wins
    (record(30.0, 700.0), record(30.0, 650.0)),   # on equal energy, the shorter conversion
])
def test_pick_in_either_order(order, worse, better):
    first, second = candidate(0.005), candidate(0.007)
    records = [worse, better]
    assessed = {first: records[order[0]], second: records[order[1]]}
    best = first if order[0] == 1 else second
    assert loop.ranked(assessed, [first, second])[0] == best


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_takes_the_least_excess_in_either_order(order):
    first, second = candidate(0.005), candidate(0.007)
    records = [record(30.0, 700.0, ["a"]), record(30.0, 700.0, ["a", "b"])]
    assessed = {first: records[order[0]], second: records[order[1]]}
    best = first if order[0] == 0 else second
    assert loop.nearest(assessed) == best


def test_a_design_that_misses_is_not_ranked():
    first, second = candidate(0.005), candidate(0.007)
    assessed = {first: record(50.0, 700.0, ["DNL"]), second: record(30.0, 700.0)}
    assert loop.ranked(assessed, [first, second]) == [second]


# ------------------------------------------------------------------------------
# Discharge fraction
# ------------------------------------------------------------------------------
class Flat:
    """A stand-in table whose drain current scales with a factor."""

    def __init__(self, current):
        self.current = current

    def __call__(self, quantity, l, w, vgs, vds, vsb=0.0):
        return self.current


def flat_lookups(slow=2.0):
    lookups = {}
    for corner in loop.corners(SPEC):
        factor = slow if corner[0] == "ss" else 1.0
        lookups[(loop.LV_NMOS, *corner)] = Flat(50e-6 / factor)
        lookups[(loop.HV_NMOS, *corner)] = Flat(20e-6 / factor)
    return lookups


STAND_IN = {"fingers": 2, "finger_um": 2.0, "l_um": 0.45, "gate_v": 1.75}


def test_fraction_at_tt_is_the_one_asked_and_falls_with_s6():
    on_ns, by_corner, taus = loop.discharge(SPEC, flat_lookups(2.0), STAND_IN, 0.01)
    assert by_corner[("tt", 27.0)] == pytest.approx(0.01, rel=1e-12)
    tau_in, tau_ix = taus[("tt", 27.0)]
    # settled law by hand: 3 f = 1 - exp(-dt / tau2)
    assert on_ns == pytest.approx(-tau_ix * math.log(1 - 0.03), rel=1e-12)
    # S6 twice as resistive: 1 - exp(-dt / 2 tau2) of a third, a little over half the fraction
    assert by_corner[("ss", 27.0)] == pytest.approx((1 - math.sqrt(0.97)) / 3, rel=1e-12)
    assert 0.5 * 0.01 < by_corner[("ss", 27.0)] < 0.51 * 0.01
    # S2 of two fingers at 20 uA, S6 at 50 uA, 50 mV across, 1 pF
    assert tau_in == pytest.approx(0.05 / 40e-6 * 1e-12 * 1e9, rel=1e-12)
    assert tau_ix == pytest.approx(0.05 / 50e-6 * 1e-12 * 1e9, rel=1e-12)


def test_switch_that_conducts_nothing_fails():
    lookups = flat_lookups()
    lookups[(loop.LV_NMOS, "ss", SPEC.hot)] = Flat(0.0)
    with pytest.raises(loop.LoopError, match="ss 85 C"):
        loop.discharge(SPEC, lookups, STAND_IN, 0.01)


def test_missing_table_fails_with_its_name(tmp_path):
    with pytest.raises((TableError, OSError, ValueError), match="sg13_lv_nmos"):
        loop.load_lookups(SPEC, tmp_path)


def test_specification_without_loop_fails():
    bare = dataclasses.replace(SPEC, loop=None)
    with pytest.raises(loop.LoopError, match=r"no \[loop\]"):
        loop.design(bare, None, {}, STAND_IN, 8.95, {})


def test_sizing_without_the_comparator_current_fails():
    with pytest.raises(loop.LoopError, match="static_ua"):
        loop.static_current({"prediction": {"comparator": {"noise_uv": 716.9}}})


@pytest.mark.parametrize("change, message", [
    (lambda table: table["loop"].pop("time_ns"), "time_ns is missing"),
    (lambda table: table["loop"].update(fractions=[]), "fractions"),
    (lambda table: table["loop"].update(thresholds=[20.5]), "whole loop cycles"),
    (lambda table: table["loop"].update(strengths=[0.5]), "1 or more"),
    (lambda table: table["loop"].update(cycle=[1.4]), "no key cycle"),
])
def test_garbled_loop_specification_fails(change, message):
    import tomllib
    table = tomllib.loads((specification.SPEC).read_text())
    change(table)
    with pytest.raises(ValueError, match=message):
        specification.Specification.from_table(table)


# ------------------------------------------------------------------------------
# Quarter driver
# ------------------------------------------------------------------------------
def test_effective_on_time_of_a_fast_edge_is_the_pulse():
    assert loop.effective_on(1.0, 1e-4, 0.45, 1.2) == pytest.approx(1.0, rel=2e-3)


def test_effective_on_time_by_hand_for_a_slow_edge():
    # threshold at 0: the integral of the first-order rise and fall over the supply
    on, edge = 1.0, 0.5
    by_hand = on - edge * (1 - math.exp(-on / edge)) + edge * (1 - math.exp(-on / edge))
    assert loop.effective_on(on, edge, 0.0, 1.2, points=200001) == pytest.approx(by_hand, rel=1e-4)


def test_slower_edge_gives_less_on_time():
    assert loop.effective_on(0.11, 0.088, 0.45, 1.2) < loop.effective_on(0.11, 0.022, 0.45, 1.2)
