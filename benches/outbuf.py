#!/usr/bin/env python3
"""Output buffer testbench"""
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, netlist, spice  # noqa: E402

FREQUENCIES_GHZ = [3.9, 4.0, 4.1]
TANK_DC_V = "{vosc}"
TANK_PEAK_V = 0.8
SOURCE_OHM = 50.0
LOAD_FF = 200.0
STOP_NS = 6.0
MEASURED_CYCLES = 8
RUNS = "outbuf"
# The default gmin search fails on the oscillator at ff and source stepping then ends on a
# singular matrix, so the oscillator deck uses the stepped gmin search, which converges there.
OPERATING_POINT = ".option gminsteps=50"
# On the extracted core band 5 runs at 4.12 GHz at ff, band 6 inside 3.9 to 4.1 GHz
VCO_BANDS = {"tt": 4, "ss": 2, "ff": 6}
# The corner's own band runs outside 3.9 to 4.1 GHz at three of the crossings (4.14, 4.37 and 3.81 GHz)
VCO_CROSSING_BANDS = {"ss_cold": 3, "ff_hot": 5, "ss_passives_low": 7, "ff_passives_high": 3}
VCO_STOP_NS = 40.0
VCO_SETTLED = 0.03
VCO_RANGE_GHZ = (3.9, 4.1)
SWING_MIN_MV = 300.0


