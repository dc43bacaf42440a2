#!/usr/bin/env python3
"""Charge pump testbench"""
import argparse
import contextlib
import os
import pathlib
import re
import resource
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, corners, netlist, spice  # noqa: E402

DECKS = pathlib.Path(__file__).resolve().parent
CELLS = ["bias", "opamp", "cp", "lf", "pfd"]
DRIVERS = ["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_4"]
PUMPS = {"p": "ibias_p", "i": "ibias_i"}
POINTS_V = [0.3, 0.6, 0.9, 1.2, 1.5]
ERROR_POINTS_V = [0.3, 0.9, 1.5]
MID_CODE = 9
CODES = 16
STEP = 1.076
PERIOD_NS = 8.0
PRESET_NS = 500.0
FILTER_STOP_NS = 1000.0
SETTLE_BAND = 0.01

# closed-loop offset: ref and div edges into the pfd, pumps crossed as in the top level
# In lock vi stays inside the vi monitor's window, whose trips lie from 0.77 V (ff, 125 C) to
# 1.53 V (ff, -40 C) in the drift bench; these points span it (note on the static error read over the window).
VI_POINTS_V = [0.8, 1.2, 1.5]
FIRST_EDGE_NS = 1.5
WINDOW_LEAD_NS = 1.0
# Three cycles a skew: the first after each step is left out, and the other two must agree.
# In the four-cycle decks before, the cycles after the first held within 0.012 fC of each other
# (note on the static phase error from one offset deck).
OFFSET_CYCLES = 3
# Periods at the first skew before its counted ones: the pumps start with the pfd off, and on one
# mismatch sample at tt the first skew took four cycles to settle (note on the static error read over the window).
OFFSET_WARM_CYCLES = 2
# 0.1 fC is 1.1 ps of skew on the 90 uA slope of the charge. The integration alone moves a
# cycle's charge by up to about 0.05 fC at the deck's 25 ps step and 0.1 fC at 12.5 ps, so a
# tighter limit refuses settled pumps (note on the static error read over the window).
SETTLED_FC = 0.1
# The middle skew is 0 ps because div leading ref by 10 to 21 ps has stalled the deck, plain
# trapezoidal steps at tt and damped ones at ss (notes on the stalled offset deck).
OFFSET_SKEWS_PS = (-60.0, 0.0, 30.0)
REACH_PS = 5.0
# The deck stops before the first clock edge and counts its time points, 48 at the 25 ps step limit.
# Most decks take 63, sample 2 at tt takes 74 and finishes in two minutes, and the stalled samples of
# the secant search at sf took 110, each 25 ps step failing Newton. Twice 48 parts them (note on the
# pump bench at the skewed corners).
QUIET_NS = 1.2
QUIET_POINTS = 96
# A deck that falls behind its pace is run once more with plain trapezoidal steps. Either step crawls on some mismatch
# draws of the pfd, never on the same draw in the runs so far (note on the offset deck with the
# resized pfd).
DAMPED_STEPS = ".option method=trap xmu=0.4"
PLAIN_STEPS = ".option method=trap xmu=0.5"
# Half span of the second offset deck, run only when a zero lies beyond the first deck's reach.
RESTEP_HALF_PS = 40.0

# Swept over -90 to +60 ps at tt and ff, the charge at 0 ps lay up to 5.2 ps of skew off the chord
# of the outer skews, a residual of 3.7% of the span. 5% passes that and fails a point 7 ps off.
RESIDUAL_SHARE = 0.05

# compliance at the lowest supply, over temperature
COMPLIANCE_VDD = 1.71
TEMPERATURES = (-40, 27, 125)
SWEEP_V = (0.3, 1.7, 0.05)
BALANCE_PCT = 5.0
TEMPERATURE_FIGURE = re.compile(r"^\s*([A-Za-z_]\w*?)_(-?\d+)\s*=\s*([-+0-9.eE]+)\s*$")
FORCED_NAMES = ("vcm", "forced_up", "forced_dn", "force_up", "force_dn")

# A node this far outside the rails marks a false DC solution: at sf the forced deck once settled
# with the filter's Rp body at -20.6 and +16.7 V, where the kit's xhigh_po law turns negative (note on
# the pump bench at the skewed corners).
RAIL_MARGIN_V = 0.3

# ngspice goes on past these lines, leaving out the card, analysis or vector that they name
IGNORED = re.compile(r"is not a valid .* line, ignored|^\s*undefined parameter|no such (command|vector|variable)|"
                     r"unable to open|interrupted due to error|^\s*too (few|many) parameters", re.IGNORECASE)
# a measure that ngspice could not take, as .meas and meas report it, and a figure printed as failed
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+([A-Za-z_]\w*)\b.*\bfailed|^\s*([A-Za-z_]\w*)\s*=\s*failed",
                            re.IGNORECASE)


class DeckFailure(spice.SimulationError):
    """A failed run, record or measure, named with the deck that it came from."""


@contextlib.contextmanager
def deck_named(name):
    """Names the deck of benches/ in any failure of its run or of a figure read from it."""
    try:
        yield
    except DeckFailure:
        raise
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        raise DeckFailure(f"deck {name}.sp: {error}") from error


def label(volts):
    return f"{volts:.1f}".replace(".", "p")


