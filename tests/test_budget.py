# ==============================================================================
# test_budget.py    reading the CI stage and bench times
# ==============================================================================
import os

import pytest

from tarn_sizer import budget, cli

STAGES = ("venv", "tables", "test")


def write_stages(path, lines):
    path.write_text("".join(line + "\n" for line in lines))
    return path


def write_run(folder, start, end, log="droop_s0_lsb = 0.0128\ncpu_s        = 12.5\n"):
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cd . && bash -c '.venv/bin/tarn-sizer hold'\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (start, start))
    os.utime(folder / "command.log", (end, end))
    return folder


# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------
def test_stage_times_are_read(tmp_path):
    path = write_stages(tmp_path / "stages.txt", ["venv 33.10 20.50 3.25", "tables 370.00 690.00 12.00",
                                                  "test 306.80 250.00 40.00"])
    stages = budget.read_stages(path, STAGES)
    assert stages["tables"] == pytest.approx((370.0, 702.0))
    assert list(stages) == list(STAGES)


def test_missing_stage_file_fails(tmp_path):
    with pytest.raises(budget.BudgetError, match="no stage times"):
        budget.read_stages(tmp_path / "stages.txt", STAGES)


def test_missing_stage_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt", ["venv 33.10 20.50 3.25", "test 306.80 250.00 40.00"])
    with pytest.raises(budget.BudgetError, match="no time for stage tables"):
        budget.read_stages(path, STAGES)


@pytest.mark.parametrize("line", [
    "tables 370.00 690.00",
    "tables 370.00 six 12.00",
    "tables -1.0 690.00 12.00",
    "tables nan 690.00 12.00",
    "Command exited with non-zero status 2",
    "tables 370.00 690.00 12.00 extra",
])
def test_garbled_stage_time_fails(tmp_path, line):
    path = write_stages(tmp_path / "stages.txt", ["venv 33.10 20.50 3.25", line, "test 306.80 250.00 40.00"])
    with pytest.raises(budget.BudgetError):
        budget.read_stages(path, STAGES)


def test_stage_timed_twice_fails(tmp_path):
    path = write_stages(tmp_path / "stages.txt", ["venv 33.10 20.50 3.25", "tables 370.00 690.00 12.00",
                                                  "tables 1.00 1.00 1.00", "test 306.80 250.00 40.00"])
    with pytest.raises(budget.BudgetError, match="twice"):
        budget.read_stages(path, STAGES)


def test_zero_is_a_time_and_not_a_missing_one(tmp_path):
    path = write_stages(tmp_path / "stages.txt", ["venv 0.00 0.00 0.00", "tables 1 2 3", "test 4 5 6"])
    assert budget.read_stages(path, STAGES)["venv"] == (0.0, 0.0)


# ------------------------------------------------------------------------------
# Bench runs
# ------------------------------------------------------------------------------
def test_run_time_is_read(tmp_path):
    folder = write_run(tmp_path / "tt_temp_27", 1000.0, 1040.0)
    assert budget.run_time(folder) == pytest.approx((1000.0, 1040.0, 12.5))


@pytest.mark.parametrize("first, second", [((1000.0, 1040.0), (1010.0, 1100.0)), ((1010.0, 1100.0), (1000.0, 1040.0))])
def test_bench_wall_from_first_start_to_last_end_in_either_order(tmp_path, first, second):
    write_run(tmp_path / "hold" / "ff_temp_85", *first)
    write_run(tmp_path / "hold" / "tt_temp_27", *second, log="cpu_s = 30\n")
    runs, wall, cpu = budget.read_bench(tmp_path / "hold")
    assert (runs, wall, cpu) == (2, pytest.approx(100.0), pytest.approx(42.5))


@pytest.mark.parametrize("log, message", [
    ("droop_s0_lsb = 0.0128\n", "no cpu_s"),
    ("cpu_s = 12.5\ncpu_s = 13.0\n", "more than one"),
    ("cpu_s = fast\n", "not a time"),
    ("cpu_s = -3\n", "not a time"),
    ("cpu_s = inf\n", "not a time"),
])
def test_garbled_bench_time_fails(tmp_path, log, message):
    folder = write_run(tmp_path / "tt_temp_27", 1000.0, 1040.0, log)
    with pytest.raises(budget.BudgetError, match=message):
        budget.run_time(folder)


@pytest.mark.parametrize("missing", ["command.log", "command.log.cmd"])
def test_run_without_its_log_fails(tmp_path, missing):
    folder = write_run(tmp_path / "tt_temp_27", 1000.0, 1040.0)
    (folder / missing).unlink()
    with pytest.raises(budget.BudgetError, match=f"no {missing}"):
        budget.run_time(folder)


def test_log_older_than_its_command_fails(tmp_path):
    folder = write_run(tmp_path / "tt_temp_27", 1040.0, 1000.0)
    with pytest.raises(budget.BudgetError, match="older"):
        budget.run_time(folder)


@pytest.mark.parametrize("make", [False, True])
def test_bench_without_runs_fails(tmp_path, make):
    if make:
        (tmp_path / "hold").mkdir()
    with pytest.raises(budget.BudgetError, match="no runs"):
        budget.read_bench(tmp_path / "hold")


def test_configuration_without_benches_fails(tmp_path):
    (tmp_path / "dlsar.toml").write_text('include = "signoff/dlsar.limits.toml"\n')
    with pytest.raises(budget.BudgetError, match="no named"):
        budget.bench_names(tmp_path / "dlsar.toml")


def test_every_bench_of_the_configuration_is_read():
    assert budget.bench_names() == ["prediction", "hold", "comparator", "loop"]


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------
def test_command_prints_stages_and_benches(tmp_path, capsys):
    stages = write_stages(tmp_path / "stages.txt", ["venv 33.10 20.50 3.25", "tables 370.00 690.00 12.00",
                                                    "test 306.80 250.00 40.00"])
    (tmp_path / "dlsar.toml").write_text('[[bench]]\nname = "hold"\n')
    write_run(tmp_path / "runs" / "hold" / "tt_temp_27", 1000.0, 1040.0)
    assert cli.main(["budget", "--stages", str(stages), "--expect", "venv,tables,test", "--runs",
                     str(tmp_path / "runs"), "--config", str(tmp_path / "dlsar.toml")]) == 0
    output = capsys.readouterr().out
    assert "tables" in output and "702.0" in output and "signoff bench hold" in output and "12.5" in output


def test_command_with_a_missing_bench_fails(tmp_path, capsys):
    stages = write_stages(tmp_path / "stages.txt", ["venv 33.10 20.50 3.25"])
    (tmp_path / "dlsar.toml").write_text('[[bench]]\nname = "hold"\n')
    assert cli.main(["budget", "--stages", str(stages), "--expect", "venv", "--runs", str(tmp_path / "runs"),
                     "--config", str(tmp_path / "dlsar.toml")]) == 1
    assert "no runs" in capsys.readouterr().err
