# ==============================================================================
# test_model.py    search model, its figures and its inputs
# ==============================================================================
import dataclasses
import math

import numpy as np
import pytest

from tarn_sizer import ROOT, cli, render, spec as specification
from tarn_sizer.model import command, figures, inputs as model_inputs
from tarn_sizer.model.search import (Array, Comparator, Hold, Loop, ModelError, active, convert, halving,
                                     passive)

VREF  = 1.2
BITS  = 8
LSB   = VREF / 2 ** BITS
CASES = ROOT / "tests" / "cases" / "model"

IDEAL = Array.ideal()
QUIET = Comparator()
HELD  = Hold()


def ideal_figures(loop=Loop(exact=True), comparator=QUIET, array=IDEAL, input_noise=0.0, hits=16):
    inputs = model_inputs.Inputs(array, comparator, HELD, {})
    return command.figure_set(inputs, loop, VREF, BITS, hits, input_noise=input_noise)


# ------------------------------------------------------------------------------
# Ideal converter
# ------------------------------------------------------------------------------
def test_ideal_converter_is_eight_bits():
    result = ideal_figures()
    assert abs(result["dnl_lsb"]) <= 0.05
    assert abs(result["inl_lsb"]) <= 0.05
    assert result["enob_b"] == pytest.approx(8.0, abs=0.05)
    assert result["overruns"] == 0


def test_ideal_codes_truncate_the_input():
    vin = figures.ramp(VREF, BITS, 4)
    result = convert(vin, IDEAL, QUIET, HELD, Loop(exact=True), np.random.default_rng(1))
    assert np.array_equal(result.codes, np.floor(vin / LSB).astype(int))


@pytest.mark.parametrize("noise_lsb", [0.3, 1.0])
def test_enob_with_input_noise_against_the_hand_calculation(noise_lsb):
    result = ideal_figures(input_noise=noise_lsb * LSB)
    assert result["enob_b"] == pytest.approx(figures.enob_by_hand(VREF, BITS, noise_lsb * LSB), abs=0.1)


def test_enob_hand_calculation_of_the_quiet_sine():
    assert figures.enob_by_hand(VREF, BITS, 0.0) == pytest.approx(7.995, abs=0.001)


# ------------------------------------------------------------------------------
# Subtraction
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [1.33, 1.02])
def test_pulse_count_against_the_geometric_decay_of_eq_15(ratio):
    vr, fraction = 0.6, 0.0035
    vcin, vcrb = passive(IDEAL, np.array([ratio * vr]), np.array([vr]))
    done = active(IDEAL, QUIET, Loop(fraction=fraction), 0, vcin, vcrb, np.ones(1), np.random.default_rng(1))
    # Vcin + Vcrb falls by 1 - 2 fraction a pulse; the last pulse takes Vcrb through zero
    closed = math.ceil(math.log((vcin[0] - vcrb[0]) / (vcin[0] + vcrb[0])) / math.log(1 - 2 * fraction))
    assert done.pulses[0] == closed
    assert done.decisions[0] == closed + 1
    assert -fraction * (vcin[0] + vcrb[0]) < done.vcrb[0] <= 0


def test_passive_subtraction_is_eq_11():
    vi, vr, cp = 0.9, 0.6, 0.1e-12
    vcin, vcrb = passive(dataclasses.replace(IDEAL, cp=cp), vi, vr)
    assert vcin == pytest.approx((2 * vi - vr) / (3 + 2 * cp / IDEAL.cin), rel=1e-12)


def test_passive_subtraction_of_equal_plates_keeps_the_residue():
    vcin, vcrb = passive(IDEAL, 0.9, 0.6)
    assert vcin - vcrb == pytest.approx(0.3, rel=1e-12)


