import os
import sys

kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[0:0] = [kit, kit + "/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds"
PICTURE = sys.argv[2] if len(sys.argv) > 2 else None

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")
pcells = {}


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def shapes(cell, layer):
    return sorted((shape.bbox().to_dtype(layout.dbu) for shape in
                   db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).each()),
                  key=lambda found: (found.left, found.bottom))


# terminals: (net, x, y, level); level 2 stubs rise on Metal2 to the track, level 4 ones run on Metal4
terminals = []


def via1_pad(x, y):
    box("Metal1", x - 0.145, y - 0.17, x + 0.145, y + 0.17)
    square("Via1", x, y, 0.19)


def terminal(net, x, y, level):
    via1_pad(x, y)
    if level == 4:
        for metal, via in (("Metal2", "Via2"), ("Metal3", "Via3")):
            box(metal, x - 0.15, y - 0.25, x + 0.15, y + 0.25)
            square(via, x, y, 0.19)
    terminals.append((net, x, y, level))


# one block is a single device or a series stack of equal units sharing their contacts
def block(kind, w, l, ng, nets, x, y, units=1):
    left, gate, right = nets
    cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
    strips = [found for found in shapes(cell, "Metal1") if found.height() > 0.2]
    strips = sorted({(round(found.left, 3), found) for found in strips}, key=lambda pair: pair[0])
    strips = [found for _, found in strips]
    pitch = strips[-1].center().x - strips[0].center().x
    for unit in range(units):
        place(cell, x + unit * pitch, y)

    # gate bar and contact
    activ_top = max(found.top for found in shapes(cell, "Activ"))
    poly = shapes(cell, "GatPoly")
    poly_top = max(found.top for found in poly)
    bar = max(activ_top + 0.07, poly_top - 0.1)
    gate_y = y + bar
    right_gate = x + (units - 1) * pitch + max(found.right for found in poly)
    box("GatPoly", x - 0.61, gate_y, right_gate, gate_y + 0.16)
    box("GatPoly", x - 0.61, gate_y - 0.07, x - 0.31, gate_y + 0.23)
    square("Cont", x - 0.46, gate_y + 0.08, 0.16)
    box("Metal1", x - 0.62, gate_y - 0.07, x - 0.30, gate_y + 0.23)
    level = 4 if kind == "pmos" else 2
    terminal(gate, x - 0.46, gate_y + 0.08, level)

    # even strips on the left net, odd ones on the right
    if units == 1 and ng > 1:
        low = [found for index, found in enumerate(strips) if index % 2 == 0]
        high = [found for index, found in enumerate(strips) if index % 2 == 1]
        for found in low:
            box("Metal1", x + found.left, y - 0.62, x + found.right, y + found.top)
        box("Metal1", x + low[0].left, y - 0.62, x + low[-1].right, y - 0.46)
        for found in high:
            box("Metal1", x + found.left, y + found.bottom, x + found.right, gate_y + 0.56)
        box("Metal1", x + high[0].left, gate_y + 0.4, x + high[-1].right, gate_y + 0.56)
        terminal(left, x + low[0].center().x, y + 0.15, level)
        terminal(right, x + high[0].center().x, y + 0.15, level)
    else:
        terminal(left, x + strips[0].center().x, y + 0.15, level)
        terminal(right, x + (units - 1) * pitch + strips[-1].center().x, y + 0.15, level)

        # shared contacts inside a stack would be under the minimum Metal1 area
        for unit in range(1, units):
            centre = x + unit * pitch + strips[0].center().x
            box("Metal1", centre - 0.08, y - 0.14, centre + 0.08, y + 0.44)


def ntap(net, x, y):
    box("Activ", x - 0.18, y - 0.18, x + 0.18, y + 0.18)
    square("Cont", x, y, 0.16)
    terminal(net, x, y, 4)


def ptap(x, y):
    place(pcell("ptap1", w="0.78u", l="0.78u"), x - 0.39, y - 0.39)
    terminal("VSS", x, y, 2)


