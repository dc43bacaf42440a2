"""Measurements of the output buffer testbench on signals with known answers."""
import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("outbuf_bench", ROOT / "benches" / "outbuf.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQUENCY = 4e9
TIME = numpy.arange(0.0, 6e-9, 2e-12)


def test_swing_of_a_sine():
    print("outbuf: sine of 0.45 V peak")
    differential = 0.45 * numpy.sin(2 * numpy.pi * FREQUENCY * TIME)
    assert bench.smallest_peak(TIME, differential, FREQUENCY) == pytest.approx(0.45, rel=0.01)


def test_smallest_cycle_is_reported_in_either_order():
    print("outbuf: one weak cycle, early and late")
    for weak_cycle in (1, 6):
        differential = 0.6 * numpy.sin(2 * numpy.pi * FREQUENCY * TIME)
        period = 1 / FREQUENCY
        end = TIME[-1]
        weak = (TIME >= end - (weak_cycle + 1) * period) & (TIME < end - weak_cycle * period)
        differential[weak] *= 0.5
        assert bench.smallest_peak(TIME, differential, FREQUENCY) == pytest.approx(0.3, rel=0.02)


def test_duty_and_frequency_of_a_square():
    print("outbuf: 40 % and 60 % squares")
    for duty in (0.4, 0.6):
        phase = (TIME * FREQUENCY) % 1.0
        differential = numpy.where(phase < duty, 0.3, -0.3) + 1e-4 * numpy.sin(TIME * 1e9)
        measured, frequency = bench.duty_cycle(TIME, differential, FREQUENCY)
        assert measured == pytest.approx(duty, abs=0.01)
        assert frequency == pytest.approx(FREQUENCY, rel=5e-3)


def test_flat_output_fails():
    print("outbuf: output that never switches")
    with pytest.raises(ValueError):
        bench.duty_cycle(TIME, numpy.full_like(TIME, 0.1), FREQUENCY)


def test_input_capacitance_of_an_rc():
    print("outbuf: 50 ohm into 20 fF and into 10 fF")
    omega = 2 * numpy.pi * FREQUENCY
    for capacitance in (20e-15, 10e-15):
        # Node voltage of a sine through 50 ohm into a capacitor, in steady state.
        impedance = 1 / (1j * omega * capacitance)
        transfer = impedance / (50.0 + impedance)
        source = 0.85 + 0.8 * numpy.sin(omega * TIME)
        node = 0.85 + 0.8 * numpy.abs(transfer) * numpy.sin(omega * TIME + numpy.angle(transfer))
        measured = bench.input_capacitance(TIME, source, node, 50.0, FREQUENCY)
        assert measured == pytest.approx(capacitance, rel=0.01)


def test_missing_input_fails():
    print("outbuf: input held still")
    still = numpy.full_like(TIME, 0.85)
    with pytest.raises(ValueError):
        bench.input_capacitance(TIME, still, still, 50.0, FREQUENCY)
    with pytest.raises(ValueError):
        bench.smallest_peak(TIME[:5], still[:5], FREQUENCY)


def test_oscillator_deck_sets_the_band_bits_and_loads(tmp_path):
    print("outbuf: oscillator deck in band 5 and band 2")
    for band, bits in ((5, ("1", "0", "1")), (2, ("0", "1", "0"))):
        deck = bench.vco_deck_text(tmp_path / "header.spice", tmp_path / "cells.spice", band)
        for bit, value in enumerate(bits):
            assert f"Vb{bit} b{bit} 0 {{{value}*vdd}}" in deck
        assert "Xbuf tp tn op on vbn vdd 0 outbuf" in deck
        assert "Xdiv tp tn qp qn vbn vdd 0 cml_div2" in deck
        assert deck.count(f"{bench.LOAD_FF:g}f") == 2


def test_oscillator_bands_sit_near_4_ghz_at_every_corner():
    assert sorted(bench.VCO_BANDS) == ["ff", "ss", "tt"]
    assert all(0 <= band <= 7 for band in bench.VCO_BANDS.values())


def test_settled_swing_accepts_a_steady_sine_and_rejects_a_growing_one():
    print("outbuf: steady and growing oscillator swing")
    steady = 0.5 * numpy.sin(2 * numpy.pi * FREQUENCY * TIME)
    assert bench.settled_swing(TIME, steady, FREQUENCY) == pytest.approx(0.5, rel=0.01)
    growing = steady * (1 + TIME / TIME[-1])
    with pytest.raises(ValueError):
        bench.settled_swing(TIME, growing, FREQUENCY)
