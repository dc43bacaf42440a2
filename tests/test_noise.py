"""Phase noise and jitter measurements."""
import json
import math
import shutil
import subprocess

import numpy as np
import pytest

import bench_module
from lacus import corners, model, noise, records, spice

PERIOD = 250e-12
TEMP = 125.0


def shifted_sine(time, kicks, advances, drift=0.0, skew=0.0):
    """Sine of PERIOD whose phase jumps ahead by advances[j] at kicks[j], with a slow frequency drift
    and its rising half a little longer than its falling half."""
    shift = np.zeros_like(time)
    for kick, advance in zip(kicks, advances):
        shift += np.where(time >= kick, advance, 0.0)
    phase = 2 * math.pi * (time + shift + drift * time**2) / PERIOD
    return np.sin(phase + skew * np.cos(phase))


def test_crossings_of_a_sine():
    print("crossings: a sine of 250 ps sampled at 1.3 ps")
    time = np.arange(0, 2e-9, 1.3e-12)
    times, rising = noise.crossings(time, np.sin(2 * math.pi * (time - 30e-12) / PERIOD))
    assert rising[0] and not rising[1]
    assert np.allclose(times[rising], 30e-12 + PERIOD * np.arange(rising.sum()), atol=1e-16)
    assert np.allclose(times[~rising], 155e-12 + PERIOD * np.arange((~rising).sum()), atol=1e-16)


@pytest.mark.parametrize("wave", [np.full(100, np.nan), np.zeros(100), np.ones(100)])
def test_crossings_of_a_bad_wave_fail(wave):
    print("crossings: a wave that is not finite or never crosses")
    with pytest.raises(noise.NoiseError):
        noise.crossings(np.arange(100.0), wave)


def test_kick_shifts_read_advance_delay_and_phase():
    print("kicks: known advances and delays under drift and duty skew")
    time = np.arange(0, 12e-9, 1.25e-12)
    kicks = 1e-9 + 9.25 * PERIOD * np.arange(4)
    advances = np.array([40e-15, -85e-15, 120e-15, -10e-15])
    wave = shifted_sine(time, kicks, advances, drift=2e-6 / 1e-9, skew=0.02)
    times, rising = noise.crossings(time, wave)
    found, phases, periods = noise.kick_shifts(times, rising, kicks, 6 * PERIOD, 0.25 * PERIOD, 3 * PERIOD)
    assert found == pytest.approx(advances, abs=0.3e-15)
    last_rise = [times[rising & (times < kick)][-1] for kick in kicks]
    expected = 2 * math.pi * (kicks - last_rise) / PERIOD
    assert phases == pytest.approx(expected, abs=2e-3)
    assert np.ptp(np.diff(phases)) < 0.01 and np.diff(phases)[0] == pytest.approx(math.pi / 2, abs=0.01)
    assert periods == pytest.approx(PERIOD, rel=1e-3)


def test_kick_shifts_need_settled_crossings():
    print("kicks: a kick without settled crossings after it fails")
    time = np.arange(0, 3e-9, 1.25e-12)
    times, rising = noise.crossings(time, np.sin(2 * math.pi * time / PERIOD))
    with pytest.raises(noise.NoiseError):
        noise.kick_shifts(times, rising, [2.5e-9], 6 * PERIOD, 0.25 * PERIOD, 3 * PERIOD)


def test_impulse_sensitivity_scale_and_sign():
    print("gamma: 1 ps advance for 10 fC on a 1 pC tank")
    gamma = noise.impulse_sensitivity([1e-12, 1e-12, -0.5e-12], [PERIOD] * 3, [10e-15, -10e-15, 5e-15], 1e-12)
    assert gamma == pytest.approx([2 * math.pi * 0.004 * 100, -2 * math.pi * 0.004 * 100, -2 * math.pi * 0.004 * 100])
    with pytest.raises(noise.NoiseError):
        noise.impulse_sensitivity([1e-12], [PERIOD], [0.0], 1e-12)


