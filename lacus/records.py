"""Run metadata beside a bench's records"""
import argparse
import datetime
import json
import os
import pathlib
import re
import shlex
import subprocess
import sys
import zipfile

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
UNKNOWN = "unknown"
EXTRACTED = ROOT / "build" / "merged" / "vco_core.spice"
SCHEMATIC = ROOT / "cells" / "vco_core.spice"
CORE = "vco_core"
CORE_NAMES = {
    "extracted": "extracted oscillator core",
    "schematic": "schematic oscillator core",
    "none": "behavioural oscillator",
}
SIGNOFF = ROOT / "build" / "signoff" / "lacus"
FIELDS = ("record", "revision", "date", "command", "run", "corner", "core", "core_netlist", "deck")


class RecordError(ValueError):
    pass


def revision(root=ROOT):
    """git describe --always --dirty of the checkout, or 'unknown' outside git."""
    try:
        result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=root, capture_output=True,
                                text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return UNKNOWN
    words = result.stdout.split()
    return words[0] if result.returncode == 0 and len(words) == 1 else UNKNOWN


def run_revision(started, ended):
    """Revision of a run from the tree's states at its start and end; a change during the run makes it dirty."""
    if UNKNOWN in (started, ended):
        return UNKNOWN
    if started != ended and not started.endswith("-dirty"):
        return started + "-dirty"
    return started


def ancestors(pid=None):
    """Command lines of this process's parents, nearest first; empty where /proc is not there."""
    lines, pid = [], pid or os.getppid()
    while pid > 1:
        try:
            words = pathlib.Path(f"/proc/{pid}/cmdline").read_bytes().decode(errors="replace").split("\0")
            stat = pathlib.Path(f"/proc/{pid}/stat").read_text()
        except OSError:
            break
        lines.append([word for word in words if word])
        pid = int(stat.rsplit(")", 1)[1].split()[1])
    return lines


def launcher(words):
    """The part of a command line from signoff or make on, or None.

    The signoff command runs as python3 -c CODE HOME ARGUMENTS, so its arguments follow the
    code that imports signoff.cli and its home folder.
    """
    if words and pathlib.Path(words[0]).name in ("make", "gmake"):
        return ["make", *words[1:]]
    for index, word in enumerate(words):
        if "signoff.cli" in word and index + 1 < len(words):
            return ["signoff", *words[index + 2:]]
        if pathlib.Path(word).name == "signoff":
            return ["signoff", *words[index + 1:]]
    return None


def command(argv=None, parents=None):
    """The command that started the run: the nearest signoff or make above it, else the bench's own."""
    for words in ancestors() if parents is None else parents:
        found = launcher(words)
        if found:
            return shlex.join(found)
    argv = sys.argv if argv is None else argv
    script = pathlib.Path(argv[0]).resolve() if argv and argv[0] else None
    if script and script.is_relative_to(ROOT):
        argv = [str(script.relative_to(ROOT)), *argv[1:]]
    return shlex.join(["python3", *argv])


def run_name(line):
    """Short name of a command for a plot's title: 'signoff run', 'make loop' or the bench script."""
    words = shlex.split(line)
    if words[:1] == ["signoff"]:
        return " ".join(words[:2])
    if words[:1] in (["make"], ["gmake"]):
        values = {index + 1 for index, word in enumerate(words) if word in ("-C", "-f", "-j", "-l", "-o", "-W", "-I")}
        goals = [word for index, word in enumerate(words[1:], 1)
                 if index not in values and not word.startswith("-") and "=" not in word]
        return " ".join(["make", *goals[:2]])
    words = words[1:] if words and pathlib.Path(words[0]).name.startswith("python") else words
    return " ".join([*words[:1], *[word for word in words[1:2] if not word.startswith("-")]])


# Take the revision when a bench imports this module at its start, because other work can
# change the tree during a long run.
STARTED = revision()
DATE = datetime.datetime.now(datetime.timezone.utc).date().isoformat()


def statements(text):
    """Lines of a netlist, comments dropped, continuations joined and blanks collapsed."""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [" ".join(line.split()) for line in lines]


def subcircuit(text, name=CORE):
    """Body of one subcircuit as statements, with its .subckt line, or None."""
    body = None
    for line in statements(text):
        line = line.lower()
        fields = line.split()
        if body is None:
            if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
                body = [line]
        elif fields[0] == ".ends":
            return "\n".join(body)
        else:
            body.append(line)
    return None


