#!/usr/bin/env python3
"""Closed-loop testbenches"""
import argparse
import dataclasses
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

from lacus import blocks as block_runs  # noqa: E402
from lacus import bench, corners, measure, model, netlist, records, spice  # noqa: E402

BEHAVIOURAL = ROOT / "cells" / "behavioural"
LOGIC_WRAPPER = ROOT / "benches" / "loop_logic.sv"
RTL = ROOT / "rtl"
REF_PERIOD = 8e-9
PHASE_STEP = 300e-12
REF_EDGE = 100e-12
DIV_EDGE = 100e-12
PILOT_STOP = 20e-9
FIRST_EDGE_AFTER = 12e-9
ENABLE_LEAD = 1e-9
POLL_SECONDS = 0.2
POLL_LIMIT = 200000
RATIO = 32

# preset codes, band 3 and mid trim 9 on both pumps
PRESET_BAND = 3
BAND = PRESET_BAND
TRIM = 9
INTEGRAL_TRIM = TRIM
BAND_STEP_GHZ = 0.08

# open-loop pilots for the oscillator fit, about vcm
CAL_OFFSETS = (-0.3, 0.0, 0.3)
VI_WINDOW = (0.3, 1.5)
TARGET_GHZ = 4.0

# logic of the settling run
# Bit positions of the CONTROL register as the logic's register map gives them.
CONTROL_FIELDS = {"band_ovr_en": (1, 1), "band_ovr": (2, 3), "trim_ovr_en": (5, 1), "trim_ovr": (6, 4),
                  "skip_cal": (10, 1)}
FIRST_REF = 0.25e-9
RESET_RELEASE_PS = 100
LOGIC_DELAY = 300e-12
LOGIC_EDGE = 80e-12
LOGIC_PILOT_CYCLES = 4

# The divider leads in the settling run. The logic raises pfd_en about 0.35 ns after the closing
# reference edge, and a divider edge 300 ps after that reference edge would race the enable.
HYBRID_STEP = -PHASE_STEP

# transistor netlists behind each block of the top level
BLOCKS = {
    "bias": (["bias"], None),
    "vco": (["vco_core", "coil"], "vco"),
    "outbuf": (["outbuf"], None),
    "divider": (["cml_div2", "cml2cmos", "tspc_div2", "clock_gate"], "divider"),
    "pfd": (["pfd"], None),
    "cp": (["cp", "opamp"], None),
    "lf": (["lf"], None),
    "viwin": (["viwin"], None),
}
OPTIONAL_LEAVES = {"clock_gate"}

# run lengths and steps per mode: each run stops once settled, or after a fixed count of
# reference cycles, so a run covers the same span on any machine
MODES = {
    "settle": {"blocks": ["bias", "pfd", "cp", "lf"], "max_step": 20e-12, "cycles": 160, "chunk": 100e-9},
    "hybrid": {"blocks": ["bias", "pfd", "cp", "lf", "viwin"], "max_step": 25e-12, "cycles": 200, "chunk": 80e-9},
    "whole": {"blocks": list(BLOCKS), "max_step": 5e-12, "cycles": 125, "chunk": 50e-9},
}
TEN_CYCLES = 10
FORCED_OFFSET = 67e-6 / 4 * 12.9e3
VCM_GUESS = 0.65
KICK = 0.01
PULSE_SKEWS = (100e-12, 200e-12, 340e-12, -100e-12, -200e-12, -340e-12)
STEADY_SPAN = 3e-12
# While the whole loop tracks the tank's slow drift after its start, its error holds still
# outside the limit for about 130 ns (two checks) before it moves on toward lock.
STUCK_CHECKS = 5

# varactor load of the fitted oscillator, steps after the tank has settled
VARACTOR_STEP = 20e-3
VARACTOR_TIMES = {"vp": 10e-9, "vi": 14e-9, "stop": 18e-9}
VARACTOR_WINDOW = 2.2e-9
VARACTOR_CYCLES = 6
VARACTOR_STEP_TOLERANCE = 0.1
VARACTOR_SPREAD = 0.1

PROGRESS = sys.stderr
SNAPSHOT = {}


def say(text):
    print(f"loop: {text}", file=PROGRESS, flush=True)


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def level(bit):
    return "vdd" if bit else "0"


def leaves_of(block):
    leaves, parent = BLOCKS[block]
    present = [leaf for leaf in leaves if leaf not in OPTIONAL_LEAVES or leaf in snapshot()]
    return present, parent


def landed(block):
    """True when every netlist behind a block is in the snapshot."""
    leaves, parent = leaves_of(block)
    names = leaves + ([parent] if parent else [])
    return all(name in snapshot() for name in names)


def choose_blocks(wanted, stand_in, models=()):
    """Split the wanted transistor blocks into real ones and behavioural stand-ins."""
    missing = [block for block in wanted if not landed(block)]
    if missing and not stand_in:
        raise spice.SimulationError(f"blocks not in cells/: {', '.join(missing)}")
    stand_ins = [block for block in wanted if block in missing or block in models]
    return [block for block in wanted if block not in stand_ins], stand_ins