def well(x1, y1, x2, y2):
    box("NWell", x1, y1, x2, y2)


# placement, x of each block's first source strip or of each tap. The integrator's resets, switches
# and leak devices, the OFF follower and its limit sit above and beside the array's INT and FB
# outlets, and the level shift lies by the OFF follower, because the extracted wiring on INT, GOFF
# and SHIFT cost the first drawn core its step at 10 pA and its wake-up (the design failures)
NMOS_ROW = [
    ("ptap", 1.00),
    ("mfb", "nmos", 0.15, 0.13, 1, 4, ("VDDS", "FB", "PD"), 2.61),
    ("mn", "nmos", 0.15, 10, 1, 1, ("AMP", "PD", "VSS"), 6.41),
    ("pd_clamp", "nmos", 0.15, 2, 1, 1, ("AMP", "EN_N", "VSS"), 18.37),
    ("mon", "nmos", 0.15, 0.5, 1, 14, ("DON", "AMP", "FB"), 22.33),
    ("ptap", 36.78),
    ("ptap", 50.89),
    ("reset_top_on", "nmos", 0.15, 0.13, 1, 1, ("MID_ON", "RST_ON", "INT_ON"), 52.50),
    ("reset_top_off", "nmos", 0.15, 0.13, 1, 1, ("MID_OFF", "RST_OFF", "INT_OFF"), 54.59),
    ("reset_bottom_off", "nmos", 0.15, 0.13, 1, 1, ("MID_OFF", "RST_OFF", "VREST"), 56.68),
    ("reset_bottom_on", "nmos", 0.15, 0.13, 1, 1, ("MID_ON", "RST_ON", "VREST"), 58.77),
    ("ptap", 60.63),
    ("limn", "nmos", 0.15, 0.13, 1, 16, ("DOFF", "VLIMN", "LOFF"), 62.24),
    ("ptap", 74.74),
    ("fol", "nmos", 10.5, 0.5, 70, 1, ("VDDS", "AMP", "SHIFT"), 76.35),
    ("ptap", 143.44),
    ("sink", "nmos", 0.15, 0.13, 1, 16, ("GOFF", "VAB", "VSS"), 145.05),
    ("ptap", 155.46),
    ("set_off_pass", "nmos", 0.15, 0.13, 1, 8, ("VLIMN", "RUN", "SET_OFF"), 157.07),
    ("set_off_low", "nmos", 0.15, 0.13, 1, 8, ("SET_OFF", "RUN_N", "VSS"), 163.15),
    ("ptap", 169.00),
]

# each well opens with its tap, and the shift is drawn as two halves of 35 fingers with a tap
# between, because one 66 um device leaves its middle more than 20 um from a well tie (LU.a)
PMOS_ROW = [
    ("well", "VDD", 2.00),
    ("header", "pmos", 0.5, 2, 1, 1, ("VDDS", "EN_N", "VDD"), 3.10),
    ("mp", "pmos", 0.3, 5, 1, 1, ("AMP", "VPR", "VDDS"), 7.00),
    ("bypass", "pmos", 0.15, 2, 1, 1, ("NTOP", "RUN", "VDD"), 13.90),
    ("well", "SET_DRAIN", 26.49),
    ("set_switch", "pmos", 0.15, 8, 1, 1, ("SETTLE", "RUN", "SET_DRAIN"), 27.59),
    ("well", "INT_ON", 50.44),
    ("swon", "pmos", 0.15, 0.5, 1, 1, ("NCOPY", "RUN_N", "INT_ON"), 51.89),
    ("well", "INT_OFF", 55.83),
    ("swoff", "pmos", 0.15, 0.5, 1, 1, ("LOFF", "RUN_N", "INT_OFF"), 56.93),
    ("well", "FB", 60.87),
    ("moff", "pmos", 0.15, 7, 1, 1, ("DOFF", "GOFF", "FB"), 61.97),
    ("well", "DOFF", 73.61),
    ("set_off", "pmos", 0.15, 2, 1, 1, ("SETTLE", "SET_OFF", "DOFF"), 74.71),
    ("well", "SHIFT", 80.15),
    ("shift_left", "pmos", 5.25, 0.5, 35, 1, ("SHIFT", "GOFF", "GOFF"), 81.25),
    ("tap", "SHIFT", 115.25),
    ("shift_right", "pmos", 5.25, 0.5, 35, 1, ("SHIFT", "GOFF", "GOFF"), 116.35),
    ("tap", "SHIFT", 150.35),
]

