# ==============================================================================
# hold.py    settling and hold of S0 and S1 on the extracted cells
# ==============================================================================
import numpy as np

from .. import decks, runner, spec as specification
from ..kit import Kit
from . import report, stimulus
from .prediction import Setup
from .waveform import read_columns, settle_to, settling_time

FAR_DELAY    = 10.0
HOLD_DELAY   = 13.0
STEP_PS      = 20.0
MAX_STEP_PS  = 50.0
HOLD_STEP_NS = 1.0
HALVING_NS   = 50.0
EXPECT       = ["injection_lsb", "feedthrough_lsb", "droop_lsb"]

# S0: sampled level from a start at the other end, then held against the start level
S0_CASES = (("rise", 0.0, 1.0), ("fall", 1.0, 0.0))
# S1: Cra and Crb before the halving, then Crb taken to the far level
S1_CASES = (("fall", 1.0, 0.0, 0.0), ("rise", 0.0, 0.0, 0.5))


def timing(spec, phase_ns):
    phase_start = stimulus.ready()
    phase_end = phase_start + phase_ns
    hold_start = phase_end + HOLD_DELAY
    return phase_start, phase_end, hold_start, hold_start + spec.conversion_ns + 1.0


def s0_deck(setup, spec, start, target, far):
    """Cin from start to target through S0, then held with the input at far."""
    vdd = setup.vdd
    begin, end, hold_start, stop = timing(spec, spec.sample_ns)
    phi, phi_b = stimulus.phases(vdd, begin, spec.sample_ns, stop)
    drive = [(0.0, start), (begin, start), (begin + stimulus.EDGE_NS, target), (end + FAR_DELAY, target),
             (end + FAR_DELAY + 1.0, far), (stop, far)]
    return decks.render("hold_s0", **setup.context(), vref=spec.vref, start=start, target=target, far=far, phi=phi,
                        phi_b=phi_b, input=drive, sample_start=begin, sample_end=end, far_delay=FAR_DELAY,
                        hold_start=hold_start, hold_ns=spec.conversion_ns, stop_ns=stop, step_ps=STEP_PS,
                        max_step_ps=MAX_STEP_PS, hold_step_ns=HOLD_STEP_NS, lsb=spec.lsb)


def s1_deck(setup, spec, vra, vrbt, far):
    """A halving of Cra into Crb through S1, then Cra held with Crb at far."""
    vdd = setup.vdd
    begin, end, hold_start, stop = timing(spec, HALVING_NS)
    phi, phi_b = stimulus.phases(vdd, begin, HALVING_NS, stop)
    force = stimulus.held(begin - 5.0, stop, vdd)
    far_on = stimulus.forced(end + FAR_DELAY, stop, vdd)
    return decks.render("hold_s1", **setup.context(), vref=spec.vref, vra=vra, vrbt=vrbt, far=far, force=force,
                        far_on=far_on, phi=phi, phi_b=phi_b, halving_start=begin, halving_end=end,
                        far_delay=FAR_DELAY, hold_start=hold_start, hold_ns=spec.conversion_ns, stop_ns=stop,
                        step_ps=STEP_PS, max_step_ps=MAX_STEP_PS, hold_step_ns=HOLD_STEP_NS, lsb=spec.lsb)


def jobs(setup, spec, folder):
    """(deck, folder, expect) of every case, named by switch and case."""
    result = {}
    for case, start, target in S0_CASES:
        result[("s0", case)] = (s0_deck(setup, spec, start * spec.vref, target * spec.vref, start * spec.vref),
                                folder / f"s0_{case}", EXPECT)
    for case, vra, vrbt, far in S1_CASES:
        result[("s1", case)] = (s1_deck(setup, spec, vra * spec.vref, vrbt * spec.vref, far * spec.vref),
                                folder / f"s1_{case}", EXPECT)
    return result


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def window(table, begin_ns, end_ns):
    times = table[:, 0]
    keep = (times >= begin_ns * 1e-9) & (times <= end_ns * 1e-9)
    return table[keep]


def s0_settling(path, spec):
    begin, end, _, _ = timing(spec, spec.sample_ns)
    table = window(read_columns(path, 2), begin, end)
    return settle_to(table[:, 0], table[:, 1], table[:, 3], begin * 1e-9, spec.tolerance)


def s1_settling(path, spec):
    begin, end, _, _ = timing(spec, HALVING_NS)
    table = window(read_columns(path, 2), begin, end)
    return settling_time(table[:, 0], table[:, 1], begin * 1e-9, spec.tolerance)[0]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def figures(spec, results, folders):
    """The bench's figures from each case's echoed values and waveform."""
    droop = {name: max(abs(results[(name, case)]["droop_lsb"]) for (switch, case) in results if switch == name)
             for name in ("s0", "s1")}
    injection = {name: max((results[key]["injection_lsb"] for key in results if key[0] == name), key=abs)
                 for name in ("s0", "s1")}
    feedthrough = {name: max((results[key]["feedthrough_lsb"] for key in results if key[0] == name), key=abs)
                   for name in ("s0", "s1")}
    # the node held at the low end of its range: S0 after sampling 0 V, S1 after an empty halving
    ends = {"injection_s0_low_lsb": ("s0", "fall"), "injection_s0_high_lsb": ("s0", "rise"),
            "injection_s1_low_lsb": ("s1", "rise"), "injection_s1_high_lsb": ("s1", "fall")}
    settling_s0 = max(s0_settling(folders[("s0", case)] / "sample.txt", spec) for case, *_ in S0_CASES)
    settling_s1 = s1_settling(folders[("s1", "fall")] / "halving.txt", spec)
    return {
        "droop_s0_lsb":        droop["s0"],
        "droop_s1_lsb":        droop["s1"],
        "settling_s0_ns":      settling_s0 * 1e9,
        "settling_s1_ns":      settling_s1 * 1e9,
        "injection_s0_lsb":    injection["s0"],
        "injection_s1_lsb":    injection["s1"],
        "feedthrough_s0_lsb":  feedthrough["s0"],
        "feedthrough_s1_lsb":  feedthrough["s1"],
    } | {name: results[key]["injection_lsb"] for name, key in ends.items()}


def main(environment=None):
    setup = Setup(environment)
    spec = specification.read()
    kit = Kit(spec.kit)
    folder = setup.folder / "hold"
    cases = jobs(setup, spec, folder)
    outcomes = runner.run_many(kit, list(cases.values()))
    results = dict(zip(cases, outcomes))
    report(figures(spec, results, {key: job[1] for key, job in cases.items()}))
