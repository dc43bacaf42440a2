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

from lacus import corners, netlist, spice, vco_measure  # noqa: E402

BANDS = 8
WINDOW = (0.3, 1.5)
FRACTIONS = (0, 1 / 6, 1 / 3, 1 / 2, 2 / 3, 5 / 6, 1)
GAIN_STEP = 0.1
CROWDED = 0.06
START = 8e-9
SETTLE = 1.5e-9
WINDOW_TIME = 2.5e-9
RAMP = 0.5e-9
STEP = 1 / (4.5e9 * 50)
LOADS = ("cml_div2", "outbuf")
KIT_FET = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)", re.IGNORECASE)

# Instances whose devices count for stress, with the bench nets on their ports
INSTANCES = {
    "vco_core": ("xvco.xcore", {"tp": "tp", "tn": "tn", "ct": "ct", "vp": "vp", "vi": "vi", "b0": "b0", "b1": "b1",
                                "b2": "b2", "vosc": "vosc", "vdd": "vdd", "vss": "0"}),
    "cml_div2": ("xdiv", {"ckp": "tp", "ckn": "tn", "qp": "qp", "qn": "qn", "vbn": "vbn", "vdd": "vdd", "vss": "0"}),
    "outbuf": ("xbuf", {"ip": "tp", "in": "tn", "op": "op", "on": "on", "vbn": "vbn", "vdd": "vdd", "vss": "0"}),
}


def real_loads():
    """Load cells that exist; the others are replaced by their input capacitance estimate."""
    return [name for name in LOADS if (netlist.CELLS / f"{name}.spice").exists()]


def device_nodes(cell, text):
    """(device, d, g, s, b) of every kit transistor in a cell, in bench node names."""
    prefix, ports = INSTANCES[cell]
    body = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ValueError(f"subcircuit {cell} not found")
    devices = []
    for line in body.group(0).splitlines():
        match = KIT_FET.match(line)
        if not match:
            continue
        nodes = [ports.get(node, f"{prefix}.{node}") for node in match.group(2, 3, 4, 5)]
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


def saved_nodes(pairs):
    nodes = {"tp", "tn", "ct"} | {node for pair in pairs for node in pair}
    nodes.discard("0")
    return " ".join(f"v({node})" for node in sorted(nodes)) + " i(Vosc)"


