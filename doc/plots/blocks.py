import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["ota_pmos", "ota_pair", "ota_replica", "ota_nmos", "ota_res", "ota_cc"]
GAP = 5.0


def main(build, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ota_blocks")

    # PLACE
    x = 0.0
    for name in BLOCKS:
        path = os.path.join(build, "gds", name + ".gds")
        if not os.path.exists(path):
            sys.exit("doc/plots/blocks.py: %s is missing; run make blocks" % path)
        part = db.Layout()
        part.read(path)
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        x += box.width() + GAP

    # DRAW
    view = lay.LayoutView()
    view.show_layout(layout, True)
    save(view, out, 1600, 560)


# Every level of the hierarchy in the kit's layer colours, fitted to the image
def save(view, out, width, height):
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, width, height)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build", sys.argv[2] if len(sys.argv) > 2 else "doc/plots/blocks.png")
