# ==============================================================================
# command.py    tarn-sizer model and model-inputs
# ==============================================================================
import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

from ..sizing.capacitor import unit_sigma
from . import figures, inputs as model_inputs
from .search import STEPS, Array, Comparator, Hold, Loop, ModelError, convert

NOISE_SEED = 1
SEEDS      = 40
SLOWEST    = 5


# ------------------------------------------------------------------------------
# Figure sets
# ------------------------------------------------------------------------------
def figure_set(inputs, loop, vref, bits, hits=16, seed=NOISE_SEED, input_noise=0.0, array=None):
    """Ramp linearity, sine ENOB and the timing of both, from one noise seed."""
    array = array or inputs.array
    rng = np.random.default_rng(seed)
    vin = figures.ramp(vref, bits, hits)
    ramp = convert(vin, array, inputs.comparator, inputs.hold, loop, rng, bits, vref, input_noise)
    sine = convert(figures.sine(vref, bits), array, inputs.comparator, inputs.hold, loop, rng, bits, vref,
                   input_noise)
    result = {"overruns": int(ramp.overrun.sum() + sine.overrun.sum())}
    result |= figures.ramp_figures(vin, ramp.codes, bits, vref) if not ramp.overrun.any() else {}
    result["enob_b"] = figures.enob(sine.codes) if not sine.overrun.any() else None
    result["pulses_max"] = int(max(ramp.pulses.sum(axis=1).max(), sine.pulses.sum(axis=1).max()))
    result["step_pulses_max"] = int(max(ramp.pulses.max(), sine.pulses.max()))
    result["decisions_max"] = int(max(ramp.decisions.max(), sine.decisions.max()))
    result["time_max_ns"] = float(max(ramp.time_ns.max(), sine.time_ns.max()))
    result["slowest"] = figures.slowest(ramp, SLOWEST)
    result["ramp"] = ramp
    return result


def sigmas(sizing):
    """Relative sigma of Cin and of each other plate, from their drawn sizes."""
    capacitor = sizing["capacitor"]
    return (unit_sigma(capacitor["cin_w_um"], capacitor["cin_l_um"]),
            unit_sigma(capacitor["w_um"], capacitor["l_um"]))


def drawn_array(array, sizing, seed):
    """The array of one mismatch sample: Cin, Cra, Crb and Cix each drawn from seed."""
    sigma_in, sigma = sigmas(sizing)
    draw = np.random.default_rng(seed).standard_normal(4)
    return array.drawn(cin=1 + sigma_in * draw[0], cra=1 + sigma * draw[1], crb=1 + sigma * draw[2],
                       cix=1 + sigma * draw[3])


def sample_linearity(inputs, loop, vref, bits, sizing, hits, seed):
    """(seed, DNL, INL, overruns) of the ramp of one mismatch sample, noise from the fixed
    noise seed; a ramp with an overrun has no DNL or INL."""
    rng = np.random.default_rng(NOISE_SEED)
    vin = figures.ramp(vref, bits, hits)
    result = convert(vin, drawn_array(inputs.array, sizing, seed), inputs.comparator, inputs.hold, loop, rng, bits,
                     vref)
    overruns = int(result.overrun.sum())
    if overruns:
        return seed, None, None, overruns
    line = figures.ramp_figures(vin, result.codes, bits, vref)
    return seed, line["dnl_lsb"], line["inl_lsb"], 0


def worst_of(rows, sizing):
    """The worst DNL and INL of (seed, DNL, INL, overruns) rows, each with its seed, over
    the samples that did not overrun, and the samples that did."""
    sigma_in, sigma = sigmas(sizing)
    whole = [row for row in rows if not row[3]]
    result = {"overrun_seeds": [row[0] for row in rows if row[3]], "sigma_pct": sigma * 100,
              "sigma_in_pct": sigma_in * 100, "rows": rows}
    if not whole:
        return result | {"dnl_lsb": None, "dnl_seed": None, "inl_lsb": None, "inl_seed": None}
    dnl_at, dnl = figures.worst([row[1] for row in whole])
    inl_at, inl = figures.worst([row[2] for row in whole])
    return result | {"dnl_lsb": dnl, "dnl_seed": whole[dnl_at][0], "inl_lsb": inl, "inl_seed": whole[inl_at][0]}


def monte_carlo(inputs, loop, vref, bits, sizing, hits=16, seeds=SEEDS, progress=None):
    """Worst DNL and INL over fixed seeds 1 .. seeds, each drawing Cin, Cra, Crb and Cix
    from the cap_cmim mismatch of their drawn sizes."""
    rows = []
    for seed in range(1, seeds + 1):
        rows.append(sample_linearity(inputs, loop, vref, bits, sizing, hits, seed))
        if progress:
            progress(seed, seeds)
    return worst_of(rows, sizing)


