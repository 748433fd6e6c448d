# Layout picture of the transconductor

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py LAYOUT.gds PICTURE.png WIDTH")
    source, picture, width = sys.argv[1:]
    if not width.isdigit() or int(width) < 1:
        sys.exit(f"plot_layout.py: error: width {width} is not a positive number of pixels")
    width = int(width)
    if not os.path.isfile(source):
        sys.exit(f"plot_layout.py: error: {source} not found")

    # load the layout with the kit's colours
    view = lay.LayoutView()
    try:
        view.load_layout(source, True)
    except RuntimeError as error:
        sys.exit(f"plot_layout.py: error: cannot read {source}: {error}")
    if view.cellview(0).layout().top_cell() is None:
        sys.exit(f"plot_layout.py: error: {source} has no single top cell")
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()

    # keep the layers that show the structure
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
        iterator.next()

    # draw the whole cell at the requested width
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.save_image(picture, width, height)
    print(f"wrote {picture} ({width} x {height})")


if __name__ == "__main__":
    main()