@pytest.mark.parametrize("offset_mv", [2.0, -2.0])
def test_forced_offset_leaves_crb_at_the_offset(offset_mv):
    offset = offset_mv * 1e-3
    comparator = Comparator.constant(offset)
    vcin, vcrb = passive(IDEAL, np.array([0.8]), np.array([0.6]))
    loop = Loop(fraction=0.0005)
    done = active(IDEAL, comparator, loop, 0, vcin, vcrb, np.ones(1), np.random.default_rng(1))
    step = loop.fraction * (done.vcin[0] + done.vcrb[0]) * 2
    assert offset - step < done.vcrb[0] <= offset
    assert done.vcin[0] - done.vcrb[0] == pytest.approx(0.2, abs=1e-12)
    exact = active(IDEAL, comparator, Loop(exact=True), 0, vcin, vcrb, np.ones(1), np.random.default_rng(1))
    assert exact.vcrb[0] == pytest.approx(offset, abs=1e-12)


def test_offset_moves_the_bit_decision_by_its_sign():
    # Vi 1 mV below Vr: a positive offset of 2 mV calls it one, a negative one zero
    vin = np.array([0.6 - 1e-3])
    for offset, code in ((2e-3, 128), (-2e-3, 127)):
        result = convert(vin, IDEAL, Comparator.constant(offset), HELD, Loop(exact=True), np.random.default_rng(1))
        assert result.codes[0] >> 7 == code >> 7


@pytest.mark.parametrize("memory_mv, early", [(-1.0, True), (1.0, False)])
def test_memory_moves_the_stop_of_a_subtraction(memory_mv, early):
    # the stop is a high decision after lows: a negative memory eases it, so Crb is left high
    comparator = Comparator.constant(0.0, memory=memory_mv * 1e-3)
    vcin, vcrb = passive(IDEAL, np.array([0.8]), np.array([0.6]))
    done = active(IDEAL, comparator, Loop(fraction=0.0005), 0, vcin, vcrb, np.ones(1), np.random.default_rng(1))
    assert (done.vcrb[0] > 0.5e-3) == early
    assert (done.vcrb[0] < -0.5e-3) == (not early)


def test_acceleration_takes_fewer_pulses():
    vcin, vcrb = passive(IDEAL, np.array([0.612]), np.array([0.6]))
    rng = np.random.default_rng(1)
    slow = active(IDEAL, QUIET, Loop(), 0, vcin, vcrb, np.ones(1), rng)
    fast = active(IDEAL, QUIET, Loop(strength=(4.0,) * 8, threshold=(40,) * 8), 0, vcin, vcrb, np.ones(1), rng)
    assert fast.pulses[0] < slow.pulses[0]
    assert fast.pulses[0] > 40


def test_without_brake_the_pulse_in_flight_runs():
    vcin, vcrb = passive(IDEAL, np.array([0.8]), np.array([0.6]))
    rng = np.random.default_rng(1)
    braked = active(IDEAL, QUIET, Loop(), 0, vcin, vcrb, np.ones(1), rng)
    loose = active(IDEAL, QUIET, Loop(brake=False), 0, vcin, vcrb, np.ones(1), rng)
    assert loose.pulses[0] == braked.pulses[0] + 1
    assert loose.vcrb[0] < braked.vcrb[0]


def test_time_out_gives_an_overrun_not_a_code():
    vin = np.array([0.3, 0.6 * 1.02])
    loop = Loop(timeout=(8, 8, 8, 8, 8, 8, 8, 8))
    result = convert(vin, IDEAL, QUIET, HELD, loop, np.random.default_rng(1))
    assert result.overrun[1]
    assert result.codes[1] == -1
    assert result.pulses[1, 0] == 8
    with pytest.raises(ModelError, match="overran"):
        figures.transitions(np.array([0.1, 0.2]), result.codes, BITS)
    with pytest.raises(ModelError, match="overran"):
        figures.enob(np.r_[np.zeros(15), -1])


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
def test_crb_three_percent_large():
    large = IDEAL.drawn(crb=1.03)
    assert halving(large, 1.2, 0.0) * 1e3 == pytest.approx(591.1, abs=0.05)
    result = ideal_figures(array=large)
    assert abs(result["dnl_lsb"]) > 0.8


