# ==============================================================================
# cli.py    tarn-sizer command
# ==============================================================================
import argparse
import sys


def temperature(text):
    from .kit import KitError, check_temperature
    try:
        return check_temperature(text, "--temp")
    except KitError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tarn-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    netlists = commands.add_parser("netlists", help="render netlist/ from templates/ and the sizing")
    netlists.add_argument("--sizing", default="design/sizing.toml")
    netlists.add_argument("--out", default="netlist")

    layout = commands.add_parser("layout", help="draw every cell into build/gds")
    layout.add_argument("--sizing", default="design/sizing.toml")
    layout.add_argument("--out", default="build/gds")
    layout.add_argument("cells", nargs="*")

    commands.add_parser("hold", help="signoff command bench: settling and hold of S0 and S1")

    tables = commands.add_parser("tables", help="sweep the gm/ID tables of every corner into build/tables")
    tables.add_argument("--out", default="build/tables")

    size = commands.add_parser("size", help="write design/sizing.toml from design/dlsar.toml and the tables")
    size.add_argument("--spec", default="design/dlsar.toml")
    size.add_argument("--out", default="design/sizing.toml")
    size.add_argument("--tables", default="build/tables")

    benches = commands.add_parser("benches", help="the sizing's predictions against their own ngspice benches")
    benches.add_argument("--spec", default="design/dlsar.toml")
    benches.add_argument("--sizing", default="design/sizing.toml")
    benches.add_argument("--work", default="build/benches")

    commands.add_parser("prediction", help="signoff command bench: equations against ngspice")

    commands.add_parser("comparator", help="signoff command bench: trim search, offset, delay and energy")
    commands.add_parser("loop", help="signoff command bench: active subtraction through the drawn loop cells")

    deck = commands.add_parser("deck", help="write one rendered deck and its run folder for a hand run")
    deck.add_argument("name")
    deck.add_argument("--corner", required=True)
    deck.add_argument("--temp", type=temperature, required=True)
    deck.add_argument("--spec", default="design/dlsar.toml")
    deck.add_argument("--sizing", default="design/sizing.toml")
    deck.add_argument("--out", default="build/decks")
    deck.add_argument("--schematic", action="store_true", help="the schematic netlists in place of the extracted cells")

    budget = commands.add_parser("budget", help="CPU and wall time of each CI stage and signoff bench")
    budget.add_argument("--stages", default="build/ci/stages.txt")
    budget.add_argument("--expect", default="", help="stages that must have a time, comma-separated")
    budget.add_argument("--runs", default="build/signoff/dlsar/spec")
    budget.add_argument("--config", default="signoff/dlsar.toml")

    model = commands.add_parser("model", help="the search model: linearity, ENOB and conversion time")
    from .model import command as model_command
    model_command.add_arguments(model)

    inputs = commands.add_parser("model-inputs", help="write the model's inputs from a signoff run and the noise fit")
    inputs.add_argument("--runs", nargs="+", default=["build/signoff/dlsar/spec"],
                        help="signoff spec folders, searched in order for each bench's run")
    inputs.add_argument("--corner", default="tt_temp_27.0", help="run folder of the corner, such as tt_temp_27.0")
    inputs.add_argument("--out", default="design/model_inputs.toml")
    inputs.add_argument("--spec", default="design/dlsar.toml")
    inputs.add_argument("--noise", type=float, help="the decision noise, mV rms, in place of the bench's")
    inputs.add_argument("--memory", type=float, help="memory, mV, in place of the bench's")
    inputs.add_argument("--source", help="where the given noise and memory come from")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "netlists":
            from . import render
            render.main(arguments.sizing, arguments.out)
        elif arguments.command == "layout":
            from .layout import cells
            cells.main(arguments.sizing, arguments.out, arguments.cells)
        elif arguments.command == "comparator":
            from .benches import comparator
            comparator.main()
        elif arguments.command == "loop":
            from .benches import loop
            loop.main()
        elif arguments.command == "hold":
            from .benches import hold
            hold.main()
        elif arguments.command == "tables":
            from .sizing import tables
            tables.main(arguments.out)
        elif arguments.command == "size":
            from . import spec
            from .sizing import size
            from .benches import comparator, stimulus
            specification = spec.read(arguments.spec)

            # the benches' booster start and trim search on the comparator just sized
            def wake(result):
                return stimulus.ready(), comparator.search_ns(specification, result)
            size.main(specification, arguments.out, arguments.tables, wake=wake)
        elif arguments.command == "benches":
            from . import spec
            from .benches import sizing
            sizing.main(spec.read(arguments.spec), arguments.sizing, arguments.work)
        elif arguments.command == "prediction":
            from .benches import prediction
            prediction.main()
        elif arguments.command == "budget":
            from . import budget
            budget.main(arguments.stages, [name for name in arguments.expect.split(",") if name], arguments.runs,
                        arguments.config)
        elif arguments.command == "model":
            from . import render, spec
            model_command.main(arguments, spec.read(arguments.spec), render.read_sizing(arguments.sizing))
        elif arguments.command == "model-inputs":
            from . import spec
            model_command.collect_main(arguments, spec.read(arguments.spec))
        elif arguments.command == "deck":
            from . import spec
            from .benches import deck
            deck.main(arguments.name, spec.read(arguments.spec), arguments.sizing, arguments.corner, arguments.temp,
                      arguments.out, arguments.schematic)
    except (KeyError, ValueError, OSError, RuntimeError) as error:
        print(f"tarn-sizer {arguments.command}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
