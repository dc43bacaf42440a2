#!/usr/bin/env python3
"""Output phase noise by source"""
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import noise, records  # noqa: E402

KEYS = ("frequency", "sources", "spectra", "total", "free_running", "rms_ps")
LABELS = {"oscillator": "oscillator core", "pump_p": "proportional pump", "pump_i": "integral pump",
          "rp": "Rp", "vcm": "vcm divider and follower", "pfd": "pfd edges", "divider": "divider edges",
          "reference": "reference at -150 dBc/Hz (assumed)"}


def read(path):
    """Frequencies, each source's output S_phi, the total and the free-running oscillator of a noise record."""
    values = records.arrays(path, KEYS)
    found = {key: records.series(values[key], key, path) for key in ("frequency", "total", "free_running")}
    frequency = found["frequency"]
    if numpy.any(frequency <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise records.RecordError(f"frequencies of {path} are not positive and rising")
    sources = values["sources"]
    spectra = numpy.asarray(values["spectra"], dtype=float)
    if sources.dtype.kind != "U" or sources.ndim != 1 or spectra.shape != (sources.size, frequency.size):
        raise records.RecordError(f"{path} holds {spectra.shape} spectra for {sources.size} sources and "
                                  f"{frequency.size} frequencies")
    if not numpy.all(numpy.isfinite(spectra)) or numpy.any(spectra < 0):
        raise records.RecordError(f"a spectrum of {path} is negative or not finite")
    if found["total"].size != frequency.size or found["free_running"].size != frequency.size:
        raise records.RecordError(f"the total or free-running spectrum of {path} does not match its frequencies")
    if not numpy.allclose(spectra.sum(axis=0), found["total"], rtol=1e-9):
        raise records.RecordError(f"the sources of {path} do not add to its total")
    if values["rms_ps"].ndim != 0 or not numpy.isfinite(values["rms_ps"]):
        raise records.RecordError(f"rms_ps of {path} is not one number")
    found["spectra"] = dict(zip((str(name) for name in sources), spectra))
    found["rms_ps"] = float(values["rms_ps"])
    return found


def draw(record, metadata, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    frequency = record["frequency"]
    figure, axis = pyplot.subplots(figsize=(6.4, 4.6), dpi=90)
    for index, (name, spectrum) in enumerate(record["spectra"].items()):
        if numpy.any(spectrum > 0):
            axis.semilogx(frequency, noise.dbc(numpy.maximum(spectrum, 1e-30)), linewidth=1.0,
                          color=f"C{index}", label=LABELS.get(name, name))
    axis.semilogx(frequency, noise.dbc(record["free_running"]), color="0.55", linewidth=0.8, linestyle="--",
                  label="oscillator free-running")
    axis.semilogx(frequency, noise.dbc(record["total"]), color="k", linewidth=1.8,
                  label=f"total, {record['rms_ps']:.3f} ps rms")
    low = numpy.floor(noise.dbc(record["total"]).min() / 10) * 10 - 40
    axis.set_ylim(low, numpy.ceil(noise.dbc(record["total"]).max() / 10) * 10 + 10)
    axis.set_xlim(frequency[0], frequency[-1])
    axis.set_xlabel("offset from 4.0 GHz (Hz)")
    axis.set_ylabel("phase noise L(f) (dBc/Hz)")
    corner = metadata.get("conditions") or metadata["corner"]
    axis.set_title(f"Output phase noise by source, an estimate from .noise and sensitivities\n"
                   f"{corner}, {records.core_name(metadata)}\n{metadata['run']}, {records.revision_name(metadata)}",
                   fontsize=8.5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    records.save_plot(figure, output)


def main(argv=None):
    parser = records.plot_parser("Output phase noise of the jitter bench by source", "noise.npz", corner="ss")
    args = parser.parse_args(argv)

    try:
        path = records.plot_record(args, "jitter", "noise.npz")
        print(f"plot_noise: reading {path}", flush=True)
        metadata = records.read(path)
        record = read(path)
    except records.RecordError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    print(f"plot_noise: {len(record['spectra'])} sources, {record['rms_ps']:.3f} ps rms, {records.title(metadata)}",
          flush=True)

    # draw and write a small PNG
    output = args.output or ROOT / "doc" / "plots" / f"phase_noise_{metadata['corner']}.png"
    draw(record, metadata, output)
    print(f"plot_noise: wrote {output} ({output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
