# ==============================================================================
# render.py    netlists from Jinja2 templates and the sizing
# ==============================================================================
import tomllib
from pathlib import Path

import jinja2

from . import ROOT

TEMPLATES = ROOT / "templates"
CELLS     = ("dlsar_capacitors", "dlsar_switch", "dlsar_comparator", "dlsar_delay_line", "dlsar_discharge_driver")

# keys of each sizing table and the type of their values
CAPACITOR_KEYS  = {"w_um": float, "l_um": float, "cin_w_um": float, "cin_l_um": float,
                   "replica_margin_um": float}
SWITCH_KEYS     = {"finger_um": float, "l_um": float, "fingers": int, "dummy_finger_um": float, "dummies_on": list}
BOOST_KEYS      = {"cap_side_um": float, "charge_w_um": float, "pass_w_um": float, "pull_w_um": float,
                   "hv_l_um": float, "first_nmos_um": float, "first_pmos_um": float, "second_nmos_um": float,
                   "second_pmos_um": float, "lv_l_um": float}
COMPARATOR_KEYS = {"setter_w_um": float, "setter_l_um": float, "mirror_fingers": int, "decouple_w_um": float,
                   "decouple_l_um": float, "tail_w_um": float, "tail_l_um": float, "tail_fingers": int,
                   "pair_w_um": float, "pair_l_um": float, "pair_fingers": int, "latch_w_um": float,
                   "latch_l_um": float, "clamp_w_um": float, "recovery_w_um": float, "lv_l_um": float,
                   "second_tail_w_um": float, "second_input_w_um": float, "second_input_l_um": float,
                   "second_latch_w_um": float, "second_reset_w_um": float, "gate_nmos_um": float,
                   "gate_pmos_um": float, "out_nmos_um": float, "out_pmos_um": float, "trim_bits": int,
                   "unit_w_um": float, "unit_l_um": float, "steer_w_um": float, "tap_w_um": float,
                   "sink_w_um": float, "sink_l_um": float, "trim_diode_w_um": float, "delay_l_um": float}
DELAY_LINE_KEYS = {"gate_nmos_um": float, "gate_pmos_um": float, "l_um": float, "series_w_um": float,
                   "series_l_um": float, "pull_w_um": float, "c_nmos_um": float, "c_l_um": float,
                   "c_pmos_um": float, "s9_w_um": float, "s9_l_um": float}
DRIVER_KEYS     = {"gate_nmos_um": float, "gate_pmos_um": float, "l_um": float, "a_pmos_um": float,
                   "a_nmos_um": float, "s8_w_um": float, "s6_w_um": float, "s6_l_um": float, "s7_w_um": float,
                   "m0_w_um": float, "m0_l_um": float}
# the loop cells and the key that holds each one's sizes
LOOP_CELLS      = {"dlsar_delay_line": "delay_line", "dlsar_discharge_driver": "discharge_driver"}
SWITCHES        = ("s0", "s1")
DRAWN           = "hv_boosted"
DEVICES         = ("sg13_hv_nmos", "sg13_lv_nmos")


def check_table(path, name, table, keys):
    if not isinstance(table, dict):
        raise ValueError(f"{path}: no [{name}] table")
    for key, kind in keys.items():
        if key not in table:
            raise ValueError(f"{path}: [{name}] lacks {key}")
        value = table[key]
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0):
            raise ValueError(f"{path}: [{name}] {key} must be a positive number, not {value!r}")
        if kind is int and (isinstance(value, bool) or not isinstance(value, int) or value < 1):
            raise ValueError(f"{path}: [{name}] {key} must be a whole number of 1 or more, not {value!r}")
        if kind is list and not isinstance(value, list):
            raise ValueError(f"{path}: [{name}] {key} must be a list, not {value!r}")


def check_sizing(sizing, path="sizing", comparator=True, loop_cells=True):
    check_table(path, "capacitor", sizing.get("capacitor"), CAPACITOR_KEYS)
    switches, boosts = sizing.get("switch"), sizing.get("boost")
    for name in SWITCHES:
        entry = (switches or {}).get(name)
        check_table(path, f"switch.{name}", entry, SWITCH_KEYS)
        if entry.get("device") not in DEVICES:
            raise ValueError(f"{path}: [switch.{name}] device must be one of {', '.join(DEVICES)}, "
                             f"not {entry.get('device')!r}")
        if entry.get("kind") != DRAWN:
            raise ValueError(f"{path}: [switch.{name}] kind must be {DRAWN!r}, the only switch drawn, "
                             f"not {entry.get('kind')!r}")
        check_table(path, f"boost.{name}", (boosts or {}).get(name), BOOST_KEYS)
    if comparator:
        check_table(path, "comparator", sizing.get("comparator"), COMPARATOR_KEYS)
    if loop_cells:
        check_table(path, "delay_line", sizing.get("delay_line"), DELAY_LINE_KEYS)
        check_table(path, "discharge_driver", sizing.get("discharge_driver"), DRIVER_KEYS)
    return sizing


def read_sizing(path):
    path = Path(path)
    try:
        sizing = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"{path}: no sizing file") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not a readable sizing: {error}") from None
    return check_sizing(sizing, path)


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def dummy_sides(name, entry, a, b):
    sides = list(entry["dummies_on"])
    if not sides or any(side not in (a, b) for side in sides) or len(set(sides)) != len(sides):
        raise ValueError(f"switch {name}: dummies_on must name {a} or {b}, each once, not {sides}")
    return sides


