# Closed-loop measurement tests
import numpy as np
import pytest

from lacus import measure

import bench_module

PERIOD = 8e-9
STEP = 300e-12


def decay(cycles, start=STEP, ratio=0.8):
    return start * ratio ** np.arange(cycles)


def test_step_difference_known_answer():
    print("a model 30 ps above the run at one cycle gives 10% of a 300 ps step")
    measured = decay(40)
    modelled = measured.copy()
    modelled[7] += 30e-12
    assert measure.step_response_difference(measured, modelled) == pytest.approx(10.0)

    print("a model that decays at half the rate is caught")
    slow = decay(40, ratio=0.9)
    assert measure.step_response_difference(measured, slow) > 20


def test_step_difference_catches_a_swapped_sign():
    print("a model with its sign swapped differs by twice the step")
    measured = decay(40)
    assert measure.step_response_difference(measured, -measured) == pytest.approx(200.0)

    print("a negative step is judged by its size")
    assert measure.step_response_difference(-measured, -measured * 1.1) == pytest.approx(10.0)


def test_step_difference_worst_cycle_in_both_orders():
    print("the largest difference is found early or late")
    measured = decay(30)
    early = measured.copy()
    early[2] += 45e-12
    early[25] -= 15e-12
    late = measured.copy()
    late[2] += 15e-12
    late[25] -= 45e-12
    assert measure.step_response_difference(measured, early) == pytest.approx(15.0)
    assert measure.step_response_difference(measured, late) == pytest.approx(15.0)


def test_step_difference_given_step():
    print("a given step is used in place of the first error")
    measured = decay(10)
    modelled = measured + 6e-12
    assert measure.step_response_difference(measured, modelled, step=600e-12) == pytest.approx(1.0)


def test_step_difference_bad_inputs_must_raise():
    print("unequal lengths, NaN, one cycle and a zero step")
    with pytest.raises(measure.MeasurementError):
        measure.step_response_difference(decay(10), decay(9))
    with pytest.raises(measure.MeasurementError):
        measure.step_response_difference(decay(10), np.append(decay(9), np.nan))
    with pytest.raises(measure.MeasurementError):
        measure.step_response_difference([STEP], [STEP])
    with pytest.raises(measure.MeasurementError):
        measure.step_response_difference(np.zeros(10), decay(10))
    with pytest.raises(measure.MeasurementError):
        measure.step_response_difference([], [])


def tank_and_divider(ratio, periods=12, frequency=4e9, skip=None):
    fast = np.arange(ratio * periods + 5) / frequency + 3e-12
    if skip is not None:
        fast = np.delete(fast, skip)
    slow = fast[1::ratio][:periods + 1] - 1e-12
    return fast, slow


def test_cycles_per_period_counts_32():
    print("a clean divide-by-32 gives 32")
    fast, slow = tank_and_divider(32)
    assert measure.cycles_per_period(fast, slow, 32) == 32

    print("a divide-by-16 is not mistaken for 32")
    fast, slow = tank_and_divider(16)
    assert measure.cycles_per_period(fast, slow, 32) == 16


def test_cycles_per_period_reports_the_odd_period_in_both_orders():
    print("one period with a missing tank edge, early or late")
    fast = np.arange(32 * 12 + 5) / 4e9 + 3e-12
    slow = fast[1::32][:13] - 1e-12
    early = np.delete(fast, 40)
    late = np.delete(fast, 32 * 9 + 3)
    assert measure.cycles_per_period(early, slow, 32) == 31
    assert measure.cycles_per_period(late, slow, 32) == 31

    print("an extra edge gives 33")
    extra = np.sort(np.append(fast, fast[100] + 1e-13))
    assert measure.cycles_per_period(extra, slow, 32) == 33


def test_cycles_per_period_bad_inputs_must_raise():
    print("too few periods, edges not covering them, and a garbled edge list")
    fast, slow = tank_and_divider(32)
    with pytest.raises(measure.MeasurementError):
        measure.cycles_per_period(fast, slow[:10], 32)
    with pytest.raises(measure.MeasurementError):
        measure.cycles_per_period(fast[:200], slow, 32)
    with pytest.raises(measure.MeasurementError):
        measure.cycles_per_period(fast[::-1], slow, 32)
    with pytest.raises(measure.MeasurementError):
        measure.cycles_per_period(np.append(fast, np.nan), slow, 32)


