#!/usr/bin/env python3
"""Closed-loop testbenches"""
import argparse
import csv
import os
import pathlib
import re
import resource
import signal
import subprocess
import sys
import time

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import corners, measure, netlist, spice  # noqa: E402

BEHAVIOURAL = ROOT / "cells" / "behavioural"
REF_PERIOD = 8e-9
PHASE_STEP = 300e-12
REF_EDGE = 100e-12
PILOT_STOP = 20e-9
FIRST_EDGE_AFTER = 12e-9
ENABLE_LEAD = 1e-9
POLL_SECONDS = 0.2
POLL_LIMIT = 200000

# preset codes, band 3 and mid trim 9 on both pumps
PRESET_BAND = 3
BAND = PRESET_BAND
TRIM = 9
INTEGRAL_TRIM = TRIM
BAND_STEP_GHZ = 0.08

# open-loop pilots for the oscillator fit
VI_MID = 0.9
CAL_VI = (0.6, 0.9, 1.2)
VI_WINDOW = (0.3, 1.5)
TARGET_GHZ = 4.0

# transistor netlists behind each block of the top level
BLOCKS = {
    "bias": (["bias"], None),
    "vco": (["vco_core", "coil"], "vco"),
    "outbuf": (["outbuf"], None),
    "divider": (["cml_div2", "cml2cmos", "tspc_div2"], "divider"),
    "pfd": (["pfd"], None),
    "cp": (["cp", "opamp"], None),
    "lf": (["lf"], None),
}

# run lengths and steps per mode: each run stops once settled, or after a fixed count of
# reference cycles, so a run covers the same span on any machine
MODES = {
    "behavioural": {"blocks": [], "max_step": 10e-12, "cycles": 750, "chunk": 400e-9},
    "settle": {"blocks": ["bias", "pfd", "cp", "lf"], "max_step": 10e-12, "cycles": 160, "chunk": 100e-9},
    "whole": {"blocks": list(BLOCKS), "max_step": 5e-12, "cycles": 125, "chunk": 50e-9},
}
STEADY_SPAN = 3e-12

PROGRESS = sys.stderr
SNAPSHOT = {}


def say(text):
    print(f"loop: {text}", file=PROGRESS, flush=True)


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def level(bit):
    return "vdd" if bit else "0"


def landed(block):
    """True when every netlist behind a block is in cells/."""
    leaves, parent = BLOCKS[block]
    names = leaves + ([parent] if parent else [])
    return all((netlist.CELLS / f"{name}.spice").exists() for name in names)


def choose_blocks(wanted, stand_in, models=()):
    """Split the wanted transistor blocks into real ones and behavioural stand-ins."""
    missing = [block for block in wanted if not landed(block)]
    if missing and not stand_in:
        raise spice.SimulationError(f"blocks not in cells/: {', '.join(missing)}")
    stand_ins = [block for block in wanted if block in missing or block in models]
    return [block for block in wanted if block not in stand_ins], stand_ins


def cell_text(name):
    """Netlist text of a cell or parent, read once with every other so that a run sees one set."""
    if not SNAPSHOT:
        for leaves, parent in BLOCKS.values():
            for each in leaves + ([parent] if parent else []) + ["lacus"]:
                path = netlist.CELLS / f"{each}.spice"
                if path.exists():
                    SNAPSHOT[each] = path.read_text()
    if name not in SNAPSHOT:
        raise FileNotFoundError(f"cell {name} has no netlist in {netlist.CELLS}")
    return SNAPSHOT[name]


def leaf_netlist(blocks, run_dir, complete):
    """Leaf netlist of the real blocks with the kit cells they use."""
    names = [leaf for block in blocks for leaf in BLOCKS[block][0]]
    if not names:
        return None
    if complete and os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text = "\n".join(cell_text(name) for name in names)
    bare = re.sub(r"\s\$\s.*$", "", text, flags=re.MULTILINE)
    defined = set(netlist.SUBCKT.findall(text))
    extra = netlist.kit_subckts(netlist.referenced(bare) - defined)
    path = pathlib.Path(run_dir) / "cells.spice"
    path.write_text(text + extra)
    return path


def parent_netlist(name, run_dir):
    """Copy of a parent netlist in the run folder, from the same snapshot as the leaves."""
    path = pathlib.Path(run_dir) / f"{name}.spice"
    path.write_text(cell_text(name))
    return path


