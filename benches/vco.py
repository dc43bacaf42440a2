#!/usr/bin/env python3
"""Oscillator tuning bench"""
import argparse
import csv
import os
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, corners, netlist, records, spice, vco_measure  # noqa: E402

DECK = ROOT / "benches" / "vco.sp"
BANDS = 8
VP_WINDOW = (0.3, 1.5)
CELLS = ["vco_core", "coil", "lf", "viwin", "cml_div2", "outbuf", "bias"]
FRACTIONS = (0, 1 / 6, 1 / 3, 1 / 2, 2 / 3, 5 / 6, 1)
GAIN_STEP = 0.1
CROWDED = 0.06
SETTLE = 1.5e-9
# The tank's frequency is within 0.5 MHz of its final value 1 ns after a ramp from a rail at ss,
# so each window of the band sweep opens 1 ns after its ramp. The core bench keeps SETTLE.
SWEEP_SETTLE = 1.0e-9
RAMP = 0.5e-9
KIT_FET = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)", re.IGNORECASE)

# Times of the deck's start-up and power measure, seconds
START = 8e-9
WINDOW_TIME = 2.5e-9

# Instances whose transistors count for stress, with the cell each one is
STRESSED = {"xvco.xcore": "vco_core", "xdiv": "cml_div2", "xbuf": "outbuf"}

# Stress case of one band: vi ramped over its whole range with vp at vcm, then vp either side of
# vcm with vi at each rail, run at the deck's time step and then at halved steps until the peak
# moves by less than STRESS_STILL
STRESS_VI = (0.3, 0.03)  # vi from 0.3 V up to 0.03 V below vdd, volts
STRESS_VP = 0.85  # vp this far either side of vcm or up to a rail, volts
STRESS_SWEEP = 20e-9  # vi ramp, about 80 mV a nanosecond against a tank that settles in about 1 ns
STRESS_HOLD = 2e-9
STRESS_STEP = 4.444e-12  # the deck's own step
STRESS_RUNS = 5  # at most four halvings
STRESS_STILL = 0.1e-3


def logical_lines(text):
    """Netlist lines without comments, with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = netlist.strip_comment(raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("netlist starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """(ports, body lines) of one subcircuit of a netlist."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) > 1 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            for end, inner in enumerate(lines[index + 1:], start=index + 1):
                if inner.split()[0].lower() == ".ends":
                    return ports, lines[index + 1:end]
            raise ValueError(f"subcircuit {name} has no .ends")
    raise ValueError(f"subcircuit {name} not found")


def calls(lines):
    """{instance: (nodes, cell)} of the subcircuit calls among netlist lines."""
    found = {}
    for line in lines:
        fields = [field for field in line.split() if "=" not in field]
        if len(fields) > 2 and fields[0][0] in "xX":
            found[fields[0].lower()] = ([node.lower() for node in fields[1:-1]], fields[-1].lower())
    return found


def stressed_nets(deck, parent):
    """{instance path: (cell, bench nets on its ports)} of the stressed instances in the deck."""
    top = calls(logical_lines(deck))
    ports, body = subcircuit(parent, "vco")
    if "xvco" not in top or len(top["xvco"][0]) != len(ports):
        raise ValueError("deck has no oscillator call that fits the parent's ports")
    outer = dict(zip(ports, top["xvco"][0]))
    inner = {f"xvco.{name}": ([outer.get(node, f"xvco.{node}") for node in nodes], cell)
             for name, (nodes, cell) in calls(body).items()}
    found = {}
    for path, cell in STRESSED.items():
        nodes, called = inner.get(path) or top.get(path) or (None, None)
        if called != cell:
            raise ValueError(f"deck has no {cell} at {path}")
        found[path] = (cell, nodes)
    return found


def device_nodes(cell, text, prefix, nets):
    """(device, d, g, s, b) of every kit transistor in a cell, in bench node names."""
    ports, body = subcircuit(text, cell)
    if len(ports) != len(nets):
        raise ValueError(f"{cell} has {len(ports)} ports, its call {len(nets)} nets")
    outer = dict(zip(ports, nets))
    devices = []
    for line in body:
        match = KIT_FET.match(line)
        if not match:
            continue
        nodes = [outer.get(node.lower(), f"{prefix}.{node.lower()}") for node in match.group(2, 3, 4, 5)]
        devices.append((f"{prefix}.{match.group(1)}", *nodes))
    if not devices:
        raise ValueError(f"no kit transistors found in {cell}")
    return devices


