#!/usr/bin/env python3
"""Model against the transistor loop"""
import pathlib
import sys
import tomllib

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import records  # noqa: E402

REF_PERIOD = 8e-9
LIMITS = ROOT / "signoff" / "lacus.limits.toml"
FIGURES = {"whole": "whole.model_error_pct", "hybrid": "loop.model_vs_hybrid_pct"}
RUNS = {"whole": "whole transistor loop", "hybrid": "settling run with lacus_ctrl"}
KEYS = ("cycles", "measured", "modelled", "label", "corner")


def read(path, metadata):
    """Cycles, measured and modelled errors and the run's label of a model step record, checked."""
    values = records.arrays(path, KEYS)
    found = {key: records.series(values[key], key, path) for key in ("cycles", "measured", "modelled")}
    if not found["cycles"].size == found["measured"].size == found["modelled"].size:
        raise records.RecordError(f"{path} holds {found['cycles'].size} cycles, {found['measured'].size} measured "
                                  f"and {found['modelled'].size} modelled errors")
    if found["measured"][0] == 0:
        raise records.RecordError(f"{path} starts from no phase step")
    for key in ("label", "corner"):
        if values[key].ndim != 0 or values[key].dtype.kind != "U":
            raise records.RecordError(f"{key} of {path} is not a name")
        found[key] = str(values[key])
    if found["corner"] != metadata["corner"]:
        raise records.RecordError(f"{path} is of corner {found['corner']} but its run metadata says "
                                  f"{metadata['corner']}")
    return found


def limit(path=LIMITS, figure=FIGURES["whole"]):
    """Largest difference of model and run that the specification allows, in percent of the step."""
    try:
        with open(path, "rb") as handle:
            specs = tomllib.load(handle).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise records.RecordError(f"no limits read from {path} ({error})") from None
    for spec in specs:
        if spec.get("figure") == figure and isinstance(spec.get("max"), (int, float)):
            return float(spec["max"])
    raise records.RecordError(f"{path} sets no max for {figure}")


def draw(record, metadata, output, limit_pct):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    time = record["cycles"] * REF_PERIOD * 1e6
    measured, modelled = record["measured"], record["modelled"]
    step = abs(measured[0])
    difference = 100 * (modelled - measured) / step
    figure, (upper, lower) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100,
                                             gridspec_kw={"height_ratios": [2, 1]})

    # both responses
    run = RUNS.get(record["label"], f"{record['label']} run")
    upper.plot(time, measured * 1e12, "o-", markersize=2.5, linewidth=0.8, label=run)
    upper.plot(time, modelled * 1e12, "s--", markersize=2, linewidth=0.8, label="lacus.model")
    upper.axhline(0, color="0.5", linewidth=0.5)
    upper.set_ylabel("t_div - t_ref (ps)")
    upper.legend(loc="upper right", fontsize=8, framealpha=0.9)
    upper.set_title(f"Model against the {run}, phase-step response\n{records.title(metadata)}", fontsize=9.5)

    # their difference against the limit
    lower.axhspan(-limit_pct, limit_pct, color="#cfe3cf", zorder=0)
    lower.plot(time, difference, linewidth=0.9, color="C2")
    worst = int(numpy.argmax(numpy.abs(difference)))
    lower.plot(time[worst], difference[worst], "o", markersize=4, color="C3")
    lower.annotate(f"largest {abs(difference[worst]):.1f}%", (time[worst], difference[worst]), xytext=(6, 0),
                   textcoords="offset points", va="center", fontsize=7.5, color="C3")
    lower.text(0.99, limit_pct, f"limit ±{limit_pct:g}% ", transform=lower.get_yaxis_transform(), ha="right",
               va="bottom", fontsize=7.5, color="#2f6b2f")
    span = max(limit_pct * 1.6, 1.15 * float(numpy.max(numpy.abs(difference))))
    lower.set_ylim(-span, span)
    lower.set_ylabel(f"model - run\n(% of the {step * 1e12:.0f} ps step)")
    lower.set_xlabel("time from the first enabled reference edge (us)")
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    records.save_plot(figure, output)


def main(argv=None):
    parser = records.plot_parser("Phase-step response of the model and of a loop run", "model_step.npz",
                                 benches=("whole", "loop"))
    args = parser.parse_args(argv)

    try:
        path = records.plot_record(args, args.bench, "model_step.npz")
        print(f"plot_model: reading {path}", flush=True)
        metadata = records.read(path)
        record = read(path, metadata)
        if record["label"] not in FIGURES:
            raise records.RecordError(f"{path} is of a {record['label']} run, which no row compares with the model")
        limit_pct = limit(figure=FIGURES[record["label"]])
    except records.RecordError as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    print(f"plot_model: {record['measured'].size} reference cycles of the {record['label']} run, "
          f"{records.title(metadata)}", flush=True)

    # draw and write a small PNG
    name = "model_step" if record["label"] == "whole" else f"model_step_{record['label']}"
    output = args.output or ROOT / "doc" / "plots" / f"{name}_{metadata['corner']}.png"
    draw(record, metadata, output, limit_pct)
    print(f"plot_model: wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
