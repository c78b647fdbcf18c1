# ==============================================================================
# switch_sizing.py    S0 and S1 from settling and off-state leakage
# ==============================================================================
"""Transmission-gate switches sized at both ends of the corner range: settling at ss
and the coldest temperature with the wcs capacitors, and off-state leakage at ff and
the hottest temperature with the bcs capacitors. The halving follows "Versatile
DAC-less successive approximation ADC architecture for medium speed data acquisition",
Section 4.2 (eqs. 9 and 10); the switch current comes from the gm/ID tables."""

from pathlib import Path

import numpy as np

from . import capacitor_sizing, equations, prediction, runner, tables
from .kit import Corner

# capacitor corners of cornerCAP.lib: cap_carea of cap_wcs and cap_bcs
CAP_SCALE   = {"wcs": 1.1, "bcs": 0.9}
MAX_FINGERS = 64
STEP_PS     = 5.0
DROOP_SPAN  = 0.1


def read_targets(spec):
    """Timing, range and corner temperatures that the switches are sized to."""
    targets = {
        "bits":          capacitor_sizing.spec_number(spec, "converter", "bits"),
        "vref":          capacitor_sizing.spec_number(spec, "converter", "vref_v"),
        "vdd":           capacitor_sizing.spec_number(spec, "converter", "vdd_v"),
        "input_min":     capacitor_sizing.spec_number(spec, "converter", "input_min_v"),
        "input_max":     capacitor_sizing.spec_number(spec, "converter", "input_max_v"),
        "sample_ns":     capacitor_sizing.spec_number(spec, "converter", "sample_ns"),
        "conversion_ns": capacitor_sizing.spec_number(spec, "converter", "conversion_ns"),
        "clock_mhz":     capacitor_sizing.spec_number(spec, "converter", "fast_clock_mhz"),
        "cold":          capacitor_sizing.spec_number(spec, "converter", "temp_min_c"),
        "hot":           capacitor_sizing.spec_number(spec, "converter", "temp_max_c"),
        "counts":        capacitor_sizing.spec_number(spec, "budget", "phase_one_counts"),
        "halving_share": capacitor_sizing.spec_number(spec, "budget", "halving_share"),
        "settle_lsb":    capacitor_sizing.spec_number(spec, "budget", "settle_lsb"),
        "leakage_lsb":   capacitor_sizing.spec_number(spec, "budget", "dnl_leakage_lsb"),
        "l_um":          capacitor_sizing.spec_number(spec, "switch", "l_um"),
        "finger_um":     capacitor_sizing.spec_number(spec, "switch", "finger_um"),
        "pmos_ratio":    capacitor_sizing.spec_number(spec, "switch", "pmos_ratio"),
        "sample_share":  capacitor_sizing.spec_number(spec, "switch", "sample_share"),
    }
    for name in ("bits", "vref", "vdd", "sample_ns", "conversion_ns", "clock_mhz", "counts", "halving_share",
                 "settle_lsb", "leakage_lsb", "l_um", "finger_um", "pmos_ratio", "sample_share"):
        if targets[name] <= 0:
            raise ValueError(f"specification: {name} must be positive, not {targets[name]!r}")
    if targets["cold"] + capacitor_sizing.KELVIN <= 0:
        raise ValueError(f"specification: temp_min_c lies below absolute zero, {targets['cold']!r}")
    if targets["cold"] >= targets["hot"]:
        raise ValueError("specification: temp_min_c must lie below temp_max_c")
    if not targets["input_min"] < targets["input_max"] <= targets["vdd"]:
        raise ValueError("specification: the input range must lie within the supply")
    targets["lsb"]       = targets["vref"] / 2 ** targets["bits"]
    targets["tolerance"] = targets["settle_lsb"] * targets["lsb"]
    targets["halving_s"] = targets["counts"] / (targets["clock_mhz"] * 1e6) * targets["halving_share"]
    targets["sample_s"]  = targets["sample_ns"] * 1e-9 * targets["sample_share"]
    targets["hold_s"]    = targets["conversion_ns"] * 1e-9
    return targets


