"""Corner runs of the block benches."""
import argparse
import os
import sys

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


def exit_code(main, name, errors):
    """Run a bench's main and turn an expected failure into a message and exit code 1."""
    try:
        return main()
    except errors as error:
        print(f"{name} bench failed: {error}", file=sys.stderr)
        return 1
