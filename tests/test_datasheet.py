# Datasheet layout of sign-off runs, and its refusal of bad inputs
import pathlib
import shutil

import pytest

from lacus import datasheet

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = ("tt", "ss", "ff")


def generate(folder):
    data = datasheet.collect(folder, ROOT, pending=CASES / "pending")
    return datasheet.render(data, "python3 -m lacus.datasheet --signoff RUN --out OUT", "RUN")


def row_lines(text):
    """{row name: cells} of every characteristics table line."""
    found = {}
    for line in text.splitlines():
        cells = datasheet.cells(line)
        if cells and len(cells) == 5 + len(CORNERS) and cells[0].startswith("`"):
            found[cells[0].strip("`")] = cells
    return found


def copy_case(name, tmp_path):
    target = tmp_path / name
    shutil.copytree(CASES / name, target)
    return target


def test_every_row_at_every_corner_with_source():
    _, spec = datasheet.read_limits(ROOT / "signoff" / "lacus.limits.toml")
    lines = row_lines(generate(CASES / "run"))
    assert sorted(lines) == sorted(row["name"] for row in spec)
    for row in spec:
        cells = lines[row["name"]]
        corners = dict(zip(CORNERS, cells[3:6]))
        assert all(corners.values()), row["name"]
        source, _ = datasheet.source_of(row["figure"])
        assert cells[-1] == f"{source} (`{row['figure']}`)"
        held = row.get("corners") or (["tt"] if row.get("samples") else list(CORNERS))
        for corner in CORNERS:
            if corner not in held:
                assert corners[corner] == "not held", (row["name"], corner)


def test_figures_sit_at_their_own_corners():
    lines = row_lines(generate(CASES / "run"))
    assert lines["range_low"][3:6] == ["3.67984", "3.54", "3.8082"]
    assert lines["lock_drift"][3:6] == ["1.0", "0.0", "1.0"]
    assert lines["lock_drift"][6] == "missed on the schematic, worst at ss, pending"
    assert lines["fit_amplitude"][3:6] == ["11.1195", "not held", "not held"]
    assert lines["range_low"][2] == "at most 3.9 GHz"


def test_thin_or_missed_margin_printed_at_the_worst_point():
    lines = row_lines(generate(CASES / "run"))
    # 3.8082 GHz against at most 3.9 is 2.4% inside, so its margin is printed in GHz
    assert lines["range_low"][6] == "met on the schematic, 0.0918 GHz inside the limit at ff"
    # a missed sample prints its shortfall where it is worst
    assert "3.325 ps over the limit at tt sample 4" in lines["static_phase_error_mismatch"][6]
    # 11.12% against at most 15% is far inside, and a row without a unit prints no margin
    assert lines["fit_amplitude"][6] == "met"
    assert "limit at" not in lines["lock_ratio"][6] and "limit at" not in lines["logic_cases"][6]


def test_reordered_inputs_keep_each_figure_at_its_corner(tmp_path):
    folder = copy_case("run", tmp_path)
    values = folder / "spec" / "values.csv"
    header, *rows = values.read_bytes().split(b"\r\n")
    values.write_bytes(b"\r\n".join([header] + [row for row in reversed(rows) if row]) + b"\r\n")
    table = folder / "spec" / "table.md"
    top, rule, *rows = table.read_text().splitlines()
    table.write_text("\n".join([top, rule] + list(reversed(rows))) + "\n")
    tables = generate(folder).split("Each corner's cell")[1]
    assert tables == generate(CASES / "run").split("Each corner's cell")[1]
    lines = row_lines(tables)
    assert lines["range_low"][3:6] == ["3.67984", "3.54", "3.8082"]
    assert lines["lock_drift"][3:6] == ["1.0", "0.0", "1.0"]


def test_samples_listed_in_order():
    text = generate(CASES / "run")
    assert row_lines(text)["static_phase_error_mismatch"][3:6] == ["4 samples, listed below", "not held", "not held"]
    listed = text.split("Samples of `static_phase_error_mismatch`:")[1].split("\n\n")[1]
    assert [datasheet.cells(line)[1:] for line in listed.splitlines()[2:]] == [
        ["1", "30.6333"], ["2", "30.5949"], ["3", "39.377"], ["4", "43.325"]]


