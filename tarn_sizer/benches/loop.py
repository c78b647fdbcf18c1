# ==============================================================================
# loop.py    active subtraction through the drawn loop cells
# ==============================================================================
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from .. import decks, render, runner, spec as specification
from ..kit import Kit
from ..model import inputs as model_inputs
from ..sizing import discharge, tables
from . import comparator, prediction, report, stimulus
from .waveform import crossings, error_pct, read_columns

SIZING = "design/sizing.toml"
CELLS  = ("dlsar_capacitors", "dlsar_switch", "dlsar_comparator", "dlsar_delay_line", "dlsar_discharge_driver")

# step 1 (Vr = Vref / 2), where the steps are largest, at Vi/Vr of 1.33 and 1.02
CASES = (("wide", 1.33), ("narrow", 1.02))
STEP  = 1

# the comparator bench's code for the extracted cell at tt and 27 C
CODE = 68

STEP_PS     = comparator.STEP_PS
MAX_STEP_PS = comparator.MAX_PS
EDGE_PS     = comparator.EDGE_PS
PASSIVE_NS  = 10.0
# vcom low for this long in phase two ends the run as a stop; the longest cycle must
# be well within it, or a slow cycle reads as a stop
QUIET_NS    = 8.0
# the run lasts this long a pulse up to the time-out; a slower loop ends it neither
# stopped nor timed out, which fails
CYCLE_BOUND_NS = 4.0

# waveform columns: vcin, vcrb, vcom, en_b, out, accelerate, supply, quiet, timeout
COLUMNS = 9


def set_bits(number):
    return [bit for bit in range(number.bit_length()) if number >> bit & 1]


def timing(timeout):
    """Phase-two start, loop start and the run's end in ns."""
    phase_start = stimulus.ready()
    loop_start = phase_start + PASSIVE_NS
    return phase_start, loop_start, loop_start + (timeout + 2) * CYCLE_BOUND_NS + QUIET_NS


def deck(header, netlists, sizing, vdd, vi, vr, threshold, timeout, code=CODE, accelerate=True):
    """One active subtraction from plates at Vi and Vr through the drawn loop; the counter
    raises accelerate at pulse threshold and ends the run at pulse timeout."""
    bits = int(sizing["comparator"]["trim_bits"])
    for name, value in (("threshold", threshold), ("timeout", timeout)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"loop: {name} must be a whole number of pulses, not {value!r}")
    if not 0 <= code < 2 ** bits:
        raise ValueError(f"loop: code {code} is not one of {2 ** bits}")
    phase_start, loop_start, stop = timing(timeout)
    phi, phi_b = stimulus.phases(vdd, phase_start, stop + 1.0 - phase_start, stop + 2.0)
    edge = stimulus.EDGE_NS
    return decks.render(
        "discharge_loop", header=header, netlists=list(netlists), vdd=vdd, vi=vi, vr=vr, code=code,
        plates={"vcin": vi, "vrbb": 0.0, "vrbt": vr, "vcix": 0.0}, phi=phi, phi_b=phi_b,
        force=stimulus.held(phase_start - prediction.RELEASE_NS, stop + 2.0, vdd),
        phase_two=[(0.0, 0.0), (phase_start, 0.0), (phase_start + edge, vdd), (stop + 2.0, vdd)],
        phase_two_late=[(0.0, 0.0), (loop_start, 0.0), (loop_start + edge, vdd), (stop + 2.0, vdd)],
        phase_start=phase_start, bits=list(range(bits)),
        trim_ports=" ".join(f"trim{bit}" for bit in reversed(range(bits))),
        threshold=threshold, timeout=timeout, threshold_bits=set_bits(threshold), timeout_bits=set_bits(timeout),
        counter_bits=max(threshold, timeout).bit_length(), accelerate=accelerate, quiet_ns=QUIET_NS,
        edge_ps=EDGE_PS, step_ps=STEP_PS, max_step_ps=MAX_STEP_PS, stop_ns=stop)


