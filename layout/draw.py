import os
import pya

OUT = os.environ.get("OUT", "build/layout")
ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001

L = {name: ly.layer(n, d) for name, (n, d) in {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM1": (126, 0),
    "M1t": (8, 25), "M2t": (10, 25), "M3t": (30, 25), "M4t": (50, 25)}.items()}
VIA_NAME = {"M1": "Metal1", "M2": "Metal2", "M3": "Metal3", "M4": "Metal4", "M5": "Metal5",
            "TM1": "TopMetal1", "PO": "GatPoly"}
_vias = {}


# PRIMITIVES


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(cell, bot, top, x, y):
    key = (bot, top)
    if key not in _vias:
        _vias[key] = ly.create_cell("via_stack", "SG13_dev", {
            "b_layer": VIA_NAME[bot], "t_layer": VIA_NAME[top], "vn_columns": 1, "vn_rows": 1})
    cell.insert(pya.DCellInstArray(_vias[key].cell_index(), pya.DTrans(x, y)))
    order = ["PO", "M1", "M2", "M3", "M4", "M5", "TM1"]
    for mid in order[order.index(bot) + 1:order.index(top)]:
        if mid != "M1" or bot != "PO":
            box(cell, mid, x - 0.15, y - 0.25, x + 0.15, y + 0.25)  # lone pad area


def label(cell, layer, text, x, y):
    cell.shapes(L[layer + "t"]).insert(pya.DText(text, x, y))


class Dev:
    """Kit MOS PCell with a gate bar on top, the even strips on a Metal1 bar below and the odd
    strips on a Metal2 bar. flip mirrors it in y."""

    def __init__(self, kind, w, l, ng=1, flip=False):
        self.kind, self.w, self.l, self.ng, self.flip = kind, w, l, ng, flip
        self.wf = round(w / ng, 3)
        self.pitch = round(l + 0.38, 3)
        self.aw = round(ng * self.pitch + 0.30, 3)

    def place(self, cell, x0, nets):
        """nets is (gate, even, odd). Returns terminals as (net, x, y, direction)."""
        wf, l, p = self.wf, self.l, self.pitch
        fy = (lambda y: wf - y) if self.flip else (lambda y: y)
        pc = ly.create_cell(self.kind, "SG13_dev", {"w": f"{self.w:g}u", "l": f"{l:g}u", "ng": str(self.ng)})
        tr = pya.DTrans(pya.DTrans.M0, x0, wf) if self.flip else pya.DTrans(x0, 0)
        cell.insert(pya.DCellInstArray(pc.cell_index(), tr))
        strips = [0.15 + k * p for k in range(self.ng + 1)]
        gates = [0.34 + j * p + l / 2 for j in range(self.ng)]
        pad = max(0.0, (0.30 - l) / 2)
        # gate bar
        box(cell, "GatPoly", x0 + gates[0] - l / 2 - pad, fy(wf + 0.18), x0 + gates[-1] + l / 2 + pad, fy(wf + 0.48))
        for g in gates:
            via(cell, "PO", "M1", x0 + g, fy(wf + 0.33))
        gx = x0 - 0.35
        box(cell, "M1", gx - 0.145, fy(wf + 0.25), x0 + gates[-1] + 0.13, fy(wf + 0.41))
        via(cell, "M1", "M2", gx, fy(wf + 0.33))
        # even strips
        even, odd = strips[0::2], strips[1::2]
        for x in even:
            box(cell, "M1", x0 + x - 0.08, fy(0), x0 + x + 0.08, fy(-0.55))
        box(cell, "M1", x0 + even[0] - 0.145, fy(-0.54), x0 + even[-1] + 0.08, fy(-0.76))
        via(cell, "M1", "M2", x0 + even[0], fy(-0.65))
        # odd strips
        for x in odd:
            via(cell, "M1", "M2", x0 + x, wf / 2)
            if wf < 0.45:  # Metal1 area of a short strip (M1.d)
                box(cell, "M1", x0 + x - 0.145, wf / 2 - 0.16, x0 + x + 0.145, wf / 2 + 0.16)
        box(cell, "M2", x0 + odd[0] - 0.145, wf / 2 - 0.1, x0 + odd[-1] + 0.145, wf / 2 + 0.1)
        up = -1 if self.flip else 1
        g, e, o = nets
        return [(g, gx, fy(wf + 0.33), up), (e, x0 + even[0], fy(-0.65), -up), (o, x0 + odd[0], wf / 2, 0)]


