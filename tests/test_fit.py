# Fit bench deck handling and measurements on made-up waveforms
import math

import numpy as np
import pytest

from bench_module import load

bench = load("fit")
FREQUENCY = 4e9
TIME = np.arange(0, 20e-9 + 0.5e-12, 1e-12)


def tank(amplitude=0.8, growth=0.0, current=2.5e-3):
    """Differential, single-ended and tap current of a tank swinging about 0.9 V."""
    swing = amplitude * (1 + growth * np.clip(TIME - 10e-9, 0, None) / 10e-9)
    phase = 2 * math.pi * FREQUENCY * TIME
    node = 0.9 + swing * np.cos(phase)
    ripple = 0.4e-3 * np.cos(2 * phase)
    return TIME, 2 * swing * np.cos(phase), node, -2 * current + ripple


def test_deck_sets_every_parameter():
    print("fit deck with the five point parameters set")
    values = {"width": 68, "fingers": 23, "inductance": 1.4e-9, "resistance": 3.51858, "capacitance": 0.849e-12}
    text = bench.deck_with(bench.DECK.read_text(), values)
    for line in (".param width=68", ".param fingers=23", ".param inductance=1.4e-09",
                 ".param resistance=3.51858", ".param capacitance=8.49e-13"):
        assert line in text.splitlines()
    assert "{vosc}" in text and ".include header.spice" in text


def test_deck_without_a_parameter_fails():
    print("fit deck asked for a parameter it does not have")
    with pytest.raises(ValueError):
        bench.deck_with(bench.DECK.read_text(), {"width": 48, "length": 0.15})
    with pytest.raises(ValueError):
        bench.deck_with(".param width=1\n.param width=2\n", {"width": 48})


def test_header_parameter(tmp_path):
    print("tap level from a corner header")
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.8\n.param vosc=0.9\n")
    assert bench.header_parameter(header, "vosc") == pytest.approx(0.9)
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.header_parameter(header, "vosc")


def test_measure_steady_tank():
    print("4 GHz tank, 0.8 V first harmonic, 2.5 mA a device")
    # the tap carries both devices, -5 mA, and its 8 GHz ripple averages out over whole periods
    measured = bench.measure(*tank())
    assert measured["frequency"] == pytest.approx(4e9, rel=1e-6)
    assert measured["amplitude"] == pytest.approx(0.8, rel=1e-4)
    assert measured["current"] == pytest.approx(2.5e-3, rel=1e-4)


def test_measure_rejects_a_growing_swing():
    print("swing growing 5% over the window")
    # the first half averages 1.0125 times the start against 1.025 for the whole window, 1.2% apart
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.measure(*tank(growth=0.05))


def test_measure_rejects_a_short_run():
    print("run that stopped at 15 ns")
    short = TIME <= 15e-9
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.measure(*(values[short] for values in tank()))


def test_measure_rejects_reversed_current():
    print("tap current flowing back into the supply")
    time, difference, node, current = tank()
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.measure(time, difference, node, -current)


def test_mean_over_periods():
    print("mean over whole periods of a 1 mA level with a 4 GHz ripple")
    signal = 1e-3 + 0.5e-3 * np.sin(2 * math.pi * FREQUENCY * TIME)
    assert bench.mean_over_periods(TIME, signal, 10e-9, 0.25e-9) == pytest.approx(1e-3, rel=1e-6)
