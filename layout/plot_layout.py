#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_layout.py         datasheet pictures of the drawn blocks
# ---------------------------------------------------------------------------
# Runs under $PYTHON_EXE, whose klayout module renders with the kit's layer
# colours: python3 is not enough here.

import argparse
import os
from pathlib import Path

import klayout.lay as lay

ROOT    = Path(__file__).resolve().parent.parent
GDS     = ROOT / "build" / "gds"
PLOTS   = ROOT / "doc" / "plots"
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

BLOCKS  = ("gm1", "buf", "dac", "gm2")
WIDTH   = 900
HEIGHT  = 700

# Layers shown: wells, diffusion, poly, metals and the MIM plate. The implant
# and marker layers hide the devices under flat colour, so they stay off.
SHOWN = {(64, 20), (64, 18), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (75, 20)}


def draw(block):
    source = GDS / f"finosc_{block}.gds"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(source), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
    view.zoom_fit()
    target = PLOTS / f"layout_{block}.png"
    view.save_image(str(target), WIDTH, HEIGHT)
    return target


def main():
    parser = argparse.ArgumentParser(description="Draw doc/plots/layout_BLOCK.png from build/gds.")
    parser.add_argument("blocks", nargs="*", default=[b for b in BLOCKS if (GDS / f"finosc_{b}.gds").exists()])
    for block in parser.parse_args().blocks:
        target = draw(block)
        print(f"wrote {target.relative_to(ROOT)}  {target.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
