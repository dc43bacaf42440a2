#!/usr/bin/env python3
"""Oscillator equation fit"""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, gmid, spice, vco_measure  # noqa: E402
from lacus import oscillator as osc  # noqa: E402

DECK = ROOT / "benches" / "fit.sp"
DATA = "fit.dat"
STOP = 20e-9
SETTLE = 10e-9
SETTLED = 0.01
FINGER_WIDTH = 3.0

# Fit grid around the built pair and coil, a factor of two in width either side
WIDTHS = (24, 34, 48, 68, 96)
INDUCTANCES = (0.8e-9, osc.COIL_HALF, 1.4e-9)

# Further widths at the built coil, for the regime border alone
LADDER = (136, 192, 272, 384)

PARAMETER = re.compile(r"^\.param\s+(\w+)\s*=\s*\S+\s*$", re.IGNORECASE | re.MULTILINE)


def deck_with(text, values):
    """The deck with each named .param line set to its value."""
    counts = dict.fromkeys(values, 0)

    def replace(match):
        name = match.group(1)
        if name not in values:
            return match.group(0)
        counts[name] += 1
        return f".param {name}={values[name]:.6g}"

    text = PARAMETER.sub(replace, text)
    wrong = [name for name, count in counts.items() if count != 1]
    if wrong:
        raise ValueError(f"the deck needs exactly one .param line for {', '.join(wrong)}")
    return text


