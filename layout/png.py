# Writes the committed pictures doc/wdac.png, doc/mixer.png and doc/controller.png.
import os
import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
LAYOUTS = os.environ.get("OUT", "build/layout")
FLOW = os.environ.get("WORK", "build/flow")
ROUTING = {8, 19, 10, 29, 30, 49, 50, 66, 67, 125, 126, 133, 134}  # Metal1 to TopMetal2 and their vias

# name: GDS, top cell, width in pixels, layers kept (None keeps every drawn layer)
PICTURES = {
    "wdac": (os.path.join(LAYOUTS, "wdac.gds"), "wdac", 2400, None),
    "mixer": (os.path.join(LAYOUTS, "mixer.gds"), "mixer", 1400, None),
    "controller": (os.path.join(FLOW, "results/ihp-sg13g2/sensor_ctrl/base/6_final.gds"), "sensor_ctrl", 600, ROUTING),
}

for name in os.environ.get("PICTURES", "wdac mixer").split():
    gds, top, width, kept = PICTURES[name]
    layout = pya.Layout()
    layout.read(gds)
    cell = layout.cell(top)

    # The controller keeps only its routing, so that the cells' devices and fill do not hide it.
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0 or (kept is not None and info.layer not in kept):
            layout.clear_layer(index)

    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(LYP)
    view.active_cellview().cell = cell
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    box = cell.dbbox()
    height = max(120, int(width * box.height() / box.width()))
    os.makedirs("doc", exist_ok=True)
    out = os.path.join("doc", name + ".png")
    view.save_image_with_options(out, width, height, 0, 0, 0, box.enlarged(1.0, 1.0), False)
    print("wrote", out, os.path.getsize(out), "bytes")
