# Oscillator equations against hand-worked values
import math

import pytest

from lacus import oscillator as osc

OMEGA = 2 * math.pi * 4e9


def test_coil_conversion():
    print("series to parallel coil at 4 GHz, Q = 10")
    # R = 2 pi 4e9 * 1e-9 / 10 = 2.5133 ohm; R_eq = 2.5133 * 101 = 253.84 ohm; L_eq = 1.01 nH
    resistance = osc.coil_series_resistance(1e-9, OMEGA)
    assert resistance == pytest.approx(2.5133, rel=1e-4)
    assert osc.parallel_resistance(resistance, 10) == pytest.approx(253.84, rel=1e-4)
    assert osc.parallel_inductance(1e-9, 10) == pytest.approx(1.01e-9)


def test_dc_level():
    print("A0 less the coil drop")
    # 0.9 - 2.24 * 3e-3 = 0.89328 V
    assert osc.dc_level(0.9, 2.24, 3e-3) == pytest.approx(0.89328)


def test_first_harmonic_cosine():
    print("A1 on both sides of A0 = 2 VT")
    # sqrt(1.8 * (1.8 - 1.0)) = sqrt(1.44) = 1.2 V
    assert osc.first_harmonic_cosine(1.8, 0.5) == pytest.approx(1.2)
    assert osc.first_harmonic_cosine(0.9, 0.5) == 0.0


def test_first_harmonic_sine_with_real_cosine():
    print("B1 where A1 is real")
    # pi * 2.3 / 4 = 1.80642; pi / (2 * 0.05 * 200) = 0.15708; B1 = 1.64934 V
    assert osc.first_part(1.8, 0.5) == pytest.approx(1.80642, rel=1e-5)
    assert osc.second_part(0.05, 200) == pytest.approx(0.15708, rel=1e-5)
    assert osc.first_harmonic_sine(1.8, 0.5, 0.05, 200) == pytest.approx(1.64934, rel=1e-5)


def test_first_harmonic_sine_below_twice_threshold():
    print("B1 where A1 = 0")
    # P = pi * 1.4 / 4 - 0.15708 = 0.94248; A0 (A0 - 2 VT) = -0.09
    # B1 = (0.94248 + sqrt(0.94248^2 - 2 * 0.09)) / 2 = (0.94248 + 0.841587) / 2 = 0.892034 V
    assert osc.first_harmonic_sine(0.9, 0.5, 0.05, 200) == pytest.approx(0.892034, rel=1e-5)


def test_amplitude():
    print("amplitude of 0.3 V and 0.4 V")
    assert osc.amplitude(0.3, 0.4) == pytest.approx(0.5)


def test_dc_current():
    print("a0 at A0 = 0.9 V, B1 = 0.93 V")
    # 0.9 * (0.45 - 0.5) / 2 = -0.0225; 1.4 * 0.93 / pi = 0.414437; 3 * 0.8649 / 8 = 0.324338
    # a0 = 0.05 * 0.067599 = 3.37995 mA
    assert osc.dc_current(0.05, 0.9, 0.5, 0.0, 0.93) == pytest.approx(3.37995e-3, rel=1e-4)


def test_border():
    print("x at the regime border")
    # 2 / (0.1 * 1.4 * 200) = 0.0714286 A/V^2, where the second part is 0.1 of the first
    x = osc.border_x(0.9, 0.5, 200)
    assert x == pytest.approx(0.0714286, rel=1e-5)
    assert osc.second_part(x, 200) == pytest.approx(0.1 * osc.first_part(0.9, 0.5))
    assert osc.regime(1.01 * x, 0.9, 0.5, 200) == "voltage"
    assert osc.regime(0.99 * x, 0.9, 0.5, 200) == "current"


def test_frequency_equation():
    print("frequency with a known conduction time")
    # L_eq = 0.909 nH, C = 1.6 pF: omega = 1 / sqrt(1.4544e-21) = 2.62214e10 rad/s
    # (A0 - K0) / K1 = 0.5 gives tau = (pi / 6) / omega; f = omega / (2 pi + pi / 3) = 3.57710 GHz
    omega = osc.free_running_omega(0.9e-9, 1.6e-12)
    assert omega == pytest.approx(2.62214e10, rel=1e-5)
    value = osc.frequency(0.9e-9, 1.6e-12, 50, 0.9, 0.8, k0_value=0.5)
    assert value == pytest.approx(3.57710e9, rel=1e-5)
    assert osc.k0_from_measurement(value, 0.9e-9, 1.6e-12, 0.9, 0.8) == pytest.approx(0.5, rel=1e-6)


