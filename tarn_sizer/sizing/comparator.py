# ==============================================================================
# comparator.py    comparator bias, offset, regeneration and trim candidates
# ==============================================================================
import math

import numpy as np

from .. import decks, render, runner
from ..kit import Corner
from . import tables

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Pelgrom coefficients of the kit's mismatch sections, one device, mV um
PELGROM_MV_UM = {NMOS: 3.9, PMOS: 2.2}

KINDS = ("capacitive", "current", "well")

# narrowest gate of the kit's low-voltage devices, um
KIT_WIDTH_UM = 0.15

# first-stage output where the second stage takes its decision, V
DECISION_V = 0.15


class SizingError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Operating points from the tables
# ------------------------------------------------------------------------------
def root(function, low, high, fails):
    """The point between low and high where a rising function crosses zero, by bisection."""
    if function(low) > 0 or function(high) < 0:
        raise SizingError(fails)
    for _ in range(60):
        middle = (low + high) / 2
        if function(middle) < 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def table_w(w):
    """Width inside the table; currents scale with width past its ends."""
    return min(max(w, tables.WIDTHS[0]), tables.WIDTHS[-1])


def current(lookup, l, w, vgs, vds, vsb=0.0):
    """Drain current of a device of any width, scaled from the nearest width in the table."""
    inside = table_w(w)
    return lookup("id", l, inside, vgs, vds, vsb) * w / inside


def bias(lookups, cells, vdd):
    """Setter current and diode gate with the pair at rest, the setter read at its drawn length."""
    nmos, pmos = lookups[NMOS], lookups[PMOS]
    diode_w = cells["tail_w_um"] * cells["mirror_fingers"]

    def setter(vsg):
        return current(nmos, cells["setter_l_um"], cells["setter_w_um"], vdd, vdd - vsg)

    def mismatch(vsg):
        return current(pmos, cells["tail_l_um"], diode_w, vsg, vsg) - setter(vsg)

    vsg = root(mismatch, 0.2, 1.1, "the bias branch has no operating point inside the tables")
    return {"bias_a": setter(vsg), "vsg_v": vsg}


def pair_point(lookups, cells, vdd, level, vsg_bias):
    """Tail node, pair gate and pair gm at one input level, the tail source solved with the pair."""
    pmos = lookups[PMOS]
    pair_w = cells["pair_w_um"] * cells["pair_fingers"]
    tail_w = cells["tail_w_um"] * cells["tail_fingers"]

    def excess(vsg):
        tail_vds = max(vdd - level - vsg, tables.VDS[0])
        supplied = current(pmos, cells["tail_l_um"], tail_w, vsg_bias, tail_vds)
        drawn = 2 * current(pmos, cells["pair_l_um"], pair_w, vsg, max(level + vsg - DECISION_V, tables.VDS[0]))
        return drawn - supplied

    vsg = root(excess, 0.05, min(1.2, vdd - level - tables.VDS[0]), f"the pair has no operating point at {level:g} V")
    vds = max(level + vsg - DECISION_V, tables.VDS[0])
    inside = table_w(pair_w)
    gm = pmos("gm", cells["pair_l_um"], inside, vsg, vds) * pair_w / inside
    drain = current(pmos, cells["pair_l_um"], pair_w, vsg, vds)
    return {"vsg_v": vsg, "tail_v": level + vsg, "id_a": drain, "gm_s": gm, "vds_v": vds}


# ------------------------------------------------------------------------------
# Offset before trim, input capacitance, regeneration
# ------------------------------------------------------------------------------
def pelgrom_mv(device, w, l):
    """Threshold sigma of the difference of two devices, mV."""
    return math.sqrt(2) * PELGROM_MV_UM[device] / math.sqrt(w * l)


def offset_sigma_mv(cells, point, gm_latch):
    """Offset before trim referred to the input: the pair, and the latch through gm2 over gm1."""
    pair = pelgrom_mv(PMOS, cells["pair_w_um"] * cells["pair_fingers"], cells["pair_l_um"])
    latch = pelgrom_mv(NMOS, cells["latch_w_um"], cells["latch_l_um"]) * gm_latch / point["gm_s"]
    second = pelgrom_mv(PMOS, cells["second_input_w_um"], cells["second_input_l_um"])
    return {"pair_mv": pair, "latch_mv": latch, "second_mv": second}