def includes(real, stand_ins, run_dir, complete, fit):
    """Include lines for the leaf netlist, parents and behavioural models."""
    lines = []
    cells = leaf_netlist(real, run_dir, complete)
    if cells:
        lines.append(f".include {cells}")
    for block in real:
        parent = BLOCKS[block][1]
        if parent:
            lines.append(f".include {parent_netlist(parent, run_dir)}")
    for block in stand_ins:
        lines.append(f".include {BEHAVIOURAL / (block + '.spice')}")
    lines.append(f".include {fit}")
    return lines


def stimulus(ref_delay):
    """Supplies, reference and pfd enable; no reference edge when ref_delay is None."""
    lines = [
        "Vvdd vdd 0 {vdd}",
        "Vvosc vosc 0 {vosc}",
    ]
    if ref_delay is None:
        lines += ["Vref refsource 0 0", "Vpfd_en ensource 0 0"]
    else:
        enable = ref_delay - ENABLE_LEAD
        lines += [
            f"Vref refsource 0 PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
            f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})",
            f"Vpfd_en ensource 0 PULSE(0 {{vdd}} {enable:.6e} 100p 100p 1 2)",
        ]
    lines += [
        "Rref refsource ref 50",
        "Cref ref 0 5f $ logic clock input estimate",
        "Rpfd_en ensource pfd_en 100",
    ]
    return lines


def core_lines():
    """The loop of the behavioural and settling runs, with the oscillator and divider model."""
    bands = " ".join(level(bit) for bit in code_bits(BAND, 3))
    trim = " ".join(level(bit) for bit in code_bits(TRIM, 4))
    integral_trim = " ".join(level(bit) for bit in code_bits(INTEGRAL_TRIM, 4))
    return [
        "Xbias vdd ibias_p ibias_i vbn vdd 0 bias",
        f"Xosc vp vi {bands} div vdd 0 osc_div",
        "Cw1 div 0 4f $ divider output to the pfd",
        "Xpfd ref div pfd_en up upb dn dnb lk_up lk_dn vdd 0 pfd",
        f"Xcpp dn dnb up upb vp 0 0 {trim} ibias_p vdd 0 cp",
        f"Xcpi dn dnb up upb vi 0 0 {integral_trim} ibias_i vdd 0 cp",
        "Xlf vp vi vcm 0 vdd 0 lf",
        "Clk_up lk_up 0 5f $ logic input estimate",
        "Clk_dn lk_dn 0 5f $ logic input estimate",
    ]


def whole_lines(force_up):
    """The top level with its codes tied, loaded by the logic and 200 fF a side."""
    bands = " ".join(level(bit) for bit in code_bits(BAND, 3))
    trim = " ".join(level(bit) for bit in code_bits(TRIM, 4))
    return [
        f"Xpll ref op on div lk_up lk_dn q0 q1 {bands} {trim} {trim} {level(force_up)} 0 pfd_en 0 0 vdd vdd "
        "vdd vosc 0 lacus",
        "Cop op 0 200f",
        "Con on 0 200f",
        "Clk_up lk_up 0 5f $ logic input estimate",
        "Clk_dn lk_dn 0 5f $ logic input estimate",
        "Cq0 q0 0 5f $ logic input estimate",
        "Cq1 q1 0 5f $ logic input estimate",
        "Cdiv div 0 5f $ logic counter input estimate",
    ]


