# ==============================================================================
# prediction.py    halving and subtraction equations against ngspice
# ==============================================================================
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import ROOT, capacitance, capacitor_sizing, equations, runner, tables
from .kit import Kit

SPEC = ROOT / "design" / "dlsar.toml"

CAPACITORS = "xcaps vcin vra vrbt vrbb vcix avss dlsar_capacitors"

# halving: S1 joins Cra to Crb, whose bottom plate and Cix are held at ground
HALVING_PORTS  = ["vra", "vrbt", "vrbb", "vcix", "vcin", "vin", "phi0", "phi0_b", "phi1", "phi1_b", "avdd", "avss"]
HALVING_SWITCH = "xswitch vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch"

# subtraction: S2 is not drawn yet, so S0 stands in for S2 on vcin to vrbb and S1
# for S2 on vrbt to vcix; vra and the switch gates are held by sources
SUBTRACTION_PORTS  = ["vcin", "vrbb", "vrbt", "vcix", "vra", "phi0", "phi0_b", "phi1", "phi1_b", "avdd", "avss"]
SUBTRACTION_SWITCH = "xswitch vrbb vcin vcix vrbt phi0 phi0_b phi1 phi1_b avdd avss dlsar_switch"

# device, L and W (um), VGS, VDS and VSB magnitudes (V), each off the table grid
DEVICE_POINTS = (
    ("sg13_lv_nmos", 0.16, 1.4, 0.437, 0.62, 0.13),
    ("sg13_lv_nmos", 0.55, 3.3, 0.712, 0.33, 0.45),
    ("sg13_lv_nmos", 1.20, 0.7, 0.930, 0.97, 0.07),
    ("sg13_lv_pmos", 0.22, 2.6, 0.520, 0.44, 0.21),
    ("sg13_lv_pmos", 0.46, 7.2, 0.810, 0.16, 0.72),
    ("sg13_lv_pmos", 1.70, 0.8, 1.070, 1.13, 0.05),
)
GATE_STEP = 1e-3

