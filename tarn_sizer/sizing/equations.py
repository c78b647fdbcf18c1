# ==============================================================================
# equations.py    halving and passive-subtraction equations
# ==============================================================================
"""Equations of "Versatile DAC-less successive approximation ADC architecture for
medium speed data acquisition": halving (Section 4.2, eqs. 9 and 10) and passive
subtraction (Section 4.3.1, eq. 11)."""

import numpy as np


def _positive(**values):
    for name, value in values.items():
        if not np.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a positive number, not {value!r}")


# ------------------------------------------------------------------------------
# Halving
# ------------------------------------------------------------------------------
def halving_final(vr0, cra, crb):
    """Eq. 10: Cra shares its charge with the empty Crb."""
    _positive(cra=cra, crb=crb)
    return vr0 * cra / (cra + crb)


def halving_tau(resistance, cra, crb):
    """Settling time constant tau_div / (1 + Cra/Crb), with tau_div = R_S1 Cra (the pole of eq. 9)."""
    _positive(resistance=resistance, cra=cra, crb=crb)
    return resistance * cra / (1 + cra / crb)


def halving_span(vr0, cra, crb, tolerance):
    """Voltage across the switch at the start and where Crb is within tolerance of its final value."""
    _positive(vr0=vr0, tolerance=tolerance)
    return vr0, tolerance * (cra + crb) / cra


def halving_nodes(difference, vr0, cra, crb):
    """Voltages of Cra and Crb while difference volts lie across the switch."""
    final = halving_final(vr0, cra, crb)
    return final + difference * crb / (cra + crb), final - difference * cra / (cra + crb)


def halving_time(current, vr0, cra, crb, tolerance, begin=None):
    """Time for Crb to come within tolerance of its final value, from the start or from
    where begin volts are left across the switch.

    current(difference) is the switch current with that voltage across it, at the node
    voltages of halving_nodes. The difference falls as I (1/Cra + 1/Crb), so the time
    is the integral of d(difference) / (I (1/Cra + 1/Crb)). With I = difference / R
    it reduces to halving_tau * ln(start / end)."""
    _positive(cra=cra, crb=crb)
    start, end = halving_span(vr0, cra, crb, tolerance)
    if begin is not None:
        if not 0 < begin <= start:
            raise ValueError(f"begin must lie between 0 and {start} V, not {begin!r}")
        start = begin
    if end >= start:
        raise ValueError(f"tolerance {tolerance} V is not below the halving step")
    logs = np.linspace(np.log(end), np.log(start), 400)
    differences = np.exp(logs)
    currents = np.array([current(value) for value in differences], dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise ValueError("the switch current must be positive over the whole halving")
    integrand = differences / currents / (1 / cra + 1 / crb)
    return float(np.trapezoid(integrand, logs))


# ------------------------------------------------------------------------------
# Passive subtraction
# ------------------------------------------------------------------------------
def vcin_passive(vi, vr, cin, cp):
    """Eq. 11, for Cin = Crb = Cix: Vcin after passive subtraction."""
    _positive(cin=cin)
    if cp < 0:
        raise ValueError(f"cp must not be negative, not {cp!r}")
    return (2 * vi - vr) / (3 + 2 * cp / cin)


def vcin_passive_general(vi, vr, cin, crb, cix, cp):
    """Eq. 11 with unequal capacitors, from charge on the two merged nodes.

    Node vcin-vrbb holds Cin Vi - Crb Vr, node vrbt-vcix holds Crb Vr."""
    _positive(cin=cin, crb=crb, cix=cix)
    if cp < 0:
        raise ValueError(f"cp must not be negative, not {cp!r}")
    matrix = np.array([[cin + cp + crb, -crb], [-crb, cix + crb]])
    charge = np.array([cin * vi - crb * vr, crb * vr])
    return float(np.linalg.solve(matrix, charge)[0])


# ------------------------------------------------------------------------------
# Charge sharing on a capacitance matrix
# ------------------------------------------------------------------------------
def coupling_from_maxwell(maxwell):
    """Coupling capacitances (off-diagonal) and capacitance to ground (diagonal) from a Maxwell matrix."""
    maxwell = np.asarray(maxwell, dtype=float)
    coupling = -maxwell.copy()
    np.fill_diagonal(coupling, maxwell.sum(axis=1))
    return coupling


def maxwell_from_coupling(coupling):
    coupling = np.asarray(coupling, dtype=float)
    maxwell = -coupling.copy()
    np.fill_diagonal(maxwell, 0)
    np.fill_diagonal(maxwell, coupling.diagonal() - maxwell.sum(axis=1))
    return maxwell


def share(nodes, coupling, initial, groups, fixed):
    """Final voltages after the nodes of each group are joined.

    coupling holds the capacitance between nodes i and j off the diagonal and to
    ground on it. initial gives every node's voltage before the switches close, fixed
    the nodes that sources hold. Every other node is in exactly one group (a group of
    one is a node left floating)."""
    nodes = list(nodes)
    index = {node: position for position, node in enumerate(nodes)}
    coupling = np.asarray(coupling, dtype=float)
    if coupling.shape != (len(nodes), len(nodes)):
        raise ValueError("the capacitance matrix does not fit the node list")
    members = [list(group) for group in groups]
    seen = [node for group in members for node in group] + list(fixed)
    if sorted(seen) != sorted(nodes):
        raise ValueError("every node must be fixed or in exactly one group")
    maxwell = maxwell_from_coupling(coupling)
    start = np.array([initial[node] for node in nodes], dtype=float)
    charge = maxwell @ start
    size = len(members)
    system, right = np.zeros((size, size)), np.zeros(size)
    for row, group in enumerate(members):
        rows = [index[node] for node in group]
        right[row] = charge[rows].sum()
        for node, volts in fixed.items():
            right[row] -= maxwell[rows, index[node]].sum() * volts
        for column, other in enumerate(members):
            system[row, column] = maxwell[np.ix_(rows, [index[node] for node in other])].sum()
    solved = np.linalg.solve(system, right)
    final = dict(fixed)
    for group, volts in zip(members, solved):
        final.update({node: float(volts) for node in group})
    return final
