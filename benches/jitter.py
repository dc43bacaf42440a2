#!/usr/bin/env python3
"""Integrated jitter bench"""
import argparse
import concurrent.futures
import math
import os
import pathlib
import sys
import threading
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, corners, model, netlist, noise, records, spice, vco_measure  # noqa: E402

CELLS = ["vco_core", "coil", "cml_div2", "cml2cmos", "clock_gate", "tspc_div2", "pfd", "opamp", "cp", "lf",
         "viwin", "bias", "outbuf"]
FIGURE = "jitter.rms_ps"
TARGET = 4.0e9
REFERENCE = TARGET / model.DIVIDE
BAND_LOW, BAND_HIGH = 10e3, 62.5e6
GRID = np.geomspace(BAND_LOW, BAND_HIGH, 361)
REFERENCE_DBC = -150.0

# charge kicks: +q and -2q interleaved, each after KICK_CYCLES cycles
KICKS = 32
KICK_CYCLES = 9
KICK_CHARGE = 4e-15
KICK_WIDTH = 2e-12
KICK_EDGE = 1e-12
START = 8e-9
STEPS_PER_CYCLE = 200
STEP_TRIES = 4
STEP_CUT = 0.02
SETTLE_CYCLES = 6.0
GUARD_CYCLES = 0.25
LEAD_CYCLES = 3.0
HARMONICS = 4
CHECK_HARMONICS = 3
LINEARITY_LIMIT = 0.10

# frozen instants of the cycle and the core's noise readings
INSTANTS = 16
LOW_OFFSETS = (1e4, 1e7)

# divider and pfd stages on the edge path: (label, column, probe, differential, edges a reference period)
DIVIDER_STAGES = [("first CML stage", 0, 1, True, 1), ("second CML stage", 1, 2, True, 1),
                  ("converter mirror", 2, 3, False, 1), ("converter inverter", 3, 4, False, 1),
                  ("converter output", 4, 5, False, 1), ("clock gate nand", 5, 6, False, 1),
                  ("clock gate output", 6, 7, False, 1), ("TSPC 1 n3", 7, 8, False, 1), ("TSPC 1 q", 8, 9, False, 1),
                  ("TSPC 2 n3", 9, 10, False, 1), ("TSPC 2 q", 10, 11, False, 1), ("TSPC 3 n3", 11, 12, False, 1),
                  ("TSPC 3 q", 12, 13, False, 1)]
PFD_STAGES = [("flip-flop q up", 0, 1, False, 2), ("up first stage", 1, 2, False, 2), ("up driver", 2, 3, False, 2),
              ("flip-flop q dn", 3, 4, False, 2), ("dn first stage", 4, 5, False, 2), ("dn driver", 5, 6, False, 2)]
EDGE_SKIP = 3e-9

SOURCES = ("oscillator", "pump_p", "pump_i", "rp", "vcm", "pfd", "divider", "reference")
LOG_LOCK = threading.Lock()

ERRORS = (spice.SimulationError, blocks.MeasurementError, noise.NoiseError, model.ModelError,
          vco_measure.MeasurementError, records.RecordError, FileNotFoundError, KeyError, ValueError)


def say(text):
    with LOG_LOCK:
        print(f"jitter bench: {text}", flush=True)


def row_corners(path=corners.LIMITS, figure=FIGURE):
    """Corners at which a row of the limits reads the figure."""
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    found = set()
    for spec in specs:
        if spec.get("figure") == figure:
            found |= set(spec.get("corners") or corners.corners())
    return found


def trim_bits(code):
    return {f"t{bit}": (code >> bit) & 1 for bit in range(4)}


def echoed(log, names):
    """Values a deck printed; a missing or non-finite one fails."""
    found = spice.figures(log)
    values = {}
    for name in names:
        if name not in found or not math.isfinite(found[name]):
            raise noise.NoiseError(f"the run printed no finite {name}")
        values[name] = found[name]
    return values


# the loop's operating point at the target

