"""Layout plot for the datasheet."""
import sys

import klayout.lay as lay

# kit layers worth showing, drawn in this order
LAYERS = [
    ("nwell", 64, 20, "#c0c0ff"),
    ("diff", 65, 20, "#40a040"),
    ("tap", 65, 44, "#80c080"),
    ("poly", 66, 20, "#d03030"),
    ("licon", 66, 44, "#303030"),
    ("li1", 67, 20, "#a040c0"),
    ("met1", 68, 20, "#3060e0"),
    ("met2", 69, 20, "#e08020"),
    ("met3", 70, 20, "#20b0b0"),
    ("capm", 89, 44, "#e0e040"),
    ("met4", 71, 20, "#806040"),
]


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(png, width, min(height, 3 * width))
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
