#!/usr/bin/env python3
"""Calibration counts on the transistor top level at tt, against the model's counts.

Three runs, each on the whole transistor top level (oscillator, divider with its clock gate and
TSPC chain, output buffer, pfd, both pumps, filter and bias):

  steps  the eight-count check of the TSPC decode: the clock gate is opened for one 1 GHz edge at a
         time, and after each edge the TSPC bits and the div edges since reset are read and decoded
         as 8 n_div - (4 div + 2 q1 + q0), against the gated edges counted in the waveform;
  band   lacus_ctrl through d_cosim from reset with no override, up to the end of the first band
         count of the search (band 4);
  gain   lacus_ctrl through d_cosim with the band override on the band the model picks, through the
         gain count with the proportional pump forced up and down, to the trim code.

The logic's counts, read from its log, are compared with the gated edges in the waveform and with
the model's counts from the tt blocks that the model bench measured.

The runs start with the bias enabled and vi at vcm from the operating point, because the bias
start-up is measured on its own (benches/bias.py --startup). The logic still waits its whole
STARTUP_CYCLES in START, but the reference runs at 1 GHz for its first FAST_EDGES edges, so that
the wait costs 0.24 us of transient instead of 1.9 us; every count window runs at 125 MHz.
The runs are long (the gain run is 4.6 us of the whole top level) and are run once, outside CI:

    python3 benches/calibrate.py [steps] [band] [gain]
"""
import argparse
import pathlib
import re
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import loop as bench  # noqa: E402
from lacus import measure, model, netlist, spice  # noqa: E402
from lacus.bench import check_setup, exit_code  # noqa: E402

CORNER = "tt"
MAX_STEP = 5e-12
BLOCKS_FILE = ROOT / "tests" / "cases" / "blocks_tt.json"
TARGET_HZ = 4.0e9

# fast reference through START
FAST_PERIOD = 1e-9
FAST_EDGE = 50e-12
FAST_EDGES = 240

# cycles of each run after the fast edges: the rest of START, the counts and three to read
CONSTS = model.constants()
START_REST = 12
SEARCH_COUNT = CONSTS["COUNT_RESET"] + CONSTS["SEARCH_WINDOW"] + CONSTS["COUNT_DRAIN"] + 1
GAIN_COUNT = CONSTS["FORCE_SETTLE"] + CONSTS["COUNT_RESET"] + CONSTS["GAIN_WINDOW"] + CONSTS["COUNT_DRAIN"] + 1

# eight-count check
STEPS_PILOT = 15e-9
STEPS_RELEASE = 16e-9
STEPS_FIRST = 20e-9
STEPS_APART = 8
STEPS_COUNT = 9
GATE_EDGE = 50e-12

# read a run's record again instead of simulating (set by --reuse)
REUSE = False

LOGIC_OUTPUTS = bench.LOGIC_OUTPUTS
# logic output to top-level pin
PINS = {"bias_en": None, "preset_i": "preset_i", "pfd_en": "pfd_en", "force_up": "fup", "force_dn": "fdn",
        "gate": "gate", "div_rstb": "rstb",
        "b2": "b2", "b1": "b1", "b0": "b0", "tp3": "tp3", "tp2": "tp2", "tp1": "tp1", "tp0": "tp0",
        "ti3": "ti3", "ti2": "ti2", "ti1": "ti1", "ti0": "ti0", "lock": None, "cal_fail": None}
SAVED = ["v(ref)", "v(div)", "v(q0)", "v(q1)", "v(gate)", "v(rstb)", "v(xpll.xdiv.ckg)", "v(xpll.xdiv.ck1)",
         "v(xpll.vp)", "v(xpll.vi)", "v(xpll.vcm)", "v(fup)", "v(fdn)"]
COUNT_LINE = re.compile(r"lacus_ctrl: count_done at ([\d.]+) ns state (\w+) band (\d+) edges (\d+) "
                        r"difference (-?\d+) trim_code (\d+)")
STATE_LINE = re.compile(r"lacus_ctrl: state (\w+) at ([\d.]+) ns band (\d+) trim (\d+)")


def say(text):
    print(f"calibrate: {text}", file=sys.stderr, flush=True)


