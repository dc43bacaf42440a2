#!/usr/bin/env python3
"""Window monitor bench"""
import concurrent.futures
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, netlist, spice  # noqa: E402

CELLS = ["bias", "lf", "viwin"]
TOLERANCE = 5e-3
RAIL_MARGIN = 0.1
TAP_RANGE = (1.05, 1.30)
TRIPS = ("vi_low", "vi_low_release", "vi_high_release", "vi_high")
SPREAD_FIGURES = TRIPS + ("vi_search", "buffer_error_mv")

# the deck's ramp and preset edge, seconds
HOLD = 2e-6
RAMP = 100e-6
TPRESET = 20e-9


class MeasurementError(ValueError):
    pass


def say(text):
    print(f"viwin: {text}", flush=True)


def finite(*arrays):
    converted = [np.asarray(array, dtype=float) for array in arrays]
    if any(array.ndim != 1 or array.shape != converted[0].shape for array in converted):
        raise MeasurementError("inputs must be 1-D arrays of equal length")
    if converted[0].size < 3:
        raise MeasurementError("fewer than three samples")
    if not all(np.all(np.isfinite(array)) for array in converted):
        raise MeasurementError("input holds a value that is not finite")
    return converted


def settle_time(time, error, start, tolerance=TOLERANCE):
    """Time after start from which |error| stays within tolerance to the end of the record."""
    time, error = finite(time, error)
    after = time >= start
    if np.count_nonzero(after) < 3:
        raise MeasurementError(f"no record after {start:g} s")
    window_time, window_error = time[after], np.abs(error[after])
    outside = np.nonzero(window_error > tolerance)[0]
    if not outside.size:
        return 0.0
    if outside[-1] == window_error.size - 1:
        raise MeasurementError(f"still {1e3 * window_error[-1]:.1f} mV away at {window_time[-1]:g} s")
    return float(window_time[outside[-1] + 1] - start)


def settle_figures(time, bottom, top, start):
    """Settling from each exit trip, the slower of the two and the larger final error."""
    time, bottom, top = finite(time, bottom, top)
    figures = {"settle_bottom_ns": 1e9 * settle_time(time, bottom, start),
               "settle_top_ns": 1e9 * settle_time(time, top, start)}
    figures["settle_ns"] = max(figures["settle_bottom_ns"], figures["settle_top_ns"])
    figures["preset_error_mv"] = 1e3 * max(abs(bottom[-1]), abs(top[-1]))
    return figures


def last_crossing(vi, output, level, rising):
    """vi where output last crosses level in one direction along a leg; the output must end the leg
    at the other level from the one it started at."""
    vi, output = finite(vi, output)
    above = output > level
    if above[0] == rising or above[-1] != rising:
        raise MeasurementError(f"output does not {'rise' if rising else 'fall'} through {level:.3f} V on its leg")
    index = np.nonzero((above[1:] == rising) & (above[:-1] != rising))[0][-1]
    fraction = (level - output[index]) / (output[index + 1] - output[index])
    return float(vi[index] + fraction * (vi[index + 1] - vi[index]))


def ramp_trips(time, vi, low, high, supply, hold=HOLD, ramp=RAMP):
    """The four trips of the ramp record, each on its own leg, failing unless they rise in window order."""
    time, vi, low, high = finite(time, vi, low, high)
    up = (time >= hold) & (time <= hold + ramp)
    down = (time >= 2 * hold + ramp) & (time <= 2 * hold + 2 * ramp)
    if np.count_nonzero(up) < 3 or np.count_nonzero(down) < 3:
        raise MeasurementError("the ramp record does not hold both legs")
    half = supply / 2
    trips = {"vi_low": last_crossing(vi[down], low[down], half, True),
             "vi_low_release": last_crossing(vi[up], low[up], half, False),
             "vi_high_release": last_crossing(vi[down], high[down], half, False),
             "vi_high": last_crossing(vi[up], high[up], half, True)}
    values = [trips[name] for name in TRIPS]
    if not all(first < second for first, second in zip(values, values[1:])):
        raise MeasurementError("window trips out of order: " + ", ".join(f"{name} {trips[name]:.4f}" for name in TRIPS))
    return trips


