# ==============================================================================
# capacitance.py    port capacitance matrix of a netlist by ngspice
# ==============================================================================
import math

import pandas as pd

from .. import runner

FREQUENCY = 1e6


def port_matrix(kit, deck, ports, folder, name="capacitance"):
    """Maxwell capacitance matrix (farads) between the ports, as a frame indexed by port.

    deck(drive) gives the AC deck with 1 V on the port drive and every other port at AC
    ground, which echoes c_PORT for each port."""
    jobs = [(deck(drive), f"{folder}/{name}_{drive}", [f"c_{port}" for port in ports]) for drive in ports]
    rows = runner.run_many(kit, jobs)
    table = pd.DataFrame([[row[f"c_{port}"] for row in rows] for port in ports], index=list(ports), columns=list(ports))
    for port in ports:
        if not table.loc[port, port] > 0 or not math.isfinite(table.loc[port, port]):
            raise runner.SimulationError(f"{name}: port {port} shows no capacitance")
    return (table + table.T) / 2
