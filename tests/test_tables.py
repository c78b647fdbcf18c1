# ==============================================================================
# test_tables.py    gm/ID sweep decks, sweep reader and lookups
# ==============================================================================
from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from tarn_sizer.sizing import tables
from tarn_sizer.kit import Corner, KitError

NMOS  = "sg13_lv_nmos"
PMOS  = "sg13_lv_pmos"
CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def nmos_frame():
    return tables.read_csv(CASES / f"{NMOS}_tt_27C.slice.csv")


@pytest.fixture(scope="module")
def pmos_frame():
    return tables.read_csv(CASES / f"{PMOS}_tt_27C.slice.csv")


@pytest.fixture(scope="module")
def nmos(nmos_frame):
    return tables.Lookup(nmos_frame)


# ------------------------------------------------------------------------------
# Lookup on the committed slice
# ------------------------------------------------------------------------------
def test_slice_is_a_full_grid(nmos_frame, pmos_frame):
    for frame in (nmos_frame, pmos_frame):
        assert len(frame) == 2 * 2 * 5 * 2 * 2
        assert list(frame.columns[:5]) == list(tables.AXES)


def test_lookup_on_a_grid_point_gives_the_table(nmos, nmos_frame):
    row = nmos_frame[(nmos_frame.l == 0.15) & (nmos_frame.w == 2.0) & np.isclose(nmos_frame.vgs, 0.45)
                     & (nmos_frame.vds == 0.5) & (nmos_frame.vsb == 0.3)].iloc[0]
    for quantity in tables.QUANTITIES:
        assert nmos(quantity, 0.15, 2.0, 0.45, 0.5, 0.3) == pytest.approx(row[quantity], rel=1e-9)


def test_current_between_gate_points_is_their_geometric_mean(nmos):
    low, high = nmos("id", 0.13, 1.0, 0.4, 0.5, 0.0), nmos("id", 0.13, 1.0, 0.425, 0.5, 0.0)
    assert nmos("id", 0.13, 1.0, 0.4125, 0.5, 0.0) == pytest.approx(np.sqrt(low * high), rel=1e-9)
    assert low < high


def test_gm_over_id_is_the_ratio(nmos):
    point = (0.14, 1.5, 0.44, 0.52, 0.1)
    assert nmos("gm_id", *point) == pytest.approx(nmos("gm", *point) / nmos("id", *point))


def test_subthreshold_gm_over_id_lies_below_the_thermal_limit(nmos):
    # gm/ID can never pass q/kT = 38.7 /V at 27 C; 0.4 V on 0.13 um sits near threshold
    assert 5.0 < nmos("gm_id", 0.13, 1.0, 0.4, 0.5, 0.0) < 38.7


def test_body_bias_lowers_the_current(nmos):
    assert nmos("id", 0.13, 1.0, 0.45, 0.5, 0.3) < nmos("id", 0.13, 1.0, 0.45, 0.5, 0.0)


def test_pmos_magnitudes_are_positive(pmos_frame):
    pmos = tables.Lookup(pmos_frame)
    assert pmos("id", 0.13, 1.0, 0.5, 0.5, 0.0) > pmos("id", 0.13, 1.0, 0.4, 0.5, 0.0) > 0


@pytest.mark.parametrize("axis, point", [
    ("l",   (0.1299, 1.0, 0.45, 0.5, 0.0)),
    ("l",   (0.1501, 1.0, 0.45, 0.5, 0.0)),
    ("w",   (0.14, 0.999, 0.45, 0.5, 0.0)),
    ("w",   (0.14, 2.001, 0.45, 0.5, 0.0)),
    ("vgs", (0.14, 1.0, 0.3999, 0.5, 0.0)),
    ("vgs", (0.14, 1.0, 0.5001, 0.5, 0.0)),
    ("vds", (0.14, 1.0, 0.45, 0.4999, 0.0)),
    ("vds", (0.14, 1.0, 0.45, 0.5501, 0.0)),
    ("vsb", (0.14, 1.0, 0.45, 0.5, -0.0001)),
    ("vsb", (0.14, 1.0, 0.45, 0.5, 0.3001)),
])
def test_lookup_just_past_the_edge_fails(nmos, axis, point):
    with pytest.raises(tables.TableError, match=f"{axis} = .* is outside the table"):
        nmos("gm", *point)


def test_lookup_on_the_edge_passes(nmos):
    assert nmos("gm", 0.13, 1.0, 0.4, 0.5, 0.0) > 0
    assert nmos("gm", 0.15, 2.0, 0.5, 0.55, 0.3) > 0


def test_unknown_quantity_fails(nmos):
    with pytest.raises(tables.TableError, match="no quantity 'gmid'"):
        nmos("gmid", 0.14, 1.0, 0.45, 0.5, 0.0)


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------
def test_table_lacking_a_column_fails(nmos_frame):
    with pytest.raises(tables.TableError, match="lacks ft"):
        tables.Lookup(nmos_frame.drop(columns="ft"))


def test_table_lacking_a_point_fails(nmos_frame):
    with pytest.raises(tables.TableError, match="not the full grid"):
        tables.Lookup(nmos_frame.iloc[1:])


