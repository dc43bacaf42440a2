"""Measurements of the divider testbench on signals with known answers."""
import importlib.util
import pathlib

import numpy
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("divider_bench", ROOT / "benches" / "divider.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

FREQUENCY = 4e9
VDD = 1.8


def square(time, frequency, duty=0.5, delay=0.0, high=VDD):
    phase = ((time - delay) * frequency) % 1.0
    return numpy.where(phase < duty, high, 0.0)


def chain_table(ratio=32, duty=0.5, glitch=None):
    """Tank sine and a divided square delayed by 0.8 ns, with every stage the bench traces."""
    time = numpy.arange(0, 40e-9, 0.5e-12)
    tank = 1.6 * numpy.sin(2 * numpy.pi * FREQUENCY * time)
    delay = 0.8e-9
    table = {"time": time, "tank": tank, "srcp": 0.85 + 0.8 * numpy.sin(2 * numpy.pi * FREQUENCY * time)}
    table["ckp"] = table["srcp"]
    table["c2"] = square(time, FREQUENCY / 2, delay=0.05e-9) - VDD / 2
    table["c1"] = square(time, FREQUENCY / 4, delay=0.1e-9) - VDD / 2
    table["ck1"] = square(time, FREQUENCY / 4, duty=duty, delay=0.3e-9)
    table["ckg"] = square(time, FREQUENCY / 4, duty=duty, delay=0.4e-9)
    table["q0"] = square(time, FREQUENCY / 8, delay=0.55e-9)
    table["q1"] = square(time, FREQUENCY / 16, delay=0.7e-9)
    table["div"] = square(time, FREQUENCY / ratio, delay=delay)
    if glitch is not None:
        start, stop = glitch
        table["div"] = numpy.where((time > start) & (time < stop), VDD - table["div"], table["div"])
    return table


def test_crossings_of_a_sine():
    print("crossings of a 1 GHz sine")
    time = numpy.linspace(0, 10e-9, 10001)
    value = numpy.sin(2 * numpy.pi * 1e9 * time)
    rises = bench.crossings(time, value, 0.0, True)
    falls = bench.crossings(time, value, 0.0, False)
    assert numpy.allclose(numpy.diff(rises), 1e-9, rtol=1e-4)
    assert falls[0] == pytest.approx(0.5e-9, abs=1e-12)
    assert rises[0] == pytest.approx(1e-9, abs=1e-12)


def test_crossings_reject_mismatched_arrays():
    with pytest.raises(ValueError):
        bench.crossings([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


def test_counts_between_finds_the_ratio():
    print("tank edges between divided edges")
    fast = numpy.arange(0, 100) / FREQUENCY
    assert bench.counts_between(fast, fast[::32]) == [32, 32, 32]
    assert bench.counts_between(fast, fast[::16])[:3] == [16, 16, 16]
    with pytest.raises(ValueError):
        bench.counts_between(fast, fast[:1])


def test_duty_cycle_and_its_complement():
    print("duty of a 30 % square and of its complement")
    time = numpy.linspace(0, 10e-9, 20001)
    value = square(time, 1e9, duty=0.3, delay=0.1e-9)
    assert numpy.allclose(bench.duty_cycles(time, value, VDD / 2), 0.3, atol=1e-3)
    assert numpy.allclose(bench.duty_cycles(time, VDD - value, VDD / 2), 0.7, atol=1e-3)


def test_duty_cycle_rejects_a_glitch():
    time = numpy.linspace(0, 4e-9, 8001)
    value = square(time, 1e9, delay=0.1e-9)
    value[(time > 1.3e-9) & (time < 1.35e-9)] = 0.0
    with pytest.raises(ValueError):
        bench.duty_cycles(time, value, VDD / 2)


def test_chain_delay_adds_the_stages():
    print("delay traced through three stages")
    first = numpy.array([0.0, 1.0, 2.0, 3.0])
    second = first + 0.2
    third = second[::2] + 0.5
    assert bench.chain_delay(third[-1], [second, first]) == pytest.approx(0.7)
    with pytest.raises(ValueError):
        bench.chain_delay(0.1, [second])


def test_input_capacitance_of_an_rc_load():
    print("capacitance of 10 fF and 20 fF behind 100 ohm")
    time = numpy.linspace(0, 5e-9, 50001)
    omega = 2 * numpy.pi * FREQUENCY
    source = numpy.cos(omega * time)
    for capacitance in (10e-15, 20e-15):
        response = 1 / (1 + 1j * omega * 100.0 * capacitance)
        node = numpy.real(response * numpy.exp(1j * omega * time))
        found = bench.input_capacitance(time, source, node, 100.0, FREQUENCY)
        assert found == pytest.approx(capacitance, rel=0.01)
    resistive = bench.input_capacitance(time, source, 0.5 * source, 100.0, FREQUENCY)
    assert abs(resistive) < 1e-17


def test_input_capacitance_needs_full_cycles():
    time = numpy.linspace(0, 0.3e-9, 100)
    with pytest.raises(ValueError):
        bench.input_capacitance(time, time, time, 100.0, FREQUENCY)


def test_decode_counts_down():
    print("decoding of eight consecutive counts")
    states = [(0, 0, 0), (1, 1, 1), (0, 1, 1), (1, 0, 1), (0, 0, 1), (1, 1, 0), (0, 1, 0), (1, 0, 0)]
    assert [bench.decode(*state) for state in states] == list(range(8))
    assert bench.decode(1, 0, 0) != bench.decode(0, 0, 1)


def test_measure_a_clean_divide_by_32():
    print("measure on a clean divide-by-32")
    result = bench.measure(chain_table(), FREQUENCY, VDD)
    assert result["ratio_min"] == 32 and result["ratio_max"] == 32
    assert result["delay_ns"] == pytest.approx(0.8, abs=0.01)
    assert 49.5 < result["duty_min"] <= result["duty_max"] < 50.5
    assert bench.divides(result)


def test_measure_catches_a_divide_by_16():
    result = bench.measure(chain_table(ratio=16), FREQUENCY, VDD)
    assert result["ratio_max"] == 16
    assert not bench.divides(result)


@pytest.mark.parametrize("glitch", [(14.0e-9, 14.1e-9), (30.0e-9, 30.1e-9)])
def test_measure_reports_the_worst_cycle_wherever_it_falls(glitch):
    print(f"extra div edge at {glitch[0] * 1e9:g} ns")
    result = bench.measure(chain_table(glitch=glitch), FREQUENCY, VDD)
    assert result["ratio_min"] < 32
    assert result["ratio_max"] == 32
    assert not bench.divides(result)


def test_measure_reports_duty_extremes():
    result = bench.measure(chain_table(duty=0.45), FREQUENCY, VDD)
    assert result["duty_min"] == pytest.approx(45, abs=0.3)


def test_measure_without_div_edges_does_not_divide():
    table = chain_table()
    table["div"] = numpy.zeros_like(table["time"])
    result = bench.measure(table, FREQUENCY, VDD)
    assert not bench.divides(result)


def test_waves_rejects_an_empty_file(tmp_path):
    (tmp_path / "waves.txt").write_text("time v(tank)\n")
    with pytest.raises(Exception):
        bench.waves(tmp_path)


def test_split_parent_moves_both_cml_stages(tmp_path):
    print("power split of the parent")
    text = bench.split_parent()
    assert ".subckt divider_split" in text
    assert text.count("vddcml vss cml_div2") == 2
    (tmp_path / "divider.spice").write_text(
        ".subckt divider ckp ckn div q0 q1 gate rstb vbn vdd vss\n"
        "Xcml1 ckp ckn a b vbn vdd vss cml_div2\n.ends divider\n")
    with pytest.raises(RuntimeError):
        bench.split_parent(tmp_path)


def test_pulse_widths_find_a_cut_pulse():
    print("widths of a clock with one cut pulse")
    time = numpy.linspace(0, 5e-9, 10001)
    value = square(time, 1e9, delay=0.1e-9)
    value[(time > 2.3e-9) & (time < 2.6e-9)] = 0.0
    widths = bench.pulse_widths(time, value, VDD / 2)
    assert widths.min() == pytest.approx(0.2e-9, abs=2e-12)
    assert numpy.sort(widths)[-1] == pytest.approx(0.5e-9, abs=2e-12)


def test_measure_from_the_oscillator_reports_its_frequency():
    print("measure without a sine source")
    table = chain_table()
    del table["srcp"], table["ckp"]
    result = bench.measure(table, FREQUENCY, VDD)
    assert result["tank_ghz"] == pytest.approx(4.0, rel=1e-3)
    assert "cin_ff" not in result


CELL = """* test cell
.subckt pairbox a b out vdd vss
XM1 out a mid vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 $ input
XM2 mid b vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 $ tail
XR1 vdd out vss sky130_fd_pr__res_high_po_1p41 l=2.7 $ load
.ends pairbox
"""


def test_cell_fets_reads_only_the_transistors():
    print("transistors of a small cell")
    fets = bench.cell_fets(CELL, "pairbox")
    assert fets == [("XM1", ["out", "a", "mid", "vss"]), ("XM2", ["mid", "b", "vss", "vss"])]


def test_cell_fets_rejects_a_missing_or_empty_cell():
    with pytest.raises(ValueError):
        bench.cell_fets(CELL, "other")
    with pytest.raises(ValueError):
        bench.cell_fets(".subckt empty a vss\nR1 a vss 1k\n.ends empty\n", "empty")


def test_terminal_pairs_map_ports_and_drop_shorted_terminals():
    print("terminal pairs with ports on bench nets")
    fets = bench.cell_fets(CELL, "pairbox")
    pairs = bench.terminal_pairs(fets, "xbox", {"a": "tp", "b": "vbn", "out": "op", "vdd": "vdd", "vss": "vss"})
    assert pairs[("tp", "vss")] == "xbox.XM1"
    assert pairs[("op", "xbox.mid")] == "xbox.XM1"
    assert ("vss", "vss") not in pairs
    # XM1 gives six pairs, XM2 two new ones (its source and bulk are both on vss)
    assert len(pairs) == 8
    assert pairs[("vbn", "vss")] == "xbox.XM2"


def test_worst_pair_in_either_order():
    print("worst terminal pair, large value first and last")
    for order in ((("a", "b"), 1.2), (("c", "d"), 1.9)), ((("c", "d"), 1.9), (("a", "b"), 1.2)):
        peak, pair = bench.worst_pair(dict(order))
        assert (peak, pair) == (1.9, ("c", "d"))
    with pytest.raises(ValueError):
        bench.worst_pair({})


def test_extremes_take_the_larger_magnitude_and_need_every_value():
    print("stress extremes from a log")
    log = "hi0 = 1.500000e+00\nlo0 = -2.000000e-01\nhi1 = 3.000000e-01\nlo1 = -1.960000e+00\n"
    assert bench.extremes(log, 2) == [pytest.approx(1.5), pytest.approx(1.96)]
    with pytest.raises(bench.spice.SimulationError):
        bench.extremes(log.replace("lo1", "xx1"), 2)


def test_control_pwl_steps_one_control_at_a_time():
    print("control steps of the stress run")
    vp = bench.control_pwl("vp")
    vi = bench.control_pwl("vi")
    values = [field for field in vp[4:-1].split() if field.startswith("{")]
    assert values[0] == "{vdd*0.5}"
    assert "{vdd*0}" in values and "{vdd*1}" in values
    assert vp.index("{vdd*0}") < vp.index("{vdd*1}")
    held = [field for field in vi[4:-1].split() if field.startswith("{")]
    assert held[:5] == ["{vdd*0.5}"] * 5
    assert "{vdd*0}" in held and "{vdd*1}" in held


def test_measure_counts_from_the_launching_edges_when_div_sits_on_a_tank_edge():
    print("div edges half a picosecond either side of a tank rising edge")
    table = chain_table()
    time = table["time"]
    rises = 1.0e-9 + 8e-9 * numpy.arange(5) + 0.5e-12 * (-1.0) ** numpy.arange(5)
    div = numpy.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + 4e-9)] = VDD
    table["div"] = div
    assert bench.counts_between(bench.crossings(time, table["tank"], 0.0), rises[1:]) != [32, 32, 32]
    result = bench.measure(table, FREQUENCY, VDD)
    assert result["ratio_min"] == 32 and result["ratio_max"] == 32


def test_run_deck_retries_only_a_singular_operating_point(monkeypatch, tmp_path):
    print("operating-point retry")
    deck = f"* deck\n{bench.OPERATING_POINT}\n.end\n"
    calls = []

    def fake_run(text, run_dir, name):
        calls.append(text)
        if len(calls) == 1 and failure:
            raise bench.spice.SimulationError(failure)
        return "log", 1.0

    monkeypatch.setattr(bench.spice, "run", fake_run)
    failure = None
    assert bench.run_deck(deck, tmp_path, "deck") == ("log", 1.0)
    assert calls == ["* deck\n.end\n"]

    calls.clear()
    failure = "deck.sp: Warning: singular matrix:  check node x.gp"
    bench.run_deck(deck, tmp_path, "deck")
    assert calls == ["* deck\n.end\n", deck]

    calls.clear()
    failure = "deck.sp: Error: timestep too small"
    with pytest.raises(bench.spice.SimulationError):
        bench.run_deck(deck, tmp_path, "deck")
    assert len(calls) == 1



def test_deck_seeds_the_second_stage_before_the_first_judged_edge(tmp_path):
    deck = bench.deck_text(tmp_path / "h", tmp_path / "c", tmp_path / "p", FREQUENCY, 0.8, 40e-9)
    print("one kick into the second stage's output, over before the first judged div edge")
    assert deck.count(bench.SEED) == 1
    name, plus, minus, pulse = bench.SEED.split()[:4]
    assert (plus, minus) == ("0", "xdiv.c1p")
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12}
    low, high, delay, rise, fall, width = (float(value[:-1]) * scale[value[-1]] if value[-1] in scale else float(value)
                                           for value in bench.SEED.split("PULSE(")[1].split()[:6])
    assert low == 0 and 1e-6 <= high <= 1e-4
    first_judged = bench.RESET_NS * 1e-9 + (bench.SETTLE_DIV_CYCLES + 1) * bench.RATIO / FREQUENCY
    assert delay + rise + width + fall < first_judged
