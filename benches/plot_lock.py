#!/usr/bin/env python3
"""Lock plot of a closed-loop run"""
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import measure, records  # noqa: E402

KEYS = ("edges", "errors", "time", "vp", "vi")
FLAG_KEYS = ("lock_rises", "lock_falls")
RUNS = {"whole": "whole transistor loop", "hybrid": "settling run with lacus_ctrl"}


def read(path):
    """Phase errors, control means and any recorded lock flag edges of a lock record, checked."""
    values = records.arrays(path, KEYS, optional=FLAG_KEYS)
    found = {key: records.series(values[key], key, path) for key in KEYS}
    if found["edges"].size != found["errors"].size:
        raise records.RecordError(f"{path} holds {found['edges'].size} edges and {found['errors'].size} errors")
    if not found["time"].size == found["vp"].size == found["vi"].size:
        raise records.RecordError(f"{path} holds controls of unequal lengths")
    if numpy.any(numpy.diff(found["edges"]) <= 0) or numpy.any(numpy.diff(found["time"]) <= 0):
        raise records.RecordError(f"{path} holds times that do not rise")
    present = [key for key in FLAG_KEYS if key in values]
    if present and len(present) != len(FLAG_KEYS):
        raise records.RecordError(f"{path} holds {present[0]} alone")
    for key in present:
        found[key] = records.series(values[key], key, path, least=0)
    return found


def rule_rise(edges, errors, limit=measure.LOCK_LIMIT, cycles=measure.LOCK_CYCLES):
    """Reference edge at which the bench's lock condition is first met for good, or None.

    The condition holds on the cycles-th error in a row inside the limit, in the run of errors
    that stays inside from there to the end, which is the rule that ends a whole bench's run as
    locked.
    """
    settle = measure.settle_time(edges, errors, limit)
    if settle is None:
        return None
    index = int(numpy.searchsorted(edges, settle)) + cycles - 1
    return float(edges[index]) if index < edges.size else None


def flag_steps(record):
    """(times, levels, source) of the lock flag: lacus_ctrl's when recorded, else the bench's rule."""
    if "lock_rises" in record:
        changes = sorted([(time, 1.0) for time in record["lock_rises"]]
                         + [(time, 0.0) for time in record["lock_falls"]])
        start = min([float(record["edges"][0])] + [time for time, _ in changes])
        times = [start] + [time for time, _ in changes]
        levels = [0.0] + [level for _, level in changes]
        return numpy.array(times), numpy.array(levels), "lock flag of lacus_ctrl"
    rise = rule_rise(record["edges"], record["errors"])
    if rise is None:
        return numpy.array([record["edges"][0]]), numpy.array([0.0]), "lock by the bench's rule"
    return numpy.array([record["edges"][0], rise]), numpy.array([0.0, 1.0]), "lock by the bench's rule"


def held_rise(times, levels):
    """The flag's last rise when it is still raised at the end, or None."""
    rises = [time for time, level, before in zip(times[1:], levels[1:], levels[:-1]) if level > before]
    return rises[-1] if rises and levels[-1] > 0 else None


def draw(record, metadata, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    limit = measure.LOCK_LIMIT * 1e12
    times, levels, source = flag_steps(record)
    rise = held_rise(times, levels)
    end = max(record["edges"][-1], record["time"][-1])
    edges = record["edges"] * 1e6
    figure, (upper, middle, lower) = pyplot.subplots(
        3, 1, sharex=True, figsize=(6.4, 5.6), dpi=100, gridspec_kw={"height_ratios": [3, 0.55, 2.2]})

    # phase error with the lock band
    upper.axhspan(-limit, limit, color="#cfe3cf", zorder=0)
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.plot(edges, record["errors"] * 1e12, "o-", markersize=2.5, linewidth=0.8, color="C0")
    upper.text(0.99, limit, f"lock band ±{limit:.0f} ps ", transform=upper.get_yaxis_transform(), ha="right",
               va="bottom", fontsize=7.5, color="#2f6b2f")
    low, high = upper.get_ylim()
    upper.set_ylim(low, max(high, limit + 0.12 * (high - low)))
    upper.set_ylabel("t_div - t_ref (ps)")
    run = RUNS.get(str(metadata.get("mode")), "loop run")
    upper.set_title(f"Lock of the {run} after a {record['errors'][0] * 1e12:.0f} ps phase step\n"
                    f"{records.title(metadata)}", fontsize=9.5)

    # lock flag
    middle.step(numpy.append(times, end) * 1e6, numpy.append(levels, levels[-1]), where="post", color="C3",
                linewidth=1.2)
    middle.set_ylim(-0.25, 1.25)
    middle.set_yticks([0, 1])
    middle.set_ylabel("lock", rotation=0, ha="right", va="center")
    if rise is None:
        middle.text(0.5, 0.5, f"{source}: not raised within the run", transform=middle.transAxes, ha="center",
                    va="center", fontsize=7.5)
    else:
        # name the rise on the side of the line with more room
        rule = "" if "lacus_ctrl" in source else f"\nten errors in a row inside ±{limit:.0f} ps"
        left = rise * 1e6 > (edges[0] + end * 1e6) / 2
        middle.text(rise * 1e6, 0.5, f"  {source} rises at {rise * 1e6:.3f} us  {rule}  ",
                    ha="right" if left else "left", va="center", fontsize=7.5, color="C3", linespacing=1.1,
                    multialignment="right" if left else "left")
        for axis in (upper, middle, lower):
            axis.axvline(rise * 1e6, color="C3", linewidth=0.8, linestyle="--")

    # control means, named at their ends
    time = record["time"] * 1e6
    for key, colour, width in (("vp", "C1", 0.7), ("vi", "C2", 1.0)):
        lower.plot(time, record[key], linewidth=width, color=colour)
        lower.annotate(f"{key} {record[key][-1]:.3f} V", (time[-1], record[key][-1]), xytext=(3, 0),
                       textcoords="offset points", va="center", fontsize=7.5, color=colour)
    lower.set_ylabel("control, 1 ns means (V)")
    lower.set_xlabel("time from the first reference edge (us)")
    lower.set_xlim(min(edges[0], time[0]), end * 1e6 * 1.16)
    for axis in (upper, middle, lower):
        axis.grid(True, linewidth=0.3)
    records.save_plot(figure, output, hspace=0.12)
    return rise, source


def main(argv=None):
    parser = records.plot_parser("Phase error, lock flag and control voltages of a loop run", "lock.npz",
                                 benches=("whole", "loop"))
    args = parser.parse_args(argv)

    try:
        path = records.plot_record(args, args.bench, "lock.npz")
        print(f"plot_lock: reading {path}", flush=True)
        metadata = records.read(path)
        record = read(path)
    except (records.RecordError, measure.MeasurementError) as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        return 1
    print(f"plot_lock: {record['errors'].size} reference cycles, {records.title(metadata)}", flush=True)

    # draw and write a small PNG
    name = "lock" if metadata.get("mode", "whole") == "whole" else f"lock_{metadata['mode']}"
    output = args.output or ROOT / "doc" / "plots" / f"{name}_{metadata['corner']}.png"
    rise, source = draw(record, metadata, output)
    print(f"plot_lock: {source} {'not raised' if rise is None else f'rises at {rise * 1e6:.3f} us'}")
    print(f"plot_lock: wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