def ntap(cell, x0, net):
    # Drawn by hand because the ntap1 PCell adds nBuLay.
    box(cell, "Activ", x0, 0, x0 + 0.6, 1.0)
    for y in (0.2, 0.64):
        box(cell, "Cont", x0 + 0.22, y, x0 + 0.38, y + 0.16)
    box(cell, "M1", x0 + 0.07, 0.1, x0 + 0.53, 0.9)
    via(cell, "M1", "M2", x0 + 0.3, 0.5)
    return [(net, x0 + 0.3, 0.5, 0)]


def ptap(cell, x0, net):
    pc = ly.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
    cell.insert(pya.DCellInstArray(pc.cell_index(), pya.DTrans(x0, 0)))
    via(cell, "M1", "M2", x0 + 0.5, 0.5)
    return [(net, x0 + 0.5, 0.5, 0)]


def wire(cell, terms, tracks, both=(), rail=None):
    """Drops a Metal2 line from each terminal to the track of its net. rail(net, x) renames the
    net after the side is chosen, which ties the keeper slice's code input to VSSA."""
    for net, x, y, d in terms:
        sides = tracks[net]
        if d:
            use = ["top" if d > 0 else "bottom"]
        elif net in both and len(sides) > 1:
            use = list(sides)
        else:
            use = [next(iter(sides))] if len(sides) == 1 else ["bottom"]
        land = rail(net, x) if rail else net
        for side in use:
            if side not in tracks[land] or side not in sides:
                raise ValueError(f"{cell.name}: {net} at {x:.2f} has no {side} track")
            ty, layer = tracks[land][side]
            box(cell, "M2", x - 0.1, y, x + 0.1, ty)
            via(cell, "M2", layer, x, ty)


def track(cell, layer, y, x1, x2, w=0.3):
    box(cell, layer, x1, y - w / 2, x2, y + w / 2)


# WDAC
# Two rows of slices face a central channel, row B mirrored below row A. Within the array,
# FP and FN are the only nets between the two VSSA rails, which shield them, and the slices
# of both rows drop onto the same pair. RFG stays on Metal4 at the far side of each row.
# The rows are joined left of the array, clear of the FP/FN pair.
WB = {"U": -1.4, "S": -2.0, "SD": -2.6, "VBP": -3.2, "T": -3.8, "VDDA": -4.6, "VSSA": -5.7}
WT = {"TB": 5.4, "TD": 6.0, "VDDA": 6.8, "VSSA": 7.9, "RFR": 9.0, "RFG": 10.2}
AXIS = -9.2
PAIR = 1.4  # FP above the axis, FN below
PITCH = 25.0
COLUMNS = 16
END = 6.5  # width of the dummy unit source at each row end
NEUT_W = 15.0  # each of XMXP and XMXN, as in cells/wdac.sp
ROW_START = -7.0
JOINS = {"VDDA": -1.0, "VSSA": -1.7, "VBP": -2.4, "SD": -3.1}  # Metal2, row A to row B
GATE_JOINS = {"RFG": -5.4, "RFR": -6.2}  # Metal5


def mirror_y(y):
    return 2 * AXIS - y


def column_x(column):
    return END + (column - 1) * PITCH


