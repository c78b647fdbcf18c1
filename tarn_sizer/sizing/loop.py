# ==============================================================================
# loop.py    subtraction loop designed from the search model
# ==============================================================================
import concurrent.futures
import dataclasses
import math
import os

import numpy as np

from ..model import command as model_command, figures
from ..model.search import STEPS, Array, Comparator, Loop, convert
from .tables import Lookup, load

PROCESSES  = ("tt", "ff", "ss")
LV_NMOS    = "sg13_lv_nmos"
HV_NMOS    = "sg13_hv_nmos"
NOISE_SEED = 1
HITS       = 64
TIME_HITS  = 16
GENEROUS   = 4000


class LoopError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Discharge fraction at each corner
# ------------------------------------------------------------------------------
def corners(spec):
    return [(process, temp) for process in PROCESSES for temp in (spec.cold, 27.0, spec.hot)]


def load_lookups(spec, folder):
    """The tables of S6 and of S2 at every corner; a missing table fails."""
    lookups = {}
    for process, temp in corners(spec):
        for device in (LV_NMOS, HV_NMOS):
            lookups[(device, process, temp)] = Lookup(load(device, process, temp, folder))
    return lookups


def resistances(spec, lookups, stand_in, corner):
    """On-resistance of S6, its gate at the supply, and of S2, drawn as S1 with its
    boosted gate, each with a small drop at the node level of the subtraction."""
    loop = spec.loop
    drop, node = loop["vds_v"], loop["node_v"]
    s6 = lookups[(LV_NMOS, *corner)]("id", loop["s6_l_um"], loop["s6_w_um"], spec.vdd, drop, 0.0)
    s2 = stand_in["fingers"] * lookups[(HV_NMOS, *corner)](
        "id", stand_in["l_um"], stand_in["finger_um"], stand_in["gate_v"] - node, drop, node)
    if not (s6 > 0 and s2 > 0):
        raise LoopError(f"S6 or S2 conducts no current at {corner[0]} {corner[1]:g} C")
    return drop / s2, drop / s6


def discharge(spec, lookups, stand_in, fraction):
    """The S6 on-time that gives fraction at tt and 27 C by the settled law on equal
    plates, (1 - exp(-dt / tau2)) / 3, and the fraction that the same on-time gives at
    every corner. The step is the one the comparator sees once the plates have shared
    what S6 took from Cix, so tau1 sets only how fast they share it."""
    capacitance = spec.unit_pf * 1e-12
    taus = {corner: [resistance * capacitance for resistance in resistances(spec, lookups, stand_in, corner)]
            for corner in corners(spec)}
    if not 0 < 3 * fraction < 1:
        raise LoopError(f"no pulse takes a fraction of {fraction!r}")
    on_s = -taus[("tt", 27.0)][1] * math.log1p(-3 * fraction)
    by_corner = {corner: -math.expm1(-on_s / second) / 3 for corner, (first, second) in taus.items()}
    return on_s * 1e9, by_corner, {corner: (first * 1e9, second * 1e9) for corner, (first, second) in taus.items()}


# ------------------------------------------------------------------------------
# One design in the model
# ------------------------------------------------------------------------------
def slow_inputs(spec):
    """The conversion deck's slowest inputs: 0.25 LSB above the 127/128 and 63/64
    transitions, Vi/Vr = 1.33 at step one, and 0.8 V."""
    lsb = spec.lsb
    return np.array([128.25 * lsb, 64.25 * lsb, 1.33 * spec.vref / 2, 0.8])


