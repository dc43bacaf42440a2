"""Window trips from the filter record"""
import numpy as np
import pytest

from lacus import blocks

SUPPLY = 1.8
VCM = 1.1
TRIPS = {"vi_low": 0.90, "vi_low_release": 0.94, "vi_high_release": 1.42, "vi_high": 1.46}
SLOW = SUPPLY / 100e-6
FAST = SUPPLY / 2e-6
STEP = 5e-9
AHEAD = 20e-3
TOLERANCE = 60e-6


def ramp(turns, slow_near=tuple(TRIPS.values())):
    """vi at every STEP through the turns, slow within AHEAD of each level in slow_near."""
    values = [turns[0]]
    for end in turns[1:]:
        direction = np.sign(end - values[-1])
        while (end - values[-1]) * direction > 0:
            here = values[-1]
            rate = SLOW if any(abs(here - level) < AHEAD for level in slow_near) else FAST
            values.append(here + direction * min(rate * STEP, abs(end - here)))
    vi = np.array(values)
    return np.arange(vi.size) * STEP, vi


def ideal_outputs(vi, trips=TRIPS):
    """Outputs of two comparators with hysteresis, each starting inside the window."""
    low, high = np.zeros(vi.size), np.zeros(vi.size)
    out_low = out_high = False
    for index, value in enumerate(vi):
        out_low = value < trips["vi_low"] or (out_low and value < trips["vi_low_release"])
        out_high = value > trips["vi_high"] or (out_high and value > trips["vi_high_release"])
        low[index], high[index] = SUPPLY * out_low, SUPPLY * out_high
    return low, high


def glitch(output, edge):
    """Rise, drop and rise again (or the reverse) over 10 ns at the output's first switch of that sense."""
    above = output > SUPPLY / 2
    switch = 1 + int(np.flatnonzero(above[1:] & ~above[:-1] if edge == "rise" else above[:-1] & ~above[1:])[0])
    output = output.copy()
    output[switch - 2] = output[switch]
    output[switch - 1] = output[switch - 3]
    return output


def trips_of(time, vi, low, high):
    return blocks.record_trips(time, vi, {"low": low, "high": high}, SUPPLY, SLOW)


def test_clean_record_gives_each_trip():
    print("clean record from vcm down to 0 V, up to supply and back")
    time, vi = ramp([VCM, 0.0, SUPPLY, VCM])
    low, high = ideal_outputs(vi)
    found = trips_of(time, vi, low, high)
    assert set(found) == set(TRIPS)
    for name, value in TRIPS.items():
        assert found[name] == pytest.approx(value, abs=TOLERANCE)
    assert blocks.window_trips(found) == pytest.approx(TRIPS, abs=TOLERANCE)


def test_glitch_at_a_trip_gives_its_last_crossing():
    print("rise, drop and rise within 10 ns at the top exit, and the reverse at the bottom release")
    time, vi = ramp([VCM, 0.0, SUPPLY, VCM])
    low, high = ideal_outputs(vi)
    found = trips_of(time, vi, glitch(low, "fall"), glitch(high, "rise"))
    for name, value in TRIPS.items():
        assert found[name] == pytest.approx(value, abs=TOLERANCE)
    first_rise = np.flatnonzero(glitch(high, "rise") > SUPPLY / 2)[0]
    assert abs(vi[first_rise] - TRIPS["vi_high"]) > TOLERANCE


def test_swapped_legs_give_the_same_trips():
    print("record from vcm up to supply first, then down to 0 V and back")
    time, vi = ramp([VCM, SUPPLY, 0.0, VCM])
    low, high = ideal_outputs(vi)
    found = trips_of(time, vi, low, high)
    for name, value in TRIPS.items():
        assert found[name] == pytest.approx(value, abs=TOLERANCE)


def test_release_before_exit_or_swapped_outputs_fail():
    print("ramp from 0 V, so the bottom comparator releases first, and outputs swapped")
    time, vi = ramp([0.0, SUPPLY, 0.0])
    low, high = ideal_outputs(vi)
    with pytest.raises(blocks.MeasurementError, match="before"):
        trips_of(time, vi, low, high)
    time, vi = ramp([VCM, 0.0, SUPPLY, VCM])
    low, high = ideal_outputs(vi)
    with pytest.raises(blocks.MeasurementError):
        trips_of(time, vi, high, low)


