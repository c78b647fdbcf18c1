# ==============================================================================
# benches/__init__.py    ngspice benches of the sizing and of signoff
# ==============================================================================
import sys

from .. import runner


def report(figures):
    """Print a bench's figures as signoff reads them, the CPU seconds of its ngspice runs last."""
    figures = dict(figures) | {"cpu_s": runner.children_cpu()}
    width = max(len(name) for name in figures)
    for name, value in figures.items():
        print(f"{name:<{width}} = {value:.6g}")
    sys.stdout.flush()
