# ==============================================================================
# prediction.py    the sizer's predictions against ngspice
# ==============================================================================
import os
from pathlib import Path

import numpy as np

from .. import decks, render, runner, spec as specification
from ..kit import Kit, check_temperature
from ..sizing import capacitor, equations, tables
from ..sizing.loop import corner_name
from . import capacitance, report, stimulus
from .waveform import crossings, error_pct, read_columns, settling_time

# ports of the wrapper of each phase
HALVING_PORTS     = ["vra", "vrbt", "vrbb", "vcix", "vcin", "vin", "phi0", "phi0_b", "phi1", "phi1_b", "avdd", "avss"]
SUBTRACTION_PORTS = ["vcin", "vrbb", "vrbt", "vcix", "vra", "phi0", "phi0_b", "phi1", "phi1_b", "avdd", "avss"]

# device, L and W (um), VGS, VDS and VSB magnitudes (V), each off the table grid
DEVICE_POINTS = (
    ("sg13_lv_nmos", 0.16, 1.4, 0.437, 0.62, 0.13),
    ("sg13_lv_nmos", 0.55, 3.3, 0.712, 0.33, 0.45),
    ("sg13_lv_nmos", 1.20, 0.7, 0.930, 0.97, 0.07),
    ("sg13_lv_pmos", 0.22, 2.6, 0.520, 0.44, 0.21),
    ("sg13_lv_pmos", 0.46, 7.2, 0.810, 0.16, 0.72),
    ("sg13_lv_pmos", 1.70, 0.8, 1.070, 1.13, 0.05),
)
GATE_STEPS = {"id": 0.0, "up": 1e-3, "down": -1e-3}
GATE_STEP  = GATE_STEPS["up"]

STEP_PS     = 5.0
MAX_STEP_PS = 50.0
POINTS      = 24
DWELL_NS    = 2.0
HOLD_VCIN   = 0.6
SUBTRACTION = (0.9, 0.6)
WINDOW_NS   = 40.0
RELEASE_NS  = 5.0

# the halving equation is timed from where a tenth of the step is done, so that the
# rise of the booster's gate counts in neither the transient nor the equation
BEGIN       = 0.9

# the sizer's halving, timed from the phase edge: the comparator's gates on vcin
# and vrbt (fF), the bench switches that fill Cra and empty Crb (ohm), the window
# after the edge (ns), and how early an edge may come (ns)
EDGE_LOAD_FF   = 2.0
EDGE_BENCH_OHM = 50.0
EDGE_WINDOW_NS = 40.0
EDGE_EARLY_NS  = 1.0

# the comparator at the bias that the sizer states: process, temperature (C) and
# trim code of the operating point, the level being the search level
SIZING            = "design/sizing.toml"
COMPARATOR        = "dlsar_comparator"
SWITCH            = "dlsar_switch"
STATED_PROCESS    = "tt"
STATED_TEMP       = 27.0
STATED_CODE       = 64


class Setup:
    """What signoff hands a command bench, read from its environment."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header  = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder  = Path(environment["SIGNOFF_DIR"])
            self.vdd     = float(environment["SIGNOFF_VDD"])
            self.process = environment["SIGNOFF_PROCESS"]
            temp         = environment["SIGNOFF_TEMP"]
        except KeyError as missing:
            raise RuntimeError(f"prediction runs under signoff; {missing} is not set") from None
        self.temp = check_temperature(temp, "SIGNOFF_TEMP")
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"prediction: {path} does not exist")

    def context(self):
        """Header, netlist and supply as every prediction deck takes them."""
        return {"header": self.header, "netlist": self.netlist, "vdd": self.vdd}


# ------------------------------------------------------------------------------
# Capacitance seen by each pair
# ------------------------------------------------------------------------------
def pair_halving(maxwell):
    """Cra and Crb as each node's capacitance to all but the other, with S1 closed."""
    cra = maxwell.loc["vra", "vra"] + maxwell.loc["vra", "vrbt"]
    crb = maxwell.loc["vrbt", "vrbt"] + maxwell.loc["vra", "vrbt"]
    return float(cra), float(crb)


