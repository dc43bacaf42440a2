#!/usr/bin/env python3
"""Divide-by-32 testbench"""
import argparse
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, netlist, spice  # noqa: E402

LEAVES = ["cml_div2", "cml2cmos", "tspc_div2", "clock_gate", "bias"]
RATIO = 32
TANK_DC = "{vosc}"
TANK_PEAK = 0.8
TANK_SOURCE_OHM = 220.0
STEPS_PER_CYCLE = 50
RESET_NS = 2.0
SETTLE_DIV_CYCLES = 1
COUNT_DIV_CYCLES = 3
FREQUENCIES_GHZ = (3.5, 4.0, 4.5)
MARGIN_GHZ = (5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0)
SWINGS_V = (0.4, 0.3, 0.25, 0.2, 0.18, 0.16, 0.14, 0.12, 0.1)
SWING_GHZ = (3.5, 4.5)
COUNT_RESET_NS = 3.5
COUNT_OPEN_NS = (5.0, 17.3)
COUNT_GHZ = 4.0
DRAFT = None
RUNS = "divider"
CROSSING = {}
VCO_LEAVES = ["vco_core", "coil", "outbuf"]
VCO_SETTLE_DIV_CYCLES = 2
VCO_BANDS = (0, 7)
VCO_LOWEST_GHZ = 3.5
VCO_HIGHEST_GHZ = 4.5
GLITCH_STEPS = 8
GLITCH_SHORTEST_NS = 0.4
HOLD_NS = 500.0
BENCH_KIT_CELLS = ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__clkdlybuf4s50_1",
                   "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__buf_2"]
STRESS_LIMIT_V = 1.95
STRESS_START_NS = 8.0
STRESS_HOLD_NS = 4.0
STRESS_RAMP_NS = 0.3
STRESS_SETTINGS = (("vp", 0.0), ("vp", 1.0), ("vi", 0.0), ("vi", 1.0))
STRESS_SHOWN = 6
KIT_FET = re.compile(r"^\s*(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_\S+)", re.I)

# Cells whose devices are checked for stress, with the bench nets on their ports
STRESS_CELLS = {
    "cml1": ("cml_div2", "xdiv.xcml1", {"ckp": "ckp", "ckn": "ckn", "qp": "xdiv.c2p", "qn": "xdiv.c2n",
                                        "vbn": "vbn", "vdd": "vddcml", "vss": "vss"}),
    "cml2": ("cml_div2", "xdiv.xcml2", {"ckp": "xdiv.c2p", "ckn": "xdiv.c2n", "qp": "xdiv.c1p",
                                        "qn": "xdiv.c1n", "vbn": "vbn", "vdd": "vddcml", "vss": "vss"}),
    "outbuf": ("outbuf", "xbuf", {"ip": "ckp", "in": "ckn", "op": "op", "on": "on", "vbn": "vbn",
                                  "vdd": "vddaux", "vss": "vss"}),
}
OPERATING_POINT = ".option gminsteps=50"

# The chain is symmetric, so a noiseless run can leave the second stage at its symmetric point although
# it regenerates: at ss and 125 C with low passives it divided from the oscillator only after a kick
# (note on the second stage at the crossings). The kick stands in for the noise that breaks the symmetry.
SEED = "Iseed 0 xdiv.c1p PULSE(0 20u 3n 20p 20p 200p 1) $ seed of the second stage's state"
SAVED = ["tank", "div", "q0", "q1", "ck1", "ckg", "c2", "c1", "srcp", "ckp"]

# Cell loads on the outputs
# div drives the pfd's flip-flop and delay line, and q0, q1 go to synchronising flip-flops of the logic.
LOADS = """\
Xload_div div vdd vdd vss vss vdd vdd load_div_q sky130_fd_sc_hd__dfrtp_1
Xload_delay div vss vss vdd vdd load_delay sky130_fd_sc_hd__clkdlybuf4s50_1
Xload_q0 vss q0 vss vss vdd vdd load_q0_q sky130_fd_sc_hd__dfxtp_1
Xload_q1 vss q1 vss vss vdd vdd load_q1_q sky130_fd_sc_hd__dfxtp_1
Cw_div div vss 10f $ wire estimate, divider to pfd and logic
Cw_q0 q0 vss 10f $ wire estimate, divider to logic
Cw_q1 q1 vss 10f $ wire estimate, divider to logic
"""


