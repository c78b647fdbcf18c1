# ==============================================================================
# test_loop_bench.py    loop bench reader, picks and discharge law
# ==============================================================================
import math

import numpy as np
import pytest

from tarn_sizer import render
from tarn_sizer.kit import KitError
from tarn_sizer.benches import loop
from tarn_sizer.runner import SimulationError
from tarn_sizer.sizing import discharge, loop_cells

VDD   = 1.2
LSB   = VDD / 256
START = 160.0


def waveform(pulses=5, cycle=2.0, width=0.3, soft=1.0, step_mv=2.0, first_mv=9.0, stopped=True, timed_out=False,
             accelerate_at=None, points=40):
    """A loop run by hand: vcom pulses of width every cycle after the soft start, each
    taking step_mv off Crb, en_b low between them, and the stop or time-out flag at the end."""
    end = START + soft + pulses * cycle + 12.0
    times = np.linspace(0.0, end, int(end * points) + 1) * 1e-9
    ns = times * 1e9
    vcom, en_b = np.zeros_like(ns), np.full_like(ns, VDD)
    vcrb = np.full_like(ns, first_mv * 1e-3)
    accelerate = np.zeros_like(ns)
    for index in range(pulses):
        rise = START + soft + index * cycle + 0.1
        vcom[(ns >= rise) & (ns < rise + width)] = VDD
        vcrb[ns >= rise + width] -= step_mv * 1e-3
        if accelerate_at is not None and index == accelerate_at:
            accelerate[ns >= rise - 0.05] = VDD
    en_b[(ns > START + soft) & (vcom < VDD / 2)] = 0.0
    vcin = 0.2 + vcrb
    supply = np.full_like(ns, 10e-6)
    quiet = np.where(ns > end - 1.0, 1.1 if stopped else 0.0, 0.0)
    timeout = np.where(ns > end - 1.0, VDD if timed_out else 0.0, 0.0)
    signals = (vcin, vcrb, vcom, en_b, vcom[::-1] * 0 + VDD - vcom, accelerate, supply, quiet, timeout)
    return np.column_stack([column for signal in signals for column in (times, signal)])


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------
def test_run_by_hand():
    result = loop.analyse(waveform(), VDD, LSB, START)
    assert result["timed_out"] is False
    assert result["pulses"] == 5
    assert result["cycle_ns"] == pytest.approx(2.0, abs=0.05)
    assert result["on_ns"] == pytest.approx(0.3, abs=0.05)
    assert result["soft_start_ns"] == pytest.approx(1.0, abs=0.05)
    # 9 mV less four steps of 2 mV before the last pulse, -1 mV after it
    assert result["last_step_lsb"] == pytest.approx(2e-3 / LSB, rel=1e-6)
    assert result["stop_vcrb_mv"] == pytest.approx(-1.0)
    # 10 uA at 1.2 V over four cycles of 2 ns
    assert result["energy_fj"] == pytest.approx(24.0, rel=0.02)
    assert result["accelerated_at"] is None


def test_accelerated_pulses_are_timed_apart():
    table = waveform(pulses=6, accelerate_at=3)
    result = loop.analyse(table, VDD, LSB, START)
    assert result["accelerated_at"] == 3
    assert result["accelerated_on_ns"] == pytest.approx(0.3, abs=0.05)


def test_longer_cycle_is_found_whichever_comes_first():
    early, late = waveform(), waveform()
    ns = early[:, 0] * 1e9
    for table, index in ((early, 1), (late, 3)):
        # the pulse of cycle index comes 0.5 ns late
        rise = START + 1.0 + index * 2.0 + 0.1
        moved = (ns >= rise) & (ns < rise + 0.8)
        table[moved, 5] = np.where((ns[moved] >= rise + 0.5), VDD, 0.0)
    for table in (early, late):
        assert loop.analyse(table, VDD, LSB, START)["cycle_ns"] == pytest.approx(2.5, abs=0.05)


def test_time_out_is_no_step():
    result = loop.analyse(waveform(stopped=False, timed_out=True), VDD, LSB, START)
    assert result == {"timed_out": True, "pulses": 5}
    with pytest.raises(SimulationError, match="timed out"):
        loop.prediction_error({"pulses": 5, "time_ns": 10.0}, result)


def test_run_that_neither_stops_nor_times_out_fails():
    with pytest.raises(SimulationError, match="neither"):
        loop.analyse(waveform(stopped=False), VDD, LSB, START)


