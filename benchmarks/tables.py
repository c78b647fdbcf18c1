# ==============================================================================
# tables.py    benchmark of the gm/ID table build
# ==============================================================================
"""Builds every table into a scratch folder and prints the ngspice CPU time, the
wall time and the cores it ran on. A benchmark, not a test: nothing is judged."""

import os
import shutil
import sys
from pathlib import Path

from tarn_sizer.sizing import tables

SCRATCH = Path("build/benchmark/tables")


def main():
    shutil.rmtree(SCRATCH, ignore_errors=True)
    cores = len(os.sched_getaffinity(0))
    cpu, wall = tables.main(SCRATCH)
    print(f"benchmark tables: {cores} cores, ngspice CPU {cpu:.1f} s, wall {wall:.1f} s, "
          f"{cpu / wall:.2f} cores busy on average")
    shutil.rmtree(SCRATCH)
    return 0


if __name__ == "__main__":
    sys.exit(main())