def reference_pwl(vdd_name, cycles):
    """Reference: FAST_EDGES cycles of FAST_PERIOD, then cycles of the 8 ns reference."""
    points = []
    start = bench.FIRST_REF - bench.REF_EDGE / 2
    for _ in range(FAST_EDGES):
        points += [(start, 0), (start + FAST_EDGE, 1), (start + FAST_PERIOD / 2, 1),
                   (start + FAST_PERIOD / 2 + FAST_EDGE, 0)]
        start += FAST_PERIOD
    slow_start = start
    for _ in range(cycles):
        points += [(start, 0), (start + bench.REF_EDGE, 1), (start + bench.REF_PERIOD / 2, 1),
                   (start + bench.REF_PERIOD / 2 + bench.REF_EDGE, 0)]
        start += bench.REF_PERIOD
    text = " ".join(f"{time:.6e} {{{vdd_name}}}" if high else f"{time:.6e} 0" for time, high in points)
    fields = text.split(" ")
    lines = ["Vref refsource 0 PWL(0 0"]
    for index in range(0, len(fields), 16):
        lines.append("+ " + " ".join(fields[index:index + 16]))
    lines[-1] += ")"
    return lines, slow_start, start


class Top:
    """The transistor top level at tt, its run folder and its start state."""

    def __init__(self, label):
        self.loop = bench.Loop("whole", CORNER, label=label)
        self.run_dir = self.loop.run_dir
        self.vdd = self.loop.vdd
        self.vcm = self.loop.operating_point()

    def head(self, title):
        loop = self.loop
        lines = [f"* LACUS {title}, corner {CORNER}", f".include {spice.header(self.run_dir, CORNER)}"]
        lines += bench.includes(loop.real, [], self.run_dir, True, None)
        lines.append(f".include {bench.parent_netlist('lacus', self.run_dir)}")
        lines += ["Vvdd vdd 0 {vdd}", "Vvosc vosc 0 {vosc}"]
        return lines

    def pll(self, nets):
        """Top-level instance, loaded like the whole bench."""
        full = {"ref": "ref", "op": "op", "on": "on", "div": "div", "lk_up": "lk_up", "lk_dn": "lk_dn",
                "q0": "q0", "q1": "q1", "vi_low": "vi_low", "vi_high": "vi_high", "en": "vdd", "vdd": "vdd",
                "vosc": "vosc", "vss": "0"}
        full.update(nets)
        return [bench.instance("Xpll", "lacus", full)] + bench.top_loads()

    def tail(self, name, stop, stops):
        """Start state, options and the control block writing the saved vectors at each stop."""
        initial = [f"v(xpll.vi)={self.vcm:.5f}", f"v(xpll.vcm)={self.vcm:.5f}", f"v(xpll.vp)={self.vcm:.5f}"]
        initial += [f"v(xpll.xlf.{node})={value:.5f}" for node, value in self.loop.slow.items()]
        initial += [f"v(xpll.tp)={{vosc+{bench.KICK}}}", f"v(xpll.tn)={{vosc-{bench.KICK}}}"]
        lines = [".ic " + " ".join(initial), ".option method=trap rshunt=1e12"]
        saved = " ".join(SAVED)
        control = [".control", "set filetype=binary", f"save {saved}"]
        if stops:
            control.append(f"stop when time > {stops[0]:.6e}")
        control.append(f"tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}")
        for index in range(len(stops) + 1):
            control += [f"write {name}_{index}.raw {saved}", f"shell echo written > {name}_{index}.done"]
            if index < len(stops):
                control.append("delete all")
                if index + 1 < len(stops):
                    control.append(f"stop when time > {stops[index + 1]:.6e}")
                control.append("resume")
        control += ["rusage all", ".endc", ".end"]
        return lines + control


