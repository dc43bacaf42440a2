#!/usr/bin/env python3
"""Lock plot of a closed-loop run"""
import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="phase error and control voltages of a loop run")
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "loop" / "whole_tt"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "lock_tt.png"))
    arguments = parser.parse_args()

    # load the record that benches/loop.py keeps
    record_path = pathlib.Path(arguments.run) / "lock.npz"
    if not record_path.exists():
        print(f"plot: no record at {record_path}, run benches/loop.py first", file=sys.stderr)
        return 1
    record = numpy.load(record_path)
    print(f"plot: {record['errors'].size} reference cycles from {record_path}")

    # phase error per cycle above, controls below
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    upper.plot(record["edges"] * 1e6, record["errors"] * 1e12, "o-", markersize=2.5, linewidth=0.8)
    upper.axhspan(-40, 40, color="0.9", zorder=0)
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("t_div - t_ref (ps)")
    lower.plot(record["time"] * 1e6, record["vp"], linewidth=0.6, label="vp")
    lower.plot(record["time"] * 1e6, record["vi"], linewidth=0.9, label="vi")
    lower.set_ylabel("control (V)")
    lower.set_xlabel("time from the first reference edge (us)")
    lower.legend(loc="best", fontsize=8)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()

    # write a small PNG
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
