"""Cases of the lacus_ctrl bench, each closed around lacus.model."""
import dataclasses
import os
import pathlib
import sys

import cocotb
from cocotb.triggers import Timer

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from lacus.model import (  # noqa: E402
    Blocks, Controller, Loop, calibrate, constants, frequency, kp, read_trim_table)
from lacus.model_blocks import nominal_blocks  # noqa: E402
from logic_bench import PERIOD_PS, Bench, model_view, record  # noqa: E402

CONSTS = constants()
TARGET_HZ = 4.0e9
LOCK_PERIODS = 2500
RESET_VALUES = dict(bias_en=0, preset_i=1, pfd_en=0, force_up=0, force_dn=0, gate=1, div_rstb=0, band=0,
                    trim_p=CONSTS["TRIM_MID"], trim_i=CONSTS["TRIM_MID"], lock=0, cal_fail=0, reg_rdata=0)
# Periods from the first sample outside the window to the edge that acts on it
WINDOW_DELAY = CONSTS["WINDOW_BAD"] + 2


def corner_blocks(corner):
    """Blocks measured at a corner, or the model's synthetic set when LOGIC_BLOCKS says so."""
    if os.environ.get("LOGIC_BLOCKS") == "synthetic":
        return nominal_blocks(corner=f"synthetic {corner}")
    return Blocks.load(ROOT / "tests" / "cases" / f"blocks_{corner}.json")


def scaled(blocks, factor):
    """The same oscillator with every frequency scaled."""
    return dataclasses.replace(blocks, f_vp=[[f * factor for f in row] for row in blocks.f_vp],
                               f_vi=[[f * factor for f in row] for row in blocks.f_vi])


def band_frequency(blocks, band, vi=None):
    return frequency(blocks, band, blocks.vcm, blocks.search_level if vi is None else vi)


def edges_for(hz, window):
    return hz / 4 * window * PERIOD_PS * 1e-12


async def start(dut, case, blocks, seed=1):
    """Power up, release reset and close the model's loop around the RTL."""
    print(f"case {case}: {blocks.corner} blocks, seed {seed}", flush=True)
    bench = Bench(dut, case)
    await bench.power_up()
    await bench.release()
    bench.attach(Loop(blocks, rng_seed=seed), Controller(table=bench.thresholds()))
    return bench


def locked(controls):
    return controls["lock"] == 1


def left_search(controls):
    return controls["state"] in ("GAIN_UP", "CLOSE", "FAIL")


async def lock_case(dut, corner):
    bench = await start(dut, f"lock_{corner}", corner_blocks(corner))
    await bench.run(LOCK_PERIODS, stop=locked)
    await bench.run(20)
    bench.check_controller()
    last = bench.trace[-1]
    bench.check("lock asserted", last["lock"] == 1, f"state {last['state']}")
    bench.check("cal_fail clear", last["cal_fail"] == 0)
    bench.check("window bit clear", last["window"] == 0)
    expected = ["START", "SEARCH", "GAIN_UP", "GAIN_DOWN", "CLOSE", "TRACK"]
    sequence = [state for state in bench.states() if state != "NEAREST"]
    bench.check("state sequence", sequence == expected, " ".join(bench.states()))
    lock_period = next((k for k, c in enumerate(bench.trace) if c["lock"]), None)
    if lock_period is not None:
        print(f"  lock_{corner}: band {last['band']}, trim {last['trim_p']}, "
              f"lock at {lock_period * PERIOD_PS * 1e-6:.2f} us", flush=True)
    return bench


@cocotb.test()
async def lock_tt(dut):
    """Normal calibration and lock with the typical corner's blocks."""
    await lock_case(dut, "tt")


@cocotb.test()
async def lock_ss(dut):
    """Normal calibration and lock with the slow corner's blocks."""
    await lock_case(dut, "ss")


@cocotb.test()
async def lock_ff(dut):
    """Normal calibration and lock with the fast corner's blocks."""
    await lock_case(dut, "ff")


