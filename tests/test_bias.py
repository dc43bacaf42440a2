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


def test_absolute_band_for_voltages():
    print("bias: settling within 5 mV of a 1.2 V level")
    time = numpy.linspace(0.0, 2000.0, 20001)
    values = 1.2 - 0.5 * numpy.exp(-time / 100.0)
    settle, final = bench.settle_time(time, values, start=0.0, absolute=5e-3)
    assert final == pytest.approx(1.2, abs=1e-4)
    assert settle == pytest.approx(100.0 * numpy.log(100), rel=0.01)
    relative = bench.settle_time(time, values, start=0.0)[0]
    assert relative == pytest.approx(100.0 * numpy.log(0.5 / 0.012), rel=0.01)


def test_spread_of_three_temperatures():
    print("bias: spread over -40, 27 and 125 C")
    assert bench.spread_pct({-40: 60.0, 27: 66.0, 125: 63.0}) == pytest.approx(100 * 6 / 66)
    assert bench.spread_pct({-40: 66.0, 27: 60.0, 125: 63.0}) == pytest.approx(100 * 6 / 60)
    assert bench.spread_pct({-40: 70.0, 27: 66.0, 125: 60.0}) == pytest.approx(100 * 10 / 66)
    assert bench.spread_pct({-40: 60.0, 27: 66.0, 125: 70.0}) == pytest.approx(100 * 10 / 66)


def test_spread_with_a_missing_or_dead_current_fails():
    print("bias: spread with a missing temperature or no current")
    with pytest.raises(ValueError):
        bench.spread_pct({-40: 60.0, 27: 66.0})
    with pytest.raises(ValueError):
        bench.spread_pct({-40: 60.0, 27: 0.0, 125: 63.0})
    with pytest.raises(ValueError):
        bench.spread_pct({-40: 60.0, 27: 66.0, 125: float("nan")})


def startup_wave(delays, stop=2000.0):
    """Waveforms of the start-up deck: each output settles with the time constant given for it."""
    time = numpy.linspace(0.0, stop, 20001)
    wave = {}
    for copy in bench.STARTUP_COPIES:
        for name, (signal, absolute) in bench.STARTUP_SIGNALS.items():
            tau = delays.get(f"{copy}.{name}", 20.0)
            final = 1.2 if absolute else 67e-6
            rise = 1 - numpy.exp(-numpy.clip(time - bench.ENABLE_NS, 0.0, None) / tau)
            wave[signal.format(copy=copy)] = numpy.where(time < bench.ENABLE_NS, 0.0, final * rise)
    return time, wave


def test_startup_picks_the_slowest_output():
    print("bias: start-up times of every output")
    time, wave = startup_wave({"power.vp": 200.0, "enable.ibias_p": 50.0})
    times = bench.startup_times(time, wave)
    assert times["power.vp"] == pytest.approx(200.0 * numpy.log(1.2 / 5e-3), rel=0.01)
    assert times["enable.ibias_p"] == pytest.approx(50.0 * numpy.log(100), rel=0.01)
    assert max(times, key=times.get) == "power.vp"
    time, wave = startup_wave({"power.vp": 50.0, "enable.ibias_p": 200.0})
    times = bench.startup_times(time, wave)
    assert max(times, key=times.get) == "enable.ibias_p"


def test_startup_of_a_short_or_incomplete_run_fails():
    print("bias: start-up run cut short or missing a signal")
    time, wave = startup_wave({}, stop=1500.0)
    with pytest.raises(ValueError):
        bench.startup_times(time, wave)
    time, wave = startup_wave({})
    del wave["v(vi_power)"]
    with pytest.raises(KeyError):
        bench.startup_times(time, wave)