def test_table_holding_a_point_twice_fails(nmos_frame):
    frame = pd.concat([nmos_frame.iloc[1:], nmos_frame.iloc[1:2]], ignore_index=True)
    with pytest.raises(tables.TableError, match="twice"):
        tables.Lookup(frame)


def test_table_with_a_word_for_a_value_fails(nmos_frame):
    frame = nmos_frame.astype({"gm": object})
    frame.loc[3, "gm"] = "nan?"
    with pytest.raises(tables.TableError, match="gm holds a value that is not a number"):
        tables.Lookup(frame)


def test_table_with_a_negative_current_fails(nmos_frame):
    frame = nmos_frame.copy()
    frame.loc[3, "gds"] = -1e-6
    with pytest.raises(tables.TableError, match="gds holds a value that is not positive"):
        tables.Lookup(frame)


@pytest.mark.parametrize("quantity", ["id", "gm", "ft"])
def test_exact_zero_far_below_threshold_is_raised_to_its_floor(nmos_frame, quantity):
    frame = nmos_frame.copy()
    frame.loc[0, quantity] = 0.0
    point = frame.loc[0, list(tables.AXES)]
    assert tables.Lookup(frame)(quantity, *point) == pytest.approx(tables.FLOORS[quantity])


def test_garbled_csv_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text("l,w,vgs\n0.13,\"1.0\n")
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.read_csv(path)


def test_missing_csv_fails(tmp_path):
    with pytest.raises(tables.TableError, match="not a readable table"):
        tables.read_csv(tmp_path / "none.csv")


def test_missing_built_table_fails(tmp_path):
    with pytest.raises(tables.TableError, match="run tarn-sizer tables first"):
        tables.load(NMOS, "tt", 27.0, tmp_path)


# ------------------------------------------------------------------------------
# Sweep decks and their output
# ------------------------------------------------------------------------------
def test_sweep_deck_names_the_corner_and_every_device(kit):
    deck = tables.sweep_deck(kit, PMOS, Corner("ss", "ss", 1.2, -40.0, cap="wcs"), -40.0, 0.3)
    assert "cornerMOSlv.lib\" mos_ss" in deck or "cornerMOSlv.lib mos_ss" in deck
    assert ".temp -40" in deck
    instances = [line for line in deck.splitlines() if line.startswith("xm")]
    assert len(instances) == len(tables.LENGTHS) * len(tables.WIDTHS)
    assert all(f" {PMOS} " in line for line in instances)
    # a pmos hangs below ground: bulk at +VSB, drain and gate swept negative
    assert "vb b 0 0.3" in deck
    assert "dc vg 0.7 -1.2 -0.025" in deck


def test_thick_oxide_sweep_takes_its_own_models_lengths_and_gate_range(kit):
    deck = tables.sweep_deck(kit, "sg13_hv_nmos", Corner("ff", "ff", 1.2, 85.0, cap="bcs"), 85.0, 0.6)
    assert "cornerMOShv.lib mos_ff" in deck and "cornerMOSlv.lib mos_ff" in deck
    instances = [line for line in deck.splitlines() if line.startswith("xm")]
    assert len(instances) == len(tables.HV_LENGTHS) * len(tables.WIDTHS)
    assert min(tables.HV_LENGTHS) == 0.45
    assert "l=0.45u" in instances[0] and "l=0.13u" not in deck
    assert "dc vg -0.7 2.4 0.025" in deck


def test_thin_oxide_sweep_leaves_the_thick_models_out(kit):
    assert "cornerMOShv" not in tables.sweep_deck(kit, NMOS, Corner("tt", "tt", 1.2, 27.0), 27.0, 0.0)


def test_sweep_of_a_device_without_axes_fails(kit):
    with pytest.raises(tables.TableError, match="no table axes for 'nokit_nmos'"):
        tables.sweep_deck(kit, "nokit_nmos", Corner("tt", "tt", 1.2, 27.0), 27.0, 0.0)


def test_values_over_arrays_equal_single_lookups(nmos):
    gates = np.array([0.41, 0.43, 0.47])
    values = nmos.values("id", 0.14, 1.5, gates, 0.52, 0.1)
    assert values == pytest.approx([nmos("id", 0.14, 1.5, gate, 0.52, 0.1) for gate in gates], rel=1e-12)


def test_values_with_one_point_past_the_edge_fail(nmos):
    with pytest.raises(tables.TableError, match="vgs = 0.51 is outside"):
        nmos.values("id", 0.14, 1.5, np.array([0.45, 0.51]), 0.52, 0.1)


def test_values_of_an_unknown_quantity_fail(nmos):
    with pytest.raises(tables.TableError, match="no quantity"):
        nmos.values("gm_id", 0.14, 1.5, 0.45, 0.52, 0.1)


def test_sweep_deck_of_a_process_the_kit_lacks_fails(kit):
    with pytest.raises(KitError, match="process 'sf'"):
        tables.sweep_deck(kit, NMOS, Corner("sf", "sf", 1.2, 27.0), 27.0, 0.0)


