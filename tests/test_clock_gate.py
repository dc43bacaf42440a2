"""Measurements of the clock gate testbench on signals with known answers."""
import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("clock_gate_bench", ROOT / "benches" / "clock_gate.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

NS = 1e-9
SUPPLY = 1.8


def square(time, period, high, start=0.0):
    """Rail-to-rail clock that is high for the given time after each start of a period."""
    phase = numpy.mod(time - start, period)
    return numpy.where((time >= start) & (phase < high), SUPPLY, 0.0)


def gated_clock(time, windows, period=1 * NS, high=0.5 * NS):
    """A clock passed only inside the given (open, close) windows."""
    value = numpy.zeros_like(time)
    clock = square(time, period, high)
    for opened, closed in windows:
        inside = (time >= opened) & (time < closed)
        value[inside] = clock[inside]
    return value


def test_pulses_of_a_known_clock():
    print("clock gate: pulse widths of a 30% duty clock")
    time = numpy.arange(0.0, 20 * NS, 1e-12)
    high, low = bench.pulses(time, square(time, 1 * NS, 0.3 * NS, start=0.2 * NS), SUPPLY / 2)
    assert high.min() == pytest.approx(0.3 * NS, abs=2e-12)
    assert low.min() == pytest.approx(0.7 * NS, abs=2e-12)
    assert high.size == pytest.approx(20, abs=1)


def test_cut_pulses_are_counted_against_the_clock():
    print("clock gate: a clipped high pulse and a clipped low pulse")
    clock_high = numpy.full(10, 0.5 * NS)
    clock_low = numpy.full(10, 0.5 * NS)
    assert bench.cut_pulses(numpy.full(5, 0.5 * NS), numpy.full(5, 0.5 * NS), clock_high, clock_low) == 0
    assert bench.cut_pulses(numpy.array([0.5, 0.2]) * NS, numpy.full(5, 0.5 * NS), clock_high, clock_low) == 1
    assert bench.cut_pulses(numpy.full(5, 0.5 * NS), numpy.array([0.2, 0.5, 0.1]) * NS, clock_high, clock_low) == 2
    with pytest.raises(bench.MeasurementError):
        bench.cut_pulses(numpy.full(5, 0.5 * NS), numpy.full(5, 0.5 * NS), numpy.array([]), clock_low)


def test_runts_in_both_directions():
    print("clock gate: runts from each rail")
    clean = numpy.array([0, 0.5, 1.8, 1.8, 0.2, 0, 0])
    assert bench.runts(clean, SUPPLY) == 0
    rising_runt = numpy.array([0, 0.5, 0.9, 0.4, 0.0, 0.0])
    assert bench.runts(rising_runt, SUPPLY) == 1
    falling_runt = numpy.array([1.8, 1.8, 1.2, 1.7, 1.8])
    assert bench.runts(falling_runt, SUPPLY) == 1
    assert bench.runts(numpy.concatenate([rising_runt, clean, falling_runt]), SUPPLY) == 2


def test_latencies_of_a_two_cycle_gate():
    print("clock gate: edges two cycles after each gate edge")
    edges = numpy.arange(0.0, 100.0) * NS
    gate_falls = numpy.array([10.3, 40.3]) * NS
    gate_rises = numpy.array([20.3, 50.3]) * NS
    passed = edges[((edges > 12.0 * NS) & (edges < 22.5 * NS)) | ((edges > 42.0 * NS) & (edges < 52.5 * NS))]
    first, last, counts = bench.latencies(gate_falls, gate_rises, passed, 1 * NS)
    assert first == pytest.approx([2.7, 2.7])
    assert last == pytest.approx([1.7, 1.7])
    assert counts == pytest.approx([0.0, 0.0])


def test_latencies_keep_early_and_late_windows_apart():
    print("clock gate: unequal latencies in both orders")
    edges = numpy.arange(0.0, 100.0) * NS
    gate_falls = numpy.array([10.3, 40.3]) * NS
    gate_rises = numpy.array([20.3, 50.3]) * NS
    passed = edges[((edges > 10.5 * NS) & (edges < 22.5 * NS)) | ((edges > 41.5 * NS) & (edges < 51.5 * NS))]
    first, last, _ = bench.latencies(gate_falls, gate_rises, passed, 1 * NS)
    assert (first.min(), first.max()) == pytest.approx((0.7, 1.7))
    assert (last.min(), last.max()) == pytest.approx((0.7, 1.7))
    passed = edges[((edges > 11.5 * NS) & (edges < 21.5 * NS)) | ((edges > 40.5 * NS) & (edges < 52.5 * NS))]
    first, last, _ = bench.latencies(gate_falls, gate_rises, passed, 1 * NS)
    assert (first.min(), first.max()) == pytest.approx((0.7, 1.7))
    assert (last.min(), last.max()) == pytest.approx((0.7, 1.7))


def test_window_with_no_gated_edge_fails():
    print("clock gate: a window that passes nothing")
    with pytest.raises(bench.MeasurementError):
        bench.latencies([10 * NS], [20 * NS], [5 * NS, 30 * NS][:1], 1 * NS)
    with pytest.raises(bench.MeasurementError):
        bench.latencies([10 * NS], [], [12 * NS], 1 * NS)


def test_whole_table_of_a_clean_gate():
    print("clock gate: figures of a synthetic clean run")
    time = numpy.arange(0.0, 690 * NS, 5e-12)
    clock = square(time, 1 * NS, 0.5 * NS)
    falls = 10 * NS + 2 * numpy.arange(17) * 20.0625 * NS
    rises = falls + 20.0625 * NS
    gate = numpy.ones_like(time) * SUPPLY
    for fall, rise in zip(falls, rises):
        gate[(time >= fall) & (time < rise)] = 0.0
    windows = [(numpy.ceil(fall / NS + 2) * NS - 1e-12, numpy.ceil(rise / NS + 2) * NS - 1e-12)
               for fall, rise in zip(falls, rises)]
    gated = gated_clock(time, windows)
    result = bench.measure_table((time, clock, gate, gated, square(time, 2 * NS, 1 * NS)), SUPPLY)
    assert result["cut_pulses"] == 0
    assert result["shortest_high_ns"] == pytest.approx(0.5, abs=0.01)
    assert result["shortest_low_ns"] == pytest.approx(0.5, abs=0.01)
    assert 1.99 <= result["latency_first_min_cycles"] <= result["latency_first_max_cycles"] <= 3.01
    assert result["windows"] == 17


def test_whole_table_counts_a_cut_pulse():
    print("clock gate: a window that opens in the middle of a high phase")
    time = numpy.arange(0.0, 690 * NS, 5e-12)
    clock = square(time, 1 * NS, 0.5 * NS)
    falls = 10 * NS + 2 * numpy.arange(17) * 20.0625 * NS
    rises = falls + 20.0625 * NS
    gate = numpy.ones_like(time) * SUPPLY
    for fall, rise in zip(falls, rises):
        gate[(time >= fall) & (time < rise)] = 0.0
    windows = [(fall + 2 * NS, rise + 2 * NS) for fall, rise in zip(falls, rises)]
    gated = gated_clock(time, windows)
    result = bench.measure_table((time, clock, gate, gated, square(time, 2 * NS, 1 * NS)), SUPPLY)
    assert result["cut_pulses"] > 0
    assert result["shortest_high_ns"] < 0.4


def test_garbled_or_short_input_fails(tmp_path):
    print("clock gate: garbled waveform and too few gate edges")
    with pytest.raises(bench.MeasurementError):
        bench.crossings([0.0, 1.0], [0.0], 0.9, True)
    time = numpy.arange(0.0, 50 * NS, 5e-12)
    value = square(time, 1 * NS, 0.5 * NS)
    value[100] = numpy.nan
    with pytest.raises(bench.MeasurementError):
        bench.crossings(time, value, 0.9, True)
    clock = square(time, 1 * NS, 0.5 * NS)
    gate = numpy.where(time < 20 * NS, SUPPLY, 0.0)
    with pytest.raises(bench.MeasurementError):
        bench.measure_table((time, clock, gate, clock, clock), SUPPLY)
    with pytest.raises(bench.spice.SimulationError):
        path = tmp_path / "clock_gate.txt"
        path.write_text("0 1 0 2\n")
        bench.read_table(path)
