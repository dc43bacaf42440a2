#!/usr/bin/env python3
"""Loop model bench"""
import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, corners, model, spice, vco_measure  # noqa: E402

SEED = 0
COLD_START_CYCLES = 4000
STEP_TARGETS = (3.90e9, 4.00e9, 4.10e9)
END_TARGETS = (3.90e9, 4.10e9)
REPORT_BAND = 3


def block_figures(measured, consts):
    """Figures of one Blocks: filter, gains at vcm per band, pump currents and forcing."""
    mid = consts["TRIM_MID"]
    vcm = measured.vcm
    figures = {"vcm_v": vcm, "rp_kohm": measured.rp / 1e3, "cp_pf": measured.cp * 1e12,
               "ci_pf": measured.ci * 1e12, "vi_low_v": measured.vi_low, "vi_high_v": measured.vi_high,
               "vi_search_v": measured.search_level}

    # add the oscillator gains at vcm of the bands swept in full
    for band in measured.swept_bands:
        figures[f"kp_b{band}_mhz_per_v"] = model.kp(measured, band, vcm, vcm) / 1e6
    for band in measured.swept_bands:
        figures[f"ki_b{band}_mhz_per_v"] = model.ki(measured, band, vcm, vcm) / 1e6

    # add both end bands at the count point
    figures["f_b0_ghz"] = model.frequency(measured, 0, vcm, measured.search_level) / 1e9
    figures["f_b7_ghz"] = model.frequency(measured, model.BANDS - 1, vcm, measured.search_level) / 1e9

    # add the pump currents at the middle code and the trim steps
    figures["ip_mid_ua"] = (measured.ip_up[mid] + measured.ip_dn[mid]) / 2 * 1e6
    figures["ii_mid_ua"] = (measured.ii_up[mid] + measured.ii_dn[mid]) / 2 * 1e6
    steps = []
    for name in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
        currents = np.asarray(getattr(measured, name))
        steps += list(currents[1:] / currents[:-1])
    figures["trim_step_min"] = min(steps)
    figures["trim_step_max"] = max(steps)
    figures["trim_span"] = measured.ip_dn[-1] / measured.ip_dn[0]
    figures["pulse_gain_p"] = measured.pulse_gain_p
    figures["pulse_gain_i"] = measured.pulse_gain_i
    figures["force_up_ua"] = measured.force_up * 1e6
    figures["force_dn_ua"] = measured.force_dn * 1e6
    figures[f"kp_ip_rp_b{REPORT_BAND}_mhz"] = (model.kp(measured, REPORT_BAND, vcm, vcm) * figures["ip_mid_ua"] * 1e-6
                                               * measured.rp / 1e6)
    return figures


def print_figures(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Block parameters in ngspice and the loop model's rows")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "tt")
    parser.add_argument("--write-blocks", help="write the corner's Blocks as JSON to this path")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    bench.crossing_options(parser)
    args = parser.parse_args(argv)
    corner = args.corner
    bench.check_setup([corner], cells=blocks.BLOCK_CELLS)
    entry = corners.corner(corner)
    consts = model.constants()
    overrides = bench.overrides_of(args)
    label = bench.run_label(corner, overrides)
    if overrides and args.write_blocks:
        parser.error("a written block set is the corner's own, so --write-blocks takes no crossing options")
    print(f"model bench: corner {corner} at {float(overrides.get('temp', entry['temp'])):g} C"
          + (f", crossing {label}" if overrides else ""), flush=True)

    # measure the blocks at the corner
    # A written set serves the logic's cases on shifted dies, so it has every band swept in full.
    at_corner, side = blocks.measure_corner(corner, jobs=args.jobs, run_name=f"model/{label}", keep=(REPORT_BAND,),
                                            neighbours=True,
                                            every_band=bool(args.write_blocks), **overrides)
    print(f"model bench: blocks measured, {blocks.cpu_minutes():.2f} CPU minutes so far", flush=True)
    counted = sorted(set(range(model.BANDS)) - set(at_corner.swept_bands))
    if counted:
        print(f"model bench: {blocks.band_names(counted)} measured at the count point alone, no kp or ki printed",
              flush=True)
    if args.write_blocks:
        path = pathlib.Path(args.write_blocks)
        path.write_text(blocks.generated_json(at_corner, args.write_blocks))
        print(f"model bench: wrote {path}", flush=True)
    print_figures(block_figures(at_corner, consts))
    print_figures(side)

    # evaluate the loop after trim
    print("model bench: loop after trim", flush=True)
    trimmed = model.after_trim(at_corner)
    for detail in trimmed["targets"]:
        searched = f", searched band {detail['searched']} and stepped" if detail["stepped"] else ""
        print(f"model bench: {detail['target_hz'] / 1e9:.2f} GHz in band {detail['band']}{searched}, trim {detail['trim']}, "
              f"vi {detail['vi']:.3f} V, {detail['bandwidth_hz'] / 1e6:.3f} MHz, "
              f"{detail['phase_margin_deg']:.1f} deg", flush=True)
    print_figures({name: trimmed[name] for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg")})

    # start the loop from reset at the middle and both ends of the range
    started = model.cold_start(at_corner, seed=SEED, max_cycles=COLD_START_CYCLES)
    print(f"model bench: cold start at 4.00 GHz in band {started['band']}, trim {started['trim']}, "
          f"cal_fail {started['cal_fail']}", flush=True)
    ends = model.lock_paths(at_corner, targets=END_TARGETS, seed=SEED, max_cycles=COLD_START_CYCLES)

    # take the one-band step from a search that ended one band off
    # A band next to the searched one often reaches the target inside the window, and then no step is taken.
    stepped = model.lock_paths(at_corner, targets=STEP_TARGETS, seed=SEED, max_cycles=COLD_START_CYCLES,
                               search_off=True)
    times = [started["lock_time_us"]]
    for run in ends["runs"] + stepped["runs"]:
        path = " ".join(f"{state}@{cycle}" for state, cycle in run["path"])
        step = ", one-band step" if run["stepped"] else ""
        print(f"model bench: cold start at {run['target_hz'] / 1e9:.2f} GHz in band {run['band']}{step}, "
              f"trim {run['trim']}, cal_fail {run['cal_fail']}, lock {run['lock_time_us']} us, path {path}", flush=True)
        times.append(run["lock_time_us"])
    steps = sum(run["stepped"] for run in stepped["runs"])
    print(f"model bench: {steps} of {len(STEP_TARGETS)} searches ended one band off took the one-band step", flush=True)
    if not steps:
        raise model.ModelError("no search ended one band off took the one-band step, so its lock time is not read")
    if None in times:
        # A loop that never locks is printed at the run length, so the row fails with a figure.
        lock_time = COLD_START_CYCLES / model.REFERENCE * 1e6
        print(f"model bench: a cold start did not lock within {COLD_START_CYCLES} reference cycles", flush=True)
    else:
        lock_time = max(times)
    print(f"lock_time_us = {lock_time:.6g}", flush=True)
    print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
    return 0


if __name__ == "__main__":
    errors = (spice.SimulationError, blocks.MeasurementError, vco_measure.MeasurementError, model.ModelError,
              FileNotFoundError, KeyError, ValueError)
    status = bench.exit_code(main, "model", errors)
    if status == 1:
        print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
    sys.exit(status)
