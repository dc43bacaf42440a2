# Block parameter readers on known inputs
import dataclasses
import json
import math

import numpy as np
import pytest

from lacus import blocks, model

STEP = 1 / (4.5e9 * 50)
SEARCH = 1.15


def sine(frequency, stop, phase=0.3):
    time = np.arange(0, stop, STEP)
    return time, 0.8 * np.sin(2 * math.pi * frequency * time + phase)


def stepped_wave(frequencies):
    """A tuning-deck wave whose frequency steps at the segment boundaries, phase kept continuous."""
    ends = blocks.segment_ends(len(frequencies) - 1)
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
    print("each segment lands on its own control point, the start-up on the search level")
    vcm, grid = 1.05, [0.6, 0.95, 1.05, SEARCH, 1.45]
    values, descending = blocks.band_values(vcm, SEARCH, grid)
    assert values["vp_high"] == pytest.approx(vcm + 0.2) and values["vp_low"] == pytest.approx(vcm - 0.2)
    assert descending == [1.45, 1.05, 0.95, 0.6] and values["segments"] == 6
    assert [values[f"vi{slot}"] for slot in range(1, blocks.VI_SLOTS + 1)] == [1.45, 1.05, 0.95] + [0.6] * 7

    # start-up, vp high and low, then vi from the top
    frequencies = [3.97e9, 3.94e9, 4.06e9, 3.88e9, 4.00e9, 4.02e9, 4.09e9]
    time, wave = stepped_wave(frequencies)
    vp, f_vp, vi, f_vi = blocks.read_band_wave(time, wave, vcm, SEARCH, 3.97e9, descending)
    assert vp == pytest.approx([vcm - 0.2, vcm, vcm + 0.2])
    assert f_vp == pytest.approx([4.06e9, 4.00e9, 3.94e9], rel=1e-5)
    assert vi == pytest.approx(grid)
    assert f_vi == pytest.approx([4.09e9, 4.02e9, 4.00e9, 3.97e9, 3.88e9], rel=1e-5)
    with pytest.raises(blocks.MeasurementError):
        blocks.read_band_wave(time, wave, 1.0, SEARCH, 3.97e9, descending)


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
        blocks.read_band(path, 1.0, SEARCH, [1.5, 1.0, 0.6])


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


def band_counts(top=4.30e9, step=86e6):
    return [top - step * band for band in range(blocks.BANDS)]


def test_pickable_bands_from_count_points():
    print("bands the search can end in, 86 MHz apart from 4.30 GHz")
    # Half a step and two counts of 8.0 MHz widen 3.90 to 4.10 GHz to 3.841 to 4.159 GHz
    resolution = blocks.count_resolution()
    assert resolution == pytest.approx(4 * 4.10e9 / 32 / 64)
    assert blocks.pickable_bands(band_counts(), resolution) == {2, 3, 4, 5}
    assert blocks.pickable_bands(band_counts(top=4.20e9), resolution) == {1, 2, 3, 4}

    # A 140 MHz step widens the range to 3.814 to 4.186 GHz, at the top of the bank or at its bottom
    wide_top = [4.40e9] + band_counts(top=4.26e9)[:7]
    wide_bottom = band_counts(top=4.334e9)[:7] + [3.678e9]
    assert blocks.pickable_bands(wide_top, resolution) == {2, 3, 4, 5, 6}
    assert blocks.pickable_bands(wide_bottom, resolution) == {2, 3, 4, 5, 6}


def test_pickable_end_bands():
    print("band 7 above the lowest target and band 0 below the highest are pickable")
    resolution = blocks.count_resolution()
    assert 7 in blocks.pickable_bands(band_counts(top=4.60e9), resolution)
    assert 0 in blocks.pickable_bands(band_counts(top=4.05e9, step=40e6), resolution)
    assert 0 in blocks.pickable_bands(band_counts(top=3.80e9), resolution)