def instance_of(line):
    """Subcircuit that an X line instantiates."""
    fields = line.split()
    if "params:" in fields:
        fields = fields[:fields.index("params:")]
    fields = [field for field in fields[1:] if "=" not in field]
    return fields[-1] if fields else None


def netlist_of(deck):
    """({subcircuit: (body, file)}, top-level instances) of a deck and what it includes, read as ngspice reads it.

    Includes are followed where they stand and the first definition of a subcircuit is kept, as
    ngspice does; the kit's own files are skipped.
    """
    kit = os.environ.get("PDK_ROOT")
    kit = pathlib.Path(kit).resolve() if kit else None
    definitions, top, seen = {}, [], set()
    open_body = []

    def follow(path):
        path = path.resolve()
        if path in seen or (kit and kit in path.parents):
            return
        if not path.is_file():
            raise RecordError(f"{path} is included by the run but does not exist")
        seen.add(path)
        for line in statements(path.read_text(errors="replace")):
            fields = line.lower().split()
            if fields[0] in (".include", ".inc") and len(fields) > 1:
                name = pathlib.Path(line.split(None, 1)[1].strip("\"'"))
                follow(name if name.is_absolute() else path.parent / name)
            elif fields[0] == ".subckt" and len(fields) > 1:
                open_body.append((fields[1], [line.lower()], path))
            elif fields[0] == ".ends" and open_body:
                name, body, source = open_body.pop()
                if not open_body:
                    definitions.setdefault(name, ("\n".join(body), str(source)))
            elif open_body:
                open_body[-1][1].append(line.lower())
            elif fields[0].startswith("x"):
                top.append(instance_of(line.lower()))

    follow(pathlib.Path(deck))
    return definitions, top


def core_netlist(deck):
    """('extracted', 'schematic', 'none' or 'other', the file holding it): the oscillator core that a deck runs."""
    definitions, top = netlist_of(deck)
    used, pending = set(), [name for name in top if name]
    while pending:
        name = pending.pop()
        if name in used or name not in definitions:
            continue
        used.add(name)
        pending += [instance_of(line) for line in definitions[name][0].splitlines() if line.startswith("x")]
    if CORE not in used:
        return "none", ""
    body, source = definitions[CORE]
    for kind, reference in (("extracted", EXTRACTED), ("schematic", SCHEMATIC)):
        if reference.is_file() and subcircuit(reference.read_text()) == body:
            return kind, source
    return "other", source


def sidecar(record):
    record = pathlib.Path(record)
    return record.with_name(record.name.split(".")[0] + ".run.json")


def write(record, corner, deck, **extra):
    """Write the metadata of the run that wrote record, beside it.

    A deck whose oscillator core cannot be read still gets its metadata, with the core unknown,
    so that the bench keeps its figures; the plot scripts refuse such a record.
    """
    try:
        core, source = core_netlist(deck)
    except (RecordError, OSError) as error:
        core, source = UNKNOWN, str(error)
    line = command()
    values = {"record": pathlib.Path(record).name, "revision": run_revision(STARTED, revision()), "date": DATE,
              "command": line, "run": run_name(line), "corner": corner, "extracted": core == "extracted",
              "core": core, "core_netlist": source, "deck": str(deck)}
    values.update(extra)
    path = sidecar(record)
    path.write_text(json.dumps(values, indent=1) + "\n")
    print(f"run metadata in {path.name}: {title(values)}", flush=True)
    return path


def read(record):
    """Metadata of the run that wrote record; a missing or garbled file fails."""
    record = pathlib.Path(record)
    if not record.is_file():
        raise RecordError(f"no record at {record}")
    path = sidecar(record)
    if not path.is_file():
        raise RecordError(f"no run metadata at {path}, so the run that wrote {record.name} is unknown")
    try:
        values = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path} is not readable JSON ({error})") from error
    if not isinstance(values, dict):
        raise RecordError(f"{path} holds no table of run metadata")
    missing = [field for field in FIELDS if not isinstance(values.get(field), str)]
    missing += [] if isinstance(values.get("extracted"), bool) else ["extracted"]
    if missing:
        raise RecordError(f"{path} lacks {', '.join(missing)}")
    if values["extracted"] != (values["core"] == "extracted"):
        raise RecordError(f"{path} calls its {values['core']} core extracted: {values['extracted']}")
    if values["record"] != record.name:
        raise RecordError(f"{path} describes {values['record']}, not {record.name}")
    if values["core"] == UNKNOWN:
        raise RecordError(f"the run that wrote {record} did not tell which oscillator core it simulated "
                          f"({values['core_netlist']})")
    return values


