"""Loop model parameters."""
import bisect
import dataclasses
import functools
import json
import math
import pathlib
import re

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
PACKAGE = ROOT / "rtl" / "lacus_pkg.sv"
TRIM_TABLE = ROOT / "rtl" / "lacus_trim_table.svh"

DIVIDE = 32
BANDS = 8
CODES = 16
TRIM_STEP = 1.076
COUNT_POINT_TOLERANCE = 1e-9

CONSTANT_NAMES = (
    "STARTUP_CYCLES", "SEARCH_WINDOW", "GAIN_WINDOW", "FORCE_SETTLE", "COUNT_RESET", "COUNT_DRAIN",
    "TARGET_EDGES", "TRIM_MID", "LOCK_CLEAN", "LOCK_BAD", "WINDOW_BAD",
)

# Nominal loop of the loop budget
NOMINAL_KP = 300e6
NOMINAL_KI = 150e6
NOMINAL_PUMP = 67e-6
NOMINAL_RP = 20e3
NOMINAL_CP = 0.40e-12
NOMINAL_CI = 10.7e-12
FORCE_FRACTION = 1 / 8


class ModelError(ValueError):
    pass


def constants(path=PACKAGE):
    """Integer localparams of the logic's package, all of CONSTANT_NAMES present."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    text = path.read_text()
    found = {name: int(value) for name, value in
             re.findall(r"localparam\s+int\s+(\w+)\s*=\s*(-?\d+)\s*;", text)}
    missing = [name for name in CONSTANT_NAMES if name not in found]
    if missing:
        raise ModelError(f"{path} lacks {', '.join(missing)}")
    return {name: found[name] for name in CONSTANT_NAMES}


class Curve:
    """Monotone cubic through measured points, continued along its end slopes.

    The continuation stops one measured span beyond each end and holds its value there, as a
    varactor's capacitance levels off far from its measured window.
    """

    def __init__(self, x, y):
        x = np.asarray(x, dtype=float)
        y = np.asarray(y, dtype=float)
        if x.ndim != 1 or x.shape != y.shape or len(x) < 2:
            raise ModelError("a curve needs two or more points and as many values")
        if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
            raise ModelError("a curve holds non-finite values")
        if not np.all(np.diff(x) > 0):
            raise ModelError("curve points must rise strictly")
        self.x, self.y = x.tolist(), y.tolist()
        self.d = self._slopes(x, y).tolist()
        self.low = self.x[0] - (self.x[-1] - self.x[0])
        self.high = self.x[-1] + (self.x[-1] - self.x[0])

    @staticmethod
    def _slopes(x, y):
        h = np.diff(x)
        delta = np.diff(y) / h
        if len(x) == 2:
            return np.array([delta[0], delta[0]])
        d = np.zeros_like(x)

        # Take the Fritsch-Carlson weighted harmonic mean inside
        for k in range(1, len(x) - 1):
            if delta[k - 1] * delta[k] > 0:
                w1 = 2 * h[k] + h[k - 1]
                w2 = h[k] + 2 * h[k - 1]
                d[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])

        # Estimate the ends from three points, kept monotone
        for end, (h0, h1, d0, d1) in ((0, (h[0], h[1], delta[0], delta[1])),
                                      (-1, (h[-1], h[-2], delta[-1], delta[-2]))):
            slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
            if slope * d0 <= 0:
                slope = 0.0
            elif d0 * d1 <= 0 and abs(slope) > 3 * abs(d0):
                slope = 3 * d0
            d[end] = slope
        return d

    def _segment(self, v):
        k = bisect.bisect_right(self.x, v) - 1
        return min(max(k, 0), len(self.x) - 2)

    def _limit(self, v):
        return self.low if v < self.low else self.high if v > self.high else v

    def value(self, v):
        x, y, d = self.x, self.y, self.d
        v = self._limit(v)
        if v <= x[0]:
            return y[0] + d[0] * (v - x[0])
        if v >= x[-1]:
            return y[-1] + d[-1] * (v - x[-1])
        k = self._segment(v)
        h = x[k + 1] - x[k]
        t = (v - x[k]) / h
        return ((2 * t**3 - 3 * t**2 + 1) * y[k] + (t**3 - 2 * t**2 + t) * h * d[k]
                + (-2 * t**3 + 3 * t**2) * y[k + 1] + (t**3 - t**2) * h * d[k + 1])

    def slope(self, v):
        x, y, d = self.x, self.y, self.d
        if v != self._limit(v):
            return 0.0
        if v <= x[0]:
            return d[0]
        if v >= x[-1]:
            return d[-1]
        k = self._segment(v)
        h = x[k + 1] - x[k]
        t = (v - x[k]) / h
        return ((6 * t**2 - 6 * t) * y[k] / h + (3 * t**2 - 4 * t + 1) * d[k]
                + (-6 * t**2 + 6 * t) * y[k + 1] / h + (3 * t**2 - 2 * t) * d[k + 1])


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} must be a finite number, not {value!r}")
    return float(value)


def _numbers(name, value, length=None):
    if not isinstance(value, (list, tuple)):
        raise ModelError(f"{name} must be a list, not {type(value).__name__}")
    if length is not None and len(value) != length:
        raise ModelError(f"{name} holds {len(value)} values, expected {length}")
    return [_number(f"{name}[{k}]", item) for k, item in enumerate(value)]


@dataclasses.dataclass
class Blocks:
    corner: str
    temp: float
    vdd: float
    vcm: float
    rp: float
    cp: float
    ci: float
    tune_vp: list
    tune_vi: list
    f_vp: list
    f_vi: list
    ip_up: list
    ip_dn: list
    ii_up: list
    ii_dn: list
    iv_volts: list
    ip_up_v: list
    ip_dn_v: list
    ii_up_v: list
    ii_dn_v: list
    force_up: float
    force_dn: float
    vi_low: float
    vi_high: float
    pulse_gain_p: float
    pulse_gain_i: float
    vi_low_release: float = None
    vi_high_release: float = None
    f_count: list = None
    vi_search: float = None

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ModelError("corner must be a non-empty string")
        for name in ("temp", "vdd", "vcm", "rp", "cp", "ci", "force_up", "force_dn", "vi_low", "vi_high",
                     "pulse_gain_p", "pulse_gain_i"):
            setattr(self, name, _number(name, getattr(self, name)))
        for name in ("rp", "cp", "ci", "vdd", "pulse_gain_p", "pulse_gain_i"):
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")

        # Check the window monitor's trips, each re-entry inside its exit
        for name in ("vi_low_release", "vi_high_release", "vi_search"):
            if getattr(self, name) is not None:
                setattr(self, name, _number(name, getattr(self, name)))
        low_release, high_release = self.window_release
        if not self.vi_low <= low_release < high_release <= self.vi_high:
            raise ModelError(f"window trips out of order: exit {self.vi_low:g} and {self.vi_high:g} V, "
                             f"re-entry {low_release:g} and {high_release:g} V")

        if not self.vi_low < self.search_level < self.vi_high:
            raise ModelError(f"search level {self.search_level:g} V lies outside the window")

        # Check the count-point frequencies (vp at vcm, vi at the search level), which stand in for
        # the curves of a band not swept
        if self.f_count is not None:
            self.f_count = _numbers("f_count", self.f_count, BANDS)
            if min(self.f_count) <= 0:
                raise ModelError("f_count holds a frequency at or below zero")

        # Check the tuning curves, one a band or none for a band measured at the count point only
        for control in ("vp", "vi"):
            points = _numbers(f"tune_{control}", getattr(self, f"tune_{control}"))
            if len(points) < 2 or not all(b > a for a, b in zip(points, points[1:])):
                raise ModelError(f"tune_{control} needs two or more rising points")
            if not points[0] <= self.vcm <= points[-1]:
                raise ModelError(f"vcm {self.vcm:g} V lies outside tune_{control}")
            curves = getattr(self, f"f_{control}")
            if not isinstance(curves, (list, tuple)) or len(curves) != BANDS:
                raise ModelError(f"f_{control} must hold {BANDS} bands")
            table = []
            for band, curve in enumerate(curves):
                if curve is None and self.f_count is None:
                    raise ModelError(f"f_{control}[{band}] is missing and no f_count gives the band's count point")
                table.append(None if curve is None else _numbers(f"f_{control}[{band}]", curve, len(points)))
            swept = [curve for curve in table if curve is not None]
            if not swept:
                raise ModelError(f"f_{control} holds no swept band")
            if min(min(curve) for curve in swept) <= 0:
                raise ModelError(f"f_{control} holds a frequency at or below zero")
            setattr(self, f"tune_{control}", points)
            setattr(self, f"f_{control}", table)
        for band in range(BANDS):
            if (self.f_vp[band] is None) != (self.f_vi[band] is None):
                raise ModelError(f"band {band} is swept on one control only")

        # Check the pump currents by code and across output voltage
        for name in ("ip_up", "ip_dn", "ii_up", "ii_dn"):
            setattr(self, name, _numbers(name, getattr(self, name), CODES))
        self.iv_volts = _numbers("iv_volts", self.iv_volts)
        if len(self.iv_volts) < 2 or not all(b > a for a, b in zip(self.iv_volts, self.iv_volts[1:])):
            raise ModelError("iv_volts needs two or more rising points")
        if not self.iv_volts[0] <= self.vcm <= self.iv_volts[-1]:
            raise ModelError("vcm lies outside iv_volts")
        for name in ("ip_up_v", "ip_dn_v", "ii_up_v", "ii_dn_v"):
            setattr(self, name, _numbers(name, getattr(self, name), len(self.iv_volts)))
        for name in ("ip_up", "ip_dn", "ii_up", "ii_dn", "ip_up_v", "ip_dn_v", "ii_up_v", "ii_dn_v"):
            if min(getattr(self, name)) < 0:
                raise ModelError(f"{name} holds a negative current")

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            table = json.loads(text)
        except (json.JSONDecodeError, TypeError) as error:
            raise ModelError(f"Blocks JSON does not parse: {error}") from None
        if not isinstance(table, dict):
            raise ModelError("Blocks JSON must be an object")
        names = [field.name for field in dataclasses.fields(cls)]
        optional = [field.name for field in dataclasses.fields(cls) if field.default is not dataclasses.MISSING]
        missing = [name for name in names if name not in table and name not in optional]
        if missing:
            raise ModelError(f"Blocks JSON lacks {', '.join(missing)}")

        # A generated file may name its generator under a key that starts with an underscore
        unknown = [key for key in table if key not in names and not key.startswith("_")]
        if unknown:
            raise ModelError(f"Blocks JSON holds unknown keys {', '.join(unknown)}")
        return cls(**{name: table[name] for name in names if name in table})

    @classmethod
    def load(cls, path):
        path = pathlib.Path(path)
        if not path.is_file():
            raise ModelError(f"{path} not found")
        return cls.from_json(path.read_text())

    @property
    def window_release(self):
        """Re-entry trips of the bottom and top comparators, the exit trips where none were measured."""
        return (self.vi_low if self.vi_low_release is None else self.vi_low_release,
                self.vi_high if self.vi_high_release is None else self.vi_high_release)

    @property
    def search_level(self):
        """vi of the band search's count point: the monitor's buffered tap, or vcm for a set measured
        while the preset was vcm."""
        return self.vcm if self.vi_search is None else self.vi_search

    @property
    def swept_bands(self):
        """Bands with tuning curves; the others were measured at the count point alone."""
        return tuple(band for band in range(BANDS) if self.f_vp[band] is not None)

    @functools.cached_property
    def tuning(self):
        """Per band, 1/f^2 against vp and against vi, and 1/f^2 at vcm on both; None for a band not swept."""
        tables = []
        for band in range(BANDS):
            if self.f_vp[band] is None:
                tables.append(None)
                continue
            path_p = Curve(self.tune_vp, [1 / f**2 for f in self.f_vp[band]])
            path_i = Curve(self.tune_vi, [1 / f**2 for f in self.f_vi[band]])
            common = (path_p.value(self.vcm) + path_i.value(self.vcm)) / 2
            tables.append((path_p, path_i, common))
        return tables

    @functools.cached_property
    def pump_shapes(self):
        """Current at a voltage over current at vcm, up falling to zero at vdd and down at 0 V."""
        shapes = {}
        for name in ("ip_up_v", "ip_dn_v", "ii_up_v", "ii_dn_v"):
            volts = list(self.iv_volts)
            current = list(getattr(self, name))
            if name.endswith("up_v") and volts[-1] < self.vdd:
                volts, current = volts + [self.vdd], current + [0.0]
            if name.endswith("dn_v") and volts[0] > 0:
                volts, current = [0.0] + volts, [0.0] + current
            at_vcm = float(np.interp(self.vcm, volts, current))
            if at_vcm <= 0:
                raise ModelError(f"{name} carries no current at vcm")
            shapes[name[:5]] = (np.array(volts), np.array(current) / at_vcm)
        return shapes


def _band(band):
    if isinstance(band, bool) or not isinstance(band, (int, np.integer)) or not 0 <= band < BANDS:
        raise ModelError(f"band must be an integer 0 to {BANDS - 1}, not {band!r}")
    return int(band)


def _code(code):
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CODES:
        raise ModelError(f"trim code must be an integer 0 to {CODES - 1}, not {code!r}")
    return int(code)


def _curves(blocks, band):
    """Tuning curves of a swept band; a band measured at the count point alone fails."""
    curves = blocks.tuning[_band(band)]
    if curves is None:
        raise ModelError(f"band {band} at {blocks.corner}, {blocks.temp:g} C was measured at the count point "
                         f"alone (vp {blocks.vcm:.4f} V, vi {blocks.search_level:.4f} V) and has no tuning curves")
    return curves


def frequency(blocks, band, vp, vi):
    """1/f^2 = 1/f_vp(vp)^2 + 1/f_vi(vi)^2 - 1/f_c^2, the two varactors adding as capacitance.

    A band measured at the count point alone gives its frequency there and nowhere else.
    """
    band = _band(band)
    if blocks.tuning[band] is None:
        if abs(vp - blocks.vcm) > COUNT_POINT_TOLERANCE or abs(vi - blocks.search_level) > COUNT_POINT_TOLERANCE:
            raise ModelError(f"band {band} at {blocks.corner}, {blocks.temp:g} C was measured at the count point "
                             f"alone (vp {blocks.vcm:.4f} V, vi {blocks.search_level:.4f} V), "
                             f"not at vp {vp:.4f} V, vi {vi:.4f} V")
        return blocks.f_count[band]
    path_p, path_i, common = blocks.tuning[band]
    inverse_square = path_p.value(vp) + path_i.value(vi) - common
    if inverse_square <= 0:
        raise ModelError(f"tuning curves give no frequency at vp {vp:g} V, vi {vi:g} V")
    return inverse_square**-0.5


def kp(blocks, band, vp, vi):
    """|df/dvp| = f^3 / 2 |d(1/f_vp^2)/dvp|."""
    path_p = _curves(blocks, band)[0]
    return frequency(blocks, band, vp, vi)**3 / 2 * abs(path_p.slope(vp))


def ki(blocks, band, vp, vi):
    """|df/dvi| = f^3 / 2 |d(1/f_vi^2)/dvi|."""
    path_i = _curves(blocks, band)[1]
    return frequency(blocks, band, vp, vi)**3 / 2 * abs(path_i.slope(vi))


def pump_shape(blocks, name, v):
    volts, shape = blocks.pump_shapes[name]
    return float(np.interp(v, volts, shape))


def pump_current(blocks, path, direction, code, v):
    """I(code, v) = I(code, vcm) I_mid(v) / I_mid(vcm), for path p or i and direction up or dn."""
    if path not in ("p", "i") or direction not in ("up", "dn"):
        raise ModelError(f"no pump i{path}_{direction}")
    name = f"i{path}_{direction}"
    return getattr(blocks, name)[_code(code)] * pump_shape(blocks, name, v)


def balanced_range(blocks, path, tolerance=0.05):
    """Voltages around vcm where the pump's up and down currents at TRIM_MID agree within tolerance."""
    if path not in ("p", "i"):
        raise ModelError(f"no pump path {path!r}")
    volts = np.array(blocks.iv_volts)
    up = np.array(getattr(blocks, f"i{path}_up_v"))
    down = np.array(getattr(blocks, f"i{path}_dn_v"))
    mean = (up + down) / 2
    with np.errstate(divide="ignore", invalid="ignore"):
        excess = np.where(mean > 0, np.abs(up - down) / mean, np.inf) - tolerance
    centre = float(np.interp(blocks.vcm, volts, excess))
    if centre > 0:
        raise ModelError(f"pump {path} is unbalanced at vcm")

    # Walk out from vcm and place each edge where the excess crosses zero
    def edge(indices):
        previous_v, previous_e = blocks.vcm, centre
        for k in indices:
            if excess[k] > 0:
                if not math.isfinite(excess[k]):
                    return float(volts[k])
                fraction = -previous_e / (excess[k] - previous_e)
                return previous_v + fraction * (float(volts[k]) - previous_v)
            previous_v, previous_e = float(volts[k]), float(excess[k])
        return previous_v

    above = [k for k in range(len(volts)) if volts[k] > blocks.vcm]
    below = [k for k in reversed(range(len(volts))) if volts[k] < blocks.vcm]
    return edge(below), edge(above)