def test_k0_form():
    print("K0 from xi, C, L and W")
    # 0.052 * sqrt(1.6 / (0.9 * 50)) = 0.052 * 0.188562 = 0.00980522
    assert osc.k0(50, 0.9e-9, 1.6e-12, xi=0.052, exponent=0.5) == pytest.approx(0.00980522, rel=1e-5)


def test_conduction_time_rejects_k0_outside_swing():
    print("K0 outside the swing")
    with pytest.raises(ValueError):
        osc.conduction_time(2.6e10, 0.9, -0.5, 0.8)


def test_border_picker_known_case():
    print("border design for k = 100 uA/V^2, VT = 0.5 V, 0.9 V tap, 6 mW")
    design = osc.pick_border_design(100e-6, 0.5, 0.9)
    assert design["power"] <= 6e-3
    assert osc.second_part(design["x"], design["R_eq"]) == pytest.approx(
        0.1 * osc.first_part(design["A0"], 0.5), rel=1e-3)
    assert design["width"] == pytest.approx(design["x"] * 0.15 / 100e-6)
    with pytest.raises(ValueError):
        osc.pick_border_design(100e-6, 0.5, 0.9, inductances=[design["inductance"] - 0.005e-9])


def test_border_picker_tighter_budget_needs_more_inductance():
    print("border design at 6 and 3 mW")
    loose = osc.pick_border_design(100e-6, 0.5, 0.9, power_budget=6e-3)
    tight = osc.pick_border_design(100e-6, 0.5, 0.9, power_budget=3e-3)
    assert tight["inductance"] > 1.5 * loose["inductance"]
    assert tight["width"] < loose["width"]


def test_border_picker_fails_when_nothing_fits():
    print("border design with no budget")
    with pytest.raises(ValueError):
        osc.pick_border_design(100e-6, 0.5, 0.9, power_budget=1e-6)


def test_xi_fit_recovers_known_constants():
    print("xi and exponent from points made with xi = 1.1, p = 0.08")
    points = [(osc.k0(w, 0.9e-9, c, 1.1, 0.08), w, 0.9e-9, c) for w in (30, 70) for c in (1.2e-12, 1.9e-12)]
    xi, exponent = osc.fit_xi(points)
    assert xi == pytest.approx(1.1, rel=1e-6)
    assert exponent == pytest.approx(0.08, rel=1e-6)


def test_xi_fit_fails_on_too_few_points():
    print("xi fit with two points")
    with pytest.raises(ValueError):
        osc.fit_xi([(0.85, 30, 0.9e-9, 1.2e-12), (0.84, 70, 0.9e-9, 1.2e-12)])


def test_capacitance_for_target_frequency():
    print("tank capacitance that the frequency equation puts at 4 GHz")
    capacitance = osc.capacitance_for(4e9, 0.89e-9, 48, 0.9, 0.85)
    assert osc.frequency(0.89e-9, capacitance, 48, 0.9, 0.85) == pytest.approx(4e9, rel=1e-6)
    assert osc.capacitance_for(2e9, 0.89e-9, 48, 0.9, 0.85) > 3.5 * capacitance


def test_dc_level_with_feed():
    print("A0 less the coil drop and the feed drop of both devices")
    # 0.9 - (2.24 + 2 * 10) * 3e-3 = 0.83328 V
    assert osc.dc_level(0.9, 2.24, 3e-3, feed=10) == pytest.approx(0.83328)
    assert osc.dc_level(0.9, 2.24, 3e-3, feed=10) < osc.dc_level(0.9, 2.24, 3e-3)


def test_operating_point_with_feed_balances_the_drop():
    print("operating point with a 20 ohm feed")
    x = 0.05
    plain = osc.operating_point(x, 0.5, 1e-9, 0.9)
    fed = osc.operating_point(x, 0.5, 1e-9, 0.9, feed=20)
    assert fed["A0"] == pytest.approx(0.9 - (fed["R"] + 40) * fed["a0"], rel=1e-9)
    assert fed["a0"] == pytest.approx(osc.dc_current(x, fed["A0"], 0.5, fed["A1"], fed["B1"]), rel=1e-6)
    assert fed["A0"] < plain["A0"] - 0.05
    assert fed["a0"] < plain["a0"]
    assert fed["amplitude"] < plain["amplitude"]


