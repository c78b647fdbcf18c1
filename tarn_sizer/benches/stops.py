# ==============================================================================
# stops.py    where one active subtraction stops, noise on
# ==============================================================================
import argparse
import csv
import dataclasses
import math
import statistics
import sys
from pathlib import Path

import numpy as np

from .. import ROOT, decks, render, runner, spec as specification
from ..kit import Corner, Kit
from . import comparator, prediction, stimulus
from .waveform import read_columns

SIZING    = "design/sizing.toml"
EXTRACTED = ROOT / "build" / "extracted"
WORK      = ROOT / "build" / "stops"
CELLS     = ("dlsar_capacitors", "dlsar_switch", "dlsar_comparator")

# the case: step 5 of a conversion at tt and 27 C, on the code the comparator
# bench finds for the extracted cell there
STEP      = 5
RATIO     = 1.02
SEEDS     = 100
W_UM      = 1.0
L_UM      = 0.13
ON_NS     = 0.2
CYCLE_NS  = 2.0
CODE      = 68

# time-out in decisions, booster toggles before the phase, and the passive
# subtraction's settling ahead of the first cycle
CYCLES     = 100
TOGGLES    = stimulus.TOGGLES
PASSIVE_NS = 10.0

STEP_PS     = comparator.STEP_PS
MAX_STEP_PS = comparator.MAX_PS
EDGE_PS     = comparator.EDGE_PS
SAMPLE_PS   = comparator.SAMPLE_PS
# S6's pulse starts this long into its cycle, after the stop sampled at the end
# of the last one has reached the gate, and the state is read this long before
# each enable
PULSE_PS    = 50.0
READ_PS     = 50.0
# the loop's edges lie on a 10 ps grid, and the noise steps are kept off it
NOISE_OFFSET_PS = 0.5

# a pulse count read off the gate's area must be whole to this, and the stop
# flag rises within this share of a cycle after its sample
WHOLE       = 0.02
LATE        = 0.1
# pulses whose steps give the fraction
FIRST       = 5

FIELDS = ("seed", "timed_out", "pulses", "passive_vcin_mv", "passive_vcrb_mv", "stop_vcin_mv", "stop_vcrb_mv",
          "end_vcin_mv", "end_vcrb_mv")


# ------------------------------------------------------------------------------
# Netlists and header
# ------------------------------------------------------------------------------
def netlists(folder=EXTRACTED):
    """The extracted cells as signoff extract left them."""
    paths = [Path(folder).resolve() / f"{cell}.spice" for cell in CELLS]
    missing = [path for path in paths if not path.is_file()]
    if missing:
        raise RuntimeError(f"stops: {missing[0]} does not exist; run signoff extract signoff/dlsar.toml first")
    return paths