# ------------------------------------------------------------------------------
# Reading the waveform
# ------------------------------------------------------------------------------
def analyse(table, vdd, lsb, loop_start_ns):
    """Pulses, cycle, on-time, soft start, last step, time and energy of one run.

    A run that ends on the time-out, or whose vcom has not been low for the quiet time at
    its end, is a time-out and gives no step."""
    if table.ndim != 2 or table.shape[1] < 2 * COLUMNS or table.shape[0] < 10:
        raise runner.SimulationError(f"loop: a waveform of {table.shape} values, not {COLUMNS} signals")
    times = table[:, 0]
    vcin, vcrb, vcom, en_b = (table[:, 2 * index + 1] for index in range(4))
    accelerate, supply, quiet, timeout = (table[:, 2 * index + 1] for index in range(5, 9))
    if not np.all(np.isfinite(table)) or not np.all(np.diff(times) > 0):
        raise runner.SimulationError("loop: the waveform is garbled")
    half, start = vdd / 2, loop_start_ns * 1e-9

    rises = crossings(times, vcom, half, True)
    falls = crossings(times, vcom, half, False)
    rises, falls = rises[rises > start], falls[falls > start]
    if timeout[-1] > half:
        return {"timed_out": True, "pulses": len(rises)}
    if quiet[-1] < 1.0:
        raise runner.SimulationError("loop: the run ended neither on a stop nor on its time-out")
    if len(rises) < 2 or len(falls) != len(rises):
        raise runner.SimulationError(f"loop: {len(rises)} rises and {len(falls)} falls of vcom before the stop")
    if np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise runner.SimulationError("loop: the edges of vcom do not alternate")

    # soft start: phase two's late edge to the comparator's first enable
    enables = crossings(times, en_b, half, False)
    enables = enables[enables > start]
    if not len(enables):
        raise runner.SimulationError("loop: the comparator was never enabled")

    # last step: Crb before the last pulse and when the stop is read
    before = np.interp(rises[-1], times, vcrb)
    after = vcrb[-1]
    inside = (times >= rises[0]) & (times <= rises[-1])
    energy = np.trapezoid(supply[inside], times[inside]) * vdd
    cycles = np.diff(rises)
    accelerated = crossings(times, accelerate, half, True)
    widths = falls - rises
    boosted = rises > accelerated[0] if len(accelerated) else np.zeros(len(rises), dtype=bool)
    return {
        "timed_out":      False,
        "pulses":         len(rises),
        "cycle_ns":       float(cycles.max()) * 1e9,
        "mean_cycle_ns":  float(cycles.mean()) * 1e9,
        "on_ns":          float(np.mean(widths[~boosted])) * 1e9,
        "accelerated_on_ns": float(np.mean(widths[boosted])) * 1e9 if boosted.any() else None,
        "soft_start_ns":  float(enables[0] - start) * 1e9,
        "last_step_lsb":  float(before - after) / lsb,
        "stop_vcrb_mv":   float(after) * 1e3,
        "stop_vcin_mv":   float(vcin[-1]) * 1e3,
        "time_ns":        float(falls[-1] - start) * 1e9,
        "energy_fj":      float(energy / len(cycles)) * 1e15,
        "accelerated_at": int(np.sum(~boosted)) if boosted.any() else None,
    }


def worst(results, key):
    """The largest of a figure over the runs that stopped, and its case."""
    stopped = {name: result for name, result in results.items() if not result["timed_out"]}
    if not stopped:
        raise runner.SimulationError(f"loop: no run stopped, so there is no {key}")
    name = max(stopped, key=lambda case: stopped[case][key])
    return stopped[name][key], name


# ------------------------------------------------------------------------------
# Discharge law against the run
# ------------------------------------------------------------------------------
LV_NMOS = "sg13_lv_nmos"
# S6's gate levels read off the tables, and the spans before the first pulse and after
# the last that count in their on-times
LOWEST_GATE_V = 0.3
GATE_POINTS   = 46
DROP_STEP_V   = 0.005
DROP_POINTS   = 240
LEAD_NS       = 0.3
TAIL_NS       = 1.0


