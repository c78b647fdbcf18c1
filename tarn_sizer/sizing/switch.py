# ==============================================================================
# switch.py    S0 and S1 from settling and off-state leakage
# ==============================================================================
"""Holding switches sized at both ends of the corner range: settling at ss and the
coldest temperature with the wcs capacitors and the low end of the supply, off-state
leakage at ff and the hottest temperature with the bcs capacitors, and the charge
injected on opening. The halving follows "Versatile DAC-less successive approximation
ADC architecture for medium speed data acquisition", Section 4.2 (eqs. 9 and 10); the
switch current and gate charge come from the gm/ID tables."""

import numpy as np

from . import boost, capacitor, equations

# capacitor corners of cornerCAP.lib: cap_carea of cap_wcs and cap_bcs
CAP_SCALE   = {"wcs": 1.1, "bcs": 0.9}
DROOP_SPAN  = 0.1
POINTS      = 400
CAP_STEP_UM = 0.1
HV          = "sg13_hv_nmos"
NMOS, PMOS  = "sg13_lv_nmos", "sg13_lv_pmos"
KINDS       = ("lv_gate", "lv_boosted", "hv_boosted")

# drawn pitch beside each gate (contact and two contact-to-gate gaps), and the
# Metal5 margin of a MIM plate, for the area estimate
GATE_PITCH_UM = 0.54
MIM_MARGIN_UM = 0.6


def corner_capacitance(side_um, cap):
    """cap_cmim of a square side at a capacitor corner; the edge term does not scale."""
    area = capacitor.AREA_F_PER_UM2 * side_um ** 2
    return area * CAP_SCALE.get(cap, 1.0) + 4 * capacitor.EDGE_F_PER_UM * side_um


# ------------------------------------------------------------------------------
# Switch current from the tables
# ------------------------------------------------------------------------------
class Gate:
    """A low-voltage transmission gate, each device of its own length, its gates on
    the phase (0 or vdd)."""

    def __init__(self, nmos, pmos, nmos_fingers, pmos_fingers, finger_um, nmos_l_um, pmos_l_um, vdd):
        self.nmos, self.pmos = nmos, pmos
        self.nmos_fingers, self.pmos_fingers = nmos_fingers, pmos_fingers
        self.finger, self.nmos_l, self.pmos_l, self.vdd = finger_um, nmos_l_um, pmos_l_um, vdd

    def on_current(self, high, low):
        """Current from the node at high volts to the node at low volts, both gates on."""
        high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
        difference = high - low
        nmos = self.nmos.values("id", self.nmos_l, self.finger, self.vdd - low, difference, low)
        # at the low end of the supply a full-scale input lies above the well; the
        # 60 mV of forward bias is taken as none
        pmos = self.pmos.values("id", self.pmos_l, self.finger, high, difference, np.maximum(self.vdd - high, 0.0))
        return self.nmos_fingers * nmos + self.pmos_fingers * pmos

    def off_current(self, high, low):
        """Current from high to low with the nmos gate at ground and the pmos gate at the
        supply. The source of the nmos is the low side and that of the pmos the high side,
        so either gate is reverse biased by as much as its source lies off its rail."""
        high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
        difference = high - low
        nmos = self.nmos.values("id", self.nmos_l, self.finger, -low, difference, low)
        pmos = self.pmos.values("id", self.pmos_l, self.finger, high - self.vdd, difference, self.vdd - high)
        return self.nmos_fingers * nmos + self.pmos_fingers * pmos


class Boosted:
    """An nmos switch whose gate a booster lifts to level when on and holds at ground
    when off; its body is at ground."""

    def __init__(self, lookup, fingers, finger_um, l_um, level):
        self.lookup, self.fingers, self.finger, self.length, self.level = lookup, fingers, finger_um, l_um, level

    def on_current(self, high, low):
        high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
        return self.fingers * self.lookup.values("id", self.length, self.finger, self.level - low, high - low, low)

    def off_current(self, high, low):
        high, low = np.asarray(high, dtype=float), np.asarray(low, dtype=float)
        return self.fingers * self.lookup.values("id", self.length, self.finger, -low, high - low, low)


