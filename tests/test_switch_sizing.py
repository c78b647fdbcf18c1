# ==============================================================================
# test_switch_sizing.py    S0 and S1 settling, hold droop and finger choice
# ==============================================================================
import copy
import math
import tomllib

import numpy as np
import pytest

from tarn_sizer import ROOT
from tarn_sizer.benches import switch as benches
from tarn_sizer.sizing import size
from tarn_sizer.sizing import switch as ss
from tarn_sizer.spec import Specification

PF  = 1e-12
LSB = 1.2 / 256


@pytest.fixture()
def table():
    return tomllib.loads((ROOT / "design" / "dlsar.toml").read_text())


@pytest.fixture()
def spec(table):
    return Specification.from_table(table)


class Resistor:
    """A gate that conducts as a resistor, on or off."""

    def __init__(self, ohms):
        self.ohms = ohms

    def on_current(self, high, low):
        return (high - low) / self.ohms

    off_current = on_current


class Leak:
    """A gate that leaks a fixed current."""

    def __init__(self, amps):
        self.amps = amps

    def off_current(self, high, low):
        return np.full(np.shape(high), self.amps)


# ------------------------------------------------------------------------------
# Targets
# ------------------------------------------------------------------------------
def test_targets_of_the_converter(spec):
    # two counts of 128 MHz, 80 % of it for the halving; 80 % of the 100 ns sample
    assert spec.halving_s == pytest.approx(2 / 128e6 * 0.8)
    assert spec.halving_s == pytest.approx(12.5e-9)
    assert spec.sample_s == pytest.approx(80e-9)
    assert spec.tolerance == pytest.approx(0.25 * 1.2 / 256)
    assert spec.hold_s == pytest.approx(900e-9)
    assert (spec.cold, spec.hot) == (-40.0, 85.0)


@pytest.mark.parametrize("section, key", [("converter", "fast_clock_mhz"), ("budget", "dnl_leakage_lsb"),
                                          ("switch", "pmos_ratio"), ("converter", "temp_min_c")])
def test_missing_target_fails(table, section, key):
    del table[section][key]
    with pytest.raises(ValueError, match=f"\\[{section}\\] {key} is missing"):
        Specification.from_table(table)


@pytest.mark.parametrize("value", ["128", True, float("nan"), None])
def test_target_that_is_not_a_number_fails(table, value):
    table["converter"]["fast_clock_mhz"] = value
    with pytest.raises(ValueError, match="fast_clock_mhz"):
        Specification.from_table(table)


def test_target_that_is_zero_fails(table):
    table["budget"]["settle_lsb"] = 0
    with pytest.raises(ValueError, match="settle_lsb must be positive"):
        Specification.from_table(table)


def test_cold_end_below_absolute_zero_fails(table):
    table["converter"]["temp_min_c"] = -300.0
    with pytest.raises(ValueError, match="temp_min_c lies below absolute zero"):
        Specification.from_table(table)


def test_cold_end_above_hot_end_fails(table):
    table["converter"]["temp_min_c"], table["converter"]["temp_max_c"] = 85.0, -40.0
    with pytest.raises(ValueError, match="temp_min_c must lie below"):
        Specification.from_table(table)


def test_input_past_the_supply_fails(table):
    table["converter"]["input_max_v"] = 1.21
    with pytest.raises(ValueError, match="within the supply"):
        Specification.from_table(table)


# ------------------------------------------------------------------------------
# Capacitance, settling and droop against hand calculations
# ------------------------------------------------------------------------------
def test_corner_capacitance_scales_the_area_only():
    # 25.77 um square: area 664.09 um2 x 1.5 fF = 996.1 fF; edge 4 x 25.77 x 40 aF = 4.12 fF
    area, edge = 25.77 ** 2 * 1.5e-15, 4 * 25.77 * 40e-18
    assert ss.corner_capacitance(25.77, "typ") == pytest.approx(area + edge)
    assert ss.corner_capacitance(25.77, "wcs") == pytest.approx(1.1 * area + edge)
    assert ss.corner_capacitance(25.77, "bcs") == pytest.approx(0.9 * area + edge)


