#!/usr/bin/env python3
"""Bias cell testbench"""
import pathlib
import resource
import shutil
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, corners, kit_resistor, netlist, spice  # noqa: E402

DECK = ROOT / "benches" / "bias.sp"
STARTUP_DECK = ROOT / "benches" / "bias_startup.sp"
TEMPERATURES = {-40: "m40", 27: "27", 125: "125"}
STOP_NS = 3000.0
SETTLE_BAND = 0.01
REFERENCE_NS = {"slow": 1000.0, "fast": 10.0, "enable": 1000.0}


def drain(instance):
    """Channel current of a kit nfet instance; ammeter currents ring under trap integration."""
    return f"@m.{instance.lower()}.msky130_fd_pr__nfet_01v8[id]"


# Columns of each wrdata file, in the order the deck writes them
SIGNALS = [
    drain("xload_p_slow"), drain("xload_i_slow"), drain("xtail_slow"), drain("xbias_slow.xm6"),
    "v(vbn_slow)", "i(Vslow)",
    drain("xload_p_fast"), drain("xload_i_fast"), drain("xtail_fast"),
    drain("xload_p_enable"), drain("xload_i_enable"), drain("xtail_enable"),
    "v(vbn_off)", "i(Voff)",
    "v(vp_filter)", "v(vcm_filter)", "@itest[current]",
]
OUTPUTS = {
    case: [drain(f"xload_p_{case}"), drain(f"xload_i_{case}"), drain(f"xtail_{case}")]
    for case in REFERENCE_NS
}


def settle_time(time, values, start, band=SETTLE_BAND, tail_fraction=0.05, absolute=None):
    """Time after start until values stay within band of their final value, or within absolute of it."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 10 or time.size != values.size:
        raise ValueError("waveform too short or garbled")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("waveform holds non-finite values")
    tail = time >= time[-1] - tail_fraction * (time[-1] - time[0])
    final = float(numpy.mean(values[tail]))
    if final == 0.0:
        raise ValueError("final value is zero, nothing settled")
    tolerance = band * abs(final) if absolute is None else absolute
    outside = numpy.abs(values - final) > tolerance
    if not numpy.any(outside):
        return 0.0, final
    last = int(numpy.nonzero(outside)[0][-1])
    if last + 1 >= time.size or time[last + 1] >= time[tail][0]:
        raise ValueError("waveform never settles within the band")
    return max(0.0, float(time[last + 1] - start)), final


def columns(rows, count):
    table = numpy.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise spice.SimulationError(f"expected {2 * count} columns, got {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


# Columns of the start-up deck, the power-on copy first, and the tolerance of each
STARTUP_COPIES = ("power", "enable")
STARTUP_SIGNALS = {
    "ibias_p": (drain("xcpp_{copy}.xm1"), None),
    "ibias_i": (drain("xcpi_{copy}.xm1"), None),
    "vbn": (drain("xtail_{copy}"), None),
    "vcm": ("v(vcm_{copy})", 5e-3),
    "vi": ("v(vi_{copy})", 5e-3),
    "vp": ("v(vp_{copy})", 5e-3),
}
ENABLE_NS = 100.0
STARTUP_STOP_NS = 2000.0


def spread_pct(values):
    """End-to-end spread of a figure over temperature, in percent of its 27 C value."""
    if set(values) != set(TEMPERATURES):
        raise ValueError(f"expected values at {sorted(TEMPERATURES)} C, got {sorted(values)}")
    figures = numpy.array(list(values.values()), dtype=float)
    if not numpy.all(numpy.isfinite(figures)) or numpy.any(figures <= 0.0):
        raise ValueError("figure missing or not positive")
    return 100.0 * float(figures.max() - figures.min()) / values[27]


def one_temperature(time_ns, wave, supply):
    """Figures of one transient: settled currents of the slow ramp case, start-up, and the held-off copy."""
    end = time_ns > STOP_NS - 100
    result = {
        "ibias_p_ua": 1e6 * float(numpy.mean(wave[drain("xload_p_slow")][end])),
        "ibias_i_ua": 1e6 * float(numpy.mean(wave[drain("xload_i_slow")][end])),
        "vbn_ua": 1e6 * float(numpy.mean(wave[drain("xbias_slow.xm6")][end])),
        "tail_ma": 1e3 * float(numpy.mean(wave[drain("xtail_slow")][end])),
        "vbn_v": float(numpy.mean(wave["v(vbn_slow)"][end])),
        "power_mw": -1e3 * supply * float(numpy.mean(wave["i(Vslow)"][end])),
        "off_current_na": 1e9 * float(numpy.max(numpy.abs(wave["i(Voff)"][end]))),
        "off_vbn_mv": 1e3 * float(numpy.max(numpy.abs(wave["v(vbn_off)"][end]))),
        "rp_ohm": resistance(wave["v(vp_filter)"][end] - wave["v(vcm_filter)"][end], wave["@itest[current]"][end]),
    }

    # time start-up to 1 % of every output
    for case, start in REFERENCE_NS.items():
        worst = 0.0
        for signal in OUTPUTS[case]:
            worst = max(worst, settle_time(time_ns, wave[signal], start)[0])
        result[f"startup_{case}_ns"] = worst
    return result


def resistance(volts, amps):
    """Rp from the drop across it and the test current pushed into vp; a reversed drop fails."""
    volts = float(numpy.mean(volts))
    amps = float(numpy.mean(amps))
    if not numpy.isfinite(volts) or not numpy.isfinite(amps) or amps <= 0.0:
        raise ValueError(f"no test current through Rp ({amps:g} A)")
    if volts <= 0.0:
        raise ValueError(f"vp sits {volts:g} V from vcm, not above it")
    return volts / amps


def reference_figures(runs, tag=""):
    """Ip Rp, Ii and Rp at each temperature of one resistor reading, with the spreads of Ip Rp and Ii."""
    if set(runs) != set(TEMPERATURES):
        raise ValueError(f"expected runs at {sorted(TEMPERATURES)} C, got {sorted(runs)}")
    figures = {}
    products = {celsius: 1e-6 * run["ibias_p_ua"] * run["rp_ohm"] for celsius, run in runs.items()}
    for celsius, suffix in TEMPERATURES.items():
        figures[f"ip{tag}_{suffix}_ua"] = runs[celsius]["ibias_p_ua"]
        figures[f"rp{tag}_{suffix}_kohm"] = runs[celsius]["rp_ohm"] / 1e3
        figures[f"ip_rp{tag}_{suffix}_v"] = products[celsius]
        figures[f"ii{tag}_{suffix}_ua"] = runs[celsius]["ibias_i_ua"]
    figures[f"ip_rp{tag}_spread_pct"] = spread_pct(products)
    figures[f"ii{tag}_spread_pct"] = spread_pct({celsius: run["ibias_i_ua"] for celsius, run in runs.items()})
    return figures


def reading_gap_pct(simulated, kit):
    """Largest departure of Ip Rp with the kit's coefficients from Ip Rp as simulated, in percent."""
    gaps = []
    for suffix in TEMPERATURES.values():
        plain = simulated[f"ip_rp_{suffix}_v"]
        if not plain > 0.0:
            raise ValueError(f"Ip Rp at {suffix} is {plain!r}")
        gaps.append(100.0 * abs(kit[f"ip_rp_kit_{suffix}_v"] / plain - 1.0))
    return max(gaps)


