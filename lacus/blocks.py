"""Block parameters from ngspice"""
import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import re
import threading

import numpy as np

from lacus import corners, model, model_blocks, netlist, spice, vco_measure

DECKS = corners.ROOT / "benches"
TEMPERATURES = (-40.0, 27.0, 125.0)
BANDS = 8
CODES = 16
VP_OFFSETS = (0.2, -0.2)
VI_STEP = 0.1
VI_BELOW = (0.05, 0.25)
VI_ABOVE = (0.1,)
VI_SLOTS = 10
VI_CLEARANCE = 0.02
TIMING = {"tstart": 8e-9, "tramp": 0.3e-9, "tseg": 3.6e-9}
TUNING_TIMING = {"tstart": 6e-9, "tramp": 0.3e-9, "tseg": 2.8e-9}
WINDOW = 2.4e-9
SEGMENT_WINDOW = 2.2e-9
PILOT_BAND = 3
PILOT_GUESS = 1.2
PILOTS = 2
TARGET_RANGE = (3.90e9, 4.10e9)
END_BANDS = (0, BANDS - 1)
SPAN_MARGIN = 1.1
SEARCH_COUNTS = 2
NODE_TIMING = {"tstep_p": 5e-9, "tstep_i": 12e-9, "twindow": 19e-9, "points": 25}
NODE_STEP = {"vp": 6e-6, "vi": 10e-6}
PULSE_SKEWS = (100e-12, 200e-12, 340e-12, -100e-12, -200e-12, -340e-12)
PULSE_RANGE = (0.5, 2.0)
STEP_SPAN = 2.5e-9
SMOOTHING = 0.5e-9
SETTLED = 2e-3
TRIPS = ("vi_low", "vi_low_release", "vi_high_release", "vi_high")
LOGIC_MARGIN = 0.1
TRIP_BAND = 5e-3
TRIP_RESOLUTION = 0.5e-3
TRIP_RATE = 1.5
TRIP_EDGES = {("low", True): ("vi_low", -1), ("low", False): ("vi_low_release", 1),
              ("high", True): ("vi_high", 1), ("high", False): ("vi_high_release", -1)}
PUMP_CELLS = ["bias", "opamp", "cp", "pfd"]
FILTER_CELLS = ["lf", "viwin", "bias"]
TUNING_CELLS = ["vco_core", "coil", "cml_div2", "outbuf", "bias", "lf"]
BLOCK_CELLS = sorted(set(PUMP_CELLS + FILTER_CELLS + TUNING_CELLS))
PARAMETER = re.compile(r"^\.param\s+(.*)$", re.IGNORECASE)
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


LOG_LOCK = threading.Lock()


class MeasurementError(ValueError):
    pass


def say(log, text):
    """Log one line; runs of several temperatures log from their own threads."""
    with LOG_LOCK:
        log(text, flush=True)


# deck templates

def deck_text(name, header, cells, values=None):
    """A deck of benches/ with its includes and the given .param values filled in.

    header.spice and cells.spice become the given paths, and any other bare include names a
    parent in cells/. A value for a parameter that the deck does not declare fails.
    """
    path = DECKS / f"{name}.sp"
    if not path.exists():
        raise FileNotFoundError(f"deck {path} not found")
    values = dict(values or {})
    unused = set(values)
    lines = []
    for line in path.read_text().splitlines():
        include = INCLUDE.match(line)
        parameter = PARAMETER.match(line)
        if include:
            target = include.group(1)
            if target == "header.spice":
                line = f".include {header}"
            elif target == "cells.spice":
                line = f".include {cells}"
            else:
                line = f".include {netlist.parent(pathlib.Path(target).stem)}"
        elif parameter:
            pairs = []
            for key, value in ASSIGNMENT.findall(parameter.group(1)):
                if key in values:
                    value = f"{values[key]:.6g}"
                    unused.discard(key)
                pairs.append(f"{key}={value}")
            line = ".param " + " ".join(pairs)
        lines.append(line)
    if unused:
        raise MeasurementError(f"deck {name} has no parameter {sorted(unused)}")
    return "\n".join(lines) + "\n"


# readers

def _finite(*arrays):
    converted = [np.asarray(array, dtype=float) for array in arrays]
    shape = converted[0].shape
    if any(array.shape != shape or array.ndim != 1 for array in converted):
        raise MeasurementError("inputs must be 1-D arrays of equal length")
    if not all(np.all(np.isfinite(array)) for array in converted):
        raise MeasurementError("input holds a value that is not finite")
    return converted


def resistance(volts, amps, linearity=0.01):
    """Resistance from an I-V sweep, as the inverse slope of a straight-line fit."""
    volts, amps = _finite(volts, amps)
    if volts.size < 3:
        raise MeasurementError("a resistance needs at least three sweep points")
    slope, offset = np.polyfit(volts, amps, 1)
    if slope <= 0:
        raise MeasurementError("current does not rise with voltage")
    misfit = np.max(np.abs(amps - (slope * volts + offset)))
    if misfit > linearity * slope * np.ptp(volts):
        raise MeasurementError("sweep is not linear enough for one resistance")
    return float(1 / slope)


def capacitance(frequency, susceptance, linearity=0.02):
    """Capacitance from the imaginary part of an admittance, fitted as 2 pi f C through zero."""
    frequency, susceptance = _finite(frequency, susceptance)
    if frequency.size < 2 or np.any(frequency <= 0):
        raise MeasurementError("a capacitance needs at least two positive frequencies")
    omega = 2 * math.pi * frequency
    value = float(np.dot(omega, susceptance) / np.dot(omega, omega))
    if value <= 0:
        raise MeasurementError("admittance is not capacitive")
    if np.max(np.abs(susceptance / (omega * value) - 1)) > linearity:
        raise MeasurementError("susceptance does not follow one capacitance")
    return value


