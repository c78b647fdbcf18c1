# ==============================================================================
# test_comparator.py    comparator sizing, trim search reading and noise
# ==============================================================================
import dataclasses
import tomllib

import numpy as np
import pytest

from tarn_sizer import ROOT, runner, spec as specification
from tarn_sizer.benches import comparator as bench
from tarn_sizer.kit import Kit
from tarn_sizer.sizing import comparator


@pytest.fixture(scope="module")
def spec():
    return specification.read(ROOT / "design" / "dlsar.toml")


@pytest.fixture(scope="module")
def sizing():
    return tomllib.loads((ROOT / "design" / "sizing.toml").read_text())


# ------------------------------------------------------------------------------
# Reading the search deck
# ------------------------------------------------------------------------------
def test_code_inside_the_range_is_read():
    assert bench.trim_code({"code": 77.0}, 7) == 77


@pytest.mark.parametrize("code", [0.0, 127.0])
def test_search_ending_at_the_end_of_its_range_is_out_of_range(code):
    with pytest.raises(bench.OutOfRange, match="end of the trim range"):
        bench.trim_code({"code": code}, 7)


@pytest.mark.parametrize("values", [{}, {"code": 12.5}, {"code": 128.0}, {"code": -1.0}])
def test_missing_or_garbled_code_fails(values):
    with pytest.raises(runner.SimulationError):
        bench.trim_code(values, 7)


def test_balance_inside_its_span():
    values = {"residual2_v": 3.1e-4, "lower2_v": 2.5e-4, "upper2_v": 3.75e-4}
    assert bench.balance(values, 2, 2.0, 5) == pytest.approx(3.1e-4)


@pytest.mark.parametrize("lower, upper", [(2.5e-4, 5e-4), (2.5e-4, 3.125e-4), (3.75e-4, 2.5e-4)])
def test_balance_search_not_closed_to_one_bin_fails(lower, upper):
    values = {"residual0_v": (lower + upper) / 2, "lower0_v": lower, "upper0_v": upper}
    with pytest.raises(runner.SimulationError, match="not one bin"):
        bench.balance(values, 0, 2.0, 5)


@pytest.mark.parametrize("lower, upper", [(-2e-3, -1.875e-3), (1.875e-3, 2e-3)])
def test_balance_on_the_end_of_its_span_is_out_of_range(lower, upper):
    values = {"residual0_v": (lower + upper) / 2, "lower0_v": lower, "upper0_v": upper}
    with pytest.raises(bench.OutOfRange, match="beyond"):
        bench.balance(values, 0, 2.0, 5)


def test_balance_without_its_bounds_fails():
    with pytest.raises(runner.SimulationError, match="no value"):
        bench.balance({"residual0_v": 1e-4}, 0, 2.0, 5)


@pytest.mark.parametrize("values, expected", [
    ([1e-4, -5e-4, 3e-4], -5e-4),
    ([-5e-4, 3e-4, 1e-4], -5e-4),
    ([3e-4, 1e-4, 6e-4], 6e-4),
    ([6e-4, 1e-4, 3e-4], 6e-4),
])
def test_largest_residual_over_levels_in_either_order(values, expected):
    assert bench.largest(values) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError):
        bench.largest([])


def falling(delay, start=1e-9, vdd=1.2):
    times = np.linspace(0, 3e-9, 301)
    return times, np.where(times < start + delay, vdd, 0.0)


def test_decision_time_by_hand():
    times, values = falling(0.4e-9)
    assert bench.decision_time(times, values, 1e-9, 1.2) == pytest.approx(0.4e-9, abs=1e-11)


def test_no_decision_is_none():
    times = np.linspace(0, 3e-9, 301)
    assert bench.decision_time(times, np.full_like(times, 1.2), 1e-9, 1.2) is None


@pytest.mark.parametrize("values", [np.array([1.2]), np.array([0.0] * 301), np.array([np.nan] * 301)])
def test_garbled_or_low_decision_waveform_fails(values):
    times = np.linspace(0, 3e-9, values.size)
    with pytest.raises(runner.SimulationError):
        bench.decision_time(times, values, 1e-9, 1.2)


def write_decision(path, delay):
    times, values = falling(delay)
    path.write_text("".join(f"{time:.6e} {value:.6e}\n" for time, value in zip(times, values)))


@pytest.mark.parametrize("first, second", [(3.1e-10, 4.2e-10), (4.2e-10, 3.1e-10)])
def test_longest_decision_in_either_order(tmp_path, first, second):
    write_decision(tmp_path / "decision0.txt", first)
    write_decision(tmp_path / "decision1.txt", second)
    longest, undecided = bench.delays(tmp_path, 2, 1e-9, 1.2, 1.6e-9)
    assert longest == pytest.approx(4.2e-10, abs=1e-11) and undecided == []