def corner_capacitance(side_um, cap):
    """cap_cmim of a square side at a capacitor corner; the edge term does not scale."""
    area = capacitor_sizing.AREA_F_PER_UM2 * side_um ** 2
    return area * CAP_SCALE.get(cap, 1.0) + 4 * capacitor_sizing.EDGE_F_PER_UM * side_um


# ------------------------------------------------------------------------------
# Switch current from the tables
# ------------------------------------------------------------------------------
class Gate:
    """A transmission gate of nmos and pmos fingers, its current read from the tables."""

    def __init__(self, nmos, pmos, nmos_fingers, pmos_fingers, finger_um, l_um, vdd):
        self.nmos, self.pmos = nmos, pmos
        self.nmos_fingers, self.pmos_fingers = nmos_fingers, pmos_fingers
        self.finger, self.length, self.vdd = finger_um, l_um, vdd

    def on_current(self, high, low):
        """Current from the node at high volts to the node at low volts, both gates on."""
        difference = high - low
        nmos = self.nmos("id", self.length, self.finger, self.vdd - low, difference, low)
        pmos = self.pmos("id", self.length, self.finger, high, difference, self.vdd - high)
        return self.nmos_fingers * nmos + self.pmos_fingers * pmos

    def off_current(self, high, low):
        """Current from high to low with the nmos gate at ground and the pmos gate at the
        supply. The source of the nmos is the low side and that of the pmos the high side,
        so either gate is reverse biased by as much as its source lies off its rail."""
        difference = high - low
        nmos = self.nmos("id", self.length, self.finger, -low, difference, low)
        pmos = self.pmos("id", self.length, self.finger, high - self.vdd, difference, self.vdd - high)
        return self.nmos_fingers * nmos + self.pmos_fingers * pmos


def halving_times(gate, targets, cra, crb):
    """Settling time of each of the halvings, Vr0 = vref down to the last."""
    times = []
    for step in range(int(targets["bits"])):
        vr = targets["vref"] / 2 ** step

        def current(difference, vr=vr):
            high, low = equations.halving_nodes(difference, vr, cra, crb)
            return gate.on_current(high, low)

        times.append(equations.halving_time(current, vr, cra, crb, targets["tolerance"]))
    return times


def sampling_time(gate, targets, cin, rising):
    """Time for Cin to follow a full-scale input step to within tolerance.

    The input is a stiff source; the difference across the switch falls as I/Cin."""
    swing, tolerance = targets["input_max"] - targets["input_min"], targets["tolerance"]
    differences = np.geomspace(tolerance, swing, 400)
    currents = []
    for difference in differences:
        if rising:
            high, low = targets["input_max"], targets["input_max"] - difference
        else:
            high, low = targets["input_min"] + difference, targets["input_min"]
        currents.append(gate.on_current(high, low))
    currents = np.array(currents)
    if np.any(currents <= 0):
        raise ValueError("the sampling switch conducts no current over part of the range")
    # dt = Cin d(difference) / I, integrated over log(difference)
    return float(np.trapezoid(cin * differences / currents, np.log(differences)))


def hold_levels(name, targets):
    """Held and far-side levels of the widest hold: S0 holds full scale against an input
    at the bottom of the range; S1 holds Vr/2 on Cra while Crb is emptied."""
    if name == "s0":
        return targets["input_max"], targets["input_min"]
    return targets["vref"] / 2, 0.0


def hold_droop_lsb(gate, targets, capacitance, held, far):
    """Fall of the held node over the conversion, in LSB.

    The node is stepped down and the time to each level summed as C dV / I(V), because
    the pmos turns further off as its source, the held node, falls below its gate."""
    levels = held - np.linspace(0.0, min(DROOP_SPAN, (held - far) / 2), 2001)
    currents = np.array([gate.off_current(level, far) for level in levels])
    if np.any(currents <= 0):
        raise ValueError("the off current must be positive over the hold")
    times = np.concatenate([[0.0], np.cumsum(capacitance * -np.diff(levels) / (currents[1:] + currents[:-1]) * 2)])
    if times[-1] < targets["hold_s"]:
        raise ValueError(f"the held node falls more than {levels[0] - levels[-1]:g} V over the hold")
    return float(held - np.interp(targets["hold_s"], times, levels)) / targets["lsb"]