def test_halving_through_a_resistor(spec):
    # 1 kohm between two 1 pF: tau 0.5 ns; first halving from 1.2 V down to
    # 2 x 1.17 mV across the switch, ln 512 = 6.238, so 3.119 ns; last from
    # 9.375 mV, ln 4, so 0.693 ns
    times = ss.halving_times(Resistor(1e3), spec, 1 * PF, 1 * PF)
    assert len(times) == 8
    assert times[0] == pytest.approx(0.5e-9 * math.log(512), rel=1e-3)
    assert times[7] == pytest.approx(0.5e-9 * math.log(4), rel=1e-3)


def test_sampling_through_a_resistor(spec):
    # 1 kohm into 1 pF from 1.2 V to 1.17 mV: 1 ns x ln 1024 = 6.93 ns either way
    for rising in (True, False):
        assert ss.sampling_time(Resistor(1e3), spec, 1 * PF, rising) == pytest.approx(
            1e-9 * math.log(1024), rel=1e-3)


def test_droop_of_a_fixed_leak_either_way(spec):
    # 1 nA for 900 ns from 1 pF: 0.9 mV, 0.192 LSB, falling from 1.2 V or rising from 0 V
    for held, far in ((1.2, 0.0), (0.0, 1.2)):
        assert ss.hold_droop_lsb(Leak(1e-9), spec, 1 * PF, held, far) == pytest.approx(0.9e-3 / LSB, rel=1e-6)


def test_droop_past_the_span_fails(spec):
    # 1 uA empties 1 pF by 0.1 V in 100 ns, well inside the hold
    with pytest.raises(ValueError, match="moves more than 0.1 V"):
        ss.hold_droop_lsb(Leak(1e-6), spec, 1 * PF, 1.2, 0.0)


def test_droop_of_no_leak_fails(spec):
    with pytest.raises(ValueError, match="off current must be positive"):
        ss.hold_droop_lsb(Leak(0.0), spec, 1 * PF, 1.2, 0.0)


def test_droop_without_a_far_side_fails(spec):
    with pytest.raises(ValueError, match="far side away"):
        ss.hold_droop_lsb(Leak(1e-9), spec, 1 * PF, 0.6, 0.6)


def test_hold_levels_put_the_widest_voltage_across_each_switch_both_ways(spec):
    assert ss.hold_levels("s0", spec) == [(1.2, 0.0), (0.0, 1.2)]
    assert ss.hold_levels("s1", spec) == [(0.6, 0.0), (0.0, 0.6)]


# ------------------------------------------------------------------------------
# Gate biases
# ------------------------------------------------------------------------------
class Record:
    """A lookup that records each call and answers 1 nA at every point."""

    def __init__(self):
        self.calls = []

    def values(self, quantity, l, w, vgs, vds, vsb=0.0):
        self.calls.append((quantity, l, w, float(vgs), float(vds), float(vsb)))
        return np.full(np.shape(vgs), 1e-9)


def test_on_gate_biases_with_a_length_for_each_device():
    nmos, pmos = Record(), Record()
    gate = ss.Gate(nmos, pmos, 3, 6, 2.0, 0.13, 0.5, 1.2)
    assert gate.on_current(0.9, 0.2) == pytest.approx(9e-9)
    # nmos source on the low side, gate at the supply; pmos source on the high side, gate at ground
    assert nmos.calls == [("id", 0.13, 2.0, pytest.approx(1.0), pytest.approx(0.7), 0.2)]
    assert pmos.calls == [("id", 0.5, 2.0, 0.9, pytest.approx(0.7), pytest.approx(0.3))]


def test_off_gate_biases():
    nmos, pmos = Record(), Record()
    gate = ss.Gate(nmos, pmos, 1, 2, 2.0, 0.13, 1.0, 1.2)
    assert gate.off_current(0.9, 0.2) == pytest.approx(3e-9)
    # nmos gate at ground, 0.2 V below its source; pmos gate at the supply, 0.3 V above its source
    assert nmos.calls == [("id", 0.13, 2.0, -0.2, pytest.approx(0.7), 0.2)]
    assert pmos.calls == [("id", 1.0, 2.0, pytest.approx(-0.3), pytest.approx(0.7), pytest.approx(0.3))]