def window_exit(bench, side, acted, since=0):
    """Check that the comparator on side alone tripped and stayed, WINDOW_DELAY periods before the period
    acted, the other staying quiet while the loop was closed from period since."""
    other = "vi_high" if side == "vi_low" else "vi_low"
    first = acted - WINDOW_DELAY
    held = first >= 0 and all(getattr(sample, side) for sample in bench.samples[first:acted - 2])
    fresh = first >= 1 and not getattr(bench.samples[first - 1], side)
    bench.check(f"{side} tripped WINDOW_BAD + 2 periods before the exit", held and fresh,
                f"exit in period {acted}, {side} from period "
                f"{next((k for k in range(acted - 3, -1, -1) if not getattr(bench.samples[k], side)), -1) + 1}")
    closed = [k for k, controls in enumerate(bench.trace[:acted]) if k >= since and controls["state"] == "TRACK"]
    quiet = not any(getattr(bench.samples[k], other) for k in closed)
    bench.check(f"{other} quiet while the loop was closed", quiet)


async def fail_case(dut, case, factor, band, side):
    """The search ends in an end band, the loop closes there, and vi leaves the window toward the target,
    where no band is left to step to."""
    blocks = scaled(corner_blocks("tt"), factor)
    bench = await start(dut, case, blocks)
    await bench.run(LOCK_PERIODS, stop=lambda controls: controls["state"] == "FAIL")
    await bench.run(40)
    bench.check_controller()
    last = bench.trace[-1]
    bench.check("cal_fail set", last["cal_fail"] == 1, f"state {last['state']}")
    bench.check("band at its end", last["band"] == band, f"band {last['band']}")
    sequence = [state for state in bench.states() if state != "NEAREST"]
    expected = ["START", "SEARCH", "GAIN_UP", "GAIN_DOWN", "CLOSE", "TRACK", "FAIL"]
    bench.check("FAIL from TRACK with no end-band count", sequence == expected, " ".join(bench.states()))
    bench.check("lock never asserted", not any(c["lock"] for c in bench.trace))
    opened = last["pfd_en"] == 0 and last["preset_i"] == 1 and last["gate"] == 1 and last["div_rstb"] == 0
    bench.check("loop left open with vi preset", opened, f"pfd_en {last['pfd_en']}, preset_i {last['preset_i']}")
    bench.check("window bit clear", last["window"] == 0)
    failed = next((k for k, c in enumerate(bench.trace) if c["state"] == "FAIL"), None)
    if failed is not None:
        window_exit(bench, side, failed)
    return bench


@cocotb.test()
async def fail_too_slow(dut):
    """Every band below the target even with vi at the bottom of the window: cal_fail from the monitor."""
    blocks = corner_blocks("tt")
    await fail_case(dut, "fail_too_slow", 0.97 * TARGET_HZ / band_frequency(blocks, 0, blocks.vi_low), 0, "vi_low")


@cocotb.test()
async def fail_too_fast(dut):
    """Every band above the target even with vi at the top of the window: cal_fail from the monitor."""
    blocks = corner_blocks("tt")
    await fail_case(dut, "fail_too_fast", 1.03 * TARGET_HZ / band_frequency(blocks, 7, blocks.vi_high), 7,
                    "vi_high")


def short_window(blocks, band, low_side, high_side, share=0.45):
    """Blocks scaled so that the target lies share of a band step below band at the search level,
    with the window's ends low_side below and high_side above the search level."""
    above, below = band_frequency(blocks, band), band_frequency(blocks, band + 1)
    factor = TARGET_HZ / (above - share * (above - below))
    level = blocks.search_level
    return dataclasses.replace(scaled(blocks, factor), vi_low=level - low_side, vi_low_release=level - low_side + 0.03,
                               vi_high=level + high_side, vi_high_release=level + high_side - 0.01)


async def step_case(dut, case, blocks, stop):
    bench = await start(dut, case, blocks)
    await bench.run(LOCK_PERIODS, stop=stop)
    await bench.run(40)
    bench.check_controller()
    return bench


