# ---------------------------------------------------------------------------
# plot.py   picture of the drawn core's layers, from its GDS
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layer, fill colour, stipple (0 solid, 1 hollow, others hatched)
SHOWN = [
    ((64, 20), 0x3a7d2c, 1),
    ((65, 20), 0x2f9e44, 2),
    ((65, 44), 0x8bd06d, 2),
    ((66, 20), 0xd9342b, 1),
    ((68, 20), 0x2f6fd0, 5),
    ((69, 20), 0xe3a21a, 9),
    ((70, 20), 0x16a3a8, 3),
    ((89, 44), 0x7d3c98, 1),
    ((71, 20), 0xc2185b, 0),
]
TITLE = (255, 0)
WIDTH, HEIGHT = 1200, 800


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/vilmo_core.png")
    cells = sorted(folder.glob("vilmo_*.gds"))
    if not cells:
        sys.exit(f"no vilmo_*.gds in {folder}")
    target.parent.mkdir(parents=True, exist_ok=True)

    # every drawn cell, side by side in one picture
    # Each cell is magnified to the height of the tallest, and its title gives the factor.
    layout = db.Layout()
    for path in cells:
        layout.read(str(path))
    top, x = layout.create_cell("core"), 0.0
    boxes = {path.stem: layout.cell(path.stem).dbbox() for path in cells}
    height = max(box.height() for box in boxes.values())
    titles = layout.layer(*TITLE)
    for name, box in boxes.items():
        scale = height / box.height()
        shift = db.DVector(x - box.left * scale, -box.bottom * scale)
        top.insert(db.DCellInstArray(layout.cell(name).cell_index(), db.DCplxTrans(scale, 0, False, shift)))
        title = name if scale < 1.05 else f"{name}  x{scale:.1f}"
        top.shapes(titles).insert(db.DText(title, db.DTrans(db.DVector(x, height + 4.0))))
        x += box.width() * scale + 20.0

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "8")
    view.set_config("text-font", "1")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.clear_layers()
    for (layer, datatype), colour, stipple in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{TITLE[0]}/{TITLE[1]}@1"
    node.frame_color = 0x000000
    view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(target), WIDTH, HEIGHT)
    print(f"wrote {target} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    main()