def rest_outputs(low, high, supply):
    """Highest level of each monitor output at rest; an output off both rails fails."""
    low, high = finite(low, high)
    for name, output in (("vi_low", low), ("vi_high", high)):
        between = (output > RAIL_MARGIN * supply) & (output < (1 - RAIL_MARGIN) * supply)
        if np.any(between):
            raise MeasurementError(f"{name} at rest sits at {output[np.argmax(between)]:.3f} V, off both rails")
    return float(np.max(low)), float(np.max(high))


def range_error(tap, level, span=TAP_RANGE):
    """Largest |level - tap| over the taps inside span; the sweep must reach both ends of span."""
    tap, level = finite(tap, level)
    if tap.min() > span[0] or tap.max() < span[1]:
        raise MeasurementError(f"tap sweep {tap.min():.3f} to {tap.max():.3f} V does not cover "
                               f"{span[0]:.2f} to {span[1]:.2f} V")
    inside = (tap >= span[0]) & (tap <= span[1])
    return float(np.max(np.abs(level[inside] - tap[inside])))


def spread(values):
    """Mean, sigma, lowest and highest of a set of samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasurementError("a spread needs two or more finite samples")
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "min": float(np.min(values)), "max": float(np.max(values))}


def columns(path, count):
    """x and count y columns of a wrdata file."""
    rows = np.asarray(spice.read_table(path), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 * count:
        raise MeasurementError(f"{path} has {rows.shape} values, expected {2 * count} columns")
    return rows[:, 0], [rows[:, 2 * index + 1] for index in range(count)]


def level_figures(found):
    """Search level, its tap and the monitor's current with vi inside the window, from the deck's echoes."""
    names = ("supply", "vcm", "search_tap", "vi_search", "supply_active")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"deck printed no {missing}")
    supply, vcm, tap, level = (found[name] for name in names[:4])
    return {"vcm_v": vcm, "search_tap_v": tap, "vi_search_v": level, "buffer_error_mv": 1e3 * (level - tap),
            "search_ratio": (level - vcm) / (supply - vcm), "supply_ua": 1e6 * found["supply_active"]}


def seeded(text, cells, seed):
    """Deck text with the mismatch seed fixed after the cell include."""
    if seed is None:
        return text
    lines = text.splitlines()
    # rndseed in .spiceinit leaves the mismatch draw changing from run to run, the option fixes it
    lines.insert(lines.index(f".include {cells}") + 1, f".options seed={int(seed)}")
    return "\n".join(lines) + "\n"


def run_deck(corner, label, seed=None, **overrides):
    """Run the deck once; its log figures and run folder."""
    name = f"viwin/{label}" + (f"_seed{seed}" if seed is not None else "")
    run_dir = spice.run_folder(name)
    for stale in ("viwin_range.txt", "viwin_ramp.txt", "viwin_rest.txt", "viwin_settle.txt"):
        (run_dir / stale).unlink(missing_ok=True)
    if seed is not None:
        overrides = dict(overrides, mismatch=True)
    header = spice.header(run_dir, corner, **overrides)
    cells = netlist.bench_netlist(CELLS, run_dir)
    values = {"tpreset": TPRESET, "thold": HOLD, "tramp": RAMP}
    deck = seeded(blocks.deck_text("viwin", header, cells, values), str(cells), seed)
    log, _ = spice.run(deck, run_dir, "viwin")
    if "settle_done = 1" not in log:
        raise spice.SimulationError(f"{run_dir}: the settling run did not finish")
    return spice.figures(log), run_dir


def measure(corner, label=None, seed=None, **overrides):
    """Figures of one corner: trips, search level, buffer range, preset settling and rest state."""
    label = label or bench.run_label(corner, overrides)
    found, run_dir = run_deck(corner, label, seed, **overrides)
    figures = level_figures(found)
    supply = found["supply"]

    # add the trips along the ramp
    time, (vi, low, high) = columns(run_dir / "viwin_ramp.txt", 3)
    trips = ramp_trips(time, vi, low, high, supply)
    figures.update({f"{name}_v": trips[name] for name in TRIPS})

    # add the buffer's error over the tap's range
    _, (tap, level) = columns(run_dir / "viwin_range.txt", 2)
    figures["range_error_mv"] = 1e3 * range_error(tap, level)

    # add the settling from both exit taps
    time, (bottom, top, _, _) = columns(run_dir / "viwin_settle.txt", 4)
    figures.update(settle_figures(time, bottom, top, TPRESET))

    # add the rest state
    _, (low, high, rest_vpre, rest_supply) = columns(run_dir / "viwin_rest.txt", 4)
    figures["rest_vi_low_v"], figures["rest_vi_high_v"] = rest_outputs(low, high, supply)
    rest_vpre, rest_supply = finite(rest_vpre, rest_supply)
    figures["rest_vpre_mv"] = 1e3 * float(np.max(np.abs(rest_vpre)))
    figures["rest_supply_ua"] = 1e6 * float(np.max(np.abs(rest_supply)))
    return figures


def sample(corner, seed):
    """Trips and search level of one mismatch sample."""
    found, run_dir = run_deck(corner, corner, seed)
    level = level_figures(found)
    time, (vi, low, high) = columns(run_dir / "viwin_ramp.txt", 3)
    trips = ramp_trips(time, vi, low, high, found["supply"])
    return {**trips, "vi_search": level["vi_search_v"], "buffer_error_mv": level["buffer_error_mv"]}


def mismatch_run(corner, count, jobs):
    """Spread of the trips and the search level over seeds 1 to count."""
    say(f"mismatch at {corner}, seeds 1 to {count}, {jobs} at once")
    samples, failures = {}, {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sample, corner, seed): seed for seed in range(1, count + 1)}
        for future in concurrent.futures.as_completed(futures):
            seed = futures[future]
            try:
                samples[seed] = future.result()
            except (spice.SimulationError, MeasurementError, blocks.MeasurementError) as error:
                failures[seed] = error
                say(f"seed {seed} failed: {error}")
                continue
            say(f"seed {seed} done")
    if failures:
        raise MeasurementError(f"seeds {sorted(failures)} of {count} failed")
    say("seed " + " ".join(SPREAD_FIGURES))
    for seed in sorted(samples):
        say(f"{seed} " + " ".join(f"{samples[seed][name]:.4f}" for name in SPREAD_FIGURES))
    result = {}
    for name in SPREAD_FIGURES:
        for key, value in spread([samples[seed][name] for seed in sorted(samples)]).items():
            result[f"{name}_{key}"] = value
    return result


def main():
    parser = bench.corner_parser(__doc__)
    bench.crossing_options(parser)
    parser.add_argument("--mismatch", type=int, metavar="N",
                        help="spread of the trips and the search level over mismatch seeds 1 to N, in place of "
                             "the corner run")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in the mismatch run")
    args = parser.parse_args()
    overrides = bench.overrides_of(args)
    if args.mismatch is not None and (args.crossings or overrides):
        parser.error("--mismatch runs at the chosen corners only")
    if args.crossings and overrides:
        parser.error("--crossings runs the corners' own crossings, without --temp, --vdd, --vosc or --passives")
    if args.mismatch is not None and args.mismatch < 2:
        parser.error("--mismatch needs two or more seeds")
    bench.check_setup(bench.chosen_corners(args), cells=CELLS)
    errors = (spice.SimulationError, MeasurementError, blocks.MeasurementError)
    if args.mismatch is None:
        if overrides:
            corners = bench.chosen_corners(args)
            measures = [(corner, bench.run_label(corner, overrides)) for corner in corners]
            failed = False
            for corner, label in measures:
                say(f"running {label}")
                try:
                    result = measure(corner, label, **overrides)
                except errors as error:
                    say(f"{label} failed: {error}")
                    failed = True
                    continue
                prefix = "" if len(measures) == 1 else f"{label}."
                for key, value in result.items():
                    print(f"{prefix}{key} = {value:.6g}")
            return 1 if failed else 0
        return 0 if bench.run_corners("viwin", measure, args, errors) else 1
    failed = False
    for corner in bench.chosen_corners(args):
        try:
            result = mismatch_run(corner, args.mismatch, args.jobs)
        except errors as error:
            say(f"mismatch at {corner} failed: {error}")
            failed = True
            continue
        for key, value in result.items():
            print(f"{corner}.{key} = {value:.6g}")
    return 1 if failed else 0


if __name__ == "__main__":
    status = bench.exit_code(main, "viwin")
    if status != 2:
        print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
    sys.exit(status)
