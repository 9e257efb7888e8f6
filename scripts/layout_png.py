"""Draw doc/input_core_layout.png, the picture of the input core layout, from its GDS"""

import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#6a8fd0", 0.25, "nwell"),
    ((65, 20), "#2f9e44", 0.55, "diff"),
    ((65, 44), "#7fc97f", 0.55, "tap"),
    ((66, 20), "#d6336c", 0.65, "poly"),
    ((67, 20), "#a855f7", 0.35, "li"),
    ((68, 20), "#1c7ed6", 0.4, "met1"),
    ((69, 20), "#f08c00", 0.4, "met2"),
    ((70, 20), "#12b886", 0.4, "met3"),
    ((71, 20), "#868e96", 0.3, "met4"),
]


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    for (layer, datatype), color, _alpha, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1 if name in ("nwell", "met4") else 0
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    cell = view.cellview(index).layout().top_cell()
    box = cell.dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"layout_png: {png}, {width} x {height} pixels")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
