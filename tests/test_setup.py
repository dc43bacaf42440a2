# Corner headers, netlists and run logs
import pytest

from lacus import corners, netlist, spice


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
        corners.header_text("nokit")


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
