#!/usr/bin/env python3
"""Phase-frequency detector testbench"""
import concurrent.futures
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, blocks, netlist, spice  # noqa: E402

PERIOD_NS = 8.0
EDGE_NS = 0.04
FIRST_EDGE_NS = 4.0
DISABLED_CYCLES = 2
ENABLE_PHASE_NS = 0.5
SWEEP_NS = [round(-2.0 + 0.25 * index, 3) for index in range(17)] + [-0.05, -0.02, 0.02, 0.05, 0.0]
SLIP_CYCLES = 12
SLIP_LEAD_NS = 0.4
SLIP_PERIOD_NS = 7.2
SIGNALS = ["ref", "div", "en", "up", "upb", "dn", "dnb", "lk_up", "lk_dn", "xpfd.ref_late", "xpfd.div_late", "i(vdd)"]
BENCH_KIT_CELLS = ["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfrtp_1"]

# zero-phase delays of one mismatch sample
MATCH_SIGNALS = ["ref", "div", "up", "dn", "upb", "dnb", "xpfd.qup", "xpfd.qdn", "xpfd.rstb"]
MATCH_CYCLES = 2
MATCH_PERIOD_NS = 4.0
MATCH_FIRST_NS = 0.5
MATCH_STEP_PS = 5.0


def schedule():
    """Rising-edge times of ref and div, and the phase each cycle was given."""
    ref_edges, div_edges, phases, kinds = [], [], [], []
    time = FIRST_EDGE_NS
    for _ in range(DISABLED_CYCLES):
        ref_edges.append(time)
        div_edges.append(time + ENABLE_PHASE_NS)
        phases.append(ENABLE_PHASE_NS)
        kinds.append("disabled")
        time += PERIOD_NS
    for kind, phase in [("enable", ENABLE_PHASE_NS)] + [("sweep", phase) for phase in SWEEP_NS]:
        ref_edges.append(time)
        div_edges.append(time + phase)
        phases.append(phase)
        kinds.append(kind)
        time += PERIOD_NS

    # div runs fast so that it slips cycles against ref
    div_time = time - SLIP_LEAD_NS
    for _ in range(SLIP_CYCLES):
        ref_edges.append(time)
        div_edges.append(div_time)
        phases.append(div_time - time)
        kinds.append("slip")
        time += PERIOD_NS
        div_time += SLIP_PERIOD_NS
    return ref_edges, div_edges, phases, kinds, time + PERIOD_NS


def cell_netlist(names, run_dir):
    """One include of the leaf netlist and of the kit cells that it and the bench use but do not define."""
    leaves = netlist.bench_netlist(names, run_dir)
    text = pathlib.Path(leaves).read_text()
    have = {name.lower() for name in netlist.SUBCKT.findall(text)}
    kit = sorted(name for name in netlist.referenced(text) | set(BENCH_KIT_CELLS)
                 if name.startswith("sky130_fd_sc_hd__") and name not in have)
    lines = [f".include {leaves}"]
    if kit:
        extra = pathlib.Path(run_dir) / "kit_cells.spice"
        extra.write_text(netlist.kit_subckts(kit))
        lines.append(f".include {extra}")
    path = pathlib.Path(run_dir) / "bench_cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_values():
    """Parameters of benches/pfd.sp for the schedule."""
    values = {"period": PERIOD_NS * 1e-9, "edge": EDGE_NS * 1e-9, "first": FIRST_EDGE_NS * 1e-9,
              "enable_phase": ENABLE_PHASE_NS * 1e-9, "disabled": DISABLED_CYCLES,
              "slip_lead": SLIP_LEAD_NS * 1e-9, "slip_period": SLIP_PERIOD_NS * 1e-9, "slips": SLIP_CYCLES}
    values.update({f"ph{index + 1}": phase * 1e-9 for index, phase in enumerate(SWEEP_NS)})
    return values


