# ==============================================================================
# test_runner.py    ngspice output parsing and batch runs
# ==============================================================================
import math

import pytest

from tarn_sizer import runner
from tarn_sizer.runner import SimulationError

DIVIDER = """* resistor divider
vin in 0 dc 1.2
r1 in mid {top}
r2 mid 0 {bottom}
.control
op
echo "tarn v = $&v(mid)"
.endc
.end
"""


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------
def test_result_lines_give_values():
    text = "Circuit: * divider\ntarn v = 0.9\ntarn i0 = -1.5e-06\nNote: done\n"
    assert runner.parse(text, ["v", "i0"]) == {"v": 0.9, "i0": -1.5e-06}


def test_unparsed_result_line_fails():
    with pytest.raises(SimulationError, match="unparsed result line 'tarn x = abc'"):
        runner.parse("tarn x = abc\n")


def test_missing_expected_name_fails():
    with pytest.raises(SimulationError, match="no value for w"):
        runner.parse("tarn v = 0.9\n", ["v", "w"])


def test_error_line_fails():
    with pytest.raises(SimulationError, match="Error: unknown model"):
        runner.parse("Error: unknown model nomodel\ntarn v = 0.9\n", ["v"])


def test_aborted_simulation_fails():
    with pytest.raises(SimulationError, match=r"simulation\(s\) aborted"):
        runner.parse("tran 5p 40n\nsimulation(s) aborted\ntarn v = 0.9\n", ["v"])


def test_nonzero_return_code_fails():
    assert runner.parse("tarn v = 0.9\n", ["v"], returncode=0) == {"v": 0.9}
    with pytest.raises(SimulationError, match="exited with 1"):
        runner.parse("tarn v = 0.9\n", ["v"], returncode=1)


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "1e999"])
def test_value_not_a_number_fails(value):
    with pytest.raises(SimulationError):
        runner.parse(f"tarn v = {value}\n", ["v"])


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------
def test_divider_run_gives_hand_value(kit, tmp_path):
    # 1.2 V * 3k / (1k + 3k)
    values = runner.run(kit, DIVIDER.format(top="1k", bottom="3k"), tmp_path / "divider", ["v"])
    assert values["v"] == pytest.approx(0.9, rel=1e-6)


def test_timed_run_gives_cpu_time(kit, tmp_path):
    values, cpu = runner.run_timed(kit, DIVIDER.format(top="1k", bottom="3k"), tmp_path / "divider", ["v"])
    assert values["v"] == pytest.approx(0.9, rel=1e-6)
    assert math.isfinite(cpu) and cpu >= 0


def test_runs_side_by_side_keep_job_order(kit, tmp_path):
    jobs = [(DIVIDER.format(top="3k", bottom="1k"), tmp_path / "low",  ["v"]),
            (DIVIDER.format(top="1k", bottom="3k"), tmp_path / "high", ["v"])]
    low, high = runner.run_many(kit, jobs, workers=2)
    assert low["v"]  == pytest.approx(0.3, rel=1e-6)
    assert high["v"] == pytest.approx(0.9, rel=1e-6)


def test_deck_with_syntax_error_fails(kit, tmp_path):
    deck = DIVIDER.format(top="1k", bottom="3k").replace("r1 in mid 1k", "r1 in mid")
    with pytest.raises(SimulationError, match="r1 in mid"):
        runner.run(kit, deck, tmp_path / "syntax", ["v"])


def test_deck_without_result_line_fails(kit, tmp_path):
    deck = DIVIDER.format(top="1k", bottom="3k").replace('echo "tarn v = $&v(mid)"', "print v(mid)")
    with pytest.raises(SimulationError, match="no value for v"):
        runner.run(kit, deck, tmp_path / "silent", ["v"])
