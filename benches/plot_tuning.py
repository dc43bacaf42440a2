#!/usr/bin/env python3
"""Oscillator tuning curves"""
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def read(path):
    curves = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            key = (int(row["band"]), row["control"])
            curves.setdefault(key, []).append((float(row["voltage_v"]), float(row["frequency_ghz"])))
    if not curves:
        raise ValueError(f"{path} holds no tuning rows")
    return {key: sorted(points) for key, points in curves.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot f against vi and vp for every band")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", type=pathlib.Path)
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "plots" / "tuning_tt.png")
    args = parser.parse_args(argv)
    table = args.table or ROOT / "build" / "runs" / "vco" / args.corner / "tuning.csv"
    print(f"reading {table}", flush=True)
    curves = read(table)

    # draw both controls side by side
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.6), sharey=True)
    for axis, control, other in ((axes[0], "vi", "vp"), (axes[1], "vp", "vi")):
        for band in sorted({band for band, name in curves if name == control}):
            voltages, frequencies = zip(*curves[(band, control)])
            axis.plot(voltages, frequencies, marker=".", linewidth=1, label=f"band {band}")
        axis.axvspan(0.3, 1.5, color="0.92", zorder=0)
        axis.set_xlabel(f"{control} (V), {other} at vcm")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("frequency (GHz)")
    axes[1].legend(fontsize=6, ncol=2)
    figure.suptitle(f"Oscillator tuning at {args.corner}", fontsize=10)
    figure.tight_layout()

    # save a small PNG
    args.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.output, dpi=80)
    print(f"wrote {args.output} ({args.output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
