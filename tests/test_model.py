# Loop model against known loops and hand-worked values
import dataclasses
import json
import math

import pytest

from lacus import model, model_blocks, model_loop
from lacus.model import Blocks, ModelError, nominal_blocks

PERIOD = 8e-9
CASES = model.TRIM_TABLE.parent.parent / "tests" / "cases"
NOMINAL_TABLE = [0, 96, 89, 83, 77, 72, 66, 62, 57, 53, 50, 46, 43, 40, 37, 34]


@pytest.fixture(autouse=True)
def nominal_table(monkeypatch):
    """Give every known loop the nominal thresholds, whatever set the generated table is centred on."""
    monkeypatch.setattr(model, "read_trim_table", lambda: list(NOMINAL_TABLE))
    monkeypatch.setattr(model_loop, "read_trim_table", lambda: list(NOMINAL_TABLE))


def controls(**settings):
    values = dict(bias_en=1, preset_i=0, pfd_en=0, force_up=0, force_dn=0, gate=1, div_rstb=0, band=4,
                  trim_p=9, trim_i=9)
    values.update(settings)
    return values


def scaled(blocks, **factors):
    """Copy of blocks with each named list or value multiplied by a factor."""
    table = dataclasses.asdict(blocks)
    for name, factor in factors.items():
        value = table[name]
        if isinstance(value, list) and value and isinstance(value[0], list):
            table[name] = [[x * factor for x in row] for row in value]
        elif isinstance(value, list):
            table[name] = [x * factor for x in value]
        else:
            table[name] = value * factor
    return Blocks(**table)


def test_constants_from_package():
    print("constants of the logic's package")
    values = model.constants()
    assert values["TARGET_EDGES"] == 8 * values["SEARCH_WINDOW"]
    assert set(values) == set(model_blocks.CONSTANT_NAMES)


def test_constants_fail_when_missing(tmp_path):
    print("package without LOCK_BAD, and no package")
    with pytest.raises(ModelError, match="LOCK_BAD"):
        model.constants(CASES / "model_pkg_incomplete.sv")
    with pytest.raises(ModelError, match="not found"):
        model.constants(tmp_path / "lacus_pkg.sv")


def test_blocks_json_round_trip():
    print("Blocks to JSON and back, with and without re-entry trips")
    blocks = nominal_blocks()
    again = Blocks.from_json(blocks.to_json())
    assert again == blocks
    table = json.loads(blocks.to_json())
    table["_generated"] = "by a test"
    assert Blocks.from_json(json.dumps(table)) == blocks
    trips = nominal_blocks(window=(0.7, 1.45), release=(0.74, 1.41))
    assert Blocks.from_json(trips.to_json()) == trips
    assert trips.window_release == (0.74, 1.41)

    # A set written before the re-entry trips were measured releases at its exit trips
    table = json.loads(nominal_blocks(window=(0.7, 1.45)).to_json())
    for name in ("vi_low_release", "vi_high_release"):
        table.pop(name)
    older = Blocks.from_json(json.dumps(table))
    assert older.vi_low_release is None and older.window_release == (0.7, 1.45)


@pytest.mark.parametrize("change", [
    lambda t: t.pop("ci"),
    lambda t: t.update(rp="20k"),
    lambda t: t.update(cp=float("nan")),
    lambda t: t.update(f_vp=t["f_vp"][:7]),
    lambda t: t.update(f_vi=[row[:-1] for row in t["f_vi"]]),
    lambda t: t.update(tune_vi=t["tune_vi"][::-1]),
    lambda t: t.update(ip_up=t["ip_up"][:15]),
    lambda t: t.update(ii_dn_v=[-x for x in t["ii_dn_v"]]),
    lambda t: t.update(vcm=2.5),
    lambda t: t.update(kp=3e8),
    lambda t: t.update(vdd=True),
    lambda t: t.pop("pulse_gain_p"),
    lambda t: t.update(pulse_gain_i=0.0),
    lambda t: t.update(vi_low=1.6),
    lambda t: t.update(vi_low_release=0.2),
    lambda t: t.update(vi_high_release=1.6),
    lambda t: t.update(vi_low_release=1.2, vi_high_release=1.0),
    lambda t: t.update(vi_high_release="1.4"),
    lambda t: t.pop("vi_high"),
])
def test_blocks_garbled_fail(change):
    print("garbled Blocks JSON")
    table = json.loads(nominal_blocks().to_json())
    change(table)
    with pytest.raises(ModelError):
        Blocks.from_json(json.dumps(table))


def test_blocks_unreadable_fail(tmp_path):
    print("unreadable Blocks files")
    for text in ("", "{", "[1, 2]", "null"):
        with pytest.raises(ModelError):
            Blocks.from_json(text)
    with pytest.raises(ModelError, match="not found"):
        Blocks.load(tmp_path / "blocks_tt.json")


def test_curve_through_points():
    print("monotone cubic through points and along its end slopes")
    curve = model_blocks.Curve([0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 4.0, 16.0])
    for x, y in ((0.0, 0.0), (1.0, 1.0), (2.0, 4.0), (4.0, 16.0)):
        assert curve.value(x) == pytest.approx(y)
    values = [curve.value(0.05 * k) for k in range(81)]
    assert all(b >= a for a, b in zip(values, values[1:]))
    line = model_blocks.Curve([0.0, 0.5, 1.0], [1.0, 2.0, 3.0])
    assert line.slope(0.3) == pytest.approx(2.0)
    assert line.value(1.5) == pytest.approx(4.0)
    assert line.value(-0.5) == pytest.approx(0.0)
    assert line.value(-3.0) == pytest.approx(-1.0)
    assert line.slope(2.5) == 0.0
    with pytest.raises(ModelError):
        model_blocks.Curve([0.0, 0.0, 1.0], [1.0, 2.0, 3.0])


def test_frequency_and_gains_at_vcm():
    print("frequency and gains of the nominal Blocks at vcm")
    blocks = nominal_blocks()
    for band in (0, 4, 7):
        assert model.frequency(blocks, band, 0.9, 0.9) == pytest.approx(4.30e9 - 80e6 * band, rel=1e-9)
        assert model.kp(blocks, band, 0.9, 0.9) == pytest.approx(300e6, rel=1e-6)
        assert model.ki(blocks, band, 0.9, 0.9) == pytest.approx(150e6, rel=1e-6)
    doubled = nominal_blocks(gain_p=600e6)
    assert model.kp(doubled, 4, 0.9, 0.9) == pytest.approx(600e6, rel=1e-6)


def test_frequency_falls_and_paths_add():
    print("frequency falls with vp and vi, capacitances add")
    blocks = nominal_blocks()
    assert model.frequency(blocks, 3, 1.0, 0.9) < model.frequency(blocks, 3, 0.9, 0.9)
    assert model.frequency(blocks, 3, 0.9, 1.2) < model.frequency(blocks, 3, 0.9, 0.9)
    assert model.frequency(blocks, 4, 0.9, 0.9) < model.frequency(blocks, 3, 0.9, 0.9)

    # 1/f^2 at (1.1, 1.5) = 1/f_vp(1.1)^2 + 1/f_vi(1.5)^2 - 1/f_c^2 from the band's own points
    f_c = blocks.f_vp[2][1]
    expected = (1 / blocks.f_vp[2][2]**2 + 1 / blocks.f_vi[2][4]**2 - 1 / f_c**2)**-0.5
    assert model.frequency(blocks, 2, 1.1, 1.5) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ModelError):
        model.frequency(blocks, 8, 0.9, 0.9)