def segment_frequency(time, wave, end, window=WINDOW, settled=SETTLED):
    """Oscillation frequency over the window ending at end; fails if the two halves differ."""
    begin, middle = end - window, end - window / 2
    try:
        first = vco_measure.period(time, wave, begin, cycles_min=2, end=middle)
        second = vco_measure.period(time, wave, middle, cycles_min=2, end=end)
        whole = vco_measure.period(time, wave, begin, cycles_min=6, end=end)
    except vco_measure.MeasurementError as error:
        raise MeasurementError(str(error)) from error
    if abs(first - second) > settled * whole:
        raise MeasurementError(f"frequency still moving at {end * 1e9:.2f} ns")
    return 1 / whole


def echoed(log, prefix, count):
    """Values prefix_0 .. prefix_{count-1} printed by a deck; a missing one fails."""
    found = spice.figures(log)
    names = [f"{prefix}_{index}" for index in range(count)]
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"log lacks {missing[:3]}")
    values = [found[name] for name in names]
    if not all(math.isfinite(value) for value in values):
        raise MeasurementError(f"{prefix} holds a value that is not finite")
    return values


def sweep_table(path, columns):
    """x and the given number of y columns of a wrdata file."""
    rows = np.asarray(spice.read_table(path), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 * columns:
        raise MeasurementError(f"{path} has {rows.shape} values, expected {2 * columns} columns")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    return rows[:, 0], [rows[:, 2 * index + 1] for index in range(columns)]


def vi_grid(vcm, vi_search, window):
    """vi points of a band sweep, rising: both exit trips, equal steps of at most VI_STEP from the
    bottom trip up to vcm, the search level, and VI_BELOW and VI_ABOVE beyond the trips.

    The integral varactor's knee lies just below the bottom trip, so the point VI_BELOW[0] under
    it and the steps above it hold the curve's slope at the trip, and the deeper point keeps the
    continuation below the window flat.
    """
    values = [vcm, vi_search, *window]
    if len(window) != 2 or not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value)
                                   for value in values):
        raise MeasurementError(f"vi grid needs finite vcm, search level and two trips, not {values}")
    low, high = window
    if not low < vcm < high or not low < vi_search < high:
        raise MeasurementError(f"vcm {vcm:g} V and the search level {vi_search:g} V must lie inside "
                               f"the window {low:g} to {high:g} V")
    steps = math.ceil((vcm - low) / VI_STEP - 1e-9)
    points = [low + (vcm - low) * index / steps for index in range(steps)] + [vcm, vi_search, high]
    points += [low - offset for offset in VI_BELOW] + [high + offset for offset in VI_ABOVE]
    points = sorted(float(point) for point in points)
    if min(second - first for first, second in zip(points, points[1:])) <= VI_CLEARANCE:
        raise MeasurementError(f"vi points closer than {VI_CLEARANCE:g} V: " + ", ".join(f"{p:.4f}" for p in points))
    return points


# measurements

def tank_level(time, level, end, window=WINDOW):
    """Mean of a waveform over the window ending at end, by the trapezoid rule."""
    time, level = _finite(time, level)
    inside = (time >= end - window) & (time <= end)
    if np.count_nonzero(inside) < 10:
        raise MeasurementError(f"fewer than ten samples in the window ending at {end * 1e9:.2f} ns")
    span = time[inside]
    return float(np.trapezoid(level[inside], span) / (span[-1] - span[0]))


def vcm_at(table, tank):
    """vcm of the filter at a tank level, from its sweep against the tank level."""
    tank_points, vcm_points = _finite(*table)
    if tank_points.size < 2 or not np.all(np.diff(tank_points) > 0):
        raise MeasurementError("vcm table needs two or more rising tank levels")
    if not tank_points[0] <= tank <= tank_points[-1]:
        raise MeasurementError(f"tank level {tank:.3f} V lies outside the vcm table")
    return float(np.interp(tank, tank_points, vcm_points))


def smoothed(time, values, width, grid_step):
    """Values on a uniform grid, with two passes of a box filter of the given width.

    Two passes leave well under 1% of a ripple whose period is a few times shorter than width.
    """
    time, values = _finite(time, values)
    grid = np.arange(time[0], time[-1], grid_step)
    uniform = np.interp(grid, time, values)
    taps = max(1, int(round(width / grid_step)))
    kernel = np.ones(taps) / taps
    filtered = np.convolve(np.convolve(uniform, kernel, mode="same"), kernel, mode="same")
    return grid, uniform, filtered


def step_capacitance(time, difference, amps, step_time, span=STEP_SPAN, width=SMOOTHING, grid_step=2e-12):
    """Capacitance of a node from the jump in its slope where a current step starts.

    The slope is taken just before and just after the step from quadratic fits of the smoothed
    waveform, each extrapolated to the step. Any resistive or leakage current is continuous at the
    step, so the jump in slope is the step current over the node capacitance.
    """
    time, difference = _finite(time, difference)
    guard = width + 2 * grid_step
    if amps == 0:
        raise MeasurementError("the step current must be nonzero")
    if not (time[0] <= step_time - guard - span - width and step_time + guard + span + width <= time[-1]):
        raise MeasurementError("the record must hold the fit spans on both sides of the step")
    grid, _, filtered = smoothed(time, difference, width, grid_step)
    slopes = []
    for begin, end in ((step_time - guard - span, step_time - guard), (step_time + guard, step_time + guard + span)):
        inside = (grid >= begin) & (grid <= end)
        coefficients = np.polyfit(grid[inside] - step_time, filtered[inside], 2)
        slopes.append(coefficients[1])
    jump = slopes[1] - slopes[0]
    if jump * amps <= 0:
        raise MeasurementError("the node does not charge in the direction of the step current")
    return float(amps / jump)


