# ==============================================================================
# comparator.py    trim search, residual offset, delay and energy
# ==============================================================================
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq, minimize, minimize_scalar
from scipy.stats import chi2, norm

from .. import ROOT, decks, render, runner, spec as specification
from ..kit import Corner, Kit
from . import report
from .prediction import Setup
from .waveform import read_columns

SIZING   = "design/sizing.toml"
STEP_PS  = 5.0
MAX_PS   = 50.0
EDGE_PS  = 20.0
# the sample of a decision is taken this long before the end of its enabled time
SAMPLE_PS = 20.0
# step of the noise source while it is off; a step that divides the enable edges
# stops ngspice on a timestep too small
QUIET_STEP_PS = 73.0
# cycles run before the one a trial decides in
WARM = 0


class OutOfRange(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading the deck's values
# ------------------------------------------------------------------------------
def trim_code(values, bits):
    """The code the search ended on; a code at either end of the range is no code."""
    if "code" not in values:
        raise runner.SimulationError("comparator: the search printed no code")
    code = values["code"]
    if code != int(code) or not 0 <= code < 2 ** bits:
        raise runner.SimulationError(f"comparator: code {code!r} is not one of {2 ** bits}")
    if code in (0, 2 ** bits - 1):
        raise OutOfRange(f"comparator: the search ended at code {int(code)}, the end of the trim range")
    return int(code)


def balance(values, index, span_mv, halvings):
    """Residual offset at one level in volts; a search that ends on its span is out of range,
    and one that ends wider than one bin did not finish."""
    names = (f"residual{index}_v", f"lower{index}_v", f"upper{index}_v")
    missing = [name for name in names if name not in values]
    if missing:
        raise runner.SimulationError(f"comparator: no value for {', '.join(missing)}")
    span = span_mv * 1e-3
    width = 2 * span / 2 ** halvings
    # the deck echoes six digits, so a bracket is one bin to a hundredth of it
    if abs(values[names[2]] - values[names[1]] - width) > width / 100:
        raise runner.SimulationError(f"comparator: the balance search at level {index} ended "
                                     f"{(values[names[2]] - values[names[1]]) * 1e3:.4g} mV wide, not one bin of "
                                     f"{width * 1e3:.4g} mV")
    if values[names[1]] <= -span * (1 - 1e-9) or values[names[2]] >= span * (1 - 1e-9):
        raise OutOfRange(f"comparator: the balance point at level {index} lies beyond +-{span_mv:g} mV")
    return values[names[0]]


def largest(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the largest of")
    return max(values, key=abs)


def decision_time(times, values, start, vdd):
    """Time from start to the first fall of out through half the supply, or None if it does not fall."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if times.size < 2 or times.shape != values.shape or not np.all(np.isfinite(values)):
        raise runner.SimulationError("comparator: the decision waveform is empty or garbled")
    after = times >= start
    if not after.any() or values[after][0] < vdd / 2:
        raise runner.SimulationError("comparator: out is not high when the decision starts")
    index = np.flatnonzero(after & (values < vdd / 2))
    if index.size == 0:
        return None
    last = index[0]
    before, below = values[last - 1] - vdd / 2, values[last] - vdd / 2
    return times[last - 1] + (times[last] - times[last - 1]) * before / (before - below) - start


def delays(folder, count, start, vdd, window):
    """Longest decision over the levels; a level that does not decide counts as its whole window."""
    longest, undecided = 0.0, []
    for index in range(count):
        path = folder / f"decision{index}.txt"
        if not path.is_file():
            raise runner.SimulationError(f"comparator: no decision waveform {path.name}")
        table = read_columns(path, 1)
        time = decision_time(table[:, 0], table[:, 1], start, vdd)
        if time is None:
            undecided.append(index)
            time = window
        longest = max(longest, time)
    return longest, undecided


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def level_order(levels, start_level):
    """Levels as the deck measures them: the one nearest start_level by bisection, then
    outwards, each from the balance of its neighbour nearer the start."""
    levels = [float(level) for level in levels]
    if not levels:
        raise ValueError("comparator: no levels to measure")
    first = min(range(len(levels)), key=lambda index: (abs(levels[index] - start_level), index))
    above = sorted((index for index in range(len(levels)) if levels[index] >= levels[first] and index != first),
                   key=lambda index: levels[index])
    below = sorted((index for index in range(len(levels)) if levels[index] < levels[first]),
                   key=lambda index: -levels[index])
    order = [{"index": first, "level": levels[first], "guess": None}]
    for side in (above, below):
        guess = first
        for index in side:
            order.append({"index": index, "level": levels[index], "guess": guess})
            guess = index
    return order


def noise_source(sizing):
    """The trrandom source of the sizing as its rms in volts and its step in ps."""
    noise_table = sizing.get("prediction", {}).get("comparator", {})
    if not {"source_rms_uv", "source_step_ps"} <= set(noise_table):
        raise ValueError("comparator: the sizing holds no noise source ([prediction.comparator] source_rms_uv "
                         "and source_step_ps)")
    return noise_table["source_rms_uv"] * 1e-6, noise_table["source_step_ps"]


def deck(setup, spec, sizing, levels, code=None, delay=False, energy=False, noise=True, span_mv=None,
         halvings=None, warm=None, carried_temp=None, skip_at_ends=False):
    bench, entry = spec.comparator, sizing["comparator"]
    noise_rms, noise_step_ps = noise_source(sizing) if noise else (0.0, QUIET_STEP_PS)
    bits = int(entry["trim_bits"])
    cycle = bench["reset_ns"] + bench["enable_ns"]
    return decks.render(
        "comparator_search", header=setup.header, netlist=setup.netlist, vdd=setup.vdd, code=code,
        bits=list(range(bits)), trim_ports=" ".join(f"trim{bit}" for bit in reversed(range(bits))),
        carried_temp=carried_temp, skip_at_ends=skip_at_ends, warm=WARM if warm is None else warm,
        noise_rms=noise_rms, noise_step_ps=noise_step_ps,
        search_level=bench["search_level_v"], levels=level_order(levels, bench["search_level_v"]),
        majority=bench["majority"],
        reset_ns=bench["reset_ns"], enable_ns=bench["enable_ns"], cycle_ns=cycle,
        sample_ns=cycle - SAMPLE_PS / 1000, edge_ps=EDGE_PS, load_ff=bench["load_ff"],
        step_ps=STEP_PS, max_step_ps=MAX_PS, span_mv=span_mv or bench["span_mv"],
        halvings=halvings or bench["halvings"], delay=delay, overdrive_mv=bench["overdrive_lsb"] * spec.lsb * 1e3,
        energy=energy, energy_level=bench["energy_level_v"], energy_overdrive_mv=bench["energy_overdrive_mv"],
        loop_half_ns=bench["loop_ns"] / 2)


def search_ns(spec, sizing, warm=WARM):
    """Search time: each bit a majority of comparisons after the cycles not counted."""
    bench = spec.comparator
    cycle = bench["reset_ns"] + bench["enable_ns"]
    return int(sizing["comparator"]["trim_bits"]) * (bench["majority"] + warm) * cycle


def write_curve(path, levels, offsets):
    """The residual offset against level, for the behavioural model."""
    lines = ["level_v,offset_mv"] + [f"{level:g},{offset * 1e3:.4f}" for level, offset in zip(levels, offsets)]
    path.write_text("\n".join(lines) + "\n")


def carried_from(spec, temp):
    """The temperature whose code a run carries: the other end of the range."""
    return spec.cold if temp > (spec.cold + spec.hot) / 2 else spec.hot


def carried_balance(values, spec):
    """Balance point at the search level with the code carried to the other end of the range."""
    names = {"residual0_v": "carried_v", "lower0_v": "carried_lower_v", "upper0_v": "carried_upper_v"}
    missing = [name for name in names.values() if name not in values]
    if missing:
        raise runner.SimulationError(f"comparator: no value for {', '.join(missing)}")
    return balance({key: values[name] for key, name in names.items()}, 0, spec.comparator["span_mv"],
                   spec.comparator["halvings"])


def residuals(values, spec, count):
    return [balance(values, index, spec.comparator["span_mv"], spec.comparator["halvings"]) for index in range(count)]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(environment=None):
    setup = Setup(environment)
    spec = specification.read()
    sizing = render.read_sizing(SIZING)
    kit = Kit(spec.kit)
    folder = setup.folder / "comparator"
    bits = int(sizing["comparator"]["trim_bits"])
    levels = spec.comparator["levels_v"]
    sample = "_mismatch" in setup.header.read_text()

    # the search at this temperature, then every level; delay and energy on the nominal device only;
    # in a sample at either end of the range, the code used at the other end
    carried = carried_from(spec, setup.temp) if sample and setup.temp in (spec.cold, spec.hot) else None
    values = runner.run(kit, deck(setup, spec, sizing, levels, delay=not sample, energy=not sample,
                                  carried_temp=carried, skip_at_ends=sample), folder / "search")
    figures, code = {}, None
    try:
        code = trim_code(values, bits)
        offsets = residuals(values, spec, len(levels))
        figures["offset_mv"] = abs(largest(offsets)) * 1e3
        figures["code"] = code
        write_curve(folder / "offset_curve.csv", levels, offsets)
    except OutOfRange as error:
        print(error, file=sys.stderr)
        figures["offset_mv"] = spec.comparator["span_mv"]
    figures["trim_search_ns"] = search_ns(spec, sizing)
    if not sample:
        bench = spec.comparator
        cycle = bench["reset_ns"] + bench["enable_ns"]
        start = (WARM * cycle + bench["reset_ns"]) * 1e-9 + EDGE_PS * 0.5e-12
        longest, undecided = delays(folder / "search", len(levels), start, setup.vdd, bench["enable_ns"] * 1e-9)
        if undecided:
            print(f"comparator: no decision within {bench['enable_ns']:g} ns at levels {undecided}; the delay "
                  f"is given as the whole enabled time", file=sys.stderr)
        figures["delay_ns"] = longest * 1e9
        if values.get("energy_j", 0.0) <= 0:
            raise runner.SimulationError("comparator: no energy of the loop cycle")
        figures["energy_fj"] = values["energy_j"] * 1e15

        # noise of one decision and the memory at the code found; a fit that cannot be
        # made prints no figure, so only its own rows fail
        try:
            fit = decision_noise(kit, setup, spec, sizing, folder / "noise", code=code)
            figures["noise_mv"] = fit["sigma_v"] * 1e3
            figures["memory_mv"] = abs(fit["balance_second_v"] - fit["balance_first_v"]) * 1e3
        except (ValueError, OutOfRange) as error:
            print(f"comparator: no noise fit: {error}", file=sys.stderr)
    if carried is not None:
        try:
            if code is None:
                raise OutOfRange("comparator: no code to carry")
            figures["offset_carried_mv"] = abs(carried_balance(values, spec)) * 1e3
        except OutOfRange as error:
            print(error, file=sys.stderr)
            figures["offset_carried_mv"] = spec.comparator["span_mv"]
    report(figures)


# ------------------------------------------------------------------------------
# Noise of one decision
# ------------------------------------------------------------------------------
NETLIST          = ROOT / "netlist" / "dlsar_comparator.spice"
BALANCE_SPAN_MV  = 16.0
BALANCE_HALVINGS = 11
# input differences of the noise fit in sigmas of the sizer's figure, the seeds
# run at each, and the probability held by the interval of the fitted sigma
NOISE_STEPS      = (-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0)
NOISE_SEEDS      = 12
INTERVAL         = 0.9


@dataclasses.dataclass
class Netlists:
    """A models header and a netlist holding dlsar_comparator, at one supply and temperature."""

    header:  Path
    netlist: Path
    vdd:     float
    temp:    float


def typical(kit, spec, folder, netlist=NETLIST):
    """The schematic under the kit's tt models at 27 C, the header written into folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner("tt", "tt", spec.vdd, 27.0)
    header = folder / "header.spice"
    header.write_text(decks.ENVIRONMENT.get_template(f"{decks.FOLDER}/models.j2").render(
        about="tt 27 C", models=kit.model_lines(corner), temp=corner.temp))
    return Netlists(header, Path(netlist).resolve(), corner.vdd, corner.temp)


def balance_point(kit, setup, spec, sizing, code, folder, warm=None):
    """Balance point at the search level to 16 uV with the noise off; warm=0 gives a first decision."""
    values = runner.run(kit, deck(setup, spec, sizing, [spec.comparator["search_level_v"]], code=code, noise=False,
                                  span_mv=BALANCE_SPAN_MV, halvings=BALANCE_HALVINGS, warm=warm), folder)
    return balance(values, 0, BALANCE_SPAN_MV, BALANCE_HALVINGS)


def decision_deck(setup, spec, sizing, code, difference, seed):
    """One first decision at a trim code and inp - inn, the noise source drawn from seed."""
    bench = spec.comparator
    bits = int(sizing["comparator"]["trim_bits"])
    if isinstance(code, bool) or int(code) != code or not 0 <= code < 2 ** bits:
        raise ValueError(f"comparator: code {code!r} is not one of {2 ** bits}")
    if isinstance(seed, bool) or int(seed) != seed or seed < 1:
        raise ValueError(f"comparator: seed must be a whole number of 1 or more, not {seed!r}")
    noise_rms, noise_step_ps = noise_source(sizing)
    cycle = bench["reset_ns"] + bench["enable_ns"]
    return decks.render(
        "comparator_decision", header=setup.header, netlist=setup.netlist, vdd=setup.vdd, code=int(code),
        bits=list(range(bits)), trim_ports=" ".join(f"trim{bit}" for bit in reversed(range(bits))),
        seed=int(seed), level=bench["search_level_v"], difference=difference, noise_rms=noise_rms,
        noise_step_ps=noise_step_ps, reset_ns=bench["reset_ns"], enable_ns=bench["enable_ns"], cycle_ns=cycle,
        sample_ns=cycle - SAMPLE_PS / 1000, edge_ps=EDGE_PS, load_ff=bench["load_ff"], step_ps=STEP_PS,
        max_step_ps=MAX_PS)


def decision_high(values, vdd, where="comparator"):
    """Whether out was high at the sample of one decision."""
    if "decision_v" not in values:
        raise runner.SimulationError(f"{where}: the deck printed no decision_v")
    value = values["decision_v"]
    if (isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
            or not -0.1 * vdd <= value <= 1.1 * vdd):
        raise runner.SimulationError(f"{where}: decision_v = {value!r} is not a level between the supplies")
    return value > vdd / 2


# ------------------------------------------------------------------------------
# Binomial fit of the decisions
# ------------------------------------------------------------------------------
def counted(differences, fractions, count):
    """Differences and counts of high decisions, checked for a fit."""
    if len(differences) != len(fractions) or len(differences) < 3:
        raise ValueError("a noise fit needs three points or more, each with its fraction")
    differences, fractions = np.asarray(differences, dtype=float), np.asarray(fractions, dtype=float)
    if not np.all(np.isfinite(differences)) or np.any((fractions < 0) | (fractions > 1)):
        raise ValueError("a noise fit needs finite differences and fractions from 0 to 1")
    highs = np.round(fractions * count)
    inside = (fractions > 0) & (fractions < 1)
    if np.count_nonzero(inside) < 1 or highs[np.argmax(differences)] <= highs[np.argmin(differences)]:
        raise ValueError("the fraction of high decisions does not rise with the input difference")
    return differences, highs


def likelihood_cost(centre, sigma, differences, highs, count):
    """Negative log-likelihood of the counts under a cumulative normal."""
    score = (differences - centre) / sigma
    return -float(np.sum(highs * norm.logcdf(score) + (count - highs) * norm.logsf(score)))


def maximum_likelihood(differences, fractions, count):
    """Centre and sigma of a cumulative normal through the fractions of high decisions.

    A regression on the probits of clipped fractions would give the points at 0 and 1
    a probit they do not have, which flattens the fit on a wide grid."""
    differences, highs = counted(differences, fractions, count)
    inside = (highs > 0) & (highs < count)
    spread = float(np.ptp(differences))
    start = (float(np.mean(differences[inside])), math.log(spread / 4))
    result = minimize(lambda point: likelihood_cost(point[0], math.exp(point[1]), differences, highs, count), start,
                      method="Nelder-Mead", options={"xatol": 1e-4, "fatol": 1e-9, "maxiter": 4000})
    if not result.success:
        raise ValueError(f"the noise fit did not converge: {result.message}")
    centre, sigma = float(result.x[0]), math.exp(result.x[1])
    if not spread / 1e3 < sigma < spread * 1e3:
        raise ValueError(f"the noise fit ended at a sigma of {sigma:.3g}, outside the grid's reach")
    return centre, sigma


def fitted_sigma(differences, fractions, count):
    """Sigma of the binomial maximum-likelihood fit, count decisions a point."""
    return maximum_likelihood(differences, fractions, count)[1]


def sigma_interval(differences, fractions, count, level=INTERVAL):
    """Profile-likelihood interval of the fitted sigma: every sigma whose likelihood, with the
    centre fitted again, lies within half the chi-square quantile of one degree of the best."""
    centre, sigma = maximum_likelihood(differences, fractions, count)
    differences, highs = counted(differences, fractions, count)
    spread = float(np.ptp(differences))
    edges = (float(differences.min()) - spread, float(differences.max()) + spread)
    limit = likelihood_cost(centre, sigma, differences, highs, count) + chi2.ppf(level, 1) / 2

    def excess(log_sigma):
        best = minimize_scalar(lambda middle: likelihood_cost(middle, math.exp(log_sigma), differences, highs, count),
                               bounds=edges, method="bounded", options={"xatol": spread * 1e-7})
        return best.fun - limit

    # walk out by octaves to the grid's reach, then close in on the crossing
    ends = []
    for direction, side in ((-1, "below"), (1, "above")):
        far = math.log(sigma)
        for _ in range(10):
            far += direction * math.log(2)
            if excess(far) > 0:
                break
        else:
            raise ValueError(f"the {level * 100:g} % interval of the noise fit is open {side}")
        ends.append(math.exp(brentq(excess, *sorted((math.log(sigma), far)), xtol=1e-6)))
    return ends[0], ends[1]


# ------------------------------------------------------------------------------
# Noise fit from independent decisions
# ------------------------------------------------------------------------------
def noise_fit(kit, setup, spec, sizing, code, folder, centre, seeds=NOISE_SEEDS):
    """Sigma of one decision and its interval, from first decisions each in a run of its own,
    seeds runs at each of NOISE_STEPS times the sizer's sigma about centre."""
    if isinstance(seeds, bool) or int(seeds) != seeds or seeds < 2:
        raise ValueError(f"comparator: seeds must be a whole number of 2 or more, not {seeds!r}")
    seeds = int(seeds)
    expected = sizing["prediction"]["comparator"]["noise_uv"] * 1e-6
    differences = [centre + step * expected for step in NOISE_STEPS]
    folder = Path(folder)

    # no seed is used twice: a seed draws the same noise at every difference, and
    # its decisions there would not be independent
    jobs = []
    for point, difference in enumerate(differences):
        for index in range(seeds):
            seed = 1 + point * seeds + index
            jobs.append((decision_deck(setup, spec, sizing, code, difference, seed),
                         folder / f"difference{point}" / f"seed{seed:03d}", ()))

    before = runner.children_cpu()
    results = runner.run_many(kit, jobs)
    cpu = runner.children_cpu() - before

    highs = []
    for point in range(len(differences)):
        runs = range(point * seeds, (point + 1) * seeds)
        highs.append(sum(decision_high(results[index], setup.vdd, jobs[index][1]) for index in runs))
    fractions = [high / seeds for high in highs]
    fitted_centre, sigma = maximum_likelihood(differences, fractions, seeds)
    low, high = sigma_interval(differences, fractions, seeds)
    return {
        "centre_v":      fitted_centre,
        "sigma_v":       sigma,
        "sigma_low_v":   low,
        "sigma_high_v":  high,
        "differences_v": differences,
        "highs":         highs,
        "seeds":         seeds,
        "decisions":     len(jobs),
        "cpu_s":         cpu,
    }


def decision_noise(kit, setup, spec, sizing, folder, code=None, seeds=NOISE_SEEDS):
    """Noise of one decision at a trim code, mid-code unless given, fitted about the balance of a
    first decision; with the balances of a first and a second decision, both without noise."""
    code = 2 ** (int(sizing["comparator"]["trim_bits"]) - 1) if code is None else code
    folder = Path(folder)
    before = runner.children_cpu()
    first = balance_point(kit, setup, spec, sizing, code, folder / "first", warm=0)
    second = balance_point(kit, setup, spec, sizing, code, folder / "second", warm=1)
    balance_cpu = runner.children_cpu() - before
    fit = noise_fit(kit, setup, spec, sizing, code, folder / "decisions", first, seeds)
    return {"code": code, "balance_first_v": first, "balance_second_v": second, "balance_cpu_s": balance_cpu} | fit