def test_pump_current_and_balance():
    print("pump current by code and voltage, balanced range")
    blocks = nominal_blocks()
    assert model.pump_current(blocks, "p", "up", 9, 0.9) == pytest.approx(67e-6)
    assert model.pump_current(blocks, "i", "dn", 10, 0.9) == pytest.approx(67e-6 * 1.076)
    assert model.pump_current(blocks, "p", "up", 9, 1.6) == pytest.approx(0.7 * 67e-6)

    # Up falls to 0.7 at 1.6 V: excess over 5% is -0.05 at 1.5 V and 0.3/0.85 - 0.05 at 1.6 V
    low, high = model.balanced_range(blocks, "i")
    edge = 1.5 + 0.1 * 0.05 / (0.3 / 0.85)
    assert high == pytest.approx(edge, abs=1e-6)
    assert low == pytest.approx(1.8 - edge, abs=1e-6)
    with pytest.raises(ModelError):
        model.pump_current(blocks, "p", "up", 16, 0.9)


def test_interpolated_blocks():
    print("Blocks halfway between two temperatures")
    cold, hot = nominal_blocks(temp=-40), scaled(nominal_blocks(temp=125), ip_up=2.0, vcm=1.1)
    middle = model.interpolate_blocks({-40: cold, 125: hot}, 42.5)
    assert middle.ip_up[9] == pytest.approx(1.5 * 67e-6)
    assert middle.vcm == pytest.approx(0.9 * 1.05)
    assert middle.temp == 42.5
    with pytest.raises(ModelError):
        model.interpolate_blocks({-40: cold, 125: hot}, 130)
    with pytest.raises(ModelError):
        model.interpolate_blocks({}, 27)


def test_interpolated_window_trips():
    print("window trips halfway between two temperatures, one set without re-entry trips")
    cold = nominal_blocks(temp=-40, window=(0.80, 1.40), release=(0.84, 1.36))
    hot = nominal_blocks(temp=125, window=(0.60, 1.50))
    middle = model.interpolate_blocks({-40: cold, 125: hot}, 42.5)
    assert (middle.vi_low, middle.vi_high) == pytest.approx((0.70, 1.45))
    assert middle.window_release == pytest.approx((0.72, 1.43))
    neither = model.interpolate_blocks({-40: nominal_blocks(temp=-40), 125: hot}, 42.5)
    assert neither.vi_low_release is None and neither.vi_high_release is None


def test_interpolation_across_different_points():
    print("Blocks between sets swept at different vi points")
    # The nominal curves are linear in 1/f^2, so resampling onto the union of points is exact
    cold = nominal_blocks(temp=-40)
    table = dataclasses.asdict(nominal_blocks(temp=125))
    keep = [0, 2, 4]
    table.update(tune_vi=[table["tune_vi"][k] for k in keep], f_vi=[[row[k] for k in keep] for row in table["f_vi"]])
    hot = Blocks(**table)
    middle = model.interpolate_blocks({-40: cold, 125: hot}, 42.5)
    assert middle.tune_vi == cold.tune_vi
    assert model.frequency(middle, 3, 0.9, 1.2) == pytest.approx(model.frequency(cold, 3, 0.9, 1.2), rel=1e-6)


def counted_only(blocks, swept):
    """Copy of blocks with every band outside swept known at its count point alone."""
    table = dataclasses.asdict(blocks)
    table["f_count"] = [model.frequency(blocks, band, blocks.vcm, blocks.vcm) for band in range(model.BANDS)]
    for name in ("f_vp", "f_vi"):
        table[name] = [row if band in swept else None for band, row in enumerate(table[name])]
    return Blocks(**table)


def test_band_at_its_count_point_alone():
    print("a band without curves gives its count point and refuses any other point")
    blocks = counted_only(nominal_blocks(), swept=(3, 4, 5))
    assert blocks.swept_bands == (3, 4, 5)
    assert model.frequency(blocks, 1, 0.9, 0.9) == pytest.approx(4.30e9 - 80e6, rel=1e-9)
    assert model.frequency(blocks, 4, 1.0, 1.2) == model.frequency(nominal_blocks(), 4, 1.0, 1.2)
    for vp, vi in ((0.9, 0.95), (0.901, 0.9), (0.9, 1.5)):
        with pytest.raises(ModelError, match="count point"):
            model.frequency(blocks, 1, vp, vi)
    for gain in (model.kp, model.ki):
        with pytest.raises(ModelError, match="count point"):
            gain(blocks, 7, 0.9, 0.9)
        assert gain(blocks, 3, 0.9, 0.9) == pytest.approx(gain(nominal_blocks(), 3, 0.9, 0.9), rel=1e-12)
    assert Blocks.from_json(blocks.to_json()) == blocks


@pytest.mark.parametrize("change", [
    lambda t: t.update(f_count=None),
    lambda t: t.update(f_count=t["f_count"][:7]),
    lambda t: t.update(f_count=[0.0] + t["f_count"][1:]),
    lambda t: t["f_vi"].__setitem__(4, None),
    lambda t: t["f_vp"].__setitem__(0, t["f_vp"][3]),
    lambda t: t.update(f_vp=[None] * 8, f_vi=[None] * 8),
])
def test_count_point_bands_garbled_fail(change):
    print("count-point bands without their frequencies, or swept on one control, fail")
    table = json.loads(counted_only(nominal_blocks(), swept=(3, 4, 5)).to_json())
    change(table)
    with pytest.raises(ModelError):
        Blocks.from_json(json.dumps(table))


def test_calibration_reads_count_points_alone():
    print("the search and the loop read nothing but the count point of a band they leave")
    full = nominal_blocks(top=4.32e9, band_step=86e6)
    for target, swept in ((3.90e9, (4, 5)), (4.00e9, (3, 4)), (4.10e9, (2, 3))):
        blocks = counted_only(full, swept)
        assert model.calibrate(blocks, target) == model.calibrate(full, target)
        assert model.after_trim(blocks, targets=(target,)) == model.after_trim(full, targets=(target,))
        short = model.cold_start(blocks, seed=3, reference_hz=target / model.DIVIDE)
        whole = model.cold_start(full, seed=3, reference_hz=target / model.DIVIDE)
        assert short["band"] in swept and short == whole

    # A loop left in a band it cannot read fails rather than guess
    with pytest.raises(ModelError, match="count point"):
        model.cold_start(counted_only(full, (5,)), reference_hz=4.0e9 / model.DIVIDE)


def test_interpolation_keeps_count_point_bands():
    print("a band swept at one temperature only is read at its count point alone between them")
    cold = counted_only(nominal_blocks(temp=-40), swept=(2, 3, 4))
    hot = counted_only(scaled(nominal_blocks(temp=125, top=4.20e9), vcm=1.1), swept=(3, 4, 5))
    middle = model.interpolate_blocks({-40: cold, 125: hot}, 42.5)
    assert middle.swept_bands == (3, 4)
    assert middle.f_count[6] == pytest.approx((cold.f_count[6] + hot.f_count[6]) / 2)
    assert model.frequency(middle, 6, middle.vcm, middle.vcm) == pytest.approx(middle.f_count[6])
    with pytest.raises(ModelError, match="count point"):
        model.frequency(middle, 2, middle.vcm, 1.2)

    # A set with every band swept gives its own count points
    full = model.interpolate_blocks({-40: nominal_blocks(temp=-40), 125: hot}, 42.5)
    assert full.f_count[0] == pytest.approx((4.30e9 + hot.f_count[0]) / 2)
    assert full.swept_bands == (3, 4, 5)



