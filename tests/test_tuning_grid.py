# vi grid of the tuning sweeps
import math

import numpy as np
import pytest

from lacus import blocks
from lacus.model_blocks import Curve

# ss at -40 C: the bottom trip lies just above the integral varactor's knee
VCM, SEARCH, WINDOW = 1.2475, 1.3053, (0.998, 1.479)
OLD_GRID = sorted([0.3, 0.6, 0.9, 1.2, 1.5, VCM])
F_TOP, KI_TOP = 4.2e9, 260e6
KNEE, WIDTH = 1.02, 0.06
F_TOLERANCE, KI_TOLERANCE, KI_SPREAD = 0.2e6, 0.05, 0.08


def inverse_square(vi):
    """1/f^2 of a varactor that turns on along a logistic knee, Ki rising to KI_TOP above it."""
    slope = 2 * KI_TOP / F_TOP**3
    return 1 / F_TOP**2 + slope * WIDTH * np.logaddexp(0, (vi - KNEE) / WIDTH)


def frequency(vi):
    return inverse_square(vi)**-0.5


def gain(vi):
    return frequency(vi)**3 * KI_TOP / F_TOP**3 / (1 + math.exp(-(vi - KNEE) / WIDTH))


def fitted(grid, vi):
    """Frequency and |df/dvi| at vi of the model's monotone cubic in 1/f^2 through the grid."""
    curve = Curve(grid, [inverse_square(point) for point in grid])
    f = curve.value(vi)**-0.5
    return f, f**3 / 2 * abs(curve.slope(vi))


def test_knee_at_the_bottom_trip():
    print(f"knee {KNEE} V wide {WIDTH} V beside the trip at {WINDOW[0]} V: new grid holds f and Ki, old grid misses")
    new_grid = blocks.vi_grid(VCM, SEARCH, WINDOW)
    trip = WINDOW[0]
    assert 0.3 < gain(trip) / gain(VCM) < 0.6

    # new grid: f within F_TOLERANCE everywhere, Ki within KI_TOLERANCE at the trip and KI_SPREAD between points
    f, ki = fitted(new_grid, trip)
    assert abs(f - frequency(trip)) < F_TOLERANCE
    assert abs(ki / gain(trip) - 1) < KI_TOLERANCE
    for vi in np.linspace(*WINDOW, 25):
        f, ki = fitted(new_grid, vi)
        assert abs(f - frequency(vi)) < F_TOLERANCE and abs(ki / gain(vi) - 1) < KI_SPREAD

    # old grid: more than 1 MHz and 10% off at the trip
    f, ki = fitted(OLD_GRID, trip)
    assert abs(f - frequency(trip)) > 1e6
    assert abs(ki / gain(trip) - 1) > 0.10


@pytest.mark.parametrize("vcm, vdd, window", [(1.1139, 1.80, (0.8907, 1.4572)), (1.0107, 1.71, (0.8078, 1.3605)),
                                               (1.1855, 1.89, (0.9478, 1.5377)), (VCM, 1.71, WINDOW)])
def test_grid_points(vcm, vdd, window):
    print(f"grid at vcm {vcm} V, window {window[0]} to {window[1]} V")
    search = vcm + (vdd - vcm) / 8
    grid = blocks.vi_grid(vcm, search, window)
    low, high = window

    # sorted, apart, with the trips, vcm and the search level
    assert grid == sorted(grid)
    assert min(b - a for a, b in zip(grid, grid[1:])) > blocks.VI_CLEARANCE
    for point in (low, high, vcm, search):
        assert min(abs(v - point) for v in grid) < 1e-12

    # equal steps of at most 0.1 V from the bottom trip to vcm
    inside = [v for v in grid if low - 1e-12 <= v <= vcm + 1e-12]
    steps = np.diff(inside)
    assert len(inside) >= 3 and np.all(steps <= 0.1 + 1e-12)
    assert np.ptp(steps) < 1e-12 and inside[-1] - inside[0] == pytest.approx(vcm - low)

    # beyond the trips, and within the deck's slots
    assert grid[0] == pytest.approx(low - 0.25) and grid[1] == pytest.approx(low - 0.05)
    assert grid[-1] == pytest.approx(high + 0.1) and grid[-1] < vdd
    values, descending = blocks.band_values(vcm, search, grid)
    assert len(descending) == len(grid) - 1 and values["segments"] == len(grid) + 1


def test_grid_steps_scale_with_the_span():
    print("a span of 0.35 V takes four steps, one of 0.2 V two")
    grid = blocks.vi_grid(1.35, 1.4, (1.0, 1.6))
    assert [round(v, 4) for v in grid if 1.0 <= v <= 1.35] == [1.0, 1.0875, 1.175, 1.2625, 1.35]
    grid = blocks.vi_grid(1.2, 1.3, (1.0, 1.6))
    assert [round(v, 4) for v in grid if 1.0 <= v <= 1.2] == [1.0, 1.1, 1.2]


@pytest.mark.parametrize("vcm, search, window", [
    (1.1, 1.2, (float("nan"), 1.45)),
    (1.1, 1.2, (0.9, float("inf"))),
    (1.1, 1.2, (1.45, 0.9)),
    (1.1, 1.2, (0.9,)),
    (1.1, 1.2, ("0.9", 1.45)),
    (1.5, 1.2, (0.9, 1.45)),
    (1.1, 1.5, (0.9, 1.45)),
    (1.1, 1.11, (0.9, 1.45)),
    (1.1, None, (0.9, 1.45)),
])
def test_garbled_grid_fails(vcm, search, window):
    print(f"vcm {vcm}, search level {search}, window {window} fails")
    with pytest.raises(blocks.MeasurementError):
        blocks.vi_grid(vcm, search, window)


def test_bands_share_their_grid():
    print("a swept band on other vi points than the first fails the tables")
    sweeps = blocks.BandSweeps("run", "h", "c", 1.1, 1.2, (0.9, 1.45), log=lambda *a, **k: None)
    sweeps.counts = {band: 4.3e9 - 86e6 * band for band in range(blocks.BANDS)}
    sweeps.levels = {band: 0.75 for band in range(blocks.BANDS)}
    vp = [0.9, 1.1, 1.3]
    curve = (vp, [4.06e9, 4.0e9, 3.94e9], sweeps.grid, [4.0e9 - 1e8 * v for v in sweeps.grid])
    sweeps.curves = {2: curve, 3: curve}
    fields, _ = sweeps.tables()
    assert fields["tune_vi"] == sweeps.grid
    shifted = [v + 0.01 for v in sweeps.grid]
    sweeps.curves[3] = (vp, curve[1], shifted, curve[3])
    with pytest.raises(blocks.MeasurementError):
        sweeps.tables()


def test_count_run_ends_at_the_search_level():
    print("the count run holds vi at the search level and stops after the start-up")
    values, descending = blocks.band_values(1.1, 1.2)
    assert descending == [] and values["segments"] == 0 and values["vi_search"] == 1.2
    text = blocks.deck_text("model_tuning", "h.spice", "c.spice", dict(values, band=2, **blocks.TUNING_TIMING))
    assert "vi_search=1.2 " in text and "segments=0" in text
    with pytest.raises(blocks.MeasurementError):
        blocks.band_values(1.1, 1.2, [0.5 + 0.05 * k for k in range(blocks.VI_SLOTS + 2)])
