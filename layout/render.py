# Layout picture of a drawn cell

import os
import sys

import pya

gds = globals().get("gds") or sys.exit("render: give -rd gds=FILE")
png = globals().get("png") or sys.exit("render: give -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"render: no layout at {gds}")

# show wells, diffusion, poly and the routing layers, each in its own colour
colours = [
    ((64, 20), 0xd8e8d0, "nwell"), ((65, 20), 0x2e8b57, "diff"), ((65, 44), 0x6a3d9a, "tap"),
    ((66, 20), 0xd62728, "poly"), ((67, 20), 0x8c6d31, "li1"), ((68, 20), 0x1f77b4, "met1"),
    ((69, 20), 0xff7f0e, "met2"), ((70, 20), 0x9467bd, "met3"), ((71, 20), 0x17becf, "met4"),
    ((89, 44), 0xe377c2, "capm"),
]
view = pya.LayoutView()
index = view.load_layout(gds, False)
for (layer, datatype), colour, name in colours:
    node = pya.LayerPropertiesNode()
    node.source = f"{name} {layer}/{datatype}@{index + 1}"
    node.fill_color = colour
    node.frame_color = colour
    node.dither_pattern = 0 if name == "nwell" else 1
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# write it small enough for the repository
print(f"render: writing {png}")
view.save_image_with_options(png, 1400, 1020, 1, 2, 0, pya.DBox(), False)
size = os.path.getsize(png)
print(f"render: {png} is {size // 1024} kB")
if size > 300 * 1024:
    sys.exit("render: the picture is over 300 kB")
