# ==============================================================================
# discharge.py    discharge law and phase-two budget
# ==============================================================================
"""The step of one S6 pulse from the discharge current of "Versatile DAC-less
successive approximation ADC architecture for medium speed data acquisition",
Section 4.3.2 (eqs. 13 and 15), the active subtraction pulse by pulse, the
phase-two time of each step against the conversion time, and the analog power
and wake-up estimates."""

import math
from typing import NamedTuple

import numpy as np

from ..model.search import STEPS, Array, Loop, passive
from .loop import corner_name, rounded

LIMIT         = 100000
# the grid's first point, Vi/Vr = 1 + 1/512, is the deck's slowest input at step one
GRID          = 512
LAST_STEP_LSB = 0.15
GATE_DRIVE_UW = 4.0
CAPACITOR_UW  = 4.0
MARGIN_UW     = 4.0


class DischargeError(ValueError):
    pass


class DischargeTimeout(DischargeError):
    pass


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or value <= 0:
            raise DischargeError(f"discharge: {name} must be a positive number, not {value!r}")


# ------------------------------------------------------------------------------
# Discharge law
# ------------------------------------------------------------------------------
def roots(r_s2, r_s6, cin_f, cix_f):
    """tau1 = R_S2 Cin and tau2 = R_S6 Cix in ns, and alpha and beta (1/ns), where -alpha
    and -beta are the roots of s + 2 R_S2 Cix (s + 1/tau1)(s + 1/tau2)."""
    _positive(r_s2=r_s2, r_s6=r_s6, cin_f=cin_f, cix_f=cix_f)
    tau1, tau2, lead = r_s2 * cin_f * 1e9, r_s6 * cix_f * 1e9, 2 * r_s2 * cix_f * 1e9
    total = 1 / tau1 + 1 / tau2 + 1 / lead
    product = 1 / (tau1 * tau2)
    spread = math.sqrt(total * total - 4 * product)
    return tau1, tau2, (total - spread) / 2, (total + spread) / 2


def fraction(on_ns, r_s2, r_s6, cin_f, cix_f):
    """The step of Vcin in one pulse of on_ns as a share of Vcin + Vcrb: the charge of
    eq. 13 integrated over the on-time, over Cin (Vi0 + Vr0). With alpha beta = 1/(tau1
    tau2) it is (beta (1 - exp(-alpha t)) - alpha (1 - exp(-beta t))) / (2 (beta - alpha)).

    The sizer's law is this integral, because it is the charge that leaves Cin while S6
    conducts. Eq. 15 multiplies the current at the end of the pulse (eq. 14) by the whole
    on-time, so it counts the linear rise of the current as a rectangle and gives twice
    the charge, and its first-order expansion drops the 2 R_S2 Cix term that makes eq. 13
    change when R_S2 and R_S6 swap. For the loop's short pulses eq. 13 gives a little under
    half of eq. 15. Eq. 12 is written for equal plates, so Cin and Cix should lie close."""
    _positive(on_ns=on_ns)
    _, _, alpha, beta = roots(r_s2, r_s6, cin_f, cix_f)
    rise = beta * -math.expm1(-alpha * on_ns) - alpha * -math.expm1(-beta * on_ns)
    return rise / (2 * (beta - alpha))


def fraction_eq15(on_ns, r_s2, r_s6, cin_f, cix_f):
    """Eq. 15 on the same switches and plates, 0.5 dt^2 / (tau1 tau2), as the loop design takes it."""
    _positive(on_ns=on_ns)
    tau1, tau2, _, _ = roots(r_s2, r_s6, cin_f, cix_f)
    return Loop.fraction_of(on_ns, tau1, tau2)


