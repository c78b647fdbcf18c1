# ==============================================================================
# tables.py    gm/ID tables swept in ngspice, and their lookup
# ==============================================================================
import concurrent.futures
import os
import sys
import time
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import RegularGridInterpolator

from .. import decks, runner
from ..kit import Kit, read_corners

LIMITS  = "signoff/dlsar.limits.toml"
FOLDER  = Path("build/tables")
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos")
THICK   = ("sg13_hv_nmos",)
TEMPS   = (-40.0, 27.0, 85.0)

# swept axes (um and V); thin oxide up to the comparator's 16 um bias setter,
# thick oxide from its least drawn length, and its gate up to twice the supply
# for the boosted switches
LENGTHS    = (0.13, 0.15, 0.17, 0.2, 0.25, 0.3, 0.35, 0.42, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 8.0, 16.0)
HV_LENGTHS = (0.45, 0.5, 0.6, 0.75, 1.0, 1.5, 2.0)
WIDTHS     = (0.3, 0.5, 1.0, 2.0, 5.0, 10.0)
VGS        = tuple(np.round(np.arange(-0.7, 1.2001, 0.025), 4))
HV_VGS     = tuple(np.round(np.arange(-0.7, 2.4001, 0.025), 4))
VDS        = (0.001, 0.003, 0.01, 0.03) + tuple(np.round(np.arange(0.05, 1.2001, 0.05), 4))
VSB        = (0.0, 0.3, 0.6, 0.9, 1.2)
AXES       = ("l", "w", "vgs", "vds", "vsb")

# width and drain voltage are interpolated on a log scale, because ID is nearly
# proportional to both in the triode region
LOG_AXES = ("w", "vds")

# device quantities as ngspice names them, and how each is interpolated
QUANTITIES = {"id": "ids", "gm": "gm", "gds": "gds", "cgg": "cgg", "vth": "vth", "ft": "fug"}
LOGARITHMIC = ("id", "gm", "gds", "cgg", "ft")

# PSP gives a drain current, gm and fT of exactly zero far below threshold (narrow
# thin-oxide devices, and thick oxide at negative VGS); such points are raised to
# these floors so that their logarithms can be interpolated
CURRENT_FLOOR = 1e-21
FLOORS        = {"id": CURRENT_FLOOR, "gm": 1e-20, "ft": 1.0}


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sweep decks
# ------------------------------------------------------------------------------
def lengths(device):
    return HV_LENGTHS if device in THICK else LENGTHS


def gate_axis(device):
    return HV_VGS if device in THICK else VGS


def sweep_deck(kit, device, corner, temp, vsb):
    """One deck a bulk bias: every L and W side by side on shared nodes, VGS swept in each VDS."""
    if device not in DEVICES:
        raise TableError(f"no table axes for {device!r}; the tables hold {', '.join(DEVICES)}")
    sign = 1 if device.endswith("nmos") else -1
    gates = gate_axis(device)
    return decks.render("table_sweep", device=device, corner=corner, temp=temp, vsb=vsb,
                        models=kit.model_lines(corner, thick=device in THICK),
                        sizes=[(length, width) for length in lengths(device) for width in WIDTHS],
                        quantities=list(QUANTITIES.values()), bulk=-sign * vsb, drains=[sign * value for value in VDS],
                        gate_start=sign * gates[0], gate_stop=sign * gates[-1], gate_step=sign * (gates[1] - gates[0]))


def probe_name(device, index, quantity):
    """The vector that the sweep saves of one quantity of device index."""
    return f"@n.xm{index}.n{device}[{quantity}]"