def seeded(text, cells, seed):
    """Deck text with the mismatch seed fixed after the cell include."""
    if seed is None:
        return text
    lines = text.splitlines()
    # rndseed in .spiceinit leaves the mismatch draw changing from run to run, the option fixes it
    lines.insert(lines.index(f".include {cells}") + 1, f".options seed={int(seed)}")
    return "\n".join(lines) + "\n"


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    above = values > level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def high_time(time, values, level, start, stop):
    """Time spent above level between start and stop, by linear interpolation."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    grid = numpy.linspace(start, stop, int(round((stop - start) / 0.0005)) + 1)
    sampled = numpy.interp(grid, time, values)
    return float(numpy.count_nonzero(sampled > level)) * (grid[1] - grid[0])


def both_high_time(time, first, second, level, start, stop):
    grid = numpy.linspace(start, stop, int(round((stop - start) / 0.0005)) + 1)
    both = (numpy.interp(grid, time, first) > level) & (numpy.interp(grid, time, second) > level)
    return float(numpy.count_nonzero(both)) * (grid[1] - grid[0])


def edge_skew(time, true_wave, complement_wave, level, window=0.2):
    """Largest time between each edge of the true output and the opposite edge of its complement."""
    worst = 0.0
    count = 0
    for rising in (True, False):
        edges = crossings(time, true_wave, level, rising)
        partners = crossings(time, complement_wave, level, not rising)
        for edge in edges:
            if partners.size == 0:
                raise ValueError("complement output never switches")
            nearest = partners[numpy.argmin(numpy.abs(partners - edge))]
            if abs(nearest - edge) > window:
                raise ValueError(f"complement edge missing near {edge:.3f} ns")
            worst = max(worst, abs(nearest - edge))
            count += 1
    if count == 0:
        raise ValueError("true output never switches")
    return worst


def linear_fit(phases, differences):
    """Slope, offset and largest residual of width difference against phase."""
    phases = numpy.asarray(phases, dtype=float)
    differences = numpy.asarray(differences, dtype=float)
    if phases.size < 3 or phases.size != differences.size:
        raise ValueError("too few points for a fit")
    slope, offset = numpy.polyfit(phases, differences, 1)
    residual = float(numpy.max(numpy.abs(differences - (slope * phases + offset))))
    return float(slope), float(offset), residual


def analyse(time_ns, wave, vdd, ref_edges, phases, kinds):
    level = vdd / 2
    result = {}
    cycles = []
    for edge, phase, kind in zip(ref_edges, phases, kinds):
        start = edge - 3.0
        stop = edge + 5.0
        up = high_time(time_ns, wave["up"], level, start, stop)
        dn = high_time(time_ns, wave["dn"], level, start, stop)
        both = both_high_time(time_ns, wave["up"], wave["dn"], level, start, stop)
        sample = edge + PERIOD_NS - 3.5
        lk_up = float(numpy.interp(sample, time_ns, wave["lk_up"])) > level
        lk_dn = float(numpy.interp(sample, time_ns, wave["lk_dn"])) > level
        cycles.append({"phase": phase, "kind": kind, "up": up, "dn": dn, "both": both,
                       "lk_up": lk_up, "lk_dn": lk_dn, "edge": edge})

    # disabled cycles must stay quiet
    disabled = [cycle for cycle in cycles if cycle["kind"] == "disabled"]
    result["disabled_pulse_ns"] = max(max(cycle["up"], cycle["dn"]) for cycle in disabled)
    enable = [cycle for cycle in cycles if cycle["kind"] == "enable"][0]
    result["enable_error_ps"] = 1e3 * (enable["up"] - enable["dn"] - enable["phase"])

    # width difference against phase
    sweep = [cycle for cycle in cycles if cycle["kind"] == "sweep"]
    phase = numpy.array([cycle["phase"] for cycle in sweep])
    difference = numpy.array([cycle["up"] - cycle["dn"] for cycle in sweep])
    slope, offset, residual = linear_fit(phase, difference)
    result["gain"] = slope
    result["offset_ps"] = 1e3 * offset
    result["nonlinearity_ps"] = 1e3 * residual
    small = numpy.abs(phase) <= 0.051
    small_slope, _, _ = linear_fit(phase[small], difference[small])
    result["gain_small"] = small_slope
    zero = [cycle for cycle in sweep if cycle["phase"] == 0.0]
    result["reset_pulse_ps"] = 1e3 * float(numpy.mean([cycle["both"] for cycle in zero]))
    result["zero_up_ps"] = 1e3 * float(numpy.mean([cycle["up"] for cycle in zero]))
    result["zero_dn_ps"] = 1e3 * float(numpy.mean([cycle["dn"] for cycle in zero]))

    # lock samplers at 1 ns of error either way, and at zero
    def lock_bits(target):
        picked = [cycle for cycle in sweep if abs(cycle["phase"] - target) < 1e-9]
        return picked[0]["lk_up"], picked[0]["lk_dn"]

    late_up, late_dn = lock_bits(1.0)
    early_up, early_dn = lock_bits(-1.0)
    zero_up, zero_dn = lock_bits(0.0)
    result["lock_div_late_ok"] = float(late_up and not late_dn)
    result["lock_div_early_ok"] = float(early_dn and not early_up)
    result["lock_zero_ok"] = float(not zero_up and not zero_dn)
    lock_threshold = [cycle["phase"] for cycle in sweep if cycle["lk_up"]]
    result["lock_up_threshold_ns"] = min(lock_threshold) if lock_threshold else float("nan")
    lock_threshold = [cycle["phase"] for cycle in sweep if cycle["lk_dn"]]
    result["lock_dn_threshold_ns"] = max(lock_threshold) if lock_threshold else float("nan")

    # sampling instant after the ref edge and after up rises
    ref_rise = crossings(time_ns, wave["ref"], level, True)
    late_rise = crossings(time_ns, wave["xpfd.ref_late"], level, True)
    up_rise = crossings(time_ns, wave["up"], level, True)
    delays, after_up = [], []
    for edge in ref_rise:
        later = late_rise[late_rise > edge]
        ups = up_rise[(up_rise > edge) & (up_rise < edge + 1.0)]
        if later.size:
            delays.append(later[0] - edge)
        if later.size and ups.size:
            after_up.append(later[0] - ups[0])
    result["sample_after_ref_ns"] = float(numpy.mean(delays))
    result["sample_after_up_ns"] = float(numpy.mean(after_up))

    # frequency detection while div slips
    slip = [cycle for cycle in cycles if cycle["kind"] == "slip"]
    start = slip[0]["edge"] - 3.0
    stop = slip[-1]["edge"] + PERIOD_NS - 3.0
    up_total = high_time(time_ns, wave["up"], level, start, stop)
    dn_total = high_time(time_ns, wave["dn"], level, start, stop)
    if up_total + dn_total <= 0.0:
        raise ValueError("no pulses while div slips")
    result["slip_dn_share"] = dn_total / (up_total + dn_total)

    # supply power over the phase sweep
    if "i(vdd)" in wave:
        mask = (time_ns >= sweep[0]["edge"] - 3.0) & (time_ns < sweep[-1]["edge"] + PERIOD_NS - 3.0)
        result["power_mw"] = -1e3 * vdd * float(numpy.mean(wave["i(vdd)"][mask]))

    # complementary outputs
    result["skew_up_ps"] = 1e3 * edge_skew(time_ns, wave["up"], wave["upb"], level)
    result["skew_dn_ps"] = 1e3 * edge_skew(time_ns, wave["dn"], wave["dnb"], level)
    return result, cycles


def supply_of(header_path):
    for line in pathlib.Path(header_path).read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise spice.SimulationError(f"no vdd in {header_path}")


def read_waves(path):
    table = numpy.asarray(spice.read_table(path), dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(SIGNALS):
        raise spice.SimulationError(f"{path}: expected {2 * len(SIGNALS)} columns")
    return table[:, 0] * 1e9, {name: table[:, 2 * index + 1] for index, name in enumerate(SIGNALS)}


def measure(corner, temp=None, vdd=None, label=None, vosc=None, passives=None):
    label = label or corner
    run_dir = spice.run_folder(f"pfd/{label}")
    given = (("temp", temp), ("vdd", vdd), ("vosc", vosc), ("passives", passives))
    overrides = {key: value for key, value in given if value is not None}
    header = spice.header(run_dir, corner, **overrides)
    cells = cell_netlist(["pfd"], run_dir)
    ref_edges, div_edges, phases, kinds, stop = schedule()
    deck = blocks.deck_text("pfd", header, cells, sweep_values())
    _, seconds = spice.run(deck, run_dir, "sweep")
    time_ns, wave = read_waves(run_dir / "pfd_tran.txt")
    check_schedule(time_ns, wave, supply_of(header), ref_edges, div_edges, stop)
    result, cycles = analyse(time_ns, wave, supply_of(header), ref_edges, phases, kinds)
    with open(run_dir / "cycles.txt", "w") as handle:
        handle.write("kind phase_ns up_ns dn_ns both_ns lk_up lk_dn\n")
        for cycle in cycles:
            handle.write(f"{cycle['kind']} {cycle['phase']:.3f} {cycle['up']:.4f} {cycle['dn']:.4f} "
                         f"{cycle['both']:.4f} {int(cycle['lk_up'])} {int(cycle['lk_dn'])}\n")
    result["wall_s"] = seconds
    return result


def check_schedule(time_ns, wave, vdd, ref_edges, div_edges, stop):
    """Fails unless the deck's ref and div rise where the schedule puts them."""
    if abs(time_ns[-1] - stop) > 0.01:
        raise ValueError(f"deck stops at {time_ns[-1]:.3f} ns, the schedule at {stop:.3f} ns")
    for name, edges in (("ref", ref_edges), ("div", div_edges)):
        seen = crossings(time_ns, wave[name], vdd / 2, True)
        if seen.size != len(edges) or numpy.max(numpy.abs(seen - numpy.asarray(edges))) > 0.15:
            raise ValueError(f"{name} edges of the deck differ from the schedule")


