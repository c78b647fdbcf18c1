# ==============================================================================
# stimulus.py    phase pairs that start the gate boosters
# ==============================================================================
TOGGLES   = 3
TOGGLE_NS = 20.0
FIRST_NS  = 10.0
EDGE_NS   = 0.05


def phases(vdd, phase_start, phase_ns, stop_ns, toggles=TOGGLES):
    """PWL points of phi and phi_b: toggles that charge the boosters, then one phase
    from phase_start for phase_ns. A booster's first phase after power-up lifts its
    gate only part of the way, so every window starts after toggles."""
    phi, phi_b = [(0.0, 0.0)], [(0.0, vdd)]
    edges = [FIRST_NS + index * TOGGLE_NS for index in range(2 * toggles)] + [phase_start, phase_start + phase_ns]
    level = 0.0
    for edge in edges:
        other = vdd - level
        phi += [(edge, level), (edge + EDGE_NS, other)]
        phi_b += [(edge, other), (edge + EDGE_NS, level)]
        level = other
    phi.append((stop_ns, level))
    phi_b.append((stop_ns, vdd - level))
    return phi, phi_b


def ready(toggles=TOGGLES):
    """First time at which a window may start its phase."""
    return FIRST_NS + (2 * toggles + 1) * TOGGLE_NS


def held(release, stop, vdd):
    """Control of a bench switch that holds a node until release, then lets it go."""
    return [(0.0, vdd), (release, vdd), (release + EDGE_NS, 0.0), (stop, 0.0)]


def forced(on, stop, vdd):
    """Control of a bench switch that joins a node to its source from on."""
    return [(0.0, 0.0), (on, 0.0), (on + EDGE_NS, vdd), (stop, vdd)]