def place(source, target):
    """Copy a header or netlist to the names the deck includes, unless it is already there."""
    if pathlib.Path(source).resolve() != pathlib.Path(target).resolve():
        shutil.copyfile(source, target)


def clear(run_dir, pattern):
    """Remove the data files of an earlier run, so a failed one cannot be read as new."""
    for path in pathlib.Path(run_dir).glob(pattern):
        path.unlink()


def supply_overrides(vdd, vosc, passives):
    """Header overrides of a crossing; the deck steps through its own temperatures."""
    given = {"vdd": vdd, "vosc": vosc, "passives": passives}
    return {name: value for name, value in given.items() if value is not None}


def run_deck(run_dir, supply):
    """One transient a temperature, each read into the figures of one_temperature."""
    clear(run_dir, "bias_*.txt")
    log, _ = spice.run(DECK.read_text(), run_dir, "bias")
    runs = {}
    for celsius in TEMPERATURES:
        if f"bias_run_done_{celsius} = 1" not in log:
            raise spice.SimulationError(f"bias run in {run_dir} at {celsius} C did not finish")
        time, waves = columns(spice.read_table(run_dir / f"bias_{celsius}.txt"), len(SIGNALS))
        runs[celsius] = one_temperature(time * 1e9, dict(zip(SIGNALS, waves)), supply)
    return runs


