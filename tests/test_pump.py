# Charge pump bench measurements
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import pump  # noqa: E402


def test_mismatch_is_the_worst_point_either_way():
    up = [10.0, 10.2, 10.0]
    down = [10.0, 10.0, 9.9]
    print("mismatch of a 2 % step at one point")
    assert pump.mismatch_pct(up, down) == pytest.approx(100 * 0.2 / 10.1)
    assert pump.mismatch_pct(down, up) == pytest.approx(100 * 0.2 / 10.1)
    assert pump.mismatch_pct(up[::-1], down[::-1]) == pytest.approx(100 * 0.2 / 10.1)


def test_mismatch_rejects_garbled_sweeps():
    with pytest.raises(ValueError):
        pump.mismatch_pct([1.0, 2.0], [1.0])
    with pytest.raises(ValueError):
        pump.mismatch_pct([], [])
    with pytest.raises(ValueError):
        pump.mismatch_pct([1.0, float("nan")], [1.0, 1.0])
    with pytest.raises(ValueError):
        pump.mismatch_pct([-1.0], [-1.0])


def test_static_error_is_charge_over_current_with_sign():
    print("0.1 fC a cycle at 10 uA is 10 ps")
    assert pump.static_error_ps(0.1e-15, 10e-6, 1) == pytest.approx(10.0)
    assert pump.static_error_ps(-0.1e-15, 10e-6, 1) == pytest.approx(-10.0)
    assert pump.static_error_ps(0.8e-15, 10e-6, 8) == pytest.approx(10.0)
    assert pump.static_error_ps(0.1e-15, 20e-6, 1) == pytest.approx(5.0)


def test_static_error_rejects_bad_inputs():
    with pytest.raises(ValueError):
        pump.static_error_ps(1e-15, 0.0, 1)
    with pytest.raises(ValueError):
        pump.static_error_ps(1e-15, 10e-6, 0)
    with pytest.raises(ValueError):
        pump.static_error_ps(float("nan"), 10e-6, 1)


def test_worst_magnitude_keeps_sign_in_both_orders():
    assert pump.worst_magnitude([3.0, -7.0, 5.0]) == -7.0
    assert pump.worst_magnitude([5.0, -7.0, 3.0]) == -7.0
    assert pump.worst_magnitude([-2.0, 9.0]) == 9.0
    assert pump.worst_magnitude([9.0, -2.0]) == 9.0
    with pytest.raises(ValueError):
        pump.worst_magnitude([])
    with pytest.raises(ValueError):
        pump.worst_magnitude([1.0, float("nan")])


def test_trim_error_of_an_exact_geometric_set_is_zero():
    reference = 10e-6
    ideal = reference * pump.STEP ** (numpy.arange(16) - pump.MID_CODE)
    assert pump.trim_error_pct(ideal, reference) == pytest.approx(0.0, abs=1e-9)
    assert pump.trim_step_spread_pct(ideal) == pytest.approx(0.0, abs=1e-9)


def test_trim_error_finds_one_bad_code_wherever_it_is():
    reference = 10e-6
    ideal = reference * pump.STEP ** (numpy.arange(16) - pump.MID_CODE)
    for code in (0, 9, 15):
        bent = ideal.copy()
        bent[code] *= 1.03
        print(f"3 % high at code {code}")
        assert pump.trim_error_pct(bent, reference) == pytest.approx(3.0)
    print("a linear trim is far from geometric")
    linear = reference * (0.52 + (1.55 - 0.52) * numpy.arange(16) / 15)
    assert pump.trim_error_pct(linear, reference) > 5.0


def test_trim_catches_a_reversed_or_doubled_code():
    reference = 10e-6
    ideal = reference * pump.STEP ** (numpy.arange(16) - pump.MID_CODE)
    assert pump.trim_step_spread_pct(ideal[::-1]) > 10.0
    assert pump.trim_error_pct(2 * ideal, reference) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        pump.trim_error_pct(ideal[:15], reference)
    with pytest.raises(ValueError):
        pump.trim_error_pct(ideal, 0.0)


