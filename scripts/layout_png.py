# Writes a PNG picture of a cell from its built GDS, in the kit's layer colours.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png [WIDTH_PX]")
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) == 4 else 600

    # view with the kit's layer properties
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties, index, True)
    else:
        print(f"layout_png: {properties} not found, default colours")
    view.max_hier()
    view.zoom_fit()

    # Keep the cell's aspect ratio at the requested width.
    box = view.cellview(index).layout().top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout_png: wrote {png} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    main()