def test_level_without_decision_counts_its_window(tmp_path):
    write_decision(tmp_path / "decision0.txt", 3.1e-10)
    write_decision(tmp_path / "decision1.txt", 5e-9)
    longest, undecided = bench.delays(tmp_path, 2, 1e-9, 1.2, 1.6e-9)
    assert longest == pytest.approx(1.6e-9) and undecided == [1]


def test_missing_decision_waveform_fails(tmp_path):
    write_decision(tmp_path / "decision0.txt", 3.1e-10)
    with pytest.raises(runner.SimulationError, match="decision1"):
        bench.delays(tmp_path, 2, 1e-9, 1.2, 1.6e-9)


class Fixed:
    header, netlist, vdd, temp = "header.spice", "cells.spice", 1.2, 27.0


@pytest.mark.parametrize("keep", [(), ("source_rms_uv",), ("source_step_ps",)])
def test_search_deck_without_its_noise_source_fails(spec, sizing, keep):
    table = {key: value for key, value in sizing["prediction"]["comparator"].items()
             if not key.startswith("source_") or key in keep}
    broken = sizing | {"prediction": sizing["prediction"] | {"comparator": table}}
    with pytest.raises(ValueError, match="no noise source"):
        bench.deck(Fixed(), spec, broken, [0.3])


def test_search_deck_with_its_noise_source_renders(spec, sizing):
    text = bench.deck(Fixed(), spec, sizing, [0.0, 0.3])
    assert "trrandom(2 73p 0 {noise_rms} 0)" in text and "tarn residual1_v" in text


def test_levels_start_at_the_search_level_and_go_outwards():
    order = bench.level_order([0.0, 0.005, 0.3, 0.15, 0.6, 0.45], 0.3)
    assert [entry["index"] for entry in order] == [2, 5, 4, 3, 1, 0]
    assert [entry["guess"] for entry in order] == [None, 2, 5, 2, 3, 1]


def test_levels_start_nearest_a_search_level_between_them():
    order = bench.level_order([0.6, 0.0, 0.2], 0.25)
    assert [entry["index"] for entry in order] == [2, 0, 1]
    assert [entry["guess"] for entry in order] == [None, 2, 2]


def test_no_levels_fail():
    with pytest.raises(ValueError, match="no levels"):
        bench.level_order([], 0.3)


def test_carried_balance_is_read():
    values = {"carried_v": -3.125e-4, "carried_lower_v": -3.75e-4, "carried_upper_v": -2.5e-4}
    assert bench.carried_balance(values, Spec()) == pytest.approx(-3.125e-4)


@pytest.mark.parametrize("values", [{}, {"carried_v": -3e-4, "carried_lower_v": -1e-3, "carried_upper_v": -8.75e-4}])
def test_carried_balance_missing_or_on_its_span_fails(values):
    with pytest.raises((runner.SimulationError, bench.OutOfRange)):
        bench.carried_balance(values, Spec())


class Spec:
    comparator = {"span_mv": 1.0, "halvings": 4}


def test_carried_code_comes_from_the_other_end(spec):
    assert bench.carried_from(spec, spec.hot) == spec.cold
    assert bench.carried_from(spec, spec.cold) == spec.hot


def test_search_time_by_hand(spec, sizing):
    # 7 bits, a majority of 5, cycles of 0.4 + 1.6 ns
    assert bench.search_ns(spec, sizing) == pytest.approx(7 * 5 * 2.0)


# ------------------------------------------------------------------------------
# Trim candidates
# ------------------------------------------------------------------------------
def record(residual_mv):
    errors = {"cold": 0.0, "typical": 0.0, "hot": 0.0}
    return comparator.candidate(errors, 1.0, 10.0, 2 * residual_mv, 9.0, 80.0, 0.46875)


def test_residual_just_inside_the_limit_meets():
    assert record(0.4687)["misses"] == "nothing"


def test_residual_just_past_the_limit_misses():
    assert record(0.4688)["misses"].startswith("residual")


def test_residual_by_hand():
    # 2 % drift over a 20 mV range and half of a 0.4 mV step
    assert comparator.residual_mv(0.02, 20.0, 0.4) == pytest.approx(0.6)


def test_level_error_by_hand():
    levels = np.array([0.0, 0.3, 0.6])
    assert comparator.level_error(np.array([1.0, 1.0, 1.1]), levels, 0.3) == pytest.approx(0.1)
    assert comparator.level_error(np.array([0.5, 1.0, 1.0]), levels, 0.3) == pytest.approx(0.5)