def test_pickable_bands_refuse_garbled_counts():
    print("count points out of order make every band pickable; short or negative ones fail")
    resolution = blocks.count_resolution()
    swapped = band_counts()
    swapped[3], swapped[4] = swapped[4], swapped[3]
    assert blocks.pickable_bands(swapped, resolution) == set(range(8))
    for counts in (band_counts()[:7], [-1.0] + band_counts()[1:], [math.nan] + band_counts()[1:]):
        with pytest.raises(blocks.MeasurementError):
            blocks.pickable_bands(counts, resolution)


def test_predicted_counts_linear_in_inverse_square():
    print("count points between measured bands follow 1/f^2")
    exact = [(1 / 4.3e9**2 + band * 0.0022e-18)**-0.5 for band in range(8)]
    predicted = blocks.predicted_counts({0: exact[0], 7: exact[7]})
    assert predicted == pytest.approx(exact, rel=1e-12)
    measured = blocks.predicted_counts({0: exact[0], 3: 4.05e9, 7: exact[7]})
    assert measured[3] == 4.05e9 and exact[0] > measured[1] > measured[2] > 4.05e9
    assert measured[4:] == pytest.approx(
        [(1 / 4.05e9**2 + (band - 3) * (exact[7]**-2 - 4.05e9**-2) / 4)**-0.5 for band in range(4, 8)], rel=1e-12)
    with pytest.raises(blocks.MeasurementError):
        blocks.predicted_counts({0: exact[0], 6: exact[6]})


def inverse_square_band(centre, gain, vcm, points):
    """Frequencies at points of a band linear in 1/f^2 with gain Hz/V at vcm."""
    slope = 2 * gain / centre**3
    return [(1 / centre**2 + slope * (v - vcm))**-0.5 for v in points]


def test_window_spans_of_a_known_band():
    print("rise to the bottom trip and fall to the top trip of a band with 250 MHz/V")
    vi = [0.3, 0.6, 0.9, 1.1, 1.2, 1.5]
    f_vi = inverse_square_band(4.0e9, 250e6, 1.1, vi)
    rise, fall = blocks.window_spans(vi, f_vi, 1.1, (0.9, 1.45))
    assert rise == pytest.approx(inverse_square_band(4.0e9, 250e6, 1.1, [0.9])[0] - 4.0e9, rel=1e-6)
    assert fall == pytest.approx(4.0e9 - inverse_square_band(4.0e9, 250e6, 1.1, [1.45])[0], rel=1e-6)
    assert 49e6 < rise < 52e6 and 84e6 < fall < 86e6


def test_span_scaling_and_reach():
    print("spans scaled by f^3 from the nearest swept band decide which bands reach")
    counts = band_counts()
    spans = {band: (50e6 * (counts[band] / 4e9)**3, 90e6 * (counts[band] / 4e9)**3) for band in (2, 3, 4, 5)}
    assert blocks.span_scaling_error(counts, spans) == pytest.approx(0, abs=1e-12)

    # Band 1 at 4.214 GHz falls 105 MHz, and 116 MHz with the margin, which reaches 4.10 GHz; band 6
    # at 3.784 GHz rises 47 MHz with the margin and does not reach 3.90 GHz
    assert blocks.reaching_bands(counts, spans) == {1}
    assert blocks.reaching_bands(counts, spans, margin=1.0) == set()
    stray = {**spans, 5: (spans[5][0] * 1.2, spans[5][1])}
    assert blocks.span_scaling_error(counts, stray) == pytest.approx(0.2, rel=1e-9)
    with pytest.raises(blocks.MeasurementError):
        blocks.reaching_bands(counts, {})


