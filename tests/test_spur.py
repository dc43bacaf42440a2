# Reference spur bench measurements
import cmath
import math
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import spur  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F_REF = 125e6
PERIOD = 1 / F_REF


def uneven_time(stop, count=6000):
    """Rising sample times with uneven spacing, as a transient writes them."""
    steps = 1 + 0.5 * numpy.sin(numpy.arange(count) * 0.37)
    return numpy.concatenate(([0.0], numpy.cumsum(steps / steps.sum() * stop)))


# Fourier component

def test_component_reads_amplitude_phase_and_harmonic_through_a_drift():
    time = uneven_time(3 * PERIOD)
    start = 0.5e-9
    phase = 2 * math.pi * F_REF * (time - start)
    values = 1.1 + 2e-3 * numpy.cos(phase + 0.7) + 0.5e-3 * numpy.sin(2 * phase) + 40.0 * time
    print("2 mV at 0.7 rad and 0.5 mV of second harmonic on a 40 mV/ns drift")
    first = spur.fourier_component(time, values, F_REF, start, 2)
    second = spur.fourier_component(time, values, F_REF, start, 2, harmonic=2)
    assert abs(first) == pytest.approx(2e-3, rel=2e-3)
    assert cmath.phase(first) == pytest.approx(0.7, abs=2e-3)
    assert abs(second) == pytest.approx(0.5e-3, rel=5e-3)
    assert cmath.phase(second) == pytest.approx(-math.pi / 2, abs=5e-3)


def test_component_sign_follows_the_waveform():
    time = uneven_time(2 * PERIOD)
    wave = 1e-3 * numpy.cos(2 * math.pi * F_REF * time)
    up = spur.fourier_component(time, wave, F_REF, 0.0, 1)
    down = spur.fourier_component(time, -wave, F_REF, 0.0, 1)
    print(f"+cos gives {up:.3g}, -cos gives {down:.3g}")
    assert up.real == pytest.approx(1e-3, rel=2e-3)
    assert down.real == pytest.approx(-1e-3, rel=2e-3)


def test_component_refuses_garbled_records():
    time = uneven_time(2 * PERIOD)
    wave = numpy.cos(2 * math.pi * F_REF * time)
    with pytest.raises(ValueError):
        spur.fourier_component(time, wave, F_REF, 0.5e-9, 2)
    with pytest.raises(ValueError):
        spur.fourier_component(time[:-1], wave, F_REF, 0.0, 1)
    with pytest.raises(ValueError):
        spur.fourier_component(time, numpy.where(time > 5e-9, numpy.nan, wave), F_REF, 0.0, 1)
    with pytest.raises(ValueError):
        spur.fourier_component(time[::-1], wave, F_REF, 0.0, 1)
    with pytest.raises(ValueError):
        spur.fourier_component(time, wave, F_REF, 0.0, 1.5)
    with pytest.raises(ValueError):
        spur.fourier_component(time, wave, -F_REF, 0.0, 1)


# FM sideband

def test_sideband_is_the_deviation_over_twice_the_offset():
    print("300 MHz/V on 1.6 mV is 480 kHz of deviation, 20 log(480 kHz / 250 MHz)")
    value = spur.fm_sideband_dbc(-300e6, 1.6e-3 + 0j, -250e6, 0j, F_REF)
    assert value == pytest.approx(20 * math.log10(480e3 / 250e6), abs=1e-6)
    assert value == pytest.approx(-54.33, abs=0.01)
    print("the offset doubles for the second harmonic, 6 dB lower")
    assert spur.fm_sideband_dbc(-300e6, 1.6e-3 + 0j, 0.0, 0j, 2 * F_REF) == pytest.approx(value - 6.0206, abs=1e-3)


def test_sideband_adds_both_paths_with_their_phases():
    kp, ki = -300e6, -250e6
    same = spur.fm_sideband_dbc(kp, 1e-3 + 0j, ki, 1e-3 + 0j, F_REF)
    opposite = spur.fm_sideband_dbc(kp, 1e-3 + 0j, ki, -1e-3 + 0j, F_REF)
    quadrature = spur.fm_sideband_dbc(kp, 1e-3 + 0j, ki, 1e-3j, F_REF)
    print(f"in phase {same:.2f}, opposite {opposite:.2f}, in quadrature {quadrature:.2f} dBc")
    assert same == pytest.approx(20 * math.log10(550e3 / 250e6), abs=1e-6)
    assert opposite == pytest.approx(20 * math.log10(50e3 / 250e6), abs=1e-6)
    assert quadrature == pytest.approx(20 * math.log10(math.hypot(300e3, 250e3) / 250e6), abs=1e-6)


