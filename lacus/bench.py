"""Corner runs of the block benches."""
import argparse
import importlib.util
import os
import sys

from lacus import corners, netlist, spice

SetupError = corners.SetupError
OVERRIDES = ("temp", "vdd", "vosc", "passives")

# Crossings of the specification's ranges: slow and cold, fast and hot at the low supplies, and each
# process with the passives of the other corner. A crossing names only what moves off its corner.
CROSSINGS = {
    "ss_cold": {"corner": "ss", "temp": -40.0, "vdd": 1.71, "vosc": 0.855},
    "ff_hot": {"corner": "ff", "temp": 125.0, "vdd": 1.71, "vosc": 0.855},
    "ss_passives_low": {"corner": "ss", "passives": "low"},
    "ff_passives_high": {"corner": "ff", "passives": "high"},
}


def corner_parser(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default $SIGNOFF_CORNER, else all three)")
    parser.add_argument("--crossings", action="store_true",
                        help="also run ss at -40 C and ff at 125 C on 1.71 and 0.855 V, and ss and ff with the "
                             "other corner's passives")
    return parser


def crossing_options(parser, names=OVERRIDES):
    """Options that move a run off its corner's temperature, supplies or passives."""
    helps = {"temp": ("--temp", float, "temperature of a crossing, C"),
             "vdd": ("--vdd", float, "logic supply of a crossing, V"),
             "vosc": ("--vosc", float, "tap supply of a crossing, V")}
    for name in names:
        if name == "passives":
            parser.add_argument("--passives", choices=("high", "low"),
                                help="resistor and capacitor corner of a crossing, in place of the corner's own")
        else:
            option, kind, text = helps[name]
            parser.add_argument(option, type=kind, help=text)
    return parser


def overrides_of(arguments):
    """The crossing options given on the command line, by header_text's names."""
    return {name: getattr(arguments, name) for name in OVERRIDES if getattr(arguments, name, None) is not None}


def run_label(corner, overrides):
    """Name of a run: the corner, then each override in the order of OVERRIDES (ss_temp-40_vdd1.71)."""
    unknown = set(overrides) - set(OVERRIDES)
    if unknown:
        raise KeyError(f"unknown override {sorted(unknown)}: use {', '.join(OVERRIDES)}")
    parts = []
    for name in OVERRIDES:
        value = overrides.get(name)
        if value is not None:
            parts.append(f"_{name}{value}" if isinstance(value, str) else f"_{name}{value:g}")
    return corner + "".join(parts)


def chosen_corners(arguments):
    given = os.environ.get("SIGNOFF_CORNER")
    return arguments.corner or ([given] if given else ["tt", "ss", "ff"])


def chosen_runs(arguments):
    """(corner, header overrides, label) of each chosen corner, then of each crossing when asked."""
    runs = [(corner, {}, corner) for corner in chosen_corners(arguments)]
    if arguments.crossings:
        for label, crossing in CROSSINGS.items():
            runs.append((crossing["corner"], {key: value for key, value in crossing.items() if key != "corner"}, label))
    return runs


def run_corners(name, measure, arguments, errors):
    """Run measure at each chosen corner and crossing and print its figures; False if any run failed."""
    runs = chosen_runs(arguments)
    failed = False
    for corner, overrides, label in runs:
        print(f"{name}: running {label}", flush=True)
        try:
            result = measure(corner, label=label, **overrides)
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
