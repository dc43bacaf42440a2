# Run metadata and the plot scripts' refusal of bad records
import importlib.util
import json
import pathlib
import shutil
import subprocess
import sys

import numpy
import pytest

from lacus import corners, records
import bench_module

plot_lock = bench_module.load("plot_lock")
plot_model = bench_module.load("plot_model")
plot_tuning = bench_module.load("plot_tuning")

spec = importlib.util.spec_from_file_location("layout_plot", corners.ROOT / "layout" / "plot.py")
layout_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_plot)

CORE = ".subckt vco_core tp tn vss\n{body}\n.ends vco_core\n"


def metadata(folder, record, **extra):
    values = {"record": record, "revision": "1a2b3c4", "date": "2026-12-24",
              "command": "signoff run signoff/lacus.toml", "run": "signoff run", "corner": "ss", "extracted": True,
              "core": "extracted", "core_netlist": "cells.spice", "deck": "main.sp"} | extra
    (pathlib.Path(folder) / records.sidecar(record).name).write_text(json.dumps(values))
    return values


TITLE = "ss, extracted oscillator core, signoff run, revision 1a2b3c4"


@pytest.fixture
def texts(monkeypatch):
    """Every text of each figure that a plot script saves."""
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import figure, text

    saved = []
    original = figure.Figure.savefig

    def savefig(self, *arguments, **options):
        saved.append(" ".join(each.get_text() for each in self.findobj(text.Text)))
        return original(self, *arguments, **options)

    monkeypatch.setattr(figure.Figure, "savefig", savefig)
    return saved


def lock_record(folder, **changes):
    edges = numpy.arange(30) * 8e-9
    errors = numpy.where(numpy.arange(30) < 5, 100e-12, 10e-12)
    time = numpy.arange(0, 240e-9, 1e-9)
    arrays = {"edges": edges, "errors": errors, "time": time, "vp": 1.1 + 0 * time, "vi": 1.2 + 0 * time} | changes
    numpy.savez_compressed(pathlib.Path(folder) / "lock.npz", **arrays)


def one_line_failure(capsys, main, argv):
    assert main(argv) == 1
    message = capsys.readouterr().err.strip()
    assert message and "\n" not in message
    return message


# revision and command of a run

def git(folder, *arguments):
    subprocess.run(["git", "-c", "user.name=lacus", "-c", "user.email=lacus@localhost", *arguments], cwd=folder,
                   check=True, capture_output=True)


@pytest.fixture
def checkout(tmp_path):
    if not shutil.which("git"):
        pytest.fail("git is not installed, so the revision cannot be tested")
    (tmp_path / "a.txt").write_text("first\n")
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


def test_revision_clean_and_dirty(checkout):
    print("revision: clean, untracked file, changed tracked file")
    head = subprocess.run(["git", "describe", "--always"], cwd=checkout, capture_output=True,
                          text=True).stdout.strip()
    assert records.revision(checkout) == head
    (checkout / "new.txt").write_text("untracked\n")
    assert records.revision(checkout) == head
    (checkout / "a.txt").write_text("changed\n")
    assert records.revision(checkout) == head + "-dirty"


def test_revision_outside_a_checkout(tmp_path, monkeypatch):
    print("revision outside a git checkout and without git")
    monkeypatch.setenv("GIT_CEILING_DIRECTORIES", str(tmp_path.parent))
    assert records.revision(tmp_path) == "unknown"
    monkeypatch.setenv("PATH", str(tmp_path))
    assert records.revision(corners.ROOT) == "unknown"


def test_run_revision_marks_a_change_during_the_run():
    print("revision at the start and end of a run")
    assert records.run_revision("1a2b3c4", "1a2b3c4") == "1a2b3c4"
    assert records.run_revision("1a2b3c4", "1a2b3c4-dirty") == "1a2b3c4-dirty"
    assert records.run_revision("1a2b3c4-dirty", "1a2b3c4") == "1a2b3c4-dirty"
    assert records.run_revision("1a2b3c4", "5d6e7f8") == "1a2b3c4-dirty"
    assert records.run_revision("unknown", "1a2b3c4") == "unknown"


