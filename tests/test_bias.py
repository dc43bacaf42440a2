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


def test_rp_from_the_drop_and_the_test_current():
    print("bias: Rp from vp - vcm and the test current")
    drop = numpy.full(100, 0.1292)
    current = numpy.full(100, 10e-6)
    assert bench.resistance(drop, current) == pytest.approx(12920.0)
    assert bench.resistance(2 * drop, current) == pytest.approx(25840.0)
    with pytest.raises(ValueError):
        bench.resistance(-drop, current)
    with pytest.raises(ValueError):
        bench.resistance(drop, numpy.zeros(100))
    with pytest.raises(ValueError):
        bench.resistance(drop, numpy.full(100, numpy.nan))


def runs_of(ip_ua, rp_kohm, ii_ua):
    """Per-temperature figures as one_temperature gives them, at -40, 27 and 125 C in that order."""
    return {celsius: {"ibias_p_ua": ip, "rp_ohm": 1e3 * rp, "ibias_i_ua": ii}
            for celsius, ip, rp, ii in zip((-40, 27, 125), ip_ua, rp_kohm, ii_ua)}


def test_ip_rp_of_each_reading():
    print("bias: Ip Rp, Ii and their spreads in both readings")
    figures = bench.reference_figures(runs_of((60.0, 66.0, 63.0), (14.0, 13.0, 12.0), (64.0, 67.0, 65.0)))
    assert figures["ip_rp_m40_v"] == pytest.approx(0.840)
    assert figures["ip_rp_27_v"] == pytest.approx(0.858)
    assert figures["ip_rp_125_v"] == pytest.approx(0.756)
    assert figures["rp_125_kohm"] == pytest.approx(12.0)
    assert figures["ii_m40_ua"] == pytest.approx(64.0)
    assert figures["ip_rp_spread_pct"] == pytest.approx(100 * (0.858 - 0.756) / 0.858)
    assert figures["ii_spread_pct"] == pytest.approx(100 * 3 / 67)
    kit = bench.reference_figures(runs_of((52.0, 66.0, 80.0), (16.0, 13.0, 10.5), (64.0, 67.0, 65.0)), "_kit")
    assert kit["ip_rp_kit_m40_v"] == pytest.approx(0.832)
    assert kit["ip_rp_kit_125_v"] == pytest.approx(0.840)
    assert kit["ip_rp_kit_spread_pct"] == pytest.approx(100 * (0.858 - 0.832) / 0.858)
    assert not any(name.startswith("ip_rp_m40") for name in kit)


def test_reading_gap_takes_the_worst_temperature_both_ways():
    print("bias: gap between the readings at its worst temperature")
    simulated = {"ip_rp_m40_v": 0.86, "ip_rp_27_v": 0.86, "ip_rp_125_v": 0.86}
    kit = {"ip_rp_kit_m40_v": 0.86 * 1.02, "ip_rp_kit_27_v": 0.86, "ip_rp_kit_125_v": 0.86 * 0.99}
    assert bench.reading_gap_pct(simulated, kit) == pytest.approx(2.0)
    kit = {"ip_rp_kit_m40_v": 0.86 * 0.99, "ip_rp_kit_27_v": 0.86, "ip_rp_kit_125_v": 0.86 * 1.02}
    assert bench.reading_gap_pct(simulated, kit) == pytest.approx(2.0)


def test_reference_figures_with_a_missing_or_dead_run_fail():
    print("bias: a reading with a temperature missing or no current")
    runs = runs_of((60.0, 66.0, 63.0), (14.0, 13.0, 12.0), (64.0, 67.0, 65.0))
    del runs[125]
    with pytest.raises(ValueError):
        bench.reference_figures(runs)
    with pytest.raises(ValueError):
        bench.reference_figures(runs_of((60.0, 0.0, 63.0), (14.0, 13.0, 12.0), (64.0, 67.0, 65.0)))
    with pytest.raises(KeyError):
        bench.reading_gap_pct({"ip_rp_m40_v": 0.86}, {"ip_rp_kit_m40_v": 0.86})
    with pytest.raises(ValueError):
        bench.reading_gap_pct({"ip_rp_m40_v": 0.0, "ip_rp_27_v": 0.86, "ip_rp_125_v": 0.86},
                              {"ip_rp_kit_m40_v": 0.86, "ip_rp_kit_27_v": 0.86, "ip_rp_kit_125_v": 0.86})


def test_one_temperature_reads_rp_from_the_filter_columns():
    print("bias: figures of one transient, Rp from the filter copy")
    time = numpy.linspace(0.0, bench.STOP_NS, 3001)
    wave = {signal: numpy.full_like(time, 1e-3) for signal in bench.SIGNALS}
    for case, start in bench.REFERENCE_NS.items():
        for signal in bench.OUTPUTS[case]:
            wave[signal] = numpy.where(time < start, 0.0, 67e-6 * (1 - numpy.exp(-(time - start) / 40.0)))
    wave["i(Vslow)"] = numpy.full_like(time, -200e-6)
    wave["v(vp_filter)"] = numpy.full_like(time, 1.2292)
    wave["v(vcm_filter)"] = numpy.full_like(time, 1.1)
    wave["@itest[current]"] = numpy.full_like(time, 10e-6)
    result = bench.one_temperature(time, wave, 1.8)
    assert result["rp_ohm"] == pytest.approx(12920.0)
    assert result["ibias_p_ua"] == pytest.approx(67.0, rel=1e-3)
    assert result["power_mw"] == pytest.approx(0.36)
    assert result["startup_enable_ns"] == pytest.approx(40.0 * numpy.log(100), rel=0.01)
    wave["v(vp_filter)"], wave["v(vcm_filter)"] = wave["v(vcm_filter)"], wave["v(vp_filter)"]
    with pytest.raises(ValueError):
        bench.one_temperature(time, wave, 1.8)
