# Window monitor bench measurements on known waveforms
import pathlib

import numpy as np
import pytest

import bench_module
from lacus import blocks

bench = bench_module.load("viwin")
CASES = pathlib.Path(__file__).resolve().parent / "cases"
TIME = np.arange(0, 1520e-9, 1e-9)
START = 20e-9


def approach(begin, final, tau, start=START):
    """Exponential from begin to final after start."""
    after = np.clip(TIME - start, 0, None)
    return final + (begin - final) * np.exp(-after / tau)


def test_settle_time_of_an_exponential():
    print("settle time of a 100 ns exponential from 0.3 V to 5 mV")
    found = bench.settle_time(TIME, approach(-0.3, 0.0, 100e-9), START)
    assert found == pytest.approx(100e-9 * np.log(0.3 / 5e-3), abs=1.5e-9)


def test_settle_time_scales_with_tau_and_ignores_sign():
    print("settle time of a twice slower step from above")
    found = bench.settle_time(TIME, approach(0.3, 0.0, 200e-9), START)
    assert found == pytest.approx(200e-9 * np.log(0.3 / 5e-3), abs=1.5e-9)


def test_settle_time_counts_a_final_offset():
    print("a step that ends 3 mV off the tap settles later than one that ends on it")
    on = bench.settle_time(TIME, approach(-0.3, 0.0, 100e-9), START)
    off = bench.settle_time(TIME, approach(-0.3, -3e-3, 100e-9), START)
    assert off == pytest.approx(100e-9 * np.log(0.297 / 2e-3), abs=1.5e-9)
    assert off > on


def test_settle_time_counts_from_the_preset_edge():
    print("the same step read from a later edge is shorter by the difference")
    error = approach(-0.3, 0.0, 100e-9, start=100e-9)
    early = bench.settle_time(TIME, error, 20e-9)
    late = bench.settle_time(TIME, error, 100e-9)
    assert early - late == pytest.approx(80e-9, abs=1.5e-9)


def test_settle_time_fails_when_never_settled_or_garbled():
    print("a step that never arrives, a garbled one and one with no record after the edge fail")
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME, approach(-0.3, 0.0, 2e-6), START)
    garbled = approach(-0.3, 0.0, 100e-9)
    garbled[500] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME, garbled, START)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME, approach(-0.3, 0.0, 100e-9), 2e-6)
    with pytest.raises(bench.MeasurementError):
        bench.settle_time(TIME[:-1], approach(-0.3, 0.0, 100e-9), START)


def test_settle_figures_pick_the_slower_trip_in_both_orders():
    print("the slower of two unequal steps and the larger final error, whichever trip has them")
    fast = approach(-0.3, -1e-3, 100e-9)
    slow = approach(0.2, 2e-3, 200e-9)
    first = bench.settle_figures(TIME, fast, slow, START)
    second = bench.settle_figures(TIME, slow, fast, START)
    assert first["settle_bottom_ns"] < first["settle_top_ns"] == first["settle_ns"]
    assert second["settle_top_ns"] < second["settle_bottom_ns"] == second["settle_ns"]
    assert first["settle_ns"] == pytest.approx(second["settle_ns"])
    assert first["settle_ns"] == pytest.approx(1e9 * 200e-9 * np.log(0.198 / 3e-3), abs=1.5)
    assert first["preset_error_mv"] == second["preset_error_mv"] == pytest.approx(1e3 * slow[-1])
    assert 2.0 < first["preset_error_mv"] < 2.2
    print("a record whose traces differ in length fails")
    with pytest.raises(bench.MeasurementError):
        bench.settle_figures(TIME, fast, slow[:-1], START)


def test_rest_outputs_return_each_highest_level():
    print("the highest level of each output, unequal and in both orders")
    low = np.array([0.0, 0.02, 0.0, 0.0])
    high = np.array([0.0, 0.0, 0.05, 0.01])
    assert bench.rest_outputs(low, high, 1.8) == pytest.approx((0.02, 0.05))
    assert bench.rest_outputs(high, low, 1.8) == pytest.approx((0.05, 0.02))
    print("an output held at the top rail is at a rail too")
    assert bench.rest_outputs(low, np.full(4, 1.79), 1.8) == pytest.approx((0.02, 1.79))


