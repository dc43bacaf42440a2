#!/usr/bin/env python3
"""Reference spur bench"""
import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import pump  # noqa: E402
from lacus import bench, blocks, kit_resistor, model, netlist, spice  # noqa: E402
from lacus.measure import rising_edges  # noqa: E402

CELLS = ["vco_core", "coil", "cml_div2", "outbuf", "bias", "opamp", "cp", "lf", "pfd"]
REFERENCE_HZ = 125e6
TARGET_HZ = 4.0e9
HARMONICS = 4
SEEDS = (1, 2)

# oscillator gains and varactor load
BANDS = 8
END_BANDS = (0, BANDS - 1)
GAIN_STEP_V = 0.05
GAIN_TIMING = {"tstart": 8e-9, "tramp": 0.3e-9, "tseg": 3.6e-9}
GAIN_SEGMENTS = 4
GAIN_WINDOW = blocks.WINDOW
TANK_CYCLES = 6
VCM_DRIFT_V = 2e-3
# The spur deck's vcm, from a DC tap at the gain deck's tank level, must agree this closely.
VCM_AGREEMENT_V = 0.02
# The chosen band's frequency at vcm may lie this many half band steps from the target, since the
# end bands predict the others only to a few MHz.
BAND_MARGIN = 1.2

# locked ripple runs
# The charges are read on the last two cycles and the harmonics on the last; the first cycle after
# the operating point is left out.
CYCLES = 3
FOURIER_CYCLES = 1
SETTLE_CYCLES = 2
PERIOD_NS = 1e9 / REFERENCE_HZ
FIRST_EDGE_NS = 1.5
WINDOW_LEAD_NS = 1.0
DAMPED_STEPS = pump.DAMPED_STEPS
PLAIN_STEPS = pump.PLAIN_STEPS
# Twice the 96 points that the 12.5 ps steps take before the first clock edge, as in the pump bench.
QUIET_POINTS = 192
# Two cycles in a row agree within this share of the fundamental once vp has settled, or within
# 30 uV, half a percent of the 6.3 mV ripple that would reach -42 dBc at 316 MHz/V.
SETTLED_SHARE = 0.05
SETTLED_FLOOR_V = 30e-6

# zero-charge search
# The first step assumes that the integral pump's charge falls 0.09 fC for each ps that div lags,
# about its slope at tt; later steps take the secant of the runs.
SLOPE_GUESS = -0.09e-15
ZERO_TOLERANCE = 0.05e-15
LOCAL_CHARGE = 1.0e-15
EXTRAPOLATION = 0.5
MAX_STEP_PS = 40.0
MAX_RUNS = 4
# A sample starts from the nominal zero on the nominal runs' slope, taken at 0.8 of its steepness
# so that its first step tends to pass its own zero, which the interpolation then brackets.
SLOPE_SPACING_PS = 5.0
SAMPLE_SLOPE_SHARE = 0.8

# Beyond this modulation index the sideband is no longer beta/2 of the carrier.
NARROWBAND_INDEX = 0.2

