"""Renders drawn blocks' GDS to a PNG (a generated figure).

Run with a Python that has the klayout module:
    python doc/plot_layout.py GDS PNG                 one block
    python doc/plot_layout.py --row PNG GDS GDS ...   the blocks side by side, at one scale,
                                                      each named under its outline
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


def side_by_side(paths, gap=20.0):
    """One layout holding each file's top cell, left to right, bottoms aligned."""
    joined = db.Layout()
    joined.dbu = 0.001
    top = joined.create_cell("drawn_blocks")
    x = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = joined.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        text = db.DText(source.name, x, -6.0)
        top.shapes(joined.layer(LABEL, 0)).insert(text)
        x += box.width() + gap
    return joined


# the layer that names each block under its outline in a row
LABEL = 255


def render(view, png):
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "false")
    view.clear_layers()
    for (layer, datatype), color, name in SHOWN + [((LABEL, 0), "#000000", "names")]:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5 if layer not in (64, 89) else 2
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()


def main():
    view = lay.LayoutView()
    if len(sys.argv) > 1 and sys.argv[1] == "--row":
        png, paths = sys.argv[2], sys.argv[3:]
        joined = side_by_side(paths)
        view.show_layout(joined, True)
        render(view, png)
        view.save_image(png, 1400, 420)
    else:
        gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/shadow_core.gds"
        png = sys.argv[2] if len(sys.argv) > 2 else "doc/shadow_core_layout.png"
        paths = [gds]
        view.load_layout(gds, True)
        render(view, png)
        view.save_image(png, 900, 760)
    print(f"wrote {png} (generated from {', '.join(paths)})")


if __name__ == "__main__":
    main()
