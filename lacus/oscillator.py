"""Cross-coupled LC-tank oscillator sizing."""
import argparse
import math
import sys

import numpy as np

FREQUENCY = 4.0e9
COIL_Q = 10.0
POWER_BUDGET = 6.0e-3
TAP = {"tt": 0.900, "ss": 0.855, "ff": 0.945}
PAIR_LENGTH = 0.15
BORDER_FRACTION = 0.1
STRESS_LIMIT = 1.95
PAIR_WIDTH = 48.0
COIL_HALF = 1.07e-9

# Measured tank peak over A0 plus the first harmonic, band 0 at ff with the tap on the rail.
# The clipped bottom half makes the top of the swing taller than the sinusoid of the equations.
PEAK_FACTOR = 1.16

# res_generic_po feed against its value at ff, from ngspice operating points at each corner
FEED_SPREAD = {"ff": 1.0, "tt": 1.21, "ss": 1.54}

# K0 fit for SKY130 nfet_01v8 at L = 0.15 um, from the fit bench at tt
XI = 1.1154
K0_EXPONENT = 0.0807


def coil_series_resistance(inductance, omega, quality=COIL_Q):
    """R of a coil half with quality factor Q at omega."""
    return omega * inductance / quality


def parallel_resistance(resistance, quality):
    """R_eq = R(1 + Q^2), the series-to-parallel step of the cross-coupled LC-tank oscillator analysis,
    section Output voltage amplitude."""
    return resistance * (1 + quality**2)


def parallel_inductance(inductance, quality):
    """L_eq = L(1 + 1/Q^2)."""
    return inductance * (1 + 1 / quality**2)


def dc_level(tap, resistance, a0, feed=0.0):
    """A0 = Vtap - (R + 2 R_feed) a0.

    Each coil half carries one device's a0, and the tap feed carries both.
    """
    return tap - (resistance + 2 * feed) * a0


def first_harmonic_cosine(a0_level, vt):
    """A1 = sqrt(A0 (A0 - 2 VT)), zero where the root is imaginary."""
    square = a0_level * (a0_level - 2 * vt)
    return math.sqrt(square) if square > 0 else 0.0


def first_part(a0_level, vt):
    """pi (A0 + VT) / 4, the supply-set part of B1."""
    return math.pi * (a0_level + vt) / 4


def second_part(x, r_eq):
    """pi / (2 x R_eq), the part of B1 set by the pair and the tank loss."""
    return math.pi / (2 * x * r_eq)


def first_harmonic_sine(a0_level, vt, x, r_eq):
    """B1 from the sine balance of the first harmonic (the cross-coupled LC-tank oscillator analysis,
    section Output voltage amplitude).

    Where A1 is real, B1 = pi(A0 + VT)/4 - pi/(2 x R_eq). Where A0 < 2 VT the cosine
    balance only holds with A1 = 0, and B1 is the root of B1^2 - P B1 - A0 (A0/2 - VT) = 0
    with P the difference of the same two parts, so both forms meet at A0 = 2 VT.
    """
    half = first_part(a0_level, vt) - second_part(x, r_eq)
    square = a0_level * (a0_level - 2 * vt)
    if square >= 0:
        return half
    return (half + math.sqrt(max(half**2 + 2 * square, 0.0))) / 2


def amplitude(a1, b1):
    """Amplitude of the first harmonic, sqrt(A1^2 + B1^2)."""
    return math.hypot(a1, b1)


def dc_current(x, a0_level, vt, a1, b1):
    """a0 = x [A0 (A0/2 - VT)/2 + (A0 + VT) B1/pi - 3 (A1^2 + B1^2)/8], DC current of each transistor.

    This is the mean of the triode current over the conducting half period (the cross-coupled
    LC-tank oscillator analysis, section Power consumption).
    """
    return x * (a0_level * (a0_level / 2 - vt) / 2 + (a0_level + vt) * b1 / math.pi
                - 3 * (a1**2 + b1**2) / 8)