def gate_capacitance_f(lookups, cells, point):
    pmos = lookups[PMOS]
    pair_w = cells["pair_w_um"] * cells["pair_fingers"]
    inside = table_w(pair_w)
    return pmos("cgg", cells["pair_l_um"], inside, point["vsg_v"], point["vds_v"]) * pair_w / inside


def regeneration(lookups, cells, vdd):
    """Time constant of the second-stage latch at its balance point: load over gm."""
    nmos, pmos = lookups[NMOS], lookups[PMOS]
    middle = vdd / 2
    gm = nmos("gm", cells["lv_l_um"], table_w(cells["second_latch_w_um"]), middle, middle)
    gm *= cells["second_latch_w_um"] / table_w(cells["second_latch_w_um"])
    load = (nmos("cgg", cells["lv_l_um"], table_w(cells["second_latch_w_um"]), middle, middle)
            * cells["second_latch_w_um"] / table_w(cells["second_latch_w_um"])
            + nmos("cgg", cells["lv_l_um"], tables.WIDTHS[0], middle, middle) * cells["gate_nmos_um"] / tables.WIDTHS[0]
            + pmos("cgg", cells["lv_l_um"], table_w(cells["gate_pmos_um"]), middle, middle)
            * cells["gate_pmos_um"] / table_w(cells["gate_pmos_um"]))
    return {"tau_s": load / gm, "load_f": load, "gm_s": gm}


# ------------------------------------------------------------------------------
# Trim candidates: the correction of one step against level
# ------------------------------------------------------------------------------
def correction_current(lookups, cells, vdd, levels, vsg_bias, step_a):
    """Current trim: a fixed current step over the pair's gm at each level."""
    return np.array([step_a / pair_point(lookups, cells, vdd, level, vsg_bias)["gm_s"] for level in levels])


def correction_capacitive(lookups, cells, vdd, levels):
    """Capacitive trim with a switched tail: the correction follows ID/gm of the pair at VSG = VDD - level."""
    pmos = lookups[PMOS]
    pair_w = table_w(cells["pair_w_um"] * cells["pair_fingers"])
    values = []
    for level in levels:
        vsg = min(vdd - level, 1.2)
        vds = max(vsg + level - DECISION_V, tables.VDS[0])
        values.append(1 / pmos("gm_id", cells["pair_l_um"], pair_w, vsg, vds))
    return np.array(values)


def correction_well(lookups, cells, vdd, levels, vsg_bias):
    """Threshold trim through separate wells held near VDD: dID/dVSB over gm at each level's VSB."""
    pmos = lookups[PMOS]
    pair_w = table_w(cells["pair_w_um"] * cells["pair_fingers"])
    values = []
    for level in levels:
        point = pair_point(lookups, cells, vdd, level, vsg_bias)
        vsb = min(max(vdd - point["tail_v"], 0.0), tables.VSB[-1] - 0.05)
        step = 0.05
        slope = (pmos("id", cells["pair_l_um"], pair_w, point["vsg_v"], point["vds_v"], vsb + step)
                 - pmos("id", cells["pair_l_um"], pair_w, point["vsg_v"], point["vds_v"], vsb)) / step
        values.append(-slope / pmos("gm", cells["pair_l_um"], pair_w, point["vsg_v"], point["vds_v"], vsb))
    return np.array(values)


def level_error(values, levels, search_level):
    """Largest relative change of the correction over level, against the search level."""
    reference = float(np.interp(search_level, levels, values))
    if reference <= 0:
        return math.inf
    return float(np.max(np.abs(values / reference - 1)))


def residual_mv(error, range_mv, step_mv):
    """Residual after a search at one level: the correction's drift over the range, and half a step."""
    return error * range_mv + step_mv / 2


def candidate(errors, carried, range_mv, step_mv, static_ua, area_um2, limit_mv):
    residual = residual_mv(max(errors.values()), range_mv, step_mv)
    return {
        "level_error_cold_pct": errors["cold"] * 100,
        "level_error_pct":      errors["typical"] * 100,
        "level_error_hot_pct":  errors["hot"] * 100,
        "carried_ratio":        carried,
        "range_mv":             range_mv,
        "step_mv":              step_mv,
        "residual_mv":          residual,
        "static_ua":            static_ua,
        "area_um2":             area_um2,
        "misses":               "nothing" if residual <= limit_mv else f"residual {residual:.3g} mV over {limit_mv:g} mV",
    }


