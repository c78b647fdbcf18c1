# ==============================================================================
# size.py    design/sizing.toml from the converter specification
# ==============================================================================
"""The size command: the cap_cmim unit from kT/C and ratio matching, S0 and S1 from
settling and hold leakage at the ends of the corner range, and the trims of the
extracted cells, and the subtraction loop from the search model, written with each
figure the sizer predicts beside its choice."""

import tomllib
from pathlib import Path

from .. import render
from ..kit import read_corners
from ..model import inputs as model_inputs
from . import boost, capacitor, comparator, discharge, loop, loop_cells, switch, tables

GENERATOR = "tarn-sizer size"
DEVICES   = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos")


def load_lookups(spec, folder):
    """Lookups of both devices at the two ends of the corner range, and of the thick
    oxide at every corner for the halving of S1."""
    lookups = {}
    for device in DEVICES:
        for process, temp in (("ss", spec.cold), ("ff", spec.hot)):
            lookups[(device, process, temp)] = tables.Lookup(tables.load(device, process, temp, folder))
    for process, temp in loop.corners(spec):
        if (switch.HV, process, temp) not in lookups:
            lookups[(switch.HV, process, temp)] = tables.Lookup(tables.load(switch.HV, process, temp, folder))
    # the comparator at the typical corner over the temperature range
    for device in (comparator.NMOS, comparator.PMOS):
        for temp in (spec.cold, 27.0, spec.hot):
            lookups[(device, "tt", temp)] = tables.Lookup(tables.load(device, "tt", temp, folder))
    return lookups


def figure(value):
    """Four significant figures, so that a rerun writes the same file."""
    return float(f"{value:.4g}")


def switch_tables(spec, name, record):
    """The [switch] and [boost] tables of a thick-oxide switch on its booster."""
    table = {
        "kind":            "hv_boosted",
        "device":          switch.HV,
        "finger_um":       spec.finger_um,
        "l_um":            spec.hv_l_um,
        "fingers":         record["fingers"],
        "dummy_finger_um": round(spec.finger_um * spec.dummy_ratios[name], 3),
        "dummies_on":      spec.dummies_on[name],
    }
    drawn = {"cap_side_um": record["cap_side_um"]}
    drawn |= {key: spec.boost[key] for key in render.BOOST_KEYS if key != "cap_side_um"}
    return table, drawn


def halving_table(spec, lookups, side_um, drawn, limits=tables.LIMITS):
    """S1's predicted halving time and gate level at every corner of the specification
    at the nominal supply, and at the low end of the supply at ss and the cold end."""
    _, corners = read_corners(limits)
    caps = {corner.process: corner.cap for corner in corners}
    missing = [process for process in loop.PROCESSES if process not in caps]
    if missing:
        raise ValueError(f"{limits}: no corner of process {missing[0]}")
    table = {}
    points = [(process, temp, spec.vdd, "") for process, temp in loop.corners(spec)]
    points.append(("ss", spec.cold, spec.vdd_min, "_low_supply"))
    for process, temp, vdd, suffix in points:
        cap = caps[process]
        time, gate = switch.halving_at(spec, lookups[(switch.HV, process, temp)], drawn["fingers"],
                                       drawn["cap_side_um"], switch.corner_capacitance(side_um, cap), cap, vdd)
        name = loop.corner_name((process, temp)) + suffix
        table[f"{name}_ns"] = figure(time * 1e9)
        table[f"gate_{name}_v"] = figure(gate)
    return table


def oxide(spec, result, levels, device=None):
    """Oxide violations of the rendered dlsar_switch, with its switches on device."""
    sizing = result
    if device is not None:
        sizing = {key: value for key, value in result.items()}
        sizing["switch"] = {name: entry | {"device": device} for name, entry in result["switch"].items()}
    return boost.oxide_violations(render.render("dlsar_switch", sizing), boost.switch_ranges(spec, levels))


def violation_text(violation):
    name, model, first, second, volts = violation
    return f"{name} ({model}) has {volts:.2f} V between {first} and {second}"


def candidate_table(spec, record):
    table = {key: (figure(value) if isinstance(value, float) else value) for key, value in record.items()}
    table["misses"] = switch.misses(record, spec)
    return table


def choose(spec, candidates):
    """The kind of least area among the candidates that meet settling, droop and
    injection, and the reason; where none does, the thick-oxide switch, the only one
    drawn, with the figures it misses."""
    meeting = [kind for kind, record in candidates.items() if switch.misses(record, spec) == "nothing"]
    if meeting:
        kind = min(meeting, key=lambda name: candidates[name]["area_um2"])
        others = [name for name in candidates if name != kind]
        return kind, f"least area of those that meet all three; {', '.join(others)} " \
                     f"{'do' if len(others) > 1 else 'does'} not or {'are' if len(others) > 1 else 'is'} larger"
    return "hv_boosted", f"no candidate meets all three; hv_boosted misses {switch.misses(candidates['hv_boosted'], spec)}"


