# ==============================================================================
# switch.py    own transients of the S0 and S1 sizing
# ==============================================================================
from pathlib import Path

from .. import decks, runner
from ..kit import Corner
from ..sizing.switch import hold_levels, worst
from .waveform import settle_from

STEP_PS = 5.0


def cold_corner(spec):
    return Corner("ss", "ss", spec.vdd, spec.cold, cap="wcs")


def hot_corner(spec):
    return Corner("ff", "ff", spec.vdd, spec.hot, cap="bcs")


def halving_deck(kit, spec, side_um, nmos, pmos, vr, corner=None):
    """Cra at vr shares through S1 with an empty Crb; ss and the coldest temperature by default."""
    corner = corner or cold_corner(spec)
    return decks.render("switch_halving", models=kit.model_lines(corner), temp=corner.temp, vdd=corner.vdd,
                        vr=vr, side_um=side_um, nmos=nmos, pmos=pmos, finger_um=spec.finger_um,
                        l_um=spec.switch_l_um, step_ps=STEP_PS, stop_ns=4 * spec.halving_s * 1e9)


def sampling_deck(kit, spec, side_um, nmos, pmos, rising, corner=None):
    """Cin follows a full-scale input step through S0; ss and the coldest temperature by default."""
    corner = corner or cold_corner(spec)
    start, end = (spec.input_min, spec.input_max) if rising else (spec.input_max, spec.input_min)
    return decks.render("switch_sampling", models=kit.model_lines(corner), temp=corner.temp, vdd=corner.vdd,
                        start=start, end=end, side_um=side_um, nmos=nmos, pmos=pmos, finger_um=spec.finger_um,
                        l_um=spec.switch_l_um, step_ps=4 * STEP_PS, stop_ns=4 * spec.sample_s * 1e9)


def hold_deck(kit, spec, side_um, nmos, pmos, held, far, corner=None):
    """A held node against the far side through the open switch; ff and the hottest
    temperature by default."""
    corner = corner or hot_corner(spec)
    return decks.render("switch_hold", models=kit.model_lines(corner), temp=corner.temp, vdd=corner.vdd,
                        held=held, far=far, side_um=side_um, nmos=nmos, pmos=pmos, finger_um=spec.finger_um,
                        l_um=spec.switch_l_um, hold_ns=spec.hold_s * 1e9, lsb=spec.lsb)


def benches(kit, spec, side_um, chosen, folder):
    """Each sizing figure against its own transient: S1 halvings, S0 steps both ways, and
    the hold droop of each switch."""
    folder = Path(folder)
    jobs, names = [], []
    s0, s1 = chosen["s0"], chosen["s1"]
    for step in range(int(spec.bits)):
        vr = spec.vref / 2 ** step
        jobs.append((halving_deck(kit, spec, side_um, s1["nmos_fingers"], s1["pmos_fingers"], vr),
                     folder / f"halving_{step}", ["done"]))
        names.append(("s1", "settle", step))
    for rising in (True, False):
        jobs.append((sampling_deck(kit, spec, side_um, s0["nmos_fingers"], s0["pmos_fingers"], rising),
                     folder / f"sampling_{'rise' if rising else 'fall'}", ["done"]))
        names.append(("s0", "settle", rising))
    for name in ("s0", "s1"):
        jobs.append((hold_deck(kit, spec, side_um, chosen[name]["nmos_fingers"], chosen[name]["pmos_fingers"],
                               *hold_levels(name, spec)),
                     folder / f"hold_{name}", ["droop_lsb"]))
        names.append((name, "droop", None))
    results = runner.run_many(kit, jobs)

    settles = {"s0": [], "s1": []}
    droops = {}
    for (name, kind, _), (_, work, _), values in zip(names, jobs, results):
        if kind == "settle":
            settles[name].append(settle_from(work / "settle.txt", 0.0, spec.tolerance))
        else:
            droops[name] = values["droop_lsb"]
    return {name: {"settle_ns": worst(settles[name])[1] * 1e9, "droop_lsb": droops[name]} for name in ("s0", "s1")}