def pair_subtraction(maxwell):
    """Cin, Crb and Cix of the two merged nodes with S2 closed."""
    first, second = ["vcin", "vrbb"], ["vrbt", "vcix"]
    coupling = -float(maxwell.loc[first, second].values.sum())
    cin = float(maxwell.loc[first, first].values.sum()) - coupling
    cix = float(maxwell.loc[second, second].values.sum()) - coupling
    return cin, coupling, cix


def plate_parasitics(maxwell):
    """Capacitance of the bottom (vrbb) and top (vrbt) plate of Crb to every node but the
    four plates of the subtraction: Cp, empty before the phase, and the top plate's share,
    charged to Vr."""
    plates = ["vcin", "vrbb", "vrbt", "vcix"]
    return float(maxwell.loc["vrbb", plates].sum()), float(maxwell.loc["vrbt", plates].sum())


def mismatch_pct(first, second):
    return (first - second) / ((first + second) / 2) * 100


def halving_bias(setup, spec):
    return {"vra": spec.vref / 2, "vrbt": spec.vref / 2, "vin": HOLD_VCIN, "vcin": HOLD_VCIN,
            "phi0_b": setup.vdd, "phi1": setup.vdd, "avdd": setup.vdd}


def subtraction_bias(setup):
    vi, vr = SUBTRACTION
    first = equations.vcin_passive(vi, vr, 1.0, 0.0)
    second = (vr + first) / 2
    return {"vcin": first, "vrbb": first, "vrbt": second, "vcix": second, "vra": vr,
            "phi0": setup.vdd, "phi1": setup.vdd, "avdd": setup.vdd}


def capacitance_deck(setup, spec, phase, drive):
    ports, bias = ((HALVING_PORTS, halving_bias(setup, spec)) if phase == "halving"
                   else (SUBTRACTION_PORTS, subtraction_bias(setup)))
    return decks.render("phase_capacitance", **setup.context(), phase=phase, ports=ports, bias=bias, drive=drive,
                        frequency=capacitance.FREQUENCY)


def phase_matrix(kit, setup, spec, phase, folder):
    ports = HALVING_PORTS if phase == "halving" else SUBTRACTION_PORTS
    return capacitance.port_matrix(kit, lambda drive: capacitance_deck(setup, spec, phase, drive), ports, folder,
                                   f"{phase}_c")


# ------------------------------------------------------------------------------
# Halving
# ------------------------------------------------------------------------------
def current_plan(setup, spec, cra, crb):
    """Voltages across S1 over the whole halving, and the transient deck that steps its
    two sides through them with S1 closed."""
    vr0, vdd = spec.vref, setup.vdd
    start, end = equations.halving_span(vr0, cra, crb, spec.tolerance)
    differences = np.geomspace(end * 0.9, start, POINTS)
    nodes = [equations.halving_nodes(value, vr0, cra, crb) for value in differences]
    begin = stimulus.ready()
    stop = begin + (POINTS + 1) * DWELL_NS
    phi, phi_b = stimulus.phases(vdd, begin, stop - begin, stop)
    high, low, windows = [(0.0, nodes[0][0])], [(0.0, nodes[0][1])], []
    for index, (first, second) in enumerate(nodes):
        edge = begin + (index + 1) * DWELL_NS
        high += [(edge, high[-1][1]), (edge + stimulus.EDGE_NS, first)]
        low += [(edge, low[-1][1]), (edge + stimulus.EDGE_NS, second)]
        windows.append((edge + DWELL_NS / 2, edge + DWELL_NS))
    high.append((stop, high[-1][1]))
    low.append((stop, low[-1][1]))
    deck = decks.render("halving_current", **setup.context(), hold_vcin=HOLD_VCIN, phi=phi, phi_b=phi_b, high=high,
                        low=low, windows=windows, dwell_ns=DWELL_NS, stop_ns=stop, step_ps=STEP_PS,
                        max_step_ps=MAX_STEP_PS)
    return differences, deck


def window_start():
    return stimulus.ready()


