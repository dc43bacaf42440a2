"""Phase noise and jitter from sensitivities and device noise"""
import math
import pathlib
import re

import numpy as np

from lacus import kit_resistor

NOISY_COPY = pathlib.Path(__file__).resolve().parent.parent / "benches" / "kit_resistors_plain.spice"
NOISY_NAME = "lacus_noise_xhigh_po"
ISO_PW = re.compile(r"^(\s*x\S+\s+\S+\s+\S+\s+\S+\s+)sky130_fd_pr__res_iso_pw(\s|$)", re.IGNORECASE | re.MULTILINE)
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# Spectra here are one-sided: S_phi(f) in rad^2/Hz, whose integral over f is the phase variance,
# and L(f) = S_phi(f) / 2 in dBc/Hz.


class NoiseError(ValueError):
    pass


def _series(*arrays, least=2):
    converted = [np.asarray(array, dtype=float) for array in arrays]
    shape = converted[0].shape
    if any(array.shape != shape or array.ndim != 1 for array in converted):
        raise NoiseError("inputs must be 1-D arrays of equal length")
    if shape[0] < least:
        raise NoiseError(f"inputs need {least} or more values")
    if not all(np.all(np.isfinite(array)) for array in converted):
        raise NoiseError("input holds a value that is not finite")
    return converted


def with_noisy_resistors(text):
    """The cells netlist with every xhigh_po and iso_pw on the copies whose bodies are plain resistors, and their
    include."""
    converted, includes = kit_resistor.point_at_copy(text)
    converted = converted.replace(kit_resistor.COPY_NAME, NOISY_NAME)
    converted, count = ISO_PW.subn(r"\1lacus_noise_iso_pw\2", converted)
    if not includes and not count:
        return text
    return converted + f"\n.include {NOISY_COPY}\n"


def half_coil(text, cell="coil", name="L1"):
    """Inductance of one half of the tank coil, from the coil cell in a netlist."""
    body = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            body = True
        elif fields[0].lower() == ".ends" and body:
            break
        elif body and fields[0].lower() == name.lower() and len(fields) >= 4:
            return _spice_number(fields[3])
    raise NoiseError(f"no {name} in a {cell} cell of the netlist")