def halving_times(gate, spec, cra, crb):
    """Settling time of each of the halvings, Vr0 = vref down to the last."""
    times = []
    for step in range(int(spec.bits)):
        vr = spec.vref / 2 ** step
        start, end = equations.halving_span(vr, cra, crb, spec.tolerance)
        grid = np.geomspace(end * 0.99, start, POINTS)
        high, low = equations.halving_nodes(grid, vr, cra, crb)
        currents = np.asarray(gate.on_current(high, low), dtype=float)
        if np.any(currents <= 0):
            raise ValueError("the switch conducts no current over part of the halving")

        def current(difference, grid=grid, currents=currents):
            return float(np.exp(np.interp(np.log(difference), np.log(grid), np.log(currents))))

        times.append(equations.halving_time(current, vr, cra, crb, spec.tolerance))
    return times


def sampling_time(gate, spec, cin, rising):
    """Time for Cin to follow a full-scale input step to within tolerance.

    The input is a stiff source; the difference across the switch falls as I/Cin."""
    swing, tolerance = spec.input_max - spec.input_min, spec.tolerance
    differences = np.geomspace(tolerance, swing, POINTS)
    if rising:
        high, low = np.full(POINTS, spec.input_max), spec.input_max - differences
    else:
        high, low = spec.input_min + differences, np.full(POINTS, spec.input_min)
    currents = np.asarray(gate.on_current(high, low), dtype=float)
    if np.any(currents <= 0):
        raise ValueError("the sampling switch conducts no current over part of the range")
    # dt = Cin d(difference) / I, integrated over log(difference)
    return float(np.trapezoid(cin * differences / currents, np.log(differences)))


def hold_levels(name, spec):
    """Held and far-side levels of the widest holds, both ways: S0 holds either end of
    the input range against an input at the other; S1 holds Vr/2 on Cra while Crb is
    emptied, or an empty node against Vr/2."""
    if name == "s0":
        return [(spec.input_max, spec.input_min), (spec.input_min, spec.input_max)]
    return [(spec.vref / 2, 0.0), (0.0, spec.vref / 2)]


def hold_droop_lsb(gate, spec, capacitance, held, far):
    """Change of the held node over the conversion, in LSB, towards the far side.

    The node is stepped towards the far side and the time to each level summed as
    C dV / I(V), because the leakage changes as the held node moves."""
    if held == far:
        raise ValueError("a hold needs the far side away from the held level")
    sign = 1.0 if far > held else -1.0
    levels = held + sign * np.linspace(0.0, min(DROOP_SPAN, abs(held - far) / 2), 2001)
    currents = np.asarray(gate.off_current(np.maximum(levels, far), np.minimum(levels, far)), dtype=float)
    if np.any(currents <= 0):
        raise ValueError("the off current must be positive over the hold")
    times = np.concatenate([[0.0], np.cumsum(capacitance * np.abs(np.diff(levels)) / (currents[1:] + currents[:-1]) * 2)])
    if times[-1] < spec.hold_s:
        raise ValueError(f"the held node moves more than {abs(levels[-1] - levels[0]):g} V over the hold")
    return float(abs(np.interp(spec.hold_s, times, levels) - held)) / spec.lsb


def worst(values):
    """Index and value of the greatest."""
    values = list(values)
    if not values:
        raise ValueError("no values to pick the worst of")
    index = max(range(len(values)), key=lambda position: values[position])
    return index, values[index]


def least(records, key):
    """Index and record of the least key."""
    records = list(records)
    if not records:
        raise ValueError("no records to pick the least of")
    index = min(range(len(records)), key=lambda position: records[position][key])
    return index, records[index]


# ------------------------------------------------------------------------------
# Corners and figures common to every candidate
# ------------------------------------------------------------------------------
class Setting:
    """Lookups at the two ends of the corner range, and the capacitances held there."""

    def __init__(self, spec, side_um, lookups):
        self.spec = spec
        self.cold = lambda device: lookups[(device, "ss", spec.cold)]
        self.hot  = lambda device: lookups[(device, "ff", spec.hot)]
        self.slow = corner_capacitance(side_um, "wcs")
        self.fast = corner_capacitance(side_um, "bcs")


def budget(name, spec):
    return spec.sample_s if name == "s0" else spec.halving_s


def allowed(name, spec):
    """Settling time that the sizer designs to, inside the budget by the margin."""
    return budget(name, spec) * spec.settle_margin


def settle_time(name, gate, setting):
    spec = setting.spec
    if name == "s0":
        return worst([sampling_time(gate, spec, setting.slow, rising) for rising in (True, False)])[1]
    return worst(halving_times(gate, spec, setting.slow, setting.slow))[1]


def droops(name, gate, setting):
    return [hold_droop_lsb(gate, setting.spec, setting.fast, held, far) for held, far in hold_levels(name, setting.spec)]


