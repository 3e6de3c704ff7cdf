# ============================================================================
# png.py: a GDS top cell drawn into a small PNG
# ============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

# ---- settings --------------------------------------------------------------
WIDTH_PIXELS   = 800
HEIGHT_PIXELS  = 800
LAYER_COLOURS  = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
SIZE_LIMIT     = 200_000
HIDDEN_LAYERS  = ("235/4",)


def main(gds_path, png_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds_path, False)
    if os.path.exists(LAYER_COLOURS):
        view.load_layer_props(LAYER_COLOURS)

    # Hide the boundary layer: its fill covers the whole cell
    for node in view.each_layer():
        if node.source.split("@")[0] in HIDDEN_LAYERS:
            node.visible = False
    view.max_hier()
    view.zoom_fit()

    # Follow the cell's aspect ratio within the largest picture
    cell_box = view.cellview(0).cell.dbbox()
    aspect = cell_box.height() / max(cell_box.width(), 1e-3)
    width, height = WIDTH_PIXELS, HEIGHT_PIXELS
    if aspect > 1:
        width = max(int(HEIGHT_PIXELS / aspect), 100)
    else:
        height = max(int(WIDTH_PIXELS * aspect), 100)
    view.resize(width, height)
    view.zoom_fit()

    # Shrink the picture until it fits the size limit
    while True:
        view.save_image_with_options(png_path, width, height, 0, 0, 0, db.DBox(), False)
        if os.path.getsize(png_path) < SIZE_LIMIT or width < 200:
            break
        width, height = int(width * 0.8), int(height * 0.8)
        view.resize(width, height)
        view.zoom_fit()
    print(f"{png_path}: {width}x{height}, {os.path.getsize(png_path)} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