def test_cycle_charges_of_a_known_current():
    period = 8e-9
    time = numpy.linspace(0.0, 3 * period, 3001)
    current = numpy.full_like(time, 1e-6)
    current[time > 2 * period] = -1e-6
    cycles = pump.cycle_charges(time, current, period, 3)
    print("cycle charges", cycles)
    assert cycles[0] == pytest.approx(8e-15, rel=1e-3)
    assert cycles[1] == pytest.approx(8e-15, rel=1e-3)
    assert cycles[2] == pytest.approx(-8e-15, rel=1e-3)


def test_cycle_charges_of_a_short_pulse_are_its_area():
    period = 8e-9
    time = numpy.linspace(0.0, 2 * period, 16001)
    current = numpy.where((time > 2e-9) & (time < 2.3e-9), 10e-6, 0.0)
    cycles = pump.cycle_charges(time, current, period, 2)
    assert cycles[0] == pytest.approx(3e-15, rel=0.01)
    assert cycles[1] == pytest.approx(0.0, abs=1e-18)


def test_cycle_charges_reject_garbled_waveforms():
    time = numpy.linspace(0.0, 16e-9, 100)
    with pytest.raises(ValueError):
        pump.cycle_charges(time, numpy.zeros(99), 8e-9, 2)
    with pytest.raises(ValueError):
        pump.cycle_charges(time, numpy.zeros(100), 8e-9, 3)
    with pytest.raises(ValueError):
        pump.cycle_charges(time[::-1], numpy.zeros(100), 8e-9, 2)
    bad = numpy.zeros(100)
    bad[5] = numpy.nan
    with pytest.raises(ValueError):
        pump.cycle_charges(time, bad, 8e-9, 2)


def test_settled_charge_extrapolates_a_geometric_approach():
    final = -0.3e-15
    cycles = [final + 0.2e-15 * 0.8 ** index for index in range(10)]
    charge, last = pump.settled_charge(cycles)
    print("settled", charge, "last", last)
    assert last == pytest.approx(cycles[-1])
    assert charge == pytest.approx(final, rel=1e-6)


def test_settled_charge_never_reports_less_than_the_last_cycle():
    rising = [0.1e-15, 0.2e-15, 0.25e-15]
    falling = [0.25e-15, 0.2e-15, 0.1e-15]
    assert abs(pump.settled_charge(rising)[0]) >= 0.25e-15
    assert abs(pump.settled_charge(falling)[0]) >= 0.1e-15
    flat = [0.2e-15] * 4
    assert pump.settled_charge(flat) == (pytest.approx(0.2e-15), pytest.approx(0.2e-15))
    with pytest.raises(ValueError):
        pump.settled_charge([1e-15, 2e-15])
    with pytest.raises(ValueError):
        pump.settled_charge([1e-15, float("inf"), 2e-15])


def test_deck_holds_every_point_pump_and_driver():
    deck = pump.deck_text("header.spice", "cells.spice", "drivers.spice", 1.8)
    for volts in pump.POINTS_V:
        tag = pump.label(volts)
        for kind in pump.PUMPS:
            assert f"Xcp_{kind}{tag} up{tag} upb{tag} dn{tag} dnb{tag}" in deck
        assert f"Vhold{tag} hold{tag} 0 dc {volts}" in deck
    assert deck.count("sky130_fd_sc_hd__inv_4") == 4 * len(pump.POINTS_V)
    assert "{vdd}" in deck and "1.8 " not in deck.split(".control")[0]
    assert ".option method=trap" in deck
    print("the up and dn drive pulses coincide")
    up = [line for line in deck.splitlines() if line.startswith("Vsrc_up ")][0]
    dn = [line for line in deck.splitlines() if line.startswith("Vsrc_dn ")][0]
    assert up.split("pulse")[1] == dn.split("pulse")[1]


def test_missing_figure_or_measure_fails(tmp_path):
    with pytest.raises(pump.spice.SimulationError):
        pump.required({"up_p0p9_a": 1e-5}, "sink_p0p9_a")
    with pytest.raises(pump.spice.SimulationError):
        pump.evaluate(tmp_path, "no figures here\n", trim=False)


def test_settle_time_of_an_exponential():
    time = numpy.linspace(0.0, 1e-6, 10001)
    tau = 50e-9
    values = 0.9 * (1.0 - numpy.exp(-time / tau))
    settled = pump.settle_time(time, values, 0.9, 0.0, 0.009)
    print("settle of a 50 ns exponential to 1 %:", settled)
    assert settled == pytest.approx(tau * numpy.log(100.0), rel=0.01)
    late = pump.settle_time(time, values, 0.9, 100e-9, 0.009)
    assert late == pytest.approx(tau * numpy.log(100.0) - 100e-9, rel=0.02)


