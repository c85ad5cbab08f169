import os
import sys

import klayout.db as db     # KLayout's Python module: run with $PYTHON_EXE on this machine
import klayout.lay as lay


# A PNG of a layout from the GDS that `make layout` writes (build/layout/BLOCK.gds)
def main(gds, png, width=1400):
    # layers and colours: the kit's own KLayout layer properties
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout at {gds} (make layout)")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = int(width * (box.height() + 2.0) / (box.width() + 2.0))
    view.save_image(png, width, height)
    print(f"wrote {png}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    # $PYTHON_EXE doc/layout_png.py build/layout/vco_core.gds doc/vco_core_layout.png draws the
    # VCO core's; make layout_png draws the other blocks', 700 pixels wide
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