def test_fourier_dc_and_rms():
    print("gamma: dc and rms of 0.1 + cos(theta) - 0.3 sin(2 theta)")
    theta = 2 * math.pi * np.arange(32) / 32 + 0.05
    coefficients = noise.fourier_fit(theta, 0.1 + np.cos(theta) - 0.3 * np.sin(2 * theta), 4)
    dc, rms = noise.fourier_dc_rms(coefficients)
    assert dc == pytest.approx(0.1, abs=1e-12)
    assert rms == pytest.approx(math.sqrt(0.01 + 0.5 + 0.045), rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.fourier_fit(theta[:8], theta[:8], 4)


def test_linearity_error_of_two_kick_sets():
    print("gamma: two sets that agree, and two that differ by 10%")
    theta_a = 2 * math.pi * np.arange(0, 32, 2) / 32
    theta_b = 2 * math.pi * np.arange(1, 32, 2) / 32
    assert noise.linearity_error(theta_a, np.cos(theta_a), theta_b, np.cos(theta_b), 3) < 1e-12
    error = noise.linearity_error(theta_a, 1.1 * np.cos(theta_a), theta_b, np.cos(theta_b), 3)
    assert error == pytest.approx(0.1 / 1.05, rel=1e-6)


def uniform(count=16):
    return 2 * math.pi * np.arange(count) / count


def test_cyclostationary_sum_of_a_symmetric_tank():
    print("oscillator: Gamma_p = cos, white differential noise S gives 2 S; modulated 3 S")
    theta = uniform()
    coefficients = np.array([0.0, 1.0, 0.0])
    zeros = np.zeros_like(theta)
    white, flicker = noise.oscillator_terms(coefficients, theta, np.full_like(theta, 1e-22), zeros, zeros, zeros)
    assert white == pytest.approx(2e-22, rel=1e-9)
    assert flicker == 0
    modulated = 1e-22 * (1 + np.cos(2 * theta))
    white, _ = noise.oscillator_terms(coefficients, theta, modulated, zeros, zeros, zeros)
    assert white == pytest.approx(3e-22, rel=1e-9)


def test_flicker_rises_through_the_dc_of_gamma():
    print("oscillator: common flicker K meets twice Gamma's dc value")
    theta = uniform()
    zeros = np.zeros_like(theta)
    coefficients = np.array([0.2, 1.0, 0.0])
    white, flicker = noise.oscillator_terms(coefficients, theta, zeros, zeros, zeros, np.full_like(theta, 1e-18))
    assert flicker == pytest.approx(0.4**2 * 1e-18, rel=1e-9)
    assert white == 0
    # noise only while Gamma_c is large counts more than its average
    gated = np.where(np.cos(theta) > 0, 2e-18, 0.0)
    _, flicker = noise.oscillator_terms(coefficients, theta, zeros, zeros, zeros, gated)
    assert flicker == pytest.approx(np.mean(0.4 * np.sqrt(gated))**2, rel=1e-9)


def test_cyclostationary_sum_refuses_uneven_instants():
    print("oscillator: instants bunched in half a cycle fail")
    theta = np.linspace(0, math.pi, 16)
    ones = np.ones_like(theta)
    with pytest.raises(noise.NoiseError):
        noise.oscillator_terms(np.array([0.0, 1.0, 0.0]), theta, ones, ones, ones, ones)


def test_oscillator_psd_falls_as_f_squared():
    print("oscillator: S_phi = white / (q_max 2 pi f)^2")
    psd = noise.oscillator_psd(np.array([1e6, 2e6]), 2e-22, 0.0, 1e-12)
    assert psd[0] == pytest.approx(2e-22 / (1e-12 * 2 * math.pi * 1e6)**2)
    assert psd[0] / psd[1] == pytest.approx(4)


GAINS = {"gain_p": 0.107, "gain_i": 2.84e5, "pole": 0.396, "period": 8e-9}


def test_closed_loop_limits():
    print("loop: 1/(1+L) -> 1 far out, N L/(1+L) -> N close in, the pumps' parts add up")
    freq = np.array([1e3, 1e4, 2e6, 40e6, 62.5e6])
    transfers = noise.loop_transfers(freq, GAINS, model.DIVIDE, model.loop_gain)
    assert abs(transfers["input"][0]) == pytest.approx(model.DIVIDE, rel=1e-3)
    assert abs(transfers["vco"][0]) < 1e-3
    assert abs(transfers["vco"][3]) == pytest.approx(1, abs=0.05)
    assert abs(transfers["input"][3]) < 0.1 * model.DIVIDE
    assert np.allclose(transfers["pump_p"] + transfers["pump_i"], transfers["input"])
    assert np.allclose(transfers["vco"] + transfers["input"] / model.DIVIDE, 1)


def test_integral_of_flat_and_lorentzian_spectra():
    print("integration: flat and Lorentzian spectra against closed forms")
    grid = np.geomspace(1e3, 1e8, 600)
    assert noise.integrate(grid, np.full_like(grid, 2e-15), 1e4, 62.5e6) == pytest.approx(2e-15 * (62.5e6 - 1e4),
                                                                                           rel=1e-4)
    corner = 2e6
    lorentz = 1e-12 / (1 + (grid / corner)**2)
    expected = 1e-12 * corner * (math.atan(62.5e6 / corner) - math.atan(1e4 / corner))
    assert noise.integrate(grid, lorentz, 1e4, 62.5e6) == pytest.approx(expected, rel=2e-4)
    with pytest.raises(noise.NoiseError):
        noise.integrate(grid, lorentz, 10.0, 62.5e6)


def test_one_sided_convention_against_a_sampled_phase():
    print("integration: the one-sided periodogram of a random phase integrates to its variance")
    rate, count, sigma = 1e9, 2**16, 1e-3
    phase = np.random.default_rng(7).normal(0, sigma, count)
    spectrum = 2 * np.abs(np.fft.rfft(phase))**2 / (rate * count)
    level = float(np.mean(spectrum[1:-1]))
    grid = np.geomspace(rate / count, rate / 2, 200)
    variance = noise.integrate(grid, np.full_like(grid, level), grid[0], grid[-1])
    assert variance == pytest.approx(np.var(phase), rel=0.02)
    carrier = 4e9
    jitter = noise.rms_jitter(grid, np.full_like(grid, level), grid[0], grid[-1], carrier)
    assert jitter == pytest.approx(sigma / (2 * math.pi * carrier), rel=0.02)


def test_reference_floor_and_sampled_edges():
    print("sources: -150 dBc/Hz is 2e-15 rad^2/Hz; edge errors integrate to (2 pi f sigma)^2")
    assert noise.reference_psd(-150) == pytest.approx(2e-15)
    assert noise.dbc(noise.reference_psd(-150)) == pytest.approx(-150)
    reference, sigma = 125e6, 0.3e-12
    assert noise.edge_psd(sigma, reference) * reference / 2 == pytest.approx((2 * math.pi * reference * sigma)**2)


def test_switched_white_and_slow_noise():
    print("pumps: white noise passes d S, slow noise d^2 S")
    freq = np.geomspace(1e2, 1e11, 400)
    white = noise.switched_psd(np.array([1e5]), freq, np.full_like(freq, 1e-22), 0.05, 125e6)
    assert white[0] == pytest.approx(0.05 * 1e-22, rel=0.01)
    slow = 1e-22 * (1 + 1e9 / freq)
    switched = noise.switched_psd(np.array([1e3]), freq, slow, 0.05, 125e6)
    assert switched[0] == pytest.approx(0.05**2 * slow[np.searchsorted(freq, 1e3)] + 0.05 * 1e-22, rel=0.05)
    with pytest.raises(noise.NoiseError):
        noise.switched_psd(np.array([1e3]), freq, slow, 0.0, 125e6)


def test_white_and_flicker_fit():
    print("spectra: W + K/f recovered")
    freq = np.geomspace(1e4, 1e7, 16)
    assert noise.white_flicker(freq, 1e-20 + 1e-16 / freq) == pytest.approx((1e-20, 1e-16), rel=1e-6)
    assert noise.white_flicker(freq, np.full_like(freq, 3e-20))[1] == pytest.approx(0, abs=1e-30)


def test_shares_add_to_a_hundred():
    print("shares: unequal sources in either order add to 100%")
    for variances in ({"a": 3.0, "b": 1.0}, {"b": 1.0, "a": 3.0}):
        found = noise.shares(variances)
        assert sum(found.values()) == pytest.approx(100)
        assert found["a"] == pytest.approx(75)
    for bad in ({"a": -1.0, "b": 2.0}, {"a": math.nan}, {}, {"a": 0.0}):
        with pytest.raises(noise.NoiseError):
            noise.shares(bad)


def test_edge_slew_and_sigma():
    print("edges: slew of a ramp and sqrt(4 k T / C) / slew")
    time = np.arange(0, 1e-9, 1e-12)
    wave = np.clip((time - 0.3e-9) * 2e10, 0, 1.8)
    assert np.median(noise.edge_slews(time, wave)) == pytest.approx(2e10, rel=1e-6)
    sigma = noise.edge_sigma(10e-15, 2e10, TEMP)
    assert sigma == pytest.approx(math.sqrt(4 * 1.380649e-23 * (TEMP + 273.15) / 10e-15) / 2e10)
    with pytest.raises(noise.NoiseError):
        noise.edge_slews(time, np.ones_like(time))


def test_spectrum_and_raw_readers(tmp_path):
    print("records: a good spectrum, a garbled one, a missing one and a garbled raw file")
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e4 2.0e-11\n 1.0e5 1.0e-11\n")
    freq, psd = noise.read_spectrum(good)
    assert psd == pytest.approx([4e-22, 1e-22])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e4 2.0e-11\n 1.0e5 nope\n")
    for path in (garbled, tmp_path / "missing.txt"):
        with pytest.raises(noise.NoiseError):
            noise.read_spectrum(path)
    raw = tmp_path / "cut.raw"
    raw.write_text("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n"
                   "\t1\tonoise_spectrum\tvoltage\nValues:\n 0\t1e4\n\t1e-9\n 1\t1e5\n")
    with pytest.raises(noise.NoiseError):
        noise.read_raw(raw)
    raw.write_text(raw.read_text() + "\t2e-9\n")
    assert noise.read_raw(raw)["onoise_spectrum"] == pytest.approx([1e-9, 2e-9])


def test_half_coil():
    print("coil: L1 read from the coil cell; a netlist without it fails")
    text = ".subckt coil tp tn ct vss\nL1 tp xp 1.07n\nR1 xp ct 2.69\n.ends coil\n"
    assert noise.half_coil(text) == pytest.approx(1.07e-9)
    with pytest.raises(noise.NoiseError):
        noise.half_coil(".subckt other a b\nL1 a b 1n\n.ends other\n")


def test_noisy_copy_carries_the_body_noise(tmp_path):
    print("resistors: the kit's xhigh_po is nearly silent in .noise, the copy gives 4 k T R")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cells = noise.with_noisy_resistors(".subckt two a b vss\nXR1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l=4.1\n"
                                       ".ends two\n")
    assert "lacus_noise_xhigh_po_0p69" in cells and str(noise.NOISY_COPY) in cells
    (tmp_path / "header.spice").write_text(corners.header_text("tt"))
    (tmp_path / ".spiceinit").write_text(spice.SPICEINIT)
    (tmp_path / "cells.spice").write_text(cells)
    deck = ["* xhigh_po noise, kit and copy", ".include header.spice", ".include cells.spice",
            "Vin in 0 dc 0 ac 1", "Rs in kit 1e12 noisy=0", "Rt in copy 1e12 noisy=0",
            "XK kit 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=4.1", "XC copy 0 0 two", ".control", "op",
            "noise v(kit) Vin lin 1 1e6 1e6", "print onoise_spectrum",
            "noise v(copy) Vin lin 1 1e6 1e6", "print onoise_spectrum", ".endc", ".end"]
    (tmp_path / "noise.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    densities = [float(line.split("=")[1]) for line in result.stdout.splitlines()
                 if line.startswith("onoise_spectrum =")]
    assert len(densities) == 2, result.stdout[-2000:]
    kit, copy = densities
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * 12.9e3)
    assert copy == pytest.approx(thermal, rel=0.15)
    assert kit < 0.2 * copy


