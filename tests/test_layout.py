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
