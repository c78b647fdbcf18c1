# ==============================================================================
# switch.py    S0 and S1 from settling and off-state leakage
# ==============================================================================
"""Transmission-gate switches sized at both ends of the corner range: settling at ss
and the coldest temperature with the wcs capacitors, and off-state leakage at ff and
the hottest temperature with the bcs capacitors. The halving follows "Versatile
DAC-less successive approximation ADC architecture for medium speed data acquisition",
Section 4.2 (eqs. 9 and 10); the switch current comes from the gm/ID tables."""

import numpy as np

from . import capacitor, equations

# capacitor corners of cornerCAP.lib: cap_carea of cap_wcs and cap_bcs
CAP_SCALE   = {"wcs": 1.1, "bcs": 0.9}
MAX_FINGERS = 64
DROOP_SPAN  = 0.1


def corner_capacitance(side_um, cap):
    """cap_cmim of a square side at a capacitor corner; the edge term does not scale."""
    area = capacitor.AREA_F_PER_UM2 * side_um ** 2
    return area * CAP_SCALE.get(cap, 1.0) + 4 * capacitor.EDGE_F_PER_UM * side_um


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


def halving_times(gate, spec, cra, crb):
    """Settling time of each of the halvings, Vr0 = vref down to the last."""
    times = []
    for step in range(int(spec.bits)):
        vr = spec.vref / 2 ** step

        def current(difference, vr=vr):
            high, low = equations.halving_nodes(difference, vr, cra, crb)
            return gate.on_current(high, low)

        times.append(equations.halving_time(current, vr, cra, crb, spec.tolerance))
    return times


def sampling_time(gate, spec, cin, rising):
    """Time for Cin to follow a full-scale input step to within tolerance.

    The input is a stiff source; the difference across the switch falls as I/Cin."""
    swing, tolerance = spec.input_max - spec.input_min, spec.tolerance
    differences = np.geomspace(tolerance, swing, 400)
    currents = []
    for difference in differences:
        if rising:
            high, low = spec.input_max, spec.input_max - difference
        else:
            high, low = spec.input_min + difference, spec.input_min
        currents.append(gate.on_current(high, low))
    currents = np.array(currents)
    if np.any(currents <= 0):
        raise ValueError("the sampling switch conducts no current over part of the range")
    # dt = Cin d(difference) / I, integrated over log(difference)
    return float(np.trapezoid(cin * differences / currents, np.log(differences)))


def hold_levels(name, spec):
    """Held and far-side levels of the widest hold: S0 holds full scale against an input
    at the bottom of the range; S1 holds Vr/2 on Cra while Crb is emptied."""
    if name == "s0":
        return spec.input_max, spec.input_min
    return spec.vref / 2, 0.0


def hold_droop_lsb(gate, spec, capacitance, held, far):
    """Fall of the held node over the conversion, in LSB.

    The node is stepped down and the time to each level summed as C dV / I(V), because
    the pmos turns further off as its source, the held node, falls below its gate."""
    levels = held - np.linspace(0.0, min(DROOP_SPAN, (held - far) / 2), 2001)
    currents = np.array([gate.off_current(level, far) for level in levels])
    if np.any(currents <= 0):
        raise ValueError("the off current must be positive over the hold")
    times = np.concatenate([[0.0], np.cumsum(capacitance * -np.diff(levels) / (currents[1:] + currents[:-1]) * 2)])
    if times[-1] < spec.hold_s:
        raise ValueError(f"the held node falls more than {levels[0] - levels[-1]:g} V over the hold")
    return float(held - np.interp(spec.hold_s, times, levels)) / spec.lsb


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
def fingers(spec, settle, budget):
    """Least nmos finger count (pmos at the set ratio) whose settling time meets budget."""
    for count in range(1, MAX_FINGERS + 1):
        pmos = max(1, int(round(count * spec.pmos_ratio)))
        time = settle(count, pmos)
        if time <= budget:
            return count, pmos, time
    raise ValueError(f"no switch of up to {MAX_FINGERS} fingers settles within {budget * 1e9:.3g} ns")


def size(spec, side_um, lookups):
    """S0 and S1 finger counts, with settling and droop from the tables beside them.

    lookups maps (device, process, temp) to a tables.Lookup."""
    cold = lambda device: lookups[(device, "ss", spec.cold)]
    hot = lambda device: lookups[(device, "ff", spec.hot)]
    slow, fast = corner_capacitance(side_um, "wcs"), corner_capacitance(side_um, "bcs")

    def gate(corner, nmos, pmos):
        return Gate(corner("sg13_lv_nmos"), corner("sg13_lv_pmos"), nmos, pmos, spec.finger_um,
                    spec.switch_l_um, spec.vdd)

    def halving(nmos, pmos):
        return worst(halving_times(gate(cold, nmos, pmos), spec, slow, slow))[1]

    def sampling(nmos, pmos):
        switch = gate(cold, nmos, pmos)
        return worst([sampling_time(switch, spec, slow, rising) for rising in (True, False)])[1]

    s0 = fingers(spec, sampling, spec.sample_s)
    s1 = fingers(spec, halving, spec.halving_s)
    result = {}
    for name, (nmos, pmos, time), budget in (("s0", s0, spec.sample_s), ("s1", s1, spec.halving_s)):
        result[name] = {
            "nmos_fingers":        nmos,
            "pmos_fingers":        pmos,
            "settle_ns":           time * 1e9,
            "settle_budget_ns":    budget * 1e9,
            "droop_lsb":           hold_droop_lsb(gate(hot, nmos, pmos), spec, fast,
                                                  *hold_levels(name, spec)),
            "droop_budget_lsb":    spec.leakage_lsb,
        }
    return result