def sizing(spec, lookups, kit=None, work=Path("build/size"), loop_setup=None, wake=None):
    """The sizing tables: chosen values, then predictions and every candidate. With
    loop_setup, the model's inputs and the tables of S2 and S6 at every corner, the
    subtraction loop is designed as well."""
    unit = capacitor.size(spec)
    side = unit["side_um"]
    cin = round(side - spec.cin_shrink_um, 3)
    if cin <= 0:
        raise ValueError("specification: [trim] cin_shrink_um leaves no Cin")
    setting = switch.Setting(spec, side, lookups)

    result = {
        "capacitor": {
            "w_um":              side,
            "l_um":              side,
            "cin_w_um":          cin,
            "cin_l_um":          cin,
            "replica_margin_um": spec.replica_margin_um,
        },
        "switch": {},
        "boost": {},
        "prediction": {
            "capacitor": {key: figure(unit[key]) for key in (
                "unit_pf", "least_side_um", "noise_lsb", "chain_noise_lsb", "noise_temp_c", "unit_sigma_pct",
                "pair_sigma_pct", "dnl_ratio_lsb", "inl_ratio_lsb", "budget_lsb")},
        },
        "choice": {},
        "candidate": {},
    }
    candidates = {}
    for name in render.SWITCHES:
        candidates[name] = {"lv_gate": switch.lv_gate(name, spec, setting),
                            "hv_boosted": switch.hv_boosted(name, spec, setting)}
        drawn = candidates[name]["hv_boosted"]
        if "fails" in drawn:
            raise ValueError(f"switch {name}: {drawn['fails']}")
        result["switch"][name], result["boost"][name] = switch_tables(spec, name, drawn)

    # every node of the boosters against the oxide of each device on it
    levels = {name: (candidates[name]["hv_boosted"]["gate_v"], candidates[name]["hv_boosted"]["dummy_gate_v"])
              for name in render.SWITCHES}
    violations = oxide(spec, result, levels)
    if violations:
        raise ValueError(f"dlsar_switch: thin oxide past {boost.THIN_LIMIT_V:g} V: {violation_text(violations[0])}")
    thin = oxide(spec, result, levels, switch.NMOS)
    for name in render.SWITCHES:
        own = [violation for violation in thin if violation[0].startswith((f"x{name}", f"xd{name}"))]
        # the thin-oxide tables end at a gate of 1.2 V, so this candidate gets no figures
        record = {"oxide": violation_text(own[0]) if own else "ok",
                  "fails": "oxide" if own else "not evaluated: the sg13_lv_nmos tables end at VGS 1.2 V"}
        candidates[name]["lv_boosted"] = record

    for name in render.SWITCHES:
        kind, reason = choose(spec, candidates[name])
        if kind != "hv_boosted":
            raise ValueError(f"switch {name}: {kind} is chosen, but only hv_boosted is drawn")
        drawn = candidates[name]["hv_boosted"]
        result["choice"][name] = {"kind": kind, "reason": reason}
        result["prediction"][name] = {
            "settle_ns":            figure(drawn["settle_ns"]),
            "settle_nominal_ns":    figure(drawn["settle_nominal_ns"]),
            "settle_budget_ns":     figure(switch.budget(name, spec) * 1e9),
            "settle_allowed_ns":    figure(switch.allowed(name, spec) * 1e9),
            "droop_lsb":            figure(drawn["droop_lsb"]),
            "droop_budget_lsb":     spec.leakage_lsb,
            "injection_lsb":        figure(drawn["injection_lsb"]),
            "injection_cold_lsb":   figure(drawn["injection_cold_lsb"]),
            "injection_hot_lsb":    figure(drawn["injection_hot_lsb"]),
            "injection_low_lsb":    figure(drawn["injection_cold_low_lsb"]),
            "injection_high_lsb":   figure(drawn["injection_cold_high_lsb"]),
            "injection_budget_lsb": spec.injection_lsb,
            "gate_v":               figure(drawn["gate_v"]),
            "gate_low_supply_v":    figure(drawn["gate_low_supply_v"]),
            "dummy_gate_v":         figure(drawn["dummy_gate_v"]),
        }
        result["candidate"][name] = {kind: candidate_table(spec, candidates[name][kind]) for kind in switch.KINDS}
    result["prediction"]["halving"] = halving_table(spec, lookups, side, candidates["s1"]["hv_boosted"])

    cells, predicted, curve, trims, choice = comparator.size(spec, lookups, list(render.COMPARATOR_KEYS),
                                                             spec.comparator_limit_mv)
    result["comparator"] = {key: (figure(cells[key]) if isinstance(cells[key], float) else cells[key])
                            for key in render.COMPARATOR_KEYS}
    if kit is not None:
        predicted |= comparator.noise(kit, spec, lookups, cells, Path(work))
    result["prediction"]["comparator"] = {key: figure(value) for key, value in predicted.items()}
    result["prediction"]["comparator_correction"] = {key: figure(value) for key, value in curve.items()}
    result["choice"]["comparator"] = choice
    result["candidate"]["comparator"] = {kind: {key: (figure(value) if isinstance(value, float) else value)
                                                for key, value in record.items()} for kind, record in trims.items()}
    if loop_setup is not None:
        inputs, loop_lookups = loop_setup
        s1 = result["switch"]["s1"]
        stand_in = {"fingers": s1["fingers"], "finger_um": s1["finger_um"], "l_um": s1["l_um"],
                    "gate_v": result["prediction"]["s1"]["gate_v"]}
        static_ua = loop.static_current(result)
        outcome = loop.design(spec, inputs, loop_lookups, stand_in, static_ua, result)
        chosen, predicted_loop, choice_loop, weighed = loop.tables(spec, outcome, static_ua)
        result["loop"] = chosen
        result["prediction"]["loop"] = predicted_loop
        result["choice"]["loop"] = choice_loop
        result["candidate"]["loop"] = weighed
        if spec.loop_cells is not None:
            result["delay_line"], result["discharge_driver"] = loop_cells.size(spec.loop_cells, chosen,
                                                                                   loop_lookups, spec.vdd,
                                                                                   spec.unit_pf * 1e-12)
            if wake is None:
                raise ValueError("size: the wake-up estimate needs the booster start and the trim search time")
            result["prediction"]["discharge"] = discharge.table(spec, result, inputs.array, wake(result))
    render.check_sizing(result, loop_cells="delay_line" in result)
    return result


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------
HEADER = [
    f"# generated by {GENERATOR} from design/dlsar.toml and the gm/ID tables",
    "# ==============================================================================",
    "# sizing.toml    sizes of the first cells, with the sizer's predictions",
    "# ==============================================================================",
    "# [capacitor], [switch.*] and [boost.*] are read by the netlist templates and",
    "# the layout. [prediction.*] gives what the sizer expects of each choice: the",
    "# capacitor figures at cap_typ and temp_max_c; settling at ss and temp_min_c",
    "# with cap_wcs, at the low end of the supply (settle_ns) and at vdd_v",
    "# (settle_nominal_ns), from the phase edge; droop over the hold at ff and",
    "# temp_max_c with cap_bcs, the larger of both ways; the step of a held node on",
    "# opening (worst over the held range at each end of the corner range, and at",
    "# ss and temp_min_c with the node held at the low and the high end of its",
    "# range), and the booster's gate levels at vdd_v and at the low end.",
    "# [prediction.halving] gives S1's halving settling time from the phase edge",
    "# and its gate level at every corner at vdd_v, each with the capacitor corner",
    "# of the specification's corner, and at ss and temp_min_c at the low end.",
    "# [comparator] is read by its template and layout. [prediction.comparator]",
    "# gives its bias, pair, offset sigma before trim, trim step and range, and",
    "# input-referred noise at tt and 27 C, and [prediction.comparator_correction]",
    "# the correction of one trim step at each bench level, level_0_mv at the",
    "# lowest. [loop] is the subtraction loop designed in the search model, with",
    "# the comparator figures it needs, and [prediction.loop] its figures at every",
    "# corner, in the Monte Carlo at tt and 27 C, with the extracted array, and its",
    "# power lines. [delay_line] and [discharge_driver] are read by the loop cells'",
    "# templates and layouts: S6 and S7 are drawn for the loop's fraction and",
    "# strength at the drawn loop's on-times with the gate at the supply, and the",
    "# rest are the choices of [loop_cells] in design/dlsar.toml.",
    "# [prediction.discharge] gives the step of a pulse by the settled law beside",
    "# eqs. 13 and 15 at every corner, the phase-two time, last step and passive",
    "# settling of each step at ss and both ends of the temperature range, and the",
    "# power and wake-up estimates.",
    "# [candidate.*] holds every switch, trim and loop the sizer",
    "# weighed and [choice.*] its pick.",
]


