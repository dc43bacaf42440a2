#!/usr/bin/env python3
"""Oscillator core range bench"""
import argparse
import os
import pathlib
import re
import resource
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import vco as oscillator  # noqa: E402
from lacus import bench, corners, netlist, spice, vco_measure  # noqa: E402

DECK = ROOT / "benches" / "core.sp"
PROJECT_CELLS = ("coil", "cml_div2", "outbuf", "bias", "lf", "vco")
BANDS = (0, 7)
VI = (0.3, 1.5)
TARGET = (3.90e9, 4.10e9)


def control_rows(vcm, levels):
    """(time, vp, vi) corners with vp at vcm and vi held at each level in turn, the first through the start-up."""
    rows = [(0.0, vcm, levels[0])]
    for index, level in enumerate(levels[1:], start=1):
        begin = oscillator.segment_start(index)
        rows += [(begin, vcm, rows[-1][2]), (begin + oscillator.RAMP, vcm, level)]
    stop = oscillator.segment_start(len(levels))
    return rows + [(stop + oscillator.RAMP, vcm, rows[-1][2])], stop


def range_margin(points):
    """Smallest margin beyond the target range, in Hz, from (band, vi, Hz) points."""
    frequencies = [value for _, _, value in points]
    return min(TARGET[0] - min(frequencies), max(frequencies) - TARGET[1])


def measure_band(band, run_dir, deck, vcm):
    """(band, vi, Hz) at each vi level of one band."""
    rows, stop = control_rows(vcm, VI)
    oscillator.write_controls(run_dir, rows)
    spice.run(oscillator.with_params(deck, **oscillator.band_params(band, stop)), run_dir, f"band{band}")
    time, difference, _ = oscillator.read_wave(run_dir, f"band {band}")
    points = []
    for index, level in enumerate(VI):
        begin, end = oscillator.measure_window(index)
        points.append((band, level, oscillator.frequency(time, difference, begin, end, f"band {band} at vi {level} V")))
    return points


def filter_vcm(run_dir, header, cells, tap):
    """vcm of the filter's operating point with its tap input at tap volts."""
    lines = ["* Loop filter vcm at the tank level", f".include {header}", f".include {cells}", "",
             "Vdd vdd 0 {vdd}", f"Vtap ct 0 {tap:.5f}", "Vpreset preset 0 {vdd}",
             "Xlf vp vi vcm vcm ct preset vdd 0 lf", "",
             ".control", "op", "print v(vcm)", ".endc", ".end"]
    log, _ = spice.run("\n".join(lines) + "\n", run_dir, "filter")
    found = re.search(r"^v\(vcm\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not found:
        raise spice.SimulationError("filter run printed no v(vcm)")
    return float(found.group(1))


def stage(run_dir, header, cells):
    """Copy the corner header, the core netlist and the project's own cells beside the deck."""
    run_dir = pathlib.Path(run_dir)
    sources = [(header, "header.spice"), (cells, "cells.spice")]
    sources += [(netlist.parent(name), f"{name}.spice") for name in PROJECT_CELLS]
    for source, name in sources:
        if pathlib.Path(source).resolve() != (run_dir / name).resolve():
            (run_dir / name).write_text(pathlib.Path(source).read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Tuning range of the oscillator core in its end bands")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cells", type=pathlib.Path, help="folder of cell netlists in place of cells/")
    args = parser.parse_args(argv)
    if args.cells:
        netlist.CELLS = args.cells.resolve()
    bench.check_setup([args.corner], cells=["vco_core"])
    given = os.environ.get("SIGNOFF_VDD")
    vdd = float(given) if given else corners.corner(args.corner)["vdd"]

    # stage the deck's includes
    run_dir = spice.run_folder(f"core/{args.corner}")
    header = spice.header(run_dir, args.corner)
    cells = netlist.bench_netlist(["vco_core"], run_dir)
    stage(run_dir, header, cells)
    deck = DECK.read_text()
    print(f"core bench at {args.corner}: bands {BANDS[0]} and {BANDS[1]}, vi {VI[0]} and {VI[1]} V", flush=True)

    # find vcm as the tuning bench does
    tap = oscillator.tap_level(run_dir, deck, vdd)
    vcm = filter_vcm(run_dir, "header.spice", "lf.spice", tap)
    print(f"vcm {vcm:.4f} V from the filter on a tap level of {tap:.4f} V in band {oscillator.BANDS // 2}", flush=True)

    # step vi in the end bands
    points = []
    for band in BANDS:
        points += measure_band(band, run_dir, deck, vcm)
        for _, level, value in points[-len(VI):]:
            print(f"band {band} at vi {level} V: {value / 1e9:.4f} GHz", flush=True)

    # report the range
    lowest = min(points, key=lambda point: point[2])
    highest = max(points, key=lambda point: point[2])
    print(f"lowest in band {lowest[0]} at vi {lowest[1]} V, highest in band {highest[0]} at vi {highest[1]} V")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "range_margin_mhz": range_margin(points) / 1e6, "fmin_ghz": lowest[2] / 1e9, "fmax_ghz": highest[2] / 1e9,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    bench.report(figures)
    return 0


if __name__ == "__main__":
    errors = (spice.SimulationError, vco_measure.MeasurementError, FileNotFoundError, KeyError, ValueError)
    sys.exit(bench.exit_code(main, "core", errors))
