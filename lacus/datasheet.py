"""Datasheet generator"""
import argparse
import csv
import datetime
import json
import pathlib
import re
import sys
import tomllib

from lacus import records

ROOT = pathlib.Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "build" / "signoff" / "lacus"
OUTPUT = ROOT / "doc" / "datasheet.md"
TABLE_COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status")
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
NETLISTS = ("configured", "schematic", "extracted")
DIRECTIONS = ("in", "out", "inout", "supply", "ground")
PENDING_PREFIX = "lacus:spec:"

# What each bench simulates, read from the bench: (source, what it runs on).
# A BENCH.FIGURE entry overrides its bench for that figure alone.
SOURCES = {
    "vco": ("extracted layout", "oscillator core as extracted, with its filter, monitor, divider, buffer and bias "
                                "loads on schematic"),
    "fit": ("model", "oscillator equations against ngspice on a pair and coil swept around the built sizes"),
    "model": ("model", "z-domain and large-signal loop model on block parameters measured with the extracted core "
                       "at the corner"),
    "drift": ("model", "loop model on block parameters measured with the extracted core at -40, 27 and 125 C"),
    "jitter": ("extracted layout, estimate", "estimate from .noise and the impulse sensitivity function on the "
                                             "extracted core"),
    "spur": ("schematic", "pfd, both pumps, bias and filter in lock, with Kp and Ki measured on the extracted core"),
    "pump": ("schematic", "pfd, both pumps, bias and filter"),
    "whole": ("extracted layout", "whole transistor top level with the extracted core"),
    "whole.model_error_pct": ("model", "loop model against the whole transistor loop with the extracted core"),
    "loop": ("schematic", "settling run: pfd, pumps, filter and bias on schematic and lacus_ctrl in Icarus, with "
                          "the oscillator and divider behavioural and fitted to the extracted core"),
    "loop.ten_cycle_ratio": ("extracted layout", "ten reference cycles of the whole transistor top level with the "
                                                 "extracted core"),
    "loop.ten_cycle_sign": ("extracted layout", "ten reference cycles of the whole transistor top level with the "
                                                "extracted core"),
    "loop.model_vs_hybrid_pct": ("model", "loop model against the settling run"),
    "logic": ("RTL", "lacus_ctrl in Icarus, closed around the loop model"),
    "flow": ("routed netlist", "lacus_ctrl after the OpenROAD flow"),
    "bias": ("schematic", "bias cell and filter"),
    "bias_startup": ("schematic", "bias, filter, pump and op-amp"),
    "lf": ("schematic", "loop filter"),
    "clock_gate": ("schematic", "clock gate and TSPC stage"),
}

# Section of each bench in the characteristics, in the order of the rows
TITLES = {
    "vco": "Oscillator",
    "fit": "Oscillator equations",
    "model": "Loop after trim",
    "drift": "Loop over temperature",
    "jitter": "Jitter",
    "spur": "Reference spur",
    "pump": "Static phase error",
    "whole": "Whole loop on transistors",
    "loop": "Settling run and ten cycles on transistors",
    "logic": "Calibration logic",
    "flow": "Routed logic",
}

# Plot captions; every PNG in doc/plots needs one
CAPTIONS = {
    "tuning_tt.png": "Tuning curves of every band at tt, against vi with vp at vcm and against vp with vi at vcm. "
                     "The shaded span is the vi monitor's window.",
    "lock_tt.png": "Lock of the whole transistor loop with the extracted core at tt after a phase step, with the "
                   "bench's lock rule and the means of vp and vi.",
    "lock_hybrid_tt.png": "Lock of the settling run with lacus_ctrl at tt after a phase step, with the logic's lock "
                          "flag and the means of vp and vi.",
    "model_step_tt.png": "Phase-step response of the loop model against the whole transistor loop at tt, and their "
                         "difference as a share of the step.",
    "vco_core_layout.png": "Layout of the oscillator core (vco_core), with its parts labelled.",
    "phase_noise_ss.png": "Output phase noise at ss by source and in total from 10 kHz to 62.5 MHz, an estimate from "
                          ".noise, the oscillator's impulse sensitivity and the loop model's transfers.",
}

