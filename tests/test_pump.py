# Charge pump bench measurements
import pathlib
import re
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


def test_settled_charge_takes_the_last_cycle_of_a_settled_pump():
    cycles = [0.2e-15, 0.2e-15 + 0.01e-15]
    charge, change = pump.settled_charge(cycles)
    assert charge == pytest.approx(cycles[-1])
    assert change == pytest.approx(0.01e-15)
    assert pump.settled_charge([0.3e-15, -0.2e-15, -0.2e-15]) == (pytest.approx(-0.2e-15), pytest.approx(0.0))


def test_settled_charge_refuses_a_pump_that_still_moves():
    with pytest.raises(ValueError, match="still moves"):
        pump.settled_charge([0.2e-15, 0.2e-15 + 1.1 * pump.SETTLED_FC * 1e-15])
    with pytest.raises(ValueError):
        pump.settled_charge([1e-15])
    with pytest.raises(ValueError):
        pump.settled_charge([1e-15, float("inf")])


def deck(name):
    return (pump.DECKS / f"{name}.sp").read_text()


def test_currents_deck_steps_one_pump_pair_through_every_point():
    text = deck("pump_currents")
    control = text.split(".control")[1]
    print("one bias cell and one pump of each kind, held in turn at each point")
    for kind in pump.PUMPS:
        assert f"Xcp_{kind} up upb dn dnb out_{kind} fup fdn t0 t1 t2 t3 ib{kind} vdd 0 cp" in text
    assert text.count(" bias\n") == 1 and text.count(" cp\n") == 2
    assert text.count(" sky130_fd_sc_hd__inv_4") == 4
    steps = control.split("alter Vhold dc = ")[1:]
    assert [float(step.split()[0]) for step in steps] == pump.POINTS_V
    for volts, step in zip(pump.POINTS_V, steps):
        tag = pump.label(volts)
        assert step.splitlines()[1:3] == ["op", f"print all > currents_op_{tag}"]
        for kind in pump.PUMPS:
            for name in ("excess", "sink", "ref"):
                assert f"let {name}_{kind}{tag}_a = " in step
    assert "1.8" not in text
    print("both paths on at code 9, forcing off")
    for line in ("Vsrc_up src_up 0 {vdd}", "Vsrc_upb src_upb 0 0", "Vsrc_dn src_dn 0 {vdd}", "Vsrc_dnb src_dnb 0 0",
                 "Vt0 t0 0 {vdd}", "Vt1 t1 0 0", "Vt2 t2 0 0", "Vt3 t3 0 {vdd}", "Vfup fup 0 0", "Vfdn fdn 0 0"):
        assert line in text.splitlines()
    assert pump.MID_CODE == 9


def test_trim_deck_decodes_every_code_into_its_bits():
    text = deck("pump_trim")
    assert "foreach code " + " ".join(str(code) for code in range(pump.CODES)) in text
    alters = {}
    for line in text.split("foreach code")[1].split("end")[0].splitlines():
        if line.strip().startswith("alter Vt"):
            bit = int(line.split()[1][2])
            alters[bit] = line.split("=", 1)[1].replace("supply", "1.0").replace("floor", "math.floor")
    assert sorted(alters) == [0, 1, 2, 3]
    import math
    print("each bit source is vdd where the code has that bit")
    for code in range(pump.CODES):
        levels = [eval(alters[bit].replace("$code", str(code)), {"math": math}) for bit in range(4)]
        assert levels == [float((code >> bit) & 1) for bit in range(4)], code
    print("forcing at code 9 with both paths idle, one forcing input at a time")
    after = text.split("\nend\n")[1]
    for line in ("alter Vt0 dc = supply", "alter Vt1 dc = 0", "alter Vt2 dc = 0", "alter Vt3 dc = supply",
                 "alter Vsrc_up dc = 0", "alter Vsrc_upb dc = supply", "alter Vsrc_dn dc = 0", "alter Vsrc_dnb dc = supply"):
        assert line in after.splitlines()
    assert after.index("alter Vfup dc = supply") < after.index("force_up_p_a") < after.index("alter Vfup dc = 0")
    assert after.index("alter Vfdn dc = supply") < after.index("force_dn_p_a")
    assert "Vhold0p9 hold0p9 0 dc 0.9" in text and ".csparam supply={vdd}" in text


def test_plain_decks_take_their_includes_parameters_and_seed():
    text = pump.plain_deck("pump_filter", "/run/header_tt.spice", "/run/bench_cells.spice", seed=4,
                           values={"preset_time": 5e-7, "stop": 1e-6})
    lines = text.splitlines()
    assert lines[1:5] == [".include /run/header_tt.spice", ".include /run/bench_cells.spice", ".options seed=4",
                          ".param preset_time=5e-07 stop=1e-06"]
    assert "tran 0.5n $&stop_time 0 0.5n uic" in text
    assert ".options seed" not in pump.plain_deck("pump_currents", "h.spice", "c.spice")
    with pytest.raises(pump.blocks.MeasurementError):
        pump.plain_deck("pump_filter", "h.spice", "c.spice", values={"skew": 1.0})


def test_loop_deck_writes_its_record_in_the_order_the_bench_reads():
    text = deck("pump_loop")
    names = pump.loop_names()
    assert names == ["p0p3", "i0p3", "p0p9", "i0p9", "p1p5", "i1p5"]
    assert "wrdata loop.txt " + " ".join(f"db_{name} phase_{name}" for name in names) in text
    for name in names:
        assert f"Xopen_{name} 0 high 0 high hold{name[1:]} 0 0 t0 t1 t2 t3 ib{name[0]}{name[1:]} vdd 0 inject_{name} cp_open" in text