# long devices in a row of their own above, stubs passing between those of the row below; the ON
# mirror and settle copy stacks join them, because their wells are on VDD
LONG_ROW = [
    ("well", "VDD", 2.00),
    ("limp", "pmos", 0.15, 8, 1, 3, ("VDD", "VLIMP", "NTOP"), 4.25),
    ("tap", "VDD", 30.67),
    ("diode", "pmos", 0.15, 8, 1, 2, ("DON", "DON", "NTOP"), 31.77),
    ("copy", "pmos", 0.15, 8, 1, 2, ("NCOPY", "DON", "NTOP"), 54.80),
    ("tap", "VDD", 72.78),
    ("set_copy", "pmos", 0.15, 8, 1, 2, ("SET_DRAIN", "DON", "NTOP"), 76.51),
    ("tap", "VDD", 94.49),
    ("goffup", "pmos", 0.15, 16, 1, 1, ("GOFF", "EN", "VDD"), 95.59),
    ("tap", "VDD", 112.98),
]

# the two leak devices in a row of their own above, meeting at the integrator switches, so that
# INT_ON and INT_OFF stay short
LEAK_ROW = [
    ("well", "VDD", 23.84),
    ("leak_on", "pmos", 0.15, 28, 1, 1, ("VREST", "VLEAK", "INT_ON"), 24.94),
    ("tap", "VDD", 57.53),
    ("leak_off", "pmos", 0.15, 28, 1, 1, ("INT_OFF", "VLEAK", "VREST"), 58.93),
    ("tap", "VDD", 88.55),
]

# PD, FB, AMP, DON, SHIFT and GOFF sit between quiet tracks, and INT_ON and INT_OFF run on top,
# nearest the p rows, with an empty track on either side
TRACKS = ["VSS", "MID_ON", "MID_OFF", "RST_ON", "RST_OFF", "VAB", "PD", "", "VPR", "", "FB", "", "VDDS", "",
          "AMP", "", "EN_N", "", "DON", "", "SHIFT", "", "GOFF", "", "VLIMN", "DOFF", "LOFF", "", "SET_DRAIN", "RUN", "SET_OFF",
          "RUN_N", "NTOP", "VLIMP", "NCOPY", "SETTLE", "EN", "VLEAK", "VDD", "VREST", "", "INT_ON", "",
          "INT_OFF", ""]
TRACK_BASE = 2.0
TRACK_PITCH = 0.5
ROW_P = TRACK_BASE + TRACK_PITCH * len(TRACKS) + 1.2
ROW_LONG = ROW_P + 4.8
ROW_LEAK = ROW_LONG + 4.8

PORTS = ["VDD", "VSS", "PD", "EN", "EN_N", "RUN", "RUN_N", "VPR", "VAB", "VLIMP", "VLIMN", "VLEAK",
         "VREST", "RST_ON", "RST_OFF", "INT_ON", "INT_OFF", "SETTLE"]


def track_y(net):
    return TRACK_BASE + TRACK_PITCH * TRACKS.index(net)


