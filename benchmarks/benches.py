# ==============================================================================
# benches.py    benchmark of one run of each signoff bench
# ==============================================================================
"""Runs each bench of signoff/dlsar.toml once at tt and 27 C through `signoff sim`
on the extracted cells, and the comparator also in two mismatch samples, then
prints the CPU seconds that each run reports. A benchmark, not a test: nothing is
judged."""

import subprocess
import sys
from pathlib import Path

from tarn_sizer import budget

CONFIG = "signoff/dlsar.toml"
CORNER = "tt"
TEMP   = "27"

# the comparator's mismatch runs are 120 of the 147 bench runs of a sign-off
SAMPLES = {"comparator": 2}


def runs(name):
    folder = Path(f"build/signoff/dlsar.sim.{name}/spec/{name}")
    return sorted(path for path in folder.iterdir() if path.is_dir()) if folder.is_dir() else []


def main():
    for name in budget.bench_names(CONFIG):
        command = ["signoff", "sim", CONFIG, name, "--corner", CORNER, "--samples", str(SAMPLES.get(name, 0)),
                   "--at", f"temp={TEMP}"]
        # a row missed at this one corner is not the benchmark's business; a run that
        # crashed prints no cpu_s, and reading its time then fails
        subprocess.run(command, stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
        folders = runs(name)
        if not folders:
            print(f"benchmark bench {name}: no run folder", file=sys.stderr)
            return 1
        for folder in folders:
            start, end, cpu = budget.run_time(folder)
            print(f"benchmark bench {name} {folder.name}: CPU {cpu:.1f} s, wall {end - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