def noise_record(folder, **changes):
    """A noise record of two sources with its run metadata, as the jitter bench writes it."""
    freq = np.geomspace(1e4, 62.5e6, 50)
    spectra = np.array([1e-12 * np.ones_like(freq), 1e-13 * np.ones_like(freq)])
    arrays = {"frequency": freq, "sources": np.array(["oscillator", "vcm"]), "spectra": spectra,
              "total": spectra.sum(axis=0), "free_running": 1e-10 * np.ones_like(freq), "rms_ps": np.array(0.5)}
    arrays.update(changes)
    path = folder / "noise.npz"
    np.savez(path, **arrays)
    values = {"record": "noise.npz", "revision": "1a2b3c4", "date": "2026-12-24", "command": "signoff run x",
              "run": "signoff run", "corner": "ss", "extracted": True, "core": "extracted",
              "core_netlist": "cells.spice", "deck": "isf.sp"}
    (folder / "noise.run.json").write_text(json.dumps(values))
    return path


def test_plot_reads_a_record_and_refuses_bad_ones(tmp_path):
    print("plot: a good noise record, sources that do not add up, a missing record")
    plot_noise = bench_module.load("plot_noise")
    found = plot_noise.read(noise_record(tmp_path))
    assert list(found["spectra"]) == ["oscillator", "vcm"] and found["rms_ps"] == 0.5
    noise_record(tmp_path, total=np.ones(50))
    with pytest.raises(records.RecordError, match="do not add"):
        plot_noise.read(tmp_path / "noise.npz")
    assert plot_noise.main(["--run", str(tmp_path / "absent")]) == 1