def loop_point(corner, jobs):
    """Blocks with the band that holds the target swept in full, the calibration's end there and the run."""
    run = blocks.prepare_corner(corner, run_name=f"jitter/{corner}/blocks", jobs=jobs,
                                log=lambda text, flush=True: say(text))
    run.sweeps.run(counted=range(model.BANDS))
    counts = run.sweeps.counts
    band = min(counts, key=lambda number: abs(counts[number] - TARGET))
    say(f"band {band} nearest {TARGET / 1e9:.2f} GHz at vcm ({counts[band] / 1e9:.4f} GHz)")
    return run, band


def calibrated(run, band):
    """Blocks, side figures and the calibration's end at the target, sweeping the band it ends in."""
    for _ in range(2):
        run.sweeps.run(full={band} - set(run.sweeps.curves))
        measured, side = blocks.finish_corner(run)
        detail = model.after_trim(measured, targets=(TARGET,))["targets"][0]
        if detail["band"] == band:
            return measured, side, detail
        band = detail["band"]
    raise model.ModelError(f"the calibration at {TARGET / 1e9:.2f} GHz does not settle on a band")


# oscillator

def kick_times(period):
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    return START + spacing * np.arange(KICKS) + KICK_EDGE + KICK_WIDTH / 2


def kick_charges():
    return np.array([KICK_CHARGE if number % 2 == 0 else -2 * KICK_CHARGE for number in range(KICKS)])


def kick_steps(period):
    """Time steps to try for the kick run: 1/STEPS_PER_CYCLE of a cycle rounded down to 0.01 ps, then
    each a little shorter."""
    first = math.floor(period / STEPS_PER_CYCLE / 1e-14) * 1e-14
    return [first * (1 - STEP_CUT * number) for number in range(STEP_TRIES)]


def bias_level(run_dir, header, cells):
    """vbn of the bias cell at its operating point."""
    log, _ = spice.run(blocks.deck_text("jitter_vbn", header, cells), run_dir, "vbn")
    return echoed(log, ["vbn"])["vbn"]


