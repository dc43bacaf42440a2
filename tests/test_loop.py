# Closed-loop measurement tests
import numpy as np
import pytest

from lacus import measure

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
