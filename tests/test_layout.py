# ==============================================================================
# test_layout.py    cut arrays, placement grid and GDS read-back
# ==============================================================================
import re

import klayout.db as kdb
import pytest

from tarn_sizer import render
from tarn_sizer.layout import cells, primitives, tech
from tarn_sizer.layout.canvas import Canvas


# ------------------------------------------------------------------------------
# Cut arrays
# ------------------------------------------------------------------------------
def test_fit_counts_contacts_by_hand():
    # 2000 nm less 2 x 70 nm margin holds 6 cuts of 160 nm at 340 nm pitch: 6 x 160 + 5 x 180 = 1860 nm
    assert primitives.fit(2000, tech.CONT, tech.CONT_SPACE, tech.CONT_ACTIV) == (6, 70)


def test_fit_one_cut_just_fits():
    assert primitives.fit(300, 160, 180, 70) == (1, 70)


def test_fit_no_room_fails():
    with pytest.raises(ValueError, match="no room"):
        primitives.fit(299, 160, 180, 70)


def test_fit_keeps_odd_margins_on_grid():
    # 750 nm holds 2 cuts spanning 500 nm; the 125 nm margin is taken as 120 below and 130 above
    assert primitives.fit(750, tech.CONT, tech.CONT_SPACE, tech.CONT_ACTIV) == (2, 120)


# ------------------------------------------------------------------------------
# MOS template
# ------------------------------------------------------------------------------
def mos(**overrides):
    return dict(kind="n", w=1000, l=450, fingers=2, oxide="thick", gate_side="high") | overrides


def layer_box(elements, layer):
    boxes = [element.xy for element in elements.values() if element.layer[0] == layer]
    return min(box[0][0] for box in boxes), min(box[0][1] for box in boxes), \
        max(box[1][0] for box in boxes), max(box[1][1] for box in boxes)


@pytest.mark.parametrize("kind, length", [("n", 440), ("p", 390)], ids=["nmos", "pmos"])
def test_thick_gate_under_kit_length_fails(kind, length):
    with pytest.raises(ValueError, match="under"):
        primitives.mos_shapes(mos(kind=kind, l=length))


def test_unknown_oxide_fails():
    with pytest.raises(ValueError, match="neither thin nor thick"):
        primitives.mos_shapes(mos(oxide="medium"))


def test_thin_mos_draws_no_thick_oxide():
    elements, _ = primitives.mos_shapes(mos(l=130, oxide="thin"))
    assert all(element.layer[0] != "ThickGateOx" for element in elements.values())


def test_thick_oxide_covers_diffusion_by_tgo_c():
    elements, _ = primitives.mos_shapes(mos())
    activ, oxide = layer_box(elements, "Activ"), layer_box(elements, "ThickGateOx")
    assert activ[0] - oxide[0] >= 340 and activ[1] - oxide[1] >= 340
    assert oxide[2] - activ[2] >= 340 and oxide[3] - activ[3] >= 340


def test_thick_pmos_well_and_implant_margins():
    elements, _ = primitives.mos_shapes(mos(kind="p", l=400, gate_side="low"))
    activ, well, implant = (layer_box(elements, layer) for layer in ("Activ", "NWell", "pSD"))
    assert min(activ[0] - well[0], activ[1] - well[1], well[2] - activ[2], well[3] - activ[3]) >= 620
    assert implant[3] - activ[3] >= 400


def test_shortest_strip_meets_metal1_area():
    _, pins = primitives.mos_shapes(mos(w=500))
    (x0, y0), (x1, y1) = pins["sd0"].xy
    assert (x1 - x0) * (y1 - y0) >= 90000


# ------------------------------------------------------------------------------
# Canvas
# ------------------------------------------------------------------------------
def test_placement_off_grid_fails():
    canvas = Canvas("probe")
    with pytest.raises(ValueError, match="off the 10 nm grid"):
        canvas.place(None, {}, 15, 0)


@pytest.mark.parametrize("box", [(0, 0, 0, 100), (0, 0, 100, 0), (100, 0, 0, 100)],
                         ids=["zero_width", "zero_height", "reversed"])
def test_empty_rect_fails(box):
    with pytest.raises(ValueError, match="empty Metal1 box"):
        Canvas("probe").rect("Metal1", *box)


def test_layer_outside_map_fails(tmp_path):
    canvas = Canvas("probe")
    canvas.rect("Metal9", 0, 0, 100, 100)
    with pytest.raises(ValueError, match="not in the layer map"):
        canvas.write(tmp_path / "probe.gds")


