#!/usr/bin/env python3
"""Phase-frequency detector testbench"""
import os
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, netlist, spice  # noqa: E402

PERIOD_NS = 8.0
EDGE_NS = 0.04
FIRST_EDGE_NS = 4.0
STEP_PS = 5.0
DISABLED_CYCLES = 2
ENABLE_PHASE_NS = 0.5
SWEEP_NS = [round(-2.0 + 0.25 * index, 3) for index in range(17)] + [-0.05, -0.02, 0.02, 0.05, 0.0]
SLIP_CYCLES = 12
SLIP_PERIOD_NS = 7.2
SIGNALS = ["ref", "div", "en", "up", "upb", "dn", "dnb", "lk_up", "lk_dn", "xpfd.ref_late", "xpfd.div_late", "i(vdd)"]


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
    div_time = time - 0.4
    for _ in range(SLIP_CYCLES):
        ref_edges.append(time)
        div_edges.append(div_time)
        phases.append(div_time - time)
        kinds.append("slip")
        time += PERIOD_NS
        div_time += SLIP_PERIOD_NS
    return ref_edges, div_edges, phases, kinds, time + PERIOD_NS


def clock_pwl(rising_edges, stop, width=PERIOD_NS / 2, inverted=False):
    """PWL text of a clock with the given rising edges, 40 ps edges."""
    low, high = ("{vdd}", "0") if inverted else ("0", "{vdd}")
    points = [(0.0, low)]
    for edge in rising_edges:
        points += [(edge, low), (edge + EDGE_NS, high), (edge + width, high), (edge + width + EDGE_NS, low)]
    points.append((stop, low))
    return "PWL(" + " ".join(f"{time:.4f}n {level}" for time, level in points) + ")"


def cell_netlist(names, run_dir, text=None):
    """Leaf netlist with every kit cell it instantiates."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given and text is None:
        return pathlib.Path(given)
    text = netlist.cells_text(names) if text is None else text
    bare = re.sub(r"\s\$\s.*$", "", text, flags=re.MULTILINE)
    defined = set(netlist.SUBCKT.findall(text))
    text += netlist.kit_subckts(netlist.referenced(bare) - defined)
    path = pathlib.Path(run_dir) / "cells.spice"
    path.write_text(text)
    return path


def pump_loads():
    """Gates that each output drives: up and upb reach the nfet dn switches, dn and dnb the pfet up switches."""
    nfet = "sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87"
    pfet = "sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    lines = []
    for output, device, bulk in (("up", nfet, "0"), ("upb", nfet, "0"), ("dn", pfet, "vdd"), ("dnb", pfet, "vdd")):
        for pump in ("p", "i"):
            lines.append(f"Xload_{output}_{pump} channel {output} channel {bulk} {device}")
    return "\n".join(lines)


def bench_cells():
    """Kit drivers and loads of the bench, renamed so that they never clash with the cells."""
    text = netlist.kit_subckts(["sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfrtp_1"])
    return text.replace("sky130_fd_sc_hd__inv_2", "bench_inv_2").replace("sky130_fd_sc_hd__dfrtp_1", "bench_dfrtp_1")


def deck_text(header, cells, ref_edges, div_edges, enable_ns, stop_ns):
    # Drive each clock through 100 ohm into a kit inverter, so the source is inverted.
    return f"""* PFD phase sweep
.include {header}
.include {cells}
{bench_cells()}
Vdd vdd 0 {{vdd}}
Vdd_bench vdd_bench 0 {{vdd}}
Vref_src ref_src 0 {clock_pwl(ref_edges, stop_ns, inverted=True)}
Vdiv_src div_src 0 {clock_pwl(div_edges, stop_ns, inverted=True)}
Ven en_src 0 PWL(0 0 {enable_ns:.3f}n 0 {enable_ns + EDGE_NS:.3f}n {{vdd}})
Rref ref_src ref_in 100
Rdiv div_src div_in 100
Ren en_src en 100
Xref_drv ref_in 0 0 vdd_bench vdd_bench ref bench_inv_2
Xdiv_drv div_in 0 0 vdd_bench vdd_bench div bench_inv_2

Xpfd ref div en up upb dn dnb lk_up lk_dn vdd 0 pfd

* switch gates of both pumps, channels held at mid-supply
Vchannel channel 0 {{vdd/2}}
{pump_loads()}

* lock detector inputs of the logic
Xlk_up_load 0 lk_up vdd_bench 0 0 vdd_bench vdd_bench lk_up_q bench_dfrtp_1
Xlk_dn_load 0 lk_dn vdd_bench 0 0 vdd_bench vdd_bench lk_dn_q bench_dfrtp_1

.option method=trap
.tran {STEP_PS}p {stop_ns:.3f}n 0 {STEP_PS}p
.control
run
wrdata pfd_tran.txt {' '.join(f'v({name})' if name != 'i(vdd)' else name for name in SIGNALS)}
.endc
.end
"""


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


def measure(corner, temp=None, vdd=None, label=None, cell_text=None):
    label = label or corner
    run_dir = spice.run_folder(f"pfd/{label}")
    overrides = {key: value for key, value in (("temp", temp), ("vdd", vdd)) if value is not None}
    header = spice.header(run_dir, corner, **overrides)
    cells = cell_netlist(["pfd"], run_dir, cell_text)
    ref_edges, div_edges, phases, kinds, stop = schedule()
    enable_ns = ref_edges[DISABLED_CYCLES] - PERIOD_NS / 2
    deck = deck_text(header, cells, ref_edges, div_edges, enable_ns, stop)
    log, seconds = spice.run(deck, run_dir, "sweep")
    time_ns, wave = read_waves(run_dir / "pfd_tran.txt")
    result, cycles = analyse(time_ns, wave, supply_of(header), ref_edges, phases, kinds)
    with open(run_dir / "cycles.txt", "w") as handle:
        handle.write("kind phase_ns up_ns dn_ns both_ns lk_up lk_dn\n")
        for cycle in cycles:
            handle.write(f"{cycle['kind']} {cycle['phase']:.3f} {cycle['up']:.4f} {cycle['dn']:.4f} "
                         f"{cycle['both']:.4f} {int(cycle['lk_up'])} {int(cycle['lk_dn'])}\n")
    result["wall_s"] = seconds
    return result




def main():
    args = bench.corner_parser(__doc__).parse_args()
    return 0 if bench.run_corners("pfd", measure, args, (spice.SimulationError, ValueError)) else 1


if __name__ == "__main__":
    status = main()
    print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
    sys.exit(status)
