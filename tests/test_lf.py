# Loop filter bench measurements on known waveforms
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load_bench():
    spec = importlib.util.spec_from_file_location("lf_bench", ROOT / "benches" / "lf.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
TIME = np.arange(0, 2800e-9, 0.2e-9)


def step_towards(start_level, end_level, begin, tau):
    """Exponential step from start_level to end_level at begin."""
    after = np.clip(TIME - begin, 0, None)
    return end_level + (start_level - end_level) * np.exp(-after / tau)


def sequence(vcm=1.12, start=0.45, tau=20e-9, pull=0.03, push=0.02):
    """vcm and vi as the deck's preset sequence drives them."""
    vi = step_towards(start, vcm, bench.RETURN, tau)
    centre = np.full_like(TIME, vcm)
    centre[(TIME >= bench.PULL) & (TIME < bench.PUSH)] -= pull
    centre[(TIME >= bench.PUSH) & (TIME < bench.LOAD_END)] += push
    supply = np.full_like(TIME, -170e-6)
    return TIME, centre, vi, supply


def test_settle_time_of_an_exponential():
    print("settle time of a 20 ns exponential to 5 mV")
    error = step_towards(0.8, 0.0, 100e-9, 20e-9)
    found = bench.settle_time(TIME, error, 5e-3, 100e-9, 600e-9)
    assert found == pytest.approx(20e-9 * np.log(0.8 / 5e-3), abs=0.5e-9)


def test_settle_time_scales_with_tau_and_ignores_sign():
    print("settle time of a slower, falling step")
    error = -step_towards(0.8, 0.0, 100e-9, 40e-9)
    found = bench.settle_time(TIME, error, 5e-3, 100e-9, 600e-9)
    assert found == pytest.approx(40e-9 * np.log(0.8 / 5e-3), abs=0.5e-9)


def test_settle_time_fails_when_never_settled_or_garbled():
    print("settle time of a step that never arrives and of a garbled one")
    error = step_towards(0.8, 0.0, 100e-9, 400e-9)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME, error, 5e-3, 100e-9, 600e-9)
    garbled = step_towards(0.8, 0.0, 100e-9, 20e-9)
    garbled[2000] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME, garbled, 5e-3, 100e-9, 600e-9)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME[:10], garbled[:10], 5e-3, 100e-9, 600e-9)