@cocotb.test()
async def middle_band_step(dut):
    """Band 3 kept by the search cannot fall to the target before vi passes a top trip 30 mV above the
    search level; the exit steps to band 4, which closes again and locks with vi below the search level."""
    blocks = short_window(corner_blocks("tt"), 3, 0.314, 0.03)
    bench = await step_case(dut, "middle_band_step", blocks, locked)
    last = bench.trace[-1]
    sequence = [state for state in bench.states() if state != "NEAREST"]
    expected = ["START", "SEARCH", "GAIN_UP", "GAIN_DOWN", "CLOSE", "TRACK", "CLOSE", "TRACK"]
    bench.check("one step from TRACK back to CLOSE", sequence == expected, " ".join(bench.states()))
    searched = next((c["band"] for c in bench.trace if c["state"] == "GAIN_UP"), None)
    bench.check("search kept band 3", searched == 3, f"band {searched}")
    bench.check("stepped to band 4", last["band"] == 4, f"band {last['band']}")
    bench.check("lock asserted", last["lock"] == 1, f"state {last['state']}")
    bench.check("cal_fail clear", last["cal_fail"] == 0)
    bench.check("window bit clear", last["window"] == 0)
    stepped = next((k for k, c in enumerate(bench.trace) if k and c["state"] == "CLOSE"
                    and bench.trace[k - 1]["state"] == "TRACK"), None)
    if stepped is not None:
        window_exit(bench, "vi_high", stepped)
    inside = not any(sample.vi_low or sample.vi_high for sample in bench.samples[-20:])
    bench.check("vi inside the window in lock", inside, f"vi {bench.samples[-1].vi:.3f} V")


@cocotb.test()
async def middle_band_second_exit(dut):
    """A window 30 mV either side of the search level: band 3 exits at the top, band 4 after the step
    exits at the bottom, and the second exit sets cal_fail and opens the loop in band 4."""
    blocks = short_window(corner_blocks("tt"), 3, 0.03, 0.03)
    bench = await step_case(dut, "middle_band_second_exit", blocks, lambda controls: controls["state"] == "FAIL")
    last = bench.trace[-1]
    sequence = [state for state in bench.states() if state != "NEAREST"]
    expected = ["START", "SEARCH", "GAIN_UP", "GAIN_DOWN", "CLOSE", "TRACK", "CLOSE", "TRACK", "FAIL"]
    bench.check("one step, then FAIL", sequence == expected, " ".join(bench.states()))
    bench.check("cal_fail set in band 4", last["cal_fail"] == 1 and last["band"] == 4,
                f"cal_fail {last['cal_fail']}, band {last['band']}")
    bench.check("lock never asserted", not any(c["lock"] for c in bench.trace))
    opened = last["pfd_en"] == 0 and last["preset_i"] == 1 and last["gate"] == 1 and last["div_rstb"] == 0
    bench.check("loop left open with vi preset", opened, f"pfd_en {last['pfd_en']}, preset_i {last['preset_i']}")
    failed = next((k for k, c in enumerate(bench.trace) if c["state"] == "FAIL"), None)
    stepped = next((k for k, c in enumerate(bench.trace) if k and c["state"] == "CLOSE"
                    and bench.trace[k - 1]["state"] == "TRACK"), None)
    if failed is not None and stepped is not None:
        window_exit(bench, "vi_low", failed, since=stepped + WINDOW_DELAY)


@cocotb.test()
async def restart_after_fail(dut):
    """A restart written in FAIL clears cal_fail and runs calibration again from START."""
    blocks = corner_blocks("tt")
    factor = 1.03 * TARGET_HZ / band_frequency(blocks, 7, blocks.vi_high)
    bench = await start(dut, "restart_after_fail", scaled(blocks, factor))
    await bench.run(LOCK_PERIODS, stop=lambda controls: controls["state"] == "FAIL")
    await bench.run(5)
    failed_at = bench.cycle

    # Write restart and follow the controller through its own restart
    bench.write(0, 1)
    bench.restart_period = bench.cycle + 2
    await bench.run(LOCK_PERIODS, stop=lambda controls: bench.cycle > failed_at + 2 and controls["state"] == "FAIL")
    await bench.run(5)
    bench.check_controller()
    after = bench.trace[failed_at:]
    bench.check("START after the restart", after[2]["state"] == "START", after[2]["state"])
    bench.check("cal_fail cleared by the restart", after[2]["cal_fail"] == 0)
    bench.check("FAIL again", after[-1]["state"] == "FAIL" and after[-1]["cal_fail"] == 1, after[-1]["state"])