def slice_order():
    """Array positions (column, row) of T0 to T30, row +1 being A. T0 sits beside the centre
    and its point image is the keeper slice. The rest follow in point-symmetric pairs whose first
    member alternates in x, so under a linear gradient every odd code is off only by T0's own
    offset and the even codes alternate about it."""
    def where(p):
        return p[0] - (COLUMNS + 1) / 2, p[1] / 2

    first = (COLUMNS // 2, 1)
    keeper = (COLUMNS + 1 - first[0], -1)
    pairs, seen = [], {first, keeper}
    cells = [(c, r) for c in range(1, COLUMNS + 1) for r in (1, -1)]
    for p in sorted(cells, key=lambda p: (abs(where(p)[0]), -p[1])):
        if p not in seen:
            q = (COLUMNS + 1 - p[0], -p[1])
            seen |= {p, q}
            pairs.append((p, q) if where(p)[0] > 0 else (q, p))
    order = [first]
    for k, (p, q) in enumerate(pairs):
        order += [p, q] if k % 2 else [q, p]
    return order, keeper


def slice_tracks(lower):
    """Track map of a row in its own frame. Row B is drawn as row A and placed mirrored, so its
    FP and FN swap sides of the axis here."""
    t = {}
    for net, y in WB.items():
        t.setdefault(net, {})["bottom"] = (y, "M3")
    for net, y in WT.items():
        t.setdefault(net, {})["top"] = (y, "M4" if net in ("RFG", "RFR") else "M3")
    up, down = AXIS + PAIR, AXIS - PAIR
    t["FP"] = {"bottom": (down if lower else up, "M3")}
    t["FN"] = {"bottom": (up if lower else down, "M3")}
    return t


def wdac_slice(name, lower, keeper=False):
    """One unit slice. The keeper has its code input on VSSA, so its unit current always flows
    through the shared dummy pair."""
    c = ly.create_cell(name)
    terms = []
    terms += ptap(c, 0.2, "VSSA")
    terms += Dev("nmos", 0.3, 0.13).place(c, 2.0, ("TB", "VSSA", "TD"))                 # XMDN2
    terms += Dev("nmos", 0.3, 0.13, flip=True).place(c, 3.4, ("T", "VSSA", "TB"))       # XMDN1
    terms += Dev("pmos", 0.6, 0.13, flip=True).place(c, 5.0, ("T", "VDDA", "TB"))       # XMDP1
    terms += Dev("pmos", 0.6, 0.13).place(c, 6.6, ("TB", "VDDA", "TD"))                 # XMDP2
    terms += Dev("pmos", 4.0, 1.0, flip=True).place(c, 8.2, ("VBP", "VDDA", "U"))       # XMU
    terms += ntap(c, 10.4, "VDDA")
    box(c, "NWell", 4.69, -0.6, 11.31, 4.6)
    terms += Dev("pmos", 1.0, 0.13).place(c, 13.5, ("TD", "SD", "U"))                   # XMSD
    terms += ntap(c, 14.9, "SD")
    box(c, "NWell", 13.15, -0.6, 15.81, 1.6)
    terms += Dev("pmos", 1.0, 0.13).place(c, 18.2, ("TB", "S", "U"))                   # XMSA
    terms += Dev("pmos", 1.0, 0.5).place(c, 19.8, ("RFG", "S", "FP"))                   # XMP
    terms += Dev("pmos", 1.0, 0.5).place(c, 21.8, ("RFR", "S", "FN"))                   # XMN
    terms += ntap(c, 23.6, "S")
    box(c, "NWell", 17.7, -0.6, 24.5, 1.6)
    tr = slice_tracks(lower)

    # code input
    box(c, "M1", 3.4 + 0.405 - 0.13, -0.41, 5.0 + 0.405 + 0.13, -0.25)
    rail = (lambda net, x: "VSSA" if net == "T" else net) if keeper else None
    wire(c, terms, tr, both=("VSSA", "VDDA"), rail=rail)
    spans = {}
    for net, x, y, d in terms:
        if net in ("TB", "TD", "U", "S") or (net == "T" and not keeper):
            lo, hi = spans.get(net, (x, x))
            spans[net] = (min(lo, x), max(hi, x))
    for net, (lo, hi) in spans.items():
        track(c, "M3", WT.get(net, WB.get(net)), lo - 0.3, hi + 0.3)
    return c


def wdac_end(name, lower):
    """Dummy unit source with every terminal on VDDA, set 1.9 um in so that its well clears
    the S well of the slice beside it."""
    c = ly.create_cell(name)
    terms = ntap(c, 2.2, "VDDA")
    terms += Dev("pmos", 4.0, 1.0, flip=True).place(c, 3.8, ("VDDA", "VDDA", "VDDA"))
    box(c, "NWell", 1.9, -0.6, 5.79, 4.6)
    wire(c, terms, slice_tracks(lower), both=("VSSA", "VDDA"))
    return c


def wdac_side_a(cell, x):
    terms = []

    # shared dummy pair, SD well
    dp = Dev("pmos", 32.0, 0.5, ng=8)
    well = x + 0.4
    x += 0.7
    for nets in (("VG", "SD", "FP"), ("VG", "SD", "FN")):
        terms += ntap(cell, x, "SD")
        x += 1.6
        terms += dp.place(cell, x, nets)
        x += dp.aw + 0.8
    terms += ntap(cell, x, "SD")
    box(cell, "NWell", well, -0.6, x + 0.91, 1.6)
    return terms, x + 0.91


def wdac_side_b(cell, x):
    terms = []

    # neutralisation and cascode replica source, VDDA well
    well = x
    x += 0.31
    xp = Dev("pmos", NEUT_W, 0.5, ng=5)
    for nets in (("RFG", "FN", "FN"), ("RFR", "FP", "FP")):
        terms += ntap(cell, x, "VDDA")
        x += 1.6
        terms += xp.place(cell, x, nets)
        x += xp.aw + 0.8
    terms += ntap(cell, x, "VDDA")
    x += 1.6
    ru = Dev("pmos", 1.9, 1.0, flip=True)
    terms += ru.place(cell, x, ("VBP", "VDDA", "VCAS"))
    x += ru.aw + 0.8
    terms += ntap(cell, x, "VDDA")
    box(cell, "NWell", well, -0.6, x + 0.91, 4.6)
    return terms, x + 0.91


def folding_diode(cell, x, net):
    fd = Dev("nmos", 40.0, 0.5, ng=40, flip=True)
    terms = ptap(cell, x, "VSSA")
    x += 2.0
    terms += fd.place(cell, x, (net, "VSSA", net))
    x += fd.aw + 0.8
    terms += ptap(cell, x, "VSSA")
    return terms, x + 1.5


def cascode_replica(cell, x):
    x += 0.5
    rk = Dev("nmos", 1.25, 0.3)
    terms = rk.place(cell, x, ("VCAS", "RK", "VCAS"))
    x += rk.aw + 1.2
    rf = Dev("nmos", 1.25, 0.5, flip=True)
    terms += rf.place(cell, x, ("RK", "VSSA", "RK"))
    x += rf.aw + 0.8
    terms += ptap(cell, x, "VSSA")
    return terms, x + 1.5


def wdac_row(name, lower, slices):
    row = ly.create_cell(name)
    for cell, x in slices:
        row.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, 0)))

    # periphery
    x = column_x(COLUMNS + 1) + END + 1.0
    xd = x + 23.0
    terms, x = (wdac_side_b if lower else wdac_side_a)(row, x)
    if x > xd - 0.6:
        raise ValueError(f"{name}: periphery overlaps the folding diode")
    more, x = folding_diode(row, xd, "FN" if lower else "FP")
    terms += more
    if lower:
        more, x = cascode_replica(row, x)
        terms += more
    xend = x
    tr = slice_tracks(lower)
    tr["VG"] = {"top": (WT["TB"], "M3")}
    tr["VCAS"] = {"top": (WT["TD"], "M3")}
    tr["RK"] = {"bottom": (WB["U"], "M3")}
    wire(row, terms, tr, both=("VSSA", "VDDA"))
    spans = {}
    for net, tx, ty, d in terms:
        if net in ("VG", "VCAS", "RK"):
            lo, hi = spans.get(net, (tx, tx))
            spans[net] = (min(lo, tx), max(hi, tx))
    shield_end = xend

    # cascode bias cap: top plate VCAS (TopMetal1), bottom plate VSSA (Metal5)
    if lower:
        xc = xend + 6.0
        cap = ly.create_cell("cmim", "SG13_dev", {"w": "20u", "l": "20u"})
        row.insert(pya.DCellInstArray(cap.cell_index(), pya.DTrans(xc, WT["VSSA"] - 10.0)))
        for k in range(8):
            via(row, "M4", "M5", xc + 1.0 + 2.5 * k, WT["VSSA"])
        xv = xc - 3.0
        box(row, "TM1", xv - 0.82, WT["TD"] - 0.82, xc + 1.0, WT["TD"] + 0.82)
        via(row, "M5", "TM1", xv, WT["TD"])
        via(row, "M3", "M5", xv, WT["TD"])
        spans["VCAS"] = (spans["VCAS"][0], xv)
        shield_end = xc + 21.0
    for net, (lo, hi) in spans.items():
        y = tr[net].get("top", tr[net].get("bottom"))[0]
        track(row, "M3", y, lo - 0.3, hi + 0.3)

    # row tracks
    x0, x1 = ROW_START, xend
    for net in ("SD", "VBP"):
        track(row, "M3", WB[net], x0, x1)
    track(row, "M3", WB["VDDA"], x0, x1, 0.6)
    track(row, "M3", WB["VSSA"], x0, x1, 0.8)
    track(row, "M3", WT["VDDA"], x0, x1, 0.6)
    track(row, "M3", WT["VSSA"], x0, x1, 0.8)
    track(row, "M4", WT["VSSA"], x0, shield_end, 0.8)
    track(row, "M4", WT["RFR"], x0, x1, 0.4)
    track(row, "M4", WT["RFG"], x0, x1, 0.4)
    for xs in [x0 + 0.5 + 25.0 * k for k in range(int((x1 - x0) / 25.0) + 1)]:
        via(row, "M3", "M4", xs, WT["VSSA"])
    for xs in (x0 + 0.3, x1 - 0.3):
        box(row, "M2", xs - 0.1, WB["VSSA"], xs + 0.1, WT["VSSA"])
        via(row, "M2", "M3", xs, WB["VSSA"])
        via(row, "M2", "M3", xs, WT["VSSA"])
    fx = [tx for net, tx, ty, d in terms if net in ("FP", "FN")]
    return row, spans, (min(fx), max(fx))