class Loop:
    """One closed-loop configuration at one corner and its run folder."""

    def __init__(self, mode, corner, stand_in=False, fit=None, label=None, models=(), confirm=1, steady=False):
        settings = MODES[mode]
        self.confirm = confirm
        self.steady = steady
        self.mode = mode
        self.corner = corner
        self.entry = corners.corner(corner)
        self.vdd = self.entry["vdd"]
        self.vosc = self.entry["params"]["vosc"]
        self.max_step = settings["max_step"]
        self.real, self.stand_ins = choose_blocks(settings["blocks"], stand_in, models)
        if mode != "whole":
            self.stand_ins = [block for block in ("bias", "pfd", "cp", "lf") if block not in self.real]
        self.run_dir = spice.run_folder(f"loop/{label or mode}_{corner}")
        self.fit = fit or BEHAVIOURAL / "osc_fit.spice"
        prefix = "xpll." if mode == "whole" else ""
        self.vectors = {
            "ref": "v(ref)", "div": "v(div)", "vp": f"v({prefix}vp)", "vi": f"v({prefix}vi)",
            "vdd": "i(vvdd)", "vosc": "i(vvosc)", "vcm": f"v({prefix}vcm)",
        }

    def deck(self, name, ref_delay, stop, vi_start, stops, force_up=False, tank=False):
        """Deck text for one run, stopping at each of stops to write its vectors."""
        complete = not self.stand_ins
        header = spice.header(self.run_dir, self.corner)
        lines = [f"* LACUS {self.mode} loop, corner {self.corner}", f".include {header}"]
        lines += includes(self.real, self.stand_ins, self.run_dir, complete, self.fit)
        if self.mode == "whole":
            lines.append(f".include {parent_netlist('lacus', self.run_dir)}")
            lines += stimulus(ref_delay) + whole_lines(force_up)
        else:
            lines.append(f".include {BEHAVIOURAL / 'osc_div.spice'}")
            lines += stimulus(ref_delay) + core_lines()

        # start state: vi given, vp at common mode, tank kicked apart
        # vcm and vp are held as well, because with vi alone held the initial solution can land
        # on a second operating point of the kit resistors with vcm near -10 V.
        initial = [f"{self.vectors['vi']}={vi_start:.5f}", f"{self.vectors['vcm']}={{vdd/2}}",
                   f"{self.vectors['vp']}={{vdd/2}}"]
        if self.mode == "whole":
            initial += ["v(xpll.tp)={vosc+0.05}", "v(xpll.tn)={vosc-0.05}"]
        lines.append(".ic " + " ".join(initial))
        lines.append(".option method=trap")

        # stop at each chunk boundary, write the vectors and mark the file complete
        # A stop condition stays true once met, so each one is deleted before the next is set.
        saved = " ".join(self.vectors.values())
        if tank:
            saved += " v(xpll.tp) v(xpll.tn)"
        control = [".control", "set filetype=binary", f"save {saved}"]
        if stops:
            control.append(f"stop when time > {stops[0]:.6e}")
        control.append(f"tran {self.max_step:.3e} {stop:.6e} 0 {self.max_step:.3e}")
        for index in range(len(stops) + 1):
            control.append(f"write {name}_{index}.raw {saved}")
            control.append(f"shell echo written > {name}_{index}.done")
            if index < len(stops):
                control.append("delete all")
                if index + 1 < len(stops):
                    control.append(f"stop when time > {stops[index + 1]:.6e}")
                control.append("resume")
        control += ["rusage all", ".endc", ".end"]
        return "\n".join(lines + control) + "\n"

    def pilot(self, vi_start, name="pilot", force_up=False):
        """First 20 ns with the reference held low: divider edge, step cost, tank frequency."""
        tank = self.mode == "whole"
        text = self.deck(name, None, PILOT_STOP, vi_start, [], force_up=force_up, tank=tank)
        before = child_cpu()
        vectors, _, log = run_chunks(text, self.run_dir, name, 1, lambda vectors: False)
        cpu = child_cpu() - before
        check_start(vectors, self.vdd, self.vectors, name)
        stats = dict(re.findall(r"^(Transient analysis time|Transient timepoints)\s*=\s*([-+.\deE]+)", log,
                                re.MULTILINE))
        if "Transient timepoints" not in stats:
            raise spice.SimulationError(f"{name} run printed no step count")
        steps = int(float(stats["Transient timepoints"]))
        tran_seconds = float(stats.get("Transient analysis time", cpu))
        axis = vectors["time"]
        div = measure.rising_edges(axis, vectors["v(div)"], self.vdd / 2)
        later = div[div > FIRST_EDGE_AFTER]
        if later.size == 0:
            raise spice.SimulationError(f"no divider edge after {FIRST_EDGE_AFTER * 1e9:.0f} ns in the {name} run")
        found = {"div_edge": float(later[0]), "steps": steps, "step_ms": 1e3 * tran_seconds / steps, "cpu": cpu}
        window = axis >= FIRST_EDGE_AFTER
        found["vp"] = float(numpy.mean(vectors[self.vectors["vp"]][window]))
        found["vi"] = float(numpy.mean(vectors[self.vectors["vi"]][window]))
        if tank:
            crossings = measure.rising_edges(axis, vectors["v(xpll.tp)"] - vectors["v(xpll.tn)"], 0.0)
            crossings = crossings[crossings > FIRST_EDGE_AFTER]
            if crossings.size < 10:
                raise spice.SimulationError(f"the tank is not oscillating in the {name} run")
            found["tank_hz"] = (crossings.size - 1) / (crossings[-1] - crossings[0])
        return found

    def closed(self, vi_start=None):
        """Pilot, then the closed loop until it has settled; return its figures and records."""
        settings = MODES[self.mode]
        vi_start = self.vdd / 2 if vi_start is None else vi_start
        say(f"{self.mode} at {self.corner}: transistor blocks {self.real or 'none'}, "
            f"behavioural {self.stand_ins or 'none'}")

        # pilot run finds the divider's phase and the cost of a step
        began = child_cpu()
        found = self.pilot(vi_start)
        say(f"pilot: {found['steps']} steps in 20 ns, {found['step_ms']:.3f} ms a step, "
            f"divider edge at {found['div_edge'] * 1e9:.3f} ns")
        ref_delay = found["div_edge"] - PHASE_STEP - REF_EDGE / 2
        stop = ref_delay + settings["cycles"] * REF_PERIOD
        stops = list(numpy.arange(ref_delay + settings["chunk"], stop - REF_PERIOD, settings["chunk"]))
        estimate = found["step_ms"] * 1e-3 * found["steps"] / PILOT_STOP * stop / 60
        say(f"main run: up to {stop * 1e6:.2f} us ({settings['cycles']} reference cycles, about "
            f"{estimate:.0f} CPU minutes at the pilot's rate), checked every {settings['chunk'] * 1e9:.0f} ns")

        # closed loop, stopped once settled
        text = self.deck("main", ref_delay, stop, vi_start, stops)
        watch = LockWatch(self.vdd, ref_delay, self.confirm, self.steady)
        vectors, _, _ = run_chunks(text, self.run_dir, "main", len(stops) + 1, watch)
        cpu = child_cpu() - began
        check_start(vectors, self.vdd, self.vectors, "main")
        ended = watch.reached is not None
        if ended:
            say(f"settled at the check after {(watch.reached - ref_delay) * 1e6:.2f} us, "
                f"then ran {watch.extra} more checks")

        # figures from the PFD inputs and the rails
        ref, edges, errors = lock_state(vectors, self.vdd)
        keep = edges >= ref_delay - REF_PERIOD / 4
        edges, errors = edges[keep], errors[keep]
        result = {
            "ended": ended, "step_ms": found["step_ms"], "cpu_minutes": cpu / 60, "first_ref": ref_delay,
            "edges": edges, "errors": errors, "vectors": vectors, "first_error_ps": float(errors[0] * 1e12),
            "stop_us": float(vectors["time"][-1] - ref_delay) * 1e6,
        }
        if not ended:
            if watch.steady_mean is not None:
                result["steady_error_ps"] = watch.steady_mean * 1e12
                say(f"steady at {watch.steady_mean * 1e12:.1f} ps, outside the lock limit, run stopped")
            say(f"not settled by {vectors['time'][-1] * 1e6:.2f} us")
            if self.mode == "whole":
                self.last_cycles(result, ref, edges, errors, vectors)
            return result
        result["lock_error_ps"] = measure.lock_error(errors) * 1e12
        settle = measure.settle_time(edges, errors)
        if self.steady and (settle is None or not measure.settled(errors)):
            # a settling run for vi only needs the error to have stopped moving
            settle = float(edges[-measure.LOCK_CYCLES - 1])
            say(f"steady at {result['lock_error_ps']:.1f} ps, outside the lock limit")
        elif settle is None or not measure.settled(errors):
            say(f"lock lost again by {vectors['time'][-1] * 1e6:.2f} us")
            result["ended"] = False
            return result
        result["settle_us"] = (settle - ref_delay) * 1e6
        start, end = measure.whole_cycles(ref, settle)
        supplies = [(self.vdd, -vectors[self.vectors["vdd"]]), (self.vosc, -vectors[self.vectors["vosc"]])]
        result["power_mw"] = measure.average_power(vectors["time"], supplies, start, end) * 1e3
        lock = (vectors["time"] >= start) & (vectors["time"] <= end)
        result["vi_lock"] = float(numpy.mean(vectors[self.vectors["vi"]][lock]))
        result["vp_lock"] = float(numpy.mean(vectors[self.vectors["vp"]][lock]))
        return result

    def last_cycles(self, result, ref, edges, errors, vectors):
        """Error and power over the last ten reference cycles of a run that did not settle."""
        result["lock_error_ps"] = measure.lock_error(errors) * 1e12
        start, end = measure.whole_cycles(ref, float(edges[-measure.LOCK_CYCLES - 1]))
        supplies = [(self.vdd, -vectors[self.vectors["vdd"]]), (self.vosc, -vectors[self.vectors["vosc"]])]
        result["power_mw"] = measure.average_power(vectors["time"], supplies, start, end) * 1e3
        say(f"last ten cycles: largest error {result['lock_error_ps']:.1f} ps, power {result['power_mw']:.2f} mW")

    def save_record(self, result):
        """Keep the phase errors and 1 ns averages of the controls for the lock plot.

        The tank's common mode puts a ripple at twice the oscillator frequency on vp and vi,
        so the controls are kept as 1 ns means.
        """
        vectors = result["vectors"]
        axis = vectors["time"]
        grid = numpy.arange(axis[0], axis[-1], 5e-12)
        per_bin = 200
        bins = grid.size // per_bin
        controls = {}
        for key in ("vp", "vi"):
            fine = numpy.interp(grid, axis, vectors[self.vectors[key]])
            controls[key] = fine[:bins * per_bin].reshape(bins, per_bin).mean(axis=1)
        centres = grid[:bins * per_bin].reshape(bins, per_bin).mean(axis=1)
        numpy.savez_compressed(
            self.run_dir / "lock.npz",
            edges=result["edges"] - result["first_ref"], errors=result["errors"],
            time=centres - result["first_ref"], vp=controls["vp"], vi=controls["vi"],
        )