def typical_header(kit, spec, folder):
    """The kit's tt models at 27 C with the thick-oxide devices of the switch."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    corner = Corner("tt", "tt", spec.vdd, 27.0)
    header = folder / "header.spice"
    header.write_text(decks.ENVIRONMENT.get_template(f"{decks.FOLDER}/models.j2").render(
        about="tt 27 C", models=kit.model_lines(corner, thick=True), temp=corner.temp))
    return header


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def whole(value, name, least):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value != int(value) or value < least:
        raise ValueError(f"stops: {name} must be a whole number of {least} or more, not {value!r}")
    return int(value)


@dataclasses.dataclass(frozen=True)
class Loop:
    """Timing of the loop stand-in and of the run around it, in ns."""

    cycle_ns:   float
    on_ns:      float
    reset_ns:   float
    cycles:     int   = CYCLES
    toggles:    int   = TOGGLES
    passive_ns: float = PASSIVE_NS

    def __post_init__(self):
        whole(self.cycles, "cycles", 1)
        whole(self.toggles, "toggles", 1)
        edge_ns = EDGE_PS / 1000
        if not self.reset_ns > 2 * edge_ns:
            raise ValueError(f"stops: a reset of {self.reset_ns!r} ns is shorter than its edges")
        if not self.reset_ns + 2 * edge_ns < self.sample_ns:
            raise ValueError(f"stops: a cycle of {self.cycle_ns:g} ns leaves no enable after the "
                             f"{self.reset_ns:g} ns reset")
        if not edge_ns < self.on_ns < self.sample_ns - PULSE_PS / 1000 - 2 * edge_ns:
            raise ValueError(f"stops: an on-time of {self.on_ns!r} ns must end before the sample of its cycle")
        if not self.passive_ns > 0:
            raise ValueError(f"stops: the passive subtraction needs time to settle, not {self.passive_ns!r} ns")

    @property
    def sample_ns(self):
        return self.cycle_ns - SAMPLE_PS / 1000

    @property
    def read_ns(self):
        return self.reset_ns - READ_PS / 1000

    @property
    def phase_start(self):
        return stimulus.ready(self.toggles)

    @property
    def loop_start(self):
        return self.phase_start + self.passive_ns

    @property
    def stop_ns(self):
        """The read after a stop at the last decision, and two edges."""
        return self.loop_start + (self.cycles + 1) * self.cycle_ns + self.read_ns + 2 * EDGE_PS / 1000

    @property
    def pulse_end_ns(self):
        return PULSE_PS / 1000 + self.on_ns + EDGE_PS / 1000

    def reads(self, count):
        """Times of the reads before the first count decisions, in s."""
        return (self.loop_start + np.arange(count) * self.cycle_ns + self.read_ns) * 1e-9

    def context(self):
        edge_ns = EDGE_PS / 1000
        return {"cycle_ns": self.cycle_ns, "on_ns": self.on_ns, "reset_ns": self.reset_ns,
                "enable_ns": self.cycle_ns - self.reset_ns, "sample_ns": self.sample_ns, "read_ns": self.read_ns,
                "cycles": int(self.cycles), "phase_start": self.phase_start, "loop_start": self.loop_start,
                "cut_ns": self.loop_start + (self.cycles + 1) * self.cycle_ns - edge_ns, "stop_ns": self.stop_ns}


def loop_deck(header, netlist_paths, spec, sizing, vdd, seed, vi, vr, w_um, l_um, code, loop, noise=True,
              trace=False):
    """One active subtraction from plates at Vi and Vr, S6 pulsed until the comparator stops it."""
    bits = int(sizing["comparator"]["trim_bits"])
    seed = whole(seed, "seed", 1)
    code = whole(code, "code", 0)
    if code >= 2 ** bits:
        raise ValueError(f"stops: code {code} is not one of {2 ** bits}")
    if not (w_um > 0 and l_um > 0):
        raise ValueError(f"stops: S6 of {w_um!r} by {l_um!r} um")
    noise_rms, noise_step_ps = comparator.noise_source(sizing) if noise else (0.0, comparator.QUIET_STEP_PS)
    phi, phi_b = stimulus.phases(vdd, loop.phase_start, loop.stop_ns + 1.0 - loop.phase_start, loop.stop_ns + 2.0)
    force = stimulus.held(loop.phase_start - prediction.RELEASE_NS, loop.stop_ns + 2.0, vdd)
    return decks.render(
        "subtraction_loop", header=header, netlists=list(netlist_paths), vdd=vdd, seed=seed, vi=vi, vr=vr,
        plates={"vcin": vi, "vrbb": 0.0, "vrbt": vr, "vcix": 0.0}, phi=phi, phi_b=phi_b, force=force,
        code=code, bits=list(range(bits)), trim_ports=" ".join(f"trim{bit}" for bit in reversed(range(bits))),
        noise_rms=noise_rms, noise_step_ps=noise_step_ps, noise_offset_ps=NOISE_OFFSET_PS,
        load_ff=spec.comparator["load_ff"], w_um=w_um, l_um=l_um, edge_ps=EDGE_PS, sample_ps=SAMPLE_PS,
        pulse_ps=PULSE_PS, step_ps=STEP_PS, max_step_ps=MAX_STEP_PS, trace=trace, **loop.context())


# ------------------------------------------------------------------------------
# Reading the deck's values
# ------------------------------------------------------------------------------
def count(value, name, where, tolerance=WHOLE):
    if abs(value - round(value)) > tolerance or value < -tolerance:
        raise runner.SimulationError(f"{where}: {name} = {value:g} is not a whole count")
    return int(round(value))


def read(values, vdd, where="stops"):
    """One run's stop, or its time-out, in mV; a missing or garbled value is an error."""
    def take(*names, level=True):
        missing = [name for name in names if name not in values]
        if missing:
            raise runner.SimulationError(f"{where}: no value for {', '.join(missing)}")
        for name in names:
            value = values[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise runner.SimulationError(f"{where}: {name} = {value!r} is not a number")
            if level and abs(value) > vdd:
                raise runner.SimulationError(f"{where}: {name} = {value!r} is not a level within the supply")

    take("timed_out", "pulses", level=False)
    take("passive_vcin", "passive_vcrb")
    if values["timed_out"] not in (0, 1):
        raise runner.SimulationError(f"{where}: timed_out = {values['timed_out']!r} is not a flag")
    row = {"timed_out": bool(values["timed_out"]), "pulses": count(values["pulses"], "pulses", where),
           "passive_vcin_mv": values["passive_vcin"] * 1e3, "passive_vcrb_mv": values["passive_vcrb"] * 1e3}
    if row["timed_out"]:
        take("end_vcin", "end_vcrb")
        return row | {"stop_vcin_mv": None, "stop_vcrb_mv": None, "end_vcin_mv": values["end_vcin"] * 1e3,
                      "end_vcrb_mv": values["end_vcrb"] * 1e3}

    # the pulses counted off S6's gate must be those between the decisions
    take("stop_cycle", level=False)
    take("stop_vcin", "stop_vcrb")
    cycle = count(values["stop_cycle"], "stop_cycle", where, LATE)
    if cycle != row["pulses"]:
        raise runner.SimulationError(f"{where}: {row['pulses']} pulses before a stop at decision {cycle}")
    vcin, vcrb = values["stop_vcin"] * 1e3, values["stop_vcrb"] * 1e3
    return row | {"stop_vcin_mv": vcin, "stop_vcrb_mv": vcrb, "end_vcin_mv": vcin, "end_vcrb_mv": vcrb}


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def run(kit, header, netlists, spec, sizing, folder, seeds, vi, vr, w_um, l_um, on_ns, cycle_ns, code, noise=True,
        reset_ns=None, cycles=CYCLES, toggles=TOGGLES, passive_ns=PASSIVE_NS):
    """Seeds 1 to seeds, each in its own run folder, spread over the cores. The reset is the
    comparator bench's unless given."""
    seeds = whole(seeds, "seeds", 1)
    reset_ns = spec.comparator["reset_ns"] if reset_ns is None else reset_ns
    loop = Loop(cycle_ns, on_ns, reset_ns, cycles, toggles, passive_ns)
    folder = Path(folder)
    jobs = []
    for seed in range(1, seeds + 1):
        deck = loop_deck(header, netlists, spec, sizing, spec.vdd, seed, vi, vr, w_um, l_um, code, loop, noise)
        jobs.append((deck, folder / f"seed{seed:03d}", ()))
    results = runner.run_many(kit, jobs)
    return [{"seed": seed} | read(values, spec.vdd, job[1])
            for seed, job, values in zip(range(1, seeds + 1), jobs, results)]


def quiet(kit, header, netlists, spec, sizing, folder, vi, vr, w_um, l_um, code, loop):
    """The same subtraction with the noise off and its waveforms kept, with the CPU seconds
    of the run."""
    deck = loop_deck(header, netlists, spec, sizing, spec.vdd, 1, vi, vr, w_um, l_um, code, loop, noise=False,
                     trace=True)
    values, cpu = runner.run_timed(kit, deck, folder)
    return read(values, spec.vdd, folder), cpu


def steps(path, loop, pulses):
    """Vcin and Vcrb read before each decision off a trace, and the fraction of Vcin + Vcrb
    that each pulse took from Cin."""
    if pulses < 1:
        raise ValueError("stops: a subtraction with no pulse has no step")
    if loop.pulse_end_ns > loop.read_ns:
        raise ValueError(f"stops: a pulse ending {loop.pulse_end_ns:g} ns into its cycle is still on at the read")
    table = read_columns(path, 3)
    reads = loop.reads(pulses + 1)
    if reads[-1] > table[-1, 0]:
        raise runner.SimulationError(f"{path}: the trace ends before the read after pulse {pulses}")
    vcin = np.interp(reads, table[:, 0], table[:, 1])
    vcrb = np.interp(reads, table[:, 4], table[:, 5]) - np.interp(reads, table[:, 2], table[:, 3])
    fractions = (vcin[:-1] - vcin[1:]) / (vcin[:-1] + vcrb[:-1])
    return vcin, vcrb, fractions


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def summary(rows):
    """Mean and standard deviation of the stop and of the pulses over the seeds that stopped."""
    stopped = [row for row in rows if not row["timed_out"]]
    if len(stopped) < 2:
        raise ValueError(f"stops: {len(stopped)} of {len(rows)} seeds stopped, too few for a spread")
    stops = [row["stop_vcrb_mv"] for row in stopped]
    pulses = [row["pulses"] for row in stopped]
    return {"seeds": len(rows), "stopped": len(stopped), "timed_out": len(rows) - len(stopped),
            "stop_mean_mv": statistics.fmean(stops), "stop_std_mv": statistics.stdev(stops),
            "pulses_mean": statistics.fmean(pulses), "pulses_std": statistics.stdev(pulses)}


def write_rows(path, rows):
    with Path(path).open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=FIELDS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "" if row.get(key) is None else row[key] for key in FIELDS})


