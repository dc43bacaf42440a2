"""Corner runs of the block benches."""
import argparse
import importlib.util
import os
import sys

from lacus import corners, netlist, spice

SetupError = corners.SetupError
CROSSINGS = {"ss_cold": ("ss", -40.0, 1.71), "ff_hot": ("ff", 125.0, 1.71)}


def corner_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default $SIGNOFF_CORNER, else all three)")
    parser.add_argument("--crossings", action="store_true", help="also run ss at -40 C and ff at 125 C, 1.71 V")
    return parser


def chosen_corners(arguments):
    given = os.environ.get("SIGNOFF_CORNER")
    return arguments.corner or ([given] if given else ["tt", "ss", "ff"])


def run_corners(name, measure, arguments, errors):
    """Run measure at each chosen corner and crossing and print its figures; False if any run failed."""
    runs = [(corner, None, None, corner) for corner in chosen_corners(arguments)]
    if arguments.crossings:
        runs += [(corner, temp, vdd, label) for label, (corner, temp, vdd) in CROSSINGS.items()]
    failed = False
    for corner, temp, vdd, label in runs:
        print(f"{name}: running {label}", flush=True)
        try:
            result = measure(corner, temp, vdd, label)
        except errors as error:
            print(f"{name}: {label} failed: {error}", flush=True)
            failed = True
            continue
        prefix = "" if len(runs) == 1 else f"{label}."
        for key, value in result.items():
            print(f"{prefix}{key} = {value:.4g}")
    return not failed


def report(figures):
    """Print each figure as 'name = value' for the sign-off to judge."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def check_setup(chosen=(), cells=(), tools=("ngspice",), kit=True, modules=()):
    """Stop at the first bad corner, missing kit, tool, Python package or leaf netlist, before anything runs."""
    for name in chosen:
        corners.corner(name)
    if kit:
        corners.pdk_root()
    for tool in tools:
        spice.require(tool)
    for module in modules:
        if importlib.util.find_spec(module) is None:
            raise SetupError(f"the Python module {module} is missing: python3 -m pip install -r requirements.txt")
    if not os.environ.get("SIGNOFF_NETLIST"):
        for name in cells:
            netlist.cell_path(name)


def exit_code(main, name, errors=()):
    """Run a bench's main: a bad input ends in one line and exit code 2, an expected failure in exit code 1."""
    try:
        return main()
    except SetupError as error:
        print(f"{name}: {error}", file=sys.stderr, flush=True)
        return 2
    except errors as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1


def command_line(argv=None):
    """Check the setup of a bench run from make, and print nothing or the one line that stops it."""
    parser = argparse.ArgumentParser(description="setup check of a bench run")
    parser.add_argument("--corner", action="append", default=[])
    parser.add_argument("--cell", action="append", default=[])
    parser.add_argument("--tool", action="append", help="a program the run needs on PATH (default ngspice)")
    parser.add_argument("--no-kit", action="store_true", help="the run reads no kit under PDK_ROOT")
    arguments = parser.parse_args(argv)
    tools = arguments.tool if arguments.tool is not None else ["ngspice"]
    try:
        check_setup(arguments.corner, arguments.cell, tools, kit=not arguments.no_kit)
    except SetupError as error:
        print(error, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(command_line())
