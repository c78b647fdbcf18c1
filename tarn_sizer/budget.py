# ==============================================================================
# budget.py    CPU and wall time of the CI stages and benches
# ==============================================================================
import math
import re
import tomllib
from pathlib import Path

STAGES   = Path("build/ci/stages.txt")
RUNS     = Path("build/signoff/dlsar/spec")
CONFIG   = Path("signoff/dlsar.toml")
NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STAGE    = re.compile(rf"^(\w[\w-]*) ({NUMBER}) ({NUMBER}) ({NUMBER})$")
CPU_LINE = re.compile(rf"^cpu_s\s*=\s*(\S+)\s*$", re.MULTILINE)


class BudgetError(ValueError):
    pass


def seconds(text, what):
    """A time in seconds; anything but a finite number of 0 or more is an error."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BudgetError(f"{what}: {text!r} is not a time") from None
    if not math.isfinite(value) or value < 0:
        raise BudgetError(f"{what}: {text!r} is not a time")
    return value


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
def read_stages(path, expected):
    """{stage: (wall, cpu)} from lines of 'NAME WALL USER SYSTEM', each expected stage once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BudgetError(f"{path}: no stage times: {error.strerror}") from None
    stages = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = STAGE.match(line.strip())
        if not match:
            raise BudgetError(f"{path}:{number}: unreadable stage time {line.strip()!r}")
        name = match[1]
        if name in stages:
            raise BudgetError(f"{path}:{number}: stage {name} timed twice")
        wall = seconds(match[2], f"{path}:{number} wall")
        cpu = seconds(match[3], f"{path}:{number} user") + seconds(match[4], f"{path}:{number} system")
        stages[name] = (wall, cpu)
    missing = [name for name in expected if name not in stages]
    if missing:
        raise BudgetError(f"{path}: no time for stage {', '.join(missing)}")
    return {name: stages[name] for name in expected} | {name: value for name, value in stages.items()
                                                        if name not in expected}


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
def bench_names(config=CONFIG):
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BudgetError(f"{config}: not a readable configuration: {error}") from None
    names = [entry.get("name") for entry in table.get("bench", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise BudgetError(f"{config}: no named [[bench]] entries")
    return names


def run_time(folder):
    """(start, end, cpu) of one run folder: the command's start, its log's last write, and
    the cpu_s that the bench printed."""
    folder = Path(folder)
    start, log = folder / "command.log.cmd", folder / "command.log"
    for path in (start, log):
        if not path.is_file():
            raise BudgetError(f"{folder}: no {path.name}")
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise BudgetError(f"{log}: {'no' if not found else 'more than one'} cpu_s line")
    cpu = seconds(found[0], f"{log} cpu_s")
    begin, end = start.stat().st_mtime, log.stat().st_mtime
    if end < begin:
        raise BudgetError(f"{folder}: the log is older than the command")
    return begin, end, cpu


def read_bench(folder):
    """(runs, wall, cpu) of one bench: its runs' CPU added, wall from the first start to the last end."""
    folder = Path(folder)
    runs = sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise BudgetError(f"{folder}: no runs")
    times = [run_time(run) for run in runs]
    return len(runs), max(end for _, end, _ in times) - min(start for start, _, _ in times), \
        sum(cpu for *_, cpu in times)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def table(stages, benches):
    lines = [f"{'stage':<22} {'runs':>5} {'CPU s':>9} {'wall s':>9}"]
    for name, (wall, cpu) in stages.items():
        lines.append(f"{name:<22} {'':>5} {cpu:9.1f} {wall:9.1f}")
    for name, (runs, wall, cpu) in benches.items():
        lines.append(f"{'signoff bench ' + name:<22} {runs:5d} {cpu:9.1f} {wall:9.1f}")
    return "\n".join(lines)


def main(stages_path=STAGES, expected=(), runs=RUNS, config=CONFIG):
    stages = read_stages(stages_path, expected)
    benches = {name: read_bench(Path(runs) / name) for name in bench_names(config)}
    print(table(stages, benches))
    return stages, benches