# Waveform measurements

def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = numpy.asarray(time, dtype=float)
    value = numpy.asarray(value, dtype=float) - level
    if time.size < 2 or time.size != value.size:
        raise ValueError("waveform needs matching time and value arrays of two points or more")
    if rising:
        index = numpy.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = numpy.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    fraction = -value[index] / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def counts_between(fast_edges, slow_edges):
    """Fast edges in each interval between consecutive slow edges."""
    fast_edges = numpy.asarray(fast_edges)
    slow_edges = numpy.asarray(slow_edges)
    if slow_edges.size < 2:
        raise ValueError("need two slow edges or more")
    return [int(numpy.count_nonzero((fast_edges >= start) & (fast_edges < stop)))
            for start, stop in zip(slow_edges[:-1], slow_edges[1:])]


def duty_cycles(time, value, level):
    """High time over period for each full cycle, rising edge to rising edge."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    duties = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if inside.size != 1:
            raise ValueError(f"cycle at {start:.4g} s has {inside.size} falling edges")
        duties.append((inside[0] - start) / (stop - start))
    if not duties:
        raise ValueError("no full cycle")
    periods = numpy.diff(rises)
    if numpy.any(numpy.abs(periods / numpy.median(periods) - 1) > 0.1):
        raise ValueError("periods differ by more than 10 %, the clock is not clean")
    return numpy.array(duties)


def cause(edge, candidates):
    """Latest candidate edge at or before edge."""
    earlier = numpy.asarray(candidates)
    earlier = earlier[earlier <= edge]
    if earlier.size == 0:
        raise ValueError(f"no cause before {edge:.4g} s")
    return float(earlier[-1])


def chain_delay(edge, stages):
    """Delay back from edge through stages (edge arrays, last stage first) to the first cause."""
    start = edge
    for candidates in stages:
        start = cause(start, candidates)
    return edge - start


def launch_edges(edges, stages):
    """Tank crossing that launched each edge, traced back through stages."""
    return numpy.array([edge - chain_delay(edge, stages) for edge in edges])


def input_capacitance(time, source, node, resistance, frequency):
    """Capacitance at the fundamental seen by a source through a series resistance."""
    time = numpy.asarray(time, dtype=float)
    cycles = numpy.floor((time[-1] - time[0]) * frequency)
    if cycles < 2:
        raise ValueError("need two full cycles or more")
    keep = time >= time[-1] - cycles / frequency
    time = time[keep]
    node = numpy.asarray(node, dtype=float)[keep]
    current = (numpy.asarray(source, dtype=float)[keep] - node) / resistance
    phasor = numpy.exp(-2j * numpy.pi * frequency * time)
    voltage = numpy.trapezoid(node * phasor, time)
    current = numpy.trapezoid(current * phasor, time)
    admittance = current / voltage
    return admittance.imag / (2 * numpy.pi * frequency)


def decode(q0, q1, div):
    """Count of first-stage rising edges since reset, modulo 8, from the TSPC bits."""
    return (8 - (4 * div + 2 * q1 + q0)) % 8


def sample(time, value, moments, level):
    """Logic levels of value at the given moments."""
    return [int(numpy.interp(moment, time, value) > level) for moment in moments]


# Decks

def split_parent(draft=None):
    """The divider parent with the CML stages on a supply of their own, for the power split."""
    path = pathlib.Path(draft) / "divider.spice" if draft else netlist.parent("divider")
    text = path.read_text()
    text = re.sub(r"^(\.subckt\s+)divider(\s.*)$", r"\1divider_split\2 vddcml", text, flags=re.M)
    text = re.sub(r"^(X\S+ .*?) vdd vss cml_div2(\s+\$.*)?$", r"\1 vddcml vss cml_div2\2", text, flags=re.M)
    text = text.replace(".ends divider", ".ends divider_split")
    if text.count("vddcml vss cml_div2") != 2:
        raise RuntimeError("divider parent does not hold exactly two cml_div2 on vdd")
    return text


def sine_drive(frequency, peak):
    return f"""* tank drive, a sine on each side through the tank's own resistance