def window_deck(setup, spec, resistance, cra, crb):
    tau = equations.halving_tau(resistance, cra, crb)
    begin = window_start()
    stop = begin + max(WINDOW_NS, 40 * tau * 1e9)
    phi, phi_b = stimulus.phases(setup.vdd, begin, stop - begin, stop)
    return decks.render("halving_window", **setup.context(), vr0=spec.vref, stop_ns=stop, step_ps=STEP_PS,
                        max_step_ps=MAX_STEP_PS, hold_vcin=HOLD_VCIN, phase_start=begin, phi=phi, phi_b=phi_b,
                        force=stimulus.held(begin - RELEASE_NS, stop, setup.vdd))


def switch_current(kit, setup, spec, cra, crb, folder):
    """S1 current against the voltage across it, run once over the whole halving."""
    differences, deck = current_plan(setup, spec, cra, crb)
    values = runner.run(kit, deck, folder / "halving_current", [f"i{index}" for index in range(POINTS)])
    currents = np.array([abs(values[f"i{index}"]) for index in range(POINTS)])
    return differences, currents


def begin_time(times, values, final):
    """Time at which Crb has risen by the share of its step that BEGIN leaves out."""
    target = final * (1 - BEGIN)
    above = np.nonzero(values >= target)[0]
    if len(above) == 0 or above[0] == 0:
        raise runner.SimulationError("the halving never starts within its window")
    index = above[0]
    return times[index - 1] + (times[index] - times[index - 1]) * (target - values[index - 1]) \
        / (values[index] - values[index - 1])


def halving(kit, setup, spec, folder):
    vr0, tolerance = spec.vref, spec.tolerance
    cra, crb = pair_halving(phase_matrix(kit, setup, spec, "halving", folder))
    differences, currents = switch_current(kit, setup, spec, cra, crb, folder)
    current = lambda difference: float(np.exp(np.interp(np.log(difference), np.log(differences), np.log(currents))))
    predicted = equations.halving_time(current, vr0, cra, crb, tolerance, BEGIN * vr0)
    resistance = differences[0] / currents[0]

    # transient of the extracted cells
    work = folder / "halving_window"
    _, cpu = runner.run_timed(kit, window_deck(setup, spec, resistance, cra, crb), work, ["done"])
    table = read_columns(work / "halving.txt", 2)
    table = table[table[:, 0] >= window_start() * 1e-9]
    start = begin_time(table[:, 0], table[:, 1], equations.halving_final(vr0, cra, crb))
    simulated, final = settling_time(table[:, 0], table[:, 1], start, tolerance)
    return {
        "halving_equation_error_pct":  error_pct(predicted, simulated),
        "halving_window_ns":           simulated * 1e9,
        "halving_equation_ns":         predicted * 1e9,
        "halving_final_v":             final,
        "halving_final_predicted_v":   equations.halving_final(vr0, cra, crb),
        "switch_resistance_ohm":       resistance,
        "cra_ff":                      cra * 1e15,
        "crb_ff":                      crb * 1e15,
        "cra_crb_mismatch_pct":        mismatch_pct(cra, crb),
        "halving_cpu_s":               cpu,
    }


# ------------------------------------------------------------------------------
# The sizer's halving of S1, from the phase edge
# ------------------------------------------------------------------------------
def edge_supplies(setup, spec):
    """Supplies at which the sizer predicts the halving at this corner: the run's, and
    the low end of the supply at ss and the cold end."""
    supplies = [setup.vdd]
    if setup.process == "ss" and setup.temp == spec.cold:
        supplies.append(spec.vdd_min)
    return supplies


def edge_key(setup, spec, vdd):
    """Name of the sizer's halving time at this corner and supply in [prediction.halving]."""
    return corner_name((setup.process, setup.temp)) + ("_low_supply" if vdd != setup.vdd else "")