def choose(candidates):
    """Least area, then least static current, of those that meet the residual; else the current trim."""
    meeting = [kind for kind, record in candidates.items() if record["misses"] == "nothing"]
    if meeting:
        kind = min(meeting, key=lambda name: (candidates[name]["area_um2"], candidates[name]["static_ua"]))
        return kind, f"least area and static current of those whose residual stays within the limit at every " \
                     f"level and temperature ({', '.join(meeting)})"
    return "current", "no candidate meets the residual; the current trim drifts least over level and is drawn"


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------
COMPUTED = ("pair_fingers", "unit_w_um", "trim_bits")
TARGETS  = ("gate_budget_ff", "sigma_target_mv", "step_mv", "range_sigmas", "well_dac_ua", "well_dac_area_um2")
CORNERS  = (("tt", "cold"), ("tt", "typical"), ("tt", "hot"))


def round_to(value, step):
    return round(round(value / step) * step, 6)


def size(spec, lookups, cell_keys, limit_mv):
    """The comparator's table for the netlist, its predictions, every trim candidate and the pick.

    lookups maps (device, process, temp) to tables at tt at both ends and the middle
    of the temperature range, and at ss and the cold end."""
    given = spec.comparator_cells
    missing = [key for key in (*TARGETS, *(key for key in cell_keys if key not in COMPUTED)) if key not in given]
    if missing:
        raise SizingError(f"specification: [comparator_cells] lacks {', '.join(missing)}")
    bench, vdd = spec.comparator, spec.vdd
    temps = {"cold": spec.cold, "typical": 27.0, "hot": spec.hot}
    at = {name: {device: lookups[(device, "tt", temp)] for device in (NMOS, PMOS)} for name, temp in temps.items()}
    slow = {device: lookups[(device, "ss", spec.cold)] for device in (NMOS, PMOS)}
    cells = {key: given[key] for key in cell_keys if key not in COMPUTED}
    levels, search = bench["levels_v"], bench["search_level_v"]

    # pair: the fewest fingers whose threshold mismatch meets the sigma target, its gate inside the budget
    typical = at["typical"]
    rest = bias(typical, cells | {"pair_fingers": 1}, vdd)
    fingers = next((count for count in range(1, 65)
                    if pelgrom_mv(PMOS, cells["pair_w_um"] * count, cells["pair_l_um"]) <= given["sigma_target_mv"]),
                   None)
    if fingers is None:
        raise SizingError("comparator: no pair of up to 64 fingers meets the sigma target")
    cells["pair_fingers"] = fingers
    point = pair_point(typical, cells, vdd, search, rest["vsg_v"])
    if gate_capacitance_f(typical, cells, point) * 1e15 > given["gate_budget_ff"]:
        raise SizingError(f"comparator: a pair of {fingers} fingers passes the gate budget of "
                          f"{given['gate_budget_ff']:g} fF")
    gate_f = gate_capacitance_f(typical, cells, point)

    # trim unit: a step of step_mv moves 2 I_u over gm1
    pmos = typical[PMOS]
    tap_a = current(pmos, cells["tail_l_um"], cells["tap_w_um"], rest["vsg_v"], max(vdd - 0.5, tables.VDS[0]))
    unit_a = given["step_mv"] * 1e-3 * point["gm_s"] / 2
    cells["unit_w_um"] = max(round_to(cells["trim_diode_w_um"] * unit_a / tap_a, 0.005), KIT_WIDTH_UM)
    unit_a = tap_a * cells["unit_w_um"] / cells["trim_diode_w_um"]
    step_mv = 2 * unit_a / point["gm_s"] * 1e3

    # offset before trim at every corner, and the range it asks for
    sigmas = {}
    for name, lookup in at.items():
        here = pair_point(lookup, cells, vdd, search, bias(lookup, cells, vdd)["vsg_v"])
        nmos = lookup[NMOS]
        gm_latch = nmos("gm", cells["latch_l_um"], table_w(cells["latch_w_um"]), DECISION_V, DECISION_V)
        gm_latch *= cells["latch_w_um"] / table_w(cells["latch_w_um"])
        parts = offset_sigma_mv(cells, here, gm_latch)
        sigmas[name] = math.hypot(parts["pair_mv"], parts["latch_mv"])
    range_mv = given["range_sigmas"] * max(sigmas.values())
    bits = max(1, math.ceil(math.log2(2 * range_mv / step_mv + 1)))
    cells["trim_bits"] = bits
    covered_mv = (2 ** bits - 1) / 2 * step_mv

    # candidates: the same step and range, the correction over level at each temperature
    errors = {kind: {} for kind in KINDS}
    search_values = {kind: {} for kind in KINDS}
    for name, lookup in at.items():
        vsg_bias = bias(lookup, cells, vdd)["vsg_v"]
        # the unit follows the bias at each temperature, with the code kept
        tap_here = current(lookup[PMOS], cells["tail_l_um"], cells["tap_w_um"], vsg_bias, max(vdd - 0.5, tables.VDS[0]))
        unit_here = tap_here * cells["unit_w_um"] / cells["trim_diode_w_um"]
        curves = {
            "current":    correction_current(lookup, cells, vdd, levels, vsg_bias, 2 * unit_here),
            "capacitive": correction_capacitive(lookup, cells, vdd, levels),
            "well":       correction_well(lookup, cells, vdd, levels, vsg_bias),
        }
        for kind, values in curves.items():
            errors[kind][name] = level_error(values, levels, search)
            search_values[kind][name] = float(np.interp(search, levels, values))
        if name == "typical":
            drawn_curve = curves["current"] / curves["current"][list(levels).index(search)] * step_mv

    trim_units = 2 ** bits - 1
    unit_area = cells["unit_w_um"] * cells["unit_l_um"]
    bias_a = rest["bias_a"]
    tail_a = 2 * point["id_a"]
    static = {
        "current":    (bias_a + tail_a + tap_a * 2 + trim_units * unit_a) * 1e6,
        "capacitive": 0.0,
        "well":       (bias_a + tail_a) * 1e6 + given["well_dac_ua"],
    }
    # a binary MOS capacitor on each output, its unit set by the step against ID/gm at the search level
    output_f = gate_f + 4 * gate_capacitance_f(typical, cells | {"pair_fingers": 1}, point)
    unit_cap_f = step_mv * 1e-3 / (1 / pmos("gm_id", cells["pair_l_um"], table_w(cells["pair_w_um"]), point["vsg_v"],
                                             point["vds_v"])) * output_f
    cap_density = pmos("cgg", 1.0, 1.0, 1.2, tables.VDS[0]) / 1.0
    area = {
        "current":    trim_units * unit_area + cells["trim_diode_w_um"] * cells["unit_l_um"],
        "capacitive": 2 * trim_units * unit_cap_f / cap_density,
        "well":       given["well_dac_area_um2"],
    }
    candidates = {}
    for kind in KINDS:
        cold = search_values[kind]["cold"]
        carried = search_values[kind]["hot"] / cold if cold > 0 else math.inf
        candidates[kind] = candidate(errors[kind], carried, range_mv, step_mv, static[kind], area[kind], limit_mv)
    kind, reason = choose(candidates)
    if kind != "current":
        raise SizingError(f"comparator: the {kind} trim is chosen, but only the current trim is drawn")

    regen = regeneration(slow, cells, vdd)
    prediction = {
        "bias_ua":           bias_a * 1e6,
        "tail_ua":           tail_a * 1e6,
        "pair_gm_us":        point["gm_s"] * 1e6,
        "pair_vsg_v":        point["vsg_v"],
        "gate_ff":           gate_f * 1e15,
        "gate_budget_ff":    given["gate_budget_ff"],
        "sigma_cold_mv":     sigmas["cold"],
        "sigma_mv":          sigmas["typical"],
        "sigma_hot_mv":      sigmas["hot"],
        "range_mv":          covered_mv,
        "step_mv":           step_mv,
        "unit_na":           unit_a * 1e9,
        "regeneration_ps":   regen["tau_s"] * 1e12,
        "static_ua":         static["current"],
    }
    curve = {f"level_{index}_mv": float(value) for index, value in enumerate(drawn_curve)}
    return cells, prediction, curve, candidates, {"kind": kind, "reason": reason}