def test_command_from_the_nearest_launcher():
    print("command of a run under signoff, under make and alone")
    code = "import sys; sys.path.insert(0, sys.argv.pop(1)); from signoff.cli import main; sys.exit(main())"
    signoff = ["/opt/eda/bin/python3", "-I", "-B", "-c", code, "/opt/signoff", "run", "signoff/lacus.toml"]
    bench = ["bash", "-e", "-o", "pipefail", "-c", "python3 benches/loop.py whole"]
    make = ["make", "-C", "/work", "signoff"]
    line = records.command(parents=[bench, signoff, make])
    assert line == "signoff run signoff/lacus.toml"
    assert records.run_name(line) == "signoff run"
    line = records.command(parents=[["/bin/sh", "-c", "python3 benches/loop.py whole --corner ss"],
                                    ["make", "loop", "CORNER=ss"]])
    assert records.run_name(line) == "make loop"
    line = records.command(argv=[str(corners.ROOT / "benches" / "vco.py"), "--corner", "ff"], parents=[["bash"]])
    assert line == "python3 benches/vco.py --corner ff"
    assert records.run_name(line) == "benches/vco.py"
    assert records.run_name("make -C /work -j 4 plots") == "make plots"


# oscillator core of a deck

@pytest.fixture
def references(tmp_path, monkeypatch):
    extracted = tmp_path / "merged.spice"
    schematic = tmp_path / "schematic.spice"
    extracted.write_text("* extracted\n" + CORE.format(body="X0 tp tn vss vss sky130_fd_pr__nfet_01v8 w=48\n"
                                                           "+ l=0.15"))
    schematic.write_text(CORE.format(body="XM1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 $ pair"))
    monkeypatch.setattr(records, "EXTRACTED", extracted)
    monkeypatch.setattr(records, "SCHEMATIC", schematic)
    return tmp_path


def deck(folder, name, *includes, top="xosc tp tn 0 vco_core"):
    path = folder / name
    path.write_text("* deck\n" + "".join(f".include {each}\n" for each in includes) + f"{top}\n.end\n")
    return path


def test_core_netlist_of_each_kind(references):
    print("core of a deck: extraction, schematic, another netlist, none")
    (references / "cells.spice").write_text("* cells\n" + CORE.format(
        body="x0  TP tn vss vss sky130_fd_pr__nfet_01v8 W=48 l=0.15 $ same device, other case and spacing"))
    (references / "Nested.spice").write_text(".include cells.spice\n")
    (references / "other.spice").write_text(CORE.format(body="X0 tp tn vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15"))
    (references / "coil.spice").write_text(".subckt coil a b\nL1 a b 1n\n.ends\n")
    assert records.core_netlist(deck(references, "a.sp", "Nested.spice"))[0] == "extracted"
    assert records.core_netlist(deck(references, "b.sp", references / "schematic.spice")) == (
        "schematic", str(references / "schematic.spice"))
    assert records.core_netlist(deck(references, "c.sp", "coil.spice", "other.spice"))[0] == "other"
    assert records.core_netlist(deck(references, "d.sp", "coil.spice")) == ("none", "")


def test_core_netlist_follows_the_instances(references):
    print("core of a deck: defined but not instantiated, reached through a parent, first definition kept")
    (references / "osc.spice").write_text(".subckt osc_fit vp vi out\nB1 out 0 v=0\n.ends\n")
    (references / "vco.spice").write_text(".subckt vco tp tn\nxcore tp tn 0 vco_core\n.ends\n")
    fitted = deck(references, "a.sp", "merged.spice", "osc.spice", top="Xosc vp vi out osc_fit phase=0.9")
    assert records.core_netlist(fitted) == ("none", "")
    parent = deck(references, "b.sp", "vco.spice", "merged.spice", top="xvco tp tn vco params: a=1")
    assert records.core_netlist(parent)[0] == "extracted"
    both = deck(references, "c.sp", "schematic.spice", "merged.spice")
    assert records.core_netlist(both)[0] == "schematic"


def test_core_netlist_fails_on_a_missing_include(references):
    print("deck including a file that is not there")
    with pytest.raises(records.RecordError):
        records.core_netlist(deck(references, "a.sp", "gone.spice"))


# metadata beside a record

