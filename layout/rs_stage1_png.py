# Render build/layout/rs_stage1.gds to a PNG: python3 layout/rs_stage1_png.py OUT.png [x0 y0 x1 y1]
import sys
import klayout.db as db
import klayout.lay as lay

out = sys.argv[1]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout("build/layout/rs_stage1.gds")
view.max_hier()

# sky130 GDS layers: (layer, datatype, colour)
layers = [
    (64, 20, "#c0c0ff"),   # nwell
    (65, 20, "#40c040"),   # diff
    (66, 20, "#ff4040"),   # poly
    (67, 20, "#a0a0a0"),   # li
    (68, 20, "#4040ff"),   # met1
    (69, 20, "#ff40ff"),   # met2
    (70, 20, "#40c0c0"),   # met3
    (71, 20, "#c08040"),   # met4
    (89, 44, "#404040"),   # capm
    (66, 13, "#ff8000"),   # poly resistor marker
]
view.clear_layers()
for layer, datatype, colour in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)

if len(sys.argv) == 6:
    x0, y0, x1, y1 = map(float, sys.argv[2:])
    view.zoom_box(db.DBox(x0, y0, x1, y1))
    view.save_image(out, 1600, int(1600 * (y1 - y0) / (x1 - x0)))
else:
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(out, 1600, int(1600 * box.height() / box.width()) + 20)