def test_cap_mismatch_monte_carlo_is_fixed_by_its_seeds():
    inputs = model_inputs.Inputs(IDEAL, QUIET, HELD, {})
    sizing = {"capacitor": {"w_um": 25.77, "l_um": 25.77, "cin_w_um": 25.75, "cin_l_um": 25.75}}
    first = command.monte_carlo(inputs, Loop(exact=True), VREF, BITS, sizing, hits=4, seeds=3)
    second = command.monte_carlo(inputs, Loop(exact=True), VREF, BITS, sizing, hits=4, seeds=3)
    assert first["rows"] == second["rows"]
    assert len({row[1:] for row in first["rows"]}) > 1


def test_halving_and_passive_subtraction_against_the_prediction_bench():
    """The bench's transistor-level windows at tt 27 C on the extracted cells, against the
    model fed with the capacitances that the same run read."""
    log = CASES / "prediction_tt_27.txt"
    bench = model_inputs.bench_figures(log, ["halving_final_v", "vcin_v", "vcin_predicted_v"]
                                       + list(model_inputs.ARRAY_KEYS))
    array = array_of(bench)
    assert abs(halving(array, VREF, 0.0) - bench["halving_final_v"]) < 0.2 * LSB
    vcin, _ = passive(array, 0.9, 0.6)
    assert abs(vcin - bench["vcin_predicted_v"]) < 0.2 * LSB


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as tarn:miss:passive_window: the window's Vcin lies 1.86 LSB above "
                          "the charge share of the extracted capacitances")
def test_passive_subtraction_against_the_transistor_window():
    bench = model_inputs.bench_figures(CASES / "prediction_tt_27.txt", ["vcin_v"] + list(model_inputs.ARRAY_KEYS))
    vcin, _ = passive(array_of(bench), 0.9, 0.6)
    assert abs(vcin - bench["vcin_v"]) < 0.2 * LSB


def array_of(bench):
    table = {"cra_ff": bench["cra_ff"], "crb_ff": bench["crb_ff"], "cin_ff": bench["cin_ff"] - bench["cp_ff"],
             "cp_ff": bench["cp_ff"], "crb_closed_ff": bench["crb_closed_ff"], "cpt_ff": bench["cpt_ff"],
             "cix_ff": bench["cix_ff"] - bench["cpt_ff"]}
    return Array(*(table[key] * 1e-15 for key in model_inputs.ARRAY_KEYS))


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, index", [([0.2, -0.7, 0.5], 1), ([0.5, -0.7, 0.2], 1), ([-0.2, 0.7], 1),
                                           ([0.7, -0.2], 0)])
def test_worst_picks_the_largest_magnitude_in_either_order(values, index):
    assert figures.worst(values) == (index, values[index])


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_worst_of_nothing_or_not_a_number_fails(values):
    with pytest.raises(ModelError):
        figures.worst(values)


def test_monte_carlo_picks_the_worst_seed_in_either_order(monkeypatch):
    inputs = model_inputs.Inputs(IDEAL, QUIET, HELD, {})
    sizing = {"capacitor": {"w_um": 25.77, "l_um": 25.77, "cin_w_um": 25.75, "cin_l_um": 25.75}}
    for order in ([0.1, -0.9, 0.3], [0.3, -0.9, 0.1]):
        values = iter(order)
        monkeypatch.setattr(figures, "ramp_figures", lambda *args, values=values: {
            "dnl_lsb": (value := next(values)), "inl_lsb": -value})
        carlo = command.monte_carlo(inputs, Loop(exact=True), VREF, BITS, sizing, hits=1, seeds=3)
        assert (carlo["dnl_seed"], carlo["dnl_lsb"]) == (2, -0.9)
        assert (carlo["inl_seed"], carlo["inl_lsb"]) == (2, 0.9)