def test_input_above_a_low_supply_takes_no_forward_bias():
    nmos, pmos = Record(), Record()
    ss.Gate(nmos, pmos, 1, 2, 2.0, 0.13, 0.13, 1.14).on_current(1.2, 1.1)
    assert pmos.calls[0][5] == 0.0


def test_boosted_gate_biases():
    lookup = Record()
    switch = ss.Boosted(lookup, 4, 2.0, 0.45, 2.2)
    assert switch.on_current(0.9, 0.2) == pytest.approx(4e-9)
    assert switch.off_current(0.9, 0.2) == pytest.approx(4e-9)
    # on: gate at the boosted level over the low side; off: gate at ground; body at ground
    assert lookup.calls == [("id", 0.45, 2.0, pytest.approx(2.0), pytest.approx(0.7), 0.2),
                            ("id", 0.45, 2.0, -0.2, pytest.approx(0.7), 0.2)]


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [([1.0, 3.0, 2.0], (1, 3.0)), ([3.0, 1.0, 2.0], (0, 3.0)),
                                              ([2.0, 1.0, 3.0], (2, 3.0))])
def test_worst_is_the_greatest_in_any_order(values, expected):
    assert ss.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError, match="no values"):
        ss.worst([])


@pytest.mark.parametrize("areas, expected", [((2.0, 1.0, 3.0), 1), ((1.0, 2.0, 3.0), 0), ((3.0, 2.0, 1.0), 2)])
def test_least_is_the_smallest_in_any_order(areas, expected):
    assert ss.least([{"area_um2": area} for area in areas], "area_um2")[0] == expected


def test_least_of_nothing_fails():
    with pytest.raises(ValueError, match="no records"):
        ss.least([], "area_um2")


def test_least_side_is_on_the_grid(spec):
    # settles from 12.34 um up: the grid of 0.1 um from 4 um gives 12.4 um
    assert ss.least_side(spec, lambda side: side >= 12.34) == pytest.approx(12.4)
    assert ss.least_side(spec, lambda side: True) == spec.boost["cap_min_um"]
    assert ss.least_side(spec, lambda side: False) is None


def record(droop=0.01, injection=0.01, area=100.0):
    return {"settle_ns": 10.0, "droop_lsb": droop, "injection_lsb": injection, "area_um2": area}


@pytest.mark.parametrize("droop, misses", [(0.05, "nothing"), (0.0501, "droop"), (-0.0501, "droop")])
def test_droop_just_past_the_budget_misses(spec, droop, misses):
    assert ss.misses(record(droop=droop), spec) == misses


@pytest.mark.parametrize("injection, misses", [(0.1, "nothing"), (0.1001, "injection"), (-0.1001, "injection")])
def test_injection_just_past_the_budget_misses(spec, injection, misses):
    assert ss.misses(record(injection=injection), spec) == misses


def test_a_failed_candidate_misses_what_failed(spec):
    assert ss.misses({"oxide": "xs0n0 has 2.3 V", "fails": "oxide"}, spec) == "oxide"


@pytest.mark.parametrize("first, second, expected", [(100.0, 200.0, "lv_gate"), (200.0, 100.0, "hv_boosted")])
def test_choice_is_the_least_area_that_meets_all_in_either_order(spec, first, second, expected):
    candidates = {"lv_gate": record(area=first), "hv_boosted": record(area=second),
                  "lv_boosted": {"oxide": "xs0n0 has 2.3 V", "fails": "oxide"}}
    assert size.choose(spec, candidates)[0] == expected


def test_choice_never_takes_a_candidate_that_misses(spec):
    candidates = {"lv_gate": record(droop=1.0, area=10.0), "hv_boosted": record(area=500.0),
                  "lv_boosted": {"oxide": "xs0n0 has 2.3 V", "fails": "oxide"}}
    assert size.choose(spec, candidates)[0] == "hv_boosted"


def test_choice_with_none_meeting_all_names_what_the_drawn_switch_misses(spec):
    candidates = {"lv_gate": record(droop=1.0), "hv_boosted": record(injection=0.4),
                  "lv_boosted": {"oxide": "xs0n0 has 2.3 V", "fails": "oxide"}}
    kind, reason = size.choose(spec, candidates)
    assert kind == "hv_boosted"
    assert "misses injection" in reason