def fake_runs(monkeypatch):
    """Tuning runs answered from synthetic bands 86 MHz apart, 280 MHz/V on vi and 300 on vp at 4 GHz,
    both going with f^3."""
    calls = []
    counts = band_counts()

    def count_point(run_name, header, cells, centre, search, band, folder=None):
        calls.append((run_name, band, False))
        return counts[band], 0.75 + 0.001 * band

    def sweep_band(run_name, header, cells, centre, search, grid, band):
        calls.append((run_name, band, True))
        vp = [centre - 0.2, centre, centre + 0.2]
        scale = (counts[band] / 4e9)**3
        at_vcm = inverse_square_band(counts[band], 280e6 * scale, search, [centre])[0]
        return ((vp, inverse_square_band(at_vcm, 300e6 * scale, centre, vp), list(grid),
                 inverse_square_band(counts[band], 280e6 * scale, search, grid)), counts[band], 0.75 + 0.001 * band)

    monkeypatch.setattr(blocks, "count_point", count_point)
    monkeypatch.setattr(blocks, "sweep_band", sweep_band)
    return calls


def test_sweep_bands_counts_then_sweeps(monkeypatch):
    print("end bands counted first, the pickable bands swept, then the band that reaches")
    calls = fake_runs(monkeypatch)
    sweeps = blocks.BandSweeps("run", "h", "c", 1.1, SEARCH, (0.9, 1.5), jobs=1, log=lambda *a, **k: None)
    blocks.sweep_bands([sweeps], log=lambda *a, **k: None)
    assert calls[:2] == [("run", 0, False), ("run", 7, False)]
    assert {band for _, band, whole in calls[2:8] if whole} == {2, 3, 4, 5}
    assert {band for _, band, whole in calls[2:8] if not whole} == {1, 6}
    assert calls[8:] == [("run", 1, True)]
    fields, levels = sweeps.tables()
    assert [band for band in range(8) if fields["f_vp"][band] is not None] == [1, 2, 3, 4, 5]
    assert fields["f_count"] == pytest.approx(band_counts())
    assert levels == pytest.approx([0.75 + 0.001 * band for band in range(8)])
    assert fields["tune_vi"] == pytest.approx(blocks.vi_grid(1.1, SEARCH, (0.9, 1.5)))
    measured = model.Blocks(**dict(dataclasses.asdict(model.nominal_blocks(vcm=1.1)), **fields, vi_search=SEARCH))
    assert measured.swept_bands == (1, 2, 3, 4, 5)
    assert model.frequency(measured, 7, 1.1, SEARCH) == pytest.approx(band_counts()[7])
    assert model.frequency(measured, 3, 1.1, SEARCH) == pytest.approx(band_counts()[3])


def test_sweep_bands_over_temperatures(monkeypatch):
    print("a band pickable at one temperature is swept at every temperature, keep adds its band")
    calls = fake_runs(monkeypatch)
    quiet = lambda *a, **k: None  # noqa: E731
    cold = blocks.BandSweeps("cold", "h", "c", 1.1, SEARCH, (0.9, 1.5), jobs=1, log=quiet)
    hot = blocks.BandSweeps("hot", "h", "c", 1.1, SEARCH, (0.9, 1.5), jobs=1, log=quiet)

    # The hot set's bands sit 100 MHz lower, so bands 1 to 3 are pickable there as well
    hot_counts = [f - 100e6 for f in band_counts()]
    original = blocks.count_point

    def shifted(run_name, header, cells, centre, search, band, folder=None):
        frequency, level = original(run_name, header, cells, centre, search, band, folder)
        return (frequency - 100e6 if run_name == "hot" else frequency), level

    monkeypatch.setattr(blocks, "count_point", shifted)
    original_sweep = blocks.sweep_band

    def shifted_sweep(run_name, header, cells, centre, search, grid, band):
        (vp, f_vp, vi, f_vi), count, level = original_sweep(run_name, header, cells, centre, search, grid, band)
        move = -100e6 if run_name == "hot" else 0.0
        return (vp, [f + move for f in f_vp], vi, [f + move for f in f_vi]), count + move, level

    monkeypatch.setattr(blocks, "sweep_band", shifted_sweep)
    blocks.sweep_bands([cold, hot], keep=(6,), log=quiet)
    resolution = blocks.count_resolution()
    picked = blocks.pickable_bands(band_counts(), resolution) | blocks.pickable_bands(hot_counts, resolution)
    assert picked == {1, 2, 3, 4, 5}
    assert sorted(cold.curves) == [1, 2, 3, 4, 5, 6]
    assert sorted(hot.curves) == [0, 1, 2, 3, 4, 5, 6]
    assert {name for name, _, _ in calls} == {"cold", "hot"}