def check_log(log, deck_path):
    for line in log.splitlines():
        if spice.fatal(line):
            raise spice.SimulationError(f"{deck_path}: {line.strip()}")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_chunks(text, run_dir, name, chunks, check):
    """Run a deck that writes its vectors at each chunk; stop it once check is satisfied.

    Returns the vectors of the last chunk read and whether check ended the run.
    """
    run_dir = pathlib.Path(run_dir)
    for old in list(run_dir.glob(f"{name}_*.raw")) + list(run_dir.glob(f"{name}_*.done")):
        old.unlink()
    deck_path = run_dir / f"{name}.sp"
    deck_path.write_text(text)
    log_path = run_dir / f"{name}.log"
    vectors = None
    ended = False
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=run_dir, stdout=log,
                                   stderr=subprocess.STDOUT)
        try:
            for index in range(chunks):
                marker = run_dir / f"{name}_{index}.done"
                for _ in range(POLL_LIMIT):
                    if marker.exists() or process.poll() is not None:
                        break
                    time.sleep(POLL_SECONDS)
                if not marker.exists():
                    break
                raw = run_dir / f"{name}_{index}.raw"
                vectors = measure.read_raw(raw)
                if index > 0:
                    (run_dir / f"{name}_{index - 1}.raw").unlink(missing_ok=True)
                if check(vectors):
                    ended = True
                    break

            # The last chunk is written before ngspice prints its statistics and quits, so a run
            # that was not stopped early is left to finish rather than killed.
            if not ended:
                for _ in range(POLL_LIMIT):
                    if process.poll() is not None:
                        break
                    time.sleep(POLL_SECONDS)
        finally:
            # ngspice takes SIGTERM as an interrupt and carries on, so it is killed
            if process.poll() is None:
                process.kill()
            process.wait()
    log_text = log_path.read_text()
    check_log(log_text, deck_path)
    if not ended and process.returncode != 0:
        raise spice.SimulationError(f"ngspice exited {process.returncode} on {deck_path}")
    if vectors is None:
        raise spice.SimulationError(f"{deck_path} wrote no vectors")
    return vectors, ended, log_text


