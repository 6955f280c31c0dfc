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
    figures.add_argument("--comparison", help="with --trace: file for the trace and the model side by side")

    small = commands.add_parser("smallstep", help="the linear loop from a small phase step, and a trace's run beside it")
    small.add_argument("--parameters", required=True, help="parameter file (JSON) of one corner")
    small.add_argument("--step-ps", type=float,
                       help=f"step of the reference in ps, without --trace (default {settle.SMALL_STEP_PS:g})")
    small.add_argument("--trace", help="settling trace of a small step, which sets the start")
    small.add_argument("--cycles", type=int, default=settle.SMALL_STEP_CYCLES,
                       help="reference cycles of the linear run (default %(default)d)")

    table = commands.add_parser("pump-table", help="fit the pump table over corners and write it")
    table.add_argument("--parameters", required=True, nargs="+", help="one parameter file per corner")
    table.add_argument("--output", default=str(pump_table.DEFAULT_PATH))

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "report":
            if arguments.comparison and not arguments.trace:
                raise ValueError("--comparison needs --trace")
            parameters = parameter_file.load(arguments.parameters)
            trace = settle.read_trace(arguments.trace) if arguments.trace else None
            report.run(parameters, sys.stdout, trace, arguments.pump_table, arguments.comparison)
        elif arguments.command == "smallstep":
            parameters = parameter_file.load(arguments.parameters)
            if arguments.trace:
                if arguments.step_ps is not None:
                    raise ValueError("--step-ps and --trace exclude each other, because the trace sets the step")
                report.small_step(parameters, sys.stdout, trace=settle.read_trace(arguments.trace),
                                  cycles=arguments.cycles)
            else:
                step = settle.SMALL_STEP_PS if arguments.step_ps is None else arguments.step_ps
                report.small_step(parameters, sys.stdout, step, cycles=arguments.cycles)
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
    except (ValueError, OSError, parameter_file.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
