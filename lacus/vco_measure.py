"""Oscillator waveform and tuning-table measurements."""
import numpy as np


class MeasurementError(ValueError):
    pass


def rising_crossings(time, signal, level=0.0):
    """Times where signal rises through level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 3:
        raise MeasurementError("time and signal must be equal 1-D arrays of at least 3 points")
    if not np.all(np.isfinite(signal)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("waveform holds non-finite values or time does not rise")
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period(time, signal, settle, cycles_min=20, level=0.0, end=None):
    """Mean period of a differential waveform between settle and end, from its rising crossings."""
    time = np.asarray(time, dtype=float)
    crossings = rising_crossings(time, signal, level)
    crossings = crossings[crossings >= settle]
    if end is not None:
        crossings = crossings[crossings <= end]
    if len(crossings) < cycles_min + 1:
        raise MeasurementError(f"only {len(crossings)} crossings after {settle:g} s, need {cycles_min + 1}")
    spans = np.diff(crossings)
    if spans.max() > 1.5 * spans.min():
        raise MeasurementError("period varies by more than half a cycle, oscillation not settled")
    return (crossings[-1] - crossings[0]) / (len(crossings) - 1)


def first_harmonic(time, signal, settle, period_value):
    """Amplitude of the first harmonic over whole periods after settle."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    cycles = int((time[-1] - settle) / period_value)
    if cycles < 1:
        raise MeasurementError("less than one period after settle")
    start = time[-1] - cycles * period_value
    grid = np.linspace(start, time[-1], cycles * 200, endpoint=False)
    values = np.interp(grid, time, signal)
    phase = 2 * np.pi * (grid - start) / period_value
    cosine = 2 * np.mean(values * np.cos(phase))
    sine = 2 * np.mean(values * np.sin(phase))
    return float(np.hypot(cosine, sine))


def usable_range(table, band_count, window):
    """Lowest and highest frequency with vp at vcm and vi within window.

    table holds rows (band, control, voltage, frequency) with control 'vi' or 'vp'.
    """
    low, high = np.inf, -np.inf
    for band in range(band_count):
        points = _curve(table, band, "vi")
        inside = [(v, f) for v, f in points if window[0] - 1e-9 <= v <= window[1] + 1e-9]
        if len(inside) < 2:
            raise MeasurementError(f"band {band} has fewer than two vi points inside the window")
        edges = [_interpolate(points, window[0]), _interpolate(points, window[1])]
        frequencies = [f for _, f in inside] + edges
        low, high = min(low, min(frequencies)), max(high, max(frequencies))
    return low, high


def band_overlap(table, band_count, window, vcm):
    """Smallest overlap of adjacent bands over the vi window, in % of their own step at vi = vcm.

    Returns (overlap_pct, step) with step the mean spacing of adjacent bands at vi = vcm.
    """
    spans, centres = [], []
    for band in range(band_count):
        points = _curve(table, band, "vi")
        ends = [_interpolate(points, window[0]), _interpolate(points, window[1])]
        spans.append((min(ends), max(ends)))
        centres.append(_interpolate(points, vcm))
    worst = np.inf
    steps = []
    for band in range(band_count - 1):
        step = abs(centres[band] - centres[band + 1])
        if step <= 0:
            raise MeasurementError(f"bands {band} and {band + 1} have the same frequency at vcm")
        steps.append(step)
        overlap = min(spans[band][1], spans[band + 1][1]) - max(spans[band][0], spans[band + 1][0])
        worst = min(worst, 100 * overlap / step)
    return worst, float(np.mean(steps))


def slope_sign(table, band_count, resolution=1e-4):
    """+1 or -1 if df/dv has one sign over every band and control, else 0.

    A step whose frequency change is below resolution (relative) counts as flat and has no sign,
    because the varactors barely move below their inversion onset.
    """
    signs = set()
    for band in range(band_count):
        for control in ("vp", "vi"):
            frequencies = np.array([f for _, f in _curve(table, band, control)])
            steps = np.diff(frequencies)
            moving = np.abs(steps) > resolution * frequencies[:-1]
            signs.update(np.sign(steps[moving]).astype(int).tolist())
    return signs.pop() if len(signs) == 1 else 0


def gains(table, band_count, control, window, vcm):
    """Smallest |df/dv| inside window over every band, and the mean |df/dv| at vcm (Hz/V)."""
    smallest, at_centre = np.inf, []
    for band in range(band_count):
        points = _curve(table, band, control)
        voltages = np.array([v for v, _ in points])
        frequencies = np.array([f for _, f in points])
        slopes = np.abs(np.diff(frequencies) / np.diff(voltages))
        middles = (voltages[1:] + voltages[:-1]) / 2
        inside = (middles >= window[0]) & (middles <= window[1])
        if not inside.any():
            raise MeasurementError(f"band {band} has no {control} slope inside the window")
        smallest = min(smallest, slopes[inside].min())
        at_centre.append(np.interp(vcm, middles, slopes))
    return float(smallest), float(np.mean(at_centre))


def gain_at(table, band_count, control, vcm, half):
    """|f(vcm - half) - f(vcm + half)| / (2 half), averaged over the bands (Hz/V)."""
    if half <= 0:
        raise MeasurementError("half step must be positive")
    values = []
    for band in range(band_count):
        points = _curve(table, band, control)
        span = _interpolate(points, vcm - half) - _interpolate(points, vcm + half)
        values.append(abs(span) / (2 * half))
    return float(np.mean(values))


def mean_gain(table, band_count, control, window):
    """|f(window low) - f(window high)| / window width, averaged over the bands (Hz/V)."""
    values = []
    for band in range(band_count):
        points = _curve(table, band, control)
        span = _interpolate(points, window[0]) - _interpolate(points, window[1])
        values.append(abs(span) / (window[1] - window[0]))
    return float(np.mean(values))


def peak_stress(pairs):
    """Largest |v(a) - v(b)| over named waveform pairs: {name: (va, vb)} -> (volts, name)."""
    if not pairs:
        raise MeasurementError("no terminal pairs given")
    worst, where = -1.0, None
    for name, (first, second) in pairs.items():
        first, second = np.asarray(first, dtype=float), np.asarray(second, dtype=float)
        if first.shape != second.shape or first.size == 0 or not np.all(np.isfinite(first - second)):
            raise MeasurementError(f"pair {name} has unequal, empty or non-finite waveforms")
        value = float(np.max(np.abs(first - second)))
        if value > worst:
            worst, where = value, name
    return worst, where


def _curve(table, band, control):
    points = sorted((float(v), float(f)) for b, c, v, f in table if int(b) == band and c == control)
    if len(points) < 2:
        raise MeasurementError(f"band {band} has fewer than two {control} points")
    if any(not np.isfinite(f) or f <= 0 for _, f in points):
        raise MeasurementError(f"band {band} {control} holds a bad frequency")
    return points


def _interpolate(points, voltage):
    voltages = [v for v, _ in points]
    if voltage < voltages[0] - 1e-9 or voltage > voltages[-1] + 1e-9:
        raise MeasurementError(f"voltage {voltage} outside the swept range")
    return float(np.interp(voltage, voltages, [f for _, f in points]))
