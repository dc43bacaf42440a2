#!/usr/bin/env python3
"""Stock OpenROAD flow on lacus_ctrl"""
import argparse
import math
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import bench  # noqa: E402

FLOW = ROOT / "flow"
DESIGN_FILES = ["config.mk", "lacus_ctrl.sdc", "post_cts.tcl"]
SLACK_SCRIPT = FLOW / "slack.tcl"
SIGNOFF_SDC = pathlib.Path("/opt/signoff/sdc.tcl")
LIBERTY = pathlib.Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"
STAGES = ["synth", "floorplan", "place", "cts", "route"]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization\.$", re.MULTILINE)
CELLS = re.compile(r"^\s+(Fill cell|Tap cell|Total)\s+(\d+)\s+[0-9.]+\s*$", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def check_setup():
    """Stop on a missing flow, kit, tool or SDC helper before anything runs."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise bench.SetupError("FLOW_HOME is not set: export FLOW_HOME as OpenROAD-flow-scripts' flow folder")
    if not (pathlib.Path(flow_home) / "Makefile").is_file():
        raise bench.SetupError(f"FLOW_HOME={flow_home} holds no Makefile: export FLOW_HOME as "
                               "OpenROAD-flow-scripts' flow folder")
    root = os.environ.get("PDK_ROOT")
    if not root or not (pathlib.Path(root) / LIBERTY).is_dir():
        raise bench.SetupError(f"PDK_ROOT={root or ''} holds no {LIBERTY}: export PDK_ROOT as the folder "
                               "that holds sky130A")
    for tool in ("yosys", "openroad", "make"):
        if not shutil.which(tool):
            raise bench.SetupError(f"{tool} is not on PATH: install it or add its folder to PATH")
    if not SIGNOFF_SDC.is_file():
        raise bench.SetupError(f"{SIGNOFF_SDC} is missing, and the SDC sources it: install the sign-off command")
    return pathlib.Path(flow_home)


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{where}: {text!r} is not a finite number")
    return value


def parse_slack(text, corners):
    """Worst setup and hold slack of each corner from the slack reports, as {corner: {check: ns}}."""
    worst = {}
    corner = None
    for line_number, line in enumerate(text.splitlines(), 1):
        where = f"slack report line {line_number}"
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "corner" and len(fields) == 2:
            if corner is not None:
                raise FlowError(f"{where}: corner {fields[1]} starts inside corner {corner}")
            corner = fields[1]
            if corner in worst:
                raise FlowError(f"{where}: corner {corner} is reported twice")
            worst[corner] = {}
        elif fields[0] == "end" and len(fields) == 2:
            if fields[1] != corner:
                raise FlowError(f"{where}: end of {fields[1]} inside corner {corner}")
            corner = None
        elif fields[0] in CHECKS and len(fields) == 4:
            if corner is None:
                raise FlowError(f"{where}: {fields[0]} slack outside a corner")
            value = number(fields[1], where)
            previous = worst[corner].get(fields[0])
            worst[corner][fields[0]] = value if previous is None else min(previous, value)
        else:
            raise FlowError(f"{where}: unexpected line {line.strip()!r}")
    if corner is not None:
        raise FlowError(f"the slack report of corner {corner} has no end")
    for name in corners:
        if name not in worst:
            raise FlowError(f"the slack report has no corner {name}")
        for check in CHECKS:
            if check not in worst[name]:
                raise FlowError(f"the slack report has no {check} slack at corner {name}")
    return {name: worst[name] for name in corners}


def parse_violations(text):
    """Routing violations after the detailed router's last iteration."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError("the detailed route log gives no count of violations")
    return int(counts[-1])


def parse_design(text):
    """Cells without fill and tap, all cells, cell area and utilisation from the final report's log."""
    areas = AREA.findall(text)
    cells = dict(CELLS.findall(text))
    if not areas or set(cells) != {"Fill cell", "Tap cell", "Total"}:
        raise FlowError("the final report's log gives no design area or cell count")
    total = int(cells["Total"])
    logic = total - int(cells["Fill cell"]) - int(cells["Tap cell"])
    area, utilisation = areas[-1]
    return dict(cells=logic, all_cells=total, area_um2=float(area), utilisation_pct=float(utilisation))


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    path = (pathlib.Path(base) if base else ROOT / "build") / "flow"
    if path.exists():
        shutil.rmtree(path)
    (path / "rtl").mkdir(parents=True)
    return path


def copy_design(folder):
    for name in DESIGN_FILES:
        shutil.copy(FLOW / name, folder / name)
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "rtl").glob("*.svh"))
    if not sources:
        raise FlowError(f"{ROOT / 'rtl'} holds no SystemVerilog")
    for source in sources:
        shutil.copy(source, folder / "rtl" / source.name)


