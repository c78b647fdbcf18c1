# ==============================================================================
# waveform.py    wrdata tables, settling time and prediction error
# ==============================================================================
from pathlib import Path

import numpy as np

from ..runner import SimulationError


def error_pct(predicted, simulated):
    if not np.isfinite(predicted) or not np.isfinite(simulated) or simulated == 0:
        raise ValueError(f"cannot compare {predicted!r} with {simulated!r}")
    return abs(predicted - simulated) / abs(simulated) * 100


def read_columns(path, columns):
    path = Path(path)
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SimulationError(f"{path}: no readable waveform: {error}") from None
    if table.shape[1] < 2 * columns or table.shape[0] < 10:
        raise SimulationError(f"{path}: waveform has {table.shape} values, not {columns} signals")
    return table


def crossings(times, values, level, rising):
    """Interpolated times at which values cross level in the given sense."""
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + fraction * (times[index + 1] - times[index])


def settling_time(times, values, start, tolerance):
    """Time from start until values stay within tolerance of their last value.

    The last value stands for the final one only where the waveform has stayed in the
    band for at least as long as it took to get there; otherwise it is still moving."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if len(times) != len(values) or len(times) < 10:
        raise ValueError("settling needs a waveform of ten points or more")
    if not np.all(np.diff(times) > 0):
        raise ValueError("waveform times must rise")
    final = values[-1]
    outside = np.nonzero(np.abs(values - final) > tolerance)[0]
    if len(outside) == 0 or times[outside[-1]] < start:
        raise ValueError("the waveform never leaves the tolerance band after the start")
    last = outside[-1]
    if last + 1 >= len(times):
        raise ValueError("the waveform has not settled by the end of the window")
    # interpolate the exit from the band between the last point out and the next in
    before, after = abs(values[last] - final) - tolerance, abs(values[last + 1] - final) - tolerance
    crossing = times[last] + (times[last + 1] - times[last]) * before / (before - after)
    if times[-1] - crossing < crossing - start:
        raise ValueError("the waveform has not settled by the end of the window")
    return crossing - start, final


def settle_to(times, values, targets, start, tolerance):
    """Time from start until values stay within tolerance of targets for good.

    The last point must lie inside the band; a waveform still outside it at the end of
    its phase has not settled, and that is an error, not a figure."""
    times, values, targets = (np.asarray(array, dtype=float) for array in (times, values, targets))
    if not (len(times) == len(values) == len(targets)) or len(times) < 10:
        raise ValueError("settling needs three waveforms of equal length, ten points or more")
    if not np.all(np.diff(times) > 0):
        raise ValueError("waveform times must rise")
    error = np.abs(values - targets)
    if error[-1] > tolerance:
        raise ValueError(f"not settled: {error[-1] * 1e3:.3g} mV off at the end of the phase")
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0 or times[outside[-1]] < start:
        raise ValueError("the waveform never leaves the tolerance band after the start")
    last = outside[-1]
    before, after = error[last] - tolerance, error[last + 1] - tolerance
    return times[last] + (times[last + 1] - times[last]) * before / (before - after) - start