def test_rest_outputs_fail_off_both_rails_or_garbled():
    print("a floating output between the rails fails, in either output")
    quiet = np.zeros(4)
    floating = np.array([0.0, 0.9, 0.0, 0.0])
    with pytest.raises(bench.MeasurementError, match="vi_low"):
        bench.rest_outputs(floating, quiet, 1.8)
    with pytest.raises(bench.MeasurementError, match="vi_high"):
        bench.rest_outputs(quiet, floating, 1.8)
    with pytest.raises(bench.MeasurementError):
        bench.rest_outputs(quiet, np.array([0.0, np.nan, 0.0, 0.0]), 1.8)
    with pytest.raises(bench.MeasurementError):
        bench.rest_outputs(quiet, quiet[:3], 1.8)


def test_range_error_is_the_largest_error_inside_the_span():
    print("largest |level - tap| between 1.05 and 1.30 V, of either sign, outside points ignored")
    tap = np.linspace(0.9, 1.4, 51)
    error = np.zeros_like(tap)
    error[tap < 1.0] = 0.05
    error[np.isclose(tap, 1.10)] = 2e-3
    error[np.isclose(tap, 1.25)] = -3e-3
    assert bench.range_error(tap, tap + error) == pytest.approx(3e-3)
    assert bench.range_error(tap, tap - error) == pytest.approx(3e-3)


def test_range_error_fails_short_of_the_span_or_garbled():
    print("a sweep that stops short of 1.30 V or holds a NaN fails")
    tap = np.linspace(0.9, 1.25, 36)
    with pytest.raises(bench.MeasurementError):
        bench.range_error(tap, tap)
    tap = np.linspace(0.9, 1.4, 51)
    level = tap.copy()
    level[20] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.range_error(tap, level)


def test_spread_of_known_samples():
    print("mean, sigma, lowest and highest of four samples")
    found = bench.spread([1.0, 1.2, 0.9, 1.1])
    assert found["mean"] == pytest.approx(1.05)
    assert found["sigma"] == pytest.approx(np.std([1.0, 1.2, 0.9, 1.1], ddof=1))
    assert (found["min"], found["max"]) == (0.9, 1.2)


def test_spread_fails_on_one_sample_or_a_nan():
    print("one sample or a NaN among them fails")
    with pytest.raises(bench.MeasurementError):
        bench.spread([1.0])
    with pytest.raises(bench.MeasurementError):
        bench.spread([1.0, float("nan"), 1.1])


def test_level_figures_from_the_echoes():
    print("buffer error is the level less the tap, and the ratio is taken from vcm to vdd")
    found = {"supply": 1.8, "vcm": 1.0, "search_tap": 1.1, "vi_search": 1.098, "supply_active": 30e-6}
    figures = bench.level_figures(found)
    assert figures["buffer_error_mv"] == pytest.approx(-2.0)
    assert figures["search_ratio"] == pytest.approx(0.098 / 0.8)
    assert figures["supply_ua"] == pytest.approx(30.0)
    print("a missing echo fails")
    del found["search_tap"]
    with pytest.raises(bench.MeasurementError):
        bench.level_figures(found)


def test_rest_record_of_the_deck():
    print("the rest record of a tt run holds both outputs at vss over the vi sweep")
    _, (low, high, vpre, supply) = bench.columns(CASES / "viwin_rest_tt.txt", 4)
    low_level, high_level = bench.rest_outputs(low, high, 1.8)
    assert low_level < 0.01 and high_level < 0.01
    assert np.max(np.abs(vpre)) < 0.01
    assert 0 < np.max(np.abs(supply)) < 5e-6
    print("a record that lost a column fails")
    with pytest.raises(bench.MeasurementError):
        bench.columns(CASES / "viwin_rest_short.txt", 4)