async def end_band_case(dut, case, band, factor):
    bench = await start(dut, case, scaled(corner_blocks("tt"), factor))
    await bench.run(LOCK_PERIODS, stop=locked)
    await bench.run(20)
    bench.check_controller()
    last = bench.trace[-1]
    sequence = [state for state in bench.states() if state != "NEAREST"]
    expected = ["START", "SEARCH", "GAIN_UP", "GAIN_DOWN", "CLOSE", "TRACK"]
    bench.check("closed in the end band with no end-band count", sequence == expected, " ".join(bench.states()))
    bench.check("cal_fail clear", last["cal_fail"] == 0)
    bench.check("band at its end", last["band"] == band, f"band {last['band']}")
    bench.check("lock asserted", last["lock"] == 1, f"state {last['state']}")
    bench.check("window bit clear", last["window"] == 0)
    inside = not any(sample.vi_low or sample.vi_high for sample in bench.samples[-20:])
    bench.check("vi inside the window in lock", inside, f"vi {bench.samples[-1].vi:.3f} V")


@cocotb.test()
async def vi_top_end_band_7(dut):
    """Band 7 still fast at vcm, reaching the target with vi between vcm and the window's top.

    The target is placed midway between band 7 at vcm and at vi_high.
    """
    blocks = corner_blocks("tt")
    middle = (band_frequency(blocks, 7) + band_frequency(blocks, 7, blocks.vi_high)) / 2
    await end_band_case(dut, "vi_top_end_band_7", 7, TARGET_HZ / middle)


@cocotb.test()
async def vi_bottom_end_band_0(dut):
    """Band 0 slow at vcm, reaching the target with vi between vcm and the window's bottom.

    The target is placed midway between band 0 at vcm and at vi_low.
    """
    blocks = corner_blocks("tt")
    middle = (band_frequency(blocks, 0) + band_frequency(blocks, 0, blocks.vi_low)) / 2
    await end_band_case(dut, "vi_bottom_end_band_0", 0, TARGET_HZ / middle)


async def boundary_case(dut, case, factor, seeds):
    for seed in seeds:
        bench = await start(dut, f"{case}_seed{seed}", scaled(corner_blocks("tt"), factor), seed)
        await bench.run(600, stop=left_search)
        bench.check_controller()
        counts = " ".join(f"{read['band']}:{read['edges']}" for read in bench.reads)
        bench.check("band chosen", bench.trace[-1]["state"] == "GAIN_UP", f"band {bench.trace[-1]['band']}, counts {counts}")


@cocotb.test()
async def boundary_threshold(dut):
    """Band 3 counts within one edge of TARGET_EDGES, so quantisation decides whether its bit stays."""
    blocks = corner_blocks("tt")
    goal = CONSTS["TARGET_EDGES"] * 4 / (CONSTS["SEARCH_WINDOW"] * PERIOD_PS * 1e-12)
    await boundary_case(dut, "boundary_threshold", goal * (1 - 0.4 / 512) / band_frequency(blocks, 3), (1, 2, 3))


@cocotb.test()
async def boundary_nearer(dut):
    """Bands 3 and 4 equally far from the target, so the nearer-band rule sees a tie within one count."""
    blocks = corner_blocks("tt")
    middle = (band_frequency(blocks, 3) + band_frequency(blocks, 4)) / 2
    await boundary_case(dut, "boundary_nearer", TARGET_HZ / middle, (1, 2, 3))


@cocotb.test()
async def tspc_phases(dut):
    """First band counts ending at each of the eight TSPC states, decoded as 8 n_div - (4 div + 2 q1 + q0).

    Each oscillator gives 512 + offset edges a window on average. A count can still land one
    edge higher in some phases, so an offset whose state did not show is run again with
    another seed, up to three times.
    """
    blocks = corner_blocks("tt")
    window = CONSTS["SEARCH_WINDOW"]
    seen = set()
    for offset in range(8):
        goal = (CONSTS["TARGET_EDGES"] + offset) * 4 / (window * PERIOD_PS * 1e-12)
        wanted = -(CONSTS["TARGET_EDGES"] + offset) % 8
        for attempt in range(3):
            seed = 8 * attempt + offset
            bench = await start(dut, f"tspc_phases_{offset}", scaled(blocks, goal / band_frequency(blocks, 4)), seed)
            await bench.run(CONSTS["STARTUP_CYCLES"] + 80, stop=lambda controls: len(bench.reads) > 0)
            bench.check_controller()
            if not bench.reads:
                bench.check("first count read", False)
                break
            read = bench.reads[0]
            window_samples = bench.samples[-(window + CONSTS["COUNT_DRAIN"] + 1):]
            divided = sum(len(sample.div_edges) for sample in window_samples)
            last = window_samples[-1]
            decoded = 8 * divided - (4 * last.div + 2 * last.q1 + last.q0)
            expected = edges_for(band_frequency(bench.loop.blocks, 4), window)
            seen.add(read["bits"])
            bench.check("count decoded from the model's edges and bits", read["edges"] == decoded,
                        f"RTL {read['edges']}, model {decoded}, bits {read['bits']:03b}")
            bench.check("count within one edge of the oscillator", abs(read["edges"] - expected) <= 1,
                        f"RTL {read['edges']}, oscillator {expected:.2f}")
            if read["bits"] == wanted:
                break
    record("tspc_phases", "all eight TSPC states read", len(seen) == 8, f"states {sorted(seen)}")