class Record:
    """Waveform of a run, kept as edge times and as levels on a 50 ps grid.

    Each chunk that ngspice writes holds the whole run so far, so only the last is measured.
    """

    GRID = 50e-12

    def __init__(self, vdd):
        self.vdd = vdd

    def __call__(self, vectors):
        return False

    def finish(self, vectors):
        axis = vectors["time"]
        names = ["v(ref)", "v(div)", "v(xpll.xdiv.ckg)", "v(xpll.xdiv.ck1)"]
        self.edges = {name: measure.rising_edges(axis, vectors[name], self.vdd / 2) for name in names}
        self.falls = measure.rising_edges(axis, -vectors["v(xpll.xdiv.ck1)"], -self.vdd / 2)
        self.time = numpy.arange(0.0, axis[-1], self.GRID)
        self.values = {name: numpy.interp(self.time, axis, vectors[name]) for name in SAVED}

    def save(self, path):
        arrays = {"time": self.time, "falls": self.falls}
        arrays.update({f"level {name}": values for name, values in self.values.items()})
        arrays.update({f"edges {name}": times for name, times in self.edges.items()})
        numpy.savez_compressed(path, **arrays)

    def load(self, path):
        with numpy.load(path) as data:
            self.time = data["time"]
            self.falls = data["falls"]
            self.values = {key[6:]: data[key] for key in data.files if key.startswith("level ")}
            self.edges = {key[6:]: data[key] for key in data.files if key.startswith("edges ")}

    def at(self, name, moment):
        return float(numpy.interp(moment, self.time, self.values[name]))

    def bit(self, name, moment):
        return int(self.at(name, moment) > self.vdd / 2)

    def mean(self, name, start, end):
        keep = (self.time >= start) & (self.time <= end)
        if not numpy.any(keep):
            raise measure.MeasurementError(f"no record of {name} over {start * 1e9:.2f} to {end * 1e9:.2f} ns")
        return float(numpy.mean(self.values[name][keep]))

    def crossings(self, name, rising):
        axis, values = self.time, self.values[name]
        return measure.rising_edges(axis, values if rising else -values, self.vdd / 2 if rising else -self.vdd / 2)


def run(top, name, lines, stop):
    """Run a deck, which writes its vectors once at the end, and keep its record in the run folder.

    With --reuse, the record of an earlier run is read instead.
    """
    saved = top.run_dir / f"{name}_record.npz"
    log_path = top.run_dir / f"{name}.log"
    record = Record(top.vdd)
    if REUSE and saved.exists() and log_path.exists():
        say(f"{name}: record read from {saved}")
        record.load(saved)
        return record, log_path.read_text()
    vectors, _, log = bench.run_chunks("\n".join(lines) + "\n", top.run_dir, name, 1, record)
    if float(vectors["time"][-1]) < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} run stopped at {vectors['time'][-1] * 1e9:.2f} ns of {stop * 1e9:.2f}")
    record.finish(vectors)
    record.save(saved)
    return record, log


def decode(q0, q1, div, n_div):
    """1 GHz edges since the chain's reset: 8 n_div - (4 div + 2 q1 + q0)."""
    return 8 * n_div - (4 * div + 2 * q1 + q0)


# Eight-count check