def check_start(vectors, vdd, names, deck_name):
    """Fail on an operating point with the filter nodes outside the rails."""
    for key in ("vcm", "vp", "vi"):
        value = float(vectors[names[key]][0])
        if not -0.1 < value < vdd + 0.1:
            raise spice.SimulationError(f"{deck_name}: {key} starts at {value:.3f} V, outside the rails")
    vcm = float(vectors[names["vcm"]][0])
    if abs(vcm - vdd / 2) > 0.1 * vdd:
        raise spice.SimulationError(f"{deck_name}: vcm starts at {vcm:.3f} V instead of half the supply")


def lock_state(vectors, vdd):
    """Reference edges, phase errors and settle time of one record."""
    names = {"ref": "v(ref)", "div": "v(div)"}
    time_axis = vectors["time"]
    ref = measure.rising_edges(time_axis, vectors[names["ref"]], vdd / 2)
    div = measure.rising_edges(time_axis, vectors[names["div"]], vdd / 2)
    edges, errors = measure.phase_errors(ref, div, REF_PERIOD)
    return ref, edges, errors


class LockWatch:
    """Chunk check: true once the loop has settled and run confirm more chunks."""

    def __init__(self, vdd, first_ref, confirm, steady=False):
        self.vdd = vdd
        self.first_ref = first_ref
        self.confirm = confirm
        self.steady = steady
        self.reached = None
        self.extra = 0
        self.steady_mean = None

    def __call__(self, vectors):
        if self.reached is not None:
            self.extra += 1
        elif settled_now(vectors, self.vdd, self.first_ref, self.steady):
            self.reached = float(vectors["time"][-1])
        elif self.stuck(vectors):
            return True
        return self.reached is not None and self.extra >= self.confirm

    def stuck(self, vectors):
        """True at the second check in a row that finds the error steady outside the limit.

        Such a loop is locked in frequency with a static error beyond the limit and will not
        settle, so the run is ended rather than left to run its whole count of cycles.
        """
        mean = None
        if settled_now(vectors, self.vdd, self.first_ref, steady=True):
            _, edges, errors = lock_state(vectors, self.vdd)
            mean = float(numpy.mean(errors[-measure.LOCK_CYCLES:]))
        previous, self.steady_mean = self.steady_mean, mean
        return mean is not None and previous is not None and abs(mean - previous) < STEADY_SPAN