def write_summary(path, figures):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["figure", "value"])
        for name, value in figures.items():
            writer.writerow([name, value])


def write_steps(path, vcin, vcrb, fractions):
    with Path(path).open("w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["pulse", "vcin_mv", "vcrb_mv", "fraction"])
        for index, fraction in enumerate(fractions):
            writer.writerow([index + 1, f"{vcin[index] * 1e3:.5f}", f"{vcrb[index] * 1e3:.5f}", f"{fraction:.6f}"])


def line(row):
    seed = f"seed {row['seed']:3d}  " if "seed" in row else ""
    if row["timed_out"]:
        return f"{seed}time-out after {row['pulses']} pulses, Vcrb {row['end_vcrb_mv']:.4f} mV at the end"
    return f"{seed}{row['pulses']:4d} pulses, stop at Vcrb {row['stop_vcrb_mv']:8.4f} mV, Vcin {row['stop_vcin_mv']:8.4f} mV"


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m tarn_sizer.benches.stops",
                                     description="where one transistor-level active subtraction stops, noise on")
    parser.add_argument("--seeds", type=int, default=SEEDS)
    parser.add_argument("--ratio", type=float, default=RATIO, help="Vi / Vr")
    parser.add_argument("--step", type=int, default=STEP, help="conversion step, Vr = vref / 2**step")
    parser.add_argument("--w-um", type=float, default=W_UM, help="S6 width")
    parser.add_argument("--l-um", type=float, default=L_UM, help="S6 length")
    parser.add_argument("--on-ns", type=float, default=ON_NS, help="S6 on-time a pulse")
    parser.add_argument("--cycle-ns", type=float, default=CYCLE_NS, help="loop cycle, reset and enable")
    parser.add_argument("--reset-ns", type=float, help="comparator reset a cycle, the comparator bench's unless given")
    parser.add_argument("--code", type=int, default=CODE, help="comparator trim code")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="time-out in decisions")
    parser.add_argument("--toggles", type=int, default=TOGGLES, help="booster toggles before the phase")
    parser.add_argument("--passive-ns", type=float, default=PASSIVE_NS, help="passive settling before the loop")
    parser.add_argument("--extracted", default=str(EXTRACTED), help="folder of the extracted cells")
    parser.add_argument("--spec", default="design/dlsar.toml")
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--work", default=str(WORK))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    spec = specification.read(ROOT / options.spec)
    sizing = render.read_sizing(ROOT / options.sizing)
    kit = Kit(spec.kit)
    work = Path(options.work).resolve()
    cells = netlists(options.extracted)
    header = typical_header(kit, spec, work)
    vr = spec.vref / 2 ** options.step
    vi = options.ratio * vr
    reset_ns = spec.comparator["reset_ns"] if options.reset_ns is None else options.reset_ns
    loop = Loop(options.cycle_ns, options.on_ns, reset_ns, options.cycles, options.toggles, options.passive_ns)
    device = dict(w_um=options.w_um, l_um=options.l_um, code=options.code)
    print(f"stops: Vi {vi * 1e3:.5g} mV, Vr {vr * 1e3:.5g} mV, code {options.code}, S6 {options.w_um:g} by "
          f"{options.l_um:g} um, {options.on_ns:g} ns a pulse, {options.cycle_ns:g} ns a cycle with "
          f"{reset_ns:g} ns of reset, time-out {options.cycles} decisions, tt 27 C")

    # noise off, with the steps of its pulses
    plain, plain_cpu = quiet(kit, header, cells, spec, sizing, work / "quiet", vi, vr, loop=loop, **device)
    print(f"passive    Vcin {plain['passive_vcin_mv']:.4f} mV, Vcrb {plain['passive_vcrb_mv']:.4f} mV "
          f"(eq. 11 with equal plates {(2 * vi - vr) / 3 * 1e3:.4f} and {(2 * vr - vi) / 3 * 1e3:.4f} mV)")
    print(f"quiet      {line(plain)}, {plain_cpu:.1f} CPU s")
    figures = {"passive_vcin_mv": plain["passive_vcin_mv"], "passive_vcrb_mv": plain["passive_vcrb_mv"],
               "quiet_timed_out": int(plain["timed_out"]), "quiet_pulses": plain["pulses"],
               "quiet_stop_mv": "" if plain["timed_out"] else plain["stop_vcrb_mv"], "quiet_cpu_s": plain_cpu}
    if plain["pulses"] > 0:
        vcin, vcrb, fractions = steps(work / "quiet" / "trace.txt", loop, plain["pulses"])
        first = fractions[:FIRST]
        print("first pulses, fraction of Vcin + Vcrb: " + " ".join(f"{value:.5f}" for value in first))
        figures["fraction_first"] = float(np.mean(first))
        write_steps(work / "quiet" / "steps.csv", vcin, vcrb, fractions)

    # the seeds
    before = runner.children_cpu()
    rows = run(kit, header, cells, spec, sizing, work / "seeds", options.seeds, vi, vr, options.w_um, options.l_um,
               options.on_ns, options.cycle_ns, options.code, reset_ns=reset_ns, cycles=options.cycles,
               toggles=options.toggles, passive_ns=options.passive_ns)
    cpu = runner.children_cpu() - before
    for row in rows:
        print(line(row))
    write_rows(work / "seeds.csv", rows)
    figures |= {"seeds_cpu_s": cpu, "run_cpu_s": cpu / len(rows)}
    if len(rows) >= 2:
        figures |= summary(rows)
        print(f"stop       {figures['stop_mean_mv']:.4f} mV mean, {figures['stop_std_mv']:.4f} mV sd over "
              f"{figures['stopped']} of {figures['seeds']} seeds, {figures['timed_out']} timed out")
        print(f"pulses     {figures['pulses_mean']:.2f} mean, {figures['pulses_std']:.2f} sd")
    write_summary(work / "summary.csv", figures)
    print(f"{len(rows)} seeds in {cpu:.1f} CPU s, {cpu / len(rows):.1f} s a run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
