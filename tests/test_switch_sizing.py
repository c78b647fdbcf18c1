# ==============================================================================
# test_switch_sizing.py    S0 and S1 settling, hold droop and finger choice
# ==============================================================================
import copy
import math
import tomllib

import pytest

from tarn_sizer import ROOT
from tarn_sizer.benches import switch as benches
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
        return self.amps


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


def test_droop_of_a_fixed_leak(spec):
    # 1 nA for 900 ns from 1 pF: 0.9 mV, 0.192 LSB
    assert ss.hold_droop_lsb(Leak(1e-9), spec, 1 * PF, 1.2, 0.0) == pytest.approx(0.9e-3 / LSB, rel=1e-6)


def test_droop_past_the_span_fails(spec):
    # 1 uA empties 1 pF by 0.1 V in 100 ns, well inside the hold
    with pytest.raises(ValueError, match="falls more than 0.1 V"):
        ss.hold_droop_lsb(Leak(1e-6), spec, 1 * PF, 1.2, 0.0)


def test_droop_of_no_leak_fails(spec):
    with pytest.raises(ValueError, match="off current must be positive"):
        ss.hold_droop_lsb(Leak(0.0), spec, 1 * PF, 1.2, 0.0)


def test_hold_levels_put_the_widest_voltage_across_each_switch(spec):
    assert ss.hold_levels("s0", spec) == (1.2, 0.0)
    assert ss.hold_levels("s1", spec) == (0.6, 0.0)


# ------------------------------------------------------------------------------
# Gate biases
# ------------------------------------------------------------------------------
class Record:
    """A lookup that records each call and answers 1 nA."""

    def __init__(self):
        self.calls = []

    def __call__(self, quantity, l, w, vgs, vds, vsb=0.0):
        self.calls.append((quantity, l, w, vgs, vds, vsb))
        return 1e-9


def test_on_gate_biases():
    nmos, pmos = Record(), Record()
    gate = ss.Gate(nmos, pmos, 3, 6, 2.0, 0.13, 1.2)
    assert gate.on_current(0.9, 0.2) == pytest.approx(9e-9)
    # nmos source on the low side, gate at the supply; pmos source on the high side, gate at ground
    assert nmos.calls == [("id", 0.13, 2.0, pytest.approx(1.0), pytest.approx(0.7), 0.2)]
    assert pmos.calls == [("id", 0.13, 2.0, 0.9, pytest.approx(0.7), pytest.approx(0.3))]


def test_off_gate_biases():
    nmos, pmos = Record(), Record()
    gate = ss.Gate(nmos, pmos, 1, 2, 2.0, 0.13, 1.2)
    assert gate.off_current(0.9, 0.2) == pytest.approx(3e-9)
    # nmos gate at ground, 0.2 V below its source; pmos gate at the supply, 0.3 V above its source
    assert nmos.calls == [("id", 0.13, 2.0, -0.2, pytest.approx(0.7), 0.2)]
    assert pmos.calls == [("id", 0.13, 2.0, pytest.approx(-0.3), pytest.approx(0.7), pytest.approx(0.3))]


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


def test_fingers_is_the_least_count_meeting_the_budget(spec):
    # 10 ns over the finger count: 3 fingers give 3.33 ns, 2 give 5 ns
    count, pmos, time = ss.fingers(spec, lambda nmos, pmos: 10e-9 / nmos, 3.4e-9)
    assert (count, pmos) == (3, 6)
    assert time == pytest.approx(10e-9 / 3)
    assert ss.fingers(spec, lambda nmos, pmos: 10e-9 / nmos, 3.3e-9)[0] == 4


@pytest.mark.parametrize("times, expected", [({1: 5e-9, 2: 3e-9, 3: 4e-9}, 2), ({1: 3e-9, 2: 5e-9, 3: 4e-9}, 1),
                                             ({1: 5e-9, 2: 4e-9, 3: 3e-9}, 3)])
def test_fingers_takes_the_least_count_in_any_order(spec, times, expected):
    assert ss.fingers(spec, lambda nmos, pmos: times.get(nmos, 1.0), 3.5e-9)[0] == expected


def test_fingers_that_never_meet_the_budget_fail(spec):
    with pytest.raises(ValueError, match="no switch of up to 64 fingers"):
        ss.fingers(spec, lambda nmos, pmos: 1.0, 1e-9)


# ------------------------------------------------------------------------------
# Against the own benches
# ------------------------------------------------------------------------------
def test_benches_agree_with_the_recorded_prediction(kit, spec, tmp_path):
    """The committed sizing's predictions, from the tables, against ngspice transients
    of the same switches: settling within 5 %, droop within 30 %."""
    sizing = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())
    chosen = copy.deepcopy(sizing["switch"])
    side = sizing["capacitor"]["w_um"]
    measured = benches.benches(kit, spec, side, chosen, tmp_path)
    for name in ("s0", "s1"):
        predicted = sizing["prediction"][name]
        assert measured[name]["settle_ns"] == pytest.approx(predicted["settle_ns"], rel=0.05)
        assert measured[name]["droop_lsb"] == pytest.approx(predicted["droop_lsb"], rel=0.30)