# ------------------------------------------------------------------------------
# Options
# ------------------------------------------------------------------------------
def per_step(text, kind, name):
    """One value for every step, or STEPS of them separated by commas, first step first."""
    parts = [part.strip() for part in str(text).split(",")]
    try:
        values = tuple(kind(part) for part in parts)
    except ValueError:
        raise ModelError(f"--{name}: {text!r} is not one value or {STEPS} of them") from None
    if len(values) == 1:
        return values * STEPS
    if len(values) != STEPS:
        raise ModelError(f"--{name}: {len(values)} values, not one or {STEPS}")
    return values


def designed(sizing):
    """The loop of the sizing at tt and 27 C, as options would give it; the plan's starting
    points where the sizing holds no loop."""
    loop = sizing.get("loop")
    if not loop:
        return {"cycle": Loop.cycle_ns, "fraction": Loop.fraction, "strength": "1", "threshold": "0",
                "timeout": str(Loop.timeout[0])}
    return {"cycle": loop["cycle_ns"], "fraction": loop["fraction"], "strength": str(loop["strength"]),
            "threshold": str(loop["threshold"]), "timeout": ",".join(str(value) for value in loop["timeouts"])}


def loop_from(arguments, sizing=None):
    given = {name: getattr(arguments, name) for name in ("cycle", "fraction", "strength", "threshold", "timeout")}
    chosen = designed(sizing or {}) | {name: value for name, value in given.items() if value is not None}
    return Loop(cycle_ns=float(chosen["cycle"]), fraction=float(chosen["fraction"]),
                strength=per_step(chosen["strength"], float, "strength"),
                threshold=per_step(chosen["threshold"], int, "threshold"),
                timeout=per_step(chosen["timeout"], int, "timeout"), brake=not arguments.no_brake,
                exact=arguments.exact)


def inputs_from(arguments, vref, lsb):
    inputs = model_inputs.read(arguments.inputs, vref, lsb)
    comparator = inputs.comparator
    if arguments.offset is not None:
        comparator = Comparator.constant(arguments.offset * 1e-3, comparator.noise, comparator.memory)
    if arguments.noise is not None:
        comparator = dataclasses.replace(comparator, noise=arguments.noise * 1e-3)
    if arguments.memory is not None:
        comparator = dataclasses.replace(comparator, memory=arguments.memory * 1e-3)
    inputs.comparator = comparator
    if arguments.ideal:
        inputs.array, inputs.hold = Array.ideal(), Hold(hold_ns=inputs.hold.hold_ns, vref=vref)
    return inputs


def add_arguments(parser):
    parser.add_argument("--inputs", default=str(model_inputs.INPUTS))
    parser.add_argument("--sizing", default="design/sizing.toml")
    parser.add_argument("--spec", default="design/dlsar.toml")
    parser.add_argument("--noise", type=float, help="the decision noise, mV rms, in place of the fit")
    parser.add_argument("--memory", type=float, help="memory, mV, in place of the measured one")
    parser.add_argument("--offset", type=float, help="one offset Voff at every level, mV, in place of the curve")
    parser.add_argument("--input-noise", type=float, default=0.0, help="white noise on the sampled input, mV rms")
    # the loop options default to the loop of the sizing at tt and 27 C
    parser.add_argument("--fraction", type=float, help="step a pulse, share of Vcin + Vcrb")
    parser.add_argument("--strength", help="acceleration: the fraction raised this many times, "
                        "one value or one a step separated by commas")
    parser.add_argument("--threshold", help="acceleration threshold, loop cycles, one or one a step")
    parser.add_argument("--timeout", help="time-out, loop cycles, one or one a step")
    parser.add_argument("--cycle", type=float, help="loop cycle, ns")
    parser.add_argument("--no-brake", action="store_true", help="the pulse in flight at the stop still runs")
    parser.add_argument("--exact", action="store_true", help="an exact subtraction in place of the pulses")
    parser.add_argument("--ideal", action="store_true",
                        help="equal plates without parasitics and switches without steps or droop")
    parser.add_argument("--hits", type=int, default=16, help="ramp points a code")
    parser.add_argument("--seeds", type=int, default=0, help="Monte Carlo of the capacitor ratios over 1 .. seeds")
    parser.add_argument("--plot", default=None, help="folder for the DNL, INL and time plots, such as build/model")


