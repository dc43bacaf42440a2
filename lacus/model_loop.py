"""Large-signal loop and calibration sequence."""
import collections
import dataclasses
import math

import numpy as np

from lacus.model_blocks import (
    BANDS, ModelError, constants, frequency, pump_current, pump_shape, read_trim_table, trim_code)

CONTROL_NAMES = ("bias_en", "preset_i", "pfd_en", "force_up", "force_dn", "gate", "div_rstb", "band",
                 "trim_p", "trim_i")
REFERENCE = 125e6

# Divider and pfd timing
TANK_CYCLES_PER_EDGE = 4
GATE_LATENCY = 3e-9
PFD_RESET = 0.34e-9
LOCK_SAMPLE = 0.6e-9
SYNC_STAGES = 2

# Exits that count toward cal_fail before lock with a band override, which leaves no count to
# tell the target's side
OVERRIDE_TOWARD = "both"

# Integration steps
STEP_PUMPING = 50e-12
STEP_IDLE = 1e-9
EDGE_TOLERANCE = 1e-7


@dataclasses.dataclass
class Sample:
    """What the logic sees of one period: div edge times after the reference edge, the TSPC bits,
    lock samples and window comparators at its end. phase_error_s is NaN when the pfd is idle or
    no div edge fell in the period."""
    div_edges: list
    div: int
    q1: int
    q0: int
    lk_up: int
    lk_dn: int
    vp: float
    vi: float
    phase_error_s: float
    frequency_hz: float
    vi_low: int
    vi_high: int


def _controls(controls):
    if not isinstance(controls, dict):
        raise ModelError("controls must be a dict")
    missing = [name for name in CONTROL_NAMES if name not in controls]
    if missing:
        raise ModelError(f"controls lack {', '.join(missing)}")
    values = {}
    for name in CONTROL_NAMES:
        value = controls[name]
        if isinstance(value, bool):
            value = int(value)
        if not isinstance(value, (int, np.integer)):
            raise ModelError(f"control {name} must be an integer, not {value!r}")
        limit = BANDS - 1 if name == "band" else 15 if name.startswith("trim") else 1
        if not 0 <= value <= limit:
            raise ModelError(f"control {name} = {value} is outside 0 to {limit}")
        values[name] = int(value)
    return values


