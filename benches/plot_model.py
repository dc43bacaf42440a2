#!/usr/bin/env python3
"""Model against the transistor loop"""
import argparse
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent

import matplotlib  # noqa: E402

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402

REF_PERIOD = 8e-9


def main():
    parser = argparse.ArgumentParser(description="phase-step response of the model and of a loop run")
    parser.add_argument("--run", default=str(ROOT / "build" / "runs" / "loop" / "whole_tt"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "plots" / "model_step_tt.png"))
    arguments = parser.parse_args()

    # load the record that benches/loop.py keeps
    record_path = pathlib.Path(arguments.run) / "model_step.npz"
    if not record_path.exists():
        print(f"plot: no record at {record_path}, run benches/loop.py first", file=sys.stderr)
        return 1
    record = numpy.load(record_path)
    measured, modelled = record["measured"], record["modelled"]
    if measured.size != modelled.size or measured.size < 2:
        print(f"plot: {record_path} holds {measured.size} measured and {modelled.size} modelled cycles",
              file=sys.stderr)
        return 1
    label, corner = str(record["label"]), str(record["corner"])
    print(f"plot: {measured.size} reference cycles of the {label} run at {corner} from {record_path}")

    # both responses above, their difference below
    time = record["cycles"] * REF_PERIOD * 1e6
    step = abs(measured[0])
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100,
                                             gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(time, measured * 1e12, "o-", markersize=2.5, linewidth=0.8, label=f"transistors ({label} run)")
    upper.plot(time, modelled * 1e12, "s--", markersize=2, linewidth=0.8, label="lacus.model")
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("t_div - t_ref (ps)")
    upper.legend(loc="best", fontsize=8)
    lower.plot(time, 100 * (modelled - measured) / step, linewidth=0.9, color="C2")
    lower.axhspan(-20, 20, color="0.9", zorder=0)
    lower.set_ylabel("difference (% of step)")
    lower.set_xlabel("time from the first enabled reference edge (us)")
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