def window_trips(found):
    """The monitor's four trips, failing unless they rise in window order."""
    missing = [name for name in TRIPS if name not in found]
    if missing:
        raise MeasurementError(f"filter run gave no {missing}")
    trips = [found[name] for name in TRIPS]
    if not all(math.isfinite(value) for value in trips):
        raise MeasurementError("a window trip is not finite")
    if not all(first < second for first, second in zip(trips, trips[1:])):
        raise MeasurementError("window trips out of order: " + ", ".join(f"{n} {v:.4f}" for n, v in zip(TRIPS, trips)))
    return dict(zip(TRIPS, trips))


def window_record(path):
    """Time, vi and both monitor outputs of a filter_window.txt record."""
    try:
        rows = np.asarray(spice.read_table(path), dtype=float)
    except (OSError, ValueError, spice.SimulationError) as error:
        raise MeasurementError(f"window record {path} is unreadable: {error}") from error
    if rows.ndim != 2 or rows.shape[1] != 6 or rows.shape[0] < 10:
        raise MeasurementError(f"{path} does not hold vi and both outputs")
    time, vi, low, high = _finite(rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5])
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} has a time that does not rise")
    return time, vi, low, high


def ramp_legs(vi):
    """(first, last, direction) sample indices of each leg of the ramp on which vi moves one way."""
    steps = np.diff(vi)
    moving = np.flatnonzero(steps != 0)
    if moving.size == 0:
        raise MeasurementError("vi does not move along the record")
    directions = np.sign(steps[moving])
    turns = moving[1:][directions[1:] != directions[:-1]]
    bounds = [0, *turns.tolist(), vi.size - 1]
    return [(first, last, int(np.sign(vi[last] - vi[first]))) for first, last in zip(bounds, bounds[1:])]


def last_crossing(time, vi, output, level, first, last, rising):
    """vi, its sample spacing and its rate at the output's last crossing of level within a leg."""
    above = output[first:last + 1] > level
    entering = above[1:] & ~above[:-1] if rising else above[:-1] & ~above[1:]
    index = first + int(np.flatnonzero(entering)[-1])
    share = (level - output[index]) / (output[index + 1] - output[index])
    spacing = abs(vi[index + 1] - vi[index])
    return vi[index] + share * (vi[index + 1] - vi[index]), spacing, spacing / (time[index + 1] - time[index])


def record_trips(time, vi, outputs, supply, rate):
    """The four trips of a ramp record, each where its output last crosses mid-supply on its leg.

    outputs maps "low" and "high" to the monitor's outputs. A leg holds a trip when the output ends
    it at the other level from the one it started at. A glitch at the trip, an output that rises,
    drops and rises again, leaves earlier crossings that are passed over. Each comparator must exit
    before it releases, and each trip must lie on the slow ramp (rate, in V/s) between samples at
    most TRIP_RESOLUTION apart.
    """
    time, vi = _finite(time, vi)
    if not (supply > 0 and rate > 0):
        raise MeasurementError("supply and ramp rate must be positive")
    legs = ramp_legs(vi)
    found, leg_of = {}, {}
    for label in ("low", "high"):
        (output,) = _finite(outputs[label])
        if output.shape != vi.shape:
            raise MeasurementError(f"{label} output does not match vi")
        for number, (first, last, direction) in enumerate(legs):
            after = bool(output[last] > supply / 2)
            if after == bool(output[first] > supply / 2):
                continue
            name, wanted = TRIP_EDGES[(label, after)]
            if direction != wanted:
                raise MeasurementError(f"{name} found on a leg where vi {'falls' if direction < 0 else 'rises'}")
            if name in found:
                raise MeasurementError(f"{name} found on two legs")
            value, spacing, slope = last_crossing(time, vi, output, supply / 2, first, last, after)
            if spacing > TRIP_RESOLUTION:
                raise MeasurementError(f"{name} at {value:.4f} V lies between samples {1e3 * spacing:.2f} mV apart")
            if slope > TRIP_RATE * rate:
                raise MeasurementError(f"{name} at {value:.4f} V lies on a ramp {slope / rate:.1f} times the slow rate")
            found[name], leg_of[name] = value, number
    missing = [name for name in TRIPS if name not in found]
    if missing:
        raise MeasurementError(f"window record holds no crossing for {missing}")
    for exit_name, release_name in (("vi_low", "vi_low_release"), ("vi_high", "vi_high_release")):
        if leg_of[release_name] <= leg_of[exit_name]:
            raise MeasurementError(f"{release_name} comes before {exit_name}, so the ramp did not start inside the window")
    return found


def exited_levels(vi, exit_trip, release_trip, below):
    """Level of an ideal comparator with hysteresis along vi, True while vi is out of the window.

    below is True for the bottom comparator. The comparator starts inside unless vi starts beyond
    its exit.
    """
    if not below:
        vi, exit_trip, release_trip = -np.asarray(vi), -exit_trip, -release_trip
    levels = np.zeros(len(vi), dtype=bool)
    state = False
    for index, value in enumerate(vi):
        state = value < exit_trip or (state and value < release_trip)
        levels[index] = state
    return levels