def test_settle_time_sees_a_late_excursion_and_fails_when_never_settled():
    time = numpy.linspace(0.0, 1e-6, 1001)
    values = numpy.full_like(time, 0.9)
    values[500] = 0.5
    assert pump.settle_time(time, values, 0.9, 0.0, 0.01) == pytest.approx(time[501])
    with pytest.raises(ValueError):
        pump.settle_time(time, numpy.zeros_like(time), 0.9, 0.0, 0.01)
    with pytest.raises(ValueError):
        pump.settle_time(time, values[:-1], 0.9, 0.0, 0.01)
    with pytest.raises(ValueError):
        pump.settle_time(time, values, 0.9, 0.0, 0.0)


def two_pole_loop(gain, first_hz, second_hz):
    frequency = numpy.logspace(2, 10, 801)
    response = gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    return frequency, 20 * numpy.log10(numpy.abs(response)), numpy.degrees(numpy.angle(response))


def test_phase_margin_of_a_known_two_pole_loop():
    frequency, gain_db, phase = two_pole_loop(1e4, 1e3, 1e8)
    crossing, margin = pump.phase_margin(frequency, gain_db, phase)
    print(f"crossing {crossing:.3g} Hz, margin {margin:.1f} deg")
    assert crossing == pytest.approx(9.95e6, rel=0.02)
    assert margin == pytest.approx(180 - 90 - numpy.degrees(numpy.arctan(9.95e6 / 1e8)), abs=0.5)
    frequency, gain_db, phase = two_pole_loop(1e4, 1e3, 1e6)
    crossing, margin = pump.phase_margin(frequency, gain_db, phase)
    assert margin < 20.0


def test_phase_margin_fails_without_a_crossing():
    frequency, gain_db, phase = two_pole_loop(1e4, 1e3, 1e8)
    with pytest.raises(ValueError):
        pump.phase_margin(frequency, gain_db - 200, phase)
    with pytest.raises(ValueError):
        pump.phase_margin(frequency[:400], gain_db[:400] + 200, phase[:400])
    with pytest.raises(ValueError):
        pump.phase_margin(frequency, gain_db[:-1], phase)


def test_loop_break_opens_only_the_replica_amplifier():
    cell = pathlib.Path(__file__).resolve().parent.parent / "cells" / "cp.spice"
    text = pump.broken_loop_cell(cell.read_text())
    assert text.startswith(".subckt cp_open ") and text.rstrip().endswith(".ends cp_open")
    assert "Xamp vrep_in out vpg" in text and "Lbreak vrep vrep_in" in text
    assert text.splitlines()[0].endswith(" inject")
    with pytest.raises(pump.spice.SimulationError):
        pump.broken_loop_cell("* nothing here\n")


def test_zero_crossing_of_a_known_line_in_both_orders():
    slope = -0.012e-15
    skews = [0.0, 30.0]
    charges = [0.3e-15 + slope * skew for skew in skews]
    print("0.3 fC at zero skew and 12 nA of slope cross at 25 ps")
    root, fitted = pump.zero_crossing(skews, charges)
    assert root == pytest.approx(25.0)
    assert fitted == pytest.approx(slope)
    assert pump.zero_crossing(skews[::-1], charges[::-1])[0] == pytest.approx(25.0)
    print("a lagging root comes out negative")
    charges = [-0.12e-15 + slope * skew for skew in skews]
    assert pump.zero_crossing(skews, charges)[0] == pytest.approx(-10.0)


def test_zero_crossing_uses_the_closest_bracket():
    skews = [0.0, 30.0, 120.0, 22.0, 28.0]
    charges = [0.3e-15, -0.06e-15, -5e-15, 0.036e-15, -0.036e-15]
    assert pump.zero_crossing(skews, charges)[0] == pytest.approx(25.0)
    print("a bracket wins over two small charges on one side")
    skews = [0.0, 30.0, -10.9, -0.9]
    charges = [-0.0822e-15, -0.5e-15, 0.127e-15, -0.0591e-15]
    root = pump.zero_crossing(skews, charges)[0]
    assert root == pytest.approx(-10.9 + 0.127 / 0.0186, abs=0.01)
    assert pump.zero_crossing(skews[::-1], charges[::-1])[0] == pytest.approx(root)
    print("without a bracket the two smallest charges extrapolate")
    assert pump.zero_crossing([0.0, 30.0, 60.0], [0.6e-15, 0.3e-15, 0.2e-15])[0] == pytest.approx(120.0)