def test_feed_for_peak():
    print("feed that brings the estimated peak to a limit")
    x = 0.05
    plain = osc.peak_estimate(osc.operating_point(x, 0.5, 1e-9, 0.9))
    limit = plain - 0.2
    feed = osc.feed_for_peak(x, 0.5, 1e-9, 0.9, limit=limit)
    assert feed > 5
    assert osc.peak_estimate(osc.operating_point(x, 0.5, 1e-9, 0.9, feed=feed)) == pytest.approx(limit, abs=1e-6)
    assert osc.feed_for_peak(x, 0.5, 1e-9, 0.9, limit=plain + 0.01) == 0.0
    with pytest.raises(ValueError):
        osc.feed_for_peak(x, 0.5, 1e-9, 0.9, limit=0.1)


def _square_law_table(step=0.001):
    """id = 1e-4 (v - 0.4)^2 per um on the diagonal, with off-diagonal rows that must be ignored."""
    import numpy as np

    levels = np.arange(0, 1.0 + step / 2, step)
    on = np.clip(levels - 0.4, 0, None)
    diagonal = np.column_stack([levels, levels, 1e-4 * on**2, 2e-4 * on, 0 * levels, 0 * levels])
    skewed = np.column_stack([levels, levels + 0.3, 1e-2 + 0 * levels, 1e-2 + 0 * levels, 0 * levels, 0 * levels])
    return np.vstack([skewed, diagonal])


def test_startup_gain_known_case():
    print("rest point of a square-law pair behind a 50 ohm feed")
    # R = 2.5133 ohm, R_eq = 253.84 ohm; u = A0 - 0.4 solves 0.102513 u^2 + u - 0.5 = 0, u = 0.476706
    # A0 = 0.876706 V, gm = 10 * 2e-4 * u = 0.953412 mS, gain = 0.242015
    rest = osc.startup_gain(_square_law_table(), 10, 1e-9, 0.9, feed=50)
    assert rest["A0"] == pytest.approx(0.876706, abs=2e-5)
    assert rest["gain"] == pytest.approx(0.242015, rel=1e-3)
    assert rest["current"] == pytest.approx(2 * 10 * 1e-4 * 0.476706**2, rel=1e-3)
    assert osc.startup_gain(_square_law_table(), 10, 1e-9, 0.9)["gain"] > rest["gain"]


def test_startup_gain_needs_a_diagonal():
    print("gm/ID table without a diagonal")
    table = _square_law_table()
    table = table[abs(table[:, 0] - table[:, 1]) > 1e-3]
    with pytest.raises(ValueError):
        osc.startup_gain(table, 10, 1e-9, 0.9)


def test_xi_fit_three_points_by_hand():
    print("xi and exponent through three points off a straight line")
    # C/(L W) = 0.01, 0.02, 0.04 pF/(nH um), equally spaced in ln by ln 2, K0 = 0.80, 0.84, 0.90 V
    # p = (ln 0.90 - ln 0.80) / (2 ln 2) = 0.1177831 / 1.3862944 = 0.0849625
    # mean ln K0 = -0.1676192 at ln 0.02 = -3.9120230
    # ln xi = -0.1676192 + 0.0849625 * 3.9120230 = 0.1647561, xi = exp(0.1647561) = 1.179106
    points = [(0.80, 100, 1e-9, 1e-12), (0.84, 50, 1e-9, 1e-12), (0.90, 25, 1e-9, 1e-12)]
    xi, exponent = osc.fit_xi(points)
    assert exponent == pytest.approx(0.0849625, rel=1e-5)
    assert xi == pytest.approx(1.179106, rel=1e-5)


def test_xi_fit_weighted_by_hand():
    print("xi and exponent with the widest pair weighted twice")
    # u = -1, 0, 1 steps of ln 2 about ln 0.02; squared weights 1, 1, 4
    # S0 = 6, S1 = 3, S2 = 5, Sy = -0.818939, Suy = -0.198298, det = 21
    # slope per step = (6 * -0.198298 - 3 * -0.818939) / 21 = 0.0603347, p = 0.0603347 / ln 2 = 0.087045
    # ln K0 at u = 0 is (-0.818939 - 3 * 0.0603347) / 6 = -0.166657
    # ln xi = -0.166657 + 0.087045 * 3.912023 = 0.173865, xi = 1.18989
    points = [(0.80, 100, 1e-9, 1e-12), (0.84, 50, 1e-9, 1e-12), (0.90, 25, 1e-9, 1e-12)]
    xi, exponent = osc.fit_xi(points, weights=[1, 1, 2])
    assert exponent == pytest.approx(0.087045, rel=1e-4)
    assert xi == pytest.approx(1.18989, rel=1e-5)
    with pytest.raises(ValueError):
        osc.fit_xi(points, weights=[1, 0, 2])
    with pytest.raises(ValueError):
        osc.fit_xi(points, weights=[1, 1])