SUPPLY = re.compile(r"^\.param\s+vdd\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE | re.MULTILINE)
MISMATCH_SWITCH = re.compile(r"^(\.param\s+mc_mm_switch\s*=\s*)0(\s*)$", re.IGNORECASE | re.MULTILINE)


class SpurError(ValueError):
    pass


# measurements

def _series(time, values, count=4):
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < count:
        raise SpurError("waveform too short or garbled")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise SpurError("waveform holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise SpurError("time does not increase")
    return time, values


def fourier_component(time, values, fundamental, start, cycles, harmonic=1, points=4096):
    """Complex peak amplitude of one harmonic over whole cycles of the fundamental from start.

    The phase is taken from start. A straight line through the values at both ends of the window
    is removed first, so a slow drift does not leak into the harmonics.
    """
    time, values = _series(time, values)
    if not (fundamental > 0 and math.isfinite(fundamental)):
        raise SpurError("fundamental must be a positive frequency")
    if int(cycles) != cycles or cycles < 1 or int(harmonic) != harmonic or harmonic < 1:
        raise SpurError("cycles and harmonic must be whole numbers from 1")
    window = cycles / fundamental
    slack = 1e-6 * window
    if start < time[0] - slack or start + window > time[-1] + slack:
        raise SpurError(f"the record does not cover {start * 1e9:.3f} to {(start + window) * 1e9:.3f} ns")
    grid = start + numpy.arange(int(cycles) * points) * (window / (int(cycles) * points))
    sampled = numpy.interp(grid, time, values)
    ends = numpy.interp([start, start + window], time, values)
    sampled = sampled - (ends[0] + (ends[1] - ends[0]) * (grid - start) / window)
    phase = 2 * numpy.pi * harmonic * fundamental * (grid - start)
    return complex(2 * numpy.mean(sampled * numpy.exp(-1j * phase)))


def fm_sideband_dbc(kp, vp, ki, vi, offset_hz):
    """First sideband of narrowband FM by the two control voltages, in dB below the carrier.

    kp and ki are signed gains in Hz/V, vp and vi complex peak amplitudes at offset_hz.
    """
    values = [kp, ki, offset_hz, vp.real, vp.imag, vi.real, vi.imag]
    if not all(math.isfinite(value) for value in values):
        raise SpurError("a gain, amplitude or offset is not a number")
    if offset_hz <= 0:
        raise SpurError("offset must be a positive frequency")
    deviation = abs(kp * vp + ki * vi)
    if deviation == 0:
        raise SpurError("no frequency deviation")
    if deviation / offset_hz > NARROWBAND_INDEX:
        raise SpurError(f"modulation index {deviation / offset_hz:.3f} is beyond narrowband FM")
    return 20 * math.log10(deviation / (2 * offset_hz))


def worst_spur(spurs):
    """(name, dBc) of the highest sideband."""
    spurs = dict(spurs)
    if not spurs:
        raise SpurError("no spur figures")
    if not all(math.isfinite(value) for value in spurs.values()):
        raise SpurError("a spur figure is not a number")
    name = max(spurs, key=spurs.get)
    return name, spurs[name]


def control_gain(f_high, f_low, v_high, v_low):
    """Oscillator gain in Hz/V from two settled points, sign kept."""
    if not all(math.isfinite(value) for value in (f_high, f_low, v_high, v_low)):
        raise SpurError("a frequency or voltage is not a number")
    if abs(v_high - v_low) < 1e-3:
        raise SpurError("the control points are less than 1 mV apart")
    return (f_high - f_low) / (v_high - v_low)


def cycle_means(time, values, bounds):
    """Mean of values between consecutive bounds, trapezoidal."""
    running = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))
    at = numpy.interp(bounds, time, running)
    return numpy.diff(at) / numpy.diff(bounds)


