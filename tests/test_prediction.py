# ==============================================================================
# test_prediction.py    settling, errors and pair capacitances of the bench
# ==============================================================================
import math

import numpy as np
import pandas as pd
import pytest

from tarn_sizer.benches import prediction
from tarn_sizer.benches.waveform import error_pct, settling_time
from tarn_sizer.sizing import tables

NS = 1e-9
FF = 1e-15


def step_response(amplitude, tau=1 * NS, start=1 * NS, stop=30 * NS, rising=True):
    """An RC step on a 1 ps grid: flat until start, then exponential towards amplitude."""
    times = np.arange(0, round(stop / 1e-12) + 1) * 1e-12
    values = np.where(times < start, 0.0, amplitude * (1 - np.exp(-(times - start) / tau)))
    return times, values if rising else amplitude - values


# ------------------------------------------------------------------------------
# Settling time
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("rising", [True, False], ids=["rising", "falling"])
def test_settling_of_exponential_equals_tau_log(rising):
    tolerance = 0.6 / 1024
    times, values = step_response(0.6, rising=rising)
    settled, final = settling_time(times, values, 1 * NS, tolerance)
    assert settled == pytest.approx(1 * NS * math.log(0.6 / tolerance), rel=0.01)
    assert final == pytest.approx(0.6 if rising else 0.0, abs=1e-9)


def test_slower_exponential_settles_later():
    fast = settling_time(*step_response(0.6, tau=1 * NS), 1 * NS, 1e-3)[0]
    slow = settling_time(*step_response(0.6, tau=2 * NS), 1 * NS, 1e-3)[0]
    assert slow == pytest.approx(2 * fast, rel=0.01)


@pytest.mark.parametrize("waveform", [
    lambda times: times / times[-1],
    lambda times: np.where(times < NS, 0.0, 0.6 * (1 - np.exp(-(times - NS) / (10 * NS)))),
], ids=["ramp", "slow_exponential"])
def test_waveform_that_never_settles_fails(waveform):
    times = np.arange(0, 20001) * 1e-12
    with pytest.raises(ValueError):
        settling_time(times, waveform(times), 1 * NS, 1e-3)


@pytest.mark.parametrize("stop_ns, settles", [(14.0, True), (13.6, False)], ids=["stretch_longer", "stretch_shorter"])
def test_settled_stretch_just_past_settling_time(stop_ns, settles):
    # tau 1 ns, band 1 mV on 0.6 V: settled 6.4 ns after the 1 ns start, so 13.8 ns is the shortest window
    times, values = step_response(0.6, stop=stop_ns * NS)
    if settles:
        assert settling_time(times, values, 1 * NS, 1e-3)[0] == pytest.approx(6.397 * NS, rel=1e-3)
    else:
        with pytest.raises(ValueError, match="not settled"):
            settling_time(times, values, 1 * NS, 1e-3)


def test_waveform_that_never_leaves_band_fails():
    times = np.arange(100) * 1e-10
    with pytest.raises(ValueError, match="never leaves"):
        settling_time(times, np.full(100, 0.6), 1 * NS, 1e-3)


def test_waveform_leaving_band_only_before_start_fails():
    times, values = step_response(0.6, start=1 * NS)
    assert settling_time(times, values, 7 * NS, 1e-3)[0] > 0
    with pytest.raises(ValueError, match="never leaves"):
        settling_time(times, values, 9 * NS, 1e-3)


def test_falling_times_fail():
    times, values = step_response(0.6)
    with pytest.raises(ValueError, match="times must rise"):
        settling_time(times[::-1], values, 1 * NS, 1e-3)


def test_repeated_time_fails():
    times, values = step_response(0.6)
    times[500] = times[499]
    with pytest.raises(ValueError, match="times must rise"):
        settling_time(times, values, 1 * NS, 1e-3)


def test_too_short_waveform_fails():
    times  = np.arange(10) * NS
    values = np.array([0.0, 0.0] + [1.0] * 8)
    assert settling_time(times, values, 0.5 * NS, 0.1)[0] == pytest.approx(1.4 * NS)
    with pytest.raises(ValueError, match="ten points"):
        settling_time(times[1:], values[1:], 0.5 * NS, 0.1)


