# Loop measurement tests
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from lacus import measure

PERIOD = 8e-9
VDD = 1.8


def square(time, delay, period=PERIOD, edge=100e-12):
    """Trapezoid clock with its first rising edge centred at delay."""
    phase = np.mod(time - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return VDD * (rise - fall)


def edges_of(delays):
    return np.array([k * PERIOD + d for k, d in enumerate(delays)])


def test_rising_edges_interpolate_at_half_supply():
    print("rising edges of a 125 MHz trapezoid")
    time = np.arange(0, 40e-9, 7e-12)
    edges = measure.rising_edges(time, square(time, 1.3e-9), VDD / 2)
    assert len(edges) == 5
    assert np.allclose(edges, 1.3e-9 + PERIOD * np.arange(5), atol=0.5e-12)


def test_rising_edges_ignore_falling_edges():
    print("falling edges are not counted")
    time = np.arange(0, 40e-9, 5e-12)
    inverted = VDD - square(time, 1.3e-9)
    edges = measure.rising_edges(time, inverted, VDD / 2)
    assert np.allclose(edges, 1.3e-9 + PERIOD / 2 + PERIOD * np.arange(5), atol=0.5e-12)


def test_phase_error_sign_positive_when_div_lags():
    print("divider 300 ps late gives +300 ps")
    time = np.arange(0, 80e-9, 5e-12)
    ref = measure.rising_edges(time, square(time, 2e-9), VDD / 2)
    div = measure.rising_edges(time, square(time, 2.3e-9), VDD / 2)
    edge_times, error = measure.phase_errors(ref, div, PERIOD)
    assert np.allclose(error, 300e-12, atol=1e-12)
    assert np.allclose(edge_times, ref)

    print("divider 300 ps early gives -300 ps")
    edge_times, error = measure.phase_errors(div, ref, PERIOD)
    assert np.allclose(error, -300e-12, atol=1e-12)


def test_phase_error_tracks_each_cycle():
    print("a decaying error is followed cycle by cycle")
    delays = [300e-12 * 0.5 ** k for k in range(12)]
    ref = edges_of([0] * 12) + 1e-9
    div = ref + np.array(delays)
    _, error = measure.phase_errors(ref, div, PERIOD)
    assert np.allclose(error, delays, atol=1e-15)


def test_phase_error_skips_unpaired_edges_at_ends_only():
    print("a divider that starts late drops the early reference edges")
    ref = edges_of([0] * 10) + 1e-9
    div = ref[3:] + 50e-12
    edge_times, error = measure.phase_errors(ref, div, PERIOD)
    assert len(error) == 7
    assert edge_times[0] == ref[3]

    print("a missing divider edge in the middle must raise")
    gapped = np.delete(ref + 50e-12, 5)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors(ref, gapped, PERIOD)


def test_lock_error_picks_largest_of_last_ten_in_both_orders():
    print("largest magnitude of the last ten, either sign and position")
    base = [500e-12, 400e-12] + [5e-12] * 10
    early = list(base)
    early[2] = -33e-12
    early[-1] = 21e-12
    late = list(base)
    late[2] = 21e-12
    late[-1] = -33e-12
    assert measure.lock_error(early) == pytest.approx(33e-12)
    assert measure.lock_error(late) == pytest.approx(33e-12)

    print("cycles older than the last ten are ignored")
    assert measure.lock_error([900e-12] + [1e-12] * 10) == pytest.approx(1e-12)


def test_settled_flag_and_limit():
    print("settled at 39 ps, not at 41 ps")
    assert measure.settled([39e-12] * 10)
    assert not measure.settled([39e-12] * 9 + [41e-12])
    assert not measure.settled([-41e-12] + [39e-12] * 9)


def test_settle_time_is_first_edge_that_stays_inside():
    print("settle time after the last excursion")
    times = np.arange(20) * PERIOD
    errors = np.array([300, 150, 60, 30, 45, 20, 10, 5, 2, 1, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0]) * 1e-12
    assert measure.settle_time(times, errors) == pytest.approx(times[5])

    print("an error outside at the last edge gives no settle time")
    errors[-1] = 50e-12
    assert measure.settle_time(times, errors) is None


def test_average_power_of_known_currents():
    print("two rails, constant plus ripple, averaged over whole cycles")
    time = np.sort(np.concatenate((np.linspace(0, 80e-9, 4001), [33.3e-9])))
    ripple = 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    supplies = [(1.8, 5e-3 + ripple), (0.9, 2e-3 + 0 * time)]
    start, stop = measure.whole_cycles(np.arange(11) * PERIOD, 4e-9, 76e-9)
    assert (start, stop) == (pytest.approx(8e-9), pytest.approx(72e-9))
    power = measure.average_power(time, supplies, start, stop)
    assert power == pytest.approx(1.8 * 5e-3 + 0.9 * 2e-3, rel=1e-4)


def test_power_window_outside_record_must_raise():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, [(1.8, np.ones(11))], 0, 20e-9)
    with pytest.raises(measure.MeasurementError):
        measure.average_power(time, [], 0, 5e-9)


