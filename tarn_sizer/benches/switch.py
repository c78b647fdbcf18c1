# ==============================================================================
# switch.py    own benches of S0 and S1 on the drawn booster
# ==============================================================================
from pathlib import Path

from .. import decks, render, runner
from ..kit import Corner
from . import hold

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
