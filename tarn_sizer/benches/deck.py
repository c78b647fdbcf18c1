# ==============================================================================
# deck.py    one rendered deck and its run folder, for a hand run
# ==============================================================================
from pathlib import Path

from .. import ROOT, decks, render
from ..kit import Kit, read_corners
from ..sizing import comparator as comparator_sizing, switch as switch_sizing, tables
from . import comparator, hold, loop, prediction, share, stops, switch

LIMITS     = "signoff/dlsar.limits.toml"
SIGNOFF    = Path("build/signoff/dlsar")
NMOS       = "sg13_lv_nmos"

# held-level step of the S0 leakage deck, for the slope of its current
S0_LEAKAGE_PROBE = 0.015


class Point:
    """Everything a deck builder may need at one corner and temperature."""

    def __init__(self, kit, spec, sizing, corner, folder, signoff=SIGNOFF, schematic=False):
        self.kit, self.spec, self.sizing, self.corner = kit, spec, sizing, corner
        self.folder, self.signoff, self.schematic = Path(folder), Path(signoff), schematic
        self.side = sizing["capacitor"]["w_um"]

    def setup(self, bench="prediction"):
        """A command bench's setup from the run folder that signoff left at this point, or
        on the schematic netlists, written into the deck's folder."""
        if self.schematic:
            return switch.Schematic(self.kit, self.sizing, self.corner, self.folder)
        run = self.signoff / "spec" / bench / f"{self.corner.name}_temp_{self.corner.temp:g}"
        environment = {"SIGNOFF_HEADER": str((run / "header.spice").resolve()),
                       "SIGNOFF_NETLIST": str((run / "cells.spice").resolve()),
                       "SIGNOFF_DIR": str(self.folder), "SIGNOFF_VDD": str(self.corner.vdd),
                       "SIGNOFF_PROCESS": self.corner.process, "SIGNOFF_TEMP": str(self.corner.temp)}
        try:
            return prediction.Setup(environment)
        except RuntimeError as error:
            raise RuntimeError(f"{error}; run signoff first") from None


# ------------------------------------------------------------------------------
# Builders, each at the case the tool runs or the first of its cases
# ------------------------------------------------------------------------------
def table_sweep(point):
    return tables.sweep_deck(point.kit, NMOS, point.corner, point.corner.temp, tables.VSB[0])


def charge_share(point):
    return share.share_deck(point.kit, point.side, point.side, 1, corner=point.corner)


def hold_s0(point):
    spec = point.spec
    _, start, target = hold.S0_CASES[0]
    return hold.s0_deck(point.setup("hold"), spec, start * spec.vref, target * spec.vref, start * spec.vref)


def hold_s1(point):
    spec = point.spec
    _, vra, vrbt, far = hold.S1_CASES[0]
    return hold.s1_deck(point.setup("hold"), spec, vra * spec.vref, vrbt * spec.vref, far * spec.vref)


def s0_leakage(point):
    held, vin = point.spec.input_max, point.spec.input_min
    return decks.render("s0_leakage", models=point.kit.model_lines(point.corner, thick=True),
                        netlist=ROOT / "netlist" / "dlsar_switch.spice", temp=point.corner.temp,
                        vdd=point.corner.vdd, held=held, vin=vin, probe=S0_LEAKAGE_PROBE)


def device_points(point):
    return prediction.device_deck(point.setup())


def comparator_bias(point):
    setup, cells = point.setup(), point.sizing["comparator"]
    probes = prediction.comparator_probes(Path(setup.netlist).read_text(), cells)
    return prediction.comparator_deck(setup, point.spec, int(cells["trim_bits"]), probes)


def phase_capacitance(point):
    return prediction.capacitance_deck(point.setup(), point.spec, "halving", prediction.HALVING_PORTS[0])


def halving_current(point):
    setup = point.setup()
    cra, crb = prediction.pair_halving(prediction.phase_matrix(point.kit, setup, point.spec, "halving",
                                                               point.folder / "before"))
    return prediction.current_plan(setup, point.spec, cra, crb)[1]


def halving_window(point):
    setup = point.setup()
    before = point.folder / "before"
    cra, crb = prediction.pair_halving(prediction.phase_matrix(point.kit, setup, point.spec, "halving", before))
    differences, currents = prediction.switch_current(point.kit, setup, point.spec, cra, crb, before)
    return prediction.window_deck(setup, point.spec, differences[0] / currents[0], cra, crb)


def halving_edge(point):
    return prediction.edge_deck(point.kit, point.setup(), point.spec, point.corner.vdd)


def booster_capacitance(point):
    """The schematic dlsar_switch with half A of S1 boosted to the sizer's level, its gate driven."""
    setup = switch.Schematic(point.kit, point.sizing, point.corner, point.folder / "cells")
    gate = point.sizing["prediction"]["s1"]["gate_v"]
    netlist = (point.folder / "cells_s1_g.spice").resolve()
    netlist.write_text(switch.booster_netlist(setup.netlist.read_text(), point.spec, "s1", gate, "s1_g"))
    return switch.booster_deck(setup.header, netlist, point.spec, "s1", gate, "s1_g")