def wdac():
    top = ly.create_cell("wdac")
    order, _ = slice_order()
    code = {p: k for k, p in enumerate(order)}
    cells = {lower: (wdac_slice("wdac_slice_" + "ab"[lower], lower),
                     wdac_slice("wdac_keeper_" + "ab"[lower], lower, keeper=True),
                     wdac_end("wdac_end_" + "ab"[lower], lower)) for lower in (False, True)}
    rows, spans, reach = {}, {}, []
    for lower in (False, True):
        live, keeper, end = cells[lower]
        r = -1 if lower else 1
        slices = [(end, 0.0), (end, column_x(COLUMNS + 1))]
        for column in range(1, COLUMNS + 1):
            x = column_x(column)
            k = code.get((column, r))
            slices.append((keeper if k is None else live, x))
            if k is not None:
                y = mirror_y(WB["T"]) if lower else WB["T"]
                label(top, "M3", f"T{k}", x + 3.05, y)
        rows[lower], spans[lower], fx = wdac_row("wdac_row_" + "ab"[lower], lower, slices)
        reach += fx
    top.insert(pya.DCellInstArray(rows[False].cell_index(), pya.DTrans(0, 0)))
    top.insert(pya.DCellInstArray(rows[True].cell_index(), pya.DTrans(pya.DTrans.M0, 0, 2 * AXIS)))

    # FP and FN, one pair for both rows
    lo, hi = column_x(1) + 20.5, max(reach) + 0.3
    track(top, "M3", AXIS + PAIR, lo, hi)
    track(top, "M3", AXIS - PAIR, lo, hi)

    # rows joined left of the array
    for net, x in JOINS.items():
        y = WB[net]
        box(top, "M2", x - 0.1, y, x + 0.1, mirror_y(y))
        via(top, "M2", "M3", x, y)
        via(top, "M2", "M3", x, mirror_y(y))
    for net, x in GATE_JOINS.items():
        y = WT[net]
        box(top, "M5", x - 0.2, y, x + 0.2, mirror_y(y))
        via(top, "M4", "M5", x, y)
        via(top, "M4", "M5", x, mirror_y(y))

    # ports
    label(top, "M3", "FP", lo + 0.2, AXIS + PAIR)
    label(top, "M3", "FN", lo + 0.2, AXIS - PAIR)
    for net in ("VBP", "VDDA", "VSSA"):
        label(top, "M3", net, ROW_START + 0.2, WB[net])
    label(top, "M4", "RFG", ROW_START + 0.2, WT["RFG"])
    label(top, "M4", "RFR", ROW_START + 0.2, WT["RFR"])
    label(top, "M3", "VG", spans[False]["VG"][0], WT["TB"])
    label(top, "M3", "VCAS", spans[True]["VCAS"][0], mirror_y(WT["TD"]))
    return top