@cocotb.test()
async def trim_extremes(dut):
    """Proportional gain scaled until the trim reaches codes 0 and 15.

    The gain scale puts the model's count difference 1.5 times above T[1] or 0.6 times T[15].
    """
    blocks = corner_blocks("tt")
    table = read_trim_table()
    difference = calibrate(blocks, TARGET_HZ, table=table)["count_difference"]
    for factor, code in ((1.5 * table[1] / difference, 0), (0.6 * table[15] / difference, 15)):
        steeper = dataclasses.replace(blocks, tune_vp=[blocks.vcm + (v - blocks.vcm) / factor for v in blocks.tune_vp])
        bench = await start(dut, f"trim_extremes_{code}", steeper)
        await bench.run(LOCK_PERIODS, stop=lambda controls: controls["state"] == "CLOSE")
        bench.check_controller()
        bench.check(f"trim code {code}", bench.trace[-1]["trim_p"] == code, f"trim {bench.trace[-1]['trim_p']}")


async def disturb_in_lock(dut, case, disturb, periods=600):
    """Lock at tt, then disturb the loop and follow it through the controller."""
    bench = await start(dut, case, corner_blocks("tt"))
    await bench.run(LOCK_PERIODS, stop=locked)
    bench.check("lock asserted before the disturbance", bench.trace[-1]["lock"] == 1)
    disturbed_at = bench.cycle
    bench.disturb = disturb
    await bench.run(periods)
    bench.check_controller()
    after = bench.trace[disturbed_at:]
    dropped = next((k for k, c in enumerate(after) if not c["lock"]), None)
    return bench, after, dropped


def step_divider(edges):
    """Shift the TSPC chain by whole 1 GHz edges once: positive moves div edges early."""
    done = []

    def disturb(bench, controls):
        if not done:
            bench.loop.count_state = (bench.loop.count_state - edges) % 8
            done.append(bench.cycle)
    return disturb


@cocotb.test()
async def divider_early(dut):
    """The divider jumps 1 ns early in lock: lock drops and calibration restarts at SEARCH."""
    bench, after, dropped = await disturb_in_lock(dut, "divider_early", step_divider(1), 400)
    bench.check("lock dropped", dropped is not None, f"after {dropped} periods")
    restarted = dropped is not None and after[dropped]["state"] == "SEARCH"
    bench.check("calibration restarted at SEARCH", restarted)


@cocotb.test()
async def phase_step_2ns(dut):
    """A 2 ns phase step after lock (divider late), followed to recalibration and lock."""
    bench, after, dropped = await disturb_in_lock(dut, "phase_step_2ns", step_divider(-2), LOCK_PERIODS)
    bench.check("lock dropped", dropped is not None, f"after {dropped} periods")
    bench.check("lock again", after[-1]["lock"] == 1, f"state {after[-1]['state']}")


def hold_vi(level_name):
    def disturb(bench, controls):
        if not controls["preset_i"]:
            bench.loop.vi = getattr(bench.loop.blocks, level_name)
    return disturb


def static_error(bench, level_name):
    """Phase error the proportional path alone needs to hold the target with vi at a level."""
    blocks, controls = bench.loop.blocks, bench.trace[-1]
    vi = getattr(blocks, level_name)
    offset = band_frequency(blocks, controls["band"], vi) - TARGET_HZ
    gain = kp(blocks, controls["band"], blocks.vcm, vi) * blocks.ip_up[controls["trim_p"]] * blocks.rp
    return abs(offset) / gain * PERIOD_PS * 1e-12


