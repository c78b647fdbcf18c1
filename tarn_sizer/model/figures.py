# ==============================================================================
# figures.py    linearity, ENOB and timing of model conversions
# ==============================================================================
import math

import numpy as np

from .search import ModelError

POINTS = 1024
CYCLES = 103


# ------------------------------------------------------------------------------
# Picks
# ------------------------------------------------------------------------------
def worst(values):
    """(index, value) of the value of greatest magnitude; the first of equal ones."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ModelError("no values to pick the worst of")
    if not np.all(np.isfinite(values)):
        raise ModelError("a value to pick the worst of is not a number")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def slowest(result, count=5):
    """The count longest conversions as (input V, time ns, pulses), longest first."""
    if len(result.time_ns) == 0:
        raise ModelError("no conversions to time")
    order = np.argsort(-result.time_ns, kind="stable")[:count]
    return [(float(result.vin[index]), float(result.time_ns[index]), int(result.pulses[index].sum()))
            for index in order]


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------
def ramp(vref, bits, hits):
    """A fine ramp over the whole range, hits points a code, each at the middle of its slot."""
    if not isinstance(hits, int) or hits < 1:
        raise ModelError(f"a ramp needs a whole number of hits a code, not {hits!r}")
    points = hits * 2 ** bits
    return (np.arange(points) + 0.5) / points * vref


def transitions(vin, codes, bits):
    """Transition levels T1 .. T(2^bits - 1) from the histogram of a uniform ramp."""
    vin, codes = np.asarray(vin, dtype=float), np.asarray(codes)
    if vin.shape != codes.shape or vin.size < 2:
        raise ModelError("a ramp needs one code an input")
    spacing = np.diff(vin)
    if not np.allclose(spacing, spacing[0], rtol=1e-6, atol=0):
        raise ModelError("the ramp is not uniform")
    if np.any(codes < 0):
        raise ModelError(f"{int(np.count_nonzero(codes < 0))} conversions of the ramp overran; no linearity")
    if np.any(codes >= 2 ** bits):
        raise ModelError(f"a code lies beyond {bits} bits")
    counts = np.bincount(codes, minlength=2 ** bits)
    below = np.cumsum(counts)[:-1]
    return vin[0] - spacing[0] / 2 + below * spacing[0]


def linearity(levels, lsb):
    """DNL and end-point INL (LSB) of every code between the end transitions, with the
    offset and gain errors (LSB) of an ideal transfer whose first transition is 1 LSB."""
    levels = np.asarray(levels, dtype=float)
    codes = len(levels) + 1
    if codes < 4:
        raise ModelError("too few transitions for linearity")
    width = (levels[-1] - levels[0]) / (codes - 2)
    if not width > 0:
        raise ModelError("the transitions do not span the range")
    dnl = np.diff(levels) / width - 1
    inl = (levels - (levels[0] + np.arange(codes - 1) * width)) / width
    offset = (levels[0] - lsb) / lsb
    gain = (levels[-1] - levels[0]) / lsb - (codes - 2)
    return {"dnl": dnl, "inl": inl, "offset_lsb": float(offset), "gain_lsb": float(gain)}


def ramp_figures(vin, codes, bits, vref):
    lsb = vref / 2 ** bits
    line = linearity(transitions(vin, codes, bits), lsb)
    dnl_code, dnl = worst(line["dnl"])
    inl_code, inl = worst(line["inl"])
    return {
        "dnl_lsb":    dnl,
        "dnl_code":   dnl_code + 1,
        "inl_lsb":    inl,
        "inl_code":   inl_code + 1,
        "offset_lsb": line["offset_lsb"],
        "gain_lsb":   line["gain_lsb"],
        "tue_lsb":    math.sqrt(line["offset_lsb"] ** 2 + line["gain_lsb"] ** 2 + inl ** 2),
        "dnl":        line["dnl"],
        "inl":        line["inl"],
    }


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------
def sine(vref, bits, points=POINTS, cycles=CYCLES, phase=0.1):
    """A coherent sine half an LSB inside the range, cycles periods in points samples."""
    if math.gcd(points, cycles) != 1:
        raise ModelError(f"{cycles} cycles in {points} points is not coherent")
    lsb = vref / 2 ** bits
    amplitude = vref / 2 - lsb / 2
    return vref / 2 + amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def enob(codes, cycles=CYCLES):
    """ENOB of a coherent record from its SINAD, every bin but DC and the signal counted."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 8:
        raise ModelError("an FFT needs a record of codes")
    if np.any(codes < 0):
        raise ModelError(f"{int(np.count_nonzero(codes < 0))} conversions of the sine overran; no ENOB")
    if not 0 < cycles < codes.size // 2:
        raise ModelError(f"the signal bin {cycles} lies outside the record")
    power = np.abs(np.fft.rfft(codes + 0.5)) ** 2
    power[0] = 0.0
    if codes.size % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    noise = power.sum() - signal
    if not noise > 0:
        return math.inf
    sinad = 10 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02


def enob_by_hand(vref, bits, noise):
    """ENOB of the sine of sine() with quantisation and white input noise powers added."""
    lsb = vref / 2 ** bits
    amplitude = vref / 2 - lsb / 2
    sinad = 10 * math.log10((amplitude ** 2 / 2) / (lsb ** 2 / 12 + noise ** 2))
    return (sinad - 1.76) / 6.02