def edge_prediction(sizing, key):
    """The sizer's halving time (s) and gate level (V) under one key."""
    predicted = sizing.get("prediction", {}).get("halving")
    if not predicted:
        raise ValueError(f"{SIZING}: no [prediction.halving]")
    for name in (f"{key}_ns", f"gate_{key}_v"):
        if name not in predicted:
            raise ValueError(f"{SIZING}: [prediction.halving] has no {name}")
    return predicted[f"{key}_ns"] * 1e-9, predicted[f"gate_{key}_v"]


def edge_deck(kit, setup, spec, vdd):
    begin = stimulus.ready()
    stop = begin + EDGE_WINDOW_NS
    phase, _ = stimulus.phases(vdd, begin, EDGE_WINDOW_NS, stop)
    return decks.render("halving_edge", header=setup.header, netlist=setup.netlist,
                        standard_cells=kit.standard_cells(), vdd=vdd, vr0=spec.vref, hold_vcin=HOLD_VCIN,
                        load_ff=EDGE_LOAD_FF, bench_ohm=EDGE_BENCH_OHM, phase=phase,
                        force=stimulus.held(begin - RELEASE_NS, stop, vdd), phase_start=begin, stop_ns=stop,
                        step_ps=STEP_PS, max_step_ps=MAX_STEP_PS)


def edge_settling(table, vdd, begin_ns, tolerance):
    """Time (s) from phi1 rising through half the supply at the timed phase until vrbt
    stays within tolerance of its final value."""
    if table.ndim != 2 or table.shape[1] < 3:
        raise runner.SimulationError("halving edge: the waveform lacks phi1 or vrbt")
    times, phi, vrbt = table[:, 0], table[:, 1], table[:, 2]
    edges = [edge for edge in crossings(times, phi, vdd / 2, True) if edge >= (begin_ns - EDGE_EARLY_NS) * 1e-9]
    if not edges:
        raise runner.SimulationError("halving edge: phi1 never rises at the timed phase")
    return settling_time(times, vrbt, edges[0], tolerance)[0]


def edge_halving(kit, setup, spec, folder, sizing=None):
    """The extracted S1's halving from the phase edge against the sizer's, at each supply
    at which the sizer predicts it here."""
    sizing = render.read_sizing(SIZING) if sizing is None else sizing
    figures, errors = {}, []
    for vdd in edge_supplies(setup, spec):
        key = edge_key(setup, spec, vdd)
        predicted, gate = edge_prediction(sizing, key)
        suffix = "" if vdd == setup.vdd else "_low_supply"
        work = folder / f"halving_edge{suffix}"
        values, cpu = runner.run_timed(kit, edge_deck(kit, setup, spec, vdd), work, ["gate_v", "done"])
        table = read_columns(work / "halving_edge.txt", 2)[:, [0, 1, 3]]
        simulated = edge_settling(table, vdd, stimulus.ready(), spec.tolerance)
        errors.append(error_pct(predicted, simulated))
        figures |= {f"halving_edge{suffix}_ns":           simulated * 1e9,
                    f"halving_edge{suffix}_predicted_ns": predicted * 1e9,
                    f"halving_gate{suffix}_v":            values["gate_v"],
                    f"halving_gate{suffix}_predicted_v":  gate,
                    f"halving_edge{suffix}_cpu_s":        cpu}
    return {"halving_time_error_pct": worst_pct(errors)} | figures


# ------------------------------------------------------------------------------
# Passive subtraction
# ------------------------------------------------------------------------------
def subtraction_deck(setup):
    vi, vr = SUBTRACTION
    begin = stimulus.ready()
    stop = begin + WINDOW_NS
    phi, phi_b = stimulus.phases(setup.vdd, begin, WINDOW_NS, stop)
    return decks.render("subtraction_window", **setup.context(), vr=vr, phase_start=begin, window_ns=WINDOW_NS,
                        plates={"vcin": vi, "vrbb": 0.0, "vrbt": vr, "vcix": 0.0}, phi=phi, phi_b=phi_b,
                        force=stimulus.held(begin - RELEASE_NS, stop, setup.vdd), stop_ns=stop, step_ps=STEP_PS,
                        max_step_ps=MAX_STEP_PS)