def test_correction_sign_lagging_divider():
    print("div lags: both controls fall and the error shrinks")
    errors = decay(10)
    assert measure.correction_sign(errors, -0.05, -0.004) == 1

    print("controls rising while div lags is the wrong sign")
    assert measure.correction_sign(errors, 0.05, 0.004) == 0
    assert measure.correction_sign(errors, -0.05, 0.004) == 0
    assert measure.correction_sign(errors, 0.05, -0.004) == 0


def test_correction_sign_leading_divider():
    print("div leads: both controls rise and the error shrinks")
    errors = -decay(10)
    assert measure.correction_sign(errors, 0.05, 0.004) == 1
    assert measure.correction_sign(errors, -0.05, -0.004) == 0

    print("an error that grows fails even with the right controls")
    growing = -decay(10, ratio=1.1)
    assert measure.correction_sign(growing, 0.05, 0.004) == 0


def test_correction_sign_bad_inputs_must_raise():
    print("no error at the start, NaN and a single cycle")
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign(np.zeros(10), -0.05, -0.004)
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign(decay(10), np.nan, -0.004)
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign([STEP], -0.05, -0.004)
    with pytest.raises(measure.MeasurementError):
        measure.correction_sign(np.append(decay(9), np.inf), -0.05, -0.004)


