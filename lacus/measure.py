"""Loop measurements from PFD input waveforms."""
import math

import numpy as np

LOCK_LIMIT = 40e-12
LOCK_CYCLES = 10


class MeasurementError(ValueError):
    pass


def _samples(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.ndim != 1:
        raise MeasurementError("waveforms must be one-dimensional")
    if time.size != values.size:
        raise MeasurementError(f"time has {time.size} samples but the signal has {values.size}")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not run backwards")
    return time, values


def rising_edges(time, values, threshold):
    """Times at which values rises through threshold, by linear interpolation."""
    time, values = _samples(time, values)
    below = values[:-1] < threshold
    above = values[1:] >= threshold
    index = np.nonzero(below & above)[0]
    v0 = values[index]
    v1 = values[index + 1]
    t0 = time[index]
    t1 = time[index + 1]
    return t0 + (threshold - v0) / (v1 - v0) * (t1 - t0)


def phase_errors(ref_edges, div_edges, period):
    """Per reference edge, t_div - t_ref to the nearest divider edge (positive when div lags).

    Reference edges with no divider edge within half a period on either side are skipped
    only at the two ends of the record, where the other clock may not have started or
    may have been cut off; a gap in the middle is an error.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if period <= 0 or not math.isfinite(period):
        raise MeasurementError(f"reference period must be positive, got {period}")
    if ref_edges.size == 0:
        raise MeasurementError("no reference edges")
    if div_edges.size == 0:
        raise MeasurementError("no divider edges")
    if np.any(np.diff(ref_edges) <= 0) or np.any(np.diff(div_edges) <= 0):
        raise MeasurementError("edge times must increase")

    # pair each reference edge with its nearest divider edge
    position = np.searchsorted(div_edges, ref_edges)
    before = div_edges[np.clip(position - 1, 0, div_edges.size - 1)]
    after = div_edges[np.clip(position, 0, div_edges.size - 1)]
    nearest = np.where(np.abs(after - ref_edges) < np.abs(before - ref_edges), after, before)
    error = nearest - ref_edges
    paired = np.abs(error) <= period / 2

    # drop unpaired edges at the ends only
    found = np.nonzero(paired)[0]
    if found.size == 0:
        raise MeasurementError("no divider edge lies within half a period of any reference edge")
    first, last = found[0], found[-1]
    if not np.all(paired[first:last + 1]):
        gap = ref_edges[first + np.nonzero(~paired[first:last + 1])[0][0]]
        raise MeasurementError(f"divider edge missing near the reference edge at {gap:.4e} s")
    return ref_edges[first:last + 1], error[first:last + 1]


def lock_error(errors, cycles=LOCK_CYCLES):
    """Largest |error| over the last cycles reference cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasurementError(f"need {cycles} reference cycles, got {errors.size}")
    if not np.all(np.isfinite(errors)):
        raise MeasurementError("phase error holds a value that is not finite")
    return float(np.max(np.abs(errors[-cycles:])))


def settled(errors, limit=LOCK_LIMIT, cycles=LOCK_CYCLES):
    """True when every one of the last cycles errors is within limit."""
    return lock_error(errors, cycles) <= limit


def settle_time(edge_times, errors, limit=LOCK_LIMIT):
    """Reference edge from which the error stays within limit to the end, or None."""
    edge_times = np.asarray(edge_times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if edge_times.size != errors.size or errors.size == 0:
        raise MeasurementError("edge times and errors must be non-empty and of equal length")
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return float(edge_times[0])
    if outside[-1] == errors.size - 1:
        return None
    return float(edge_times[outside[-1] + 1])


def whole_cycles(ref_edges, start, stop=None):
    """First and last reference edges bounding whole cycles inside [start, stop]."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    stop = math.inf if stop is None else stop
    inside = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
    if inside.size < 2:
        raise MeasurementError("fewer than two reference edges in the power window")
    return float(inside[0]), float(inside[-1])


def average_power(time, supplies, start, stop):
    """Mean of the sum of v*i over [start, stop]; supplies are (volts, current into the circuit)."""
    time = np.asarray(time, dtype=float)
    if not supplies:
        raise MeasurementError("no supplies given")
    if not stop > start:
        raise MeasurementError("power window must have positive length")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError("power window runs outside the record")
    total = 0.0
    for volts, current in supplies:
        time_checked, current = _samples(time, current)
        inside = (time_checked > start) & (time_checked < stop)
        points = np.concatenate(([start], time_checked[inside], [stop]))
        values = np.interp(points, time_checked, current)
        total += volts * float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2))
    return total / (stop - start)


def read_raw(path):
    """Vectors of an ngspice binary raw file of real data, by name."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasurementError(f"{path} is not a binary raw file")
    names = []
    points = None
    reading = False
    for line in data[:marker].decode(errors="replace").splitlines():
        if reading:
            fields = line.split()
            if len(fields) >= 2 and fields[0].isdigit():
                names.append(fields[1].lower())
                continue
            reading = False
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasurementError(f"{path} holds complex data")
        elif line.startswith("Variables:"):
            reading = True
    if not names or points is None:
        raise MeasurementError(f"{path} has no variable list or point count")
    body = data[marker + len(b"Binary:\n"):]
    expected = points * len(names) * 8
    if len(body) < expected:
        raise MeasurementError(f"{path} holds {len(body)} bytes of data, expected {expected}")
    table = np.frombuffer(body[:expected], dtype="<f8").reshape(points, len(names))
    return {name: table[:, column].copy() for column, name in enumerate(names)}


def _finite_series(values, name, least):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if values.size < least:
        raise MeasurementError(f"{name} needs at least {least} values, got {values.size}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a value that is not finite")
    return values


def step_response_difference(measured, modelled, step=None):
    """Largest |modelled - measured| phase error, in percent of the step.

    Both series hold one error a reference cycle from the same first enabled edge. The step
    is the first measured error unless given.
    """
    measured = _finite_series(measured, "measured errors", 2)
    modelled = _finite_series(modelled, "modelled errors", 2)
    if measured.size != modelled.size:
        raise MeasurementError(f"{measured.size} measured cycles against {modelled.size} modelled")
    step = float(measured[0]) if step is None else float(step)
    if not math.isfinite(step) or abs(step) < 1e-15:
        raise MeasurementError(f"the phase step must be finite and non-zero, got {step}")
    return float(100 * np.max(np.abs(modelled - measured)) / abs(step))


def cycles_per_period(fast_edges, slow_edges, expected, periods=LOCK_CYCLES):
    """Count of fast edges in each of the first periods slow periods; return the count farthest from expected.

    A period runs from one slow edge up to, not including, the next.
    """
    fast_edges = _finite_series(fast_edges, "fast edges", 2)
    slow_edges = _finite_series(slow_edges, "slow edges", periods + 1)
    if np.any(np.diff(fast_edges) <= 0) or np.any(np.diff(slow_edges) <= 0):
        raise MeasurementError("edge times must increase")
    bounds = slow_edges[:periods + 1]
    if fast_edges[0] >= bounds[0] or fast_edges[-1] < bounds[-1]:
        raise MeasurementError("the fast edges do not cover every period")
    counts = np.diff(np.searchsorted(fast_edges, bounds, side="left"))
    return int(counts[np.argmax(np.abs(counts - expected))])


def correction_sign(errors, vp_offset, vi_change):
    """1 when both controls move to cut the phase error and the error shrinks, else 0.

    errors are successive div minus ref errors from the first enabled edge. Frequency falls as
    vp or vi rises, so a lagging divider (positive error) needs both controls to fall. vp_offset
    is the mean of vp less vcm over the run, vi_change is vi's change over the run.
    """
    errors = _finite_series(errors, "phase errors", 2)
    for name, value in (("vp offset", vp_offset), ("vi change", vi_change)):
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    if abs(errors[0]) < 1e-15:
        raise MeasurementError("the run starts with no phase error")
    wanted = -np.sign(errors[0])
    right_way = np.sign(vp_offset) == wanted and np.sign(vi_change) == wanted
    shrinks = abs(errors[-1]) < abs(errors[0])
    return int(bool(right_way and shrinks))
