# Oscillator core range bench without ngspice
import importlib.util
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("core_bench", ROOT / "benches" / "core.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def sine_steps(frequencies, start, step_at, stop):
    """wave.dat rows of a tank that runs at frequencies[0] and then at frequencies[1], with the tap at 0.8 V."""
    time = np.arange(0, stop, 1 / (4.5e9 * 50))
    phase = np.cumsum(np.where(time < step_at, frequencies[0], frequencies[1])) * (time[1] - time[0])
    difference = np.sin(2 * np.pi * phase + 0.4)
    return np.column_stack([time, difference, time, np.full_like(time, 0.8)]).tolist()


def test_controls_hold_vp_and_step_vi():
    print("control rows at a vcm of 1.12 V with vi from 0.3 to 1.5 V")
    rows, stop = bench.control_rows(1.12, (0.3, 1.5))
    assert stop == pytest.approx(12.5e-9)
    assert all(vp == 1.12 for _, vp, _ in rows)
    assert [vi for _, _, vi in rows] == [0.3, 0.3, 1.5, 1.5]
    times = [time for time, _, _ in rows]
    assert times == sorted(times) and times[-1] > stop


def test_margin_takes_the_nearer_end():
    print("margins of a range short at the top, at the bottom and wide")
    assert bench.range_margin([(0, 0.3, 4.05e9), (7, 1.5, 3.70e9)]) == pytest.approx(-50e6)
    assert bench.range_margin([(0, 0.3, 4.40e9), (7, 1.5, 3.95e9)]) == pytest.approx(-50e6)
    assert bench.range_margin([(7, 1.5, 3.66e9), (0, 0.3, 4.37e9), (0, 1.5, 4.15e9)]) == pytest.approx(240e6)


def test_deck_holds_the_loads_and_the_project_cells():
    print("core deck includes the project's cells beside the core and runs the loads")
    text = bench.DECK.read_text()
    assert text.startswith("* ")
    for name in ("header", "cells", "coil", "cml_div2", "outbuf", "bias", "vco"):
        assert f".include {name}.spice" in text
    for line in ("Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco", "Xdiv2 qp qn q2p q2n vbn vdd 0 cml_div2",
                 "Xbuf tp tn op on vbn vdd 0 outbuf", "Xbias vdd ibp ibi vbn vdd 0 bias", 'file="controls.txt"'):
        assert line in text
    assert ".param bit0=1 bit1=1 bit2=1 stop=1.25e-08" in bench.oscillator.with_params(
        text, **bench.oscillator.band_params(7, 12.5e-9))


def test_band_run_measures_both_levels(monkeypatch, tmp_path):
    print("band 7 run at 3.80 GHz and then 3.66 GHz")
    decks = []

    def run(text, folder, name):
        decks.append(text)
        return "", 0.0

    monkeypatch.setattr(bench.spice, "run", run)
    monkeypatch.setattr(bench.spice, "read_table", lambda path: sine_steps((3.80e9, 3.66e9), 8e-9, 8.25e-9, 12.5e-9))
    points = bench.measure_band(7, tmp_path, bench.DECK.read_text(), 1.12)
    assert [(band, level) for band, level, _ in points] == [(7, 0.3), (7, 1.5)]
    assert [value for _, _, value in points] == pytest.approx([3.80e9, 3.66e9], rel=1e-4)
    assert ".param bit0=1 bit1=1 bit2=1 stop=1.25e-08" in decks[0]
    assert (tmp_path / "controls.txt").read_text().splitlines()[1] == "0 1.12000 0.30000"


def test_band_run_fails_while_settling(monkeypatch, tmp_path):
    print("band run whose second level is still moving in its window")
    monkeypatch.setattr(bench.spice, "run", lambda text, folder, name: ("", 0.0))
    monkeypatch.setattr(bench.spice, "read_table", lambda path: sine_steps((3.80e9, 3.66e9), 8e-9, 11.5e-9, 12.5e-9))
    with pytest.raises(bench.vco_measure.MeasurementError):
        bench.measure_band(7, tmp_path, bench.DECK.read_text(), 1.12)


def test_stage_copies_the_project_cells(monkeypatch, tmp_path):
    print("run folder gets the header, the core and the project's own cells")
    source = tmp_path / "source"
    source.mkdir()
    for name in bench.PROJECT_CELLS:
        (source / f"{name}.spice").write_text(f"* {name}\n")
    (source / "header.spice").write_text("* tt\n")
    (source / "core.spice").write_text("* core alone\n")
    monkeypatch.setattr(bench.netlist, "CELLS", source)
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    bench.stage(run_dir, source / "header.spice", source / "core.spice")
    assert (run_dir / "cells.spice").read_text() == "* core alone\n"
    assert (run_dir / "vco.spice").read_text() == "* vco\n"
    assert (run_dir / "lf.spice").read_text() == "* lf\n"
    (source / "coil.spice").unlink()
    with pytest.raises(FileNotFoundError):
        bench.stage(run_dir, source / "header.spice", source / "core.spice")
