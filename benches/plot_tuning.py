#!/usr/bin/env python3
"""Oscillator tuning curves"""
import csv
import math
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import records  # noqa: E402

COLUMNS = ("band", "control", "voltage_v", "frequency_ghz")


def read(path):
    """{(band, control): [(volts, GHz), ...]} of a tuning table; a missing or garbled table fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise records.RecordError(f"no tuning table at {path}")
    curves = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise records.RecordError(f"{path} has columns {reader.fieldnames}, expected {list(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                key = (int(row["band"]), row["control"])
                point = (float(row["voltage_v"]), float(row["frequency_ghz"]))
            except (TypeError, ValueError):
                raise records.RecordError(f"{path} line {number} is not a tuning row") from None
            if key[1] not in ("vi", "vp") or not all(math.isfinite(value) for value in point) or point[1] <= 0:
                raise records.RecordError(f"{path} line {number} is not a tuning row")
            curves.setdefault(key, []).append(point)
    if not curves:
        raise records.RecordError(f"{path} holds no tuning rows")
    short = [f"band {band} {control}" for (band, control), points in curves.items() if len(points) < 2]
    if short:
        raise records.RecordError(f"{path} has fewer than two points for {', '.join(short)}")
    return {key: sorted(points) for key, points in curves.items()}


def window(metadata):
    """(vcm, (low, high)) of the vi monitor that the vco bench measured in the same run."""
    try:
        vcm = float(metadata["vcm_v"])
        low, high = (float(value) for value in metadata["window_v"])
    except (KeyError, TypeError, ValueError):
        raise records.RecordError("the run metadata holds no vcm_v and window_v of the vi monitor") from None
    if not (math.isfinite(vcm) and math.isfinite(low) and math.isfinite(high) and low < high):
        raise records.RecordError(f"the vi monitor's window {low} to {high} V is not a window")
    return vcm, (low, high)


def draw(curves, vcm, trips, metadata, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(7.6, 4.8), dpi=100, sharey=True)
    bands = sorted({band for band, _ in curves})
    colours = pyplot.get_cmap("viridis")
    for axis, control, other in ((axes[0], "vi", "vp"), (axes[1], "vp", "vi")):
        for index, band in enumerate(bands):
            if (band, control) not in curves:
                continue
            voltages, frequencies = zip(*curves[(band, control)])
            colour = colours(0.85 * index / max(1, len(bands) - 1))
            axis.plot(voltages, frequencies, marker=".", markersize=3, linewidth=1, color=colour)
            axis.annotate(f"band {band}", (voltages[0], frequencies[0]), xytext=(2, 3), textcoords="offset points",
                          fontsize=7, color=colour)
        axis.axvline(vcm, color="0.35", linewidth=0.8, linestyle=":")
        axis.text(vcm, 0.02, f"vcm\n{vcm:.3f} V", transform=axis.get_xaxis_transform(), ha="center", va="bottom",
                  fontsize=7.5, color="0.2", bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        axis.set_xlabel(f"{control} (V), {other} held at vcm")
        axis.grid(True, linewidth=0.3)

    # the monitor's window from the same run, on the vi curves only
    corner = metadata.get("conditions") or metadata["corner"]
    axes[0].axvspan(*trips, color="#f2d7a6", zorder=0)
    axes[0].text((trips[0] + trips[1]) / 2, 0.98, f"vi monitor window\n{trips[0]:.3f} to {trips[1]:.3f} V",
                 transform=axes[0].get_xaxis_transform(), ha="center", va="top", fontsize=7.5)
    low, high = axes[0].get_ylim()
    axes[0].set_ylim(low, high + 0.12 * (high - low))
    axes[0].set_ylabel("oscillator frequency (GHz)")
    figure.suptitle(f"Oscillator tuning of every band\n{records.title(metadata)}", fontsize=9.5)
    figure.text(0.5, 0.01, f"Shaded: the vi monitor's window, from its vi_low trip to its vi_high trip at {corner}, "
                f"measured on the viwin cell in the same run.\nlacus_ctrl leaves lock when vi stays outside it, "
                f"and the range and band overlap rows are read over it.", ha="center", va="bottom", fontsize=7.5)
    records.save_plot(figure, output, rect=(0, 0.07, 1, 1))


def main(argv=None):
    parser = records.plot_parser("Plot f against vi and vp for every band from a vco bench run", "tuning.csv")
    args = parser.parse_args(argv)

    try:
        table = records.plot_record(args, "vco", "tuning.csv")
        print(f"plot_tuning: reading {table}", flush=True)
        metadata = records.read(table)
        curves = read(table)
        vcm, trips = window(metadata)
    except records.RecordError as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1
    print(f"plot_tuning: {len({band for band, _ in curves})} bands, {records.title(metadata)}, "
          f"window {trips[0]:.4f} to {trips[1]:.4f} V", flush=True)

    # draw both controls side by side
    output = args.output or ROOT / "doc" / "plots" / f"tuning_{metadata.get('conditions') or metadata['corner']}.png"
    draw(curves, vcm, trips, metadata, output)
    print(f"plot_tuning: wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
