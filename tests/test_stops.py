# ==============================================================================
# test_stops.py    subtraction loop deck and the reading of its stop
# ==============================================================================
import re
import tomllib
from pathlib import Path

import pytest

from tarn_sizer import ROOT, runner, spec as specification
from tarn_sizer.benches import stops

HEADER   = Path("build/stops/header.spice")
NETLISTS = [Path("build/extracted/dlsar_capacitors.spice"), Path("build/extracted/dlsar_switch.spice"),
            Path("build/extracted/dlsar_comparator.spice")]

STOPPED  = {"timed_out": 0.0, "pulses": 23.0, "stop_cycle": 23.0, "passive_vcin": 0.0214, "passive_vcrb": 0.0082,
            "stop_vcin": 0.0131, "stop_vcrb": 1.2e-4}
TIMED    = {"timed_out": 1.0, "pulses": 400.0, "passive_vcin": 0.0214, "passive_vcrb": 0.0082, "end_vcin": 0.006,
            "end_vcrb": -0.0073}


@pytest.fixture(scope="module")
def spec():
    return specification.read(ROOT / "design" / "dlsar.toml")


@pytest.fixture(scope="module")
def sizing(cases):
    return tomllib.loads((cases / "sizing.toml").read_text())


def deck(spec, sizing, seed=1, w_um=1.0, l_um=0.13, on_ns=0.2, cycle_ns=2.0, noise=True):
    loop = stops.Loop(cycle_ns, on_ns, spec.comparator["reset_ns"], cycles=50)
    return stops.loop_deck(HEADER, NETLISTS, spec, sizing, 1.2, seed, 0.03825, 0.0375, w_um, l_um, 68, loop,
                           noise=noise)


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------
def test_deck_carries_its_seed_size_on_time_and_cycle(spec, sizing):
    text = deck(spec, sizing, seed=17, w_um=1.4, l_um=0.15, on_ns=0.3, cycle_ns=2.2)
    lines = text.splitlines()
    assert lines.index(".option seed=17") < min(index for index, line in enumerate(lines)
                                                if line.startswith(".include"))
    assert re.search(r"^xs6\s+vcix s6_gate avss avss\s+sg13_lv_nmos w=1\.4u l=0\.15u", text, re.MULTILINE)
    # the on-time is the width at half height: the flat top and one edge
    assert re.search(r"^vpulse .* 20p 20p 0\.28n 2\.2n\)$", text, re.MULTILINE)
    assert re.search(r"^ven .* 20p 20p 1\.8n 2\.2n\)$", text, re.MULTILINE)
    assert re.search(r"^vsample .* 2\.2n\)$", text, re.MULTILINE)


def test_noise_off_deck_has_a_quiet_source(spec, sizing):
    assert "trrandom(2 73p 160.0005n 0.000000000e+00 0)" in deck(spec, sizing, noise=False)


def test_two_seeds_give_two_decks(spec, sizing):
    first, second = deck(spec, sizing, seed=1), deck(spec, sizing, seed=2)
    assert first != second
    assert [line for line in first.splitlines() if "seed" in line] != \
           [line for line in second.splitlines() if "seed" in line]


@pytest.mark.parametrize("seed", [0, 1.5, True])
def test_seed_that_is_not_a_whole_number_from_one_fails(spec, sizing, seed):
    with pytest.raises(ValueError, match="seed"):
        deck(spec, sizing, seed=seed)


def test_on_time_past_the_sample_fails():
    with pytest.raises(ValueError, match="on-time"):
        stops.Loop(2.0, 1.97, 0.4)


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def test_stop_is_read_in_millivolts():
    row = stops.read(STOPPED, 1.2)
    assert row["timed_out"] is False
    assert row["pulses"] == 23
    assert row["stop_vcrb_mv"] == pytest.approx(0.12)
    assert row["passive_vcin_mv"] == pytest.approx(21.4)


def test_time_out_is_a_flag_never_a_stop():
    row = stops.read(TIMED, 1.2)
    assert row["timed_out"] is True
    assert row["stop_vcrb_mv"] is None and row["stop_vcin_mv"] is None
    assert row["end_vcrb_mv"] == pytest.approx(-7.3)


@pytest.mark.parametrize("name", ["timed_out", "pulses", "passive_vcrb", "stop_cycle", "stop_vcrb"])
def test_missing_value_fails(name):
    values = {key: value for key, value in STOPPED.items() if key != name}
    with pytest.raises(runner.SimulationError, match=f"no value for {name}"):
        stops.read(values, 1.2)


@pytest.mark.parametrize("name, value", [("stop_vcrb", float("nan")), ("stop_vcrb", 5.0), ("timed_out", 0.5),
                                         ("pulses", 22.6), ("stop_cycle", 22.0), ("passive_vcin", "0.02")])
def test_garbled_value_fails(name, value):
    with pytest.raises(runner.SimulationError):
        stops.read(STOPPED | {name: value}, 1.2)


def test_garbled_echo_fails_in_the_runner():
    with pytest.raises(runner.SimulationError, match="unparsed"):
        runner.parse("tarn timed_out = 0\ntarn stop_vcrb = \n")


def test_too_few_stops_for_a_spread_fails():
    rows = [{"seed": 1} | stops.read(STOPPED, 1.2), {"seed": 2} | stops.read(TIMED, 1.2)]
    with pytest.raises(ValueError, match="1 of 2 seeds stopped"):
        stops.summary(rows)
