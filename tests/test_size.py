# ==============================================================================
# test_size.py    size command: specification in, design/sizing.toml out
# ==============================================================================
import tomllib

import numpy as np

import pytest

from tarn_sizer import ROOT, render
from tarn_sizer import spec as specification
from tarn_sizer.benches import sizing as own_benches
from tarn_sizer.sizing import size
from tarn_sizer.spec import Specification


@pytest.fixture()
def table():
    return tomllib.loads((ROOT / "design" / "dlsar.toml").read_text())


@pytest.fixture()
def spec(table):
    return Specification.from_table(table)


class SquareLaw:
    """A stand-in lookup: square law above 0.4 V, 40 mV a decade of e below it, a gate
    of 5 fF/um2, a threshold of 0.4 V, and a leak of so many amperes a micron."""

    def __init__(self, leak=0.0):
        self.leak = leak

    def values(self, quantity, l, w, vgs, vds, vsb=0.0):
        vgs, vds = np.asarray(vgs, dtype=float), np.asarray(vds, dtype=float)
        if quantity == "cgg":
            return np.full(np.broadcast(vgs, vds).shape, 5e-15 * w * l)
        if quantity == "vth":
            return np.full(np.broadcast(vgs, vds).shape, 0.4)
        if quantity == "gm":
            return (self.values("id", l, w, vgs + 1e-4, vds, vsb) - self.values("id", l, w, vgs - 1e-4, vds, vsb)) / 2e-4
        assert quantity == "id"
        over = np.maximum(vgs - 0.4, 0.0)
        channel = 200e-6 * w / l * 0.13 / 2.0 * over ** 2 + 1e-12 * w * np.exp((vgs - 0.4) / 0.04)
        return (channel + self.leak * w) * (1 - np.exp(-vds / 0.026))

    def __call__(self, quantity, l, w, vgs, vds, vsb=0.0):
        if quantity == "gm_id":
            return self("gm", l, w, vgs, vds, vsb) / self("id", l, w, vgs, vds, vsb)
        return float(self.values(quantity, l, w, vgs, vds, vsb))


@pytest.fixture()
def lookups():
    ends = {(device, process, temp): SquareLaw(0.0 if device == "sg13_hv_nmos" else 1e-9) for device in size.DEVICES
            for process, temp in (("ss", -40.0), ("ff", 85.0))}
    typical = {(device, "tt", temp): SquareLaw(1e-12) for device in ("sg13_lv_nmos", "sg13_lv_pmos")
               for temp in (-40.0, 27.0, 85.0)}
    thick = {("sg13_hv_nmos", process, temp): SquareLaw(0.0) for process in ("tt", "ff", "ss")
             for temp in (-40.0, 27.0, 85.0)}
    return thick | ends | typical


# ------------------------------------------------------------------------------
# Specification
# ------------------------------------------------------------------------------
def test_missing_specification_fails(tmp_path):
    with pytest.raises(ValueError, match="no specification file"):
        specification.read(tmp_path / "dlsar.toml")


def test_garbled_specification_fails(cases):
    with pytest.raises(ValueError, match="not a readable specification"):
        specification.read(cases / "garbled.toml")


def test_layout_of_the_design(spec):
    assert spec.dummies_on == {"s0": ["vcin"], "s1": ["vra", "vrbt"]}
    assert (spec.dummy_ratio, spec.cin_shrink_um, spec.replica_margin_um) == (0.5, 0.02, 0.8)


@pytest.mark.parametrize("section, key", [("trim", "cin_shrink_um"), ("trim", "replica_margin_um"),
                                          ("switch", "dummy_ratio")])
def test_missing_layout_figure_fails(table, section, key):
    del table[section][key]
    with pytest.raises(ValueError, match=f"\\[{section}\\] {key} is missing"):
        Specification.from_table(table)


def test_missing_dummy_sides_fail(table):
    del table["switch"]["s1"]["dummies_on"]
    with pytest.raises(ValueError, match=r"\[switch.s1\] dummies_on is missing"):
        Specification.from_table(table)


@pytest.mark.parametrize("ratio", [0.0, 1.01])
def test_dummy_ratio_outside_its_range_fails(table, ratio):
    table["switch"]["dummy_ratio"] = ratio
    with pytest.raises(ValueError, match="dummy_ratio .*must lie in"):
        Specification.from_table(table)


def test_negative_trim_fails(table):
    table["trim"]["cin_shrink_um"] = -0.01
    with pytest.raises(ValueError, match="cin_shrink_um must be a length"):
        Specification.from_table(table)


def test_spec_with_a_word_for_a_number_fails(table):
    table["converter"]["bits"] = "eight"
    with pytest.raises(ValueError, match="bits"):
        Specification.from_table(table)


# ------------------------------------------------------------------------------
# Sizing and its file
# ------------------------------------------------------------------------------
def test_sizing_from_stand_in_lookups(spec, lookups):
    result = size.sizing(spec, lookups)
    capacitor = result["capacitor"]
    assert capacitor["w_um"] == capacitor["l_um"] == 25.77
    assert capacitor["cin_w_um"] == pytest.approx(25.75)
    # S0 carries its own dummy ratio of 0.45
    for name, dummy in (("s0", 0.9), ("s1", 1.0)):
        switch = result["switch"][name]
        assert (switch["kind"], switch["device"], switch["dummy_finger_um"]) == ("hv_boosted", "sg13_hv_nmos", dummy)
        assert result["prediction"][name]["settle_ns"] <= result["prediction"][name]["settle_allowed_ns"]
        assert result["candidate"][name]["lv_gate"]["misses"] == "droop"
        assert result["candidate"][name]["lv_boosted"]["misses"] == "oxide"
    # without a loop design the loop cells have no sizes to render
    assert "delay_line" not in result and "discharge_driver" not in result
    for cell in render.CELLS:
        if cell not in render.LOOP_CELLS:
            assert render.render(cell, result).startswith("* generated by")


def test_written_sizing_reads_back_the_same(spec, lookups):
    result = size.sizing(spec, lookups)
    text = size.text(result)
    assert text.splitlines()[0] == "# generated by tarn-sizer size from design/dlsar.toml and the gm/ID tables"
    assert tomllib.loads(text) == result


def test_committed_sizing_is_as_the_sizer_writes_it():
    committed = (ROOT / "design" / "sizing.toml").read_text()
    assert size.text(tomllib.loads(committed)) == committed


def test_flag_in_the_sizing_fails():
    with pytest.raises(ValueError, match="no flag"):
        size.value_text(True)


def test_figures_keep_four_places():
    assert size.figure(3.23894) == 3.239
    assert size.figure(0.000123456) == 0.0001235


def test_size_without_tables_fails(spec, tmp_path):
    with pytest.raises(ValueError, match="run tarn-sizer tables first"):
        size.main(spec, tmp_path / "sizing.toml", tmp_path)
    assert not (tmp_path / "sizing.toml").exists()


def test_benches_without_predictions_fail(spec, cases, tmp_path):
    with pytest.raises(ValueError, match=r"no \[prediction.s0\]"):
        own_benches.main(spec, cases / "sizing.toml", tmp_path)
