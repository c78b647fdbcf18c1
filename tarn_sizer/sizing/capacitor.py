# ==============================================================================
# capacitor.py    cap_cmim unit from kT/C and ratio matching
# ==============================================================================
"""Size of the cap_cmim unit of Cra, Crb and Cin.

The split-charge variance is eq. 7 of "High-linear, energy-efficient and
area-efficient switching algorithm for high-speed SAR ADCs" (Section 2), whose
largest value lies at alpha = M/2 (eq. 9). Halving and subtraction follow
"Versatile DAC-less successive approximation ADC architecture for medium speed
data acquisition" (Sections 4.2, 4.3.1 and 4.4). The halving-chain noise, the
chained ratio error and its mapping to DNL and INL are the project's own
derivation from those equations."""

import math

import numpy as np

from . import equations

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

# cap_cmim at cap_typ: cmim_core CJ and CJSW, and agauss(1, 0.01, 1) over sqrt(area)
AREA_F_PER_UM2  = 1.5e-15
EDGE_F_PER_UM   = 40e-18
MATCHING_UM     = 0.01
GRID_UM         = 0.01

SIGMAS          = 3.0


def _positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
                or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")


# ------------------------------------------------------------------------------
# Unit capacitor
# ------------------------------------------------------------------------------
def round_up_to_grid(length_um):
    _positive(length_um=length_um)
    steps = math.ceil(round(length_um / GRID_UM, 6))
    return round(steps * GRID_UM, 3)


def cmim_capacitance(w_um, l_um):
    """Capacitance of one cap_cmim at cap_typ, area and edge, in farads."""
    _positive(w_um=w_um, l_um=l_um)
    return AREA_F_PER_UM2 * w_um * l_um + 2 * EDGE_F_PER_UM * (w_um + l_um)


def side_for_capacitance(capacitance):
    """Side of the square cap_cmim of at least this capacitance, on the grid."""
    _positive(capacitance=capacitance)
    edge = 4 * EDGE_F_PER_UM
    side = (-edge + math.sqrt(edge ** 2 + 4 * AREA_F_PER_UM2 * capacitance)) / (2 * AREA_F_PER_UM2)
    return round_up_to_grid(side)


# ------------------------------------------------------------------------------
# kT/C noise
# ------------------------------------------------------------------------------
def lsb_volts(vref, bits):
    _positive(vref=vref, bits=bits)
    return vref / 2 ** bits


def sampled_noise(capacitance, temperature_c):
    """RMS voltage that a switch leaves on a capacitor when it opens, sqrt(kT/C)."""
    _positive(capacitance=capacitance, kelvin=temperature_c + KELVIN)
    return math.sqrt(BOLTZMANN * (temperature_c + KELVIN) / capacitance)


def noise_lsb(capacitance, temperature_c, lsb):
    _positive(lsb=lsb)
    return sampled_noise(capacitance, temperature_c) / lsb


def halving_noise(cra, crb, temperature_c, bits):
    """RMS noise (V) of each halved reference Vr_1 .. Vr_N on Crb.

    The reference is sampled on Cra with kT/Cra. Before every share Crb is emptied
    through a switch, which leaves kT/Crb on it. The share passes Cra/(Cra+Crb) of the
    noise on Cra and Crb/(Cra+Crb) of that on Crb. Opening S1 then freezes a charge
    partition of variance kT Cra Crb/(Cra+Crb), which adds kT Cra/(Crb (Cra+Crb)) on
    Crb and kT Crb/(Cra (Cra+Crb)) on Cra, both kT/(Cra+Crb) for equal capacitors.
    Cra carries its share into the next step. This chain is the project's own; it
    does not accumulate, and every halved reference carries kT/Crb."""
    _positive(cra=cra, crb=crb, bits=bits, kelvin=temperature_c + KELVIN)
    energy = BOLTZMANN * (temperature_c + KELVIN)
    total = cra + crb
    held = energy / cra
    noise = []
    for _ in range(int(bits)):
        joined = (cra / total) ** 2 * held + (crb / total) ** 2 * energy / crb
        held = joined + energy * crb / (cra * total)
        noise.append(math.sqrt(joined + energy * cra / (crb * total)))
    return np.array(noise)