def run(inputs, loop, spec, comparator, array, hits=HITS):
    """Ramp, sine and slowest inputs of one design at one fraction. The ramp takes 64
    hits a code, because at 16 the counts of a noisy comparator alone move the DNL by
    about 0.2 LSB."""
    rng = np.random.default_rng(NOISE_SEED)
    vin = figures.ramp(spec.vref, spec.bits, hits)
    ramp = convert(vin, array, comparator, inputs.hold, loop, rng, spec.bits, spec.vref)
    sine = convert(figures.sine(spec.vref, spec.bits), array, comparator, inputs.hold, loop, rng, spec.bits,
                   spec.vref)
    slow = convert(slow_inputs(spec), array, comparator, inputs.hold, loop, rng, spec.bits, spec.vref)
    overruns = int(ramp.overrun.sum() + sine.overrun.sum() + slow.overrun.sum())
    result = {"overruns": overruns, "time_ns": float(max(ramp.time_ns.max(), sine.time_ns.max(),
                                                         slow.time_ns.max())),
              "decisions": int(max(ramp.decisions.max(), sine.decisions.max(), slow.decisions.max())),
              "step_pulses": np.max(np.vstack([ramp.pulses, sine.pulses, slow.pulses]), axis=0)}
    slowest = max(((result_.time_ns.max(), result_.vin[np.argmax(result_.time_ns)])
                   for result_ in (ramp, sine, slow)), key=lambda pair: pair[0])
    result["slowest_v"] = float(slowest[1])
    if overruns:
        result |= {"enob_b": None, "dnl_lsb": None, "inl_lsb": None}
        return result
    line = figures.ramp_figures(vin, ramp.codes, spec.bits, spec.vref)
    result |= {"enob_b": figures.enob(sine.codes), "dnl_lsb": line["dnl_lsb"], "inl_lsb": line["inl_lsb"]}
    return result


def static_current(sizing):
    """The comparator's static current (uA) that the sizing predicts; none is an error."""
    value = sizing.get("prediction", {}).get("comparator", {}).get("static_ua")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise LoopError("sizing: [prediction.comparator] has no static_ua for the power line")
    return float(value)


def power_uw(spec, decisions, energy_fj, static_ua):
    """Analog power at 1 MS/s: the comparator's static current over the whole period, its
    dynamic energy for each decision of the worst conversion, and the other lines."""
    period_s = 1e-6
    return (static_ua * spec.vdd + energy_fj * 1e-15 * decisions / period_s * 1e6) + spec.loop["other_uw"]


def energy_allowed_fj(spec, decisions, static_ua):
    """The dynamic energy a decision that leaves the power line just met."""
    room_uw = spec.loop["power_uw"] - spec.loop["other_uw"] - static_ua * spec.vdd
    return room_uw * 1e-6 * 1e-6 / decisions * 1e15 if decisions else math.inf


def misses(spec, figures_by_corner, power):
    """Every line a design misses, as text; an empty list holds every line."""
    loop, missed = spec.loop, []
    for (process, temp), result in figures_by_corner.items():
        where = f"{process} {temp:g} C"
        if result["overruns"]:
            missed.append(f"{result['overruns']} overruns at {where}")
            continue
        if process == "ss" and result["time_ns"] > loop["time_ns"]:
            missed.append(f"{result['time_ns']:.0f} ns at {where} against {loop['time_ns']:g}")
        if result["enob_b"] < loop["enob_b"]:
            missed.append(f"ENOB {result['enob_b']:.3f} b at {where} against {loop['enob_b']:g}")
        if abs(result["dnl_lsb"]) > loop["dnl_lsb"]:
            missed.append(f"DNL {result['dnl_lsb']:.3f} LSB at {where} against {loop['dnl_lsb']:g}")
        if abs(result["inl_lsb"]) > loop["inl_lsb"]:
            missed.append(f"INL {result['inl_lsb']:.3f} LSB at {where} against {loop['inl_lsb']:g}")
    if power > loop["power_uw"]:
        missed.append(f"{power:.1f} uW against {loop['power_uw']:g}")
    return missed