def run_isf(run_dir, header, cells, band, vcm, period):
    """Tank waveforms of the kick run. A run that falls behind its pace is run again with a shorter step."""
    vbn = bias_level(run_dir, header, cells)
    for step in kick_steps(period):
        values = {"band": band, "vp": vcm, "vi": vcm, "vbn": vbn, "tstart": START, "period": period,
                  "cycles": KICK_CYCLES, "kicks": KICKS, "width": KICK_WIDTH, "edge": KICK_EDGE,
                  "charge": KICK_CHARGE, "step": step}
        log, _ = spice.run(blocks.deck_text("jitter_isf", header, cells, values), run_dir, "isf")
        pace = echoed(log, ["isf_points", "isf_end", "isf_crawled"])
        if pace["isf_crawled"] == 0:
            break
        say(f"kick run at a {step * 1e12:.4f} ps step fell behind its pace at {pace['isf_points']:.0f} points "
            f"and {pace['isf_end'] * 1e9:.3f} ns; running it again with a shorter step")
    else:
        raise spice.SimulationError(f"the kick run fell behind its pace at every step of {kick_steps(period)}")
    rows = np.asarray(spice.read_table(run_dir / "isf.txt"), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6:
        raise noise.NoiseError("the kick run did not write tp, tn and ct")
    return rows[:, 0], rows[:, 1], rows[:, 3], rows[:, 5]


def read_isf(time, tp, tn, period, coil):
    """Impulse sensitivity of tp from the kick run, its q_max and the tank before the kicks."""
    wave = tp - tn
    times, rising = noise.crossings(time, wave)
    kicks = kick_times(period)
    advances, phases, periods = noise.kick_shifts(times, rising, kicks, SETTLE_CYCLES * period,
                                                  GUARD_CYCLES * period, LEAD_CYCLES * period)

    # tank amplitude over the last cycles before the kicks
    quiet = (time > START - 4 * period) & (time < START - period)
    amplitude = (tp[quiet].max() - tp[quiet].min()) / 2
    frequency = 1 / float(np.median(periods))
    q_max = amplitude / ((2 * math.pi * frequency)**2 * coil)
    charges = kick_charges()
    gamma = noise.impulse_sensitivity(advances, periods, charges, q_max)
    coefficients = noise.fourier_fit(phases, gamma, HARMONICS)
    positive = charges > 0
    error = noise.linearity_error(phases[positive], gamma[positive], phases[~positive], gamma[~positive],
                                  CHECK_HARMONICS)
    return dict(coefficients=coefficients, phases=phases, gamma=gamma, q_max=q_max, amplitude=amplitude,
                frequency=frequency, linearity=error, rising=times[rising])


def frozen_instants(time, tp, tn, rising, period):
    """Tank voltages at INSTANTS points of one cycle, the first at a rising crossing before the kicks."""
    start = rising[rising < START - 1.5 * period][-1]
    at = start + period * np.arange(INSTANTS) / INSTANTS
    return 2 * math.pi * np.arange(INSTANTS) / INSTANTS, np.interp(at, time, tp), np.interp(at, time, tn)


def core_noise(run_name, header, cells, band, vcm, frequency, tank, jobs):
    """Per instant: differential noise at the carrier, common noise at twice it, and W, K of the common
    noise at low offsets."""
    theta, tp_values, tn_values = tank

    def one(number):
        folder = spice.run_folder(f"{run_name}/instant{number}")
        values = {"band": band, "vp": vcm, "vi": vcm, "vtp": tp_values[number], "vtn": tn_values[number]}
        spice.run(blocks.deck_text("jitter_core", header, cells, values), folder, "core")
        freq_d, diff = noise.read_spectrum(folder / "core_d.txt")
        freq_c, common = noise.read_spectrum(folder / "core_c.txt")
        low = (freq_c >= LOW_OFFSETS[0]) & (freq_c <= LOW_OFFSETS[1])
        white, flicker = noise.white_flicker(freq_c[low], common[low])
        return (float(noise.log_interpolate(freq_d, diff, frequency)),
                float(noise.log_interpolate(freq_c, common, 2 * frequency)), white, flicker)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        readings = list(pool.map(one, range(INSTANTS)))
    return theta, np.array(readings)


# loop sources

def filter_noise(run_dir, header, cells, level, vi, extra_cp, extra_ci, kp_mhz, ki_mhz):
    """(frequency, S_f of Rp, S_f of the rest) in Hz^2/Hz of the oscillator frequency from the filter."""
    values = {"vct": level, "vi": vi, "cvp": extra_cp, "cvi": extra_ci, "kp": kp_mhz, "ki": ki_mhz}
    spice.run(blocks.deck_text("jitter_lf", header, cells, values), run_dir, "lf")
    raw = noise.read_raw(run_dir / "lf_noise.raw")
    if "frequency" not in raw or "onoise_spectrum" not in raw:
        raise noise.NoiseError("the filter's noise run wrote no spectrum")
    total = raw["onoise_spectrum"]**2
    parts = [name for name in raw if name.startswith("onoise_r.xlf.xr1.") and not name.endswith(("_1overf",
                                                                                                 "_thermal"))]
    if not parts:
        raise noise.NoiseError("the filter's noise run names no part of Rp")
    rp = sum(raw[name]**2 for name in parts)
    if np.any(rp > total * (1 + 1e-6)):
        raise noise.NoiseError("Rp's noise exceeds the filter's total")
    return raw["frequency"], rp * 1e12, np.maximum(total - rp, 0.0) * 1e12


def pump_noise(run_dir, header, cells, vcm, vi, trim):
    values = {"vp": vcm, "vi": vi, **trim_bits(trim)}
    spice.run(blocks.deck_text("jitter_pump", header, cells, values), run_dir, "pump")
    return {path: noise.read_spectrum(run_dir / f"pump_{path}.txt") for path in ("p", "i")}


def stage_sigmas(path, caps, stages, temp, skip):
    """Timing error of every stage on an edge path, from its slews and its node's capacitance."""
    rows = np.asarray(spice.read_table(path), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 2 * (max(stage[1] for stage in stages) + 1):
        raise noise.NoiseError(f"{path} does not hold every stage's wave")
    time = rows[:, 0]
    kept = time >= skip
    sigmas = {}
    for label, column, probe, differential, edges in stages:
        slews = noise.edge_slews(time[kept], rows[kept, 2 * column + 1])
        capacitance = caps[f"cap_{probe}"] / (2 if differential else 1)
        sigmas[label] = (noise.edge_sigma(capacitance, float(np.median(slews)), temp), edges)
    return sigmas


def divider_edges(run_dir, header, cells, level, swing, frequency, temp):
    values = {"level": level, "swing": swing, "fosc": frequency}
    log, _ = spice.run(blocks.deck_text("jitter_divider", header, cells, values), run_dir, "divider")
    caps = echoed(log, [f"cap_{stage[2]}" for stage in DIVIDER_STAGES])
    return stage_sigmas(run_dir / "divider_edges.txt", caps, DIVIDER_STAGES, temp, EDGE_SKIP)


def pfd_edges(run_dir, header, cells, vcm, vi, trim, temp):
    values = {"vp": vcm, "vi": vi, **trim_bits(trim)}
    log, _ = spice.run(blocks.deck_text("jitter_pfd", header, cells, values), run_dir, "pfd")
    found = echoed(log, ["width_up", "width_dn"] + [f"cap_{stage[2]}" for stage in PFD_STAGES])
    sigmas = stage_sigmas(run_dir / "pfd_edges.txt", found, PFD_STAGES, temp, 0.0)
    return sigmas, (found["width_up"] + found["width_dn"]) / 2


def path_sigma(sigmas):
    return math.sqrt(sum(edges * sigma**2 for sigma, edges in sigmas.values()))


# the sum

def output_spectra(osc, pumps, duty, gains, filter_parts, sigma_pfd, sigma_divider):
    """S_phi at the output of each source over GRID, one-sided, rad^2/Hz."""
    transfers = noise.loop_transfers(GRID, gains, model.DIVIDE, model.loop_gain)
    vco, inward = np.abs(transfers["vco"])**2, np.abs(transfers["input"])**2
    spectra = {"oscillator": vco * osc}
    for path, current in (("p", gains["ip_a"]), ("i", gains["ii_a"])):
        freq, psd = pumps[path]
        effective = noise.switched_psd(GRID, freq, psd, duty, REFERENCE)
        spectra[f"pump_{path}"] = np.abs(transfers[f"pump_{path}"])**2 * (2 * math.pi / current)**2 * effective
    freq, rp, rest = filter_parts
    for name, part in (("rp", rp), ("vcm", rest)):
        spectra[name] = vco * noise.log_interpolate(freq, part, GRID) / GRID**2
    spectra["pfd"] = inward * noise.edge_psd(sigma_pfd, REFERENCE)
    spectra["divider"] = inward * noise.edge_psd(sigma_divider, REFERENCE)
    spectra["reference"] = inward * noise.reference_psd(REFERENCE_DBC)
    return spectra


def write_record(run_dir, corner, spectra, free_running, figures, deck):
    path = run_dir / "noise.npz"
    names = np.array(SOURCES)
    np.savez(path, frequency=GRID, sources=names, spectra=np.array([spectra[name] for name in SOURCES]),
             total=sum(spectra.values()), free_running=free_running, rms_ps=figures["rms_ps"],
             target_hz=TARGET)
    records.write(path, corner, deck, conditions=f"{corner} at {TARGET / 1e9:.2f} GHz")
    return path


def edges_only(corner, run_dir, header, cells):
    """Reset overlap and the pfd and divider edge jitter at the tank level of the pilot band."""
    temp = float(corners.corner(corner)["temp"])
    rows = {}
    sigmas, overlap = pfd_edges(run_dir, header, cells, 1.0, 1.0, model.constants()["TRIM_MID"], temp)
    rows["pfd_overlap_ps"] = overlap * 1e12
    rows["pfd_edge_fs"] = path_sigma(sigmas) * 1e15
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated jitter from .noise and the impulse sensitivity function")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER") or "ss")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    parser.add_argument("--full", action="store_true", help="the whole estimate at a corner that no row reads")
    args = parser.parse_args(argv)
    corner = args.corner
    bench.check_setup([corner], cells=CELLS)
    entry = corners.corner(corner)
    temp = float(entry["temp"])
    run_dir = spice.run_folder(f"jitter/{corner}")
    header = spice.header(run_dir, corner)
    cells = netlist.bench_netlist(CELLS, run_dir)
    noisy = run_dir / "cells_noise.spice"
    noisy.write_text(noise.with_noisy_resistors(pathlib.Path(cells).read_text()))
    print(f"jitter bench: corner {corner} at {temp:g} C, {TARGET / 1e9:.2f} GHz", flush=True)

    # keep the CPU to the corners that a row reads
    if corner not in row_corners() and not args.full:
        print(f"jitter bench: no row reads {FIGURE} at {corner}; pfd overlap and edge jitter only", flush=True)
        bench.report(edges_only(corner, run_dir, header, noisy))
        print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
        return 0

    # measure the loop's blocks and find the band of the target
    run, band = loop_point(corner, args.jobs)
    period = 1 / run.sweeps.counts[band]
    vcm = run.filter_values["vcm"]
    coil = noise.half_coil(pathlib.Path(cells).read_text())
    say(f"blocks counted, {blocks.cpu_minutes():.2f} CPU minutes so far")

    # kick the oscillator beside the band's sweep and the loop's noise runs
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        say(f"{KICKS} kicks in band {band} at vp = vi = vcm = {vcm:.4f} V")
        isf_task = pool.submit(run_isf, run_dir, header, cells, band, vcm, period)
        measured, side, detail = calibrated(run, band)
        band, trim, vi = detail["band"], detail["trim"], detail["vi"]
        say(f"calibration ends in band {band}, trim {trim}, vi {vi:.4f} V, "
            f"{detail['bandwidth_hz'] / 1e6:.3f} MHz, {detail['phase_margin_deg']:.1f} deg")
        gains = model.loop_gains(measured, band, trim, measured.vcm, vi, REFERENCE)
        kp = model.kp(measured, band, measured.vcm, vi)
        ki = model.ki(measured, band, measured.vcm, vi)
        extra_cp = measured.cp - side["cp_filter_pf"] * 1e-12
        extra_ci = measured.ci - side["ci_filter_pf"] * 1e-12
        if extra_cp <= 0 or extra_ci <= 0:
            raise blocks.MeasurementError("the node capacitances do not exceed the filter's own")
        level = run.sweeps.levels[band]
        say("filter, pump and pfd noise runs")
        filter_parts = filter_noise(spice.run_folder(f"jitter/{corner}/lf"), header, noisy, level, vi, extra_cp,
                                    extra_ci, kp / 1e6, ki / 1e6)
        pumps = pump_noise(spice.run_folder(f"jitter/{corner}/pump"), header, noisy, vcm, vi, trim)
        pfd_sigmas, overlap = pfd_edges(spice.run_folder(f"jitter/{corner}/pfd"), header, noisy, vcm, vi, trim, temp)
        time, tp, tn, ct = isf_task.result()
    say(f"kicks done, {blocks.cpu_minutes():.2f} CPU minutes so far")

    # read the impulse sensitivity and freeze the tank across one cycle
    isf = read_isf(time, tp, tn, period, coil)
    dc, rms = noise.fourier_dc_rms(isf["coefficients"])
    say(f"impulse sensitivity from {KICKS} kicks: rms {rms:.4f}, dc {dc:+.4f}, q_max {isf['q_max'] * 1e15:.1f} fC, "
        f"+q and -2q sets differ by {100 * isf['linearity']:.2f}% of the rms")
    if isf["linearity"] > LINEARITY_LIMIT:
        raise noise.NoiseError(f"the kicks are not linear: the +q and -2q sets differ by "
                               f"{100 * isf['linearity']:.1f}% of the rms")
    tank = frozen_instants(time, tp, tn, isf["rising"], period)
    quiet = (time > START - 4 * period) & (time < START - period)
    level_tank, swing = float(np.mean(ct[quiet])), isf["amplitude"]

    say(f"core noise at {INSTANTS} instants and the divider's edges")
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        divider_task = pool.submit(divider_edges, spice.run_folder(f"jitter/{corner}/divider"), header, noisy,
                                   level_tank, swing, isf["frequency"], temp)
        theta, readings = core_noise(f"jitter/{corner}/core", header, noisy, band, vcm, isf["frequency"], tank,
                                     max(1, args.jobs - 1))
        divider_sigmas = divider_task.result()
    white, flicker = noise.oscillator_terms(isf["coefficients"], theta, *readings.T)
    free_running = noise.oscillator_psd(GRID, white, flicker, isf["q_max"])

    # shape every source by the closed loop and integrate
    sigma_pfd, sigma_divider = path_sigma(pfd_sigmas), path_sigma(divider_sigmas)
    duty = overlap * REFERENCE
    spectra = output_spectra(free_running, pumps, duty, gains, filter_parts, sigma_pfd, sigma_divider)
    total = sum(spectra.values())
    rms_ps = noise.rms_jitter(GRID, total, BAND_LOW, BAND_HIGH, TARGET) * 1e12
    variances = {name: noise.integrate(GRID, spectra[name], BAND_LOW, BAND_HIGH) for name in SOURCES}
    shares = noise.shares(variances)
    each_ps = {name: math.sqrt(value) / (2 * math.pi * TARGET) * 1e12 for name, value in variances.items()}
    at_offset = {offset: float(noise.dbc(noise.oscillator_psd(np.array([offset]), white, flicker, isf["q_max"]))[0])
                 for offset in (1e6, 10e6)}

    figures = {"rms_ps": rms_ps}
    figures.update({f"share_{name}_pct": shares[name] for name in SOURCES})
    figures.update({f"{name}_ps": each_ps[name] for name in SOURCES})
    figures.update({"oscillator_dbc_1mhz": at_offset[1e6], "oscillator_dbc_10mhz": at_offset[10e6],
                    "gamma_rms": rms, "gamma_dc": dc, "isf_linearity_pct": 100 * isf["linearity"],
                    "pfd_overlap_ps": overlap * 1e12, "pfd_edge_fs": sigma_pfd * 1e15,
                    "divider_edge_fs": sigma_divider * 1e15, "bandwidth_mhz": detail["bandwidth_hz"] / 1e6,
                    "kp_mhz_per_v": kp / 1e6, "ki_mhz_per_v": ki / 1e6})
    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise noise.NoiseError(f"figures not finite: {', '.join(bad)}")

    path = write_record(run_dir, corner, spectra, free_running, figures, run_dir / "isf.sp")
    if not path.is_file():
        raise records.RecordError(f"no record at {path}")
    print("jitter bench: an estimate from simulated sensitivities (impulse sensitivity from charge kicks, loop "
          "transfers of the model) and device noise from .noise, not from a noisy transient; the reference's "
          f"{REFERENCE_DBC:g} dBc/Hz floor is an assumption about the user's source", flush=True)
    bench.report(figures)
    print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
    return 0


if __name__ == "__main__":
    status = bench.exit_code(main, "jitter", ERRORS)
    if status == 1:
        print(f"cpu_minutes = {blocks.cpu_minutes():.3f}", flush=True)
    sys.exit(status)