def test_sideband_refuses_garbled_input():
    with pytest.raises(ValueError):
        spur.fm_sideband_dbc(float("nan"), 1e-3 + 0j, 0.0, 0j, F_REF)
    with pytest.raises(ValueError):
        spur.fm_sideband_dbc(-300e6, 0j, -250e6, 0j, F_REF)
    with pytest.raises(ValueError):
        spur.fm_sideband_dbc(-300e6, 1e-3 + 0j, 0.0, 0j, 0.0)
    print("0.1 V on 300 MHz/V is far beyond narrowband FM")
    with pytest.raises(ValueError):
        spur.fm_sideband_dbc(-300e6, 0.1 + 0j, 0.0, 0j, F_REF)


def test_worst_spur_is_the_highest_in_either_order():
    assert spur.worst_spur({"nominal": -75.0, "seed1": -62.5}) == ("seed1", -62.5)
    assert spur.worst_spur({"seed1": -62.5, "nominal": -75.0}) == ("seed1", -62.5)
    with pytest.raises(ValueError):
        spur.worst_spur({})
    with pytest.raises(ValueError):
        spur.worst_spur({"nominal": float("nan"), "seed1": -60.0})


# oscillator gains, loads and band

def test_gain_keeps_its_sign():
    assert spur.control_gain(3.98e9, 4.01e9, 1.2, 1.1) == pytest.approx(-300e6)
    assert spur.control_gain(4.01e9, 3.98e9, 1.1, 1.2) == pytest.approx(-300e6)
    with pytest.raises(ValueError):
        spur.control_gain(3.98e9, 4.01e9, 1.2, 1.2)
    with pytest.raises(ValueError):
        spur.control_gain(float("nan"), 4.01e9, 1.2, 1.1)


def varactor_record(capacitance=0.5e-12, stop=12e-9, step_at=6e-9):
    """A running tank, a node stepped by 50 mV, and the current that charges it plus 2f ripple."""
    time = numpy.linspace(0.0, stop, 120001)
    tank = 0.4 * numpy.sin(2 * math.pi * 4e9 * time)
    volts = 1.1 + 0.05 / (1 + numpy.exp(-(time - step_at) / 50e-12))
    charge = capacitance * volts + 5e-15 * numpy.sin(2 * math.pi * 8e9 * time)
    return time, tank, numpy.gradient(charge, time), volts


def test_step_capacitance_recovers_the_node():
    time, tank, current, volts = varactor_record()
    print("0.5 pF under 5 fC of ripple at twice the tank frequency")
    value = spur.step_capacitance(time, tank, current, volts, (3e-9, 5.5e-9), (9e-9, 11.5e-9))
    assert value == pytest.approx(0.5e-12, rel=0.01)
    print("the windows in the other order give the same node")
    assert spur.step_capacitance(time, tank, current, volts, (9e-9, 11.5e-9), (3e-9, 5.5e-9)) == pytest.approx(value)


def test_step_capacitance_refuses_unsettled_and_garbled_records():
    time, tank, current, volts = varactor_record()
    with pytest.raises(ValueError):
        spur.step_capacitance(time, tank, current + 2e-6, volts, (3e-9, 5.5e-9), (9e-9, 11.5e-9))
    with pytest.raises(ValueError):
        spur.step_capacitance(time, tank, current, volts, (3e-9, 5.5e-9), (9e-9, 13e-9))
    with pytest.raises(ValueError):
        spur.step_capacitance(time, tank, current, volts, (3e-9, 5.5e-9), (3.5e-9, 5.9e-9))
    with pytest.raises(ValueError):
        spur.step_capacitance(time, tank, numpy.where(time > 4e-9, numpy.nan, current), volts,
                              (3e-9, 5.5e-9), (9e-9, 11.5e-9))


