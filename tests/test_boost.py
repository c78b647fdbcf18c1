# ==============================================================================
# test_boost.py    booster level, gate charge and the oxide check
# ==============================================================================
import copy

import numpy as np
import pytest

from tarn_sizer import render, spec as specification
from tarn_sizer.sizing import boost, size


@pytest.fixture(scope="module")
def spec():
    return specification.read()


@pytest.fixture()
def sizing(cases):
    return render.read_sizing(cases / "sizing.toml")


# ------------------------------------------------------------------------------
# Level and gate charge against hand calculations
# ------------------------------------------------------------------------------
def test_charged_level_of_a_linear_gate_is_the_divider():
    # 100 fF lifted by 1.2 V with 10 fF on the plate, shared with a gate whose charge is
    # 20 fF times its level: 1.2 x (200 + 10) / (100 + 10 + 20) = 1.938 V
    level = boost.charged_level(1.2, 100e-15, 10e-15, 0.0, lambda volts: 20e-15 * volts)
    assert level == pytest.approx(1.2 * 210 / 130, abs=1e-5)


def test_charged_level_without_parasitics_is_twice_the_supply():
    assert boost.charged_level(1.14, 1e-12, 0.0, 0.0, lambda volts: 0.0) == pytest.approx(2.28, abs=1e-5)


def test_charged_level_of_a_gate_that_takes_its_charge_above_threshold_by_hand():
    # 100 fF and 10 fF on the plate, 5 fF fixed on the gate, and devices that take 20 fF
    # only above 0.5 V: 110 (V - 1.2) + 5 V + 20 (V - 0.5) = 120, so V = 262 / 135
    def devices(volts):
        return 20e-15 * max(volts - 0.5, 0.0)
    level = boost.charged_level(1.2, 100e-15, 10e-15, 5e-15, devices)
    assert level == pytest.approx(262 / 135, abs=1e-5)
    # taken as linear from zero the same devices would give 1.2 x 210 / 135 = 1.867 V
    assert level - 1.2 * 210 / 135 > 0.07


@pytest.mark.parametrize("arguments", [(0.0, 1e-13, 0.0, 0.0), (1.2, 0.0, 0.0, 0.0), (1.2, 1e-13, -1e-15, 0.0),
                                       (1.2, 1e-13, 0.0, float("nan"))])
def test_charged_level_of_a_garbled_booster_fails(arguments):
    with pytest.raises(ValueError):
        boost.charged_level(*arguments, lambda volts: 0.0)


def test_charged_level_that_a_negative_gate_charge_keeps_from_rising_fails():
    with pytest.raises(ValueError, match="twice the supply"):
        boost.charged_level(1.2, 100e-15, 10e-15, 0.0, lambda volts: -1e-12)


class Flat:
    """A lookup with a gate of 4 fF at every bias."""

    def values(self, quantity, l, w, vgs, vds, vsb=0.0):
        assert quantity == "cgg"
        return np.full(np.shape(vgs), 4e-15)


def test_gate_charge_of_a_flat_gate_by_hand():
    # three gates of 4 fF swung by 1.5 V: 18 fC, and back the other sign
    assert boost.gate_charge(Flat(), 3, 2.0, 0.45, 0.0, 1.5, 0.0) == pytest.approx(18e-15, abs=1e-20)
    assert boost.gate_charge(Flat(), 3, 2.0, 0.45, 1.5, 0.0, 0.0) == pytest.approx(-18e-15, abs=1e-20)


def test_gate_charge_below_the_table_counts_from_its_floor():
    # from -1.2 V the swing counts from -0.7 V only
    assert boost.gate_charge(Flat(), 1, 2.0, 0.45, -1.2, 0.3, 0.0) == pytest.approx(4e-15, abs=1e-20)


# ------------------------------------------------------------------------------
# Oxide check
# ------------------------------------------------------------------------------
def levels(gate):
    return {"s0": (gate, gate), "s1": (gate, gate)}


def test_drawn_switch_passes_the_oxide_check(spec, sizing):
    netlist = render.render("dlsar_switch", sizing)
    assert boost.oxide_violations(netlist, boost.switch_ranges(spec, levels(2.3))) == []


def test_thin_switch_on_a_boosted_gate_fails_the_oxide_check(spec, sizing):
    thin = copy.deepcopy(sizing)
    thin["switch"]["s1"]["device"] = "sg13_lv_nmos"
    violations = boost.oxide_violations(render.render("dlsar_switch", thin), boost.switch_ranges(spec, levels(2.3)))
    assert violations
    assert {name for name, *_ in violations} >= {"xs1n0", "xs1n1", "xds1vran0"}
    assert all(model == "sg13_lv_nmos" and volts == pytest.approx(2.3) for _, model, _, _, volts in violations)


@pytest.mark.parametrize("gate, fails", [(1.2, False), (1.21, True)])
def test_thin_device_just_past_the_limit_fails(spec, gate, fails):
    netlist = "xm1  out s1_g avss avss  sg13_lv_nmos w=1u l=0.13u ng=1\n"
    ranges = {"out": (0.0, 1.2), "s1_g": (0.0, gate), "avss": (0.0, 0.0)}
    assert bool(boost.oxide_violations(netlist, ranges)) is fails


def test_thick_device_past_the_limit_passes():
    netlist = "xm1  out g avss avss  sg13_hv_nmos w=1u l=0.45u ng=1\n"
    assert boost.oxide_violations(netlist, {"out": (0.0, 1.2), "g": (0.0, 2.4), "avss": (0.0, 0.0)}) == []


def test_node_without_a_range_fails(spec, sizing):
    ranges = boost.switch_ranges(spec, levels(2.3))
    del ranges["s0_ta"]
    with pytest.raises(ValueError, match="no voltage range for s0_ta"):
        boost.oxide_violations(render.render("dlsar_switch", sizing), ranges)


@pytest.mark.parametrize("netlist", ["", "* nothing\n", "xm1 a b c d nokit_nmos w=1u\n"],
                         ids=["empty", "no_instance", "unknown_device"])
def test_garbled_netlist_fails_the_oxide_check(netlist):
    with pytest.raises(ValueError):
        boost.oxide_violations(netlist, {})


def test_sizer_fails_when_a_thin_device_would_see_the_boost(spec, sizing, monkeypatch):
    result = copy.deepcopy(sizing)
    result["switch"]["s0"]["device"] = "sg13_lv_nmos"
    assert size.oxide(spec, result, levels(2.3))
    assert size.oxide(spec, sizing, levels(2.3)) == []


# ------------------------------------------------------------------------------
# Tables of the thick-oxide switch
# ------------------------------------------------------------------------------
def test_missing_thick_oxide_table_fails_with_its_name(spec, cases, tmp_path):
    from tarn_sizer.sizing import tables
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        frame = tables.read_csv(cases / f"{device}_tt_27C.slice.csv")
        for process, temp in (("ss", spec.cold), ("ff", spec.hot)):
            frame.to_pickle(tmp_path / f"{tables.table_name(device, process, temp)}.pkl.gz")
    with pytest.raises(tables.TableError, match=r"no sg13_hv_nmos table at ss -40 C .*run tarn-sizer tables first"):
        size.load_lookups(spec, tmp_path)
