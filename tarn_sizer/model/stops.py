# ==============================================================================
# stops.py    where the model's subtraction stops, over noise draws
# ==============================================================================
import math

import numpy as np

from .search import Loop, ModelError, active, passive

SEED = 1


def distribution(array, comparator, vi, vr, fraction, count, seed=SEED, previous=1.0, timeout=4000):
    """Crb at the stop (V) and the pulses of count subtractions of vi less vr, each with
    its own noise draws, after the passive subtraction; phase one decided high before."""
    if not (isinstance(count, int) and count > 1):
        raise ModelError(f"a distribution needs two subtractions or more, not {count!r}")
    rng = np.random.default_rng(seed)
    vcin, vcrb = passive(array, np.full(count, float(vi)), np.full(count, float(vr)))
    loop = Loop(fraction=fraction, timeout=(timeout,) * 8)
    done = active(array, comparator, loop, 0, vcin, vcrb, np.full(count, previous), rng)
    if done.overrun.any():
        raise ModelError(f"{int(done.overrun.sum())} of {count} subtractions ran past {timeout} pulses")
    return done.vcrb, done.pulses


def summary(stops, pulses):
    stops, pulses = np.asarray(stops, dtype=float), np.asarray(pulses, dtype=float)
    if stops.size < 2 or stops.shape != pulses.shape or not np.all(np.isfinite(stops)):
        raise ModelError("a summary needs two stops or more, each with its pulses")
    return {"mean_mv": float(stops.mean() * 1e3), "sigma_mv": float(stops.std(ddof=1) * 1e3),
            "pulses_mean": float(pulses.mean()), "pulses_sigma": float(pulses.std(ddof=1))}


def agree(model, run, sigma_ratio=1.5):
    """Whether a run's stops agree with the model's: the spreads within sigma_ratio of each
    other, which tells a noise off by 2, and the means within the spread of the run's mean
    plus a quarter of the model's sigma, which tells a swapped sign of an offset larger
    than the spread."""
    ratio = run["sigma_mv"] / model["sigma_mv"]
    spread_ok = 1 / sigma_ratio <= ratio <= sigma_ratio
    allowance = 3 * run["sigma_mv"] / math.sqrt(run["count"]) + 0.25 * model["sigma_mv"]
    mean_ok = abs(run["mean_mv"] - model["mean_mv"]) <= allowance
    return spread_ok and mean_ok, {"sigma_ratio": ratio, "mean_gap_mv": run["mean_mv"] - model["mean_mv"],
                                   "mean_allowance_mv": allowance}