def test_write_and_read(references, monkeypatch):
    print("metadata written beside a record and read back")
    monkeypatch.setattr(records, "STARTED", "1a2b3c4-dirty")
    monkeypatch.setattr(records, "DATE", "2026-12-24")
    monkeypatch.setattr(records, "revision", lambda root=None: "1a2b3c4-dirty")
    monkeypatch.setattr(records, "command", lambda: "make vco CORNER=ff")
    record = references / "tuning.csv"
    record.write_text("band\n")
    path = records.write(record, "ff", deck(references, "a.sp", "schematic.spice"), window_v=[0.9, 1.4])
    assert path.name == "tuning.run.json"
    values = records.read(record)
    assert (values["revision"], values["corner"], values["core"], values["extracted"]) == (
        "1a2b3c4-dirty", "ff", "schematic", False)
    assert (values["command"], values["window_v"]) == ("make vco CORNER=ff", [0.9, 1.4])
    assert records.title(values) == "ff, schematic oscillator core, make vco, working tree of 2026-12-24 on 1a2b3c4"
    records.write(record, "tt", deck(references, "b.sp", "merged.spice"))
    values = records.read(record)
    assert values["extracted"] and records.title(values).startswith("tt, extracted oscillator core, make vco")


def test_write_of_an_unreadable_deck(references, monkeypatch, capsys):
    print("metadata of a run whose deck includes a missing file: written, then refused by a plot")
    monkeypatch.setattr(records, "command", lambda: "python3 benches/vco.py")
    record = references / "tuning.csv"
    record.write_text("band\n")
    records.write(record, "tt", deck(references, "a.sp", "gone.spice"))
    assert "oscillator core unknown" in capsys.readouterr().out
    with pytest.raises(records.RecordError, match="which oscillator core"):
        records.read(record)


def test_read_refuses_bad_metadata(tmp_path):
    print("missing, garbled, incomplete and foreign metadata")
    record = tmp_path / "lock.npz"
    with pytest.raises(records.RecordError, match="no record"):
        records.read(record)
    record.write_bytes(b"x")
    with pytest.raises(records.RecordError, match="no run metadata"):
        records.read(record)
    (tmp_path / "lock.run.json").write_text("{\"record\": ")
    with pytest.raises(records.RecordError, match="JSON"):
        records.read(record)
    (tmp_path / "lock.run.json").write_text(json.dumps({"record": "lock.npz", "corner": "tt"}))
    with pytest.raises(records.RecordError, match="lacks revision"):
        records.read(record)
    (tmp_path / "lock.run.json").write_text(json.dumps(metadata(tmp_path, "model_step.npz")))
    with pytest.raises(records.RecordError, match="describes"):
        records.read(record)


def test_read_refuses_a_wrong_extracted_flag(tmp_path):
    print("metadata whose extracted flag disagrees with its core")
    (tmp_path / "lock.npz").write_bytes(b"x")
    metadata(tmp_path, "lock.npz", core="schematic")
    with pytest.raises(records.RecordError, match="extracted"):
        records.read(tmp_path / "lock.npz")
    metadata(tmp_path, "lock.npz", extracted="yes")
    with pytest.raises(records.RecordError, match="lacks extracted"):
        records.read(tmp_path / "lock.npz")


def test_title_of_each_kind():
    print("title of a clean, an unknown and a dirty revision, and of other cores")
    values = {"corner": "tt", "core": "extracted", "core_netlist": "", "run": "signoff run", "revision": "85938ce",
              "date": "2026-12-24"}
    assert records.title(values) == "tt, extracted oscillator core, signoff run, revision 85938ce"
    values.update(core="other", core_netlist="/x/core_rc.spice", revision="unknown")
    assert records.title(values) == "tt, oscillator core from core_rc.spice, signoff run, revision unknown"
    values.update(conditions="tt_temp-40", core="none", run="make loop", revision="22a7417-dirty")
    assert records.title(values) == ("tt_temp-40, behavioural oscillator, make loop, "
                                     "working tree of 2026-12-24 on 22a7417")


def test_signoff_folders(tmp_path):
    print("run folders of the benches under a sign-off folder, and the error of a missing record")
    assert records.signoff_folder("s", "whole", "tt") == pathlib.Path("s/spec/whole/tt/loop/whole_tt")
    assert records.signoff_folder("s", "loop", "ss") == pathlib.Path("s/spec/loop/ss/loop/hybrid_ss")
    assert records.signoff_folder("s", "vco", "ff") == pathlib.Path("s/spec/vco/ff/vco/ff")
    with pytest.raises(records.RecordError):
        records.signoff_folder("s", "pump", "tt")
    with pytest.raises(records.RecordError, match="run signoff run signoff/lacus.toml first"):
        records.signoff_record(tmp_path, "vco", "tt", "tuning.csv")
    folder = records.signoff_folder(tmp_path, "vco", "tt")
    folder.mkdir(parents=True)
    (folder / "tuning.csv").write_text("band\n")
    assert records.signoff_record(tmp_path, "vco", "tt", "tuning.csv") == folder / "tuning.csv"