def make_command(flow_home, folder, *targets):
    return ["make", "-C", str(flow_home), f"DESIGN_CONFIG={folder / 'config.mk'}", f"WORK_HOME={folder}",
            *targets]


def flow_variables(flow_home, folder, environment, names):
    """Values of the flow's own make variables for this design."""
    result = subprocess.run(make_command(flow_home, folder, "-s", *[f"print-{name}" for name in names]),
                            env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"the flow's make variables could not be read: {result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, separator, value = line.partition(": ")
        if separator and name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return values


def run_stage(flow_home, folder, environment, stage, target):
    print(f"flow: {stage}", flush=True)
    log = folder / f"make_{stage}.log"
    with open(log, "w") as handle:
        result = subprocess.run(make_command(flow_home, folder, target), env=environment, stdin=subprocess.DEVNULL,
                                stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "\n".join(log.read_text(errors="replace").splitlines()[-15:]) if log.is_file() else ""
        raise FlowError(f"{stage} stopped with exit code {result.returncode} ({log}):\n{tail}")


def corner_slack(folder, environment, corner, liberty, results):
    """Run OpenSTA on the routed design at one corner; the text of its slack report."""
    print(f"flow: slack at {corner}", flush=True)
    report = folder / f"slack_{corner}.rpt"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"{results / name} is missing")
    environment = dict(environment, FLOW_CORNER=corner, FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(folder / "lacus_ctrl.sdc"),
                       FLOW_REPORT=str(report), FLOW_PATHS=str(folder / f"paths_{corner}.rpt"))
    log = folder / f"slack_{corner}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-threads", "1", "-exit", str(SLACK_SCRIPT)],
                                env=environment, stdin=subprocess.DEVNULL, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at {corner} stopped with exit code {result.returncode} ({log})")
    if not report.is_file():
        raise FlowError(f"OpenSTA at {corner} wrote no slack report ({log})")
    return report.read_text()


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def main():
    argparse.ArgumentParser(description="lacus_ctrl through the stock OpenROAD flow on sky130hd: "
                                        "routed slack at the slow and fast corners and routing violations").parse_args()
    flow_home = check_setup()
    folder = work_folder()
    copy_design(folder)
    start = time.time()

    # Keep Yosys's abc off long temporary paths, where it hangs
    with tempfile.TemporaryDirectory(prefix="lf", dir="/tmp") as temporary:
        environment = dict(os.environ, TMPDIR=temporary)
        names = ["CORNERS", "RESULTS_DIR", "LOG_DIR"]
        variables = flow_variables(flow_home, folder, environment, names)
        corners = variables["CORNERS"].split()
        if sorted(corners) != sorted(CORNERS):
            raise FlowError(f"the flow's corners are {variables['CORNERS']}, not {' and '.join(CORNERS)}")
        variables.update(flow_variables(flow_home, folder, environment,
                                        [f"{corner.upper()}_LIB_FILES" for corner in corners]))
        results = pathlib.Path(variables["RESULTS_DIR"])
        logs = pathlib.Path(variables["LOG_DIR"])

        # Run the flow through routing and its final report
        print(f"flow: lacus_ctrl in {folder}", flush=True)
        for stage in STAGES:
            run_stage(flow_home, folder, environment, stage, stage)
        run_stage(flow_home, folder, environment, "report", str(logs / "6_report.log"))

        # Time the routed design one corner at a time
        text = "".join(corner_slack(folder, environment, corner, variables[f"{corner.upper()}_LIB_FILES"], results)
                       for corner in corners)

    slack = parse_slack(text, corners)
    violations = parse_violations(read_text(logs / "5_2_route.log"))
    design = parse_design(read_text(logs / "6_report.log"))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    print(f"flow: {design['cells']} cells ({design['all_cells']} with fill and taps), "
          f"{design['area_um2']:.0f} um2 at {design['utilisation_pct']:.0f}% utilisation, "
          f"{(time.time() - start) / 60:.1f} wall minutes", flush=True)

    figures = {}
    for corner in corners:
        for check in CHECKS:
            figures[f"{check}_slack_{corner}_ns"] = slack[corner][check]
    figures["route_violations"] = violations
    figures["cpu_minutes"] = cpu_minutes
    bench.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(bench.exit_code(main, "flow", (FlowError,)))
