# ==============================================================================
# sizing.py    sizing predictions against their own benches
# ==============================================================================
from pathlib import Path

from .. import render
from ..kit import Kit
from . import share, switch

FIGURES = ("settle_ns", "settle_nominal_ns", "droop_lsb", "injection_cold_lsb", "injection_hot_lsb",
           "injection_low_lsb", "injection_high_lsb")


def main(spec, sizing_path, work):
    """The predictions in the sizing file against ngspice: the hold bench's cases on the
    schematic with the drawn boosters, and the 40-seed Monte Carlo of a charge share."""
    sizing = render.read_sizing(sizing_path)
    prediction = sizing.get("prediction")
    if not isinstance(prediction, dict) or any(name not in prediction for name in render.SWITCHES):
        raise ValueError(f"{sizing_path}: no [prediction.s0] and [prediction.s1] tables")
    kit = Kit(spec.kit)
    side = sizing["capacitor"]["w_um"]
    measured = switch.benches(kit, spec, sizing, Path(work) / "switch")
    rows = []
    for name in render.SWITCHES:
        for key in FIGURES:
            rows.append((f"{name} {key}", prediction[name][key], measured[name][key]))
    result = share.monte_carlo(kit, Path(work) / "share", side, side)
    rows.append(("share sigma", result["predicted_sigma"], result["measured_sigma"]))
    print(f"{'figure':<24} {'predicted':>12} {'simulated':>12} {'ratio':>8}")
    for name, predicted, simulated in rows:
        print(f"{name:<24} {predicted:12.5g} {simulated:12.5g} {simulated / predicted:8.3f}")
    return rows
