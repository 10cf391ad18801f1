import os
import pathlib
import sys

import pya

WIDTH = 800     # px, at least
DETAIL = 13     # px per um, at least
LONGEST = 1600  # px on either side, at most
LAYERS = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def render(cell):
    gds = pathlib.Path("build/layout", cell + ".gds")
    png = pathlib.Path("doc", cell + ".png")
    view = pya.LayoutView()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"), ("text-visible", "true")):
        view.set_config(key, value)
    view.load_layout(str(gds), True)

    # Without the kit's colours every layer is drawn in one default scheme
    if LAYERS.exists():
        view.load_layer_props(str(LAYERS))
    view.max_hier()

    # A wide cell gets more than WIDTH, so that its smallest shapes stay visible
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    scale = max(WIDTH / box.width(), DETAIL)
    scale = min(scale, LONGEST / max(box.width(), box.height()))
    width = round(scale * box.width())
    height = max(1, round(scale * box.height()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)
    print(f"{png}: {width} x {height} px, {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py CELL [CELL ...]")
    for name in sys.argv[1:]:
        render(name)
