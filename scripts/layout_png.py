"""Draw a PNG of each drawn cell with the kit's layer colours, for the layout note."""
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def draw(gds, png, size=800):
    if not os.path.isfile(gds):
        raise SystemExit(f"layout_png: no such file {gds}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    scale = size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


def main(argv):
    if len(argv) < 2 or len(argv) % 2:
        raise SystemExit("usage: layout_png.py CELL.gds CELL.png [CELL.gds CELL.png ...]")
    for gds, png in zip(argv[0::2], argv[1::2]):
        draw(gds, png)


if __name__ == "__main__":
    main(sys.argv[1:])