def test_unknown_cell_fails(cases, tmp_path):
    with pytest.raises(ValueError, match="no layout generator for dlsar_comparator"):
        cells.main(cases / "sizing.toml", tmp_path, ["dlsar_comparator"])


# ------------------------------------------------------------------------------
# GDS read-back
# ------------------------------------------------------------------------------
def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout


def region(layout, layer):
    index = layout.find_layer(*tech.LAYERS[layer])
    return kdb.Region() if index is None else kdb.Region(layout.top_cell().shapes(index))


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_every_port_has_pin_label(cell, cases, tmp_path):
    cells.main(cases / "sizing.toml", tmp_path, [cell])
    layout = kdb.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    top = layout.top_cell()
    assert top.name == cell
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != tech.PIN_DATATYPE:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    netlist = render.render(cell, render.read_sizing(cases / "sizing.toml"))
    ports = re.search(rf"^\.subckt {cell} (.*)$", netlist, re.MULTILINE).group(1).split()
    assert sorted(labels) == sorted(ports)


@pytest.mark.parametrize("cell", sorted(cells.CELLS))
def test_every_vertex_on_kit_grid(cell, cases, tmp_path):
    cells.main(cases / "sizing.toml", tmp_path, [cell])
    layout = kdb.Layout()
    layout.read(str(tmp_path / f"{cell}.gds"))
    top = layout.top_cell()
    off = 0
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            off += sum(1 for point in shape.polygon.each_point_hull() if point.x % 5 or point.y % 5)
    assert off == 0


def test_every_vertex_on_placement_grid(cases, tmp_path):
    cells.main(cases / "sizing.toml", tmp_path, ["dlsar_switch"])
    layout = read(tmp_path / "dlsar_switch.gds")
    off = []
    for index in layout.layer_indexes():
        for shape in layout.top_cell().shapes(index).each():
            if not shape.is_text():
                off += [point for point in shape.polygon.each_point_hull()
                        if point.x % tech.GRID_NM or point.y % tech.GRID_NM]
    assert off == []


# ------------------------------------------------------------------------------
# Thick oxide in dlsar_switch
# ------------------------------------------------------------------------------
def gate_areas(netlist):
    """Summed W times L in nm2 of the thick and the thin MOS of a netlist."""
    areas = {"hv": 0, "lv": 0}
    for line in netlist.splitlines():
        found = re.search(r"\bsg13_(hv|lv)_[np]mos w=([\d.]+)u l=([\d.]+)u", line)
        if found:
            areas[found.group(1)] += round(float(found.group(2)) * 1000) * round(float(found.group(3)) * 1000)
    return areas


def switch_gates(sizing, folder):
    cells.CELLS["dlsar_switch"](sizing).write(folder / "dlsar_switch.gds")
    layout = read(folder / "dlsar_switch.gds")
    gates = (region(layout, "GatPoly") & region(layout, "Activ")).merged()
    return gates, region(layout, "ThickGateOx")


def assert_oxide_matches_netlist(sizing, folder):
    gates, oxide = switch_gates(sizing, folder)
    inside, outside = gates.inside(oxide), gates.outside(oxide)
    areas = gate_areas(render.render("dlsar_switch", sizing))
    assert inside.count() + outside.count() == gates.count()
    assert inside.area() == areas["hv"]
    assert outside.area() == areas["lv"]


@pytest.fixture
def sizing(cases):
    return render.read_sizing(cases / "sizing.toml")


def test_every_thick_device_inside_thick_oxide(sizing, tmp_path):
    assert_oxide_matches_netlist(sizing, tmp_path)


def test_thin_switch_draws_thin_row(sizing, tmp_path):
    for name in ("s0", "s1"):
        sizing["switch"][name].update(device="sg13_lv_nmos", l_um=0.13)
    assert_oxide_matches_netlist(sizing, tmp_path)


@pytest.mark.parametrize("fingers, finger, device, cap", [
    (1,  1.0, 0.5,  5.0),
    (7,  1.5, 2.35, 17.33),
    (24, 4.0, 4.0,  30.0),
], ids=["smallest", "odd", "largest"])
def test_switch_sizes_across_range(sizing, tmp_path, fingers, finger, device, cap):
    for name in ("s0", "s1"):
        sizing["switch"][name].update(fingers=fingers, finger_um=finger, dummy_finger_um=finger / 2)
        sizing["boost"][name].update(cap_side_um=cap, charge_w_um=device, pass_w_um=device, pull_w_um=device)
    assert_oxide_matches_netlist(sizing, tmp_path)