def test_missing_figure_reads_not_measured():
    lines = row_lines(generate(CASES / "missing"))
    assert lines["range_low"][3:6] == ["3.67984", "3.54", "not measured"]
    assert lines["range_low"][6] == "met on the schematic, not measured at ff"
    assert lines["lock_ratio"][3:6] == ["32.0", "not measured", "32.0"]
    assert lines["jitter"][3:6] == ["not held", "not measured", "not held"]
    assert lines["jitter"][6] == "not measured, pending"
    assert lines["phase_margin"][3:6] == ["not measured"] * 3
    assert lines["phase_margin"][6] == "not in this run"


def test_run_named_from_report_or_git():
    run = generate(CASES / "run")
    assert run.startswith("<!--\nGenerated file, do not edit it by hand. Written by make datasheet, which runs\n")
    assert "signoff run signoff/lacus.toml" in run.split("-->")[0]
    assert "whose verdict was SIGNOFF OPEN" in run
    assert "holds no revision or date" in run
    assert "the revision is that of the git checkout" in run
    sim = generate(CASES / "sim")
    assert "`signoff sim signoff/lacus.toml`" in sim
    assert "It left no report.json" in sim
    assert row_lines(sim)["logic_cases"][3] == "24.0"


def test_revision_unknown_outside_git(tmp_path):
    text = generate(copy_case("sim", tmp_path))
    assert "on revision unknown of" in text.split("-->")[0]
    assert "the revision is unknown, since no git checkout holds the run folder" in text


def test_garbled_table_fails():
    with pytest.raises(datasheet.DatasheetError, match="table.md line 9 is not a row of 8 cells"):
        generate(CASES / "garbled")


@pytest.mark.parametrize("name, text, message", [
    ("table.md", "| Row | Limit |\n|---|---|\n", "does not begin with the header"),
    ("table.md", "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n"
                 "| A row nobody wrote | at most 1 | 1 |  | tt | 1 | 1 | met |\n", "line 2 is not the table's rule"),
    ("values.csv", "row,where,value\r\n", "has columns"),
    ("values.csv", "row,where,value,unit,netlist\r\nrange_low,tt,fast,GHz,schematic\r\n", "not a number"),
    ("values.csv", "row,where,value,unit,netlist\r\nrange_low,xx,3.7,GHz,schematic\r\n", "no row at a known corner"),
    ("values.csv", "row,where,value,unit,netlist\r\nrange_low,tt sample four,3.7,GHz,schematic\r\n",
     "no row at a known corner"),
    ("values.csv", "row,where,value,unit,netlist\r\nrange_low,tt,3.7,GHz\r\n", "has 4 fields"),
    ("values.csv", "row,where,value,unit,netlist\r\nrange_low,tt,3.7,GHz,drawn\r\n", "has the netlist"),
    ("values.csv", "row,where,value,unit,netlist\r\nno_such_row,tt,3.7,GHz,schematic\r\n", "not in the specification"),
    ("values.csv", "row,where,value,unit,netlist\r\nfit_amplitude,ss,11.2,%,configured\r\n", "not held"),
    ("values.csv", "row,where,value,unit,netlist\r\nrange_low,tt,3.7,GHz,schematic\r\n"
                   "range_low,tt,3.6,GHz,schematic\r\n", "2 figures of range_low at tt"),
])
def test_bad_input_fails(tmp_path, name, text, message):
    folder = copy_case("run", tmp_path)
    (folder / "spec" / name).write_bytes(text.encode())
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(folder)


def test_unplaced_row_fails(tmp_path):
    folder = copy_case("run", tmp_path)
    table = folder / "spec" / "table.md"
    table.write_text(table.read_text() + "| A row of another design | at most 1 | 1 |  | tt | 1 | 1 | met |\n")
    with pytest.raises(datasheet.DatasheetError, match="not in the specification: \\['A row of another design'\\]"):
        generate(folder)


@pytest.mark.parametrize("name, message", [("spec/table.md", "no sign-off table"),
                                           ("spec/values.csv", "no sign-off values")])