async def vi_held_case(dut, level_name):
    """Hold vi at one end of its range in lock.

    Lock must drop when the proportional path alone would need a static phase error above
    0.5 ns, twice what the samplers flag. Below that the lock output need only agree with
    the controller.
    """
    case = f"vi_held_{level_name.split('_')[1]}"
    bench, after, dropped = await disturb_in_lock(dut, case, hold_vi(level_name), 400)
    error = static_error(bench, level_name)
    print(f"  {case}: static phase error needed {error * 1e9:.2f} ns, lock dropped after {dropped} periods",
          flush=True)
    if error > 0.5e-9:
        bench.check("lock dropped", dropped is not None, f"after {dropped} periods")


@cocotb.test()
async def vi_held_low(dut):
    """vi held at the bottom of its range in lock: the loop slips, lock drops and calibration restarts."""
    await vi_held_case(dut, "vi_low")


@cocotb.test()
async def vi_held_high(dut):
    """vi held at the top of its range in lock: the loop slips, lock drops and calibration restarts."""
    await vi_held_case(dut, "vi_high")


def push_vi(level):
    """Hold vi at level from the next period until the loop leaves TRACK, then let it go for good."""
    active = [True]

    def disturb(bench, controls):
        if active[0] and controls["state"] == "TRACK":
            bench.loop.vi = level
        else:
            active[0] = False
    return disturb


async def window_after_lock(dut, case, side):
    """Lock at tt, then push vi 30 mV beyond one end of the window and follow the loop to lock again.

    The exit must come from the monitor WINDOW_BAD + 2 periods after the comparator trips, set the
    window bit, drop lock and start SEARCH on one edge. The bit stays through the new calibration
    and a restart clears it.
    """
    blocks = corner_blocks("tt")
    bench = await start(dut, case, blocks)
    await bench.run(LOCK_PERIODS, stop=locked)
    await bench.run(20)
    bench.check("lock asserted before the push", bench.trace[-1]["lock"] == 1)
    bench.check("window bit clear in lock", bench.trace[-1]["window"] == 0)
    pushed_at = bench.cycle
    bench.disturb = push_vi(blocks.vi_low - 0.03 if side == "vi_low" else blocks.vi_high + 0.03)
    await bench.run(LOCK_PERIODS, stop=lambda controls: bench.cycle > pushed_at + 20 and locked(controls))
    await bench.run(10)

    # Read STATUS, then restart
    bench.read_back.clear()
    bench.read(1)
    await bench.run(3)
    status = dict(bench.read_back).get(1)
    bench.write(0, 1)
    bench.restart_period = bench.cycle + 2
    await bench.run(6)
    bench.check_controller()

    after = bench.trace[pushed_at:]
    dropped = next((k for k, c in enumerate(after) if not c["lock"]), None)
    print(f"  {case}: lock dropped {dropped} periods after the push, vi "
          f"{bench.samples[pushed_at - 1].vi:.3f} V before it", flush=True)
    bench.check("lock dropped WINDOW_BAD + 2 periods after the push", dropped == WINDOW_DELAY,
                f"after {dropped} periods")
    if dropped is None:
        return bench
    window_exit(bench, side, pushed_at + dropped)
    exit_controls = after[dropped]
    state, window, failed = (exit_controls[name] for name in ("state", "window", "cal_fail"))
    bench.check("SEARCH with the window bit set on the edge that drops lock",
                state == "SEARCH" and window == 1 and failed == 0, f"state {state}, window {window}, cal_fail {failed}")
    bench.check("window bit clear before the exit", not any(c["window"] for c in after[:dropped]))
    relocked = next((k for k in range(dropped, len(after)) if after[k]["lock"]), None)
    bench.check("lock again after the new calibration", relocked is not None)
    if relocked is not None:
        held = all(c["window"] for c in after[dropped:relocked + 1])
        bench.check("window bit held through the new calibration", held)
    bench.check("STATUS bit 13 set", status is not None and status >> 13 & 1 == 1 and status & 1 == 1,
                f"STATUS {status:#06x}" if status is not None else "no read")
    last = bench.trace[-1]
    bench.check("restart clears the window bit", last["state"] == "START" and last["window"] == 0,
                f"state {last['state']}, window {last['window']}")
    return bench


@cocotb.test()
async def window_low_after_lock(dut):
    """vi pushed below the window in lock: window bit, lock dropped, calibration again."""
    await window_after_lock(dut, "window_low_after_lock", "vi_low")


