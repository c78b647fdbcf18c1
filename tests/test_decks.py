# ==============================================================================
# test_decks.py    deck templates, their copies and a hand run
# ==============================================================================
import ast
import importlib.util
import os
import re
import subprocess
from pathlib import Path

import pytest

from tarn_sizer import ROOT, cli, decks, render, runner, spec as specification
from tarn_sizer.benches import deck, hold, switch
from tarn_sizer.kit import Corner

PACKAGE = ROOT / "tarn_sizer"
CASES   = Path(__file__).parent / "cases"

# ngspice control lines and dot lines that belong in a template, never in Python
CONTROL = re.compile(r"^\s*(\.control|\.endc|\.ic\b|\.tran\b|\.op\b|\.ac\b|\.dc\b|\.meas|tran\s|ac\s|dc\s|op\s*$|"
                     r"noise\s|wrdata\b|meas\s|let\s|echo\s|alter\s|foreach\s|set\s+\w|save\s|linearize\b)",
                     re.IGNORECASE)


def literal_strings(tree):
    """Each string literal outside docstrings, an f-string with its fields as {}."""
    docstrings = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)) and node.body:
            first = node.body[0]
            if isinstance(first, ast.Expr) and isinstance(first.value, ast.Constant):
                docstrings.add(id(first.value))
    parts = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.JoinedStr):
            parts.update(id(value) for value in node.values)
            yield node.lineno, "".join(value.value if isinstance(value, ast.Constant) else "{}"
                                       for value in node.values)
    for node in ast.walk(tree):
        if (isinstance(node, ast.Constant) and isinstance(node.value, str) and id(node) not in docstrings
                and id(node) not in parts):
            yield node.lineno, node.value