def draw_row(row, y):
    wells, group = [], None
    for entry in row:
        if entry[0] == "ptap":
            ptap(entry[1], y + 0.15)
        elif entry[0] == "tap":
            ntap(entry[1], entry[2], y + 0.15)
            group[2] = max(group[2], entry[2] + 0.18 + 0.31)
        elif entry[0] == "well":
            ntap(entry[1], entry[2], y + 0.15)
            group = [entry[2] - 0.18 - 0.31, y - 0.31, entry[2], y + 0.31]
            wells.append(group)
        else:
            name, kind, w, l, ng, units, nets, x = entry
            block(kind, w, l, ng, nets, x, y, units)
            if group:
                cell = pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng)
                extent = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Activ"]))).bbox().to_dtype(layout.dbu)
                strips = sorted({found.center().x for found in shapes(cell, "Metal1")})
                group[2] = x + (units - 1) * (strips[-1] - strips[0]) + extent.right + 0.31
                group[3] = max(group[3], y + extent.top + 0.31)
    for x1, y1, x2, y2 in wells:
        well(x1, y1, x2, y2)


draw_row(NMOS_ROW, 0.0)

# a substrate tie below the middle of the shift's follower, whose 66 um of active leave the middle
# more than 20 um from the row's ties at its ends (LU.b); below, it adds no length to AMP, VDDS or SHIFT
_, kind, w, l, ng, _, _, x = next(entry for entry in NMOS_ROW if entry[0] == "fol")
follower = db.Region(pcell(kind, w=f"{w}u", l=f"{l}u", ng=ng).begin_shapes_rec(layout.layer(*LAYERS["Activ"])))
ptap(x + follower.bbox().to_dtype(layout.dbu).center().x, -1.2)
draw_row(PMOS_ROW, ROW_P)
draw_row(LONG_ROW, ROW_LONG)
draw_row(LEAK_ROW, ROW_LEAK)


# capacitor array: a ring of dummies around 25 units, the FB-to-PD units in common centroid about
# the middle unit; both C_int units sit in the top inner row, so that their outlets cross only the
# dummy ring and not the FB units (2.9 fF from INT_ON to FB in the first drawn core)
PITCH = 5.6
UNIT = 3.8
ARRAY_X = 41.3
ARRAY_Y = -42.4
INNER = {(3, 1): "CX", (3, 2): "CX", (3, 3): "CX", (3, 4): "CX", (3, 5): "CX", (2, 4): "CX", (4, 2): "CX",
         (2, 5): "INT_ON", (4, 5): "INT_OFF"}
TOP_NET = {"DUMMY": "VSS", "C": "FB", "CX": "FB", "INT_ON": "INT_ON", "INT_OFF": "INT_OFF"}
BOTTOM_NET = {"DUMMY": "VSS", "C": "VSS", "CX": "PD", "INT_ON": "VSS", "INT_OFF": "VSS"}


def unit_kind(i, j):
    if i in (0, 6) or j in (0, 6):
        return "DUMMY"
    return INNER.get((i, j), "C")


def mim(i, j):
    return ARRAY_X + i * PITCH, ARRAY_Y + j * PITCH


def centre(i, j):
    x, y = mim(i, j)
    return x + UNIT / 2, y + UNIT / 2


unit_cell = pcell("cmim", w=f"{UNIT}u", l=f"{UNIT}u")
for i in range(7):
    for j in range(7):
        x, y = mim(i, j)
        place(unit_cell, x, y)
        kind = unit_kind(i, j)

        # bridges to the right and upper neighbours: bottom plates of one net, and top plates
        # of the inner FB units or of the ring
        for di, dj in ((1, 0), (0, 1)):
            if i + di > 6 or j + dj > 6:
                continue
            other = unit_kind(i + di, j + dj)
            if BOTTOM_NET[other] == BOTTOM_NET[kind]:
                if di:
                    box("Metal5", x + UNIT + 0.6, y - 0.6, x + PITCH - 0.6, y + UNIT + 0.6)
                else:
                    box("Metal5", x - 0.6, y + UNIT + 0.6, x + UNIT + 0.6, y + PITCH - 0.6)
            if TOP_NET[other] == TOP_NET[kind] and (other == "DUMMY") == (kind == "DUMMY"):
                if di:
                    box("TopMetal1", x + UNIT - 0.01, y + 0.01, x + PITCH + 0.01, y + UNIT - 0.01)
                else:
                    box("TopMetal1", x + 0.01, y + UNIT - 0.01, x + UNIT - 0.01, y + PITCH + 0.01)