def test_sweep_bands_every_band(monkeypatch):
    print("every band swept in full gives full tables and no count points")
    calls = fake_runs(monkeypatch)
    sweeps = blocks.BandSweeps("run", "h", "c", 1.1, SEARCH, (0.9, 1.5), jobs=2, log=lambda *a, **k: None)
    blocks.sweep_bands([sweeps], every_band=True, log=lambda *a, **k: None)
    assert sorted(calls) == [("run", band, True) for band in range(8)]
    fields, _ = sweeps.tables()
    assert fields["f_count"] is None and all(row is not None for row in fields["f_vi"])


def test_sweep_bands_out_of_order(monkeypatch):
    print("count points that do not fall with the band sweep every band")
    fake_runs(monkeypatch)
    original = blocks.count_point

    def swapped(run_name, header, cells, centre, search, band, folder=None):
        frequency, level = original(run_name, header, cells, centre, search, {3: 4, 4: 3}.get(band, band), folder)
        return frequency, level

    monkeypatch.setattr(blocks, "count_point", swapped)
    original_sweep = blocks.sweep_band
    monkeypatch.setattr(blocks, "sweep_band", lambda run_name, header, cells, centre, search, grid, band:
                        original_sweep(run_name, header, cells, centre, search, grid, {3: 4, 4: 3}.get(band, band)))
    sweeps = blocks.BandSweeps("run", "h", "c", 1.1, SEARCH, (0.9, 1.5), jobs=1, log=lambda *a, **k: None)
    blocks.sweep_bands([sweeps], log=lambda *a, **k: None)
    assert sorted(sweeps.curves) == list(range(8))


def test_band_tables_need_every_count_point():
    print("tables with a band neither counted nor swept fail")
    sweeps = blocks.BandSweeps("run", "h", "c", 1.1, SEARCH, (0.9, 1.5), log=lambda *a, **k: None)
    sweeps.counts = {band: f for band, f in enumerate(band_counts()) if band != 6}
    with pytest.raises(blocks.MeasurementError):
        sweeps.tables()


def widening(step=86e6):
    return step / 2 + blocks.SEARCH_COUNTS * blocks.count_resolution()


@pytest.mark.parametrize("offset, inside", [(0.5e6, True), (-0.5e6, False)])
def test_pickable_band_at_the_edges_of_the_range(offset, inside):
    print(f"a count point {offset / 1e6:+.1f} MHz inside the widened range is {'' if inside else 'not '}pickable")
    resolution = blocks.count_resolution()

    # Band 5 sits just above or below 3.90 GHz less the widening, on a bank of equal steps
    low_side = band_counts(top=blocks.TARGET_RANGE[0] - widening() + offset + 5 * 86e6)
    assert (5 in blocks.pickable_bands(low_side, resolution)) is inside
    assert 4 in blocks.pickable_bands(low_side, resolution)

    # Band 1 sits just below or above 4.10 GHz plus the widening
    high_side = band_counts(top=blocks.TARGET_RANGE[1] + widening() - offset + 86e6)
    assert (1 in blocks.pickable_bands(high_side, resolution)) is inside
    assert 2 in blocks.pickable_bands(high_side, resolution)