def stress_pairs(devices):
    """Unique node pairs across the terminals of every device, with one device naming each."""
    pairs = {}
    for name, *nodes in devices:
        for first in range(4):
            for second in range(first + 1, 4):
                key = tuple(sorted((nodes[first], nodes[second])))
                if key[0] != key[1]:
                    pairs.setdefault(key, name)
    return pairs


def probe(pair):
    first, second = pair
    if first == "0":
        return f"v({second})"
    if second == "0":
        return f"v({first})"
    return f"v({first})-v({second})"


def probes_text(pairs):
    """Included deck part that saves the probed nodes and prints each pair's extremes."""
    lines = ["* Stress probes"]
    if not pairs:
        return "\n".join(lines) + "\n"
    nodes = sorted({node for pair in pairs for node in pair} - {"0"})
    lines += [".save " + " ".join(f"v({node})" for node in nodes), ".control"]
    for number, pair in enumerate(pairs):
        lines += [f"let d{number} = {probe(pair)}",
                  f"meas tran hi{number} max d{number} from={START / 2:.4g}",
                  f"meas tran lo{number} min d{number} from={START / 2:.4g}"]
    lines += ["print " + " ".join(f"hi{number} lo{number}" for number in range(len(pairs))), ".endc"]
    return "\n".join(lines) + "\n"


def with_params(deck, **values):
    """Deck text with new values for parameters of its .param lines."""
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*\s{re.escape(name)}=)\S+", re.IGNORECASE | re.MULTILINE)
        deck, count = pattern.subn(lambda match: f"{match.group(1)}{value:g}", deck)
        if count != 1:
            raise ValueError(f"deck sets .param {name} {count} times, expected once")
    return deck


def band_params(band, stop):
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(3)} | {"stop": stop}


def sweep_segments(vdd, vcm, window=()):
    """(control, target volts or None for vcm) held in turn; the first one starts the oscillator at vcm.

    Each control steps up from vcm and then down, over the rail-to-rail points and two points
    GAIN_STEP either side of vcm, and vi also over the window's ends. A rail-to-rail point closer
    than CROWDED to another is dropped. The first segment stands for both controls at vcm.
    """
    segments = [("vp", None)]
    for control, extra in (("vp", []), ("vi", list(window))):
        near = [vcm - GAIN_STEP, vcm + GAIN_STEP] + extra
        fixed = [vdd * fraction for fraction in FRACTIONS]
        fixed = [value for value in fixed if all(abs(value - other) >= CROWDED for other in near + [vcm])]
        targets = sorted(fixed + near)
        upward = [value for value in targets if value > vcm]
        downward = sorted((value for value in targets if value < vcm), reverse=True)
        segments += [(control, value) for value in upward + downward]
    return segments


def segment_start(index, settle=SETTLE):
    """Start of segment index; segment 0 is the start-up."""
    return START + (index - 1) * (RAMP + settle + WINDOW_TIME) if index else 0.0


def measure_window(index, settle=SETTLE):
    end = segment_start(index + 1, settle) if index else START
    return end - WINDOW_TIME, end


def run_length(segments, settle=SETTLE):
    return segment_start(len(segments), settle)


def control_rows(segments, vcm, stop, settle=SETTLE):
    """(time, vp, vi) corners of the control steps; each control rests at vcm outside its own segments.

    The last row lies a ramp past stop, because the file source drops to 0 V after its last row.
    """
    rows = [(0.0, vcm, vcm)]
    for index, (name, target) in enumerate(segments[1:], start=1):
        value = vcm if target is None else target
        begin = segment_start(index, settle)
        rows += [(begin, *rows[-1][1:]), (begin + RAMP, value if name == "vp" else vcm, value if name == "vi" else vcm)]
    return rows + [(max(stop, rows[-1][0]) + RAMP, *rows[-1][1:])]


