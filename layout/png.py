import os
import pya

SRC = os.environ.get("OUT", "build/layout")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = {"wdac": 2400, "mixer": 1400}  # pixels

for name, width in WIDTH.items():
    layout = pya.Layout()
    layout.read(os.path.join(SRC, name + ".gds"))
    cell = layout.cell(name)

    # drawn layers only, so that labels and pins do not clutter the picture
    for li in layout.layer_indexes():
        if layout.get_info(li).datatype != 0:
            layout.clear_layer(li)

    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(LYP)
    view.active_cellview().cell = cell
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    b = cell.dbbox()
    height = max(120, int(width * b.height() / b.width()))
    os.makedirs("doc", exist_ok=True)
    out = os.path.join("doc", name + ".png")
    view.save_image_with_options(out, width, height, 0, 0, 0, b.enlarged(1.0, 1.0), False)
    print("wrote", out, os.path.getsize(out), "bytes")