def test_bench_figures_refuse_unswept_bands():
    print("the model and drift benches print no gain of a band without curves and refuse the report band's")
    from bench_module import load
    model_bench, drift_bench = load("model"), load("drift")
    consts = model.constants()
    swept = counted_only(nominal_blocks(), swept=(3, 4, 5))
    figures = model_bench.block_figures(swept, consts)
    assert {name for name in figures if name.startswith(("kp_b", "ki_b"))} == {
        "kp_b3_mhz_per_v", "kp_b4_mhz_per_v", "kp_b5_mhz_per_v", "ki_b3_mhz_per_v", "ki_b4_mhz_per_v",
        "ki_b5_mhz_per_v"}
    assert figures["kp_ip_rp_b3_mhz"] > 0
    assert figures["f_b0_ghz"] == pytest.approx(4.30) and figures["f_b7_ghz"] == pytest.approx(3.74)
    assert drift_bench.temperature_figures(swept)["ki_low_share"] > 0

    # Without band 3's curves the report figures fail rather than read another band
    bare = counted_only(nominal_blocks(), swept=(4, 5))
    with pytest.raises(ModelError, match="count point"):
        model_bench.block_figures(bare, consts)
    with pytest.raises(ModelError, match="count point"):
        drift_bench.temperature_figures(bare)


def test_written_blocks_sweep_every_band(monkeypatch, tmp_path):
    print("a block set written for the logic's cases has every band swept; the bench alone keeps band 3")
    from bench_module import load
    model_bench = load("model")
    asked = []

    class Stop(Exception):
        pass

    def measure_corner(corner, **options):
        asked.append(options)
        raise Stop

    monkeypatch.setattr(model_bench.bench, "check_setup", lambda *a, **k: None)
    monkeypatch.setattr(model_bench.blocks, "measure_corner", measure_corner)
    for argv in (["--corner", "tt", "--write-blocks", str(tmp_path / "blocks.json")], ["--corner", "tt"]):
        with pytest.raises(Stop):
            model_bench.main(argv)
    assert asked[0]["every_band"] is True and asked[1]["every_band"] is False
    assert model_bench.REPORT_BAND in asked[1]["keep"]

    # The committed sets that the logic bench reads have every band
    for corner in ("tt", "ss", "ff"):
        written = Blocks.from_json((CASES / f"blocks_{corner}.json").read_text())
        assert written.swept_bands == tuple(range(model.BANDS)) and written.f_count is None


def test_first_order_loop():
    print("first-order loop: -3 dB point and crossover")
    # gp = 0.1: 2 sin(wT/2) = 0.1 gives 1.99027 MHz; |z - 0.9|^2 = 0.02 gives cos wT = 1.79/1.8, 2.09802 MHz
    figures = model.loop_figures(0.1, 0.0, 0.0, PERIOD)
    assert figures["crossover_hz"] == pytest.approx(1.99027e6, rel=1e-4)
    assert figures["bandwidth_hz"] == pytest.approx(2.09802e6, rel=1e-4)
    assert figures["phase_margin_deg"] == pytest.approx(90 - math.degrees(math.asin(0.05)), abs=1e-3)

    # Far below the reference both equal gp / (2 pi T)
    figures = model.loop_figures(0.02, 0.0, 0.0, PERIOD)
    expected = 0.02 / (2 * math.pi * PERIOD)
    assert figures["crossover_hz"] == pytest.approx(expected, rel=0.02)
    assert figures["bandwidth_hz"] == pytest.approx(expected, rel=0.02)


def second_order(crossover):
    """Kp = wc sqrt(3)/2 and Ki = wc^2/2 give 60 degrees, zeta = sqrt(6)/4 and w3dB = 1.3721 wc."""
    omega = 2 * math.pi * crossover
    return model.loop_figures(omega * math.sqrt(3) / 2 * PERIOD, omega**2 / 2 * PERIOD, 0.0, PERIOD)


def test_second_order_loop():
    print("second-order loop with 60 degrees of margin")
    figures = second_order(0.2e6)
    assert figures["phase_margin_deg"] == pytest.approx(60, rel=0.02)
    assert figures["crossover_hz"] == pytest.approx(0.2e6, rel=0.02)
    assert figures["bandwidth_hz"] == pytest.approx(1.3721 * 0.2e6, rel=0.02)


def test_sampling_delay_in_margin():
    print("half-period sampling delay at a 2 MHz crossover")
    # Without sampling the same loop has 60 degrees; e^(-sT/2) takes 2.9 degrees at 2 MHz
    figures = second_order(2e6)
    assert 56.5 < figures["phase_margin_deg"] < 59.0


@pytest.mark.parametrize("arguments", [
    (float("nan"), 0.0, 0.0, PERIOD), (-0.1, 0.0, 0.0, PERIOD), (0.0, 0.0, 0.0, PERIOD),
    (0.1, 0.0, 1.0, PERIOD), (0.1, 0.0, 0.0, 0.0), ("0.1", 0.0, 0.0, PERIOD), (1e-9, 0.0, 0.0, PERIOD)])
def test_loop_figures_refuse_bad_loops(arguments):
    print("loop figures of garbled or gainless loops")
    with pytest.raises(ModelError):
        model.loop_figures(*arguments)


def test_small_signal_known_crossover():
    print("crossover of the nominal loop and of twice its Kp")
    # fc = Kp Ip Rp / (2 pi N) = 300e6 * 67e-6 * 20e3 / (2 pi 32) = 2.00 MHz
    nominal = model.small_signal(nominal_blocks(), 4, 9, 0.9, 0.9)
    assert nominal["crossover_hz"] == pytest.approx(2.0e6, rel=0.04)
    assert 1.2 < nominal["bandwidth_hz"] / nominal["crossover_hz"] < 1.5
    doubled = model.small_signal(nominal_blocks(gain_p=600e6), 4, 9, 0.9, 0.9)
    assert doubled["crossover_hz"] == pytest.approx(4.0e6, rel=0.06)
    lower_trim = model.small_signal(nominal_blocks(), 4, 0, 0.9, 0.9)
    assert lower_trim["crossover_hz"] == pytest.approx(nominal["crossover_hz"] / 1.076**9, rel=0.05)


def test_pulse_gain_scales_the_loop():
    print("pulse gain of 2 against twice the pump current")
    doubled_pulse = model.small_signal(nominal_blocks(pulse_gain=2.0), 4, 9, 0.9, 0.9)
    doubled_pump = model.small_signal(nominal_blocks(pump=134e-6), 4, 9, 0.9, 0.9)
    assert doubled_pulse["crossover_hz"] == pytest.approx(doubled_pump["crossover_hz"], rel=1e-9)
    assert doubled_pulse["crossover_hz"] == pytest.approx(4.0e6, rel=0.06)

    # The gain count is DC, so the pulse gain leaves it alone
    assert model.calibrate(nominal_blocks(pulse_gain=2.0), 4.0e9)["count_difference"] == pytest.approx(
        model.calibrate(nominal_blocks(), 4.0e9)["count_difference"])