# ------------------------------------------------------------------------------
# Commands
# ------------------------------------------------------------------------------
def describe(inputs, loop):
    comparator = inputs.comparator
    if all(value == 1 for value in loop.strength):
        acceleration = "none"
    elif len(set(loop.strength)) == 1 and len(set(loop.threshold)) == 1:
        acceleration = f"x{loop.strength[0]:g} after {loop.threshold[0]} cycles"
    else:
        acceleration = ", ".join(f"x{strength:g} after {threshold}" for strength, threshold
                                 in zip(loop.strength, loop.threshold)) + " cycles by step"
    timeout = (f"{loop.timeout[0]}" if len(set(loop.timeout)) == 1
               else "/".join(str(value) for value in loop.timeout))
    offset = ("curve of " + inputs.source.get("corner", "the inputs") if len(set(comparator.balance)) > 1
              else f"{-comparator.balance[0] * 1e3:g} mV")
    return (f"decision noise {comparator.noise * 1e3:g} mV, memory {comparator.memory * 1e3:g} mV, offset {offset}, "
            f"fraction {loop.fraction:g}, acceleration {acceleration}, cycle {loop.cycle_ns:g} ns, "
            f"time-out {timeout} cycles, brake {'on' if loop.brake else 'off'}"
            f"{', exact subtraction' if loop.exact else ''}")


def show(name, value, unit=""):
    text = "not given" if value is None else (f"{value:.4g}" if isinstance(value, float) else str(value))
    print(f"{name:<22} {text:>10} {unit}")


def progress_line(seed, seeds):
    print(f"\rmodel: Monte Carlo seed {seed}/{seeds}", end="" if seed < seeds else "\n", file=sys.stderr, flush=True)


def main(arguments, spec, sizing):
    vref, bits, lsb = spec.vref, spec.bits, spec.lsb
    inputs = inputs_from(arguments, vref, lsb)
    loop = loop_from(arguments, sizing)
    array = "ideal array" if arguments.ideal else "array of " + inputs.source.get("corner", "the inputs")
    print(f"model: {arguments.inputs}, {array}, {describe(inputs, loop)}")

    start = time.process_time()
    result = figure_set(inputs, loop, vref, bits, arguments.hits, input_noise=arguments.input_noise * 1e-3)
    seconds = time.process_time() - start
    show("enob", result["enob_b"], "b")
    for name in ("dnl", "inl"):
        if f"{name}_lsb" in result:
            show(f"{name} (code {result[name + '_code']})", result[f"{name}_lsb"], "LSB")
    for name in ("offset", "gain", "tue"):
        show(name, result.get(f"{name}_lsb"), "LSB")
    show("overruns", result["overruns"])
    show("pulses, conversion", result["pulses_max"])
    show("pulses, one step", result["step_pulses_max"])
    show("decisions", result["decisions_max"])
    show("conversion time", result["time_max_ns"], "ns")
    print("slowest inputs:")
    for vin, time_ns, pulses in result["slowest"]:
        print(f"  {vin * 1e3:9.3f} mV  {time_ns:7.1f} ns  {pulses:5d} pulses")
    print(f"model: figure set in {seconds:.2f} CPU s")

    if arguments.seeds:
        start = time.process_time()
        carlo = monte_carlo(inputs, loop, vref, bits, sizing, arguments.hits, arguments.seeds, progress_line)
        print(f"Monte Carlo, seeds 1 to {arguments.seeds}, unit sigma {carlo['sigma_pct']:.3g} % "
              f"(Cin {carlo['sigma_in_pct']:.3g} %):")
        show(f"dnl (seed {carlo['dnl_seed']})", carlo["dnl_lsb"], "LSB")
        show(f"inl (seed {carlo['inl_seed']})", carlo["inl_lsb"], "LSB")
        show("overrun seeds", ", ".join(str(seed) for seed in carlo["overrun_seeds"]) or "none")
        print(f"model: Monte Carlo in {time.process_time() - start:.2f} CPU s")

    if arguments.plot:
        plot(result, lsb, Path(arguments.plot))
    return result


def plot(result, lsb, folder):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    folder.mkdir(parents=True, exist_ok=True)
    ramp = result["ramp"]
    figure, (top, middle, bottom) = pyplot.subplots(3, 1, figsize=(8, 9), sharex=False)
    if "dnl" in result:
        top.plot(np.arange(1, len(result["dnl"]) + 1), result["dnl"], lw=0.8)
        middle.plot(np.arange(1, len(result["inl"]) + 1), result["inl"], lw=0.8)
    top.set_ylabel("DNL (LSB)")
    middle.set_ylabel("INL (LSB)")
    middle.set_xlabel("code")
    bottom.plot(ramp.vin, ramp.time_ns, ",")
    bottom.set_xlabel("input (V)")
    bottom.set_ylabel("conversion time (ns)")
    figure.tight_layout()
    path = folder / "model.png"
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    print(f"model: plot {path}")


def collect_main(arguments, spec):
    table = model_inputs.collect(arguments.runs, arguments.corner, spec.conversion_ns, spec.vref, arguments.noise,
                                 arguments.memory, arguments.source or "given by hand")
    model_inputs.write(arguments.out, table, f"tarn-sizer model-inputs from the signoff runs at {arguments.corner}")
    comparator = table["comparator"]
    print(f"model-inputs: {arguments.out}, decision noise {comparator['noise_mv']:.4g} mV, "
          f"memory {comparator['memory_mv']:.4g} mV")