def least_capacitance_for_noise(fraction_lsb, lsb, temperature_c):
    """Least capacitance whose kT/C noise stays within fraction_lsb of an LSB."""
    _positive(fraction_lsb=fraction_lsb, lsb=lsb, kelvin=temperature_c + KELVIN)
    return BOLTZMANN * (temperature_c + KELVIN) / (fraction_lsb * lsb) ** 2


# ------------------------------------------------------------------------------
# Ratio matching
# ------------------------------------------------------------------------------
def unit_sigma(w_um, l_um):
    """Relative sigma of one cap_cmim, 1 % um over the square root of its area."""
    _positive(w_um=w_um, l_um=l_um)
    return MATCHING_UM / math.sqrt(w_um * l_um)


def pair_sigma(w_um, l_um):
    """Relative sigma of the ratio of two independent units."""
    return math.sqrt(2) * unit_sigma(w_um, l_um)


def split_charge_variance(alpha, units, sigma, v1, v2):
    """Eq. 7: variance (V2) of the output of alpha units on V1 and units - alpha on V2.

    sigma is the relative sigma of one unit (sigma_0 / C_0)."""
    _positive(units=units)
    if not 0 <= alpha <= units:
        raise ValueError(f"alpha must lie between 0 and {units}, not {alpha!r}")
    return sigma ** 2 * (v1 - v2) ** 2 / units ** 4 * ((units - alpha) ** 2 * alpha + alpha ** 2 * (units - alpha))


def split_charge_peak(units):
    """Eq. 9: the split alpha = M/2 where eq. 7 is largest."""
    _positive(units=units)
    return units / 2


def halved_references(bits, cra, crb):
    """Vr_k / Vr0 for k = 1 .. N, the same pair halving every step (eq. 10 applied k times)."""
    _positive(bits=bits)
    ratio = equations.halving_final(1.0, cra, crb)
    return ratio ** np.arange(1, int(bits) + 1)


def halved_reference_errors(bits, cra, crb):
    """Relative error of each halved reference. A pair ratio error e = Cra/Crb - 1 gives
    (1 + e/(2 + e))^k - 1, about k e/2, because every step repeats the same error."""
    return halved_references(bits, cra, crb) * 2.0 ** np.arange(1, int(bits) + 1) - 1


def subtraction_error(vr, cin, crb):
    """Voltage that a subtraction takes from Cin beyond Vr, Vr (Crb/Cin - 1)."""
    _positive(cin=cin, crb=crb)
    return vr * (crb / cin - 1)


def transition_levels(bits, cra, crb, cin):
    """Input level, in LSB of the ideal reference, where each code 1 .. 2^N - 1 begins.

    Step j compares the residue with Vr_j, and a one subtracts (Crb/Cin) Vr_j from Cin.
    Code T begins where the step of its lowest one decides, so its level is Vr_j plus
    (Crb/Cin) times the Vr_k of the ones above it."""
    _positive(bits=bits)
    bits = int(bits)
    references = halved_references(bits, cra, crb) * 2 ** bits
    gain = crb / cin
    codes = np.arange(1, 2 ** bits)
    ones = (codes[:, None] >> (bits - np.arange(1, bits + 1))) & 1
    lowest = bits - np.log2(codes & -codes).astype(int)
    return gain * ones @ references - (gain - 1) * references[lowest - 1]