def test_nearest_band_from_the_end_bands():
    inductance, fixed, unit = 1.6e-9, 0.88e-12, 0.04e-12
    frequency = [1 / (2 * math.pi * math.sqrt(inductance * (fixed + band * unit))) for band in range(8)]
    nearest = min(range(8), key=lambda band: abs(frequency[band] - 4.0e9))
    band, predicted = spur.nearest_band({0: frequency[0], 7: frequency[7]})
    print(f"bands from {frequency[0] / 1e9:.3f} to {frequency[7] / 1e9:.3f} GHz, nearest to 4.0 GHz is {nearest}")
    assert band == nearest == 3
    assert predicted == pytest.approx(frequency, rel=1e-9)
    with pytest.raises(ValueError):
        spur.nearest_band({0: frequency[7], 7: frequency[0]})
    with pytest.raises(ValueError):
        spur.nearest_band({0: frequency[0]})


def test_mismatch_header_switches_one_line():
    text = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.temp 27\n"
    switched = spur.mismatch_header(text)
    assert ".param MC_MM_SWITCH=1\n" in switched
    assert ".param MC_PR_SWITCH=0\n" in switched
    with pytest.raises(ValueError):
        spur.mismatch_header(".param MC_PR_SWITCH=0\n")
    with pytest.raises(ValueError):
        spur.mismatch_header(text + ".param mc_mm_switch=0\n")


# zero-charge skew

def run_at(skew, zero=-10.0, slope=-0.09e-15):
    """A locked run whose charge and components are linear in the skew."""
    charge = slope * (skew - zero)
    return spur.Point(skew, charge, 0.5 * charge + 0.1e-15,
                      {"vp": [1e-4 + 2e-5 * skew + 1e-5j * skew], "vi": [1e-5 * skew + 0j]})


def test_secant_search_lands_on_the_zero():
    first = run_at(0.0)
    print("0.9 fC at 0 ps on a slope of 0.09 fC/ps points at -10 ps")
    assert spur.next_skew([first]) == pytest.approx(-10.0)
    print("a guess of half the slope overshoots to -20 ps, and the secant then finds -10 ps")
    second = run_at(spur.next_skew([first], slope_guess=-0.045e-15))
    assert second.skew_ps == pytest.approx(-20.0)
    assert spur.next_skew([first, second]) == pytest.approx(-10.0)
    zero, fraction = spur.zero_point([first, second])
    assert fraction == pytest.approx(0.5)
    assert zero.skew_ps == pytest.approx(-10.0)
    assert zero.charge_p == pytest.approx(0.1e-15)
    assert zero.components["vp"][0] == pytest.approx(1e-4 - 2e-4 - 1e-4j)
    print("the runs in the other order give the same zero")
    assert spur.zero_point([second, first])[0].skew_ps == pytest.approx(-10.0)


def test_zero_point_waits_for_a_close_run():
    assert spur.zero_point([run_at(30.0)]) is None
    print("two runs 40 and 20 ps off the zero on one side do not pin it")
    assert spur.zero_point([run_at(30.0), run_at(10.0)]) is None
    print("nor do two runs 40 ps either side of it")
    assert spur.zero_point([run_at(30.0), run_at(-50.0)]) is None
    print("two runs 10 and 2 ps off it on one side are extrapolated")
    zero, fraction = spur.zero_point([run_at(-20.0), run_at(-12.0)])
    assert fraction == pytest.approx(1.25)
    assert zero.skew_ps == pytest.approx(-10.0)
    print("a run within the tolerance stands alone")
    close = run_at(-10.3)
    assert spur.zero_point([run_at(30.0), close]) == (close, 1.0)


def test_search_refuses_a_rising_charge_and_garbled_runs():
    rising = [run_at(0.0, slope=0.09e-15), run_at(-20.0, slope=0.09e-15)]
    with pytest.raises(ValueError):
        spur.next_skew(rising)
    with pytest.raises(ValueError):
        spur.next_skew([run_at(0.0)], slope_guess=0.09e-15)
    with pytest.raises(ValueError):
        spur.next_skew([])
    garbled = run_at(0.0)
    garbled.charge_i = float("nan")
    with pytest.raises(ValueError):
        spur.zero_point([run_at(-20.0), garbled])


