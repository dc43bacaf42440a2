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


def sequence(vcm=1.12, low=0.30, high=1.50, tau=20e-9, pull=0.03, push=0.02):
    """vcm and vi as the deck's preset sequence drives them."""
    vi = np.full_like(TIME, low)
    segments = [(bench.RETURN_FROM_LOW, vcm), (bench.TO_LOW, low), (bench.BACK_FROM_LOW, vcm),
                (bench.TO_HIGH, high), (bench.BACK_FROM_HIGH, vcm)]
    level = low
    for begin, target in segments:
        later = TIME >= begin
        vi[later] = step_towards(level, target, begin, tau)[later]
        level = target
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
    assert figures["vi_low_v"] == pytest.approx(0.30, abs=1e-6)
    assert figures["vi_high_v"] == pytest.approx(1.50, abs=1e-6)
    assert figures["preset_settle_ns"] == pytest.approx(20 * np.log(0.82 / 5e-3), abs=0.5)
    assert figures["low_error_mv"] == pytest.approx(1e3 * 0.82 * np.exp(-128 / 20), rel=0.02)
    assert figures["high_error_mv"] == pytest.approx(1e3 * 0.38 * np.exp(-128 / 20), rel=0.02)
    assert figures["vcm_pull_mv"] == pytest.approx(30)
    assert figures["vcm_push_mv"] == pytest.approx(20)
    assert figures["supply_ua"] == pytest.approx(170)


def test_measure_run_keeps_the_sign_of_each_load_step():
    print("load steps in both orders of size")
    figures = bench.measure_run(*sequence(pull=0.01, push=0.04))
    assert figures["vcm_pull_mv"] == pytest.approx(10)
    assert figures["vcm_push_mv"] == pytest.approx(40)


def test_measure_run_fails_on_swapped_levels():
    print("preset levels swapped")
    with pytest.raises(bench.MeasurementError):
        bench.measure_run(*sequence(low=1.5, high=0.3))


def test_read_run_fails_on_missing_columns(tmp_path):
    print("wave file with too few columns")
    path = tmp_path / "lf_27.txt"
    path.write_text("0 1.1 0 0.3\n1e-9 1.1 1e-9 0.3\n")
    with pytest.raises(Exception):
        bench.read_run(path)
    with pytest.raises(Exception):
        bench.read_run(tmp_path / "missing.txt")