def test_missing_file_fails(tmp_path, capsys, name, message):
    folder = copy_case("run", tmp_path)
    (folder / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match=message):
        generate(folder)
    assert datasheet.main(["--signoff", str(folder), "--out", str(tmp_path / "datasheet.md")]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_command_writes_the_datasheet(tmp_path):
    out = tmp_path / "datasheet.md"
    assert datasheet.main(["--signoff", str(CASES / "run"), "--out", str(out)]) == 0
    text = out.read_text()
    assert f"--signoff {CASES / 'run'}" not in text
    assert "--signoff tests/cases/datasheet/run" in text.split("-->")[0]
    assert "## Open items" in text and "## Registers" in text and "## Plots" in text


def test_sources_follow_what_each_bench_simulates():
    assert datasheet.source_of("vco.fmin_ghz")[0] == "extracted layout"
    assert datasheet.source_of("whole.power_mw")[0] == "extracted layout"
    assert datasheet.source_of("loop.ten_cycle_ratio")[0] == "extracted layout"
    assert datasheet.source_of("loop.hybrid_lock_error_ps")[0] == "schematic"
    assert datasheet.source_of("model.phase_margin_deg")[0] == "model"
    assert datasheet.source_of("drift.lock_held")[0] == "model"
    assert datasheet.source_of("pump.static_error_ps")[0] == "schematic"
    assert datasheet.source_of("logic.failures")[0] == "RTL"
    assert datasheet.source_of("flow.route_violations")[0] == "routed netlist"
    with pytest.raises(datasheet.DatasheetError, match="no source"):
        datasheet.source_of("noise.rms_ps")


def test_ports_cover_every_subckt_port():
    found = {name: rows for name, _, _, rows in datasheet.blocks(ROOT)}
    assert "lacus" in found and "vco_core" in found and "cp" in found
    top = [port for names, _, _ in found["lacus"] for port in names]
    assert top == datasheet.subckt_ports(ROOT / "cells" / "lacus.spice", "lacus")
    assert dict((names[0], direction) for names, direction, _ in found["lacus"])["ref"] == "in"


def ports_tree(tmp_path, edit):
    for name in ("signoff", "cells", "doc"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("plots", "notes"))
    ports = tmp_path / "doc" / "ports.toml"
    ports.write_text(edit(ports.read_text()))
    return tmp_path


def test_undescribed_port_fails(tmp_path):
    root = ports_tree(tmp_path, lambda text: text.replace('names = ["vosc"]\ndirection = "supply"\n'
                                                          'function = "0.90 V rail of the oscillator\'s tap feed"',
                                                          'names = ["vosc_typo"]\ndirection = "supply"\n'
                                                          'function = "0.90 V rail"'))
    with pytest.raises(datasheet.DatasheetError, match="missing \\['vosc'\\].*\\['vosc_typo'\\]"):
        datasheet.blocks(root)


def test_bad_direction_fails(tmp_path):
    root = ports_tree(tmp_path, lambda text: text.replace('direction = "ground"', 'direction = "sideways"', 1))
    with pytest.raises(datasheet.DatasheetError, match="without names, a direction"):
        datasheet.blocks(root)


def test_registers_read_from_the_logic_document(tmp_path):
    tables = datasheet.section_tables(ROOT / "doc" / "logic.md", "Registers")
    assert tables[0][0] == ["Address", "Name", "Access", "Reset value"]
    assert [row[1] for row in tables[0][1]] == ["CONTROL", "STATUS", "TABLE_INDEX", "TABLE_DATA"]
    document = tmp_path / "logic.md"
    document.write_text("# Logic\n\n## Registers\n\n| Address | Name |\n|---|---|\n| 0 |\n")
    with pytest.raises(datasheet.DatasheetError, match="garbled table"):
        datasheet.section_tables(document, "Registers")
    with pytest.raises(datasheet.DatasheetError, match="no section"):
        datasheet.section_tables(document, "Ports")


def test_every_plot_has_a_caption(tmp_path):
    assert sorted(name for name, _ in datasheet.plots(ROOT / "doc" / "plots")) == sorted(
        path.name for path in (ROOT / "doc" / "plots").glob("*.png"))
    (tmp_path / "new_plot.png").write_bytes(b"")
    with pytest.raises(datasheet.DatasheetError, match="without a caption.*new_plot.png"):
        datasheet.plots(tmp_path)