def count_at_reach(edge, span, nearest, sign):
    """Count point whose span, scaled by f^3 from the band at nearest and by the margin, ends at edge."""
    f = edge
    for _ in range(60):
        f = edge + sign * blocks.SPAN_MARGIN * span * (f / nearest)**3
    return f


@pytest.mark.parametrize("offset, inside", [(0.5e6, True), (-0.5e6, False)])
def test_reaching_band_at_the_edges_of_the_range(offset, inside):
    print(f"a band whose window ends {offset / 1e6:+.1f} MHz inside 3.90 to 4.10 GHz is "
          f"{'' if inside else 'not '}swept")
    counts = band_counts()
    spans = {band: (50e6, 90e6) for band in (2, 3, 4, 5)}

    # Band 1 falls to just below or above 4.10 GHz at the window's top trip
    counts[1] = count_at_reach(blocks.TARGET_RANGE[1] - offset, 90e6, counts[2], +1)
    assert (1 in blocks.reaching_bands(counts, spans)) is inside

    # Band 6 rises to just above or below 3.90 GHz at the window's bottom trip
    counts = band_counts()
    counts[6] = count_at_reach(blocks.TARGET_RANGE[0] + offset, 50e6, counts[5], -1)
    assert (6 in blocks.reaching_bands(counts, spans)) is inside


@pytest.mark.parametrize("offset, inside", [(1e6, True), (-1e6, False)])
def test_sweep_bands_edge_band(monkeypatch, offset, inside):
    print(f"count points and swept spans put band 1 {offset / 1e6:+.0f} MHz inside the range: "
          f"{'swept' if inside else 'counted only'}")
    calls = fake_runs(monkeypatch)
    original_count, original_sweep = blocks.count_point, blocks.sweep_band

    # Find where band 1 must sit for its scaled span from band 2 to end at 4.10 GHz
    centre, window = 1.1, (0.9, 1.5)
    grid = blocks.vi_grid(centre, SEARCH, window)
    (_, _, vi, f_vi), _, _ = original_sweep("probe", "h", "c", centre, SEARCH, grid, 2)
    fall = blocks.window_spans(vi, f_vi, SEARCH, window)[1]
    edge = count_at_reach(blocks.TARGET_RANGE[1] - offset, fall, band_counts()[2], +1)
    assert edge > blocks.TARGET_RANGE[1] + widening()
    calls.clear()

    def moved(run_name, header, cells, vcm, search, band, folder=None):
        frequency, level = original_count(run_name, header, cells, vcm, search, band, folder)
        return (edge if band == 1 else frequency), level

    monkeypatch.setattr(blocks, "count_point", moved)
    sweeps = blocks.BandSweeps("run", "h", "c", centre, SEARCH, window, jobs=1, log=lambda *a, **k: None)
    blocks.sweep_bands([sweeps], log=lambda *a, **k: None)
    assert (1 in sweeps.curves) is inside
    assert (("run", 1, True) in calls) is inside and ("run", 1, False) in calls
    assert {2, 3, 4, 5} <= set(sweeps.curves) and not {0, 6, 7} & set(sweeps.curves)
    fields, _ = sweeps.tables()
    assert fields["f_count"][1] == pytest.approx(edge)


def test_count_deck_is_the_sweep_cut_short():
    print("the count-point deck differs from the full sweep in its segment count alone")
    values, _ = blocks.band_values(1.1, SEARCH, blocks.vi_grid(1.1, SEARCH, (0.9, 1.5)))
    timing = blocks.TUNING_TIMING
    full = blocks.deck_text("model_tuning", "h.spice", "c.spice", dict(values, band=5, **timing))
    short = blocks.deck_text("model_tuning", "h.spice", "c.spice", dict(values, band=5, segments=0, **timing))
    changed = [(a, b) for a, b in zip(full.splitlines(), short.splitlines()) if a != b]
    assert len(full.splitlines()) == len(short.splitlines()) and len(changed) == 1
    assert "segments=9" in changed[0][0] and "segments=0" in changed[0][1]