def logic_levels(vi, output, supply, expected, trips):
    """Check that a monitor output is a clean logic level along the vi ramp.

    expected gives the level (True for high) at every sample. Every sample must lie within
    LOGIC_MARGIN of supply of its rail, except those within TRIP_BAND of one of the output's trips,
    where the output is switching.
    """
    vi, output = _finite(vi, output)
    expected = np.asarray(expected, dtype=bool)
    if expected.shape != output.shape or output.size < 10:
        raise MeasurementError("window record is too short or does not match its levels")
    if not np.any(expected) or np.all(expected):
        raise MeasurementError("output never switches along the ramp")
    wrong = np.where(expected, output < (1 - LOGIC_MARGIN) * supply, output > LOGIC_MARGIN * supply)
    switching = np.any([np.abs(vi - trip) < TRIP_BAND for trip in trips], axis=0)
    bad = wrong & ~switching
    if np.any(bad):
        raise MeasurementError(f"output at {output[np.argmax(bad)]:.3f} V, off its rail, at vi {vi[np.argmax(bad)]:.3f} V")


def check_window(path, trips, supply):
    """Both outputs along the ramp of vi, against comparators with the trips' hysteresis."""
    _, vi, low, high = window_record(path)
    expect_low = exited_levels(vi, trips["vi_low"], trips["vi_low_release"], below=True)
    expect_high = exited_levels(vi, trips["vi_high"], trips["vi_high_release"], below=False)
    logic_levels(vi, low, supply, expect_low, (trips["vi_low"], trips["vi_low_release"]))
    logic_levels(vi, high, supply, expect_high, (trips["vi_high"], trips["vi_high_release"]))


def filter_trips(run_dir, found):
    """The window's trips from a filter run's record, checked against both outputs along the ramp."""
    for name in ("supply", "ramp_rate"):
        if name not in found:
            raise MeasurementError(f"filter run printed no {name}")
    path = pathlib.Path(run_dir) / "filter_window.txt"
    time, vi, low, high = window_record(path)
    trips = window_trips(record_trips(time, vi, {"low": low, "high": high}, found["supply"], found["ramp_rate"]))
    check_window(path, trips, found["supply"])
    return trips


def measure_filter(run_dir, header, cells, tank):
    """Filter values at a tank level, the vcm table against the tank level and the filtered tank level.

    Cp and Ci here are the filter's own capacitors, measured with vcm held. The window's trips are
    read along a slow ramp of vi with the monitor on the free filter's vcm.
    """
    log, _ = spice.run(deck_text("model_filter", header, cells, {"vct": tank}), run_dir, "filter")
    found = spice.figures(log)
    for name in ("vcm", "ctf", "supply", "vi_search"):
        if name not in found:
            raise MeasurementError(f"filter run printed no {name}")
    trips = filter_trips(run_dir, found)
    tank_points, (vcm_points,) = sweep_table(pathlib.Path(run_dir) / "filter_vcm.txt", 1)
    volts, (current,) = sweep_table(pathlib.Path(run_dir) / "filter_dc.txt", 1)
    frequency, (_, cp_imag, _, ci_imag) = sweep_table(pathlib.Path(run_dir) / "filter_ac.txt", 4)
    values = {"vcm": found["vcm"], "rp": resistance(volts, current), "cp": capacitance(frequency, cp_imag),
              "ci": capacitance(frequency, ci_imag), "vi_search": found["vi_search"], **trips}
    return values, (tank_points, vcm_points), found["ctf"]