def pump_mismatch(blocks, path, v):
    """|up - down| / mean at TRIM_MID and voltage v."""
    volts = blocks.iv_volts
    up = float(np.interp(v, volts, getattr(blocks, f"i{path}_up_v")))
    down = float(np.interp(v, volts, getattr(blocks, f"i{path}_dn_v")))
    if v < volts[0] or v > volts[-1]:
        return math.inf
    return abs(up - down) / ((up + down) / 2)


def interpolate_blocks(blocks_by_temp, temp):
    """Blocks at temp, every value linear in temperature between the two nearest sets."""
    if not blocks_by_temp:
        raise ModelError("no Blocks to interpolate")
    temps = sorted(blocks_by_temp)
    if not temps[0] <= temp <= temps[-1]:
        raise ModelError(f"{temp} C lies outside {temps[0]} to {temps[-1]} C")
    if temp in blocks_by_temp:
        return blocks_by_temp[temp]
    upper = next(t for t in temps if t > temp)
    lower = temps[temps.index(upper) - 1]
    weight = (temp - lower) / (upper - lower)
    low, high = dataclasses.asdict(blocks_by_temp[lower]), dataclasses.asdict(blocks_by_temp[upper])

    def blend(name, a, b):
        if a is None and b is None:
            return None
        if isinstance(a, list):
            if not isinstance(b, list) or len(a) != len(b):
                raise ModelError(f"{name} differs in length between {lower} and {upper} C")
            return [blend(name, x, y) for x, y in zip(a, b)]
        return a + weight * (b - a)

    # Sweeps taken at different points are first resampled onto the points of both. The vp points
    # sit at fixed offsets from vcm, so they blend point by point while their count agrees.
    for control in ("vp", "vi"):
        points = f"tune_{control}"
        if len(low[points]) != len(high[points]) or (control == "vi" and low[points] != high[points]):
            grid = sorted(set(low[points]) | set(high[points]))
            for table, blocks in ((low, blocks_by_temp[lower]), (high, blocks_by_temp[upper])):
                index = 0 if control == "vp" else 1
                table[points] = grid
                table[f"f_{control}"] = [None if pair is None else [pair[index].value(v)**-0.5 for v in grid]
                                         for pair in blocks.tuning]

    # A band swept at one temperature only is known between them at its count point alone
    if low["f_count"] is not None or high["f_count"] is not None:
        for table, blocks in ((low, blocks_by_temp[lower]), (high, blocks_by_temp[upper])):
            if table["f_count"] is None:
                table["f_count"] = [frequency(blocks, band, blocks.vcm, blocks.search_level) for band in range(BANDS)]
        for band in range(BANDS):
            if low["f_vp"][band] is None or high["f_vp"][band] is None:
                for table in (low, high):
                    table["f_vp"][band] = table["f_vi"][band] = None
    if len(low["iv_volts"]) != len(high["iv_volts"]):
        grid = sorted(set(low["iv_volts"]) | set(high["iv_volts"]))
        for table in (low, high):
            for name in ("ip_up_v", "ip_dn_v", "ii_up_v", "ii_dn_v"):
                table[name] = np.interp(grid, table["iv_volts"], table[name]).tolist()
            table["iv_volts"] = grid

    # A release trip that only one set measured blends against the other's exit trip
    for name, exit_name in (("vi_low_release", "vi_low"), ("vi_high_release", "vi_high")):
        if (low[name] is None) != (high[name] is None):
            for table in (low, high):
                table[name] = table[exit_name] if table[name] is None else table[name]

    values = {name: (low[name] if name == "corner" else blend(name, low[name], high[name])) for name in low}
    values["temp"] = float(temp)
    return Blocks(**values)