def deck_text(header, cells, band, loads, pairs, segments, vcm):
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [f"* Oscillator band {band}", f".include {header}", f".include {cells}",
             f".include {netlist.parent('vco')}", ".option method=trap", ""]

    # supplies and controls
    lines += ["Vdd vdd 0 {vdd}", "Vosc vosc 0 {vosc}"]
    lines += [f"Vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    lines += ["Ikick 0 tp pulse(0 4m 50p 20p 20p 100p 1) $ start-up kick", ""]

    # oscillator
    lines += ["Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco", ""]

    # loads
    if "cml_div2" in loads:
        lines += ["Xdiv tp tn qp qn vbn vdd 0 cml_div2",
                  "Xdiv2 qp qn q2p q2n vbn vdd 0 cml_div2 $ second stage as the first one's load",
                  "Cq1 qp 0 4f $ wire estimate, first to second stage", "Cq2 qn 0 4f $ wire estimate, first to second stage",
                  "Cq3 q2p 0 10f $ converter input and wire estimate", "Cq4 q2n 0 10f $ converter input and wire estimate"]
    else:
        lines += ["Cdiv1 tp 0 15f $ first divider clock input estimate", "Cdiv2 tn 0 15f $ first divider clock input estimate"]
    if "outbuf" in loads:
        lines += ["Xbuf tp tn op on vbn vdd 0 outbuf",
                  "XCo1 op 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load",
                  "XCo2 on 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF output load"]
    else:
        lines += ["Cbuf1 tp 0 25f $ output buffer input estimate", "Cbuf2 tn 0 25f $ output buffer input estimate"]
    if loads:
        lines += ["Xbias vdd ibp ibi vbn vdd 0 bias",
                  "XMp ibp ibp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump diode",
                  "XMi ibi ibi 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pump diode"]
    lines += [f".save {saved_nodes(pairs)}", ""]

    # control steps, one transient a band
    lines += [f"Vvp vp 0 pwl({pwl(segments, 'vp', vcm)})", f"Vvi vi 0 pwl({pwl(segments, 'vi', vcm)})", ""]
    stop = segment_start(len(segments))
    control = [".control", f"tran {STEP:.4g} {stop:.4g} 0 {STEP:.4g}", "wrdata wave.dat v(tp)-v(tn) v(ct)"]
    control += [f"meas tran power avg i(Vosc) from={START - WINDOW_TIME:.4g} to={START:.4g}", "print power"]
    for number, pair in enumerate(pairs):
        control += [f"let d{number} = {probe(pair)}",
                    f"meas tran hi{number} max d{number} from={START / 2:.4g} to={stop:.4g}",
                    f"meas tran lo{number} min d{number} from={START / 2:.4g} to={stop:.4g}"]
    if pairs:
        control += ["print " + " ".join(f"hi{number} lo{number}" for number in range(len(pairs)))]
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def filter_deck_text(header, cells, tap):
    """Operating point of the loop filter with its tap input at the running tank's level."""
    lines = ["* Loop filter vcm at the tank level", f".include {header}", f".include {cells}", "",
             "Vdd vdd 0 {vdd}", f"Vtap ct 0 {tap:.5f}", "Vpreset preset 0 {vdd}", "Voff off 0 0",
             "Xlf vp vi vcm ct preset off off vdd 0 lf", "",
             ".control", "op", "print v(vcm)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_segments(vdd, vcm):
    """(control, target volts or None for vcm) held in turn; the first one starts the oscillator at vcm.

    Each control steps up from vcm and then down, over the rail-to-rail points and two points
    GAIN_STEP either side of vcm. A rail-to-rail point closer than CROWDED to another is dropped.
    The first segment stands for both controls at vcm.
    """
    near = [vcm - GAIN_STEP, vcm + GAIN_STEP]
    fixed = [vdd * fraction for fraction in FRACTIONS]
    fixed = [value for value in fixed if all(abs(value - other) >= CROWDED for other in near + [vcm])]
    targets = sorted(fixed + near)
    upward = [value for value in targets if value > vcm]
    downward = sorted((value for value in targets if value < vcm), reverse=True)
    segments = [("vp", None)]
    for control in ("vp", "vi"):
        segments += [(control, value) for value in upward + downward]
    return segments


def segment_start(index):
    """Start of segment index; segment 0 is the start-up."""
    return START + (index - 1) * (RAMP + SETTLE + WINDOW_TIME) if index else 0.0


def measure_window(index):
    end = segment_start(index + 1) if index else START
    return end - WINDOW_TIME, end


def pwl(segments, control, vcm):
    """PWL text for one control: vcm except while its own segments hold it."""
    points = [(0.0, vcm)]
    for index, (name, target) in enumerate(segments[1:], start=1):
        value = target if name == control and target is not None else vcm
        begin = segment_start(index)
        points += [(begin, points[-1][1]), (begin + RAMP, value)]
    return " ".join(f"{time:.4g} {value:.5f}" for time, value in points)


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


def measure_vcm(run_dir, header, cells, loads, vdd, band=BANDS // 2):
    """(vcm, tap level): the filter's vcm on the tap level of the oscillator running in a middle band.

    The filter's tank input settles over tens of nanoseconds, longer than a band run, so vcm is
    taken from the filter's operating point at the tap level that the running tank sets.
    """
    segments = [("vp", None)]
    spice.run(deck_text(header, cells, band, loads, [], segments, vdd / 2), run_dir, "tap")
    data = np.array(spice.read_table(pathlib.Path(run_dir) / "wave.dat"))
    if data.shape[1] < 4:
        raise spice.SimulationError(f"tap wave file has {data.shape[1]} columns, expected 4")
    begin, end = measure_window(0)
    inside = (data[:, 0] >= begin) & (data[:, 0] <= end)
    tap = float(np.mean(data[inside, 3]))
    log, _ = spice.run(filter_deck_text(header, cells, tap), run_dir, "filter")
    found = re.search(r"^v\(vcm\)\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if not found:
        raise spice.SimulationError("filter run printed no v(vcm)")
    return float(found.group(1)), tap


def measure_band(band, run_dir, header, cells, loads, pairs, vdd, vosc, vcm):
    """Tuning rows (band, control, volts, Hz), stress, core power and mean tap level of one band."""
    segments = sweep_segments(vdd, vcm)
    deck = deck_text(header, cells, band, loads, pairs, segments, vcm)
    log, _ = spice.run(deck, run_dir, f"band{band}")
    data = np.array(spice.read_table(pathlib.Path(run_dir) / "wave.dat"))
    if data.shape[1] < 4:
        raise spice.SimulationError(f"band {band} wave file has {data.shape[1]} columns, expected 4")
    time, difference, tap = data[:, 0], data[:, 1], data[:, 3]
    rows = []
    for index, (name, target) in enumerate(segments):
        begin, end = measure_window(index)
        middle = (begin + end) / 2
        first = vco_measure.period(time, difference, begin, cycles_min=3, end=middle)
        second = vco_measure.period(time, difference, middle, cycles_min=3, end=end)
        if abs(first - second) > 2e-3 * second:
            raise vco_measure.MeasurementError(f"band {band} {name} step {index} still settling")
        frequency = 1 / vco_measure.period(time, difference, begin, cycles_min=7, end=end)
        voltage = vcm if target is None else target
        rows.append((band, name, voltage, frequency))
        if index == 0:
            rows.append((band, "vi", voltage, frequency))
    values = parse_log(log, len(pairs))
    power = -values["power"] * vosc
    if power <= 0:
        raise vco_measure.MeasurementError(f"band {band} has no core power")
    stress = {pair: max(abs(values[f"hi{number}"]), abs(values[f"lo{number}"])) for number, pair in enumerate(pairs)}
    return rows, stress, power, float(np.mean(tap[time >= START / 2]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Oscillator frequency over band, vp and vi")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--bands", type=int, default=BANDS)
    parser.add_argument("--temp", type=float, help="temperature of a crossing, C")
    parser.add_argument("--vdd", type=float, help="logic supply of a crossing, V")
    parser.add_argument("--vosc", type=float, help="tap supply of a crossing, V")
    parser.add_argument("--cells", type=pathlib.Path, help="folder of cell netlists in place of cells/")
    args = parser.parse_args(argv)
    corner = args.corner
    entry = corners.corner(corner)
    vdd = entry["vdd"] if args.vdd is None else args.vdd
    vosc = entry["params"]["vosc"] if args.vosc is None else args.vosc
    if args.cells:
        netlist.CELLS = args.cells.resolve()

    # build the netlist and its stress pairs
    overrides = {name: value for name, value in (("temp", args.temp), ("vdd", args.vdd), ("vosc", args.vosc))
                 if value is not None}
    label = corner + "".join(f"_{name}{value:g}" for name, value in overrides.items())
    run_dir = spice.run_folder(f"vco/{label}")
    header = spice.header(run_dir, corner, **overrides)
    loads = real_loads()
    names = ["vco_core", "coil", "lf"] + loads + (["bias"] if loads else [])
    cells = netlist.bench_netlist(names, run_dir)
    cell_text = pathlib.Path(cells).read_text()
    devices = []
    for cell in ["vco_core"] + loads:
        devices += device_nodes(cell, cell_text)
    pairs = stress_pairs(devices)
    print(f"vco bench at {label}: loads {', '.join(loads) or 'estimated'}, "
          f"{len(devices)} devices, {len(pairs)} terminal pairs", flush=True)

    # find vcm, then sweep every band about it
    vcm, tap = measure_vcm(run_dir, header, cells, loads, vdd)
    print(f"vcm {vcm:.4f} V from the filter on a tap level of {tap:.4f} V in band {BANDS // 2}", flush=True)
    table, stress, powers, taps = [], {}, [], []
    for band in range(args.bands):
        rows, band_stress, power, band_tap = measure_band(band, run_dir, header, cells, loads, pairs, vdd, vosc, vcm)
        table += rows
        powers.append(power)
        taps.append(band_tap)
        for pair, peak in band_stress.items():
            stress[pair] = max(stress.get(pair, 0.0), peak)
        centre = rows[0][3]
        print(f"band {band}: {centre / 1e9:.4f} GHz at vcm, tap {band_tap:.4f} V, {power * 1e3:.2f} mW", flush=True)

    # write the table
    with open(pathlib.Path(run_dir) / "tuning.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "control", "voltage_v", "frequency_ghz"])
        for band, control, voltage, frequency in table:
            writer.writerow([band, control, f"{voltage:.4f}", f"{frequency / 1e9:.6f}"])

    # report the figures
    low, high = vco_measure.usable_range(table, args.bands, WINDOW)
    overlap, step = vco_measure.band_overlap(table, args.bands, WINDOW, vcm)
    kp_min, _ = vco_measure.gains(table, args.bands, "vp", WINDOW, vcm)
    ki_min, _ = vco_measure.gains(table, args.bands, "vi", WINDOW, vcm)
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
        "kp_min_mhz_per_v": kp_min / 1e6, "ki_min_mhz_per_v": ki_min / 1e6,
        "kp_mhz_per_v": kp / 1e6, "ki_mhz_per_v": ki / 1e6,
        "ki_mean_mhz_per_v": vco_measure.mean_gain(table, args.bands, "vi", WINDOW) / 1e6,
        "band_step_mhz": step / 1e6, "vpeak_core_v": core, "tap_spread_mv": (max(taps) - min(taps)) * 1e3,
        "power_mw": max(powers) * 1e3, "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, vco_measure.MeasurementError, FileNotFoundError, ValueError) as error:
        print(f"vco bench failed: {error}", file=sys.stderr)
        sys.exit(1)