def test_garbled_waveform_fails():
    table = waveform()
    table[100, 3] = np.nan
    with pytest.raises(SimulationError, match="garbled"):
        loop.analyse(table, VDD, LSB, START)
    with pytest.raises(SimulationError, match="signals"):
        loop.analyse(waveform()[:, :10], VDD, LSB, START)


def test_missing_waveform_fails(tmp_path):
    from tarn_sizer.benches.waveform import read_columns
    with pytest.raises(SimulationError, match="no readable waveform"):
        read_columns(tmp_path / "loop.txt", loop.COLUMNS)


@pytest.mark.parametrize("order", [("wide", "narrow"), ("narrow", "wide")])
def test_worst_of_unequal_runs_in_both_orders(order):
    values = {"wide": 0.4, "narrow": 0.9}
    results = {name: {"timed_out": False, "last_step_lsb": values[name]} for name in order}
    assert loop.worst(results, "last_step_lsb") == (0.9, "narrow")


def test_worst_skips_a_time_out_and_fails_without_a_stop():
    results = {"wide": {"timed_out": False, "cycle_ns": 2.0}, "narrow": {"timed_out": True, "pulses": 260}}
    assert loop.worst(results, "cycle_ns") == (2.0, "wide")
    with pytest.raises(SimulationError, match="no run stopped"):
        loop.worst({"narrow": results["narrow"]}, "cycle_ns")


def test_prediction_error_takes_the_larger_of_pulses_and_time():
    run = {"timed_out": False, "pulses": 100, "time_ns": 200.0}
    assert loop.prediction_error({"pulses": 90, "time_ns": 230.0}, run) == pytest.approx(15.0)
    assert loop.prediction_error({"pulses": 116, "time_ns": 200.0}, run) == pytest.approx(16.0)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_counter_bits_hold_the_count():
    assert loop.set_bits(80) == [4, 6]
    assert loop.set_bits(260) == [2, 8]


@pytest.mark.parametrize("threshold, timeout", [(0, 260), (80, 2.5), (True, 260)])
def test_deck_with_a_bad_count_fails(cases, threshold, timeout):
    sizing = render.read_sizing(cases / "sizing.toml")
    with pytest.raises(ValueError, match="whole number"):
        loop.deck("header.spice", ["cells.spice"], sizing, VDD, 0.612, 0.6, threshold, timeout)


# ------------------------------------------------------------------------------
# Settled law and S6
# ------------------------------------------------------------------------------
def test_settled_law_against_the_stops_bench():
    # stops bench at tt and 27 C (sizing note, Section 8): a 0.2 ns pulse of a 1 um by
    # 0.13 um S6, tau2 = 0.7329 ns on 1 pF, took 0.079 to 0.082 of Vcin + Vcrb a pulse
    step = discharge.fraction_settled(0.2, 733.0, 1e-12, 1e-12, 1e-12)
    assert 0.079 <= step <= 0.082
    # by hand: (1 - exp(-0.2 / 0.733)) / 3
    assert step == pytest.approx(0.07960, rel=1e-3)
    # the same pulse by eq. 13 and eq. 15 falls well short
    assert discharge.fraction(0.2, 876.0, 733.0, 1e-12, 1e-12) < 0.5 * step
    # R_S2 (876 Ohm) in the place of R_S6 leaves the run's range, and so does twice the on-time
    assert not 0.079 <= discharge.fraction_settled(0.2, 876.0, 1e-12, 1e-12, 1e-12) <= 0.082
    assert not 0.079 <= discharge.fraction_settled(0.4, 733.0, 1e-12, 1e-12, 1e-12) <= 0.082


def test_settled_resistance_inverts_the_law():
    resistance = discharge.settled_resistance(0.01, 0.28, 1e-12, 1e-12, 1e-12)
    assert discharge.fraction_settled(0.28, resistance, 1e-12, 1e-12, 1e-12) == pytest.approx(0.01, rel=1e-9)
    with pytest.raises(discharge.DischargeError, match="no S6"):
        discharge.settled_resistance(0.4, 0.28, 1e-12, 1e-12, 1e-12)


def linear(_, length, width, vgs, vds, vsb):
    """A stand-in table: 1 mS a square at 50 mV."""
    return 1e-3 * width / length * vds


def test_s6_is_narrowed_then_lengthened_to_its_conductance():
    width, length = loop_cells.s6_size(linear, VDD, 1e-3 * 0.3 / 0.6 / 1.0 * 1.0, 0.3, 0.13)
    assert width == 0.3
    assert length == pytest.approx(0.6, abs=0.005)
    width, length = loop_cells.s6_size(linear, VDD, 1e-3 * 4.0 / 0.13, 0.3, 0.13)
    assert (width, length) == (4.0, 0.13)