# MIXER
# The LO chains A and B run as mirror images on the top and bottom channels, and LOA and LOB
# take one Metal4 track index with equal length, so both LO phases see one load.
# The quad and cascode sources carry a few uA and are nodes of 9 to 17 kohm, where a few fF of
# wire put a pole near the LO. Each side's mirrors, cascodes and quad pair therefore form one
# group, the IFP group left of the output crossover and the IFN group on its right. A mirror
# drain meets its cascode in Metal2, and SP, SN, DP and DN take the innermost Metal4 tracks
# with a clear track either side.
MTOP = {"LOP", "LON", "LA", "LAB", "NB", "LOA", "DP", "DN", "IFP", "IFN",
        "GAP", "GAN", "GBP", "GBN", "MAP", "MBP", "MAN", "MBN"}
MBOT = {"FP", "FN", "VCAS", "INT", "INTH", "CHOP", "INTB", "INTD", "INTHB", "INTHD", "CHB", "CHD",
        "LB", "LBB", "NA", "LOB", "SP", "SN"}
RAILS = ("VDDA", "VSSA")
JUMPED = ("MAP", "MAN", "MBP", "MBN")
QUIET = ["SP", "SN", "DP", "DN"]  # in order of track choice
N, P = "nmos", "pmos"
# name, kind, w, l, drain, gate, source
MIXER = [
    ["ptap"],
    ("XMIN1", N, .3, .13, "INTB", "INT", "VSSA"), ("XMIN2", N, .3, .13, "INTD", "INTB", "VSSA"),
    ("XMHN1", N, .3, .13, "INTHB", "INTH", "VSSA"), ("XMHN2", N, .3, .13, "INTHD", "INTHB", "VSSA"),
    ("XMCN1", N, .3, .13, "CHB", "CHOP", "VSSA"), ("XMCN2", N, .3, .13, "CHD", "CHB", "VSSA"),
    ("XMIP1", P, .6, .13, "INTB", "INT", "VDDA"), ("XMIP2", P, .6, .13, "INTD", "INTB", "VDDA"),
    ("XMHP1", P, .6, .13, "INTHB", "INTH", "VDDA"), ("XMHP2", P, .6, .13, "INTHD", "INTHB", "VDDA"),
    ("XMCP1", P, .6, .13, "CHB", "CHOP", "VDDA"), ("XMCP2", P, .6, .13, "CHD", "CHB", "VDDA"),
    ["ntap"],
    ["ptap"],
    ("XMXP1", N, 1, .13, "LOP", "CHB", "LA"), ("XMXP3", N, 1, .13, "LON", "CHD", "LA"),
    ("XMXN1", N, 1, .13, "LON", "CHB", "LB"), ("XMXN3", N, 1, .13, "LOP", "CHD", "LB"),
    ("XMXP2", P, 2, .13, "LOP", "CHD", "LA"), ("XMXP4", P, 2, .13, "LON", "CHB", "LA"),
    ("XMXN2", P, 2, .13, "LON", "CHD", "LB"), ("XMXN4", P, 2, .13, "LOP", "CHB", "LB"),
    ["ntap"],
    ("XMB1N", N, .7, .13, "LAB", "LA", "NA"), ("XMB1M", N, 1, .13, "NA", "INTD", "VSSA"),
    ("XMB3N", N, .7, .13, "LBB", "LB", "NB"), ("XMB3M", N, 1, .13, "NB", "INTD", "VSSA"),
    ["ptap"],
    ("XMB1P", P, .9, .13, "LAB", "LA", "VDDA"), ("XMB1Q", P, .3, .13, "LAB", "INTD", "VDDA"),
    ("XMB3P", P, .9, .13, "LBB", "LB", "VDDA"), ("XMB3Q", P, .3, .13, "LBB", "INTD", "VDDA"),
    ["ntap"],
    ("XMB2N", N, .5, .13, "LOA", "LAB", "VSSA"), ("XMB4N", N, .5, .13, "LOB", "LBB", "VSSA"),
    ("XMB2P", P, .9, .13, "LOA", "LAB", "VDDA"), ("XMB4P", P, .9, .13, "LOB", "LBB", "VDDA"),
    ["ntap"],
    ["ptap"],
    ("XMMAP", N, 1, .5, "MAP", "GAP", "VSSA"), ("XMKAP", N, 1, .3, "SP", "VCAS", "MAP"),
    ("XMMBP", N, 1, .5, "MBP", "GBP", "VSSA"), ("XMKBP", N, 1, .3, "SP", "VCAS", "MBP"),
    ("XMQ1", N, 2, .13, "DP", "LOA", "SP"), ("XMQ2", N, 2, .13, "DN", "LOB", "SP"),
    ("XMOA1", N, 1, .13, "DP", "CHB", "IFP"), ("XMOA3", N, 1, .13, "DN", "CHB", "IFN"),
    ("XMOB1", N, 1, .13, "DP", "CHD", "IFN"), ("XMOB3", N, 1, .13, "DN", "CHD", "IFP"),
    ("XMOA2", P, 2, .13, "DP", "CHD", "IFP"), ("XMOA4", P, 2, .13, "DN", "CHD", "IFN"),
    ("XMOB2", P, 2, .13, "DP", "CHB", "IFN"), ("XMOB4", P, 2, .13, "DN", "CHB", "IFP"),
    ["ntap"],
    ["ptap"],
    ("XMQ3", N, 2, .13, "DN", "LOA", "SN"), ("XMQ4", N, 2, .13, "DP", "LOB", "SN"),
    ("XMMBN", N, 1, .5, "MBN", "GBN", "VSSA"), ("XMKBN", N, 1, .3, "SN", "VCAS", "MBN"),
    ("XMMAN", N, 1, .5, "MAN", "GAN", "VSSA"), ("XMKAN", N, 1, .3, "SN", "VCAS", "MAN"),
    ["ptap"],
    ("XMGAP", N, 1, .13, "FP", "INTD", "GAP"), ("XMGAN", N, 1, .13, "FN", "INTD", "GAN"),
    ("XMGBP", N, 1, .13, "FP", "INTHD", "GBP"), ("XMGBN", N, 1, .13, "FN", "INTHD", "GBN"),
    ("XMDAP", N, .3, .13, "GAP", "INTB", "VSSA"), ("XMDAN", N, .3, .13, "GAN", "INTB", "VSSA"),
    ("XMDBP", N, .3, .13, "GBP", "INTHB", "VSSA"), ("XMDBN", N, .3, .13, "GBN", "INTHB", "VSSA"),
    ["ptap"],
]


