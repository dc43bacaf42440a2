"""Harness of the lacus_ctrl bench: the model's loop around the RTL, one reference period a step."""
import json
import os
import pathlib
import re

from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

PACKAGE = pathlib.Path(__file__).resolve().parents[2] / "rtl" / "lacus_pkg.sv"
PERIOD_PS = 8000
CONTROLS = ("bias_en", "preset_i", "pfd_en", "force_up", "force_dn", "gate", "div_rstb", "band", "trim_p",
            "trim_i", "lock", "cal_fail")
COMPARED = CONTROLS + ("window",)
OUTPUTS = CONTROLS + ("reg_rdata",)
INPUTS = ("div_clk", "q0", "q1", "lk_up", "lk_dn", "vi_low", "vi_high", "reg_sel", "reg_we", "reg_addr",
          "reg_wdata")
WINDOW_BIT = 13
LOCK_SAMPLE_PS = 1000
LOCK_AFTER_DIV_PS = 600
BITS_SETTLE_PS = 500


RUNNING_CLOCKS = []


class BenchError(RuntimeError):
    pass


def state_names(path=PACKAGE):
    """Sequencer state names indexed by their STATUS code, from the package's enum."""
    text = pathlib.Path(path).read_text()
    body = re.search(r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{(.*?)\}\s*ctrl_state_t", text, re.DOTALL)
    if not body:
        raise BenchError(f"{path} holds no ctrl_state_t enum")
    codes = {int(code): name for name, code in re.findall(r"(\w+)\s*=\s*\d+'d(\d+)", body.group(1))}
    if not codes or sorted(codes) != list(range(len(codes))):
        raise BenchError(f"the state codes in {path} are not 0 to {len(codes) - 1}")
    return tuple(codes[code] for code in range(len(codes)))


STATES = state_names()


def model_view(controller, controls):
    """The controller's outputs with its window flag, as the bench compares them."""
    return dict(controls, window=int(controller.window))


def record(case, check, passed, detail="", **figures):
    """Print a check and append it to the bench's record."""
    verdict = "pass" if passed else "FAIL"
    print(f"  {case}: {check}: {verdict} {detail}".rstrip(), flush=True)
    path = os.environ.get("LOGIC_CHECKS")
    if not path:
        raise BenchError("LOGIC_CHECKS names no record file")
    line = dict(case=case, check=check, passed=bool(passed), detail=str(detail), **figures)
    with open(path, "a") as handle:
        handle.write(json.dumps(line) + "\n")
    return bool(passed)


def read_bits(signal, name):
    value = signal.value
    if not value.is_resolvable:
        raise BenchError(f"{name} is unknown ({value})")
    return int(value)


class Bench:
    def __init__(self, dut, case):
        self.dut = dut
        self.case = case
        self.loop = None
        self.controller = None
        self.cycle = 0
        self.trace = []
        self.model_trace = []
        self.model_next = None
        self.samples = []
        self.reads = []
        self.pending = []
        self.read_back = []
        self.div_level = 0
        self.last_rise_ps = None
        self.disturb = None
        self.restart_period = None
        self.failures = 0
        self.clock = None

    def check(self, name, passed, detail=""):
        if not record(self.case, name, passed, detail):
            self.failures += 1
        return passed

    # Start the clock and hold every input low
    # A case that powers up more than once stops the clock it started before, so that
    # ref_clk never has two drivers.
    async def power_up(self):
        for name in INPUTS:
            getattr(self.dut, name).value = 0
        self.dut.rst_n.value = 0
        while RUNNING_CLOCKS:
            RUNNING_CLOCKS.pop().stop()
        self.clock = Clock(self.dut.ref_clk, PERIOD_PS, unit="ps")
        self.clock.start(start_high=False)
        RUNNING_CLOCKS.append(self.clock)
        await Timer(3 * PERIOD_PS, unit="ps")

    # Release reset just after a falling edge
    async def release(self):
        await RisingEdge(self.dut.ref_clk)
        await Timer(PERIOD_PS // 2, unit="ps")
        self.dut.rst_n.value = 1

    def attach(self, loop, controller=None):
        self.loop = loop
        self.controller = controller
        self.model_next = None if controller is None else model_view(controller, controller.controls)

    def outputs(self):
        values = {name: read_bits(getattr(self.dut, name), name) for name in OUTPUTS}
        values["state"] = STATES[read_bits(self.dut.sequencer.state, "state")]
        values["window"] = read_bits(self.dut.status, "status") >> WINDOW_BIT & 1
        return values

    def thresholds(self):
        """Trim thresholds as the RTL holds them, entry 0 first."""
        vector = read_bits(self.dut.regs.thresholds, "thresholds")
        return [(vector >> (8 * k)) & 0xFF for k in range(16)]

    # Queue register accesses, one a period
    def write(self, address, data):
        self.pending.append((1, address, data))

    def read(self, address):
        self.pending.append((0, address, 0))

    def bus(self):
        """Drive the next queued access for this period, or leave the bus idle."""
        if self.pending:
            write, address, data = self.pending.pop(0)
            self.dut.reg_sel.value = 1
            self.dut.reg_we.value = write
            self.dut.reg_addr.value = address
            self.dut.reg_wdata.value = data
            return None if write else address
        self.dut.reg_sel.value = 0
        self.dut.reg_we.value = 0
        return None

    # Run reference periods with the loop closed around the RTL
    async def run(self, count, stop=None):
        reading = None
        for _ in range(count):
            await RisingEdge(self.dut.ref_clk)
            edge_ps = self.now_ps()
            await Timer(1, unit="ps")
            controls = self.outputs()
            if reading is not None:
                self.read_back.append((reading, controls["reg_rdata"]))
            reading = self.bus()
            if read_bits(self.dut.window.done, "done"):
                self.reads.append(dict(period=self.cycle, state=controls["state"], band=controls["band"],
                                       edges=read_bits(self.dut.counter.edges, "edges"),
                                       bits=read_bits(self.dut.counter.bits_sync, "bits")))
            self.trace.append(controls)
            if self.controller is not None:
                self.model_trace.append(self.model_next)
            if self.loop is not None:
                if self.disturb is not None:
                    self.disturb(self, controls)
                sample = self.loop.step({name: controls[name] for name in CONTROLS})
                self.samples.append(sample)
                if self.controller is not None:
                    self.model_next = model_view(self.controller, self.controller.step(sample))
                    if self.restart_period == self.cycle + 1:
                        self.model_next = model_view(self.controller, self.controller.restart())
                await self.drive(sample, edge_ps)
            self.cycle += 1
            if stop is not None and stop(controls):
                break
        if reading is not None:
            await RisingEdge(self.dut.ref_clk)
            await Timer(1, unit="ps")
            self.read_back.append((reading, read_bits(self.dut.reg_rdata, "reg_rdata")))
        return self.trace[-1] if self.trace else None

    def mismatches(self, start=0):
        """Periods from start where the RTL's outputs differ from the controller's."""
        found = []
        for period in range(start, len(self.model_trace)):
            rtl, model = self.trace[period], self.model_trace[period]
            for name in COMPARED:
                if rtl[name] != model[name]:
                    found.append((period, name, rtl[name], model[name]))
            if rtl["state"] != model["state"]:
                found.append((period, "state", rtl["state"], model["state"]))
        return found

    def check_controller(self, start=0):
        found = self.mismatches(start)
        detail = f"{len(self.model_trace) - start} periods"
        if found:
            period, name, rtl, model = found[0]
            detail += f", {len(found)} differences, first at period {period}: {name} RTL {rtl} model {model}"
        return self.check("outputs equal the controller's in every period", not found, detail)

    def states(self):
        sequence = []
        for controls in self.trace:
            if not sequence or sequence[-1] != controls["state"]:
                sequence.append(controls["state"])
        return sequence

    # Drive div_clk, the TSPC bits, the lock samples and the window comparators for one period
    async def drive(self, sample, start_ps):
        events = []
        level = self.div_level
        last_rise = self.last_rise_ps
        half_ps = 16 / sample.frequency_hz * 1e12 if sample.frequency_hz > 0 else PERIOD_PS / 2
        for time_s in sample.div_edges:
            rise = start_ps + max(2, min(PERIOD_PS - 2, round(time_s * 1e12)))
            if level:
                fall = rise - 1 if last_rise is None else min(rise - 1, (last_rise + rise) // 2)
                events.append((fall, "div_clk", 0))
            events.append((rise, "div_clk", 1))
            level = 1
            last_rise = rise
        if level and not sample.div:
            fall = start_ps + PERIOD_PS - 2 if last_rise is None else min(start_ps + PERIOD_PS - 2, last_rise + round(half_ps))
            events.append((fall, "div_clk", 0))
            level = 0
        if level != sample.div:
            raise BenchError(f"div ends at {sample.div} with no rising edge in the period")
        self.div_level = level
        self.last_rise_ps = last_rise

        # Lock samples follow the reference edge and the last divider edge
        events.append((start_ps + LOCK_SAMPLE_PS, "lk_up", int(sample.lk_up)))
        divider_ps = events_last_rise(events)
        events.append((min(start_ps + PERIOD_PS - 2, (divider_ps or start_ps + PERIOD_PS // 2) + LOCK_AFTER_DIV_PS),
                       "lk_dn", int(sample.lk_dn)))
        events.append((start_ps + PERIOD_PS - BITS_SETTLE_PS, "q1", int(sample.q1)))
        events.append((start_ps + PERIOD_PS - BITS_SETTLE_PS, "q0", int(sample.q0)))

        # The comparators change at any phase, so they go in with the period's last levels
        if not all(hasattr(sample, name) for name in ("vi_low", "vi_high")):
            raise BenchError("the model's Sample carries no window comparators")
        events.append((start_ps + PERIOD_PS - BITS_SETTLE_PS, "vi_low", int(sample.vi_low)))
        events.append((start_ps + PERIOD_PS - BITS_SETTLE_PS, "vi_high", int(sample.vi_high)))

        for time_ps, name, value in sorted(events, key=lambda event: event[0]):
            wait = max(0, time_ps - self.now_ps())
            if wait:
                await Timer(wait, unit="ps")
            getattr(self.dut, name).value = value

    def now_ps(self):
        return int(get_sim_time("ps"))


def events_last_rise(events):
    rises = [time for time, name, value in events if name == "div_clk" and value == 1]
    return max(rises) if rises else None