def held_range(name, spec):
    low, high = (spec.input_min, spec.input_max) if name == "s0" else (0.0, spec.vref / 2)
    return np.linspace(low, high, 7)


def mos_area(fingers, w_um, l_um):
    return fingers * w_um * (l_um + GATE_PITCH_UM)


def dummy_sides(name, spec):
    return len(spec.dummies_on[name])


# ------------------------------------------------------------------------------
# Low-voltage transmission gate
# ------------------------------------------------------------------------------
def tg_injection(name, lookups, spec, nmos, pmos, nmos_l, pmos_l, capacitance):
    """Largest step of a held node on opening, in LSB, with the dummies of the switch."""
    nmos_lookup, pmos_lookup = lookups(NMOS), lookups(PMOS)
    finger, dummy, vdd = spec.finger_um, spec.finger_um * spec.dummy_ratios[name], spec.vdd
    steps = []
    for level in held_range(name, spec):
        switch = (gate_charge_n(nmos_lookup, nmos, finger, nmos_l, vdd - level, -level, level)
                  + gate_charge_p(pmos_lookup, pmos, finger, pmos_l, level, level - vdd, vdd - level)) / 2
        dummies = (gate_charge_n(nmos_lookup, nmos, dummy, nmos_l, -level, vdd - level, level)
                   + gate_charge_p(pmos_lookup, pmos, dummy, pmos_l, level - vdd, level, vdd - level))
        steps.append((switch + dummies) / capacitance / spec.lsb)
    return max(steps, key=abs)


def gate_charge_n(lookup, fingers, w_um, l_um, vgs_from, vgs_to, vsb):
    return boost.gate_charge(lookup, fingers, w_um, l_um, vgs_from, vgs_to, vsb)


def gate_charge_p(lookup, fingers, w_um, l_um, vsg_from, vsg_to, vbs):
    """Charge into a pmos gate as its source-gate voltage moves; the table holds
    magnitudes, so the gate's own charge has the other sign."""
    return -boost.gate_charge(lookup, fingers, w_um, l_um, vsg_from, vsg_to, vbs)


def lv_gate(name, spec, setting):
    """The transmission gate at every pair of lengths, each with its fewest fingers that
    settle; the one of least droop is recorded."""
    best = None
    for nmos_l in spec.lv_lengths:
        for pmos_l in spec.lv_lengths:
            for count in range(1, spec.max_fingers + 1):
                pmos = max(1, int(round(count * spec.pmos_ratio)))
                gate = Gate(setting.cold(NMOS), setting.cold(PMOS), count, pmos, spec.finger_um, nmos_l, pmos_l,
                            spec.vdd_min)
                time = settle_time(name, gate, setting)
                if time <= allowed(name, spec):
                    break
            else:
                continue
            hot = Gate(setting.hot(NMOS), setting.hot(PMOS), count, pmos, spec.finger_um, nmos_l, pmos_l, spec.vdd)
            droop = worst(droops(name, hot, setting))[1]
            if best is None or droop < best["droop_lsb"]:
                nominal = Gate(setting.cold(NMOS), setting.cold(PMOS), count, pmos, spec.finger_um, nmos_l, pmos_l,
                               spec.vdd)
                area = (mos_area(count, spec.finger_um, nmos_l) + mos_area(pmos, spec.finger_um, pmos_l)) \
                    * (1 + spec.dummy_ratios[name] * dummy_sides(name, spec))
                best = {"nmos_l_um": nmos_l, "pmos_l_um": pmos_l, "nmos_fingers": count, "pmos_fingers": pmos,
                        "settle_ns": time * 1e9, "settle_nominal_ns": settle_time(name, nominal, setting) * 1e9,
                        "droop_lsb": droop,
                        "injection_lsb": tg_injection(name, setting.hot, spec, count, pmos, nmos_l, pmos_l,
                                                      setting.fast),
                        "area_um2": area, "oxide": "ok"}
    if best is None:
        return {"oxide": "ok", "fails": f"no gate of up to {spec.max_fingers} fingers settles"}
    return best


# ------------------------------------------------------------------------------
# Boosted switches
# ------------------------------------------------------------------------------
def gate_load(spec, lookup, fingers, w_um, l_um):
    """Capacitance on a boosted gate: the devices' gates in inversion and the booster's
    own devices and wiring."""
    cgg = float(lookup("cgg", l_um, w_um, spec.vdd, 0.001, 0.0)) + overlap(spec, w_um)
    return fingers * cgg + gate_parasitic(spec)


