# ==============================================================================
# inputs.py    cell figures that the search model takes
# ==============================================================================
import csv
import math
import re
import tomllib
from pathlib import Path

from .search import Array, Comparator, Hold, ModelError

INPUTS = Path("design/model_inputs.toml")
FF     = 1e-15

ARRAY_KEYS  = ("cra_ff", "crb_ff", "cin_ff", "cp_ff", "crb_closed_ff", "cpt_ff", "cix_ff")
HOLD_KEYS   = ("injection_s0_low_lsb", "injection_s0_high_lsb", "injection_s1_low_lsb", "injection_s1_high_lsb",
               "droop_s0_lsb", "droop_s1_lsb")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class Inputs:
    """The array, comparator and hold figures of one corner, with where each came from."""

    def __init__(self, array, comparator, hold, source):
        self.array, self.comparator, self.hold, self.source = array, comparator, hold, dict(source)


def _number(table, section, key):
    try:
        value = table[section][key]
    except KeyError:
        raise ModelError(f"model inputs: [{section}] has no {key}") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"model inputs: [{section}] {key} is not a number: {value!r}")
    return float(value)


def _numbers(table, section, key, length=None):
    try:
        values = table[section][key]
    except KeyError:
        raise ModelError(f"model inputs: [{section}] has no {key}") from None
    if not isinstance(values, list) or not values or (length is not None and len(values) != length):
        raise ModelError(f"model inputs: [{section}] {key} must be a list of {length or 'one or more'} numbers")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"model inputs: [{section}] {key} holds {value!r}, not a number")
    return [float(value) for value in values]


def from_table(table, vref, lsb):
    """Inputs from a parsed TOML table; every missing or garbled figure fails."""
    array = Array(*(_number(table, "array", key) * FF for key in ARRAY_KEYS))
    comparator = Comparator(tuple(_numbers(table, "comparator", "levels_v")),
                            tuple(value * 1e-3 for value in _numbers(table, "comparator", "balance_mv")),
                            _number(table, "comparator", "noise_mv") * 1e-3,
                            _number(table, "comparator", "memory_mv") * 1e-3)
    if len(comparator.levels) != len(comparator.balance):
        raise ModelError("model inputs: [comparator] needs one balance_mv a level")
    hold = Hold(tuple(_numbers(table, "hold", "s0_levels_v", 2)),
                tuple(value * lsb for value in _numbers(table, "hold", "s0_steps_lsb", 2)),
                tuple(_numbers(table, "hold", "s1_levels_v", 2)),
                tuple(value * lsb for value in _numbers(table, "hold", "s1_steps_lsb", 2)),
                _number(table, "hold", "droop_s0_lsb") * lsb, _number(table, "hold", "droop_s1_lsb") * lsb,
                _number(table, "hold", "hold_ns"), vref)
    return Inputs(array, comparator, hold, table.get("source", {}))


def read(path, vref, lsb):
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: no model inputs: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ModelError(f"{path}: not readable TOML: {error}") from None
    try:
        return from_table(table, vref, lsb)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


# ------------------------------------------------------------------------------
# Collection from signoff runs
# ------------------------------------------------------------------------------
def bench_figures(log, names):
    """The named figures that a bench printed into its log, each once and a number."""
    log = Path(log)
    try:
        text = log.read_text(errors="replace")
    except OSError as error:
        raise ModelError(f"{log}: no bench log: {error.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            if match[1] in found:
                raise ModelError(f"{log}: {match[1]} printed twice")
            try:
                value = float(match[2])
            except ValueError:
                raise ModelError(f"{log}: {match[1]} is not a number: {match[2]!r}") from None
            if not math.isfinite(value):
                raise ModelError(f"{log}: {match[1]} is not a number: {match[2]!r}")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"{log}: no {', '.join(missing)}")
    return found