def measure_node(run_dir, header, cells, filtered_tank, mid_code):
    """Whole capacitance of the vp and vi nodes, with the oscillator running and the pumps idle."""
    values = {"band": PILOT_BAND, "ctf": filtered_tank, "mid": mid_code, "ivp": NODE_STEP["vp"],
              "ivi": NODE_STEP["vi"], "tstart": TIMING["tstart"], **NODE_TIMING}
    spice.run(deck_text("model_node", header, cells, values), run_dir, "node")
    rows = np.asarray(spice.read_table(pathlib.Path(run_dir) / "node.txt"), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6:
        raise MeasurementError("node run did not write vp, vi and vcm")
    time = rows[:, 0]
    start = TIMING["tstart"]
    return {"cp": step_capacitance(time, rows[:, 1], NODE_STEP["vp"], start + NODE_TIMING["tstep_p"]),
            "ci": step_capacitance(time, rows[:, 3], NODE_STEP["vi"], start + NODE_TIMING["tstep_i"])}


def pulse_gain(found, path, up, dn, skews=PULSE_SKEWS):
    """Mean over the skews of the charge a cycle over the DC current times the skew.

    A positive skew puts the divider ahead, so the pump sources its up current, and a negative
    one sinks its dn current.
    """
    ratios = []
    for index, skew in enumerate(skews):
        key = f"charge_{path}_{index}"
        if key not in found:
            raise MeasurementError(f"pulse run printed no {key}")
        ratios.append(found[key] / ((up if skew > 0 else dn) * skew))
    if not all(PULSE_RANGE[0] < ratio < PULSE_RANGE[1] for ratio in ratios):
        raise MeasurementError(f"pulse ratios of pump {path} out of range: {[round(r, 3) for r in ratios]}")
    return float(np.mean(ratios))


def measure_pulse_gains(run_dir, header, cells, vcm, mid_code):
    """Charge of each pump through the transistor pfd, read against the pumps' DC currents later."""
    bits = {f"t{bit}": (mid_code >> bit) & 1 for bit in range(4)}
    log, _ = spice.run(deck_text("pulse_gain", header, cells, {"vp": vcm, "vi": vcm, **bits}), run_dir, "pulse")
    return spice.figures(log)


def pump_tables(log, volts, down, net):
    """Pump currents from the pump run: up is the net current with both paths on plus dn alone."""
    result = {}
    for pump in ("ip", "ii"):
        codes_down = echoed(log, f"{pump}_dn", CODES)
        codes_net = echoed(log, f"{pump}_net", CODES)
        result[f"{pump}_up"] = [first + second for first, second in zip(codes_net, codes_down)]
        result[f"{pump}_dn"] = codes_down
    for index, pump in enumerate(("ip", "ii")):
        result[f"{pump}_up_v"] = (np.asarray(net[index]) + np.asarray(down[index])).tolist()
        result[f"{pump}_dn_v"] = np.asarray(down[index], dtype=float).tolist()
    result["iv_volts"] = np.asarray(volts, dtype=float).tolist()
    found = spice.figures(log)
    for name in ("force_up", "force_dn"):
        if name not in found:
            raise MeasurementError(f"pump run printed no {name}")
        result[name] = found[name]
    for name, values in result.items():
        if name != "iv_volts" and np.any(np.asarray(values) <= 0):
            raise MeasurementError(f"{name} holds a current at or below zero")
    return result


def measure_pumps(run_dir, header, cells, vcm, mid_code):
    """Currents of both pumps at every code at vcm, across the output at mid_code, and the forcing."""
    values = {"vout": vcm, "mid": mid_code}
    log, _ = spice.run(deck_text("model_pump", header, cells, values), run_dir, "pump")
    volts, down = sweep_table(pathlib.Path(run_dir) / "pump_dn.txt", 2)
    volts_net, net = sweep_table(pathlib.Path(run_dir) / "pump_net.txt", 2)
    if volts.shape != volts_net.shape or np.any(np.abs(volts - volts_net) > 1e-9):
        raise MeasurementError("pump sweeps disagree on their output voltages")
    return pump_tables(log, volts, down, net)


def band_values(vcm, vi_search, grid=()):
    """Deck parameters of one band run: the count point, the vp steps about vcm, the vi points from
    the top and the segments they take, with the vi points in the order they are run.

    The start-up holds the search level, so that point of the grid needs no segment of its own.
    Without a grid the run ends after the start-up. Slots left over repeat the last point.
    """
    values = {"vcm": vcm, "vi_search": vi_search, "vp_high": vcm + VP_OFFSETS[0], "vp_low": vcm + VP_OFFSETS[1]}
    descending = [volts for volts in sorted(grid, reverse=True) if volts != vi_search]
    if len(descending) > VI_SLOTS:
        raise MeasurementError(f"{len(descending)} vi points exceed the tuning deck's {VI_SLOTS} slots")
    if descending:
        padded = descending + descending[-1:] * (VI_SLOTS - len(descending))
        values.update({f"vi{index + 1}": volts for index, volts in enumerate(padded)})
    values["segments"] = len(VP_OFFSETS) + len(descending) if descending else 0
    return values, descending


def segment_ends(segments):
    """End time of the tuning deck's start-up and of each of the segments after it."""
    start, step = TUNING_TIMING["tstart"], TUNING_TIMING["tseg"]
    return [start + index * step for index in range(segments + 1)]


def read_band(path, vcm, vi_search, descending=None):
    """Curves of one band run from its wrdata file, or None for a count run (descending None), with
    the frequency and mean tank level at the count point."""
    rows = np.asarray(spice.read_table(path), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise MeasurementError(f"{path} does not hold the wave and the tank level")
    time, wave, tank = rows[:, 0], rows[:, 1], rows[:, 3]
    start = TUNING_TIMING["tstart"]
    level = tank_level(time, tank, start)
    count = segment_frequency(time, wave, start)
    curves = None if descending is None else read_band_wave(time, wave, vcm, vi_search, count, descending)
    return curves, count, level


def read_band_wave(time, wave, vcm, vi_search, count, descending):
    """(vp points, f_vp, vi points, f_vi) of one band run, each sorted by voltage.

    vp is stepped with vi at vcm, and the vi point at vcm gives the vp curve its centre. count, the
    start-up's frequency, is the vi point at the search level.
    """
    ends = segment_ends(len(VP_OFFSETS) + len(descending))[1:]
    frequencies = [segment_frequency(time, wave, end, window=SEGMENT_WINDOW) for end in ends]
    stepped = list(zip(descending, frequencies[len(VP_OFFSETS):]))
    centres = [f for volts, f in stepped if abs(volts - vcm) < 1e-9]
    if len(centres) != 1:
        raise MeasurementError(f"the vi points hold {len(centres)} points at vcm {vcm:g} V, not one")
    vp = sorted([(vcm + offset, f) for offset, f in zip(VP_OFFSETS, frequencies)] + [(vcm, centres[0])])
    vi = sorted(stepped + [(vi_search, count)])
    return [v for v, _ in vp], [f for _, f in vp], [v for v, _ in vi], [f for _, f in vi]


def count_point(run_name, header, cells, vcm, vi_search, band, folder=None):
    """Frequency and mean tank level of one band at the count point, vp at vcm and vi at the search level.

    The run is the tuning deck stopped after its start-up, so its figures are those of the full
    deck's first segment.
    """
    values, _ = band_values(vcm, vi_search)
    band_dir = spice.run_folder(f"{run_name}/{folder or f'count{band}'}")
    text = deck_text("model_tuning", header, cells, dict(values, band=band, **TUNING_TIMING))
    spice.run(text, band_dir, "tuning")
    _, count, level = read_band(band_dir / "tuning.txt", vcm, vi_search)
    return count, level


def pilot_tank_level(run_name, header, cells, vcm):
    """Mean tank level of the pilot band at start-up, with vp and vi at vcm."""
    return count_point(run_name, header, cells, vcm, vcm, PILOT_BAND, folder="pilot")[1]


def sweep_band(run_name, header, cells, vcm, vi_search, grid, band):
    """Curves (vp points, f_vp, vi points, f_vi) of one band over every control point on the vi
    grid, with its frequency and tank level at the count point."""
    values, descending = band_values(vcm, vi_search, grid)
    band_dir = spice.run_folder(f"{run_name}/band{band}")
    spice.run(deck_text("model_tuning", header, cells, dict(values, band=band, **TUNING_TIMING)), band_dir, "tuning")
    return read_band(band_dir / "tuning.txt", vcm, vi_search, descending)


def band_names(bands):
    bands = sorted(bands)
    return ("band " if len(bands) == 1 else "bands ") + ", ".join(map(str, bands))


def falls_with_band(counts):
    return all(first > second for first, second in zip(counts, counts[1:]))


def count_resolution(consts=None):
    """Oscillator frequency of one count of the band search at the top of the target range."""
    consts = model.constants() if consts is None else consts
    return 4 * TARGET_RANGE[1] / model.DIVIDE / consts["SEARCH_WINDOW"]


def pickable_bands(counts, resolution, target_range=TARGET_RANGE, search_counts=SEARCH_COUNTS):
    """Bands that the band search can end in for a target in the range, from the count points.

    The search keeps the nearer band of the bracket, so it ends in a band whose count point lies
    within half a band step of the target, widened by search_counts counts for the quantising of
    the counts it compares. It ends in band 7 whenever band 7 is still above the target, and in
    band 0 whenever band 0 is below it. Count points that do not fall with the band make every
    band pickable.
    """
    counts = list(counts)
    if len(counts) != BANDS or not all(math.isfinite(f) and f > 0 for f in counts):
        raise MeasurementError(f"count points must be {BANDS} positive frequencies")
    if not falls_with_band(counts):
        return set(range(BANDS))
    low, high = target_range
    widening = max(first - second for first, second in zip(counts, counts[1:])) / 2 + search_counts * resolution
    bands = {band for band, f in enumerate(counts) if low - widening <= f <= high + widening}
    if counts[-1] >= low - search_counts * resolution:
        bands.add(BANDS - 1)
    if counts[0] <= high + search_counts * resolution:
        bands.add(0)
    return bands


def window_spans(vi, f_vi, vcm, window):
    """How far a band's frequency rises from vi = vcm (the count point passed in its place) to the
    window's bottom trip and falls to its top trip, with vp at vcm, on the monotone cubic in 1/f^2
    that the model reads."""
    curve = model_blocks.Curve(vi, [1 / f**2 for f in f_vi])
    centre = curve.value(vcm)**-0.5
    return curve.value(window[0])**-0.5 - centre, centre - curve.value(window[1])**-0.5


def span_scaling_error(counts, spans):
    """Largest departure of a swept band's spans from those of the swept band below it scaled by
    the cube of their count points' ratio, as a fraction."""
    worst = 0.0
    for band in sorted(spans):
        if band + 1 in spans:
            scale = (counts[band + 1] / counts[band])**3
            for own, next_one in zip(spans[band], spans[band + 1]):
                worst = max(worst, abs(next_one / (own * scale) - 1))
    return worst


def reaching_bands(counts, spans, target_range=TARGET_RANGE, margin=SPAN_MARGIN):
    """Bands without spans whose frequency over the window could touch the target range.

    Such a band takes the spans of the swept band nearest to it in frequency, scaled by the cube of
    the ratio of their count points (one varactor's df/dv on an LC tank goes with f^3) and by
    margin. spans maps each swept band to its (rise, fall).
    """
    if not spans:
        raise MeasurementError("the reach of the bands needs one or more swept bands")
    low, high = target_range
    bands = set()
    for band, f in enumerate(counts):
        if band in spans:
            continue
        nearest = min(spans, key=lambda swept: abs(counts[swept] - f))
        scale = margin * (f / counts[nearest])**3
        rise, fall = (scale * value for value in spans[nearest])
        if f + rise >= low and f - fall <= high:
            bands.add(band)
    return bands


def predicted_counts(counts):
    """Count point of every band, measured where given and elsewhere linear in 1/f^2 between the
    nearest measured bands, as a binary-weighted bank adds capacitance in equal steps."""
    known = sorted(counts)
    if len(known) < 2 or known[0] != 0 or known[-1] != BANDS - 1:
        raise MeasurementError("a prediction of the count points needs bands 0 and 7 measured")
    inverse = np.interp(range(BANDS), known, [counts[band]**-2 for band in known])
    return [counts[band] if band in counts else float(value)**-0.5 for band, value in enumerate(inverse)]


class BandSweeps:
    """Tuning runs of one corner and temperature: count points and full sweeps, band by band.

    Every band is swept on the same vi grid, built from vcm, the search level and the window.
    """

    def __init__(self, run_name, header, cells, vcm, vi_search, window, jobs=2, log=print, label=""):
        self.run_name, self.header, self.cells = run_name, header, cells
        self.vcm, self.vi_search, self.window = vcm, vi_search, window
        self.jobs, self.log, self.label = jobs, log, label
        self.grid = vi_grid(vcm, vi_search, window)
        self.counts, self.levels, self.curves = {}, {}, {}

    def run(self, full=(), counted=()):
        """Sweep the bands in full and run the count point of the bands in counted, side by side."""
        jobs = [(band, True) for band in sorted(full)] + [(band, False) for band in sorted(counted)]
        if not jobs:
            return
        parts = [f"{band_names(full)} over every control point" if full else "",
                 f"{band_names(counted)} at the count point" if counted else ""]
        say(self.log, f"blocks {self.label}: " + "; ".join(part for part in parts if part))
        arguments = (self.run_name, self.header, self.cells, self.vcm, self.vi_search)
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            tasks = [(band, whole, pool.submit(sweep_band, *arguments, self.grid, band) if whole else
                      pool.submit(count_point, *arguments, band)) for band, whole in jobs]
            for band, whole, task in tasks:
                if whole:
                    self.curves[band], count, level = task.result()
                    self.counts.setdefault(band, count)
                else:
                    self.counts[band], level = task.result()
                self.levels.setdefault(band, level)

    def estimated_counts(self):
        return predicted_counts(self.counts)

    def spans(self):
        """Rise and fall of each swept band from its count point to the window's trips."""
        return {band: window_spans(curve[2], curve[3], self.vi_search, self.window)
                for band, curve in self.curves.items()}

    def wanted(self, picked):
        """Bands to sweep in full: those picked anywhere, and those whose frequency over the window
        could touch the target range here. Every band while the count points do not fall with the
        band or the spans of the swept bands stray from their f^3 scaling by more than its margin."""
        counts = self.estimated_counts()
        if not falls_with_band(counts):
            return set(range(BANDS))
        spans = self.spans()
        if not spans:
            return set(picked)
        if span_scaling_error(counts, spans) > SPAN_MARGIN - 1:
            return set(range(BANDS))
        return set(picked) | reaching_bands(counts, spans)

    def tables(self):
        """Fields of the Blocks: the vp and vi points, each band's curves or None, and f_count (vp at
        vcm, vi at the search level) when a band is not swept; and the tank level of every band."""
        if sorted(self.counts) != list(range(BANDS)):
            raise MeasurementError(f"count points missing for bands {sorted(set(range(BANDS)) - set(self.counts))}")
        if not self.curves:
            raise MeasurementError(f"no band swept in full at {self.label}")
        first = self.curves[min(self.curves)]
        if any(curve[0] != first[0] or curve[2] != first[2] for curve in self.curves.values()):
            raise MeasurementError(f"swept bands differ in their control points at {self.label}")
        fields = {"tune_vp": first[0], "tune_vi": first[2],
                  "f_vp": [self.curves[band][1] if band in self.curves else None for band in range(BANDS)],
                  "f_vi": [self.curves[band][3] if band in self.curves else None for band in range(BANDS)],
                  "f_count": None if len(self.curves) == BANDS else [self.counts[band] for band in range(BANDS)]}
        return fields, [self.levels[band] for band in range(BANDS)]


def sweep_bands(sets, keep=(), every_band=False, log=print, neighbours=False):
    """Run the tuning deck for one or more BandSweeps, each at its own temperature.

    Bands 0 and 7 are counted first and the other count points predicted from them. Every band that
    the search can end in at any of the temperatures, every band in keep, and every band whose
    frequency over the window could touch the target range at a temperature is then swept in full
    there, and the others are run at the count point alone. With neighbours, the bands next to the
    slowest and the fastest of those the search can end in are swept as well, for a search that ends
    one band off. The choice is made again from the measured count points and spans until no band is
    added.
    """
    sets = list(sets)

    def each(work):
        with concurrent.futures.ThreadPoolExecutor(max_workers=len(sets)) as pool:
            for task in [pool.submit(sweeps.run, full, counted) for sweeps, (full, counted) in zip(sets, work)]:
                task.result()

    if every_band:
        each([(range(BANDS), ())] * len(sets))
        return
    each([((), END_BANDS)] * len(sets))
    resolution = count_resolution()
    while True:
        picked = set(keep)
        for sweeps in sets:
            picked |= pickable_bands(sweeps.estimated_counts(), resolution)
        if neighbours:
            picked |= {band for band in (min(picked) - 1, max(picked) + 1) if 0 <= band < BANDS}
        work = []
        for sweeps in sets:
            full = sweeps.wanted(picked) - set(sweeps.curves)
            counted = set(range(BANDS)) - full - set(sweeps.curves) - set(sweeps.counts)
            work.append((full, counted))
        if not any(full or counted for full, counted in work):
            break
        each(work)
    for sweeps in sets:
        scaling = span_scaling_error(sweeps.estimated_counts(), sweeps.spans())
        say(log, f"blocks {sweeps.label}: {band_names(sweeps.curves)} swept in full, spans within "
                 f"{100 * scaling:.1f}% of their f^3 scaling")


def header_for(run_dir, corner, temp, vdd, vosc=None, passives=None):
    """The corner header, or one of the corner's process at another temperature, supply or passives."""
    entry = corners.corner(corner)
    overrides = {}
    if temp is not None and temp != entry["temp"]:
        overrides["temp"] = temp
    if vdd is not None and vdd != entry["vdd"]:
        overrides["vdd"] = vdd
    if vosc is not None and vosc != entry["params"]["vosc"]:
        overrides["vosc"] = vosc
    if passives is not None and not passives == entry.get("res") == entry.get("cap"):
        overrides["passives"] = passives
    return spice.header(run_dir, corner, **overrides)


@dataclasses.dataclass
class CornerRun:
    """What one corner and temperature has measured before its bands are swept."""
    corner: str
    label: str
    run_dir: pathlib.Path
    temp: float
    vdd: float
    level: float
    filter_values: dict
    table: tuple
    node: dict
    pumps: dict
    gains: dict
    sweeps: BandSweeps


def prepare_corner(corner, temp=None, vdd=None, run_name=None, jobs=2, log=print, transform=None, vosc=None,
                   passives=None):
    """Filter, pumps, pulse gains and node capacitances of one corner at one temperature and supply.

    vcm follows the tank level through the filter's replica, so a short pilot of the middle band
    finds the tank level first. The pilot is run twice, the second time at the vcm of the first.
    transform, if given, maps the cells netlist text to the text that every run includes. The bands
    are swept afterwards by sweep_bands on the returned run's sweeps. vosc and passives move a
    crossing's tap supply and passives off the corner's own.
    """
    label = corner + (f"_{temp:g}C" if temp is not None else "") + (f"_{vdd:g}V" if vdd is not None else "")
    label += (f"_vosc{vosc:g}V" if vosc is not None else "") + (f"_passives_{passives}" if passives else "")
    run_name = run_name or f"model/{label}"
    run_dir = spice.run_folder(run_name)
    header = header_for(run_dir, corner, temp, vdd, vosc, passives)
    entry = corners.corner(corner)
    run_temp = float(entry["temp"] if temp is None else temp)
    run_vdd = float(entry["vdd"] if vdd is None else vdd)
    cells = netlist.bench_netlist(BLOCK_CELLS, run_dir)
    if transform is not None:
        text = transform(pathlib.Path(cells).read_text())
        cells = run_dir / "cells.spice"
        cells.write_text(text)
    mid_code = model.constants()["TRIM_MID"]

    # find the tank level and vcm
    vcm = PILOT_GUESS
    for number in range(PILOTS):
        level = pilot_tank_level(run_name, header, cells, vcm)
        filter_values, table, filtered_tank = measure_filter(run_dir, header, cells, level)
        vcm = filter_values["vcm"]
        say(log, f"blocks {label}: pilot {number + 1}, tank level {level:.4f} V, vcm {vcm:.4f} V")

    # measure the pumps, their pulse gains and the node capacitances side by side
    say(log, f"blocks {label}: pumps, pulse gains and node capacitances")
    node_dir = spice.run_folder(f"{run_name}/node")
    pulse_dir = spice.run_folder(f"{run_name}/pulse")
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        pump_task = pool.submit(measure_pumps, run_dir, header, cells, vcm, mid_code)
        node_task = pool.submit(measure_node, node_dir, header, cells, filtered_tank, mid_code)
        pulse_task = pool.submit(measure_pulse_gains, pulse_dir, header, cells, vcm, mid_code)
        pumps, node, charges = pump_task.result(), node_task.result(), pulse_task.result()
    gains = {f"pulse_gain_{path}": pulse_gain(charges, path, pumps[f"{name}_up"][mid_code], pumps[f"{name}_dn"][mid_code])
             for path, name in (("p", "ip"), ("i", "ii"))}

    window = (filter_values["vi_low"], filter_values["vi_high"])
    sweeps = BandSweeps(run_name, header, cells, vcm, filter_values["vi_search"], window, jobs, log, label)
    return CornerRun(corner=corner, label=label, run_dir=run_dir, temp=run_temp, vdd=run_vdd, level=level,
                     filter_values=filter_values, table=table, node=node, pumps=pumps, gains=gains, sweeps=sweeps)


def finish_corner(run):
    """Blocks of a prepared corner whose bands are swept, with the side figures of the runs."""
    tuning, levels = run.sweeps.tables()
    band_vcm = [vcm_at(run.table, level) for level in levels]
    vcm = run.filter_values["vcm"]
    own = {"cp_filter_pf": 1e12 * run.filter_values["cp"], "ci_filter_pf": 1e12 * run.filter_values["ci"]}
    fields = dict(corner=run.corner, temp=run.temp, vdd=run.vdd, **{**run.filter_values, **run.node}, **run.pumps,
                  **tuning, **run.gains)
    side = {**own, "vcm_band_low_mv": 1e3 * (min(band_vcm) - vcm), "vcm_band_high_mv": 1e3 * (max(band_vcm) - vcm),
            "tank_level_v": run.level}
    measured = model.Blocks(**fields)
    (run.run_dir / "blocks.json").write_text(measured.to_json())
    return measured, side


def measure_corner(corner, temp=None, vdd=None, run_name=None, jobs=2, log=print, transform=None, keep=(),
                   every_band=False, vosc=None, passives=None, neighbours=False):
    """Blocks of one corner at one temperature and supply, with the side figures of the runs.

    keep names bands to sweep in full besides those that sweep_bands chooses; every_band sweeps all;
    neighbours adds the bands next to those the search can end in.
    """
    run = prepare_corner(corner, temp, vdd, run_name, jobs, log, transform, vosc, passives)
    sweep_bands([run.sweeps], keep, every_band, log, neighbours)
    return finish_corner(run)


def measure_blocks(corner, temp=None, vdd=None, run_name=None, jobs=2, log=print, every_band=False):
    """Blocks of one corner at one temperature and supply, measured on the cells in ngspice."""
    measured, _ = measure_corner(corner, temp, vdd, run_name, jobs, log, every_band=every_band)
    return measured


def generated_json(measured, path):
    """Blocks JSON whose first key names the command that writes it."""
    command = f"python3 benches/model.py --corner {measured.corner} --write-blocks {path}"
    table = {"_generated": f"Generated by {command} from ngspice runs of the cells; do not edit."}
    table.update(json.loads(measured.to_json()))
    return json.dumps(table, indent=1) + "\n"


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60