def test_k0_sensitivity():
    print("d ln f / d ln K0 with K0 at A0")
    # tau = 0, so the sensitivity is 2 K0 / (2 pi K1) = 1.8 / (2 pi 0.6) = 0.477465
    assert osc.k0_sensitivity(1e-9, 1.5e-12, 0.9, 0.6, 0.9) == pytest.approx(0.477465, rel=1e-5)
    # (A0 - K0) / K1 = 0.5, omega tau = pi / 6
    # 2 * 0.6 / ((2 pi + pi / 3) * 0.6 * cos(pi / 6)) = 1.2 / (7.330383 * 0.519615) = 0.315045
    assert osc.k0_sensitivity(1e-9, 1.5e-12, 0.9, 0.6, 0.6) == pytest.approx(0.315045, rel=1e-5)


def test_worst_error():
    print("worst of three model and measured pairs")
    # |0.95 / 1 - 1| = 5%, |1.1 / 1 - 1| = 10%, |0.87 / 0.9 - 1| = 3.33%
    assert osc.worst_error([(0.95, 1.0), (1.1, 1.0), (0.87, 0.9)]) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        osc.worst_error([])
    with pytest.raises(ValueError):
        osc.worst_error([(0.95, 0.0)])
    with pytest.raises(ValueError):
        osc.worst_error([(float("nan"), 1.0)])


def test_part_ratios_and_border_from_a_table():
    print("border read from a made-up amplitude table")
    # 20-40 um: S = 0.2 / (1/20 - 1/40) = 8, F = 0.5 + 8/20 = 0.9, ratio 8 / (0.9 * 28.284) = 0.314270
    # 40-80 um: S = 0.1 / 0.0125 = 8, F = 0.9, ratio 8 / (0.9 * 56.569) = 0.157135
    # 80-160 um: S = 0.04 / 0.00625 = 6.4, F = 0.88, ratio 6.4 / (0.88 * 113.137) = 0.064282
    # ln(0.157135 / 0.1) / ln(0.157135 / 0.064282) = 0.451905 / 0.893810 = 0.505593
    # border = 56.569 * 2^0.505593 = 80.312 um
    middles, ratios = osc.part_ratios([20, 40, 80, 160], [0.50, 0.70, 0.80, 0.84])
    assert middles == pytest.approx([28.2843, 56.5685, 113.137], rel=1e-5)
    assert ratios == pytest.approx([0.314270, 0.157135, 0.064282], rel=1e-4)
    assert osc.measured_border([20, 40, 80, 160], [0.50, 0.70, 0.80, 0.84]) == pytest.approx(80.312, rel=1e-4)


def test_border_exact_for_the_b1_form():
    print("border of B1 = 1 - 10/W")
    # S/W = 0.1 F at W = 10 / 0.1 = 100 um
    widths = [25, 50, 100, 200, 400]
    assert osc.measured_border(widths, [1 - 10 / w for w in widths]) == pytest.approx(100.0, rel=1e-9)


def test_border_outside_the_sweep_fails():
    print("border below and beyond the swept widths")
    with pytest.raises(ValueError):
        osc.measured_border([200, 400, 800], [1 - 10 / w for w in (200, 400, 800)])
    with pytest.raises(ValueError):
        osc.measured_border([10, 20, 40], [1 - 10 / w for w in (10, 20, 40)])
    with pytest.raises(ValueError):
        osc.measured_border([20, 40], [0.5, 0.7])


def test_border_point_sits_on_the_border():
    print("equations' border pair on a 1.07 nH coil")
    x, point = osc.border_point(0.5, 1.07e-9, 0.9)
    assert point["A0"] == pytest.approx(osc.dc_level(0.9, point["R"], point["a0"]), rel=1e-9)
    assert osc.second_part(x, point["R_eq"]) == pytest.approx(0.1 * osc.first_part(point["A0"], 0.5), rel=1e-3)