def test_sample_slope_takes_spaced_nominal_runs():
    print("nominal runs 10 ps apart give their own slope, at 0.8 of it")
    assert spur.sample_slope([run_at(0.0), run_at(-10.0)]) == pytest.approx(0.8 * -0.09e-15)
    assert spur.sample_slope([run_at(0.0, slope=-0.06e-15), run_at(-10.0, slope=-0.06e-15)]) == \
        pytest.approx(0.8 * -0.06e-15)
    print("runs 1 ps apart or a single run fall back on the guess")
    assert spur.sample_slope([run_at(-9.0, slope=-0.06e-15), run_at(-10.0, slope=-0.06e-15)]) == \
        pytest.approx(0.8 * spur.SLOPE_GUESS)
    assert spur.sample_slope([run_at(0.0)]) == pytest.approx(0.8 * spur.SLOPE_GUESS)
    with pytest.raises(ValueError):
        spur.sample_slope([run_at(0.0, slope=0.09e-15), run_at(-10.0, slope=0.09e-15)])


def test_settled_component_limits_the_change():
    assert spur.settled_component(1.00e-3 + 0j, 1.02e-3 + 0j) == pytest.approx(0.02e-3)
    with pytest.raises(ValueError):
        spur.settled_component(1.0e-3 + 0j, 1.1e-3 + 0j)
    with pytest.raises(ValueError):
        spur.settled_component(1.1e-3 + 0j, 1.0e-3 + 0j)
    with pytest.raises(ValueError):
        spur.settled_component(complex(float("nan"), 0), 1.0e-3 + 0j)


# records

def locked_record(path, ripple=0.4e-3, net=0.5e-15):
    """A spur record: pump pulses of a fixed net charge and a settled ripple on vp."""
    time = numpy.linspace(0.0, spur.deck_stop(), 40001)
    start = (spur.FIRST_EDGE_NS - spur.WINDOW_LEAD_NS) * 1e-9
    inside = ((time - start) % PERIOD > 1e-9) & ((time - start) % PERIOD < 1.5e-9)
    pulse = numpy.where(inside, net / 0.5e-9, 0.0)
    phase = 2 * math.pi * F_REF * (time - start)
    vp = 1.1 + ripple * numpy.cos(phase)
    vi = 1.1 + 0.1 * ripple * numpy.sin(phase)
    vcm = numpy.full_like(time, 1.1)
    columns = [time]
    for wave in (pulse, 0.5 * pulse, vp, vi, vcm):
        columns += [time, wave]
    numpy.savetxt(path, numpy.column_stack(columns[1:]))


def test_locked_record_gives_charges_and_ripple(tmp_path):
    path = tmp_path / "spur.txt"
    locked_record(path)
    point, levels = spur.read_locked(path, -10.0, 1.8)
    print(f"0.5 fC a cycle and 0.4 mV of ripple read as {point.charge_i * 1e15:.4f} fC and "
          f"{abs(point.components['vp'][0]) * 1e3:.4f} mV")
    assert point.charge_i == pytest.approx(0.5e-15, rel=1e-3)
    assert point.charge_p == pytest.approx(0.25e-15, rel=1e-3)
    assert point.components["vp"][0] == pytest.approx(0.4e-3, rel=2e-3)
    assert cmath.phase(point.components["vi"][0]) == pytest.approx(-math.pi / 2, abs=5e-3)
    assert abs(point.components["vp"][1]) < 1e-7
    assert levels["vp"] == pytest.approx(1.1, abs=1e-6)


def test_locked_record_off_the_rails_fails(tmp_path):
    path = tmp_path / "spur.txt"
    locked_record(path)
    print("read against a 0.7 V supply, the record's 1.1 V lies 0.4 V above the rail")
    with pytest.raises(ValueError):
        spur.read_locked(path, -10.0, 0.7)


def test_header_supply_is_read_once():
    assert spur.header_supply("* ss\n.param vdd=1.71\n.param vosc=0.855\n") == pytest.approx(1.71)
    with pytest.raises(ValueError):
        spur.header_supply(".param vosc=0.855\n")
    with pytest.raises(ValueError):
        spur.header_supply(".param vdd=1.71\n.param vdd=1.8\n")


def test_locked_record_missing_or_garbled_fails(tmp_path):
    with pytest.raises((ValueError, spur.spice.SimulationError)):
        spur.read_locked(tmp_path / "missing.txt", 0.0, 1.8)
    for name in ("spur_short.txt", "spur_text.txt"):
        with pytest.raises((ValueError, spur.spice.SimulationError)):
            spur.read_locked(CASES / name, 0.0, 1.8)
    with pytest.raises((ValueError, spur.spice.SimulationError)):
        spur.read_gain_record(CASES / "spur_short.txt")
