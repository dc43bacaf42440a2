"""gm/ID tables of the oscillator pair device."""
import argparse
import pathlib
import sys

import numpy as np

from lacus import corners, spice

DEVICE = "sky130_fd_pr__nfet_01v8"
WIDTH = 10.0
LENGTH = 0.15
FINGERS = 2
STEP = 0.025
TABLES = corners.ROOT / "build" / "gmid"
COLUMNS = ("vgs", "vds", "id_per_um", "gm_per_um", "gds_per_um", "gm_over_id")


def junction(width, fingers, diffusion=0.29):
    """Drain area and perimeter of a fingered device (um^2, um)."""
    area = diffusion * width * (fingers + 1) / (2 * fingers)
    perimeter = (fingers + 1) * (width / fingers + diffusion)
    return round(area, 3), round(perimeter, 3)


def sweep_deck(header_path, data_name):
    area, perimeter = junction(WIDTH, FINGERS)
    device = f"XM1 d g 0 0 {DEVICE} w={WIDTH} l={LENGTH} nf={FINGERS} ad={area} as={area} pd={perimeter} ps={perimeter}"
    return f"""* pair device sweep
.include {header_path}
{device}
Vd d 0 0.9
Vg g 0 0.9
.control
dc Vg 0 1.9 {STEP} Vd 0 1.9 {STEP}
let id = -i(Vd)
wrdata {data_name} id
.endc
.end
"""


def pair_capacitance_deck(header_path, level, frequency):
    area, perimeter = junction(WIDTH, FINGERS)
    geometry = f"w={WIDTH} l={LENGTH} nf={FINGERS} ad={area} as={area} pd={perimeter} ps={perimeter}"
    return f"""* cross-coupled pair node capacitance
.include {header_path}
XM1 tp tn 0 0 {DEVICE} {geometry}
XM2 tn tp 0 0 {DEVICE} {geometry}
Vp tp 0 dc {level} ac 0.5
Vn tn 0 dc {level} ac -0.5
.control
ac lin 1 {frequency} {frequency}
let cnode = -imag(i(Vp)) / (2 * pi * {frequency} * 0.5)
print cnode
.endc
.end
"""


def make_table(corner, run_dir=None):
    """Run the sweep at one corner and write build/gmid/nfet_01v8_CORNER.csv."""
    run_dir = run_dir or spice.run_folder(f"vco/gmid_{corner}")
    header_path = spice.header(run_dir, corner)
    spice.run(sweep_deck(header_path, "sweep.dat"), run_dir, "sweep")
    rows = np.array(spice.read_table(pathlib.Path(run_dir) / "sweep.dat"))
    vgs, current = rows[:, 0], rows[:, 1]
    count = int(round(1.9 / STEP)) + 1
    if len(vgs) != count * count:
        raise spice.SimulationError(f"sweep gave {len(vgs)} points, expected {count * count}")
    vds = np.repeat(np.arange(count) * STEP, count)
    current_grid = current.reshape(count, count)
    gds = np.gradient(current_grid, STEP, axis=0).reshape(-1)
    gm = np.gradient(current_grid, STEP, axis=1).reshape(-1)
    table = np.column_stack([vgs, vds, current / WIDTH, gm / WIDTH, gds / WIDTH,
                             np.where(current > 1e-12, gm / np.maximum(current, 1e-12), 0.0)])
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / f"nfet_01v8_{corner}.csv"
    np.savetxt(path, table, delimiter=",", header=",".join(COLUMNS), comments="", fmt="%.6e")
    return path


def load_table(corner):
    path = TABLES / f"nfet_01v8_{corner}.csv"
    if not path.exists():
        raise FileNotFoundError(f"no gm/ID table at {path}, run python3 -m lacus.gmid --corner {corner}")
    table = np.loadtxt(path, delimiter=",", skiprows=1)
    if table.ndim != 2 or table.shape[1] != len(COLUMNS):
        raise ValueError(f"{path} is not a gm/ID table")
    return table


def triode_fit(table, gate_range=(0.9, 1.9), drain_range=(0.0, 0.9)):
    """Fit i = x((vg - VT)vd - vd^2/2) over the triode part of the on half-cycle.

    Returns (k, VT) with x = k * W / L, k in A/V^2.
    """
    vgs, vds, current = table[:, 0], table[:, 1], table[:, 2] * WIDTH
    chosen = (vgs >= gate_range[0]) & (vgs <= gate_range[1]) & (vds >= drain_range[0]) & (vds <= drain_range[1])
    if chosen.sum() < 10:
        raise ValueError("too few table points in the fit window")
    vgs, vds, current = vgs[chosen], vds[chosen], current[chosen]

    # Solve the linear form i = x*(vg*vd - vd^2/2) - (x*VT)*vd
    basis = np.column_stack([vgs * vds - vds**2 / 2, -vds])
    (x, x_vt), *_ = np.linalg.lstsq(basis, current, rcond=None)
    if x <= 0:
        raise ValueError("triode fit gave a non-positive x")
    return x * LENGTH / WIDTH, x_vt / x


def pair_capacitance_per_um(corner, level, frequency=4e9, run_dir=None):
    """Small-signal capacitance of one tank node of the cross-coupled pair, per um of width."""
    run_dir = run_dir or spice.run_folder(f"vco/gmid_{corner}")
    header_path = spice.header(run_dir, corner)
    log, _ = spice.run(pair_capacitance_deck(header_path, level, frequency), run_dir, "cpair")
    for line in log.splitlines():
        if line.strip().startswith("cnode"):
            return float(line.split("=")[1]) / WIDTH
    raise spice.SimulationError("pair capacitance not printed")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Make the nfet_01v8 gm/ID tables under build/gmid")
    parser.add_argument("--corner", action="append", help="corner (default: every corner)")
    args = parser.parse_args(argv)
    for corner in args.corner or sorted(corners.corners()):
        print(f"sweeping {DEVICE} at {corner}", flush=True)
        path = make_table(corner)
        k, vt = triode_fit(load_table(corner))
        print(f"{corner}: table {path.relative_to(corners.ROOT)}, k = {k * 1e6:.1f} uA/V^2, VT = {vt:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