def excess(spec, figures_by_corner, power):
    """How far a design lies past its lines, each line's excess over its limit added."""
    loop, total = spec.loop, 0.0
    for (process, _), result in figures_by_corner.items():
        if result["overruns"]:
            total += 1.0 + result["overruns"]
            continue
        if process == "ss":
            total += max(0.0, result["time_ns"] / loop["time_ns"] - 1)
        total += max(0.0, loop["enob_b"] - result["enob_b"]) / loop["enob_b"]
        total += max(0.0, abs(result["dnl_lsb"]) / loop["dnl_lsb"] - 1)
        total += max(0.0, abs(result["inl_lsb"]) / loop["inl_lsb"] - 1)
    return total + max(0.0, power / loop["power_uw"] - 1)


# ------------------------------------------------------------------------------
# Candidates
# ------------------------------------------------------------------------------
@dataclasses.dataclass(frozen=True)
class Candidate:
    fraction:  float
    strength:  float
    threshold: int
    cycle_ns:  float
    noise_mv:  float
    memory_mv: float

    @property
    def name(self):
        acceleration = "none" if self.strength == 1 else f"x{self.strength:g}_after_{self.threshold}"
        return (f"f{self.fraction:g}_{acceleration}_cycle{self.cycle_ns:g}_noise{self.noise_mv:g}"
                f"_memory{self.memory_mv:g}").replace(".", "p")

    def loop(self, fraction, timeout=(GENEROUS,) * STEPS):
        return Loop(cycle_ns=self.cycle_ns, fraction=fraction, strength=(self.strength,) * STEPS,
                    threshold=(self.threshold,) * STEPS, timeout=tuple(timeout))

    def comparator(self, measured):
        # the measured memory eases a flip, so the allowance is taken with that sign
        return Comparator(measured.levels, measured.balance, self.noise_mv * 1e-3, -self.memory_mv * 1e-3)


def candidates(spec):
    loop, found = spec.loop, []
    for cycle in loop["cycles_ns"]:
        for fraction in loop["fractions"]:
            for strength in loop["strengths"]:
                for threshold in (loop["thresholds"] if strength > 1 else loop["thresholds"][:1]):
                    found.append((fraction, 1.0 if strength == 1 else strength, threshold, cycle))
    return found


def timeouts(spec, pulses):
    """Each step's time-out: the margin over the most loop cycles the step took."""
    return tuple(max(8, int(math.ceil(spec.loop["timeout_margin"] * (count + 1)))) for count in pulses)


def assess(spec, inputs, array, candidate, by_corner, static_ua, screen):
    """A candidate at the corners. It is first timed with generous time-outs at its slowest
    fraction, which sets its time-outs; one that misses the time line there is taken no
    further while screening. Then it runs at each corner (at the smallest, typical and
    largest fraction only while screening)."""
    comparator = candidate.comparator(inputs.comparator)
    slowest_corner = min(by_corner, key=lambda corner: (by_corner[corner], corner))
    first = run(inputs, candidate.loop(by_corner[slowest_corner]), spec, comparator, array, TIME_HITS)
    limits = timeouts(spec, first["step_pulses"])
    if screen and first["time_ns"] > spec.loop["time_ns"]:
        over = first["time_ns"] / spec.loop["time_ns"] - 1
        where = f"{slowest_corner[0]} {slowest_corner[1]:g} C"
        return {"timeouts": limits, "corners": {slowest_corner: first}, "energy_fj": math.nan,
                "power_uw": math.nan, "excess": 10.0 + over,
                "misses": [f"{first['time_ns']:.0f} ns at {where} against {spec.loop['time_ns']:g}, "
                           f"linearity not run"]}
    chosen = list(by_corner)
    if screen:
        largest = max(by_corner, key=lambda corner: (by_corner[corner], corner))
        chosen = sorted({slowest_corner, ("tt", 27.0), largest})
    results = {corner: run(inputs, candidate.loop(by_corner[corner], limits), spec, comparator, array)
               for corner in chosen}
    decisions = results[("tt", 27.0)]["decisions"]
    energy = energy_allowed_fj(spec, decisions, static_ua)
    power = power_uw(spec, decisions, max(energy, 0.0), static_ua)
    return {"timeouts": limits, "corners": results, "energy_fj": energy, "power_uw": power,
            "misses": misses(spec, results, power) + ([] if energy > 0 else ["no energy left for decisions"]),
            "excess": excess(spec, results, power) + (0.0 if energy > 0 else 1.0)}