def settled_now(vectors, vdd, first_ref, steady=False):
    """True once the last ten phase errors are inside the limit, or only steady if asked."""
    try:
        _, edges, errors = lock_state(vectors, vdd)
    except measure.MeasurementError:
        return False
    errors = errors[edges >= first_ref - REF_PERIOD / 4]
    if errors.size < measure.LOCK_CYCLES + 1:
        return False
    if steady:
        last = errors[-measure.LOCK_CYCLES:]
        return bool(numpy.ptp(last) < STEADY_SPAN and numpy.max(numpy.abs(last)) < REF_PERIOD / 4)
    return measure.settled(errors)


def fit_text(corner, points, forced):
    """Oscillator model of the preset band from open-loop pilots of the whole deck."""
    vp0 = float(numpy.mean([point["vp"] for point in points]))
    offsets = numpy.array([point["vi"] - VI_MID for point in points])
    frequency = numpy.array([point["tank_hz"] for point in points]) / 1e9
    c2, c1, c0 = numpy.polyfit(offsets, frequency, 2)
    x = forced["vi"] - VI_MID
    unforced = c0 + c1 * x + c2 * x * x
    if abs(forced["vp"] - vp0) < 0.02:
        raise spice.SimulationError("forcing the proportional pump did not move vp")
    kp = (unforced - forced["tank_hz"] / 1e9) / (forced["vp"] - vp0)
    vi = f"min(max(v(vi,vss), 0.2), 1.6) - {VI_MID}"
    # vi that gives the target with vp at its pilot level
    roots = numpy.roots([c2, c1, c0 - TARGET_GHZ]) if abs(c2) > 1e-9 else numpy.array([(TARGET_GHZ - c0) / c1])
    roots = [float(root.real) + VI_MID for root in numpy.atleast_1d(roots) if abs(root.imag) < 1e-12]
    inside = [root for root in roots if VI_WINDOW[0] <= root <= VI_WINDOW[1]]
    if not inside:
        raise spice.SimulationError(f"band {BAND} does not reach {TARGET_GHZ} GHz with vi in {VI_WINDOW} V")
    target_vi = min(inside, key=lambda root: abs(root - VI_MID))
    return "\n".join([
        f"* Oscillator frequency fitted at {corner}",
        ".subckt osc_fit vp vi b0 b1 b2 freq vdd vss",
        "Bcode code vss V = u(v(b0,vss) - v(vdd,vss)/2) + 2*u(v(b1,vss) - v(vdd,vss)/2) "
        "+ 4*u(v(b2,vss) - v(vdd,vss)/2)",
        "Rcode code vss 1meg",
        f"Bfreq freq vss V = {c0:.6f} + {c1:.6f}*({vi}) + {c2:.6f}*({vi})^2 - {kp:.6f}*(v(vp,vss) - {vp0:.5f})"
        f" - {BAND_STEP_GHZ}*(v(code,vss) - {BAND})",
        "Rfreq freq vss 1meg",
        ".ends osc_fit",
    ]) + "\n", {"f0_ghz": c0, "ki_mhz_per_v": 1e3 * c1, "kp_mhz_per_v": 1e3 * kp, "vi": target_vi}