def test_garbled_waveforms_must_raise():
    print("mismatched lengths, NaN, time running backwards, too few cycles")
    with pytest.raises(measure.MeasurementError):
        measure.rising_edges([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.rising_edges([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.rising_edges([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([], [1e-9], PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([1e-9, 9e-9], [], PERIOD)
    with pytest.raises(measure.MeasurementError):
        measure.lock_error([1e-12] * 9)
    with pytest.raises(measure.MeasurementError):
        measure.phase_errors([1e-9], [1e-9], 0)


def test_raw_file_round_trip(tmp_path):
    print("binary raw file with two vectors")
    time = np.linspace(0, 1e-9, 5)
    ref = np.array([0, 0.4, 0.9, 1.4, 1.8])
    path = tmp_path / "probe.raw"
    header = (
        "Title: probe\nDate: none\nPlotname: Transient Analysis\nFlags: real\n"
        "No. Variables: 2\nNo. Points: 5\nVariables:\n\t0\ttime\ttime\n\t1\tv(ref)\tvoltage\nBinary:\n"
    )
    path.write_bytes(header.encode() + np.column_stack((time, ref)).astype("<f8").tobytes())
    vectors = measure.read_raw(path)
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(ref)"], ref)

    print("a truncated raw file must raise")
    path.write_bytes(path.read_bytes()[:-12])
    with pytest.raises(measure.MeasurementError):
        measure.read_raw(path)


def test_behavioural_divider_period_from_ngspice(tmp_path):
    print("phase model at 4.0 GHz and 4.15 GHz gives 8.000 ns and 7.711 ns")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    models = pathlib.Path(measure.__file__).resolve().parent.parent / "cells" / "behavioural"
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    periods = []
    for vi in (0.9, -0.1):
        deck = "\n".join([
            "* phase model check", ".param vdd=1.8", f".include {models}/osc_fit.spice",
            f".include {models}/osc_div.spice", "Vdd vdd 0 {vdd}", "Vvp vp 0 0.9", f"Vvi vi 0 {vi}",
            "Xosc vp vi 0 0 vdd div vdd 0 osc_div", "Cload div 0 5f", ".option method=trap",
            ".control", "set filetype=binary", "save v(div)", "tran 10p 60n 0 10p", "write probe.raw v(div)",
            ".endc", ".end", ""])
        (tmp_path / "probe.sp").write_text(deck)
        subprocess.run(["ngspice", "-b", "probe.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
        vectors = measure.read_raw(tmp_path / "probe.raw")
        edges = measure.rising_edges(vectors["time"], vectors["v(div)"], VDD / 2)
        periods.append(float(np.mean(np.diff(edges[1:]))))
    assert periods[0] == pytest.approx(32 / 4.0e9, rel=1e-4)
    assert periods[1] == pytest.approx(32 / 4.15e9, rel=1e-4)