@pytest.mark.parametrize("times, first", [([5.0, 9.0, 1.0], 1), ([9.0, 5.0, 1.0], 0)])
def test_slowest_inputs_come_longest_first(times, first):
    result = convert(np.array([0.1, 0.2, 0.3]), IDEAL, QUIET, HELD, Loop(exact=True), np.random.default_rng(1))
    result.time_ns = np.array(times)
    assert figures.slowest(result, 2)[0][0] == pytest.approx(result.vin[first])


def test_missing_code_is_a_dnl_of_minus_one():
    vin = figures.ramp(VREF, BITS, 4)
    codes = np.floor(vin / LSB).astype(int)
    hundred = np.flatnonzero(codes == 100)
    codes[hundred[:2]], codes[hundred[2:]] = 99, 101
    result = figures.ramp_figures(vin, codes, BITS, VREF)
    assert result["dnl_lsb"] == pytest.approx(-1.0)
    assert result["dnl_code"] == 100


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def inputs_table():
    return {
        "array": {key: 1000.0 for key in model_inputs.ARRAY_KEYS} | {"cp_ff": 6.0, "cpt_ff": 12.0},
        "comparator": {"levels_v": [0.0, 0.3, 0.6], "balance_mv": [0.1, -0.2, 0.3], "noise_mv": 0.9,
                       "memory_mv": -2.0},
        "hold": {"s0_levels_v": [0.0, 1.2], "s0_steps_lsb": [0.1, -0.1], "s1_levels_v": [0.0, 0.6],
                 "s1_steps_lsb": [0.0, 0.05], "droop_s0_lsb": 0.013, "droop_s1_lsb": 0.007, "hold_ns": 900.0},
    }


def test_inputs_written_and_read_back(tmp_path):
    path = tmp_path / "inputs.toml"
    model_inputs.write(path, inputs_table() | {"source": {"corner": "tt_temp_27.0"}}, "test_model.py")
    assert path.read_text().startswith("# generated by test_model.py")
    read = model_inputs.read(path, VREF, LSB)
    assert read.comparator.balance_at(0.45) == pytest.approx(0.05e-3)
    assert read.comparator.noise == pytest.approx(0.9e-3)
    assert read.hold.s0_step(0.6) == pytest.approx(0.0)
    assert read.array.cp == pytest.approx(6e-15, abs=1e-20)


@pytest.mark.parametrize("change, message", [
    (lambda table: table["comparator"].pop("balance_mv"), "no balance_mv"),
    (lambda table: table["comparator"].update(balance_mv=[0.1, "x", 0.3]), "not a number"),
    (lambda table: table["comparator"].update(balance_mv=[0.1, 0.3]), "one balance"),
    (lambda table: table["comparator"].update(levels_v=[0.0, 0.6, 0.3]), "must rise"),
    (lambda table: table["array"].update(crb_ff=-1.0), "crb must be positive"),
    (lambda table: table["array"].pop("cix_ff"), "no cix_ff"),
    (lambda table: table["hold"].update(s0_steps_lsb=[0.1]), "list of 2"),
    (lambda table: table.pop("hold"), "no s0_levels_v"),
])
def test_garbled_or_missing_inputs_fail(tmp_path, change, message):
    table = inputs_table()
    change(table)
    path = tmp_path / "inputs.toml"
    model_inputs.write(path, table, "test_model.py")
    with pytest.raises(ModelError, match=message):
        model_inputs.read(path, VREF, LSB)


def test_missing_inputs_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no model inputs"):
        model_inputs.read(tmp_path / "none.toml", VREF, LSB)


def test_bench_log_lacking_a_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cra_ff = 1046.5\ncrb_ff = 1046.2\n")
    with pytest.raises(ModelError, match="no cin_ff"):
        model_inputs.bench_figures(log, ["cra_ff", "crb_ff", "cin_ff"])


