#!/usr/bin/env python3
"""Loop drift bench"""
import argparse
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, kit_resistor, model, spice, vco_measure  # noqa: E402

TEMPERATURES = (-40.0, 27.0, 125.0)
REPORT_BAND = 3


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def temperature_figures(measured):
    """Figures of one temperature: vcm, the window and the gains at its ends, Kp Ip Rp."""
    mid = model.constants()["TRIM_MID"]
    vcm = measured.vcm
    ki_vcm = model.ki(measured, REPORT_BAND, vcm, vcm)
    ip = (measured.ip_up[mid] + measured.ip_dn[mid]) / 2
    ii = (measured.ii_up[mid] + measured.ii_dn[mid]) / 2
    kp = model.kp(measured, REPORT_BAND, vcm, vcm)
    return {
        "vcm_v": vcm,
        "window_low_v": measured.vi_low,
        "window_high_v": measured.vi_high,
        "ki_low_share": model.ki(measured, REPORT_BAND, vcm, measured.vi_low) / ki_vcm,
        "ki_high_share": model.ki(measured, REPORT_BAND, vcm, measured.vi_high) / ki_vcm,
        "rp_kohm": measured.rp / 1e3,
        "ip_mid_ua": ip * 1e6,
        "ii_mid_ua": ii * 1e6,
        "kp_ip_rp_b3_mhz": kp * ip * measured.rp / 1e6,
    }


def prepare(corner, temp, jobs, vdd=None, vosc=None, passives=None):
    """Blocks of the corner's process and supply at temp before the bands, xhigh_po with the kit's coefficients.

    vdd, vosc and passives move the run to a crossing off the corner's own supplies and passives.
    """
    crossing = bench.run_label(corner, {"vdd": vdd, "vosc": vosc, "passives": passives})
    return blocks.prepare_corner(corner, temp=temp, vdd=vdd, run_name=f"drift/{crossing}_{label(temp)}", jobs=jobs,
                                 transform=kit_resistor.with_kit_coefficients, vosc=vosc, passives=passives)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bandwidth, phase margin, lock and calibration over temperature")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once for each temperature")
    bench.crossing_options(parser, names=("vdd", "vosc", "passives"))
    args = parser.parse_args(argv)
    corner = args.corner
    overrides = bench.overrides_of(args)
    bench.check_setup([corner], cells=blocks.BLOCK_CELLS)
    print(f"drift bench: corner {corner}, blocks at {', '.join(f'{t:g}' for t in TEMPERATURES)} C, "
          "xhigh_po with the kit's temperature coefficients"
          + (f", crossing {bench.run_label(corner, overrides)}" if overrides else ""), flush=True)

    # measure the blocks at each temperature, then the bands that any temperature's search or ramp reads
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(TEMPERATURES)) as pool:
        tasks = {temp: pool.submit(prepare, corner, temp, args.jobs, **overrides) for temp in TEMPERATURES}
        runs = {temp: task.result() for temp, task in tasks.items()}
    blocks.sweep_bands([run.sweeps for run in runs.values()], keep=(REPORT_BAND,))
    by_temp = {temp: blocks.finish_corner(run)[0] for temp, run in runs.items()}
    print(f"drift bench: blocks measured, {blocks.cpu_minutes():.2f} CPU minutes so far", flush=True)
    for temp, measured in by_temp.items():
        for name, value in temperature_figures(measured).items():
            print(f"{name}_{label(temp)} = {value:.6g}", flush=True)
    cold, hot = by_temp[TEMPERATURES[0]], by_temp[TEMPERATURES[-1]]

    # trim at one end, read at the other
    print("drift bench: trimmed at one end of the range and read at the other", flush=True)
    drifted = model.drift(cold, hot)
    for name, unit in (("bandwidth_min_mhz", "MHz"), ("bandwidth_max_mhz", "MHz"), ("phase_margin_deg", "deg")):
        worst = drifted["worst"][name]
        print(f"drift bench: {name} {drifted[name]:.3f} {unit}, trimmed at {worst['trim_temp']:g} C, read at "
              f"{worst['temp']:g} C, {worst['target_hz'] / 1e9:.2f} GHz in band {worst['band']}, trim {worst['trim']}, "
              f"vi {worst['vi']:.3f} V, gain x{worst['gain_scale']:.2f}", flush=True)
        print(f"{name} = {drifted[name]:.6g}", flush=True)
    print(f"targets_missed = {drifted['targets_missed']}", flush=True)

    # ramp the locked loop across the range
    print("drift bench: locked loop along the temperature ramps", flush=True)
    targets = (4.0e9, model.largest_residual_target(by_temp[27.0]))
    ramps = model.lock_drift(by_temp, targets)
    for run in ramps["runs"]:
        print(f"drift bench: {run['target_hz'] / 1e9:.2f} GHz from {run['start']:g} C: held {run['held']}, "
              f"band {run['band']}, trim {run['trim']}, vi {run['vi_range'][0]:.3f} to {run['vi_range'][1]:.3f} V"
              if run.get("vi_range") else
              f"drift bench: {run['target_hz'] / 1e9:.2f} GHz from {run['start']:g} C: held {run['held']}", flush=True)
    print(f"lock_held = {ramps['held']}", flush=True)
    print(f"window_low_margin_v = {ramps['window_low_margin_v']:.6g}", flush=True)
    print(f"window_high_margin_v = {ramps['window_high_margin_v']:.6g}", flush=True)

    # calibrate over the output range at each temperature
    print("drift bench: calibration from 3.90 to 4.10 GHz at each temperature", flush=True)
    misses = model.calibration_misses(by_temp)
    for miss in misses["misses"]:
        print(f"drift bench: miss at {miss['temp']:g} C, {miss['target_hz'] / 1e9:.3f} GHz: {miss['reason']}",
              flush=True)
    for temp in sorted(by_temp):
        runs = [run for run in misses["runs"] if run["temp"] == temp]
        stepped = [run for run in runs if run["stepped"]]
        times = [run["lock_time_us"] for run in runs if run["lock_time_us"] is not None]
        print(f"drift bench: {temp:g} C, {len(runs)} targets, {len(stepped)} took the one-band step, lock "
              f"{min(times):.2f} to {max(times):.2f} us", flush=True)
    print(f"calibration_misses = {misses['count']}", flush=True)
    print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
    return 0


if __name__ == "__main__":
    errors = (spice.SimulationError, blocks.MeasurementError, vco_measure.MeasurementError, model.ModelError,
              FileNotFoundError, KeyError, ValueError)
    status = bench.exit_code(main, "drift", errors)
    if status == 1:
        print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
    sys.exit(status)
