#!/usr/bin/env python3
"""Oscillator core layout plot"""
import argparse
import importlib.util
import io
import os
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lacus import records  # noqa: E402

SCRIPT = ROOT / "layout" / "vco_core.py"
GDS = ROOT / "build" / "gds" / "vco_core.gds"
OUTPUT = ROOT / "doc" / "plots" / "vco_core_layout.png"
KIT_LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
MARGIN = 3.0
SCALE_BAR = 10.0
LABEL_GAP = 7.0
COLOURS = 128

# drawing steps of the layout script and the part each one draws
PARTS = {
    "pair": "cross-coupled pair",
    "integral": "integral varactor row (vi)",
    "proportional": "proportional varactor row (vp)",
    "bank": "capacitor bank, bits b0 to b2",
    "fixed": "fixed tank capacitors",
    "decoupling": "tap decoupling on ct",
    "feed": "tap feed resistor from vosc",
}

# KLayout draws the layout with the kit's layer colours, labels and grid hidden.
RENDER = """
import sys
import klayout.db as db
import klayout.lay as lay
gds, properties, image, x0, y0, x1, y1, width, height = sys.argv[1:]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
for name, value in (("background-color", "#ffffff"), ("text-visible", "false"), ("grid-visible", "false")):
    view.set_config(name, value)
view.max_hier()
view.zoom_box(db.DBox(float(x0), float(y0), float(x1), float(y1)))
view.save_image(image, int(width), int(height))
"""


class PlotError(RuntimeError):
    pass


def bounds(polygons):
    boxes = [polygon.bounding_box() for polygon in polygons]
    if not boxes:
        raise PlotError("a drawing step of the layout script drew nothing")
    return (min(box[0][0] for box in boxes), min(box[0][1] for box in boxes),
            max(box[1][0] for box in boxes), max(box[1][1] for box in boxes))


def union(boxes):
    return (min(box[0] for box in boxes), min(box[1] for box in boxes),
            max(box[2] for box in boxes), max(box[3] for box in boxes))


def parts(script=SCRIPT):
    """(cell, {part: box in um}) as the layout script draws them, each box around the shapes of its step."""
    spec = importlib.util.spec_from_file_location("vco_core_layout", script)
    layout = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(layout)
    found = {}
    depth = [0]

    # wrap each drawing step to keep the box of the shapes it adds
    def recorded(step, name):
        def wrapper(core, *arguments, **options):
            before = len(core.cell.polygons)
            depth[0] += 1
            try:
                result = step(core, *arguments, **options)
            finally:
                depth[0] -= 1
            if depth[0] == 0:
                found.setdefault(name(arguments), []).append(bounds(core.cell.polygons[before:]))
            return result
        return wrapper

    steps = {
        "draw_pair": lambda arguments: "pair",
        "draw_varactor": lambda arguments: {"vi": "integral", "vp": "proportional"}.get(arguments[-1], arguments[-1]),
        "draw_bit": lambda arguments: "bank",
    }
    for name, part in steps.items():
        if not hasattr(layout, name):
            raise PlotError(f"{script.name} has no drawing step {name}")
        setattr(layout, name, recorded(getattr(layout, name), part))
    layout.Core.poly_resistor = recorded(layout.Core.poly_resistor, lambda arguments: "feed")
    layout.Core.mim = recorded(layout.Core.mim, lambda arguments: "mim")
    cell = layout.build().cell

    # the MIM arrays drawn outside the bank: the fixed pair, then the decoupling pair above it
    loose = sorted(found.pop("mim", []), key=lambda box: box[1])
    if len(loose) != 4:
        raise PlotError(f"{script.name} drew {len(loose)} MIM arrays outside the bank, not the fixed and "
                        f"decoupling pairs")
    found["fixed"], found["decoupling"] = loose[:2], loose[2:]
    missing = [part for part in PARTS if part not in found]
    if missing:
        raise PlotError(f"{script.name} drew no {', '.join(missing)}")
    return cell, {part: union(found[part]) for part in PARTS}


def check_layout(cell, path):
    """Fail unless the GDS holds what the layout script draws now: same cell, shape count, extent and layer areas."""
    import gdstk

    if not path.is_file():
        raise PlotError(f"no layout at {path}; run make layout")
    try:
        library = gdstk.read_gds(str(path))
    except (RuntimeError, OSError, ValueError) as error:
        raise PlotError(f"{path} is not a readable GDS ({error})") from None
    drawn = {each.name: each for each in library.cells}
    if cell.name not in drawn:
        raise PlotError(f"{path} holds no cell {cell.name}")
    stored = drawn[cell.name]

    def summary(each):
        areas = {}
        for polygon in each.polygons:
            key = (polygon.layer, polygon.datatype)
            areas[key] = areas.get(key, 0.0) + polygon.area()
        return len(each.polygons), areas

    # Areas and extents agree within 1e-6 um2 and um, since the GDS stores coordinates on its 1 nm
    # grid and sums of rounded areas can straddle a rounding boundary.
    (count_stored, areas_stored), (count_drawn, areas_drawn) = summary(stored), summary(cell)
    extents = [bounds(each.polygons) for each in (stored, cell)]
    same = (count_stored == count_drawn and areas_stored.keys() == areas_drawn.keys()
            and all(abs(areas_stored[key] - areas_drawn[key]) <= 1e-6 for key in areas_drawn)
            and all(abs(first - second) <= 1e-6 for first, second in zip(*extents)))
    if not same:
        raise PlotError(f"{path} differs from what {SCRIPT.name} draws now; run make layout")