def steps_run():
    """Open the gate for one 1 GHz edge at a time and read the TSPC state after each."""
    top = Top("calibrate_steps")
    band = 3
    nets = {"fup": "0", "fdn": "0", "pfd_en": "0", "preset_i": "vdd", "gate": "gate", "rstb": "rstb"}
    for index, bit in enumerate(bench.code_bits(band, 3)):
        nets[f"b{index}"] = bench.level(bit)
    for index, bit in enumerate(bench.code_bits(bench.TRIM, 4)):
        nets[f"tp{index}"] = bench.level(bit)
        nets[f"ti{index}"] = bench.level(bit)

    def deck(gate_pwl, rstb_pwl, stop):
        lines = top.head("eight-count check of the TSPC decode")
        lines += ["Vref ref 0 0", f"Vgate gate 0 {gate_pwl}", f"Vrstb rstb 0 {rstb_pwl}", "Vfup fup 0 0",
                  "Vfdn fdn 0 0"]
        lines += top.pll(nets)
        return lines + top.tail("steps" if stop > STEPS_PILOT else "steps_pilot", stop, [])

    # pilot with the chain held: the 1 GHz clock's falling edges
    held = "PWL(0 {vdd} 1 {vdd})"
    record, _ = run(top, "steps_pilot", deck(held, "PWL(0 0 1 0)", STEPS_PILOT), STEPS_PILOT)
    falls = record.falls[record.falls > 5e-9]
    if falls.size < 4:
        raise spice.SimulationError("the 1 GHz clock has no falling edges in the pilot")
    period = float(numpy.mean(numpy.diff(falls)))
    say(f"pilot: 1 GHz clock period {period * 1e12:.2f} ps, last falling edge {falls[-1] * 1e9:.3f} ns")

    # The gate is low across one falling edge of the 1 GHz clock, where the synchroniser's first
    # latch takes it, so the chain sees one edge per opening.
    first = falls[-1] + numpy.ceil((STEPS_FIRST - falls[-1]) / period) * period
    centres = [first + index * STEPS_APART * period for index in range(STEPS_COUNT)]
    points = [(0.0, 1)]
    for centre in centres:
        points += [(centre - period / 2, 1), (centre - period / 2 + GATE_EDGE, 0), (centre + period / 2, 0),
                   (centre + period / 2 + GATE_EDGE, 1)]
    gate = "PWL(" + " ".join(f"{time:.6e} {{vdd}}" if high else f"{time:.6e} 0" for time, high in points) + ")"
    rstb = f"PWL(0 0 {STEPS_RELEASE:.6e} 0 {STEPS_RELEASE + GATE_EDGE:.6e} {{vdd}})"
    stop = centres[-1] + STEPS_APART * period
    record, log = run(top, "steps", deck(gate, rstb, stop), stop)

    # read the state midway between openings
    released = STEPS_RELEASE + GATE_EDGE
    rows = []
    for index, centre in enumerate([first - STEPS_APART * period / 2] + centres):
        moment = centre + STEPS_APART * period / 2 if index else released + 1e-9
        applied = int(numpy.sum((record.edges["v(xpll.xdiv.ckg)"] > released)
                                & (record.edges["v(xpll.xdiv.ckg)"] < moment)))
        n_div = int(numpy.sum((record.edges["v(div)"] > released) & (record.edges["v(div)"] < moment)))
        bits = [record.bit(name, moment) for name in ("v(q0)", "v(q1)", "v(div)")]
        rows.append((applied, *bits, n_div, decode(*bits, n_div), moment))
    print("edges q0 q1 div n_div decoded time_ns")
    wrong = 0
    for applied, q0, q1, div, n_div, decoded, moment in rows:
        wrong += decoded != applied
        print(f"{applied:5d} {q0:2d} {q1:2d} {div:3d} {n_div:5d} {decoded:7d} {moment * 1e9:8.2f}")
    single = sum(1 for before, after in zip(rows, rows[1:]) if after[0] - before[0] == 1)
    states = len({row[1:4] for row in rows})
    print(f"steps.decode_errors = {wrong}")
    print(f"steps.single_edge_openings = {single} of {len(rows) - 1}")
    print(f"steps.states_seen = {states}")
    return wrong + (single != len(rows) - 1) + (states != 8)


# Counts through the logic

