"""Sampled loop model of LACUS."""
import argparse
import cmath
import dataclasses
import math
import pathlib
import sys

import numpy as np

from lacus.model_blocks import (  # noqa: F401
    BANDS, CODES, DIVIDE, ROOT, TRIM_TABLE, Blocks, ModelError, balanced_range, constants, nominal_trim_table,
    frequency, interpolate_blocks, ki, kp, nominal_blocks, nominal_count_difference, pump_current,
    pump_mismatch, pump_shape, read_trim_table, trim_code, trim_table_text)
from lacus.model_loop import Controller, Loop, Sample, cold_start, run_cold_start  # noqa: F401

REFERENCE = 125e6
TARGETS = (3.90e9, 4.00e9, 4.10e9)
CALIBRATION_TARGETS = tuple(3.90e9 + 10e6 * k for k in range(21))
TARGET_RANGE = (3.90e9, 4.10e9)
BOUNDARY_SPAN = 20e6
BOUNDARY_STEP = 2e6
TRIM_BLOCKS = TRIM_TABLE.parent.parent / "tests" / "cases" / "blocks_tt.json"
TRIM_BANDWIDTH = 3.0e6
TRIM_ERROR = 0.08
FREQUENCY_LOW = 1e3


def loop_gain(z, gain_p, gain_i, pole, period):
    """L(z) = Gp [z^-1/(1 - z^-1) - a z^-1/(1 - a z^-1)] + Gi T z^-1/(1 - z^-1)^2.

    A tristate pfd puts the charge I e on the filter once a period, e being the divider edge
    less the reference edge. The divider edge then moves by h(kT) e after k periods, with
    h(t) = Gp (1 - exp(-t/(Rp Cp))) + Gi t, Gp = Kp Ip Rp / (N f_ref) and Gi = Ki Ii / (N f_ref Ci).
    """
    inverse = 1 / z
    proportional = inverse / (1 - inverse) - pole * inverse / (1 - pole * inverse)
    integral = period * inverse / (1 - inverse)**2
    return gain_p * proportional + gain_i * integral


def _crossing(function, low, high, count=60):
    """Frequency between low and high where function changes sign, by bisection on log f."""
    sign_low = function(low) > 0
    for _ in range(count):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == sign_low:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def loop_figures(gain_p, gain_i, pole, period):
    """Crossover, phase margin and closed-loop -3 dB bandwidth of the sampled loop."""
    for name, value in (("gain_p", gain_p), ("gain_i", gain_i), ("pole", pole), ("period", period)):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise ModelError(f"{name} must be a finite number, not {value!r}")
    if gain_p < 0 or gain_i < 0 or not 0 <= pole < 1 or period <= 0 or gain_p + gain_i == 0:
        raise ModelError("loop gains must be non-negative and not both zero, 0 <= pole < 1, period > 0")
    nyquist = 0.5 / period

    def gain(f):
        return loop_gain(cmath.exp(2j * math.pi * f * period), gain_p, gain_i, pole, period)

    def open_excess(f):
        return abs(gain(f)) - 1

    def closed_excess(f):
        value = gain(f)
        return abs(value / (1 + value)) - 1 / math.sqrt(2)

    # Scan upward for the first crossing of each
    grid = np.geomspace(FREQUENCY_LOW, nyquist, 2000)
    on_grid = loop_gain(np.exp(2j * np.pi * grid * period), gain_p, gain_i, pole, period)
    scans = {"crossover_hz": (open_excess, np.abs(on_grid) - 1),
             "bandwidth_hz": (closed_excess, np.abs(on_grid / (1 + on_grid)) - 1 / math.sqrt(2))}
    figures = {}
    for name, (function, excess) in scans.items():
        if excess[0] <= 0:
            raise ModelError(f"{name}: the loop has no gain at {FREQUENCY_LOW:g} Hz")
        below = np.flatnonzero(excess <= 0)
        if below.size == 0:
            raise ModelError(f"{name}: no crossing below half the reference frequency")
        figures[name] = _crossing(function, grid[below[0] - 1], grid[below[0]])

    # Take the phase of L in (-360, 0] degrees
    phase = math.degrees(cmath.phase(gain(figures["crossover_hz"])))
    if phase > 0:
        phase -= 360
    figures["phase_margin_deg"] = 180 + phase
    return figures