def test_unequal_lengths_fail():
    times, values = step_response(0.6)
    with pytest.raises(ValueError, match="ten points"):
        settling_time(times, values[:-1], 1 * NS, 1e-3)


# ------------------------------------------------------------------------------
# Errors and mismatch
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("predicted", [110.0, 90.0])
def test_error_pct_is_symmetric(predicted):
    assert error_pct(predicted, 100.0) == pytest.approx(10.0, rel=1e-12)


@pytest.mark.parametrize("predicted, simulated", [(1.0, 0.0), (math.nan, 1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_error_pct_without_comparison_fails(predicted, simulated):
    with pytest.raises(ValueError, match="cannot compare"):
        error_pct(predicted, simulated)


def test_mismatch_pct_changes_sign_with_order():
    assert prediction.mismatch_pct(1.1, 0.9) == pytest.approx(20.0, rel=1e-12)
    assert prediction.mismatch_pct(0.9, 1.1) == pytest.approx(-20.0, rel=1e-12)


# ------------------------------------------------------------------------------
# Pair capacitances on hand-written Maxwell matrices
# ------------------------------------------------------------------------------
def maxwell(nodes, rows):
    return pd.DataFrame(np.array(rows) * FF, index=nodes, columns=nodes)


@pytest.mark.parametrize("to_ground_vra, to_ground_vrbt", [(1000, 2000), (2000, 1000)])
def test_pair_halving(to_ground_vra, to_ground_vrbt):
    # 100 fF between vra and vrbt, the rest to avss
    table = maxwell(["vra", "vrbt", "avss"], [
        [to_ground_vra + 100, -100,                 -to_ground_vra],
        [-100,                to_ground_vrbt + 100, -to_ground_vrbt],
        [-to_ground_vra,      -to_ground_vrbt,      to_ground_vra + to_ground_vrbt],
    ])
    cra, crb = prediction.pair_halving(table)
    assert cra == pytest.approx(to_ground_vra * FF, rel=1e-12, abs=0)
    assert crb == pytest.approx(to_ground_vrbt * FF, rel=1e-12, abs=0)


def test_pair_subtraction():
    # Crb 1000 fF vrbb-vrbt, 200 fF vcin-vcix; Cin 1000 fF and Cix 800 fF to avss, 100 fF vrbb-avss
    table = maxwell(["vcin", "vrbb", "vrbt", "vcix", "avss"], [
        [1200,  0,     0,     -200,  -1000],
        [0,     1100,  -1000, 0,     -100],
        [0,     -1000, 1000,  0,     0],
        [-200,  0,     0,     1000,  -800],
        [-1000, -100,  0,     -800,  1900],
    ])
    cin, crb, cix = prediction.pair_subtraction(table)
    assert cin == pytest.approx(1100 * FF, rel=1e-12, abs=0)
    assert crb == pytest.approx(1200 * FF, rel=1e-12, abs=0)
    assert cix == pytest.approx(800 * FF, rel=1e-12, abs=0)


@pytest.mark.parametrize("bottom, top", [(6, 12), (12, 6)])
def test_plate_parasitics(bottom, top):
    # Crb 1000 fF, vrbb and vrbt each to avss, 15 fF vrbt-vcix inside the top node
    table = maxwell(["vcin", "vrbb", "vrbt", "vcix", "avss"], [
        [1000,  0,               0,                    0,      -1000],
        [0,     1000 + bottom,   -1000,                0,      -bottom],
        [0,     -1000,           1000 + 15 + top,      -15,    -top],
        [0,     0,               -15,                  815,    -800],
        [-1000, -bottom,         -top,                 -800,   1800 + bottom + top],
    ])
    assert prediction.plate_parasitics(table) == pytest.approx((bottom * FF, top * FF), rel=1e-12, abs=0)


def test_pair_halving_without_node_fails():
    table = maxwell(["vra", "avss"], [[1000, -1000], [-1000, 1000]])
    with pytest.raises(KeyError):
        prediction.pair_halving(table)


# ------------------------------------------------------------------------------
# Setup and specification
# ------------------------------------------------------------------------------
def signoff_environment(folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    return {"SIGNOFF_HEADER":  str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"),
            "SIGNOFF_DIR":     str(folder),
            "SIGNOFF_VDD":     "1.2",
            "SIGNOFF_PROCESS": "tt",
            "SIGNOFF_TEMP":    "27"}


def test_setup_with_empty_environment_fails():
    with pytest.raises(RuntimeError, match="SIGNOFF_"):
        prediction.Setup({})


def test_setup_lacking_supply_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_VDD"]
    with pytest.raises(RuntimeError, match="SIGNOFF_VDD"):
        prediction.Setup(environment)


def test_setup_lacking_process_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    del environment["SIGNOFF_PROCESS"]
    with pytest.raises(RuntimeError, match="SIGNOFF_PROCESS"):
        prediction.Setup(environment)


def test_setup_with_missing_netlist_fails(tmp_path):
    environment = signoff_environment(tmp_path)
    (tmp_path / "cells.spice").unlink()
    with pytest.raises(RuntimeError, match="does not exist"):
        prediction.Setup(environment)


def test_setup_with_garbled_supply_fails(tmp_path):
    environment = signoff_environment(tmp_path) | {"SIGNOFF_VDD": "1.2 V"}
    with pytest.raises(ValueError):
        prediction.Setup(environment)


@pytest.mark.parametrize("temp", ["-300", "-273.15", "nan", "27 C"])
def test_setup_with_a_temperature_below_absolute_zero_or_garbled_fails(tmp_path, temp):
    environment = signoff_environment(tmp_path) | {"SIGNOFF_TEMP": temp}
    with pytest.raises(ValueError, match="SIGNOFF_TEMP"):
        prediction.Setup(environment)


def test_setup_gives_header_netlist_and_supply(tmp_path):
    setup = prediction.Setup(signoff_environment(tmp_path))
    assert setup.context() == {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "vdd": 1.2}


# ------------------------------------------------------------------------------
# Single devices
# ------------------------------------------------------------------------------
def test_device_nodes_of_nmos_sit_on_the_source():
    assert prediction.device_nodes("sg13_lv_nmos", 0.5, 0.6, 0.2, 1.2) == (0.7, 0.8, 0.2, 0.0)


def test_device_nodes_of_pmos_hang_from_the_supply():
    gate, drain, source, bulk = prediction.device_nodes("sg13_lv_pmos", 0.5, 0.6, 0.2, 1.2)
    assert (gate, drain, source, bulk) == (pytest.approx(0.5), pytest.approx(0.4), pytest.approx(1.0), 1.2)


def test_device_points_lie_off_the_table_grid():
    for device, length, width, vgs, vds, vsb in prediction.DEVICE_POINTS:
        assert length not in tables.LENGTHS and width not in tables.WIDTHS
        assert not any(abs(vgs - value) < 1e-6 for value in tables.VGS)
        assert not any(abs(vds - value) < 1e-6 for value in tables.VDS)
        assert not any(abs(vsb - value) < 1e-6 for value in tables.VSB)


def test_device_prediction_on_the_slice(kit, tmp_path, cases):
    """gm and ID from the committed tt 27 C slice against ngspice operating points, at a
    point inside the slice and off its grid; tables are built at the same corner."""
    import shutil

    from tarn_sizer.kit import Corner
    corner = Corner("tt", "tt", 1.2, 27.0)
    header = tmp_path / "models.spice"
    header.write_text("\n".join([*kit.model_lines(corner), ".temp 27", ""]))
    environment = signoff_environment(tmp_path) | {"SIGNOFF_HEADER": str(header)}
    setup = prediction.Setup(environment)
    folder = tmp_path / "tables"
    folder.mkdir()
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        tables.read_csv(cases / f"{device}_tt_27C.slice.csv").to_pickle(
            folder / f"{tables.table_name(device, 'tt', 27.0)}.pkl.gz")
    points = (("sg13_lv_nmos", 0.14, 1.4, 0.462, 0.52, 0.13), ("sg13_lv_pmos", 0.14, 1.4, 0.462, 0.52, 0.13))
    figures = prediction.devices(kit, setup, tmp_path, folder, points)
    assert figures["gm_error_pct"] < 5.0
    assert figures["id_error_pct"] < 5.0
    shutil.rmtree(folder)


# ------------------------------------------------------------------------------
# Comparator at the bias that the sizer states
# ------------------------------------------------------------------------------
COMPARATOR_CELLS = {"setter_l_um": 16.0, "pair_fingers": 4}


def comparator_text(cases):
    return (cases / "comparator_extracted.spice").read_text()


def test_comparator_probes_find_the_setter_and_four_fingers_a_side(cases):
    probes = prediction.comparator_probes(comparator_text(cases), COMPARATOR_CELLS)
    assert probes[0] == ("setter", "x5", "sg13_lv_nmos")
    inp = [device for name, device, _ in probes if name.startswith("inp")]
    inn = [device for name, device, _ in probes if name.startswith("inn")]
    assert sorted(inp) == ["x11", "x4", "x7", "x8"]
    assert sorted(inn) == ["x1", "x10", "x2", "x6"]
    assert all(model == "sg13_lv_pmos" for name, _, model in probes if name != "setter")


@pytest.mark.parametrize("cells, message", [
    ({"setter_l_um": 16.0, "pair_fingers": 5}, "4 pair fingers on inp, not 5"),
    ({"setter_l_um": 8.0, "pair_fingers": 4}, "0 setters of 8u"),
], ids=["fingers", "setter_length"])
def test_comparator_probes_of_another_drawing_fail(cases, cells, message):
    with pytest.raises(prediction.NetlistError, match=message):
        prediction.comparator_probes(comparator_text(cases), cells)


def test_comparator_probes_with_a_second_setter_fail(cases):
    text = comparator_text(cases).replace("C0 da avss 0.5f", "X13 vbp enable avss avss sg13_lv_nmos w=0.15u l=16u")
    with pytest.raises(prediction.NetlistError, match="2 setters"):
        prediction.comparator_probes(text, COMPARATOR_CELLS)


def test_netlist_without_the_comparator_fails(cases):
    text = comparator_text(cases).replace(".subckt dlsar_comparator", ".subckt dlsar_other")
    with pytest.raises(prediction.NetlistError, match="no subckt dlsar_comparator"):
        prediction.comparator_probes(text, COMPARATOR_CELLS)


def test_garbled_device_line_fails(cases):
    text = comparator_text(cases).replace("X12 vbn enable avss avss", "X12 vbn")
    with pytest.raises(prediction.NetlistError, match="unreadable device line"):
        prediction.comparator_probes(text, COMPARATOR_CELLS)


def probes_and_values(bias=1.4e-6, finger=0.9e-6, gm=19e-6, supply=-11e-6):
    probes = [("setter", "x5", "sg13_lv_nmos")] + [(f"{side}{index}", f"x{side}{index}", "sg13_lv_pmos")
                                                   for side in ("inp", "inn") for index in range(4)]
    values = {"supply_a": supply, "setter_id_a": bias, "setter_gm_s": 1e-6}
    for name, _, _ in probes[1:]:
        values |= {f"{name}_id_a": -finger, f"{name}_gm_s": gm}
    return probes, values


def test_comparator_currents_sum_the_fingers():
    probes, values = probes_and_values()
    values["inn0_gm_s"] = 21e-6
    simulated = prediction.comparator_currents(values, probes)
    assert simulated["bias_a"] == pytest.approx(1.4e-6)
    assert simulated["tail_a"] == pytest.approx(8 * 0.9e-6)
    assert simulated["static_a"] == pytest.approx(11e-6)
    assert simulated["gm_inp_s"] == pytest.approx(4 * 19e-6)
    assert simulated["gm_inn_s"] == pytest.approx(3 * 19e-6 + 21e-6)


def test_comparator_currents_lacking_a_finger_fail():
    probes, values = probes_and_values()
    del values["inn3_id_a"]
    with pytest.raises(prediction.runner.SimulationError, match="no inn3_id_a"):
        prediction.comparator_currents(values, probes)


PREDICTED = {"bias_ua": 1.4, "tail_ua": 7.2, "static_ua": 11.0, "pair_gm_us": 76.0}


@pytest.mark.parametrize("tail_ua, within", [
    (7.2 * 1.149, True), (7.2 * 1.151, False), (7.2 * 0.851, True), (7.2 * 0.849, False),
], ids=["inside_high", "just_past_high", "inside_low", "just_past_low"])
def test_tail_error_just_past_the_limit(tail_ua, within):
    probes, values = probes_and_values()
    simulated = prediction.comparator_currents(values, probes)
    currents, _ = prediction.comparator_errors(PREDICTED | {"tail_ua": tail_ua}, simulated)
    assert (currents["tail"] <= 15.0) == within


def test_the_worst_error_is_taken_in_either_order():
    assert prediction.worst_pct([3.0, -16.4], [13.2]) == pytest.approx(16.4)
    assert prediction.worst_pct([13.2], [-16.4, 3.0]) == pytest.approx(16.4)
    assert prediction.worst_pct([16.4], []) == pytest.approx(16.4)
    with pytest.raises(ValueError):
        prediction.worst_pct([], [])


@pytest.mark.parametrize("process, temp, vdd, stated", [
    ("tt", "27", "1.2", True), ("ff", "27", "1.2", False), ("tt", "85", "1.2", False), ("tt", "27", "1.14", False),
], ids=["tt_27", "ff", "hot", "low_supply"])
def test_comparator_is_compared_only_at_the_sizers_corner(tmp_path, process, temp, vdd, stated):
    from tarn_sizer import spec as specification
    environment = signoff_environment(tmp_path) | {"SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp,
                                                   "SIGNOFF_VDD": vdd}
    assert prediction.stated_bias(prediction.Setup(environment), specification.read()) == stated


def test_comparator_bias_on_the_schematic_against_a_lone_setter_and_the_tail_node(kit, tmp_path):
    """The bias deck on the schematic comparator at tt 27 C: the setter's current against
    a lone device of its size at the run's gate and drain, and the pair's sum against the
    tail source's, which feeds the pair alone (Kirchhoff at the tail node)."""
    from pathlib import Path

    from tarn_sizer import render, runner, spec as specification
    from tarn_sizer.kit import Corner
    spec = specification.read()
    sizing = render.read_sizing(prediction.SIZING)
    cells = sizing["comparator"]
    header = tmp_path / "models.spice"
    header.write_text("\n".join([*kit.model_lines(Corner("tt", "tt", 1.2, 27.0)), ".temp 27", ""]))
    netlist = Path("netlist/dlsar_comparator.spice")
    environment = signoff_environment(tmp_path) | {"SIGNOFF_HEADER": str(header),
                                                   "SIGNOFF_NETLIST": str(netlist.resolve())}
    setup = prediction.Setup(environment)
    probes = prediction.comparator_probes(netlist.read_text(), cells)
    sources = [device["name"] for device in prediction.subckt_devices(netlist.read_text(), prediction.COMPARATOR)
               if device["gate"] == "vbp" and {device["drain"], device["source"]} == {"tail", "avdd"}]
    assert len(sources) == cells["tail_fingers"]
    extra = [(f"source{index}", name, "sg13_lv_pmos") for index, name in enumerate(sources)]
    deck = prediction.comparator_deck(setup, spec, int(cells["trim_bits"]), probes + extra)
    deck = deck.replace(".endc", 'let vbp = v(xcomp.vbp)\necho "tarn vbp_v = $&vbp"\n.endc')
    values = runner.run(kit, deck, tmp_path / "bias", ["supply_a", "vbp_v"])
    simulated = prediction.comparator_currents(values, probes)
    source = sum(abs(values[f"source{index}_id_a"]) for index in range(len(sources)))
    assert simulated["tail_a"] == pytest.approx(source, rel=0.01)
    assert simulated["static_a"] > simulated["bias_a"] + simulated["tail_a"]

    lone = "\n".join([
        "* lone setter at the bias run's gate and drain", f".include {header}",
        f"xm  d g 0 0  sg13_lv_nmos w={render.um(cells['setter_w_um'])} l={render.um(cells['setter_l_um'])} ng=1",
        f"vg  g 0 {spec.vdd:g}", f"vd  d 0 {values['vbp_v']:.6g}",
        ".control", "op", 'echo "tarn id_a = $&i(vd)"', ".endc", ".end", ""])
    alone = abs(runner.run(kit, lone, tmp_path / "lone", ["id_a"])["id_a"])
    assert simulated["bias_a"] == pytest.approx(alone, rel=0.01)


# ------------------------------------------------------------------------------
# The sizer's halving of S1, from the phase edge
# ------------------------------------------------------------------------------
def edge_table(edges_ns, tau_ns=1.0, stop_ns=40.0, vdd=1.2, final=0.6):
    """phi1 rising through half the supply at each edge, and vrbt settling as an RC
    from the last edge."""
    times = np.arange(0, round(stop_ns / 1e-3) + 1) * 1e-12
    phi = np.zeros_like(times)
    for edge in edges_ns:
        phi = np.where(times >= (edge - 0.02) * NS, np.clip((times - (edge - 0.02) * NS) / (0.04 * NS), 0, 1) * vdd,
                       phi)
    start = edges_ns[-1] * NS
    vrbt = np.where(times < start, 0.0, final * (1 - np.exp(-(times - start) / (tau_ns * NS))))
    return np.column_stack([times, phi, vrbt])


def test_edge_settling_of_an_exponential_from_the_phase_edge():
    tolerance = 1.2 / 1024
    settled = prediction.edge_settling(edge_table([10.0]), 1.2, 10.0, tolerance)
    assert settled == pytest.approx(1 * NS * math.log(0.6 / tolerance), rel=0.01)


def test_an_edge_before_the_timed_phase_is_not_taken():
    tolerance = 1.2 / 1024
    table = edge_table([5.0, 12.0])
    table[:, 1] = np.where(table[:, 0] > 6 * NS, np.where(table[:, 0] > 11.98 * NS, table[:, 1], 0.0), table[:, 1])
    settled = prediction.edge_settling(table, 1.2, 12.0, tolerance)
    assert settled == pytest.approx(1 * NS * math.log(0.6 / tolerance), rel=0.01)


def test_no_edge_at_the_timed_phase_fails():
    with pytest.raises(prediction.runner.SimulationError, match="never rises"):
        prediction.edge_settling(edge_table([5.0]), 1.2, 20.0, 1e-3)


def test_a_waveform_without_vrbt_fails():
    with pytest.raises(prediction.runner.SimulationError, match="lacks"):
        prediction.edge_settling(edge_table([10.0])[:, :2], 1.2, 10.0, 1e-3)


@pytest.mark.parametrize("process, temp, supplies, keys", [
    ("ss", "-40", [1.2, 1.14], ["ss_m40", "ss_m40_low_supply"]),
    ("ss", "85", [1.2], ["ss_85"]),
    ("tt", "-40", [1.2], ["tt_m40"]),
], ids=["slow_cold", "slow_hot", "typical_cold"])
def test_edge_supplies_and_keys(tmp_path, process, temp, supplies, keys):
    from tarn_sizer import spec as specification
    spec = specification.read()
    setup = prediction.Setup(signoff_environment(tmp_path) | {"SIGNOFF_PROCESS": process, "SIGNOFF_TEMP": temp})
    assert prediction.edge_supplies(setup, spec) == supplies
    assert [prediction.edge_key(setup, spec, vdd) for vdd in supplies] == keys


@pytest.mark.parametrize("sizing, message", [
    ({"prediction": {}}, "no \\[prediction.halving\\]"),
    ({"prediction": {"halving": {"ss_m40_ns": 5.0}}}, "no gate_ss_m40_v"),
    ({"prediction": {"halving": {"gate_ss_m40_v": 1.9}}}, "no ss_m40_ns"),
], ids=["no_table", "no_gate", "no_time"])
def test_missing_prediction_of_the_halving_fails(sizing, message):
    with pytest.raises(ValueError, match=message):
        prediction.edge_prediction(sizing, "ss_m40")


def test_halving_table_holds_the_design_point_of_s1():
    """[prediction.halving] at ss and the cold end gives the settling and gate levels that
    the sizer designs S1 to, at both supplies."""
    import tomllib

    from tarn_sizer import ROOT
    written = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())["prediction"]
    halving, s1 = written["halving"], written["s1"]
    assert halving["ss_m40_ns"] == s1["settle_nominal_ns"] and halving["gate_ss_m40_v"] == s1["gate_v"]
    assert halving["ss_m40_low_supply_ns"] == s1["settle_ns"]
    assert halving["gate_ss_m40_low_supply_v"] == s1["gate_low_supply_v"]
    assert len([key for key in halving if key.endswith("_ns")]) == 10


def test_edge_halving_against_the_hold_bench_on_the_schematic(kit, tmp_path):
    """The halving from the phase edge through kit inverters against the hold bench's
    halving from an ideal phase edge, on the schematic at tt 27 C: both time the same
    first halving of S1, so they agree well inside a factor of two."""
    import tomllib

    from tarn_sizer import ROOT, runner, spec as specification
    from tarn_sizer.benches import hold, stimulus, switch as switch_benches
    from tarn_sizer.kit import Corner
    spec = specification.read()
    sizing = tomllib.loads((ROOT / "design" / "sizing.toml").read_text())
    setup = switch_benches.Schematic(kit, sizing, Corner("tt", "tt", 1.2, 27.0), tmp_path / "cells")
    runner.run(kit, prediction.edge_deck(kit, setup, spec, 1.2), tmp_path / "edge", ["gate_v", "done"])
    table = prediction.read_columns(tmp_path / "edge" / "halving_edge.txt", 2)[:, [0, 1, 3]]
    edge = prediction.edge_settling(table, 1.2, stimulus.ready(), spec.tolerance)
    runner.run(kit, hold.s1_deck(setup, spec, spec.vref, 0.0, 0.0), tmp_path / "hold")
    ideal = hold.s1_settling(tmp_path / "hold" / "halving.txt", spec)
    assert edge == pytest.approx(ideal, rel=0.05)


# ------------------------------------------------------------------------------
# Extracted wiring of S1's booster
# ------------------------------------------------------------------------------
def test_booster_wiring_by_hand(cases):
    figures = prediction.booster_wiring((cases / "switch_extracted.spice").read_text())
    assert figures["booster_top_wiring_ff"] == pytest.approx(1.5)
    assert figures["booster_gate_wiring_ff"] == pytest.approx(1.1)


def test_booster_wiring_without_the_switch_fails(cases):
    text = (cases / "switch_extracted.spice").read_text().replace(".subckt dlsar_switch", ".subckt dlsar_other")
    with pytest.raises(prediction.NetlistError, match="no subckt dlsar_switch"):
        prediction.booster_wiring(text)


def test_booster_wiring_of_a_netlist_without_its_nets_fails(cases):
    text = (cases / "switch_extracted.spice").read_text().replace("s1_", "s9_")
    with pytest.raises(prediction.NetlistError, match="no extracted capacitance"):
        prediction.booster_wiring(text)


def test_garbled_capacitor_line_fails(cases):
    text = (cases / "switch_extracted.spice").read_text().replace("Cw6 avss s1_g__a_9482_1156n1 9e-16", "Cw6 avss")
    with pytest.raises(prediction.NetlistError, match="unreadable capacitor line"):
        prediction.booster_wiring(text)


def test_garbled_booster_wiring_missing_one_net_fails(cases):
    text = (cases / "switch_extracted.spice").read_text().replace("s1_g", "s9_g")
    with pytest.raises(prediction.NetlistError, match="no extracted capacitance on s1_g"):
        prediction.booster_wiring(text)


def test_a_continued_device_line_outside_the_cell_is_left_out(cases):
    text = (cases / "comparator_extracted.spice").read_text().replace(
        "X0 vcin inp vin avss sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u",
        "X0 vcin inp vin avss sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u\n+ l=0.13u")
    assert len(prediction.comparator_probes(text, COMPARATOR_CELLS)) == 9


def test_some_corner_of_the_specification_runs_the_comparator_at_the_sizers_bias(tmp_path):
    """The drawn cell's bias, tail and static current are compared only where the sizer
    states them; a specification without that corner would never compare them."""
    from tarn_sizer import spec as specification
    from tarn_sizer.kit import read_corners
    spec = specification.read()
    _, corners = read_corners("signoff/dlsar.limits.toml")
    stated = []
    for corner in corners:
        for temp in (spec.cold, 27.0, spec.hot):
            environment = signoff_environment(tmp_path) | {"SIGNOFF_PROCESS": corner.process,
                                                           "SIGNOFF_TEMP": f"{temp:g}", "SIGNOFF_VDD": f"{corner.vdd:g}"}
            stated.append(prediction.stated_bias(prediction.Setup(environment), spec))
    assert stated.count(True) == 1
