# Oscillator core layout picture
# doc/plots/vco_core_layout.png is written by this script (make layout-plot) from build/gds/vco_core.gds.

import sys

import klayout.db as db
import klayout.lay as lay

# Layer, colour and stipple, drawn bottom up
LAYERS = [
    ("NWell", 31, 0, 0xd8d8d8, 1),
    ("Activ", 1, 0, 0x3cb043, 0),
    ("GatPoly", 5, 0, 0xd03030, 0),
    ("PolyRes", 128, 0, 0x8e44ad, 0),
    ("Metal1", 8, 0, 0x1f6fd1, 5),
    ("Metal2", 10, 0, 0xc9a227, 9),
    ("Metal3", 30, 0, 0x16a5a5, 10),
    ("Metal4", 50, 0, 0x9b59b6, 11),
    ("Metal5", 67, 0, 0xe67e22, 12),
    ("MIM", 36, 0, 0x7f5a3a, 1),
    ("TopMetal1", 126, 0, 0x5d6d7e, 13),
    ("TopMetal2", 134, 0, 0x2c3e50, 14),
]
NOTE = (255, 0)

# Block names and where they go (um)
BLOCKS = [
    ("cross-coupled pair", 0.0, 49.0),
    ("tail (outp)", -30.0, 25.0),
    ("tail (outn)", 30.0, 25.0),
    ("coupling", 0.0, 19.0),
    ("capacitor", 0.0, 15.0),
    ("coupler low", -29.0, 87.0),
    ("coupler low", 29.0, 87.0),
    ("coupler high", -26.5, 111.5),
    ("coupler high", 26.5, 111.5),
    ("bank units", -26.0, 155.2),
    ("bank units", 26.0, 155.2),
    ("switches", 0.0, 155.2),
    ("pull-ups", -50.5, 140.0),
    ("pull-ups", 50.5, 140.0),
    ("varactors", -13.0, 91.0),
    ("varactors", 13.0, 91.0),
    ("fixed", 0.0, 101.5),
    ("inverters", 0.0, 79.5),
    ("control, bias and supply lines", 0.0, 66.0),
]


def main(source, target):
    print(f"plot_vco_core: reading {source}")
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # Add the block names as large texts on a layer of their own
    note = layout.layer(*NOTE)
    for text, x, y in BLOCKS:
        label = db.DText(text, db.DTrans(db.DVector(x, y)), 2.2, 1)
        label.halign = db.HAlign.HAlignCenter
        label.valign = db.VAlign.VAlignCenter
        top.shapes(note).insert(label)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    view.set_config("apply-text-trans", "true")
    view.show_layout(layout, False)
    for name, number, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    node = lay.LayerPropertiesNode()
    node.source = f"{NOTE[0]}/{NOTE[1]}@1"
    node.name = "blocks"
    node.fill_color = 0x000000
    node.frame_color = 0x000000
    node.text_color = 0x000000
    view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(3.0, 3.0))
    view.save_image(target, 900, 1060)
    print(f"plot_vco_core: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_vco_core.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
