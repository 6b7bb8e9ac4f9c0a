"""Renders a GDS to a small PNG for the documents."""

import sys

import klayout.lay as lay

SHOWN = {
    (64, 20): ("#80a0ff", 1),   # nwell
    (65, 20): ("#40c040", 0),   # diff
    (65, 44): ("#60a060", 0),   # tap
    (66, 20): ("#ff4040", 0),   # poly
    (67, 20): ("#c080ff", 1),   # li
    (68, 20): ("#4060ff", 1),   # met1
    (69, 20): ("#ff80c0", 1),   # met2
    (70, 20): ("#40e0e0", 1),   # met3
    (89, 44): ("#e0c040", 1),   # capm
    (71, 20): ("#a0a000", 1),   # met4
}


def render(gds, png, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), (colour, dither) in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, int(height * box.width() / box.height()) + 20, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2])