def test_deck_writes_the_ramp_and_starts_from_the_exit_taps():
    print("the deck echoes the level, writes the ramp and starts the settling copies at their exit taps")
    text = blocks.deck_text("viwin", "header.spice", "cells.spice")
    for name in ("supply", "vcm", "search_tap", "vi_search", "supply_active"):
        assert f'echo "{name} = ' in text
    assert "wrdata viwin_ramp.txt v(vi) v(vi_low) v(vi_high)" in text
    assert "meas tran" not in text
    assert "let bottom_tap = v(xwin_bottom.low_exit)" in text
    assert "let top_tap = v(xwin_top.top_exit)" in text
    assert ".ic v(vi_bottom)={vbottom_start} v(vi_top)={vtop_start}" in text
    print("the bench gives the deck its ramp and preset edge")
    values = {"tpreset": bench.TPRESET, "thold": bench.HOLD, "tramp": bench.RAMP}
    assert ".param tramp=0.0001 thold=2e-06 " in blocks.deck_text("viwin", "header.spice", "cells.spice", values)
    assert "tpreset=2e-08 " in blocks.deck_text("viwin", "header.spice", "cells.spice", values)


TRIPS = {"vi_low": 0.89, "vi_low_release": 0.93, "vi_high_release": 1.41, "vi_high": 1.46}


def ramp_record(trips, supply=1.8, glitch=None):
    """vi from 0 V up to supply and back over the deck's legs, with ideal comparators at the trips."""
    hold, ramp = bench.HOLD, bench.RAMP
    time = np.arange(0, 2 * hold + 2 * ramp + 1e-9, 50e-9)
    vi = np.interp(time, [0, hold, hold + ramp, 2 * hold + ramp, 2 * hold + 2 * ramp], [0, 0, supply, supply, 0])
    rising = time <= hold + ramp
    low = np.where(rising, vi < trips["vi_low_release"], vi < trips["vi_low"]) * supply
    high = np.where(rising, vi > trips["vi_high"], vi > trips["vi_high_release"]) * supply
    if glitch is not None:
        # drop vi_low for three samples just below its exit on the way down
        index = np.nonzero(~rising & (vi < glitch))[0][:3]
        low[index] = 0.0
    return time, vi, low, high


def test_ramp_trips_of_ideal_comparators():
    print("each trip within one sample's step of the comparator's own level")
    found = bench.ramp_trips(*ramp_record(TRIPS), 1.8)
    step = 1.8 / bench.RAMP * 50e-9
    for name, value in TRIPS.items():
        assert found[name] == pytest.approx(value, abs=step)


def test_ramp_trips_take_the_last_crossing_on_a_leg():
    print("a glitch of vi_low after its first rise on the way down leaves the exit at the last rise")
    time, vi, low, high = ramp_record(TRIPS, glitch=TRIPS["vi_low"] - 0.01)
    found = bench.ramp_trips(time, vi, low, high, 1.8)
    step = 1.8 / bench.RAMP * 50e-9
    assert found["vi_low"] == pytest.approx(TRIPS["vi_low"] - 0.01 - 3 * step, abs=step)


def test_ramp_trips_fail_out_of_order_missing_or_garbled():
    print("trips swapped out of window order fail")
    swapped = dict(TRIPS, vi_low=0.95, vi_low_release=0.93)
    with pytest.raises(bench.MeasurementError):
        bench.ramp_trips(*ramp_record(swapped), 1.8)
    print("an output that never switches on its leg fails")
    time, vi, low, high = ramp_record(TRIPS)
    with pytest.raises(bench.MeasurementError):
        bench.ramp_trips(time, vi, low, np.zeros_like(high), 1.8)
    print("a record without its down leg or with a NaN fails")
    short = time < bench.HOLD + bench.RAMP
    with pytest.raises(bench.MeasurementError):
        bench.ramp_trips(time[short], vi[short], low[short], high[short], 1.8)
    low = low.copy()
    low[100] = np.nan
    with pytest.raises(bench.MeasurementError):
        bench.ramp_trips(time, vi, low, high, 1.8)


def test_seed_follows_the_cell_include():
    print("a mismatch sample fixes its seed right after the cells include, a nominal run has none")
    text = ".include header.spice\n.include cells.spice\nV1 a 0 1\n"
    lines = bench.seeded(text, "cells.spice", 7).splitlines()
    assert lines[2] == ".options seed=7"
    assert "seed" not in bench.seeded(text, "cells.spice", None)