def offset_curve(path):
    """(levels V, balance mV) of the comparator bench's curve, levels rising."""
    path = Path(path)
    try:
        rows = list(csv.reader(path.read_text().splitlines()))
    except OSError as error:
        raise ModelError(f"{path}: no offset curve: {error.strerror}") from None
    if not rows or rows[0] != ["level_v", "offset_mv"]:
        raise ModelError(f"{path}: not an offset curve (header level_v,offset_mv)")
    points = []
    for number, row in enumerate(rows[1:], 2):
        try:
            level, offset = (float(value) for value in row)
        except ValueError:
            raise ModelError(f"{path}:{number}: not a level and an offset: {','.join(row)!r}") from None
        if not (math.isfinite(level) and math.isfinite(offset)):
            raise ModelError(f"{path}:{number}: not a level and an offset: {','.join(row)!r}")
        points.append((level, offset))
    if len(points) < 2:
        raise ModelError(f"{path}: an offset curve needs two levels or more")
    points.sort()
    if any(first[0] == second[0] for first, second in zip(points, points[1:])):
        raise ModelError(f"{path}: a level appears twice")
    return [level for level, _ in points], [offset for _, offset in points]


def run_folder(runs, bench, corner):
    """The run of a bench at a corner in the first of the signoff spec folders that holds it."""
    for folder in runs:
        path = Path(folder) / bench / corner
        if path.is_dir():
            return path
    raise ModelError(f"no {bench} run at {corner} in {', '.join(str(folder) for folder in runs)}")


def collect(runs, corner, hold_ns, vref, noise_mv=None, memory_mv=None, noise_source=None):
    """The inputs table of one corner from the prediction, hold and comparator runs of
    signoff spec folders. The noise and memory are the comparator bench's, from
    independent decisions, unless both are given. The bench gives the memory as the
    size of the step from a first to a second decision; the first of the two lies on the
    side of the first balance away from the second, so the second is a decision after
    one of the other sign moved towards it, and the model takes it as easing a flip."""
    runs = [Path(folder) for folder in runs]
    folders = {bench: run_folder(runs, bench, corner) for bench in ("prediction", "hold", "comparator")}
    prediction = bench_figures(folders["prediction"] / "command.log", list(ARRAY_KEYS))
    hold = bench_figures(folders["hold"] / "command.log", list(HOLD_KEYS))
    levels, balance = offset_curve(folders["comparator"] / "comparator" / "offset_curve.csv")
    if (noise_mv is None) != (memory_mv is None):
        raise ModelError("model inputs: give both the noise and the memory, or neither")
    if noise_mv is None:
        measured = bench_figures(folders["comparator"] / "command.log", ["noise_mv", "memory_mv"])
        noise_mv, memory_mv = measured["noise_mv"], -abs(measured["memory_mv"])
        noise_source = f"comparator bench at {corner}, independent first decisions"
    for name, value in (("noise_mv", noise_mv), ("memory_mv", memory_mv)):
        if not math.isfinite(value):
            raise ModelError(f"model inputs: {name} is not a number: {value!r}")
    return {
        "source": {"runs": [str(folders[bench]) for bench in folders], "corner": corner, "noise": noise_source},
        "array": {
            "cra_ff":        prediction["cra_ff"],
            "crb_ff":        prediction["crb_ff"],
            "cin_ff":        prediction["cin_ff"] - prediction["cp_ff"],
            "cp_ff":         prediction["cp_ff"],
            "crb_closed_ff": prediction["crb_closed_ff"],
            "cpt_ff":        prediction["cpt_ff"],
            "cix_ff":        prediction["cix_ff"] - prediction["cpt_ff"],
        },
        "comparator": {"levels_v": levels, "balance_mv": balance, "noise_mv": noise_mv, "memory_mv": memory_mv},
        "hold": {
            "s0_levels_v":  [0.0, vref],
            "s0_steps_lsb": [hold["injection_s0_low_lsb"], hold["injection_s0_high_lsb"]],
            "s1_levels_v":  [0.0, vref / 2],
            "s1_steps_lsb": [hold["injection_s1_low_lsb"], hold["injection_s1_high_lsb"]],
            "droop_s0_lsb": hold["droop_s0_lsb"],
            "droop_s1_lsb": hold["droop_s1_lsb"],
            "hold_ns":      hold_ns,
        },
    }


def _value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return f"{value:.6g}"


def write(path, table, command):
    lines = [f"# generated by {command}",
             "# " + "=" * 78,
             "# model_inputs.toml    cell figures for the search model",
             "# " + "=" * 78]
    for section, values in table.items():
        lines += ["", f"[{section}]"]
        width = max(len(key) for key in values)
        lines += [f"{key:<{width}} = {_value(value)}" for key, value in values.items()]
    Path(path).write_text("\n".join(lines) + "\n")
