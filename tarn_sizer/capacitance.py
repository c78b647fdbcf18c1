# ==============================================================================
# capacitance.py    port capacitance matrix of a netlist by ngspice
# ==============================================================================
import math

import pandas as pd

from . import runner

FREQUENCY = 1e6


def matrix_deck(preamble, cell, ports, bias, drive):
    """One AC run with 1 V on the port drive and every other port held at AC ground."""
    lines = [f"* port capacitance of {cell}, port {drive} driven", *preamble,
             f"xcell {' '.join(ports)} {cell}"]
    for port in ports:
        lines.append(f"vport_{port} {port} 0 dc {bias.get(port, 0.0):.6g} ac {1 if port == drive else 0}")
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    for port in ports:
        lines += [f"let c_{port} = imag(-i(vport_{port})) / (2 * pi * {FREQUENCY:g})",
                  f"echo \"tarn c_{port} = $&c_{port}\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def port_matrix(kit, preamble, cell, ports, bias, folder, name="capacitance"):
    """Maxwell capacitance matrix (farads) between the ports, as a frame indexed by port."""
    jobs = [(matrix_deck(preamble, cell, ports, bias, drive), f"{folder}/{name}_{drive}", [f"c_{port}" for port in ports])
            for drive in ports]
    rows = runner.run_many(kit, jobs)
    table = pd.DataFrame([[row[f"c_{port}"] for row in rows] for port in ports], index=list(ports), columns=list(ports))
    for port in ports:
        if not table.loc[port, port] > 0 or not math.isfinite(table.loc[port, port]):
            raise runner.SimulationError(f"{cell}: port {port} shows no capacitance")
    return (table + table.T) / 2


def merged(frames):
    """Add matrices of cells that share node names into one over all nodes."""
    nodes = list(dict.fromkeys(node for frame in frames for node in frame.index))
    total = pd.DataFrame(0.0, index=nodes, columns=nodes)
    for frame in frames:
        total.loc[frame.index, frame.columns] += frame.values
    return total