def broken_loop_cell(netlist_text):
    """The pump with its replica loop opened at the op-amp input, for the loop gain."""
    match = re.search(r"^\.subckt cp .*?^\.ends cp", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise spice.SimulationError("no cp subcircuit in the netlist")
    text = match.group(0)
    amplifier = re.compile(r"^(Xamp )vrep( \S+ vpg ibias vdd vss opamp)", re.MULTILINE)
    if not amplifier.search(text):
        raise spice.SimulationError("replica amplifier not found in cp")
    text = amplifier.sub(r"\1vrep_in\2\nLbreak vrep vrep_in 1e9\nCbreak vrep_in inject 1", text)
    text = re.sub(r"^\.subckt cp (.*)$", r".subckt cp_open \1 inject", text, count=1, flags=re.MULTILINE)
    return re.sub(r"^\.ends cp", ".ends cp_open", text, flags=re.MULTILINE)


def loop_names():
    """Instance names of the opened pumps in the loop deck, in the order of its record."""
    return [f"{pump}{label(volts)}" for volts in ERROR_POINTS_V for pump in PUMPS]


def bench_cells(run_dir, cells, extra, name="bench_cells", more=()):
    """One include of the leaf netlist, the bench's extra cells and any other file, for a deck's cells.spice."""
    path = pathlib.Path(run_dir) / f"{name}.spice"
    files = [cells, *([extra] if extra else []), *more]
    path.write_text("".join(f".include {file}\n" for file in files))
    return path


def plain_deck(name, header, cells, seed=None, values=None):
    """A deck of benches/ with its includes and parameters filled in, and the mismatch seed of a sample."""
    lines = blocks.deck_text(name, header, cells, values).splitlines()
    if seed is not None:
        # rndseed in .spiceinit leaves the mismatch draw changing from run to run, the option fixes it
        lines.insert(lines.index(f".include {cells}") + 1, f".options seed={int(seed)}")
    return "\n".join(lines) + "\n"


def check_log(log, deck):
    """Fails on a failed measure and on a log line after which ngspice goes on without what the line names."""
    for line in log.splitlines():
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise spice.SimulationError(f"{deck}: measure {failed.group(1) or failed.group(2)} failed")
        if IGNORED.search(line):
            raise spice.SimulationError(f"{deck}: {line.strip()}")


def run_deck(text, run_dir, name, records=()):
    """Run one deck with its old records cleared first, so that a failed run cannot leave them behind."""
    for record in records:
        (pathlib.Path(run_dir) / record).unlink(missing_ok=True)
    log, seconds = spice.run(text, run_dir, name)
    check_log(log, name)
    return log, seconds


def read_figures(log, names, deck):
    """The named figures of one log, each printed once and finite, or the measure that failed."""
    check_log(log, deck)
    counts, values = {}, {}
    for line in log.splitlines():
        match = spice.FIGURE.match(line)
        if match:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
            values[match.group(1)] = float(match.group(2))
    for name in names:
        if name not in counts:
            raise spice.SimulationError(f"{deck}: measure {name} failed, missing from the log")
        if counts[name] > 1:
            raise spice.SimulationError(f"{deck}: measure {name} printed {counts[name]} times")
        if not numpy.isfinite(values[name]):
            raise spice.SimulationError(f"{deck}: measure {name} is {values[name]}")
    return {name: values[name] for name in names}


def check_rails(path, supply, margin=RAIL_MARGIN_V):
    """Fails on an operating point with a node outside the rails, the mark of a false DC solution."""
    path = pathlib.Path(path)
    if not path.exists():
        raise spice.SimulationError(f"operating point {path.name} was not written")
    outside, count = [], 0
    for line in path.read_text().splitlines():
        match = spice.FIGURE.match(line)
        # device states and branch currents carry a '#'
        if not match or "#" in match.group(1):
            continue
        value = float(match.group(2))
        count += 1
        if not (-margin <= value <= supply + margin):
            outside.append((abs(value), match.group(1), value))
    if count == 0:
        raise spice.SimulationError(f"operating point {path.name} holds no node voltages")
    if outside:
        _, name, value = max(outside)
        raise spice.SimulationError(f"operating point {path.name} is false: {len(outside)} nodes outside the rails, "
                                    f"{name} at {value:+.3f} V against 0 to {supply:g} V")
    return count


# measurements

def phase_margin(frequency, gain_db, phase_deg):
    """Unity-gain frequency and phase margin of a loop gain whose DC phase is near 0."""
    frequency = numpy.asarray(frequency, dtype=float)
    gain_db = numpy.asarray(gain_db, dtype=float)
    phase_deg = numpy.asarray(phase_deg, dtype=float)
    if frequency.size < 3 or not (frequency.shape == gain_db.shape == phase_deg.shape):
        raise ValueError("loop gain too short or garbled")
    if not (numpy.all(numpy.isfinite(gain_db)) and numpy.all(numpy.isfinite(phase_deg))):
        raise ValueError("loop gain holds non-finite values")
    if gain_db[0] <= 0:
        raise ValueError("loop gain starts below unity")
    below = numpy.nonzero(gain_db <= 0)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls to unity")
    index = int(below[0])
    fraction = gain_db[index - 1] / (gain_db[index - 1] - gain_db[index])
    crossing = numpy.exp(numpy.log(frequency[index - 1])
                         + fraction * (numpy.log(frequency[index]) - numpy.log(frequency[index - 1])))
    unwrapped = numpy.degrees(numpy.unwrap(numpy.radians(phase_deg)))
    phase = unwrapped[index - 1] + fraction * (unwrapped[index] - unwrapped[index - 1])
    return float(crossing), float(180.0 + phase - 360.0 * round(unwrapped[0] / 360.0))


def settle_time(time, values, target, start, band):
    """Time from start until values stay within band of target."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 10 or time.shape != values.shape:
        raise ValueError("waveform too short or garbled")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(values))):
        raise ValueError("waveform holds non-finite values")
    if band <= 0:
        raise ValueError("band must be positive")
    after = time >= start
    outside = after & (numpy.abs(values - target) > band)
    if not numpy.any(after):
        raise ValueError("waveform ends before start")
    if not numpy.any(outside):
        return 0.0
    last = int(numpy.nonzero(outside)[0][-1])
    if last + 1 >= time.size:
        raise ValueError("waveform never settles within the band")
    return float(time[last + 1] - start)


def mismatch_pct(up, down):
    """Worst |up - down| over the sweep, as a share of their mean, in percent."""
    up = numpy.asarray(up, dtype=float)
    down = numpy.asarray(down, dtype=float)
    if up.size == 0 or up.shape != down.shape:
        raise ValueError("up and down sweeps are empty or of different length")
    if not (numpy.all(numpy.isfinite(up)) and numpy.all(numpy.isfinite(down))):
        raise ValueError("sweep holds non-finite values")
    mean = 0.5 * (up + down)
    if numpy.any(mean <= 0):
        raise ValueError("a pump current is zero or of the wrong sign")
    return float(numpy.max(numpy.abs(up - down) / mean) * 100.0)


def static_error_ps(charge_c, current_a, cycles):
    """Timing offset that cancels the net charge of one cycle: t = Q / I."""
    if cycles <= 0:
        raise ValueError("no cycles measured")
    if not numpy.isfinite(charge_c) or not numpy.isfinite(current_a):
        raise ValueError("charge or current is not a number")
    if current_a <= 0:
        raise ValueError("pump current must be positive")
    return charge_c / cycles / current_a * 1e12


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise ValueError("no values")
    if not all(numpy.isfinite(value) for value in values):
        raise ValueError("a value is not a number")
    return max(values, key=abs)


def trim_error_pct(currents, reference):
    """Worst deviation of the code currents from reference x STEP^(code - MID_CODE), in percent."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (16,):
        raise ValueError("expected one current for each of the 16 codes")
    if reference <= 0 or numpy.any(currents <= 0):
        raise ValueError("currents must be positive")
    ideal = reference * STEP ** (numpy.arange(16) - MID_CODE)
    return float(numpy.max(numpy.abs(currents / ideal - 1.0)) * 100.0)


def trim_step_spread_pct(currents):
    """Worst deviation of each code-to-code ratio from STEP, in percent."""
    currents = numpy.asarray(currents, dtype=float)
    if currents.shape != (16,) or numpy.any(currents <= 0):
        raise ValueError("expected 16 positive currents")
    ratios = currents[1:] / currents[:-1]
    return float(numpy.max(numpy.abs(ratios / STEP - 1.0)) * 100.0)


def sweep_columns(rows, count):
    table = numpy.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise spice.SimulationError(f"expected {2 * count} columns, got {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def cycle_charges(time, current, period, count):
    """Charge of each whole cycle, trapezoidal like the integration itself."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.size < 4 or time.shape != current.shape:
        raise ValueError("waveform too short or garbled")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(current))):
        raise ValueError("waveform holds non-finite values")
    if numpy.any(numpy.diff(time) <= 0):
        raise ValueError("time does not increase")
    if time[0] > 0 or time[-1] < count * period * (1 - 1e-9):
        raise ValueError("waveform does not cover every cycle")
    edges = numpy.arange(count + 1) * period
    charge = numpy.concatenate([[0.0], numpy.cumsum(0.5 * (current[1:] + current[:-1]) * numpy.diff(time))])
    at_edges = numpy.interp(edges, time, charge)
    return numpy.diff(at_edges)


def settled_charge(cycles, tolerance=SETTLED_FC * 1e-15):
    """Charge a cycle once the pump has settled after a skew step, and the change between the kept cycles.

    The cycles passed are those after the first one of a step. The last two must agree within
    tolerance, or the pump has not settled and the charge is refused.
    """
    cycles = numpy.asarray(cycles, dtype=float)
    if cycles.size < 2:
        raise ValueError("fewer than two cycles")
    if not numpy.all(numpy.isfinite(cycles)):
        raise ValueError("a cycle charge is not a number")
    change = float(cycles[-1] - cycles[-2])
    if abs(change) > tolerance:
        raise ValueError(f"the charge still moves by {change * 1e15:+.4f} fC a cycle, "
                         f"above {tolerance * 1e15:g} fC")
    return float(cycles[-1]), change


def offset_deck(header, cells, seed=None, skews=OFFSET_SKEWS_PS, cycles=OFFSET_CYCLES, warm=OFFSET_WARM_CYCLES):
    """The offset deck with its skews and timing filled in, and the mismatch seed of a sample."""
    if len(skews) != 3:
        raise ValueError(f"the offset deck steps through three skews, not {len(skews)}")
    if FIRST_EDGE_NS * 1e3 + min(skews) < QUIET_NS * 1e3 + 100.0:
        raise ValueError(f"a divider edge at {min(skews):+.0f} ps falls inside the deck's first {QUIET_NS:g} ns")
    values = {name: skew * 1e-12 for name, skew in zip(("skew_a", "skew_b", "skew_c"), skews)}
    values.update(cycles=cycles, warm=warm, period=PERIOD_NS * 1e-9, first=FIRST_EDGE_NS * 1e-9, lead=WINDOW_LEAD_NS * 1e-9,
                  quiet=QUIET_NS * 1e-9, quiet_points=QUIET_POINTS)
    return plain_deck("pump_offset", header, cells, seed, values)


def check_quiet(log, deck):
    """Fails on an offset deck that ended itself because its time step was cut before the first clock edge."""
    count = read_figures(log, ["quiet_points"], deck)["quiet_points"]
    if count > QUIET_POINTS:
        raise spice.SimulationError(f"{deck}: {count:.0f} time points in the first {QUIET_NS:g} ns with the pfd held, "
                                    f"above {QUIET_POINTS}: its 25 ps steps fail Newton, so the deck was ended "
                                    f"rather than left to stall")
    return count


def run_offset(text, run_dir, name, label):
    """Run an offset deck, and once more with plain trapezoidal steps when it falls behind its pace."""
    if DAMPED_STEPS not in text:
        raise ValueError(f"{label}: the deck has no line {DAMPED_STEPS!r} to set its steps")
    for steps in (DAMPED_STEPS, PLAIN_STEPS):
        log, seconds = run_deck(text.replace(DAMPED_STEPS, steps), run_dir, name, ["offset.txt"])
        check_quiet(log, label)
        figures = read_figures(log, ["offset_points", "offset_end_s", "offset_crawled"], label)
        if not figures["offset_crawled"]:
            if figures["offset_end_s"] < deck_stop() - 1e-12:
                raise spice.SimulationError(f"{label}: ended at {figures['offset_end_s'] * 1e9:.2f} ns "
                                            f"without crawling")
            return log, seconds
        print(f"pump: {label} fell behind its pace at {figures['offset_points']:.0f} time points and "
              f"{figures['offset_end_s'] * 1e9:.2f} ns with {steps}", flush=True)
    raise spice.SimulationError(f"{label}: fell behind its pace with damped and with plain trapezoidal "
                                f"steps, so it wrote no record")


def deck_stop(cycles=OFFSET_CYCLES, warm=OFFSET_WARM_CYCLES):
    """Stop time of the offset deck, as its stop parameter gives it."""
    return (FIRST_EDGE_NS - WINDOW_LEAD_NS + (warm + 3 * cycles) * PERIOD_NS + 0.1) * 1e-9


def offset_charges(run_dir, skews=OFFSET_SKEWS_PS, name="offset", cycles=OFFSET_CYCLES, warm=OFFSET_WARM_CYCLES):
    """Settled net charge a cycle of the integral and proportional pump at each vi and skew.

    The cycles are counted from WINDOW_LEAD_NS before each ref edge; the warm cycles
    before the first skew's and the first cycle after each step are left out.
    """
    path = pathlib.Path(run_dir) / f"{name}.txt"
    if not path.exists():
        raise spice.SimulationError(f"offset record {path} not found")
    try:
        time, waves = sweep_columns(spice.read_table(path), 2 * len(VI_POINTS_V))
        start = (FIRST_EDGE_NS - WINDOW_LEAD_NS) * 1e-9
        charges = {}
        for index, volts in enumerate(VI_POINTS_V):
            # the ammeter current flows from the pump into the hold source
            entry = [cycle_charges(time - start, wave, PERIOD_NS * 1e-9, warm + len(skews) * cycles)
                     for wave in waves[2 * index: 2 * index + 2]]
            for position, _ in enumerate(skews):
                span = slice(warm + position * cycles + 1, warm + (position + 1) * cycles)
                charges[(volts, position)] = tuple(settled_charge(cycle[span])[0] for cycle in entry)
    except (ValueError, spice.SimulationError) as error:
        raise spice.SimulationError(f"offset record {path}: {error}") from error
    return charges


class OutOfReach(ValueError):
    """A line whose zero lies beyond the skews it was fitted on; root is where the line puts it."""

    def __init__(self, message, root):
        super().__init__(message)
        self.root = root


def around(root, half=RESTEP_HALF_PS):
    """Three skews centred on a zero found beyond the first deck's skews.

    A zero beyond reach lies above +35 ps or below -65 ps, so with a half span of 40 ps no
    skew falls where div leads ref by 10 to 21 ps, which stalls the deck."""
    middle = float(round(root))
    return (middle - half, middle, middle + half)


def line_zero(skews, charges, reach=REACH_PS, share=RESIDUAL_SHARE):
    """Least-squares line of charge against skew, and the skew where it crosses zero.

    Returns the zero, slope, intercept and worst residual. The line must fall as
    div lags further, cross zero within reach of the skews and fit every point
    within share of the charge span that it covers.
    """
    skews = numpy.asarray(skews, dtype=float)
    charges = numpy.asarray(charges, dtype=float)
    if skews.ndim != 1 or skews.shape != charges.shape or skews.size < 3:
        raise ValueError(f"need three or more skews with one charge each, got {skews.size} and {charges.size}")
    if not (numpy.all(numpy.isfinite(skews)) and numpy.all(numpy.isfinite(charges))):
        raise ValueError("a skew or charge is not a number")
    if numpy.ptp(skews) <= 0:
        raise ValueError("the skews do not differ")

    # fit the line
    slope, intercept = numpy.polyfit(skews, charges, 1)
    if slope >= 0:
        raise ValueError(f"net charge does not fall as div lags further (slope {slope:.3g} C/ps)")
    residual = float(numpy.max(numpy.abs(charges - (slope * skews + intercept))))

    # check the zero and the fit
    root = -intercept / slope
    if not skews.min() - reach <= root <= skews.max() + reach:
        raise OutOfReach(f"zero at {root:+.1f} ps lies more than {reach:g} ps outside the skews "
                         f"{skews.min():+.1f} to {skews.max():+.1f} ps", float(root))
    span = abs(slope) * numpy.ptp(skews)
    if residual > share * span:
        raise ValueError(f"worst residual {residual:.3g} C is {100 * residual / span:.1f}% of the charge span, "
                         f"above {100 * share:g}%")
    return float(root), float(slope), float(intercept), residual


def find_offsets(run_dir, header, deck_cells, seed=None):
    """Skew of zero integral-pump charge at each vi, from one deck at the three skews."""
    print("pump: offset deck, div after ref by " + ", ".join(f"{skew:+.0f}" for skew in OFFSET_SKEWS_PS) + " ps",
          flush=True)
    log, seconds = run_offset(offset_deck(header, deck_cells, seed), run_dir, "offset", "offset deck")
    print(f"pump: offset deck done in {seconds:.1f} s", flush=True)
    charges = offset_charges(run_dir)

    # fit each vi and take the proportional charge on its own line at the zero
    fits = {}
    beyond = {}
    for volts in VI_POINTS_V:
        try:
            fits[volts] = fit_offset(volts, OFFSET_SKEWS_PS, charges)
        except OutOfReach as error:
            beyond[volts] = error
        except ValueError as error:
            raise ValueError(f"static error at vi {volts} V: {error}") from error
    if not beyond:
        return fits

    # a zero beyond reach is measured again on three skews around it; the farthest sets them
    farthest = max(beyond.values(), key=lambda error: abs(error.root))
    skews = around(farthest.root)
    print(f"pump: zero beyond the skews at vi {', '.join(f'{volts} V' for volts in beyond)} "
          f"({farthest}); offset deck again at " + ", ".join(f"{skew:+.0f}" for skew in skews) + " ps", flush=True)
    log, seconds = run_offset(offset_deck(header, deck_cells, seed, skews=skews), run_dir, "offset_beyond",
                              "second offset deck")
    print(f"pump: second offset deck done in {seconds:.1f} s", flush=True)
    again = offset_charges(run_dir, skews=skews)
    for volts in beyond:
        try:
            fits[volts] = fit_offset(volts, skews, again)
        except ValueError as error:
            raise ValueError(f"static error at vi {volts} V, second deck: {error}") from error
    return fits


def fit_offset(volts, skews, charges):
    """Line fit of one vi's integral charge, with the proportional charge read at its zero."""
    integral = [charges[(volts, position)][0] for position in range(len(skews))]
    proportional = [charges[(volts, position)][1] for position in range(len(skews))]
    root, slope, intercept, residual = line_zero(skews, integral)
    line = numpy.polyfit(skews, proportional, 1)
    print(f"pump: vi {volts} V, slope {slope * 1e15:+.4f} fC/ps, intercept {intercept * 1e15:+.4f} fC, "
          f"worst residual {residual * 1e15:.4f} fC, zero with div {root:+.1f} ps after ref", flush=True)
    return {"root": root, "slope": slope, "intercept": intercept, "residual": residual,
            "proportional": float(numpy.polyval(line, root))}


def evaluate_offsets(fits):
    result = {}
    for volts in VI_POINTS_V:
        fit = fits[volts]
        result[f"ii_static_error_{label(volts)}_ps"] = fit["root"]
        result[f"ii_slope_{label(volts)}_ua"] = -fit["slope"] * 1e12 * 1e6
        result[f"ii_residual_{label(volts)}_fc"] = fit["residual"] * 1e15
        result[f"ip_charge_{label(volts)}_fc"] = fit["proportional"] * 1e15
    result["static_error_ps"] = abs(worst_magnitude([fits[volts]["root"] for volts in VI_POINTS_V]))
    return result


def defined(text):
    return {name.lower() for name in netlist.SUBCKT.findall(text)}


def extra_cells(run_dir, cells_path):
    """Bench cells and kit inverters that the leaf netlist lacks, as one include (or None)."""
    have = defined(pathlib.Path(cells_path).read_text())
    leaves = [name for name in CELLS if name not in have]
    text = ""
    if leaves:
        print(f"pump: leaf netlist lacks {', '.join(leaves)}, taking them from cells/", file=sys.stderr, flush=True)
        text = "\n".join(netlist.CELLS.joinpath(f"{name}.spice").read_text() for name in leaves)
    kit = {name for name in netlist.referenced(text) | set(DRIVERS) if name.startswith("sky130_fd_sc_hd__")}
    kit -= have
    text += netlist.kit_subckts(sorted(kit)) if kit else ""
    if not text:
        return None
    path = pathlib.Path(run_dir) / "extra_cells.spice"
    path.write_text(text)
    return path


def sample_seed(given=None):
    """The mismatch sample of this run, or None; signoff sets SIGNOFF_SEED empty on its nominal runs."""
    if given is not None:
        return given
    return os.environ.get("SIGNOFF_SEED") or None


def measure(corner, seed=None, overrides=None):
    seed = sample_seed(seed)
    overrides = dict(overrides or {})
    label = bench.run_label(corner, overrides)
    run_dir = spice.run_folder(f"pump/{label}" + (f"_seed{seed}" if seed is not None else ""))
    if os.environ.get("SIGNOFF_HEADER") and not overrides:
        header = spice.header(run_dir, corner)
    else:
        header = spice.header(run_dir, corner, mismatch=seed is not None, **overrides)
    cells = netlist.bench_netlist(CELLS, run_dir)
    extra = extra_cells(run_dir, cells)
    vdd = overrides.get("vdd", corners.corner(corner)["vdd"])
    if os.environ.get("SIGNOFF_HEADER"):
        match = re.search(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), re.MULTILINE)
        if match:
            vdd = float(match.group(1))
    print(f"pump: corner {corner}, vdd {vdd} V, seed {seed}", flush=True)
    nominal = seed is None
    result = {}

    deck_cells = bench_cells(run_dir, cells, extra)

    # currents, trim and forcing, then the replica loop and the filter
    if nominal:
        result.update(currents(run_dir, header, deck_cells, vdd))
        print("pump: replica loop gain", flush=True)
        with deck_named("pump_loop"):
            open_cell = pathlib.Path(run_dir) / "cp_open.spice"
            open_cell.write_text(broken_loop_cell(pathlib.Path(cells).read_text()))
            loop_cells = bench_cells(run_dir, cells, extra, "loop_cells", [open_cell])
            _, seconds = run_deck(plain_deck("pump_loop", header, loop_cells), run_dir, "loop", ["loop.txt"])
            print(f"pump: done in {seconds:.1f} s", flush=True)
            result.update(evaluate_loop(run_dir, loop_names()))
        print("pump: loop filter", flush=True)
        with deck_named("pump_filter"):
            values = {"preset_time": PRESET_NS * 1e-9, "stop": FILTER_STOP_NS * 1e-9}
            log, seconds = run_deck(plain_deck("pump_filter", header, deck_cells, values=values), run_dir, "filter",
                                    ["filter.txt"])
            print(f"pump: done in {seconds:.1f} s", flush=True)
            result.update(evaluate_filter(run_dir, log, vdd))

    # static phase error behind the pfd
    with deck_named("pump_offset"):
        result.update(evaluate_offsets(find_offsets(run_dir, header, deck_cells, seed)))

    # measure compliance and forced points on the lowest supply
    if nominal:
        result.update(compliance(corner, cells, extra, overrides))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    result["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    return result


def currents(run_dir, header, deck_cells, vdd):
    """Pump currents at every held output, then the trim codes and forcing at 0.9 V, each operating point checked."""
    print("pump: currents at " + ", ".join(f"{volts:g}" for volts in POINTS_V) + " V", flush=True)
    with deck_named("pump_currents"):
        dumps = [f"currents_op_{label(volts)}" for volts in POINTS_V]
        log, seconds = run_deck(plain_deck("pump_currents", header, deck_cells), run_dir, "currents", dumps)
        print(f"pump: done in {seconds:.1f} s", flush=True)
        for dump in dumps:
            check_rails(pathlib.Path(run_dir) / dump, vdd)

    print("pump: trim codes and forcing at 0.9 V", flush=True)
    with deck_named("pump_trim"):
        dumps = [f"trim_op_{code}" for code in range(CODES)] + ["force_up_op", "force_dn_op"]
        trim_log, seconds = run_deck(plain_deck("pump_trim", header, deck_cells), run_dir, "trim", dumps)
        print(f"pump: done in {seconds:.1f} s", flush=True)
        for dump in dumps:
            check_rails(pathlib.Path(run_dir) / dump, vdd)
    return evaluate(log, trim_log)


def temperature_label(celsius):
    return f"m{-celsius:g}" if celsius < 0 else f"{celsius:g}"


def temperature_figures(log, names, temperatures=TEMPERATURES):
    """Figures printed as name_T = value, each name once at each temperature."""
    found = {}
    for line in log.splitlines():
        match = TEMPERATURE_FIGURE.match(line)
        if match:
            key = (match.group(1), int(match.group(2)))
            if key in found:
                raise spice.SimulationError(f"figure {key[0]} at {key[1]} C printed twice")
            found[key] = float(match.group(3))
    table = {}
    for name in names:
        for celsius in temperatures:
            if (name, celsius) not in found:
                raise spice.SimulationError(f"figure {name} at {celsius} C missing from the log")
            if not numpy.isfinite(found[(name, celsius)]):
                raise spice.SimulationError(f"figure {name} at {celsius} C is {found[(name, celsius)]}")
            table[(name, celsius)] = found[(name, celsius)]
    return table


def check_sweep(volts, up, down):
    volts = numpy.asarray(volts, dtype=float)
    up = numpy.asarray(up, dtype=float)
    down = numpy.asarray(down, dtype=float)
    if volts.size < 2 or not (volts.shape == up.shape == down.shape):
        raise ValueError("sweep is empty or its columns differ in length")
    if not (numpy.all(numpy.isfinite(volts)) and numpy.all(numpy.isfinite(up)) and numpy.all(numpy.isfinite(down))):
        raise ValueError("sweep holds non-finite values")
    if numpy.any(numpy.diff(volts) <= 0):
        raise ValueError("sweep voltages do not rise")
    return volts, up, down


def mismatch_at(volts, up, down, point):
    """Signed up/dn mismatch at one output voltage, interpolated, in percent of the mean."""
    volts, up, down = check_sweep(volts, up, down)
    if not volts[0] <= point <= volts[-1]:
        raise ValueError(f"{point:.3f} V lies outside the sweep")
    up_a = numpy.interp(point, volts, up)
    down_a = numpy.interp(point, volts, down)
    mean = 0.5 * (up_a + down_a)
    if mean <= 0:
        raise ValueError(f"pump current is zero or of the wrong sign at {point:.3f} V")
    return float(100.0 * (up_a - down_a) / mean)


def balanced_range(volts, up, down, center, tolerance_pct=BALANCE_PCT):
    """Lowest and highest output voltage of the stretch around center where up and dn agree within tolerance.

    The excess |up - dn| - tolerance x mean is interpolated linearly, so an edge
    falls between two sweep points, and a sweep end that is still balanced is
    returned as that end.
    """
    volts, up, down = check_sweep(volts, up, down)
    if not volts[0] <= center <= volts[-1]:
        raise ValueError(f"center {center:.3f} V lies outside the sweep")
    excess = numpy.abs(up - down) - tolerance_pct / 100.0 * 0.5 * (up + down)
    at_center = float(numpy.interp(center, volts, excess))
    if at_center > 0:
        raise ValueError(f"up and dn differ by more than {tolerance_pct:g}% at {center:.3f} V")

    def edge(order):
        previous_v, previous_excess = center, at_center
        for index in order:
            if excess[index] > 0:
                fraction = previous_excess / (previous_excess - excess[index])
                return float(previous_v + fraction * (volts[index] - previous_v))
            previous_v, previous_excess = volts[index], excess[index]
        return float(previous_v)

    above = [index for index in range(volts.size) if volts[index] > center]
    below = [index for index in reversed(range(volts.size)) if volts[index] < center]
    return edge(below), edge(above)


def read_sweep(path, points):
    volts, columns = sweep_columns(spice.read_table(path), 4)
    if volts.size != points:
        raise spice.SimulationError(f"{path} holds {volts.size} points, expected {points}")
    return volts, columns


def evaluate_compliance(run_dir, forced_log, temperatures=TEMPERATURES, points=None):
    """R12 figures from the sweeps and the forced-point log of one run folder."""
    if points is None:
        start, stop, step = SWEEP_V
        points = int(round((stop - start) / step)) + 1
    forced = temperature_figures(forced_log, FORCED_NAMES, temperatures)
    result = {}
    tops, bottoms, margins, forced_mismatches = [], [], [], []
    for celsius in temperatures:
        tag = temperature_label(celsius)
        volts, (up_p, down_p, up_i, down_i) = read_sweep(pathlib.Path(run_dir) / f"compliance_{celsius}.txt", points)
        vcm = forced[("vcm", celsius)]
        high, low = forced[("forced_up", celsius)], forced[("forced_dn", celsius)]
        result[f"vcm_{tag}_v"] = vcm
        result[f"forced_up_{tag}_v"] = high
        result[f"forced_dn_{tag}_v"] = low
        result[f"force_up_{tag}_ua"] = forced[("force_up", celsius)] * 1e6
        result[f"force_dn_{tag}_ua"] = forced[("force_dn", celsius)] * 1e6
        for prefix, up, down in (("ip", up_p, down_p), ("ii", up_i, down_i)):
            bottom, top = balanced_range(volts, up, down, vcm)
            result[f"{prefix}_balanced_bottom_{tag}_v"] = bottom
            result[f"{prefix}_balanced_top_{tag}_v"] = top
            result[f"{prefix}_up_vcm_{tag}_ua"] = float(numpy.interp(vcm, volts, up)) * 1e6
            result[f"{prefix}_dn_vcm_{tag}_ua"] = float(numpy.interp(vcm, volts, down)) * 1e6
            tops.append(top)
            bottoms.append(bottom)
            margins += [top - high, low - bottom]
            for side, point in (("up", high), ("dn", low)):
                value = mismatch_at(volts, up, down, point)
                result[f"{prefix}_mismatch_forced_{side}_{tag}_pct"] = value
                forced_mismatches.append(value)
    result["balanced_top_v"] = min(tops)
    result["balanced_bottom_v"] = max(bottoms)
    result["forced_top_v"] = max(result[f"forced_up_{temperature_label(c)}_v"] for c in temperatures)
    result["forced_bottom_v"] = min(result[f"forced_dn_{temperature_label(c)}_v"] for c in temperatures)
    result["forced_margin_v"] = min(margins)
    result["forced_mismatch_pct"] = abs(worst_magnitude(forced_mismatches))
    return result


def compliance(corner, cells, extra, overrides=None):
    """Pump currents across the output and the forced points, on the lowest supply at three temperatures.

    Of a crossing's overrides the tap supply and the passives apply here, since the deck sets its own
    supply and temperatures.
    """
    overrides = overrides or {}
    run_dir = spice.run_folder(f"pump/{bench.run_label(corner, overrides)}/compliance")
    header = run_dir / "header.spice"
    header.write_text(corners.header_text(corner, vdd=COMPLIANCE_VDD, vosc=overrides.get("vosc"),
                                          passives=overrides.get("passives")))
    deck_cells = bench_cells(run_dir, cells, extra)

    print(f"pump: compliance at {COMPLIANCE_VDD} V over " + ", ".join(f"{c} C" for c in TEMPERATURES), flush=True)
    with deck_named("pump_compliance"):
        sweeps = [f"compliance_{celsius}.txt" for celsius in TEMPERATURES]
        log, seconds = run_deck(plain_deck("pump_compliance", header, deck_cells), run_dir, "compliance", sweeps)
        done = temperature_figures(log, ["sweep_done"])
        if not all(value == 1 for value in done.values()):
            raise spice.SimulationError("a compliance sweep did not finish")
        print(f"pump: compliance sweeps done in {seconds:.1f} s", flush=True)
    with deck_named("pump_forced"):
        dumps = [f"forced_op_{celsius}" for celsius in TEMPERATURES]
        forced_log, seconds = run_deck(plain_deck("pump_forced", header, deck_cells), run_dir, "forced", dumps)
        for dump in dumps:
            check_rails(run_dir / dump, COMPLIANCE_VDD)
        temperature_figures(forced_log, FORCED_NAMES)
        print(f"pump: forced points done in {seconds:.1f} s", flush=True)
    with deck_named("pump_compliance"):
        return evaluate_compliance(run_dir, forced_log)


def evaluate_loop(run_dir, vectors):
    """Worst phase margin of the replica loops, and the unity-gain frequency of each pump."""
    table = numpy.asarray(spice.read_table(pathlib.Path(run_dir) / "loop.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 4 * len(vectors):
        raise spice.SimulationError(f"loop gain table has shape {table.shape}")
    result = {}
    margins = []
    for index, name in enumerate(vectors):
        frequency = table[:, 4 * index]
        crossing, margin = phase_margin(frequency, table[:, 4 * index + 1], table[:, 4 * index + 3])
        prefix = "ip" if name.startswith("p") else "ii"
        result[f"{prefix}_loop_ugf_{name[1:]}_mhz"] = crossing / 1e6
        result[f"{prefix}_loop_pm_{name[1:]}_deg"] = margin
        margins.append(margin)
    result["loop_pm_deg"] = min(margins)
    return result


def evaluate_filter(run_dir, log, vdd):
    """Filter values and settling times of one finished filter run."""
    found = read_figures(log, ["rp_ohm", "cp_f", "ci_f"], "pump_filter.sp")
    result = {"rp_kohm": found["rp_ohm"] / 1e3, "cp_pf": found["cp_f"] * 1e12, "ci_pf": found["ci_f"] * 1e12}
    time, (vcm, vi, supply) = sweep_columns(spice.read_table(pathlib.Path(run_dir) / "filter.txt"), 3)

    # settle vcm to its level just before the preset, then vi onto vcm
    before = time < PRESET_NS * 1e-9
    if numpy.count_nonzero(before) < 10 or numpy.count_nonzero(~before) < 10:
        raise ValueError("filter run does not span the preset")
    level = float(vcm[before][-1])
    result["vcm_v"] = level
    result["vcm_settle_ns"] = settle_time(time[before], vcm[before], level, 0.0, SETTLE_BAND * level) * 1e9
    step = abs(level - 0.3)
    result["preset_settle_ns"] = settle_time(time, vi - vcm, 0.0, PRESET_NS * 1e-9, SETTLE_BAND * step) * 1e9
    return result


def evaluate(log, trim_log, points=POINTS_V):
    """Figures of the currents deck and the trim deck."""
    names = [f"{kind}_{pump}{label(volts)}_a" for pump in PUMPS for volts in points for kind in ("excess", "sink", "ref")]
    found = read_figures(log, names, "deck pump_currents.sp")
    names = [f"trim_{pump}_{code}" for pump in PUMPS for code in range(CODES)]
    names += [f"force_{side}_{pump}_a" for side in ("up", "dn") for pump in PUMPS]
    trim = read_figures(trim_log, names, "deck pump_trim.sp")
    result = {}

    # currents at each point
    mismatches = []
    currents = {}
    for pump in PUMPS:
        prefix = "ip" if pump == "p" else "ii"
        for volts in points:
            tag = f"{pump}{label(volts)}"
            down = found[f"sink_{tag}_a"]
            up = down + found[f"excess_{tag}_a"]
            currents[tag] = (up, down, found[f"ref_{tag}_a"])
            mismatches.append(mismatch_pct([up], [down]))
            result[f"{prefix}_dn_{label(volts)}_ua"] = down * 1e6
            result[f"{prefix}_mismatch_{label(volts)}_pct"] = 100.0 * (up - down) / (0.5 * (up + down))
            if volts == 0.9:
                result[f"{prefix}_up_ua"] = up * 1e6
                result[f"{prefix}_dn_ua"] = down * 1e6
                result[f"{prefix}_ref_ua"] = currents[tag][2] * 1e6
    result["mismatch_pct"] = max(mismatches)

    # trim codes
    for pump in PUMPS:
        prefix = "ip" if pump == "p" else "ii"
        codes = [trim[f"trim_{pump}_{code}"] for code in range(CODES)]
        for code, value in enumerate(codes):
            result[f"{prefix}_code{code}_ua"] = value * 1e6
        result[f"{prefix}_trim_error_pct"] = trim_error_pct(codes, currents[f"{pump}0p9"][2])
        result[f"{prefix}_trim_step_pct"] = trim_step_spread_pct(codes)

    # forcing
    for pump in PUMPS:
        prefix = "ip" if pump == "p" else "ii"
        result[f"{prefix}_force_up_ua"] = trim[f"force_up_{pump}_a"] * 1e6
        result[f"{prefix}_force_dn_ua"] = -trim[f"force_dn_{pump}_a"] * 1e6

    return result


def check_figures(result):
    """Fails on a figure that is not a finite number, so that none is printed."""
    for name, value in result.items():
        if not numpy.isfinite(value):
            raise spice.SimulationError(f"figure {name} is {value}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, help="mismatch sample, as SIGNOFF_SEED gives it")
    bench.crossing_options(parser)
    args = parser.parse_args()
    bench.check_setup([args.corner], cells=CELLS)
    seed = sample_seed(args.seed)
    sample = f"sample {seed}" if seed is not None else "no mismatch"
    try:
        result = measure(args.corner, seed, bench.overrides_of(args))
        check_figures(result)
    except (spice.SimulationError, ValueError, FileNotFoundError) as error:
        print(f"pump: FAILED at {args.corner}, {sample}: {error}", file=sys.stderr)
        # a failed run still spent its CPU time, which the sign-off's sum must count
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.6g}", flush=True)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "pump"))