def fraction_settled(on_ns, r_s6, cin_f, crb_f, cix_f):
    """The step of Vcin in one pulse as a share of Vcin + Vcrb once the plates have
    settled after S6 opens, the step that the comparator sees at its next decision.

    Eqs. 13 and 15 count only the charge that leaves Cin while S6 conducts. S6 takes
    Cix down by 1 - exp(-dt / (R_S6 Cix)) of its voltage in that time, and Cin and Crb
    in series then share that deficit with Cix through S2 after S6 has opened, so the
    step is of first order in the on-time: (1 - exp(-dt/tau2)) / 3 on equal plates."""
    _positive(on_ns=on_ns, r_s6=r_s6, cin_f=cin_f, crb_f=crb_f, cix_f=cix_f)
    chain = cin_f * crb_f / (cin_f + crb_f)
    removed = -math.expm1(-on_ns * 1e-9 / (r_s6 * cix_f))
    return removed * cix_f * chain / ((chain + cix_f) * cin_f)


def settled_resistance(step, on_ns, cin_f, crb_f, cix_f):
    """The R_S6 at which a pulse of on_ns takes step by fraction_settled."""
    _positive(step=step, on_ns=on_ns, cin_f=cin_f, crb_f=crb_f, cix_f=cix_f)
    chain = cin_f * crb_f / (cin_f + crb_f)
    removed = step * (chain + cix_f) * cin_f / (cix_f * chain)
    if not removed < 1:
        raise DischargeError(f"discharge: no S6 takes a step of {step:g} in one pulse")
    return -on_ns * 1e-9 / (math.log1p(-removed) * cix_f)


# ------------------------------------------------------------------------------
# Active subtraction
# ------------------------------------------------------------------------------
class Stop(NamedTuple):
    pulses:      int
    time_ns:     float
    last_step_v: float
    overshoot_v: float


def _check_loop(fraction_, strength, threshold, cycle_ns, ratio):
    _positive(fraction=fraction_, strength=strength, cycle_ns=cycle_ns, ratio=ratio)
    if not fraction_ < 0.5:
        raise DischargeError(f"discharge: the fraction must lie in (0, 0.5), not {fraction_!r}")
    if strength < 1 or strength * fraction_ >= 0.5:
        raise DischargeError(f"discharge: the strength must lie from 1 to {0.5 / fraction_:.4g}, not {strength!r}")
    if isinstance(threshold, bool) or not isinstance(threshold, int) or threshold < 0:
        raise DischargeError(f"discharge: the threshold is a whole count of pulses, not {threshold!r}")


def passive_state(vi, vr, parasitic=0.0):
    """Vcin (eq. 11) and Vcrb after the passive share on unit plates, with Cp/Cin of parasitic."""
    if isinstance(parasitic, bool) or not isinstance(parasitic, (int, float)) or not 0 <= parasitic < 1:
        raise DischargeError(f"discharge: Cp/Cin must lie in [0, 1), not {parasitic!r}")
    return passive(Array(1.0, 1.0, 1.0, float(parasitic), 1.0, 0.0, 1.0), vi, vr)


def _pulses(vcin, vcrb, fraction_, strength, threshold, ratio, limit):
    """Pulses until Vcrb <= 0 for each start, an ideal comparator deciding before each."""
    vcin, vcrb = np.array(vcin, dtype=float), np.array(vcrb, dtype=float)
    pulses, last = np.zeros(vcin.shape, dtype=int), np.zeros(vcin.shape)
    running = vcrb > 0
    count = 0
    while running.any():
        if count >= limit:
            raise DischargeTimeout(f"discharge: time-out, Crb not empty after {limit} pulses "
                                   f"at a fraction of {fraction_:g}")
        share = fraction_ * strength if count >= threshold else fraction_
        drop = share * (vcin[running] + vcrb[running])
        vcin[running] -= drop
        vcrb[running] -= drop * ratio
        last[running] = drop
        pulses[running] += 1
        running = vcrb > 0
        count += 1
    return pulses, last, vcrb