def control_lines(path):
    """(line, text) of every control line held in a string of a Python file."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    return [(number, line.strip()) for number, text in literal_strings(tree)
            for line in text.splitlines() if CONTROL.match(line)]


def bench_imports(path):
    """Line numbers of imports of the benches package in a Python file."""
    tree = ast.parse(Path(path).read_text(), filename=str(path))
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            module = (node.module or "").split(".")
            names = [alias.name for alias in node.names]
            if "benches" in module or (node.module in (None, "tarn_sizer") and "benches" in names):
                found.append(node.lineno)
        elif isinstance(node, ast.Import) and any(alias.name.startswith("tarn_sizer.benches") for alias in node.names):
            found.append(node.lineno)
    return found


# ------------------------------------------------------------------------------
# Control lines stay in templates
# ------------------------------------------------------------------------------
def test_no_python_file_of_the_package_holds_a_control_line():
    found = {str(path.relative_to(ROOT)): control_lines(path) for path in PACKAGE.rglob("*.py")}
    assert {path: lines for path, lines in found.items() if lines} == {}


@pytest.mark.parametrize("source, line", [
    ('deck = ["op", "echo \\"tarn v = $&v(a)\\""]\n', "op"),
    ('deck = f"tran {step}p {stop}n"\n', "tran {}p {}n"),
    ('deck = "\\n".join([".control", "dc vg 0 1 0.1"])\n', ".control"),
    ('deck = f"* title\\n.ic v(c)={held:g}"\n', ".ic v(c)={}"),
])
def test_planted_control_line_is_found(tmp_path, source, line):
    path = tmp_path / "planted.py"
    path.write_text(source)
    assert line in [text for _, text in control_lines(path)]


def test_docstring_and_prose_are_not_control_lines(tmp_path):
    path = tmp_path / "prose.py"
    path.write_text('"""Transient of one halving; op points off the grid."""\n'
                    'def f():\n    """op\n    tran"""\n    return "the transmission gate settles"\n')
    assert control_lines(path) == []


def test_garbled_python_fails(tmp_path):
    path = tmp_path / "garbled.py"
    path.write_text('deck = ["op",\n')
    with pytest.raises(SyntaxError):
        control_lines(path)


def test_missing_python_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        control_lines(tmp_path / "none.py")


# ------------------------------------------------------------------------------
# Sizing apart from the benches
# ------------------------------------------------------------------------------
def test_no_sizing_module_imports_a_bench_module():
    found = {path.name: bench_imports(path) for path in (PACKAGE / "sizing").glob("*.py")}
    assert {name: lines for name, lines in found.items() if lines} == {}


@pytest.mark.parametrize("source", ["from ..benches import switch\n", "from .. import benches\n",
                                    "from ..benches.waveform import settle_from\n",
                                    "import tarn_sizer.benches.prediction\n", "from tarn_sizer import benches\n"])
def test_planted_bench_import_is_found(tmp_path, source):
    path = tmp_path / "planted.py"
    path.write_text("import numpy\n" + source)
    assert bench_imports(path) == [2]


def test_import_of_a_sizing_module_is_not_a_bench_import(tmp_path):
    path = tmp_path / "sizing.py"
    path.write_text("from . import capacitor, equations\nfrom .. import decks, runner\n")
    assert bench_imports(path) == []


# ------------------------------------------------------------------------------
# Rendered decks against their committed copies
# ------------------------------------------------------------------------------
def generator():
    module_spec = importlib.util.spec_from_file_location("deck_copies", CASES / "decks.py")
    module = importlib.util.module_from_spec(module_spec)
    module_spec.loader.exec_module(module)
    return module


def test_every_deck_template_has_a_committed_copy():
    copies = sorted(path.name.removesuffix(".sp") for path in (CASES / "decks").glob("*.sp"))
    assert copies == decks.names()
    assert sorted(generator().snapshots()) == decks.names()
    assert sorted(deck.BUILDERS) == decks.names()


@pytest.mark.parametrize("name", decks.names())
def test_deck_renders_as_its_committed_copy(kit, name):
    module = generator()
    committed = (CASES / "decks" / f"{name}.sp").read_text()
    assert committed.splitlines()[0] == f"* generated by tests/cases/decks.py from templates/decks/{name}.sp.j2"
    assert module.banner(name) + module.snapshots(kit)[name] == committed


def test_deck_value_that_is_not_a_number_fails():
    with pytest.raises(ValueError, match="not a number"):
        decks.g("1.2 V")


def test_deck_lacking_a_value_fails(kit):
    with pytest.raises(ValueError, match="deck s0_leakage"):
        decks.render("s0_leakage", models=[], temp=85.0)


def test_unknown_deck_template_fails():
    with pytest.raises(ValueError, match="no deck template"):
        decks.render("nokit_sweep")


# ------------------------------------------------------------------------------
# tarn-sizer deck
# ------------------------------------------------------------------------------
def test_deck_run_by_hand_gives_the_figure_of_the_tool(kit, tmp_path, monkeypatch):
    """The S0 hold at ff and the hottest temperature on the schematic: the deck that
    tarn-sizer deck writes, run as ngspice -b in its folder, against the droop that the
    tool reads from the same case."""
    spec = specification.read()
    monkeypatch.chdir(ROOT)
    assert cli.main(["deck", "hold_s0", "--corner", "ff", "--temp", f"{spec.hot:g}", "--schematic",
                     "--out", str(tmp_path / "decks")]) == 0
    folder = tmp_path / "decks" / f"hold_s0_ff_{spec.hot:g}"
    environment = {key: value for key, value in os.environ.items() if key != "SPICE_USERINIT_DIR"}
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment | kit.environment(),
                            capture_output=True, text=True)
    hand = runner.parse(result.stdout + result.stderr, ["droop_lsb"], folder, result.returncode)["droop_lsb"]

    sizing = render.read_sizing(ROOT / "design" / "sizing.toml")
    corner = Corner("ff", "ff", spec.vdd, spec.hot, cap="bcs")
    setup = switch.Schematic(kit, sizing, corner, tmp_path / "tool")
    _, start, target = hold.S0_CASES[0]
    deck_text = hold.s0_deck(setup, spec, start * spec.vref, target * spec.vref, start * spec.vref)
    tool = runner.run(kit, deck_text, tmp_path / "tool", hold.EXPECT)["droop_lsb"]
    assert hand == pytest.approx(tool, rel=1e-9)
    assert hand != 0


@pytest.mark.parametrize("temp", ["-300", "-273.15", "inf"])
def test_deck_below_absolute_zero_is_refused(tmp_path, monkeypatch, capsys, temp):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as stop:
        cli.main(["deck", "hold_s0", "--corner", "tt", "--temp", temp, "--schematic", "--out", str(tmp_path)])
    assert stop.value.code != 0
    assert "absolute zero" in capsys.readouterr().err
    assert not any(tmp_path.iterdir())


def test_deck_write_below_absolute_zero_fails(tmp_path):
    with pytest.raises(ValueError, match="absolute zero"):
        deck.write("hold_s0", specification.read(), ROOT / "design" / "sizing.toml", "tt", -300, tmp_path,
                   ROOT / deck.LIMITS, schematic=True)
    assert not any(tmp_path.iterdir())


def test_unknown_deck_fails(tmp_path):
    with pytest.raises(ValueError, match="no deck 'nokit'"):
        deck.write("nokit", specification.read(), ROOT / "design" / "sizing.toml", "tt", 27, tmp_path,
                   ROOT / deck.LIMITS)


def test_deck_at_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="corner 'sf' is not in"):
        deck.write("hold_s0", specification.read(), ROOT / "design" / "sizing.toml", "sf", 27, tmp_path,
                   ROOT / deck.LIMITS)


def test_prediction_deck_without_signoff_fails(tmp_path):
    with pytest.raises(RuntimeError, match="run signoff first"):
        deck.write("subtraction_window", specification.read(), ROOT / "design" / "sizing.toml", "tt", 27,
                   tmp_path, ROOT / deck.LIMITS, tmp_path / "signoff")