@pytest.mark.parametrize("script, bench", [("plot_tuning", "vco"), ("plot_lock", "whole"), ("plot_model", "whole")])
def test_missing_signoff_record_is_one_line(tmp_path, script, bench):
    print(f"{script} on a sign-off folder without records: one line, no traceback, exit 1")
    result = subprocess.run([sys.executable, str(corners.ROOT / "benches" / f"{script}.py"), "--signoff",
                             str(tmp_path), "--output", str(tmp_path / "plot.png")], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 1
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "Traceback" not in result.stderr
    assert f"signoff sim signoff/lacus.toml {bench} --corner tt" in lines[0]
    assert "run signoff run signoff/lacus.toml first" in lines[0]
    assert not (tmp_path / "plot.png").exists()


# lock plot

def test_lock_rule_rises_on_the_tenth_cycle_inside():
    print("lock by the bench's rule: errors outside up to edge 4, inside from edge 5")
    edges = numpy.arange(30) * 8e-9
    errors = numpy.where(numpy.arange(30) < 5, -60e-12, 39e-12)
    assert plot_lock.rule_rise(edges, errors) == pytest.approx(14 * 8e-9)
    errors[14] = 41e-12
    assert plot_lock.rule_rise(edges, errors) == pytest.approx(24 * 8e-9)
    errors[-1] = -45e-12
    assert plot_lock.rule_rise(edges, errors) is None
    assert plot_lock.rule_rise(edges[:12], numpy.where(numpy.arange(12) < 5, 60e-12, 0.0)) is None


def test_lock_flag_of_the_logic_when_recorded():
    print("lock flag from recorded edges: a rise, a fall and the rise that holds")
    record = {"edges": numpy.arange(30) * 8e-9, "errors": numpy.zeros(30), "lock_rises": numpy.array([50e-9, 150e-9]),
              "lock_falls": numpy.array([90e-9])}
    times, levels, source = plot_lock.flag_steps(record)
    assert "lacus_ctrl" in source
    assert list(levels) == [0, 1, 0, 1]
    assert plot_lock.held_rise(times, levels) == pytest.approx(150e-9)
    record["lock_falls"] = numpy.array([90e-9, 200e-9])
    times, levels, _ = plot_lock.flag_steps(record)
    assert plot_lock.held_rise(times, levels) is None


def test_lock_plot_refuses_bad_records(tmp_path, capsys):
    print("lock plot: missing folder, missing metadata, garbled file, missing key, unequal lengths")
    argv = ["--run", str(tmp_path), "--output", str(tmp_path / "lock.png")]
    assert "no record" in one_line_failure(capsys, plot_lock.main, argv)
    lock_record(tmp_path)
    assert "no run metadata" in one_line_failure(capsys, plot_lock.main, argv)
    metadata(tmp_path, "lock.npz")
    (tmp_path / "lock.npz").write_bytes(b"PK\x03\x04 not a record")
    assert "not a readable record" in one_line_failure(capsys, plot_lock.main, argv)
    numpy.savez_compressed(tmp_path / "lock.npz", edges=numpy.arange(3.0), errors=numpy.zeros(3))
    assert "lacks time, vp, vi" in one_line_failure(capsys, plot_lock.main, argv)
    lock_record(tmp_path, errors=numpy.zeros(29))
    assert "30 edges and 29 errors" in one_line_failure(capsys, plot_lock.main, argv)
    lock_record(tmp_path, vi=numpy.full(240, numpy.nan))
    assert "finite" in one_line_failure(capsys, plot_lock.main, argv)
    assert not (tmp_path / "lock.png").exists()


def test_lock_plot_of_a_tiny_record(tmp_path, texts):
    print("lock plot of a 30-cycle record: title, band and the rise of the lock")
    lock_record(tmp_path)
    metadata(tmp_path, "lock.npz", mode="whole")
    assert plot_lock.main(["--run", str(tmp_path), "--output", str(tmp_path / "lock.png")]) == 0
    assert (tmp_path / "lock.png").stat().st_size > 1000
    assert TITLE in texts[0] and "whole transistor loop" in texts[0]
    assert "lock band ±40 ps" in texts[0] and "rises at 0.112 us" in texts[0]


def test_lock_plot_of_a_settling_run(tmp_path, texts):
    print("lock plot of a record with the lock flag of the logic")
    lock_record(tmp_path, lock_rises=numpy.array([60e-9]), lock_falls=numpy.zeros(0))
    metadata(tmp_path, "lock.npz", mode="hybrid", core="none", extracted=False, revision="1a2b3c4-dirty")
    assert plot_lock.main(["--run", str(tmp_path), "--output", str(tmp_path / "lock.png")]) == 0
    assert "ss, behavioural oscillator, signoff run, working tree of 2026-12-24 on 1a2b3c4" in texts[0]
    assert "lock flag of lacus_ctrl rises at 0.060 us" in texts[0]


# model step plot

def model_record(folder, **changes):
    cycles = numpy.arange(20)
    arrays = {"cycles": cycles, "measured": 300e-12 * 0.8 ** cycles, "modelled": 290e-12 * 0.8 ** cycles,
              "label": "whole", "corner": "ss"} | changes
    numpy.savez_compressed(pathlib.Path(folder) / "model_step.npz", **arrays)


def test_model_plot_refuses_bad_records(tmp_path, capsys):
    print("model plot: missing record, unequal lengths, no step, other corner")
    argv = ["--run", str(tmp_path), "--output", str(tmp_path / "model.png")]
    assert "no record" in one_line_failure(capsys, plot_model.main, argv)
    metadata(tmp_path, "model_step.npz")
    model_record(tmp_path, modelled=numpy.zeros(19))
    assert "19 modelled" in one_line_failure(capsys, plot_model.main, argv)
    model_record(tmp_path, measured=numpy.zeros(20))
    assert "no phase step" in one_line_failure(capsys, plot_model.main, argv)
    model_record(tmp_path, corner="ff")
    assert "corner ff" in one_line_failure(capsys, plot_model.main, argv)
    model_record(tmp_path, label=numpy.arange(2))
    assert "not a name" in one_line_failure(capsys, plot_model.main, argv)
    assert not (tmp_path / "model.png").exists()


def test_model_limit_from_the_limits_file(tmp_path):
    print("model agreement limit read from a limits file")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nfigure = "whole.lock_error_ps"\nmax = 40\n\n'
                      '[[spec]]\nfigure = "whole.model_error_pct"\nmax = 15\n')
    assert plot_model.limit(limits) == 15
    limits.write_text('[[spec]]\nfigure = "whole.lock_error_ps"\nmax = 40\n')
    with pytest.raises(plot_model.records.RecordError):
        plot_model.limit(limits)
    limits.write_text("[[spec]\n")
    with pytest.raises(plot_model.records.RecordError):
        plot_model.limit(limits)