def subtraction(vi, vr, fraction, strength, threshold, cycle_ns, ratio=1.0, parasitic=0.0, limit=LIMIT):
    """The active subtraction from the passive state of Vi over Vr. Each pulse takes
    fraction (Vcin + Vcrb) from Vcin and ratio times that from Vcrb, strength times the
    fraction from pulse threshold on, until Crb is empty. A subtraction still running
    after limit pulses is a time-out."""
    _positive(vr=vr, vi=vi)
    if not vr < vi <= 2 * vr:
        raise DischargeError(f"discharge: a subtraction needs Vr < Vi <= 2 Vr, not Vi {vi!r} V and Vr {vr!r} V")
    _check_loop(fraction, strength, threshold, cycle_ns, ratio)
    vcin, vcrb = passive_state(np.array([vi], dtype=float), np.array([vr], dtype=float), parasitic)
    pulses, last, left = _pulses(vcin, vcrb, fraction, strength, threshold, ratio, limit)
    return Stop(int(pulses[0]), int(pulses[0]) * cycle_ns, float(last[0]), float(left[0]))


def stop_ratio(array):
    """The least Vi/Vr at which Crb empties on array. Each pulse takes (Cin + Cp)/Crb
    times as much from Crb as from Cin, so below this ratio Vcin reaches zero first and
    the comparator never stops the subtraction."""
    ratio = (array.cin + array.cp) / array.crb_closed
    ends = []
    for vi in (1.0, 2.0):
        vcin, vcrb = passive(array, vi, 1.0)
        ends.append(vcrb - ratio * vcin)
    return 1 - ends[0] / (ends[1] - ends[0])


def settled_subtraction(vi, vr, current, accelerated_current, on_ns, accelerated_on_ns, threshold, cycle_ns,
                        cin_f, crb_f, cix_f, ratio=1.0, parasitic=0.0, limit=LIMIT):
    """The active subtraction with S6 drawn by its current: each pulse takes current(Vcin +
    Vcrb) for on_ns out of Cix, accelerated_current for accelerated_on_ns from pulse
    threshold on, and Cin keeps its share once the plates have settled, as in
    fraction_settled. The pulse must be short against R_S6 Cix. A subtraction still
    running after limit pulses is a time-out."""
    _positive(vr=vr, vi=vi, on_ns=on_ns, accelerated_on_ns=accelerated_on_ns, cycle_ns=cycle_ns, cin_f=cin_f,
              crb_f=crb_f, cix_f=cix_f, ratio=ratio)
    if not vr < vi <= 2 * vr:
        raise DischargeError(f"discharge: a subtraction needs Vr < Vi <= 2 Vr, not Vi {vi!r} V and Vr {vr!r} V")
    if isinstance(threshold, bool) or not isinstance(threshold, int) or threshold < 0:
        raise DischargeError(f"discharge: the threshold is a whole count of pulses, not {threshold!r}")
    chain = cin_f * crb_f / (cin_f + crb_f)
    share = chain / ((chain + cix_f) * cin_f)
    vcin, vcrb = passive_state(vi, vr, parasitic)
    pulses, drop = 0, 0.0
    while vcrb > 0:
        if pulses >= limit:
            raise DischargeTimeout(f"discharge: time-out, Crb not empty after {limit} pulses")
        level = vcin + vcrb
        taken = (current(level) * on_ns if pulses < threshold else accelerated_current(level) * accelerated_on_ns)
        drop = taken * 1e-9 * share
        if not drop > 0:
            raise DischargeError(f"discharge: S6 takes no charge at {level:g} V")
        vcin -= drop
        vcrb -= drop * ratio
        pulses += 1
    return Stop(pulses, pulses * cycle_ns, float(drop), float(vcrb))