def subtraction(kit, setup, spec, folder):
    vi, vr = SUBTRACTION
    bias = subtraction_bias(setup)
    maxwell = phase_matrix(kit, setup, spec, "subtraction", folder)
    cin, crb, cix = pair_subtraction(maxwell)
    bottom, top = plate_parasitics(maxwell)

    # charge share over every extracted capacitance
    nodes = list(maxwell.index)
    coupling = equations.coupling_from_maxwell(maxwell.values)
    fixed = {node: bias.get(node, 0.0) for node in nodes if node not in ("vcin", "vrbb", "vrbt", "vcix")}
    initial = dict(fixed) | {"vcin": vi, "vrbb": 0.0, "vrbt": vr, "vcix": 0.0}
    predicted = equations.share(nodes, coupling, initial, [["vcin", "vrbb"], ["vrbt", "vcix"]], fixed)["vcin"]

    work = folder / "subtraction_window"
    values, cpu = runner.run_timed(kit, subtraction_deck(setup), work, ["vcin"])
    simulated = values["vcin"]
    return {
        "vcin_error_pct":        error_pct(predicted, simulated),
        "vcin_v":                simulated,
        "vcin_predicted_v":      predicted,
        "vcin_equation_v":       equations.vcin_passive(vi, vr, cin, max(0.0, cin - crb)),
        "cin_ff":                cin * 1e15,
        "crb_closed_ff":         crb * 1e15,
        "cix_ff":                cix * 1e15,
        "cp_ff":                 bottom * 1e15,
        "cpt_ff":                top * 1e15,
        "cin_crb_mismatch_pct":  mismatch_pct(cin, crb),
        "subtraction_cpu_s":     cpu,
    }


# ------------------------------------------------------------------------------
# Single devices
# ------------------------------------------------------------------------------
def device_nodes(device, vgs, vds, vsb, vdd):
    """Gate, drain, source and bulk voltages; a PMOS hangs from the supply."""
    if device.endswith("nmos"):
        return vsb + vgs, vsb + vds, vsb, 0.0
    source = vdd - vsb
    return source - vgs, source - vds, source, vdd


def device_deck(setup, points=DEVICE_POINTS):
    """Drain current of each device at its bias and with the gate one step either side."""
    biased = []
    for device, length, width, vgs, vds, vsb in points:
        gate, drain, source, bulk = device_nodes(device, vgs, vds, vsb, setup.vdd)
        sign = 1 if device.endswith("nmos") else -1
        biased.append({"device": device, "l": length, "w": width, "gate": gate, "drain": drain, "source": source,
                       "bulk": bulk, "gates": {run: gate + sign * step for run, step in GATE_STEPS.items()}})
    return decks.render("device_points", header=setup.header, points=biased, runs=list(GATE_STEPS))


def devices(kit, setup, folder, table_folder=tables.FOLDER, points=DEVICE_POINTS, id_extra=(), gm_extra=()):
    """gm and ID from the tables against ngspice operating points of the same devices,
    the worst taken with the errors of the drawn cells' figures given beside them."""
    names = [f"{name}{index}" for name in GATE_STEPS for index in range(len(points))]
    values = runner.run(kit, device_deck(setup, points), folder / "devices", names)
    lookups = {}
    gm_errors, id_errors = [], []
    for index, (device, length, width, vgs, vds, vsb) in enumerate(points):
        if device not in lookups:
            lookups[device] = tables.Lookup(tables.load(device, setup.process, setup.temp, table_folder))
        lookup = lookups[device]
        simulated_id = abs(values[f"id{index}"])
        simulated_gm = abs(values[f"up{index}"] - values[f"down{index}"]) / (2 * GATE_STEP)
        id_errors.append(error_pct(lookup("id", length, width, vgs, vds, vsb), simulated_id))
        gm_errors.append(error_pct(lookup("gm", length, width, vgs, vds, vsb), simulated_gm))
    return {"gm_error_pct": worst_pct(gm_errors, gm_extra), "id_error_pct": worst_pct(id_errors, id_extra)}


