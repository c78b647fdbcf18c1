# ==============================================================================
# hold.py    hold-leakage window of S0 on the extracted cells
# ==============================================================================
from pathlib import Path

from .. import decks, runner, spec as specification
from ..kit import Kit, read_corners

LIMITS   = "signoff/dlsar.limits.toml"
NETLISTS = Path("build/signoff/dlsar/netlists")
CELLS    = ("dlsar_capacitors.spice", "dlsar_switch.spice")

# held level against the input level during the hold
CASES = (
    ("full_scale_held_input_at_zero", 1.2, 0.0),
    ("full_scale_held_input_at_full", 1.2, 1.2),
    ("zero_held_input_at_full",       0.0, 1.2),
    ("zero_held_input_at_zero",       0.0, 0.0),
)


def deck(kit, spec, corner, temp, held, vin, netlists=NETLISTS):
    return decks.render("hold_window", models=kit.model_lines(corner),
                        netlists=[Path(netlists) / name for name in CELLS], temp=temp, vdd=corner.vdd,
                        held=held, vin=vin, hold_ns=spec.conversion_ns, lsb=spec.lsb)


def corner_named(name, limits=LIMITS):
    _, corners = read_corners(limits)
    chosen = [corner for corner in corners if corner.name == name]
    if not chosen:
        raise ValueError(f"corner {name!r} is not in {limits}")
    return chosen[0]


def droops(kit, spec, corner, temp, folder, netlists=NETLISTS):
    netlists = Path(netlists).resolve()
    for name in CELLS:
        if not (Path(netlists) / name).is_file():
            raise RuntimeError(f"{Path(netlists) / name} does not exist; run signoff first")
    jobs = [(deck(kit, spec, corner, temp, held, vin, netlists), Path(folder) / name, ["droop_lsb"])
            for name, held, vin in CASES]
    return {name: values["droop_lsb"] for (name, _, _), values in zip(CASES, runner.run_many(kit, jobs))}


def main(corner_name, temp, folder):
    spec = specification.read()
    kit = Kit(spec.kit)
    corner = corner_named(corner_name)
    results = droops(kit, spec, corner, temp, folder)
    print(f"hold window {spec.conversion_ns:g} ns at {corner_name} {temp:g} C, droop of Cin in LSB")
    for name, held, vin in CASES:
        print(f"  {name:<32} held {held:3.1f} V  input {vin:3.1f} V  {results[name]:+8.3f}")