def value_text(value):
    if isinstance(value, bool):
        raise ValueError(f"no flag belongs in the sizing, not {value!r}")
    if isinstance(value, str):
        if '"' in value or "\\" in value or "\n" in value:
            raise ValueError(f"cannot write {value!r} into the sizing")
        return f'"{value}"'
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        return repr(value)
    if isinstance(value, list):
        if all(isinstance(item, str) for item in value):
            return "[" + ", ".join(f'"{item}"' for item in value) + "]"
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {value_text(item)}" for key, item in value.items()) + "}"
    raise ValueError(f"cannot write {value!r} into the sizing")


def table_lines(name, table):
    lines = ["", f"[{name}]"]
    width = max(len(key) for key in table)
    lines += [f"{key:<{width}} = {value_text(value)}" for key, value in table.items()]
    return lines


def text(result):
    lines = list(HEADER)
    lines += table_lines("capacitor", result["capacitor"])
    for name in render.SWITCHES:
        lines += table_lines(f"switch.{name}", result["switch"][name])
    for name in render.SWITCHES:
        lines += table_lines(f"boost.{name}", result["boost"][name])
    lines += table_lines("comparator", result["comparator"])
    if "loop" in result:
        lines += table_lines("loop", result["loop"])
    for name in ("delay_line", "discharge_driver"):
        if name in result:
            lines += table_lines(name, result[name])
    for name, table in result["prediction"].items():
        lines += table_lines(f"prediction.{name}", table)
    designed = (*render.SWITCHES, "comparator", *(("loop",) if "loop" in result else ()))
    for name in designed:
        lines += table_lines(f"choice.{name}", result["choice"][name])
    for name in (*render.SWITCHES, "comparator"):
        for kind, table in result["candidate"][name].items():
            lines += table_lines(f"candidate.{name}.{kind}", table)
    # one line a loop candidate, there are so many
    if "loop" in result:
        lines += table_lines("candidate.loop", result["candidate"]["loop"])
    return "\n".join(lines) + "\n"


