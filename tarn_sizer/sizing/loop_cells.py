# ==============================================================================
# loop_cells.py    delay line and S6 driver sizes from the loop design
# ==============================================================================
"""The drawn sizes of dlsar_delay_line and dlsar_discharge_driver.

The loop design holds S6 on for its own on-time, but the drawn loop holds it on
for as long as the break takes to act, the on_ns of [loop_cells], and with the
break open for accelerated_on_ns. S6 is drawn for the loop's step at on_ns by the
settled law of discharge.py, first narrower, down to s6_least_w_um, then longer,
its conductance read off the tables at tt and 27 C. The acceleration pair S7a and
S7b, in series beside S6, adds the conductance that S6 lacks for strength times
the step at accelerated_on_ns. The break pair S8a and S8b is break_ratio times
inverter A's NMOS, each device twice that so the series pair conducts as one. The
delay line's devices are the choices of [loop_cells] in design/dlsar.toml."""

from . import discharge

LV_NMOS    = "sg13_lv_nmos"
TYPICAL    = ("tt", 27.0)
# S6's drain to source and longest length tried, um
DROP_V     = 0.05
LONGEST_UM = 2.0
DELAY_LINE = ("gate_nmos_um", "gate_pmos_um", "l_um", "series_w_um", "series_l_um", "pull_w_um", "c_nmos_um",
              "c_l_um", "c_pmos_um", "s9_w_um", "s9_l_um")


def grid(value):
    """A width on the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


def conductance(lookup, vdd, w_um, l_um):
    """On-conductance of an sg13_lv_nmos with its gate at the supply and a small drop."""
    return lookup("id", l_um, w_um, vdd, DROP_V, 0.0) / DROP_V


def s6_size(lookup, vdd, target, least_w_um, l_um):
    """Width and length of an S6 of conductance target: as narrow as target needs down to
    least_w_um, then longer."""
    if not (target > 0 and least_w_um > 0):
        raise ValueError("loop cells: the conductance and the least width must be positive")
    width = max(least_w_um, grid(target / conductance(lookup, vdd, 1.0, l_um)))
    if conductance(lookup, vdd, width, l_um) <= target:
        return width, l_um
    low, high = l_um, LONGEST_UM
    if conductance(lookup, vdd, width, high) > target:
        raise ValueError(f"loop cells: no S6 of {width:g} um up to {LONGEST_UM:g} um long conducts as little "
                         f"as {target:.3g} S")
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if conductance(lookup, vdd, width, middle) > target else (low, middle)
    return width, grid(high)


def s7_width(lookup, vdd, s6_w_um, s6_l_um, target, least_w_um):
    """Width of each of S7a and S7b, the series pair adding what S6 lacks of target;
    the least width where the longer pulse of an open break already gives it."""
    lacking = target - conductance(lookup, vdd, s6_w_um, s6_l_um)
    if lacking <= 0:
        return least_w_um
    per_um = conductance(lookup, vdd, 1.0, s6_l_um)
    return max(least_w_um, grid(2 * lacking / per_um))


def size(choices, loop, lookups, vdd, unit_f):
    """[delay_line] and [discharge_driver] from the choices and the chosen loop, on the
    loop design's array of equal plates of unit_f."""
    lookup, least = lookups[(LV_NMOS, *TYPICAL)], choices["s6_least_w_um"]
    on_ns, accelerated_ns = choices["on_ns"], choices["accelerated_on_ns"]
    if not 0 < on_ns <= accelerated_ns:
        raise ValueError(f"loop cells: the accelerated on-time {accelerated_ns!r} ns must be the longer")
    step = loop["fraction"]
    s6_target = 1 / discharge.settled_resistance(step, on_ns, unit_f, unit_f, unit_f)
    s6_w, s6_l = s6_size(lookup, vdd, s6_target, least, loop["s6_l_um"])
    accelerated_target = 1 / discharge.settled_resistance(step * loop["strength"], accelerated_ns, unit_f, unit_f,
                                                          unit_f)
    delay_line = {key: choices[key] for key in DELAY_LINE}
    driver = {
        "gate_nmos_um": choices["gate_nmos_um"],
        "gate_pmos_um": choices["gate_pmos_um"],
        "l_um":         choices["l_um"],
        "a_pmos_um":    choices["a_pmos_um"],
        "a_nmos_um":    choices["a_nmos_um"],
        "s8_w_um":      grid(2 * choices["break_ratio"] * choices["a_nmos_um"]),
        "s6_w_um":      s6_w,
        "s6_l_um":      s6_l,
        "s7_w_um":      s7_width(lookup, vdd, s6_w, s6_l, accelerated_target, least),
        "m0_w_um":      choices["m0_w_um"],
        "m0_l_um":      choices["m0_l_um"],
    }
    return delay_line, driver
