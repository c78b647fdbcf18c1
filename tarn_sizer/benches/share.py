# ==============================================================================
# share.py    Monte Carlo of a two-capacitor charge share
# ==============================================================================
import math
import time
from pathlib import Path

import numpy as np

from .. import decks, runner
from ..kit import Corner
from ..sizing.capacitor import cmim_capacitance, split_charge_variance, unit_sigma

SHARE_VOLTS = 1.2
SHARE_OHMS  = 1e3
TYPICAL     = Corner("tt", "tt", 1.2, 27.0, cap="typ")


def share_deck(kit, w_um, l_um, seed, volts=SHARE_VOLTS, corner=TYPICAL):
    """Ca charged to volts joins an empty Cb through a resistor; echoes the share
    and both capacitances as deviations in ppm."""
    if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts) or volts <= 0:
        raise ValueError(f"volts must be a positive number, not {volts!r}")
    return decks.render("charge_share", models=kit.model_lines(corner, mismatch=True), w_um=w_um, l_um=l_um,
                        seed=int(seed), volts=volts, ohms=SHARE_OHMS, nominal=cmim_capacitance(w_um, l_um),
                        temp=corner.temp)


def monte_carlo(kit, folder, w_um, l_um, seeds=40):
    """Sample sigma of the shared voltage ratio over seeds 1 .. seeds, against eq. 7 at
    M = 2 and alpha = 1. Seed 1 runs twice to show that a seed repeats."""
    if isinstance(seeds, bool) or not isinstance(seeds, int) or seeds < 3:
        raise ValueError(f"seeds must be a whole number of 3 or more, not {seeds!r}")
    folder = Path(folder)
    expect = ["share_ppm", "ca_ppm", "cb_ppm"]
    jobs = [(share_deck(kit, w_um, l_um, seed), folder / f"seed_{seed:03d}", expect)
            for seed in range(1, seeds + 1)]
    jobs.append((share_deck(kit, w_um, l_um, 1), folder / "seed_001_repeat", expect))

    # timed runs
    start_wall = time.perf_counter()
    results, cpu = runner.run_many(kit, jobs, timed=True)
    wall = time.perf_counter() - start_wall

    # seed checks
    repeat, samples = results[-1], results[:-1]
    if repeat != samples[0]:
        raise runner.SimulationError(f"seed 1 gave {samples[0]} and then {repeat}")
    shares = np.array([sample["share_ppm"] for sample in samples]) * 1e-6
    units = np.array([[sample["ca_ppm"], sample["cb_ppm"]] for sample in samples]).ravel() * 1e-6
    if len(np.unique(shares)) != seeds:
        raise runner.SimulationError(f"{seeds} seeds gave only {len(np.unique(shares))} different shares")

    sigma = unit_sigma(w_um, l_um)
    measured = float(np.std(shares, ddof=1))
    predicted = math.sqrt(split_charge_variance(1, 2, sigma, 1.0, 0.0))
    first, second = units[0::2], units[1::2]
    return {
        "seeds":                seeds,
        "measured_sigma":       measured,
        "predicted_sigma":      predicted,
        "sigma_ratio":          measured / predicted,
        "unit_measured_sigma":  float(np.std(units, ddof=1)),
        "unit_predicted_sigma": sigma,
        "unit_mean_error":      float(np.mean(units)),
        "share_residual_ppm":   float(np.max(np.abs(shares - (1 + first) / (2 + first + second) + 0.5)) * 1e6),
        "cpu_seconds":          cpu,
        "wall_seconds":         wall,
    }