def _assess(arguments):
    return assess(*arguments)


def _sample(arguments):
    return model_command.sample_linearity(*arguments)


def ranked(assessed, batch):
    """Those of a batch that hold every line while screening, in the order of the pick:
    the most energy a decision, then the shortest conversion."""
    holding = [key for key in batch if not assessed[key]["misses"]]
    return sorted(holding, key=lambda key: (-assessed[key]["energy_fj"],
                                            max(result["time_ns"] for result in assessed[key]["corners"].values()),
                                            key.name))


def nearest(assessed):
    return min(assessed, key=lambda key: (assessed[key]["excess"], key.name))


def full_check(spec, inputs, array, candidate, by_corner, static_ua, sizing, pool):
    """Every corner, and the Monte Carlo of the capacitor ratios at tt and 27 C."""
    record = assess(spec, inputs, array, candidate, by_corner, static_ua, False)
    comparator = candidate.comparator(inputs.comparator)
    typical = type(inputs)(array, comparator, inputs.hold, inputs.source)
    loop = candidate.loop(by_corner[("tt", 27.0)], record["timeouts"])
    rows = list(pool.map(_sample, [(typical, loop, spec.vref, spec.bits, sizing, HITS, seed)
                                   for seed in range(1, model_command.SEEDS + 1)]))
    carlo = model_command.worst_of(rows, sizing)
    missed = list(record["misses"])
    if carlo["overrun_seeds"]:
        missed.append(f"overruns at Monte Carlo seeds {', '.join(str(seed) for seed in carlo['overrun_seeds'])}")
    if carlo["dnl_lsb"] is None:
        return record | {"carlo": carlo, "misses": missed}
    if abs(carlo["dnl_lsb"]) > spec.loop["dnl_lsb"]:
        missed.append(f"DNL {carlo['dnl_lsb']:.3f} LSB at Monte Carlo seed {carlo['dnl_seed']}")
    if abs(carlo["inl_lsb"]) > spec.loop["inl_lsb"]:
        missed.append(f"INL {carlo['inl_lsb']:.3f} LSB at Monte Carlo seed {carlo['inl_seed']}")
    return record | {"carlo": carlo, "misses": missed}


def design(spec, inputs, lookups, stand_in, static_ua, sizing, workers=None):
    """The loop and the comparator figures it needs, with every candidate weighed. The
    comparator's requirements are tried loosest first; within each, the candidates that
    hold every line at the screening corners are checked in full in the order of the
    pick, and the first that holds is taken. Where none holds, the nearest is taken."""
    if spec.loop is None:
        raise LoopError("specification: no [loop] table")
    array = Array.ideal(spec.unit_pf * 1e-12)
    fractions = {fraction: discharge(spec, lookups, stand_in, fraction) for fraction in spec.loop["fractions"]}
    loops = candidates(spec)
    requirements = [(noise, memory) for noise in sorted(spec.loop["noise_mv"], reverse=True)
                    for memory in sorted(spec.loop["memory_mv"], reverse=True)]

    workers = workers or len(os.sched_getaffinity(0))
    assessed, checked, pick = {}, {}, None
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        for noise, memory in requirements:
            batch = [Candidate(fraction, strength, threshold, cycle, noise, memory)
                     for fraction, strength, threshold, cycle in loops]
            jobs = [(spec, inputs, array, candidate, fractions[candidate.fraction][1], static_ua, True)
                    for candidate in batch]
            for candidate, record in zip(batch, pool.map(_assess, jobs)):
                assessed[candidate] = record
            for candidate in ranked(assessed, batch):
                checked[candidate] = full_check(spec, inputs, array, candidate, fractions[candidate.fraction][1],
                                                static_ua, sizing, pool)
                if not checked[candidate]["misses"]:
                    pick = candidate
                    break
            if pick is not None:
                break
        holds = pick is not None
        if not holds:
            pick = nearest(checked) if checked else nearest(assessed)
            if pick not in checked:
                checked[pick] = full_check(spec, inputs, array, pick, fractions[pick.fraction][1], static_ua,
                                           sizing, pool)
        final = checked[pick]
        typical = fractions[pick.fraction][1][("tt", 27.0)]
        extracted = run(inputs, pick.loop(typical, final["timeouts"]), spec, pick.comparator(inputs.comparator),
                        inputs.array)
    outcome = {"pick": pick, "holds": holds, "final": final, "fractions": fractions, "assessed": assessed,
               "checked": checked, "extracted": extracted}
    return outcome | {"quarter": quarter_driver(spec, inputs, outcome)}


