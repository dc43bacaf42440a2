# Oscillator measurements on known signals and tables
import pathlib

import numpy as np
import pytest

from lacus import vco_measure as measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
VCM = 0.9
WINDOW = (0.3, 1.5)
VOLTAGES = [0.0, 0.3, 0.6, 0.9, 1.2, 1.5, 1.8]


def sine(frequency, cycles=40, points=50, amplitude=0.8, offset=0.0):
    time = np.arange(cycles * points) / (frequency * points)
    return time, offset + amplitude * np.sin(2 * np.pi * frequency * time + 0.3)


def linear_table(centres, kp, ki):
    """Bands with f = centre - k (v - vcm) on each control."""
    table = []
    for band, centre in enumerate(centres):
        for control, gain in (("vp", kp), ("vi", ki)):
            table += [(band, control, v, centre - gain * (v - VCM)) for v in VOLTAGES]
    return table


def test_period_of_two_sines():
    print("period of 4.0 and 2.0 GHz sines")
    for frequency in (4.0e9, 2.0e9):
        time, signal = sine(frequency)
        assert measure.period(time, signal, settle=2e-9 * 4e9 / frequency) == pytest.approx(1 / frequency, rel=1e-4)


def test_period_ignores_sign_and_window():
    print("period of an inverted sine inside a window")
    time, signal = sine(3.7e9, cycles=60)
    value = measure.period(time, -signal, settle=3e-9, cycles_min=12, end=8e-9)
    assert value == pytest.approx(1 / 3.7e9, rel=1e-4)


def test_period_fails_on_bad_input():
    print("period on garbled waveforms")
    time, signal = sine(4e9)
    with pytest.raises(measure.MeasurementError):
        measure.period(time, signal, settle=9.5e-9)
    garbled = signal.copy()
    garbled[100] = np.nan
    with pytest.raises(measure.MeasurementError):
        measure.period(time, garbled, settle=0)
    with pytest.raises(measure.MeasurementError):
        measure.period(time[::-1], signal, settle=0)
    with pytest.raises(measure.MeasurementError):
        measure.period(time, np.full_like(time, 0.9), settle=0)


def test_first_harmonic_amplitude():
    print("first harmonic of 0.8 V on 0.9 V")
    time, signal = sine(4e9, amplitude=0.8, offset=0.9)
    assert measure.first_harmonic(time, signal, 1e-9, 2.5e-10) == pytest.approx(0.8, rel=3e-3)


def test_range_and_overlap_of_linear_bands():
    print("range and overlap of three linear bands")
    table = linear_table([4.30e9, 4.22e9, 4.14e9], kp=300e6, ki=150e6)
    low, high = measure.usable_range(table, 3, WINDOW)
    assert low == pytest.approx(4.14e9 - 150e6 * 0.6)
    assert high == pytest.approx(4.30e9 + 150e6 * 0.6)
    overlap, step = measure.band_overlap(table, 3, WINDOW, VCM)
    assert step == pytest.approx(80e6)
    assert overlap == pytest.approx(100 * (180e6 - 80e6) / 80e6)


@pytest.mark.parametrize("centres", [[4.30e9, 4.15e9, 4.07e9], [4.30e9, 4.22e9, 4.07e9]])
def test_overlap_picks_the_worst_pair_in_either_order(centres):
    print("worst overlap with the wide gap first and last")
    table = linear_table(centres, kp=300e6, ki=150e6)
    overlap, step = measure.band_overlap(table, 3, WINDOW, VCM)
    assert step == pytest.approx(115e6)
    assert overlap == pytest.approx(100 * (180e6 - 150e6) / 150e6)


def test_overlap_fails_on_missing_band():
    print("overlap with a band missing")
    table = [row for row in linear_table([4.3e9, 4.2e9], 300e6, 150e6) if row[0] == 0]
    with pytest.raises(measure.MeasurementError):
        measure.band_overlap(table, 2, WINDOW, VCM)