def test_small_signal_pole_costs_margin():
    print("Cp ten times larger costs phase margin")
    blocks = nominal_blocks()
    nominal = model.small_signal(blocks, 4, 9, 0.9, 0.9)
    large = model.small_signal(scaled(blocks, cp=10.0), 4, 9, 0.9, 0.9)
    assert nominal["phase_margin_deg"] > 70
    assert large["phase_margin_deg"] < 55


def test_trim_table():
    print("trim thresholds and codes")
    consts = model.constants()
    # D_nom = 300e6 * 2 * 8.375e-6 * 20e3 / 4 * 256 * 8e-9 = 51.46 counts
    assert model_blocks.nominal_count_difference(consts) == pytest.approx(51.456, rel=1e-4)
    table = model.nominal_trim_table(consts)
    assert table == NOMINAL_TABLE
    assert table[9] == round(51.456 * 1.076**0.5)
    assert model.trim_code(51.5, table) == 9
    assert model.trim_code(51.5 * 1.3, table) == 5
    assert model.trim_code(51.5 / 1.3, table) == 13
    assert model.trim_code(500, table) == 0
    assert model.trim_code(0, table) == 15


def test_centred_trim_table():
    print("trim thresholds centred on a bandwidth")
    # Centred on the nominal loop's own bandwidth at code 9, the table is the geometric one
    blocks = nominal_blocks()
    own = model.small_signal(blocks, 4, 9, 0.9, model.vi_for(blocks, 4, 4.0e9))["bandwidth_hz"]
    centred = model.centred_trim_table(blocks, bandwidth_hz=own)
    assert all(abs(a - b) <= 1 for a, b in zip(centred, NOMINAL_TABLE))

    # A wider target needs more gain at every code, so every threshold rises
    wider = model.centred_trim_table(blocks, bandwidth_hz=1.2 * own)
    assert all(b > a for a, b in zip(centred[1:], wider[1:]))
    assert model.trim_code(51.5, wider) > 9


def test_trim_table_file_matches_generator():
    print("generated trim table against its generator and its input")
    text = model.TRIM_TABLE.read_text()
    source = model.TRIM_BLOCKS.relative_to(model.ROOT)
    assert f"--trim-table from {source}" in text.splitlines()[0]
    assert model_blocks.read_trim_table() == model.centred_trim_table(Blocks.load(model.TRIM_BLOCKS))


def test_trim_table_file_garbled(tmp_path):
    print("trim table files with a wrong form")
    good = model.trim_table_text(list(range(16)), "a test", 2.83e6, 4.0e9)
    path = tmp_path / "table.svh"
    path.write_text(good)
    assert model_blocks.read_trim_table(path) == list(range(16))
    for text in (good.replace("8'd3,", ""), good.replace("8'd3", "8'dx"), "// nothing\n",
                 good.replace("8'd3", "8'd300")):
        path.write_text(text)
        with pytest.raises(ModelError):
            model_blocks.read_trim_table(path)
    with pytest.raises(ModelError):
        model_blocks.read_trim_table(tmp_path / "missing.svh")


def test_calibration_picks_band_and_trim():
    print("band and trim the calibration picks")
    # Band 4 sits at 3.98 GHz (509.4 counts) and band 3 at 4.06 GHz (519.7), so band 4 is nearer
    picked = model.calibrate(nominal_blocks(), 4.0e9)
    assert picked["band"] == 4 and not picked["cal_fail"]
    assert picked["count_difference"] == pytest.approx(51.5, abs=1.0)
    assert picked["trim"] == 9
    strong = model.calibrate(nominal_blocks(pump=67e-6 * 1.3), 4.0e9)
    assert strong["trim"] == 5
    assert model.calibrate(nominal_blocks(), 3.90e9)["band"] == 5


def test_calibration_fails_outside_bands():
    print("cal_fail too slow, too fast and just inside")
    assert model.calibrate(nominal_blocks(top=3.70e9), 4.0e9)["cal_fail"]
    assert model.calibrate(nominal_blocks(top=5.00e9), 4.0e9)["cal_fail"]
    inside = model.calibrate(nominal_blocks(top=3.95e9), 4.0e9)
    assert not inside["cal_fail"] and inside["band"] == 0 and inside["toward"] == "low"


@pytest.mark.parametrize("top, window, fails", [
    (3.95e9, (0.5, 1.5), False), (3.95e9, (0.6, 1.5), True), (3.95e9, (0.6, 0.95), True),
    (4.61e9, (0.3, 1.3), False), (4.61e9, (0.3, 1.2), True), (4.61e9, (0.85, 1.2), True)])
def test_calibration_window_decides_end_bands(top, window, fails):
    print(f"end band from {top / 1e9:.2f} GHz with the window at {window[0]} to {window[1]} V")
    # About 150 MHz/V of Ki: band 0 from 3.95 GHz meets 4.00 GHz near 0.57 V, band 7 from 4.05 GHz near 1.27 V
    picked = model.calibrate(nominal_blocks(top=top, window=window), 4.0e9)
    assert picked["band"] == (0 if top < 4e9 else 7)
    assert picked["toward"] == ("low" if top < 4e9 else "high")
    assert picked["cal_fail"] == fails
    assert "end_count" not in picked
    assert (picked["trim"] is None) == fails


def test_after_trim_steps_and_refuses():
    print("after trim: a band that needs the one-band step, and a target that no band reaches inside the window")
    blocks = nominal_blocks(window=(0.5, 0.93))
    target = next(target for target in model.CALIBRATION_TARGETS if model.calibrate(blocks, target)["stepped"]
                  and not model.calibrate(blocks, target)["cal_fail"])
    detail = model.after_trim(blocks, targets=(target,))["targets"][0]
    assert detail["stepped"] and abs(detail["band"] - detail["searched"]) == 1
    assert 0.5 <= detail["vi"] <= 0.93
    failing = next(target for target in model.CALIBRATION_TARGETS if model.calibrate(blocks, target)["cal_fail"])
    with pytest.raises(ModelError):
        model.after_trim(blocks, targets=(failing,))


def test_after_trim_restores_bandwidth():
    print("bandwidth after trim, nominal and with 1.3 times the pump")
    nominal = model.after_trim(nominal_blocks())
    assert 2.4 < nominal["bandwidth_min_mhz"] <= nominal["bandwidth_max_mhz"] < 3.0
    assert nominal["phase_margin_deg"] > 65
    window = model.lock_window(nominal_blocks())
    assert all(window[0] <= detail["vi"] <= window[1] for detail in nominal["targets"])
    assert not any(detail["stepped"] for detail in nominal["targets"])
    strong = model.after_trim(nominal_blocks(pump=67e-6 * 1.3))
    assert strong["bandwidth_max_mhz"] == pytest.approx(nominal["bandwidth_max_mhz"], rel=0.08)
    raised = model.after_trim(nominal_blocks(), trim_error=0.08)
    assert raised["bandwidth_max_mhz"] > nominal["bandwidth_max_mhz"]


def test_after_trim_worst_in_both_orders():
    print("worst bandwidth and margin whatever the order of targets")
    forward = model.after_trim(nominal_blocks(), targets=(3.90e9, 4.00e9, 4.10e9))
    backward = model.after_trim(nominal_blocks(), targets=(4.10e9, 4.00e9, 3.90e9))
    for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        assert forward[name] == pytest.approx(backward[name])
    widths = [d["bandwidth_hz"] / 1e6 for d in forward["targets"]]
    assert forward["bandwidth_min_mhz"] == min(widths) < max(widths) == forward["bandwidth_max_mhz"]