def test_model_plot_of_a_tiny_record(tmp_path, texts):
    print("model plot of a 20-cycle record")
    model_record(tmp_path)
    metadata(tmp_path, "model_step.npz")
    assert plot_model.main(["--run", str(tmp_path), "--output", str(tmp_path / "model.png")]) == 0
    assert (tmp_path / "model.png").stat().st_size > 1000
    assert TITLE in texts[0]


# tuning plot

def tuning_table(folder, rows=None):
    lines = ["band,control,voltage_v,frequency_ghz"]
    for band in range(2):
        for control in ("vi", "vp"):
            for volts in (0.0, 0.9, 1.8):
                lines.append(f"{band},{control},{volts:.4f},{4.2 - 0.1 * band - 0.05 * volts:.6f}")
    path = pathlib.Path(folder) / "tuning.csv"
    path.write_text("\n".join(rows if rows is not None else lines) + "\n")
    return path


def test_tuning_table_read_and_refused(tmp_path):
    print("tuning table: good, wrong columns, garbled row, bad frequency, lone point")
    curves = plot_tuning.read(tuning_table(tmp_path))
    assert curves[(1, "vp")] == [(0.0, 4.1), (0.9, 4.055), (1.8, 4.01)]
    bad = [["band,control,volts,frequency_ghz", "0,vi,0.1,4.0"],
           ["band,control,voltage_v,frequency_ghz", "0,vi,0.1,4.0", "0,vi,x,4.1"],
           ["band,control,voltage_v,frequency_ghz", "0,vi,0.1,4.0", "0,vi,0.2,nan"],
           ["band,control,voltage_v,frequency_ghz", "0,vx,0.1,4.0", "0,vx,0.2,4.1"],
           ["band,control,voltage_v,frequency_ghz", "0,vi,0.1,4.0"],
           ["band,control,voltage_v,frequency_ghz"]]
    for rows in bad:
        with pytest.raises(plot_tuning.records.RecordError):
            plot_tuning.read(tuning_table(tmp_path, rows))


