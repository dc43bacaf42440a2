"""ngspice runs in their own folders."""
import os
import pathlib
import re
import shutil
import subprocess
import time

from lacus import corners

# Every operating point starts from gmin stepping, because the first direct Newton step can throw
# the bias cell's xhigh_po string far off the rails, where the kit's resistor expression overflows.
# The figures' digits and the reference vector's printing follow the start-up file that signoff
# gives its runs, so a bench prints the same numbers inside and outside signoff.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\nset numdgt=10\noption noopiter\n"
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FATAL_START = ("error", "fatal")
FATAL_ANYWHERE = ("singular matrix", "timestep too small", "simulation(s) aborted", "simulation aborted")
FATAL = FATAL_START + FATAL_ANYWHERE


TOOLS = {
    "ngspice": "install ngspice 45 or add its folder to PATH",
    "iverilog": "install Icarus Verilog or add its folder to PATH",
}


class SimulationError(RuntimeError):
    pass


def require(tool):
    """Path of a tool on PATH; a missing one is a setup error that says what to do."""
    path = shutil.which(tool)
    if not path:
        raise corners.SetupError(f"{tool} is not on PATH: {TOOLS.get(tool, 'add its folder to PATH')}")
    return path


def run_folder(name):
    """A fresh folder for one run, under $SIGNOFF_DIR or build/runs."""
    base = os.environ.get("SIGNOFF_DIR")
    base = pathlib.Path(base) if base else corners.ROOT / "build" / "runs"
    path = base / name
    path.mkdir(parents=True, exist_ok=True)
    (path / ".spiceinit").write_text(SPICEINIT)
    return path


def header(run_dir, corner, **overrides):
    """Path of the corner header: the one signoff gives, or one written here."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given and not overrides:
        return pathlib.Path(given)
    path = pathlib.Path(run_dir) / f"header_{corner}.spice"
    path.write_text(corners.header_text(corner, **overrides))
    return path


def fatal(line):
    """True for an ngspice log line that voids the run."""
    lowered = line.strip().lower()
    if lowered.startswith("warning"):
        return False
    if lowered.startswith(FATAL_START):
        return True
    return any(phrase in lowered for phrase in FATAL_ANYWHERE)


def run(deck_text, run_dir, name="deck", timeout=None):
    """Run one deck in batch mode and return its log; fail on any ngspice error."""
    run_dir = pathlib.Path(run_dir)
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    start = time.process_time()
    began = time.time()
    require("ngspice")
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True, timeout=timeout
    )
    log = result.stdout + result.stderr
    (run_dir / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {deck}")
    for line in log.splitlines():
        if fatal(line):
            raise SimulationError(f"{deck}: {line.strip()}")
    seconds = time.time() - began
    return log, seconds


def cpu_minutes():
    """CPU time of this process and its finished children, in minutes."""
    times = os.times()
    return (times.user + times.system + times.children_user + times.children_system) / 60


def figures(log):
    """Every 'name = number' line of a log."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def read_table(path):
    """Columns of an ngspice wrdata file, as lists of floats (x, y pairs flattened)."""
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        rows.append([float(value) for value in fields])
    if not rows:
        raise SimulationError(f"{path} holds no data")
    return rows
