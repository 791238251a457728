"""Draws a layout's GDS as a small PNG for the docs (KLayout's Python module).
Usage: $PYTHON_EXE tools/layout_png.py build/layout/CELL.gds docs/plots/CELL_layout.png
The picture is generated from the GDS that layout/lahtik_layout.tcl draws; the GDS is not committed."""
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
# layers of sky130 (GDS layer/datatype): drawing layers only, in a few plain colours
colours = {(64, 20): "#a0d0ff", (65, 20): "#50c050", (66, 20): "#d04040", (67, 20): "#6060ff",
           (68, 20): "#c080ff", (69, 20): "#ffa040", (70, 20): "#40c0c0", (94, 20): "#c0c000"}
view.clear_layers()
for (layer, datatype), colour in colours.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 900, 520)
print(f"wrote {png}")