# ------------------------------------------------------------------------------
# Against the own benches on the drawn booster
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def measured(kit, tmp_path_factory):
    spec = Specification.from_table(tomllib.loads((ROOT / "design" / "dlsar.toml").read_text()))
    sizing = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())
    return sizing["prediction"], benches.benches(kit, spec, sizing, tmp_path_factory.mktemp("switch"))


@pytest.mark.parametrize("name", ["s0", "s1"])
@pytest.mark.parametrize("figure", ["settle_ns", "settle_nominal_ns", "droop_lsb", "injection_low_lsb"])
def test_prediction_within_a_factor_of_two_of_its_bench(measured, name, figure):
    """The committed sizing's predictions against the hold bench's cases on the
    schematic with the drawn boosters: settling at ss and the coldest temperature at
    the low end of the supply and at vdd_v, droop at ff and the hottest, and the step
    on opening at ss and the coldest with the node held at the low end."""
    prediction, bench = measured
    ratio = bench[name][figure] / prediction[name][figure]
    assert 0.5 <= ratio <= 2.0


@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss tarn:miss:injection_model")
@pytest.mark.parametrize("name, figure", [("s0", "injection_high_lsb"), ("s0", "injection_hot_lsb")])
def test_injection_prediction_at_the_high_end_and_hot(measured, name, figure):
    prediction, bench = measured
    ratio = bench[name][figure] / prediction[name][figure]
    assert 0.5 <= ratio <= 2.0


# ------------------------------------------------------------------------------
# Booster parasitics of design/dlsar.toml against AC runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def booster_runs(kit, tmp_path_factory):
    """At tt and 27 C with S1's gate at the sizer's level there and its channel at Vr/2:
    one finger's gate by AC and its cgg, and the capacitance matrix of half A of S1 on
    the schematic dlsar_switch."""
    from tarn_sizer.kit import Corner
    spec = Specification.from_table(tomllib.loads((ROOT / "design" / "dlsar.toml").read_text()))
    sizing = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())
    folder = tmp_path_factory.mktemp("booster")
    corner = Corner("tt", "tt", spec.vdd, 27.0)
    gate = sizing["prediction"]["halving"]["gate_tt_27_v"]
    finger = benches.finger_capacitance(kit, corner, ss.HV, spec.finger_um, spec.hv_l_um, gate, ss.channel_level(
        "s1", spec), folder / "finger")
    matrix = benches.booster_matrix(kit, spec, sizing, corner, "s1", gate, folder / "booster")
    return spec, sizing, finger, matrix


def test_overlap_that_the_tables_leave_out(booster_runs):
    spec, _, (ac, cgg), _ = booster_runs
    assert (ac - cgg) / spec.finger_um * 1e15 == pytest.approx(spec.boost["gate_overlap_ff_per_um"], rel=0.05)
    assert ac / cgg > 1.3


def test_booster_device_capacitance_of_the_drawn_s1(booster_runs):
    spec, sizing, (ac, _), matrix = booster_runs
    top, gate = benches.booster_devices(matrix, "s1", sizing["switch"]["s1"]["fingers"], ac)
    assert top * 1e15 == pytest.approx(spec.boost["top_devices_ff"], rel=0.05)
    assert gate * 1e15 == pytest.approx(spec.boost["gate_devices_ff"], rel=0.05)


def test_booster_netlist_without_the_switch_fails(spec):
    with pytest.raises(ValueError, match="no dlsar_switch"):
        benches.booster_netlist(".subckt dlsar_other a b\n.ends dlsar_other\n", spec, "s1", 1.7, "s1_g")


def test_booster_devices_by_hand():
    import pandas as pd
    nodes = ["s1_ta", "s1_ba", "s1_g"]
    # top 40 fF in all, 30 to its bottom plate and 2 to its gate; gate 15 fF in all
    matrix = pd.DataFrame([[40e-15, -30e-15, -2e-15], [-30e-15, 31e-15, 0.0], [-2e-15, 0.0, 15e-15]],
                          index=nodes, columns=nodes)
    top, gate = benches.booster_devices(matrix, "s1", 2, 5e-15)
    assert top == pytest.approx(8e-15, rel=1e-12, abs=0)
    assert gate == pytest.approx(3e-15, rel=1e-12, abs=0)
