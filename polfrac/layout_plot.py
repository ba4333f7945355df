import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# pixels a micrometre
SCALE = 6
GAP_UM = 5.0


def side_by_side(gds_files):
    """The cells bottom-aligned in one layout, left to right, GAP_UM apart."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("drawn")
    x = 0.0
    for gds in gds_files:
        part = db.Layout()
        part.read(str(gds))
        cell = layout.create_cell(part.top_cell().name)
        cell.copy_tree(part.top_cell())
        box = cell.dbbox()
        if box.empty():
            raise SystemExit(f"{gds} holds no shapes")
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM
    return layout


def main(argv):
    if len(argv) < 4:
        raise SystemExit("usage: layout_plot.py LAYOUT_FOLDER OUTPUT_PNG CELL...")
    folder, output = Path(argv[1]), Path(argv[2])
    files = [folder / f"{cell}.gds" for cell in argv[3:]]
    for gds in files:
        if not gds.is_file():
            raise SystemExit(f"no {gds}; run make layout")
    layout = side_by_side(files)
    box = layout.top_cell().dbbox()
    with tempfile.TemporaryDirectory() as scratch:
        combined = Path(scratch) / "drawn.gds"
        layout.write(str(combined))
        view = lay.LayoutView()
        view.set_config("background-color", "#ffffff")
        view.set_config("text-visible", "false")
        view.load_layout(str(combined), True)
        view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / PROPERTIES))
        view.max_hier()
        view.zoom_fit()
        view.save_image(str(output), int(box.width() * SCALE) + 20, int(box.height() * SCALE) + 20)


if __name__ == "__main__":
    main(sys.argv)
