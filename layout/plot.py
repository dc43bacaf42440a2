#!/usr/bin/env python3
"""Oscillator core layout plot"""
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    source = ROOT / "build" / "gds" / "vco_core.gds"
    target = ROOT / "doc" / "plots" / "vco_core_layout.png"
    if not source.exists():
        print(f"no layout at {source}; run make layout", file=sys.stderr)
        return 1
    properties = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    # draw every layer with the kit's colours, labels hidden
    print(f"plotting {source}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), 700, 1400)
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
