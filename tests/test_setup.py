# Corner headers, netlists and run logs
import pathlib
import re
import string
import tomllib

import pytest

from lacus import corners, netlist, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_corner_table_matches_specification():
    table = corners.corners()
    print("corners:", sorted(table))
    assert sorted(table) == ["ff", "ss", "tt"]
    assert table["ss"]["vdd"] == pytest.approx(1.71)
    assert table["ff"]["params"]["vosc"] == pytest.approx(0.945)


def test_slow_header_takes_slow_models_and_high_passives():
    text = corners.header_text("ss")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text
    assert ".temp 125" in text
    assert ".param vosc=0.855" in text


def test_fast_header_is_not_the_slow_one():
    text = corners.header_text("ff")
    assert "parameters_fet_ff.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp -40" in text


def test_crossing_header_takes_low_passives_at_the_slow_process():
    text = corners.header_text("ss", temp=-40, passives="low")
    assert "parameters_fet_ss.spice" in text
    assert "parameters_res_low.spice" in text
    assert "res_low__cap_low.spice" in text
    assert "res_high" not in text
    assert ".temp -40" in text


def test_unknown_passives_fail():
    with pytest.raises(KeyError):
        corners.header_text("tt", passives="nominal")


def test_unknown_corner_fails():
    with pytest.raises(KeyError):
        corners.header_text("xx")


def test_figures_read_numbers_only():
    log = "fmin_ghz = 3.85\nnoise line\nvpeak_v = 1.2e+00\nbad = abc\n"
    assert spice.figures(log) == {"fmin_ghz": 3.85, "vpeak_v": 1.2}


def test_referenced_subcircuits():
    text = "X1 a b c inv\nXM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    assert netlist.referenced(text) == {"inv", "sky130_fd_pr__nfet_01v8"}


def test_inline_comment_is_not_a_subcircuit():
    text = "X2 a b c vdd vss sky130_fd_sc_hd__inv_1 $ drives the pump switches\n"
    assert netlist.referenced(text) == {"sky130_fd_sc_hd__inv_1"}


def test_missing_cell_fails():
    with pytest.raises(FileNotFoundError):
        netlist.cells_text(["no_such_block"])


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path)


def test_error_lines_void_a_run():
    assert spice.fatal("Error: unknown subckt: x1 inv")
    assert spice.fatal("doAnalyses: TRAN:  Timestep too small; time = 1e-9")
    assert not spice.fatal("Circuit: pump static phase error bench")
    assert not spice.fatal("Warning: redefinition of .subckt inv, ignored")
    assert not spice.fatal("Warning: singular matrix: check node xdiv.xcml1.gn")


def test_unknown_corner_is_one_line_that_names_the_known_ones():
    with pytest.raises(corners.SetupError) as caught:
        corners.corner("xx")
    print("unknown corner:", caught.value)
    assert isinstance(caught.value, KeyError)
    assert str(caught.value) == "unknown corner 'xx': use one of ff, fs, sf, ss, tt"


def test_skewed_corners_are_known():
    assert corners.corner("sf")["process"] == "sf"
    assert corners.corner("fs")["vdd"] == pytest.approx(1.8)


def test_kit_folder_must_be_set_and_hold_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(corners.SetupError, match="PDK_ROOT is not set"):
        corners.pdk_path()
    (tmp_path / "nokit" / "libs.tech" / "combined").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(corners.SetupError, match="holds no sky130A kit"):
        corners.header_text("tt")
    with pytest.raises(corners.SetupError, match="holds no sky130A kit"):
        netlist.kit_library()
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    assert corners.pdk_path() == tmp_path / "sky130A" / "libs.tech" / "combined"


def test_missing_tool_is_a_setup_error(tmp_path, monkeypatch):
    with pytest.raises(corners.SetupError, match="lacus_no_such_tool is not on PATH"):
        spice.require("lacus_no_such_tool")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(corners.SetupError, match="ngspice is not on PATH: install ngspice"):
        spice.require("ngspice")
    with pytest.raises(corners.SetupError, match="ngspice is not on PATH"):
        spice.run("* empty deck\n.end\n", tmp_path)


def test_drawn_core_is_its_extraction(tmp_path, monkeypatch):
    monkeypatch.setattr(netlist, "EXTRACTED", tmp_path)
    with pytest.raises(netlist.MissingExtraction, match="the drawn vco_core has no extraction"):
        netlist.cell_path("vco_core")
    (tmp_path / "vco_core.spice").write_text("* extraction\n")
    assert netlist.cell_path("vco_core") == tmp_path / "vco_core.spice"
    assert netlist.cell_path("coil") == netlist.CELLS / "coil.spice"


def test_run_start_up_file_prints_as_many_digits_as_signoff_does():
    assert "set numdgt=10" in spice.SPICEINIT
    assert "set num_threads=1" in spice.SPICEINIT


def test_benches_read_the_extraction_that_the_configurations_name():
    makefile = (ROOT / "Makefile").read_text()
    merged = re.search(r"^MERGED := (\S+)$", makefile, re.MULTILINE).group(1)
    drawn = set()
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        table = tomllib.loads(config.read_text())
        for cell in table.get("cell", []):
            if "extracted" not in cell:
                continue
            named = string.Template(cell["extracted"]).substitute(table.get("vars", {}))
            print(f"{config.name}: {cell['name']} extracted as {named}")
            assert netlist.EXTRACTED / f"{cell['name']}.spice" == ROOT / named
            assert named == merged
            drawn.add(cell["name"])
    assert drawn == netlist.DRAWN


def test_missing_python_package_is_a_setup_error():
    from lacus import bench

    with pytest.raises(corners.SetupError, match="lacus_no_such_module is missing: python3 -m pip install"):
        bench.check_setup(tools=(), kit=False, modules=("lacus_no_such_module",))
    bench.check_setup(tools=(), kit=False, modules=("numpy",))