# ------------------------------------------------------------------------------
# Quarter driver
# ------------------------------------------------------------------------------
def effective_on(on_ns, edge_ns, vth, vdd, points=4001):
    """On-time of S6 whose gate a driver charges and discharges with time constant
    edge_ns around a pulse of on_ns: the time integral of its overdrive over the full one."""
    time = np.linspace(0.0, on_ns + 10 * edge_ns, points)
    rise = vdd * (1 - np.exp(-np.minimum(time, on_ns) / edge_ns))
    gate = rise * np.exp(-np.maximum(time - on_ns, 0.0) / edge_ns)
    overdrive = np.clip(gate - vth, 0.0, None) / (vdd - vth)
    return float(np.sum((overdrive[1:] + overdrive[:-1]) / 2 * np.diff(time)))


def quarter_driver(spec, inputs, outcome):
    """The designed loop with the S6 driver cut to a quarter of its width, at ss: the gate
    edge four times slower, so the on-time that S6 gets falls and the settled fraction
    with it, and the part of the loop outside the comparator four times longer. The
    time-outs stay as designed."""
    loop, pick, final = spec.loop, outcome["pick"], outcome["final"]
    on_ns, by_corner, _ = outcome["fractions"][pick.fraction]
    edge = loop["edge_share"] * on_ns
    nominal = effective_on(on_ns, edge, loop["s6_vth_v"], spec.vdd)
    weak = effective_on(on_ns, 4 * edge, loop["s6_vth_v"], spec.vdd)
    ratio = weak / nominal
    cycle = pick.cycle_ns - loop["outside_ns"] + 4 * loop["outside_ns"]
    weak_pick = dataclasses.replace(pick, cycle_ns=cycle)
    comparator = pick.comparator(inputs.comparator)
    array = Array.ideal(spec.unit_pf * 1e-12)
    results = {corner: run(inputs, weak_pick.loop(by_corner[corner] * ratio, final["timeouts"]), spec, comparator,
                           array, TIME_HITS)
               for corner in corners(spec) if corner[0] == "ss"}
    return {"fraction_ratio": ratio, "cycle_ns": cycle, "corners": results}


# ------------------------------------------------------------------------------
# Sizing tables
# ------------------------------------------------------------------------------
def corner_name(corner):
    return f"{corner[0]}_{corner[1]:g}".replace("-", "m")


def rounded(value, digits=4):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "none"
    return float(f"{value:.{digits}g}")