def currents(lookup, sizing, vdd):
    """S6's current, and S6's with the S7 pair beside it, against the drop across them,
    their gates at the supply; each device of the pair takes half the drop."""
    driver = sizing["discharge_driver"]
    drops = np.linspace(DROP_STEP_V, vdd, DROP_POINTS)
    s6 = np.array([lookup("id", driver["s6_l_um"], driver["s6_w_um"], vdd, drop, 0.0) for drop in drops])
    s7 = np.array([lookup("id", driver["s6_l_um"], driver["s7_w_um"], vdd, drop / 2, 0.0) for drop in drops])
    if not (np.all(s6 > 0) and np.all(s7 > 0)):
        raise runner.SimulationError("loop: S6 or S7 conducts no current in the tables")
    return (lambda drop: float(np.interp(drop, drops, s6))), (lambda drop: float(np.interp(drop, drops, s6 + s7)))


def gate_weight(lookup, sizing, vdd, drop):
    """S6's conductance against its gate voltage, over its conductance at the supply;
    none below the lowest gate level of the tables."""
    driver = sizing["discharge_driver"]
    levels = np.linspace(LOWEST_GATE_V, vdd, GATE_POINTS)
    current = np.array([lookup("id", driver["s6_l_um"], driver["s6_w_um"], level, drop, 0.0) for level in levels])
    if not current[-1] > 0:
        raise runner.SimulationError("loop: S6 conducts no current in the tables")
    levels, share = np.concatenate([[0.0], levels]), np.concatenate([[0.0], np.clip(current / current[-1], 0, None)])
    return lambda gate: np.interp(gate, levels, share)


def effective_on(table, vdd, loop_start_ns, accelerated_at, weight):
    """The on-times of S6 before and after acceleration, each pulse's integral of
    weight(vcom) between the midpoints of the gaps around it; the accelerated one is
    None where no pulse was accelerated."""
    times, vcom = table[:, 0], table[:, 5]
    start = loop_start_ns * 1e-9
    rises = crossings(times, vcom, vdd / 2, True)
    falls = crossings(times, vcom, vdd / 2, False)
    rises, falls = rises[rises > start], falls[falls > start]
    if not len(rises) or len(falls) != len(rises):
        raise runner.SimulationError("loop: no whole pulses of vcom to weigh")
    edges = np.concatenate([[rises[0] - LEAD_NS * 1e-9], (falls[:-1] + rises[1:]) / 2, [falls[-1] + TAIL_NS * 1e-9]])
    shares = weight(vcom)
    area = np.concatenate([[0.0], np.cumsum((shares[1:] + shares[:-1]) / 2 * np.diff(times))])
    pulses = np.diff(np.interp(edges, times, area)) * 1e9
    count = accelerated_at or len(rises)
    return float(pulses[:count].mean()), (float(pulses[count:].mean()) if count < len(rises) else None)


def law(spec, sizing, array, lookup, result, table, loop_start_ns, vi, vr, scale=1.0):
    """Pulses and time of the subtraction by the settled law, at the run's soft start and
    mean cycle and the loop design's threshold. Each pulse takes S6's current from the
    tables at Vcin + Vcrb, and its on-time is the run's gate waveform weighed by S6's
    conductance at each gate level, because the slow edges of vcom leave it conducting
    for less than the time at half the supply. The plates are the extracted array's,
    times scale, the area capacitance of the run's capacitor corner over the typical."""
    cin, crb, cix = (array[key] * 1e-15 * scale for key in ("cin_ff", "crb_closed_ff", "cix_ff"))
    vcin, vcrb = discharge.passive_state(vi, vr, array["cp_ff"] / array["cin_ff"])
    drop = (vcin + vcrb + vi - vr) / 2
    on_ns, accelerated_ns = effective_on(table, spec.vdd, loop_start_ns, result["accelerated_at"],
                                         gate_weight(lookup, sizing, spec.vdd, drop))
    current, accelerated_current = currents(lookup, sizing, spec.vdd)
    ratio = (array["cin_ff"] + array["cp_ff"]) / array["crb_closed_ff"]
    stop = discharge.settled_subtraction(vi, vr, current, accelerated_current, on_ns, accelerated_ns or on_ns,
                                         int(sizing["loop"]["threshold"]), result["mean_cycle_ns"], cin, crb, cix,
                                         ratio=ratio, parasitic=array["cp_ff"] / array["cin_ff"])
    return {"pulses": stop.pulses, "time_ns": result["soft_start_ns"] + stop.time_ns, "on_ns": on_ns,
            "accelerated_on_ns": accelerated_ns}