def render(klayout, gds, box, pixels, image):
    """Bare layout image of box, drawn by KLayout in the interpreter klayout."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise PlotError("PDK_ROOT is not set, so the kit's layer colours are not found")
    properties = pathlib.Path(kit) / KIT_LAYERS
    if not properties.is_file():
        raise PlotError(f"no layer properties at {properties}")
    command = [klayout, "-c", RENDER, str(gds), str(properties), str(image), *(f"{value:.4f}" for value in box),
               *(str(value) for value in pixels)]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=600)
    except (FileNotFoundError, subprocess.TimeoutExpired) as error:
        raise PlotError(f"KLayout render with {klayout} failed ({error})") from None
    if result.returncode != 0 or not pathlib.Path(image).is_file():
        lines = (result.stderr or result.stdout).strip().splitlines() or ["no output"]
        raise PlotError(f"KLayout render with {klayout} failed: {lines[-1]}")


def draw(cell, boxes, klayout, gds, output):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import image as images
    from matplotlib import patches, pyplot
    from PIL import Image

    left, bottom, right, top = bounds(cell.polygons)
    view = (left - MARGIN, bottom - 3 * MARGIN, right + MARGIN, top + MARGIN)
    figure = pyplot.figure(figsize=(6.6, 8.6), dpi=100)
    axis = figure.add_axes([0.02, 0.02, 0.62, 0.9])
    height_px = axis.get_position().height * figure.get_figheight() * figure.dpi
    width_px = height_px * (view[2] - view[0]) / (view[3] - view[1])
    with tempfile.TemporaryDirectory() as folder:
        picture = pathlib.Path(folder) / "layout.png"
        render(klayout, gds, view, (round(width_px), round(height_px)), picture)
        pixels = images.imread(picture)
    axis.imshow(pixels, extent=(view[0], view[2], view[1], view[3]), interpolation="antialiased")

    # outline each part and name it in the right margin, the names kept apart
    labels = sorted(PARTS, key=lambda part: boxes[part][1] + boxes[part][3])
    places = [(boxes[part][1] + boxes[part][3]) / 2 for part in labels]
    for index in range(1, len(places)):
        places[index] = max(places[index], places[index - 1] + LABEL_GAP)
    for index in reversed(range(len(places))):
        ceiling = view[3] - LABEL_GAP if index == len(places) - 1 else places[index + 1] - LABEL_GAP
        places[index] = min(places[index], ceiling)
    for part, place in zip(labels, places):
        x0, y0, x1, y1 = boxes[part]
        axis.add_patch(patches.Rectangle((x0 - 0.2, y0 - 0.2), x1 - x0 + 0.4, y1 - y0 + 0.4, fill=False,
                                         edgecolor="black", linewidth=1.2, linestyle=(0, (4, 2))))
        axis.annotate(PARTS[part], xy=(x1 + 0.2, (y0 + y1) / 2), xytext=(view[2] + 4, place), textcoords="data",
                      fontsize=9, va="center", ha="left", annotation_clip=False,
                      arrowprops={"arrowstyle": "-", "color": "black", "linewidth": 0.8, "shrinkA": 2, "shrinkB": 0})

    # scale bar under the core
    bar_y = bottom - 1.8 * MARGIN
    axis.plot([left, left + SCALE_BAR], [bar_y, bar_y], color="black", linewidth=3, solid_capstyle="butt")
    axis.text(left + SCALE_BAR + 1.5, bar_y, f"{SCALE_BAR:g} um", va="center", ha="left", fontsize=9)
    axis.set_xlim(view[0], view[2])
    axis.set_ylim(view[1], view[3])
    axis.set_axis_off()
    line = records.command()
    run = {"run": records.run_name(line), "revision": records.STARTED, "date": records.DATE}
    figure.suptitle(f"Oscillator core layout (vco_core), {right - left:.1f} x {top - bottom:.1f} um, drawn by "
                    f"layout/{SCRIPT.name}\nevery corner, source of the extracted core, {run['run']}, "
                    f"{records.revision_name(run)}", fontsize=9.5, x=0.02, ha="left")

    # keep the PNG small: the MIM arrays' stipples need few colours
    output.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    pyplot.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(COLOURS).save(output, optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the drawn oscillator core with its parts named")
    parser.add_argument("--gds", type=pathlib.Path, default=GDS)
    parser.add_argument("--output", type=pathlib.Path, default=OUTPUT)
    parser.add_argument("--klayout", default=os.environ.get("PYTHON_EXE", "python3"),
                        help="Python interpreter with the klayout module (default: $PYTHON_EXE)")
    args = parser.parse_args(argv)

    try:
        print(f"layout plot: drawing steps of {SCRIPT.name}", flush=True)
        cell, boxes = parts()
        print(f"layout plot: checking {args.gds} against them", flush=True)
        check_layout(cell, args.gds)
        print(f"layout plot: rendering with {args.klayout}", flush=True)
        draw(cell, boxes, args.klayout, args.gds, args.output)
    except PlotError as error:
        print(f"layout plot: {error}", file=sys.stderr)
        return 1
    print(f"layout plot: wrote {args.output} ({args.output.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