def header_parameter(path, name):
    """Value of a plain .param in the corner header."""
    pattern = re.compile(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
    for line in pathlib.Path(path).read_text().splitlines():
        match = pattern.match(line.strip())
        if match:
            return float(match.group(1))
    raise spice.SimulationError(f"no .param {name} in {path}")


def mean_over_periods(time, signal, settle, period):
    """Mean of signal over whole periods after settle, ending at the last sample."""
    time = np.asarray(time, dtype=float)
    cycles = int((time[-1] - settle) / period)
    if cycles < 1:
        raise vco_measure.MeasurementError("less than one period after settle")
    grid = np.linspace(time[-1] - cycles * period, time[-1], cycles * 200, endpoint=False)
    return float(np.mean(np.interp(grid, time, signal)))


def measure(time, difference, node, tap_current):
    """Frequency, first-harmonic amplitude of one tank node and DC current of each device."""
    time = np.asarray(time, dtype=float)
    if time[-1] < STOP * (1 - 1e-3):
        raise vco_measure.MeasurementError(f"run ended at {time[-1] * 1e9:.2f} ns, before {STOP * 1e9:g} ns")
    period = vco_measure.period(time, difference, SETTLE)
    amplitude = vco_measure.first_harmonic(time, node, SETTLE, period)

    # compare the two halves of the window to reject a swing still growing or dying
    early = time <= (SETTLE + time[-1]) / 2
    before = vco_measure.first_harmonic(time[early], np.asarray(node)[early], SETTLE, period)
    if amplitude <= 0 or abs(before / amplitude - 1) > SETTLED:
        raise vco_measure.MeasurementError(f"amplitude moved from {before:.4f} to {amplitude:.4f} V over the window")

    current = -mean_over_periods(time, tap_current, SETTLE, period) / 2
    if current <= 0:
        raise vco_measure.MeasurementError(f"tap current {current * 1e3:.3f} mA per device is not positive")
    return {"frequency": 1 / period, "amplitude": amplitude, "current": current}


def simulate(deck, run_dir, name, width, inductance, capacitance):
    """Run the deck at one point and measure it."""
    if capacitance <= 0:
        raise ValueError(f"no tank capacitor brings {width:g} um on {inductance * 1e9:.2f} nH to 4 GHz")
    values = {"width": width, "fingers": max(1, round(width / FINGER_WIDTH)), "inductance": inductance,
              "resistance": osc.coil_series_resistance(inductance, 2 * math.pi * osc.FREQUENCY),
              "capacitance": capacitance}
    (run_dir / DATA).unlink(missing_ok=True)
    spice.run(deck_with(deck, values), run_dir, name)
    kept = (run_dir / DATA).rename(run_dir / f"{name}.dat")
    data = np.array(spice.read_table(kept))
    if data.ndim != 2 or data.shape[1] != 6:
        raise spice.SimulationError(f"{kept} has {data.shape} values, expected 6 columns")
    return measure(data[:, 0], data[:, 1], data[:, 3], data[:, 5])


def run_point(deck, run_dir, index, width, inductance, pair_per_um):
    """Measured point with the tank capacitor set for 4 GHz.

    The capacitor is set per point so the frequency stays at 4 GHz, which holds the coil's R_eq at
    its design value and leaves the pair as the only change along a width sweep. The pair's
    large-signal capacitance is not known ahead, so a trial run gives the frequency and a second
    run with the capacitor corrected is the one kept.
    """
    slope = (2 * math.pi) ** 2 * osc.parallel_inductance(inductance, osc.COIL_Q)
    capacitance = 1 / (slope * osc.FREQUENCY**2) - pair_per_um * width
    trial = simulate(deck, run_dir, f"point{index:02d}_trial", width, inductance, capacitance)
    capacitance += (1 / osc.FREQUENCY**2 - 1 / trial["frequency"] ** 2) / slope
    measured = simulate(deck, run_dir, f"point{index:02d}", width, inductance, capacitance)
    return dict(measured, width=width, inductance=inductance, capacitance=capacitance)


def equations(point, k, vt, tap, pair_per_um):
    """The analysis' amplitude and DC current at a point, with the pair's capacitance in the tank."""
    total = point["capacitance"] + pair_per_um * point["width"]
    omega = osc.free_running_omega(point["inductance"], total)
    model = osc.operating_point(point["width"] * k / osc.PAIR_LENGTH, vt, point["inductance"], tap, omega)
    return dict(model, total=total)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Refit the oscillator equations to ngspice over a pair and coil sweep")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    args = parser.parse_args(argv)
    bench.check_setup([args.corner])
    run_dir = spice.run_folder(f"fit/{args.corner}")

    # write the header the deck includes and read its tap
    header = spice.header(run_dir, args.corner)
    (run_dir / "header.spice").write_text(pathlib.Path(header).read_text())
    tap = header_parameter(header, "vosc")
    deck = DECK.read_text()

    # fit the pair device, keeping its gm/ID table in the run folder rather than build/gmid
    print(f"fit bench at {args.corner}: sweeping the pair device", flush=True)
    gmid.TABLES = run_dir
    gmid.make_table(args.corner, run_dir)
    k, vt = gmid.triode_fit(gmid.load_table(args.corner))
    pair_per_um = gmid.pair_capacitance_per_um(args.corner, tap, run_dir=run_dir)
    print(f"k_n = {k * 1e6:.1f} uA/V^2, VT = {vt:.3f} V, pair {pair_per_um * 1e15:.3f} fF/um a node, "
          f"tap {tap:.3f} V", flush=True)

    # simulate the grid and the ladder
    plan = [(width, inductance, True) for inductance in INDUCTANCES for width in WIDTHS]
    plan += [(width, osc.COIL_HALF, False) for width in LADDER]
    points = []
    for index, (width, inductance, in_grid) in enumerate(plan):
        print(f"point {index + 1}/{len(plan)}: W = {width:g} um, L = {inductance * 1e9:.2f} nH", flush=True)
        point = run_point(deck, run_dir, index, width, inductance, pair_per_um)
        point["grid"] = in_grid
        point["model"] = equations(point, k, vt, tap, pair_per_um)
        points.append(point)

    # refit K0 on the grid, weighted to hold the frequency
    grid = [point for point in points if point["grid"]]
    for point in points:
        model = point["model"]
        point["k0"] = osc.k0_from_measurement(point["frequency"], point["inductance"], model["total"],
                                              model["A0"], point["amplitude"])
    weights = [osc.k0_sensitivity(point["inductance"], point["model"]["total"], point["model"]["A0"],
                                  point["model"]["amplitude"], point["k0"]) for point in grid]
    xi, exponent = osc.fit_xi([(point["k0"], point["width"], point["inductance"], point["model"]["total"])
                               for point in grid], weights)
    for point in points:
        model = point["model"]
        model["frequency"] = osc.frequency(point["inductance"], model["total"], point["width"], model["A0"],
                                           model["amplitude"], xi, exponent)
        print(f"W = {point['width']:g} um, L = {point['inductance'] * 1e9:.2f} nH, "
              f"C = {point['capacitance'] * 1e12:.3f} pF{'' if point['grid'] else ' (ladder)'}: "
              f"f {point['frequency'] / 1e9:.4f} GHz (equations {model['frequency'] / 1e9:.4f}), "
              f"amplitude {point['amplitude']:.4f} V ({model['amplitude']:.4f}), "
              f"current {point['current'] * 1e3:.3f} mA ({model['a0'] * 1e3:.3f}), K0 {point['k0']:.4f} V",
              flush=True)

    # read the border from the amplitude against width on the built coil
    coil = sorted((point for point in points if point["inductance"] == osc.COIL_HALF), key=lambda p: p["width"])
    widths, amplitudes = [point["width"] for point in coil], [point["amplitude"] for point in coil]
    for middle, ratio in zip(*osc.part_ratios(widths, amplitudes)):
        print(f"second part of B1 over the first near {middle:.1f} um: {ratio:.3f}", flush=True)
    border = osc.measured_border(widths, amplitudes)
    x, _ = osc.border_point(vt, osc.COIL_HALF, tap)
    border_equations = x * osc.PAIR_LENGTH / k
    print(f"regime border on the {osc.COIL_HALF * 1e9:.2f} nH coil: {border:.1f} um in ngspice, "
          f"{border_equations:.1f} um by the equations, built pair {osc.PAIR_WIDTH:g} um", flush=True)

    # print the figures
    ladder = [point for point in points if not point["grid"]]
    figures = {
        "amplitude_error_pct": osc.worst_error((p["model"]["amplitude"], p["amplitude"]) for p in grid),
        "frequency_error_pct": osc.worst_error((p["model"]["frequency"], p["frequency"]) for p in grid),
        "current_error_pct": osc.worst_error((p["model"]["a0"], p["current"]) for p in grid),
        "ladder_amplitude_error_pct": osc.worst_error((p["model"]["amplitude"], p["amplitude"]) for p in ladder),
        "ladder_frequency_error_pct": osc.worst_error((p["model"]["frequency"], p["frequency"]) for p in ladder),
        "xi": xi,
        "k0_exponent": exponent,
        "border_width_um": border,
        "border_width_equations_um": border_equations,
        "cpu_minutes": spice.cpu_minutes(),
    }
    bench.report(figures)
    return 0


if __name__ == "__main__":
    errors = (spice.SimulationError, vco_measure.MeasurementError, FileNotFoundError, KeyError, ValueError)
    sys.exit(bench.exit_code(main, "fit", errors))
