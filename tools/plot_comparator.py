"""Comparator layout plot"""

# Run by klayout -zz with -rd gds=FILE -rd png=FILE
import pya

# Layers drawn, bottom first: name, layer, datatype, colour, dither pattern
LAYERS = [
    ("NWell", 31, 0, 0x8fb8de, 0),
    ("pSD", 14, 0, 0xe8c070, 1),
    ("Activ", 1, 0, 0x2fa84f, 5),
    ("GatPoly", 5, 0, 0xd62728, 0),
    ("Cont", 6, 0, 0x000000, 0),
    ("Metal1", 8, 0, 0x1f3fbf, 9),
    ("Metal2", 10, 0, 0xb040c0, 10),
    ("Metal3", 30, 0, 0xd08020, 11),
    ("Metal4", 50, 0, 0x208080, 12),
    ("Metal5", 67, 0, 0x707070, 13),
    ("MIM", 36, 0, 0xc02060, 3),
    ("TopMetal1", 126, 0, 0xa0a000, 14),
    ("Metal2 labels", 10, 2, 0x000000, 1),
]

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.clear_layers()
for name, number, datatype, colour, pattern in LAYERS:
    props = pya.LayerPropertiesNode()
    props.name = name
    props.source = f"{number}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.zoom_fit()

print(f"Writing {png}")  # noqa: F821
view.save_image_with_options(png, 560, 1000, 0, 2, 0, pya.DBox(), False)  # noqa: F821