@pytest.mark.parametrize("text, message", [("cra_ff = 10x\n", "not a number"), ("cra_ff = nan\n", "not a number"),
                                           ("cra_ff = 1\ncra_ff = 2\n", "twice")])
def test_garbled_bench_log_fails(tmp_path, text, message):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(ModelError, match=message):
        model_inputs.bench_figures(log, ["cra_ff"])


@pytest.mark.parametrize("text, message", [
    ("level,offset\n0,0.1\n0.6,0.2\n", "header"),
    ("level_v,offset_mv\n0,0.1\n", "two levels"),
    ("level_v,offset_mv\n0,0.1\n0.3,abc\n", "not a level"),
    ("level_v,offset_mv\n0,0.1\n0,0.2\n", "twice"),
])
def test_garbled_offset_curve_fails(tmp_path, text, message):
    path = tmp_path / "offset_curve.csv"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model_inputs.offset_curve(path)


def test_missing_offset_curve_fails(tmp_path):
    with pytest.raises(ModelError, match="no offset curve"):
        model_inputs.offset_curve(tmp_path / "offset_curve.csv")


def test_offset_curve_is_sorted_by_level(tmp_path):
    path = tmp_path / "offset_curve.csv"
    path.write_text("level_v,offset_mv\n0.6,0.3\n0,0.1\n0.3,-0.2\n")
    assert model_inputs.offset_curve(path) == ([0.0, 0.3, 0.6], [0.1, -0.2, 0.3])


def bench_runs(tmp_path, comparator_log):
    corner = tmp_path / "spec"
    for bench in ("prediction", "hold", "comparator"):
        (corner / bench / "tt_temp_27.0").mkdir(parents=True)
    (corner / "prediction" / "tt_temp_27.0" / "command.log").write_text(
        "".join(f"{key} = {value}\n" for key, value in zip(model_inputs.ARRAY_KEYS,
                                                           (1046.6, 1046.2, 1018.0, 6.0, 1022.5, 12.3, 1032.8))))
    (corner / "hold" / "tt_temp_27.0" / "command.log").write_text(
        "".join(f"{key} = 0.01\n" for key in model_inputs.HOLD_KEYS))
    (corner / "comparator" / "tt_temp_27.0" / "comparator").mkdir()
    (corner / "comparator" / "tt_temp_27.0" / "comparator" / "offset_curve.csv").write_text(
        "level_v,offset_mv\n0,0.125\n0.6,-0.125\n")
    (corner / "comparator" / "tt_temp_27.0" / "command.log").write_text(comparator_log)
    return corner


def test_collect_takes_the_benches_figures(tmp_path):
    runs = bench_runs(tmp_path, "offset_mv = 0.125\nnoise_mv = 0.757\nmemory_mv = 0.0156\n")
    table = model_inputs.collect([runs], "tt_temp_27.0", 900.0, VREF)
    assert table["array"]["cin_ff"] == pytest.approx(1012.0)
    assert table["array"]["cix_ff"] == pytest.approx(1020.5)
    assert table["comparator"]["noise_mv"] == pytest.approx(0.757)
    assert table["comparator"]["memory_mv"] == pytest.approx(-0.0156)
    assert table["hold"]["s1_levels_v"] == [0.0, VREF / 2]


def test_collect_without_the_benches_noise_fails(tmp_path):
    runs = bench_runs(tmp_path, "offset_mv = 0.125\nmemory_mv = 0.0156\n")
    with pytest.raises(ModelError, match="no noise_mv"):
        model_inputs.collect([runs], "tt_temp_27.0", 900.0, VREF)


