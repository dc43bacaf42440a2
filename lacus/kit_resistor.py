"""xhigh_po with the kit's temperature coefficients."""
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
COPY = ROOT / "benches" / "xhigh_po_kit.spice"
KIT_NAME = "sky130_fd_pr__res_xhigh_po"
COPY_NAME = "lacus_kit_xhigh_po"
WIDTHS = ("0p35", "0p69", "1p41", "2p85", "5p73")
RENAMES = {KIT_NAME: COPY_NAME, **{f"{KIT_NAME}_{width}": f"{COPY_NAME}_{width}" for width in WIDTHS}}

INLINE_COMMENT = re.compile(r"\s[$;]")
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


def split_comment(line):
    """A line as its netlist part and its inline comment, which keeps its leading blank."""
    match = INLINE_COMMENT.search(line)
    return (line, "") if match is None else (line[:match.start()], line[match.start():])


def point_line(line, number):
    """One netlist line with a kit xhigh_po instance pointed at the copy; other lines unchanged."""
    body, comment = split_comment(line)
    stripped = body.strip()
    if KIT_NAME not in body or not stripped or stripped.startswith("*"):
        return line, 0

    # name only kit cells on instance lines
    definition = SUBCKT.match(body)
    if definition and definition.group(1).startswith(KIT_NAME):
        raise ValueError(f"line {number}: the netlist defines the kit's {definition.group(1)}")
    if stripped[0] not in "xX":
        raise ValueError(f"line {number}: xhigh_po outside a subcircuit instance: {stripped!r}")

    # instance, nodes, cell name, then parameters
    fields = list(re.finditer(r"\S+", body))
    positional = [field.group() for field in fields if "=" not in field.group()]
    name = positional[-1]
    if name not in RENAMES:
        raise ValueError(f"line {number}: no copy of {name!r}, expected one of {sorted(RENAMES)}")
    if len(positional) != 5 or fields[4].group() != name:
        raise ValueError(f"line {number}: xhigh_po instance needs three nodes before its name: {stripped!r}")
    start, end = fields[4].span()
    return body[:start] + RENAMES[name] + body[end:] + comment, 1


def point_at_copy(text):
    """The netlist with every xhigh_po instance on the copy, and the files a deck must include for it.

    The list is empty when the netlist holds no xhigh_po. Continuation lines are refused, because an
    instance split over them cannot be checked here.
    """
    if not isinstance(text, str):
        raise TypeError(f"netlist text expected, got {type(text).__name__}")
    lines = []
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if line.lstrip().startswith("+") and KIT_NAME in split_comment(line)[0]:
            raise ValueError(f"line {number}: xhigh_po on a continuation line")
        line, found = point_line(line, number)
        lines.append(line)
        count += found
    converted = "\n".join(lines) + ("\n" if text.endswith("\n") else "")
    return converted, ([COPY] if count else [])


def with_kit_coefficients(text):
    """The netlist on the copy, with the copy's include at its end, ready to stand in for the cells."""
    converted, includes = point_at_copy(text)
    return converted + "".join(f"\n.include {path}\n" for path in includes)