def side(net):
    return "top" if net in MTOP else "bottom" if net in MBOT else None


def mixer():
    top = ly.create_cell("mixer")
    terms, wells, x, kind = [], [], 0.0, None
    for item in MIXER:
        what = item[0] if isinstance(item, list) else item[1]
        if what in (P, "ntap") and kind != "p":
            x += 0.5 if kind else 0.0
            wells.append([x - 0.31, None])
            kind = "p"
        elif what in (N, "ptap") and kind == "p":
            wells[-1][1] = x - 0.9 + 0.31
            x += 0.5
            kind = "n"
        kind = kind or "n"
        if what == "ptap":
            terms += ptap(top, x, "VSSA")
            x += 1.0 + 0.9
            continue
        if what == "ntap":
            terms += ntap(top, x, "VDDA")
            x += 0.6 + 0.9
            continue
        name, k, w, l, d, g, s = item
        others = [d, s]
        want = "bottom" if side(g) == "top" else "top"
        even = next((n for n in others if side(n) == want), None) or next(n for n in others if n in RAILS)
        odd = others[1] if even == others[0] else others[0]
        dev = Dev(k, w, l, flip=side(g) == "bottom")
        (gt, et, ot) = dev.place(top, x, (g, even, odd))
        odir = (1 if side(odd) == "top" else -1) if odd not in RAILS else et[3]
        terms += [gt, et, (ot[0], ot[1], ot[2], odir)]
        x += dev.aw + 0.9
    if kind == "p":
        wells[-1][1] = x - 0.9 + 0.31
    for x1, x2 in wells:
        box(top, "NWell", x1, -0.6, x2, 2.6)
    xend = x

    # mirror drains to cascode sources
    for net in JUMPED:
        (x1, y1), (x2, y2) = sorted((tx, ty) for n, tx, ty, d in terms if n == net)
        box(top, "M2", x1 - 0.1, y1, x1 + 0.1, y2 + 0.1)
        box(top, "M2", x1 - 0.1, y2 - 0.1, x2 + 0.1, y2 + 0.1)
    terms = [t for t in terms if t[0] not in JUMPED]

    # track assignment
    spans = {}
    for net, tx, ty, d in terms:
        if net in RAILS:
            continue
        sd = "top" if d > 0 else "bottom" if d < 0 else side(net)
        if sd != side(net):
            raise ValueError(f"mixer: {net} at {tx:.2f} wants {sd}")
        lo, hi = spans.get(net, (tx, tx))
        spans[net] = (min(lo, tx), max(hi, tx))
    rows = {"top": [], "bottom": []}
    index = {}

    def free(sd, i, lo, hi, clear_ok=False):
        used = rows[sd]
        return i < 0 or i >= len(used) or all(
            b < lo - 0.9 or a > hi + 0.9 or (clear_ok and kind == "clear") for a, b, kind in used[i])

    def take(sd, i, lo, hi, kind="net"):
        while len(rows[sd]) <= i:
            rows[sd].append([])
        rows[sd][i].append((lo, hi, kind))

    # A quiet net's neighbour tracks are kept clear of other nets, and two quiet nets may share one.
    def quiet_fits(sd, i, lo, hi):
        return free(sd, i, lo, hi) and free(sd, i - 1, lo, hi, True) and free(sd, i + 1, lo, hi, True)

    def place(net, i, quiet):
        lo, hi = spans[net]
        sd = side(net)
        while not (quiet_fits(sd, i, lo, hi) if quiet else free(sd, i, lo, hi)):
            i += 1
        take(sd, i, lo, hi)
        if quiet:
            for j in (i - 1, i + 1):
                if j >= 0:
                    take(sd, j, lo, hi, "clear")
        index[net] = i

    # quiet nets, then LO lines, then the rest
    for net in QUIET:
        place(net, 0, True)
    i = 0
    while not all(quiet_fits(side(net), i, *spans[net]) for net in ("LOA", "LOB")):
        i += 1
    for net in ("LOA", "LOB"):
        place(net, i, True)
    for net in sorted((n for n in spans if n not in index), key=lambda n: spans[n][0]):
        place(net, 0, False)

    y0 = {"top": 3.3, "bottom": -1.4}
    step = {"top": 0.6, "bottom": -0.6}
    tracks = {net: {side(net): (y0[side(net)] + step[side(net)] * i, "M4" if net in QUIET + ["LOA", "LOB"] else "M3")}
              for net, i in index.items()}
    for sd in ("top", "bottom"):
        yr = y0[sd] + step[sd] * (len(rows[sd]) + 0.5)
        for j, rail in enumerate(RAILS if sd == "top" else RAILS[::-1]):
            tracks.setdefault(rail, {})[sd] = (yr + step[sd] * 2.0 * j, "M3")
    wire(top, terms, tracks, both=RAILS)
    for net, (lo, hi) in spans.items():
        y, layer = tracks[net][side(net)]
        track(top, layer, y, lo - 0.3, hi + 0.3)
    for rail in RAILS:
        for sd, (y, _) in tracks[rail].items():
            track(top, "M3", y, -0.5, xend, 0.8)
            label(top, "M3", rail, -0.3, y)
    for net in ("FP", "FN", "VCAS", "LOP", "LON", "CHOP", "INT", "INTH", "IFP", "IFN"):
        label(top, "M3", net, spans[net][0], tracks[net][side(net)][0])
    return top


# OUTPUT
cells = {"wdac": wdac, "mixer": mixer}
os.makedirs(OUT, exist_ok=True)
only = os.environ.get("CELLS", "wdac mixer").split()
for name in only:
    if name not in cells:
        continue
    top = cells[name]()
    opt = pya.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(os.path.join(OUT, name + ".gds"), opt)
    print("wrote", os.path.join(OUT, name + ".gds"), top.dbbox())