def prediction_error(predicted, result):
    """The larger error of the law's pulse count and time against one run that stopped."""
    if result["timed_out"]:
        raise runner.SimulationError("loop: a run that timed out has no pulse count to compare")
    return max(error_pct(predicted["pulses"], result["pulses"]), error_pct(predicted["time_ns"], result["time_ns"]))


def capacitor_section(header):
    """The cornerCAP section that a signoff header takes, without its mismatch suffix."""
    found = re.findall(r"(?im)^\.lib\s+\S*cornerCAP\.lib\s+(\w+)\s*$", Path(header).read_text())
    if len(found) != 1:
        raise runner.SimulationError(f"loop: {header} takes {len(found)} capacitor corners, not one")
    return found[0].removesuffix("_mismatch")


def read_array(path=model_inputs.INPUTS):
    try:
        array = tomllib.loads(path.read_text())["array"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise runner.SimulationError(f"loop: no array in {path}: {error}") from None
    missing = [key for key in ("cin_ff", "cix_ff", "cp_ff", "crb_closed_ff") if not array.get(key, 0) > 0]
    if missing:
        raise runner.SimulationError(f"loop: {path} has no {', '.join(missing)}")
    return array


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(environment=None):
    setup = prediction.Setup(environment)
    spec = specification.read()
    sizing = render.read_sizing(SIZING)
    kit = Kit(spec.kit)
    loop = sizing["loop"]
    threshold, timeout = int(loop["threshold"]), int(loop["timeouts"][STEP - 1])
    vr = spec.vref / 2 ** STEP
    _, loop_start, _ = timing(timeout)

    folder = setup.folder / "loop"
    jobs = [(deck(setup.header, [setup.netlist], sizing, setup.vdd, ratio * vr, vr, threshold, timeout),
             folder / name, ["end_ns"]) for name, ratio in CASES]
    runner.run_many(kit, jobs)
    results, waveforms = {}, {}
    for (name, _), (_, run_folder, _) in zip(CASES, jobs):
        waveforms[name] = read_columns(run_folder / "loop.txt", COLUMNS)
        results[name] = analyse(waveforms[name], setup.vdd, spec.lsb, loop_start)
        print(f"loop: {name}: {results[name]}", file=sys.stderr)

    figures = {}
    late = [name for name, result in results.items() if result["timed_out"]]
    # a run that times out leaves every row of the corner without a figure, so none passes on the other run
    if late:
        print(f"loop: {', '.join(late)} ran into the time-out of {timeout} pulses; no row figure is given",
              file=sys.stderr)
    else:
        figures["cycle_ns"] = worst(results, "cycle_ns")[0]
        figures["last_step_lsb"] = worst(results, "last_step_lsb")[0]
        figures["soft_start_ns"] = worst(results, "soft_start_ns")[0]
        figures["on_ns"] = worst(results, "on_ns")[0]
        figures["energy_fj"] = worst(results, "energy_fj")[0]
        # where Crb stands at the stop, which an extra pulse after the balance moves by more than a step
        figures["stop_lsb"] = max(abs(result["stop_vcrb_mv"]) for result in results.values()) * 1e-3 / spec.lsb
        for name, result in results.items():
            figures[f"{name}_pulses"] = result["pulses"]
            figures[f"{name}_time_ns"] = result["time_ns"]
    figures["timeouts"] = len(late)

    # the law at this corner against both runs
    lookup = tables.Lookup(tables.load(LV_NMOS, setup.process, setup.temp))
    scale = kit.cap_scale(capacitor_section(setup.header))
    array = read_array()
    if not late:
        errors = []
        for name, ratio in CASES:
            predicted = law(spec, sizing, array, lookup, results[name], waveforms[name], loop_start, ratio * vr, vr,
                            scale)
            errors.append(prediction_error(predicted, results[name]))
            print(f"loop: {name}: law {predicted}", file=sys.stderr)
        figures["discharge_error_pct"] = max(errors)
    if not math.isfinite(sum(figures.values())):
        raise runner.SimulationError("loop: a figure is not a number")
    report(figures)