def finger_capacitance(point):
    spec = point.spec
    return switch.finger_deck(point.kit, point.corner, switch_sizing.HV, spec.finger_um, spec.hv_l_um,
                              point.sizing["prediction"]["s1"]["gate_v"], switch_sizing.channel_level("s1", spec))


def subtraction_window(point):
    return prediction.subtraction_deck(point.setup())


def comparator_search(point):
    spec = point.spec
    return comparator.deck(point.setup("comparator"), spec, point.sizing, spec.comparator["levels_v"], delay=True,
                           energy=True)


def comparator_decision(point):
    code = 2 ** (int(point.sizing["comparator"]["trim_bits"]) - 1)
    return comparator.decision_deck(point.setup("comparator"), point.spec, point.sizing, code, 0.0, 1)


def subtraction_loop(point):
    setup = point.setup()
    cells = [setup.netlist] if point.schematic else [setup.netlist, point.setup("comparator").netlist]
    loop = stops.Loop(stops.CYCLE_NS, stops.ON_NS, point.spec.comparator["reset_ns"])
    vr = point.spec.vref / 2 ** stops.STEP
    return stops.loop_deck(setup.header, cells, point.spec, point.sizing, point.corner.vdd, 1, stops.RATIO * vr, vr,
                           stops.W_UM, stops.L_UM, stops.CODE, loop)


def discharge_loop(point):
    setup = point.setup("loop")
    netlists = [ROOT / "netlist" / f"{cell}.spice" for cell in loop.CELLS] if point.schematic else [setup.netlist]
    design = point.sizing["loop"]
    vr = point.spec.vref / 2 ** loop.STEP
    ratio = dict(loop.CASES)["narrow"]
    return loop.deck(setup.header, netlists, point.sizing, point.corner.vdd, ratio * vr, vr, int(design["threshold"]),
                     int(design["timeouts"][loop.STEP - 1]))


def comparator_noise(point):
    spec, cells = point.spec, point.sizing["comparator"]
    lookups = {device: tables.Lookup(tables.load(device, point.corner.process, point.corner.temp))
               for device in (comparator_sizing.NMOS, comparator_sizing.PMOS)}
    vsg = comparator_sizing.bias(lookups, cells, point.corner.vdd)["vsg_v"]
    level = spec.comparator["search_level_v"]
    return comparator_sizing.noise_deck(point.kit, point.corner, cells, vsg, level)


BUILDERS = {
    "table_sweep":         table_sweep,
    "charge_share":        charge_share,
    "hold_s0":             hold_s0,
    "hold_s1":             hold_s1,
    "s0_leakage":          s0_leakage,
    "device_points":       device_points,
    "comparator_bias":     comparator_bias,
    "phase_capacitance":   phase_capacitance,
    "halving_current":     halving_current,
    "halving_window":      halving_window,
    "halving_edge":        halving_edge,
    "booster_capacitance": booster_capacitance,
    "finger_capacitance":  finger_capacitance,
    "subtraction_window":  subtraction_window,
    "comparator_search":   comparator_search,
    "comparator_decision": comparator_decision,
    "comparator_noise":    comparator_noise,
    "subtraction_loop":    subtraction_loop,
    "discharge_loop":      discharge_loop,
}


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def write(name, spec, sizing_path, corner_name, temp, out, limits=LIMITS, signoff=SIGNOFF, schematic=False):
    """Render deck NAME at a corner and temperature into its own folder with the
    .spiceinit that the tool's runs use; returns the folder. The decks of the command
    benches take the cells that signoff extracted, or with schematic the netlists."""
    if name not in BUILDERS:
        raise ValueError(f"no deck {name!r}; the decks are {', '.join(sorted(BUILDERS))}")
    _, corners = read_corners(limits)
    chosen = [corner for corner in corners if corner.name == corner_name]
    if not chosen:
        raise ValueError(f"corner {corner_name!r} is not in {limits}")
    corner = chosen[0].at(temp=float(temp))
    kit = Kit(spec.kit)
    folder = Path(out) / f"{name}_{corner.name}_{corner.temp:g}"
    folder.mkdir(parents=True, exist_ok=True)
    point = Point(kit, spec, render.read_sizing(sizing_path), corner, folder, signoff, schematic)
    text = BUILDERS[name](point)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(decks.spiceinit(kit))
    return folder


def main(name, spec, sizing_path, corner_name, temp, out, schematic=False):
    folder = write(name, spec, sizing_path, corner_name, temp, out, schematic=schematic)
    print(f"deck {folder / 'deck.sp'}")
    print(f"run:  cd {folder} && PDK_ROOT={Kit(spec.kit).root} PDK={spec.kit} ngspice -b deck.sp")