def counted_run(label, control, cycles):
    """Top level with lacus_ctrl through d_cosim; returns the record, the logic's lines and the top."""
    top = Top(f"calibrate_{label}")
    vvp = bench.compile_logic(top.run_dir, 0, 0, control=control).name
    nets = {pin: pin for pin in PINS.values() if pin}
    driven = [name for name in LOGIC_OUTPUTS if PINS[name]]
    lines = top.head(f"calibration counts ({label}) with lacus_ctrl")
    reference, slow_start, stop = reference_pwl("vdd", cycles)
    lines += reference + ["Rref refsource ref 50", "Cref ref 0 5f $ logic clock input estimate"]
    lines += top.pll(nets)
    lines += [
        "",
        "* lacus_ctrl through Icarus",
        f"Asense [{' '.join(bench.LOGIC_INPUTS)}] [{' '.join(name + '_d' for name in bench.LOGIC_INPUTS)}] logic_in",
        f"Alogic [{' '.join(name + '_d' for name in bench.LOGIC_INPUTS)}] "
        f"[{' '.join(name + '_d' for name in LOGIC_OUTPUTS)}] logic",
        f"Adrive [{' '.join(name + '_d' for name in driven)}] [{' '.join(PINS[name] + '_s' for name in driven)}] "
        "logic_out",
    ]
    for name in driven:
        lines.append(f"R{PINS[name]} {PINS[name]}_s {PINS[name]} 200 $ logic output resistance")
    lines += [
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={bench.LOGIC_DELAY:.3e}",
        f".model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={bench.LOGIC_EDGE:.3e} "
        f"t_fall={bench.LOGIC_EDGE:.3e})",
    ]
    stop += bench.REF_PERIOD / 2
    say(f"{label}: CONTROL {control:#06x}, {FAST_EDGES} fast edges to {slow_start * 1e9:.1f} ns, "
        f"run to {stop * 1e6:.3f} us")
    lines += top.tail(label, stop, [])
    record, log = run(top, label, lines, stop)
    counts = [dict(time=float(m.group(1)) * 1e-9, state=m.group(2), band=int(m.group(3)),
                   edges=int(m.group(4)), difference=int(m.group(5)), trim_code=int(m.group(6)))
              for m in COUNT_LINE.finditer(log)]
    states = [(m.group(1), float(m.group(2))) for m in STATE_LINE.finditer(log)]
    if not states:
        raise spice.SimulationError(f"{label}: the logic printed no state; is its monitor in the wrapper?")
    say(f"{label}: states " + ", ".join(f"{state} at {moment:.1f} ns" for state, moment in states))
    return top, record, counts


def window_truth(record, done):
    """The gated window that ends before the logic's read at done: edges counted and the decode."""
    opened = record.crossings("v(gate)", rising=False)
    opened = opened[opened < done]
    closed = record.crossings("v(gate)", rising=True)
    released = record.crossings("v(rstb)", rising=True)
    released = released[released < done]
    if opened.size == 0 or released.size == 0:
        raise measure.MeasurementError(f"no gated window before {done * 1e9:.1f} ns")
    start, reset = float(opened[-1]), float(released[-1])
    end = float(closed[closed > start][0])
    ckg = record.edges["v(xpll.xdiv.ckg)"]
    inside = ckg[(ckg > reset) & (ckg < done)]
    div = record.edges["v(div)"]
    n_div = int(numpy.sum((div > reset) & (div < done)))
    moment = done - 2e-9
    bits = [record.bit(name, moment) for name in ("v(q0)", "v(q1)", "v(div)")]
    hz = 4 * (inside.size - 1) / float(inside[-1] - inside[0]) if inside.size > 1 else float("nan")
    return {"gated": int(inside.size), "decoded": decode(*bits, n_div), "bits": bits, "n_div": n_div,
            "window_ns": (end - start) * 1e9, "ghz": hz / 1e9,
            "vp": record.mean("v(xpll.vp)", start, end), "vi": record.mean("v(xpll.vi)", start, end)}


def band_run(blocks):
    top, record, counts = counted_run("band", 0, START_REST + SEARCH_COUNT + 3)
    if not counts:
        raise spice.SimulationError("band: the logic finished no count")
    count = counts[0]
    truth = window_truth(record, count["time"])
    reference_hz = TARGET_HZ / model.DIVIDE
    expected = model.edges(model.frequency(blocks, count["band"], blocks.vcm, blocks.search_level),
                           model.constants()["SEARCH_WINDOW"], reference_hz)
    expected_here = model.edges(model.frequency(blocks, count["band"], truth["vp"], truth["vi"]),
                                model.constants()["SEARCH_WINDOW"], reference_hz)
    say(f"band count in band {count['band']}: window {truth['window_ns']:.1f} ns, {truth['ghz']:.4f} GHz, "
        f"vp {truth['vp']:.4f} V, vi {truth['vi']:.4f} V, bits q0 q1 div {truth['bits']}, n_div {truth['n_div']}")
    print(f"band.band = {count['band']}")
    print(f"band.logic_edges = {count['edges']}")
    print(f"band.gated_edges = {truth['gated']}")
    print(f"band.decoded_edges = {truth['decoded']}")
    print(f"band.model_edges = {expected:.2f}")
    print(f"band.model_edges_at_run_controls = {expected_here:.2f}")
    print(f"band.tank_ghz = {truth['ghz']:.5f}")
    print(f"band.keeps_bit_logic = {int(count['edges'] >= model.constants()['TARGET_EDGES'])}")
    print(f"band.keeps_bit_model = {int(expected >= model.constants()['TARGET_EDGES'])}")
    return int(count["edges"] != truth["gated"]) + int(truth["decoded"] != truth["gated"])


