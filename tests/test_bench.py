# Corner runs of the block benches
import argparse

import pytest

from lacus import bench


def arguments(corners, crossings=False):
    return argparse.Namespace(corner=corners, crossings=crossings)


def test_each_corner_prints_its_figures(capsys):
    seen = []

    def measure(corner, temp=None, vdd=None, label=None, **overrides):
        seen.append((corner, temp, vdd, label, overrides))
        return {"swing_mv": 300.0 if corner == "tt" else 250.0}

    assert bench.run_corners("probe", measure, arguments(["tt", "ss"]), (ValueError,))
    out = capsys.readouterr().out
    print("bench run:", seen)
    assert "tt.swing_mv = 300" in out
    assert "ss.swing_mv = 250" in out
    assert seen == [("tt", None, None, "tt", {}), ("ss", None, None, "ss", {})]


def test_one_corner_has_no_prefix(capsys):
    assert bench.run_corners("probe", lambda *args, **options: {"gain": 2.0}, arguments(["ff"]), (ValueError,))
    assert "gain = 2" in capsys.readouterr().out.splitlines()[-1]


def test_crossings_add_cold_slow_hot_fast_and_swapped_passives():
    runs = []

    def measure(corner, label=None, **overrides):
        runs.append((label, corner, overrides))
        return {}

    bench.run_corners("probe", measure, arguments(["tt"], crossings=True), (ValueError,))
    print("crossing runs:", runs)
    assert runs[0] == ("tt", "tt", {})
    assert ("ss_cold", "ss", {"temp": -40.0, "vdd": 1.71, "vosc": 0.855}) in runs
    assert ("ff_hot", "ff", {"temp": 125.0, "vdd": 1.71, "vosc": 0.855}) in runs
    assert ("ss_passives_low", "ss", {"passives": "low"}) in runs
    assert ("ff_passives_high", "ff", {"passives": "high"}) in runs
    assert len(runs) == 5


def test_a_failed_run_fails_the_bench(capsys):
    def measure(corner, label=None, **overrides):
        if corner == "ss":
            raise ValueError("no edge")
        return {"swing_mv": 1.0}

    assert not bench.run_corners("probe", measure, arguments(["ss", "tt"]), (ValueError,))
    assert "ss failed: no edge" in capsys.readouterr().out


def test_crossing_options_parse_into_header_overrides():
    parser = bench.crossing_options(argparse.ArgumentParser())
    given = parser.parse_args(["--temp", "-40", "--vdd", "1.71", "--vosc", "0.855", "--passives", "low"])
    assert bench.overrides_of(given) == {"temp": -40.0, "vdd": 1.71, "vosc": 0.855, "passives": "low"}
    print("no option leaves the corner as it is")
    assert bench.overrides_of(parser.parse_args([])) == {}
    print("a passives corner other than high or low is refused")
    with pytest.raises(SystemExit):
        parser.parse_args(["--passives", "typical"])
    with pytest.raises(SystemExit):
        parser.parse_args(["--vdd", "low"])


def test_a_bench_takes_only_the_options_it_names():
    parser = bench.crossing_options(argparse.ArgumentParser(), ("vdd", "vosc", "passives"))
    assert bench.overrides_of(parser.parse_args(["--vdd", "1.71"])) == {"vdd": 1.71}
    with pytest.raises(SystemExit):
        parser.parse_args(["--temp", "125"])


def test_run_label_names_each_override_in_a_fixed_order():
    assert bench.run_label("ss", {}) == "ss"
    assert bench.run_label("ff", {"vosc": 0.855, "temp": 125.0, "vdd": 1.71}) == "ff_temp125_vdd1.71_vosc0.855"
    assert bench.run_label("ss", {"passives": "low"}) == "ss_passiveslow"
    assert bench.run_label("ss", {"temp": -40.0}) != bench.run_label("ss", {"temp": 40.0})
    with pytest.raises(KeyError):
        bench.run_label("tt", {"vcm": 1.2})