def sweep_text(device, blocks=None, gate_shift=0.0, word=None, names=None):
    """A sweep as ngspice writes it with wrdata all: the scale, the scale again as the
    plot's first vector, then the probes in the plot's order, which is not the table's:
    each device's quantities come in alphabetical order."""
    sign = 1 if device.endswith("nmos") else -1
    devices = len(tables.LENGTHS) * len(tables.WIDTHS)
    order = [(index, quantity) for index in range(devices) for quantity in sorted(tables.QUANTITIES.values())]
    names = names or [tables.probe_name(device, index, quantity) for index, quantity in order]
    position = {quantity: place for place, quantity in enumerate(tables.QUANTITIES.values())}
    lines = []
    for block in range(len(tables.VDS) if blocks is None else blocks):
        lines.append("v-sweep v-sweep " + " ".join(names))
        for row, gate in enumerate(tables.VGS):
            values = [f"{sign * (gate + gate_shift):.6g}"] * 2
            values += [f"{sign * (1 + block + row * 1e-3 + (index * len(position) + position[quantity]) * 1e-6):.9g}"
                       for index, quantity in order]
            lines.append(" ".join(values))
    if word is not None:
        tokens = lines[2].split()
        tokens[5] = word
        lines[2] = " ".join(tokens)
    return "\n".join(lines) + "\n"


def renamed(text, old, new):
    header, rest = text.split("\n", 1)
    return header.replace(old, new, 1) + "\n" + rest


@pytest.mark.parametrize("device", [NMOS, PMOS])
def test_sweep_reader_orders_rows_by_axes(tmp_path, device):
    path = tmp_path / "sweep.txt"
    path.write_text(sweep_text(device))
    frame = tables.read_sweep(path, device, 0.6)
    devices = len(tables.LENGTHS) * len(tables.WIDTHS)
    assert len(frame) == devices * len(tables.VGS) * len(tables.VDS)
    assert set(frame.vsb) == {0.6}
    # second length, first width, third gate point, fourth drain point: device 6, quantity gm (1)
    row = frame[(frame.l == tables.LENGTHS[1]) & (frame.w == tables.WIDTHS[0])
                & np.isclose(frame.vgs, tables.VGS[2]) & (frame.vds == tables.VDS[3])].iloc[0]
    index = (1 * len(tables.WIDTHS) + 0) * len(tables.QUANTITIES) + 1
    assert row["gm"] == pytest.approx(1 + 3 + 2e-3 + index * 1e-6)


@pytest.mark.parametrize("text, message", [
    (lambda: sweep_text(NMOS, blocks=len(tables.VDS) - 1), "VDS blocks"),
    (lambda: sweep_text(NMOS, gate_shift=0.01), "not the swept axis"),
    (lambda: sweep_text(NMOS, word="garbage"), "unreadable values"),
    (lambda: sweep_text(NMOS, word="nan"), "not a number"),
    (lambda: sweep_text(NMOS).replace("v-sweep", "x-sweep", 1), "before the first header"),
    (lambda: "\n".join(sweep_text(NMOS).splitlines()[:-1]) + "\n", "block is"),
    (lambda: renamed(sweep_text(NMOS), "@n.xm3.nsg13_lv_nmos[gm]", "@n.xm3.nsg13_lv_nmos[gx]"), "lacks @n.xm3"),
    (lambda: renamed(sweep_text(NMOS), "@n.xm3.nsg13_lv_nmos[gm]", "@n.xm4.nsg13_lv_nmos[gm]"), "twice"),
])
def test_garbled_sweep_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text())
    with pytest.raises(tables.TableError, match=message):
        tables.read_sweep(path, NMOS, 0.0)


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(tables.TableError, match="no sweep output"):
        tables.read_sweep(tmp_path / "sweep.txt", NMOS, 0.0)


# ------------------------------------------------------------------------------
# Gate capacitance that the tables record
# ------------------------------------------------------------------------------
@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="listed as tarn:miss:table_gate_capacitance: the cgg that the tables record is PSP's "
                          "intrinsic gate capacitance, without the overlap")
@pytest.mark.parametrize("device, w_um, l_um, gate_v, source_v", [
    ("sg13_lv_nmos", 1.0, 0.13, 1.0, 0.2),
    ("sg13_hv_nmos", 2.0, 0.45, 1.687, 0.6),
], ids=["thin", "thick"])
def test_tables_cgg_against_the_gate_capacitance_by_ac(kit, tmp_path, device, w_um, l_um, gate_v, source_v):
    """The operating point's cgg, which the sweep records, against the gate's capacitance
    by AC on the same device at tt and 27 C, source and drain at one level."""
    from tarn_sizer.benches import switch as switch_benches
    ac, cgg = switch_benches.finger_capacitance(kit, Corner("tt", "tt", 1.2, 27.0), device, w_um, l_um, gate_v,
                                                source_v, tmp_path)
    assert abs(cgg / ac - 1) <= 0.15, f"cgg {cgg:.4g} F against {ac:.4g} F by AC"