def test_trim_spread_with_quantisation():
    print("trim over 20 window phases at 0.6, 1 and 1.6 times the gain")
    # 1.6 times the gain reads D near 82, between T[3] = 83 and T[4] = 77, so trim 2 or 3
    result = model.trim_spread(nominal_blocks())
    by_gain = {}
    for case in result["cases"]:
        by_gain.setdefault(case["gain"], set()).add((case["trim"], case["count_difference"]))
    assert {trim for trim, _ in by_gain[1.0]} == {9}
    assert {trim for trim, _ in by_gain[1.6]} <= {2, 3}
    assert {trim for trim, _ in by_gain[0.6]} == {15}
    assert all(len(pairs) >= 2 for pairs in by_gain.values())
    assert 5 < result["trim_error_max_pct"] < 8
    assert result["bandwidth_min_mhz"] < result["bandwidth_max_mhz"]


def test_margin_sweep_spans_its_cases():
    print("sweep of Ki and loop gain after trim")
    result = model.margin_sweep(nominal_blocks())
    assert len(result["cases"]) == 9
    low = model.after_trim(nominal_blocks(), trim_error=-0.15, ki_scale=0.5)
    high = model.after_trim(nominal_blocks(), trim_error=0.15, ki_scale=2.0)
    assert result["bandwidth_min_mhz"] <= low["bandwidth_min_mhz"]
    assert result["bandwidth_max_mhz"] >= high["bandwidth_max_mhz"]
    assert result["bandwidth_max_mhz"] > 1.1 * model.after_trim(nominal_blocks())["bandwidth_max_mhz"]
    assert result["phase_margin_deg"] == min(case["phase_margin_deg"] for case in result["cases"])


def test_after_trim_fails_when_calibration_fails():
    print("after_trim with no band at the target")
    with pytest.raises(ModelError, match="calibration fails"):
        model.after_trim(nominal_blocks(top=3.70e9))


def test_drift_of_equal_ends():
    print("drift between two equal ends: the trimmed loop at 0.92 and 1.08 times its gain")
    blocks = nominal_blocks(temp=-40, window=(0.6, 1.2))
    result = model.drift(blocks, nominal_blocks(temp=125, window=(0.6, 1.2)), targets=(4.0e9,))
    assert result["targets_missed"] == 0
    assert {case["gain_scale"] for case in result["cases"]} == {0.92, 1.08}
    assert {case["vi_point"] for case in result["cases"]} == {"low", "target", "high"}
    assert {case["vi"] for case in result["cases"]} >= {0.6, 1.2}
    assert len(result["cases"]) == 12

    # The nominal loop gives about 2.68 MHz at its own trim, and the bandwidth follows the gain
    vi = model.vi_for(blocks, 4, 4.0e9)
    low = model.small_signal(blocks, 4, 9, 0.9, vi, gain_scale=0.92)["bandwidth_hz"] / 1e6
    high = model.small_signal(blocks, 4, 9, 0.9, vi, gain_scale=1.08)["bandwidth_hz"] / 1e6
    assert result["bandwidth_min_mhz"] == pytest.approx(0.92 * 2.68, rel=0.04)
    assert result["bandwidth_max_mhz"] == pytest.approx(1.08 * 2.68, rel=0.04)
    assert result["bandwidth_min_mhz"] <= low < high <= result["bandwidth_max_mhz"]


def test_drift_worst_in_both_orders():
    print("drift between a nominal end and an end with 1.25 times Kp, given in both orders")
    cold = nominal_blocks(temp=-40)
    hot = nominal_blocks(temp=125, gain_p=375e6)
    forward = model.drift(cold, hot)
    backward = model.drift(hot, cold)
    for name in ("bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_deg"):
        assert forward[name] == pytest.approx(backward[name])
        assert forward["worst"][name]["temp"] == backward["worst"][name]["temp"]
    same = model.drift(cold, nominal_blocks(temp=125))
    assert forward["bandwidth_max_mhz"] > 1.15 * same["bandwidth_max_mhz"]
    assert forward["bandwidth_min_mhz"] < same["bandwidth_min_mhz"]

    # The widest loop is the hot end trimmed cold at 1.08, the narrowest the cold end trimmed hot at 0.92
    widest, narrowest = forward["worst"]["bandwidth_max_mhz"], forward["worst"]["bandwidth_min_mhz"]
    assert (widest["trim_temp"], widest["temp"], widest["gain_scale"]) == (-40, 125, 1.08)
    assert (narrowest["trim_temp"], narrowest["temp"], narrowest["gain_scale"]) == (125, -40, 0.92)
    assert widest["bandwidth_hz"] / 1e6 == forward["bandwidth_max_mhz"]
    assert forward["phase_margin_deg"] == min(case["phase_margin_deg"] for case in forward["cases"])


def test_drift_counts_misses():
    print("drift with the bands 200 MHz apart at the two ends")
    # Trimmed cold, 4.0 GHz takes band 4 (3.98 GHz), which runs 3.78 GHz hot; trimmed hot it takes
    # band 1 or 2, which runs 200 MHz fast cold. Neither reaches the target inside the window.
    cold = nominal_blocks(temp=-40)
    hot = nominal_blocks(temp=125, top=4.10e9)
    result = model.drift(cold, hot, targets=(4.0e9,))
    assert result["targets_missed"] == 2
    assert all("inside the window" in miss["reason"] for miss in result["misses"])
    assert {case["vi_point"] for case in result["cases"]} == {"low", "high"}

    # A target no band reaches at the trimming end has no case of its own
    one_sided = model.drift(nominal_blocks(temp=-40, top=3.70e9), nominal_blocks(temp=125), targets=(4.0e9,))
    assert one_sided["targets_missed"] == 2
    assert {case["trim_temp"] for case in one_sided["cases"]} == {125}
    with pytest.raises(ModelError, match="no target"):
        model.drift(nominal_blocks(temp=-40, top=3.70e9), nominal_blocks(temp=125, top=3.70e9))


def run_count(loop, window, band=7):
    """Reset, window and drain periods; returns the decoded count and the edges the gate passed."""
    loop.step(controls(band=band, gate=1, div_rstb=0))
    start = loop.time
    n_div = 0
    for _ in range(window):
        n_div += len(loop.step(controls(band=band, gate=0, div_rstb=1)).div_edges)
    for _ in range(2):
        sample = loop.step(controls(band=band, gate=1, div_rstb=1))
        n_div += len(sample.div_edges)
    return 8 * n_div - (4 * sample.div + 2 * sample.q1 + sample.q0), sample, start


@pytest.mark.parametrize("phase", [0.05, 0.3, 0.55, 0.8])
def test_count_decode(phase):
    print(f"TSPC decode against the edges applied, start phase {phase}")
    blocks = nominal_blocks()
    f = model.frequency(blocks, 7, 0.9, 0.9)
    seen = set()
    for window in range(1, 17):
        loop = model.Loop(blocks, rng_seed=None, start_phase=phase)
        first = (4 - loop.tank_phase) / f
        count, sample, start = run_count(loop, window)
        opens, closes = start + 3e-9, start + window * PERIOD + 3e-9
        applied = sum(1 for k in range(1000) if opens <= first + 4 * k / f < closes)
        assert count == applied
        seen.add(4 * sample.div + 2 * sample.q1 + sample.q0)
    assert len(seen) >= 6