def test_missing_crossing_fails():
    print("ramp that turns below the top exit, and one that ends before the top release")
    time, vi = ramp([VCM, 0.0, 1.44, VCM])
    low, high = ideal_outputs(vi)
    with pytest.raises(blocks.MeasurementError, match="no crossing"):
        trips_of(time, vi, low, high)
    time, vi = ramp([VCM, 0.0, SUPPLY])
    low, high = ideal_outputs(vi)
    with pytest.raises(blocks.MeasurementError, match="no crossing"):
        trips_of(time, vi, low, high)


def test_trip_on_the_fast_ramp_fails():
    print("top exit outside the slow stretches, and a record at twice the stated rate")
    slow_near = [TRIPS[name] for name in ("vi_low", "vi_low_release", "vi_high_release")]
    time, vi = ramp([VCM, 0.0, SUPPLY, VCM], slow_near)
    low, high = ideal_outputs(vi)
    with pytest.raises(blocks.MeasurementError, match="vi_high "):
        trips_of(time, vi, low, high)
    time, vi = ramp([VCM, 0.0, SUPPLY, VCM])
    low, high = ideal_outputs(vi)
    with pytest.raises(blocks.MeasurementError, match="slow rate"):
        blocks.record_trips(time, vi, {"low": low, "high": high}, SUPPLY, SLOW / 2)


def test_filter_trips_from_a_written_record(tmp_path):
    print("record written as the filter deck writes it, then garbled")
    time, vi = ramp([VCM, 0.0, SUPPLY, VCM])
    low, high = ideal_outputs(vi)
    np.savetxt(tmp_path / "filter_window.txt", np.column_stack([time, vi, time, low, time, high]))
    found = blocks.filter_trips(tmp_path, {"supply": SUPPLY, "ramp_rate": SLOW})
    assert found == pytest.approx(TRIPS, abs=TOLERANCE)
    with pytest.raises(blocks.MeasurementError):
        blocks.filter_trips(tmp_path, {"supply": SUPPLY})
    np.savetxt(tmp_path / "filter_window.txt", np.column_stack([time, vi, time, low]))
    with pytest.raises(blocks.MeasurementError):
        blocks.filter_trips(tmp_path, {"supply": SUPPLY, "ramp_rate": SLOW})
    (tmp_path / "filter_window.txt").write_text("0 1.1 0 0 0 0\n1e-9 1.1 1e-9 nope 1e-9 0\n")
    with pytest.raises(blocks.MeasurementError):
        blocks.window_record(tmp_path / "filter_window.txt")
    with pytest.raises(blocks.MeasurementError):
        blocks.window_record(tmp_path / "missing.txt")


def test_hysteresis_levels_follow_the_ramp():
    print("ideal comparator levels along a ramp down, up and down")
    vi = np.array([1.1, 0.95, 0.89, 0.92, 0.95, 1.45, 1.47, 1.43, 1.41, 1.1])
    assert blocks.exited_levels(vi, 0.90, 0.94, below=True).tolist() == [
        False, False, True, True, False, False, False, False, False, False]
    assert blocks.exited_levels(vi, 1.46, 1.42, below=False).tolist() == [
        False, False, False, False, False, False, True, True, False, False]


def test_drift_bench_passes_its_crossing(monkeypatch):
    print("drift bench at a crossing names its runs and passes vdd, vosc and passives on")
    from bench_module import load
    drift = load("drift")
    calls = []
    monkeypatch.setattr(drift.blocks, "prepare_corner", lambda corner, **options: calls.append((corner, options)))
    drift.prepare("ff", -40.0, 1, vdd=1.71, vosc=0.855, passives="high")
    drift.prepare("tt", 125.0, 1)
    (corner, crossed), (_, own) = calls
    assert corner == "ff" and crossed["run_name"] == "drift/ff_vdd1.71_vosc0.855_passiveshigh_m40"
    assert (crossed["temp"], crossed["vdd"], crossed["vosc"], crossed["passives"]) == (-40.0, 1.71, 0.855, "high")
    assert own["run_name"] == "drift/tt_125" and (own["vdd"], own["vosc"], own["passives"]) == (None, None, None)
    with pytest.raises(SystemExit):
        drift.main(["--corner", "ff", "--passives", "medium"])