# ------------------------------------------------------------------------------
# Noise at the decision point
# ------------------------------------------------------------------------------
# noise below one conversion period moves the offset between searches, not one
# decision, so the integration starts there
NOISE_START_HZ = 1e6
NOISE_STOP_HZ  = 1e11


def integration_s(lookups, cells, point):
    """Time for the first-stage outputs to reach the decision level on the pair's current."""
    nmos, pmos = lookups[NMOS], lookups[PMOS]
    level = DECISION_V
    load = gate_capacitance_f(lookups, cells, point) / 2
    load += pmos("cgg", cells["second_input_l_um"], table_w(cells["second_input_w_um"]), 1.2 - level, 0.5) \
        * cells["second_input_w_um"] / table_w(cells["second_input_w_um"])
    load += nmos("cgg", cells["latch_l_um"], table_w(cells["latch_w_um"]), level, level) \
        * cells["latch_w_um"] / table_w(cells["latch_w_um"])
    return load * level / point["id_a"]


def noise_deck(kit, corner, cells, vsg_bias, level):
    return decks.render(
        "comparator_noise", models=kit.model_lines(corner), temp=corner.temp, vdd=corner.vdd, vsg_bias=vsg_bias,
        level=level, decision=DECISION_V, tail_fingers=cells["tail_fingers"], pair_fingers=cells["pair_fingers"],
        tail_w=render.um(cells["tail_w_um"]), tail_l=render.um(cells["tail_l_um"]),
        pair_w=render.um(cells["pair_w_um"]), pair_l=render.um(cells["pair_l_um"]),
        start_hz=NOISE_START_HZ, stop_hz=NOISE_STOP_HZ)