DESCRIPTION = """\
LACUS is a 4.0 GHz LC clock generator on SKY130 for the forwarded clock of a die-to-die link. It
multiplies a 125 MHz reference by 32 (integer-N) in a charge-pump PLL with two control paths. The
proportional path has its own pump, a resistor to a quiet common-mode node vcm and its own varactor.
The integral path has its own pump, a small capacitor to vcm and its own varactor, so no large
loop-filter capacitor is needed. The oscillator is a tail-less nfet cross-coupled pair on a
centre-tapped coil, fed from its own 0.90 V rail (vosc) through a small resistor, with a 3-bit
capacitor bank that gives eight bands. The output is a differential CML clock for 200 fF a side.

After reset the IP calibrates itself. Its logic, lacus_ctrl, finds the band by counting divided edges,
measures the loop gain by forcing the proportional pump up and down, sets the trim of both pumps and
closes the loop. It reports lock and calibration failure in its STATUS register, and it recalibrates
when lock is lost or vi leaves the window of the vi monitor.

Only the oscillator core is drawn, and every figure below that simulates it reads it as extracted from
its layout. The other blocks are simulated from their transistor schematics with estimated wire loads,
and the logic as RTL."""


# Meaning of each verdict, as the sign-off's help gives it
VERDICTS = {
    "SIGNOFF PASS": "every check passed or had nothing to judge",
    "SIGNOFF OPEN": "everything that failed stands in the pending list, which is not a sign-off",
    "SIGNOFF PARTIAL": "some checks were left out",
    "SIGNOFF FAIL": "a check failed that is not in the pending list",
}


# Drive of the inputs that the figures assume, printed under the operating conditions
DRIVE = ("Drive ref as the loop bench does, from a 100 ps ramp through 50 ohm into 5 fF; with a sharper edge, "
         "such as a clkbuf_4's, the static phase error fails 40 ps at tt and ss.")

# What a bench's figures hold for, printed under its section's table
SCOPE = {
    "pump": "These figures are read with ref and div through identical inverter chains; at the top level div "
            "leaves the TSPC stage with slower edges, which adds to the static phase error, so the top level's "
            "figure is larger.",
    "spur": "The spur is read with ref and div through the pump bench's identical inverter chains, not with the "
            "top level's div from the TSPC stage, whose slower edges add to the static phase error.",
}


class DatasheetError(ValueError):
    pass


