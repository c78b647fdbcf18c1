# ==============================================================================
# switch.py    own benches of S0 and S1 on the drawn booster
# ==============================================================================
from pathlib import Path

from .. import decks, render, runner
from ..kit import Corner
from . import capacitance, hold

POINTS = ("cold_low_supply", "cold", "hot")


class Schematic:
    """The schematic netlists of the cells at one corner, laid out as signoff lays out
    the extracted ones: a models file and a cells file. With spec, the top plates and
    gates of the boosters carry the wiring that the sizer assumes extraction will add,
    so that the bench holds the sizer's equations to the same circuit."""

    def __init__(self, kit, sizing, corner, folder, spec=None):
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        self.header, self.netlist, self.vdd = folder / "models.spice", folder / "cells.spice", corner.vdd
        self.temp = corner.temp
        self.header.write_text(decks.ENVIRONMENT.get_template(f"{decks.FOLDER}/models.j2").render(
            about=f"{corner.process} {corner.temp:g} C, cap_{corner.cap}", models=kit.model_lines(corner, thick=True),
            temp=corner.temp))
        cells = [render.render(cell, sizing, "tarn-sizer benches") for cell in render.CELLS]
        if spec is not None:
            cells = [text.replace(".ends dlsar_switch", decks.ENVIRONMENT.get_template(f"{decks.FOLDER}/loads.j2").render(
                switches=render.SWITCHES, top=spec.boost["top_wiring_ff"], gate=spec.boost["gate_wiring_ff"]))
                     for text in cells]
        self.netlist.write_text("".join(cells))

    def context(self):
        return {"header": self.header, "netlist": self.netlist, "vdd": self.vdd}


def corners(spec):
    """Settling at ss and the coldest temperature at both ends of the supply, hold at ff
    and the hottest."""
    return {
        "cold_low_supply": Corner("ss", "ss", spec.vdd_min, spec.cold, cap="wcs"),
        "cold":            Corner("ss", "ss", spec.vdd, spec.cold, cap="wcs"),
        "hot":             Corner("ff", "ff", spec.vdd, spec.hot, cap="bcs"),
    }


def benches(kit, spec, sizing, folder):
    """The hold bench's cases on the schematic at each point, with their figures."""
    folder = Path(folder)
    cases = {}
    for point, corner in corners(spec).items():
        setup = Schematic(kit, sizing, corner, folder / point, spec)
        for key, job in hold.jobs(setup, spec, folder / point).items():
            cases[(point, *key)] = job
    outcomes = runner.run_many(kit, list(cases.values()))
    results = {}
    for point in POINTS:
        own = {key[1:]: values for key, values in zip(cases, outcomes) if key[0] == point}
        paths = {key[1:]: job[1] for key, job in cases.items() if key[0] == point}
        results[point] = hold.figures(spec, own, paths)
    return {
        name: {
            "settle_ns":         results["cold_low_supply"][f"settling_{name}_ns"],
            "settle_nominal_ns": results["cold"][f"settling_{name}_ns"],
            "droop_lsb":         results["hot"][f"droop_{name}_lsb"],
            "injection_lsb":     max(results["cold"][f"injection_{name}_lsb"], results["hot"][f"injection_{name}_lsb"],
                                     key=abs),
            "injection_cold_lsb": results["cold"][f"injection_{name}_lsb"],
            "injection_hot_lsb":  results["hot"][f"injection_{name}_lsb"],
            "injection_low_lsb":  results["cold"][f"injection_{name}_low_lsb"],
            "injection_high_lsb": results["cold"][f"injection_{name}_high_lsb"],
        }
        for name in render.SWITCHES
    }


# ------------------------------------------------------------------------------
# Capacitance of a booster's nodes, and of one switch finger
# ------------------------------------------------------------------------------
def booster_levels(spec, name, gate_v):
    """Levels of the schematic switch with half A of name boosted to gate_v: its phase
    high, its top plate joined to the gate, its bottom plate at the supply; the other
    switch open."""
    vdd, other = spec.vdd, "s0" if name == "s1" else "s1"
    phase, rest = f"phi{name[1:]}", f"phi{other[1:]}"
    return ({"vin": spec.vref / 2, "vcin": spec.vref / 2, "vra": spec.vref / 2, "vrbt": spec.vref / 2,
             phase: vdd, f"{phase}_b": 0.0, rest: 0.0, f"{rest}_b": vdd, "avdd": vdd, "avss": 0.0},
            {f"{name}_ta": gate_v, f"{name}_ba": vdd, f"{name}_g": gate_v})


def booster_netlist(text, spec, name, gate_v, driven):
    """The schematic cells with sources on the nodes of half A of name, driven on one."""
    _, inner = booster_levels(spec, name, gate_v)
    drive = decks.ENVIRONMENT.get_template(f"{decks.FOLDER}/booster_drive.j2").render(levels=inner, driven=driven)
    if ".ends dlsar_switch" not in text:
        raise ValueError("the cells hold no dlsar_switch")
    return text.replace(".ends dlsar_switch", drive, 1)


def booster_deck(header, netlist, spec, name, gate_v, driven):
    ports, inner = booster_levels(spec, name, gate_v)
    return decks.render("booster_capacitance", header=header, netlist=netlist, switch=name, driven=driven,
                        levels=ports, nodes=list(inner), frequency=capacitance.FREQUENCY)


def booster_matrix(kit, spec, sizing, corner, name, gate_v, folder):
    """Capacitance matrix (farads) of the top plate, bottom plate and gate of half A of
    name on the schematic, boosted to gate_v."""
    folder = Path(folder)
    nodes = list(booster_levels(spec, name, gate_v)[1])
    setup = Schematic(kit, sizing, corner, folder / "cells")
    text = setup.netlist.read_text()

    def deck(driven):
        netlist = folder / f"cells_{driven}.spice"
        netlist.write_text(booster_netlist(text, spec, name, gate_v, driven))
        return booster_deck(setup.header, netlist, spec, name, gate_v, driven)

    return capacitance.port_matrix(kit, deck, nodes, folder, f"{name}_booster")


def booster_devices(matrix, name, fingers, finger_f):
    """The top plate's capacitance to all but its capacitor and gate, and the gate's to
    all but its top plate less the switch fingers', each in farads."""
    top, bottom, gate = f"{name}_ta", f"{name}_ba", f"{name}_g"
    top_f = matrix.loc[top, top] + matrix.loc[top, bottom] + matrix.loc[top, gate]
    gate_f = matrix.loc[gate, gate] + matrix.loc[gate, top] - fingers * finger_f
    return top_f, gate_f


def finger_deck(kit, corner, device, w_um, l_um, gate_v, source_v):
    return decks.render("finger_capacitance", models=kit.model_lines(corner, thick=device.endswith("hv_nmos")),
                        temp=corner.temp, device=device, w=w_um, l=l_um, gate=gate_v, source=source_v,
                        frequency=capacitance.FREQUENCY)


def finger_capacitance(kit, corner, device, w_um, l_um, gate_v, source_v, folder):
    """Gate capacitance (farads) of one finger by AC, and the cgg of its operating point."""
    values = runner.run(kit, finger_deck(kit, corner, device, w_um, l_um, gate_v, source_v), folder,
                        ["ac_f", "cgg_f"])
    return values["ac_f"], values["cgg_f"]
