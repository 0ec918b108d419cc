"""Writes doc/NAME_layout.png from build/layout/NAME.gds; run with KLayout's Python."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LONG_SIDE = 800

# GDS layer, colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ("diff", 65, 20, 0x33AA33, 5),
    ("tap", 65, 44, 0x227722, 5),
    ("poly", 66, 20, 0xDD3333, 0),
    ("resistor", 66, 13, 0xFFAA00, 1),
    ("rpm", 86, 20, 0xFFAA00, 9),
    ("met1", 68, 20, 0x3366FF, 9),
    ("met2", 69, 20, 0xCC33CC, 10),
    ("met3", 70, 20, 0x33CCCC, 11),
    ("capm", 89, 44, 0x996633, 2),
    ("met4", 71, 20, 0x888800, 12),
    ("met5", 72, 20, 0x555555, 1),
]


def render(name):
    gds = ROOT / "build" / "layout" / f"{name}.gds"
    if not gds.is_file() or gds.stat().st_size == 0:
        sys.exit(f"{gds}: missing or empty")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cells()
    if len(top) != 1 or top[0].bbox().empty():
        sys.exit(f"{gds}: no single top cell with shapes")
    box = top[0].dbbox()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for label, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = label
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    png = ROOT / "doc" / f"{name}_layout.png"
    view.save_image(str(png), max(width, 64), max(height, 64))
    print(f"{name}: {box.width():.2f} x {box.height():.2f} um, "
          f"({box.left:.2f}, {box.bottom:.2f}) to ({box.right:.2f}, {box.top:.2f}); {png.relative_to(ROOT)}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py NAME ...")
    for cell in sys.argv[1:]:
        render(cell)
