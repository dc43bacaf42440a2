#!/usr/bin/env python3
"""Loop filter bench"""
import argparse
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, corners, netlist, spice  # noqa: E402

DECK = ROOT / "benches" / "lf.sp"
TEMPERATURES = {-40: "cold", 27: "room", 125: "hot"}
TOLERANCE = 5e-3
PULLED = 0.3

# Events of the deck's preset sequence, seconds
RETURN = 300e-9
SETTLED = 700e-9
PULL = 2300e-9
PUSH = 2500e-9
LOAD_END = 2700e-9


class MeasurementError(ValueError):
    pass


def level_before(time, signal, event, span=20e-9):
    """Mean of signal over span just before event."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    inside = (time >= event - span) & (time < event)
    if inside.sum() < 3:
        raise MeasurementError(f"fewer than three points before {event:g} s")
    return float(np.mean(signal[inside]))


def settle_time(time, error, tolerance, start, end):
    """Time after start from which |error| stays within tolerance up to end."""
    time, error = np.asarray(time, dtype=float), np.asarray(error, dtype=float)
    if time.shape != error.shape or not np.all(np.isfinite(error)):
        raise MeasurementError("waveform is garbled")
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise MeasurementError(f"no points between {start:g} and {end:g} s")
    window_time, window_error = time[inside], np.abs(error[inside])
    outside = np.nonzero(window_error > tolerance)[0]
    if not len(outside):
        return 0.0
    if outside[-1] == len(window_error) - 1:
        raise MeasurementError(f"still {window_error[-1] * 1e3:.1f} mV away at {end:g} s")
    return float(window_time[outside[-1] + 1] - start)


def measure_run(time, vcm, vi, supply):
    """Figures of one temperature run of the deck."""
    time, vcm, vi = (np.asarray(values, dtype=float) for values in (time, vcm, vi))
    centre = level_before(time, vcm, SETTLED)
    start = level_before(time, vi, RETURN)
    if start > centre - PULLED:
        raise MeasurementError(f"vi at {start:.3f} V was not pulled {PULLED} V below vcm before the preset")
    figures = {
        "vcm_v": centre,
        "vi_start_v": start,
        "preset_settle_ns": 1e9 * settle_time(time, vi - vcm, TOLERANCE, RETURN, SETTLED),
        "vcm_pull_mv": 1e3 * (centre - level_before(time, vcm, PUSH)),
        "vcm_push_mv": 1e3 * (level_before(time, vcm, LOAD_END) - centre),
        "supply_ua": -1e6 * level_before(time, supply, SETTLED),
    }
    return figures


def read_run(path):
    data = np.array(spice.read_table(path))
    if data.ndim != 2 or data.shape[1] != 8:
        raise spice.SimulationError(f"{path} has {data.shape} values, expected 8 columns")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 7]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop filter preset, vcm and load steps over temperature")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    bench.crossing_options(parser, ("vdd", "vosc", "passives"))
    parser.add_argument("--cells", type=pathlib.Path, help="folder of cell netlists in place of cells/")
    args = parser.parse_args(argv)
    if args.cells:
        netlist.CELLS = args.cells.resolve()
    bench.check_setup([args.corner], cells=["lf"])
    overrides = bench.overrides_of(args)
    label = bench.run_label(args.corner, overrides)
    run_dir = spice.run_folder(f"lf/{label}")

    # write the header and cells the deck includes
    header = spice.header(run_dir, args.corner, **overrides)
    (run_dir / "header.spice").write_text(pathlib.Path(header).read_text())
    cells = netlist.bench_netlist(["lf"], run_dir)
    if pathlib.Path(cells) != run_dir / "cells.spice":
        (run_dir / "cells.spice").write_text(pathlib.Path(cells).read_text())
    print(f"lf bench at {label}: preset and load steps at {', '.join(map(str, TEMPERATURES))} C", flush=True)

    # run the deck, one transient a temperature
    log, _ = spice.run(DECK.read_text(), run_dir, "lf")
    worst = {}
    for celsius in TEMPERATURES:
        if f"run_done_{celsius} = 1" not in log:
            raise spice.SimulationError(f"run at {celsius} C did not finish")
        figures = measure_run(*read_run(run_dir / f"lf_{celsius}.txt"))
        print(f"{celsius} C: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()), flush=True)
        for name, value in figures.items():
            print(f"{name}_{TEMPERATURES[celsius]} = {value:.6g}")
        for name, value in figures.items():
            worst.setdefault(name, []).append(value)

    # report the worst over temperature
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    summary = {
        "vcm_min_v": min(worst["vcm_v"]), "vcm_max_v": max(worst["vcm_v"]),
        "preset_settle_ns": max(worst["preset_settle_ns"]),
        "vcm_load_mv": max(worst["vcm_pull_mv"] + worst["vcm_push_mv"]),
        "supply_ua": max(worst["supply_ua"]),
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    errors = (spice.SimulationError, MeasurementError, FileNotFoundError, KeyError, ValueError)
    sys.exit(bench.exit_code(main, "lf", errors))