def test_slope_sign():
    print("slope sign of falling, rising and mixed tables")
    assert measure.slope_sign(linear_table([4.3e9, 4.2e9], 300e6, 150e6), 2) == -1
    assert measure.slope_sign(linear_table([4.3e9, 4.2e9], -300e6, -150e6), 2) == 1
    mixed = linear_table([4.3e9, 4.2e9], 300e6, 150e6)
    mixed[-1] = (1, "vi", 1.8, 4.5e9)
    assert measure.slope_sign(mixed, 2) == 0


def test_slope_sign_ignores_flat_steps():
    print("slope sign with a flat start")
    table = linear_table([4.3e9], 300e6, 150e6)
    table[0] = (0, "vp", 0.0, table[1][3] + 1e3)
    assert measure.slope_sign(table, 1) == -1


def test_gains_pick_smallest_in_either_order():
    print("smallest gain in the window, low band first and last")
    for centres in ([4.3e9, 4.2e9], [4.2e9, 4.3e9]):
        table = linear_table(centres, 300e6, 150e6)
        table = [(b, c, v, f - (b == 1) * 100e6 * (v - VCM) * (c == "vp")) for b, c, v, f in table]
        smallest, centre = measure.gains(table, 2, "vp", WINDOW, VCM)
        assert smallest == pytest.approx(300e6)
        assert centre == pytest.approx(350e6)
        smallest, centre = measure.gains(table, 2, "vi", WINDOW, VCM)
        assert smallest == pytest.approx(150e6)


def test_mean_gain_over_window():
    print("mean gain of two bands with 150 and 100 MHz/V")
    table = linear_table([4.3e9], 300e6, 150e6) + [
        (1, c, v, 4.2e9 - g * (v - VCM)) for c, g in (("vp", 300e6), ("vi", 100e6)) for v in VOLTAGES]
    assert measure.mean_gain(table, 2, "vi", WINDOW) == pytest.approx(125e6)
    assert measure.mean_gain(table, 2, "vp", WINDOW) == pytest.approx(300e6)


def test_gain_at_vcm_of_linear_bands():
    print("gain at vcm of bands with 300 and 200 MHz/V")
    table = linear_table([4.3e9], 300e6, 150e6) + [
        (1, c, v, 4.2e9 - g * (v - VCM)) for c, g in (("vp", 200e6), ("vi", 100e6)) for v in VOLTAGES]
    assert measure.gain_at(table, 2, "vp", VCM, 0.1) == pytest.approx(250e6)
    assert measure.gain_at(table, 2, "vi", VCM, 0.1) == pytest.approx(125e6)


def test_gain_at_follows_vcm_on_a_curved_band():
    print("gain of a quadratic band at two values of vcm")
    table = [(0, c, v, 4.3e9 - 100e6 * v * v) for c in ("vp", "vi") for v in np.linspace(0, 1.8, 19)]
    assert measure.gain_at(table, 1, "vp", 0.5, 0.1) == pytest.approx(100e6, rel=1e-6)
    assert measure.gain_at(table, 1, "vp", 1.2, 0.1) == pytest.approx(240e6, rel=1e-6)


def test_gain_at_fails_on_bad_input():
    print("gain at vcm with a missing band, a zero step and vcm off the sweep")
    table = linear_table([4.3e9], 300e6, 150e6)
    with pytest.raises(measure.MeasurementError):
        measure.gain_at(table, 2, "vp", VCM, 0.1)
    with pytest.raises(measure.MeasurementError):
        measure.gain_at(table, 1, "vp", VCM, 0.0)
    with pytest.raises(measure.MeasurementError):
        measure.gain_at(table, 1, "vp", 1.75, 0.1)


def test_peak_stress_in_either_order():
    print("peak stress over two pairs, both orders")
    low = (np.array([0.0, 1.0]), np.array([0.0, 0.0]))
    high = (np.array([0.0, -1.9]), np.array([0.1, 0.0]))
    assert measure.peak_stress({"a": low, "b": high}) == (pytest.approx(1.9), "b")
    assert measure.peak_stress({"b": high, "a": low}) == (pytest.approx(1.9), "b")