def tables(spec, outcome, static_ua):
    """The [loop], [prediction.loop], [choice.loop] and [candidate.loop.*] tables."""
    pick, final = outcome["pick"], outcome["final"]
    on_ns, by_corner, taus = outcome["fractions"][pick.fraction]
    decisions = final["corners"][("tt", 27.0)]["decisions"]
    chosen = {
        "s6_w_um":          spec.loop["s6_w_um"],
        "s6_l_um":          spec.loop["s6_l_um"],
        "on_ns":            rounded(on_ns),
        "fraction":         pick.fraction,
        "cycle_ns":         pick.cycle_ns,
        "strength":         pick.strength,
        "threshold":        pick.threshold,
        "timeouts":         [int(value) for value in final["timeouts"]],
        "noise_mv":         pick.noise_mv,
        "memory_mv":        pick.memory_mv,
        "decision_ns":      rounded(pick.cycle_ns - spec.loop["outside_ns"]),
        "energy_fj":        rounded(final["energy_fj"]),
        "static_ua":        static_ua,
    }
    prediction = {}
    for corner, result in final["corners"].items():
        name = corner_name(corner)
        prediction[f"fraction_{name}"] = rounded(by_corner[corner])
        prediction[f"tau_s2_{name}_ns"] = rounded(taus[corner][0])
        prediction[f"tau_s6_{name}_ns"] = rounded(taus[corner][1])
        prediction[f"time_{name}_ns"] = rounded(result["time_ns"])
        prediction[f"slowest_{name}_v"] = rounded(result["slowest_v"])
        prediction[f"enob_{name}_b"] = rounded(result["enob_b"])
        prediction[f"dnl_{name}_lsb"] = rounded(result["dnl_lsb"])
        prediction[f"inl_{name}_lsb"] = rounded(result["inl_lsb"])
        prediction[f"overruns_{name}"] = result["overruns"]
    carlo = final["carlo"]
    prediction |= {
        "carlo_dnl_lsb":        rounded(carlo["dnl_lsb"]),
        "carlo_inl_lsb":        rounded(carlo["inl_lsb"]),
        "carlo_overruns":       len(carlo["overrun_seeds"]),
        "decisions_tt_27":      decisions,
        "power_static_uw":      rounded(static_ua * spec.vdd),
        "power_decisions_uw":   rounded(final["power_uw"] - static_ua * spec.vdd - spec.loop["other_uw"]),
        "power_other_uw":       spec.loop["other_uw"],
        "power_uw":             rounded(final["power_uw"]),
    }
    quarter = outcome["quarter"]
    prediction |= {"quarter_fraction_ratio": rounded(quarter["fraction_ratio"]),
                   "quarter_cycle_ns": rounded(quarter["cycle_ns"])}
    for corner, result in quarter["corners"].items():
        prediction[f"quarter_time_{corner_name(corner)}_ns"] = rounded(result["time_ns"])
        prediction[f"quarter_overruns_{corner_name(corner)}"] = result["overruns"]
    extracted = outcome["extracted"]
    prediction |= {
        "extracted_overruns":   extracted["overruns"],
        "extracted_time_ns":    rounded(extracted["time_ns"]),
        "extracted_enob_b":     rounded(extracted["enob_b"]),
        "extracted_dnl_lsb":    rounded(extracted["dnl_lsb"]),
        "extracted_inl_lsb":    rounded(extracted["inl_lsb"]),
    }
    misses = "; ".join(final["misses"]) or "nothing"
    reason = ("the loosest comparator, then the most energy a decision, of those that hold every line at every "
              "corner and in the Monte Carlo" if outcome["holds"]
              else f"no candidate holds every line; the nearest misses {misses}")
    choice = {"kind": pick.name, "reason": reason, "misses": misses}
    candidate_tables = {}
    for candidate, record in outcome["assessed"].items():
        full = outcome["checked"].get(candidate)
        times = [result["time_ns"] for result in record["corners"].values()]
        candidate_tables[candidate.name] = {
            "fraction":     candidate.fraction,
            "strength":     candidate.strength,
            "threshold":    candidate.threshold,
            "cycle_ns":     candidate.cycle_ns,
            "noise_mv":     candidate.noise_mv,
            "memory_mv":    candidate.memory_mv,
            "time_ns":      rounded(max(times)),
            "energy_fj":    rounded(record["energy_fj"]),
            "excess":       rounded(record["excess"]),
            "screened":     "; ".join(record["misses"]) or "nothing",
            "checked":      ("; ".join(full["misses"]) or "nothing") if full else "not checked",
        }
    return chosen, prediction, choice, candidate_tables