def step_capacitance(time, tank, current, volts, first, second, cycles=TANK_CYCLES):
    """Capacitance of a node from the charge that its source delivers between two settled levels.

    first and second are (start, end) windows. Charge and voltage are averaged over whole tank
    cycles between rising crossings, so the varactors' charge at twice the tank frequency drops
    out, and the cycle means in each window must hold within a tenth of the charge moved.
    """
    time, tank = _series(time, tank)
    _, current = _series(time, current)
    _, volts = _series(time, volts)
    charge = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (current[1:] + current[:-1]) / 2)))
    crossings = rising_edges(time, tank, 0.0)
    levels, charges, spreads = [], [], []
    for begin, end in (first, second):
        if begin < time[0] - 1e-12 or end > time[-1] + 1e-12:
            raise SpurError(f"the record does not cover {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
        bounds = crossings[(crossings >= begin) & (crossings <= end)]
        if bounds.size < cycles + 1:
            raise SpurError(f"{max(bounds.size - 1, 0)} whole tank cycles in {begin * 1e9:.2f} to {end * 1e9:.2f} ns")
        means = cycle_means(time, charge, bounds)
        charges.append(float(numpy.mean(means)))
        spreads.append(float(numpy.ptp(means)))
        levels.append(float(numpy.mean(cycle_means(time, volts, bounds))))
    moved = levels[0] - levels[1]
    delivered = charges[0] - charges[1]
    if abs(moved) < 1e-3:
        raise SpurError(f"the node moved {moved * 1e3:.3f} mV between the windows")
    if max(spreads) > 0.1 * abs(delivered):
        raise SpurError(f"cycle charges spread {max(spreads) * 1e15:.2f} fC against {delivered * 1e15:.2f} fC "
                        f"delivered, so the node has not settled")
    value = delivered / moved
    if not value > 0:
        raise SpurError(f"the node takes {delivered * 1e15:.2f} fC for {moved * 1e3:.2f} mV")
    return value


def nearest_band(counts, target=TARGET_HZ):
    """Band whose count point lies nearest the target, and the predicted count points of all bands.

    counts maps bands 0 and 7 to their frequencies with vp and vi at vcm. A binary bank adds equal
    steps of capacitance, so 1/f^2 is taken linear in the band between them.
    """
    if sorted(counts) != list(END_BANDS):
        raise SpurError(f"count points of bands {END_BANDS} expected, got {sorted(counts)}")
    low, high = counts[END_BANDS[1]], counts[END_BANDS[0]]
    if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
        raise SpurError("count points must be positive and fall from band 0 to band 7")
    inverse = numpy.interp(range(BANDS), END_BANDS, [high**-2, low**-2])
    predicted = [float(value)**-0.5 for value in inverse]
    band = int(numpy.argmin([abs(f - target) for f in predicted]))
    return band, predicted


def header_supply(text):
    """The vdd that a corner header sets."""
    found = SUPPLY.findall(text)
    if len(found) != 1:
        raise SpurError(f"the header sets vdd {len(found)} times, expected once")
    value = float(found[0])
    if not 1.0 < value < 2.5:
        raise SpurError(f"the header's vdd of {value:g} V is not a 1.8 V supply")
    return value


def check_rails(name, values, supply, margin=pump.RAIL_MARGIN_V):
    """Fails on a node that leaves the rails by more than margin, the mark of a false DC solution."""
    low, high = float(numpy.min(values)), float(numpy.max(values))
    if low < -margin or high > supply + margin:
        raise SpurError(f"{name} runs from {low:+.3f} to {high:+.3f} V against 0 to {supply:g} V, a false "
                        f"operating point")


def mismatch_header(text):
    """Corner header text with the kit's mismatch switched on."""
    found = MISMATCH_SWITCH.findall(text)
    if len(found) != 1:
        raise SpurError(f"the header holds {len(found)} lines '.param MC_MM_SWITCH=0', expected one")
    return MISMATCH_SWITCH.sub(r"\g<1>1\g<2>", text)


@dataclasses.dataclass
class Point:
    """One locked run: skew of div after ref, settled charge a cycle of each pump, and harmonics."""
    skew_ps: float
    charge_i: float
    charge_p: float
    components: dict


def next_skew(points, slope_guess=SLOPE_GUESS, max_step=MAX_STEP_PS):
    """Skew of the next run: the secant of the last two runs, or the guessed slope after one."""
    if not points:
        raise SpurError("no run to step from")
    last = points[-1]
    if len(points) == 1:
        slope = slope_guess
    else:
        previous = points[-2]
        if last.skew_ps == previous.skew_ps:
            raise SpurError("the last two runs share one skew")
        slope = (last.charge_i - previous.charge_i) / (last.skew_ps - previous.skew_ps)
    if not (math.isfinite(slope) and slope < 0):
        raise SpurError(f"net charge does not fall as div lags further (slope {slope * 1e15:.4g} fC/ps)")
    step = -last.charge_i / slope
    return last.skew_ps + max(-max_step, min(max_step, step))


def zero_point(points, tolerance=ZERO_TOLERANCE, local=LOCAL_CHARGE, extrapolation=EXTRAPOLATION):
    """The locked point at zero integral charge, or None while the runs do not pin it.

    The last run is taken as it is when its charge is within tolerance. Otherwise the last two runs
    are interpolated linearly in charge, when the nearer of them lies within local of zero and
    zero lies between them or no further than extrapolation of their spacing beyond them.
    Returns the point and the fraction of the way from the second last run to the last.
    """
    if not points:
        raise SpurError("no runs")
    for point in points:
        values = [point.skew_ps, point.charge_i, point.charge_p]
        values += [part for series in point.components.values() for value in series
                   for part in (value.real, value.imag)]
        if not all(math.isfinite(value) for value in values):
            raise SpurError(f"run at {point.skew_ps} ps holds a value that is not a number")
    last = points[-1]
    if abs(last.charge_i) <= tolerance:
        return last, 1.0
    if len(points) < 2:
        return None
    previous = points[-2]
    if previous.charge_i == last.charge_i:
        return None
    fraction = previous.charge_i / (previous.charge_i - last.charge_i)
    if min(abs(previous.charge_i), abs(last.charge_i)) > local:
        return None
    if not -extrapolation <= fraction <= 1 + extrapolation:
        return None

    def between(first, second):
        return first + fraction * (second - first)

    components = {name: [between(first, second) for first, second in zip(previous.components[name], series)]
                  for name, series in last.components.items()}
    return Point(between(previous.skew_ps, last.skew_ps), 0.0, between(previous.charge_p, last.charge_p),
                 components), fraction


def settled_component(first, second, share=SETTLED_SHARE, floor=SETTLED_FLOOR_V):
    """Fails unless two consecutive cycles' components agree within share of their size or floor."""
    if not all(math.isfinite(part) for value in (first, second) for part in (value.real, value.imag)):
        raise SpurError("a component is not a number")
    change = abs(second - first)
    if change > max(share * abs(second), floor):
        raise SpurError(f"the fundamental still moves by {change * 1e3:.4f} mV from one cycle to the next, "
                        f"against {abs(second) * 1e3:.4f} mV")
    return change


# oscillator

def gain_values(band, ctf=None, segments=GAIN_SEGMENTS):
    values = {"band": band, "dv": GAIN_STEP_V, "segments": segments, **GAIN_TIMING}
    if ctf is not None:
        values["ctf"] = ctf
    return values


def segment_ends():
    return [GAIN_TIMING["tstart"] + index * GAIN_TIMING["tseg"] for index in range(GAIN_SEGMENTS + 1)]


def read_gain_record(path):
    rows = numpy.asarray(spice.read_table(path), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 8 or rows.shape[0] < 100:
        raise SpurError(f"{path} does not hold the seven columns of the gain run")
    if not numpy.all(numpy.isfinite(rows)):
        raise SpurError(f"{path} holds a value that is not finite")
    return dict(zip(("time", "wave", "ct", "vcm", "vp", "vi", "into_vp", "into_vi"), rows.T))


def window_mean(record, name, end):
    time = record["time"]
    bounds = rising_edges(time, record["wave"], 0.0)
    bounds = bounds[(bounds >= end - GAIN_WINDOW) & (bounds <= end)]
    if bounds.size < TANK_CYCLES + 1:
        raise SpurError(f"{max(bounds.size - 1, 0)} whole tank cycles in the window ending at {end * 1e9:.2f} ns")
    return float(numpy.mean(cycle_means(time, record[name], bounds)))


def tap_ratio(log):
    found = pump.read_figures(log, ["tap_ratio"], "deck spur_gain.sp")["tap_ratio"]
    if not 0.5 < found < 1:
        raise SpurError(f"tap divider ratio {found:.4f} is not a divider's")
    return found


def count_point(run_name, header, cells, band):
    """Frequency, mean tank level and tap ratio of one band with vp and vi at vcm."""
    run_dir = spice.run_folder(f"{run_name}/count{band}")
    log, _ = pump.run_deck(blocks.deck_text("spur_gain", header, cells, gain_values(band, segments=0)), run_dir,
                           "gain", ["gain.txt"])
    record = read_gain_record(run_dir / "gain.txt")
    end = GAIN_TIMING["tstart"]
    frequency = blocks.segment_frequency(record["time"], record["wave"], end)
    return frequency, window_mean(record, "ct", end), tap_ratio(log)


def oscillator(run_name, header, cells):
    """Band nearest the target, gains at vcm, varactor loads and tank level, all from the drawn core."""
    # count the end bands and pick the band nearest the target
    print(f"spur: count points of bands {END_BANDS[0]} and {END_BANDS[1]}", flush=True)
    counts, levels, ratios = {}, {}, []
    for band in END_BANDS:
        counts[band], levels[band], ratio = count_point(run_name, header, cells, band)
        ratios.append(ratio)
        print(f"spur: band {band} at {counts[band] / 1e9:.4f} GHz, tank level {levels[band]:.4f} V", flush=True)
    band, predicted = nearest_band(counts)
    level = float(numpy.interp(band, END_BANDS, [levels[END_BANDS[0]], levels[END_BANDS[1]]]))
    ctf = float(numpy.mean(ratios)) * level

    # step vp, then vi, about vcm in that band
    print(f"spur: gains in band {band} (predicted {predicted[band] / 1e9:.4f} GHz), vp and vi "
          f"{GAIN_STEP_V * 1e3:.0f} mV either side of vcm", flush=True)
    run_dir = spice.run_folder(f"{run_name}/band{band}")
    _, seconds = pump.run_deck(blocks.deck_text("spur_gain", header, cells, gain_values(band, ctf)), run_dir, "gain",
                               ["gain.txt"])
    print(f"spur: done in {seconds:.1f} s", flush=True)
    record = read_gain_record(run_dir / "gain.txt")
    supply = header_supply(pathlib.Path(header).read_text())
    for name in ("ct", "vcm", "vp", "vi"):
        check_rails(name, record[name], supply)
    ends = segment_ends()
    time = record["time"]
    frequencies = [blocks.segment_frequency(time, record["wave"], end) for end in ends]
    vcm = [window_mean(record, "vcm", end) for end in ends]
    vp = [window_mean(record, "vp", end) for end in ends]
    vi = [window_mean(record, "vi", end) for end in ends]
    if numpy.ptp(vcm) > VCM_DRIFT_V:
        raise SpurError(f"vcm moved {numpy.ptp(vcm) * 1e3:.2f} mV over the gain run, above {VCM_DRIFT_V * 1e3:g} mV")

    # check that the band holds the target within half a step
    steps = [abs(first - second) for first, second in zip(predicted, predicted[1:])]
    half_step = BAND_MARGIN * max(steps[max(band - 1, 0)], steps[min(band, len(steps) - 1)]) / 2
    if abs(frequencies[0] - TARGET_HZ) > half_step:
        raise SpurError(f"band {band} runs at {frequencies[0] / 1e9:.4f} GHz at vcm, more than "
                        f"{half_step / 1e6:.0f} MHz from {TARGET_HZ / 1e9:.2f} GHz")

    # read the gains and the varactor loads from the steps
    windows = [(end - GAIN_WINDOW, end) for end in ends]
    return {
        "band": band,
        "f_band": frequencies[0],
        "kp": control_gain(frequencies[1], frequencies[2], vp[1], vp[2]),
        "ki": control_gain(frequencies[3], frequencies[4], vi[3], vi[4]),
        "cvp": step_capacitance(time, record["wave"], record["into_vp"], record["vp"], *windows[1:3]),
        "cvi": step_capacitance(time, record["wave"], record["into_vi"], record["vi"], *windows[3:5]),
        "tank": float(numpy.mean([window_mean(record, "ct", end) for end in ends])),
        "vcm": float(numpy.mean(vcm)),
        "supply": supply,
    }


# locked ripple

def locked_values(skew_ps, gain):
    return {"skew": skew_ps * 1e-12, "cycles": CYCLES, "period": PERIOD_NS * 1e-9, "first": FIRST_EDGE_NS * 1e-9,
            "lead": WINDOW_LEAD_NS * 1e-9, "code": model.constants()["TRIM_MID"], "tank": gain["tank"],
            "cvp": gain["cvp"], "cvi": gain["cvi"], "quiet": pump.QUIET_NS * 1e-9, "quiet_points": QUIET_POINTS}


def deck_stop():
    return (FIRST_EDGE_NS - WINDOW_LEAD_NS + CYCLES * PERIOD_NS + 0.1) * 1e-9


def run_locked(text, run_dir, label, quiet_limit=QUIET_POINTS):
    """Run a spur deck, and once more with plain trapezoidal steps when it falls behind its pace."""
    if DAMPED_STEPS not in text:
        raise SpurError(f"{label}: the deck has no line {DAMPED_STEPS!r} to set its steps")
    for steps in (DAMPED_STEPS, PLAIN_STEPS):
        log, seconds = pump.run_deck(text.replace(DAMPED_STEPS, steps), run_dir, "spur", ["spur.txt"])
        quiet = pump.read_figures(log, ["quiet_points"], label)["quiet_points"]
        if quiet > quiet_limit:
            raise SpurError(f"{label}: {quiet:.0f} time points in the first {pump.QUIET_NS:g} ns with the pfd held, "
                            f"above {quiet_limit}, so the deck was ended rather than left to stall")
        figures = pump.read_figures(log, ["spur_points", "spur_end_s", "spur_crawled"], label)
        if not figures["spur_crawled"]:
            if figures["spur_end_s"] < deck_stop() - 1e-12:
                raise SpurError(f"{label}: ended at {figures['spur_end_s'] * 1e9:.2f} ns without crawling")
            return log, seconds
        print(f"spur: {label} fell behind its pace at {figures['spur_points']:.0f} time points and "
              f"{figures['spur_end_s'] * 1e9:.2f} ns with {steps}", flush=True)
    raise SpurError(f"{label}: fell behind its pace with damped and with plain trapezoidal steps")


def read_locked(path, skew_ps, supply):
    """Settled charges a cycle and the harmonics of vp, vi and vcm over the last whole cycles."""
    if not pathlib.Path(path).exists():
        raise SpurError(f"spur record {path} not found")
    time, (current_i, current_p, vp, vi, vcm) = pump.sweep_columns(spice.read_table(path), 5)
    for name, values in (("vp", vp), ("vi", vi), ("vcm", vcm)):
        check_rails(name, values, supply)
    start = (FIRST_EDGE_NS - WINDOW_LEAD_NS) * 1e-9
    period = PERIOD_NS * 1e-9

    # take each pump's settled charge a cycle; the ammeter current flows from the pump into the filter
    charge_i, _ = pump.settled_charge(pump.cycle_charges(time - start, current_i, period, CYCLES)[-SETTLE_CYCLES:])
    charge_p, _ = pump.settled_charge(pump.cycle_charges(time - start, current_p, period, CYCLES)[-SETTLE_CYCLES:])

    # check that vp has settled, then take the harmonics over the last cycles
    last = start + (CYCLES - FOURIER_CYCLES) * period
    settled_component(fourier_component(time, vp, REFERENCE_HZ, last - period, 1),
                      fourier_component(time, vp, REFERENCE_HZ, last, 1))
    components = {name: [fourier_component(time, values, REFERENCE_HZ, last, FOURIER_CYCLES, harmonic)
                         for harmonic in range(1, HARMONICS + 1)]
                  for name, values in (("vp", vp), ("vi", vi), ("vcm", vcm))}
    inside = (time >= last) & (time < last + FOURIER_CYCLES * period)
    levels = {name: float(numpy.mean(values[inside])) for name, values in (("vp", vp), ("vi", vi), ("vcm", vcm))}
    return Point(skew_ps, charge_i, charge_p, components), levels


def locked_ripple(run_name, header, cells, gain, start_ps, slope=SLOPE_GUESS, seed=None):
    """Harmonics of vp and vi at the skew of zero integral charge, found by a secant search."""
    sample = "nominal" if seed is None else f"sample {seed}"
    points = []
    skew = start_ps
    while len(points) < MAX_RUNS:
        label = f"{sample}, div {skew:+.2f} ps after ref"
        print(f"spur: {label}, {CYCLES} cycles", flush=True)
        run_dir = spice.run_folder(f"{run_name}/run{len(points) + 1}")
        text = pump.plain_deck("spur", header, cells, seed, locked_values(skew, gain))
        _, seconds = run_locked(text, run_dir, label)
        point, levels = read_locked(run_dir / "spur.txt", skew, gain["supply"])
        if abs(levels["vcm"] - gain["vcm"]) > VCM_AGREEMENT_V:
            raise SpurError(f"{label}: vcm at {levels['vcm']:.4f} V against {gain['vcm']:.4f} V in the gain run")
        points.append(point)
        print(f"spur: done in {seconds:.1f} s, integral charge {point.charge_i * 1e15:+.4f} fC, proportional "
              f"{point.charge_p * 1e15:+.4f} fC a cycle, vp ripple {abs(point.components['vp'][0]) * 1e3:.4f} mV",
              flush=True)
        found = zero_point(points)
        if found is not None:
            zero, fraction = found
            return zero, fraction, points
        skew = next_skew(points, slope)
    raise SpurError(f"{sample}: no zero of the integral charge after {MAX_RUNS} runs")


def sample_slope(points, guess=SLOPE_GUESS, spacing=SLOPE_SPACING_PS, share=SAMPLE_SLOPE_SHARE):
    """Slope for a sample's first step: the secant of the nominal's last two runs when they lie
    spacing apart, else the guess, made shallower by share so that the step tends to pass the zero."""
    slope = guess
    if len(points) >= 2:
        first, second = points[-2], points[-1]
        if abs(second.skew_ps - first.skew_ps) >= spacing:
            slope = (second.charge_i - first.charge_i) / (second.skew_ps - first.skew_ps)
    if not (math.isfinite(slope) and slope < 0):
        raise SpurError(f"net charge does not fall as div lags further (slope {slope * 1e15:.4g} fC/ps)")
    return share * slope


def sample_figures(prefix, zero, fraction, points, gain):
    """Figures of one sample at its zero, with the spur at each harmonic of the reference."""
    spurs = [fm_sideband_dbc(gain["kp"], zero.components["vp"][index], gain["ki"], zero.components["vi"][index],
                             (index + 1) * REFERENCE_HZ) for index in range(HARMONICS)]
    nearest = min(points, key=lambda point: abs(point.charge_i))
    figures = {
        f"{prefix}_spur_dbc": spurs[0],
        f"{prefix}_static_offset_ps": zero.skew_ps,
        f"{prefix}_vp_ripple_mv": abs(zero.components["vp"][0]) * 1e3,
        f"{prefix}_vp_phase_deg": math.degrees(numpy.angle(zero.components["vp"][0])),
        f"{prefix}_vi_ripple_mv": abs(zero.components["vi"][0]) * 1e3,
        f"{prefix}_vi_phase_deg": math.degrees(numpy.angle(zero.components["vi"][0])),
        f"{prefix}_vcm_ripple_mv": abs(zero.components["vcm"][0]) * 1e3,
        f"{prefix}_ip_charge_fc": zero.charge_p * 1e15,
        f"{prefix}_residual_fc": nearest.charge_i * 1e15,
        f"{prefix}_interpolation": fraction,
        f"{prefix}_runs": len(points),
    }
    for index in range(1, HARMONICS):
        figures[f"{prefix}_spur_h{index + 1}_dbc"] = spurs[index]
    return figures


# bench

def prepare(run_dir):
    """Cells in the kit's resistor reading with the drivers' kit inverters, as one include."""
    cells = pathlib.Path(netlist.bench_netlist(CELLS, run_dir))
    kit_cells = pathlib.Path(run_dir) / "cells_kit.spice"
    kit_cells.write_text(kit_resistor.with_kit_coefficients(cells.read_text()))
    extra = pump.extra_cells(run_dir, kit_cells)
    return pump.bench_cells(run_dir, kit_cells, extra)


def measure(corner, seeds=SEEDS):
    run_name = f"spur/{corner}"
    run_dir = spice.run_folder(run_name)
    header = spice.header(run_dir, corner)
    mismatch = run_dir / "header_mismatch.spice"
    mismatch.write_text(mismatch_header(pathlib.Path(header).read_text()))
    cells = prepare(run_dir)
    print(f"spur: corner {corner}, pumps at trim code {model.constants()['TRIM_MID']}, xhigh_po with the kit's "
          f"temperature coefficients, {len(seeds)} mismatch samples", flush=True)

    # measure the oscillator's gains, varactor loads and tank level
    gain = oscillator(run_name, header, cells)
    print(f"spur: band {gain['band']} at {gain['f_band'] / 1e9:.4f} GHz, Kp {gain['kp'] / 1e6:.1f} MHz/V, "
          f"Ki {gain['ki'] / 1e6:.1f} MHz/V, varactors {gain['cvp'] * 1e12:.3f} pF on vp and "
          f"{gain['cvi'] * 1e12:.3f} pF on vi, tank level {gain['tank']:.4f} V, vcm {gain['vcm']:.4f} V", flush=True)
    result = {"band": gain["band"], "f_band_ghz": gain["f_band"] / 1e9, "kp_mhz_v": gain["kp"] / 1e6,
              "ki_mhz_v": gain["ki"] / 1e6, "varactor_vp_pf": gain["cvp"] * 1e12, "varactor_vi_pf": gain["cvi"] * 1e12,
              "tank_level_v": gain["tank"], "vcm_v": gain["vcm"]}

    # find the nominal zero, then each sample's from it
    zero, fraction, points = locked_ripple(f"{run_name}/nominal", header, cells, gain, 0.0)
    result.update(sample_figures("nominal", zero, fraction, points, gain))
    slope = sample_slope(points)
    spurs = {"nominal": result["nominal_spur_dbc"]}
    for seed in seeds:
        found = locked_ripple(f"{run_name}/seed{seed}", mismatch, cells, gain, round(zero.skew_ps, 2), slope, seed)
        result.update(sample_figures(f"seed{seed}", *found, gain))
        spurs[f"seed{seed}"] = result[f"seed{seed}_spur_dbc"]

    # take the worst of nominal and samples
    name, worst = worst_spur(spurs)
    print(f"spur: worst {worst:.2f} dBc ({name})", flush=True)
    result["spur_dbc"] = worst
    result["cpu_minutes"] = spice.cpu_minutes()
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    args = parser.parse_args()
    bench.check_setup([args.corner], cells=CELLS)
    try:
        result = measure(args.corner)
        pump.check_figures(result)
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"spur: FAILED at {args.corner}: {error}", file=sys.stderr, flush=True)
        print(f"cpu_minutes = {spice.cpu_minutes():.6g}", flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "spur"))