def test_bench_cells_include_the_netlist_and_the_extras(tmp_path):
    path = pump.bench_cells(tmp_path, "/a/cells.spice", "/a/extra.spice", "loop_cells", ["/a/cp_open.spice"])
    assert path.read_text() == ".include /a/cells.spice\n.include /a/extra.spice\n.include /a/cp_open.spice\n"
    assert pump.bench_cells(tmp_path, "/a/cells.spice", None).read_text() == ".include /a/cells.spice\n"


def currents_logs(points=pump.POINTS_V):
    """Logs of the currents and trim decks with up 1 % over dn at every point and an exact geometric trim."""
    lines = []
    for kind in pump.PUMPS:
        for volts in points:
            tag = f"{kind}{pump.label(volts)}"
            lines += [f"excess_{tag}_a = 6.0e-07", f"sink_{tag}_a = 6.0e-05", f"ref_{tag}_a = 6.0e-05"]
    trim = [f"trim_{kind}_{code} = {6e-5 * pump.STEP ** (code - pump.MID_CODE):.10e}"
            for kind in pump.PUMPS for code in range(pump.CODES)]
    trim += ["force_up_p_a = 1.5e-05", "force_up_i_a = 1.6e-05", "force_dn_p_a = -1.4e-05", "force_dn_i_a = -1.3e-05"]
    return "\n".join(lines) + "\n", "\n".join(trim) + "\n"


def test_currents_figures_of_known_logs():
    log, trim = currents_logs()
    result = pump.evaluate(log, trim)
    print("up 1 % over dn:", result["ip_mismatch_0p9_pct"])
    assert result["ip_dn_0p9_ua"] == pytest.approx(60.0)
    assert result["ii_up_ua"] == pytest.approx(60.6)
    assert result["ip_mismatch_1p5_pct"] == pytest.approx(100 * 0.6 / 60.3)
    assert result["mismatch_pct"] == pytest.approx(100 * 0.6 / 60.3)
    assert result["ip_code15_ua"] == pytest.approx(60 * pump.STEP ** 6, rel=1e-9)
    assert result["ii_trim_error_pct"] == pytest.approx(0.0, abs=1e-6)
    print("forcing down is printed as a positive current")
    assert result["ip_force_dn_ua"] == pytest.approx(14.0) and result["ii_force_up_ua"] == pytest.approx(16.0)


def test_missing_repeated_or_garbled_figure_fails_naming_its_measure(tmp_path):
    log, trim = currents_logs()
    with pytest.raises(pump.spice.SimulationError, match="measure sink_p0p9_a failed"):
        pump.evaluate(log.replace("sink_p0p9_a", "sink_p0p9"), trim)
    with pytest.raises(pump.spice.SimulationError, match="measure trim_i_15 failed"):
        pump.evaluate(log, trim.replace("trim_i_15 = ", "trim_i_15 "))
    print("a measure printed twice, as an older deck's run could leave it in a joined log")
    with pytest.raises(pump.spice.SimulationError, match="force_dn_i_a printed 2 times"):
        pump.evaluate(log, trim + "force_dn_i_a = -1.3e-05\n")
    with pytest.raises(pump.spice.SimulationError, match="ref_i0p3_a is nan"):
        pump.evaluate(log.replace("ref_i0p3_a = 6.0e-05", "ref_i0p3_a = nan"), trim)
    with pytest.raises(pump.spice.SimulationError):
        pump.evaluate("no figures here\n", trim)


def operating_point(path, **nodes):
    base = {"vdd": 1.71, "vp_up": 1.43, "xlf_up.xr1.x0.t1": 1.42, "vforce_up#branch": -15.5,
            "m.xcp_up.xm31.msky130_fd_pr__nfet_01v8#dbody": -2.87}
    base.update(nodes)
    path.write_text("".join(f"{name} = {value:e}\n" for name, value in base.items()))
    return path


def test_rails_check_refuses_a_false_operating_point(tmp_path):
    print("device states and branch currents are left out, the nodes are in the rails")
    assert pump.check_rails(operating_point(tmp_path / "good"), 1.71) == 3
    print("the false solution seen at sf: the forced output at -7.2 V and Rp's body at -20.6 V")
    bad = operating_point(tmp_path / "bad", vp_up=-7.19759, **{"xlf_up.xr1.x0.t1": -20.563})
    with pytest.raises(pump.spice.SimulationError, match=r"2 nodes outside the rails, xlf_up.xr1.x0.t1 at -20.563"):
        pump.check_rails(bad, 1.71)
    with pytest.raises(pump.spice.SimulationError, match="vp_up at \\+2.100"):
        pump.check_rails(operating_point(tmp_path / "high", vp_up=2.1), 1.71)
    assert pump.check_rails(operating_point(tmp_path / "edge", vp_up=1.71 + 0.9 * pump.RAIL_MARGIN_V), 1.71)
    with pytest.raises(pump.spice.SimulationError, match="not written"):
        pump.check_rails(tmp_path / "missing", 1.71)
    (tmp_path / "empty").write_text("\n")
    with pytest.raises(pump.spice.SimulationError, match="no node voltages"):
        pump.check_rails(tmp_path / "empty", 1.71)


def test_log_check_fails_on_a_line_that_ngspice_goes_on_past():
    pump.check_log("Warning: xbias.xr1.xd0:ndiode: IKR too small - model effect disabled!\nvcm_27 = 1.2\n", "forced")
    for line in ("Warning: Vt9 t9 0 0 is not a valid voltage source line, ignored",
                 "Error: no such vector trim_p_3", "Undefined parameter [stop_time]", "no such command available: rnu"):
        with pytest.raises(pump.spice.SimulationError, match="forced"):
            pump.check_log(f"op\n{line}\n", "forced")