def overlap(spec, w_um):
    """Overlap capacitance of one thick-oxide finger that the tables' cgg leaves out."""
    return spec.boost["gate_overlap_ff_per_um"] * w_um * 1e-15


def top_parasitic(spec):
    """Capacitance of a booster's top plate to fixed nodes, beside its capacitor and gate."""
    return (spec.boost["top_devices_ff"] + spec.boost["top_wiring_ff"]) * 1e-15


def gate_parasitic(spec):
    """Capacitance of a boosted gate beside the gates of the devices it drives."""
    return (spec.boost["gate_devices_ff"] + spec.boost["gate_wiring_ff"]) * 1e-15


def channel_level(name, spec):
    """Level of the channel under a boosted gate where its settling ends: Vr/2 after the
    first halving (S1), the middle of the input range (S0)."""
    return spec.vref / 2 if name == "s1" else (spec.input_min + spec.input_max) / 2


def hv_levels(name, spec, lookup, fingers, side_um, cap, vdd):
    """Switch gate level, dummy gate level, and the step by which the switch gate falls
    at once when its bottom plate drops, for the booster at a capacitor corner. The
    levels follow from the charge of the devices' gates over their swing, the channel
    at the level where the switch's settling ends."""
    cb = corner_capacitance(side_um, cap)
    top, extra, channel = top_parasitic(spec), gate_parasitic(spec), channel_level(name, spec)
    finger, dummy = spec.finger_um, spec.finger_um * spec.dummy_ratios[name]

    def charge(count, width):
        return lambda volts: count * (boost.gate_charge(lookup, 1, width, spec.hv_l_um, -channel, volts - channel,
                                                        channel) + overlap(spec, width) * volts)

    gate = boost.charged_level(vdd, cb, top, extra, charge(fingers, finger))
    dummy_level = boost.charged_level(vdd, cb, top, extra, charge(fingers * dummy_sides(name, spec), dummy))
    load = gate_load(spec, lookup, fingers, finger, spec.hv_l_um)
    return gate, dummy_level, vdd * cb / (cb + top + load)


def halving_at(spec, lookup, fingers, side_um, capacitance, cap, vdd):
    """S1's predicted halving settling time (s) and gate level (V) at one corner: the
    booster's level at that capacitor corner and supply, Cra and Crb of capacitance
    each, and the booster's delay."""
    gate = hv_levels("s1", spec, lookup, fingers, side_um, cap, vdd)[0]
    switch = Boosted(lookup, fingers, spec.finger_um, spec.hv_l_um, gate)
    time = worst(halving_times(switch, spec, capacitance, capacitance))[1] + spec.boost["delay_ns"] * 1e-9
    return time, gate


def hv_injection_steps(name, spec, lookup, fingers, gate, dummy_level, drop, capacitance):
    """Step of a held node on opening, in LSB, at each level of its range.

    The drop of the bottom plate takes the switch gate down by drop at once, and that
    part of the channel charge splits evenly between the two sides. The rest of the
    fall is slow, through the pull-down. While the switch still conducts, a stiff far
    side (the input, at S0) takes back whatever reaches the held node, so only the part
    below threshold splits; between two floating nodes (S1) it splits evenly. The
    dummies on the node take their whole channel charge as their gate rises."""
    finger, dummy, length = spec.finger_um, spec.finger_um * spec.dummy_ratios[name], spec.hv_l_um
    stiff = name == "s0"
    steps = []
    for level in held_range(name, spec):
        after = gate - drop - level
        fast = boost.gate_charge(lookup, fingers, finger, length, gate - level, after, level)
        if stiff:
            threshold = float(lookup("vth", length, finger, spec.vdd, 0.001, level))
            slow = boost.gate_charge(lookup, fingers, finger, length, min(after, threshold), -level, level)
        else:
            slow = boost.gate_charge(lookup, fingers, finger, length, after, -level, level)
        dummies = boost.gate_charge(lookup, fingers, dummy, length, -level, dummy_level - level, level)
        steps.append(((fast + slow) / 2 + dummies) / capacitance / spec.lsb)
    return steps


def hv_injection(name, spec, lookup, fingers, gate, dummy_level, drop, capacitance):
    """Largest step of a held node on opening, in LSB."""
    return max(hv_injection_steps(name, spec, lookup, fingers, gate, dummy_level, drop, capacitance), key=abs)


