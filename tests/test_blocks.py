# Block parameter readers on known inputs
import json
import math

import numpy as np
import pytest

from lacus import blocks, model

STEP = 1 / (4.5e9 * 50)


def sine(frequency, stop, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, 0.8 * np.sin(2 * math.pi * frequency * time + phase)


def stepped_wave(frequencies):
    """A tuning-deck wave whose frequency steps at the segment boundaries, phase kept continuous."""
    ends = blocks.segment_ends()
    time = np.arange(0, ends[-1] + STEP, STEP)
    index = np.searchsorted(ends, time, side="left").clip(max=len(ends) - 1)
    rate = np.asarray(frequencies)[index]
    phase = 2 * math.pi * np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
    return time, 0.8 * np.sin(phase + 0.2)


def test_frequency_of_two_sines():
    print("frequency of 4.0 and 2.0 GHz sines")
    for frequency in (4.0e9, 2.0e9):
        time, wave = sine(frequency, 10e-9)
        assert blocks.segment_frequency(time, wave, 9e-9, window=4e-9) == pytest.approx(frequency, rel=1e-5)


def test_frequency_fails_while_moving():
    print("a chirp fails the settling check")
    time = np.arange(0, 10e-9, STEP)
    wave = np.sin(2 * math.pi * (3.8e9 * time + 0.5 * 2e16 * time**2))
    with pytest.raises(blocks.MeasurementError):
        blocks.segment_frequency(time, wave, 9e-9)


def test_frequency_fails_on_bad_input():
    print("short, empty and non-finite waves fail")
    time, wave = sine(4e9, 10e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.segment_frequency(time[:100], wave[:100], 9e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.segment_frequency([], [], 9e-9)
    wave[1000] = np.nan
    with pytest.raises(blocks.MeasurementError):
        blocks.segment_frequency(time, wave, 9e-9)


def test_resistance_from_known_sweep():
    print("20 kohm from a sweep with an offset current")
    volts = np.linspace(-0.1, 0.1, 5)
    assert blocks.resistance(volts, volts / 20e3 + 1e-6) == pytest.approx(20e3, rel=1e-9)
    assert blocks.resistance(volts, volts / 10e3) == pytest.approx(10e3, rel=1e-9)


def test_resistance_fails_on_bad_sweep():
    print("reversed, curved, short and garbled sweeps fail")
    volts = np.linspace(-0.1, 0.1, 5)
    with pytest.raises(blocks.MeasurementError):
        blocks.resistance(volts, -volts / 20e3)
    with pytest.raises(blocks.MeasurementError):
        blocks.resistance(volts, volts / 20e3 + (volts / 0.1) ** 2 * 2e-6)
    with pytest.raises(blocks.MeasurementError):
        blocks.resistance(volts[:2], volts[:2] / 20e3)
    with pytest.raises(blocks.MeasurementError):
        blocks.resistance(volts, volts[:4] / 20e3)
    with pytest.raises(blocks.MeasurementError):
        blocks.resistance(volts, [0.0, np.nan, 0.0, 0.0, 0.0])


def test_capacitance_from_known_admittance():
    print("0.40 pF across 20 kohm and 10.7 pF alone")
    frequency = np.linspace(1e6, 20e6, 5)
    admittance = 1 / 20e3 + 2j * math.pi * frequency * 0.40e-12
    assert blocks.capacitance(frequency, admittance.imag) == pytest.approx(0.40e-12, rel=1e-9)
    assert blocks.capacitance(frequency, 2 * math.pi * frequency * 10.7e-12) == pytest.approx(10.7e-12, rel=1e-9)


def test_capacitance_fails_on_bad_admittance():
    print("inductive, flat and garbled admittances fail")
    frequency = np.linspace(1e6, 20e6, 5)
    with pytest.raises(blocks.MeasurementError):
        blocks.capacitance(frequency, -2 * math.pi * frequency * 1e-12)
    with pytest.raises(blocks.MeasurementError):
        blocks.capacitance(frequency, np.full(5, 1e-5))
    with pytest.raises(blocks.MeasurementError):
        blocks.capacitance(frequency[:1], [1e-5])
    with pytest.raises(blocks.MeasurementError):
        blocks.capacitance(frequency, [1e-5] * 4 + [np.inf])


def node_response(capacitance, amps, step_time, resistance=None, stop=30e-9):
    """A node charged by a current step, with an offset current, a resistor and an 8 GHz ripple."""
    time = np.arange(0, stop, STEP)
    level = np.zeros_like(time)
    level[0] = -0.02
    for k in range(1, len(time)):
        current = (amps if time[k - 1] >= step_time else 0.0) + 0.2e-6
        if resistance:
            current -= (level[k - 1] + 0.037) / resistance
        level[k] = level[k - 1] + current / capacitance * STEP
    return time, level + 0.04 * np.sin(2 * math.pi * 8e9 * time) + 0.01 * np.sin(2 * math.pi * 4e9 * time + 1)


def test_node_capacitance_from_a_step():
    print("1.3 pF behind 20 kohm and 12 pF alone, with drift and ripple")
    time, level = node_response(1.3e-12, 6e-6, 13e-9, resistance=20e3)
    assert blocks.step_capacitance(time, level, 6e-6, 13e-9) == pytest.approx(1.3e-12, rel=0.01)
    time, level = node_response(12e-12, 10e-6, 20e-9)
    assert blocks.step_capacitance(time, level, 10e-6, 20e-9) == pytest.approx(12e-12, rel=0.01)


def test_node_capacitance_fails_on_bad_steps():
    print("a reversed step, a step at the record's end and a garbled wave fail")
    time, level = node_response(1.3e-12, 6e-6, 13e-9, resistance=20e3)
    with pytest.raises(blocks.MeasurementError):
        blocks.step_capacitance(time, level, -6e-6, 13e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.step_capacitance(time, level, 6e-6, 29e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.step_capacitance(time, level[:-1], 6e-6, 13e-9)


def test_band_points_keep_their_controls():
    print("each segment lands on its own control point")
    vcm = 1.05
    frequencies = [4.00e9, 3.94e9, 4.06e9, 3.88e9, 3.91e9, 3.95e9, 3.99e9, 4.02e9]
    time, wave = stepped_wave(frequencies)
    values, descending = blocks.band_values(vcm)
    assert values["vp_high"] == pytest.approx(vcm + 0.2) and values["vp_low"] == pytest.approx(vcm - 0.2)
    vp, f_vp, vi, f_vi = blocks.read_band_wave(time, wave, vcm, descending)
    assert vp == pytest.approx([vcm - 0.2, vcm, vcm + 0.2])
    assert f_vp == pytest.approx([4.06e9, 4.00e9, 3.94e9], rel=1e-5)
    assert vi == pytest.approx([0.3, 0.6, 0.9, vcm, 1.2, 1.5])
    assert f_vi == pytest.approx([4.02e9, 3.99e9, 3.95e9, 4.00e9, 3.91e9, 3.88e9], rel=1e-5)


def test_centre_point_near_a_grid_point():
    print("vcm on a grid point adds no second point")
    points = [(0.3, 4.1e9), (0.9, 4.0e9), (1.5, 3.9e9)]
    assert [v for v, _ in blocks.with_centre(points, 0.905, 4.01e9)] == [0.3, 0.9, 1.5]
    assert [v for v, _ in blocks.with_centre(points, 1.1, 3.95e9)] == [0.3, 0.9, 1.1, 1.5]


def test_tank_level_is_the_mean():
    print("mean of a ripple on a DC level, a short window fails")
    time = np.arange(0, 10e-9, STEP)
    level = 0.8 + 0.2 * np.sin(2 * math.pi * 8e9 * time)
    assert blocks.tank_level(time, level, 10e-9 - STEP, window=2e-9) == pytest.approx(0.8, abs=2e-3)
    with pytest.raises(blocks.MeasurementError):
        blocks.tank_level(time, level, 10e-9, window=5 * STEP)


def test_vcm_follows_its_table():
    print("vcm interpolated in its tank table, outside it fails")
    table = ([0.5, 0.7, 0.9], [0.90, 1.05, 1.20])
    assert blocks.vcm_at(table, 0.8) == pytest.approx(1.125)
    with pytest.raises(blocks.MeasurementError):
        blocks.vcm_at(table, 0.95)
    with pytest.raises(blocks.MeasurementError):
        blocks.vcm_at(([0.9, 0.7, 0.5], [1.2, 1.05, 0.9]), 0.8)


def test_band_file_needs_the_tank_level(tmp_path):
    print("a band file without its tank column fails")
    path = tmp_path / "tuning.txt"
    path.write_text("".join(f"{k * STEP:.6e} {math.sin(k / 8):.6f}\n" for k in range(3000)))
    with pytest.raises(blocks.MeasurementError):
        blocks.read_band(path, 1.0, sorted(blocks.VI_POINTS, reverse=True))


def pump_log(scale_up=1.0, skip=None):
    lines = []
    for code in range(16):
        for pump in ("ip", "ii"):
            current = 35e-6 * 1.076 ** code
            if f"{pump}_dn_{code}" != skip:
                lines.append(f"{pump}_dn_{code} = {current:.6g}")
            lines.append(f"{pump}_net_{code} = {current * (scale_up - 1):.6g}")
    lines += ["force_up = 8.3E-06", "force_dn = 8.4E-06"]
    return "\n".join(lines)


def test_pump_up_is_net_plus_dn():
    print("up current rebuilt from the net and dn runs")
    volts = np.linspace(0.2, 1.6, 29)
    down = [np.full(29, 65e-6), np.full(29, 66e-6)]
    net = [np.full(29, 2e-6), np.full(29, -1e-6)]
    table = blocks.pump_tables(pump_log(scale_up=1.1), volts, down, net)
    assert table["ip_dn"][0] == pytest.approx(35e-6)
    assert table["ip_up"][15] == pytest.approx(1.1 * 35e-6 * 1.076 ** 15, rel=1e-5)
    assert table["ip_up_v"][3] == pytest.approx(67e-6) and table["ii_up_v"][3] == pytest.approx(65e-6)
    assert table["force_up"] == pytest.approx(8.3e-6) and table["force_dn"] == pytest.approx(8.4e-6)


def test_pump_tables_fail_on_bad_logs():
    print("a missing code, a reversed current and a missing forcing fail")
    volts = np.linspace(0.2, 1.6, 29)
    down, net = [np.full(29, 65e-6)] * 2, [np.zeros(29)] * 2
    with pytest.raises(blocks.MeasurementError):
        blocks.pump_tables(pump_log(skip="ii_dn_7"), volts, down, net)
    with pytest.raises(blocks.MeasurementError):
        blocks.pump_tables(pump_log(scale_up=-1.0), volts, down, net)
    with pytest.raises(blocks.MeasurementError):
        blocks.pump_tables(pump_log().replace("force_dn = 8.4E-06", "force_dn = garbled"), volts, down, net)


def pulse_found(gain_up, gain_dn, up=67e-6, dn=65e-6):
    found = {}
    for index, skew in enumerate(blocks.PULSE_SKEWS):
        current = up * gain_up if skew > 0 else dn * gain_dn
        found[f"charge_p_{index}"] = current * skew
    return found


def test_pulse_gain_uses_the_current_of_each_sign():
    print("lead and lag read against up and dn currents")
    assert blocks.pulse_gain(pulse_found(1.2, 1.4), "p", 67e-6, 65e-6) == pytest.approx(1.3)
    assert blocks.pulse_gain(pulse_found(1.4, 1.2), "p", 67e-6, 65e-6) == pytest.approx(1.3)
    assert blocks.pulse_gain(pulse_found(1.28, 1.28, up=80e-6), "p", 80e-6, 65e-6) == pytest.approx(1.28)


def test_pulse_gain_fails_on_bad_charges():
    print("a reversed charge, a missing skew and a factor of ten fail")
    found = pulse_found(1.2, 1.4)
    with pytest.raises(blocks.MeasurementError):
        blocks.pulse_gain({key: -value for key, value in found.items()}, "p", 67e-6, 65e-6)
    with pytest.raises(blocks.MeasurementError):
        blocks.pulse_gain({key: value for key, value in found.items() if key != "charge_p_4"}, "p", 67e-6, 65e-6)
    with pytest.raises(blocks.MeasurementError):
        blocks.pulse_gain(found, "p", 6.7e-6, 6.5e-6)


def test_echoed_values():
    print("echoed values in order, a gap fails")
    assert blocks.echoed("x_0 = 1\nx_1 = 2.5E-05\n", "x", 2) == [1.0, 2.5e-05]
    with pytest.raises(blocks.MeasurementError):
        blocks.echoed("x_0 = 1\nx_2 = 2\n", "x", 3)


def test_sweep_table_columns(tmp_path):
    print("wrdata columns read, a wrong count fails")
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.2 1e-5 0.2 2e-5\n 0.3 1.1e-5 0.3 2.1e-5\n")
    volts, (first, second) = blocks.sweep_table(path, 2)
    assert list(volts) == [0.2, 0.3] and list(second) == [2e-5, 2.1e-5]
    with pytest.raises(blocks.MeasurementError):
        blocks.sweep_table(path, 1)
    path.write_text("")
    with pytest.raises(Exception):
        blocks.sweep_table(path, 2)


def test_deck_parameters_and_includes(tmp_path):
    print("deck includes and parameters filled in, an unknown parameter fails")
    text = blocks.deck_text("model_pump", tmp_path / "h.spice", tmp_path / "c.spice", {"vout": 1.25, "mid": 9})
    assert f".include {tmp_path / 'h.spice'}" in text and f".include {tmp_path / 'c.spice'}" in text
    assert ".param vout=1.25 mid=9" in text
    with pytest.raises(blocks.MeasurementError):
        blocks.deck_text("model_pump", "h", "c", {"vcm": 1.0})
    with pytest.raises(FileNotFoundError):
        blocks.deck_text("no_such_deck", "h", "c")


def test_generated_json_round_trip():
    print("written Blocks name their command and read back")
    nominal = model.nominal_blocks()
    text = blocks.generated_json(nominal, "tests/cases/blocks_tt.json")
    assert "benches/model.py" in json.loads(text)["_generated"]
    assert model.Blocks.from_json(text) == nominal


def test_generated_json_keeps_window_trips():
    print("written Blocks carry the window monitor's exit and re-entry trips")
    measured = model.nominal_blocks(window=(0.71, 1.47), release=(0.74, 1.44))
    again = model.Blocks.from_json(blocks.generated_json(measured, "tests/cases/blocks_tt.json"))
    assert (again.vi_low, again.vi_high) == (0.71, 1.47)
    assert again.window_release == (0.74, 1.44)