def locked_loop(phase_error):
    blocks = nominal_blocks()
    vi = model.vi_for(blocks, 4, 4.0e9)
    loop = model.Loop(blocks)
    loop.set_state(0.9, vi, phase_error, band=4)
    return loop


@pytest.mark.parametrize("error", [300e-12, -300e-12])
def test_loop_corrects_phase_error(error):
    print(f"correction of a {error * 1e12:+.0f} ps phase step")
    loop = locked_loop(error)
    first = loop.step(controls(pfd_en=1, gate=0, div_rstb=1))

    # An early div edge lies before the first period, which reports the edge after it
    blocks = nominal_blocks()
    expected = model.step_response(blocks, 4, 9, 0.9, model.vi_for(blocks, 4, 4.0e9), error, 2)
    assert first.phase_error_s == pytest.approx(expected[0 if error > 0 else 1], abs=5e-12)

    # A late divider pulls vp down to speed up, an early one pushes it up
    assert math.copysign(1, 0.9 - first.vp) == math.copysign(1, error)
    errors = [loop.step(controls(pfd_en=1, gate=0, div_rstb=1)).phase_error_s for _ in range(120)]
    assert abs(errors[5]) < 0.8 * abs(error)
    assert abs(errors[-1]) < 0.05 * abs(error)

    # About 11% overshoot for 73 degrees of margin with the zero at 0.37 MHz
    overshoot = max(-e / error for e in errors)
    assert 0.05 < overshoot < 0.2


@pytest.mark.parametrize("error", [50e-12, 300e-12, -300e-12])
def test_loop_follows_linear_part(error):
    print(f"large-signal loop against the linear step response, {error * 1e12:+.0f} ps")
    blocks = nominal_blocks()
    vi = model.vi_for(blocks, 4, 4.0e9)
    linear = model.step_response(blocks, 4, 9, 0.9, vi, error, 81)
    loop = locked_loop(error)
    stepped = [loop.step(controls(pfd_en=1, gate=0, div_rstb=1)).phase_error_s for _ in range(80)]

    # An early div edge lies before the first period, which reports the edge after it
    linear = linear[1:] if error < 0 else linear[:-1]

    # A period whose div edge slips across the reference edge holds none
    pairs = [(a, b) for a, b in zip(linear, stepped) if not math.isnan(b)]
    assert len(pairs) >= 78
    assert max(abs(a - b) for a, b in pairs) < 0.03 * abs(error)
    assert linear[10] == pytest.approx(stepped[10], abs=0.03 * abs(error))


@pytest.mark.parametrize("error, up, down", [(0.5e-9, 1, 0), (0.1e-9, 0, 0), (-0.5e-9, 0, 1), (-0.1e-9, 0, 0)])
def test_lock_samplers(error, up, down):
    print(f"lock samples at {error * 1e12:+.0f} ps")
    sample = locked_loop(error).step(controls(pfd_en=1, gate=0, div_rstb=1))
    assert (sample.lk_up, sample.lk_dn) == (up, down)


def test_window_comparators():
    print("window comparators with 50 mV of hysteresis at each end")
    blocks = nominal_blocks(window=(0.6, 1.2), release=(0.65, 1.15))
    loop = model.Loop(blocks)
    seen = []
    for vi in (0.9, 0.59, 0.62, 0.66, 1.21, 1.18, 1.14, 0.9):
        loop.vi = vi
        sample = loop.step(controls())
        assert sample.vi == vi
        seen.append((sample.vi_low, sample.vi_high))
    assert seen == [(0, 0), (1, 0), (1, 0), (0, 0), (0, 1), (0, 1), (0, 0), (0, 0)]

    # Without re-entry trips each comparator releases as soon as vi is back inside
    loop = model.Loop(nominal_blocks(window=(0.6, 1.2)))
    for vi, expected in ((0.59, (1, 0)), (0.61, (0, 0)), (1.21, (0, 1)), (1.19, (0, 0))):
        loop.vi = vi
        sample = loop.step(controls())
        assert (sample.vi_low, sample.vi_high) == expected


def test_loop_refuses_bad_controls():
    print("controls missing or out of range")
    loop = model.Loop(nominal_blocks())
    broken = controls()
    broken.pop("gate")
    for bad in (broken, controls(band=8), controls(trim_p=-1), controls(preset_i=2), [1, 2]):
        with pytest.raises(ModelError):
            loop.step(bad)


def test_cold_start_nominal():
    print("cold start of the nominal loop over four seeds")
    results = [model.cold_start(nominal_blocks(), seed) for seed in range(4)]
    for result in results:
        assert result["locked"] and not result["cal_fail"]
        assert result["band"] == 4 and result["trim"] == 9
        assert 7.0 < result["lock_time_us"] < 10.0
        assert result["counts"][4] in (509, 510) and result["counts"][3] in (519, 520)
    assert len({r["lock_time_us"] for r in results}) > 1

    # The first reference and div edges after closure pair up, so vp stays near vcm
    trace = results[0]["trace"]
    close = next(k for k, record in enumerate(trace) if record["state"] == "CLOSE")
    assert max(abs(record["vp"] - 0.9) for record in trace[close + 1:close + 6]) < 0.3


@pytest.mark.parametrize("top", [3.70e9, 5.00e9])
def test_cold_start_cal_fail(top):
    print(f"cold start with band 0 at {top / 1e9:.2f} GHz")
    result, loop, controller = model.run_cold_start(nominal_blocks(top=top), seed=1)
    assert result["cal_fail"] and result["lock_time_us"] is None and not result["window"]
    assert result["band"] == (0 if top < 4e9 else 7)
    assert [state for state, _ in result["path"]][-3:] == ["CLOSE", "TRACK", "FAIL"]

    # The loop stays open with vi back at vcm
    controls_now = controller.controls
    for _ in range(20):
        sample = loop.step(controls_now)
        controls_now = controller.step(sample)
        assert controls_now["pfd_en"] == 0 and controls_now["preset_i"] == 1 and controls_now["cal_fail"] == 1
    assert sample.vi == 0.9 and controls_now["state"] == "FAIL"


def test_cold_start_path():
    print("states of the nominal cold start and their entry cycles")
    consts = model.constants()
    result = model.cold_start(nominal_blocks(), seed=0)
    count = consts["COUNT_RESET"] + consts["COUNT_DRAIN"] + 1
    search = consts["STARTUP_CYCLES"]
    gain_up = search + 3 * (count + consts["SEARCH_WINDOW"])
    gain_down = gain_up + consts["FORCE_SETTLE"] + count + consts["GAIN_WINDOW"]
    close = gain_down + consts["FORCE_SETTLE"] + count + consts["GAIN_WINDOW"]
    assert result["path"] == [("START", 0), ("SEARCH", search), ("GAIN_UP", gain_up), ("GAIN_DOWN", gain_down),
                              ("CLOSE", close), ("TRACK", close + 1)]
    assert result["window"] is False


def window_sample(vi_low=0, vi_high=0, bad=0):
    return model.Sample(div_edges=[], div=0, q1=0, q0=0, lk_up=bad, lk_dn=0, vp=0.9, vi=0.9,
                        phase_error_s=math.nan, frequency_hz=4.0e9, vi_low=vi_low, vi_high=vi_high)


