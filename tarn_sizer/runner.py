# ==============================================================================
# runner.py    ngspice batch runs, one folder and one thread each
# ==============================================================================
import concurrent.futures
import math
import os
import re
import resource
import subprocess
import time
from pathlib import Path

from . import decks

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RESULT  = re.compile(rf"^tarn (\w+) = ({NUMBER})\s*$")
ERRORS  = re.compile(r"(?i)^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|no such vector|"
                     r"could not find a valid modelname|unable to open|unknown subckt|too (few|many) parameters|"
                     r"measure .* failed|is not a valid .* line|undefined parameter|singular matrix")
SPARE_CORES = 0


class SimulationError(RuntimeError):
    pass


def run(kit, deck, folder, expect=(), minutes=20.0):
    """Run a deck in its own folder and return {name: value} of its 'tarn NAME = VALUE' lines."""
    return run_timed(kit, deck, folder, expect, minutes)[0]


def run_timed(kit, deck, folder, expect=(), minutes=20.0):
    """As run, and the CPU seconds that the ngspice process used."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(decks.spiceinit(kit))
    path = folder / "deck.sp"
    path.write_text(deck)
    environment = os.environ | kit.environment() | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    output = folder / "deck.out"
    try:
        with output.open("w") as stream:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, env=environment,
                                       stdout=stream, stderr=subprocess.STDOUT, text=True)
            returncode, cpu = wait(process, minutes * 60)
    except FileNotFoundError:
        raise SimulationError("ngspice is not installed") from None
    if returncode is None:
        raise SimulationError(f"{path}: ngspice did not finish within {minutes:g} minutes")
    return parse(output.read_text(), expect, path, returncode), cpu


def children_cpu():
    """CPU seconds of every child process that has ended and been waited for."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def wait(process, seconds):
    """Exit code and CPU seconds of a child, or None after killing it at the time-out."""
    deadline = time.monotonic() + seconds
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            os.wait4(process.pid, 0)
            process.returncode = -9
            return None, 0.0
        time.sleep(0.02)


def parse(text, expect=(), where="ngspice", returncode=0):
    errors = [line.strip() for line in text.splitlines() if ERRORS.search(line)]
    if errors:
        raise SimulationError(f"{where}: {errors[0]}")
    if returncode:
        raise SimulationError(f"{where}: ngspice exited with {returncode}")
    values = {}
    for line in text.splitlines():
        if not line.startswith("tarn"):
            continue
        match = RESULT.match(line.strip())
        if not match:
            raise SimulationError(f"{where}: unparsed result line {line.strip()!r}")
        value = float(match[2])
        if not math.isfinite(value):
            raise SimulationError(f"{where}: {match[1]} is not a number")
        values[match[1]] = value
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"{where}: no value for {', '.join(missing)}")
    return values


def run_many(kit, jobs, workers=None, progress=None, timed=False):
    """Run (deck, folder, expect) jobs side by side, one ngspice process a core.

    progress(done, total) is called as runs end; with timed, the CPU seconds of all
    runs are returned beside the results."""
    workers = workers or max(1, len(os.sched_getaffinity(0)) - SPARE_CORES)
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_timed, kit, deck, folder, expect) for deck, folder, expect in jobs]
        if progress is not None:
            progress(0, len(futures))
            for done, _ in enumerate(concurrent.futures.as_completed(futures), 1):
                progress(done, len(futures))
        outcomes = [future.result() for future in futures]
    results = [values for values, _ in outcomes]
    if timed:
        return results, sum(cpu for _, cpu in outcomes)
    return results
