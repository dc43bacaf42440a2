#!/usr/bin/env python3
"""Extracted oscillator core with its fingers merged"""
import argparse
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_FET = re.compile(r"sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class MergeError(RuntimeError):
    pass


def parse_device(line):
    """(names, parameters) of one device line."""
    fields = line.split()
    names = [field for field in fields if "=" not in field]
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    return names, values


def merge_fingers(lines):
    """Kit transistors in parallel as one device of nf fingers, with widths, areas and perimeters summed.

    The extraction writes every finger as its own device. The fingers of one device share gate, bulk
    and the pair of source and drain nets in either order. Their diffusion areas are summed on each
    net, so every net keeps the junction that the extraction gave it, and a device whose source and
    drain are one net (a varactor) carries half of that net's sum on each.
    """
    groups, others = {}, []
    for line in lines:
        names, values = parse_device(line)
        if len(names) == 6 and KIT_FET.match(names[5]):
            if "m" in values:
                raise MergeError(f"unexpected multiplier: {line}")
            missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in values]
            if missing:
                raise MergeError(f"device lacks {missing}: {line}")
            _, drain, gate, source, bulk, model = names
            key = (model, values["l"], gate, bulk, frozenset((drain, source)))
            groups.setdefault(key, []).append((names, values))
        else:
            others.append(line)
    merged = []
    for (model, length, gate, bulk, _), fingers in groups.items():
        name, drain, _, source, _, _ = fingers[0][0]
        area = {drain: 0.0, source: 0.0}
        perimeter = {drain: 0.0, source: 0.0}
        width = 0.0
        for names, values in fingers:
            width += float(values["w"])
            area[names[1]] += float(values["ad"])
            area[names[3]] += float(values["as"])
            perimeter[names[1]] += float(values["pd"])
            perimeter[names[3]] += float(values["ps"])
        share = 2 if drain == source else 1
        merged.append(f"{name} {drain} {gate} {source} {bulk} {model} "
                      f"ad={area[drain] / share:.6g} as={area[source] / share:.6g} "
                      f"pd={perimeter[drain] / share:.6g} ps={perimeter[source] / share:.6g} "
                      f"w={width:.6g} l={length} nf={len(fingers)}")
    return merged + others


def merged_netlist(text):
    """The extracted netlist with one device for each set of parallel fingers."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in the extracted netlist")
    start = next((index for index, line in enumerate(lines) if line.lower().startswith(".subckt vco_core")), None)
    end = next((index for index, line in enumerate(lines) if line.lower().startswith(".ends")), None)
    if start is None or end is None or end < start:
        raise MergeError("no vco_core subcircuit in the extracted netlist")
    body = lines[start + 1:end]
    devices = [line for line in body if line[:1].upper() == "X"]
    rest = [line for line in body if line[:1].upper() != "X" and line.strip() and not line.startswith("*")]
    header = "* vco_core as extracted, parallel fingers merged by layout/merge.py"
    return "\n".join([header, lines[start]] + merge_fingers(devices) + rest + [lines[end]]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of the extracted core")
    parser.add_argument("--source", type=pathlib.Path, default=ROOT / "build" / "extracted" / "vco_core.spice")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "merged" / "vco_core.spice")
    args = parser.parse_args(argv)
    if not args.source.exists():
        print(f"no extracted netlist at {args.source}; run signoff extract signoff/vco_core.toml", file=sys.stderr)
        return 1
    try:
        text = merged_netlist(args.source.read_text())
    except MergeError as error:
        print(f"merge failed: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    devices = sum(1 for line in text.splitlines() if line[:1] == "X")
    print(f"wrote {args.out} with {devices} devices from {args.source}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