def tracking_controller(locked):
    """Controller with both overrides in TRACK, locked or just closed."""
    controller = model.Controller(band_override=3, trim_override=11, skip_cal=True)
    while controller.controls["state"] != "TRACK":
        controller.step(window_sample())
    if locked:
        while not controller.lock:
            controller.step(window_sample())
    return controller


@pytest.mark.parametrize("side", ["vi_low", "vi_high"])
def test_window_exit_after_lock(side):
    print(f"{side} held after lock: flag, lock dropped and a new search")
    window_bad = model.constants()["WINDOW_BAD"]
    controller = tracking_controller(locked=True)
    restarts = controller.restarts

    # Two synchroniser stages, then WINDOW_BAD samples outside
    for k in range(window_bad + 1):
        controls_now = controller.step(window_sample(**{side: 1}))
        assert controls_now["lock"] == 1 and not controller.window
    controls_now = controller.step(window_sample(**{side: 1}))
    assert controls_now["lock"] == 0 and controller.window and not controller.cal_fail
    assert controller.restarts == restarts + 1

    # With both overrides the recalibration has nothing to count and closes the loop at once
    assert controls_now["state"] == "CLOSE"

    # The flag stays through the recalibration and is cleared by a restart
    for _ in range(10):
        controller.step(window_sample())
    assert controller.window
    controller.restart()
    assert not controller.window and controller.path[-1][0] == "START"


def test_window_exit_needs_consecutive_samples():
    print("window exits broken by one sample inside do not count")
    window_bad = model.constants()["WINDOW_BAD"]
    controller = tracking_controller(locked=True)
    for _ in range(5):
        for _ in range(window_bad - 1):
            controller.step(window_sample(vi_low=1))
        controller.step(window_sample())
    for _ in range(4):
        controller.step(window_sample())
    assert controller.lock and not controller.window


@pytest.mark.parametrize("toward, side, fails", [
    ("high", "vi_high", True), ("high", "vi_low", False), ("low", "vi_low", True), ("low", "vi_high", False)])
def test_window_exit_before_lock(monkeypatch, toward, side, fails):
    print(f"{side} before lock with the target toward {toward}")
    monkeypatch.setattr(model_loop, "OVERRIDE_TOWARD", toward)
    window_bad = model.constants()["WINDOW_BAD"]
    controller = tracking_controller(locked=False)
    for _ in range(window_bad + 2):
        controls_now = controller.step(window_sample(**{side: 1}, bad=1))
    assert controller.cal_fail == fails and not controller.window
    assert controls_now["state"] == ("FAIL" if fails else "TRACK")
    assert controls_now["pfd_en"] == (0 if fails else 1)


def edge_blocks(band, counts, window=(0.6, 1.2)):
    """Nominal Blocks whose end band meets the window end toward the target counts of a search
    window off 4.0 GHz."""
    level = window[0] if band == 0 else window[1]
    goal = 4.0e9 * (1 + counts / 512)
    low, high = 3.0e9, 5.0e9
    for _ in range(60):
        top = (low + high) / 2
        if model.frequency(nominal_blocks(top=top), band, 0.9, level) > goal:
            high = top
        else:
            low = top
    return nominal_blocks(top=(low + high) / 2, window=window)


@pytest.mark.parametrize("band, counts, fails", [
    (0, 1.5, False), (0, -1.5, True), (7, -1.5, False), (7, 1.5, True)])
def test_cold_start_at_band_edges(band, counts, fails):
    print(f"band {band} at its window end {counts:+} counts from the target")
    # 1.5 counts is 11.7 MHz, about 80 mV of vi inside or beyond the window end
    result = model.cold_start(edge_blocks(band, counts), seed=3)
    assert result["band"] == band
    assert result["cal_fail"] == fails
    assert result["locked"] != fails
    states = [state for state, _ in result["path"]]
    assert "END_BAND" not in states
    assert states[-1] == ("FAIL" if fails else "TRACK")
    if fails:
        exit_side = "vi_low" if band == 0 else "vi_high"
        trace = result["trace"]
        first = next(k for k, record in enumerate(trace) if record[exit_side])
        fail = next(k for k, record in enumerate(trace) if record["state"] == "FAIL")
        assert fail - first == model.constants()["WINDOW_BAD"] + 1
        assert not any(record["vi_low" if band == 7 else "vi_high"] for record in trace)


def test_lock_drops_and_search_restarts():
    print("a 2 ns phase step after lock")
    result, loop, controller = model.run_cold_start(nominal_blocks(), seed=2)
    assert result["locked"]
    loop.set_state(loop.vp, loop.vi, 2e-9)
    states = []
    controls_now = controller.controls
    for _ in range(12):
        controls_now = controller.step(loop.step(controls_now))
        states.append(controls_now["state"])
    assert "SEARCH" in states and not controller.lock


def test_controller_overrides():
    print("overrides with skip_cal close the loop after one start period")
    controller = model.Controller(band_override=3, trim_override=11, skip_cal=True)
    loop = model.Loop(nominal_blocks())
    assert controller.controls["state"] == "START"
    states = []
    controls_now = controller.controls
    for _ in range(3):
        controls_now = controller.step(loop.step(controls_now))
        states.append((controls_now["state"], controls_now["band"], controls_now["trim_p"]))
    assert states == [("CLOSE", 3, 11), ("TRACK", 3, 11), ("TRACK", 3, 11)]


def ramp_set(drift_top, window=(0.3, 1.5)):
    return {-40: nominal_blocks(temp=-40, top=4.30e9 + drift_top, vcm=0.93, window=window),
            27: nominal_blocks(window=window),
            125: nominal_blocks(temp=125, top=4.30e9 - drift_top, vcm=0.86, pump=70e-6, window=window)}


def test_temperature_ramp_holds():
    print("temperature ramp with 40 MHz of drift each way")
    result = model.temperature_ramp(ramp_set(40e6), start=-40, max_jump_hz=8e6, cycles_per_step=60)
    assert result["held"] == 1 and not result["lock_dropped"] and not result["window"]
    assert result["worst_mismatch_pct"] <= 5
    assert result["vi_range"][0] < 0.5 and result["vi_range"][1] > 1.0

    # The thresholds are flat, so the closest approach is the far end of vi's travel
    assert result["window_low_margin_v"] == pytest.approx(result["vi_range"][0] - 0.3, abs=1e-12)
    assert result["window_high_margin_v"] == pytest.approx(1.5 - result["vi_range"][1], abs=1e-12)


@pytest.mark.parametrize("start", [-40, 125])
def test_temperature_ramp_leaves_window(start):
    print(f"temperature ramp from {start} C that drives vi out of a narrow window")
    # The bands run slower as the die warms, so vi falls from -40 C and rises from 125 C, by 0.4 V or
    # more against about 0.2 V of room on either side of vcm
    result = model.temperature_ramp(ramp_set(40e6, window=(0.7, 1.1)), start=start, max_jump_hz=8e6,
                                    cycles_per_step=60)
    assert result["held"] == 0 and result["lock_dropped"] and result["window"]
    side = "window_low_margin_v" if start == -40 else "window_high_margin_v"
    other = "window_high_margin_v" if start == -40 else "window_low_margin_v"
    assert result[side] < 0 < result[other]


