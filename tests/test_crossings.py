# Crossing options of the block benches, down to the headers they write
import pathlib
import sys

import pytest

from bench_module import load
from lacus import blocks, corners, spice

CROSSING_ARGS = ["--temp", "125", "--vdd", "1.71", "--vosc", "0.855"]


class Stop(Exception):
    pass


@pytest.fixture
def kit(monkeypatch, tmp_path):
    """A made-up kit folder, so that headers can be written without the kit."""
    (tmp_path / "kit" / corners.MODELS).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return tmp_path


def header_lines(path):
    return pathlib.Path(path).read_text().splitlines()


def test_header_for_writes_only_what_moves_off_the_corner(kit):
    run_dir = spice.run_folder("probe")
    print("passives equal to the corner's own are no override")
    text = header_lines(blocks.header_for(run_dir, "ss", None, None, None, "high"))
    assert text == corners.header_text("ss").splitlines()
    print("the crossing's tap supply and passives reach the header")
    text = header_lines(blocks.header_for(run_dir, "ff", 125.0, 1.71, 0.855, "high"))
    assert ".temp 125.0" in text and ".param vdd=1.71" in text and ".param vosc=0.855" in text
    assert any("parameters_res_high" in line for line in text)
    assert not any("res_low" in line for line in text)


def test_model_bench_passes_the_crossing_down(monkeypatch):
    model_bench = load("model")
    asked = []

    def measure_corner(corner, **options):
        asked.append((corner, options))
        raise Stop

    monkeypatch.setattr(model_bench.bench, "check_setup", lambda *a, **k: None)
    monkeypatch.setattr(model_bench.blocks, "measure_corner", measure_corner)
    with pytest.raises(Stop):
        model_bench.main(["--corner", "ff", *CROSSING_ARGS, "--passives", "low"])
    corner, options = asked[0]
    assert corner == "ff"
    assert (options["temp"], options["vdd"], options["vosc"], options["passives"]) == (125.0, 1.71, 0.855, "low")
    assert options["run_name"] == "model/ff_temp125_vdd1.71_vosc0.855_passiveslow"

    print("without options the corner runs as before")
    with pytest.raises(Stop):
        model_bench.main(["--corner", "ss"])
    assert asked[1][0] == "ss" and asked[1][1]["run_name"] == "model/ss"
    assert not {"temp", "vdd", "vosc", "passives"} & set(asked[1][1])

    print("a block set is written for the corner alone")
    with pytest.raises(SystemExit):
        model_bench.main(["--corner", "ss", "--temp", "-40", "--write-blocks", "blocks.json"])


def test_pump_bench_passes_the_crossing_to_its_run(monkeypatch):
    pump = load("pump")
    asked = []

    def measure(corner, seed=None, overrides=None):
        asked.append((corner, seed, overrides))
        raise Stop

    monkeypatch.setattr(pump.bench, "check_setup", lambda *a, **k: None)
    monkeypatch.setattr(pump, "measure", measure)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(sys, "argv", ["pump.py", "--corner", "ss", "--temp", "-40", "--passives", "low"])
    with pytest.raises(Stop):
        pump.main()
    assert asked == [("ss", None, {"temp": -40.0, "passives": "low"})]


def test_pump_compliance_keeps_its_supply_and_takes_the_crossing_passives(kit, monkeypatch):
    pump = load("pump")
    written = {}

    def run_deck(text, run_dir, name, records=()):
        written["header"] = (pathlib.Path(run_dir) / "header.spice").read_text()
        written["run_dir"] = pathlib.Path(run_dir)
        raise Stop

    monkeypatch.setattr(pump, "run_deck", run_deck)
    with pytest.raises(Stop):
        pump.compliance("ss", kit / "cells.spice", None, {"temp": -40.0, "vdd": 1.89, "vosc": 0.9, "passives": "low"})
    lines = written["header"].splitlines()
    print("compliance header:", [line for line in lines if line.startswith((".param v", ".temp"))])
    assert f".param vdd={pump.COMPLIANCE_VDD}" in lines and ".param vosc=0.9" in lines
    assert any("parameters_res_low" in line for line in lines)
    assert written["run_dir"].parts[-2:] == ("ss_temp-40_vdd1.89_vosc0.9_passiveslow", "compliance")


def test_divider_runs_carry_the_crossing_in_header_and_folder(kit, monkeypatch):
    divider = load("divider")
    monkeypatch.setattr(divider, "CROSSING", {"temp": -40.0, "vdd": 1.71})

    def bench_netlist(names, run_dir):
        path = pathlib.Path(run_dir) / "cells.spice"
        path.write_text("")
        return path

    monkeypatch.setattr(divider.netlist, "bench_netlist", bench_netlist)
    monkeypatch.setattr(divider.netlist, "kit_subckts", lambda names: "")
    monkeypatch.setattr(divider, "split_parent", lambda draft=None: "")
    run_dir, header, _, _ = divider.prepare("ss_4ghz_800mv", "ss")
    assert run_dir.name == "ss_4ghz_800mv_temp-40_vdd1.71"
    lines = header_lines(header)
    assert ".temp -40.0" in lines and ".param vdd=1.71" in lines and ".param vosc=0.855" in lines


@pytest.mark.parametrize("name, argv, expected", [
    ("lf", ["--corner", "ff", "--vdd", "1.71", "--passives", "high"], "ff_vdd1.71_passiveshigh"),
    ("clock_gate", ["--corner", "ss", "--temp", "-40", "--vdd", "1.71"], "ss_temp-40_vdd1.71"),
    ("vco", ["--corner", "ss", "--passives", "low"], "ss_passiveslow"),
])
def test_single_corner_benches_name_their_run_by_the_crossing(name, argv, expected, kit, monkeypatch):
    module = load(name)
    folders = []

    def run_folder(folder):
        folders.append(folder)
        raise Stop

    monkeypatch.setattr(module.bench, "check_setup", lambda *a, **k: None)
    monkeypatch.setattr(module.spice, "run_folder", run_folder)
    with pytest.raises(Stop):
        module.main(argv)
    assert folders == [f"{name}/{expected}"]


def test_lf_and_clock_gate_refuse_options_that_do_not_apply(monkeypatch):
    print("the filter deck steps its own temperatures, and the clock gate has no tap supply")
    for name, argv in (("lf", ["--temp", "125"]), ("clock_gate", ["--vosc", "0.855"])):
        with pytest.raises(SystemExit):
            load(name).main(argv)


def test_buffer_has_a_band_for_every_crossing():
    outbuf = load("outbuf")
    from lacus import bench
    assert sorted(outbuf.VCO_CROSSING_BANDS) == sorted(bench.CROSSINGS)
    assert all(0 <= band <= 7 for band in outbuf.VCO_CROSSING_BANDS.values())