@cocotb.test()
async def window_high_after_lock(dut):
    """vi pushed above the window in lock: window bit, lock dropped, calibration again."""
    await window_after_lock(dut, "window_high_after_lock", "vi_high")


async def override_case(dut, case, band, side):
    """Band override on a band the loop cannot pull to the target inside the window.

    With no count to give the target's side, an exit at either end before lock sets cal_fail.
    The controller is compared from the end of START, because the RTL shows the override band
    from the write on while the controller shows it from its first count.
    """
    blocks = corner_blocks("tt")
    print(f"case {case}: band {band} forced, {band_frequency(blocks, band) / 1e9:.3f} GHz at vcm", flush=True)
    bench = Bench(dut, case)
    await bench.power_up()
    await bench.release()
    bench.attach(Loop(blocks, rng_seed=1), Controller(table=bench.thresholds(), band_override=band))
    bench.write(0, 1 << 1 | band << 2)
    await bench.run(LOCK_PERIODS, stop=lambda controls: controls["state"] == "FAIL")
    await bench.run(10)
    begun = next((k for k, c in enumerate(bench.trace) if c["state"] != "START"), len(bench.trace))
    bench.check_controller(start=begun)
    last = bench.trace[-1]
    expected = ["START", "GAIN_UP", "GAIN_DOWN", "CLOSE", "TRACK", "FAIL"]
    bench.check("FAIL from TRACK with no search", bench.states() == expected, " ".join(bench.states()))
    bench.check("cal_fail set in the forced band", last["cal_fail"] == 1 and last["band"] == band,
                f"cal_fail {last['cal_fail']}, band {last['band']}")
    bench.check("loop left open with vi preset", last["pfd_en"] == 0 and last["preset_i"] == 1)
    failed = next((k for k, c in enumerate(bench.trace) if c["state"] == "FAIL"), None)
    if failed is not None:
        window_exit(bench, side, failed)


@cocotb.test()
async def window_override(dut):
    """Band override three bands fast of the nearest, then three bands slow: cal_fail at the top, then at the bottom."""
    blocks = corner_blocks("tt")
    nearest = min(range(8), key=lambda k: abs(band_frequency(blocks, k) - TARGET_HZ))
    await override_case(dut, "window_override_fast", max(nearest - 3, 0), "vi_high")
    await override_case(dut, "window_override_slow", min(nearest + 3, 7), "vi_low")


@cocotb.test()
async def held_off_60mhz(dut):
    """The oscillator held 60 MHz above the target once the loop closes: lock stays low."""
    blocks = corner_blocks("tt")
    bench = await start(dut, "held_off_60mhz", blocks)
    await bench.run(LOCK_PERIODS, stop=lambda controls: controls["state"] == "CLOSE")
    band = bench.trace[-1]["band"]
    offset = scaled(blocks, (TARGET_HZ + 60e6) / band_frequency(blocks, band))

    def disturb(bench, controls):
        bench.loop.blocks = offset
        bench.loop.vp = bench.loop.vi = offset.vcm
    bench.disturb = disturb
    await bench.run(400)
    bench.check_controller()
    bench.check("lock stayed low", not any(c["lock"] for c in bench.trace))
    bench.check("loop still tracking", bench.trace[-1]["state"] == "TRACK", bench.trace[-1]["state"])