# ------------------------------------------------------------------------------
# Phase-two budget
# ------------------------------------------------------------------------------
def budget(spec, fractions, strength, threshold, cycle_ns, ratio=1.0, parasitic=0.0, points=GRID):
    """The steps of a conversion at each corner of fractions ({corner: fraction}). For step k,
    with Vr = vref / 2^k, the most pulses over Vi/Vr from 1 + 1/points to 2 and its time,
    and the largest last step in LSB. Each step adds phase one, its halving and the
    passive share (one count), and the total adds the worst of every step, which no
    single input reaches, because a step that ends near Vi = Vr leaves a zero next."""
    if not fractions:
        raise DischargeError("discharge: no corner to budget")
    _check_loop(min(fractions.values()), strength, threshold, cycle_ns, ratio)
    _check_loop(max(fractions.values()), strength, threshold, cycle_ns, ratio)
    if isinstance(points, bool) or not isinstance(points, int) or points < 2:
        raise DischargeError(f"discharge: the grid needs 2 points or more, not {points!r}")
    count_ns = 1e3 / spec.clock_mhz
    phase_one, halving = spec.counts * count_ns, spec.halving_s * 1e9
    grid = 1 + np.arange(1, points + 1) / points

    found = {}
    for corner, share in fractions.items():
        rows = []
        for step in range(1, STEPS + 1):
            vr = spec.vref / 2 ** step
            vcin, vcrb = passive_state(grid * vr, np.full(points, vr), parasitic)
            pulses, last, _ = _pulses(vcin, vcrb, share, strength, threshold, ratio, LIMIT)
            slowest = int(np.argmax(pulses))
            rows.append({"step": step, "vr_v": vr, "pulses": int(pulses[slowest]),
                         "time_ns": int(pulses[slowest]) * cycle_ns, "slowest_ratio": float(grid[slowest]),
                         "last_step_lsb": float(last.max() / spec.lsb)})
        total = sum(phase_one + halving + count_ns + row["time_ns"] for row in rows)
        found[corner] = {"steps": rows, "phase_one_ns": phase_one, "halving_ns": halving, "passive_ns": count_ns,
                         "total_ns": total}
    return found


def passive_settling(tau_s2_ns, vr, tolerance):
    """Time (ns) for the passive share of a step to settle within tolerance: Cin, Crb and
    Cix in series through S2 and its partner, tau = 2 R_S2 C / 3 on equal plates, from the
    whole of Vi + Vr (at most 3 Vr) across the loop."""
    _positive(tau_s2_ns=tau_s2_ns, vr=vr, tolerance=tolerance)
    return 2 * tau_s2_ns / 3 * math.log(max(3 * vr / tolerance, 1.0))