def switch_view(name, about, sizing, a, b, phase, phase_b):
    entry, boost = sizing["switch"][name], sizing["boost"][name]
    # a half's NOR takes the other phase and the other half's bottom plate
    halves = [
        {"name": "a", "about": f"switch gate boosted while {phase} is high", "phase": phase_b,
         "nor": f"{name}_na", "stack": f"{name}_sa", "first": f"{name}_ia", "bottom": f"{name}_ba",
         "top": f"{name}_ta", "gate": f"{name}_g", "other": f"{name}_bb", "other_top": f"{name}_tb"},
        {"name": "b", "about": f"dummy gate boosted while {phase_b} is high", "phase": phase,
         "nor": f"{name}_nb", "stack": f"{name}_sb", "first": f"{name}_ib", "bottom": f"{name}_bb",
         "top": f"{name}_tb", "gate": f"{name}_gd", "other": f"{name}_ba", "other_top": f"{name}_ta"},
    ]
    return {
        "name": name, "about": about, "a": a, "b": b, "fingers": int(entry["fingers"]), "device": entry["device"],
        "finger": um(entry["finger_um"]), "l": um(entry["l_um"]),
        "dummy": um(entry["dummy_finger_um"]), "dummies": dummy_sides(name, entry, a, b), "halves": halves,
        "boost": {"cap": um(boost["cap_side_um"]), "charge": um(boost["charge_w_um"]), "pass": um(boost["pass_w_um"]),
                  "pull": um(boost["pull_w_um"]), "hv_l": um(boost["hv_l_um"]), "lv_l": um(boost["lv_l_um"]),
                  "first_n": um(boost["first_nmos_um"]), "first_p": um(boost["first_pmos_um"]),
                  "second_n": um(boost["second_nmos_um"]), "second_p": um(boost["second_pmos_um"])},
    }


def comparator_view(sizing):
    entry = sizing["comparator"]
    view = {"l": um(entry["lv_l_um"]), "gate_n": um(entry["gate_nmos_um"]), "gate_p": um(entry["gate_pmos_um"]),
            "out_n": um(entry["out_nmos_um"]), "out_p": um(entry["out_pmos_um"])}
    for key, value in entry.items():
        if key.endswith("_um") and key not in ("lv_l_um", "gate_nmos_um", "gate_pmos_um", "out_nmos_um",
                                               "out_pmos_um"):
            view[key.removesuffix("_um")] = um(value)
        elif isinstance(value, int) and not isinstance(value, bool):
            view[key] = value
    return view


def trim_bits(sizing):
    entry = sizing["comparator"]
    return [{"index": bit, "units": 2 ** bit, "w": um(entry["unit_w_um"] * 2 ** bit)}
            for bit in range(int(entry["trim_bits"]))]


def context(sizing, cell, generator):
    capacitor = sizing["capacitor"]
    return {
        "banner": f"* generated by {generator} from templates/{cell}.spice.j2 and design/sizing.toml",
        "cap": {"w": um(capacitor["w_um"]), "l": um(capacitor["l_um"]),
                "cin_w": um(capacitor["cin_w_um"]), "cin_l": um(capacitor["cin_l_um"])},
        "switches": [
            switch_view("s0", "sampling switch, vin to vcin", sizing, "vin", "vcin", "phi0", "phi0_b"),
            switch_view("s1", "halving switch, vra to vrbt", sizing, "vra", "vrbt", "phi1", "phi1_b"),
        ],
    } | (comparator_context(sizing) if cell == "dlsar_comparator" else {}) | loop_context(sizing, cell)


def short_names(entry):
    """A loop cell's sizes under their template names: _nmos_um and _pmos_um as _n
    and _p, _um dropped, each as an SPICE length."""
    view = {}
    for key, value in entry.items():
        name = key.removesuffix("_um")
        name = name.removesuffix("_nmos") + "_n" if name.endswith("_nmos") else name
        name = name.removesuffix("_pmos") + "_p" if name.endswith("_pmos") else name
        view[name] = um(value)
    return view


def loop_context(sizing, cell):
    if cell == "dlsar_delay_line":
        return {"d": short_names(sizing["delay_line"])}
    if cell == "dlsar_discharge_driver":
        return {"r": short_names(sizing["discharge_driver"])}
    return {}


def comparator_context(sizing):
    return {
        "c": comparator_view(sizing),
        "bits": trim_bits(sizing),
        "trim_ports": " ".join(f"trim{bit}" for bit in reversed(range(int(sizing["comparator"]["trim_bits"])))),
    }


def render(cell, sizing, generator="tarn-sizer netlists"):
    check_sizing(sizing, comparator=cell == "dlsar_comparator", loop_cells=cell in LOOP_CELLS)
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                                     keep_trailing_newline=True)
    return environment.get_template(f"{cell}.spice.j2").render(context(sizing, cell, generator))


def main(sizing_path, out):
    sizing = read_sizing(sizing_path)
    folder = Path(out)
    folder.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (folder / f"{cell}.spice").write_text(render(cell, sizing))
        print(f"netlist {folder / cell}.spice")
