#!/usr/bin/env python3
"""Bias cell testbench"""
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench, netlist, spice  # noqa: E402

TARGETS_UA = {"ibias_p": 67.0, "ibias_i": 67.0, "vbn": 20.0}
STOP_NS = 3000.0
SETTLE_BAND = 0.01

# Four copies of the cell: slow supply ramp, fast supply ramp, enable step, held off.
# Each pump reference is loaded by a copy of the pump's own diode nfet. vbn is loaded by one mirror
# as wide as every l=1 tail on it (outbuf 260 um, two cml_div2 320 um, cml2cmos 12 um).
CASES = {
    "slow": ("PWL(0 0 1u {vdd})", "vdd_slow"),
    "fast": ("PWL(0 0 10n {vdd})", "vdd_fast"),
    "enable": ("DC {vdd}", "PWL(0 0 1u 0 1.03u {vdd})"),
    "off": ("DC {vdd}", "0"),
}
REFERENCE_NS = {"slow": 1000.0, "fast": 10.0, "enable": 1000.0}

DIODE = "sky130_fd_pr__nfet_01v8 w=6.7 l=1 nf=1 ad=1.94 as=1.94 pd=14 ps=14"
TAIL = "sky130_fd_pr__nfet_01v8 w=592 l=1 nf=148 ad=86.4 as=86.4 pd=639 ps=639"


def drain(instance):
    """Channel current of a kit nfet instance; ammeter currents ring under trap integration."""
    return f"@m.{instance.lower()}.msky130_fd_pr__nfet_01v8[id]"


def deck_text(header, cells):
    lines = ["* Bias start-up and currents", f".include {header}", f".include {cells}", ""]
    for case, (supply, enable) in CASES.items():
        rail = f"vdd_{case}"
        lines += [
            f"* {case}",
            f"V{case} {rail} 0 {supply}",
            f"Ven_{case} en_{case} 0 {enable}" if enable != f"vdd_{case}" else f"Ren_{case} en_{case} {rail} 1k",
            f"Xbias_{case} en_{case} ip_{case} ii_{case} vbn_{case} {rail} 0 bias",
            f"Xload_p_{case} ip_{case} ip_{case} 0 0 {DIODE}",
            f"Xload_i_{case} ii_{case} ii_{case} 0 0 {DIODE}",
            f"Vtail_{case} tail_{case} 0 {supply}",
            f"Xtail_{case} tail_{case} vbn_{case} 0 0 {TAIL}",
            "",
        ]
    saves = []
    for case in CASES:
        saves += [drain(f"Xload_p_{case}"), drain(f"Xload_i_{case}"), drain(f"Xtail_{case}")]
        saves += [drain(f"Xbias_{case}.XM6")]
        saves += [f"v(vbn_{case})", f"i(V{case})"]
    lines += [
        ".save " + " ".join(saves),
        ".option method=trap",
        f".tran 0.2n {STOP_NS}n 0 1n",
        ".control",
        "run",
        f"wrdata bias_tran.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", saves


def settle_time(time, values, start, band=SETTLE_BAND, tail_fraction=0.05):
    """Time after start until values stay within band of their final value."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if time.size < 10 or time.size != values.size:
        raise ValueError("waveform too short or garbled")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("waveform holds non-finite values")
    tail = time >= time[-1] - tail_fraction * (time[-1] - time[0])
    final = float(numpy.mean(values[tail]))
    if final == 0.0:
        raise ValueError("final value is zero, nothing settled")
    outside = numpy.abs(values - final) > band * abs(final)
    if not numpy.any(outside):
        return 0.0, final
    last = int(numpy.nonzero(outside)[0][-1])
    if last + 1 >= time.size or time[last + 1] >= time[tail][0]:
        raise ValueError("waveform never settles within the band")
    return max(0.0, float(time[last + 1] - start)), final


def columns(rows, count):
    table = numpy.asarray(rows, dtype=float)
    if table.ndim != 2 or table.shape[1] != 2 * count:
        raise spice.SimulationError(f"expected {2 * count} columns, got {table.shape}")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def measure(corner, temp=None, vdd=None, label=None):
    label = label or corner
    run_dir = spice.run_folder(f"bias/{label}")
    overrides = {key: value for key, value in (("temp", temp), ("vdd", vdd)) if value is not None}
    header = spice.header(run_dir, corner, **overrides)
    cells = netlist.bench_netlist(["bias"], run_dir)
    deck, saves = deck_text(header, cells)
    log, seconds = spice.run(deck, run_dir, "startup")
    time, waves = columns(spice.read_table(run_dir / "bias_tran.txt"), len(saves))
    wave = dict(zip(saves, waves))
    time_ns = time * 1e9
    supply = vdd if vdd is not None else spice_vdd(header)

    # currents at the end of the slow ramp case
    result = {}
    end = time_ns > STOP_NS - 100
    result["ibias_p_ua"] = 1e6 * float(numpy.mean(wave[drain("Xload_p_slow")][end]))
    result["ibias_i_ua"] = 1e6 * float(numpy.mean(wave[drain("Xload_i_slow")][end]))
    result["vbn_ua"] = 1e6 * float(numpy.mean(wave[drain("Xbias_slow.XM6")][end]))
    result["tail_ma"] = 1e3 * float(numpy.mean(wave[drain("Xtail_slow")][end]))
    result["vbn_v"] = float(numpy.mean(wave["v(vbn_slow)"][end]))
    supply_current = -float(numpy.mean(wave["i(Vslow)"][end]))
    result["power_mw"] = 1e3 * supply_current * supply

    # start-up to 1 % of every output
    for case, start in REFERENCE_NS.items():
        worst = 0.0
        for signal in (drain(f"Xload_p_{case}"), drain(f"Xload_i_{case}"), drain(f"Xtail_{case}")):
            settle, _ = settle_time(time_ns, wave[signal], start)
            worst = max(worst, settle)
        result[f"startup_{case}_ns"] = worst

    # disabled copy
    result["off_current_na"] = 1e9 * float(numpy.max(numpy.abs(wave["i(Voff)"][end])))
    result["off_vbn_mv"] = 1e3 * float(numpy.max(numpy.abs(wave["v(vbn_off)"][end])))
    result["wall_s"] = seconds
    return result


def spice_vdd(header_path):
    for line in pathlib.Path(header_path).read_text().splitlines():
        if line.lower().startswith(".param vdd="):
            return float(line.split("=", 1)[1])
    raise spice.SimulationError(f"no vdd in {header_path}")


def main():
    args = bench.corner_parser(__doc__).parse_args()
    return 0 if bench.run_corners("bias", measure, args, (spice.SimulationError, ValueError)) else 1


if __name__ == "__main__":
    sys.exit(main())