def test_zero_crossing_rejects_a_wrong_sign_or_garbled_input():
    with pytest.raises(ValueError):
        pump.zero_crossing([0.0, 30.0], [-0.1e-15, 0.2e-15])
    with pytest.raises(ValueError):
        pump.zero_crossing([0.0], [0.1e-15])
    with pytest.raises(ValueError):
        pump.zero_crossing([0.0, 30.0], [0.1e-15])
    with pytest.raises(ValueError):
        pump.zero_crossing([0.0, 30.0], [0.1e-15, float("nan")])
    with pytest.raises(ValueError):
        pump.zero_crossing([10.0, 10.0], [0.1e-15, 0.2e-15])


def test_covered_accepts_a_short_extrapolation_only():
    assert pump.covered([0.0, 30.0], 12.0)
    assert pump.covered([0.0, 30.0], -pump.REFINE_HALF_SPAN_PS)
    assert not pump.covered([0.0, 30.0], -2 * pump.REFINE_HALF_SPAN_PS)
    assert not pump.covered([30.0, 0.0], 30.0 + 2 * pump.REFINE_HALF_SPAN_PS)


def test_offset_deck_crosses_the_pfd_into_both_pumps():
    skews = {0.6: [0.0, 30.0], 1.5: [-12.5, 7.5]}
    deck = pump.offset_deck_text("header.spice", "cells.spice", "extra.spice", skews, seed=3)
    print("pfd up drives the pumps' dn pins, pfd dn their up pins")
    assert "Xpfd0p6 ref0p6 div0p6 pfd_en up0p6 upb0p6 dn0p6 dnb0p6" in deck
    assert "Xcpi0p6 dn0p6 dnb0p6 up0p6 upb0p6 vi0p6 0 0 t0 t1 t2 t3 ibi0p6 vdd 0 cp" in deck
    assert "Xcpp1p5 dn1p5 dnb1p5 up1p5 upb1p5 vp1p5 0 0 t0 t1 t2 t3 ibp1p5 vdd 0 cp" in deck
    assert "Vhold1p5 hold1p5 0 dc 1.5" in deck and "Vhold_p hold_p 0 {vdd/2}" in deck
    assert deck.count(" sky130_fd_sc_hd__inv_1") == 4 and deck.count(" bias\n") == 2
    assert ".options seed=3" in deck and ".include extra.spice" in deck
    assert "1.8" not in deck and ".option method=trap" in deck
    assert "wrdata offset.txt i(Vmi0p6) i(Vmp0p6) i(Vmi1p5) i(Vmp1p5)" in deck
    with pytest.raises(ValueError):
        pump.offset_deck_text("h", "c", None, {0.6: [0.0, 30.0], 0.9: [0.0]})


def test_stepped_clock_lags_by_each_skew_in_turn():
    text = pump.stepped_clock("div", [0.0, 30.0], 2)
    values = [float(field.rstrip("n")) for field in text.split("pwl(")[1].rstrip(")").split()[0::2]]
    rises = values[1::4]
    print("rising edges", rises)
    first, period = pump.FIRST_EDGE_NS, pump.PERIOD_NS
    expected = [first, first + period, first + 2 * period + 0.030, first + 3 * period + 0.030]
    assert rises == pytest.approx(expected, abs=1e-4)
    assert numpy.all(numpy.diff(values) > 0)
    lead = pump.stepped_clock("div", [-12.5], 1)
    assert f"{first - 0.0125:.4f}n 0" in lead