def arrays(record, names, optional=()):
    """{name: array} of a numpy record, and those of optional that it holds; a missing, unreadable or
    incomplete record fails."""
    record = pathlib.Path(record)
    if not record.is_file():
        raise RecordError(f"no record at {record}")
    try:
        with numpy.load(record, allow_pickle=False) as data:
            missing = [name for name in names if name not in data.files]
            if missing:
                raise RecordError(f"{record} lacks {', '.join(missing)}")
            return {name: data[name] for name in (*names, *optional) if name in data.files}
    except RecordError:
        raise
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        reason = " ".join(str(error).split())
        raise RecordError(f"{record} is not a readable record ({reason})") from None


def series(values, name, record, least=2):
    """A finite 1-D float array of at least least values from a record."""
    try:
        values = numpy.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise RecordError(f"{name} of {record} is not numeric") from None
    if values.ndim != 1 or values.size < least or not numpy.all(numpy.isfinite(values)):
        raise RecordError(f"{name} of {record} is not {least} or more finite values in a row")
    return values


def revision_name(values):
    """'revision 22a7417', 'working tree of 2026-12-24 on 22a7417' or 'revision unknown'."""
    revision = values["revision"]
    if revision.endswith("-dirty"):
        return f"working tree of {values['date']} on {revision.removesuffix('-dirty')}"
    return f"revision {revision}"


def core_name(values):
    if values["core"] == UNKNOWN:
        return "oscillator core unknown"
    if values["core"] in CORE_NAMES:
        return CORE_NAMES[values["core"]]
    return f"oscillator core from {pathlib.Path(values['core_netlist']).name}"


def title(values):
    """'tt, extracted oscillator core, signoff run, revision 22a7417' for a plot's title."""
    corner = values.get("conditions") or values["corner"]
    return f"{corner}, {core_name(values)}, {values['run']}, {revision_name(values)}"


BENCH_FOLDERS = {"whole": "loop/whole_{corner}", "loop": "loop/hybrid_{corner}", "vco": "vco/{corner}",
                 "jitter": "jitter/{corner}"}


def signoff_folder(root, bench, corner):
    """Run folder of a bench at a corner under a sign-off folder (build/signoff/lacus or a sim's)."""
    if bench not in BENCH_FOLDERS:
        raise RecordError(f"no records are kept for bench {bench}")
    return pathlib.Path(root) / "spec" / bench / corner / BENCH_FOLDERS[bench].format(corner=corner)


def signoff_record(root, bench, corner, name):
    """Path of a record that a bench leaves under a sign-off folder; a missing one names the run to do."""
    path = signoff_folder(root, bench, corner) / name
    if not path.is_file():
        root = pathlib.Path(root).resolve()
        root = root.relative_to(ROOT) if root.is_relative_to(ROOT) else root
        raise RecordError(f"no {name} of the {bench} bench at {corner} in {root}: run signoff run signoff/lacus.toml "
                          f"first, or signoff sim signoff/lacus.toml {bench} --corner {corner} --out DIR and give "
                          f"--signoff DIR")
    return path


def plot_parser(description, record, corner="tt", benches=()):
    """Command line of a plot script: corner, bench, the sign-off or run folder, and the output."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=corner)
    if benches:
        parser.add_argument("--bench", choices=benches, default=benches[0])
    parser.add_argument("--signoff", type=pathlib.Path, default=SIGNOFF,
                        help="sign-off folder whose bench records are read (default: the sign-off run's)")
    parser.add_argument("--run", type=pathlib.Path, help=f"folder holding {record}, in place of the sign-off's")
    parser.add_argument("--output", type=pathlib.Path)
    return parser


def plot_record(args, bench, record):
    """Path of the record that a plot reads, from --run or from the sign-off folder."""
    if args.run:
        return args.run / record
    return signoff_record(args.signoff, bench, args.corner, record)


def save_plot(figure, output, rect=None, hspace=None):
    """Lay out, write and close a figure."""
    from matplotlib import pyplot

    figure.tight_layout(rect=rect)
    if hspace is not None:
        figure.subplots_adjust(hspace=hspace)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    pyplot.close(figure)