def read_sweep(path, device, vsb):
    """Frame of one deck's sweep, every block checked against the axes."""
    sign = 1 if device.endswith("nmos") else -1
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: no sweep output: {error}") from None
    blocks, block = [], None
    for line in lines:
        if line.lstrip().startswith("v-sweep"):
            block = []
            blocks.append((line.split(), block))
        elif line.strip():
            if block is None:
                raise TableError(f"{path}: values before the first header")
            block.append(line)
    if len(blocks) != len(VDS):
        raise TableError(f"{path}: {len(blocks)} VDS blocks, not {len(VDS)}")

    # columns by name, device by device, each with its quantities in table order
    sizes, gates = lengths(device), gate_axis(device)
    devices = len(sizes) * len(WIDTHS)
    wanted = [probe_name(device, index, quantity) for index in range(devices) for quantity in QUANTITIES.values()]
    stack = []
    for drain, (header, block) in zip(VDS, blocks):
        # the plot's scale comes first and again among its vectors
        place = {name: column for column, name in enumerate(header)}
        twice = [name for name in wanted if header.count(name) > 1]
        if twice:
            raise TableError(f"{path}: VDS {drain:g} V block names {twice[0]} twice")
        missing = [name for name in wanted if name not in place]
        if missing:
            raise TableError(f"{path}: VDS {drain:g} V block lacks {missing[0]}")
        try:
            values = np.loadtxt(block, ndmin=2)
        except ValueError as error:
            raise TableError(f"{path}: unreadable values at VDS {drain:g} V: {error}") from None
        if values.shape != (len(gates), len(header)):
            raise TableError(f"{path}: VDS {drain:g} V block is {values.shape}, not {(len(gates), len(header))}")
        if not np.allclose(sign * values[:, 0], gates, atol=1e-6):
            raise TableError(f"{path}: VGS points at VDS {drain:g} V are not the swept axis")
        chosen = values[:, [place[name] for name in wanted]]
        stack.append(chosen.reshape(len(gates), devices, len(QUANTITIES)))

    # rows ordered by l, w, vgs, vds
    quantities = np.abs(np.array(stack)).transpose(2, 1, 0, 3).reshape(-1, len(QUANTITIES))
    grid = np.meshgrid(sizes, WIDTHS, gates, VDS, indexing="ij")
    frame = pd.DataFrame({name: axis.ravel() for name, axis in zip(AXES, grid)} | {"vsb": vsb})
    frame[list(QUANTITIES)] = quantities
    if not np.all(np.isfinite(frame[list(QUANTITIES)].values)):
        raise TableError(f"{path}: a swept value is not a number")
    return frame


# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
def table_name(device, process, temp):
    return f"{device}_{process}_{temp:g}C"


def write_table(device, parts, path):
    """Join the sweeps of one device, process and temperature into one frame on disk."""
    frame = pd.concat([read_sweep(sweep, device, vsb) for sweep, vsb in parts], ignore_index=True)
    frame.to_pickle(path, compression={"method": "gzip", "compresslevel": 1})
    return path


def build(kit, corners, folder=FOLDER, temps=TEMPS, devices=DEVICES, progress=sys.stderr):
    """Sweep every device at every corner and temperature; write one frame each."""
    folder = Path(folder)
    jobs, keys = [], []
    for device in devices:
        for corner in corners:
            for temp in temps:
                for vsb in VSB:
                    name = table_name(device, corner.process, temp)
                    work = folder / "runs" / f"{name}_vsb{vsb:g}"
                    (work / "sweep.txt").unlink(missing_ok=True)
                    jobs.append((sweep_deck(kit, device, corner, temp, vsb), work, ["done"]))
                    keys.append((device, corner.process, temp, vsb, work))

    start = time.monotonic()

    def report(done, total):
        if progress is not None:
            print(f"\rtables: {done}/{total} sweeps, {time.monotonic() - start:5.0f} s", end="", file=progress,
                  flush=True)

    _, cpu = runner.run_many(kit, jobs, progress=report, timed=True)
    if progress is not None:
        print(file=progress)

    # one process a table to read its sweeps and write it
    groups = []
    for device in devices:
        for corner in corners:
            for temp in temps:
                parts = [(work / "sweep.txt", vsb) for key_device, process, key_temp, vsb, work in keys
                         if (key_device, process, key_temp) == (device, corner.process, temp)]
                groups.append((device, parts, folder / f"{table_name(device, corner.process, temp)}.pkl.gz"))
    workers = max(1, min(len(groups), len(os.sched_getaffinity(0))))
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        written = list(pool.map(write_table, *zip(*groups)))

    # raw sweeps are ten times the tables
    for *_, work in keys:
        (work / "sweep.txt").unlink()
    return written, cpu


# ------------------------------------------------------------------------------
# Lookup
# ------------------------------------------------------------------------------
def load(device, process, temp, folder=FOLDER):
    path = Path(folder) / f"{table_name(device, process, float(temp))}.pkl.gz"
    if not path.is_file():
        raise TableError(f"no {device} table at {process} {float(temp):g} C ({path}); run tarn-sizer tables first")
    return pd.read_pickle(path)


def read_csv(path):
    try:
        return pd.read_csv(path, comment="#")
    except (OSError, ValueError) as error:
        raise TableError(f"{path}: not a readable table: {error}") from None