def _value(row, key):
    value = row.get(key) if isinstance(row, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DischargeError(f"discharge: a step row has no {key}: {row!r}")
    return value


def check_last_step(table, limit_lsb=LAST_STEP_LSB):
    """The steps whose last step exceeds limit_lsb; a row without a figure fails."""
    _positive(limit_lsb=limit_lsb)
    if not table:
        raise DischargeError("discharge: no steps to check")
    return [row["step"] for row in table if abs(_value(row, "last_step_lsb")) > limit_lsb]


def longest(steps):
    """The step of the longest phase two, the first of equals."""
    if not steps:
        raise DischargeError("discharge: no steps to compare")
    return max(steps, key=lambda row: (_value(row, "time_ns"), -row["step"]))["step"]


# ------------------------------------------------------------------------------
# Power and wake-up
# ------------------------------------------------------------------------------
def power(spec, cycles, cycle_energy_fj, static_ua):
    """Analog power (uW) over one period: the loop cycles of the slowest conversion, the
    comparator's static current and the fixed lines."""
    _positive(cycles=cycles, cycle_energy_fj=cycle_energy_fj, static_ua=static_ua)
    period_s = (spec.sample_ns + spec.conversion_ns) * 1e-9
    lines = {"loop_uw":       cycles * cycle_energy_fj * 1e-15 / period_s * 1e6,
             "static_uw":     static_ua * spec.vdd,
             "gate_drive_uw": GATE_DRIVE_UW,
             "capacitor_uw":  CAPACITOR_UW,
             "margin_uw":     MARGIN_UW}
    return lines | {"total_uw": sum(lines.values())}


def cycle_energy(spec, static_ua):
    """Energy (fJ) of one loop cycle without the comparator's static current: the loop
    bench's measured cycle less the sizer's static current over its mean length."""
    measured, length = spec.loop_cells["cycle_energy_fj"], spec.loop_cells["cycle_ns"]
    _positive(cycle_energy_fj=measured, cycle_ns=length, static_ua=static_ua)
    energy = measured - static_ua * spec.vdd * length
    if energy <= 0:
        raise DischargeError(f"discharge: the comparator's static current over a {length:g} ns cycle exceeds "
                             f"the cycle's {measured:g} fJ")
    return energy


def wake_up(boost_ns, trim_ns):
    """Time (ns) from enable to the first sample: the boosters' start-up toggles, then the trim search."""
    _positive(boost_ns=boost_ns, trim_ns=trim_ns)
    return {"boost_ns": boost_ns, "trim_ns": trim_ns, "total_ns": boost_ns + trim_ns}


# ------------------------------------------------------------------------------
# Sizing table
# ------------------------------------------------------------------------------
def _loop_figure(table, section, key):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise DischargeError(f"sizing: [{section}] has no {key}")
    return value


def table(spec, sizing, array, wake):
    """[prediction.discharge] from the sizing's [loop] and [prediction.loop]. The steps
    run on the loop design's ideal array, and the least Vi/Vr that stops on array
    (the extracted one) is given beside them."""
    if spec.loop_cells is None:
        raise DischargeError("specification: no [loop_cells] cycle_energy_fj for the power estimate")
    chosen, predicted = sizing.get("loop"), sizing.get("prediction", {}).get("loop")
    on_ns = _loop_figure(chosen, "loop", "on_ns")
    strength = _loop_figure(chosen, "loop", "strength")
    threshold = _loop_figure(chosen, "loop", "threshold")
    cycle_ns = _loop_figure(chosen, "loop", "cycle_ns")
    capacitance = spec.unit_pf * 1e-12
    written = {"on_ns": on_ns}

    # the three laws at every corner
    for process in ("tt", "ff", "ss"):
        for temp in (spec.cold, 27.0, spec.hot):
            name = corner_name((process, temp))
            r_s2 = _loop_figure(predicted, "prediction.loop", f"tau_s2_{name}_ns") * 1e-9 / capacitance
            r_s6 = _loop_figure(predicted, "prediction.loop", f"tau_s6_{name}_ns") * 1e-9 / capacitance
            written[f"fraction_eq13_{name}"] = rounded(fraction(on_ns, r_s2, r_s6, capacitance, capacitance))
            written[f"fraction_eq15_{name}"] = rounded(fraction_eq15(on_ns, r_s2, r_s6, capacitance, capacitance))
            written[f"fraction_settled_{name}"] = rounded(fraction_settled(on_ns, r_s6, capacitance, capacitance,
                                                                           capacitance))

    # steps at the slow corners
    corners = [("ss", spec.cold), ("ss", spec.hot)]
    designed = {corner: _loop_figure(predicted, "prediction.loop", f"fraction_{corner_name(corner)}")
                for corner in corners}
    steps = budget(spec, designed, strength, int(threshold), cycle_ns)
    timeouts = chosen.get("timeouts")
    if not isinstance(timeouts, list) or len(timeouts) != STEPS:
        raise DischargeError(f"sizing: [loop] timeouts must hold {STEPS} counts")
    first = steps[corners[0]]
    written |= {"grid_points": GRID, "extracted_stop_ratio": rounded(stop_ratio(array), 6),
                "phase_one_ns": rounded(first["phase_one_ns"]), "halving_ns": rounded(first["halving_ns"]),
                "passive_ns": rounded(first["passive_ns"])}
    for corner in corners:
        name, rows = corner_name(corner), steps[corner]["steps"]
        for row in rows:
            written[f"step{row['step']}_pulses_{name}"] = row["pulses"]
            written[f"step{row['step']}_time_{name}_ns"] = rounded(row["time_ns"])
            written[f"step{row['step']}_last_step_{name}_lsb"] = rounded(row["last_step_lsb"])
        written[f"total_{name}_ns"] = rounded(steps[corner]["total_ns"])
        tau_s2 = _loop_figure(predicted, "prediction.loop", f"tau_s2_{name}_ns")
        settling = [passive_settling(tau_s2, row["vr_v"], spec.tolerance) for row in rows]
        for row, settle in zip(rows, settling):
            written[f"step{row['step']}_passive_{name}_ns"] = rounded(settle)
        written[f"passive_short_{name}"] = [row["step"] for row, settle in zip(rows, settling)
                                             if settle > steps[corner]["passive_ns"]]
        written[f"longest_step_{name}"] = longest(rows)
        written[f"last_step_over_{name}"] = check_last_step(rows)
        written[f"timeout_short_{name}"] = [row["step"] for row, limit in zip(rows, timeouts)
                                             if row["pulses"] > limit]
    written |= {"time_limit_ns": spec.conversion_ns, "last_step_limit_lsb": LAST_STEP_LSB}

    # power and wake-up
    cycles = int(_loop_figure(predicted, "prediction.loop", "decisions_tt_27"))
    static_ua = _loop_figure(chosen, "loop", "static_ua")
    energy = cycle_energy(spec, static_ua)
    lines = power(spec, cycles, energy, static_ua)
    start = wake_up(*wake)
    written |= {
        "power_cycles_tt_27":     cycles,
        "power_cycle_energy_fj":  rounded(energy),
        "power_loop_uw":          rounded(lines["loop_uw"]),
        "power_static_uw":        rounded(lines["static_uw"]),
        "power_gate_drive_uw":    lines["gate_drive_uw"],
        "power_capacitor_uw":     lines["capacitor_uw"],
        "power_margin_uw":        lines["margin_uw"],
        "power_uw":               rounded(lines["total_uw"]),
        "power_limit_uw":         spec.loop["power_uw"],
        "wake_boost_ns":          rounded(start["boost_ns"]),
        "wake_trim_ns":           rounded(start["trim_ns"]),
        "wake_ns":                rounded(start["total_ns"]),
    }
    return written


def summary(spec, written):
    """The size command's lines on phase two, power and wake-up."""
    cold, hot = corner_name(("ss", spec.cold)), corner_name(("ss", spec.hot))
    step = written[f"longest_step_{cold}"]
    last = max(range(1, STEPS + 1), key=lambda index: written[f"step{index}_last_step_{cold}_lsb"])
    over = written[f"last_step_over_{cold}"]
    return [
        f"size: phase two at ss {spec.cold:g} C up to {written[f'step{step}_pulses_{cold}']} pulses "
        f"({written[f'step{step}_time_{cold}_ns']:g} ns) at step {step}, last step up to "
        f"{written[f'step{last}_last_step_{cold}_lsb']:g} LSB at step {last}, "
        f"{len(over)} of {STEPS} steps past {written['last_step_limit_lsb']:g} LSB; eight steps "
        f"{written[f'total_{cold}_ns']:g} ns ({written[f'total_{hot}_ns']:g} ns at ss {spec.hot:g} C) of "
        f"{written['time_limit_ns']:g}; a pulse takes {written['fraction_settled_tt_27']:g} settled "
        f"({written['fraction_eq13_tt_27']:g} by eq. 13, {written['fraction_eq15_tt_27']:g} by eq. 15) at tt 27 C",
        f"size: analog power {written['power_uw']:g} uW of {written['power_limit_uw']:g} "
        f"({written['power_cycles_tt_27']} cycles of {written['power_cycle_energy_fj']:g} fJ, static "
        f"{written['power_static_uw']:g} uW, fixed lines {GATE_DRIVE_UW + CAPACITOR_UW + MARGIN_UW:g} uW); "
        f"wake-up {written['wake_ns']:g} ns (boosters {written['wake_boost_ns']:g} ns, trim search "
        f"{written['wake_trim_ns']:g} ns)",
    ]