def loop_gains(blocks, band, trim, vp, vi, reference_hz=REFERENCE, gain_scale=1.0, ki_scale=1.0):
    """Gp, Gi, a and T of L(z) at an operating point, each pump's current times its pulse gain."""
    period = 1 / reference_hz
    locked = DIVIDE * reference_hz
    pump_p = (pump_current(blocks, "p", "up", trim, vp) + pump_current(blocks, "p", "dn", trim, vp)) / 2
    pump_i = (pump_current(blocks, "i", "up", trim, vi) + pump_current(blocks, "i", "dn", trim, vi)) / 2
    pump_p *= blocks.pulse_gain_p * gain_scale
    pump_i *= blocks.pulse_gain_i * gain_scale
    gain_p = kp(blocks, band, vp, vi) * pump_p * blocks.rp / locked
    gain_i = ki(blocks, band, vp, vi) * ki_scale * pump_i / (locked * blocks.ci)
    pole = math.exp(-period / (blocks.rp * blocks.cp))
    return dict(gain_p=gain_p, gain_i=gain_i, pole=pole, period=period, ip_a=pump_p, ii_a=pump_i)


def small_signal(blocks, band, trim, vp, vi, reference_hz=REFERENCE, gain_scale=1.0, ki_scale=1.0):
    """Closed-loop -3 dB bandwidth, crossover and phase margin at an operating point.

    gain_scale multiplies both pump currents (a trim error), ki_scale the integral varactor's gain.
    """
    gains = loop_gains(blocks, band, trim, vp, vi, reference_hz, gain_scale, ki_scale)
    figures = loop_figures(gains["gain_p"], gains["gain_i"], gains["pole"], gains["period"])
    figures.update(kp_hz_per_v=kp(blocks, band, vp, vi), ki_hz_per_v=ki(blocks, band, vp, vi) * ki_scale,
                   ip_a=gains["ip_a"], ii_a=gains["ii_a"])
    return figures


def step_response(blocks, band, trim, vp, vi, phase_error_s, cycles, reference_hz=REFERENCE):
    """Phase error at each reference edge after a step, from the linear part:
    e[k] = e[0] - sum over n < k of h((k - n) T) e[n]."""
    gains = loop_gains(blocks, band, trim, vp, vi, reference_hz)
    lags = np.arange(1, cycles)
    response = gains["gain_p"] * (1 - gains["pole"]**lags) + gains["gain_i"] * lags * gains["period"]
    errors = [phase_error_s]
    for k in range(1, cycles):
        errors.append(phase_error_s - sum(response[k - n - 1] * errors[n] for n in range(k)))
    return np.array(errors)


def edges(f, window, reference_hz):
    """1 GHz edges in a window of reference cycles, before quantisation."""
    return f / 4 * window / reference_hz


def forced_vp(blocks, direction):
    """vp = vcm +- I_force(vp) Rp, the forced point of the gain count."""
    sign, force, name = (1, blocks.force_up, "ip_up") if direction == "up" else (-1, blocks.force_dn, "ip_dn")
    vp = blocks.vcm
    for _ in range(50):
        vp = blocks.vcm + sign * force * pump_shape(blocks, name, vp) * blocks.rp
    return vp