def table_fit_text(path, corner):
    """Oscillator model of every band from the vco bench's tuning table.

    Capacitances add, so the vp and vi sweeps of a band are combined as
    1/f^2 = 1/f_vp^2 + 1/f_vi^2 - 1/f_centre^2.
    """
    sweeps = {}
    with open(path) as handle:
        for row in csv.DictReader(handle):
            key = (int(row["band"]), row["control"])
            sweeps.setdefault(key, []).append((float(row["voltage_v"]), float(row["frequency_ghz"])))
    bands = sorted({band for band, _ in sweeps})
    if not bands or any((band, control) not in sweeps for band in bands for control in ("vp", "vi")):
        raise spice.SimulationError(f"{path} lacks a vp or vi sweep")
    vcm = corners.corner(corner)["vdd"] / 2
    terms = []
    for band in bands:
        curves = {}
        for control in ("vp", "vi"):
            points = sorted(set(sweeps[(band, control)]))
            if len(points) < 3:
                raise spice.SimulationError(f"{path}: band {band} has too few {control} points")
            curves[control] = ", ".join(f"{volts:.4f}, {1 / ghz ** 2:.6f}" for volts, ghz in points)
        centre = [ghz for volts, ghz in sweeps[(band, "vp")] if abs(volts - vcm) < 1e-3]
        if not centre:
            raise spice.SimulationError(f"{path}: band {band} has no point at vcm")
        terms.append((band, f"1/sqrt(pwl(v(vp,vss), {curves['vp']}) + pwl(v(vi,vss), {curves['vi']}) "
                            f"- {1 / centre[0] ** 2:.6f})"))
    expression = terms[-1][1]
    for band, term in reversed(terms[:-1]):
        expression = f"(v(code,vss) < {band + 0.5} ? {term} : {expression})"
    return "\n".join([
        f"* Oscillator frequency from the tuning table at {corner}",
        ".subckt osc_fit vp vi b0 b1 b2 freq vdd vss",
        "Bcode code vss V = u(v(b0,vss) - v(vdd,vss)/2) + 2*u(v(b1,vss) - v(vdd,vss)/2) "
        "+ 4*u(v(b2,vss) - v(vdd,vss)/2)",
        "Rcode code vss 1meg",
        f"Bfreq freq vss V = {expression}",
        "Rfreq freq vss 1meg",
        ".ends osc_fit",
    ]) + "\n"


def choose_band(loop):
    """Lowest-frequency band that still reaches the target at mid vi, from open-loop pilots.

    The integral varactors barely tune below vi = 0.6 V, so a band that reaches the target only
    below mid vi locks where Ki is near zero and leaves a static phase error. The band is taken
    so that the loop locks with vi above the middle instead.
    """
    global BAND
    measured = {}
    for _ in range(5):
        point = loop.pilot(VI_MID, name=f"band{BAND}")
        measured[BAND] = point
        ghz = point["tank_hz"] / 1e9
        say(f"band {BAND}: {ghz:.4f} GHz at vi {point['vi']:.3f} V")
        if ghz < TARGET_GHZ:
            if BAND == 0:
                break
            BAND -= 1
            if BAND in measured:
                return measured[BAND]
            continue
        lower = BAND + 1
        if lower > 7 or lower in measured or ghz - BAND_STEP_GHZ < TARGET_GHZ:
            return point
        BAND = lower
    raise spice.SimulationError(f"no band reaches {TARGET_GHZ} GHz at vi {VI_MID} V")


def calibrate(loop):
    """Open-loop pilots at three vi and with vp forced up; return the fitted model file."""
    middle = choose_band(loop)
    points = []
    for index, vi in enumerate(CAL_VI):
        point = middle if vi == VI_MID else loop.pilot(vi, name=f"cal{index}")
        say(f"open loop at vi {point['vi']:.3f} V, vp {point['vp']:.3f} V: {point['tank_hz'] / 1e9:.4f} GHz, "
            f"{point['step_ms']:.3f} ms a step")
        points.append(point)
    forced = loop.pilot(VI_MID, name="cal_forced", force_up=True)
    say(f"open loop forced up, vp {forced['vp']:.3f} V: {forced['tank_hz'] / 1e9:.4f} GHz")
    text, gains = fit_text(loop.corner, points, forced)
    say(f"fit: {gains['f0_ghz']:.4f} GHz at vi {VI_MID} V, Ki {gains['ki_mhz_per_v']:.0f} MHz/V, "
        f"Kp {gains['kp_mhz_per_v']:.0f} MHz/V, {TARGET_GHZ} GHz at vi {gains['vi']:.3f} V")
    path = loop.run_dir / "osc_fit.spice"
    path.write_text(text)
    shifts = numpy.polyfit(CAL_VI, [point["vi"] - vi for point, vi in zip(points, CAL_VI)], 2)
    return path, gains["vi"], points[0]["step_ms"], shifts


def start_value(target, shifts):
    """Initial vi that lands on target once the tank has started.

    The varactors draw charge from vi as the tank swing builds, so vi falls by tens of
    millivolts in the first nanoseconds; the fall measured in the pilots is added back.
    """
    start = target
    for _ in range(5):
        start = target - float(numpy.polyval(shifts, start))
    return start


def report(result, figures):
    for name, key in figures:
        if key not in result:
            raise spice.SimulationError(f"{name} could not be measured")
        print(f"{name} = {result[key]:.6g}")


def stop_on_terminate(number, frame):
    raise SystemExit(f"loop: stopped by signal {number}")