def booster_area(spec, side_um):
    b = spec.boost
    devices = (mos_area(1, b["charge_w_um"], b["hv_l_um"]) + mos_area(1, b["pass_w_um"], b["hv_l_um"])
               + mos_area(1, b["pull_w_um"], b["hv_l_um"])
               + sum(mos_area(1, b[key], b["lv_l_um"]) for key in ("first_nmos_um", "first_pmos_um",
                                                                   "second_nmos_um", "second_pmos_um")))
    return 2 * ((side_um + 2 * MIM_MARGIN_UM) ** 2 + devices)


def least_side(spec, settles):
    """Least capacitor side on the search grid for which settles(side) holds, or None."""
    low, high = spec.boost["cap_min_um"], spec.boost["cap_max_um"]
    if not settles(high):
        return None
    if settles(low):
        return low
    steps = int(round((high - low) / CAP_STEP_UM))
    lower, upper = 0, steps
    while upper - lower > 1:
        middle = (lower + upper) // 2
        if settles(round(low + middle * CAP_STEP_UM, 3)):
            upper = middle
        else:
            lower = middle
    return round(low + upper * CAP_STEP_UM, 3)


def hv_boosted(name, spec, setting):
    """The thick-oxide switch on its booster: for each finger count the least capacitor
    that settles at the low end of the supply; the least area that meets settling,
    droop and injection is recorded, or else the least area that settles."""
    cold, hot = setting.cold(HV), setting.hot(HV)
    delay = spec.boost["delay_ns"] * 1e-9
    found = []
    for count in range(1, spec.max_fingers + 1):

        # sized with the gate level short by the margin, for parasitics beyond those assumed
        def settles(side, count=count):
            gate = hv_levels(name, spec, cold, count, side, "wcs", spec.vdd_min)[0] - spec.boost["level_margin_v"]
            return settle_time(name, Boosted(cold, count, spec.finger_um, spec.hv_l_um, gate), setting) + delay \
                <= allowed(name, spec)

        side = least_side(spec, settles)
        if side is None:
            continue
        area = (mos_area(count, spec.finger_um, spec.hv_l_um) * (1 + spec.dummy_ratios[name] * dummy_sides(name, spec))
                + booster_area(spec, side))
        low_gate, _, _ = hv_levels(name, spec, cold, count, side, "wcs", spec.vdd_min)
        gate, dummy_level, drop = hv_levels(name, spec, cold, count, side, "wcs", spec.vdd)
        hot_gate, hot_dummy, hot_drop = hv_levels(name, spec, hot, count, side, "bcs", spec.vdd)
        record = {
            "fingers":            count,
            "cap_side_um":        side,
            "gate_v":             gate,
            "gate_low_supply_v":  low_gate,
            "dummy_gate_v":       dummy_level,
            "settle_ns":          (settle_time(name, Boosted(cold, count, spec.finger_um, spec.hv_l_um, low_gate),
                                               setting) + delay) * 1e9,
            "settle_nominal_ns":  (settle_time(name, Boosted(cold, count, spec.finger_um, spec.hv_l_um, gate),
                                               setting) + delay) * 1e9,
            "droop_lsb":          worst(droops(name, Boosted(hot, count, spec.finger_um, spec.hv_l_um, 0.0),
                                               setting))[1],
            "injection_cold_lsb": hv_injection(name, spec, cold, count, gate, dummy_level, drop, setting.slow),
            "injection_hot_lsb":  hv_injection(name, spec, hot, count, hot_gate, hot_dummy, hot_drop, setting.fast),
            "area_um2":           area,
        }
        record["injection_lsb"] = max(record["injection_cold_lsb"], record["injection_hot_lsb"], key=abs)
        ends = hv_injection_steps(name, spec, cold, count, gate, dummy_level, drop, setting.slow)
        record["injection_cold_low_lsb"], record["injection_cold_high_lsb"] = ends[0], ends[-1]
        found.append(record)
    if not found:
        return {"fails": f"no switch of up to {spec.max_fingers} fingers settles with a capacitor of up to "
                         f"{spec.boost['cap_max_um']:g} um"}
    meeting = [record for record in found if misses(record, spec) == "nothing"]
    return least(meeting or found, "area_um2")[1]


def misses(record, spec):
    """'nothing', or the figures that a candidate misses."""
    if "fails" in record:
        return record["fails"]
    missed = []
    if record.get("oxide", "ok") != "ok":
        missed.append("oxide")
    for key, limit in (("droop_lsb", spec.leakage_lsb), ("injection_lsb", spec.injection_lsb)):
        if abs(record[key]) > limit:
            missed.append(key.removesuffix("_lsb"))
    return "nothing" if not missed else " ".join(missed)