def test_peak_stress_fails_on_bad_pairs():
    print("peak stress on empty and unequal pairs")
    with pytest.raises(measure.MeasurementError):
        measure.peak_stress({})
    with pytest.raises(measure.MeasurementError):
        measure.peak_stress({"a": (np.array([1.0, 2.0]), np.array([1.0]))})


def load_bench():
    import importlib.util

    spec = importlib.util.spec_from_file_location("vco_bench", ROOT / "benches" / "vco.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


CORE = """.subckt vco_core tp tn ct vp vi b0 b1 b2 vosc vdd vss
XM1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=16 $ pair
XM3 vp tp vp vdd sky130_fd_pr__pfet_01v8_lvt w=264 l=0.35 nf=48 $ varactor
XC1 tp x0p sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 $ not a transistor
.ends vco_core
"""

# Extracted form: renumbered devices, joined net names, continuation lines
EXTRACTED = """* extracted core
.subckt vco_core TP TN ct vp vi b0 b1 b2
+ vosc vdd VSS
X0 TP TN VSS VSS sky130_fd_pr__nfet_01v8 ad=7.395 pd=55.93 as=7.395 ps=55.93 w=48 l=0.15
X1 x1_n b1
+ VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15
C0 TP VSS 1.2f
C1 x1_n VSS 0.4f
.ends
"""

CORE_NETS = ["tp", "tn", "ct", "vp", "vi", "b0", "b1", "b2", "vosc", "vdd", "0"]


def test_stress_pairs_map_ports_and_internal_nodes():
    print("terminal pairs of a pair device and a varactor")
    bench = load_bench()
    devices = bench.device_nodes("vco_core", CORE, "xvco.xcore", CORE_NETS)
    assert devices == [("xvco.xcore.XM1", "tp", "tn", "0", "0"), ("xvco.xcore.XM3", "vp", "tp", "vp", "vdd")]
    pairs = bench.stress_pairs(devices)
    assert set(pairs) == {("tn", "tp"), ("0", "tp"), ("0", "tn"), ("tp", "vp"), ("vdd", "vp"), ("tp", "vdd")}
    assert bench.probe(("0", "tp")) == "v(tp)"
    assert bench.probe(("tp", "vp")) == "v(tp)-v(vp)"


def test_stress_pairs_of_an_extracted_core():
    print("terminal pairs of an extracted core with continuation lines")
    bench = load_bench()
    devices = bench.device_nodes("vco_core", EXTRACTED, "xvco.xcore", CORE_NETS)
    assert devices == [("xvco.xcore.X0", "tp", "tn", "0", "0"), ("xvco.xcore.X1", "xvco.xcore.x1_n", "b1", "0", "0")]
    assert ("0", "xvco.xcore.x1_n") in bench.stress_pairs(devices)


def test_stress_pairs_fail_without_devices():
    print("terminal pairs of a missing, empty or misconnected cell")
    bench = load_bench()
    with pytest.raises(ValueError):
        bench.device_nodes("vco_core", CORE.replace("vco_core", "other"), "xvco.xcore", CORE_NETS)
    with pytest.raises(ValueError):
        bench.device_nodes("vco_core", ".subckt vco_core tp tn\nR1 tp tn 1k\n.ends vco_core\n", "x", ["tp", "tn"])
    with pytest.raises(ValueError):
        bench.device_nodes("vco_core", CORE, "xvco.xcore", CORE_NETS[:-1])
    with pytest.raises(ValueError):
        bench.subcircuit(".subckt vco_core tp tn\nXM1 tp tn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "vco_core")


def test_deck_names_the_stressed_instances():
    print("stressed instances and their nets, read from the deck and the parent")
    bench = load_bench()
    parent = (ROOT / "cells" / "vco.spice").read_text()
    found = bench.stressed_nets(bench.DECK.read_text(), parent)
    assert found["xvco.xcore"] == ("vco_core", CORE_NETS)
    assert found["xdiv"] == ("cml_div2", ["tp", "tn", "qp", "qn", "vbn", "vdd", "0"])
    assert found["xbuf"] == ("outbuf", ["tp", "tn", "op", "on", "vbn", "vdd", "0"])
    with pytest.raises(ValueError):
        bench.stressed_nets(bench.DECK.read_text().replace("Xbuf ", "Xbuffer "), parent)


def test_probes_save_their_nodes_and_print_extremes():
    print("probe file of two pairs, and of none")
    bench = load_bench()
    text = bench.probes_text({("tn", "tp"): "xvco.xcore.XM1", ("0", "xvco.xcore.x0p"): "xvco.xcore.XM7"})
    assert ".save v(tn) v(tp) v(xvco.xcore.x0p)" in text
    assert "let d1 = v(xvco.xcore.x0p)" in text
    assert "meas tran lo0 min d0 from=4e-09" in text
    assert "print hi0 lo0 hi1 lo1" in text
    assert text.count(".control") == text.count(".endc") == 1
    assert ".control" not in bench.probes_text({})


def test_params_replace_the_deck_defaults():
    print("band bits and run length set in the deck's .param line")
    bench = load_bench()
    deck = bench.with_params(bench.DECK.read_text(), **bench.band_params(6, 80e-9))
    assert ".param bit0=0 bit1=1 bit2=1 stop=8e-08" in deck
    assert ".csparam stop={stop}" in deck
    with pytest.raises(ValueError):
        bench.with_params(deck, band=3)


def test_deck_reads_its_controls_and_probes():
    print("deck holds the supplies, controls file, probes and trapezoidal steps")
    text = (ROOT / "benches" / "vco.sp").read_text()
    assert text.startswith("* ")
    for line in ("Vdd vdd 0 {vdd}", "Vosc vosc 0 {vosc}", "Vb2 b2 0 {bit2*vdd}", ".include probes.spice",
                 "Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco", "Xdiv2 qp qn q2p q2n vbn vdd 0 cml_div2",
                 'file="controls.txt"', "method=trap", "set xtrtol=7", "tran $&tstep $&stop 0 $&tstep",
                 "stop=8n tstep=4.444p"):
        assert line in text


def test_sweep_steps_about_vcm():
    print("sweep points about a vcm of 1.12 V")
    bench = load_bench()
    segments = bench.sweep_segments(1.8, 1.12)
    assert segments[0] == ("vp", None)
    for control in ("vp", "vi"):
        values = [target for name, target in segments[1:] if name == control]
        assert None not in values
        assert 1.02 == pytest.approx(min(values, key=lambda value: abs(value - 1.02)))
        assert 1.22 == pytest.approx(min(values, key=lambda value: abs(value - 1.22)))
        assert min(values) == 0.0 and max(values) == pytest.approx(1.8)
        assert 1.2 not in values and 0.9 in values
        upward = values[:values.index(max(values)) + 1]
        assert upward == sorted(upward) and upward[0] > 1.12


def test_controls_hold_the_other_one_at_vcm():
    print("control rows of vp and vi about vcm, reaching past the end of the run")
    bench = load_bench()
    segments = [("vp", None), ("vp", 1.5), ("vi", 0.3), ("vi", None)]
    stop = bench.run_length(segments)
    rows = bench.control_rows(segments, 1.1, stop)
    times = [row[0] for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert times[-1] > stop
    assert [row[1] for row in rows] == pytest.approx([1.1, 1.1, 1.5, 1.5, 1.1, 1.1, 1.1, 1.1])
    assert [row[2] for row in rows] == pytest.approx([1.1, 1.1, 1.1, 1.1, 0.3, 0.3, 1.1, 1.1])


def test_controls_file_lines(tmp_path):
    print("controls file of a start-up alone")
    bench = load_bench()
    bench.write_controls(tmp_path, bench.control_rows([("vp", None)], 0.9, 8e-9))
    lines = (tmp_path / "controls.txt").read_text().splitlines()
    assert lines[0].startswith("#")
    assert lines[1:] == ["0 0.90000 0.90000", "8.5e-09 0.90000 0.90000"]


def test_sweep_adds_the_window_ends_to_vi_only():
    print("window ends of 0.89 and 1.46 V among the vi points")
    bench = load_bench()
    segments = bench.sweep_segments(1.8, 1.12, (0.89, 1.46))
    vi = [target for name, target in segments[1:] if name == "vi"]
    vp = [target for name, target in segments[1:] if name == "vp"]
    assert 0.89 in vi and 1.46 in vi
    assert 0.89 not in vp and 1.46 not in vp
    assert 1.5 not in vi and 1.5 in vp
    assert len(vi) == len(set(vi))


def test_window_comes_from_the_filter_deck(monkeypatch, tmp_path):
    print("vcm and exit trips from the filter and monitor at the tap level")
    bench = load_bench()
    time = np.arange(0, 8e-9, 1e-12)
    rows = np.column_stack([time, np.sin(2 * np.pi * 4e9 * time), time, np.full_like(time, 0.79)]).tolist()
    taps = []
    monkeypatch.setattr(bench.spice, "run", lambda text, folder, name: ("", 0.0))
    monkeypatch.setattr(bench.spice, "read_table", lambda path: rows)

    def measure_filter(run_dir, header, cells, tank):
        taps.append(tank)
        values = {"vcm": 1.1234, "vi_low": 0.899, "vi_low_release": 0.93, "vi_high_release": 1.42, "vi_high": 1.456}
        return values, None, 0.7

    monkeypatch.setattr(bench.blocks, "measure_filter", measure_filter)
    deck = bench.DECK.read_text()
    vcm, window, tap = bench.filter_window(tmp_path, deck, "header.spice", "cells.spice", 1.8)
    assert (vcm, *window, tap) == pytest.approx((1.1234, 0.899, 1.456, 0.79))
    assert taps == pytest.approx([0.79])


def test_window_fails_when_a_trip_is_missing(monkeypatch, tmp_path):
    print("filter run that found no trip")
    bench = load_bench()
    time = np.arange(0, 8e-9, 1e-12)
    rows = np.column_stack([time, np.sin(2 * np.pi * 4e9 * time), time, np.full_like(time, 0.79)]).tolist()
    monkeypatch.setattr(bench.spice, "run", lambda text, folder, name: ("vcm = 1.1\nctf = 0.7\nsupply = 1.8\n", 0.0))
    monkeypatch.setattr(bench.spice, "read_table", lambda path: rows)
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.filter_window(tmp_path, bench.DECK.read_text(), "header.spice", "cells.spice", 1.8)


def test_stress_rows_sweep_vi_then_vp_to_the_rails():
    print("stress case: vi from 0.3 V to vdd - 0.03 V at vcm, then vp 0.85 V either side, stopped at a rail")
    bench = load_bench()
    rows, stop = bench.stress_rows(1.89, 1.15)
    times = [row[0] for row in rows]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert rows[-1][0] > stop
    ramp = [row for row in rows if row[0] > bench.START and row[1] == pytest.approx(1.15)]
    assert min(row[2] for row in ramp) == pytest.approx(0.3)
    assert max(row[2] for row in ramp) == pytest.approx(1.86)
    held = {(round(vp, 3), round(vi, 3)) for _, vp, vi in rows if vp != pytest.approx(1.15)}
    assert held == {(0.3, 0.0), (1.89, 0.0), (1.89, 1.89), (0.3, 1.89)}


def test_stress_case_halves_the_step_until_the_peak_stands_still(monkeypatch, tmp_path):
    print("stress case: 1.9400, 1.9420, 1.94205 V at halved steps stops at the third")
    bench = load_bench()
    peaks = iter([1.9400, 1.9420, 1.94205])
    steps = []

    def run(deck, run_dir, name):
        steps.append(float(deck.split("tstep=")[1].split()[0]))
        return f"power = -4e-3\nhi0 = {next(peaks)}\nlo0 = -0.05\n", ""

    monkeypatch.setattr(bench.spice, "run", run)
    found = bench.stress_case(1, tmp_path, bench.DECK.read_text(), {("b0", "x0p"): "XM7"}, 1.89, 0.95)
    assert [step for step, _, _ in found] == pytest.approx([4.444e-12, 2.222e-12, 1.111e-12])
    assert steps == pytest.approx([4.444e-12, 2.222e-12, 1.111e-12])
    assert found[-1][1] == pytest.approx(1.94205) and "XM7 b0-x0p" in found[-1][2]


def test_stress_case_fails_when_the_peak_keeps_moving(monkeypatch, tmp_path):
    print("stress case whose peak moves by 1 mV at every step fails after five steps")
    bench = load_bench()
    peaks = iter([1.940 + 0.001 * index for index in range(10)])
    monkeypatch.setattr(bench.spice, "run", lambda deck, run_dir, name: (f"power = -4e-3\nhi0 = {next(peaks)}\nlo0 = 0\n", ""))
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.stress_case(1, tmp_path, bench.DECK.read_text(), {("b0", "x0p"): "XM7"}, 1.89, 0.95)


def test_band_run_fails_on_a_missing_probe():
    print("band run whose log lacks a stress extreme")
    bench = load_bench()
    assert bench.parse_log("power = -4e-3\nhi0 = 1.2\nlo0 = -0.1\n", 1) == {"power": -4e-3, "hi0": 1.2, "lo0": -0.1}
    with pytest.raises(bench.spice.SimulationError):
        bench.parse_log("power = -4e-3\nhi0 = 1.2\n", 1)


def test_windows_hold_their_control_after_the_ramp():
    print("measure windows of a sweep: each after its ramp, its control steady")
    bench = load_bench()
    segments = bench.sweep_segments(1.8, 1.12, (0.9, 1.45))
    stop = bench.run_length(segments, bench.SWEEP_SETTLE)
    rows = np.array(bench.control_rows(segments, 1.12, stop, bench.SWEEP_SETTLE))
    for index, (name, target) in enumerate(segments[1:], start=1):
        begin, end = bench.measure_window(index, bench.SWEEP_SETTLE)
        assert begin == pytest.approx(bench.segment_start(index, bench.SWEEP_SETTLE) + bench.RAMP + 1.0e-9)
        assert end == pytest.approx(bench.segment_start(index + 1, bench.SWEEP_SETTLE))
        column = 1 if name == "vp" else 2
        held = np.interp(np.linspace(begin, end, 20), rows[:, 0], rows[:, column])
        assert held == pytest.approx(np.full(20, target), abs=1e-9)
    assert stop == pytest.approx(bench.START + (len(segments) - 1) * (bench.RAMP + 1.0e-9 + bench.WINDOW_TIME))


def test_window_frequency_and_a_settling_window():
    print("frequency of a steady window, a window whose second half is 1% faster, and an empty one")
    bench = load_bench()
    time = np.arange(0, 3e-9, 2e-12)
    assert bench.frequency(time, np.sin(2 * np.pi * 4.1e9 * time), 0.5e-9, 3e-9, "steady") == pytest.approx(4.1e9,
                                                                                                          rel=1e-4)
    step = 1.75e-9
    phase = np.where(time < step, 4.0e9 * time, 4.0e9 * step + 4.04e9 * (time - step))
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.frequency(time, np.sin(2 * np.pi * phase), 0.5e-9, 3e-9, "stepped")
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.frequency(time, np.zeros_like(time), 0.5e-9, 3e-9, "flat")