class Lookup:
    """Interpolation of one frame over its swept axes; never past their ends."""

    def __init__(self, frame):
        missing = [name for name in (*AXES, *QUANTITIES) if name not in frame.columns]
        if missing:
            raise TableError(f"table lacks {', '.join(missing)}")
        try:
            self.axes = [np.unique(frame[name].values.astype(float)) for name in AXES]
        except ValueError:
            raise TableError("table axis holds a value that is not a number") from None
        shape = tuple(len(axis) for axis in self.axes)
        if len(frame) != int(np.prod(shape)):
            raise TableError(f"table holds {len(frame)} points, not the full grid of {shape}")
        if frame.duplicated(list(AXES)).any():
            raise TableError("table holds a grid point twice")
        ordered = frame.sort_values(list(AXES))
        self.points = [np.log(axis) if name in LOG_AXES else axis for name, axis in zip(AXES, self.axes)]
        self.interpolators = {}
        for quantity in QUANTITIES:
            try:
                values = ordered[quantity].values.astype(float).reshape(shape)
            except ValueError:
                raise TableError(f"table {quantity} holds a value that is not a number") from None
            if not np.all(np.isfinite(values)):
                raise TableError(f"table {quantity} holds a value that is not a number")
            if quantity in FLOORS:
                values = np.maximum(values, FLOORS[quantity])
            if quantity in LOGARITHMIC:
                if np.any(values <= 0):
                    raise TableError(f"table {quantity} holds a value that is not positive")
                values = np.log(values)
            self.interpolators[quantity] = RegularGridInterpolator(self.points, values, bounds_error=True)

    def values(self, quantity, l, w, vgs, vds, vsb=0.0):
        """As a call, over arrays of bias points at once."""
        if quantity not in self.interpolators:
            raise TableError(f"no quantity {quantity!r} in the table")
        points = np.broadcast_arrays(*[np.asarray(value, dtype=float) for value in (l, w, vgs, vds, vsb)])
        columns = []
        for name, axis, column in zip(AXES, self.axes, points):
            outside = (column < axis[0] - 1e-12) | (column > axis[-1] + 1e-12)
            if np.any(outside):
                raise TableError(f"{name} = {column[outside].flat[0]:g} is outside the table "
                                 f"({axis[0]:g} to {axis[-1]:g})")
            columns.append(np.log(column) if name in LOG_AXES else column)
        columns = [np.clip(column, axis[0], axis[-1]) for column, axis in zip(columns, self.points)]
        result = self.interpolators[quantity](np.stack([column.ravel() for column in columns], axis=-1))
        result = result.reshape(points[0].shape)
        return np.exp(result) if quantity in LOGARITHMIC else result

    def __call__(self, quantity, l, w, vgs, vds, vsb=0.0):
        if quantity == "gm_id":
            return self("gm", l, w, vgs, vds, vsb) / self("id", l, w, vgs, vds, vsb)
        if quantity not in self.interpolators:
            raise TableError(f"no quantity {quantity!r} in the table")
        point = {"l": l, "w": w, "vgs": vgs, "vds": vds, "vsb": vsb}
        for name, axis in zip(AXES, self.axes):
            if not axis[0] - 1e-12 <= point[name] <= axis[-1] + 1e-12:
                raise TableError(f"{name} = {point[name]:g} is outside the table ({axis[0]:g} to {axis[-1]:g})")
        # a point on an end, within rounding, is taken as on it
        coordinates = [np.log(point[name]) if name in LOG_AXES else point[name] for name in AXES]
        coordinates = [min(max(value, axis[0]), axis[-1]) for value, axis in zip(coordinates, self.points)]
        value = float(self.interpolators[quantity](coordinates)[0])
        return float(np.exp(value)) if quantity in LOGARITHMIC else value


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def main(folder=FOLDER, limits=LIMITS):
    kit = Kit("ihp-sg13g2")
    _, corners = read_corners(limits)
    processes, chosen = set(), []
    for corner in corners:
        if corner.process not in processes:
            processes.add(corner.process)
            chosen.append(corner)
    start = time.monotonic()
    written, cpu = build(kit, chosen, folder)
    wall = time.monotonic() - start
    print(f"tables: {len(written)} tables in {folder}, ngspice CPU {cpu:.1f} s, wall {wall:.1f} s")
    return cpu, wall