def border_x(a0_level, vt, r_eq, fraction=BORDER_FRACTION):
    """x at which the second part of B1 is the given fraction of the first part.

    The analysis (section Discussion) puts the border where the second part becomes much smaller
    than the first. A tenth is taken here, where doubling the pair adds only about 6% of amplitude.
    """
    return 2 / (fraction * (a0_level + vt) * r_eq)


def regime(x, a0_level, vt, r_eq, fraction=BORDER_FRACTION):
    """'voltage' past the border, else 'current'."""
    return "voltage" if second_part(x, r_eq) <= fraction * first_part(a0_level, vt) else "current"


def part_ratios(widths, amplitudes):
    """Second part of B1 over the first, read from a measured amplitude against width.

    The amplitude is read as B1 = F - S/W, with the first part F and the second part S/W, since the
    second part falls as 1/x. Each pair of neighbouring widths gives its own F and S, and the ratio
    is taken at their geometric middle. Returns (middles, ratios).
    """
    widths = np.asarray(widths, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if widths.shape != amplitudes.shape or len(widths) < 3:
        raise ValueError("need at least three widths with one amplitude each")
    if not np.all(np.diff(widths) > 0) or widths[0] <= 0 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("widths must rise from above zero and amplitudes must be finite")
    second = np.diff(amplitudes) / (1 / widths[:-1] - 1 / widths[1:])
    first = amplitudes[:-1] + second / widths[:-1]
    middles = np.sqrt(widths[:-1] * widths[1:])
    return middles, second / (first * middles)


def measured_border(widths, amplitudes, fraction=BORDER_FRACTION):
    """Smallest width at which a measured amplitude against width reaches the regime border.

    The border is where the ratio of part_ratios first falls to the fraction, interpolated as a
    power of W, which is exact for the B1 form.
    """
    middles, ratios = part_ratios(widths, amplitudes)
    if ratios[0] <= fraction:
        raise ValueError(f"already past the border at {middles[0]:.1f} um, the sweep must start narrower")
    for index in range(1, len(ratios)):
        if ratios[index] <= fraction:
            if ratios[index] <= 0:
                raise ValueError(f"amplitude falls with width near {middles[index]:.1f} um")
            step = math.log(ratios[index - 1] / fraction) / math.log(ratios[index - 1] / ratios[index])
            return float(middles[index - 1] * (middles[index] / middles[index - 1]) ** step)
    raise ValueError(f"the border lies beyond {middles[-1]:.1f} um, the sweep must go wider")


def operating_point(x, vt, inductance, tap, omega=2 * math.pi * FREQUENCY, quality=COIL_Q, iterations=60,
                    feed=0.0):
    """Amplitude, DC level and DC current, with A0 solved against the coil's and the feed's series drop.

    The coil's R is the one that gives Q at the design frequency, and R_eq is taken at omega.
    a0 is found by bisection, because the drop through a large feed makes plain iteration oscillate.
    """
    resistance = coil_series_resistance(inductance, 2 * math.pi * FREQUENCY, quality)
    r_eq = parallel_resistance(resistance, omega * inductance / resistance)

    def balance(current):
        level = dc_level(tap, resistance, current, feed)
        a1 = first_harmonic_cosine(level, vt)
        b1 = first_harmonic_sine(level, vt, x, r_eq)
        return max(dc_current(x, level, vt, a1, b1), 0.0) - current, level, a1, b1

    # bracket the fixed point between no current and the current that empties the tap
    low, high = 0.0, tap / (resistance + 2 * feed)
    for _ in range(iterations):
        middle = (low + high) / 2
        if balance(middle)[0] > 0:
            low = middle
        else:
            high = middle
    a0 = (low + high) / 2
    _, level, a1, b1 = balance(a0)
    return {"A0": level, "A1": a1, "B1": b1, "amplitude": amplitude(a1, b1), "a0": a0,
            "power": 2 * a0 * tap, "R": resistance, "R_eq": r_eq, "feed": feed}


def peak_estimate(point, factor=PEAK_FACTOR):
    """Tank peak from A0 and the first harmonic, scaled by the measured waveform factor."""
    return factor * (point["A0"] + point["amplitude"])


def feed_for_peak(x, vt, inductance, tap, limit=STRESS_LIMIT, factor=PEAK_FACTOR, largest=200.0):
    """Smallest tap feed resistance that brings the estimated tank peak down to limit, by bisection."""
    if peak_estimate(operating_point(x, vt, inductance, tap), factor) <= limit:
        return 0.0
    if peak_estimate(operating_point(x, vt, inductance, tap, feed=largest), factor) > limit:
        raise ValueError(f"no feed up to {largest:g} ohm brings the peak to {limit:g} V")
    low, high = 0.0, largest
    for _ in range(50):
        middle = (low + high) / 2
        if peak_estimate(operating_point(x, vt, inductance, tap, feed=middle), factor) > limit:
            low = middle
        else:
            high = middle
    return high


def startup_gain(table, width, inductance, tap, feed=0.0, quality=COIL_Q):
    """Small-signal loop gain gm R_eq of the pair at rest, with A0 lowered by the rest current.

    The pair rests with gate and drain at A0, so only the diagonal of the gm/ID table is used.
    R_eq holds the coil loss alone; the bank switches and varactors add loss in the real tank.
    """
    vgs, vds, current, gm = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    diagonal = np.abs(vgs - vds) < 1e-6
    order = np.argsort(vgs[diagonal])
    levels, currents, gains = vgs[diagonal][order], current[diagonal][order], gm[diagonal][order]
    if len(levels) < 3:
        raise ValueError("the gm/ID table has no diagonal")
    resistance = coil_series_resistance(inductance, 2 * math.pi * FREQUENCY, quality)
    r_eq = parallel_resistance(resistance, quality)

    # solve A0 = Vtap - (R + 2 R_feed) Id(A0)
    low, high = 0.0, tap
    for _ in range(60):
        middle = (low + high) / 2
        drop = (resistance + 2 * feed) * width * np.interp(middle, levels, currents)
        if tap - drop > middle:
            low = middle
        else:
            high = middle
    level = (low + high) / 2
    return {"A0": level, "current": 2 * width * float(np.interp(level, levels, currents)),
            "gain": width * float(np.interp(level, levels, gains)) * r_eq}


def k0(width, inductance, capacitance, xi=XI, exponent=K0_EXPONENT):
    """K0 = xi (C / (L W))^p, with C in pF, L in nH and W in um.

    The form falls as W and L grow and rises with C. The analysis (section Frequency of oscillation)
    has p = 1/2, and for SKY130 p is refitted with xi because K0 varies far less with W here.
    """
    return xi * ((capacitance * 1e12) / ((inductance * 1e9) * width)) ** exponent


def free_running_omega(inductance, capacitance, quality=COIL_Q):
    """1 / sqrt(L_eq C) of the half-circuit tank."""
    return 1 / math.sqrt(parallel_inductance(inductance, quality) * capacitance)


def conduction_time(omega, level, k0_value, k1):
    """tau = arcsin((A0 - K0)/K1)/omega, the time the ringing takes to fall from A0 to K0."""
    ratio = (level - k0_value) / k1
    if not -1 <= ratio <= 1:
        raise ValueError(f"K0 = {k0_value:.3f} V is outside the swing {level:.3f} +- {k1:.3f} V")
    return math.asin(ratio) / omega


def frequency(inductance, capacitance, width, level, k1, xi=XI, exponent=K0_EXPONENT, quality=COIL_Q,
              k0_value=None):
    """f = 1/Tn with Tn = 2 pi / omega + 2 tau (section Frequency of oscillation)."""
    omega = free_running_omega(inductance, capacitance, quality)
    k0_value = k0(width, inductance, capacitance, xi, exponent) if k0_value is None else k0_value
    tau = conduction_time(omega, level, k0_value, k1)
    return 1 / (2 * math.pi / omega + 2 * tau)


def k0_from_measurement(measured_frequency, inductance, capacitance, level, k1, quality=COIL_Q):
    """K0 that makes the frequency equation give the measured frequency."""
    omega = free_running_omega(inductance, capacitance, quality)
    tau = (1 / measured_frequency - 2 * math.pi / omega) / 2
    return level - k1 * math.sin(omega * tau)


def k0_sensitivity(inductance, capacitance, level, k1, k0_value, quality=COIL_Q):
    """d ln f / d ln K0 of the frequency equation, 2 K0 f / (omega K1 cos(omega tau))."""
    omega = free_running_omega(inductance, capacitance, quality)
    tau = conduction_time(omega, level, k0_value, k1)
    cosine = math.cos(omega * tau)
    if cosine <= 0:
        raise ValueError(f"K0 = {k0_value:.3f} V sits on the edge of the swing {level:.3f} +- {k1:.3f} V")
    return 2 * k0_value / ((2 * math.pi + 2 * omega * tau) * k1 * cosine)


def fit_xi(points, weights=None):
    """Least-squares xi and exponent of ln K0 = ln xi + p ln(C/(L W)) over points of (K0, W um, L H, C F).

    Each residual in ln K0 is scaled by its weight. With the weights from k0_sensitivity the fit
    is, to first order, a least-squares fit of ln f, so that points with a small swing, where f moves
    most with K0, are held tightest.
    """
    measured = np.array([k for k, _, _, _ in points])
    if len(points) < 3 or not np.all(np.isfinite(measured)) or np.any(measured <= 0):
        raise ValueError("need at least three positive K0 points")
    weights = np.ones(len(points)) if weights is None else np.asarray(weights, dtype=float)
    if weights.shape != measured.shape or not np.all(np.isfinite(weights)) or np.any(weights <= 0):
        raise ValueError("need one positive weight a point")
    ratio = np.log([(c * 1e12) / ((l * 1e9) * w) for _, w, l, c in points])
    basis = np.column_stack([np.ones_like(ratio), ratio]) * weights[:, None]
    (log_xi, exponent), *_ = np.linalg.lstsq(basis, np.log(measured) * weights, rcond=None)
    return float(math.exp(log_xi)), float(exponent)


def worst_error(pairs):
    """Largest |model / measured - 1| in % over (model, measured) pairs."""
    pairs = list(pairs)
    if not pairs:
        raise ValueError("no points to compare")
    for model, measured in pairs:
        if not (math.isfinite(model) and math.isfinite(measured)) or measured <= 0:
            raise ValueError(f"cannot compare {model!r} with {measured!r}")
    return max(100 * abs(model / measured - 1) for model, measured in pairs)


def capacitance_for(target, inductance, width, level, k1, xi=XI, exponent=K0_EXPONENT):
    """Tank capacitance per side that the frequency equation puts at target, by bisection."""
    low, high = 1e-14, 1e-10
    for _ in range(100):
        middle = math.sqrt(low * high)
        if frequency(inductance, middle, width, level, k1, xi, exponent) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def border_point(vt, inductance, tap, fraction=BORDER_FRACTION, omega=2 * math.pi * FREQUENCY, rounds=8):
    """x at the regime border and its operating point, with A0 taken from the point itself."""
    r_eq = parallel_resistance(coil_series_resistance(inductance, omega), COIL_Q)
    level = tap
    for _ in range(rounds):
        x = border_x(level, vt, r_eq, fraction)
        point = operating_point(x, vt, inductance, tap, omega)
        level = point["A0"]
    return x, point


def pick_border_design(k, vt, tap, power_budget=POWER_BUDGET, amplitude_min=0.7,
                       stress_tap=None, fraction=BORDER_FRACTION, length=PAIR_LENGTH,
                       inductances=None, omega=2 * math.pi * FREQUENCY):
    """Smallest coil half and pair width at the regime border within power and amplitude.

    The pair sits exactly at the border (x R_eq set by the fraction) for every inductance
    tried, and the smallest inductance whose power fits the budget is kept.
    """
    inductances = np.arange(0.10e-9, 3.0e-9, 0.005e-9) if inductances is None else inductances
    for inductance in inductances:
        x, point = border_point(vt, inductance, tap, fraction, omega)
        if point["power"] > power_budget or point["amplitude"] < amplitude_min:
            continue
        if stress_tap is not None and stress_tap + point["amplitude"] > STRESS_LIMIT:
            continue
        width = x * length / k
        capacitance = 1 / (omega**2 * parallel_inductance(inductance, COIL_Q))
        return dict(point, x=x, width=width, inductance=inductance, capacitance=capacitance)
    raise ValueError("no inductance meets the power budget and amplitude at the border")


def size_feed(width=PAIR_WIDTH, inductance=COIL_HALF, limit=STRESS_LIMIT):
    """Feed that puts the estimated ff peak at the limit, and the pair it leaves at every corner."""
    from lacus import gmid

    tables = {}
    for corner in ("ff", "tt", "ss"):
        print(f"reading gm/ID table at {corner}", flush=True)
        tables[corner] = gmid.load_table(corner)
    k, vt = gmid.triode_fit(tables["ff"])
    feed = feed_for_peak(width * k / PAIR_LENGTH, vt, inductance, TAP["ff"], limit)
    print(f"feed = {feed:.2f} ohm at ff brings the estimated ff peak to {limit:.2f} V "
          f"({width:g} um pair, {inductance * 1e9:.2f} nH coil half)")
    for corner, table in tables.items():
        k, vt = gmid.triode_fit(table)
        x = width * k / PAIR_LENGTH
        for value in (0.0, feed * FEED_SPREAD[corner]):
            point = operating_point(x, vt, inductance, TAP[corner], feed=value)
            rest = startup_gain(table, width, inductance, TAP[corner], value)
            print(f"{corner}, feed {value:5.2f} ohm: A0 = {point['A0']:.3f} V, amplitude = {point['amplitude']:.3f} V, "
                  f"peak = {peak_estimate(point):.3f} V, power = {point['power'] * 1e3:.2f} mW, "
                  f"rest A0 = {rest['A0']:.3f} V, rest gm R_eq = {rest['gain']:.2f}")
    return 0


def main(argv=None):
    from lacus import gmid

    parser = argparse.ArgumentParser(description="Size the oscillator pair and coil at the regime border")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--feed", action="store_true",
                        help="size the tap feed at ff and check the built pair at every corner")
    args = parser.parse_args(argv)

    if args.feed:
        return size_feed()

    print(f"reading gm/ID table at {args.corner}", flush=True)
    try:
        table = gmid.load_table(args.corner)
    except FileNotFoundError:
        print("no table yet, sweeping the pair device", flush=True)
        gmid.make_table(args.corner)
        table = gmid.load_table(args.corner)
    k, vt = gmid.triode_fit(table)
    design = pick_border_design(k, vt, TAP[args.corner])
    print(f"k_n = {k * 1e6:.1f} uA/V^2, VT = {vt:.3f} V (L = {PAIR_LENGTH} um triode fit)")
    print(f"coil half L = {design['inductance'] * 1e9:.3f} nH, R = {design['R']:.3f} ohm, R_eq = {design['R_eq']:.1f} ohm")
    print(f"pair W = {design['width']:.1f} um (x = {design['x'] * 1e3:.1f} mA/V^2)")
    tank = capacitance_for(FREQUENCY, design["inductance"], design["width"], design["A0"], design["amplitude"])
    print(f"tank C per side = {design['capacitance'] * 1e12:.3f} pF from 1/sqrt(L_eq C), "
          f"{tank * 1e12:.3f} pF from the frequency equation with K0 = "
          f"{k0(design['width'], design['inductance'], tank):.3f} V, for {FREQUENCY / 1e9:.1f} GHz")
    print(f"A0 = {design['A0']:.3f} V, A1 = {design['A1']:.3f} V, B1 = {design['B1']:.3f} V, "
          f"amplitude = {design['amplitude']:.3f} V")
    print(f"a0 = {design['a0'] * 1e3:.2f} mA per device, power = {design['power'] * 1e3:.2f} mW")
    return 0


if __name__ == "__main__":
    sys.exit(main())