def worst(values):
    """Index and value of the greatest."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


# ------------------------------------------------------------------------------
# Choice of fingers
# ------------------------------------------------------------------------------
def fingers(targets, settle, budget):
    """Least nmos finger count (pmos at the set ratio) whose settling time meets budget."""
    for count in range(1, MAX_FINGERS + 1):
        pmos = max(1, int(round(count * targets["pmos_ratio"])))
        time = settle(count, pmos)
        if time <= budget:
            return count, pmos, time
    raise ValueError(f"no switch of up to {MAX_FINGERS} fingers settles within {budget * 1e9:.3g} ns")


def size(targets, side_um, lookups):
    """S0 and S1 finger counts, with settling and droop from the tables beside them.

    lookups maps (device, process, temp) to a tables.Lookup."""
    cold = lambda device: lookups[(device, "ss", targets["cold"])]
    hot = lambda device: lookups[(device, "ff", targets["hot"])]
    slow, fast = corner_capacitance(side_um, "wcs"), corner_capacitance(side_um, "bcs")

    def gate(corner, nmos, pmos):
        return Gate(corner("sg13_lv_nmos"), corner("sg13_lv_pmos"), nmos, pmos, targets["finger_um"],
                    targets["l_um"], targets["vdd"])

    def halving(nmos, pmos):
        return worst(halving_times(gate(cold, nmos, pmos), targets, slow, slow))[1]

    def sampling(nmos, pmos):
        switch = gate(cold, nmos, pmos)
        return worst([sampling_time(switch, targets, slow, rising) for rising in (True, False)])[1]

    s0 = fingers(targets, sampling, targets["sample_s"])
    s1 = fingers(targets, halving, targets["halving_s"])
    result = {}
    for name, (nmos, pmos, time), budget in (("s0", s0, targets["sample_s"]), ("s1", s1, targets["halving_s"])):
        result[name] = {
            "nmos_fingers":        nmos,
            "pmos_fingers":        pmos,
            "settle_ns":           time * 1e9,
            "settle_budget_ns":    budget * 1e9,
            "droop_lsb":           hold_droop_lsb(gate(hot, nmos, pmos), targets, fast,
                                                  *hold_levels(name, targets)),
            "droop_budget_lsb":    targets["leakage_lsb"],
        }
    return result


# ------------------------------------------------------------------------------
# Own benches
# ------------------------------------------------------------------------------
def switch_lines(a, b, nmos, pmos, finger_um, l_um, on):
    gate, gate_b = ("vdd", "0") if on else ("0", "vdd")
    lines = [f"xn{index} {a} {gate} {b} 0 sg13_lv_nmos w={finger_um:g}u l={l_um:g}u ng=1" for index in range(nmos)]
    lines += [f"xp{index} {a} {gate_b} {b} vdd sg13_lv_pmos w={finger_um:g}u l={l_um:g}u ng=1"
              for index in range(pmos)]
    return lines


def bench_halving(kit, targets, side_um, nmos, pmos, vr):
    corner = Corner("ss", "ss", targets["vdd"], targets["cold"], cap="wcs")
    stop = 4 * targets["halving_s"] * 1e9
    return "\n".join([
        f"* halving of {vr:g} V through S1, ss {targets['cold']:g} C, cap_wcs",
        *kit.model_lines(corner), f".temp {targets['cold']:g}",
        f"vvdd vdd 0 {targets['vdd']:g}",
        f"xcra a 0 cap_cmim w={side_um:g}u l={side_um:g}u ic={vr:g}",
        f"xcrb b 0 cap_cmim w={side_um:g}u l={side_um:g}u ic=0",
        *switch_lines("a", "b", nmos, pmos, targets["finger_um"], targets["l_um"], True),
        ".control", f"tran {STEP_PS:g}p {stop:.6g}n uic", "linearize v(b)", "wrdata settle.txt v(b)",
        "echo \"tarn done = 1\"", ".endc", ".end", ""])


def bench_sampling(kit, targets, side_um, nmos, pmos, rising):
    corner = Corner("ss", "ss", targets["vdd"], targets["cold"], cap="wcs")
    start, end = (targets["input_min"], targets["input_max"]) if rising else (targets["input_max"], targets["input_min"])
    stop = 4 * targets["sample_s"] * 1e9
    return "\n".join([
        f"* sampling step {start:g} V to {end:g} V through S0, ss {targets['cold']:g} C, cap_wcs",
        *kit.model_lines(corner), f".temp {targets['cold']:g}",
        f"vvdd vdd 0 {targets['vdd']:g}", f"vvin in 0 {end:g}",
        f"xcin c 0 cap_cmim w={side_um:g}u l={side_um:g}u ic={start:g}",
        *switch_lines("in", "c", nmos, pmos, targets["finger_um"], targets["l_um"], True),
        ".control", f"tran {4 * STEP_PS:g}p {stop:.6g}n uic", "linearize v(c)", "wrdata settle.txt v(c)",
        "echo \"tarn done = 1\"", ".endc", ".end", ""])


def bench_hold(kit, targets, side_um, nmos, pmos, held, far):
    corner = Corner("ff", "ff", targets["vdd"], targets["hot"], cap="bcs")
    hold_ns = targets["hold_s"] * 1e9
    return "\n".join([
        f"* hold of {held:g} V against {far:g} V, ff {targets['hot']:g} C, cap_bcs",
        *kit.model_lines(corner), f".temp {targets['hot']:g}",
        f"vvdd vdd 0 {targets['vdd']:g}", f"vvfar far 0 {far:g}",
        f"xchold c 0 cap_cmim w={side_um:g}u l={side_um:g}u",
        *switch_lines("c", "far", nmos, pmos, targets["finger_um"], targets["l_um"], False),
        f".ic v(c)={held:g}",
        ".control", f"tran 1n {hold_ns:g}n",
        f"meas tran end find v(c) at={hold_ns:g}n",
        f"let droop = (v(c)[0] - end) / {targets['lsb']:.9g}",
        "echo \"tarn droop_lsb = $&droop\"", ".endc", ".end", ""])


def settle_from(path, start, tolerance):
    table = prediction.read_columns(path, 1)
    return prediction.settling_time(table[:, 0], table[:, 1], start, tolerance)[0]


def benches(kit, targets, side_um, chosen, folder):
    """Each sizing figure against its own transient: S1 halvings, S0 steps both ways, and
    the hold droop of each switch."""
    folder = Path(folder)
    jobs, names = [], []
    s0, s1 = chosen["s0"], chosen["s1"]
    for step in range(int(targets["bits"])):
        vr = targets["vref"] / 2 ** step
        jobs.append((bench_halving(kit, targets, side_um, s1["nmos_fingers"], s1["pmos_fingers"], vr),
                     folder / f"halving_{step}", ["done"]))
        names.append(("s1", "settle", step))
    for rising in (True, False):
        jobs.append((bench_sampling(kit, targets, side_um, s0["nmos_fingers"], s0["pmos_fingers"], rising),
                     folder / f"sampling_{'rise' if rising else 'fall'}", ["done"]))
        names.append(("s0", "settle", rising))
    for name in ("s0", "s1"):
        jobs.append((bench_hold(kit, targets, side_um, chosen[name]["nmos_fingers"], chosen[name]["pmos_fingers"],
                                *hold_levels(name, targets)),
                     folder / f"hold_{name}", ["droop_lsb"]))
        names.append((name, "droop", None))
    results = runner.run_many(kit, jobs)

    settles = {"s0": [], "s1": []}
    droops = {}
    for (name, kind, _), (_, work, _), values in zip(names, jobs, results):
        if kind == "settle":
            settles[name].append(settle_from(work / "settle.txt", 0.0, targets["tolerance"]))
        else:
            droops[name] = values["droop_lsb"]
    return {name: {"settle_ns": worst(settles[name])[1] * 1e9, "droop_lsb": droops[name]} for name in ("s0", "s1")}