Vtp srcp 0 SIN({TANK_DC} {peak} {frequency} 0 0 0)
Vtn srcn 0 SIN({TANK_DC} {peak} {frequency} 0 0 180)
Rtp srcp ckp {TANK_SOURCE_OHM}
Rtn srcn ckn {TANK_SOURCE_OHM}
"""


def vco_drive(band, vp="{vdd/2}", vi="{vdd/2}"):
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = ["* oscillator with the output buffer, both on their own supply",
             "Vaux vddaux 0 {vdd}", "Vosc vosc 0 {vosc}", f"Vvp vp 0 {vp}", f"Vvi vi 0 {vi}"]
    lines += [f"Vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    lines += ["Ikick 0 ckp PULSE(0 4m 50p 20p 20p 100p 1) $ start-up kick",
              "Xvco ckp ckn ct vp vi b0 b1 b2 vosc vddaux vss vco",
              "Xbuf ckp ckn op on vbn vddaux vss outbuf",
              "XCo1 op vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF buffer load",
              "XCo2 on vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF buffer load"]
    return "\n".join(lines) + "\n"


def deck_text(header, cells, parent, frequency, peak, stop, gate="0", step=None, rstb=None, band=None):
    period = 1.0 / frequency
    step = period / STEPS_PER_CYCLE if step is None else step
    rstb = rstb or f"PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})"
    names = SAVED if band is None else [name for name in SAVED if name not in ("srcp", "ckp")]
    vectors = " ".join(f"v({name})" for name in ["tank"] + names[1:])
    drive = sine_drive(frequency, peak) if band is None else vco_drive(band)
    extra = "" if band is None else f".include {netlist.parent('vco')}\n"
    return f"""* Divide-by-32 chain
.include {header}
.include {cells}
.include {parent}
{extra}
* supplies and bias
Vdd vdd 0 {{vdd}}
Vcml vddcml 0 {{vdd}}
Vss vss 0 0
Xbias vdd ibias_p ibias_i vbn vdd vss bias
Xload_p ibias_p ibias_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_i ibias_i ibias_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

{drive}
* controls through kit buffers
Vrst rstb_in 0 {rstb}
Vgate gate_in 0 {gate}
Xbuf_rst rstb_in vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
Xbuf_gate gate_in vss vss vdd vdd gate sky130_fd_sc_hd__buf_2