def test_a_failed_run_leaves_no_old_record_behind(monkeypatch, tmp_path):
    (tmp_path / "loop.txt").write_text("1 2 3 4\n")
    monkeypatch.setattr(pump.spice, "run", lambda text, run_dir, name="deck", timeout=None: ("", 0.0))
    pump.run_deck("* deck\n", tmp_path, "loop", ["loop.txt"])
    assert not (tmp_path / "loop.txt").exists()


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
    assert re.search(r"^Xamp vrep_in \S+ vpg ", text, re.MULTILINE) and "Lbreak vrep vrep_in" in text
    assert text.splitlines()[0].endswith(" inject")
    with pytest.raises(pump.spice.SimulationError):
        pump.broken_loop_cell("* nothing here\n")


SLOPE = -12e-6 * 1e-12
QUIET_LOG = f"quiet_points = 63\noffset_points = 3862\noffset_end_s = {pump.deck_stop():.6e}\noffset_crawled = 0\n"
CAPPED_LOG = "quiet_points = 63\noffset_points = 2600\noffset_end_s = 4.71e-08\noffset_crawled = 1\n"


def test_line_zero_finds_a_known_root_in_both_orders():
    skews = list(pump.OFFSET_SKEWS_PS)
    for root in (25.0, -40.0):
        charges = [SLOPE * (skew - root) for skew in skews]
        print(f"12 uA of slope through zero at {root:+.0f} ps")
        found, slope, intercept, residual = pump.line_zero(skews, charges)
        assert found == pytest.approx(root, abs=1e-9)
        assert slope == pytest.approx(SLOPE, rel=1e-9)
        assert intercept == pytest.approx(-SLOPE * root, rel=1e-9)
        assert residual == pytest.approx(0.0, abs=1e-24)
        assert pump.line_zero(skews[::-1], charges[::-1])[0] == pytest.approx(root, abs=1e-9)


def test_line_zero_residual_of_a_bent_middle_point():
    skews = [-60.0, -15.0, 30.0]
    charges = [SLOPE * (skew - 10.0) for skew in skews]
    bend = 0.01 * abs(SLOPE) * 90.0
    charges[1] -= bend
    print("a middle point low by 1 % of the span leaves two thirds of it as the worst residual")
    root, _, _, residual = pump.line_zero(skews, charges)
    assert residual == pytest.approx(2 * bend / 3, rel=1e-6)
    assert root == pytest.approx(10.0 - bend / 3 / abs(SLOPE), rel=1e-6)
    assert pump.line_zero(skews[::-1], charges[::-1])[3] == pytest.approx(residual)
    charges[1] -= 2 * pump.RESIDUAL_SHARE * abs(SLOPE) * 90.0
    with pytest.raises(ValueError, match="residual"):
        pump.line_zero(skews, charges)


def test_line_zero_rejects_a_rising_line_or_a_far_zero():
    skews = list(pump.OFFSET_SKEWS_PS)
    with pytest.raises(ValueError, match="does not fall"):
        pump.line_zero(skews, [-SLOPE * (skew - 10.0) for skew in skews])
    print("a zero just past the last skew passes, one far beyond it fails")
    assert pump.line_zero(skews, [SLOPE * (skew - 33.0) for skew in skews])[0] == pytest.approx(33.0)
    for root in (30.0 + 2 * pump.REACH_PS, -60.0 - 2 * pump.REACH_PS, 500.0):
        with pytest.raises(ValueError, match="outside"):
            pump.line_zero(skews, [SLOPE * (skew - root) for skew in skews])
        with pytest.raises(ValueError, match="outside"):
            pump.line_zero(skews[::-1], [SLOPE * (skew - root) for skew in skews[::-1]])


def test_a_far_zero_is_measured_again_around_where_the_line_puts_it():
    skews = list(pump.OFFSET_SKEWS_PS)
    for root in (66.6, -95.0):
        with pytest.raises(pump.OutOfReach) as caught:
            pump.line_zero(skews, [SLOPE * (skew - root) for skew in skews])
        assert caught.value.root == pytest.approx(root)
        again = pump.around(caught.value.root)
        print(f"zero at {root:+.1f} ps: second deck at {again}")
        assert again[1] == round(root) and again[2] - again[0] == 2 * pump.RESTEP_HALF_PS
        assert all(not -25.0 <= skew <= -5.0 for skew in again), "no skew where div leads by 10 to 21 ps"
        assert pump.line_zero(again, [SLOPE * (skew - root) for skew in again])[0] == pytest.approx(root)
    print("the smallest zeros beyond reach still keep the second deck out of the stalling skews")
    for root in (30.0 + pump.REACH_PS + 0.1, -60.0 - pump.REACH_PS - 0.1):
        assert all(not -21.0 <= skew <= -10.0 for skew in pump.around(root))


def test_line_zero_rejects_garbled_input():
    skews = list(pump.OFFSET_SKEWS_PS)
    charges = [SLOPE * (skew - 10.0) for skew in skews]
    for bad in (float("nan"), float("inf")):
        with pytest.raises(ValueError):
            pump.line_zero(skews, [charges[0], bad, charges[2]])
        with pytest.raises(ValueError):
            pump.line_zero([skews[0], bad, skews[2]], charges)
    with pytest.raises(ValueError):
        pump.line_zero(skews[:2], charges[:2])
    with pytest.raises(ValueError):
        pump.line_zero(skews, charges[:2])
    with pytest.raises(ValueError):
        pump.line_zero([0.0, 0.0, 0.0], charges)


