"""Corner headers for plain ngspice runs."""
import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lacus.limits.toml"

RES_PARAMETERS = {"high": "high", "low": "low", None: "nom"}

# skewed process corners, run by hand outside the sign-off at nominal supply and temperature
SKEWED = {
    name: {"name": name, "process": name, "vdd": 1.8, "temp": 27, "params": {"vosc": 0.9}}
    for name in ("sf", "fs")
}
RESCAP_NAMES = {"high": "high", "low": "low", None: "typical"}
KIT = "sky130A"
MODELS = pathlib.Path(KIT) / "libs.tech" / "combined"


class SetupError(RuntimeError):
    """A bad input or a missing tool or file, told in one line that says what to do."""


class UnknownCorner(SetupError, KeyError):
    def __str__(self):
        return self.args[0]


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def known():
    """Sign-off corners and the skewed process corners."""
    return {**corners(), **SKEWED}


def corner(name):
    table = known()
    if name not in table:
        raise UnknownCorner(f"unknown corner {name!r}: use one of {', '.join(sorted(table))}")
    return table[name]


def pdk_root():
    """The folder that holds the kit, from PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError(f"PDK_ROOT is not set: export PDK_ROOT as the folder that holds {KIT}")
    path = pathlib.Path(root)
    if not (path / MODELS).is_dir():
        raise SetupError(f"PDK_ROOT={root} holds no {KIT} kit ({MODELS} is missing): "
                         f"export PDK_ROOT as the folder that holds {KIT}")
    return path


def pdk_path():
    return pdk_root() / MODELS


def header_text(name, temp=None, vdd=None, vosc=None, mismatch=False, passives=None):
    entry = corner(name)
    models = pdk_path()
    process = entry["process"]
    res = entry.get("res") if passives is None else passives
    cap = entry.get("cap") if passives is None else passives
    if res not in RES_PARAMETERS or cap not in RES_PARAMETERS:
        raise KeyError(f"passives must be high, low or None, not {passives!r}")
    temp = entry["temp"] if temp is None else temp
    vdd = entry["vdd"] if vdd is None else vdd
    vosc = entry["params"]["vosc"] if vosc is None else vosc
    switch = 1 if mismatch else 0
    rescap = f"res_{RESCAP_NAMES[res]}__cap_{RESCAP_NAMES[cap]}"
    lines = [
        f"* {name}",
        f".param MC_MM_SWITCH={switch}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_{RES_PARAMETERS[res]}.spice",
        f".include {models}/continuous/parameters_cap_{RES_PARAMETERS[cap]}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {models}/continuous/models_{part}.spice")
    lines += [
        f".include {models}/corners/{process}.spice",
        f".include {models}/corners/{process}/specialized_cells.spice",
        f".include {models}/rescap/{rescap}.spice",
        f".include {models}/rescap/{rescap}__lin.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".param vosc={vosc}",
    ]
    return "\n".join(lines) + "\n"