def read_spectrum(path):
    """Frequency and input-referred density of a wrdata noise file; a garbled file fails."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SizingError(f"{path}: line {number} is not a noise point: {line.strip()!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values) or values[0] <= 0 or values[1] < 0:
            raise SizingError(f"{path}: line {number} is not a noise point: {line.strip()!r}")
        rows.append(values)
    if len(rows) < 10:
        raise SizingError(f"{path}: {len(rows)} noise points, too few to integrate")
    frequency, density = np.array(rows).T
    if np.any(np.diff(frequency) <= 0):
        raise SizingError(f"{path}: the frequencies do not rise")
    return frequency, density


def window_sigma_v(frequency, density, window_s):
    """RMS of the input noise averaged over a window: the density weighted by sinc squared."""
    weight = np.sinc(frequency * window_s) ** 2
    return float(math.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def source_amplitude(sigma_v, window_s, step_s):
    """Sigma of a held random source of this step that gives sigma over the window.

    A held white sequence of amplitude A and step dt has a one-sided density of
    2 A^2 dt, and a window of T passes 1/(2T) of it."""
    return sigma_v * math.sqrt(window_s / step_s)


SOURCE_STEP_PS = 73.0


def noise(kit, spec, lookups, cells, folder):
    """Input-referred noise at the decision point at tt and 27 C, and the noise source sized from it.

    The source is a trrandom source, not trnoise, because trrandom draws from the
    seed of the run and repeats."""
    typical = {device: lookups[(device, "tt", 27.0)] for device in (NMOS, PMOS)}
    level = spec.comparator["search_level_v"]
    vsg_bias = bias(typical, cells, spec.vdd)["vsg_v"]
    point = pair_point(typical, cells, spec.vdd, level, vsg_bias)
    corner = Corner("tt", "tt", spec.vdd, 27.0)
    work = folder / "comparator_noise"
    runner.run(kit, noise_deck(kit, corner, cells, vsg_bias, level), work, ["inoise_total_v"])
    frequency, density = read_spectrum(work / "noise.txt")
    window = integration_s(typical, cells, point)
    sigma = window_sigma_v(frequency, density, window)
    return {"noise_uv": sigma * 1e6, "noise_window_ps": window * 1e12,
            "source_rms_uv": source_amplitude(sigma, window, SOURCE_STEP_PS * 1e-12) * 1e6,
            "source_step_ps": SOURCE_STEP_PS}