def worst_pct(*groups):
    """The largest error of every group together."""
    return abs(capacitor.worst([value for group in groups for value in group])[1])


# ------------------------------------------------------------------------------
# Comparator at the bias that the sizer states
# ------------------------------------------------------------------------------
class NetlistError(ValueError):
    pass


def subckt_lines(text, cell, kinds):
    """The element lines of one subckt whose names start with one of kinds, each with
    its continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and inside:
            if lines:
                lines[-1] += " " + line[1:]
            continue
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() in kinds:
            lines.append(line)
    if not found:
        raise NetlistError(f"the netlist holds no subckt {cell}")
    return lines


def subckt_devices(text, cell):
    """Name, drain, gate, source, model and parameters of every X line of one subckt."""
    devices = []
    for line in subckt_lines(text, cell, "x"):
        words = line.split()
        if len(words) < 6 or any("=" in word for word in words[1:6]) \
                or not all("=" in word for word in words[6:]):
            raise NetlistError(f"{cell}: unreadable device line {line!r}")
        parameters = {}
        for word in words[6:]:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value.lower()
        devices.append({"name": words[0].lower(), "drain": words[1], "gate": words[2], "source": words[3],
                        "model": words[5].lower(), "parameters": parameters})
    return devices


def subckt_capacitors(text, cell):
    """(first net, second net, farads) of every C line of one subckt, each net named
    without the piece that extraction gives it."""
    capacitors = []
    for line in subckt_lines(text, cell, "c"):
        words = line.split()
        try:
            farads = float(words[3])
        except (IndexError, ValueError):
            raise NetlistError(f"{cell}: unreadable capacitor line {line!r}") from None
        capacitors.append((words[1].split("__")[0], words[2].split("__")[0], farads))
    return capacitors


def wiring(capacitors, net, leave_out):
    """Capacitance (farads) of a net's wiring to every other net but those left out."""
    return sum(farads for first, second, farads in capacitors
               for this, other in ((first, second), (second, first))
               if this == net and other != net and other not in leave_out)


def booster_wiring(text):
    """The extracted wiring of S1's booster: its top plate to all but its capacitor's
    bottom plate and its gate, and its gate to all but its top plate."""
    capacitors = subckt_capacitors(text, SWITCH)
    for net in ("s1_ta", "s1_g"):
        if not any(net in (first, second) for first, second, _ in capacitors):
            raise NetlistError(f"{SWITCH}: no extracted capacitance on {net}")
    return {"booster_top_wiring_ff":  wiring(capacitors, "s1_ta", ("s1_ba", "s1_g")) * 1e15,
            "booster_gate_wiring_ff": wiring(capacitors, "s1_g", ("s1_ta",)) * 1e15}


def comparator_probes(text, cells):
    """The setter and the pair fingers of each side in the extracted comparator, each
    as (probe, device, model); the counts must be those of the drawn cell."""
    devices = subckt_devices(text, COMPARATOR)
    setter_l = render.um(cells["setter_l_um"])
    setter = [device for device in devices if device["model"] == "sg13_lv_nmos" and device["gate"] == "enable"
              and {device["drain"], device["source"]} == {"vbp", "avss"}
              and device["parameters"].get("l") == setter_l]
    if len(setter) != 1:
        raise NetlistError(f"{COMPARATOR}: {len(setter)} setters of {setter_l} on enable and vbp, not one")
    probes = [("setter", setter[0]["name"], "sg13_lv_nmos")]
    fingers = int(cells["pair_fingers"])
    for side in ("inp", "inn"):
        pair = [device for device in devices if device["model"] == "sg13_lv_pmos" and device["gate"] == side]
        if len(pair) != fingers:
            raise NetlistError(f"{COMPARATOR}: {len(pair)} pair fingers on {side}, not {fingers}")
        probes += [(f"{side}{index}", device["name"], "sg13_lv_pmos") for index, device in enumerate(pair)]
    return probes


def comparator_deck(setup, spec, bits, probes):
    return decks.render("comparator_bias", **setup.context(), level=spec.comparator["search_level_v"],
                        code=STATED_CODE, bits=list(range(bits)),
                        trim_ports=" ".join(f"trim{bit}" for bit in reversed(range(bits))), probes=probes)