def _spice_number(text):
    scales = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in sorted(scales, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * scales[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NoiseError(f"{text!r} is not a SPICE number") from None


# zero crossings and kicks

def crossings(time, wave):
    """Zero crossings of a wave and whether each rises.

    Each crossing is the root of a cubic through the two samples either side of the sign change.
    """
    time, wave = _series(time, wave, least=4)
    if np.any(np.diff(time) <= 0):
        raise NoiseError("time must rise strictly")
    sign = wave > 0
    found, rising = [], []
    for index in np.flatnonzero(sign[:-1] != sign[1:]):
        if index < 1 or index + 2 >= time.size:
            continue
        span = slice(index - 1, index + 3)
        origin, width = time[index], time[index + 1] - time[index]
        roots = np.roots(np.polyfit(time[span] - origin, wave[span], 3))
        roots = roots[np.abs(roots.imag) < 1e-9 * width].real
        roots = roots[(roots >= -1e-9 * width) & (roots <= width * (1 + 1e-9))]
        if roots.size == 0:
            roots = [-wave[index] * width / (wave[index + 1] - wave[index])]
        found.append(origin + float(min(roots, key=lambda root: abs(root - width / 2))))
        rising.append(bool(sign[index + 1]))
    if len(found) < 4:
        raise NoiseError("the wave crosses zero fewer than four times")
    return np.array(found), np.array(rising)


def _fit(index, times, rising, after):
    """Least-squares a + b k + c k^2 + d rise + shift after, on crossings k."""
    middle = index.mean()
    k = (index - middle) / max(1.0, np.ptp(index))
    columns = [np.ones_like(k), k, k * k, rising.astype(float), after.astype(float)]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < len(columns):
        raise NoiseError("too few crossings either side of a kick")
    coefficients, *_ = np.linalg.lstsq(matrix, times, rcond=None)
    return coefficients, middle, max(1.0, np.ptp(index))


def kick_shifts(times, rising, kicks, settle, guard, lead):
    """Time advance and phase of each kick from the crossings before and after it.

    kicks are the kick centres in time. The crossings from settle after a kick to guard before the
    next one are fitted with those from lead (or the last kick plus settle) to guard before it, as
    one smooth drift with a step at the kick, so a slow drift of the free-running frequency does
    not read as a shift. advance is positive when the crossings come earlier. phase is 2 pi times
    the time of the kick after the last rising crossing, over the period.
    """
    times, = _series(times, least=4)
    rising = np.asarray(rising, dtype=bool)
    kicks = np.asarray(kicks, dtype=float)
    if rising.shape != times.shape:
        raise NoiseError("rising must match the crossings")
    if kicks.ndim != 1 or kicks.size < 1 or np.any(np.diff(kicks) <= 0):
        raise NoiseError("kicks must be one or more rising times")
    index = np.arange(times.size, dtype=float)
    advances, phases, periods = [], [], []
    for number, kick in enumerate(kicks):
        first = max(kick - lead, kicks[number - 1] + settle) if number else kick - lead
        last = kicks[number + 1] - guard if number + 1 < kicks.size else times[-1] + guard
        before = (times >= first) & (times <= kick - guard)
        after = (times >= kick + settle) & (times <= last)
        if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
            raise NoiseError(f"kick {number} at {kick * 1e9:.3f} ns has fewer than four settled crossings "
                             "on a side")
        used = before | after
        coefficients, middle, scale = _fit(index[used], times[used], rising[used], after[used])
        advances.append(-coefficients[4])

        # phase from the fitted rising crossings before the kick
        k_kick = index[before][-1]
        period = 2 * (coefficients[1] + 2 * coefficients[2] * (k_kick - middle) / scale) / scale
        candidates = index[before & rising]
        if candidates.size == 0 or period <= 0:
            raise NoiseError(f"no rising crossing before kick {number}")
        k_rise = candidates[-1]
        x = (k_rise - middle) / scale
        t_rise = coefficients[0] + coefficients[1] * x + coefficients[2] * x * x + coefficients[3]
        phases.append(2 * math.pi * (((kick - t_rise) / period) % 1.0))
        periods.append(period)
    return np.array(advances), np.array(phases), np.array(periods)


def impulse_sensitivity(advances, periods, charges, q_max):
    """Gamma = 2 pi advance / T * q_max / charge at each kick."""
    advances, periods, charges = _series(advances, periods, charges, least=1)
    if np.any(charges == 0) or np.any(periods <= 0) or not q_max > 0:
        raise NoiseError("charges must be nonzero, periods and q_max positive")
    return 2 * math.pi * advances / periods * q_max / charges


# Fourier series of the impulse sensitivity

def fourier_fit(theta, values, harmonics):
    """Coefficients [c0, a1, b1, a2, b2, ...] of c0 + sum a_n cos n theta + b_n sin n theta."""
    theta, values = _series(theta, values, least=1)
    if theta.size < 2 * harmonics + 2:
        raise NoiseError(f"{harmonics} harmonics need more than {2 * harmonics + 1} points")
    columns = [np.ones_like(theta)]
    for n in range(1, harmonics + 1):
        columns += [np.cos(n * theta), np.sin(n * theta)]
    coefficients, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return coefficients


def fourier_value(coefficients, theta):
    theta = np.asarray(theta, dtype=float)
    total = np.full_like(theta, coefficients[0])
    for n in range(1, (len(coefficients) - 1) // 2 + 1):
        total = total + coefficients[2 * n - 1] * np.cos(n * theta) + coefficients[2 * n] * np.sin(n * theta)
    return total


def fourier_dc_rms(coefficients):
    """dc value and rms over the cycle of a Fourier series."""
    coefficients = np.asarray(coefficients, dtype=float)
    return float(coefficients[0]), float(math.sqrt(coefficients[0]**2 + np.sum(coefficients[1:]**2) / 2))


def linearity_error(theta_a, gamma_a, theta_b, gamma_b, harmonics):
    """rms difference of two kick sets' Fourier fits over the cycle, over the rms of their mean."""
    fit_a = fourier_fit(theta_a, gamma_a, harmonics)
    fit_b = fourier_fit(theta_b, gamma_b, harmonics)
    _, rms = fourier_dc_rms((fit_a + fit_b) / 2)
    _, difference = fourier_dc_rms(fit_a - fit_b)
    if rms == 0:
        raise NoiseError("the impulse sensitivity is zero")
    return difference / rms


# device noise spectra

def log_interpolate(freq, psd, at):
    """A positive spectrum at the given frequencies, interpolated in log-log and held at its ends."""
    freq, psd = _series(freq, psd)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and rise")
    if np.any(psd <= 0):
        raise NoiseError("spectrum must be positive")
    at = np.asarray(at, dtype=float)
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(psd)))


def white_flicker(freq, psd):
    """(W, K) of S(f) = W + K / f, fitted with equal relative weight on every point, neither below zero."""
    freq, psd = _series(freq, psd)
    if np.any(freq <= 0) or np.any(psd <= 0):
        raise NoiseError("frequencies and spectrum must be positive")
    matrix = np.column_stack([1 / psd, 1 / (freq * psd)])
    white, flicker = np.linalg.lstsq(matrix, np.ones_like(psd), rcond=None)[0]
    if flicker < 0:
        return float(np.mean(psd)), 0.0
    if white < 0:
        return 0.0, float(np.mean(psd * freq))
    return float(white), float(flicker)


# oscillator phase noise

def oscillator_terms(coefficients, instants, differential, common_rf, common_white, common_flicker):
    """Cyclostationary sums of the core's noise with the impulse sensitivity.

    coefficients is the Fourier series of Gamma for charge into tp, and Gamma for tn is the same
    half a cycle later. At each instant (uniform over the cycle) the noise currents into the held
    tp and tn are read as their half difference (differential, at the carrier), and their half sum
    (common_rf at twice the carrier, common_white and common_flicker as S = W + K / f at low
    offsets). The differential current meets Gamma_p - Gamma_n, which holds the odd harmonics,
    and the common current meets Gamma_p + Gamma_n, which holds the dc value and the even
    harmonics. The low-frequency part is up-converted coherently through the dc value of
    Gamma times the noise's own modulation, Hajimiri and Lee's Gamma_eff.
    Returns (white, flicker) in A^2/Hz and A^2 with Gamma folded in.
    """
    instants, differential, common_rf, common_white, common_flicker = _series(
        instants, differential, common_rf, common_white, common_flicker)
    if any(np.any(array < 0) for array in (differential, common_rf, common_white, common_flicker)):
        raise NoiseError("noise spectra must not be negative")
    steps = np.diff(np.sort(np.mod(instants, 2 * math.pi)))
    if np.ptp(np.append(steps, 2 * math.pi - np.ptp(np.mod(instants, 2 * math.pi)))) > 1e-6:
        raise NoiseError("instants must be spread evenly over the cycle")
    gamma_p = fourier_value(coefficients, instants)
    gamma_n = fourier_value(coefficients, instants + math.pi)
    gamma_d, gamma_c = gamma_p - gamma_n, gamma_p + gamma_n
    dc_c = 2 * coefficients[0]
    white = np.mean(gamma_d**2 * differential) + np.mean((gamma_c - dc_c)**2 * common_rf)
    white += np.mean(gamma_c * np.sqrt(common_white))**2
    flicker = np.mean(gamma_c * np.sqrt(common_flicker))**2
    return float(white), float(flicker)


def oscillator_psd(freq, white, flicker, q_max):
    """S_phi(f) of the free-running oscillator from its cyclostationary sums."""
    freq = np.asarray(freq, dtype=float)
    if not q_max > 0 or white < 0 or flicker < 0:
        raise NoiseError("q_max must be positive and the sums not negative")
    return (white + flicker / freq) / (q_max * 2 * math.pi * freq)**2


# loop transfers

def loop_transfers(freq, gains, divide, loop_gain):
    """Closed-loop transfers at z = exp(j 2 pi f T), as complex arrays.

    vco: 1/(1+L) for the oscillator's own phase; input: N L/(1+L) for phase at the reference;
    pump_p and pump_i: N L_p/(1+L) and N L_i/(1+L) for phase referred to each pump.
    loop_gain(z, gain_p, gain_i, pole, period) gives L(z).
    """
    freq = np.asarray(freq, dtype=float)
    z = np.exp(2j * math.pi * freq * gains["period"])
    proportional = loop_gain(z, gains["gain_p"], 0.0, gains["pole"], gains["period"])
    integral = loop_gain(z, 0.0, gains["gain_i"], gains["pole"], gains["period"])
    total = proportional + integral
    return {"loop": total, "vco": 1 / (1 + total), "input": divide * total / (1 + total),
            "pump_p": divide * proportional / (1 + total), "pump_i": divide * integral / (1 + total)}


# sampled and switched sources

def edge_psd(sigma_s, reference_hz):
    """S_phi at the reference of independent timing errors sigma_s, one per reference period."""
    if sigma_s < 0 or not reference_hz > 0:
        raise NoiseError("sigma must not be negative and the reference rate must be positive")
    return 8 * math.pi**2 * reference_hz * sigma_s**2


def reference_psd(dbc_per_hz):
    """S_phi of a reference whose phase noise floor is L = dbc_per_hz."""
    return 2 * 10**(dbc_per_hz / 10)


def switched_psd(freq, spectrum_freq, spectrum, duty, reference_hz, harmonics=400):
    """Low-offset spectrum of a noise current passed only during a fraction duty of each period.

    The window's Fourier weights are d^2 sinc^2(k d), summing to d, so white noise passes d S and
    noise slower than the period passes d^2 S. Beyond the measured spectrum the last value is held.
    """
    if not 0 < duty <= 1 or not reference_hz > 0:
        raise NoiseError("duty must lie in (0, 1] and the reference rate be positive")
    freq = np.asarray(freq, dtype=float)
    orders = np.arange(-harmonics, harmonics + 1)
    weights = duty**2 * np.sinc(orders * duty)**2
    total = np.zeros_like(freq)
    for order, weight in zip(orders, weights):
        total += weight * log_interpolate(spectrum_freq, spectrum, np.maximum(np.abs(freq + order * reference_hz),
                                                                              spectrum_freq[0]))
    remainder = max(duty - float(np.sum(weights)), 0.0)
    return total + remainder * float(spectrum[-1])


# integration

def integrate(freq, psd, low, high):
    """Integral of a spectrum from low to high, by the trapezoid rule on log f."""
    freq, psd = _series(freq, psd)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(psd < 0):
        raise NoiseError("frequencies must be positive and rise, the spectrum not negative")
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-12):
        raise NoiseError(f"the grid {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = np.interp(np.log(grid), np.log(freq), psd)
    return float(np.trapezoid(values * grid, np.log(grid)))


def rms_jitter(freq, s_phi, low, high, carrier_hz):
    """rms jitter in seconds of a one-sided S_phi over low to high: sqrt(integral) / (2 pi f0)."""
    return math.sqrt(integrate(freq, s_phi, low, high)) / (2 * math.pi * carrier_hz)


def dbc(s_phi):
    """L(f) in dBc/Hz of a one-sided S_phi."""
    return 10 * np.log10(np.asarray(s_phi, dtype=float) / 2)


def shares(variances):
    """Each source's share of the summed variance, in percent."""
    values = {name: float(value) for name, value in variances.items()}
    if not values:
        raise NoiseError("no sources to share")
    if any(not math.isfinite(value) or value < 0 for value in values.values()):
        raise NoiseError("a source variance is negative or not finite")
    total = sum(values.values())
    if total <= 0:
        raise NoiseError("the sources add to nothing")
    return {name: 100 * value / total for name, value in values.items()}


# edges

def edge_sigma(capacitance, slew, temp_c, factor=4.0):
    """Timing error of one edge from the channel noise of its drive: sqrt(factor k T / C) / slew.

    factor 4 is 4 gamma k T I / V_ov, the drive's noise current with gamma 1 and a square-law gm,
    integrated over the half of the transition before the crossing, t_tr / 2 = C V_swing / (2 I),
    with the gate overdrive at half the swing. A differential node is given its capacitance per
    side over two and its differential slew.
    """
    if not capacitance > 0 or not slew > 0:
        raise NoiseError("capacitance and slew must be positive")
    return math.sqrt(factor * BOLTZMANN * (temp_c + KELVIN) / capacitance) / slew


def edge_slews(time, wave):
    """|dV/dt| at every crossing of the wave's mid level, halfway between its lowest and highest values."""
    time, wave = _series(time, wave, least=3)
    level = (wave.min() + wave.max()) / 2
    above = wave > level
    slews = []
    for index in np.flatnonzero(above[:-1] != above[1:]):
        if 0 < index < time.size - 2:
            slews.append(abs((wave[index + 2] - wave[index - 1]) / (time[index + 2] - time[index - 1])))
    if not slews or wave.max() == wave.min():
        raise NoiseError("the wave never switches")
    return np.array(slews)


# ngspice records

def read_raw(path):
    """{name: values} of an ASCII ngspice raw file of one real plot."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no raw file at {path}")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + number].split()[1] for number in range(count)]
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise NoiseError(f"{path} is not an ASCII raw file ({error})") from None
    fields = " ".join(lines[values:]).split()
    if len(fields) != points * (count + 1) or count < 1 or points < 1:
        raise NoiseError(f"{path} holds {len(fields)} values, not {points} points of {count} variables")
    try:
        table = np.array([float(field) for field in fields]).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path} holds a value that is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: table[:, number + 1] for number, name in enumerate(names)}


def read_spectrum(path):
    """(frequency, one-sided PSD) of a wrdata file of an ngspice noise density in units per root hertz."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise NoiseError(f"no spectrum at {path}")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise NoiseError(f"{path} holds a line that is not numbers") from None
    if rows.shape[0] < 2 or rows.shape[1] != 2:
        raise NoiseError(f"{path} does not hold a frequency and a density")
    freq, density = _series(rows[:, 0], rows[:, 1])
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0) or np.any(density <= 0):
        raise NoiseError(f"{path} holds a frequency or density that is not positive and rising")
    return freq, density**2