def deck_text(header, cells):
    step_ps = 1e3 / (max(FREQUENCIES_GHZ) * 50)
    lines = [
        "* Output buffer at three frequencies",
        f".include {header}",
        f".include {cells}",
        "",
        "Vdd_bias vdd_bias 0 {vdd}",
        "Xbias vdd_bias bias_p bias_i vbn vdd_bias 0 bias",
        "Xbias_p_load bias_p bias_p 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14",
        "Xbias_i_load bias_i bias_i 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14",
        "",
    ]
    saves = []
    for index, frequency in enumerate(FREQUENCIES_GHZ):
        tag = f"f{index}"
        lines += [
            f"* {frequency} GHz, tank drive through {SOURCE_OHM:g} ohm",
            f"Vdd_{tag} vdd_{tag} 0 {{vdd}}",
            f"Vp_{tag} src_p_{tag} 0 SIN({TANK_DC_V} {TANK_PEAK_V} {frequency}g)",
            f"Vn_{tag} src_n_{tag} 0 SIN({TANK_DC_V} {-TANK_PEAK_V} {frequency}g)",
            f"Rp_{tag} src_p_{tag} ip_{tag} {SOURCE_OHM:g}",
            f"Rn_{tag} src_n_{tag} in_{tag} {SOURCE_OHM:g}",
            f"Xbuf_{tag} ip_{tag} in_{tag} op_{tag} on_{tag} vbn vdd_{tag} 0 outbuf",
            f"Cload_p_{tag} op_{tag} 0 {LOAD_FF:g}f",
            f"Cload_n_{tag} on_{tag} 0 {LOAD_FF:g}f",
            "",
        ]
        saves += [f"v(op_{tag})", f"v(on_{tag})", f"v(src_p_{tag})", f"v(ip_{tag})", f"i(Vdd_{tag})"]
    lines += [
        ".option method=trap",
        f".tran {step_ps:.2f}p {STOP_NS}n 0 {step_ps:.2f}p",
        ".control",
        "run",
        f"wrdata outbuf_tran.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def window(time, frequency, cycles=MEASURED_CYCLES):
    """Mask of the last whole cycles of a run."""
    time = numpy.asarray(time, dtype=float)
    period = 1.0 / frequency
    start = time[-1] - cycles * period
    if start <= time[0]:
        raise ValueError("run shorter than the measured cycles")
    return (time >= start) & (time < start + cycles * period)


def smallest_peak(time, differential, frequency, cycles=MEASURED_CYCLES):
    """Smallest half peak-to-peak of the differential output over the last cycles."""
    time = numpy.asarray(time, dtype=float)
    differential = numpy.asarray(differential, dtype=float)
    if time.size != differential.size or time.size < 20:
        raise ValueError("waveform too short or garbled")
    period = 1.0 / frequency
    end = time[-1]
    peaks = []
    for cycle in range(cycles):
        mask = (time >= end - (cycle + 1) * period) & (time < end - cycle * period)
        if numpy.count_nonzero(mask) < 10:
            raise ValueError("too few points a cycle")
        part = differential[mask]
        peaks.append((part.max() - part.min()) / 2)
    return float(min(peaks))


def duty_cycle(time, differential, frequency, cycles=MEASURED_CYCLES):
    """Share of each cycle that the differential output is positive, from interpolated crossings."""
    time = numpy.asarray(time, dtype=float)
    differential = numpy.asarray(differential, dtype=float)
    positive = differential > 0
    rising = numpy.nonzero(~positive[:-1] & positive[1:])[0]
    falling = numpy.nonzero(positive[:-1] & ~positive[1:])[0]

    def exact(index):
        fraction = -differential[index] / (differential[index + 1] - differential[index])
        return time[index] + fraction * (time[index + 1] - time[index])

    rises = exact(rising)
    falls = exact(falling)
    if rises.size < cycles + 1 or falls.size < cycles:
        raise ValueError("output does not switch")
    rises = rises[-(cycles + 1):]
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise ValueError("output switches more than once a cycle")
        shares.append((fall[0] - first) / (second - first))
    return float(numpy.mean(shares)), float(1.0 / numpy.mean(numpy.diff(rises)))


def input_capacitance(time, source, node, resistance, frequency, cycles=MEASURED_CYCLES):
    """Capacitance at the input fundamental, from the current through the source resistor."""
    time = numpy.asarray(time, dtype=float)
    mask = window(time, frequency, cycles)
    omega = 2 * numpy.pi * frequency
    basis = numpy.vstack([numpy.cos(omega * time[mask]), numpy.sin(omega * time[mask]),
                          numpy.ones(numpy.count_nonzero(mask))]).T
    current = (numpy.asarray(source, dtype=float) - numpy.asarray(node, dtype=float)) / resistance
    current_fit = numpy.linalg.lstsq(basis, current[mask], rcond=None)[0]
    voltage_fit = numpy.linalg.lstsq(basis, numpy.asarray(node, dtype=float)[mask], rcond=None)[0]
    voltage = voltage_fit[0] - 1j * voltage_fit[1]
    if abs(voltage) < 1e-3:
        raise ValueError("no input signal")
    admittance = (current_fit[0] - 1j * current_fit[1]) / voltage
    return float(admittance.imag / omega)


def supply_of(header_path):
    for line in pathlib.Path(header_path).read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise spice.SimulationError(f"no vdd in {header_path}")


def measure(corner, temp=None, vdd=None, label=None, vosc=None, passives=None):
    label = label or corner
    run_dir = spice.run_folder(f"{RUNS}/{label}")
    given = (("temp", temp), ("vdd", vdd), ("vosc", vosc), ("passives", passives))
    overrides = {key: value for key, value in given if value is not None}
    header = spice.header(run_dir, corner, **overrides)
    cells = netlist.bench_netlist(["outbuf", "bias"], run_dir)
    deck, saves = deck_text(header, cells)
    log, seconds = spice.run(deck, run_dir, "tones")
    table = numpy.asarray(spice.read_table(run_dir / "outbuf_tran.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * len(saves):
        raise spice.SimulationError("outbuf_tran.txt has the wrong number of columns")
    time = table[:, 0]
    wave = {name: table[:, 2 * index + 1] for index, name in enumerate(saves)}
    supply = supply_of(header)

    result = {}
    swings, duties, capacitances, powers = [], [], [], []
    for index, frequency_ghz in enumerate(FREQUENCIES_GHZ):
        tag = f"f{index}"
        frequency = frequency_ghz * 1e9
        differential = wave[f"v(op_{tag})"] - wave[f"v(on_{tag})"]
        swing = smallest_peak(time, differential, frequency)
        duty, measured = duty_cycle(time, differential, frequency)
        if abs(measured - frequency) > 0.01 * frequency:
            raise ValueError(f"output runs at {measured / 1e9:.3f} GHz, not {frequency_ghz} GHz")
        capacitance = input_capacitance(time, wave[f"v(src_p_{tag})"], wave[f"v(ip_{tag})"],
                                        SOURCE_OHM, frequency)
        mask = window(time, frequency)
        power = -float(numpy.mean(wave[f"i(Vdd_{tag})"][mask])) * supply
        name = f"{frequency_ghz:.1f}".replace(".", "p")
        result[f"swing_{name}_mv"] = 1e3 * swing
        result[f"duty_{name}_pct"] = 100 * duty
        swings.append(swing)
        duties.append(duty)
        capacitances.append(capacitance)
        powers.append(power)
    result["swing_min_mv"] = 1e3 * min(swings)
    result["duty_worst_pct"] = 100 * max(duties, key=lambda duty: abs(duty - 0.5))
    result["input_ff"] = 1e15 * max(capacitances)
    result["power_mw"] = 1e3 * max(powers)
    result["wall_s"] = seconds
    return result


def vco_deck_text(header, cells, band):
    step_ps = 1e3 / (4.5 * 50)
    bits = [(band >> bit) & 1 for bit in range(3)]
    lines = [
        f"* Output buffer on the oscillator, band {band}",
        f".include {header}",
        f".include {cells}",
        f".include {netlist.parent('vco')}",
        "",
        "Vdd vdd 0 {vdd}",
        "Vosc vosc 0 {vosc}",
        "Vvp vp 0 {vdd/2}",
        "Vvi vi 0 {vdd/2}",
    ]
    lines += [f"Vb{bit} b{bit} 0 {{{value}*vdd}}" for bit, value in enumerate(bits)]
    lines += [
        "Ikick 0 tp PULSE(0 4m 50p 20p 20p 100p 1) $ start-up kick",
        "Xvco tp tn ct vp vi b0 b1 b2 vosc vdd 0 vco",
        "Xbias vdd bias_p bias_i vbn vdd 0 bias",
        "Xbias_p_load bias_p bias_p 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14",
        "Xbias_i_load bias_i bias_i 0 0 sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14",
        "",
        "* first divider stage on the tank, its output loaded by the second stage's input estimate",
        "Xdiv tp tn qp qn vbn vdd 0 cml_div2",
        "Cq1 qp 0 12f $ second divider stage input estimate",
        "Cq2 qn 0 12f $ second divider stage input estimate",
        "",
        "Xbuf tp tn op on vbn vdd 0 outbuf",
        f"Cload_p op 0 {LOAD_FF:g}f",
        f"Cload_n on 0 {LOAD_FF:g}f",
        "",
        ".option method=trap",
        OPERATING_POINT,
        f".tran {step_ps:.2f}p {VCO_STOP_NS}n 0 {step_ps:.2f}p",
        ".control",
        "run",
        "wrdata outbuf_vco.txt v(op) v(on) v(tp) v(xbuf.gp) v(xbuf.gn)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def settled_swing(time, differential, frequency, cycles=MEASURED_CYCLES, tolerance=VCO_SETTLED):
    """Smallest peak of the last cycles, once it matches the cycles before them."""
    time = numpy.asarray(time, dtype=float)
    differential = numpy.asarray(differential, dtype=float)
    last = smallest_peak(time, differential, frequency, cycles)
    earlier = time <= time[-1] - cycles / frequency
    before = smallest_peak(time[earlier], differential[earlier], frequency, cycles)
    if abs(last - before) > tolerance * last:
        raise ValueError(f"swing still settling, {1e3 * before:.0f} mV then {1e3 * last:.0f} mV")
    return last


def measure_vco(corner, band, overrides=None, label=None):
    """Swing, frequency and gate peak of the buffer on the oscillator."""
    run_dir = spice.run_folder(f"{RUNS}/{label or corner}_vco_band{band}")
    header = spice.header(run_dir, corner, **(overrides or {}))
    cells = netlist.bench_netlist(["vco_core", "coil", "cml_div2", "outbuf", "bias"], run_dir)
    log, seconds = spice.run(vco_deck_text(header, cells, band), run_dir, "vco")
    table = numpy.asarray(spice.read_table(run_dir / "outbuf_vco.txt"), dtype=float)
    if table.ndim != 2 or table.shape[1] != 10:
        raise spice.SimulationError("outbuf_vco.txt has the wrong number of columns")
    time = table[:, 0]
    differential = table[:, 1] - table[:, 3]
    tank = table[:, 5] - supply_of(header) / 2
    late = time >= time[-1] / 2
    _, frequency = duty_cycle(time[late], tank[late], 4e9)
    duty, _ = duty_cycle(time[late], differential[late], frequency)
    swing = settled_swing(time, differential, frequency)
    return {
        "band": band,
        "frequency_ghz": frequency / 1e9,
        "swing_min_mv": 1e3 * swing,
        "duty_pct": 100 * duty,
        "gate_peak_v": float(max(table[late, 7].max(), table[late, 9].max())),
        "wall_s": seconds,
    }


def main():
    parser = bench.corner_parser(__doc__)
    parser.add_argument("--vco", action="store_true", help="drive the buffer from the oscillator near 4 GHz")
    parser.add_argument("--runs", default="outbuf", help="run folder under build/runs")
    args = parser.parse_args()
    bench.check_setup(bench.chosen_corners(args),
                      cells=["outbuf", "bias"] + (["vco_core", "coil", "cml_div2"] if args.vco else []))
    global RUNS
    RUNS = args.runs
    failed = not bench.run_corners("outbuf", measure, args, (spice.SimulationError, ValueError))

    # the oscillator itself in the band nearest 4 GHz
    for corner, overrides, label in bench.chosen_runs(args) if args.vco else []:
        band = VCO_CROSSING_BANDS.get(label, VCO_BANDS[corner])
        print(f"outbuf: running {label} from the oscillator in band {band}", flush=True)
        try:
            result = measure_vco(corner, band, overrides, label)
        except (spice.SimulationError, ValueError) as error:
            print(f"outbuf: {label} oscillator run failed: {error}", flush=True)
            failed = True
            continue
        for name, value in result.items():
            print(f"{label}_vco.{name} = {value:.4g}")
        low, high = VCO_RANGE_GHZ
        if not low <= result["frequency_ghz"] <= high:
            print(f"outbuf: {label} band {band} runs at {result['frequency_ghz']:.3f} GHz, outside {low} to {high}")
            failed = True
        if result["swing_min_mv"] < SWING_MIN_MV:
            print(f"FAIL {label} swing {result['swing_min_mv']:.0f} mV under {SWING_MIN_MV:g} mV")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    status = bench.exit_code(main, "outbuf")
    if status != 2:
        print(f"cpu_minutes = {spice.cpu_minutes():.4g}")
    sys.exit(status)