def test_collect_with_half_the_given_figures_fails(tmp_path):
    runs = bench_runs(tmp_path, "noise_mv = 0.757\nmemory_mv = 0.0156\n")
    with pytest.raises(ModelError, match="both"):
        model_inputs.collect([runs], "tt_temp_27.0", 900.0, VREF, noise_mv=0.9)


def test_collect_without_a_bench_run_fails(tmp_path):
    with pytest.raises(ModelError, match="no prediction run"):
        model_inputs.collect([tmp_path], "tt_temp_27.0", 900.0, VREF)


@pytest.mark.parametrize("change, message", [
    (dict(fraction=0.0), "fraction"), (dict(fraction=0.6), "fraction"), (dict(cycle_ns=-1.0), "cycle"),
    (dict(timeout=(8,) * 7), "8 values"), (dict(strength=(0.5,) * 8), "strengths"),
    (dict(threshold=(1.5,) * 8), "thresholds"), (dict(timeout=(0,) * 8), "time-outs"),
])
def test_garbled_loop_fails(change, message):
    with pytest.raises(ModelError, match=message):
        Loop(**change)


@pytest.mark.parametrize("text, values", [("4", (4.0,) * 8), ("1,1,2,2,4,4,8,8", (1, 1, 2, 2, 4, 4, 8, 8))])
def test_per_step_option(text, values):
    assert command.per_step(text, float, "strength") == values


@pytest.mark.parametrize("text", ["4,4", "4,x,4,4,4,4,4,4", ""])
def test_garbled_per_step_option_fails(text):
    with pytest.raises(ModelError, match="--strength"):
        command.per_step(text, float, "strength")


def test_fraction_grows_with_the_square_of_the_on_time():
    assert Loop.fraction_of(0.2, 1.0, 1.0) == pytest.approx(4 * Loop.fraction_of(0.1, 1.0, 1.0), rel=1e-12)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_model_command_prints_its_figures(tmp_path, monkeypatch, capsys):
    path = tmp_path / "inputs.toml"
    model_inputs.write(path, inputs_table(), "test_model.py")
    monkeypatch.chdir(ROOT)
    assert cli.main(["model", "--inputs", str(path), "--noise", "0", "--memory", "0", "--offset", "0",
                     "--exact", "--hits", "4"]) == 0
    out = capsys.readouterr().out
    assert "enob" in out and "slowest inputs" in out


def test_model_command_with_garbled_inputs_fails(tmp_path, monkeypatch, capsys):
    path = tmp_path / "inputs.toml"
    path.write_text("[array]\ncra_ff = 1\n")
    monkeypatch.chdir(ROOT)
    assert cli.main(["model", "--inputs", str(path)]) == 1
    assert "has no" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as tarn:miss:cin_crb_charge: in the extracted array Cin takes less charge "
                          "than Crb gives up, so an input just above a reference never ends its subtraction")
def test_extracted_array_ends_every_subtraction():
    """The committed inputs, with a quiet comparator and no offset: every input of a fine
    ramp must end each subtraction before its time-out."""
    spec = specification.read()
    inputs = model_inputs.read(ROOT / "design" / "model_inputs.toml", spec.vref, spec.lsb)
    vin = figures.ramp(spec.vref, spec.bits, 16)
    result = convert(vin, inputs.array, QUIET, HELD, Loop(), np.random.default_rng(1))
    assert not result.overrun.any()


def test_committed_inputs_read():
    spec = specification.read()
    inputs = model_inputs.read(ROOT / "design" / "model_inputs.toml", spec.vref, spec.lsb)
    assert inputs.array.cin > 0 and inputs.comparator.noise > 0
    assert render.read_sizing(ROOT / "design" / "sizing.toml")["capacitor"]["w_um"] > 0


