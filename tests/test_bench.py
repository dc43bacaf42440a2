# Corner runs of the block benches
import argparse

from lacus import bench


def arguments(corners, crossings=False):
    return argparse.Namespace(corner=corners, crossings=crossings)


def test_each_corner_prints_its_figures(capsys):
    seen = []

    def measure(corner, temp, vdd, label):
        seen.append((corner, temp, vdd, label))
        return {"swing_mv": 300.0 if corner == "tt" else 250.0}

    assert bench.run_corners("probe", measure, arguments(["tt", "ss"]), (ValueError,))
    out = capsys.readouterr().out
    print("bench run:", seen)
    assert "tt.swing_mv = 300" in out
    assert "ss.swing_mv = 250" in out
    assert seen == [("tt", None, None, "tt"), ("ss", None, None, "ss")]


def test_one_corner_has_no_prefix(capsys):
    assert bench.run_corners("probe", lambda *args: {"gain": 2.0}, arguments(["ff"]), (ValueError,))
    assert "gain = 2" in capsys.readouterr().out.splitlines()[-1]


def test_crossings_add_cold_slow_and_hot_fast():
    labels = []

    def measure(corner, temp, vdd, label):
        labels.append((label, corner, temp, vdd))
        return {}

    bench.run_corners("probe", measure, arguments(["tt"], crossings=True), (ValueError,))
    assert ("ss_cold", "ss", -40.0, 1.71) in labels
    assert ("ff_hot", "ff", 125.0, 1.71) in labels


def test_a_failed_run_fails_the_bench(capsys):
    def measure(corner, temp, vdd, label):
        if corner == "ss":
            raise ValueError("no edge")
        return {"swing_mv": 1.0}

    assert not bench.run_corners("probe", measure, arguments(["ss", "tt"]), (ValueError,))
    assert "ss failed: no edge" in capsys.readouterr().out