def vi_for(blocks, band, target, vp=None):
    """vi that gives target on a band, None outside the measured vi points."""
    vp = blocks.vcm if vp is None else vp
    low, high = blocks.tune_vi[0], blocks.tune_vi[-1]
    if not frequency(blocks, band, vp, high) <= target <= frequency(blocks, band, vp, low):
        return None
    for _ in range(60):
        middle = (low + high) / 2
        if frequency(blocks, band, vp, middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def calibrate(blocks, target, consts=None, table=None):
    """Band, count difference and trim the calibration picks for target, from unquantised counts.

    The search counts with vi at the search level. toward names the window end that vi moves to
    from there to reach the target. A band that cannot reach the target inside the window sees vi
    leave it toward the target before lock, and then steps one band toward it and closes again;
    cal_fail is set in an end band with no band beyond it, or when the stepped band cannot reach
    the target either. searched is the band the search kept, and the trim is that band's.
    """
    consts = constants() if consts is None else consts
    table = read_trim_table() if table is None else table
    reference_hz = target / DIVIDE
    goal = consts["TARGET_EDGES"]

    def count(band, vi=None, window=consts["SEARCH_WINDOW"], vp=None):
        vp = blocks.vcm if vp is None else vp
        vi = blocks.search_level if vi is None else vi
        return edges(frequency(blocks, band, vp, vi), window, reference_hz)

    def reaches(band, toward):
        if toward == "high":
            return count(band, vi=blocks.vi_high) <= goal
        return count(band, vi=blocks.vi_low) >= goal

    # Search the bands and keep the nearer of the bracket
    counts = {}
    band = 0
    for bit in (2, 1, 0):
        trial = band | (1 << bit)
        counts[trial] = count(trial)
        if counts[trial] >= goal:
            band = trial
    if band == 0 and 0 not in counts:
        counts[0] = count(0)
    if band < BANDS - 1 and counts[band] >= goal and abs(counts[band] - goal) > abs(counts[band + 1] - goal):
        band += 1
    toward = "high" if counts[band] >= goal else "low"
    searched = band

    # Count with the proportional pump forced up and down
    window = consts["GAIN_WINDOW"]
    count_up = count(band, window=window, vp=forced_vp(blocks, "up"))
    count_down = count(band, window=window, vp=forced_vp(blocks, "dn"))
    difference = count_down - count_up
    picked = dict(band=band, searched=searched, stepped=False, cal_fail=False, toward=toward, counts=counts,
                  count_difference=difference, trim=trim_code(difference, table))

    # Step one band toward a target beyond the window, and fail where no band is left or the step falls short
    # A failed calibration leaves the loop open, so its trim is not returned
    if reaches(band, toward):
        return picked
    failed = dict(cal_fail=True, count_difference=None, trim=None)
    band += 1 if toward == "high" else -1
    if not 0 <= band < BANDS:
        return dict(picked, **failed)
    toward = "low" if toward == "high" else "high"
    stepped = dict(picked, band=band, stepped=True, toward=toward)
    return stepped if reaches(band, toward) else dict(stepped, **failed)


def after_trim(blocks, targets=TARGETS, trim_error=0.0, ki_scale=1.0, consts=None, table=None):
    """Bandwidth and phase margin at each target in the band and at the vi where the calibration ends.

    A target whose vi lies outside the window has no figure: it fails.
    """
    details = []
    for target in targets:
        picked = calibrate(blocks, target, consts, table)
        if picked["cal_fail"]:
            raise ModelError(f"calibration fails at {target / 1e9:.3f} GHz ({blocks.corner}, {blocks.temp:g} C)")
        vi = vi_for(blocks, picked["band"], target)
        window = lock_window(blocks)
        if vi is None or not window[0] <= vi <= window[1]:
            raise ModelError(f"band {picked['band']} does not reach {target / 1e9:.3f} GHz inside the window "
                             f"{window[0]:.3f} to {window[1]:.3f} V ({blocks.corner}, {blocks.temp:g} C)")
        figures = small_signal(blocks, picked["band"], picked["trim"], blocks.vcm, vi, target / DIVIDE,
                               gain_scale=1 + trim_error, ki_scale=ki_scale)
        details.append(dict(target_hz=target, band=picked["band"], searched=picked["searched"],
                            stepped=picked["stepped"], trim=picked["trim"],
                            count_difference=picked["count_difference"], vi=vi, **figures))
    return dict(bandwidth_min_mhz=min(detail["bandwidth_hz"] for detail in details) / 1e6,
                bandwidth_max_mhz=max(detail["bandwidth_hz"] for detail in details) / 1e6,
                phase_margin_deg=min(detail["phase_margin_deg"] for detail in details),
                targets=details)


def code_centre(table, code):
    """D_k, the count difference a code is meant for: the geometric mean of its two thresholds,
    and at codes 0 and 15 one step beyond the last threshold."""
    if code == 0:
        return table[1] * math.sqrt(table[1] / table[2])
    if code == CODES - 1:
        return table[-1] * math.sqrt(table[-1] / table[-2])
    return math.sqrt(table[code] * table[code + 1])


def trim_spread(blocks, target=4.0e9, phases=20, gains=(0.6, 1.0, 1.6), consts=None, table=None):
    """Trim and bandwidth with count quantisation, over window phases and forced gains.

    Each gain scales every pump current of the Blocks. A count of x edges reads floor(x + phase)
    for a start phase of the 1 GHz clock in the window, and the up and down counts take
    independent phases. The trim error is the unquantised D against the centre of the code it
    picks, D / D_k - 1, the gain after trim against the gain that code is meant for.
    """
    consts = constants() if consts is None else consts
    table = read_trim_table() if table is None else table
    reference_hz = target / DIVIDE
    window = consts["GAIN_WINDOW"]
    cases = []
    for gain in gains:
        currents = {name: [x * gain for x in getattr(blocks, name)] for name in ("ip_up", "ip_dn", "ii_up", "ii_dn")}
        scaled = dataclasses.replace(blocks, **currents, force_up=blocks.force_up * gain,
                                     force_dn=blocks.force_dn * gain)
        picked = calibrate(scaled, target, consts, table)
        if picked["cal_fail"]:
            raise ModelError(f"calibration fails at {target / 1e9:.3f} GHz")
        band = picked["band"]
        exact_up = edges(frequency(scaled, band, forced_vp(scaled, "up"), scaled.search_level), window, reference_hz)
        exact_down = edges(frequency(scaled, band, forced_vp(scaled, "dn"), scaled.search_level), window, reference_hz)
        vi = vi_for(scaled, band, target)
        if vi is None:
            raise ModelError(f"band {band} does not reach {target / 1e9:.3f} GHz within the vi points")

        # Golden-ratio phases keep the down count's phase apart from the up count's
        for k in range(phases):
            phase_up, phase_down = k / phases, (k * 0.6180339887 + 0.5 / phases) % 1
            difference = math.floor(exact_down + phase_down) - math.floor(exact_up + phase_up)
            trim = trim_code(difference, table)
            figures = small_signal(scaled, band, trim, scaled.vcm, vi, reference_hz)
            error = (exact_down - exact_up) / code_centre(table, trim) - 1
            cases.append(dict(gain=gain, phase=k, count_difference=difference, trim=trim,
                              trim_error_pct=100 * error, **figures))
    return dict(bandwidth_min_mhz=min(case["bandwidth_hz"] for case in cases) / 1e6,
                bandwidth_max_mhz=max(case["bandwidth_hz"] for case in cases) / 1e6,
                trim_error_max_pct=max(abs(case["trim_error_pct"]) for case in cases),
                cases=cases)


def margin_sweep(blocks, ki_scales=(0.5, 1.0, 2.0), gain_errors=(-0.15, 0.0, 0.15), targets=TARGETS,
                 consts=None, table=None):
    """Bandwidth and phase margin after trim with Ki and the loop gain moved off their measured values."""
    cases = []
    for ki_scale in ki_scales:
        for error in gain_errors:
            result = after_trim(blocks, targets, trim_error=error, ki_scale=ki_scale, consts=consts, table=table)
            cases.append(dict(ki_scale=ki_scale, gain_error=error, **{name: result[name] for name in (
                "bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg")}))
    return dict(bandwidth_min_mhz=min(case["bandwidth_min_mhz"] for case in cases),
                bandwidth_max_mhz=max(case["bandwidth_max_mhz"] for case in cases),
                phase_margin_deg=min(case["phase_margin_deg"] for case in cases),
                cases=cases)


def centred_trim_table(blocks, target=4.0e9, bandwidth_hz=TRIM_BANDWIDTH, consts=None):
    """Thresholds that centre the trimmed bandwidth on bandwidth_hz at target.

    The count difference D scales with the pump current, and so does the loop gain, so code k
    gives bandwidth_hz at D_k = g_k D for the scale g_k that gives it there. T[k] is the
    geometric mean of D_(k-1) and D_k, the boundary between neighbouring codes.
    """
    consts = constants() if consts is None else consts
    picked = calibrate(blocks, target, consts, nominal_trim_table(consts))
    if picked["cal_fail"]:
        raise ModelError(f"calibration fails at {target / 1e9:.3f} GHz")
    band = picked["band"]
    vi = vi_for(blocks, band, target)
    if vi is None:
        raise ModelError(f"band {band} does not reach {target / 1e9:.3f} GHz within the vi points")

    # Find each code's scale by bisection on log g
    centres = []
    for code in range(CODES):
        def excess(scale):
            figures = small_signal(blocks, band, code, blocks.vcm, vi, target / DIVIDE, gain_scale=scale)
            return figures["bandwidth_hz"] - bandwidth_hz
        low, high = 0.1, 10.0
        if excess(low) > 0 or excess(high) < 0:
            raise ModelError(f"code {code} cannot give {bandwidth_hz / 1e6:.2f} MHz within 0.1 to 10 times the gain")
        for _ in range(50):
            middle = math.sqrt(low * high)
            if excess(middle) > 0:
                high = middle
            else:
                low = middle
        centres.append(math.sqrt(low * high) * picked["count_difference"])

    table = [0] + [round(math.sqrt(centres[k - 1] * centres[k])) for k in range(1, CODES)]
    if any(b > a for a, b in zip(table[1:], table[2:])) or max(table) > 255:
        raise ModelError(f"thresholds {table[1:]} do not fall with the code or exceed 8 bits")
    return table


def lock_window(blocks):
    """vi range the window monitor allows, between its exit trips."""
    return blocks.vi_low, blocks.vi_high


def drift(blocks_cold, blocks_hot, targets=TARGETS, trim_error=TRIM_ERROR, consts=None, table=None):
    """Trim at one end of the temperature range, evaluate at the other, both ways.

    Each case keeps the band and trim picked at the trimming end and takes the pump gain at
    1 - trim_error and 1 + trim_error, with vi at both ends of the evaluated window and where the
    band reaches the target. A target that fails calibration at the trimming end, or that its
    band does not reach inside the evaluated window, is a miss and is counted, and a missed
    target is still read at both window ends when it has a band.
    """
    cases, misses = [], []
    for trimmed, evaluated in ((blocks_cold, blocks_hot), (blocks_hot, blocks_cold)):
        low, high = lock_window(evaluated)
        for target in targets:
            where = dict(trim_temp=trimmed.temp, temp=evaluated.temp, target_hz=target)
            picked = calibrate(trimmed, target, consts, table)
            if picked["cal_fail"]:
                misses.append(dict(where, reason=f"calibration fails at {trimmed.temp:g} C"))
                continue
            band = picked["band"]
            at_target = vi_for(evaluated, band, target)
            points = [("low", low), ("high", high)]
            if at_target is not None and low <= at_target <= high:
                points.insert(1, ("target", at_target))
            else:
                misses.append(dict(where, reason=f"band {band} does not reach the target inside the window"))
            for point, vi in points:
                for scale in (1 - trim_error, 1 + trim_error):
                    figures = small_signal(evaluated, band, picked["trim"], evaluated.vcm, vi, target / DIVIDE,
                                           gain_scale=scale)
                    cases.append(dict(where, band=band, trim=picked["trim"], vi=vi, vi_point=point,
                                      gain_scale=scale, **figures))
    if not cases:
        raise ModelError("drift: no target calibrates at either end of the range")
    worst = {"bandwidth_min_mhz": min(cases, key=lambda case: case["bandwidth_hz"]),
             "bandwidth_max_mhz": max(cases, key=lambda case: case["bandwidth_hz"]),
             "phase_margin_deg": min(cases, key=lambda case: case["phase_margin_deg"])}
    return dict(bandwidth_min_mhz=worst["bandwidth_min_mhz"]["bandwidth_hz"] / 1e6,
                bandwidth_max_mhz=worst["bandwidth_max_mhz"]["bandwidth_hz"] / 1e6,
                phase_margin_deg=worst["phase_margin_deg"]["phase_margin_deg"],
                targets_missed=len(misses), misses=misses, worst=worst, cases=cases)


def ramp_schedule(blocks_by_temp, start, end, band, vp, vi, max_jump_hz, max_steps):
    """Temperatures from start to end in equal steps, each moving the frequency at fixed
    vp - vcm and vi - vcm by at most max_jump_hz."""
    base = blocks_by_temp[start]
    grid = np.linspace(start, end, 166)
    frequencies = []
    for temp in grid:
        blocks = interpolate_blocks(blocks_by_temp, float(temp))
        frequencies.append(frequency(blocks, band, vp - base.vcm + blocks.vcm, vi - base.vcm + blocks.vcm))
    largest = max(abs(b - a) for a, b in zip(frequencies, frequencies[1:])) * (len(grid) - 1)
    steps = min(max(math.ceil(largest / max_jump_hz), 4), max_steps)
    return [float(t) for t in np.linspace(start, end, steps + 1)[1:]]


def temperature_ramp(blocks_by_temp, start=-40, seed=0, target_hz=4.0e9, max_jump_hz=2e6, cycles_per_step=150,
                     max_steps=100, settle_cycles=300, tolerance=0.05, consts=None, table=None):
    """Calibrate at start, then move the locked loop to the other end of the range and back.

    The temperature moves in steps that shift the frequency by at most max_jump_hz, each held
    cycles_per_step reference cycles, so the loop tracks a slow ramp as the die would. The ramp
    starts settle_cycles after lock, and the worst phase error is taken over the ramp alone.
    held is 1 when lock never drops and, at every cycle from lock on, the pumps' up and down
    currents at vp and vi agree within tolerance and vi lies between the window's exit trips.
    The window margins are the closest approach of vi to each trip over the same cycles.
    """
    temps = sorted(blocks_by_temp)
    if len(temps) < 2 or start not in (temps[0], temps[-1]):
        raise ModelError(f"start must be one end of {temps}")
    if cycles_per_step < 1 or max_steps < 4 or not max_jump_hz > 0:
        raise ModelError("cycles_per_step must be 1 or more, max_steps 4 or more and max_jump_hz positive")
    end = temps[-1] if start == temps[0] else temps[0]
    result, loop, controller = run_cold_start(blocks_by_temp[start], seed, target_hz / DIVIDE, consts=consts,
                                              table=table, trace=False)
    summary = dict(held=0, start=start, end_temp=end, target_hz=target_hz, lock_time_us=result["lock_time_us"],
                   band=result["band"], trim=result["trim"], cal_fail=result["cal_fail"], lock_dropped=False,
                   window=False, worst_mismatch_pct=math.nan, worst_phase_error_ps=math.nan,
                   window_low_margin_v=math.nan, window_high_margin_v=math.nan, vp_range=None, vi_range=None,
                   steps=0, cycles=0)
    if not result["locked"]:
        return summary
    worst = dict(mismatch=0.0, error=0.0, low=math.inf, high=math.inf)
    vp_seen, vi_seen = [], []
    controls = controller.controls

    def run(blocks, cycles, ramping):
        nonlocal controls
        for _ in range(cycles):
            sample = loop.step(controls)
            controls = controller.step(sample)
            summary["cycles"] += 1
            worst["mismatch"] = max(worst["mismatch"], pump_mismatch(blocks, "p", sample.vp),
                                    pump_mismatch(blocks, "i", sample.vi))
            worst["low"] = min(worst["low"], sample.vi - blocks.vi_low)
            worst["high"] = min(worst["high"], blocks.vi_high - sample.vi)
            if ramping and not math.isnan(sample.phase_error_s):
                worst["error"] = max(worst["error"], abs(sample.phase_error_s))
            vp_seen.append(sample.vp)
            vi_seen.append(sample.vi)
            if not controller.lock:
                summary["lock_dropped"] = True
                return False
        return True

    # Let acquisition finish at the start temperature, then ramp out and back in steps
    going = run(blocks_by_temp[start], settle_cycles, False)
    if going:
        outward = ramp_schedule(blocks_by_temp, start, end, result["band"], loop.vp, loop.vi, max_jump_hz,
                                max_steps)
        for temp in outward + outward[::-1][1:] + [float(start)]:
            blocks = interpolate_blocks(blocks_by_temp, temp)
            loop.set_blocks(blocks)
            summary["steps"] += 1
            if not run(blocks, cycles_per_step, True):
                break

    summary.update(window=controller.window, worst_mismatch_pct=100 * worst["mismatch"],
                   worst_phase_error_ps=float(1e12 * worst["error"]) if summary["steps"] else math.nan,
                   window_low_margin_v=float(worst["low"]), window_high_margin_v=float(worst["high"]),
                   vp_range=(float(min(vp_seen)), float(max(vp_seen))),
                   vi_range=(float(min(vi_seen)), float(max(vi_seen))))
    summary["held"] = int(not summary["lock_dropped"] and worst["mismatch"] <= tolerance
                          and worst["low"] >= 0 and worst["high"] >= 0)
    return summary


def lock_drift(blocks_by_temp, targets, seed=0, **options):
    """Temperature ramps from each end of the range and back, at each target.

    held is 1 only when every run holds. The window margins are the closest approach over all
    runs, and NaN when a run never locked and so has none.
    """
    if not targets:
        raise ModelError("lock_drift needs one or more targets")
    temps = sorted(blocks_by_temp)
    if len(temps) < 2:
        raise ModelError("lock_drift needs Blocks at two or more temperatures")
    runs = []
    for target in targets:
        for start in (temps[0], temps[-1]):
            print(f"lock_drift: {target / 1e9:.2f} GHz from {start:g} C", flush=True)
            runs.append(temperature_ramp(blocks_by_temp, start, seed, target_hz=target, **options))
    margins = {}
    for name in ("window_low_margin_v", "window_high_margin_v"):
        values = [run[name] for run in runs]
        margins[name] = math.nan if any(math.isnan(value) for value in values) else min(values)
    return dict(held=int(all(run["held"] for run in runs)), **margins, runs=runs)


def largest_residual_target(blocks, targets=CALIBRATION_TARGETS, consts=None, table=None):
    """Target whose band, at the search level, lies furthest from it after the search. Targets that fail
    calibration are left out."""
    residuals = []
    for target in targets:
        picked = calibrate(blocks, target, consts, table)
        if not picked["cal_fail"]:
            residuals.append((abs(frequency(blocks, picked["band"], blocks.vcm, blocks.search_level) - target), target))
    if not residuals:
        raise ModelError(f"no target calibrates at {blocks.corner}, {blocks.temp:g} C")
    return max(residuals, key=lambda pair: pair[0])[1]


def band_boundaries(blocks):
    """Targets where the search's nearer-band rule changes band: midway between neighbouring bands'
    frequencies at the count point."""
    counted = [frequency(blocks, band, blocks.vcm, blocks.search_level) for band in range(BANDS)]
    return [(first + second) / 2 for first, second in zip(counted, counted[1:])]


def boundary_targets(blocks, target_range=TARGET_RANGE, span=BOUNDARY_SPAN, step=BOUNDARY_STEP):
    """Targets in step steps within span of each band boundary, inside the target range."""
    low, high = target_range
    steps = int(round(span / step))
    targets = set()
    for boundary in band_boundaries(blocks):
        for k in range(-steps, steps + 1):
            target = round(boundary + k * step, -3)
            if low <= target <= high:
                targets.add(target)
    return sorted(targets)


def calibration_misses(blocks_by_temp, targets=CALIBRATION_TARGETS, seed=0, hold_cycles=300, max_cycles=4000,
                       consts=None, table=None, boundaries=True):
    """Targets that the Controller fails to calibrate at each temperature's Blocks.

    Each target is a cold start at its own reference rate. It is a miss when it ends in cal_fail,
    does not lock within max_cycles, or within hold_cycles after lock drops lock, trips the window
    monitor or leaves vi outside the window. With boundaries, each temperature also runs the targets
    within BOUNDARY_SPAN of its band boundaries in BOUNDARY_STEP steps.
    """
    if not blocks_by_temp or not targets:
        raise ModelError("calibration_misses needs Blocks and targets")
    consts = constants() if consts is None else consts
    misses, runs = [], []
    for temp in sorted(blocks_by_temp):
        blocks = blocks_by_temp[temp]
        near = boundary_targets(blocks) if boundaries else []
        at_temp = sorted(set(targets) | set(near))
        print(f"calibration_misses: {len(at_temp)} targets at {temp:g} C, {len(near)} of them within "
              f"{BOUNDARY_SPAN / 1e6:g} MHz of a band boundary", flush=True)
        for target in at_temp:
            result, loop, controller = run_cold_start(blocks, seed, target / DIVIDE, max_cycles, consts, table,
                                                      trace=False)
            reason = None
            if result["cal_fail"]:
                reason = f"cal_fail in band {result['band']}"
            elif not result["locked"]:
                reason = f"no lock within {max_cycles} cycles"
            else:
                controls = controller.controls
                for _ in range(hold_cycles):
                    controls = controller.step(loop.step(controls))
                    if not controller.lock:
                        break
                low, high = lock_window(blocks)
                if controller.window:
                    reason = f"vi left the window after lock in band {result['band']}"
                elif not controller.lock:
                    reason = f"lock dropped in band {result['band']}"
                elif not low <= loop.vi <= high:
                    reason = f"vi {loop.vi:.3f} V outside the window in band {result['band']}"
            runs.append(dict(temp=temp, target_hz=target, band=result["band"], trim=result["trim"],
                             lock_time_us=result["lock_time_us"], vi=loop.vi, stepped=controller.stepped,
                             reason=reason))
            if reason is not None:
                misses.append(dict(temp=temp, target_hz=target, reason=reason))
    return dict(count=len(misses), misses=misses, runs=runs)


def lock_paths(blocks, targets=(3.90e9, 4.10e9), seed=0, max_cycles=4000, consts=None, table=None,
               search_off=False):
    """Cold start at each target: lock time, band and the states entered. The worst lock time is
    infinite when a run does not lock. search_off ends each search one band away from the target,
    so that the run takes the one-band step after its window exit."""
    if not targets:
        raise ModelError("lock_paths needs one or more targets")
    runs = []
    for target in targets:
        controller = Controller(consts, table, search_off=search_off)
        result, _, _ = run_cold_start(blocks, seed, target / DIVIDE, max_cycles, consts, table, controller,
                                      trace=False)
        runs.append(dict(target_hz=target, lock_time_us=result["lock_time_us"], band=result["band"],
                         trim=result["trim"], cal_fail=result["cal_fail"], path=result["path"],
                         stepped=controller.stepped))
    times = [run["lock_time_us"] for run in runs]
    worst = math.inf if None in times else max(times)
    return dict(lock_time_max_us=worst, runs=runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LACUS loop model")
    parser.add_argument("--trim-table", action="store_true", help="write the default trim table")
    parser.add_argument("--output", default=str(TRIM_TABLE), help="trim table path")
    parser.add_argument("--trim-blocks", default=str(TRIM_BLOCKS), help="Blocks JSON the trim table is centred on")
    parser.add_argument("--blocks", help="Blocks JSON to evaluate after trim")
    parser.add_argument("--nominal", action="store_true", help="evaluate the nominal loop of the budget")
    args = parser.parse_args(argv)
    if not (args.trim_table or args.blocks or args.nominal):
        parser.error("give --trim-table, --blocks or --nominal")

    # Write the trim table
    if args.trim_table:
        source = pathlib.Path(args.trim_blocks)
        print(f"centring the trim on {TRIM_BANDWIDTH / 1e6:.2f} MHz at 4.00 GHz with {source}")
        table = centred_trim_table(Blocks.load(source))
        if source.is_absolute() and source.is_relative_to(ROOT):
            source = source.relative_to(ROOT)
        pathlib.Path(args.output).write_text(trim_table_text(table, source, TRIM_BANDWIDTH, 4.0e9))
        print(f"wrote {args.output}")
        print("trim thresholds 1 to 15: " + " ".join(str(value) for value in table[1:]))

    # Evaluate a parameter set after trim
    if args.blocks or args.nominal:
        if args.blocks:
            blocks, table = Blocks.load(args.blocks), read_trim_table()
        else:
            blocks, table = nominal_blocks(), nominal_trim_table(constants())
        result = after_trim(blocks, table=table)
        for detail in result["targets"]:
            print(f"target {detail['target_hz'] / 1e9:.2f} GHz: band {detail['band']}, trim {detail['trim']}, "
                  f"D {detail['count_difference']:.1f}, vi {detail['vi']:.3f} V, "
                  f"crossover {detail['crossover_hz'] / 1e6:.2f} MHz")
        for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
            print(f"{name} = {result[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