Xdiv ckp ckn div q0 q1 gate rstb vbn vdd vss vddcml divider_split
{SEED}
{LOADS}
.option method=trap
{OPERATING_POINT}
.tran {step:.4g} {stop:.4g} 0 {step:.4g}
.control
set wr_singlescale
set wr_vecnames
run
let tank = v(ckp) - v(ckn)
let c2 = v(xdiv.c2p) - v(xdiv.c2n)
let c1 = v(xdiv.c1p) - v(xdiv.c1n)
let ck1 = v(xdiv.ck1)
let ckg = v(xdiv.ckg)
let last = length(time) - 1
meas tran current_cml avg i(vcml) from={stop - COUNT_DIV_CYCLES * RATIO * period:.6g} to={stop:.6g}
meas tran current_rest avg i(vdd) from={stop - COUNT_DIV_CYCLES * RATIO * period:.6g} to={stop:.6g}
meas tran gate_peak max v(xdiv.xcml1.gp) from={stop - COUNT_DIV_CYCLES * RATIO * period:.6g} to={stop:.6g}
meas tran tank_top max v(ckp) from={stop - COUNT_DIV_CYCLES * RATIO * period:.6g} to={stop:.6g}
echo "gate_peak = $&gate_peak"
echo "tank_top = $&tank_top"
echo "current_cml = $&current_cml"
echo "current_rest = $&current_rest"
wrdata waves.txt {vectors}
.endc
.end
"""


def run_deck(deck, run_dir, name):
    """Run a deck with the default operating-point search, and once more with the stepped one."""
    # At ff the default search fails on some oscillator decks and source stepping then ends on a
    # singular matrix, while the stepped search fails on some sine-driven decks. The deck is rerun
    # with the stepped search only when the default one stops on a singular matrix.
    try:
        return spice.run(deck.replace(OPERATING_POINT + "\n", ""), run_dir, name)
    except spice.SimulationError as error:
        if "singular matrix" not in str(error):
            raise
        print(f"{pathlib.Path(run_dir).name}: default operating point failed, rerunning with {OPERATING_POINT}")
        sys.stdout.flush()
        return spice.run(deck, run_dir, name)


def prepare(run_name, corner, draft=None, oscillator=False):
    draft = draft or DRAFT
    leaves = LEAVES + (VCO_LEAVES if oscillator else [])
    run_dir = spice.run_folder(f"{RUNS}/{run_name}{bench.run_label('', CROSSING)}")
    header = spice.header(run_dir, corner, **CROSSING)
    if draft:
        # take the divider's own cells from a draft folder, the others from cells/
        cells = run_dir / "cells.spice"
        own = [(pathlib.Path(draft) / f"{name}.spice").read_text() for name in LEAVES if name != "bias"]
        text = "\n".join(own + [netlist.cells_text(["bias"] + leaves[len(LEAVES):])])
        cells.write_text(text + netlist.kit_subckts(netlist.referenced(text)))
    else:
        cells = netlist.bench_netlist(leaves, run_dir)
    kit = run_dir / "kit.spice"
    defined = set(netlist.SUBCKT.findall(pathlib.Path(cells).read_text()))
    kit.write_text(netlist.kit_subckts(set(BENCH_KIT_CELLS) - defined))
    parent = run_dir / "divider_split.spice"
    parent.write_text(split_parent(draft) + f".include {kit}\n")
    return run_dir, header, cells, parent


def waves(run_dir):
    lines = (run_dir / "waves.txt").read_text().splitlines()
    names = lines[0].split()
    data = numpy.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    if data.shape[0] < 10:
        raise spice.SimulationError(f"{run_dir}: waveform file holds {data.shape[0]} points")
    table = {"time": data[:, 0]}
    for index, name in enumerate(names[1:], start=1):
        table[re.sub(r"^v\((.*)\)$", r"\1", name)] = data[:, index]
    return table


def measure(table, frequency, vdd, settle=SETTLE_DIV_CYCLES):
    """Ratio, duty, delay, power inputs and input capacitance of one run."""
    time = table["time"]
    half = vdd / 2
    tank_rises = crossings(time, table["tank"], 0.0, True)
    tank_edges = numpy.sort(numpy.concatenate([tank_rises, crossings(time, table["tank"], 0.0, False)]))
    div_rises = crossings(time, table["div"], half, True)
    after_reset = div_rises[div_rises > (RESET_NS + 0.2) * 1e-9]
    judged = after_reset[settle:]
    result = {"div_edges": len(judged)}
    if len(judged) < 2:
        result.update(ratio_min=0, ratio_max=0)
        return result

    # trace every div edge back to the tank crossing that launched it
    stages = [crossings(time, table["q1"], half, True), crossings(time, table["q0"], half, True),
              crossings(time, table["ckg"], half, True), crossings(time, table["ck1"], half, True),
              numpy.sort(numpy.concatenate([crossings(time, table["c1"], 0.0, True),
                                            crossings(time, table["c1"], 0.0, False)])),
              numpy.sort(numpy.concatenate([crossings(time, table["c2"], 0.0, True),
                                            crossings(time, table["c2"], 0.0, False)])),
              tank_edges]
    launches = launch_edges(judged, stages)

    # count between launches a quarter period early, so that no boundary sits on a tank edge
    # A div edge can fall within a picosecond of a tank rising edge, and counting between the
    # div edges themselves then reads 31 and 33 as the chain delay drifts.
    quarter = numpy.median(numpy.diff(tank_rises)) / 4
    counts = counts_between(tank_rises, launches - quarter)
    result.update(ratio_min=min(counts), ratio_max=max(counts))
    if not divides(result):
        return result
    window = time >= judged[0]
    duties = duty_cycles(time[window], table["ck1"][window], half)
    result.update(duty_min=100 * duties.min(), duty_max=100 * duties.max())
    result["delay_ns"] = 1e9 * (judged[-1] - launches[-1])
    result["tank_peak_v"] = float(numpy.abs(table["tank"][window]).max() / 2)
    if "srcp" not in table:
        result["tank_ghz"] = 1e-9 * (len(tank_rises[tank_rises >= judged[0]]) - 1) / (
            tank_rises[-1] - tank_rises[tank_rises >= judged[0]][0])
        return result
    result["cin_ff"] = 1e15 * input_capacitance(time[window], table["srcp"][window], table["ckp"][window],
                                                TANK_SOURCE_OHM, frequency)
    return result


def run_case(corner, frequency, peak, label, cycles=None, draft=None, band=None):
    settle = SETTLE_DIV_CYCLES if band is None else VCO_SETTLE_DIV_CYCLES
    cycles = settle + COUNT_DIV_CYCLES + 1 if cycles is None else cycles
    run_dir, header, cells, parent = prepare(f"{corner}_{label}", corner, draft, band is not None)
    stop = RESET_NS * 1e-9 + 1e-9 + cycles * RATIO / frequency
    deck = deck_text(header, cells, parent, frequency, peak, stop, band=band)
    log, seconds = run_deck(deck, run_dir, "divider")
    found = spice.figures(log)
    for name in ("current_cml", "current_rest", "gate_peak", "tank_top"):
        if name not in found:
            raise spice.SimulationError(f"{run_dir}: measure {name} failed")
    vdd = float(re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M).group(1))
    result = measure(waves(run_dir), frequency, vdd, settle)
    result["power_cml_mw"] = -1e3 * vdd * found["current_cml"]
    result["power_cmos_mw"] = -1e3 * vdd * found["current_rest"]
    result["switch_gate_peak_v"] = found["gate_peak"]
    result["tank_top_v"] = found["tank_top"]
    result["seconds"] = seconds
    return result


# Terminal stress

def cell_fets(text, cell):
    """(device, [d, g, s, b]) of every kit transistor in one subcircuit."""
    body = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", text, re.I | re.M | re.S)
    if not body:
        raise ValueError(f"subcircuit {cell} not found")
    fets = []
    for line in body.group(0).splitlines():
        match = KIT_FET.match(line)
        if match:
            fets.append((match.group(1), list(match.group(2, 3, 4, 5))))
    if not fets:
        raise ValueError(f"no kit transistors in {cell}")
    return fets


def terminal_pairs(fets, prefix, ports):
    """Distinct bench node pairs across the terminals of each device, with one device naming each."""
    pairs = {}
    for name, nodes in fets:
        nets = [ports.get(node, f"{prefix}.{node}") for node in nodes]
        for first in range(4):
            for second in range(first + 1, 4):
                pair = tuple(sorted((nets[first], nets[second])))
                if pair[0] != pair[1]:
                    pairs.setdefault(pair, f"{prefix}.{name}")
    return pairs


def worst_pair(peaks):
    """(peak, pair) of the largest peak."""
    if not peaks:
        raise ValueError("no terminal pairs")
    pair = max(peaks, key=lambda key: peaks[key])
    return peaks[pair], pair


def extremes(log, count):
    """hiN and loN values printed by a stress run; a missing one fails."""
    values = {}
    for match in re.finditer(r"^(hi|lo)(\d+)\s*=\s*([-+0-9.eE]+)\s*$", log, re.M):
        values[match.group(1) + match.group(2)] = float(match.group(3))
    missing = [f"{kind}{number}" for number in range(count) for kind in ("hi", "lo")
               if f"{kind}{number}" not in values]
    if missing:
        raise spice.SimulationError(f"stress run lacks {missing[:4]}")
    return [max(abs(values[f"hi{number}"]), abs(values[f"lo{number}"])) for number in range(count)]


def control_pwl(control):
    """PWL of one control: vcm, then each setting of STRESS_SETTINGS in turn."""
    points = [(0.0, 0.5)]
    for index, (name, fraction) in enumerate(STRESS_SETTINGS):
        start = STRESS_START_NS + index * STRESS_HOLD_NS
        points += [(start, points[-1][1]), (start + STRESS_RAMP_NS, fraction if name == control else 0.5)]
    return "PWL(" + " ".join(f"{time:g}n {{vdd*{value:g}}}" for time, value in points) + ")"


def stress_deck_text(header, cells, parent, band, pairs, stop):
    step = 1.0 / (VCO_HIGHEST_GHZ * 1e9 * STEPS_PER_CYCLE)
    drive = vco_drive(band, control_pwl("vp"), control_pwl("vi"))
    lines = []
    for number, (first, second) in enumerate(pairs):
        lines += [f"let d{number} = v({first}) - v({second})",
                  f"meas tran hi{number} max d{number} from={STRESS_START_NS / 2:g}n to={stop:.6g}",
                  f"meas tran lo{number} min d{number} from={STRESS_START_NS / 2:g}n to={stop:.6g}"]
    prints = [f"print hi{number} lo{number}" for number in range(len(pairs))]
    measures = "\n".join(lines + prints)
    return f"""* Terminal stress of the tank loads