def main(spec, out, table_folder, inputs_path=model_inputs.INPUTS, wake=None):
    """wake gives the booster start and the trim search time in ns of a sizing, which the
    benches set."""
    from ..kit import Kit
    setup = None
    if spec.loop is not None:
        setup = (model_inputs.read(inputs_path, spec.vref, spec.lsb), loop.load_lookups(spec, table_folder))
    result = sizing(spec, load_lookups(spec, table_folder), Kit(spec.kit), loop_setup=setup, wake=wake)
    written = text(result)
    if tomllib.loads(written) != result:
        raise RuntimeError("the sizing does not read back as written")
    Path(out).write_text(written)
    capacitor, prediction = result["capacitor"], result["prediction"]
    print(f"size: unit {capacitor['w_um']:g} um square, {prediction['capacitor']['unit_pf']:g} pF, "
          f"DNL from ratios {prediction['capacitor']['dnl_ratio_lsb']:g} LSB")
    for name in render.SWITCHES:
        chosen, drawn, figures = result["switch"][name], result["boost"][name], prediction[name]
        print(f"size: {name} {result['choice'][name]['kind']}, {chosen['fingers']} fingers of "
              f"{chosen['finger_um']:g} um, booster capacitor {drawn['cap_side_um']:g} um, gate "
              f"{figures['gate_low_supply_v']:g} V at the low supply, settles in {figures['settle_ns']:g} ns of "
              f"{figures['settle_budget_ns']:g}, droops {figures['droop_lsb']:g} LSB of "
              f"{figures['droop_budget_lsb']:g}, steps {figures['injection_lsb']:g} LSB on opening")
        for kind, table in result["candidate"][name].items():
            print(f"size:   {kind:<11} misses {table['misses']}")
    chosen, figures = result["comparator"], prediction["comparator"]
    print(f"size: comparator pair {chosen['pair_fingers']} fingers, gate {figures['gate_ff']:g} fF, offset sigma "
          f"{figures['sigma_mv']:g} mV, tail {figures['tail_ua']:g} uA, trim {chosen['trim_bits']} bits of "
          f"{figures['step_mv']:g} mV, {result['choice']['comparator']['kind']} trim")
    for kind, table in result["candidate"]["comparator"].items():
        print(f"size:   {kind:<11} residual {table['residual_mv']:g} mV, misses {table['misses']}")
    if "loop" in result:
        chosen, figures = result["loop"], prediction["loop"]
        print(f"size: loop {result['choice']['loop']['kind']}: S6 {chosen['s6_w_um']:g} um on for "
              f"{chosen['on_ns']:g} ns, {chosen['cycle_ns']:g} ns a cycle, comparator noise {chosen['noise_mv']:g} mV, "
              f"memory {chosen['memory_mv']:g} mV, {chosen['energy_fj']:g} fJ a decision, "
              f"{figures['power_uw']:g} uW; misses {result['choice']['loop']['misses']}")
    if "discharge" in prediction:
        for line in discharge.summary(spec, prediction["discharge"]):
            print(line)
    print(f"size: wrote {out}")