def cells(line):
    """Cells of one markdown table line, or None for a line that is not one."""
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")) or len(line) < 2:
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """{about text: {column: text}} of the sign-off's spec/table.md; a missing or garbled table fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off table at {path}: run signoff first, or give --signoff DIR")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), start=1) if line.strip()]
    if len(lines) < 2 or tuple(cells(lines[0][1]) or ()) != TABLE_COLUMNS:
        raise DatasheetError(f"{path} does not begin with the header | {' | '.join(TABLE_COLUMNS)} |")
    number, rule = lines[1]
    if not re.fullmatch(r"\|(\s*:?-+:?\s*\|)+", rule.strip()) or len(cells(rule)) != len(TABLE_COLUMNS):
        raise DatasheetError(f"{path} line {number} is not the table's rule")
    rows = {}
    for number, line in lines[2:]:
        found = cells(line)
        if found is None or len(found) != len(TABLE_COLUMNS) or not found[0]:
            raise DatasheetError(f"{path} line {number} is not a row of {len(TABLE_COLUMNS)} cells")
        if found[0] in rows:
            raise DatasheetError(f"{path} line {number} repeats the row '{found[0]}'")
        rows[found[0]] = dict(zip(TABLE_COLUMNS, found))
    return rows


def read_values(path, corners):
    """{row: {corner: [(sample, figure text)]}} of the sign-off's spec/values.csv, sample None without mismatch."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no sign-off values at {path}: run signoff first, or give --signoff DIR")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if tuple(header or ()) != VALUE_COLUMNS:
            raise DatasheetError(f"{path} has columns {header}, expected {list(VALUE_COLUMNS)}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise DatasheetError(f"{path} line {number} has {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
            row, where, text, _, netlist = (field.strip() for field in fields)
            corner, sample = place(where, corners)
            if not row or corner is None:
                raise DatasheetError(f"{path} line {number} names no row at a known corner ({row!r} at {where!r})")
            if netlist not in NETLISTS:
                raise DatasheetError(f"{path} line {number} has the netlist {netlist!r}, expected one of {NETLISTS}")
            if text:
                try:
                    float(text)
                except ValueError:
                    raise DatasheetError(f"{path} line {number} has the figure {text!r}, which is not a number") \
                        from None
            values.setdefault(row, {}).setdefault(corner, []).append((sample, text))
    return values


def place(where, corners):
    """(corner, sample) of a values.csv place such as tt or "tt sample 3"; (None, None) when it is neither."""
    match = re.fullmatch(r"(\w+?)(?: sample (\d+))?", where)
    if not match or match.group(1) not in corners:
        return None, None
    return match.group(1), int(match.group(2)) if match.group(2) else None


def read_limits(path):
    """Corners and [[spec]] rows of the limits file."""
    path = pathlib.Path(path)
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the limits file {path}: {error}") from None
    corners = [corner["name"] for corner in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise DatasheetError(f"{path} holds no [[corner]] or no [[spec]] rows")
    for row in rows:
        if "name" not in row or "figure" not in row or "." not in row["figure"]:
            raise DatasheetError(f"{path} has a [[spec]] row without a name or a BENCH.NAME figure: {row}")
    return limits["corner"], rows


def read_pending(path):
    """(key, reason) of each line of signoff/pending."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no pending list at {path}")
    items = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path} line {number} has a key but no reason")
        items.append((parts[0], parts[1].strip()))
    return items


def read_report(path):
    """The run's report.json as a dict, or None where the run left none."""
    path = pathlib.Path(path)
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path} is not a JSON object")
    return report


def git_revision(folder):
    """Revision of the checkout that holds folder, or None outside git."""
    found = records.revision(folder)
    return None if found == records.UNKNOWN else found


def source_of(figure):
    """(source, what it runs on) of a BENCH.NAME figure; a bench missing from SOURCES fails."""
    bench = figure.split(".", 1)[0]
    if figure in SOURCES:
        return SOURCES[figure]
    if bench in SOURCES:
        return SOURCES[bench]
    raise DatasheetError(f"the bench {bench!r} of {figure} has no source in lacus.datasheet.SOURCES")


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def number(value):
    return f"{value:g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        text = f"at least {number(low)}, at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    elif high is not None:
        text = f"at most {number(high)}"
    else:
        raise DatasheetError(f"the row {row['name']} has neither min nor max")
    return text + unit


def subckt_ports(path, name):
    """Ports of .subckt NAME in a SPICE file, continuation lines joined."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no netlist at {path}")
    joined = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", joined, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path} holds no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


def port_rows(name, ports, described, source):
    """(names, direction, function) rows of one cell, in the order of its .subckt line."""
    entry = described.get(name)
    if not isinstance(entry, dict) or not entry.get("about") or not entry.get("port"):
        raise DatasheetError(f"{source} has no about text or no ports for {name}")
    rows, seen = [], []
    for group in entry["port"]:
        names, direction, function = group.get("names"), group.get("direction"), group.get("function")
        if not names or direction not in DIRECTIONS or not function:
            raise DatasheetError(f"{source} has a port entry of {name} without names, a direction of {DIRECTIONS} "
                                 f"or a function: {group}")
        seen += names
        rows.append((names, direction, function))
    missing = [port for port in ports if port not in seen]
    extra = sorted({port for port in seen if port not in ports or seen.count(port) > 1})
    if missing or extra:
        raise DatasheetError(f"{source} does not describe the ports of {name} once each: "
                             f"missing {missing}, not on its .subckt line or repeated {extra}")
    return sorted(rows, key=lambda row: ports.index(row[0][0])), entry["about"]


def blocks(root):
    """(name, file, about, rows) of the top level and of each leaf cell that signoff/lacus.toml lists."""
    configuration = tomllib.loads((root / "signoff" / "lacus.toml").read_text())
    source = root / "doc" / "ports.toml"
    try:
        described = tomllib.loads(source.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the port descriptions {source}: {error}") from None
    found = [("lacus", "cells/lacus.spice")]
    found += [(cell["name"], cell["schematic"]) for cell in configuration.get("cell", [])]
    result = []
    for name, file in found:
        rows, about = port_rows(name, subckt_ports(root / file, name), described, source.relative_to(root))
        result.append((name, file, about, rows))
    unused = sorted(set(described) - {name for name, _ in found})
    if unused:
        raise DatasheetError(f"{source} describes cells that are not in the design: {unused}")
    return result


def section_tables(path, heading):
    """Markdown tables, as lists of cell lists, under a level-two heading of a document."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DatasheetError(f"no document at {path}")
    lines = path.read_text().splitlines()
    try:
        start = lines.index(f"## {heading}") + 1
    except ValueError:
        raise DatasheetError(f"{path} has no section '## {heading}'") from None
    end = next((index for index in range(start, len(lines)) if lines[index].startswith("## ")), len(lines))
    tables, current = [], []
    for line in lines[start:end] + [""]:
        found = cells(line)
        if found is not None:
            current.append(found)
        elif current:
            tables.append(current)
            current = []
    for found in tables:
        if len(found) < 3 or any(len(row) != len(found[0]) for row in found) \
                or not all(re.fullmatch(r":?-+:?", cell) for cell in found[1]):
            raise DatasheetError(f"{path} has a garbled table under '## {heading}'")
    if not tables:
        raise DatasheetError(f"{path} has no table under '## {heading}'")
    return [(found[0], found[2:]) for found in tables]


def plots(folder):
    """(file, caption) of every PNG in folder, in the order of CAPTIONS; a PNG without a caption fails."""
    files = {path.name for path in pathlib.Path(folder).glob("*.png")}
    uncaptioned = sorted(files - set(CAPTIONS))
    if uncaptioned:
        raise DatasheetError(f"{folder} holds plots without a caption in lacus.datasheet.CAPTIONS: {uncaptioned}")
    return [(name, caption) for name, caption in CAPTIONS.items() if name in files]


def escape(text):
    return str(text).replace("|", "\\|")


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(escape(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def shown(path, base):
    """path relative to base where it lies inside it, else as given."""
    try:
        return str(pathlib.Path(path).resolve().relative_to(pathlib.Path(base).resolve()))
    except ValueError:
        return str(path)


def run_of(signoff, report):
    """Command, revision, date and verdict of the sign-off run, and a sentence on where each was found."""
    found = report or {}
    revision, date, verdict = found.get("revision"), found.get("date"), found.get("verdict")
    guessed = []
    if not revision:
        revision = git_revision(signoff)
        if revision:
            guessed.append("the revision is that of the git checkout that holds the run folder")
        else:
            revision = "unknown"
            guessed.append("the revision is unknown, since no git checkout holds the run folder")
    if not date:
        stamp = (signoff / ("report.json" if report else "spec/table.md")).stat().st_mtime
        date = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).strftime("%Y-%m-%d")
        guessed.append(f"the date is that of {'report.json' if report else 'spec/table.md'}")
    if report:
        name = found.get("name", "lacus")
        command = f"signoff run signoff/{name}.toml"
        missing = " or ".join(word for word, value in (("revision", found.get("revision")), ("date", found.get("date")))
                              if not value)
        note = f"Its report.json holds no {missing}, so {listed(guessed)}." if guessed else ""
    else:
        command = "signoff sim signoff/lacus.toml"
        note = f"It left no report.json, as a signoff sim run does, so it has no verdict, {listed(guessed)}."
    return {"command": command, "revision": revision, "date": date,
            "verdict": verdict if not verdict or verdict.startswith("SIGNOFF") else f"SIGNOFF {verdict}", "note": note}


def collect(signoff, root, pending=None):
    """Every input of the datasheet, read and placed; anything that cannot be placed fails.

    pending is the pending list to show, signoff/pending under root unless given.
    """
    signoff, root = pathlib.Path(signoff), pathlib.Path(root)
    corner_list, spec = read_limits(root / "signoff" / "lacus.limits.toml")
    corners = [corner["name"] for corner in corner_list]
    printed = read_table(signoff / "spec" / "table.md")
    values = read_values(signoff / "spec" / "values.csv", corners)
    report = read_report(signoff / "report.json")

    # place the printed rows and the figures on the specification's rows
    by_about = {}
    for row in spec:
        if not row.get("about"):
            raise DatasheetError(f"the row {row['name']} has no about text, which the sign-off's table prints")
        by_about[row["about"]] = row["name"]
    unplaced = [about for about in printed if about not in by_about]
    if unplaced:
        raise DatasheetError(f"spec/table.md holds rows that are not in the specification: {unplaced}")
    names = [row["name"] for row in spec]
    strays = sorted(set(values) - set(names))
    if strays:
        raise DatasheetError(f"spec/values.csv holds figures of rows that are not in the specification: {strays}")
    unprinted = sorted(name for name in values if name not in {by_about[about] for about in printed})
    if unprinted:
        raise DatasheetError(f"spec/values.csv holds figures of rows that spec/table.md does not print: {unprinted}")
    printed = {by_about[about]: row for about, row in printed.items()}
    for row in spec:
        source_of(row["figure"])
        for corner, found in values.get(row["name"], {}).items():
            if corner not in held_at(row, corner_list):
                raise DatasheetError(f"spec/values.csv holds a figure of {row['name']} at {corner}, "
                                     f"where the row is not held")
            if len(found) > 1 and any(sample is None for sample, _ in found):
                raise DatasheetError(f"spec/values.csv holds {len(found)} figures of {row['name']} at {corner} "
                                     f"outside a mismatch run, and the datasheet shows one")

    pending = read_pending(pathlib.Path(pending) if pending else root / "signoff" / "pending")
    return {"corners": corner_list, "spec": spec, "printed": printed, "values": values,
            "run": run_of(signoff, report), "pending": pending, "blocks": blocks(root),
            "logic_ports": section_tables(root / "doc" / "logic.md", "Ports"),
            "registers": section_tables(root / "doc" / "logic.md", "Registers"),
            "plots": plots(root / "doc" / "plots")}


def held_at(row, corners):
    """Corners of a row: its own list, the typical corner for a mismatch row, else every corner."""
    if row.get("corners"):
        return list(row["corners"])
    if row.get("samples"):
        return [corner["name"] for corner in corners if corner["process"] == "tt"]
    return [corner["name"] for corner in corners]


def corner_cell(row, corner, values, held):
    """Figure of a row at a corner, as values.csv gives it."""
    if corner not in held:
        return "not held"
    found = values.get(row["name"], {}).get(corner, [])
    figures = [(sample, text) for sample, text in found if text]
    if not figures:
        return "not measured"
    if any(sample is not None for sample, _ in figures):
        return f"{len(figures)} samples, listed below"
    return figures[0][1]


# A margin under this share of its limit is printed beside the status
THIN_MARGIN = 0.05


def margin_of(found):
    """Margin of a printed row's worst figure to its nearest limit, in the row's unit, or None when the row has
    no unit or no single numeric bound; negative where the row is missed."""
    if not found.get("Unit"):
        return None, None
    try:
        worst = float(found["Worst"])
    except (KeyError, ValueError):
        return None, None
    margins = []
    for part in found.get("Limit", "").split(","):
        match = re.fullmatch(r"\s*at (most|least) (-?[0-9.eE+-]+)\s*", part)
        if not match:
            return None, None
        bound = float(match.group(2))
        margins.append((bound - worst if match.group(1) == "most" else worst - bound, bound))
    return min(margins) if margins else (None, None)


def status_cell(row, printed, pending_rows, cells):
    """The sign-off's status of a row, its worst corner unless met, its margin at the worst point where that is
    missed or thin, and the corners that hold no figure."""
    found = printed.get(row["name"])
    status = found["Status"] if found else "not in this run"
    if found and found["Where"] and not status.startswith("met"):
        status += f", worst at {found['Where']}"
    measured = found and found["Where"] and cells.get(found["Where"].split()[0]) != "not measured"
    margin, bound = margin_of(found) if measured else (None, None)
    if margin is not None and (margin < 0 or (bound and abs(margin) < THIN_MARGIN * abs(bound))):
        side = "over the limit" if margin < 0 else "inside the limit"
        status += f", {abs(margin):.4g} {found['Unit']} {side} at {found['Where']}"
    unmeasured = [corner for corner, cell in cells.items() if cell == "not measured"]
    if found and found["Where"] and unmeasured:
        status += f", not measured at {listed(unmeasured)}"
    if row["name"] in pending_rows:
        status += ", pending"
    return status


def characteristics(data):
    corners = [corner["name"] for corner in data["corners"]]
    pending_rows = {key[len(PENDING_PREFIX):] for key, _ in data["pending"] if key.startswith(PENDING_PREFIX)}
    groups = {}
    for row in data["spec"]:
        groups.setdefault(row["figure"].split(".", 1)[0], []).append(row)
    lines = []
    for bench, rows in groups.items():
        if bench not in TITLES:
            raise DatasheetError(f"the bench {bench!r} has no section title in lacus.datasheet.TITLES")
        lines += [f"### {TITLES[bench]}", ""]

        # tabulate each row at every corner
        body = []
        for row in rows:
            printed = data["printed"].get(row["name"])
            limit = f"{printed['Limit']} {printed['Unit']}".strip() if printed else limit_text(row)
            source, _ = source_of(row["figure"])
            held = held_at(row, data["corners"])
            cells = {corner: corner_cell(row, corner, data["values"], held) for corner in corners}
            body.append([f"`{row['name']}`", row["about"], limit] + list(cells.values())
                        + [status_cell(row, data["printed"], pending_rows, cells), f"{source} (`{row['figure']}`)"])
        lines += [table(["Row", "What it is", "Limit"] + corners + ["Status", "Source"], body), ""]
        if bench in SCOPE:
            lines += [SCOPE[bench], ""]

        # gather the rows held at fewer corners, the mismatch rows and the stretch goals
        notes = {}
        for row in rows:
            if row.get("corners"):
                reason = f"held at {listed(row['corners'])}, since {row['reason']}"
                notes.setdefault(reason, []).append(row["name"])
            elif row.get("samples"):
                reason = (f"run with {row['samples']} mismatch samples at {listed(held_at(row, data['corners']))} "
                          f"alone, as the sign-off runs every mismatch row at the typical corner")
                notes.setdefault(reason, []).append(row["name"])
            if row.get("stretch"):
                notes.setdefault("a stretch goal and gates nothing", []).append(row["name"])
        for reason, names in notes.items():
            verb = "is" if len(names) == 1 else "are"
            lines.append(f"{listed([f'`{name}`' for name in names])} {verb} {reason}.")

        # list every mismatch sample
        samples = [row for row in rows if any(sample is not None for found in data["values"].get(row["name"], {})
                                               .values() for sample, _ in found)]
        for row in samples:
            lines += ["", f"Samples of `{row['name']}`:", ""]
            body = [[corner, str(sample), text or "not measured"]
                    for corner in corners
                    for sample, text in sorted(data["values"].get(row["name"], {}).get(corner, []),
                                                  key=lambda found: found[0] or 0)]
            lines.append(table(["Corner", "Sample", "Figure"], body))
        if notes or samples:
            lines.append("")
    return lines


def conditions(data):
    body = []
    for corner in data["corners"]:
        vosc = corner.get("params", {}).get("vosc")
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"resistors {corner.get('res', 'typical')}, capacitors {corner.get('cap', 'typical')}"
        body.append([corner["name"], corner["process"], f"{number(corner['vdd'])} V",
                     f"{number(vosc)} V" if vosc is not None else "", f"{number(corner['temp'])} C", passives])
    return table(["Corner", "Process", "vdd", "vosc", "Temperature", "Resistors and capacitors"], body)


def sources(data):
    used = {}
    for row in data["spec"]:
        key = row["figure"] if row["figure"] in SOURCES else row["figure"].split(".", 1)[0]
        used.setdefault(key, []).append(f"`{row['name']}`")
    body = [[f"`{key}`", *SOURCES[key], ", ".join(rows)] for key, rows in used.items()]
    return table(["Bench or figure", "Source", "What it simulates", "Rows"], body)


def render(data, command, signoff_shown):
    run = data["run"]
    verdict = f", {run['verdict']}" if run["verdict"] else ""
    lines = [
        "<!--",
        "Generated file, do not edit it by hand. Written by make datasheet, which runs",
        f"  {command}",
        f"from the sign-off run in {signoff_shown}",
        f"({run['command']} on revision {run['revision']} of {run['date']}{verdict}).",
        "Change lacus/datasheet.py or doc/ports.toml and run make datasheet again.",
        "-->",
        "",
        "# LACUS 4.0 GHz clock generator",
        "",
        DESCRIPTION,
        "",
        "## Operating conditions",
        "",
        "Every row of the specification is held at the three corners below unless the row names fewer.",
        "",
        conditions(data),
        "",
        DRIVE,
        "",
        "## Characteristics",
        "",
    ]
    summary = f"The figures are those of `{run['command']}` on revision {run['revision']} of {run['date']}"
    if run["verdict"]:
        meaning = VERDICTS.get(run["verdict"])
        summary += f", whose verdict was {run['verdict']}" + (f" ({meaning})" if meaning else "")
    lines += [" ".join(part for part in (summary + ".", run["note"]) if part), ""]
    lines += [
        "Each corner's cell gives the figure in the row's unit, as the sign-off recorded it. The status is",
        "the sign-off's own for the whole row, with the corner of its worst figure where the row is not met.",
        "The sign-off marks a figure \"on the schematic\" when any block of its bench is simulated from its",
        "schematic. The oscillator core is the only drawn block, so every bench that simulates blocks carries",
        "that mark, and the Source column says which figures are simulated on the extracted core. A figure",
        "that the run did not measure reads \"not measured\", and a row held at fewer corners reads \"not held\"",
        "at the others.",
        "",
    ]
    lines += characteristics(data)
    lines += ["### Sources", "", "Each source is taken from what the bench simulates.", "", sources(data), ""]

    # list the open items
    lines += ["## Open items", "",
              "The rows and items below stand in the sign-off's pending list, each with its reason. Each is",
              "unmet or not yet built.", ""]
    lines += [table(["Item", "Reason"], [[f"`{key}`", reason] for key, reason in data["pending"]]), ""]

    # tabulate the ports
    top = data["blocks"][0]
    lines += ["## Ports", "", f"### Top level ({top[0]}, `{top[1]}`)", "", top[2], "",
              table(["Port", "Direction", "Function"], [[", ".join(names), direction, function]
                                                       for names, direction, function in top[3]]), "",
              "### lacus_ctrl", "",
              "The calibration and lock logic drives the top level's control inputs. Its ports are taken from",
              "`doc/logic.md`.", ""]
    lines += [table(*data["logic_ports"][0]), ""]
    lines += ["### Leaf blocks", ""]
    for name, file, about, rows in data["blocks"][1:]:
        lines += [f"#### {name} (`{file}`)", "", about, "",
                  table(["Port", "Direction", "Function"], [[", ".join(names), direction, function]
                                                           for names, direction, function in rows]), ""]

    # copy the register tables
    lines += ["## Registers", "",
              "lacus_ctrl's registers are reached through reg_sel, reg_we, reg_addr, reg_wdata and reg_rdata on",
              "ref_clk. The tables are taken from the register tables of `doc/logic.md`, which also gives the",
              "access timing.", ""]
    for header, rows in data["registers"]:
        lines += [table(header, rows), ""]

    # place the plots
    lines += ["## Plots", "",
              "Each plot's title names its corner, its netlist and the run that made its record.", ""]
    for index, (name, caption) in enumerate(data["plots"], start=1):
        lines += [f"![{caption}](plots/{name})", "", f"Figure {index}. {caption}", ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="writes the datasheet from a sign-off run's table and figures")
    parser.add_argument("--signoff", type=pathlib.Path, default=SIGNOFF,
                        help="sign-off run folder holding spec/table.md and spec/values.csv "
                             "(default build/signoff/lacus)")
    parser.add_argument("--out", type=pathlib.Path, default=OUTPUT,
                        help="datasheet to write (default doc/datasheet.md)")
    arguments = parser.parse_args(argv)

    signoff_shown = shown(arguments.signoff, ROOT)
    command = f"python3 -m lacus.datasheet --signoff {signoff_shown} --out {shown(arguments.out, ROOT)}"
    print(f"datasheet: reading {signoff_shown}", flush=True)
    try:
        data = collect(arguments.signoff, ROOT)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    text = render(data, command, signoff_shown)
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    measured = sum(1 for row in data["spec"] if row["name"] in data["values"])
    print(f"datasheet: wrote {shown(arguments.out, ROOT)}, {len(data['spec'])} rows, {measured} of them measured",
          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