.include {header}
.include {cells}
.include {parent}
.include {netlist.parent('vco')}

* supplies and bias
Vdd vdd 0 {{vdd}}
Vcml vddcml 0 {{vdd}}
Vss vss 0 0
Xbias vdd ibias_p ibias_i vbn vdd vss bias
Xload_p ibias_p ibias_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_i ibias_i ibias_i vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

{drive}
* controls through kit buffers
Vrst rstb_in 0 PWL(0 0 {RESET_NS}n 0 {RESET_NS + 0.1}n {{vdd}})
Vgate gate_in 0 0
Xbuf_rst rstb_in vss vss vdd vdd rstb sky130_fd_sc_hd__buf_2
Xbuf_gate gate_in vss vss vdd vdd gate sky130_fd_sc_hd__buf_2

Xdiv ckp ckn div q0 q1 gate rstb vbn vdd vss vddcml divider_split
{LOADS}
.option method=trap
{OPERATING_POINT}
.tran {step:.4g} {stop:.6g} 0 {step:.4g}
.control
run
{measures}
.endc
.end
"""


def run_stress(corner, band):
    """Peak on every terminal pair of the tank loads, with vp and vi at vcm and at both rails."""
    run_dir, header, cells, parent = prepare(f"{corner}_stress_band{band}", corner, oscillator=True)
    text = pathlib.Path(cells).read_text()
    pairs, owners = {}, {}
    for label, (cell, prefix, ports) in STRESS_CELLS.items():
        for pair, device in terminal_pairs(cell_fets(text, cell), prefix, ports).items():
            pairs.setdefault(pair, device)
            owners.setdefault(pair, label)
    ordered = list(pairs)
    stop = (STRESS_START_NS + len(STRESS_SETTINGS) * STRESS_HOLD_NS) * 1e-9
    log, seconds = run_deck(stress_deck_text(header, cells, parent, band, ordered, stop), run_dir, "stress")
    peaks = dict(zip(ordered, extremes(log, len(ordered))))
    with open(run_dir / "stress.csv", "w") as handle:
        handle.write("cell,device,node_a,node_b,peak_v\n")
        for pair in sorted(ordered, key=lambda key: -peaks[key]):
            handle.write(f"{owners[pair]},{pairs[pair]},{pair[0]},{pair[1]},{peaks[pair]:.4f}\n")
    result = {}
    for label in STRESS_CELLS:
        own = {pair: peak for pair, peak in peaks.items() if owners[pair] == label}
        result[label] = (worst_pair(own), sorted(own.items(), key=lambda item: -item[1])[:STRESS_SHOWN])
    return result, pairs, seconds


def pulse_widths(time, value, level):
    """Width of every complete high pulse."""
    rises = crossings(time, value, level, True)
    falls = crossings(time, value, level, False)
    widths = [falls[falls > rise][0] - rise for rise in rises if numpy.any(falls > rise)]
    return numpy.array(widths)


def run_count(corner, hold_ns, offset_ns=0.0, label="count"):
    """Open the clock gate for about twelve 1 GHz cycles, then hold the chain stopped."""
    frequency = COUNT_GHZ * 1e9
    run_dir, header, cells, parent = prepare(f"{corner}_{label}", corner)
    opened, closed = (edge + offset_ns for edge in COUNT_OPEN_NS)
    gate = f"PWL(0 {{vdd}} {opened}n {{vdd}} {opened + 0.1}n 0 {closed}n 0 {closed + 0.1}n {{vdd}})"
    stop = (closed + hold_ns) * 1e-9

    # release reset only once the stopped gate has passed the synchroniser
    rstb = f"PWL(0 0 {COUNT_RESET_NS}n 0 {COUNT_RESET_NS + 0.1}n {{vdd}})"
    deck = deck_text(header, cells, parent, frequency, TANK_PEAK, stop, gate=gate, rstb=rstb)
    run_deck(deck, run_dir, "count")
    vdd = float(re.search(r"^\.param vdd=(\S+)", header.read_text(), re.M).group(1))
    table = waves(run_dir)
    time = table["time"]
    edges = crossings(time, table["ckg"], vdd / 2, True)
    edges = edges[edges > COUNT_RESET_NS * 1e-9]
    if numpy.any(edges < opened * 1e-9):
        raise spice.SimulationError(f"{run_dir}: gated clock edge at {edges[0] * 1e9:.3f} ns, before the gate opened")
    if edges.size < 8:
        raise spice.SimulationError(f"{run_dir}: {edges.size} gated clock edges, expected about 12")

    # read the bits just before each edge, then after the window and at the end of the hold
    moments = [edges[0] - 0.05e-9] + [edge - 0.05e-9 for edge in edges[1:]]
    moments += [(closed + 5) * 1e-9, time[-1]]
    bits = {name: sample(time, table[name], moments, vdd / 2) for name in ("q0", "q1", "div")}
    rows = []
    for index, moment in enumerate(moments):
        count = min(index, edges.size)
        rows.append((count, bits["q0"][index], bits["q1"][index], bits["div"][index], moment))
    shortest = pulse_widths(time, table["ckg"], vdd / 2).min()
    return rows, shortest


def divides(result):
    return result["div_edges"] >= 2 and result["ratio_min"] == RATIO and result["ratio_max"] == RATIO


def report(prefix, result):
    for name, value in result.items():
        print(f"{prefix}{name} = {value:.6g}")
    sys.stdout.flush()


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", help="tt, ss or ff (default all three)")
    parser.add_argument("--frequency", type=float, action="append", help="input frequency, GHz")
    parser.add_argument("--peak", type=float, default=TANK_PEAK, help="single-ended tank peak, V")
    parser.add_argument("--margin", action="store_true", help="sweep frequency and swing at ss")
    parser.add_argument("--count", action="store_true", help="read the TSPC bits through a gated count")
    parser.add_argument("--glitch", action="store_true", help="move the gate edges across a 1 GHz cycle")
    parser.add_argument("--hold", type=float, default=HOLD_NS, help="stopped time after the count, ns")
    parser.add_argument("--no-bands", action="store_true", help="skip the band-edge runs")
    parser.add_argument("--vco", action="store_true", help="drive the chain from the oscillator")
    parser.add_argument("--stress", action="store_true", help="peak terminal voltages of the tank loads")
    parser.add_argument("--band", type=int, action="append", help="band of the stress runs (default 0 and 7)")
    parser.add_argument("--draft", help="folder with draft divider cells to use in place of cells/")
    parser.add_argument("--runs", default="divider", help="run folder under build/runs")
    bench.crossing_options(parser)
    arguments = parser.parse_args()
    global DRAFT, RUNS, CROSSING
    DRAFT = arguments.draft
    RUNS = arguments.runs
    CROSSING = bench.overrides_of(arguments)
    corners = arguments.corner or ["tt", "ss", "ff"]
    bench.check_setup(corners, cells=VCO_LEAVES if arguments.vco or arguments.stress else [])
    frequencies = arguments.frequency or FREQUENCIES_GHZ
    failures = 0

    # run the band edges and centre at every corner
    for corner in ([] if arguments.no_bands else corners):
        for ghz in frequencies:
            label = f"{ghz:g}ghz_{int(round(arguments.peak * 1000))}mv"
            print(f"running {corner} at {ghz:g} GHz, {arguments.peak:g} V peak")
            result = run_case(corner, ghz * 1e9, arguments.peak, label)
            report(f"{bench.run_label(corner, CROSSING)}_{ghz:g}ghz.", result)
            if not divides(result):
                print(f"FAIL {corner} at {ghz:g} GHz does not divide by {RATIO}")
                failures += 1

    if arguments.vco:
        # the oscillator itself at both end bands, at vcm
        for corner in corners:
            for band in VCO_BANDS:
                print(f"running {corner} from the oscillator in band {band}")
                result = run_case(corner, VCO_LOWEST_GHZ * 1e9, TANK_PEAK, f"vco_band{band}", band=band)
                report(f"{bench.run_label(corner, CROSSING)}_vco_band{band}.", result)
                if not divides(result):
                    print(f"FAIL {corner} from the oscillator in band {band} does not divide by {RATIO}")
                    failures += 1

    if arguments.stress:
        # the oscillator at both end bands, vp and vi at vcm and at both rails
        for corner in corners:
            for band in arguments.band or VCO_BANDS:
                print(f"running {corner} stress in band {band}")
                result, owners, seconds = run_stress(corner, band)
                for label, ((peak, pair), shown) in result.items():
                    print(f"{bench.run_label(corner, CROSSING)}_band{band}.stress_{label}_v = {peak:.4g}")
                    for (first, second), value in shown:
                        print(f"    {value:6.3f} V  {owners[(first, second)]}  {first} to {second}")
                    if peak > STRESS_LIMIT_V:
                        print(f"FAIL {corner} band {band}: {owners[pair]} sees {peak:.3f} V, over {STRESS_LIMIT_V} V")
                        failures += 1
                print(f"{bench.run_label(corner, CROSSING)}_band{band}.stress_seconds = {seconds:.4g}")
                sys.stdout.flush()

    if arguments.margin:
        # raise the frequency at ss until the chain fails
        highest = 0.0
        for ghz in MARGIN_GHZ:
            print(f"running ss margin at {ghz:g} GHz")
            result = run_case("ss", ghz * 1e9, TANK_PEAK, f"margin_{ghz:g}ghz", cycles=3)
            print(f"ss_{ghz:g}ghz.ratio_min = {result['ratio_min']}")
            if not divides(result):
                break
            highest = ghz
        print(f"ss_fmax_ghz = {highest:g}")

        # shrink the swing at ss until the chain fails, at both band edges
        for ghz in SWING_GHZ:
            lowest = None
            for peak in SWINGS_V:
                millivolts = int(round(peak * 1000))
                print(f"running ss swing {peak:g} V peak at {ghz:g} GHz")
                result = run_case("ss", ghz * 1e9, peak, f"swing_{ghz:g}ghz_{millivolts}mv", cycles=3)
                print(f"ss_{ghz:g}ghz_swing_{millivolts}mv.ratio_min = {result['ratio_min']}")
                if not divides(result):
                    break
                lowest = peak
            print(f"ss_{ghz:g}ghz.min_peak_v = {lowest if lowest is not None else float('nan'):g}")

    if arguments.count:
        # read the TSPC bits edge by edge, then after a stopped hold
        for corner in corners:
            print(f"running {corner} count with a {arguments.hold:g} ns hold")
            rows, shortest = run_count(corner, arguments.hold)
            print("edges q0 q1 div decoded time_ns")
            wrong = 0
            for count, q0, q1, div, moment in rows:
                decoded = decode(q0, q1, div)
                wrong += decoded != count % 8
                print(f"{count:5d} {q0:2d} {q1:2d} {div:3d} {decoded:7d} {1e9 * moment:8.2f}")
            held = rows[-1][1:4] == rows[-2][1:4]
            print(f"{corner}_count.decode_errors = {wrong}")
            print(f"{corner}_count.hold_kept = {int(held)}")
            print(f"{corner}_count.shortest_pulse_ns = {1e9 * shortest:.4g}")
            failures += wrong + (not held)

    if arguments.glitch:
        # move the gate edges across one 1 GHz cycle and look for cut pulses
        for corner in corners:
            shortest = []
            for step in range(GLITCH_STEPS):
                offset = step / GLITCH_STEPS
                print(f"running {corner} gate offset {offset:.3f} ns")
                rows, width = run_count(corner, 5.0, offset, f"glitch_{step}")
                wrong = sum(decode(q0, q1, div) != count % 8 for count, q0, q1, div, _ in rows)
                print(f"{corner}_glitch_{step}.decode_errors = {wrong}")
                failures += wrong
                shortest.append(width)
            print(f"{corner}_glitch.shortest_pulse_ns = {1e9 * min(shortest):.4g}")
            if min(shortest) < GLITCH_SHORTEST_NS * 1e-9:
                print(f"FAIL {corner} gated clock carries a pulse under {GLITCH_SHORTEST_NS} ns")
                failures += 1

    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    status = bench.exit_code(main, "divider")
    if status != 2:
        print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
    sys.exit(status)
