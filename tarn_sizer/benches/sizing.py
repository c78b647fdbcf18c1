# ==============================================================================
# sizing.py    sizing predictions against their own benches
# ==============================================================================
from pathlib import Path

from .. import render
from ..kit import Kit
from . import comparator, share, switch

FIGURES = ("settle_ns", "settle_nominal_ns", "droop_lsb", "injection_cold_lsb", "injection_hot_lsb",
           "injection_low_lsb", "injection_high_lsb")


def main(spec, sizing_path, work):
    """The predictions in the sizing file against ngspice: the hold bench's cases on the
    schematic with the drawn boosters, the 40-seed Monte Carlo of a charge share, and the
    noise of one comparator decision on its schematic at tt and 27 C."""
    sizing = render.read_sizing(sizing_path)
    prediction = sizing.get("prediction")
    if not isinstance(prediction, dict) or any(name not in prediction for name in (*render.SWITCHES, "comparator")):
        raise ValueError(f"{sizing_path}: no [prediction.s0], [prediction.s1] and [prediction.comparator] tables")
    kit = Kit(spec.kit)
    side = sizing["capacitor"]["w_um"]
    measured = switch.benches(kit, spec, sizing, Path(work) / "switch")
    rows = []
    for name in render.SWITCHES:
        for key in FIGURES:
            rows.append((f"{name} {key}", prediction[name][key], measured[name][key]))
    result = share.monte_carlo(kit, Path(work) / "share", side, side)
    rows.append(("share sigma", result["predicted_sigma"], result["measured_sigma"]))

    folder = Path(work) / "comparator"
    noise = comparator.decision_noise(kit, comparator.typical(kit, spec, folder), spec, sizing, folder)
    rows.append(("comparator noise", prediction["comparator"]["noise_uv"] * 1e-6, noise["sigma_v"]))

    print(f"{'figure':<24} {'predicted':>12} {'simulated':>12} {'ratio':>8}")
    for name, predicted, simulated in rows:
        print(f"{name:<24} {predicted:12.5g} {simulated:12.5g} {simulated / predicted:8.3f}")

    # comparator noise detail
    steps = ", ".join(f"{step:g}" for step in comparator.NOISE_STEPS)
    highs = ", ".join(str(high) for high in noise["highs"])
    print(f"comparator noise {comparator.INTERVAL * 100:g} % interval {noise['sigma_low_v'] * 1e3:.3f} to "
          f"{noise['sigma_high_v'] * 1e3:.3f} mV (profile likelihood), centre {noise['centre_v'] * 1e3:.3f} mV")
    print(f"comparator noise high decisions {highs} of {noise['seeds']} at {steps} sigma")
    print(f"comparator noise cost {noise['decisions']} decisions in {noise['cpu_s']:.1f} CPU s, two balances in "
          f"{noise['balance_cpu_s']:.1f} CPU s")
    print(f"comparator balance at code {noise['code']}: {noise['balance_first_v'] * 1e3:.3f} mV in a first "
          f"decision, {noise['balance_second_v'] * 1e3:.3f} mV in a second")
    return rows
