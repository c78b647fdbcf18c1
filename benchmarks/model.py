# ==============================================================================
# model.py    benchmark of the search model
# ==============================================================================
"""Times one full figure set of the search model and a 40-seed Monte Carlo of the
capacitor ratios, on design/model_inputs.toml with the loop of design/sizing.toml, and
prints them beside the CPU time of
the transistor-level subtraction window that the prediction bench ran at tt and 27 C.
A benchmark, not a test: nothing is judged."""

import sys
import time
from pathlib import Path

from tarn_sizer import render, spec as specification
from tarn_sizer.model import command, inputs as model_inputs
from tarn_sizer.model.search import Loop

WINDOW = Path("build/signoff/dlsar.sim.prediction/spec/prediction/tt_temp_27.0/command.log")


def main():
    spec = specification.read()
    inputs = model_inputs.read(model_inputs.INPUTS, spec.vref, spec.lsb)
    sizing = render.read_sizing("design/sizing.toml")
    designed = command.designed(sizing)
    loop = Loop(cycle_ns=float(designed["cycle"]), fraction=float(designed["fraction"]),
                strength=command.per_step(designed["strength"], float, "strength"),
                threshold=command.per_step(designed["threshold"], int, "threshold"),
                timeout=command.per_step(designed["timeout"], int, "timeout"))

    start = time.process_time()
    result = command.figure_set(inputs, loop, spec.vref, spec.bits)
    figure_set = time.process_time() - start
    start = time.process_time()
    command.monte_carlo(inputs, loop, spec.vref, spec.bits, sizing)
    carlo = time.process_time() - start

    print(f"benchmark model: one figure set {figure_set:.2f} CPU s ({len(result['ramp'].vin)} ramp and "
          f"1024 sine conversions, up to {result['pulses_max']} pulses)")
    print(f"benchmark model: Monte Carlo of 40 seeds {carlo:.2f} CPU s")
    window = model_inputs.bench_figures(WINDOW, ["subtraction_cpu_s"])["subtraction_cpu_s"]
    print(f"benchmark model: one transistor-level subtraction window {window:.2f} CPU s (prediction bench, tt 27 C)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
