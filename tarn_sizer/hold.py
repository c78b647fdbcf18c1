# ==============================================================================
# hold.py    hold-leakage window of S0 on the extracted cells
# ==============================================================================
from pathlib import Path

from . import runner
from .kit import Kit, read_corners

LIMITS   = "signoff/dlsar.limits.toml"
NETLISTS = Path("build/signoff/dlsar/netlists")
LSB      = 1.2 / 256
HOLD_NS  = 900.0

# held level against the input level during the hold
CASES = (
    ("full_scale_held_input_at_zero", 1.2, 0.0),
    ("full_scale_held_input_at_full", 1.2, 1.2),
    ("zero_held_input_at_full",       0.0, 1.2),
    ("zero_held_input_at_zero",       0.0, 0.0),
)


CELLS    = ("dlsar_capacitors.spice", "dlsar_switch.spice")


def deck(kit, corner, temp, held, vin, netlists=NETLISTS):
    models = kit.model_lines(corner)
    cells  = [f".include {(Path(netlists) / name).resolve()}" for name in CELLS]
    return "\n".join([
        f"* hold window of S0, {held:g} V held, input at {vin:g} V",
        *models, *cells, f".temp {temp:g}",
        "xcaps vcin vra vrbt vrbb vcix 0 dlsar_capacitors",
        "xswitch vin vcin vra vrbt phi0 phi0_b phi1 phi1_b avdd 0 dlsar_switch",
        f"vavdd avdd 0 {corner.vdd:g}", "vphi0 phi0 0 0", f"vphi0_b phi0_b 0 {corner.vdd:g}",
        "vphi1 phi1 0 0", f"vphi1_b phi1_b 0 {corner.vdd:g}",
        "vvra vra 0 0.6", "vvrbt vrbt 0 0.3", "vvrbb vrbb 0 0", "vvcix vcix 0 0",
        f"vvin vin 0 pwl(0 {held:g} 1n {held:g} 2n {vin:g})",
        f".ic v(vcin)={held:g}",
        ".control", f"tran 1n {HOLD_NS + 2:g}n 0 1n",
        "meas tran start find v(vcin) at=2n", f"meas tran end find v(vcin) at={HOLD_NS + 2:g}n",
        f"let droop = (end - start) / {LSB:.9g}",
        "echo \"tarn droop_lsb = $&droop\"", ".endc", ".end", ""])


def corner_named(name, limits=LIMITS):
    _, corners = read_corners(limits)
    chosen = [corner for corner in corners if corner.name == name]
    if not chosen:
        raise ValueError(f"corner {name!r} is not in {limits}")
    return chosen[0]


def droops(kit, corner, temp, folder, netlists=NETLISTS):
    for name in CELLS:
        if not (Path(netlists) / name).is_file():
            raise RuntimeError(f"{Path(netlists) / name} does not exist; run signoff first")
    jobs = [(deck(kit, corner, temp, held, vin, netlists), Path(folder) / name, ["droop_lsb"])
            for name, held, vin in CASES]
    return {name: values["droop_lsb"] for (name, _, _), values in zip(CASES, runner.run_many(kit, jobs))}


def main(corner_name, temp, folder):
    kit = Kit("ihp-sg13g2")
    corner = corner_named(corner_name)
    results = droops(kit, corner, temp, folder)
    print(f"hold window {HOLD_NS:g} ns at {corner_name} {temp:g} C, droop of Cin in LSB")
    for name, held, vin in CASES:
        print(f"  {name:<32} held {held:3.1f} V  input {vin:3.1f} V  {results[name]:+8.3f}")
