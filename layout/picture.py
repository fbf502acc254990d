"""Picture of the drawn core"""

import sys

import klayout.lay as lay

LAYERS = {
    (1, 0): "#80c080",
    (5, 0): "#d04040",
    (128, 0): "#e0a030",
    (31, 0): "#c0c0ff",
    (8, 0): "#4060d0",
    (10, 0): "#b040b0",
    (30, 0): "#30a0a0",
    (50, 0): "#808000",
    (36, 0): "#606060",
    (126, 0): "#a08060",
}


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.clear_layers()

    # Show the main layers, lower ones first
    for (layer, datatype), colour in LAYERS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 900)
    print(f"wrote {target}")


if __name__ == "__main__":
    main(*sys.argv[1:])