class Loop:
    """The analog loop, stepped one reference period at a time from its reference edge.

    Controls take effect just after the reference edge that starts their period, so the
    pfd sees that edge with the previous period's enable, and gate reaches the TSPC clock
    GATE_LATENCY later through its synchroniser.
    """

    def __init__(self, blocks, rng_seed=0, start_phase=0.0, reference_hz=REFERENCE, consts=None):
        self.blocks = blocks
        self.period = 1 / reference_hz
        self.trim_mid = (constants() if consts is None else consts)["TRIM_MID"]

        # Draw a random start of the 1 GHz edges against the reference
        offset = np.random.default_rng(rng_seed).random() if rng_seed is not None else 0.0
        self.tank_phase = TANK_CYCLES_PER_EDGE * ((offset + start_phase) % 1.0)

        self.vp = self.vi = blocks.vcm
        self.vi_low = self.vi_high = 0
        self._compare(self.vi)
        self.count_state = 0
        self.gate = 1
        self.gate_next = None
        self.rstb = 0
        self.pfd_en = 0
        self.up = self.dn = False
        self.reset_at = self.sample_up_at = self.sample_dn_at = None
        self.lk_up = self.lk_dn = 0
        self.settings = None
        self.pending_error = self.pending_band = None
        self.time = 0.0

    def set_blocks(self, blocks):
        """Swap parameters in place, keeping vp and vi where they sit against vcm."""
        self.vp += blocks.vcm - self.blocks.vcm
        self.vi += blocks.vcm - self.blocks.vcm
        self.blocks = blocks

    def set_state(self, vp, vi, phase_error_s, band=None):
        """Start in tracking with the next div edge phase_error_s after the next reference edge.

        A negative phase_error_s places that div edge before the reference edge, with dn high
        and its pump charge up to the reference edge added, so the first Sample reports the
        div edge after it. The edges are placed with the band and trims of the next step.
        """
        if not abs(phase_error_s) < self.period / 2:
            raise ModelError("phase_error_s must lie within half a reference period")
        self.vp, self.vi = vp, vi
        self.gate, self.gate_next, self.rstb, self.pfd_en = 0, None, 1, 1
        self.up, self.lk_up = False, 0
        self.reset_at = self.sample_up_at = None
        self.pending_error = phase_error_s
        self.pending_band = band

    def _place_edges(self):
        phase_error_s, self.pending_error = self.pending_error, None
        band = self.settings["band"] if self.pending_band is None else self.pending_band
        tank = frequency(self.blocks, band, self.vp, self.vi) * abs(phase_error_s)
        whole = int(tank // TANK_CYCLES_PER_EDGE)
        if phase_error_s >= 0:
            self.count_state = whole
            self.tank_phase = TANK_CYCLES_PER_EDGE - (tank - TANK_CYCLES_PER_EDGE * whole)
            self.dn, self.sample_dn_at, self.lk_dn = False, None, 0
        else:
            self.count_state = 7 - whole
            self.tank_phase = tank - TANK_CYCLES_PER_EDGE * whole
            self.dn = True
            self.sample_dn_at = phase_error_s + LOCK_SAMPLE if phase_error_s + LOCK_SAMPLE > 0 else None
            self.lk_dn = 1 if self.sample_dn_at is None else 0

            # Add the charge of dn alone between the div edge and the reference edge
            blocks, length = self.blocks, -phase_error_s
            into_p, into_i = self._currents(self.vp, self.vi)
            settle = blocks.vcm + into_p * blocks.rp
            self.vp = settle + (self.vp - settle) * math.exp(-length / (blocks.rp * blocks.cp))
            self.vi += into_i * length / blocks.ci
        self.tank_phase = min(self.tank_phase, TANK_CYCLES_PER_EDGE - 2 * EDGE_TOLERANCE)

    def _compare(self, vi):
        """Window comparators: each trips on leaving the window and releases at its re-entry trip."""
        blocks = self.blocks
        low_release, high_release = blocks.window_release
        if vi < blocks.vi_low:
            self.vi_low = 1
        elif vi > low_release:
            self.vi_low = 0
        if vi > blocks.vi_high:
            self.vi_high = 1
        elif vi < high_release:
            self.vi_high = 0

    def _frequency(self, vp, vi):
        return frequency(self.blocks, self.settings["band"], vp, vi)

    def _currents(self, vp, vi):
        """Currents into vp and vi; the pumps are crossed, so pfd up sinks and pfd dn sources."""
        settings, blocks = self.settings, self.blocks
        if not settings["bias_en"]:
            return 0.0, 0.0
        into_p = into_i = 0.0
        if self.dn:
            into_p += pump_current(blocks, "p", "up", settings["trim_p"], vp)
            into_i += pump_current(blocks, "i", "up", settings["trim_i"], vi)
        if self.up:
            into_p -= pump_current(blocks, "p", "dn", settings["trim_p"], vp)
            into_i -= pump_current(blocks, "i", "dn", settings["trim_i"], vi)

        # A short pump pulse carries more charge than its DC current, but the forcing is DC
        into_p *= blocks.pulse_gain_p
        into_i *= blocks.pulse_gain_i

        # Forcing is a fixed fraction of the trimmed proportional current
        trim = settings["trim_p"]
        if settings["force_up"]:
            share = blocks.ip_up[trim] / blocks.ip_up[self.trim_mid]
            into_p += blocks.force_up * pump_shape(blocks, "ip_up", vp) * share
        if settings["force_dn"]:
            share = blocks.ip_dn[trim] / blocks.ip_dn[self.trim_mid]
            into_p -= blocks.force_dn * pump_shape(blocks, "ip_dn", vp) * share
        return into_p, into_i

    def _preset(self):
        return self.blocks.search_level if self.settings["preset_i"] else None

    def _reference_edge(self, t):
        if not self.up:
            self.up = True
            if self.dn and self.reset_at is None:
                self.reset_at = t + PFD_RESET
        self.sample_up_at = t + LOCK_SAMPLE

    def _div_edge(self, t):
        if not self.pfd_en:
            return
        if not self.dn:
            self.dn = True
            if self.up and self.reset_at is None:
                self.reset_at = t + PFD_RESET
        self.sample_dn_at = t + LOCK_SAMPLE

    def _tank_edge(self, t, div_edges):
        """One rising edge of the 1 GHz clock; the TSPC chain counts down and div rises on 0 to 7."""
        if self.gate or not self.rstb:
            return
        self.count_state = (self.count_state - 1) % 8
        if self.count_state == 7:
            div_edges.append(t)
            self._div_edge(t)

    def _events(self, t):
        if self.reset_at is not None and self.reset_at <= t:
            self.up = self.dn = False
            self.reset_at = None
        if self.sample_up_at is not None and self.sample_up_at <= t:
            self.lk_up = int(self.up)
            self.sample_up_at = None
        if self.sample_dn_at is not None and self.sample_dn_at <= t:
            self.lk_dn = int(self.dn)
            self.sample_dn_at = None
        if self.gate_next is not None and GATE_LATENCY <= t:
            self.gate = self.gate_next
            self.gate_next = None

    def step(self, controls):
        settings = _controls(controls)
        period, blocks = self.period, self.blocks
        if self.pending_error is not None:
            self.settings = settings
            self._place_edges()

        # Meet the reference edge with the enable of the period before
        if self.pfd_en:
            self._reference_edge(0.0)
        self.settings = settings
        self.pfd_en = settings["pfd_en"]
        if not self.pfd_en:
            self.up = self.dn = False
            self.reset_at = self.sample_up_at = self.sample_dn_at = None
            self.lk_up = self.lk_dn = 0
        self.rstb = settings["div_rstb"]
        if not self.rstb:
            self.count_state = 0
        self.gate_next = settings["gate"]
        preset = self._preset()
        if preset is not None:
            self.vi = preset

        self._events(0.0)
        tau = blocks.rp * blocks.cp
        t, vp, vi = 0.0, self.vp, self.vi
        f_now = self._frequency(vp, vi)
        div_edges = []
        phase_total = 0.0
        while t < period:
            if self.tank_phase >= TANK_CYCLES_PER_EDGE - EDGE_TOLERANCE:
                self.tank_phase = max(self.tank_phase - TANK_CYCLES_PER_EDGE, 0.0)
                self._tank_edge(t, div_edges)

            # Step to the next event, edge or sub-step limit
            pending = [period] + [x for x in (self.reset_at, self.sample_up_at, self.sample_dn_at) if x is not None]
            if self.gate_next is not None:
                pending.append(GATE_LATENCY)
            limit = STEP_PUMPING if (self.up or self.dn) else STEP_IDLE
            to_edge = (TANK_CYCLES_PER_EDGE - self.tank_phase) / f_now
            dt = max(min(limit, min(pending) - t, to_edge), 1e-15)

            # Step Rp and Cp exactly, charge Ci and integrate the tank phase by trapezoid
            into_p, into_i = self._currents(vp, vi)
            settle = blocks.vcm + into_p * blocks.rp
            vp = min(max(settle + (vp - settle) * math.exp(-dt / tau), 0.0), blocks.vdd)
            vi = preset if preset is not None else min(max(vi + into_i * dt / blocks.ci, 0.0), blocks.vdd)
            self._compare(vi)
            f_next = self._frequency(vp, vi)
            advance = (f_now + f_next) / 2 * dt
            self.tank_phase += advance
            phase_total += advance
            t += dt
            f_now = f_next

            # Place an edge that the step overshot back at its crossing
            if self.tank_phase >= TANK_CYCLES_PER_EDGE - EDGE_TOLERANCE:
                overshoot = max(self.tank_phase - TANK_CYCLES_PER_EDGE, 0.0)
                self.tank_phase = overshoot
                self._tank_edge(t - overshoot / f_next, div_edges)
            self._events(t)

        # Carry pending pfd events into the next period
        for name in ("reset_at", "sample_up_at", "sample_dn_at"):
            if getattr(self, name) is not None:
                setattr(self, name, getattr(self, name) - period)
        self.vp, self.vi = vp, vi
        self.time += period

        phase_error = math.nan
        if self.pfd_en and div_edges:
            last = div_edges[-1]
            phase_error = last if last < period / 2 else last - period
        state = self.count_state
        return Sample(div_edges=div_edges, div=state >> 2 & 1, q1=state >> 1 & 1, q0=state & 1,
                      lk_up=self.lk_up, lk_dn=self.lk_dn, vp=vp, vi=vi, phase_error_s=phase_error,
                      frequency_hz=phase_total / period, vi_low=self.vi_low, vi_high=self.vi_high)


class Controller:
    """The calibration and lock rules of lacus_ctrl, one reference period a step.

    Use controller.controls for the first period, then controls = controller.step(sample).
    search_off keeps the band next to the searched one, away from the target, so that a run takes the
    one-band step after its window exit; lacus_ctrl has no such input.
    """

    def __init__(self, consts=None, table=None, band_override=None, trim_override=None, skip_cal=False,
                 search_off=False):
        self.consts = constants() if consts is None else consts
        self.table = read_trim_table() if table is None else list(table)
        self.band_override = band_override
        self.trim_override = trim_override
        self.skip_cal = skip_cal
        self.band = 0
        self.trim = self.consts["TRIM_MID"]
        self.lock = False
        self.cal_fail = False
        self.window = False
        self.toward = None
        self.stepped = False
        self.search_off = search_off
        self.counts = {}
        self.count_difference = None
        self.lock_cycle = None
        self.restarts = 0
        self.cycle = 0
        self.sample = None
        self.bad = False
        self.outside = (False, False)
        self._lock_line = collections.deque([False] * SYNC_STAGES)
        self._window_line = collections.deque([(False, False)] * SYNC_STAGES)
        self._sequence = self._run()
        self.controls = next(self._sequence)
        self.path = [(self.controls["state"], 0)]

    @staticmethod
    def reset_controls(consts=None):
        """Outputs while rst_n is low."""
        middle = (constants() if consts is None else consts)["TRIM_MID"]
        return dict(bias_en=0, preset_i=1, pfd_en=0, force_up=0, force_dn=0, gate=1, div_rstb=0, band=0,
                    trim_p=middle, trim_i=middle, lock=0, cal_fail=0, state="RESET")

    def step(self, sample):
        self.cycle += 1
        self.sample = sample

        # Delay the lock samples and the window comparators through two flip-flops
        self._lock_line.append(bool(sample.lk_up or sample.lk_dn))
        self.bad = self._lock_line.popleft()
        self._window_line.append((bool(sample.vi_low), bool(sample.vi_high)))
        self.outside = self._window_line.popleft()
        self.controls = self._sequence.send(sample)
        if self.controls["state"] != self.path[-1][0]:
            self.path.append((self.controls["state"], self.cycle))
        return self.controls

    def _out(self, state, **settings):
        controls = dict(bias_en=1, preset_i=1, pfd_en=0, force_up=0, force_dn=0, gate=1, div_rstb=0,
                        band=self.band, trim_p=self.trim, trim_i=self.trim)
        controls.update(settings)
        controls.update(lock=int(self.lock), cal_fail=int(self.cal_fail), state=state)
        return controls

    def _count(self, state, window, **settings):
        consts = self.consts
        for _ in range(consts["COUNT_RESET"]):
            yield self._out(state, gate=1, div_rstb=0, **settings)
        n_div = 0
        for _ in range(window):
            sample = yield self._out(state, gate=0, div_rstb=1, **settings)
            n_div += len(sample.div_edges)
        for _ in range(consts["COUNT_DRAIN"]):
            sample = yield self._out(state, gate=1, div_rstb=1, **settings)
            n_div += len(sample.div_edges)

        # Read the still count through the synchronisers one period later
        bits = sample
        sample = yield self._out(state, gate=1, div_rstb=1, **settings)
        n_div += len(sample.div_edges)
        return 8 * n_div - (4 * bits.div + 2 * bits.q1 + bits.q0)

    def _choose_band(self):
        if self.band_override is not None:
            self.band = self.band_override
            self.toward = OVERRIDE_TOWARD
            return
        consts = self.consts
        goal = consts["TARGET_EDGES"]
        self.counts = {}

        # Search the bands with vi held at the search level
        chosen = 0
        for bit in (2, 1, 0):
            self.band = chosen | (1 << bit)
            self.counts[self.band] = yield from self._count("SEARCH", consts["SEARCH_WINDOW"])
            if self.counts[self.band] >= goal:
                chosen = self.band
        if chosen == 0 and 0 not in self.counts:
            self.band = 0
            self.counts[0] = yield from self._count("NEAREST", consts["SEARCH_WINDOW"])

        # Keep the nearer band of the bracket
        if chosen < BANDS - 1 and self.counts[chosen] >= goal:
            if abs(self.counts[chosen] - goal) > abs(self.counts[chosen + 1] - goal):
                chosen += 1
        self.band = chosen

        # A fast band needs vi to rise toward the target, a slow one to fall
        self.toward = "high" if self.counts[chosen] >= goal else "low"
        self.stepped = False

        # Keep the next band away from the target, as a search that ended one band off would
        if self.search_off:
            self.band = min(max(chosen + (-1 if self.toward == "high" else 1), 0), BANDS - 1)

    def _choose_trim(self):
        if self.trim_override is not None:
            self.trim = self.trim_override
            return
        consts = self.consts
        self.trim = consts["TRIM_MID"]
        counts = {}
        for direction, state in (("force_up", "GAIN_UP"), ("force_dn", "GAIN_DOWN")):
            for _ in range(consts["FORCE_SETTLE"]):
                yield self._out(state, **{direction: 1})
            counts[direction] = yield from self._count(state, consts["GAIN_WINDOW"], **{direction: 1})
        self.count_difference = counts["force_dn"] - counts["force_up"]
        self.trim = trim_code(self.count_difference, self.table)

    def _toward_target(self):
        low, high = self.outside
        return {"low": low, "high": high, "both": low or high}[self.toward]

    def _step_band(self):
        """One band toward the target after a window exit before lock; False where none is left."""
        if self.stepped or self.band_override is not None or self.toward == "both":
            return False
        band = self.band + (1 if self.toward == "high" else -1)
        if not 0 <= band < BANDS:
            return False
        self.band = band
        self.toward = "low" if self.toward == "high" else "high"
        self.stepped = True
        return True

    def _track(self):
        consts = self.consts
        yield self._out("CLOSE", preset_i=0, gate=0, div_rstb=0, pfd_en=1)
        clean = bad_run = outside_run = 0
        while True:
            yield self._out("TRACK", preset_i=0, gate=0, div_rstb=1, pfd_en=1)
            if not self.lock:
                # Step one band toward the target when vi leaves the window toward it before lock,
                # and fail in an end band or on a second exit
                outside_run = outside_run + 1 if self._toward_target() else 0
                if outside_run >= consts["WINDOW_BAD"]:
                    if not self._step_band():
                        self.cal_fail = True
                        return
                    yield self._out("CLOSE", preset_i=0, gate=0, div_rstb=0, pfd_en=1)
                    clean = bad_run = outside_run = 0
                    continue
                clean = 0 if self.bad else clean + 1
                if clean >= consts["LOCK_CLEAN"]:
                    self.lock = True
                    outside_run = 0
                    if self.lock_cycle is None:
                        self.lock_cycle = self.cycle
            else:
                # Drop lock and recalibrate when vi leaves the window after lock
                outside_run = outside_run + 1 if any(self.outside) else 0
                if outside_run >= consts["WINDOW_BAD"]:
                    self.window = True
                    self.lock = False
                    self.restarts += 1
                    return
                bad_run = bad_run + 1 if self.bad else 0
                if bad_run >= consts["LOCK_BAD"]:
                    self.lock = False
                    self.restarts += 1
                    return

    def restart(self):
        """A restart written to the control register: back to START with the full wait."""
        self.lock = self.cal_fail = self.window = False
        self.trim = self.consts["TRIM_MID"]
        self._sequence = self._run(wait=True)
        self.controls = next(self._sequence)
        self.path.append((self.controls["state"], self.cycle))
        return self.controls

    def _run(self, wait=False):
        quick = self.skip_cal and self.band_override is not None and self.trim_override is not None
        for _ in range(self.consts["STARTUP_CYCLES"] if wait or not quick else 1):
            yield self._out("START")
        while not self.cal_fail:
            yield from self._choose_band()
            yield from self._choose_trim()
            yield from self._track()

        # Hold the loop open with vi at its preset until a restart
        while True:
            yield self._out("FAIL")


def run_cold_start(blocks, seed=0, reference_hz=REFERENCE, max_cycles=4000, consts=None, table=None,
                   controller=None, trace=True):
    """Loop and Controller from reset until lock asserts, cal_fail is set or max_cycles pass."""
    consts = constants() if consts is None else consts
    loop = Loop(blocks, rng_seed=seed, reference_hz=reference_hz, consts=consts)
    controller = Controller(consts, table) if controller is None else controller
    records = []
    controls = controller.controls
    for _ in range(max_cycles):
        sample = loop.step(controls)
        controls = controller.step(sample)
        if trace:
            records.append(dict(cycle=controller.cycle, state=controls["state"], band=controls["band"],
                                trim=controls["trim_p"], vp=sample.vp, vi=sample.vi,
                                phase_error_s=sample.phase_error_s, frequency_hz=sample.frequency_hz,
                                lock=controls["lock"], vi_low=sample.vi_low, vi_high=sample.vi_high))
        if controller.lock or controller.cal_fail:
            break
    locked = controller.lock_cycle is not None
    result = dict(lock_time_us=controller.lock_cycle * loop.period * 1e6 if locked else None,
                  locked=locked, band=controller.band, trim=controller.trim, cal_fail=controller.cal_fail,
                  window=controller.window, count_difference=controller.count_difference,
                  counts=dict(controller.counts), cycles=controller.cycle, path=list(controller.path),
                  trace=records)
    return result, loop, controller


def cold_start(blocks, seed=0, reference_hz=REFERENCE, max_cycles=4000, consts=None, table=None):
    """Lock time from reset in us (None when lock does not assert within max_cycles), band, trim,
    cal_fail, the window flag and the states entered with their entry cycles."""
    result, _, _ = run_cold_start(blocks, seed, reference_hz, max_cycles, consts, table)
    return result