# dummy top plates down to their own bottom plates, below the ring
x, y = mim(3, 0)
box("TopMetal1", x + 0.5, y - 1.9, x + UNIT - 0.5, y + 0.01)
box("Metal5", x + 0.5, y - 1.6, x + UNIT - 0.5, y - 0.6)
square("TopVia1", x + UNIT / 2, y - 1.05, 0.42)


def landing(net, left, middle, top_via2, top_via1, via4):
    box("TopMetal1", left, middle - 0.95, left + 3.0, middle + 0.95)
    square("TopVia2", top_via2, middle, 0.9)
    square("TopVia1", top_via1, middle, 0.42)
    box("Metal5", min(top_via1, via4) - 0.35, middle - 0.31, max(top_via1, via4) + 0.35, middle + 0.31)
    square("Via4", via4, middle, 0.19)
    terminals.append((net, via4, middle, 4))


# INT_ON, INT_OFF and FB leave upwards on TopMetal2, PD and VSS drop through Via4 to Metal4
middle = ARRAY_Y + 6 * PITCH + UNIT + 2.65
for (i, j), net in (((2, 5), "INT_ON"), ((3, 5), "FB"), ((4, 5), "INT_OFF")):
    x, y = centre(i, j)
    square("TopVia2", x, y, 0.9)
    box("TopMetal2", x - 1.0, y - 1.0, x + 1.0, middle + 0.95)
    landing(net, x - 2.05, middle, x, x - 1.42, x - 1.42)
x, y = mim(3, 5)
square("Via4", x + UNIT / 2, y + UNIT + 0.3, 0.19)
terminals.append(("PD", x + UNIT / 2, y + UNIT + 0.3, 4))
x, y = mim(1, 6)
square("Via4", x + UNIT / 2, y + UNIT + 0.3, 0.19)
terminals.append(("VSS", x + UNIT / 2, y + UNIT + 0.3, 4))


# stubs and tracks
def check_stubs():
    spans = [(x, min(y, track_y(net)), max(y, track_y(net)), level, net) for net, x, y, level in terminals]
    for index, (x, low, high, level, net) in enumerate(spans):
        for other_x, other_low, other_high, other_level, other_net in spans[index + 1:]:
            apart = abs(other_x - x)

            # stubs of one net may share a line, but never stand closer than a via pitch
            close = apart < 0.45 and (other_net != net or apart > 0.001)
            if close and other_level == level and other_low < high + 0.3 and low < other_high + 0.3:
                raise SystemExit(f"stubs of {net} and {other_net} collide near x = {x:.2f}")


check_stubs()
for net, x, y, level in terminals:
    ty = track_y(net)
    if level == 2:
        box("Metal2", x - 0.1, y - 0.15, x + 0.1, ty + 0.15)
        square("Via2", x, ty, 0.19)
    elif level == 4:
        box("Metal4", x - 0.1, min(ty, y) - 0.15, x + 0.1, max(ty, y) + 0.15)
        square("Via3", x, ty, 0.19)
for net in filter(None, TRACKS):
    xs = [x for found, x, _, _ in terminals if found == net]
    box("Metal3", min(xs) - 0.4, track_y(net) - 0.1, max(xs) + 0.4, track_y(net) + 0.1)

# port labels on the tracks, and fb by its schematic name, so that benches reach it under a layout fault
for net in PORTS + ["FB"]:
    xs = [x for found, x, _, _ in terminals if found == net]
    x, y = min(xs), track_y(net)
    box_pin = db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    top.shapes(layout.layer(30, 2)).insert(box_pin)
    top.shapes(layout.layer(30, 25)).insert(db.DText(net if net in PORTS else net.lower(), x, y))

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)

# picture of the written GDS
if PICTURE:
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(OUT, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PICTURE, 1200, 800)