def gain_run(blocks):
    chosen = model.calibrate(blocks, TARGET_HZ)
    band = chosen["band"]
    fields = bench.CONTROL_FIELDS
    control = (1 << fields["band_ovr_en"][0]) | (band << fields["band_ovr"][0])
    top, record, counts = counted_run("gain", control, START_REST + 2 * GAIN_COUNT + 3)
    gain_counts = [count for count in counts if count["state"] in ("GAIN_UP", "GAIN_DOWN")]
    if [count["state"] for count in gain_counts] != ["GAIN_UP", "GAIN_DOWN"]:
        raise spice.SimulationError(f"gain: the logic finished counts in states {[c['state'] for c in counts]}")
    up, down = gain_counts
    truths = [window_truth(record, count["time"]) for count in gain_counts]
    consts = model.constants()
    reference_hz = TARGET_HZ / model.DIVIDE
    model_up = model.edges(model.frequency(blocks, band, model.forced_vp(blocks, "up"), blocks.vcm),
                           consts["GAIN_WINDOW"], reference_hz)
    model_down = model.edges(model.frequency(blocks, band, model.forced_vp(blocks, "dn"), blocks.vcm),
                             consts["GAIN_WINDOW"], reference_hz)
    model_difference = model_down - model_up
    table = model.read_trim_table()
    for name, count, truth in zip(("up", "down"), gain_counts, truths):
        say(f"gain count forced {name}: window {truth['window_ns']:.1f} ns, {truth['ghz']:.4f} GHz, "
            f"vp {truth['vp']:.4f} V, vi {truth['vi']:.4f} V")
        print(f"gain.{name}_logic_edges = {count['edges']}")
        print(f"gain.{name}_gated_edges = {truth['gated']}")
        print(f"gain.{name}_decoded_edges = {truth['decoded']}")
        print(f"gain.{name}_vp = {truth['vp']:.4f}")
    print(f"gain.band = {band}")
    print(f"gain.model_up_edges = {model_up:.2f}")
    print(f"gain.model_down_edges = {model_down:.2f}")
    print(f"gain.model_forced_vp_up = {model.forced_vp(blocks, 'up'):.4f}")
    print(f"gain.model_forced_vp_down = {model.forced_vp(blocks, 'dn'):.4f}")
    print(f"gain.logic_difference = {down['difference']}")
    print(f"gain.model_difference = {model_difference:.2f}")
    print(f"gain.difference_error_pct = {100 * (down['difference'] - model_difference) / model_difference:.2f}")
    print(f"gain.logic_trim = {down['trim_code']}")
    print(f"gain.model_trim = {model.trim_code(model_difference, table)}")
    wrong = sum(int(count["edges"] != truth["gated"]) + int(truth["decoded"] != truth["gated"])
                for count, truth in zip(gain_counts, truths))
    return wrong


def main():
    parser = argparse.ArgumentParser(description="calibration counts on the transistor top level at tt")
    parser.add_argument("runs", nargs="*", choices=["steps", "band", "gain"], default=["steps", "band", "gain"])
    parser.add_argument("--reuse", action="store_true", help="measure the records of earlier runs again")
    arguments = parser.parse_args()
    check_setup(["tt"], cells=netlist.LEAF_CELLS, tools=("ngspice", "iverilog"))
    global REUSE
    REUSE = arguments.reuse
    blocks = model.Blocks.load(BLOCKS_FILE)
    failures = 0
    try:
        for name in arguments.runs:
            failures += {"steps": steps_run, "band": lambda: band_run(blocks),
                         "gain": lambda: gain_run(blocks)}[name]()
    except (spice.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
        return 1
    print(f"failures = {failures}")
    print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(exit_code(main, "calibrate"))
