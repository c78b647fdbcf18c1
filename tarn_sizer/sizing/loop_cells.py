# ==============================================================================
# loop_cells.py    delay line and S6 driver sizes from the loop design
# ==============================================================================
"""The drawn sizes of dlsar_delay_line and dlsar_discharge_driver. S6 is the loop
design's. The acceleration pair S7a and S7b, in series beside S6, is drawn so that
its on-resistance is that of S6 over (strength - 1): S6 and S7 together then
conduct strength times S6 alone, and by eq. 15 ("Versatile DAC-less successive
approximation ADC architecture for medium speed data acquisition", Section
4.3.2), in which the step goes as 1/R_S6, take strength times the step. The
break pair S8a and S8b is break_ratio times inverter A's NMOS, each device twice
that so the series pair conducts as one. The delay line's devices are the choices
of [loop_cells] in design/dlsar.toml."""

DELAY_LINE = ("gate_nmos_um", "gate_pmos_um", "l_um", "series_w_um", "series_l_um", "pull_w_um", "c_nmos_um",
              "c_l_um", "c_pmos_um", "s9_w_um", "s9_l_um")


def grid(value):
    """A width on the 5 nm grid."""
    return round(round(value / 0.005) * 0.005, 3)


def s7_width(s6_w_um, strength):
    """Width of each of S7a and S7b: the series pair at R_S6 / (strength - 1)."""
    if strength <= 1:
        raise ValueError(f"loop cells: an acceleration strength of {strength:g} needs no S7")
    return grid(2 * (strength - 1) * s6_w_um)


def size(choices, loop):
    """[delay_line] and [discharge_driver] from the choices and the chosen loop."""
    strength = max(loop["strength"]) if isinstance(loop["strength"], list) else loop["strength"]
    delay_line = {key: choices[key] for key in DELAY_LINE}
    driver = {
        "gate_nmos_um": choices["gate_nmos_um"],
        "gate_pmos_um": choices["gate_pmos_um"],
        "l_um":         choices["l_um"],
        "a_pmos_um":    choices["a_pmos_um"],
        "a_nmos_um":    choices["a_nmos_um"],
        "s8_w_um":      grid(2 * choices["break_ratio"] * choices["a_nmos_um"]),
        "s6_w_um":      loop["s6_w_um"],
        "s6_l_um":      loop["s6_l_um"],
        "s7_w_um":      s7_width(loop["s6_w_um"], strength),
        "m0_w_um":      choices["m0_w_um"],
        "m0_l_um":      choices["m0_l_um"],
    }
    return delay_line, driver
