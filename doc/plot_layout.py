"""Renders build/gds/shadow_core.gds to doc/shadow_core_layout.png (a generated figure).

Run with a Python that has the klayout module: python doc/plot_layout.py [GDS] [PNG]
"""

import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN, bottom to top
SHOWN = [
    ((64, 20), "#c8e6c9", "nwell"),
    ((65, 20), "#2e7d32", "diff"),
    ((65, 44), "#8d6e63", "tap"),
    ((66, 20), "#e53935", "poly"),
    ((66, 13), "#ff8a65", "poly resistor"),
    ((67, 20), "#ab47bc", "li"),
    ((68, 20), "#1e88e5", "met1"),
    ((69, 20), "#fb8c00", "met2"),
    ((70, 20), "#00897b", "met3"),
    ((89, 44), "#fdd835", "capm"),
    ((71, 20), "#5e35b1", "met4"),
    ((72, 20), "#546e7a", "met5"),
]


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/shadow_core.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/shadow_core_layout.png"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), color, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5 if layer not in (64, 89) else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, 760)
    print(f"wrote {png} (generated from {gds})")


if __name__ == "__main__":
    main()
