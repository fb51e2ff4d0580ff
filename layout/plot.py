# Core layout plot

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["caparray", "ota", "wrapgate"]
GAP = 10.0


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/img/core_cells.png")
    properties = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Place the drawn cells side by side in one top cell
    layout = db.Layout()
    top = layout.create_cell("core_cells")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP
        print(f"placed {name}: {box.width():.1f} x {box.height():.1f} um")
    merged = folder / "core_cells.gds"
    layout.write(str(merged))

    # Render with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), 900, 420)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