def linearity(levels):
    """DNL of codes 1 .. 2^N - 2 and endpoint INL of codes 1 .. 2^N - 1, in LSB.

    DNL is taken against the mean width of the inner codes, as a histogram gives it."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("linearity needs three or more finite transition levels")
    width = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = np.diff(levels) / width - 1
    inl = (levels - levels[0]) / width - np.arange(len(levels))
    return dnl, inl


def worst(values):
    """Index and value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise ValueError("no values to pick the worst from")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def ratio_sensitivities(bits, step=1e-6):
    """DNL and INL of every code per unit relative change of Cra, Crb and Cin.

    Central differences of the exact transition levels, one column a capacitor. At the
    MSB transition this is DNL(2^(N-1) - 1) = -(2^N - N - 2) d - (2^(N-1) - 2) g with
    d = (Cra - Crb)/(2C) and g = Crb/Cin - 1, before the mean-width correction."""
    dnl_columns, inl_columns = [], []
    for position in range(3):
        high, low = np.ones(3), np.ones(3)
        high[position] += step
        low[position] -= step
        dnl_high, inl_high = linearity(transition_levels(bits, *high))
        dnl_low, inl_low = linearity(transition_levels(bits, *low))
        dnl_columns.append((dnl_high - dnl_low) / (2 * step))
        inl_columns.append((inl_high - inl_low) / (2 * step))
    return np.column_stack(dnl_columns), np.column_stack(inl_columns)


def chained_linearity(bits, sigma):
    """Sigma of DNL and INL at the worst code, in LSB, with Cra, Crb and Cin independent
    units of relative sigma. The chained halving error is systematic over a conversion,
    so it adds linearly through the codes. Codes are counted from 1; the two codes on
    either side of the MSB transition tie for the worst DNL."""
    _positive(sigma=sigma)
    dnl_rows, inl_rows = ratio_sensitivities(bits)
    dnl_sigma = sigma * np.sqrt((dnl_rows ** 2).sum(axis=1))
    inl_sigma = sigma * np.sqrt((inl_rows ** 2).sum(axis=1))
    dnl_index, dnl_worst = worst(dnl_sigma)
    inl_index, inl_worst = worst(inl_sigma)
    return {
        "dnl_sigma_lsb":  dnl_worst,
        "dnl_code":       dnl_index + 1,
        "inl_sigma_lsb":  inl_worst,
        "inl_code":       inl_index + 1,
    }


def least_side(bits, budget_lsb, sigmas=SIGMAS):
    """Least square side (um, on the grid) for which sigmas times the worst chained DNL
    sigma stays within budget_lsb."""
    _positive(budget_lsb=budget_lsb, sigmas=sigmas)
    per_um = chained_linearity(bits, MATCHING_UM)["dnl_sigma_lsb"]
    return round_up_to_grid(sigmas * per_um / budget_lsb)


# ------------------------------------------------------------------------------
# Sizing from the specification
# ------------------------------------------------------------------------------
def size(spec):
    """Unit size from the converter specification, with the predictions beside it.

    The least side is what the DNL line needs; the chosen side never falls below the
    drawn unit_pf. Noise is taken at [converter] temp_max_c."""
    bits, vref, budget, hottest = spec.bits, spec.vref, spec.dnl_ratio_lsb, spec.hot
    least = least_side(bits, budget)
    drawn = side_for_capacitance(spec.unit_pf * 1e-12)
    chosen = max(least, drawn)
    capacitance = cmim_capacitance(chosen, chosen)
    sigma = unit_sigma(chosen, chosen)
    chained = chained_linearity(bits, sigma)
    lsb = lsb_volts(vref, bits)
    chain = halving_noise(capacitance, capacitance, hottest, bits)
    dnl = SIGMAS * chained["dnl_sigma_lsb"]
    return {
        "side_um":            chosen,
        "unit_pf":            capacitance * 1e12,
        "least_side_um":      least,
        "least_pf":           cmim_capacitance(least, least) * 1e12,
        "drawn_side_um":      drawn,
        "noise_lsb":          noise_lsb(capacitance, hottest, lsb),
        "chain_noise_lsb":    float(chain.max() / lsb),
        "noise_temp_c":       hottest,
        "unit_sigma_pct":     sigma * 100,
        "pair_sigma_pct":     pair_sigma(chosen, chosen) * 100,
        "dnl_ratio_lsb":      dnl,
        "dnl_code":           chained["dnl_code"],
        "inl_ratio_lsb":      SIGMAS * chained["inl_sigma_lsb"],
        "inl_code":           chained["inl_code"],
        "budget_lsb":         budget,
        "margin_lsb":         budget - dnl,
    }