def snapshot():
    """Netlist texts of the cells (a drawn one's extraction) and parents, read once so that a run sees one set."""
    if not SNAPSHOT:
        for leaves, parent in BLOCKS.values():
            for each in leaves:
                path = netlist.cell_path(each)
                if path.exists() and each not in SNAPSHOT:
                    SNAPSHOT[each] = path.read_text()
                    if each in netlist.DRAWN:
                        say(f"{each} read from {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
            for each in ([parent] if parent else []) + ["lacus"]:
                path = netlist.CELLS / f"{each}.spice"
                if path.exists():
                    SNAPSHOT[each] = path.read_text()
    return SNAPSHOT


def cell_text(name):
    """Netlist text of a cell or parent from the snapshot."""
    if name not in snapshot():
        raise FileNotFoundError(f"cell {name} has no netlist in {netlist.CELLS}")
    return SNAPSHOT[name]


def ports(name):
    """Port names of a cell, from its .subckt line."""
    text = re.sub(r"\n\+", " ", cell_text(name))
    match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise spice.SimulationError(f"cell {name} has no .subckt line")
    names = []
    for field in match.group(1).split():
        if field.lower() == "params:" or "=" in field:
            break
        names.append(field)
    return names


def instance(label, name, nets):
    """Instance line of a cell, its ports connected by name."""
    unknown = [port for port in ports(name) if port not in nets]
    if unknown:
        raise spice.SimulationError(f"cell {name} has ports the bench does not know: {', '.join(unknown)}")
    return f"{label} {' '.join(nets[port] for port in ports(name))} {name}"


def leaf_netlist(blocks, run_dir, complete, name="cells"):
    """Leaf netlist of the real blocks with the kit cells they use."""
    names = [leaf for block in blocks for leaf in leaves_of(block)[0]]
    if not names:
        return None
    if complete and os.environ.get("SIGNOFF_NETLIST"):
        return pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    text = "\n".join(cell_text(name) for name in names)
    bare = re.sub(r"\s\$\s.*$", "", text, flags=re.MULTILINE)
    defined = set(netlist.SUBCKT.findall(text))
    extra = netlist.kit_subckts(netlist.referenced(bare) - defined)
    path = pathlib.Path(run_dir) / f"{name}.spice"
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
    if fit:
        lines.append(f".include {fit}")
    return lines


def stimulus(ref_delay, enable=True):
    """Supplies, reference and pfd enable; no reference edge when ref_delay is None."""
    lines = [
        "Vvdd vdd 0 {vdd}",
        "Vvosc vosc 0 {vosc}",
    ]
    if ref_delay is None:
        lines.append("Vref refsource 0 0")
    else:
        lines.append(f"Vref refsource 0 PULSE(0 {{vdd}} {ref_delay:.6e} {REF_EDGE:.3e} {REF_EDGE:.3e} "
                     f"{REF_PERIOD / 2 - REF_EDGE:.6e} {REF_PERIOD:.6e})")
    lines += ["Rref refsource ref 50", "Cref ref 0 5f $ logic clock input estimate"]
    if enable:
        if ref_delay is None:
            lines.append("Vpfd_en ensource 0 0")
        else:
            lines.append(f"Vpfd_en ensource 0 PULSE(0 {{vdd}} {ref_delay - ENABLE_LEAD:.6e} 100p 100p 1 2)")
        lines.append("Rpfd_en ensource pfd_en 100")
    return lines


def filter_nets(preset_i="0", tap="ct", vpre="vcm"):
    """Nets of the lf ports in the loop decks: the preset on vcm, or on the monitor's search level where it is there."""
    return {"vp": "vp", "vi": "vi", "vcm": "vcm", "vpre": vpre, "preset_i": preset_i, "ct": tap, "tap": tap, "vosc": "vosc",
            "vdd": "vdd", "vss": "0"}


def window_nets():
    """Nets of the viwin ports in the settling run: on the deck's vi, outputs to the logic, enabled by bias_en."""
    return {"vi": "vi", "vi_low": "vi_low", "vi_high": "vi_high", "vpre": "vpre", "vcm": "vcm", "vbn": "vbn",
            "en": "bias_en", "vdd": "vdd", "vss": "0"}


def slow_nodes():
    """Internal nodes of the filter that settle slowly from the operating point: the tap level's filter."""
    return [node for node in ("ctf",) if re.search(rf"\s{node}\s", cell_text("lf"))]


def locked_start(loop):
    """vcm and the filter's slow nodes of a behavioural deck, for a transistor loop started in lock."""
    loop.operating_point()
    return dict(loop.slow, vcm=loop.vcm)


def tap_lines(tap_level):
    """Tank DC level for a filter that takes its reference from the coil tap."""
    if not {"ct", "tap"} & set(ports("lf")):
        return []
    return [f"Xtap ct 0 tap_dc level={tap_level:.5f}"]


def core_lines(phase, tap_level):
    """Oscillator and divider model, pfd, pumps, filter and bias with the codes tied."""
    bands = " ".join(level(bit) for bit in code_bits(BAND, 3))
    trim = " ".join(level(bit) for bit in code_bits(TRIM, 4))
    integral_trim = " ".join(level(bit) for bit in code_bits(INTEGRAL_TRIM, 4))
    return [
        "Xbias vdd ibias_p ibias_i vbn vdd 0 bias",
        f"Xosc vp vi {bands} div vdd 0 osc_div phase={phase:.6f} edge={DIV_EDGE:.3e}",
        *tap_lines(tap_level),
        "Cw1 div 0 4f $ divider output to the pfd",
        "Xpfd ref div pfd_en up upb dn dnb lk_up lk_dn vdd 0 pfd",
        f"Xcpp dn dnb up upb vp 0 0 {trim} ibias_p vdd 0 cp",
        f"Xcpi dn dnb up upb vi 0 0 {integral_trim} ibias_i vdd 0 cp",
        instance("Xlf", "lf", filter_nets()),
        "Clk_up lk_up 0 5f $ logic input estimate",
        "Clk_dn lk_dn 0 5f $ logic input estimate",
    ]


LOGIC_OUTPUTS = ["bias_en", "preset_i", "pfd_en", "force_up", "force_dn", "gate", "div_rstb", "b2", "b1", "b0",
                 "tp3", "tp2", "tp1", "tp0", "ti3", "ti2", "ti1", "ti0", "lock", "cal_fail"]
LOGIC_INPUTS = ["ref", "div", "q0", "q1", "lk_up", "lk_dn", "vi_low", "vi_high"]
LOGIC_SENSED = ["ref", "div", "0", "0", "lk_up", "lk_dn", "vi_low", "vi_high"]
LOGIC_DRIVEN = ["preset_i", "pfd_en", "force_up", "force_dn", "b2", "b1", "b0", "tp3", "tp2", "tp1", "tp0",
                "ti3", "ti2", "ti1", "ti0", "lock", "bias_en"]


def hybrid_lines(phase, tap_level, vvp):
    """Settling run: oscillator and divider model, transistor pfd, pumps, filter and bias, lacus_ctrl."""
    nets = filter_nets(preset_i="preset_i", vpre=window_nets()["vpre"])
    lines = [
        "* The bias is enabled from the operating point, because the run starts with everything settled.",
        "Xbias vdd ibias_p ibias_i vbn vdd 0 bias",
        f"Xosc vp vi b0 b1 b2 div vdd 0 osc_div phase={phase:.6f} edge={DIV_EDGE:.3e}",
        *tap_lines(tap_level),
        "Cw1 div 0 4f $ divider output to the pfd and the logic",
        "Xpfd ref div pfd_en up upb dn dnb lk_up lk_dn vdd 0 pfd",
        "Xcpp dn dnb up upb vp force_up force_dn tp0 tp1 tp2 tp3 ibias_p vdd 0 cp",
        "Xcpi dn dnb up upb vi 0 0 ti0 ti1 ti2 ti3 ibias_i vdd 0 cp",
        instance("Xlf", "lf", nets),
        instance("Xwin", "viwin", window_nets()),
        "Clk_up lk_up 0 5f $ logic input estimate",
        "Clk_dn lk_dn 0 5f $ logic input estimate",
        "Cvi_low vi_low 0 5f $ logic input estimate",
        "Cvi_high vi_high 0 5f $ logic input estimate",
        "",
        "* lacus_ctrl through Icarus, TSPC bits held low",
        f"Asense [{' '.join(LOGIC_SENSED)}] [{' '.join(name + '_d' for name in LOGIC_INPUTS)}] logic_in",
        f"Alogic [{' '.join(name + '_d' for name in LOGIC_INPUTS)}] "
        f"[{' '.join(name + '_d' for name in LOGIC_OUTPUTS)}] logic",
        f"Adrive [{' '.join(name + '_d' for name in LOGIC_DRIVEN)}] [{' '.join(name + '_s' for name in LOGIC_DRIVEN)}] "
        "logic_out",
    ]
    for name in LOGIC_DRIVEN:
        lines.append(f"R{name} {name}_s {name} 200 $ logic output resistance")
    lines += [
        "Clock lock 0 5f $ status input estimate",
        "Cbias_en bias_en 0 5f $ status input estimate",
        ".model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={LOGIC_DELAY:.3e}",
        f".model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise={LOGIC_EDGE:.3e} t_fall={LOGIC_EDGE:.3e})",
    ]
    return lines


def whole_lines(force_up):
    """The top level with its codes tied, loaded by the logic and 200 fF a side."""
    bands = " ".join(level(bit) for bit in code_bits(BAND, 3))
    trim = " ".join(level(bit) for bit in code_bits(TRIM, 4))
    nets = {"ref": "ref", "op": "op", "on": "on", "div": "div", "lk_up": "lk_up", "lk_dn": "lk_dn", "q0": "q0",
            "q1": "q1", "fup": level(force_up), "fdn": "0", "pfd_en": "pfd_en", "preset_i": "0", "vi_low": "vi_low",
            "vi_high": "vi_high", "gate": "0", "rstb": "vdd", "en": "vdd", "vdd": "vdd", "vosc": "vosc", "vss": "0"}
    for index, bit in enumerate(code_bits(BAND, 3)):
        nets[f"b{index}"] = level(bit)
    for index, bit in enumerate(code_bits(TRIM, 4)):
        nets[f"tp{index}"] = level(bit)
        nets[f"ti{index}"] = level(bit)
    return [instance("Xpll", "lacus", nets)] + top_loads()


def top_loads():
    """Loads of the top level's outputs: 200 fF a side on the forwarded clock, the logic's inputs."""
    return [
        "Cop op 0 200f",
        "Con on 0 200f",
        "Clk_up lk_up 0 5f $ logic input estimate",
        "Clk_dn lk_dn 0 5f $ logic input estimate",
        "Cq0 q0 0 5f $ logic input estimate",
        "Cq1 q1 0 5f $ logic input estimate",
        "Cdiv div 0 5f $ logic counter input estimate",
        "Cvi_low vi_low 0 5f $ logic input estimate",
        "Cvi_high vi_high 0 5f $ logic input estimate",
    ]


def control_word(band, trim):
    """CONTROL with both overrides and skip_cal."""
    values = {"band_ovr_en": 1, "band_ovr": band, "trim_ovr_en": 1, "trim_ovr": trim, "skip_cal": 1}
    word = 0
    for name, value in values.items():
        position, width = CONTROL_FIELDS[name]
        if not 0 <= value < 1 << width:
            raise ValueError(f"{name} = {value} does not fit {width} bits")
        word |= value << position
    return word


def compile_logic(run_dir, band, trim, control=None):
    """lacus_ctrl and the bench wrapper compiled for Icarus, with the CONTROL word to write.

    The word is both overrides with skip_cal, unless control gives another.
    """
    control = control_word(band, trim) if control is None else control
    sources = sorted(RTL.glob("*.sv"))
    package = RTL / "lacus_pkg.sv"
    if package not in sources or not (RTL / "lacus_ctrl.sv").exists():
        raise spice.SimulationError(f"the logic is not in {RTL}")
    sources = [package] + [source for source in sources if source != package]
    output = pathlib.Path(run_dir) / "logic.vvp"
    command = ["iverilog", "-g2012", "-I", str(RTL), "-s", "loop_logic", "-o", str(output),
               "-P", f"loop_logic.CONTROL={control}",
               "-P", f"loop_logic.RELEASE_PS={RESET_RELEASE_PS}", str(LOGIC_WRAPPER)] + [str(s) for s in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return output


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
        self.fit = fit
        self.phase = 0.5
        self.tap_level = self.vosc
        self.vvp = None
        self.vcm = None
        self.slow = {}
        self.locked_start = None
        prefix = "xpll." if mode == "whole" else ""
        self.vectors = {
            "ref": "v(ref)", "div": "v(div)", "vp": f"v({prefix}vp)", "vi": f"v({prefix}vi)",
            "vdd": "i(vvdd)", "vosc": "i(vvosc)", "vcm": f"v({prefix}vcm)",
        }
        if mode == "hybrid":
            self.vectors.update(lock="v(lock)", pfd_en="v(pfd_en)", preset_i="v(preset_i)")

    def circuit(self, ref_delay, force_up=False):
        """Deck lines up to the initial conditions."""
        complete = not self.stand_ins
        header = spice.header(self.run_dir, self.corner)
        lines = [f"* LACUS {self.mode} loop, corner {self.corner}", f".include {header}"]
        lines += includes(self.real, self.stand_ins, self.run_dir, complete, self.fit if self.mode != "whole" else None)
        if self.mode == "whole":
            lines.append(f".include {parent_netlist('lacus', self.run_dir)}")
            lines += stimulus(ref_delay) + whole_lines(force_up)
        else:
            lines.append(f".include {BEHAVIOURAL / 'osc_div.spice'}")
            if self.mode == "hybrid":
                lines += stimulus(ref_delay, enable=False) + hybrid_lines(self.phase, self.tap_level, self.vvp)
            else:
                lines += stimulus(ref_delay) + core_lines(self.phase, self.tap_level)
        return lines

    def operating_point(self):
        """vcm and vp of the plain operating point, where the initial solution takes them from."""
        if self.vcm is not None:
            return self.vcm
        # The kit resistors admit a second solution with vcm near -7 V, so the solver starts near the
        # replica's level. The first direct Newton step throws the bias cell's Rx string to about
        # 1e155 V, where the kit's xhigh_po expression overflows and ngspice prints an error, so the
        # solver goes to gmin stepping at once. At ff, gmin and source stepping fail without the
        # 1 Tohm shunt of the transient decks and ngspice falls back to a transient search that follows
        # the tank into oscillation and never settles (note on the initial solution at ff).
        lines = self.circuit(None)
        guess = VCM_GUESS * self.vdd
        lines.append(".option noopiter rshunt=1e12")
        lines.append(".nodeset " + " ".join(f"{self.vectors[key]}={guess:.4f}" for key in ("vcm", "vp", "vi")))
        lines += [".control", "op", f"let vcm_op = {self.vectors['vcm']}", f"let vp_op = {self.vectors['vp']}",
                  'echo "vcm_op = $&vcm_op"', 'echo "vp_op = $&vp_op"']
        prefix = "xpll.xlf." if self.mode == "whole" else "xlf."
        for node in slow_nodes():
            lines += [f"let {node}_op = v({prefix}{node})", f'echo "{node}_op = $&{node}_op"']
        lines += [".endc", ".end"]
        log, _ = spice.run("\n".join(lines) + "\n", self.run_dir, "op")
        found = spice.figures(log)
        if "vcm_op" not in found or "vp_op" not in found:
            raise spice.SimulationError("the operating point printed no vcm or vp")
        self.vcm = found["vcm_op"]
        self.slow = {}
        for node in slow_nodes():
            if f"{node}_op" not in found:
                raise spice.SimulationError(f"the operating point printed no {node}")
            self.slow[node] = found[f"{node}_op"]
        if not 0.2 < self.vcm < self.vdd - 0.2:
            raise spice.SimulationError(f"vcm sits at {self.vcm:.3f} V in the operating point")
        say(f"{self.mode} at {self.corner}: operating point vcm {self.vcm:.4f} V, vp {found['vp_op']:.4f} V")
        return self.vcm

    def start_vcm(self):
        return self.locked_start["vcm"] if self.locked_start else self.operating_point()

    def deck(self, name, ref_delay, stop, vi_start, stops, force_up=False, tank=False, vp_offset=0.0):
        """Deck text for one run, stopping at each of stops to write its vectors."""
        vcm = self.operating_point()
        lines = self.circuit(ref_delay, force_up)

        # start state: vi given, vp and vcm at the operating point, tank kicked apart
        # vcm and vp are held as well, because with vi alone held the initial solution can land
        # on a second operating point of the kit resistors with vcm near -10 V.
        # A loop started in lock takes vcm and the filter's slow nodes from the settling run, because
        # the tap level in oscillation differs from the operating point's and its filter takes
        # tens of nanoseconds to follow.
        if self.locked_start:
            vcm = self.locked_start["vcm"]
        initial = [f"{self.vectors['vi']}={vi_start:.5f}", f"{self.vectors['vcm']}={vcm:.5f}",
                   f"{self.vectors['vp']}={vcm + vp_offset:.5f}"]
        prefix = "xpll.xlf." if self.mode == "whole" else "xlf."
        for node, value in (self.locked_start or {}).items():
            if node != "vcm":
                initial.append(f"v({prefix}{node})={value:.5f}")
        # A kick of 10 mV is enough to start the tank.
        if self.mode == "whole":
            initial += [f"v(xpll.tp)={{vosc+{KICK}}}", f"v(xpll.tn)={{vosc-{KICK}}}"]
        lines.append(".ic " + " ".join(initial))

        # A 1 Tohm shunt on every node lets gmin stepping find the held start at ff and -40 C,
        # where the CML stages' coupled gate nodes otherwise leave the matrix singular. The direct
        # Newton step is skipped for the reason given at the operating point.
        lines.append(".option method=trap rshunt=1e12 noopiter")

        # stop at each chunk boundary, write the vectors and mark the file complete
        # A stop condition stays true once met, so each one is deleted before the next is set.
        saved = " ".join(self.vectors.values())
        if tank:
            saved += " v(xpll.tp) v(xpll.tn)"
            if "ct" in ports("lf"):
                saved += " v(xpll.ct)"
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

        # A forced pilot starts vp where the forcing current holds it through Rp, because vp
        # would take several of its time constants to get there from vcm.
        offset = FORCED_OFFSET if force_up else 0.0
        text = self.deck(name, None, PILOT_STOP, vi_start, [], force_up=force_up, tank=tank, vp_offset=offset)
        before = child_cpu()
        vectors, _, log = run_chunks(text, self.run_dir, name, 1, lambda vectors: False)
        cpu = child_cpu() - before
        check_start(vectors, self.vdd, self.vectors, name, self.start_vcm())
        steps, step_ms = step_cost(log, name, cpu)
        axis = vectors["time"]
        div = measure.rising_edges(axis, vectors["v(div)"], self.vdd / 2)
        later = div[div > FIRST_EDGE_AFTER]
        if later.size == 0:
            raise spice.SimulationError(f"no divider edge after {FIRST_EDGE_AFTER * 1e9:.0f} ns in the {name} run")
        found = {"div_edge": float(later[0]), "steps": steps, "step_ms": step_ms, "cpu": cpu, "vi_start": vi_start}
        window = axis >= FIRST_EDGE_AFTER
        for key in ("vp", "vi", "vcm"):
            found[key] = float(numpy.mean(vectors[self.vectors[key]][window]))
        if "v(xpll.ct)" in vectors:
            found["tap"] = float(numpy.mean(vectors["v(xpll.ct)"][window]))
        if tank:
            crossings = measure.rising_edges(axis, vectors["v(xpll.tp)"] - vectors["v(xpll.tn)"], 0.0)
            crossings = crossings[crossings > FIRST_EDGE_AFTER]
            if crossings.size < 10:
                raise spice.SimulationError(f"the tank is not oscillating in the {name} run")
            found["tank_hz"] = (crossings.size - 1) / (crossings[-1] - crossings[0])
        return found

    def closed(self, vi_start=None, ref_delay=None):
        """Pilot, then the closed loop until it has settled; return its figures and records."""
        settings = MODES[self.mode]
        vi_start = self.operating_point() if vi_start is None else vi_start
        say(f"{self.mode} at {self.corner}: transistor blocks {self.real or 'none'}, "
            f"behavioural {self.stand_ins or 'none'}")

        # pilot run finds the divider's phase and the cost of a step
        began = child_cpu()
        if ref_delay is None:
            found = self.pilot(vi_start)
            say(f"pilot: {found['steps']} steps in 20 ns, {found['step_ms']:.3f} ms a step, "
                f"divider edge at {found['div_edge'] * 1e9:.3f} ns")
            ref_delay = found["div_edge"] - PHASE_STEP - REF_EDGE / 2
        stop = ref_delay + settings["cycles"] * REF_PERIOD
        stops = list(numpy.arange(ref_delay + settings["chunk"], stop - REF_PERIOD, settings["chunk"]))
        say(f"main run: up to {stop * 1e6:.2f} us ({settings['cycles']} reference cycles), "
            f"checked every {settings['chunk'] * 1e9:.0f} ns")

        # closed loop, stopped once settled
        text = self.deck("main", ref_delay, stop, vi_start, stops)
        watch = LockWatch(self.vdd, ref_delay, self.confirm, self.steady)
        vectors, _, log = run_chunks(text, self.run_dir, "main", len(stops) + 1, watch)
        cpu = child_cpu() - began
        check_start(vectors, self.vdd, self.vectors, "main", self.start_vcm())
        return self.figures(vectors, watch, ref_delay, cpu, log)

    def figures(self, vectors, watch, first_ref, cpu, log):
        """Phase errors, settling, power and the controls in lock of a closed run."""
        ended = watch.reached is not None
        if ended:
            say(f"settled at the check after {(watch.reached - first_ref) * 1e6:.2f} us, "
                f"then ran {watch.extra} more checks")
        ref, edges, errors = lock_state(vectors, self.vdd)
        keep = edges >= first_ref - REF_PERIOD / 4
        edges, errors = edges[keep], errors[keep]
        _, step_ms = step_cost(log, "main", cpu)
        result = {
            "ended": ended, "cpu_minutes": cpu / 60, "first_ref": first_ref, "step_ms": step_ms,
            "edges": edges, "errors": errors, "vectors": vectors, "first_error_ps": float(errors[0] * 1e12),
            "stop_us": float(vectors["time"][-1] - first_ref) * 1e6,
        }
        if not ended:
            if watch.steady_mean is not None:
                result["steady_error_ps"] = watch.steady_mean * 1e12
                say(f"steady at {watch.steady_mean * 1e12:.1f} ps, outside the lock limit, run stopped")
            say(f"not settled by {vectors['time'][-1] * 1e6:.2f} us")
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
            self.last_cycles(result, ref, edges, errors, vectors)
            return result
        result["settle_us"] = (settle - first_ref) * 1e6
        start, end = measure.whole_cycles(ref, settle)
        supplies = [(self.vdd, -vectors[self.vectors["vdd"]]), (self.vosc, -vectors[self.vectors["vosc"]])]
        result["power_mw"] = measure.average_power(vectors["time"], supplies, start, end) * 1e3
        lock = (vectors["time"] >= start) & (vectors["time"] <= end)
        result["vi_lock"] = float(numpy.mean(vectors[self.vectors["vi"]][lock]))
        result["vp_lock"] = float(numpy.mean(vectors[self.vectors["vp"]][lock]))
        return result

    def last_cycles(self, result, ref, edges, errors, vectors):
        """Error, power and controls over the last ten reference cycles of a run that did not settle."""
        result["lock_error_ps"] = measure.lock_error(errors) * 1e12
        start, end = measure.whole_cycles(ref, float(edges[-measure.LOCK_CYCLES - 1]))
        supplies = [(self.vdd, -vectors[self.vectors["vdd"]]), (self.vosc, -vectors[self.vectors["vosc"]])]
        result["power_mw"] = measure.average_power(vectors["time"], supplies, start, end) * 1e3
        lock = (vectors["time"] >= start) & (vectors["time"] <= end)
        result["vi_lock"] = float(numpy.mean(vectors[self.vectors["vi"]][lock]))
        result["vp_lock"] = float(numpy.mean(vectors[self.vectors["vp"]][lock]))
        say(f"last ten cycles: largest error {result['lock_error_ps']:.1f} ps, power {result['power_mw']:.2f} mW")

    def save_record(self, result):
        """Keep the phase errors and 1 ns averages of the controls for the lock plot.

        The tank's common mode puts a ripple at twice the oscillator frequency on vp and vi,
        so the controls are kept as 1 ns means.
        """
        vectors = result["vectors"]
        controls = {key: mean_trace(vectors["time"], vectors[self.vectors[key]]) for key in ("vp", "vi")}
        centres = mean_trace(vectors["time"], vectors["time"])
        flag = {}
        if "lock" in self.vectors:
            # keep the lock flag of lacus_ctrl as its rising and falling edges
            level = vectors[self.vectors["lock"]]
            flag = {"lock_rises": measure.rising_edges(vectors["time"], level, self.vdd / 2) - result["first_ref"],
                    "lock_falls": measure.rising_edges(vectors["time"], -level, -self.vdd / 2) - result["first_ref"]}
        numpy.savez_compressed(
            self.run_dir / "lock.npz",
            edges=result["edges"] - result["first_ref"], errors=result["errors"],
            time=centres - result["first_ref"], vp=controls["vp"], vi=controls["vi"], **flag,
        )
        records.write(self.run_dir / "lock.npz", self.corner, self.run_dir / "main.sp", mode=self.mode)


def mean_trace(axis, values, width=1e-9, step=5e-12):
    """Means of values over consecutive windows of width on a uniform grid."""
    grid = numpy.arange(axis[0], axis[-1], step)
    per_bin = int(round(width / step))
    bins = grid.size // per_bin
    fine = numpy.interp(grid, axis, values)
    return fine[:bins * per_bin].reshape(bins, per_bin).mean(axis=1)


def window_mean(axis, values, start, end):
    """Mean of values over [start, end] on a uniform 1 ps grid."""
    grid = numpy.arange(start, end, 1e-12)
    if grid.size < 2 or start < axis[0] or end > axis[-1]:
        raise measure.MeasurementError(f"no record over {start * 1e9:.2f} to {end * 1e9:.2f} ns")
    return float(numpy.mean(numpy.interp(grid, axis, values)))


def step_cost(log, name, cpu):
    stats = dict(re.findall(r"^(Transient analysis time|Transient timepoints)\s*=\s*([-+.\deE]+)", log,
                            re.MULTILINE))
    if "Transient timepoints" not in stats:
        raise spice.SimulationError(f"{name} run printed no step count")
    steps = int(float(stats["Transient timepoints"]))
    return steps, 1e3 * float(stats.get("Transient analysis time", cpu)) / steps


def check_log(log, deck_path):
    for line in log.splitlines():
        if spice.fatal(line):
            raise spice.SimulationError(f"{deck_path}: {line.strip()}")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_chunks(text, run_dir, name, chunks, check):
    """Run a deck that writes its vectors at each chunk; stop it once check is satisfied.

    Returns the vectors of the last chunk read, whether check ended the run, and the log.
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
    if ended and "Transient timepoints" not in log_text:
        log_text += f"\nTransient timepoints = {vectors['time'].size}\n"
    return vectors, ended, log_text


def check_start(vectors, vdd, names, deck_name, vcm):
    """Fail on a start with the filter nodes outside the rails or vcm away from its operating point."""
    for key in ("vcm", "vp", "vi"):
        value = float(vectors[names[key]][0])
        if not -0.1 < value < vdd + 0.1:
            raise spice.SimulationError(f"{deck_name}: {key} starts at {value:.3f} V, outside the rails")
    start = float(vectors[names["vcm"]][0])
    if abs(start - vcm) > 0.05:
        raise spice.SimulationError(f"{deck_name}: vcm starts at {start:.3f} V against {vcm:.3f} V at the "
                                    "operating point")


def lock_state(vectors, vdd):
    """Reference edges and phase errors of one record."""
    time_axis = vectors["time"]
    ref = measure.rising_edges(time_axis, vectors["v(ref)"], vdd / 2)
    div = measure.rising_edges(time_axis, vectors["v(div)"], vdd / 2)
    edges, errors = measure.phase_errors(ref, div, REF_PERIOD)
    return ref, edges, errors


class LockWatch:
    """Chunk check: true once the loop has settled and stayed so for confirm more chunks."""

    def __init__(self, vdd, first_ref, confirm, steady=False, flag=None):
        self.vdd = vdd
        self.first_ref = first_ref
        self.confirm = confirm
        self.steady = steady
        self.flag = flag
        self.reached = None
        self.extra = 0
        self.steady_mean = None
        self.steady_means = []

    def __call__(self, vectors):
        # An error that leaves the limit again on the step's undershoot has not settled, so the
        # run goes on until it is back inside for ten cycles or its count of cycles is spent.
        if self.reached is not None and not settled_now(vectors, self.vdd, self.first_ref, self.steady):
            self.reached, self.extra = None, 0
        if self.reached is not None:
            self.extra += 1
        elif settled_now(vectors, self.vdd, self.first_ref, self.steady) and self.flagged(vectors):
            self.reached = float(vectors["time"][-1])
        elif self.stuck(vectors):
            return True
        return self.reached is not None and self.extra >= self.confirm

    def flagged(self, vectors):
        return self.flag is None or float(vectors[self.flag][-1]) > self.vdd / 2

    def stuck(self, vectors):
        """True at the STUCK_CHECKS-th check in a row that finds the error steady outside the limit.

        Such a loop is locked in frequency with a static error beyond the limit and will not
        settle, so the run is ended rather than left to run its whole count of cycles.
        """
        mean = None
        if settled_now(vectors, self.vdd, self.first_ref, steady=True):
            _, edges, errors = lock_state(vectors, self.vdd)
            mean = float(numpy.mean(errors[-measure.LOCK_CYCLES:]))
            if abs(mean) <= measure.LOCK_LIMIT:
                mean = None
        self.steady_mean = mean
        if mean is None or (self.steady_means and abs(mean - self.steady_means[0]) >= STEADY_SPAN):
            self.steady_means = []
        if mean is not None:
            self.steady_means.append(mean)
        return len(self.steady_means) >= STUCK_CHECKS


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


class Fit:
    """Frequency of the preset band from open-loop pilots: quadratic in vi, linear in vp.

    The three pilots at their own vi and the one with vp forced up give four equations for the
    four coefficients, each pilot at the vp and vi it measured.
    """

    def __init__(self, points, forced):
        self.vcm = float(numpy.mean([point["vcm"] for point in points]))
        self.vp0 = float(numpy.mean([point["vp"] for point in points]))
        everything = list(points) + [forced]
        if max(point["vp"] for point in everything) - min(point["vp"] for point in everything) < 0.02:
            raise spice.SimulationError("forcing the proportional pump did not move vp")
        rows = [[1.0, point["vi"] - self.vcm, (point["vi"] - self.vcm) ** 2, -(point["vp"] - self.vp0)]
                for point in everything]
        ghz = [point["tank_hz"] / 1e9 for point in everything]
        self.c0, self.c1, self.c2, self.kp = (float(c) for c in numpy.linalg.solve(numpy.array(rows), ghz))
        self.tap = float(numpy.mean([point["tap"] for point in points])) if "tap" in points[0] else None
        self.loads = None
        self.load_point = None

    def ghz(self, vp, vi, band=None):
        x = min(max(vi, 0.2), 1.6) - self.vcm
        shift = 0.0 if band is None else -BAND_STEP_GHZ * (band - BAND)
        return self.c0 + self.c1 * x + self.c2 * x * x - self.kp * (vp - self.vp0) + shift

    def vi_for(self, target_ghz, vp):
        """vi that gives the target at the given vp, nearest vcm inside the window."""
        wanted = target_ghz + self.kp * (vp - self.vp0)
        if abs(self.c2) > 1e-9:
            roots = numpy.roots([self.c2, self.c1, self.c0 - wanted])
        else:
            roots = numpy.array([(wanted - self.c0) / self.c1])
        roots = [float(root.real) + self.vcm for root in numpy.atleast_1d(roots) if abs(root.imag) < 1e-12]
        inside = [root for root in roots if VI_WINDOW[0] <= root <= VI_WINDOW[1]]
        if not inside:
            raise spice.SimulationError(f"band {BAND} does not reach {target_ghz} GHz with vi in {VI_WINDOW} V")
        return min(inside, key=lambda root: abs(root - self.vcm))

    def text(self, corner):
        if self.loads is None:
            raise spice.SimulationError("the fitted oscillator has no varactor load on vp and vi")
        vi = f"(min(max(v(vi,vss), 0.2), 1.6) - {self.vcm:.5f})"
        band, vp_level, vi_level = self.load_point
        source = f"loop_varactor deck at {corner}, band {band}, vp {vp_level:.4f} V, vi {vi_level:.4f} V"
        return "\n".join([
            f"* Oscillator frequency fitted at {corner}",
            ".subckt osc_fit vp vi b0 b1 b2 freq vdd vss",
            f"Cvp vp vss {self.loads['vp']:.6e} $ varactor load on vp, {source}",
            f"Cvi vi vss {self.loads['vi']:.6e} $ varactor load on vi, {source}",
            "Bcode code vss V = u(v(b0,vss) - v(vdd,vss)/2) + 2*u(v(b1,vss) - v(vdd,vss)/2) "
            "+ 4*u(v(b2,vss) - v(vdd,vss)/2)",
            "Rcode code vss 1meg",
            f"Bfreq freq vss V = {self.c0:.6f} + {self.c1:.6f}*{vi} + {self.c2:.6f}*{vi}^2 "
            f"- {self.kp:.6f}*(v(vp,vss) - {self.vp0:.5f}) - {BAND_STEP_GHZ}*(v(code,vss) - {BAND})",
            "Rfreq freq vss 1meg",
            ".ends osc_fit",
        ]) + "\n"


def choose_band(loop):
    """Band nearest the target with vi at vcm, from open-loop pilots, as the band search picks it."""
    global BAND
    vcm = loop.operating_point()
    measured = {}
    for _ in range(8):
        point = loop.pilot(vcm, name=f"band{BAND}")
        measured[BAND] = point
        ghz = point["tank_hz"] / 1e9
        say(f"band {BAND}: {ghz:.4f} GHz at vi {point['vi']:.3f} V")
        if abs(ghz - TARGET_GHZ) <= BAND_STEP_GHZ / 2:
            break
        neighbour = BAND + (1 if ghz > TARGET_GHZ else -1)
        if neighbour in measured or not 0 <= neighbour <= 7:
            break
        BAND = neighbour
    BAND = min(measured, key=lambda band: abs(measured[band]["tank_hz"] / 1e9 - TARGET_GHZ))
    return measured[BAND]


def calibrate(loop):
    """Open-loop pilots at three vi and with vp forced up, started from the tank level in oscillation."""
    middle = choose_band(loop)

    # the filter's state at the tank level of the band pilot
    level = middle.get("tap", loop.vosc)
    label = loop.run_dir.name.rsplit("_", 1)[0]
    resting = Loop("settle", loop.corner, fit=BEHAVIOURAL / "osc_fit.spice", label=f"{label}_rest")
    resting.tap_level = level
    loop.locked_start = locked_start(resting)
    vcm = loop.locked_start["vcm"]
    say(f"tap at {level:.4f} V in oscillation, vcm {vcm:.4f} V; the pilots start from there")

    # The band pilot started from the operating point serves as the middle point of the fit, since
    # the fit takes the vp and vi that each pilot measured, but it is left out of vi's start-up fall.
    points = []
    for index, offset in enumerate(CAL_OFFSETS):
        vi = min(max(vcm + offset, VI_WINDOW[0]), VI_WINDOW[1])
        point = middle if offset == 0 else loop.pilot(vi, name=f"cal{index}")
        say(f"open loop at vi {point['vi']:.3f} V, vp {point['vp']:.3f} V: {point['tank_hz'] / 1e9:.4f} GHz, "
            f"{point['step_ms']:.3f} ms a step")
        points.append(point)
    forced = loop.pilot(vcm, name="cal_forced", force_up=True)
    say(f"open loop forced up, vp {forced['vp']:.3f} V: {forced['tank_hz'] / 1e9:.4f} GHz")
    fit = Fit(points, forced)
    fit.tap = level
    vi_target = fit.vi_for(TARGET_GHZ, vcm)
    say(f"fit in band {BAND}: {fit.c0:.4f} GHz at vi {fit.vcm:.3f} V, Ki {-1e3 * fit.c1:.0f} MHz/V there, "
        f"Kp {1e3 * fit.kp:.0f} MHz/V, {TARGET_GHZ} GHz at vi {vi_target:.3f} V with vp at vcm")

    # varactor load at the point the settling run starts from
    fit.loads = varactor_loads(loop.corner, loop.run_dir, BAND, vcm, vi_target)
    fit.load_point = (BAND, vcm, vi_target)
    path = loop.run_dir / "osc_fit.spice"
    path.write_text(fit.text(loop.corner))
    locked = [point for point in points if point is not middle]
    starts = [point["vi_start"] for point in locked]
    shifts = numpy.polyfit(starts, [point["vi"] - start for point, start in zip(locked, starts)], 1)
    say(f"vi falls {1e3 * (locked[0]['vi_start'] - locked[0]['vi']):.1f} and "
        f"{1e3 * (locked[-1]['vi_start'] - locked[-1]['vi']):.1f} mV as the tank starts; "
        f"{child_cpu() / 60:.2f} CPU minutes so far")
    return {"fit": fit, "path": path, "shifts": shifts, "points": points}


def start_value(target, shifts):
    """Initial vi that lands on target once the tank has started.

    The varactors draw charge from vi as the tank swing builds, so vi falls by tens of
    millivolts in the first nanoseconds; the fall measured in the pilots is added back.
    """
    start = target
    for _ in range(5):
        start = target - float(numpy.polyval(shifts, start))
    return start


def divided_phase(first_edge, period):
    """Start phase of the divider model whose first rising edge falls at first_edge."""
    return float((1 - first_edge / period) % 1.0)


def hybrid_run(corner, calibration, vi_start):
    """Settling run with lacus_ctrl through d_cosim; its phase step is placed by a short pilot."""
    fit = calibration["fit"]
    loop = Loop("hybrid", corner, fit=calibration["path"], label="hybrid")
    loop.tap_level = fit.tap if fit.tap is not None else loop.vosc
    loop.vvp = compile_logic(loop.run_dir, BAND, TRIM).name
    period = RATIO / (TARGET_GHZ * 1e9)
    loop.phase = divided_phase(FIRST_REF + HYBRID_STEP, period)
    say(f"hybrid at {corner}: logic compiled, CONTROL {control_word(BAND, TRIM):#06x}, vi from {vi_start:.4f} V")

    # pilot to the first enabled reference edge
    began = child_cpu()
    stop = FIRST_REF + LOGIC_PILOT_CYCLES * REF_PERIOD
    text = loop.deck("pilot", FIRST_REF - REF_EDGE / 2, stop, vi_start, [])
    vectors, _, _ = run_chunks(text, loop.run_dir, "pilot", 1, lambda vectors: False)
    first, error = first_enabled(vectors, loop.vdd)
    loop.phase = (loop.phase + (error - HYBRID_STEP) / period) % 1.0
    say(f"pilot: pfd enabled at the reference edge of {first * 1e9:.2f} ns with {error * 1e12:.0f} ps, "
        f"divider phase moved to {loop.phase:.4f}")

    # closed loop until settled with lock asserted, or the count of cycles
    settings = MODES["hybrid"]
    stop = FIRST_REF + settings["cycles"] * REF_PERIOD
    stops = list(numpy.arange(FIRST_REF + settings["chunk"], stop - REF_PERIOD, settings["chunk"]))
    say(f"hybrid run: up to {stop * 1e6:.2f} us ({settings['cycles']} reference cycles), "
        f"checked every {settings['chunk'] * 1e9:.0f} ns")
    text = loop.deck("main", FIRST_REF - REF_EDGE / 2, stop, vi_start, stops)
    watch = LockWatch(loop.vdd, first, 0, flag="v(lock)")
    vectors, _, log = run_chunks(text, loop.run_dir, "main", len(stops) + 1, watch)
    check_start(vectors, loop.vdd, loop.vectors, "main", loop.start_vcm())
    first, _ = first_enabled(vectors, loop.vdd)
    result = loop.figures(vectors, watch, first, child_cpu() - began, log)
    result["lock_flag"] = int(float(vectors["v(lock)"][-1]) > loop.vdd / 2)
    result["state"] = start_state(vectors, loop.vectors, first)
    loop.save_record(result)
    return loop, result


def first_enabled(vectors, vdd):
    """First reference edge after the logic enables the pfd, and the phase error there."""
    axis = vectors["time"]
    enabled = measure.rising_edges(axis, vectors["v(pfd_en)"], vdd / 2)
    if enabled.size == 0:
        raise spice.SimulationError("the logic never enabled the pfd")
    ref, edges, errors = lock_state(vectors, vdd)
    after = numpy.nonzero(edges > enabled[0])[0]
    if after.size == 0:
        raise spice.SimulationError("no reference edge after the pfd was enabled")
    return float(edges[after[0]]), float(errors[after[0]])


def start_state(vectors, names, first):
    """vp, vi and vcm as 1 ns means just before the first enabled reference edge."""
    axis = vectors["time"]
    return {key: window_mean(axis, vectors[names[key]], first - 1e-9, first) for key in ("vp", "vi", "vcm")}


def node_values(corner, run_dir, vp, vi, tank):
    """Rp, and the capacitance of vp and of vi with the filter and both idle pumps on them.

    The pump's output adds about 1 pF to each node, which moves the proportional pole well
    below the filter's own, so the model is given the node capacitances rather than Cp and Ci.
    """
    header = spice.header(run_dir, corner)
    cells = leaf_netlist(["bias", "cp", "lf"], run_dir, complete=True, name="pump_cells")
    trim = " ".join(level(bit) for bit in code_bits(TRIM, 4))
    integral_trim = " ".join(level(bit) for bit in code_bits(INTEGRAL_TRIM, 4))
    lines = [
        f"* Loop filter nodes with the pumps, corner {corner}", f".include {header}", f".include {cells}",
        f".include {BEHAVIOURAL / 'osc_div.spice'}",
        "Vvdd vdd 0 {vdd}",
        "Vvosc vosc 0 {vosc}",
        "Xbias vdd ibias_p ibias_i vbn vdd 0 bias",
        f"Xcpp 0 vdd 0 vdd vp 0 0 {trim} ibias_p vdd 0 cp",
        f"Xcpi 0 vdd 0 vdd vi 0 0 {integral_trim} ibias_i vdd 0 cp",
        instance("Xlf", "lf", filter_nets()),
        *tap_lines(tank),
        f"Vp vp 0 dc {vp:.5f} ac 1",
        f"Vi vi 0 dc {vi:.5f} ac 0",
        ".control",
        "ac lin 3 0.1e6 2.1e6",
        "let yp = -i(vp)",
        "let rp_node = 1/real(yp[0])",
        "let cp_node = imag(yp[2])/(2*pi*frequency[2])",
        'echo "rp_node = $&rp_node"',
        'echo "cp_node = $&cp_node"',
        "alter @vp[acmag] = 0",
        "alter @vi[acmag] = 1",
        "ac lin 3 0.1e6 2.1e6",
        "let yi = -i(vi)",
        "let ci_node = imag(yi[2])/(2*pi*frequency[2])",
        'echo "ci_node = $&ci_node"',
        ".endc",
        ".end",
    ]
    log, _ = spice.run("\n".join(lines) + "\n", run_dir, "nodes")
    found = spice.figures(log)
    values = {}
    for name in ("rp", "cp", "ci"):
        value = found.get(f"{name}_node")
        if value is None or not value > 0:
            raise spice.SimulationError(f"the node run gave no positive {name}")
        values[name] = value
    return values


def cycle_means(time, values, bounds):
    """Mean of values over each interval between consecutive bounds, from its running integral."""
    running = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (values[1:] + values[:-1]) / 2)))
    at = numpy.interp(bounds, time, running)
    return numpy.diff(at) / numpy.diff(bounds)


def cycle_capacitance(time, tank, volts, into, step, before, after):
    """Capacitance of a node from the charge its source delivers over a step, in whole tank cycles.

    before and after are the windows either side of the step. Each is cut to whole cycles between
    rising crossings of the tank, where the charge and the node voltage are averaged, because the
    varactors move charge at twice the tank frequency that is many times the step's. The cycle means
    of both windows are fitted with one straight line and a step, so that a steady leakage current
    does not enter the step.
    """
    time, tank, volts, into = (numpy.asarray(values, dtype=float) for values in (time, tank, volts, into))
    if not all(values.ndim == 1 and values.size == time.size for values in (tank, volts, into)) or time.size < 2:
        raise measure.MeasurementError("the record must hold four series of one length")
    if not all(numpy.all(numpy.isfinite(values)) for values in (time, tank, volts, into)):
        raise measure.MeasurementError("the record holds a value that is not finite")
    if numpy.any(numpy.diff(time) <= 0):
        raise measure.MeasurementError("the record's time must rise")
    if step == 0:
        raise measure.MeasurementError("the voltage step must be nonzero")
    charge = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (into[1:] + into[:-1]) / 2)))
    crossings = measure.rising_edges(time, tank, 0.0)

    # whole cycles in each window
    centres, charges, levels, after_step = [], [], [], []
    for side, (start, end) in enumerate((before, after)):
        if start < time[0] or end > time[-1]:
            raise measure.MeasurementError(f"the record does not cover {start * 1e9:.2f} to {end * 1e9:.2f} ns")
        bounds = crossings[(crossings >= start) & (crossings <= end)]
        if bounds.size < VARACTOR_CYCLES + 1:
            raise measure.MeasurementError(f"{max(bounds.size - 1, 0)} whole tank cycles in "
                                           f"{start * 1e9:.2f} to {end * 1e9:.2f} ns")
        centres.append((bounds[1:] + bounds[:-1]) / 2)
        charges.append(cycle_means(time, charge, bounds))
        levels.append(cycle_means(time, volts, bounds))
        after_step.append(numpy.full(bounds.size - 1, float(side)))

    # one line and a step through both windows
    centres = numpy.concatenate(centres)
    rows = numpy.column_stack([numpy.ones(centres.size), centres - centres[0], numpy.concatenate(after_step)])
    fitted = {}
    for name, values in (("charge", charges), ("level", levels)):
        values = numpy.concatenate(values)
        coefficients = numpy.linalg.lstsq(rows, values, rcond=None)[0]
        fitted[name] = (float(coefficients[2]), values - rows @ coefficients)
    delivered, residual = fitted["charge"]
    moved = fitted["level"][0]

    # a settled node and a step of the commanded size
    if abs(moved - step) > VARACTOR_STEP_TOLERANCE * abs(step):
        raise measure.MeasurementError(f"the node moved {moved * 1e3:.2f} mV for a step of {step * 1e3:.2f} mV")
    if numpy.ptp(residual) > VARACTOR_SPREAD * abs(delivered):
        raise measure.MeasurementError(f"the cycle charges stray {numpy.ptp(residual) * 1e15:.2f} fC from a line "
                                       f"against {delivered * 1e15:.2f} fC delivered, so the node has not settled")
    capacitance = delivered / moved
    if not capacitance > 0:
        raise measure.MeasurementError(f"the node takes {delivered * 1e15:.2f} fC for {moved * 1e3:.2f} mV")
    return capacitance


def read_varactor_record(path):
    """Time, tank, vp, vi and the currents into vp and vi of the varactor deck."""
    rows = numpy.asarray(spice.read_table(path), dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6 or rows.shape[0] < 100:
        raise measure.MeasurementError(f"{path} does not hold the six columns of the varactor run")
    return dict(zip(("time", "tank", "vp", "vi", "into_vp", "into_vi"), rows.T))


def varactor_loads(corner, run_dir, band, vp, vi):
    """Cycle-averaged capacitance of the running oscillator on vp and on vi at their operating levels."""
    # The oscillator is stepped alone rather than taken as the model bench's whole node less the
    # filter and pumps, because vi's 0.5 pF would then be the difference of two figures near 17 pF,
    # and because that deck holds vp and vi at vcm, not at the levels of the settling run.
    header = spice.header(run_dir, corner)
    cells = leaf_netlist(["vco", "divider", "outbuf", "bias"], run_dir, complete=True, name="varactor_cells")
    values = {"band": band, "vp": vp, "vi": vi, "dvp": VARACTOR_STEP, "dvi": VARACTOR_STEP,
              "tstep_p": VARACTOR_TIMES["vp"], "tstep_i": VARACTOR_TIMES["vi"], "stop": VARACTOR_TIMES["stop"]}
    record_path = pathlib.Path(run_dir) / "varactor.txt"
    record_path.unlink(missing_ok=True)
    spice.run(block_runs.deck_text("loop_varactor", header, cells, values), run_dir, "varactor")
    record = read_varactor_record(record_path)

    # windows either side of each step, clear of the edge
    vp_step, vi_step, stop = VARACTOR_TIMES["vp"], VARACTOR_TIMES["vi"], VARACTOR_TIMES["stop"]
    windows = {
        "vp": ((vp_step - VARACTOR_WINDOW, vp_step), (vi_step - VARACTOR_WINDOW, vi_step)),
        "vi": ((vi_step - VARACTOR_WINDOW, vi_step), (stop - VARACTOR_WINDOW, stop)),
    }
    loads = {}
    for node in ("vp", "vi"):
        before, after = windows[node]
        loads[node] = cycle_capacitance(record["time"], record["tank"], record[node], record[f"into_{node}"],
                                        VARACTOR_STEP, before, after)
    say(f"varactor load at vp {vp:.4f} V and vi {vi:.4f} V in band {band}: {loads['vp'] * 1e12:.3f} pF on vp, "
        f"{loads['vi'] * 1e12:.3f} pF on vi")
    return loads


def pulse_gains(corner, run_dir, blocks, state):
    """Charge a cycle of each pump through the pfd over its DC current times the skew.

    The deck holds both outputs at the run's vp and vi and runs skews of 100 to 340 ps of both
    signs. The pfd widens a skew and a short pulse carries more than the DC current, so the
    mean ratio is the gain of the pfd and that pump. A lead and a lag differ by a fixed charge
    a cycle, which sets the static phase error and has no place in the gain.
    """
    header = spice.header(run_dir, corner)
    cells = leaf_netlist(["bias", "pfd", "cp"], run_dir, complete=True, name="pulse_cells")
    values = {"vp": state["vp"], "vi": state["vi"]}
    values.update({f"t{bit}": value for bit, value in enumerate(code_bits(TRIM, 4))})
    if INTEGRAL_TRIM != TRIM:
        raise spice.SimulationError("the pulse deck takes one trim code for both pumps")
    log, _ = spice.run(block_runs.deck_text("pulse_gain", header, cells, values), run_dir, "pulse_gain")
    found = spice.figures(log)
    gains = {}
    for path, name, volts in (("p", "ip", state["vp"]), ("i", "ii", state["vi"])):
        ratios = []
        for index, skew in enumerate(PULSE_SKEWS):
            key = f"charge_{path}_{index}"
            if key not in found:
                raise spice.SimulationError(f"the pulse deck printed no {key}")
            direction = "up" if skew > 0 else "dn"
            current = model.pump_current(blocks, path, direction, TRIM, volts)
            ratios.append(found[key] / (current * skew))
        if not all(0.5 < ratio < 2 for ratio in ratios):
            raise measure.MeasurementError(f"pulse ratios of the {name} pump out of range: {ratios}")
        gains[name] = float(numpy.mean(ratios))
        say(f"pulse ratios of the {name} pump: " + ", ".join(f"{ratio:.3f}" for ratio in ratios))
    return gains


def comparison_blocks(corner, run_dir, fit, state, tank, loads=None):
    """Blocks for the model: nodes and pumps measured here, the preset band from the fit.

    Only the preset band is measured. The other bands are the fit shifted by whole band steps,
    so that the Blocks are complete, and the model runs in the preset band alone. The window
    monitor's trips are not used by this run, which has no controller, and stand at the ends of the
    fit's vi range.
    loads, the varactors' capacitance on vp and vi, are added to the filter and pump nodes, since
    the fitted oscillator and the transistor core both carry them.
    """
    vcm = state["vcm"]
    nodes = node_values(corner, run_dir, state["vp"], state["vi"], tank)
    if loads is not None:
        nodes["cp"] += loads["vp"]
        nodes["ci"] += loads["vi"]
    header = spice.header(run_dir, corner)
    cells = leaf_netlist(["bias", "cp", "lf"], run_dir, complete=True, name="pump_cells")
    pumps = block_runs.measure_pumps(run_dir, header, cells, vcm, model.constants()["TRIM_MID"])
    entry = corners.corner(corner)
    tune_vp = list(vcm + numpy.linspace(-0.3, 0.3, 13))
    grid = numpy.linspace(VI_WINDOW[0], VI_WINDOW[1], 25)
    tune_vi = sorted([float(v) for v in grid if abs(v - vcm) > 0.01] + [vcm])
    f_vp = [[fit.ghz(vp, vcm, band) * 1e9 for vp in tune_vp] for band in range(8)]
    f_vi = [[fit.ghz(vcm, vi, band) * 1e9 for vi in tune_vi] for band in range(8)]
    fields = dict(nodes, **pumps)
    fields.update(corner=corner, temp=float(entry["temp"]), vdd=float(entry["vdd"]), vcm=vcm, tune_vp=tune_vp,
                  tune_vi=tune_vi, f_vp=f_vp, f_vi=f_vi, vi_low=VI_WINDOW[0], vi_high=VI_WINDOW[1])
    carries_gain = "pulse_gain_p" in {field.name for field in dataclasses.fields(model.Blocks)}
    if carries_gain:
        fields.update(pulse_gain_p=1.0, pulse_gain_i=1.0)
    measured = model.Blocks(**fields)

    # charge of a pulse against the DC currents
    # A model without the gain keys gets the pump currents scaled by the gains instead.
    gains = pulse_gains(corner, run_dir, measured, state)
    if carries_gain:
        fields.update(pulse_gain_p=gains["ip"], pulse_gain_i=gains["ii"])
    else:
        for path, gain in gains.items():
            for name in (f"{path}_up", f"{path}_dn", f"{path}_up_v", f"{path}_dn_v"):
                fields[name] = [current * gain for current in fields[name]]
    return model.Blocks(**fields), gains


def measured_current(blocks, name, gains):
    """DC current of a pump at the trim code, before any scaling by its pulse gain."""
    current = getattr(blocks, f"{name}_dn")[TRIM]
    return current if hasattr(blocks, "pulse_gain_p") else current / gains[name]


def model_errors(blocks, state, first_error, cycles):
    """Phase errors of lacus.model's Loop run from the same state, at its first cycles reference edges.

    The model's divider edges are paired with the nearest reference edge, as in a transistor
    record, because a leading divider edge falls in the period before its reference edge.
    """
    loop = model.Loop(blocks, rng_seed=None)
    loop.set_state(state["vp"], state["vi"], first_error, band=BAND)
    controls = dict(bias_en=1, preset_i=0, pfd_en=1, force_up=0, force_dn=0, gate=0, div_rstb=1, band=BAND,
                    trim_p=TRIM, trim_i=INTEGRAL_TRIM)
    divider = [first_error] if first_error < 0 else []
    for index in range(cycles + 1):
        sample = loop.step(controls)
        divider += [index * REF_PERIOD + edge for edge in sample.div_edges]
    reference = numpy.arange(cycles) * REF_PERIOD
    edges, errors = measure.phase_errors(reference, numpy.array(divider), REF_PERIOD)
    if edges.size != cycles or edges[0] != 0:
        raise measure.MeasurementError(f"the model paired {edges.size} of {cycles} reference edges")
    return errors


def compare_model(corner, run_dir, fit, result, label, loads=None):
    """Largest difference of the model's phase-step response from a run's, in percent of the step."""
    state = result["state"]
    measured = result["errors"]
    tank = fit.tap if fit.tap is not None else corners.corner(corner)["params"]["vosc"]
    blocks, gains = comparison_blocks(corner, run_dir, fit, state, tank, loads)
    modelled = model_errors(blocks, state, float(measured[0]), measured.size)
    difference = measure.step_response_difference(measured, modelled)

    # the same model without the varactor load, for the record only
    if loads is not None:
        bare = dataclasses.replace(blocks, cp=blocks.cp - loads["vp"], ci=blocks.ci - loads["vi"])
        without = measure.step_response_difference(measured, model_errors(bare, state, float(measured[0]),
                                                                          measured.size))
        say(f"the model without the varactor load on its nodes differs by {without:.1f}% of the step")
    numpy.savez_compressed(run_dir / "model_step.npz", cycles=numpy.arange(measured.size), measured=measured,
                           modelled=modelled, label=label, corner=corner, vp=state["vp"], vi=state["vi"],
                           vcm=state["vcm"], band=BAND, gain_p=gains["ip"], gain_i=gains["ii"])
    (run_dir / "model_blocks.json").write_text(blocks.to_json())
    records.write(run_dir / "model_step.npz", corner, run_dir / "main.sp")
    say(f"model against the {label} run over {measured.size} cycles: {difference:.1f}% of the "
        f"{measured[0] * 1e12:.0f} ps step (Rp {blocks.rp / 1e3:.1f} kohm, vp {blocks.cp * 1e12:.3f} pF, "
        f"vi {blocks.ci * 1e12:.2f} pF, pulse gains {gains['ip']:.3f} and {gains['ii']:.3f} on "
        f"Ip {measured_current(blocks, 'ip', gains) * 1e6:.1f} uA and Ii {measured_current(blocks, 'ii', gains) * 1e6:.1f} uA)")
    return difference


def ten_cycle_run(whole, calibration, vi_lock):
    """Ten reference cycles of the whole transistor loop, started in lock with the phase step."""
    start = start_value(vi_lock, calibration["shifts"])
    div_edge = whole.pilot(start, name="ten_pilot")["div_edge"]
    ref_delay = div_edge - PHASE_STEP - REF_EDGE / 2
    stop = ref_delay + TEN_CYCLES * REF_PERIOD + 2e-9
    say(f"ten cycles on transistors from vi {start:.4f} V, first reference edge at {ref_delay * 1e9:.2f} ns")
    text = whole.deck("ten", ref_delay, stop, start, [], tank=True)
    vectors, _, _ = run_chunks(text, whole.run_dir, "ten", 1, lambda vectors: False)
    check_start(vectors, whole.vdd, whole.vectors, "ten", whole.start_vcm())
    axis = vectors["time"]
    ref, edges, errors = lock_state(vectors, whole.vdd)
    keep = edges >= ref_delay
    edges, errors = edges[keep][:TEN_CYCLES + 1], errors[keep][:TEN_CYCLES + 1]
    if edges.size < TEN_CYCLES + 1:
        raise spice.SimulationError(f"the ten-cycle run holds {edges.size} paired reference edges")

    # count tank cycles in each divided cycle
    tank = measure.rising_edges(axis, vectors["v(xpll.tp)"] - vectors["v(xpll.tn)"], 0.0)
    div = measure.rising_edges(axis, vectors["v(div)"], whole.vdd / 2)
    div = div[div >= edges[0] + errors[0] - REF_PERIOD / 4]
    ratio = measure.cycles_per_period(tank, div, RATIO, TEN_CYCLES)

    # direction of both controls and of the error
    # vp is read against vcm, where it rests without pump current. The tank's start pulls vp some
    # tens of mV below vcm, and an early first reference edge still finds it recovering (note on
    # the ten-cycle run's vp reference).
    before = edges[0] - 2e-9
    vi_start = window_mean(axis, vectors[whole.vectors["vi"]], before, edges[0])
    vp_from_vcm = vectors[whole.vectors["vp"]] - vectors[whole.vectors["vcm"]]
    vp_offset = window_mean(axis, vp_from_vcm, edges[0], edges[-1])
    vi_change = window_mean(axis, vectors[whole.vectors["vi"]], edges[-1] - 2e-9, edges[-1]) - vi_start
    sign = measure.correction_sign(errors, vp_offset, vi_change)
    say(f"ten cycles: error {errors[0] * 1e12:.0f} ps to {errors[-1] * 1e12:.0f} ps, vp {vp_offset * 1e3:+.1f} mV "
        f"from vcm on average, vi {vi_change * 1e3:+.2f} mV, {ratio} tank cycles in the odd divided cycle")
    numpy.savez_compressed(whole.run_dir / "ten.npz", edges=edges - edges[0], errors=errors,
                           vp_offset=vp_offset, vi_change=vi_change, ratio=ratio)
    return {"ten_cycle_ratio": ratio, "ten_cycle_sign": sign}


def report(result, figures):
    for name, key in figures:
        if key not in result:
            raise spice.SimulationError(f"{name} could not be measured")
        print(f"{name} = {result[key]:.6g}", flush=True)


def loop_bench(arguments):
    """Fit, settling run with the logic, model comparison and ten cycles on transistors."""
    whole = Loop("whole", arguments.corner, arguments.stand_in, label="loop_open", models=arguments.model)
    calibration = calibrate(whole)
    fit = calibration["fit"]
    vi_start = fit.vi_for(TARGET_GHZ, whole.start_vcm()) if arguments.vi is None else arguments.vi

    # settling run with the logic
    hybrid, result = hybrid_run(arguments.corner, calibration, vi_start)
    figures = {"hybrid_lock_error_ps": result["lock_error_ps"], "hybrid_lock_flag": result["lock_flag"]}
    if "settle_us" in result:
        figures["hybrid_settle_us"] = result["settle_us"]
    say(f"hybrid run: {result['stop_us']:.2f} us, first error {result['first_error_ps']:.0f} ps, "
        f"largest of the last ten {result['lock_error_ps']:.1f} ps, lock flag {result['lock_flag']}, "
        f"{child_cpu() / 60:.2f} CPU minutes so far")

    # model from the same state
    figures["model_vs_hybrid_pct"] = compare_model(arguments.corner, hybrid.run_dir, fit, result, "hybrid",
                                                   loads=fit.loads)

    # ten cycles on transistors
    figures.update(ten_cycle_run(whole, calibration, result["vi_lock"]))
    figures["band"] = BAND
    figures["varactor_vp_pf"] = fit.loads["vp"] * 1e12
    figures["varactor_vi_pf"] = fit.loads["vi"] * 1e12
    figures["cpu_minutes"] = child_cpu() / 60
    for name in ("hybrid_lock_error_ps", "hybrid_lock_flag", "model_vs_hybrid_pct", "ten_cycle_ratio",
                 "ten_cycle_sign", "hybrid_settle_us", "band", "varactor_vp_pf", "varactor_vi_pf", "cpu_minutes"):
        if name in figures:
            print(f"{name} = {figures[name]:.6g}", flush=True)
    return 0


def whole_bench(arguments):
    """Whole transistor loop from a settling run's vi, with the model against it."""
    whole = Loop("whole", arguments.corner, arguments.stand_in, label="whole", models=arguments.model,
                 confirm=arguments.confirm)
    calibration = calibrate(whole)
    fit = calibration["fit"]
    vi_start = fit.vi_for(TARGET_GHZ, whole.start_vcm()) if arguments.vi is None else arguments.vi

    # a short settling run of its own gives the starting vi
    settle = Loop("settle", arguments.corner, arguments.stand_in, fit=calibration["path"], label="whole_settle",
                  confirm=0, steady=True)
    settle.tap_level = fit.tap if fit.tap is not None else settle.vosc
    period = RATIO / (TARGET_GHZ * 1e9)
    settle.phase = divided_phase(PILOT_STOP / 2, period)
    settled = settle.closed(vi_start)
    if not settled["ended"]:
        raise spice.SimulationError("the settling run for the starting vi did not settle")
    start = start_value(settled["vi_lock"], calibration["shifts"])
    say(f"settling run: vi {settled['vi_lock']:.4f} V after {settled['settle_us']:.2f} us, started from {start:.4f} V")

    result = whole.closed(start)
    result["state"] = start_state(result["vectors"], whole.vectors, result["first_ref"])
    whole.save_record(result)
    result["model_error_pct"] = compare_model(arguments.corner, whole.run_dir, fit, result, "whole",
                                              loads=fit.loads)
    result["cpu_minutes"] = child_cpu() / 60
    say(f"first phase error {result['first_error_ps']:.1f} ps, run {result['stop_us']:.2f} us")
    if not result["ended"]:
        # A run that ends outside the limit is a measured miss: its last ten cycles are printed.
        say("no lock within the run; the figures are those of its last ten reference cycles")
    print(f"locked = {int(result['ended'])}")
    names = [("lock_error_ps", "lock_error_ps"), ("power_mw", "power_mw"), ("model_error_pct", "model_error_pct"),
             ("step_ms", "step_ms"), ("cpu_minutes", "cpu_minutes")]
    if result["ended"]:
        names.append(("settle_us", "settle_us"))
    report(result, names)
    return 0


def stop_on_terminate(number, frame):
    raise SystemExit(f"loop: stopped by signal {number}")


def main():
    signal.signal(signal.SIGTERM, stop_on_terminate)
    parser = argparse.ArgumentParser(description="closed-loop testbenches")
    parser.add_argument("mode", choices=["loop", "whole"])
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--stand-in", action="store_true",
                        help="use behavioural models for blocks not yet in cells/")
    parser.add_argument("--model", action="append", default=[],
                        choices=sorted(block for block in BLOCKS if (BEHAVIOURAL / f"{block}.spice").exists()),
                        help="use the behavioural model of a block even when it is in cells/")
    parser.add_argument("--confirm", type=int, default=1,
                        help="checks run after the whole loop first settles, before the run is stopped")
    parser.add_argument("--vi", type=float, help="starting vi of the settling run")
    parser.add_argument("--band", type=int, default=PRESET_BAND, help="band of the first pilot")
    arguments = parser.parse_args()
    bench.check_setup([arguments.corner], cells=netlist.LEAF_CELLS,
                      tools=("ngspice", "iverilog") if arguments.mode == "loop" else ("ngspice",))
    global BAND
    BAND = arguments.band

    try:
        if arguments.mode == "loop":
            return loop_bench(arguments)
        return whole_bench(arguments)
    except (spice.SimulationError, measure.MeasurementError, model.ModelError, block_runs.MeasurementError,
            FileNotFoundError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "loop"))
