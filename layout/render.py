"""Render the drawn core's GDS to doc/rect_core_layout.png with KLayout.

Run with the Python that carries the klayout module ($PYTHON_EXE) after make layout:
    $PYTHON_EXE layout/render.py
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "rect_core.gds"
PNG = ROOT / "doc" / "rect_core_layout.png"
WIDTH = 1200

# sky130 drawing layers, bottom to top: name, GDS layer, datatype, colour
LAYERS = [
    ("nwell", 64, 20, 0x8ca0c8),
    ("diff", 65, 20, 0x3cb44b),
    ("tap", 65, 44, 0x9bd08f),
    ("poly", 66, 20, 0xe6194b),
    ("li1", 67, 20, 0xb07cd8),
    ("met1", 68, 20, 0x4363d8),
    ("met2", 69, 20, 0xf58231),
    ("met3", 70, 20, 0x42d4f4),
    ("capm", 89, 44, 0xffe119),
    ("met4", 71, 20, 0x469990),
    ("met5", 72, 20, 0xb00000),
]


def main():
    if not GDS.is_file():
        print(f"render: no {GDS}, run make layout", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), False)
    for name, layer, datatype, colour in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 12 if name == "met5" else 2
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()
    view.update_content()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width()) + 20
    view.save_image_with_options(str(PNG), WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG.relative_to(ROOT)}, {WIDTH} x {height} px")
    return 0


if __name__ == "__main__":
    sys.exit(main())