def test_tuning_window_from_the_run():
    print("vi monitor window from the run metadata, in either order refused")
    assert plot_tuning.window({"vcm_v": 1.1, "window_v": [0.89, 1.46]}) == (1.1, (0.89, 1.46))
    for values in ({"vcm_v": 1.1}, {"vcm_v": 1.1, "window_v": [1.46, 0.89]}, {"vcm_v": "x", "window_v": [0.3, 1.5]},
                   {"vcm_v": 1.1, "window_v": [0.3]}):
        with pytest.raises(plot_tuning.records.RecordError):
            plot_tuning.window(values)


def test_tuning_plot_refuses_bad_records(tmp_path, capsys):
    print("tuning plot: missing table, missing metadata, metadata without the window")
    argv = ["--run", str(tmp_path), "--output", str(tmp_path / "tuning.png")]
    assert "no record" in one_line_failure(capsys, plot_tuning.main, argv)
    tuning_table(tmp_path)
    assert "no run metadata" in one_line_failure(capsys, plot_tuning.main, argv)
    metadata(tmp_path, "tuning.csv")
    assert "window_v" in one_line_failure(capsys, plot_tuning.main, argv)
    metadata(tmp_path, "tuning.csv", vcm_v=1.1, window_v=[0.89, 1.46])
    assert plot_tuning.main(argv) == 0


def test_tuning_plot_names_its_window(tmp_path, texts):
    print("tuning plot: title and the vi monitor's window at the corner")
    tuning_table(tmp_path)
    metadata(tmp_path, "tuning.csv", vcm_v=1.1, window_v=[0.89, 1.46], conditions="ss")
    assert plot_tuning.main(["--run", str(tmp_path), "--output", str(tmp_path / "tuning.png")]) == 0
    assert TITLE in texts[0]
    assert "vi monitor window 0.890 to 1.460 V" in " ".join(texts[0].split())
    assert "from its vi_low trip to its vi_high trip at ss" in texts[0]


# layout plot

def test_layout_parts_follow_the_script():
    print("parts of the drawn core, each inside the core and in order from the bottom")
    cell, boxes = layout_plot.parts()
    left, bottom, right, top = layout_plot.bounds(cell.polygons)
    for x0, y0, x1, y1 in boxes.values():
        assert left <= x0 < x1 <= right and bottom <= y0 < y1 <= top
    centres = {part: (box[1] + box[3]) / 2 for part, box in boxes.items()}
    order = ("pair", "integral", "proportional", "bank", "fixed", "decoupling", "feed")
    assert [centres[part] for part in order] == sorted(centres.values())


def test_layout_plot_refuses_a_missing_or_stale_layout(tmp_path):
    print("layout plot: missing GDS, GDS that differs from the script, interpreter without klayout")
    import gdstk

    cell, _ = layout_plot.parts()
    with pytest.raises(layout_plot.PlotError, match="no layout"):
        layout_plot.check_layout(cell, tmp_path / "vco_core.gds")
    library = gdstk.Library()
    stale = cell.copy("vco_core")
    stale.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    library.add(stale)
    library.write_gds(tmp_path / "vco_core.gds")
    with pytest.raises(layout_plot.PlotError, match="differs"):
        layout_plot.check_layout(cell, tmp_path / "vco_core.gds")
    (tmp_path / "vco_core.gds").write_bytes(b"not a layout")
    with pytest.raises(layout_plot.PlotError):
        layout_plot.check_layout(cell, tmp_path / "vco_core.gds")
    with pytest.raises(layout_plot.PlotError, match="KLayout render"):
        layout_plot.render(str(tmp_path / "no-python"), tmp_path / "vco_core.gds", (0, 0, 1, 1), (10, 10),
                           tmp_path / "image.png")


def test_layout_plot_of_a_fresh_layout(tmp_path, texts):
    print("layout plot of the script's own layout: title, every part named and the scale bar")
    subprocess.run([sys.executable, str(corners.ROOT / "layout" / "vco_core.py"), "--out", str(tmp_path / "core.gds")],
                   check=True, capture_output=True, timeout=300)
    assert layout_plot.main(["--gds", str(tmp_path / "core.gds"), "--output", str(tmp_path / "layout.png")]) == 0
    assert "every corner, source of the extracted core" in texts[0] and f"{records.STARTED[:7]}" in texts[0]
    for name in layout_plot.PARTS.values():
        assert name in texts[0]
    assert "10 um" in texts[0]
    assert (tmp_path / "layout.png").stat().st_size < 150_000
