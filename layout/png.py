# Writes a small PNG of each drawn layout into doc/ (run by `make layout-png`).
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py
# The long wdac row is cut into STRIPES pieces stacked one above another.
import os
import pya

SRC = os.environ.get("OUT", "build/layout")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
JOBS = {"wdac": (4, 1400), "mixer": (1, 1400)}

for name, (stripes, width) in JOBS.items():
    src = pya.Layout()
    src.read(os.path.join(SRC, name + ".gds"))
    cell = src.cell(name)
    box = cell.bbox()
    view_ly = pya.Layout()
    view_ly.dbu = src.dbu
    top = view_ly.create_cell(name + "_view")
    piece = (box.width() + stripes - 1) // stripes
    gap = box.height() // 4
    for li in src.layer_indexes():
        info = src.get_info(li)
        if info.datatype not in (0,):
            continue
        region = pya.Region(cell.begin_shapes_rec(li))
        target = view_ly.layer(info)
        for k in range(stripes):
            clip = pya.Box(box.left + k * piece, box.bottom, box.left + (k + 1) * piece, box.top)
            part = region & pya.Region(clip)
            part.move(-k * piece, -(k * (box.height() + gap)))
            top.shapes(target).insert(part)
    view = pya.LayoutView()
    view.show_layout(view_ly, False)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    b = top.dbbox()
    height = max(120, int(width * b.height() / b.width()))
    os.makedirs("doc", exist_ok=True)
    out = os.path.join("doc", name + ".png")
    view.save_image_with_options(out, width, height, 0, 0, 0, b.enlarged(1.0, 1.0), False)
    print("wrote", out, os.path.getsize(out), "bytes")