@pytest.mark.parametrize("start", [-40, 125])
def test_temperature_ramp_leaves_balance(start):
    print(f"temperature ramp from {start} C that drives vi out of the pumps' balance")
    # From -40 C band 2 runs 4.02 GHz and then 4.26 GHz at 125 C, where 4.0 GHz needs vi near 2.6 V.
    # From 125 C band 5 runs 4.02 GHz and then 3.78 GHz at -40 C, where vi would need about -0.5 V.
    # A window wider than the pumps' 0.3 to 1.5 V lets the mismatch show before the monitor trips.
    result = model.temperature_ramp(ramp_set(-120e6, window=(0.1, 1.7)), start=start, max_jump_hz=8e6,
                                    cycles_per_step=60)
    assert result["band"] == (2 if start == -40 else 5)
    assert result["held"] == 0 and not result["window"]
    assert result["worst_mismatch_pct"] > 5

    # Inside the pumps' balance the monitor trips first
    result = model.temperature_ramp(ramp_set(-120e6), start=start, max_jump_hz=8e6, cycles_per_step=60)
    assert result["held"] == 0 and result["window"] and result["worst_mismatch_pct"] < 5
    with pytest.raises(ModelError):
        model.temperature_ramp(ramp_set(40e6), start=27)


def fake_ramp(margins):
    """temperature_ramp stand-in returning runs with the given (low, high) margins in call order."""
    queue = list(margins)

    def ramp(blocks_by_temp, start, seed, target_hz, **options):
        low, high = queue.pop(0)
        return dict(held=int(low >= 0 and high >= 0), start=start, target_hz=target_hz,
                    window_low_margin_v=low, window_high_margin_v=high)
    return ramp


@pytest.mark.parametrize("order", [1, -1])
def test_lock_drift_takes_closest_approach(monkeypatch, order):
    print(f"closest approach over four runs, order {order}")
    margins = [(0.30, 0.12), (0.21, 0.40), (0.25, 0.05), (0.33, 0.09)][::order]
    monkeypatch.setattr(model, "temperature_ramp", fake_ramp(margins))
    result = model.lock_drift(ramp_set(40e6), (4.0e9, 3.99e9))
    assert result["held"] == 1
    assert (result["window_low_margin_v"], result["window_high_margin_v"]) == (0.21, 0.05)
    assert [(run["target_hz"], run["start"]) for run in result["runs"]] == [
        (4.0e9, -40), (4.0e9, 125), (3.99e9, -40), (3.99e9, 125)]


def test_lock_drift_fails_on_one_run(monkeypatch):
    print("one run outside the window, one run that never locked, no targets")
    monkeypatch.setattr(model, "temperature_ramp", fake_ramp([(0.3, 0.1), (-0.01, 0.2)]))
    result = model.lock_drift(ramp_set(40e6), (4.0e9,))
    assert result["held"] == 0 and result["window_low_margin_v"] == -0.01
    monkeypatch.setattr(model, "temperature_ramp", fake_ramp([(0.3, 0.1), (math.nan, math.nan)]))
    result = model.lock_drift(ramp_set(40e6), (4.0e9,))
    assert result["held"] == 0 and math.isnan(result["window_low_margin_v"])
    with pytest.raises(ModelError):
        model.lock_drift(ramp_set(40e6), ())
    with pytest.raises(ModelError):
        model.lock_drift({27: nominal_blocks()}, (4.0e9,))


def test_lock_drift_runs_both_ramps():
    print("lock_drift on the nominal ramp set at one target")
    # With 25 MHz of drift vi stays within 0.58 to 1.49 V. With 40 MHz it falls to 0.48 V from
    # -40 C and rises past the 1.5 V trip from 125 C.
    result = model.lock_drift(ramp_set(25e6), (4.0e9,), max_jump_hz=8e6, cycles_per_step=60)
    assert result["held"] == 1 and len(result["runs"]) == 2
    assert [run["start"] for run in result["runs"]] == [-40, 125]
    assert 0 < result["window_low_margin_v"] == min(run["window_low_margin_v"] for run in result["runs"])
    assert 0 < result["window_high_margin_v"] < 0.05
    tight = model.lock_drift(ramp_set(40e6), (4.0e9,), max_jump_hz=8e6, cycles_per_step=60)
    assert tight["held"] == 0 and tight["window_high_margin_v"] < 0
    assert [run["held"] for run in tight["runs"]] == [1, 0]


@pytest.mark.parametrize("order", [1, -1])
def test_largest_residual_target(order):
    print(f"target furthest from its band at vcm, order {order}")
    # Bands at 4.06 and 3.98 GHz: 3.98 sits on band 4, 4.00 is 20 MHz off it, 4.05 is 10 MHz off band 3
    targets = (3.98e9, 4.00e9, 4.05e9)[::order]
    assert model.largest_residual_target(nominal_blocks(), targets) == 4.00e9
    assert model.largest_residual_target(nominal_blocks(), targets + (3.0e9,)) == 4.00e9
    with pytest.raises(ModelError):
        model.largest_residual_target(nominal_blocks(top=3.70e9), targets)


def test_calibration_misses():
    print("calibration over two targets at two temperatures, with a wide and a narrow window")
    # 3.98 GHz sits on band 4; 4.03 GHz takes band 3 at 4.06 GHz and needs vi about 0.2 V above vcm
    targets = (3.98e9, 4.03e9)
    wide = {-40: nominal_blocks(temp=-40, window=(0.6, 1.2)), 125: nominal_blocks(temp=125, window=(0.6, 1.2))}
    result = model.calibration_misses(wide, targets, boundaries=False)
    assert result["count"] == 0 and result["misses"] == []
    assert {(run["temp"], run["band"]) for run in result["runs"]} == {(-40, 4), (-40, 3), (125, 4), (125, 3)}
    narrow = {-40: wide[-40], 125: nominal_blocks(temp=125, window=(0.8, 1.0))}
    result = model.calibration_misses(narrow, targets, boundaries=False)
    assert result["count"] == 1
    assert (result["misses"][0]["temp"], result["misses"][0]["target_hz"]) == (125, 4.03e9)
    # band 3 cannot fall to the target below the top trip, and band 4 after the step exits at the bottom
    assert "cal_fail in band 4" in result["misses"][0]["reason"]
    with pytest.raises(ModelError):
        model.calibration_misses({}, targets)
    with pytest.raises(ModelError):
        model.calibration_misses(wide, ())


@pytest.mark.parametrize("order", [1, -1])
def test_lock_paths(order):
    print(f"lock time and path at 3.90 and 4.10 GHz, order {order}")
    targets = (3.90e9, 4.10e9)[::order]
    result = model.lock_paths(nominal_blocks(), targets)
    times = {run["target_hz"]: run["lock_time_us"] for run in result["runs"]}
    assert result["lock_time_max_us"] == max(times.values())
    assert all(7.0 < time < 10.0 for time in times.values())
    assert {run["target_hz"]: run["band"] for run in result["runs"]}[3.90e9] == 5
    assert all(run["path"][-1][0] == "TRACK" for run in result["runs"])

    # 4.10 GHz is out of reach of bands that start at 3.95 GHz, so the worst lock time is infinite
    failing = model.lock_paths(nominal_blocks(top=3.95e9), targets)
    assert failing["lock_time_max_us"] == math.inf
    assert {run["target_hz"]: run["path"][-1][0] for run in failing["runs"]} == {3.90e9: "TRACK", 4.10e9: "FAIL"}
    with pytest.raises(ModelError):
        model.lock_paths(nominal_blocks(), ())