def write_record(folder, integral, proportional, cycles=pump.OFFSET_CYCLES, name="offset", settle=0.0,
                 warm=pump.OFFSET_WARM_CYCLES):
    """An offset record whose pumps carry the given charges a cycle at each vi and skew.

    Each charge is a 0.3 ns pulse after the ref edge. The warm cycles before the first
    skew's and the first cycle after each step carry settle more, which the reader must leave out.
    """
    period = pump.PERIOD_NS * 1e-9
    start = (pump.FIRST_EDGE_NS - pump.WINDOW_LEAD_NS) * 1e-9
    count = warm + len(pump.OFFSET_SKEWS_PS) * cycles
    time = numpy.linspace(0.0, start + count * period + 0.1e-9, 40001)
    cycle = numpy.floor((time - start) / period).astype(int).clip(0, count - 1)
    counted = (cycle - warm).clip(0, None)
    unsettled = (cycle < warm) | (counted % cycles == 0)
    phase = (time - pump.FIRST_EDGE_NS * 1e-9) % period
    pulse = (phase > 0.1e-9) & (phase < 0.4e-9) & (time > start)
    columns = []
    for volts in pump.VI_POINTS_V:
        for table in (integral, proportional):
            charge = numpy.asarray(table[volts])[counted // cycles] + settle * unsettled * (1 + cycle)
            columns += [time, charge / 0.3e-9 * pulse]
    rows = numpy.column_stack(columns)
    numpy.savetxt(folder / f"{name}.txt", rows)
    return rows


def test_offset_charges_of_a_known_record(tmp_path):
    integral = {volts: [0.5e-15 + 0.1e-15 * index, 0.1e-15, -0.4e-15] for index, volts in enumerate(pump.VI_POINTS_V)}
    proportional = {volts: [-0.2e-15, 0.0, 0.3e-15] for volts in pump.VI_POINTS_V}
    write_record(tmp_path, integral, proportional, settle=1e-15)
    charges = pump.offset_charges(tmp_path)
    print("charges at 1.5 V", [charges[(1.5, position)] for position in range(3)])
    for volts in pump.VI_POINTS_V:
        for position in range(3):
            assert charges[(volts, position)][0] == pytest.approx(integral[volts][position], rel=0.01, abs=1e-19)
            assert charges[(volts, position)][1] == pytest.approx(proportional[volts][position], rel=0.01, abs=1e-19)


def test_offset_charges_fail_on_a_garbled_truncated_or_missing_record(tmp_path):
    table = {volts: [0.5e-15, 0.1e-15, -0.4e-15] for volts in pump.VI_POINTS_V}
    rows = write_record(tmp_path, table, table)
    print("a record cut short of the last cycle")
    numpy.savetxt(tmp_path / "offset.txt", rows[: len(rows) * 9 // 10])
    with pytest.raises(pump.spice.SimulationError, match="offset record"):
        pump.offset_charges(tmp_path)
    print("a record missing a column")
    numpy.savetxt(tmp_path / "offset.txt", rows[:, :-1])
    with pytest.raises(pump.spice.SimulationError):
        pump.offset_charges(tmp_path)
    print("a record with a word in it, then with a short row")
    numpy.savetxt(tmp_path / "offset.txt", rows)
    lines = (tmp_path / "offset.txt").read_text().splitlines()
    lines[100] = lines[100].replace(lines[100].split()[3], "garbled", 1)
    (tmp_path / "offset.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(pump.spice.SimulationError):
        pump.offset_charges(tmp_path)
    lines[100] = " ".join(lines[100].split()[:5])
    (tmp_path / "offset.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(pump.spice.SimulationError):
        pump.offset_charges(tmp_path)
    (tmp_path / "offset.txt").write_text("")
    with pytest.raises(pump.spice.SimulationError):
        pump.offset_charges(tmp_path)
    (tmp_path / "offset.txt").unlink()
    with pytest.raises(pump.spice.SimulationError, match="offset record"):
        pump.offset_charges(tmp_path)


def test_offset_deck_crosses_the_pfd_into_both_pumps_at_every_vi():
    deck = pump.offset_deck("header.spice", "cells.spice", seed=3)
    lines = deck.splitlines()
    print("pfd up drives the pumps' dn pins, pfd dn their up pins")
    for volts in pump.VI_POINTS_V:
        tag = pump.label(volts)
        assert f"Xpfd{tag} ref{tag} div{tag} pfd_en up{tag} upb{tag} dn{tag} dnb{tag}" in deck
        assert f"Xcpi{tag} dn{tag} dnb{tag} up{tag} upb{tag} vi{tag} 0 0 t0 t1 t2 t3 ibi{tag} vdd 0 cp" in deck
        assert f"Xcpp{tag} dn{tag} dnb{tag} up{tag} upb{tag} vp{tag} 0 0 t0 t1 t2 t3 ibp{tag} vdd 0 cp" in deck
        assert f"Vhold{tag} hold{tag} 0 dc {volts}" in deck and f"Rdiv{tag} src_div in_div{tag} 100" in deck
    assert deck.count(" sky130_fd_sc_hd__inv_1") == 2 * len(pump.VI_POINTS_V)
    assert deck.count(" bias\n") == len(pump.VI_POINTS_V)
    meters = " ".join(f"i(Vmi{pump.label(volts)}) i(Vmp{pump.label(volts)})" for volts in pump.VI_POINTS_V)
    assert f"wrdata offset.txt {meters}" in deck
    print("the seed follows the cells, the skews are filled in seconds")
    assert lines[1:4] == [".include header.spice", ".include cells.spice", ".options seed=3"]
    assert (".param skew_a=-6e-11 skew_b=0 skew_c=3e-11 cycles=3 warm=2 period=8e-09 first=1.5e-09 lead=1e-09 "
            "quiet=1.2e-09 quiet_points=96") in lines
    assert "+ point_pace=45 point_margin=400 point_step=200" in lines
    assert ".options seed" not in pump.offset_deck("header.spice", "cells.spice")
    print("each divider source carries its own cycles, the first warm cycles more, the third starts two runs late")
    assert "{first + skew_a} {edge} {edge} {high} {period} {warm + cycles})" in deck
    assert "{first + (warm + 2*cycles)*period + skew_c} {edge} {edge} {high} {period} {cycles})" in deck
    assert "stop={first - lead + (warm + 3*cycles)*period + 0.1n}" in deck
    assert "1.8" not in deck and ".option method=trap xmu=0.4" in deck
    with pytest.raises(ValueError):
        pump.offset_deck("header.spice", "cells.spice", skews=(-60.0, 30.0))


def test_offset_deck_ends_itself_when_its_steps_are_cut_before_the_first_edge():
    deck = pump.offset_deck("header.spice", "cells.spice")
    control = deck.split(".control")[1]
    print("the deck stops in the quiet time, counts its points, and quits above the limit before resuming")
    order = ["stop when time > $&quiet_time", "run", "let quiet_count = length(time)",
             'echo "quiet_points = $&quiet_count"', "if quiet_count > quiet_limit", "quit", "end",
             "let checkpoint = checkpoint_step", "let crawled = 0", "while checkpoint > 0", "delete all",
             "stop after $&checkpoint", "resume", "let point_count = length(time)",
             "let end_time = time[length(time) - 1]", "if end_time >= stop_time - 1e-12", "break", "end",
             "if point_count > pace * end_time * 1e9 + margin", "let crawled = 1", "break", "end",
             "let checkpoint = point_count + checkpoint_step", "end", 'echo "offset_points = $&point_count"',
             'echo "offset_end_s = $&end_time"', 'echo "offset_crawled = $&crawled"', "if crawled > 0", "quit",
             "end",
             "wrdata offset.txt"]
    found = [line.strip() for line in control.splitlines() if line.strip() and not line.startswith("*")]
    assert [line if not line.startswith("wrdata") else "wrdata offset.txt" for line in found[:len(order)]] == order
    assert ".csparam quiet_time={quiet}" in deck and ".csparam quiet_limit={quiet_points}" in deck
    assert ".csparam pace={point_pace}" in deck and ".csparam margin={point_margin}" in deck
    assert ".csparam checkpoint_step={point_step}" in deck and ".csparam stop_time={stop}" in deck
    print("the quiet time ends before the earliest divider edge")
    assert pump.FIRST_EDGE_NS * 1e3 + min(pump.OFFSET_SKEWS_PS) > pump.QUIET_NS * 1e3 + 100
    with pytest.raises(ValueError, match="inside the deck's first"):
        pump.offset_deck("header.spice", "cells.spice", skews=(-450.0, -410.0, -370.0))


def test_a_stalling_deck_is_refused_by_its_count(monkeypatch, tmp_path):
    assert pump.check_quiet("quiet_points = 63\n", "offset deck") == 63
    print("sample 2 at tt, slow there but finishing, passes")
    assert pump.check_quiet("quiet_points = 74\n", "offset deck") == 74
    print("the count of the stalled samples of the secant search at sf")
    with pytest.raises(pump.spice.SimulationError, match="offset deck: 110 time points .* above 96"):
        pump.check_quiet("quiet_points = 110\n", "offset deck")
    with pytest.raises(pump.spice.SimulationError, match="measure quiet_points failed"):
        pump.check_quiet("no count\n", "offset deck")
    monkeypatch.setattr(pump.spice, "run", lambda text, run_dir, name="deck", timeout=None: ("quiet_points = 110\n", 0.0))
    with pytest.raises(pump.spice.SimulationError, match="110 time points"):
        pump.find_offsets(tmp_path, "header.spice", "cells.spice", seed=3)


def test_find_offsets_fits_every_vi_and_names_a_failed_one(monkeypatch, tmp_path):
    skews = numpy.asarray(pump.OFFSET_SKEWS_PS)
    roots = dict(zip(pump.VI_POINTS_V, [3.0, -21.0, 12.0]))
    integral = {volts: SLOPE * (skews - root) for volts, root in roots.items()}
    proportional = {volts: 2 * SLOPE * (skews - roots[volts] - 5.0) for volts in pump.VI_POINTS_V}

    def run(text, run_dir, name="deck", timeout=None):
        assert ".include " in text and name == "offset"
        write_record(pathlib.Path(run_dir), integral, proportional)
        return QUIET_LOG, 0.0
    monkeypatch.setattr(pump.spice, "run", run)
    fits = pump.find_offsets(tmp_path, "header.spice", "cells.spice", seed=1)
    for volts, root in roots.items():
        print(f"vi {volts} V: zero {fits[volts]['root']:+.2f} ps against {root:+.0f} ps")
        assert fits[volts]["root"] == pytest.approx(root, abs=0.3)
        assert fits[volts]["proportional"] == pytest.approx(-2 * SLOPE * 5.0, rel=0.03)
    result = pump.evaluate_offsets(fits)
    assert result["static_error_ps"] == pytest.approx(21.0, abs=0.3)
    assert result["ii_static_error_1p2_ps"] == pytest.approx(-21.0, abs=0.3)
    assert result["ii_slope_1p2_ua"] == pytest.approx(12.0, rel=0.02)

    print("a rising line at 1.2 V fails and names its vi")
    integral[1.2] = -integral[1.2]
    with pytest.raises(ValueError, match="vi 1.2 V"):
        pump.find_offsets(tmp_path, "header.spice", "cells.spice")


def test_record_fit_finds_a_known_zero_in_both_orders_of_the_skews(tmp_path):
    roots = dict(zip(pump.VI_POINTS_V, [-7.0, 14.0, -33.0]))
    for skews in (pump.OFFSET_SKEWS_PS, pump.OFFSET_SKEWS_PS[::-1]):
        order = numpy.asarray(skews)
        integral = {volts: SLOPE * (order - root) for volts, root in roots.items()}
        proportional = {volts: 2 * SLOPE * (order - root + 4.0) for volts, root in roots.items()}
        write_record(tmp_path, integral, proportional)
        charges = pump.offset_charges(tmp_path, skews=skews)
        for volts, root in roots.items():
            fit = pump.fit_offset(volts, skews, charges)
            print(f"skews {skews}, vi {volts} V: zero {fit['root']:+.2f} ps against {root:+.0f} ps")
            assert fit["root"] == pytest.approx(root, abs=0.3)
            assert fit["slope"] == pytest.approx(SLOPE, rel=0.02)
            assert fit["proportional"] == pytest.approx(8 * SLOPE, rel=0.03)
    print("the reversed record read against the deck's own order rises, and is refused")
    with pytest.raises(ValueError, match="does not fall"):
        pump.fit_offset(0.8, pump.OFFSET_SKEWS_PS, charges)


def test_find_offsets_fails_on_a_missing_or_garbled_record_and_never_reads_an_old_one(monkeypatch, tmp_path):
    skews = numpy.asarray(pump.OFFSET_SKEWS_PS)
    table = {volts: SLOPE * (skews - 5.0) for volts in pump.VI_POINTS_V}
    rows = write_record(tmp_path, table, table)
    print("a run that writes no record, with an earlier run's record in the folder")
    monkeypatch.setattr(pump.spice, "run", lambda text, run_dir, name="deck", timeout=None: (QUIET_LOG, 0.0))
    with pytest.raises(pump.spice.SimulationError, match="offset record .* not found"):
        pump.find_offsets(tmp_path, "header.spice", "cells.spice")

    def garbled(text, run_dir, name="deck", timeout=None):
        numpy.savetxt(pathlib.Path(run_dir) / "offset.txt", rows[:, :-2])
        return QUIET_LOG, 0.0
    monkeypatch.setattr(pump.spice, "run", garbled)
    with pytest.raises(pump.spice.SimulationError, match="offset record"):
        pump.find_offsets(tmp_path, "header.spice", "cells.spice")


def test_static_error_is_the_worst_root_in_either_order():
    for order in (1, -1):
        values = [3.0, -21.0, 12.0, 20.0][::order]
        fits = {volts: {"root": root, "slope": SLOPE, "residual": 0.0, "proportional": 0.0}
                for volts, root in zip(pump.VI_POINTS_V, values)}
        result = pump.evaluate_offsets(fits)
        assert result["static_error_ps"] == pytest.approx(21.0)
        assert min(result[f"ii_static_error_{pump.label(volts)}_ps"] for volts in pump.VI_POINTS_V) == -21.0
    with pytest.raises(KeyError):
        pump.evaluate_offsets({0.8: fits[0.8]})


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
    def failing(corner, seed=None, overrides=None):
        raise pump.spice.SimulationError("offset.txt holds no data")
    monkeypatch.setattr(pump, "measure", failing)
    monkeypatch.setattr(sys, "argv", ["pump.py", "--corner", "tt"])
    assert pump.main() == 1


def test_a_failed_measure_is_named_and_never_read():
    log, trim = currents_logs()
    print("ngspice's own report of a measure it could not take")
    failed = " .meas tran sink_p0p9_a when v(out)=0.5 rise=1 failed!\n"
    with pytest.raises(pump.spice.SimulationError, match="pump_currents.sp: measure sink_p0p9_a failed"):
        pump.evaluate(failed + log, trim)
    with pytest.raises(pump.spice.SimulationError, match="pump_trim.sp: measure trim_p_4 failed"):
        pump.evaluate(log, trim + "trim_p_4 = failed\n")
    with pytest.raises(pump.spice.SimulationError, match="forced: measure vcm failed"):
        pump.check_log("meas tran vcm avg v(vcm_free) from=1n to=2n failed!\n", "forced")
    print("a figure that is not a number stops the bench before anything is printed")
    with pytest.raises(pump.spice.SimulationError, match="static_error_ps is nan"):
        pump.check_figures({"vcm_v": 1.2, "static_error_ps": float("nan")})


def sample_run(monkeypatch, tmp_path, capsys, write, log=QUIET_LOG):
    """The bench's main on mismatch sample 3 at sf, with ngspice replaced by write(run_dir)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setattr(pump.spice, "header", lambda run_dir, corner, **overrides: pathlib.Path(run_dir) / "header.spice")
    monkeypatch.setattr(pump.netlist, "bench_netlist", lambda names, run_dir: pathlib.Path(run_dir) / "cells.spice")
    monkeypatch.setattr(pump, "extra_cells", lambda run_dir, cells: None)

    def run(text, run_dir, name="deck", timeout=None):
        assert name == "offset" and ".options seed=3" in text
        write(pathlib.Path(run_dir))
        return log, 0.0
    monkeypatch.setattr(pump.spice, "run", run)
    monkeypatch.setattr(sys, "argv", ["pump.py", "--corner", "sf", "--seed", "3"])
    code = pump.main()
    out, err = capsys.readouterr()
    return code, out, err


def test_a_sample_with_a_missing_or_garbled_record_fails_naming_sample_and_deck(monkeypatch, tmp_path, capsys):
    skews = numpy.asarray(pump.OFFSET_SKEWS_PS)
    table = {volts: SLOPE * (skews - 5.0) for volts in pump.VI_POINTS_V}
    rows = write_record(tmp_path, table, table)
    print("a record whose middle row has lost a column")
    text = (tmp_path / "offset.txt").read_text().splitlines()
    text[len(text) // 2] = " ".join(text[len(text) // 2].split()[:-1])

    code, out, err = sample_run(monkeypatch, tmp_path, capsys,
                                lambda folder: (folder / "offset.txt").write_text("\n".join(text) + "\n"))
    assert code == 1
    assert err.startswith("pump: FAILED at sf, sample 3: deck pump_offset.sp: offset record ")
    assert "static_error_ps" not in out and "cpu_minutes = " in out

    print("a run that leaves no record")
    code, out, err = sample_run(monkeypatch, tmp_path, capsys, lambda folder: None)
    assert code == 1
    assert "FAILED at sf, sample 3: deck pump_offset.sp: offset record" in err and "not found" in err
    assert "static_error_ps" not in out

    print("a deck that ended itself before stalling")
    code, out, err = sample_run(monkeypatch, tmp_path, capsys, lambda folder: None, log="quiet_points = 110\n")
    assert code == 1 and "FAILED at sf, sample 3: deck pump_offset.sp: offset deck: 110 time points" in err

    print("and the same sample with a whole record gives its figure")
    code, out, err = sample_run(monkeypatch, tmp_path, capsys, lambda folder: numpy.savetxt(folder / "offset.txt", rows))
    assert code == 0 and "FAILED" not in err
    figure = re.search(r"^static_error_ps = (\S+)$", out, re.MULTILINE)
    assert float(figure.group(1)) == pytest.approx(5.0, abs=0.3)


KNEE_OFFSET_V = 0.05 / 1.025
HIGH_KNEE_OFFSET_V = (0.05 + 0.025 * 0.01 - 0.01) / 1.025


def flat_sweep(top=1.45, bottom=0.45):
    """Up steady at 60 uA, dn falling off 10 % a 0.1 V above top and below bottom."""
    volts = numpy.round(numpy.arange(0.3, 1.7001, 0.05), 4)
    up = numpy.full(volts.size, 60e-6)
    down = up * (1.0 - numpy.clip(volts - top, 0.0, None) - numpy.clip(bottom - volts, 0.0, None))
    return volts, up, down


def test_balanced_range_of_a_known_fall_off():
    volts, up, down = flat_sweep()
    print("dn falls 1 %/10 mV past each knee, so 5 % of the mean is reached 0.05/1.025 V beyond it")
    bottom, top = pump.balanced_range(volts, up, down, 0.9)
    assert top == pytest.approx(1.45 + KNEE_OFFSET_V, abs=1e-6)
    assert bottom == pytest.approx(0.45 - KNEE_OFFSET_V, abs=1e-6)
    print("swapping up and dn gives the same range")
    assert pump.balanced_range(volts, down, up, 0.9) == pytest.approx((bottom, top))
    print("a tighter tolerance narrows it")
    assert pump.balanced_range(volts, up, down, 0.9, tolerance_pct=2.0)[1] < top


def test_balanced_range_keeps_a_balanced_sweep_end_and_starts_between_points():
    volts, up, down = flat_sweep(top=2.0, bottom=0.0)
    assert pump.balanced_range(volts, up, down, 1.37) == pytest.approx((0.3, 1.7))
    volts, up, down = flat_sweep(top=1.40)
    bottom, top = pump.balanced_range(volts, up, down, 1.43)
    assert top == pytest.approx(1.40 + KNEE_OFFSET_V, abs=1e-6)


def test_balanced_range_stops_at_the_first_unbalanced_point_above():
    volts, up, down = flat_sweep()
    down = down.copy()
    down[numpy.isclose(volts, 1.2)] *= 0.5
    print("a bad point at 1.2 V ends the range below 1.2 V")
    assert 1.15 < pump.balanced_range(volts, up, down, 0.9)[1] < 1.2


def test_balanced_range_rejects_an_unbalanced_center_or_garbled_sweep():
    volts, up, down = flat_sweep()
    with pytest.raises(ValueError):
        pump.balanced_range(volts, up, down, 1.65)
    with pytest.raises(ValueError):
        pump.balanced_range(volts, up, down, 1.9)
    with pytest.raises(ValueError):
        pump.balanced_range(volts[::-1], up, down, 0.9)
    with pytest.raises(ValueError):
        pump.balanced_range(volts, up[:-1], down, 0.9)
    bad = up.copy()
    bad[3] = numpy.nan
    with pytest.raises(ValueError):
        pump.balanced_range(volts, bad, down, 0.9)


def test_mismatch_at_interpolates_with_sign():
    volts = numpy.array([1.0, 1.1])
    up = numpy.array([60e-6, 60e-6])
    down = numpy.array([60e-6, 50e-6])
    print("halfway, dn is 55 uA against 60 uA up")
    assert pump.mismatch_at(volts, up, down, 1.05) == pytest.approx(100 * 5 / 57.5)
    assert pump.mismatch_at(volts, down, up, 1.05) == pytest.approx(-100 * 5 / 57.5)
    with pytest.raises(ValueError):
        pump.mismatch_at(volts, up, down, 1.2)
    with pytest.raises(ValueError):
        pump.mismatch_at(volts, -up, -down, 1.05)


def test_temperature_figures_need_every_name_at_every_temperature():
    log = "vcm_-40 = 1.1\nvcm_27 = 1.2\nforced_up_125 = 1.4\nvcm_125 = 1.25e+00\nnoise line\n"
    table = pump.temperature_figures(log, ["vcm"])
    assert table[("vcm", -40)] == 1.1 and table[("vcm", 125)] == 1.25
    assert pump.temperature_figures(log, ["forced_up"], (125,))[("forced_up", 125)] == 1.4
    with pytest.raises(pump.spice.SimulationError):
        pump.temperature_figures(log, ["forced_up"])
    assert pump.temperature_label(-40) == "m40" and pump.temperature_label(125) == "125"


def write_compliance(folder, temperatures, shifts):
    """Sweeps whose balanced top is 1.45 V plus a shift at each temperature, integral pump 1 % high."""
    lines = []
    for celsius, shift in zip(temperatures, shifts):
        volts, up, down = flat_sweep(top=1.45 + shift)
        rows = numpy.column_stack([volts, up, volts, down, volts, up * 1.01, volts, down])
        numpy.savetxt(folder / f"compliance_{celsius}.txt", rows)
        lines += [f"vcm_{celsius} = 1.2", f"forced_up_{celsius} = {1.35 + shift}", f"forced_dn_{celsius} = 1.05",
                  f"force_up_{celsius} = 8e-6", f"force_dn_{celsius} = 8.2e-6"]
    return "\n".join(lines) + "\n"


def test_compliance_figures_take_the_worst_temperature_in_either_order(tmp_path):
    temperatures = (-40, 27, 125)
    for shifts in ((0.0, 0.05, -0.05), (-0.05, 0.05, 0.0)):
        log = write_compliance(tmp_path, temperatures, shifts)
        result = pump.evaluate_compliance(tmp_path, log, temperatures)
        print(shifts, result["balanced_top_v"], result["forced_margin_v"])
        print("the integral pump, 1 % high, reaches 5 % first")
        assert result["balanced_top_v"] == pytest.approx(1.40 + HIGH_KNEE_OFFSET_V, abs=1e-6)
        assert result["ip_balanced_top_m40_v"] == pytest.approx(1.45 + shifts[0] + KNEE_OFFSET_V, abs=1e-6)
        assert result["forced_top_v"] == pytest.approx(1.40)
        assert result["forced_margin_v"] == pytest.approx(0.10 + HIGH_KNEE_OFFSET_V, abs=1e-6)
        assert result["forced_mismatch_pct"] == pytest.approx(100 * 0.01 / 1.005, rel=1e-3)
        assert result["force_dn_27_ua"] == pytest.approx(8.2)


def test_compliance_fails_on_a_missing_or_short_sweep(tmp_path):
    temperatures = (-40, 27, 125)
    log = write_compliance(tmp_path, temperatures, (0.0, 0.0, 0.0))
    with pytest.raises(pump.spice.SimulationError):
        pump.evaluate_compliance(tmp_path, log.replace("vcm_27", "vcm_28"), temperatures)
    rows = numpy.loadtxt(tmp_path / "compliance_27.txt")
    numpy.savetxt(tmp_path / "compliance_27.txt", rows[:-3])
    with pytest.raises(pump.spice.SimulationError):
        pump.evaluate_compliance(tmp_path, log, temperatures)
    (tmp_path / "compliance_27.txt").unlink()
    with pytest.raises(FileNotFoundError):
        pump.evaluate_compliance(tmp_path, log, temperatures)


def test_compliance_decks_sweep_the_lowest_supply_over_temperature():
    deck = (pump.DECKS / "pump_compliance.sp").read_text()
    forced = (pump.DECKS / "pump_forced.sp").read_text()
    start, stop, step = pump.SWEEP_V
    assert f"dc Vhold {start:g} {stop:g} {step:g}" in deck
    assert step <= 0.05 and start <= 0.7 and stop >= 1.55
    for text in (deck, forced):
        assert text.startswith("* ") and "Vdd vdd 0 {vdd}" in text
        assert "foreach celsius " + " ".join(str(c) for c in pump.TEMPERATURES) in text
    assert "Xcp_up off on off on pump_up on off" in forced
    assert "Xcp_dn off on off on pump_dn off on" in forced
    assert pump.COMPLIANCE_VDD == 1.71


def test_filter_settling_follows_vcm_wherever_it_sits(tmp_path):
    preset = pump.PRESET_NS * 1e-9
    time = numpy.linspace(0.0, 2 * preset, 4001)
    for level in (0.9, 1.3):
        vcm = level * (1.0 - numpy.exp(-time / 20e-9))
        vi = numpy.where(time < preset, 0.3, vcm + (0.3 - level) * numpy.exp(-(time - preset) / 40e-9))
        rows = numpy.column_stack([time, vcm, time, vi, time, numpy.full_like(time, 1.8)])
        numpy.savetxt(tmp_path / "filter.txt", rows)
        log = "rp_ohm = 20000\ncp_f = 4e-13\nci_f = 1.07e-11\n"
        result = pump.evaluate_filter(tmp_path, log, 1.8)
        print(f"vcm {level} V: settles in {result['vcm_settle_ns']:.1f} ns, preset in {result['preset_settle_ns']:.1f} ns")
        assert result["vcm_v"] == pytest.approx(level, rel=1e-6)
        assert result["vcm_settle_ns"] == pytest.approx(20 * numpy.log(100), rel=0.02)
        assert result["preset_settle_ns"] == pytest.approx(40 * numpy.log(100), rel=0.02)
    with pytest.raises(pump.spice.SimulationError):
        pump.evaluate_filter(tmp_path, "rp_ohm = 20000\n", 1.8)
    numpy.savetxt(tmp_path / "filter.txt", rows[time < preset])
    with pytest.raises(ValueError):
        pump.evaluate_filter(tmp_path, log, 1.8)


def test_a_crawling_deck_runs_once_more_with_plain_steps_and_fails_when_both_crawl(monkeypatch, tmp_path):
    skews = numpy.asarray(pump.OFFSET_SKEWS_PS)
    table = {volts: SLOPE * (skews - 5.0) for volts in pump.VI_POINTS_V}
    rows = write_record(tmp_path, table, table)
    seen = []

    def run(text, run_dir, name="deck", timeout=None):
        seen.append(pump.PLAIN_STEPS in text and pump.DAMPED_STEPS not in text)
        if len(seen) == 1:
            return CAPPED_LOG, 0.0
        numpy.savetxt(pathlib.Path(run_dir) / "offset.txt", rows)
        return QUIET_LOG, 0.0
    monkeypatch.setattr(pump.spice, "run", run)
    print("a deck that crawls with damped steps is read from its rerun with plain steps")
    fits = pump.find_offsets(tmp_path, "header.spice", "cells.spice", seed=3)
    assert seen == [False, True]
    assert all(fit["root"] == pytest.approx(5.0, abs=0.3) for fit in fits.values())

    print("crawling both ways, the deck fails and no record is read")
    monkeypatch.setattr(pump.spice, "run", lambda text, run_dir, name="deck", timeout=None: (CAPPED_LOG, 0.0))
    with pytest.raises(pump.spice.SimulationError, match="fell behind its pace with damped and with plain"):
        pump.find_offsets(tmp_path, "header.spice", "cells.spice", seed=3)
