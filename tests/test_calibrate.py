# Tests of the calibration-count measurements on the transistor top level
import pathlib
import sys

import numpy
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import calibrate  # noqa: E402
from lacus import measure  # noqa: E402

VDD = 1.8


def test_decode_known_answers():
    print("the chain counts down from 0: one edge sets every bit and one div edge")
    assert calibrate.decode(0, 0, 0, 0) == 0
    assert calibrate.decode(1, 1, 1, 1) == 1
    assert calibrate.decode(0, 0, 0, 1) == 8
    assert calibrate.decode(1, 1, 1, 2) == 9
    print("q0 and q1 are not swapped: q1 weighs 2, q0 weighs 1")
    assert calibrate.decode(1, 0, 1, 1) == 3
    assert calibrate.decode(0, 1, 1, 1) == 2


def test_reference_fast_then_slow():
    lines, slow_start, end = calibrate.reference_pwl("vdd", 5)
    text = " ".join(line.lstrip("+ ") for line in lines)
    fields = text[text.index("(") + 1:text.rindex(")")].split()
    times = numpy.array([float(value) for value in fields[0::2]])
    print("the points never run backwards")
    assert numpy.all(numpy.diff(times) >= 0)
    print("FAST_EDGES cycles of 1 ns, then five of 8 ns")
    high = [index for index, value in enumerate(fields[1::2]) if value != "0"]
    assert len(high) == 2 * (calibrate.FAST_EDGES + 5)
    first = calibrate.bench.FIRST_REF - calibrate.bench.REF_EDGE / 2
    assert slow_start == pytest.approx(first + calibrate.FAST_EDGES * 1e-9)
    assert end == pytest.approx(slow_start + 5 * 8e-9)
    print("the first slow rising edge starts where the fast cycles end")
    slow_rise = numpy.nonzero(numpy.isclose(times, slow_start, rtol=0, atol=1e-15))[0]
    assert slow_rise.size >= 1 and fields[2 * (slow_rise[-1] + 1) + 1] != "0"


def synthetic_record(gated, period=1e-9):
    """A gated window of `gated` 1 GHz edges after a chain reset, with the TSPC state they leave."""
    record = calibrate.Record(VDD)
    reset, opened = 10e-9, 20e-9
    edges = opened + 0.5e-9 + period * numpy.arange(gated)
    closed = edges[-1] + 0.5e-9
    done = closed + 30e-9
    record.time = numpy.arange(0.0, done + 10e-9, 50e-12)
    values = {name: numpy.zeros_like(record.time) for name in calibrate.SAVED}
    values["v(rstb)"] = numpy.where(record.time > reset, VDD, 0.0)
    values["v(gate)"] = numpy.where((record.time > opened) & (record.time < closed), 0.0, VDD)
    # the state after n edges: div rises on edges 1, 9, 17 ...; bits = (8 - n % 8) % 8 as 4 div + 2 q1 + q0
    state = (8 - gated % 8) % 8
    for name, weight in (("v(q0)", 1), ("v(q1)", 2), ("v(div)", 4)):
        values[name] = numpy.where(record.time > closed, VDD * bool(state & weight), 0.0)
    values["v(xpll.vp)"] = numpy.full_like(record.time, 1.2)
    values["v(xpll.vi)"] = numpy.full_like(record.time, 1.1)
    record.values = values
    div_edges = edges[::8]
    record.edges = {"v(ref)": numpy.array([]), "v(div)": div_edges, "v(xpll.xdiv.ckg)": edges,
                    "v(xpll.xdiv.ck1)": edges}
    record.falls = edges + 0.5e-9
    return record, done


@pytest.mark.parametrize("gated", [13, 512, 517])
def test_window_truth_counts_and_decodes(gated):
    record, done = synthetic_record(gated)
    truth = calibrate.window_truth(record, done)
    print(f"{gated} gated edges are counted and decoded")
    assert truth["gated"] == gated
    assert truth["decoded"] == gated
    assert truth["ghz"] == pytest.approx(4.0)
    assert truth["vp"] == pytest.approx(1.2)


def test_window_truth_slower_clock():
    print("a 1.25 ns clock reads 3.2 GHz at the tank")
    record, done = synthetic_record(64, period=1.25e-9)
    assert calibrate.window_truth(record, done)["ghz"] == pytest.approx(3.2)


def test_window_truth_without_window_fails():
    record, done = synthetic_record(13)
    print("a read before any window is an error, not a zero")
    with pytest.raises(measure.MeasurementError):
        calibrate.window_truth(record, 5e-9)


def test_logic_lines_parse_when_glued():
    log = (" Reference value :  3.2e-07lacus_ctrl: count_done at 872.254 ns state SEARCH band 4 edges 504 "
           "difference -3 trim_code 15\n Reference value :  8.7e-07lacus_ctrl: state GAIN_UP at 872.254 ns band 6 "
           "trim 9 window 0")
    counts = list(calibrate.COUNT_LINE.finditer(log))
    states = list(calibrate.STATE_LINE.finditer(log))
    assert [int(match.group(4)) for match in counts] == [504]
    assert [match.group(2) for match in counts] == ["SEARCH"]
    assert int(counts[0].group(5)) == -3
    assert [match.group(1) for match in states] == ["GAIN_UP"]
    assert [int(match.group(3)) for match in states] == [6]


def test_logic_pins_follow_the_top_level():
    print("every pin the logic drives and senses is a port of lacus, and the old end presets are gone")
    ports = calibrate.bench.ports("lacus")
    driven = [pin for pin in calibrate.PINS.values() if pin]
    assert not [pin for pin in driven if pin not in ports]
    assert not [name for name in calibrate.bench.LOGIC_INPUTS if name not in ports]
    assert "preset_lo" not in ports and "preset_hi" not in ports
    assert set(calibrate.PINS) == set(calibrate.LOGIC_OUTPUTS)
