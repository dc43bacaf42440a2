"""Cell netlists for plain ngspice runs."""
import os
import pathlib
import re

from lacus import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"
EXTRACTED = ROOT / "build" / "merged"
DRAWN = {"vco_core"}
KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

LEAF_CELLS = [
    "vco_core", "coil", "cml_div2", "cml2cmos", "clock_gate", "tspc_div2", "pfd",
    "opamp", "cp", "lf", "viwin", "bias", "outbuf",
]

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INLINE_COMMENT = re.compile(r"\s[$;].*$")
INSTANCE = re.compile(r"^\s*x\S*\s+(.*)$", re.IGNORECASE | re.MULTILINE)


class MissingExtraction(corners.SetupError, FileNotFoundError):
    pass


def kit_library():
    return corners.pdk_root() / KIT_CELLS


def kit_subckts(names):
    """Return the kit standard cells among names, as SPICE text."""
    wanted = {name for name in names if name.startswith("sky130_fd_sc_hd__")}
    if not wanted:
        return ""
    text = kit_library().read_text()
    blocks = []
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.MULTILINE | re.DOTALL):
        if match.group(1) in wanted:
            blocks.append(match.group(0))
            wanted.discard(match.group(1))
    if wanted:
        raise RuntimeError(f"kit cells not found: {sorted(wanted)}")
    return "\n".join(blocks) + "\n"


def strip_comment(line):
    """A line without its inline ngspice comment."""
    return INLINE_COMMENT.sub("", line)


def referenced(text):
    """Subcircuit names instantiated in text."""
    names = set()
    for match in INSTANCE.finditer(text):
        fields = [field for field in strip_comment(match.group(1)).split() if "=" not in field]
        if fields:
            names.add(fields[-1])
    return names


def cell_path(name):
    """Netlist of a leaf: the extracted one, fingers merged, for a drawn block, unless another folder stands in for cells/."""
    if name in DRAWN and CELLS == ROOT / "cells":
        path = EXTRACTED / f"{name}.spice"
        if not path.exists():
            shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
            raise MissingExtraction(f"the drawn {name} has no extraction at {shown}: run make extract")
        return path
    return CELLS / f"{name}.spice"


def cells_text(names):
    """Leaf cells by name, with the kit standard cells they use."""
    parts = []
    for name in names:
        path = cell_path(name)
        if not path.exists():
            raise FileNotFoundError(f"cell {name} has no netlist at {path}")
        parts.append(path.read_text())
    text = "\n".join(parts)
    return text + kit_subckts(referenced(text))


def bench_netlist(names, run_dir):
    """Path of the leaf netlist: the one signoff gives, or one written here."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return pathlib.Path(given)
    path = pathlib.Path(run_dir) / "cells.spice"
    path.write_text(cells_text(names))
    return path


def parent(name):
    path = CELLS / f"{name}.spice"
    if not path.exists():
        raise FileNotFoundError(f"parent {name} has no netlist at {path}")
    return path
