# ==============================================================================
# test_layout.py    cut arrays, placement grid and GDS read-back
# ==============================================================================
import re
import statistics

import klayout.db as kdb
import pytest

from tarn_sizer import render
from tarn_sizer.layout import cells, comparator, delay_line, discharge_driver, primitives, rows, tech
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
    with pytest.raises(ValueError, match="no layout generator for dlsar_core"):
        cells.main(cases / "sizing.toml", tmp_path, ["dlsar_core"])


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


# ------------------------------------------------------------------------------
# dlsar_comparator
# ------------------------------------------------------------------------------
def comparator_layout(sizing, folder):
    cells.CELLS["dlsar_comparator"](sizing).write(folder / "dlsar_comparator.gds")
    return read(folder / "dlsar_comparator.gds")


def comparator_plan(sizing):
    plan = comparator.Plan(sizing)
    return plan, comparator.Router(plan)


def drawn_gates(layout):
    """(W, L) in nm of every gate finger as drawn."""
    gates = (region(layout, "GatPoly") & region(layout, "Activ")).merged()
    return sorted((polygon.bbox().height(), polygon.bbox().width()) for polygon in gates.each())


def netlist_gates(netlist):
    found = re.findall(r"\bsg13_lv_[np]mos w=([\d.]+)u l=([\d.]+)u", netlist)
    return sorted((round(float(w) * 1000), round(float(length) * 1000)) for w, length in found)


@pytest.mark.parametrize("change", [
    {},
    {"unit_w_um": 0.5, "unit_l_um": 4.0, "trim_diode_w_um": 10.0},
    {"unit_w_um": 0.15, "trim_bits": 8, "pair_fingers": 3},
    {"trim_bits": 5, "pair_fingers": 2, "tail_fingers": 7, "setter_w_um": 0.3},
], ids=["sizing", "long_units", "narrow_units", "five_bits"])
def test_comparator_draws_one_finger_per_instance(sizing, tmp_path, change):
    sizing["comparator"].update(change)
    layout = comparator_layout(sizing, tmp_path)
    assert drawn_gates(layout) == netlist_gates(render.render("dlsar_comparator", sizing))


@pytest.mark.parametrize("change", [{}, {"unit_w_um": 0.15, "trim_bits": 8}], ids=["sizing", "eight_bits"])
def test_comparator_trim_sources_mirrored(sizing, change):
    sizing["comparator"].update(change)
    plan, _ = comparator_plan(sizing)
    devices = {device.name: device for device in plan.source.devices}
    assert len(devices) == 2 * sizing["comparator"]["trim_bits"] + 3
    for bit in range(sizing["comparator"]["trim_bits"]):
        a, b = devices[f"xmua{bit}"], devices[f"xmub{bit}"]
        assert a.params == b.params
        assert a.x + a.width + b.x == 2 * plan.axis
        assert (a.strips, a.gate, b.strips, b.gate) == (["avdd", "da"], f"ga{bit}", ["db", "avdd"], f"gb{bit}")
    first, last = plan.source.core[0], plan.source.core[-1]
    assert [device.name for device in plan.source.core] == ["xmh", "xmtr"]
    assert first.x + last.x + last.width == 2 * plan.axis

    # tracks beside the drains: da and db mirror each other, the rest mirror themselves
    spans, partner = plan.source.strip_zone.spans, {"da": "db", "db": "da"}
    assert {"da", "db"} <= set(spans)
    for net, (lo, hi) in spans.items():
        assert spans[partner.get(net, net)] == (2 * plan.axis - hi, 2 * plan.axis - lo)


def test_comparator_pair_is_common_centroid(sizing):
    plan, _ = comparator_plan(sizing)
    devices = plan.pair.devices
    assert [devices[0].name, devices[-1].name] == ["xm1d0", "xm1d1"]
    halves = {half: [device.x for device in devices if device.name.startswith(f"xm1{half}n")] for half in "ab"}
    assert len(halves["a"]) == len(halves["b"]) == sizing["comparator"]["pair_fingers"]
    assert statistics.mean(halves["a"]) == statistics.mean(halves["b"])


def test_comparator_matched_nets_routed_alike(sizing):
    # rows and gate contacts snap to the 10 nm grid, so a mirrored span may differ by 20 nm
    plan, router = comparator_plan(sizing)
    for first, second in comparator.MATCHED:
        if first in router.columns:
            assert router.columns[first] + router.columns[second] == 2 * plan.axis
    for zone in router.zones:
        centres = set()
        for first, second in comparator.MATCHED:
            if first in zone.tracks and second in zone.tracks:
                (lo, hi), (other_lo, other_hi) = zone.spans[first], zone.spans[second]
                assert abs((hi - lo) - (other_hi - other_lo)) <= 2 * tech.GRID_NM
                if zone.tracks[first] != zone.tracks[second]:
                    centres.add(zone.tracks[first] + zone.tracks[second])
        assert len(centres) <= 1