def main():
    signal.signal(signal.SIGTERM, stop_on_terminate)
    parser = argparse.ArgumentParser(description="closed-loop testbenches")
    parser.add_argument("mode", choices=sorted(MODES))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stand-in", action="store_true",
                        help="use behavioural models for blocks not yet in cells/")
    parser.add_argument("--model", action="append", default=[], choices=sorted(BLOCKS),
                        help="use the behavioural model of a block even when it is in cells/")
    parser.add_argument("--confirm", type=int, default=1,
                        help="checks run after the loop first settles, before the run is stopped")
    parser.add_argument("--vi", type=float, help="starting vi of a behavioural or settling run")
    parser.add_argument("--band", type=int, default=PRESET_BAND, help="preset band code")
    parser.add_argument("--integral-trim", type=int, default=TRIM,
                        help="integral pump trim code of a behavioural or settling run")
    parser.add_argument("--fit", help="oscillator model file for the behavioural and settling runs")
    parser.add_argument("--table", help="tuning table of the vco bench for the behavioural and settling runs")
    arguments = parser.parse_args()
    global BAND, INTEGRAL_TRIM
    BAND = arguments.band
    INTEGRAL_TRIM = arguments.integral_trim

    try:
        fit = pathlib.Path(arguments.fit).resolve() if arguments.fit else None
        table = arguments.table
        if arguments.mode == "behavioural" and not (fit or table):
            found = corners.ROOT / "build" / "runs" / "vco" / arguments.corner / "tuning.csv"
            table = str(found) if found.exists() else None
        if table:
            fit = spice.run_folder(f"loop/{arguments.mode}_{arguments.corner}") / "osc_fit.spice"
            fit.write_text(table_fit_text(table, arguments.corner))
            say(f"oscillator model from {table}")
        label = "_".join([arguments.mode] + sorted(arguments.model))
        vi_start = arguments.vi

        # open-loop pilots of the transistor oscillator and divider fit the settling run's model
        if arguments.mode == "whole" or (arguments.mode == "settle" and fit is None):
            whole = Loop("whole", arguments.corner, arguments.stand_in, label=label if arguments.mode == "whole" else f"{label}_open",
                         models=arguments.model, confirm=arguments.confirm)
            fit, vi_guess, first_step_ms, shifts = calibrate(whole)
            vi_start = vi_guess if vi_start is None else vi_start

        if arguments.mode == "whole":
            # a short settling run of its own gives the starting vi
            settle = Loop("settle", arguments.corner, arguments.stand_in, fit=fit, label=f"{label}_settle",
                          models=arguments.model, confirm=0, steady=True)
            settle = settle.closed(vi_start)
            if not settle["ended"]:
                raise spice.SimulationError("the settling run for the starting vi did not settle")
            start = start_value(settle["vi_lock"], shifts)
            say(f"settling run: vi {settle['vi_lock']:.4f} V after {settle['settle_us']:.2f} us, "
                f"started from {start:.4f} V")
            loop = whole
            result = loop.closed(start)
            result["step_ms"] = first_step_ms
        else:
            loop = Loop(arguments.mode, arguments.corner, arguments.stand_in, fit=fit, label=label,
                        models=arguments.model, confirm=arguments.confirm)
            result = loop.closed(vi_start)
        loop.save_record(result)
        result["cpu_minutes"] = child_cpu() / 60
        say(f"first phase error {result['first_error_ps']:.1f} ps, run {result['stop_us']:.2f} us")
        if arguments.mode == "whole" and not result["ended"]:
            # A run that ends outside the limit is a measured miss: its last ten cycles are printed.
            say("no lock within the run; the figures are those of its last ten reference cycles")
            print("locked = 0")
            report(result, [("lock_error_ps", "lock_error_ps"), ("power_mw", "power_mw"), ("step_ms", "step_ms"),
                            ("cpu_minutes", "cpu_minutes")])
            return 0
        if not result["ended"]:
            say(f"CPU {result['cpu_minutes']:.2f} minutes")
            raise spice.SimulationError("no lock within the run")
        if arguments.mode == "whole":
            print("locked = 1")
            report(result, [("lock_error_ps", "lock_error_ps"), ("power_mw", "power_mw"), ("step_ms", "step_ms"),
                            ("cpu_minutes", "cpu_minutes"), ("settle_us", "settle_us")])
        elif arguments.mode == "settle":
            report(result, [("hybrid_lock_error_ps", "lock_error_ps"), ("settle_us", "settle_us"),
                            ("cpu_minutes", "cpu_minutes")])
        else:
            report(result, [("lock_error_ps", "lock_error_ps"), ("settle_us", "settle_us"),
                            ("cpu_minutes", "cpu_minutes")])
    except (spice.SimulationError, measure.MeasurementError, FileNotFoundError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