def match_delays(time_ns, wave, vdd, start_ns):
    """Zero-phase delays of the last period, in ps: the outputs' and flip-flops' rise and fall."""
    level = vdd / 2

    def first(name, rising):
        edges = crossings(time_ns, wave[name], level, rising)
        edges = edges[edges > start_ns]
        if edges.size == 0:
            raise ValueError(f"{name} has no {'rising' if rising else 'falling'} edge in the last period")
        return float(edges[0])

    ref, div = first("ref", True), first("div", True)
    times = {name: (first(name, True), first(name, False)) for name in ("up", "dn", "xpfd.qup", "xpfd.qdn")}
    delays = {
        "ref_to_up": times["up"][0] - ref,
        "div_to_dn": times["dn"][0] - div,
        "ref_to_upb": first("upb", False) - ref,
        "div_to_dnb": first("dnb", False) - div,
        "rise_difference": times["dn"][0] - div - times["up"][0] + ref,
        "flop_rise_difference": times["xpfd.qdn"][0] - div - times["xpfd.qup"][0] + ref,
        "fall_difference": times["dn"][1] - times["up"][1],
        "flop_fall_difference": times["xpfd.qdn"][1] - times["xpfd.qup"][1],
        "width_difference": times["up"][1] - times["up"][0] - times["dn"][1] + times["dn"][0],
    }
    delays = {key: 1e3 * value for key, value in delays.items()}
    delays["path_rise_difference"] = delays["rise_difference"] - delays["flop_rise_difference"]
    delays["path_fall_difference"] = delays["fall_difference"] - delays["flop_fall_difference"]
    return delays