def test_comparator_stacked_pairs_have_no_neighbour_outside(sizing):
    plan, router = comparator_plan(sizing)
    rows.stack(plan)
    for zone in router.zones:
        stacked = [pair for pair in comparator.MATCHED
                   if set(pair) <= set(zone.tracks) and zone.tracks[pair[0]] != zone.tracks[pair[1]]]
        if not stacked:
            continue
        outer = max(track for pair in stacked for track in (zone.tracks[pair[0]], zone.tracks[pair[1]]))
        outer_net = next(net for pair in stacked for net in pair if zone.tracks[net] == outer)
        lo, hi = zone.spans[outer_net]
        for net, track in zone.tracks.items():
            if track == outer + 1:
                other_lo, other_hi = zone.spans[net]
                assert other_hi <= lo or hi <= other_lo, (zone.index, net)

        # inner half's Metal1 on to the outer half's track
        for first, second in comparator.RISERS:
            if first in zone.tracks and second in zone.tracks:
                assert zone.reach(first) == zone.reach(second)


@pytest.mark.parametrize("change", [{}, {"trim_bits": 5, "pair_fingers": 2, "tail_fingers": 7}],
                         ids=["sizing", "five_bits"])
def test_comparator_stubs_run_on_from_track_ends(sizing, change):
    sizing["comparator"].update(change)
    plan, router = comparator_plan(sizing)
    zone = plan.core_n.gate_zone
    assert set(zone.stubs) <= set(comparator.STUBS)
    for net, (lo, hi) in zone.stubs.items():
        track_lo, track_hi = zone.spans[net]
        assert hi == track_lo or lo == track_hi
        assert hi - lo <= comparator.STUBS[net]
        for other, track in zone.tracks.items():
            if other != net and track == zone.tracks[net]:
                other_lo, other_hi = zone.spans[other]
                assert other_hi + comparator.TRACK_GAP <= lo or hi + comparator.TRACK_GAP <= other_lo


def test_comparator_tail_well_apart_from_avdd_well(sizing, tmp_path):
    layout = comparator_layout(sizing, tmp_path)
    wells = sorted(region(layout, "NWell").merged().each(), key=lambda polygon: polygon.area())
    assert len(wells) == 2
    tail, avdd = kdb.Region(wells[0]), kdb.Region(wells[1])
    # both halves, two dummies and the tail tap
    pair = region(layout, "Activ").interacting(tail)
    assert pair.count() == 2 * sizing["comparator"]["pair_fingers"] + 3
    assert tail.separation_check(avdd, 1800).is_empty()


# ------------------------------------------------------------------------------
# dlsar_delay_line and dlsar_discharge_driver
# ------------------------------------------------------------------------------
GATE_CELLS = {"dlsar_delay_line": ("delay_line", delay_line), "dlsar_discharge_driver": ("discharge_driver",
                                                                                          discharge_driver)}


def gate_cell_layout(sizing, cell, folder):
    cells.CELLS[cell](sizing).write(folder / f"{cell}.gds")
    return read(folder / f"{cell}.gds")


@pytest.mark.parametrize("cell, change", [
    ("dlsar_delay_line",       {}),
    ("dlsar_delay_line",       {"c_pmos_um": 4.0, "series_l_um": 1.0, "s9_w_um": 0.3, "s9_l_um": 4.0}),
    ("dlsar_delay_line",       {"gate_nmos_um": 0.15, "pull_w_um": 1.5, "c_l_um": 0.5}),
    ("dlsar_discharge_driver", {}),
    ("dlsar_discharge_driver", {"s7_w_um": 2.0, "s6_w_um": 4.0, "s6_l_um": 0.3, "m0_l_um": 2.0}),
    ("dlsar_discharge_driver", {"a_pmos_um": 0.5, "s8_w_um": 0.15, "m0_w_um": 0.15}),
], ids=["delay_line", "delay_line_wide", "delay_line_narrow", "driver", "driver_long", "driver_narrow"])
def test_gate_cell_draws_netlist_sizes(sizing, tmp_path, cell, change):
    section, _ = GATE_CELLS[cell]
    sizing[section].update(change)
    layout = gate_cell_layout(sizing, cell, tmp_path)
    assert drawn_gates(layout) == netlist_gates(render.render(cell, sizing))


@pytest.mark.parametrize("cell, count", [("dlsar_delay_line", 15), ("dlsar_discharge_driver", 19)])
def test_gate_cell_device_count(sizing, cell, count):
    _, module = GATE_CELLS[cell]
    plan = module.plan(sizing)
    names = [device.name for device in plan.nmos.devices + plan.pmos.devices]
    netlist = render.render(cell, sizing)
    assert len(names) == len(set(names)) == count
    assert sorted(names) == sorted(re.findall(r"^(x\w+)\s", netlist, re.MULTILINE))


@pytest.mark.parametrize("cell", sorted(GATE_CELLS))
def test_gate_cell_pmos_in_one_avdd_well(sizing, tmp_path, cell):
    layout = gate_cell_layout(sizing, cell, tmp_path)
    gates = (region(layout, "GatPoly") & region(layout, "Activ")).merged()
    well = region(layout, "NWell").merged()
    assert well.count() == 1
    pmos = gates.inside(well)
    assert pmos.count() == len(re.findall(r"\bsg13_lv_pmos\b", render.render(cell, sizing)))
    assert pmos.count() == gates.inside(region(layout, "pSD")).count()

    # avdd tap in the well, avss tap outside
    taps = region(layout, "Activ").not_interacting(region(layout, "GatPoly"))
    assert taps.inside(well).count() == taps.outside(well).count() == 1
