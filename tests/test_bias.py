"""Measurements of the bias testbench on signals with known answers."""
import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("bias_bench", ROOT / "benches" / "bias.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def exponential(tau, final=67e-6, start=100.0, stop=3000.0):
    time = numpy.linspace(0.0, stop, 30001)
    values = numpy.where(time < start, 0.0, final * (1 - numpy.exp(-(time - start) / tau)))
    return time, values


def test_settle_time_of_an_exponential():
    print("bias: settling of a known exponential")
    time, values = exponential(tau=50.0)
    settle, final = bench.settle_time(time, values, start=100.0)
    assert final == pytest.approx(67e-6, rel=1e-3)
    assert settle == pytest.approx(50.0 * numpy.log(100), rel=0.01)


def test_settle_time_scales_with_tau_both_ways():
    print("bias: slow and fast exponentials")
    slow = bench.settle_time(*exponential(tau=100.0), start=100.0)[0]
    fast = bench.settle_time(*exponential(tau=50.0), start=100.0)[0]
    assert slow == pytest.approx(2 * fast, rel=0.02)
    assert bench.settle_time(*exponential(tau=50.0, start=500.0), start=500.0)[0] == pytest.approx(fast, rel=0.01)


def test_overshoot_counts_until_it_returns():
    print("bias: overshoot that decays")
    time = numpy.linspace(0.0, 3000.0, 30001)
    values = 10e-6 * (1 + 0.5 * numpy.exp(-time / 200.0))
    settle, _ = bench.settle_time(time, values, start=0.0)
    assert settle == pytest.approx(200.0 * numpy.log(50), rel=0.01)


def test_waveform_that_never_settles_fails():
    print("bias: ramp that never settles")
    time = numpy.linspace(0.0, 3000.0, 3001)
    with pytest.raises(ValueError):
        bench.settle_time(time, 1e-6 * time, start=0.0)


def test_dead_output_fails():
    print("bias: output stuck at zero")
    time = numpy.linspace(0.0, 3000.0, 3001)
    with pytest.raises(ValueError):
        bench.settle_time(time, numpy.zeros_like(time), start=0.0)


def test_garbled_input_fails():
    print("bias: garbled waveform")
    with pytest.raises(ValueError):
        bench.settle_time([0.0, 1.0], [1.0], start=0.0)
    time = numpy.linspace(0.0, 3000.0, 3001)
    values = numpy.full_like(time, 1e-5)
    values[5] = numpy.nan
    with pytest.raises(ValueError):
        bench.settle_time(time, values, start=0.0)
    with pytest.raises(bench.spice.SimulationError):
        bench.columns([[0.0, 1.0, 2.0]], 2)