def match_sample(corner, seed):
    """Zero-phase delays of one mismatch sample, seed None for none."""
    name = f"pfd_match/{corner}" + (f"_seed{seed}" if seed is not None else "")
    run_dir = spice.run_folder(name)
    header = spice.header(run_dir, corner, mismatch=seed is not None)
    cells = cell_netlist(["pfd"], run_dir)
    values = {"period": MATCH_PERIOD_NS * 1e-9, "edge": EDGE_NS * 1e-9, "first": MATCH_FIRST_NS * 1e-9,
              "cycles": MATCH_CYCLES, "step": MATCH_STEP_PS * 1e-12}
    deck = seeded(blocks.deck_text("pfd_match", header, cells, values), cells, seed)
    (run_dir / "pfd_match.txt").unlink(missing_ok=True)
    spice.run(deck, run_dir, "match")
    table = numpy.asarray(spice.read_table(run_dir / "pfd_match.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(MATCH_SIGNALS):
        raise spice.SimulationError(f"{run_dir}: expected {2 * len(MATCH_SIGNALS)} columns")
    time_ns = table[:, 0] * 1e9
    wave = {signal: table[:, 2 * index + 1] for index, signal in enumerate(MATCH_SIGNALS)}
    start = MATCH_FIRST_NS + (MATCH_CYCLES - 1) * MATCH_PERIOD_NS - 1.0
    return match_delays(time_ns, wave, supply_of(header), start)


def match_summary(differences):
    """Mean, sigma and worst magnitude (signed) of the per-seed differences."""
    values = numpy.asarray(differences, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("too few finite samples")
    worst = float(values[numpy.argmax(numpy.abs(values))])
    return float(numpy.mean(values)), float(numpy.std(values, ddof=1)), worst


def mismatch_run(corner, count, jobs):
    """Zero-phase delays over seeds 1 to count at one corner, and the no-mismatch figure."""
    print(f"pfd: mismatch at {corner}, seeds 1 to {count}", flush=True)
    nominal = match_sample(corner, None)
    print(f"pfd: {corner} no mismatch: div to dn {nominal['div_to_dn']:.1f} ps, ref to up {nominal['ref_to_up']:.1f} ps, "
          f"difference {nominal['rise_difference']:+.1f} ps, up width less dn width "
          f"{nominal['width_difference']:+.1f} ps", flush=True)
    samples = {}
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(match_sample, corner, seed): seed for seed in range(1, count + 1)}
        for future in concurrent.futures.as_completed(futures):
            samples[futures[future]] = future.result()
    columns = ["rise_difference", "flop_rise_difference", "path_rise_difference", "fall_difference",
               "flop_fall_difference", "path_fall_difference", "width_difference"]
    print("seed div_to_dn_ps ref_to_up_ps " + " ".join(f"{column}_ps" for column in columns))
    for seed in sorted(samples):
        row = samples[seed]
        print(f"{seed} {row['div_to_dn']:.1f} {row['ref_to_up']:.1f} "
              + " ".join(f"{row[column]:+.1f}" for column in columns))
    result = {"nominal_rise_difference_ps": nominal["rise_difference"],
              "nominal_width_difference_ps": nominal["width_difference"]}
    for column in columns:
        mean, sigma, worst = match_summary([samples[seed][column] for seed in sorted(samples)])
        result[f"{column}_mean_ps"] = mean
        result[f"{column}_sigma_ps"] = sigma
        result[f"{column}_worst_ps"] = worst
    return result


def main():
    parser = bench.corner_parser(__doc__)
    parser.add_argument("--mismatch", type=int, metavar="N",
                        help="zero-phase delays over mismatch seeds 1 to N at each chosen corner, in place of the sweep")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in the mismatch run")
    args = parser.parse_args()
    if args.mismatch is not None and args.crossings:
        parser.error("--mismatch runs at the chosen corners only, not at the crossings")
    bench.check_setup(bench.chosen_corners(args), cells=["pfd"])
    if args.mismatch is None:
        return 0 if bench.run_corners("pfd", measure, args, (spice.SimulationError, ValueError)) else 1
    failed = False
    for corner in bench.chosen_corners(args):
        try:
            result = mismatch_run(corner, args.mismatch, args.jobs)
        except (spice.SimulationError, ValueError) as error:
            print(f"pfd: mismatch at {corner} failed: {error}", flush=True)
            failed = True
            continue
        for key, value in result.items():
            print(f"{corner}.{key} = {value:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    status = bench.exit_code(main, "pfd")
    if status != 2:
        print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
    sys.exit(status)