EDGE_NS   = 1.0
RISE_PS   = 20.0
POINTS    = 24
HOLD_VCIN = 0.6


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
            self.temp    = float(environment["SIGNOFF_TEMP"])
        except KeyError as missing:
            raise RuntimeError(f"prediction runs under signoff; {missing} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RuntimeError(f"prediction: {path} does not exist")
        self.preamble = [f".include {self.header}", f".include {self.netlist}"]


def read_spec(path=SPEC):
    try:
        spec = tomllib.loads(Path(path).read_text())
        converter = spec["converter"]
        return {
            "bits":   int(converter["bits"]),
            "vref":   float(converter["vref_v"]),
            "settle": float(spec["budget"]["settle_lsb"]),
        }
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{path}: not a readable specification: {error}") from None


def error_pct(predicted, simulated):
    if not np.isfinite(predicted) or not np.isfinite(simulated) or simulated == 0:
        raise ValueError(f"cannot compare {predicted!r} with {simulated!r}")
    return abs(predicted - simulated) / abs(simulated) * 100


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


def mismatch_pct(first, second):
    return (first - second) / ((first + second) / 2) * 100


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------
def sources(values):
    return [f"v{node} {node} 0 dc {volts:.6g}" for node, volts in values.items()]


def step(node, low, high, rising):
    start, end = (low, high) if rising else (high, low)
    return (f"v{node} {node} 0 pwl(0 {start:.6g} {EDGE_NS}n {start:.6g} "
            f"{EDGE_NS + RISE_PS / 1000:.6g}n {end:.6g})")


def current_deck(setup, differences, nodes):
    """Switch current against the voltage across it, at the node voltages of each point."""
    vdd = setup.vdd
    lines = ["* halving switch current", *setup.preamble, HALVING_SWITCH,
             *sources({"vra": nodes[0][0], "vrbt": nodes[0][1], "vin": HOLD_VCIN, "vcin": HOLD_VCIN,
                       "phi0": 0.0, "phi0_b": vdd, "phi1": vdd, "phi1_b": 0.0, "avdd": vdd, "avss": 0.0}),
             ".control"]
    for index, (high, low) in enumerate(nodes):
        lines += [f"alter vvra dc = {high:.9g}", f"alter vvrbt dc = {low:.9g}", "op",
                  f"echo \"tarn i{index} = $&i(vvrbt)\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def halving_deck(setup, vr0, stop_ns, step_ps):
    vdd = setup.vdd
    lines = ["* halving window", *setup.preamble, CAPACITORS, HALVING_SWITCH,
             *sources({"vrbb": 0.0, "vcix": 0.0, "vcin": HOLD_VCIN, "vin": HOLD_VCIN,
                       "phi0": 0.0, "phi0_b": vdd, "avdd": vdd, "avss": 0.0}),
             step("phi1", 0.0, vdd, True), step("phi1_b", 0.0, vdd, False),
             f".ic v(vra)={vr0:.6g} v(vrbt)=0",
             ".control", f"tran {step_ps:g}p {stop_ns:.6g}n 0 {2 * step_ps:g}p",
             f"linearize v(vrbt) v(vra)", "wrdata halving.txt v(vrbt) v(vra)",
             "echo \"tarn done = 1\"", ".endc", ".end", ""]
    return "\n".join(lines)


def subtraction_deck(setup, vi, vr, stop_ns, step_ps):
    vdd = setup.vdd
    lines = ["* passive subtraction window", *setup.preamble, CAPACITORS, SUBTRACTION_SWITCH,
             *sources({"vra": vr, "avdd": vdd, "avss": 0.0}),
             step("phi0", 0.0, vdd, True), step("phi0_b", 0.0, vdd, False),
             step("phi1", 0.0, vdd, True), step("phi1_b", 0.0, vdd, False),
             f".ic v(vcin)={vi:.6g} v(vrbb)=0 v(vrbt)={vr:.6g} v(vcix)=0",
             ".control", f"tran {step_ps:g}p {stop_ns:.6g}n",
             f"meas tran vcin_end avg v(vcin) from={stop_ns * 0.95:.6g}n to={stop_ns:.6g}n",
             "echo \"tarn vcin = $&vcin_end\"", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Waveform reading
# ------------------------------------------------------------------------------
def read_columns(path, columns):
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise runner.SimulationError(f"{path}: no readable waveform: {error}") from None
    if table.shape[1] < 2 * columns or table.shape[0] < 10:
        raise runner.SimulationError(f"{path}: waveform has {table.shape} values, not {columns} signals")
    return table


def settling_time(times, values, start, tolerance):
    """Time from start until values stay within tolerance of their last value.

    The last value stands for the final one only where the waveform has stayed in the
    band for at least as long as it took to get there; otherwise it is still moving."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 10:
        raise ValueError("settling needs a waveform of ten points or more")
    if not np.all(np.diff(times) > 0):
        raise ValueError("waveform times must rise")
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0 or times[outside[-1]] < start:
        raise ValueError("the waveform never leaves the tolerance band after the start")
    last = outside[-1]
    if last + 1 >= len(times):
        raise ValueError("the waveform has not settled by the end of the window")
    # interpolate the exit from the band between the last point out and the next in
    before, after = abs(values[last] - final) - tolerance, abs(values[last + 1] - final) - tolerance
    crossing = times[last] + (times[last + 1] - times[last]) * before / (before - after)
    if times[-1] - crossing < crossing - start:
        raise ValueError("the waveform has not settled by the end of the window")
    return crossing - start, final


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def halving(kit, setup, spec, folder):
    vdd, vr0 = setup.vdd, spec["vref"]
    tolerance = spec["settle"] * spec["vref"] / 2 ** spec["bits"]
    bias = {"vra": vr0 / 2, "vrbt": vr0 / 2, "vin": HOLD_VCIN, "vcin": HOLD_VCIN,
            "phi0_b": vdd, "phi1": vdd, "avdd": vdd}
    cells = [CAPACITORS, HALVING_SWITCH]
    maxwell = capacitance.port_matrix(kit, setup.preamble + cells_subckt("halving", cells, HALVING_PORTS),
                                      "halving", HALVING_PORTS, bias, folder, "halving_c")
    cra, crb = pair_halving(maxwell)

    # switch current over the whole halving, in one run
    start, end = equations.halving_span(vr0, cra, crb, tolerance)
    differences = np.geomspace(end * 0.9, start, POINTS)
    nodes = [equations.halving_nodes(value, vr0, cra, crb) for value in differences]
    values = runner.run(kit, current_deck(setup, differences, nodes), folder / "halving_current",
                        [f"i{index}" for index in range(POINTS)])
    currents = np.array([abs(values[f"i{index}"]) for index in range(POINTS)])
    current = lambda difference: float(np.exp(np.interp(np.log(difference), np.log(differences), np.log(currents))))
    predicted = equations.halving_time(current, vr0, cra, crb, tolerance)
    resistance = differences[0] / currents[0]

    # transient of the extracted cells
    tau = equations.halving_tau(resistance, cra, crb)
    stop_ns = EDGE_NS + max(40.0, 40 * tau * 1e9)
    work = folder / "halving_window"
    _, cpu = runner.run_timed(kit, halving_deck(setup, vr0, stop_ns, 5.0), work, ["done"])
    table = read_columns(work / "halving.txt", 2)
    simulated, final = settling_time(table[:, 0], table[:, 1], (EDGE_NS + RISE_PS / 2000) * 1e-9, tolerance)
    return {
        "halving_time_error_pct":      error_pct(predicted, simulated),
        "halving_time_ns":             simulated * 1e9,
        "halving_time_predicted_ns":   predicted * 1e9,
        "halving_final_v":             final,
        "halving_final_predicted_v":   equations.halving_final(vr0, cra, crb),
        "switch_resistance_ohm":       resistance,
        "cra_ff":                      cra * 1e15,
        "crb_ff":                      crb * 1e15,
        "cra_crb_mismatch_pct":        mismatch_pct(cra, crb),
        "halving_cpu_s":               cpu,
    }


def subtraction(kit, setup, spec, folder):
    vdd = setup.vdd
    vi, vr = 0.9, 0.6
    first = equations.vcin_passive(vi, vr, 1.0, 0.0)
    second = (vr + first) / 2
    bias = {"vcin": first, "vrbb": first, "vrbt": second, "vcix": second, "vra": vr,
            "phi0": vdd, "phi1": vdd, "avdd": vdd}
    cells = [CAPACITORS, SUBTRACTION_SWITCH]
    maxwell = capacitance.port_matrix(kit, setup.preamble + cells_subckt("subtraction", cells, SUBTRACTION_PORTS),
                                      "subtraction", SUBTRACTION_PORTS, bias, folder, "subtraction_c")
    cin, crb, cix = pair_subtraction(maxwell)

    # charge share over every extracted capacitance
    nodes = list(maxwell.index)
    coupling = equations.coupling_from_maxwell(maxwell.values)
    fixed = {node: bias.get(node, 0.0) for node in nodes if node not in ("vcin", "vrbb", "vrbt", "vcix")}
    initial = dict(fixed) | {"vcin": vi, "vrbb": 0.0, "vrbt": vr, "vcix": 0.0}
    predicted = equations.share(nodes, coupling, initial, [["vcin", "vrbb"], ["vrbt", "vcix"]], fixed)["vcin"]

    work = folder / "subtraction_window"
    values, cpu = runner.run_timed(kit, subtraction_deck(setup, vi, vr, EDGE_NS + 40.0, 5.0), work, ["vcin"])
    simulated = values["vcin"]
    return {
        "vcin_error_pct":        error_pct(predicted, simulated),
        "vcin_v":                simulated,
        "vcin_predicted_v":      predicted,
        "vcin_equation_v":       equations.vcin_passive(vi, vr, cin, max(0.0, cin - crb)),
        "cin_ff":                cin * 1e15,
        "crb_closed_ff":         crb * 1e15,
        "cix_ff":                cix * 1e15,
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
    lines = ["* single devices off the table grid", f".include {setup.header}"]
    for index, (device, length, width, vgs, vds, vsb) in enumerate(points):
        gate, drain, source, bulk = device_nodes(device, vgs, vds, vsb, setup.vdd)
        lines += [f"xm{index} d{index} g{index} s{index} b{index} {device} w={width:g}u l={length:g}u ng=1",
                  f"vd{index} d{index} 0 {drain:.6g}", f"vg{index} g{index} 0 {gate:.6g}",
                  f"vs{index} s{index} 0 {source:.6g}", f"vb{index} b{index} 0 {bulk:.6g}"]
    lines.append(".control")
    for step, name in ((0.0, "id"), (GATE_STEP, "up"), (-GATE_STEP, "down")):
        for index, (device, *_, vgs, vds, vsb) in enumerate(points):
            gate = device_nodes(device, vgs, vds, vsb, setup.vdd)[0]
            sign = 1 if device.endswith("nmos") else -1
            lines.append(f"alter vg{index} dc = {gate + sign * step:.9g}")
        lines.append("op")
        lines += [f"echo \"tarn {name}{index} = $&i(vd{index})\"" for index in range(len(points))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def devices(kit, setup, folder, table_folder=tables.FOLDER, points=DEVICE_POINTS):
    """gm and ID from the tables against ngspice operating points of the same devices."""
    names = [f"{name}{index}" for name in ("id", "up", "down") for index in range(len(points))]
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
    return {"gm_error_pct": abs(capacitor_sizing.worst(gm_errors)[1]),
            "id_error_pct": abs(capacitor_sizing.worst(id_errors)[1])}


def cells_subckt(name, cells, ports):
    """A wrapper subcircuit that joins the cells of one phase."""
    return [f".subckt {name} {' '.join(ports)}", *cells, f".ends {name}"]


def main(environment=None):
    setup = Setup(environment)
    spec = read_spec()
    kit = Kit("ihp-sg13g2")
    folder = setup.folder / "prediction"
    folder.mkdir(parents=True, exist_ok=True)
    figures = (devices(kit, setup, folder) | halving(kit, setup, spec, folder)
               | subtraction(kit, setup, spec, folder))
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")
    sys.stdout.flush()