def test_trim_without_correction_misses():
    levels = np.array([0.0, 0.3, 0.6])
    assert comparator.level_error(np.zeros(3), levels, 0.3) == float("inf")
    errors = {"cold": float("inf"), "typical": float("inf"), "hot": float("inf")}
    assert comparator.candidate(errors, 1.0, 10.0, 0.4, 1.0, 1.0, 0.46875)["misses"].startswith("residual")


@pytest.mark.parametrize("order", [("capacitive", "current", "well"), ("well", "current", "capacitive")])
def test_choice_is_the_least_area_that_meets_in_either_order(order):
    areas = {"capacitive": 10.0, "current": 80.0, "well": 40.0}
    candidates = {}
    for kind in order:
        candidates[kind] = {"misses": "nothing" if kind != "capacitive" else "residual", "area_um2": areas[kind],
                            "static_ua": 1.0}
    assert comparator.choose(candidates)[0] == "well"


def test_no_candidate_meeting_draws_the_current_trim():
    candidates = {kind: {"misses": "residual", "area_um2": 1.0, "static_ua": 1.0} for kind in comparator.KINDS}
    kind, reason = comparator.choose(candidates)
    assert kind == "current" and reason.startswith("no candidate")


def square_law(threshold_v, k_a_v2, shortening_um):
    """A lookup of a square-law device whose threshold falls with length, so that a
    current scaled from another length by length alone comes out wrong."""
    def lookup(quantity, l, w, vgs, vds, vsb=0.0):
        assert quantity == "id"
        overdrive = max(vgs - threshold_v - shortening_um / l, 0.0)
        return k_a_v2 * w / l * overdrive ** 2
    return lookup


def test_bias_reads_the_setter_at_its_drawn_length_by_hand():
    nmos, pmos = square_law(0.4, 100e-6, 0.05), square_law(0.35, 40e-6, 0.0)
    cells = {"setter_w_um": 0.15, "setter_l_um": 16.0, "tail_w_um": 1.0, "tail_l_um": 1.0, "mirror_fingers": 2}
    found = comparator.bias({comparator.NMOS: nmos, comparator.PMOS: pmos}, cells, 1.2)
    setter = 100e-6 * 0.15 / 16 * (1.2 - 0.4 - 0.05 / 16) ** 2
    assert found["bias_a"] == pytest.approx(setter, rel=1e-9)
    assert found["vsg_v"] == pytest.approx(0.35 + (setter / (40e-6 * 2)) ** 0.5, rel=1e-9)
    # the same device read at 2 um and scaled by length is 5.4 % low
    scaled = 100e-6 * 0.15 / 2 * (1.2 - 0.4 - 0.05 / 2) ** 2 * 2 / 16
    assert scaled / setter == pytest.approx(0.9459, abs=1e-3)


def test_drawn_setter_lies_on_the_tables_length_axis(sizing):
    from tarn_sizer.sizing import tables
    assert sizing["comparator"]["setter_l_um"] in tables.LENGTHS


def test_pair_sigma_by_hand():
    # two devices of 0.52 um2 at 2.2 mV um: 2.2 x sqrt(2 / 0.52) = 4.31 mV
    assert comparator.pelgrom_mv(comparator.PMOS, 4.0, 0.13) == pytest.approx(4.315, abs=1e-3)


def test_noise_source_by_hand():
    # 0.5 mV over 500 ps from a 73 ps step: 0.5 x sqrt(500 / 73) = 1.309 mV
    assert comparator.source_amplitude(0.5e-3, 500e-12, 73e-12) == pytest.approx(1.3086e-3, rel=1e-4)


def test_window_of_white_noise_by_hand():
    # 10 nV/rtHz white, 1 ns window: 10 nV x sqrt(1 / 2 ns) = 223.6 uV
    frequency = np.logspace(3, 13, 20001)
    density = np.full_like(frequency, 10e-9)
    assert comparator.window_sigma_v(frequency, density, 1e-9) == pytest.approx(223.6e-6, rel=0.01)