def stated_bias(setup, spec):
    """Whether this run is at the corner at which the sizer states the comparator's bias."""
    return (setup.process == STATED_PROCESS and setup.temp == STATED_TEMP
            and abs(setup.vdd - spec.vdd) < 1e-9)


def comparator_currents(values, probes):
    """Setter, tail (the sum of the pair fingers), supply current and the gm of each side."""
    def read(name):
        if name not in values:
            raise runner.SimulationError(f"comparator bias: no {name} in the run")
        return abs(values[name])
    sides = {side: [name for name, _, _ in probes if name.startswith(side)] for side in ("inp", "inn")}
    return {"bias_a":    read("setter_id_a"),
            "tail_a":    sum(read(f"{name}_id_a") for names in sides.values() for name in names),
            "static_a":  read("supply_a"),
            "gm_inp_s":  sum(read(f"{name}_gm_s") for name in sides["inp"]),
            "gm_inn_s":  sum(read(f"{name}_gm_s") for name in sides["inn"])}


def comparator_errors(predicted, simulated):
    """Errors of the sizer's bias, tail and static current and of its pair gm, each
    side against the one gm the sizer gives for a side."""
    currents = {"bias": error_pct(predicted["bias_ua"] * 1e-6, simulated["bias_a"]),
                "tail": error_pct(predicted["tail_ua"] * 1e-6, simulated["tail_a"]),
                "static": error_pct(predicted["static_ua"] * 1e-6, simulated["static_a"])}
    gms = {side: error_pct(predicted["pair_gm_us"] * 1e-6, simulated[f"gm_{side}_s"]) for side in ("inp", "inn")}
    return currents, gms


def comparator(kit, setup, spec, folder, sizing=None):
    """The extracted comparator's operating point against [prediction.comparator], at
    the sizer's corner only; elsewhere the sizer states no bias and nothing is compared."""
    if not stated_bias(setup, spec):
        return {}, [], []
    sizing = render.read_sizing(SIZING) if sizing is None else sizing
    predicted = sizing.get("prediction", {}).get("comparator")
    if not predicted:
        raise ValueError(f"{SIZING}: no [prediction.comparator]")
    cells = sizing["comparator"]
    probes = comparator_probes(setup.netlist.read_text(), cells)
    expect = ["supply_a"] + [f"{name}_{what}" for name, _, _ in probes for what in ("id_a", "gm_s")]
    values = runner.run(kit, comparator_deck(setup, spec, int(cells["trim_bits"]), probes), folder / "comparator",
                        expect)
    simulated = comparator_currents(values, probes)
    currents, gms = comparator_errors(predicted, simulated)
    figures = {"comparator_bias_ua":       simulated["bias_a"] * 1e6,
               "comparator_tail_ua":       simulated["tail_a"] * 1e6,
               "comparator_static_ua":     simulated["static_a"] * 1e6,
               "comparator_gm_inp_us":     simulated["gm_inp_s"] * 1e6,
               "comparator_gm_inn_us":     simulated["gm_inn_s"] * 1e6,
               "comparator_bias_error_pct":   currents["bias"],
               "comparator_tail_error_pct":   currents["tail"],
               "comparator_static_error_pct": currents["static"],
               "comparator_gm_error_pct":     max(gms.values())}
    return figures, list(currents.values()), list(gms.values())


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(environment=None):
    setup = Setup(environment)
    spec = specification.read()
    kit = Kit(spec.kit)
    folder = setup.folder / "prediction"
    folder.mkdir(parents=True, exist_ok=True)
    cell, id_errors, gm_errors = comparator(kit, setup, spec, folder)
    figures = (devices(kit, setup, folder, id_extra=id_errors, gm_extra=gm_errors) | cell
               | edge_halving(kit, setup, spec, folder) | booster_wiring(setup.netlist.read_text())
               | halving(kit, setup, spec, folder)
               | subtraction(kit, setup, spec, folder))
    report(figures)