def nominal_blocks(vcm=0.9, temp=27.0, corner="nominal", gain_p=NOMINAL_KP, gain_i=NOMINAL_KI,
                   pump=NOMINAL_PUMP, top=4.30e9, band_step=80e6, pulse_gain=1.0, window=(0.3, 1.5),
                   release=(None, None)):
    """Synthetic Blocks of the loop budget: Kp 300 and Ki 150 MHz/V at vcm, 67 uA at code 9,
    bands 80 MHz apart from 4.30 GHz at band 0, pumps balanced from 0.3 to 1.5 V, and the
    window monitor tripping at the ends of the vi points unless told otherwise."""
    tune_vp = [vcm - 0.2, vcm, vcm + 0.2]
    tune_vi = [0.3, 0.6, 0.9, 1.2, 1.5]
    f_vp, f_vi = [], []

    # Linear in 1/f^2, so df/dv = -f^3 / 2 d(1/f^2)/dv gives the gain at vcm exactly
    for band in range(BANDS):
        centre = top - band_step * band
        for gain, points, table in ((gain_p, tune_vp, f_vp), (gain_i, tune_vi, f_vi)):
            slope = 2 * gain / centre**3
            table.append([(1 / centre**2 + slope * (v - vcm))**-0.5 for v in points])

    codes = [pump * TRIM_STEP**(k - 9) for k in range(CODES)]
    volts = [round(0.2 + 0.1 * k, 3) for k in range(15)]
    up = [1.0 if v <= 1.5 else 0.7 for v in volts]
    down = [1.0 if v >= 0.3 else 0.7 for v in volts]
    return Blocks(
        corner=corner, temp=temp, vdd=1.8, vcm=vcm, rp=NOMINAL_RP, cp=NOMINAL_CP, ci=NOMINAL_CI,
        tune_vp=tune_vp, tune_vi=tune_vi, f_vp=f_vp, f_vi=f_vi,
        ip_up=codes, ip_dn=list(codes), ii_up=list(codes), ii_dn=list(codes),
        iv_volts=volts, ip_up_v=[pump * level for level in up], ip_dn_v=[pump * level for level in down],
        ii_up_v=[pump * level for level in up], ii_dn_v=[pump * level for level in down],
        force_up=pump * FORCE_FRACTION, force_dn=pump * FORCE_FRACTION,
        vi_low=window[0], vi_high=window[1], pulse_gain_p=pulse_gain, pulse_gain_i=pulse_gain,
        vi_low_release=release[0], vi_high_release=release[1])


