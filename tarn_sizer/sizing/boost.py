# ==============================================================================
# boost.py    gate booster level, gate charge and the oxide check
# ==============================================================================
import itertools
import re

import numpy as np

THIN_LIMIT_V = 1.2
THIN         = ("sg13_lv_nmos", "sg13_lv_pmos")
THICK        = ("sg13_hv_nmos", "sg13_hv_pmos")
PASSIVE      = ("cap_cmim",)
VGS_FLOOR    = -0.7


# ------------------------------------------------------------------------------
# Booster level
# ------------------------------------------------------------------------------
def charged_level(vdd, cb, c_top, c_gate, gate_charge_of, tolerance=1e-6):
    """Gate level of one booster half by charge, where the gate's devices are not linear.

    The top plate is charged to vdd with the bottom plate low and the gate at ground.
    The bottom plate then rises by vdd and the top plate is joined to the gate, so
    cb (V - vdd) + c_top (V - vdd) + c_gate V + Q(V) = cb vdd, with Q(V) the charge that
    gate_charge_of(V) gives the devices' gates as the gate rises from ground to V."""
    for name, value in (("vdd", vdd), ("cb", cb)):
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")
    for name, value in (("c_top", c_top), ("c_gate", c_gate)):
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} must not be negative, not {value!r}")

    def excess(volts):
        return (cb + c_top) * (volts - vdd) + c_gate * volts + gate_charge_of(volts) - cb * vdd

    low, high = 0.0, 2 * vdd
    if excess(high) < 0:
        raise ValueError("the booster cannot charge its gate to twice the supply; the gate's charge is negative")
    while high - low > tolerance:
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) < 0 else (low, middle)
    return (low + high) / 2


def gate_charge(lookup, fingers, w_um, l_um, vgs_from, vgs_to, vsb, points=64):
    """Charge (C) that the gates of fingers devices take as their VGS moves from
    vgs_from to vgs_to, the integral of cgg at a drain-source voltage near zero.
    Below the table's lowest VGS the device is off and only that end is counted."""
    low, high = max(min(vgs_from, vgs_to), VGS_FLOOR), max(vgs_from, vgs_to)
    if high <= low:
        return 0.0
    gates = np.linspace(low, high, points)
    cgg = lookup.values("cgg", l_um, w_um, gates, 0.001, vsb)
    charge = float(np.trapezoid(cgg, gates)) * fingers
    return charge if vgs_to >= vgs_from else -charge


# ------------------------------------------------------------------------------
# Oxide check
# ------------------------------------------------------------------------------
INSTANCE = re.compile(r"^x\S+\s")


def instances(netlist):
    """(name, model, nodes) of every instance line of a netlist."""
    found = []
    for line in netlist.splitlines():
        line = line.strip()
        if not INSTANCE.match(line):
            continue
        words = line.split()
        models = [index for index, word in enumerate(words) if word in THIN + THICK + PASSIVE]
        if len(models) != 1:
            raise ValueError(f"cannot tell the device of {line!r}")
        found.append((words[0], words[models[0]], words[1:models[0]]))
    if not found:
        raise ValueError("the netlist holds no instance")
    return found


def oxide_violations(netlist, ranges, limit=THIN_LIMIT_V):
    """Every thin-oxide device with more than limit volts between two of its
    terminals, taken from each node's lowest and highest level, as (instance,
    model, first node, second node, volts)."""
    violations = []
    for name, model, nodes in instances(netlist):
        missing = [node for node in nodes if node not in ranges]
        if missing:
            raise ValueError(f"{name}: no voltage range for {', '.join(missing)}")
        if model not in THIN:
            continue
        for first, second in itertools.combinations(nodes, 2):
            (low_1, high_1), (low_2, high_2) = ranges[first], ranges[second]
            volts = max(high_1 - low_2, high_2 - low_1)
            if volts > limit + 1e-9:
                violations.append((name, model, first, second, volts))
    return violations


def switch_ranges(spec, levels):
    """Lowest and highest level of every node of dlsar_switch; levels maps each switch
    to its boosted switch and dummy gate levels."""
    vdd = spec.vdd
    ranges = {"avss": (0.0, 0.0), "avdd": (vdd, vdd),
              "vin": (spec.input_min, spec.input_max), "vcin": (spec.input_min, spec.input_max),
              "vra": (0.0, spec.vref), "vrbt": (0.0, spec.vref)}
    for name, (gate, dummy) in levels.items():
        phase = f"phi{name[1:]}"
        ranges |= {phase: (0.0, vdd), f"{phase}_b": (0.0, vdd),
                   f"{name}_ia": (0.0, vdd), f"{name}_ib": (0.0, vdd),
                   f"{name}_na": (0.0, vdd), f"{name}_nb": (0.0, vdd),
                   f"{name}_sa": (0.0, vdd), f"{name}_sb": (0.0, vdd),
                   f"{name}_ba": (0.0, vdd), f"{name}_bb": (0.0, vdd),
                   f"{name}_ta": (0.0, max(gate, vdd)), f"{name}_tb": (0.0, max(dummy, vdd)),
                   f"{name}_g": (0.0, gate), f"{name}_gd": (0.0, dummy)}
    return ranges