def write_controls(run_dir, rows):
    lines = ["# time vp vi"] + [f"{time:.6g} {vp:.5f} {vi:.5f}" for time, vp, vi in rows]
    (pathlib.Path(run_dir) / "controls.txt").write_text("\n".join(lines) + "\n")


def read_wave(run_dir, name):
    """(time, tp - tn, ct) of the last run."""
    data = np.array(spice.read_table(pathlib.Path(run_dir) / "wave.dat"))
    if data.ndim != 2 or data.shape[1] != 4:
        raise spice.SimulationError(f"{name} wave file has {data.shape} values, expected 4 columns")
    return data[:, 0], data[:, 1], data[:, 3]


def parse_log(log, pair_count):
    """Power and stress extremes printed by the band run; missing values fail."""
    values = {}
    for match in re.finditer(r"^(power|hi\d+|lo\d+)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    wanted = ["power"] + [f"{kind}{number}" for number in range(pair_count) for kind in ("hi", "lo")]
    missing = [name for name in wanted if name not in values]
    if missing:
        raise spice.SimulationError(f"band run lacks {missing[:4]}")
    return values


def tap_level(run_dir, deck, vdd, band=BANDS // 2):
    """Mean tap level at the end of the start-up in a middle band, with vp and vi at vdd/2."""
    write_controls(run_dir, control_rows([("vp", None)], vdd / 2, START))
    spice.run(with_params(deck, **band_params(band, START)), run_dir, "tap")
    time, _, tap = read_wave(run_dir, "tap")
    begin, end = measure_window(0)
    inside = (time >= begin) & (time <= end)
    if inside.sum() < 3:
        raise spice.SimulationError("tap run holds no points at the end of its start-up")
    return float(np.mean(tap[inside]))


def filter_window(run_dir, deck, header, cells, vdd):
    """(vcm, window, tap level): the filter's vcm and the monitor's exit trips on the running tank's tap level.

    The filter's tank input settles over tens of nanoseconds, longer than a band run, so vcm and
    the trips are taken from the filter deck at the tap level that the running tank sets.
    """
    tap = tap_level(run_dir, deck, vdd)
    try:
        values, _, _ = blocks.measure_filter(run_dir, header, cells, tap)
    except blocks.MeasurementError as error:
        raise vco_measure.MeasurementError(str(error)) from error
    return values["vcm"], (values["vi_low"], values["vi_high"]), tap


def frequency(time, difference, begin, end, label):
    """Frequency over a window, failing when its two halves differ by more than 0.2%."""
    middle = (begin + end) / 2
    first = vco_measure.period(time, difference, begin, cycles_min=3, end=middle)
    second = vco_measure.period(time, difference, middle, cycles_min=3, end=end)
    if abs(first - second) > 2e-3 * second:
        raise vco_measure.MeasurementError(f"{label} still settling")
    return 1 / vco_measure.period(time, difference, begin, cycles_min=7, end=end)


def measure_band(band, run_dir, deck, pairs, vdd, vosc, vcm, window):
    """Tuning rows (band, control, volts, Hz), stress, core power and mean tap level of one band."""
    segments = sweep_segments(vdd, vcm, window)
    stop = run_length(segments, SWEEP_SETTLE)
    write_controls(run_dir, control_rows(segments, vcm, stop, SWEEP_SETTLE))
    log, _ = spice.run(with_params(deck, **band_params(band, stop)), run_dir, f"band{band}")
    time, difference, tap = read_wave(run_dir, f"band {band}")
    rows = []
    for index, (name, target) in enumerate(segments):
        value = frequency(time, difference, *measure_window(index, SWEEP_SETTLE), f"band {band} {name} step {index}")
        voltage = vcm if target is None else target
        rows.append((band, name, voltage, value))
        if index == 0:
            rows.append((band, "vi", voltage, value))
    values = parse_log(log, len(pairs))
    power = -values["power"] * vosc
    if power <= 0:
        raise vco_measure.MeasurementError(f"band {band} has no core power")
    stress = {pair: max(abs(values[f"hi{number}"]), abs(values[f"lo{number}"])) for number, pair in enumerate(pairs)}
    return rows, stress, power, float(np.mean(tap[time >= START / 2]))


def stress_rows(vdd, vcm):
    """(time, vp, vi) corners of the stress case, and its stop time; vp stops at a rail."""
    low, high = STRESS_VI[0], vdd - STRESS_VI[1]
    below, above = max(0.0, vcm - STRESS_VP), min(vdd, vcm + STRESS_VP)
    corners_vp = [(below, 0.0), (above, 0.0), (above, vdd), (below, vdd)]
    rows = [(0.0, vcm, vcm), (START, vcm, vcm), (START + RAMP, vcm, low)]
    time = START + RAMP + STRESS_HOLD
    rows += [(time, vcm, low), (time + STRESS_SWEEP, vcm, high)]
    time += STRESS_SWEEP + STRESS_HOLD
    rows.append((time, vcm, high))
    for vp, vi in corners_vp:
        rows += [(time + RAMP, vp, vi), (time + RAMP + WINDOW_TIME, vp, vi)]
        time += RAMP + WINDOW_TIME
    return rows + [(time + RAMP, *rows[-1][1:])], time


def stress_case(band, run_dir, deck, pairs, vdd, vcm):
    """[(step, peak, pair name)] of the stress case in one band, the step halved until the peak stands still."""
    rows, stop = stress_rows(vdd, vcm)
    write_controls(run_dir, rows)
    found = []
    step = STRESS_STEP
    for _ in range(STRESS_RUNS):
        log, _ = spice.run(with_params(deck, **band_params(band, stop), tstep=step), run_dir,
                           f"stress_band{band}_step{step * 1e12:.4g}ps")
        values = parse_log(log, len(pairs))
        stress = {pair: max(abs(values[f"hi{number}"]), abs(values[f"lo{number}"]))
                  for number, pair in enumerate(pairs)}
        pair = max(stress, key=stress.get)
        found.append((step, stress[pair], f"{pairs[pair]} {pair[0]}-{pair[1]}"))
        print(f"step {step * 1e12:.4g} ps: peak {stress[pair]:.4f} V on {found[-1][2]}", flush=True)
        if len(found) > 1 and abs(found[-1][1] - found[-2][1]) < STRESS_STILL:
            return found
        step /= 2
    raise vco_measure.MeasurementError(
        f"stress peak still moves by {abs(found[-1][1] - found[-2][1]) * 1e3:.2f} mV after {STRESS_RUNS} steps")


def stage(run_dir, header, cells):
    """Copy the corner header, the leaf cells and the oscillator parent beside the deck."""
    run_dir = pathlib.Path(run_dir)
    for source, name in ((header, "header.spice"), (cells, "cells.spice"), (netlist.parent("vco"), "vco.spice")):
        if pathlib.Path(source).resolve() != (run_dir / name).resolve():
            (run_dir / name).write_text(pathlib.Path(source).read_text())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator frequency over band, vp and vi")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bands", type=int, default=BANDS)
    bench.crossing_options(parser)
    parser.add_argument("--cells", type=pathlib.Path, help="folder of cell netlists in place of cells/")
    parser.add_argument("--stress", type=int, metavar="BAND",
                        help="only the stress case in this band, at halved time steps until its peak stands still")
    args = parser.parse_args(argv)
    corner = args.corner
    if args.cells:
        netlist.CELLS = args.cells.resolve()
    bench.check_setup([corner], cells=CELLS)
    entry = corners.corner(corner)
    vdd = entry["vdd"] if args.vdd is None else args.vdd
    vosc = entry["params"]["vosc"] if args.vosc is None else args.vosc

    # stage the deck's includes
    overrides = bench.overrides_of(args)
    label = bench.run_label(corner, overrides)
    if args.stress is not None and not 0 <= args.stress < BANDS:
        parser.error(f"--stress takes a band from 0 to {BANDS - 1}")
    run_dir = spice.run_folder(f"vco/{label}" + ("" if args.stress is None else f"_stress{args.stress}"))
    header = spice.header(run_dir, corner, **overrides)
    cells = netlist.bench_netlist(CELLS, run_dir)
    stage(run_dir, header, cells)
    deck = DECK.read_text()

    # find the stress pairs
    cell_text = (run_dir / "cells.spice").read_text()
    devices = []
    for path, (cell, nets) in stressed_nets(deck, (run_dir / "vco.spice").read_text()).items():
        devices += device_nodes(cell, cell_text, path, nets)
    pairs = stress_pairs(devices)
    print(f"vco bench at {label}: {len(devices)} devices, {len(pairs)} terminal pairs", flush=True)

    # find vcm and the window, then sweep every band about vcm
    (run_dir / "probes.spice").write_text(probes_text({}))
    vcm, window, tap = filter_window(run_dir, deck, "header.spice", "cells.spice", vdd)
    print(f"vcm {vcm:.4f} V and window {window[0]:.4f} to {window[1]:.4f} V from the filter and monitor "
          f"on a tap level of {tap:.4f} V in band {BANDS // 2}", flush=True)
    (run_dir / "probes.spice").write_text(probes_text(pairs))
    if args.stress is not None:
        found = stress_case(args.stress, run_dir, deck, pairs, vdd, vcm)
        step, peak, where = found[-1]
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"worst stress in band {args.stress}: {where}, {peak:.4f} V at a {step * 1e12:.4g} ps step")
        bench.report({"vpeak_v": peak, "step_ps": step * 1e12,
                      "step_change_mv": abs(found[-1][1] - found[-2][1]) * 1e3, "vcm_v": vcm,
                      "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60})
        return 0
    table, stress, powers, taps = [], {}, [], []
    for band in range(args.bands):
        rows, band_stress, power, band_tap = measure_band(band, run_dir, deck, pairs, vdd, vosc, vcm, window)
        table += rows
        powers.append(power)
        taps.append(band_tap)
        for pair, peak in band_stress.items():
            stress[pair] = max(stress.get(pair, 0.0), peak)
        centre = rows[0][3]
        print(f"band {band}: {centre / 1e9:.4f} GHz at vcm, tap {band_tap:.4f} V, {power * 1e3:.2f} mW", flush=True)

    # write the table
    with open(run_dir / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "control", "voltage_v", "frequency_ghz"])
        for band, control, voltage, value in table:
            writer.writerow([band, control, f"{voltage:.4f}", f"{value / 1e9:.6f}"])
    records.write(run_dir / "tuning.csv", corner, run_dir / "tap.sp", conditions=label, vcm_v=vcm,
                  window_v=list(window))

    # report the figures
    low, high = vco_measure.usable_range(table, args.bands, window)
    overlap, step = vco_measure.band_overlap(table, args.bands, window, vcm)
    kp_min, _ = vco_measure.gains(table, args.bands, "vp", VP_WINDOW, vcm)
    ki_min, _ = vco_measure.gains(table, args.bands, "vi", window, vcm)
    kp = vco_measure.gain_at(table, args.bands, "vp", vcm, GAIN_STEP)
    ki = vco_measure.gain_at(table, args.bands, "vi", vcm, GAIN_STEP)
    peak, where = vco_measure.peak_stress({f"{pairs[pair]} {pair[0]}-{pair[1]}": ([value], [0.0])
                                           for pair, value in stress.items()})
    core = max(value for pair, value in stress.items() if pairs[pair].startswith("xvco."))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"worst stress: {where}, {peak:.3f} V; worst inside the oscillator core: {core:.3f} V")
    figures = {
        "fmin_ghz": low / 1e9, "fmax_ghz": high / 1e9, "overlap_pct": overlap, "vpeak_v": peak,
        "slope_sign": vco_measure.slope_sign(table, args.bands), "vcm_v": vcm,
        "window_low_v": window[0], "window_high_v": window[1],
        "kp_min_mhz_per_v": kp_min / 1e6, "ki_min_mhz_per_v": ki_min / 1e6,
        "kp_mhz_per_v": kp / 1e6, "ki_mhz_per_v": ki / 1e6,
        "ki_mean_mhz_per_v": vco_measure.mean_gain(table, args.bands, "vi", window) / 1e6,
        "band_step_mhz": step / 1e6, "vpeak_core_v": core, "tap_spread_mv": (max(taps) - min(taps)) * 1e3,
        "power_mw": max(powers) * 1e3, "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    bench.report(figures)
    return 0


if __name__ == "__main__":
    errors = (spice.SimulationError, vco_measure.MeasurementError, FileNotFoundError, ValueError)
    sys.exit(bench.exit_code(main, "vco", errors))
