#!/usr/bin/env python3
"""Clock gate testbench"""
import argparse
import os
import pathlib
import resource
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, corners, netlist, spice  # noqa: E402

DECK = ROOT / "benches" / "clock_gate.sp"
PERIOD_NS = 1.0
FIRST_GATE_NS = 10.0
GATE_EDGES = 34
CUT_FRACTION = 0.75
RAIL_FRACTION = 0.1
KIT_CELLS = ["sky130_fd_sc_hd__dfrbp_1"]


class MeasurementError(ValueError):
    pass


def crossings(time, value, level, rising):
    """Interpolated times where value crosses level in one direction."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float)
    if time.size < 2 or time.size != value.size or not numpy.all(numpy.isfinite(value)):
        raise MeasurementError("waveform is garbled")
    above = value > level
    index = numpy.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulses(time, value, level):
    """Widths of every complete high pulse and every complete low pulse."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    edges = sorted([(moment, True) for moment in rises] + [(moment, False) for moment in falls])
    high, low = [], []
    for (start, rising), (end, _) in zip(edges, edges[1:]):
        (high if rising else low).append(end - start)
    return numpy.array(high), numpy.array(low)


def runts(value, supply, fraction=RAIL_FRACTION):
    """Excursions that leave one rail band and return to it without reaching the other."""
    value = numpy.asarray(value, dtype=float)
    low, high = fraction * supply, (1 - fraction) * supply
    count = 0
    state = "low" if value[0] < supply / 2 else "high"
    left = False
    for sample in value:
        if state == "low":
            if sample >= high:
                state, left = "high", False
            elif sample > low:
                left = True
            elif left:
                count, left = count + 1, False
        else:
            if sample <= low:
                state, left = "low", False
            elif sample < high:
                left = True
            elif left:
                count, left = count + 1, False
    return count


def cut_pulses(high, low, clock_high, clock_low, fraction=CUT_FRACTION):
    """Gated pulses shorter than a fraction of the clock's own phases."""
    if not clock_high.size or not clock_low.size:
        raise MeasurementError("the clock has no complete pulses")
    shortest_high = fraction * float(numpy.median(clock_high))
    shortest_low = fraction * float(numpy.median(clock_low))
    return int(numpy.sum(high < shortest_high) + numpy.sum(low < shortest_low))


def latencies(gate_falls, gate_rises, edges, period):
    """Per gate window: cycles from gate falling to the first gated edge and from gate rising to the last."""
    gate_falls = numpy.sort(numpy.asarray(gate_falls, dtype=float))
    gate_rises = numpy.sort(numpy.asarray(gate_rises, dtype=float))
    edges = numpy.sort(numpy.asarray(edges, dtype=float))
    first, last, counts = [], [], []
    for index, fall in enumerate(gate_falls):
        later = gate_rises[gate_rises > fall]
        if not later.size:
            continue
        rise = later[0]
        next_fall = gate_falls[index + 1] if index + 1 < gate_falls.size else numpy.inf
        inside = edges[(edges > fall) & (edges < next_fall)]
        if not inside.size:
            raise MeasurementError(f"no gated edge after the gate fell at {fall:.4g}")
        first.append((inside[0] - fall) / period)
        last.append((inside[-1] - rise) / period)
        counts.append(inside.size - (rise - fall) / period)
    if not first:
        raise MeasurementError("no complete gate window")
    return numpy.array(first), numpy.array(last), numpy.array(counts)


def measure_table(table, supply):
    """Figures of one run from the columns time, ck, gate, ckg, q."""
    time, clock, gate, gated, divided = table
    level = supply / 2
    high, low = pulses(time, gated, level)
    clock_high, clock_low = pulses(time, clock, level)
    gate_falls = crossings(time, gate, level, False)
    gate_rises = crossings(time, gate, level, True)
    if gate_falls.size + gate_rises.size < GATE_EDGES - 2:
        raise MeasurementError(f"only {gate_falls.size + gate_rises.size} gate edges")
    edges = crossings(time, gated, level, True)
    first, last, counts = latencies(gate_falls, gate_rises, edges, PERIOD_NS * 1e-9)
    if not high.size or not low.size:
        raise MeasurementError("the gated clock has no complete pulses")
    divided_edges = crossings(time, divided, level, True)
    return {
        "shortest_high_ns": 1e9 * float(high.min()),
        "shortest_low_ns": 1e9 * float(low.min()),
        "cut_pulses": cut_pulses(high, low, clock_high, clock_low) + runts(gated, supply),
        "latency_first_min_cycles": float(first.min()),
        "latency_first_max_cycles": float(first.max()),
        "latency_last_min_cycles": float(last.min()),
        "latency_last_max_cycles": float(last.max()),
        "extra_edges_min": float(counts.min()),
        "extra_edges_max": float(counts.max()),
        "windows": float(first.size),
        "load_edges": float(divided_edges.size),
    }


def read_table(path):
    data = numpy.array(spice.read_table(path))
    if data.ndim != 2 or data.shape[1] != 8:
        raise spice.SimulationError(f"{path} has {data.shape} values, expected 8 columns")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]


def place(source, target):
    if pathlib.Path(source).resolve() != pathlib.Path(target).resolve():
        shutil.copyfile(source, target)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--cells", type=pathlib.Path, help="folder of cell netlists in place of cells/")
    bench.crossing_options(parser, ("temp", "vdd"))
    args = parser.parse_args(argv)
    if args.cells:
        netlist.CELLS = args.cells.resolve()
    bench.check_setup([args.corner], cells=["clock_gate", "tspc_div2"])
    overrides = bench.overrides_of(args)
    supply = overrides.get("vdd", corners.corner(args.corner)["vdd"])
    label = bench.run_label(args.corner, overrides)
    run_dir = spice.run_folder(f"clock_gate/{label}")

    # write the header and cells the deck includes
    place(spice.header(run_dir, args.corner, **overrides), run_dir / "header.spice")
    cells = pathlib.Path(netlist.bench_netlist(["clock_gate", "tspc_div2"], run_dir)).read_text()
    missing = set(KIT_CELLS) - set(netlist.SUBCKT.findall(cells))
    (run_dir / "cells.spice").write_text(cells + netlist.kit_subckts(missing))
    print(f"clock gate bench at {label}: gate edges across a 1 GHz cycle", flush=True)

    # run the deck and measure the gated clock
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log, _ = spice.run(DECK.read_text(), run_dir, "clock_gate")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if "clock_gate_run_done = 1" not in log:
        raise spice.SimulationError("the transient did not finish")
    result = measure_table(read_table(run_dir / "clock_gate.txt"), supply)
    result["cpu_minutes"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 1 if result["cut_pulses"] else 0


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "clock gate", (spice.SimulationError, MeasurementError, FileNotFoundError)))