@cocotb.test()
async def reset_in_search(dut):
    """rst_n asserted in the middle of a band count: every output returns to its reset value at once."""
    blocks = corner_blocks("tt")
    bench = await start(dut, "reset_in_search", blocks)
    await bench.run(CONSTS["STARTUP_CYCLES"] + 40)
    bench.check("counting when reset", bench.trace[-1]["state"] == "SEARCH", bench.trace[-1]["state"])
    await Timer(PERIOD_PS // 3, unit="ps")
    dut.rst_n.value = 0
    await Timer(10, unit="ps")
    wrong = [name for name, value in RESET_VALUES.items() if int(getattr(dut, name).value) != value]
    bench.check("outputs at reset values", not wrong, ", ".join(wrong))
    await Timer(2 * PERIOD_PS, unit="ps")

    # Recalibrate from the new reset
    again = Bench(dut, "reset_in_search")
    again.clock = bench.clock
    await again.release()
    again.div_level = int(dut.div_clk.value)
    again.attach(Loop(blocks, rng_seed=5), Controller(table=again.thresholds()))
    await again.run(LOCK_PERIODS, stop=locked)
    again.check_controller()
    again.check("lock after the second reset", again.trace[-1]["lock"] == 1)


@cocotb.test()
async def registers(dut):
    """Register writes and reads, a write to STATUS, the trim table and the overrides."""
    print("case registers: bus accesses with the loop open", flush=True)
    bench = Bench(dut, "registers")
    await bench.power_up()
    await bench.release()

    # Read reset values
    for address in range(4):
        bench.read(address)
    await bench.run(6)
    reset_reads = dict(bench.read_back)
    status = bench.trace[-1]
    expected_status = (status["lock"] | status["cal_fail"] << 1 | status["band"] << 2 | status["trim_p"] << 5)
    bench.check("CONTROL resets to 0", reset_reads.get(0) == 0, reset_reads.get(0))
    bench.check("STATUS shows START, band 0 and TRIM_MID", reset_reads.get(1) == expected_status,
                f"{reset_reads.get(1)} against {expected_status}")
    bench.check("STATUS resets to 0x0120", reset_reads.get(1) == 0x0120, reset_reads.get(1))
    bench.check("TABLE_INDEX resets to 0", reset_reads.get(2) == 0, reset_reads.get(2))

    # Write STATUS, which must not change
    bench.read_back.clear()
    bench.write(1, 0xFFFF)
    bench.read(1)
    await bench.run(4)
    status_after = dict(bench.read_back).get(1)
    bench.check("write to STATUS ignored", status_after == expected_status, f"read {status_after}")

    # Write and read the trim table
    bench.read_back.clear()
    values = [(37 * k + 11) & 0xFF for k in range(16)]
    for index, value in enumerate(values):
        bench.write(2, index)
        bench.write(3, value)
    for index in range(16):
        bench.write(2, index)
        bench.read(3)
    await bench.run(70)
    table_reads = [value for address, value in bench.read_back if address == 3]
    bench.check("trim table reads back", table_reads == values, f"{table_reads}")
    bench.check("thresholds follow the writes", bench.thresholds() == values)

    # Overrides reach band and trim, restart reads back as 0
    await bench.run(CONSTS["STARTUP_CYCLES"])
    bench.check("searching before the restart", bench.trace[-1]["state"] == "SEARCH", bench.trace[-1]["state"])
    bench.read_back.clear()
    control = 1 | 1 << 1 | 5 << 2 | 1 << 5 | 12 << 6
    bench.write(0, control)
    bench.read(0)
    await bench.run(4)
    last = bench.trace[-1]
    bench.check("CONTROL reads back without restart", dict(bench.read_back).get(0) == control & ~1,
                f"read {dict(bench.read_back).get(0)}")
    bench.check("band override", last["band"] == 5, f"band {last['band']}")
    bench.check("trim override on both pumps", last["trim_p"] == 12 and last["trim_i"] == 12,
                f"trim {last['trim_p']} {last['trim_i']}")
    bench.check("restart returns to START", last["state"] == "START", last["state"])


@cocotb.test()
async def skip_cal_close(dut):
    """skip_cal with both overrides closes the loop at once from preset codes, then lock follows."""
    blocks = corner_blocks("tt")
    bench = await start(dut, "skip_cal_close", blocks)
    band = min(range(8), key=lambda k: abs(band_frequency(blocks, k) - TARGET_HZ))
    bench.write(0, 1 << 1 | band << 2 | 1 << 5 | CONSTS["TRIM_MID"] << 6 | 1 << 10)
    bench.controller = None
    await bench.run(10, stop=lambda controls: controls["state"] == "CLOSE")
    closed_at = bench.cycle - 1
    bench.check("CLOSE within three periods of the write", closed_at <= 3, f"period {closed_at}")

    # Follow with a controller whose one START period is the RTL's last
    controller = Controller(table=bench.thresholds(), band_override=band,
                            trim_override=CONSTS["TRIM_MID"], skip_cal=True)
    first = model_view(controller, controller.controls)
    second = model_view(controller, controller.step(bench.samples[closed_at - 1]))
    bench.model_trace = [None] * (closed_at - 1) + [first, second]
    bench.controller = controller
    bench.model_next = model_view(controller, controller.step(bench.samples[closed_at]))
    await bench.run(LOCK_PERIODS, stop=locked)
    bench.check_controller(start=closed_at - 1)
    bench.check("lock asserted", bench.trace[-1]["lock"] == 1)
