# Generates doc/int1_core_layout.png from the int1 core GDS

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=1600):
    if not os.path.isfile(gds):
        sys.exit(f"no layout at {gds}; run make layout first")

    # load with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # keep the aspect ratio of the cell
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"wrote {png}: {width} x {height} pixels, {os.path.getsize(png) // 1024} kB, "
          f"cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: int1_core_png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