def measure(corner, temp=None, vdd=None, label=None, vosc=None, passives=None):
    label = label or corner
    entry = corners.corner(corner)
    temp = entry["temp"] if temp is None else temp
    supply = entry["vdd"] if vdd is None else vdd
    if temp not in TEMPERATURES:
        raise ValueError(f"no run at {temp} C; the deck covers {sorted(TEMPERATURES)} C")
    overrides = supply_overrides(vdd, vosc, passives)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)

    # run the cells as simulated
    run_dir = spice.run_folder(f"bias/{label}")
    place(spice.header(run_dir, corner, **overrides), run_dir / "header.spice")
    place(netlist.bench_netlist(["bias", "lf"], run_dir), run_dir / "cells.spice")
    print(f"bias: {label}, xhigh_po as simulated", flush=True)
    runs = run_deck(run_dir, supply)

    # run them again with xhigh_po on the copy that carries the kit's coefficients
    kit_dir = spice.run_folder(f"bias/{label}/kit")
    place(spice.header(kit_dir, corner, **overrides), kit_dir / "header.spice")
    cells, includes = kit_resistor.point_at_copy((run_dir / "cells.spice").read_text())
    if not includes:
        raise ValueError("the netlist holds no xhigh_po to read with the kit's coefficients")
    (kit_dir / "cells.spice").write_text(cells + "".join(f"\n.include {path}\n" for path in includes))
    print(f"bias: {label}, xhigh_po with the kit's temperature coefficients", flush=True)
    kit_runs = run_deck(kit_dir, supply)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # report the corner's own temperature, then both readings, the spread and the worst
    result = {name: value for name, value in runs[temp].items()
              if not name.startswith(("startup", "off", "rp"))}
    simulated = reference_figures(runs)
    kit = reference_figures(kit_runs, "_kit")
    result.update(simulated)
    result.update(kit)
    result["ip_rp_reading_gap_pct"] = reading_gap_pct(simulated, kit)
    result["vbn_max_ua"] = max(run["vbn_ua"] for run in runs.values())
    result["power_max_mw"] = max(run["power_mw"] for run in runs.values())
    for case in REFERENCE_NS:
        result[f"startup_{case}_ns"] = max(run[f"startup_{case}_ns"] for run in runs.values())
    result["off_current_na"] = max(run["off_current_na"] for run in runs.values())
    result["off_vbn_mv"] = max(run["off_vbn_mv"] for run in runs.values())
    result["cpu_minutes"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return result


def startup_times(time_ns, wave):
    """Time from bias_en to each output of each copy settling, ns."""
    if time_ns[-1] < STARTUP_STOP_NS - 1.0:
        raise ValueError(f"start-up run ends at {time_ns[-1]:.0f} ns")
    times = {}
    for copy in STARTUP_COPIES:
        for name, (signal, absolute) in STARTUP_SIGNALS.items():
            times[f"{copy}.{name}"] = settle_time(time_ns, wave[signal.format(copy=copy)], ENABLE_NS,
                                                  absolute=absolute)[0]
    return times


def measure_startup(corner, temp=None, vdd=None, label=None, vosc=None, passives=None):
    label = label or corner
    entry = corners.corner(corner)
    temp = entry["temp"] if temp is None else temp
    run_dir = spice.run_folder(f"bias_startup/{label}")
    overrides = supply_overrides(vdd, vosc, passives)
    place(spice.header(run_dir, corner, **overrides), run_dir / "header.spice")
    place(netlist.bench_netlist(["bias", "lf", "viwin", "cp", "opamp"], run_dir), run_dir / "cells.spice")
    clear(run_dir, "startup_*.txt")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    log, _ = spice.run(STARTUP_DECK.read_text(), run_dir, "startup")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)

    # time every output at each temperature
    signals = [signal.format(copy=copy) for copy in STARTUP_COPIES for signal, _ in STARTUP_SIGNALS.values()]
    result = {}
    worst = {}
    for celsius, suffix in TEMPERATURES.items():
        if f"startup_run_done_{celsius} = 1" not in log:
            raise spice.SimulationError(f"start-up run at {celsius} C did not finish")
        time, waves = columns(spice.read_table(run_dir / f"startup_{celsius}.txt"), len(signals))
        wave = dict(zip(signals, waves))
        times = startup_times(time * 1e9, wave)
        slowest = max(times, key=times.get)
        print(f"bias start-up: {celsius} C, slowest {slowest} at {times[slowest]:.0f} ns", flush=True)
        result[f"startup_{suffix}_ns"] = max(times.values())
        result[f"startup_bias_{suffix}_ns"] = max(times[f"enable.{name}"] for name in ("ibias_p", "ibias_i", "vbn"))
        result[f"vcm_{suffix}_v"] = float(wave["v(vcm_power)"][-1])
        for name, value in times.items():
            worst[name] = max(worst.get(name, 0.0), value)
    if temp not in TEMPERATURES:
        raise ValueError(f"no run at {temp} C; the deck covers {sorted(TEMPERATURES)} C")

    # report the corner's own temperature, then the worst of the three
    result["startup_ns"] = result[f"startup_{TEMPERATURES[temp]}_ns"]
    result["startup_max_ns"] = max(result[f"startup_{suffix}_ns"] for suffix in TEMPERATURES.values())
    for name in ("vcm", "vi", "vp"):
        result[f"startup_{name}_max_ns"] = max(worst[f"{copy}.{name}"] for copy in STARTUP_COPIES)
    result["cpu_minutes"] = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    return result


def main():
    parser = bench.corner_parser(__doc__)
    parser.add_argument("--startup", action="store_true", help="time bias, vcm and the vi preset together")
    args = parser.parse_args()
    bench.check_setup(bench.chosen_corners(args), cells=["bias", "lf"] + (["viwin", "cp", "opamp"] if args.startup else []))
    name, measure_function = ("bias_startup", measure_startup) if args.startup else ("bias", measure)
    return 0 if bench.run_corners(name, measure_function, args, (spice.SimulationError, ValueError)) else 1


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "bias"))
