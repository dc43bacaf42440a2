"""Measurements of the PFD testbench on an ideal detector with known answers."""
import importlib.util
import pathlib
import re

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("pfd_bench", ROOT / "benches" / "pfd.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

VDD = 1.8
STEP_NS = 0.002


def pulses(time, intervals):
    wave = numpy.zeros_like(time)
    for start, stop in intervals:
        wave[(time >= start) & (time < stop)] = VDD
    return wave


def ideal_detector(delay=0.4, reset=0.3, gain=1.0, skew=0.0, sample=1.0, swap=False):
    """Waveforms of a tristate detector whose outputs rise delay after their clocks."""
    ref_edges, div_edges, phases, kinds, stop = bench.schedule()
    time = numpy.arange(0.0, stop, STEP_NS)
    up, dn, lk_up, lk_dn = [], [], [], []
    enabled = [kind != "disabled" for kind in kinds]
    for ref, div, on in zip(ref_edges, div_edges, enabled):
        if not on:
            continue
        end = max(ref, div) + delay + reset
        up_start = end - reset - gain * (max(ref, div) - ref)
        dn_start = end - reset - gain * (max(ref, div) - div)
        up.append((up_start, end))
        dn.append((dn_start, end))
        if up_start < ref + sample < end:
            lk_up.append((ref + sample, ref + bench.PERIOD_NS + sample))
        if dn_start < div + sample < end:
            lk_dn.append((div + sample, div + bench.PERIOD_NS + sample))
    wave = {
        "ref": pulses(time, [(edge, edge + 4.0) for edge in ref_edges]),
        "div": pulses(time, [(edge, edge + 4.0) for edge in div_edges]),
        "en": pulses(time, [(ref_edges[bench.DISABLED_CYCLES] - 4.0, stop)]),
        "up": pulses(time, up),
        "dn": pulses(time, dn),
        "lk_up": pulses(time, lk_up),
        "lk_dn": pulses(time, lk_dn),
        "xpfd.ref_late": pulses(time, [(edge + sample, edge + sample + 4.0) for edge in ref_edges]),
        "xpfd.div_late": pulses(time, [(edge + sample, edge + sample + 4.0) for edge in div_edges]),
    }
    wave["upb"] = VDD - pulses(time, [(start + skew, stop + skew) for start, stop in up])
    wave["dnb"] = VDD - pulses(time, [(start, stop) for start, stop in dn])
    if swap:
        wave["up"], wave["dn"] = wave["dn"], wave["up"]
        wave["upb"], wave["dnb"] = wave["dnb"], wave["upb"]
        wave["lk_up"], wave["lk_dn"] = wave["lk_dn"], wave["lk_up"]
    return time, wave, ref_edges, phases, kinds


def analysed(**options):
    time, wave, ref_edges, phases, kinds = ideal_detector(**options)
    result, _ = bench.analyse(time, wave, VDD, ref_edges, phases, kinds)
    return result


def test_ideal_detector_reads_back():
    print("pfd: ideal detector")
    result = analysed()
    assert result["gain"] == pytest.approx(1.0, abs=0.01)
    assert result["gain_small"] == pytest.approx(1.0, abs=0.05)
    assert result["reset_pulse_ps"] == pytest.approx(300, abs=5)
    assert result["disabled_pulse_ns"] == 0.0
    assert abs(result["enable_error_ps"]) < 5
    assert result["lock_div_late_ok"] == 1.0
    assert result["lock_div_early_ok"] == 1.0
    assert result["lock_zero_ok"] == 1.0
    assert result["sample_after_ref_ns"] == pytest.approx(1.0, abs=0.01)
    assert result["sample_after_up_ns"] == pytest.approx(0.6, abs=0.01)
    assert result["skew_up_ps"] < 3
    assert result["slip_dn_share"] > 0.7


def test_half_gain_is_seen():
    print("pfd: detector of half the gain")
    result = analysed(gain=0.5)
    assert result["gain"] == pytest.approx(0.5, abs=0.01)
    assert result["gain_small"] == pytest.approx(0.5, abs=0.05)


def test_swapped_outputs_give_negative_gain():
    print("pfd: up and dn swapped")
    result = analysed(swap=True)
    assert result["gain"] == pytest.approx(-1.0, abs=0.01)
    assert result["lock_div_late_ok"] == 0.0
    assert result["slip_dn_share"] < 0.3


def test_skew_and_reset_are_measured():
    print("pfd: skewed complement, long reset")
    result = analysed(skew=0.03, reset=0.5)
    assert result["skew_up_ps"] == pytest.approx(30, abs=3)
    assert result["skew_dn_ps"] < 3
    assert result["reset_pulse_ps"] == pytest.approx(500, abs=5)


def test_early_sample_flags_zero_error():
    print("pfd: sampler inside the reset pulse")
    assert analysed(sample=0.5)["lock_zero_ok"] == 0.0


def test_linear_fit_is_exact_on_a_line_either_order():
    print("pfd: fit on a known line")
    slope, offset, residual = bench.linear_fit([-1, 0, 2], [-2.5, -0.5, 3.5])
    assert (slope, offset) == (pytest.approx(2.0), pytest.approx(-0.5))
    assert residual < 1e-9
    assert bench.linear_fit([2, 0, -1], [3.5, -0.5, -2.5])[0] == pytest.approx(2.0)


def test_missing_complement_fails():
    print("pfd: complement held still")
    time, wave, *_ = ideal_detector()
    with pytest.raises(ValueError):
        bench.edge_skew(time, wave["up"], numpy.full_like(time, VDD), VDD / 2)


def test_missing_signal_fails():
    print("pfd: trace missing")
    time, wave, ref_edges, phases, kinds = ideal_detector()
    del wave["lk_dn"]
    with pytest.raises(KeyError):
        bench.analyse(time, wave, VDD, ref_edges, phases, kinds)


def test_garbled_table_fails(tmp_path):
    print("pfd: garbled table")
    path = tmp_path / "pfd_tran.txt"
    path.write_text("0 1 2\n1 2 3\n")
    with pytest.raises(bench.spice.SimulationError):
        bench.read_waves(path)


def test_sweep_deck_takes_the_schedule():
    print("pfd: sweep deck parameters against the schedule")
    text = bench.blocks.deck_text("pfd", "header.spice", "cells.spice", bench.sweep_values())
    declared = set(re.findall(r"\bph(\d+)=", text))
    assert declared == {str(index + 1) for index in range(len(bench.SWEEP_NS))}


def test_schedule_check_catches_a_moved_edge():
    print("pfd: deck edges against the schedule")
    time, wave, ref_edges, phases, kinds = ideal_detector()
    _, div_edges, _, _, stop = bench.schedule()
    bench.check_schedule(time, wave, VDD, ref_edges, div_edges, stop)
    moved = list(div_edges)
    moved[5] += 0.3
    with pytest.raises(ValueError):
        bench.check_schedule(time, wave, VDD, ref_edges, moved, stop)


def match_waves(dn_rises=True):
    """One period of a detector whose dn path is 50 ps late, 20 ps of it in its flip-flop."""
    time = numpy.arange(0.0, 6.0, STEP_NS)
    wave = {
        "ref": pulses(time, [(4.5, 6.0)]),
        "div": pulses(time, [(4.5, 6.0)]),
        "xpfd.qup": pulses(time, [(4.7, 5.2)]),
        "xpfd.qdn": pulses(time, [(4.72, 5.21)]),
        "up": pulses(time, [(4.9, 5.3)]),
        "dn": pulses(time, [(4.95, 5.32)] if dn_rises else []),
        "upb": VDD - pulses(time, [(4.91, 5.29)]),
        "dnb": VDD - pulses(time, [(4.95, 5.32)]),
    }
    return time, wave


def test_match_delays_read_back():
    print("pfd: zero-phase delays of a known detector")
    time, wave = match_waves()
    delays = bench.match_delays(time, wave, VDD, 3.5)
    assert delays["ref_to_up"] == pytest.approx(400, abs=3)
    assert delays["rise_difference"] == pytest.approx(50, abs=3)
    assert delays["flop_rise_difference"] == pytest.approx(20, abs=3)
    assert delays["path_rise_difference"] == pytest.approx(30, abs=3)
    assert delays["fall_difference"] == pytest.approx(20, abs=3)
    assert delays["path_fall_difference"] == pytest.approx(10, abs=3)
    assert delays["width_difference"] == pytest.approx(30, abs=3)


def test_match_delays_fail_without_an_edge():
    print("pfd: dn held low in the mismatch deck")
    time, wave = match_waves(dn_rises=False)
    with pytest.raises(ValueError):
        bench.match_delays(time, wave, VDD, 3.5)


def test_match_summary_keeps_the_sign_of_the_worst():
    print("pfd: mean, sigma and worst of the samples")
    mean, sigma, worst = bench.match_summary([1.0, -3.0, 2.0])
    assert mean == pytest.approx(0.0)
    assert sigma == pytest.approx(numpy.std([1.0, -3.0, 2.0], ddof=1))
    assert worst == -3.0
    with pytest.raises(ValueError):
        bench.match_summary([1.0])
    with pytest.raises(ValueError):
        bench.match_summary([1.0, float("nan")])


def test_output_paths_are_sized_alike():
    print("pfd: up and dn paths of the cell")
    text = (ROOT / "cells" / "pfd.spice").read_text()
    devices = {}
    for line in text.splitlines():
        fields = line.split(" $")[0].split()
        if fields and fields[0].startswith("X"):
            pins = 5 if fields[0].startswith("XM") else None
            devices[fields[0]] = fields[pins:] if pins else [field for field in fields if "sky130" in field]
    for name in [name for name in devices if "up" in name.lower() and not name.startswith("Xlk")]:
        partner = name.replace("up", "dn")
        assert devices[partner] == devices[name], name
    assert devices["Xup_ff"] == devices["Xdn_ff"]