def test_s7_at_the_least_width_where_s6_suffices():
    assert loop_cells.s7_width(linear, VDD, 0.3, 0.5, 0.5e-3, 0.3) == 0.3
    # S6 gives 0.6 mS; 0.4 mS more needs a series pair of twice 0.2 um at 0.5 um
    assert loop_cells.s7_width(linear, VDD, 0.3, 0.5, 1.0e-3, 0.15) == pytest.approx(0.4)


def test_effective_on_time_of_square_pulses_is_their_width():
    table = waveform(pulses=6, accelerate_at=3)
    ns = table[:, 0] * 1e9
    # the accelerated pulses drawn twice as long
    for index in range(3, 6):
        rise = START + 1.0 + index * 2.0 + 0.1
        table[(ns >= rise) & (ns < rise + 0.6), 5] = VDD
    full = lambda gate: np.where(gate > VDD / 2, 1.0, 0.0)
    normal, accelerated = loop.effective_on(table, VDD, START, 3, full)
    assert normal == pytest.approx(0.3, abs=0.03)
    assert accelerated == pytest.approx(0.6, abs=0.03)
    # half the conductance over the whole pulse halves it
    normal, _ = loop.effective_on(table, VDD, START, 3, lambda gate: 0.5 * full(gate))
    assert normal == pytest.approx(0.15, abs=0.02)
    assert loop.effective_on(waveform(), VDD, START, None, full)[1] is None


def test_gate_weight_rises_to_one_at_the_supply():
    sizing = {"discharge_driver": {"s6_w_um": 0.3, "s6_l_um": 0.84}}
    lookup = lambda _, length, width, gate, drop, bulk: max(gate - 0.4, 0.0) * width / length
    weight = loop.gate_weight(lookup, sizing, VDD, 0.05)
    assert weight(np.array([0.0, 0.2, 0.4, 0.8, VDD])) == pytest.approx([0.0, 0.0, 0.0, 0.5, 1.0])
    with pytest.raises(SimulationError, match="no current"):
        loop.gate_weight(lambda *arguments: 0.0, sizing, VDD, 0.05)


def test_settled_subtraction_by_hand():
    # 1 uA for 1 ns out of Cix takes 1 fC; a third of it stays off each of the 1 pF plates
    stop = discharge.settled_subtraction(0.9, 0.6, lambda level: 1e-6, lambda level: 4e-6, 1.0, 1.0, 2, 2.0,
                                         1e-12, 1e-12, 1e-12)
    vcin, vcrb = discharge.passive_state(0.9, 0.6)
    assert vcrb == pytest.approx(0.1)
    # two pulses of 1/3 mV, then pulses of 4/3 mV until Crb is empty
    expected = 2 + math.ceil((0.1 - 2e-3 / 3) / (4e-3 / 3))
    assert stop.pulses == expected
    assert stop.time_ns == pytest.approx(2.0 * expected)
    assert stop.last_step_v == pytest.approx(4e-3 / 3)
    assert -4e-3 / 3 < stop.overshoot_v <= 0


def test_settled_subtraction_that_never_stops_is_a_time_out():
    with pytest.raises(discharge.DischargeTimeout, match="time-out"):
        discharge.settled_subtraction(0.9, 0.6, lambda level: 1e-12, lambda level: 1e-12, 0.1, 0.1, 80, 2.0,
                                      1e-12, 1e-12, 1e-12, limit=1000)
    with pytest.raises(discharge.DischargeError, match="no charge"):
        discharge.settled_subtraction(0.9, 0.6, lambda level: 0.0, lambda level: 0.0, 0.1, 0.1, 80, 2.0,
                                      1e-12, 1e-12, 1e-12)


# ------------------------------------------------------------------------------
# Capacitor corner
# ------------------------------------------------------------------------------
def test_capacitor_corner_of_a_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.lib /kit/cornerMOSlv.lib mos_ff\n.lib /kit/cornerCAP.lib cap_bcs_mismatch\n")
    assert loop.capacitor_section(header) == "cap_bcs"
    header.write_text("* no capacitor corner\n.lib /kit/cornerMOSlv.lib mos_ff\n")
    with pytest.raises(SimulationError, match="0 capacitor corners"):
        loop.capacitor_section(header)


def test_capacitor_scale_of_the_kit(kit):
    assert kit.cap_scale("cap_bcs") == pytest.approx(0.9)
    assert kit.cap_scale("cap_wcs") == pytest.approx(1.1)
    assert kit.cap_scale("cap_typ") == 1.0
    with pytest.raises(KitError, match="cap_carea"):
        kit.cap_scale("cap_nokit")