def test_offset_charges_of_a_known_table(tmp_path):
    skews = {0.9: [0.0, 30.0]}
    period = pump.PERIOD_NS * 1e-9
    cycles = pump.OFFSET_CYCLES
    stop = (pump.FIRST_EDGE_NS - pump.WINDOW_LEAD_NS) * 1e-9 + 2 * cycles * period + 0.1e-9
    time = numpy.linspace(0.0, stop, 20001)
    phase = (time - pump.FIRST_EDGE_NS * 1e-9) % period
    pulse = (phase > 0.1e-9) & (phase < 0.4e-9)
    second = time > (pump.FIRST_EDGE_NS - pump.WINDOW_LEAD_NS) * 1e-9 + cycles * period
    integral = numpy.where(second, -0.5e-9, 1e-9) * pulse
    proportional = numpy.where(second, 0.0, -2e-9) * pulse
    rows = numpy.column_stack([time, integral, time, proportional])
    numpy.savetxt(tmp_path / "offset.txt", rows)
    charges = pump.offset_charges(tmp_path, skews)
    print("charges", charges)
    assert charges[(0.9, 0)][0] == pytest.approx(0.3e-18, rel=0.02)
    assert charges[(0.9, 0)][1] == pytest.approx(-0.6e-18, rel=0.02)
    assert charges[(0.9, 1)][0] == pytest.approx(-0.15e-18, rel=0.02)
    assert charges[(0.9, 1)][1] == pytest.approx(0.0, abs=1e-24)
    numpy.savetxt(tmp_path / "offset.txt", rows[:, :3])
    with pytest.raises(pump.spice.SimulationError):
        pump.offset_charges(tmp_path, skews)
    numpy.savetxt(tmp_path / "offset.txt", rows[: len(time) // 2])
    with pytest.raises(ValueError):
        pump.offset_charges(tmp_path, skews)
    with pytest.raises(FileNotFoundError):
        pump.offset_charges(tmp_path, skews, "missing")


def test_static_error_is_the_worst_root_with_its_sign_printed():
    history = {volts: ([0.0, 30.0], [0.1e-15, -0.2e-15]) for volts in pump.VI_POINTS_V}
    proportional = {(volts, skew): 0.0 for volts in pump.VI_POINTS_V for skew in (0.0, 30.0)}
    for order in (1, -1):
        roots = dict(zip(pump.VI_POINTS_V, [3.0, -21.0, 12.0, 20.0][::order]))
        result = pump.evaluate_offsets(roots, history, proportional)
        assert result["static_error_ps"] == pytest.approx(21.0)
        assert min(result[f"ii_static_error_{pump.label(volts)}_ps"] for volts in pump.VI_POINTS_V) == -21.0
    with pytest.raises(KeyError):
        pump.evaluate_offsets({0.6: 1.0}, history, proportional)


def test_extra_cells_add_only_what_the_netlist_lacks(tmp_path):
    given = tmp_path / "given.spice"
    given.write_text(".subckt cp a b\n.ends cp\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    path = pump.extra_cells(tmp_path, given)
    text = path.read_text()
    names = pump.defined(text)
    print("added", sorted(names))
    assert {"pfd", "bias", "opamp", "lf", "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_4"} <= names
    assert "cp" not in names and "sky130_fd_sc_hd__inv_1" not in names
    given.write_text(text + "\n.subckt cp a b\n.ends cp\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n")
    assert pump.extra_cells(tmp_path, given) is None


def test_bench_exits_non_zero_when_a_figure_is_missing(monkeypatch):
    def failing(corner, seed=None):
        raise pump.spice.SimulationError("offset.txt holds no data")
    monkeypatch.setattr(pump, "measure", failing)
    monkeypatch.setattr(sys, "argv", ["pump.py", "--corner", "tt"])
    assert pump.main() == 1


def test_offset_rounds_stop_when_no_root_is_covered(monkeypatch, tmp_path):
    print("a charge that never falls far enough must fail after the last round")
    monkeypatch.setattr(pump.spice, "run", lambda *args, **kwargs: ("", 0.0))

    def charges(run_dir, skews, name="offset"):
        return {(volts, index): (0.5e-15 - 1e-19 * skew, 0.0)
                for volts, values in skews.items() for index, skew in enumerate(values)}
    monkeypatch.setattr(pump, "offset_charges", charges)
    monkeypatch.setattr(pump, "zero_crossing", lambda skews, charges: (1e6 + max(skews), -1.0))
    with pytest.raises(pump.spice.SimulationError):
        pump.find_offsets(tmp_path, "h", "c", None)