def bench():
    import importlib.util
    import pathlib

    path = pathlib.Path(__file__).resolve().parent.parent / "benches" / "loop.py"
    spec = importlib.util.spec_from_file_location("loop_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_control_word_of_the_settling_run():
    print("band 3, trim 9, both overrides and skip_cal give 0x066E")
    loop = bench()
    assert loop.control_word(3, 9) == 0x066E

    print("band and trim land in their own fields")
    assert loop.control_word(7, 0) == 0x043E
    assert loop.control_word(0, 15) == 0x07E2

    print("a code too wide for its field must raise")
    with pytest.raises(ValueError):
        loop.control_word(8, 9)
    with pytest.raises(ValueError):
        loop.control_word(3, 16)


def test_divider_phase_places_the_first_edge():
    print("phase of the divider model for a first edge at 1 ns and at 7 ns")
    loop = bench()
    assert loop.divided_phase(1e-9, PERIOD) == pytest.approx(0.875)
    assert loop.divided_phase(7e-9, PERIOD) == pytest.approx(0.125)

    print("an edge before time zero wraps into the period")
    assert loop.divided_phase(-0.05e-9, PERIOD) == pytest.approx(0.05 / 8)


def varactor_record(capacitance, step=20e-3, leak=-0.1e-6, stop=18e-9, frequency=4.03e9):
    time = np.arange(0, stop, 2e-12)
    tank = np.sin(2 * np.pi * frequency * time)
    level = 1.1 - step / 2 + step * np.clip((time - 10e-9) / 20e-12, 0, 1)
    ripple = np.sin(4 * np.pi * frequency * time + 0.3)
    charge = capacitance * level + 70e-15 * ripple + leak * time
    return time, tank, level + 0.1 * ripple, np.gradient(charge, time)


BEFORE = (7.8e-9, 10e-9)
AFTER = (11.8e-9, 14e-9)


def test_cycle_capacitance_known_answer():
    loop = bench()
    for capacitance in (0.54e-12, 0.27e-12):
        print(f"a {capacitance * 1e12:.2f} pF node under ripple and leakage")
        record = varactor_record(capacitance)
        found = loop.cycle_capacitance(*record, 20e-3, BEFORE, AFTER)
        assert found == pytest.approx(capacitance, rel=0.01)

    print("a falling step gives the same capacitance")
    record = varactor_record(0.54e-12, step=-20e-3)
    assert loop.cycle_capacitance(*record, -20e-3, BEFORE, AFTER) == pytest.approx(0.54e-12, rel=0.01)


def test_cycle_capacitance_catches_a_swapped_sign_or_step():
    loop = bench()
    time, tank, volts, into = varactor_record(0.54e-12)
    print("current of the wrong sign")
    with pytest.raises(measure.MeasurementError):
        loop.cycle_capacitance(time, tank, volts, -into, 20e-3, BEFORE, AFTER)

    print("a node that moved half the commanded step")
    with pytest.raises(measure.MeasurementError):
        loop.cycle_capacitance(time, tank, volts, into, 40e-3, BEFORE, AFTER)

    print("a node still settling in its window")
    settling = into - 4e-15 / 1e-9 * np.exp(-np.clip(time - BEFORE[0], 0, None) / 1e-9) * (time > BEFORE[0])
    with pytest.raises(measure.MeasurementError):
        loop.cycle_capacitance(time, tank, volts, settling, 20e-3, BEFORE, AFTER)


def test_cycle_capacitance_bad_records_must_raise():
    loop = bench()
    print("a record cut short, one with a NaN, and one with no tank")
    time, tank, volts, into = varactor_record(0.54e-12, stop=13e-9)
    with pytest.raises(measure.MeasurementError):
        loop.cycle_capacitance(time, tank, volts, into, 20e-3, BEFORE, AFTER)
    time, tank, volts, into = varactor_record(0.54e-12)
    into[5000] = np.nan
    with pytest.raises(measure.MeasurementError):
        loop.cycle_capacitance(time, tank, volts, into, 20e-3, BEFORE, AFTER)
    with pytest.raises(measure.MeasurementError):
        loop.cycle_capacitance(time, np.zeros_like(time) - 1, volts, np.gradient(volts, time), 20e-3, BEFORE, AFTER)


def test_varactor_record_missing_or_garbled_must_raise(tmp_path):
    loop = bench()
    print("no record, a record of four columns and one with text in it")
    with pytest.raises(FileNotFoundError):
        loop.read_varactor_record(tmp_path / "varactor.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(f"{index}e-12 1 2 3" for index in range(200)) + "\n")
    with pytest.raises(measure.MeasurementError):
        loop.read_varactor_record(garbled)
    garbled.write_text("\n".join(f"{index}e-12 1 2 3 4 x" for index in range(200)) + "\n")
    with pytest.raises(ValueError):
        loop.read_varactor_record(garbled)


def fitted_oscillator(loop):
    points = [{"vcm": 1.1, "vp": 1.1, "vi": vi, "tank_hz": hz} for vi, hz in ((0.8, 4.1e9), (1.1, 4.0e9),
                                                                              (1.4, 3.92e9))]
    forced = {"vcm": 1.1, "vp": 1.3, "vi": 1.1, "tank_hz": 3.94e9}
    return loop.Fit(points, forced)


def test_fitted_oscillator_carries_both_varactor_loads():
    loop = bench()
    fit = fitted_oscillator(loop)
    print("a fit with no measured load must not be written")
    with pytest.raises(loop.spice.SimulationError):
        fit.text("tt")

    print("both capacitors sit inside the subcircuit with their values and source")
    fit.loads = {"vp": 0.541e-12, "vi": 0.453e-12}
    fit.load_point = (3, 1.1, 1.05)
    text = fit.text("tt")
    body = text.split(".subckt osc_fit")[1].split(".ends osc_fit")[0]
    lines = {line.split()[0]: line.split() for line in body.splitlines() if line.strip()}
    assert lines["Cvp"][1:3] == ["vp", "vss"] and float(lines["Cvp"][3]) == pytest.approx(0.541e-12)
    assert lines["Cvi"][1:3] == ["vi", "vss"] and float(lines["Cvi"][3]) == pytest.approx(0.453e-12)
    assert "tt" in " ".join(lines["Cvp"][4:]) and "band 3" in " ".join(lines["Cvi"][4:])


def wrapper_order(direction):
    """Signal names of the settling run's logic wrapper in the order of its sense or drive vector."""
    import pathlib
    import re

    text = (pathlib.Path(__file__).resolve().parent.parent / "benches" / "loop_logic.sv").read_text()
    width = int(re.search(rf"logic \[(\d+):0\]\s+{direction}", text).group(1)) + 1
    if direction == "sense":
        names = re.search(r"assign \{([^}]*)\} = sense;", text, re.DOTALL).group(1)
    else:
        names = re.search(r"assign drive = \{([^}]*)\};", text, re.DOTALL).group(1)
    return width, [name.strip() for name in names.split(",")]


def test_settling_logic_senses_the_window_monitor():
    loop = bench()
    lines = loop.hybrid_lines(0.5, 0.9, "logic.vvp")

    print("viwin sits on the deck's vi and drives vi_low and vi_high")
    window = [line.split() for line in lines if line.startswith("Xwin ")]
    assert len(window) == 1 and window[0][-1] == "viwin"
    nets = dict(zip(loop.ports("viwin"), window[0][1:-1]))
    assert (nets["vi"], nets["vi_low"], nets["vi_high"]) == ("vi", "vi_low", "vi_high")

    print("the sensed nodes match the wrapper's sense vector, the comparators last and in order")
    width, order = wrapper_order("sense")
    sense = next(line for line in lines if line.startswith("Asense "))
    sensed = sense[sense.index("[") + 1:sense.index("]")].split()
    assert len(sensed) == width == len(order)
    assert dict(zip(order, sensed))["vi_low"] == "vi_low"
    assert dict(zip(order, sensed))["vi_high"] == "vi_high"

    print("the driven outputs match the wrapper's drive vector, with no end presets")
    width, order = wrapper_order("drive")
    bits = {"band": 3, "trim_p": 4, "trim_i": 4}
    assert sum(bits.get(name, 1) for name in order) == width == len(loop.LOGIC_OUTPUTS)
    assert "preset_lo" not in loop.LOGIC_OUTPUTS and "preset_hi" not in loop.LOGIC_OUTPUTS


def test_whole_loop_loads_the_window_outputs():
    loop = bench()
    lines = loop.whole_lines(False)
    top = lines[0].split()
    nets = dict(zip(loop.ports("lacus"), top[1:-1]))
    print("the top level's window outputs are brought out and loaded like the logic's other inputs")
    assert (nets["vi_low"], nets["vi_high"]) == ("vi_low", "vi_high")
    assert any(line.split()[1:3] == ["vi_low", "0"] for line in lines[1:])
    assert any(line.split()[1:3] == ["vi_high", "0"] for line in lines[1:])
    assert "viwin" in loop.BLOCKS and "viwin" in loop.MODES["hybrid"]["blocks"]


def test_watch_runs_on_when_the_error_leaves_the_limit_again(monkeypatch):
    print("a loop that settles, leaves the limit on its undershoot and settles again stops after the second")
    loop = bench_module.load("loop")
    pattern = [False, True, False, True, True, True]
    monkeypatch.setattr(loop, "settled_now", lambda vectors, *args: pattern[int(vectors["time"][-1])])
    watch = loop.LockWatch(1.8, 0.0, confirm=1)
    monkeypatch.setattr(watch, "stuck", lambda vectors: False)
    stops = [watch({"time": np.array([float(check)])}) for check in range(5)]
    assert stops == [False, False, False, False, True]
    assert watch.reached == 3.0


def test_a_short_steady_spell_outside_the_limit_is_not_taken_for_a_stuck_loop(monkeypatch):
    print("two steady checks at -50 ps while the loop tracks a drift leave the run going")
    loop = bench_module.load("loop")
    means = [-50e-12, -50e-12, -45e-12, -30e-12, -18e-12]
    monkeypatch.setattr(loop, "settled_now", lambda vectors, *args, **kwargs: True)
    monkeypatch.setattr(loop, "lock_state",
                        lambda vectors, vdd: (None, None, np.full(10, means[int(vectors["time"][-1])])))
    watch = loop.LockWatch(1.8, 0.0, confirm=1)
    assert not any(watch.stuck({"time": np.array([float(check)])}) for check in range(len(means)))

    print("a steady -50 ps over five checks is a stuck loop")
    watch = loop.LockWatch(1.8, 0.0, confirm=1)
    means[:] = [-50e-12] * 5
    stops = [watch.stuck({"time": np.array([float(check)])}) for check in range(5)]
    assert stops == [False, False, False, False, True]