def test_measure_run_on_a_known_sequence():
    print("figures of a synthetic preset sequence")
    figures = bench.measure_run(*sequence())
    assert figures["vcm_v"] == pytest.approx(1.12)
    assert figures["vi_start_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["preset_settle_ns"] == pytest.approx(20 * np.log(0.67 / 5e-3), abs=0.5)
    assert figures["vcm_pull_mv"] == pytest.approx(30)
    assert figures["vcm_push_mv"] == pytest.approx(20)
    assert figures["supply_ua"] == pytest.approx(170)


def test_measure_run_settle_scales_with_the_start():
    print("preset settle from a start twice as far")
    near = bench.measure_run(*sequence(start=0.78))["preset_settle_ns"]
    far = bench.measure_run(*sequence(start=0.45))["preset_settle_ns"]
    assert far - near == pytest.approx(20 * np.log(0.67 / 0.34), abs=0.5)


def test_measure_run_keeps_the_sign_of_each_load_step():
    print("load steps in both orders of size")
    figures = bench.measure_run(*sequence(pull=0.01, push=0.04))
    assert figures["vcm_pull_mv"] == pytest.approx(10)
    assert figures["vcm_push_mv"] == pytest.approx(40)


def test_measure_run_fails_when_vi_was_not_pulled():
    print("vi left at vcm or above it before the preset")
    with pytest.raises(bench.MeasurementError):
        bench.measure_run(*sequence(start=1.0))
    with pytest.raises(bench.MeasurementError):
        bench.measure_run(*sequence(start=1.5))


def test_read_run_fails_on_missing_columns(tmp_path):
    print("wave file with too few columns")
    path = tmp_path / "lf_27.txt"
    path.write_text("0 1.1 0 0.3\n1e-9 1.1 1e-9 0.3\n")
    with pytest.raises(Exception):
        bench.read_run(path)
    with pytest.raises(Exception):
        bench.read_run(tmp_path / "missing.txt")


# Window monitor trips and levels from the filter deck
from lacus import blocks  # noqa: E402

TRIPS = {"vi_low": 0.90, "vi_low_release": 0.94, "vi_high_release": 1.42, "vi_high": 1.46}


def ramp_record(trips, supply=1.8, swap=False, stuck=None):
    """Rows of filter_window.txt for vi up from 0 V to supply and back, with ideal outputs."""
    up = np.linspace(0, supply, 901)
    vi = np.concatenate([up, up[::-1]])
    rising = np.arange(vi.size) < up.size
    low = np.where(rising, vi < trips["vi_low_release"], vi < trips["vi_low"]) * supply
    high = np.where(rising, vi > trips["vi_high"], vi > trips["vi_high_release"]) * supply
    if swap:
        low, high = high, low
    if stuck is not None:
        low[np.argmin(np.abs(vi - stuck))] = supply / 2
    time = np.arange(vi.size) * 1e-7
    return np.column_stack([time, vi, time, low, time, high])


def test_window_trips_in_order():
    print("four trips in window order, and each pair swapped")
    found = dict(TRIPS, vcm=1.1)
    assert blocks.window_trips(found) == TRIPS
    for first, second in (("vi_low", "vi_low_release"), ("vi_high_release", "vi_high"), ("vi_low", "vi_high")):
        swapped = dict(found, **{first: found[second], second: found[first]})
        with pytest.raises(blocks.MeasurementError):
            blocks.window_trips(swapped)


def test_window_trips_fail_when_missing_or_not_finite():
    print("a trip missing and a trip not finite")
    with pytest.raises(blocks.MeasurementError):
        blocks.window_trips({name: value for name, value in TRIPS.items() if name != "vi_high_release"})
    with pytest.raises(blocks.MeasurementError):
        blocks.window_trips(dict(TRIPS, vi_low=float("nan")))


def test_window_levels_of_ideal_outputs(tmp_path):
    print("ideal outputs along the ramp")
    path = tmp_path / "filter_window.txt"
    np.savetxt(path, ramp_record(TRIPS))
    blocks.check_window(path, TRIPS, 1.8)


def test_window_levels_fail_on_swapped_outputs_or_a_mid_level(tmp_path):
    print("outputs swapped, one sample at mid-supply, wrong trips and a short file")
    path = tmp_path / "filter_window.txt"
    np.savetxt(path, ramp_record(TRIPS, swap=True))
    with pytest.raises(blocks.MeasurementError):
        blocks.check_window(path, TRIPS, 1.8)
    np.savetxt(path, ramp_record(TRIPS, stuck=0.5))
    with pytest.raises(blocks.MeasurementError):
        blocks.check_window(path, TRIPS, 1.8)
    np.savetxt(path, ramp_record(TRIPS))
    with pytest.raises(blocks.MeasurementError):
        blocks.check_window(path, dict(TRIPS, vi_low=0.80), 1.8)
    np.savetxt(path, ramp_record(TRIPS)[:, :4])
    with pytest.raises(blocks.MeasurementError):
        blocks.check_window(path, TRIPS, 1.8)


def test_filter_deck_measures_every_trip_once(tmp_path):
    print("filter deck searches each trip on its own leg and writes the resolved ramp")
    text = blocks.deck_text("model_filter", "header.spice", "cells.spice", {"vct": 0.78})
    assert ".param vct=0.78 " in text
    assert "Xwin vi_free vi_low vi_high vpre vcm_free vbn vdd vdd 0 viwin" in text
    assert "Xfree vp_free vi_free vcm_free vpre ct preset_i vdd 0 lf" in text
    assert 'echo "vi_search = $&vi_search"' in text
    for measure, edge in (("search_low_exit", "v(vi_low)=$&half rise=1\n"),
                          ("search_low_release", "v(vi_low)=$&half fall=1 td=$&turn_low\n"),
                          ("search_high_exit", "v(vi_high)=$&half rise=1 td=$&turn_low\n"),
                          ("search_high_release", "v(vi_high)=$&half fall=1 td=$&turn_high\n")):
        assert text.count(f"meas tran {measure} ") == 1
        assert f"meas tran {measure} find v(vi_free) when {edge}" in text
    assert 'echo "ramp_rate = $&slow"' in text
    assert "tran $&fine_step $&t11 0 $&fine_step" in text
    assert "wrdata filter_window.txt window_vi window_low window_high" in text