# ------------------------------------------------------------------------------
# Stops against a transistor-level run
# ------------------------------------------------------------------------------
def test_stop_spread_grows_with_the_noise():
    from tarn_sizer.model import stops
    quiet = Comparator.constant(0.0, noise=0.5e-3)
    loud = Comparator.constant(0.0, noise=1.0e-3)
    low = stops.summary(*stops.distribution(IDEAL, quiet, 0.0765, 0.075, 0.0035, 400))
    high = stops.summary(*stops.distribution(IDEAL, loud, 0.0765, 0.075, 0.0035, 400))
    assert high["sigma_mv"] > 1.3 * low["sigma_mv"]


def summary_of(mean, sigma, count=100):
    return {"mean_mv": mean, "sigma_mv": sigma, "count": count}


@pytest.mark.parametrize("run, holds", [
    (summary_of(0.40, 0.50), True),
    (summary_of(0.40, 1.00), False),
    (summary_of(0.40, 0.25), False),
    (summary_of(-0.40, 0.50), False),
])
def test_run_against_the_model_catches_a_noise_off_by_two_and_a_swapped_sign(run, holds):
    from tarn_sizer.model import stops
    assert stops.agree(summary_of(0.40, 0.50), run)[0] == holds


def test_stop_distribution_of_one_subtraction_fails():
    from tarn_sizer.model import stops
    with pytest.raises(ModelError, match="two subtractions"):
        stops.distribution(IDEAL, QUIET, 0.0765, 0.075, 0.0035, 1)


def read_case(name):
    import csv
    lines = [line for line in (CASES.parent / "stops" / name).read_text().splitlines() if not line.startswith("#")]
    return list(csv.DictReader(lines))


def transistor_run():
    """The noise-on subtraction of the extracted cells at tt 27 C, 100 seeds, its mean
    start after the passive subtraction and the fraction of its noise-off pulses after
    the first, which reads the nodes before they settle."""
    seeds = read_case("seeds_tt_27.csv")
    steps = read_case("steps_tt_27.csv")
    assert len(seeds) == 100 and not any(row["timed_out"] == "True" for row in seeds)
    stops_mv = np.array([float(row["stop_vcrb_mv"]) for row in seeds])
    start = (np.mean([float(row["passive_vcin_mv"]) for row in seeds]) * 1e-3,
             np.mean([float(row["passive_vcrb_mv"]) for row in seeds]) * 1e-3)
    fraction = float(np.mean([float(row["fraction"]) for row in steps[1:]]))
    summary = {"mean_mv": float(stops_mv.mean()), "sigma_mv": float(stops_mv.std(ddof=1)), "count": len(stops_mv)}
    return summary, start, fraction


def model_stops(start, fraction, noise_scale=1.0, count=4000):
    from tarn_sizer.model import stops
    spec = specification.read()
    inputs = model_inputs.read(ROOT / "design" / "model_inputs.toml", spec.vref, spec.lsb)
    comparator = dataclasses.replace(inputs.comparator, noise=inputs.comparator.noise * noise_scale)
    rng = np.random.default_rng(1)
    done = active(inputs.array, comparator, Loop(fraction=fraction, timeout=(100,) * 8), 0,
                  np.full(count, start[0]), np.full(count, start[1]), np.ones(count), rng)
    assert not done.overrun.any()
    return stops.summary(done.vcrb, done.pulses) | {"count": count}


def test_transistor_stops_against_the_model():
    from tarn_sizer.model import stops
    run, start, fraction = transistor_run()
    assert 0.075 < fraction < 0.085
    holds, gaps = stops.agree(model_stops(start, fraction), run)
    assert holds, gaps


def test_transistor_stops_tell_a_model_noise_twice_too_large():
    from tarn_sizer.model import stops
    run, start, fraction = transistor_run()
    assert not stops.agree(model_stops(start, fraction, noise_scale=2.0), run)[0]


def test_transistor_stops_tell_a_swapped_sign():
    from tarn_sizer.model import stops
    run, start, fraction = transistor_run()
    model = model_stops(start, fraction)
    assert not stops.agree(model | {"mean_mv": -model["mean_mv"]}, run)[0]