# ------------------------------------------------------------------------------
# Noise spectrum file
# ------------------------------------------------------------------------------
def spectrum(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def test_spectrum_is_read(tmp_path):
    lines = [f"{10 ** (6 + index / 4):.6e} {2e-8:.6e}" for index in range(20)]
    frequency, density = comparator.read_spectrum(spectrum(tmp_path / "noise.txt", lines))
    assert len(frequency) == 20 and density[0] == pytest.approx(2e-8)


@pytest.mark.parametrize("bad", ["1e6 nan", "1e6 2e-8 3", "1e6 -1e-9", "frequency density", "0 2e-8"])
def test_garbled_spectrum_fails(tmp_path, bad):
    lines = [f"{10 ** (6 + index / 4):.6e} {2e-8:.6e}" for index in range(20)]
    lines[7] = bad
    with pytest.raises(comparator.SizingError, match="line 8"):
        comparator.read_spectrum(spectrum(tmp_path / "noise.txt", lines))


def test_short_spectrum_fails(tmp_path):
    with pytest.raises(comparator.SizingError, match="too few"):
        comparator.read_spectrum(spectrum(tmp_path / "noise.txt", ["1e6 2e-8", "1e7 2e-8"]))


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        comparator.read_spectrum(tmp_path / "noise.txt")


# ------------------------------------------------------------------------------
# Probit fit
# ------------------------------------------------------------------------------
def test_fit_recovers_a_known_sigma():
    from scipy.stats import norm
    differences = [-1.5e-3, -0.5e-3, 0.0, 0.5e-3, 1.5e-3]
    fractions = [float(norm.cdf((value - 0.2e-3) / 0.8e-3)) for value in differences]
    assert bench.fitted_sigma(differences, fractions, 1000) == pytest.approx(0.8e-3, rel=0.02)


def test_fit_on_a_wide_grid_keeps_its_sigma():
    from scipy.stats import norm
    differences = [-6e-3, -4e-3, -2e-3, 0.0, 2e-3, 4e-3, 6e-3]
    fractions = [round(float(norm.cdf(value / 1e-3)) * 1000) / 1000 for value in differences]
    assert fractions[0] == 0.0 and fractions[-1] == 1.0
    assert bench.fitted_sigma(differences, fractions, 1000) == pytest.approx(1e-3, rel=0.05)


def test_fit_with_no_fraction_between_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bench.fitted_sigma([-1e-3, 0.0, 1e-3, 2e-3], [0.0, 0.0, 1.0, 1.0], 24)


@pytest.mark.parametrize("differences, fractions", [([-1e-3, 0.0, 1e-3], [0.1, 1.2, 0.9]),
                                                    ([-1e-3, float("nan"), 1e-3], [0.1, 0.5, 0.9]),
                                                    ([-1e-3, 1e-3], [0.1, 0.9])])
def test_garbled_fit_input_fails(differences, fractions):
    with pytest.raises(ValueError):
        bench.fitted_sigma(differences, fractions, 24)


def test_fit_that_falls_fails():
    with pytest.raises(ValueError, match="does not rise"):
        bench.fitted_sigma([-1e-3, 0.0, 1e-3], [0.9, 0.5, 0.1], 24)


def counts(sigma, count, steps=bench.NOISE_STEPS, scale=0.7e-3):
    from scipy.stats import norm
    differences = [step * scale for step in steps]
    return differences, [round(float(norm.cdf(value / sigma)) * count) / count for value in differences]


def test_interval_holds_the_fitted_sigma():
    differences, fractions = counts(0.9e-3, 12)
    sigma = bench.fitted_sigma(differences, fractions, 12)
    low, high = bench.sigma_interval(differences, fractions, 12)
    assert low < sigma < high and low < 0.9e-3 < high


def test_interval_narrows_with_more_decisions():
    few = bench.sigma_interval(*counts(0.9e-3, 12), 12)
    many = bench.sigma_interval(*counts(0.9e-3, 1200), 1200)
    assert many[1] / many[0] < few[1] / few[0]
    assert many[0] == pytest.approx(0.9e-3, rel=0.1) and many[1] == pytest.approx(0.9e-3, rel=0.1)


def test_interval_open_below_fails():
    # one point between all-low and all-high: any narrower sigma fits as well
    with pytest.raises(ValueError, match="open below"):
        bench.sigma_interval([-2e-3, -1e-3, 0.0, 1e-3, 2e-3], [0.0, 0.0, 0.5, 1.0, 1.0], 4)


# ------------------------------------------------------------------------------
# One decision
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("value, high", [(1.19, True), (3.9e-8, False)])
def test_decision_is_read(value, high):
    assert bench.decision_high({"decision_v": value}, 1.2) is high


@pytest.mark.parametrize("values", [{}, {"other_v": 1.2}, {"decision_v": float("nan")}, {"decision_v": 5.0},
                                    {"decision_v": -0.6}, {"decision_v": "1.2"}, {"decision_v": True}])
def test_missing_or_garbled_decision_fails(values):
    with pytest.raises(runner.SimulationError, match="decision_v"):
        bench.decision_high(values, 1.2, "seed007")


def test_decision_deck_carries_its_seed_and_difference(spec, sizing):
    text = bench.decision_deck(Fixed(), spec, sizing, 64, 0.8e-3, 7)
    level = spec.comparator["search_level_v"]
    assert ".option seed=7\n" in text
    assert f"vlevel  level  0  dc {level + 0.4e-3:.9g}\n" in text
    assert f"vinn    inn  0  dc {level - 0.4e-3:.9g}\n" in text
    source = sizing["prediction"]["comparator"]["source_rms_uv"] * 1e-6
    assert f"trrandom(2 73p 0 {source:.9e} 0)" in text and "tarn decision_v" in text


def test_two_seeds_give_two_seed_lines(spec, sizing):
    first, second = (bench.decision_deck(Fixed(), spec, sizing, 64, 0.0, seed) for seed in (1, 2))
    seed_lines = [[line for line in text.splitlines() if line.startswith(".option seed")] for text in (first, second)]
    assert seed_lines == [[".option seed=1"], [".option seed=2"]]


@pytest.mark.parametrize("code, seed", [(128, 1), (-1, 1), (64, 0), (64, 1.5), (64, True)])
def test_decision_deck_off_its_code_or_seed_fails(spec, sizing, code, seed):
    with pytest.raises(ValueError, match="code|seed"):
        bench.decision_deck(Fixed(), spec, sizing, code, 0.0, seed)


def test_decision_deck_without_its_noise_source_fails(spec, sizing):
    table = {key: value for key, value in sizing["prediction"]["comparator"].items() if not key.startswith("source_")}
    broken = sizing | {"prediction": sizing["prediction"] | {"comparator": table}}
    with pytest.raises(ValueError, match="no noise source"):
        bench.decision_deck(Fixed(), spec, broken, 64, 0.0, 1)


# ------------------------------------------------------------------------------
# Against ngspice, schematic at tt and 27 C
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def typical(tmp_path_factory, spec):
    kit = Kit(spec.kit)
    folder = tmp_path_factory.mktemp("comparator")
    return kit, bench.typical(kit, spec, folder), folder


# a quarter of the residual offset limit, 0.1 LSB
HELD_MV = 0.117


def test_trim_step_against_the_sizer(typical, spec, sizing):
    kit, setup, folder = typical
    low = bench.balance_point(kit, setup, spec, sizing, 56, folder / "low")
    high = bench.balance_point(kit, setup, spec, sizing, 72, folder / "high")
    measured_mv = (low - high) / 16 * 1e3
    predicted_mv = sizing["prediction"]["comparator"]["step_mv"]
    # a higher code puts more current on da, so the balance point moves down
    assert measured_mv > 0
    assert 0.5 < measured_mv / predicted_mv < 2.0


def test_transient_noise_against_the_noise_analysis(typical, spec, sizing):
    kit, setup, folder = typical
    code = 2 ** (int(sizing["comparator"]["trim_bits"]) - 1)
    centre = bench.balance_point(kit, setup, spec, sizing, code, folder / "centre", warm=0)
    sigma = sizing["prediction"]["comparator"]["noise_uv"] * 1e-6
    fitted = bench.noise_fit(kit, setup, spec, sizing, code, folder / "decisions", centre)["sigma_v"]
    assert 0.5 < fitted / sigma < 2.0


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as tarn:miss:comparator_memory: a first decision and the one after it differ by "
                          "more than a quarter of the offset limit")
def test_first_decision_against_the_second(typical, spec, sizing):
    kit, setup, folder = typical
    first = bench.balance_point(kit, setup, spec, sizing, 64, folder / "first", warm=0)
    later = bench.balance_point(kit, setup, spec, sizing, 64, folder / "later", warm=1)
    assert abs(first - later) * 1e3 < HELD_MV


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as tarn:miss:comparator_enable_length: the balance at an enable of one 0.7 ns "
                          "loop cycle differs from the bench's 1.6 ns by more than a quarter of the offset limit")
def test_balance_over_the_enable_length(typical, spec, sizing):
    kit, setup, folder = typical
    loop = dataclasses.replace(spec, comparator=spec.comparator | {"enable_ns": spec.comparator["loop_ns"]})
    bench_enable = bench.balance_point(kit, setup, spec, sizing, 64, folder / "bench_enable", warm=4)
    loop_enable = bench.balance_point(kit, setup, loop, sizing, 64, folder / "loop_enable", warm=4)
    assert abs(bench_enable - loop_enable) * 1e3 < HELD_MV
