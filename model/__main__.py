import argparse
import sys
from pathlib import Path

from . import parameters as parameter_file
from . import pump_table
from . import report
from . import settle


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model")
    commands = parser.add_subparsers(dest="command", required=True)

    figures = commands.add_parser("report", help="print the model's figures for one corner")
    figures.add_argument("--parameters", required=True, help="parameter file (JSON) of one corner")
    figures.add_argument("--trace", help="settling trace of the loop bench to compare with")
    figures.add_argument("--pump-table", default=str(pump_table.DEFAULT_PATH), help="pump table (svh)")

    table = commands.add_parser("pump-table", help="fit the pump table over corners and write it")
    table.add_argument("--parameters", required=True, nargs="+", help="one parameter file per corner")
    table.add_argument("--output", default=str(pump_table.DEFAULT_PATH))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "report":
            parameters = parameter_file.load(arguments.parameters)
            trace = settle.read_trace(arguments.trace) if arguments.trace else None
            report.run(parameters, sys.stdout, trace, arguments.pump_table)
        else:
            corners = {}
            for path in arguments.parameters:
                parameters = parameter_file.load(path)
                if parameters["corner"] in corners:
                    raise ValueError(f"two parameter files for the {parameters['corner']} corner")
                corners[parameters["corner"]] = parameters
            values, notes = pump_table.build(corners)
            sources = [Path(path).name for path in arguments.parameters]
            Path(arguments.output).write_text(pump_table.render(values, sources), encoding="utf-8")
            pump_table.describe(corners, values, notes)
    except (ValueError, parameter_file.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