def nominal_count_difference(consts):
    """D_nom = Kp 2 (Ip/8) Rp / 4 GAIN_WINDOW 8 ns, the gain count of the nominal loop at code 9."""
    swing = 2 * NOMINAL_PUMP * FORCE_FRACTION * NOMINAL_RP
    return NOMINAL_KP * swing / 4 * consts["GAIN_WINDOW"] * 8e-9


def nominal_trim_table(consts):
    """T[k] = D_nom 1.076^(TRIM_MID - k + 0.5) for k = 1..15, T[0] unused."""
    d_nominal = nominal_count_difference(consts)
    table = [0] + [round(d_nominal * TRIM_STEP**(consts["TRIM_MID"] - k + 0.5)) for k in range(1, CODES)]
    if max(table) > 255:
        raise ModelError("a trim threshold does not fit in 8 bits")
    return table


def trim_code(difference, table):
    """Number of k in 1..15 with D < T[k]."""
    if len(table) != CODES:
        raise ModelError(f"trim table must hold {CODES} entries")
    return sum(1 for k in range(1, CODES) if difference < table[k])


def trim_table_text(table, source, bandwidth_hz, target_hz):
    entries = ", ".join(f"8'd{value}" for value in reversed(table))
    return (f"// Trim thresholds of the gain count, generated by python3 -m lacus.model --trim-table from {source}\n"
            f"// Each threshold lies between the count differences at which neighbouring codes give a\n"
            f"// closed-loop bandwidth of {bandwidth_hz / 1e6:.2f} MHz at {target_hz / 1e9:.2f} GHz.\n"
            "// Entry k sits in bits 8k+7 to 8k. The trim code is the number of entries 1 to 15 above\n"
            "// the count difference, and entry 0 is unused.\n"
            f"localparam logic [{8 * CODES - 1}:0] TRIM_TABLE_DEFAULT = {{{entries}}};\n")


def read_trim_table(path=TRIM_TABLE):
    """Thresholds T[0..15] from the flat vector, entry 15 written first."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path} not found")
    match = re.search(r"TRIM_TABLE_DEFAULT\s*=\s*\{([^}]*)\}\s*;", path.read_text())
    if not match:
        raise ModelError(f"{path} holds no TRIM_TABLE_DEFAULT")
    values = []
    for item in match.group(1).split(","):
        parsed = re.fullmatch(r"8'd(\d+)", item.strip())
        if not parsed or int(parsed.group(1)) > 255:
            raise ModelError(f"{path}: unreadable entry {item.strip()!r}")
        values.append(int(parsed.group(1)))
    if len(values) != CODES:
        raise ModelError(f"{path} holds {len(values)} entries, expected {CODES}")
    return values[::-1]
