"""Generates docs/flow-layout.png: the routed logic block (pll_ctrl) from the flow's GDS.

Run with $PYTHON_EXE (it has KLayout's Python module) after `make flow`:
    $PYTHON_EXE flow/plot_layout.py [GDS] [PNG]
Defaults: build/flow/results/asap7/pll_ctrl/base/6_final.gds and docs/flow-layout.png. Draws the
routing metals M2 to M7 of ASAP7 (GDS layers 20, 30, 40, 50, 60, 70, datatype 0) in solid colours on a
white ground, and the outline of the block's top cell; M1 and the cells' insides are left out. Writes
a 720 x 720 pixel PNG and fails when it is over 200 kB.
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/flow/results/asap7/pll_ctrl/base/6_final.gds"
PNG = ROOT / "docs/flow-layout.png"
SIZE_PX = 720
MAX_BYTES = 200_000

# (name, GDS layer, colour), bottom first: each entry is drawn over the ones before it.
METALS = [
    ("M2", 20, 0xa6dba0),
    ("M3", 30, 0x2c7bb6),
    ("M4", 40, 0xfdae61),
    ("M5", 50, 0xd7191c),
    ("M6", 60, 0xc2a5cf),
    ("M7", 70, 0x7b3294),
]
OUTLINE = (255, 0)           # a layer the kit's GDS does not use, for the top cell's outline


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    idx = view.load_layout(str(gds), True)
    cv = view.cellview(idx)
    top = cv.cell
    top.shapes(cv.layout().layer(*OUTLINE)).insert(top.bbox())
    view.clear_layers()
    frame = lay.LayerPropertiesNode()
    frame.source = f"{OUTLINE[0]}/{OUTLINE[1]}@{idx + 1}"
    frame.frame_color = 0x000000
    frame.dither_pattern = 1             # hollow
    frame.width = 1
    view.insert_layer(view.end_layers(), frame)
    for name, layer, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/0@{idx + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0          # solid
        node.width = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.box().enlarged(view.box().width() * 0.02, view.box().height() * 0.02)
    view.save_image_with_options(str(png), SIZE_PX, SIZE_PX, 0, 0, 0, box, False)


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    if not gds.is_file():
        sys.exit(f"plot_layout: no GDS at {gds} (run `make flow` first)")
    render(gds, png)
    size = png.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"plot_layout: {png} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {png} ({size} bytes)")


if __name__ == "__main__":
    main()
