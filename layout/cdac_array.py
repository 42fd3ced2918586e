# Horvan capacitor array, drawn from the kit's cmim PCell
import os
import re

import pya

PITCH = 9.4           # 5.6 um slots between 3.8 um bottom plates
SLOT = PITCH - 3.8
CLEAR = 0.24          # Metal5 plate to mesh (M5.e for lines over 0.39 um)
STUB = 1.64           # TopMetal1 minimum width and space

# Every active cell has a TopMetal1 stub or strap on each side that covers its own Metal5
# margin and the gap to the mesh, so that every unit sees the same edge capacitance. The
# stubs stop 0.5 um over the mesh, because a longer stub only adds top plate to AVSS and to
# the facing stub of the other top-plate net.
STUB_END = 1.9 + CLEAR + 0.5
DUMMY_END = 1.9 + SLOT / 2 - STUB / 2 - 0.005     # long enough for a TopVia1 onto the mesh

# X spine a STUB clear of the stubs and 1.1 um clear of the dummies
SPINE_SLOT = round(STUB_END - 1.9 + 2 * STUB + 1.1 + 0.05, 1)
# A spines a STUB clear of the stubs and 4 um apart, since a differential step sees AP to
# AN coupling twice over as load on each A node
CENTRE_SLOT = round(2 * (STUB_END - 1.9) + 4 * STUB + 4.0, 1)

# P side, r = 3 at the top, x = -3 at the axis
# 8..0 capacitor k, T termination, B bridge, D dummy
# Each bit of two or more units is point-symmetric about the side's centre. The single
# units all sit on the centre row, so a vertical gradient leaves them alone, and a
# horizontal one moves a single unit and its mirror image on the N side equally and
# oppositely, which cancels in the differential weight.
SIDE = {
    3: "8 7 8 6 8 7 8",
    2: "7 8 6 8 8 8 7",
    1: "1 3 3 2 3 3 5",
    0: "B 0 2 T 2 D 4",
    -1: "5 3 3 2 3 3 1",
    -2: "7 8 8 8 6 8 7",
    -3: "8 7 8 6 8 7 8",
}
CELLS = {(x - 3, r): code for r, row in SIDE.items() for x, code in enumerate(row.split())}


def net_top(code):
    return "X" if code in "87654" else "AVSS" if code == "D" else "A"


def net_bottom(code):
    return {"T": "BT", "B": "X", "D": "AVSS"}.get(code, "B" + code)


# top-plate links
X_LINKS = [((x, r), (x + 1, r)) for r in (3, 2, -2, -3) for x in range(-3, 3)]
X_LINKS += [((3, 2), (3, 1)), ((3, 1), (3, 0)), ((-3, -1), (-3, -2))]
X_SPINE = [(3, 3), (3, 1), (3, -2), (3, -3)]
X_LANDING = (-3, -1)      # lower capacitor 5, onto B's bottom plate
A_LINKS = [(c, n) for c in CELLS for n in ((c[0] + 1, c[1]), (c[0], c[1] + 1))
           if n in CELLS and net_top(CELLS[c]) == net_top(CELLS[n]) == "A"]
A_SPINE = (-3, 0)

# bridge size from the schematic, so that LVS compares like with like
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
schematic = open(os.path.join(root, "circuits", "cdac_array.spice")).read()
BRIDGE = float(re.search(r"^XCBP\s.*\bw=([0-9.]+)u", schematic, re.M).group(1))

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("cdac_array")
M3, V3, M4, V4, M5, TV1, TM1 = (layout.layer(n, 0) for n in (30, 49, 50, 66, 67, 125, 126))
LABEL = {"M4": layout.layer(50, 25), "M5": layout.layer(67, 25), "TM1": layout.layer(126, 25)}
unit = layout.create_cell("cmim", "SG13_dev", {"w": "2.6u", "l": "2.6u"})
bridge = layout.create_cell("cmim", "SG13_dev", {"w": "%gu" % BRIDGE, "l": "%gu" % BRIDGE})
dbu = layout.dbu


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def box(x1, y1, x2, y2):
    return pya.Box(*(round(v / dbu) for v in (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def label(kind, text, x, y):
    top.shapes(LABEL[kind]).insert(pya.DText(text, x, y))


def via(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def strap(x1, y1, x2, y2):
    if x1 == x2:
        rect(TM1, x1 - STUB / 2, y1, x1 + STUB / 2, y2)
    else:
        rect(TM1, x1, y1 - STUB / 2, x2, y1 + STUB / 2)


def column(x, side):
    centre = CENTRE_SLOT / 2 + 1.9 + (x + 3) * PITCH
    return -centre if side == "P" else centre


def row(r):
    return r * PITCH


def centre(place, side):
    return column(place[0], side), row(place[1])


def mirror(x, side):
    return -x if side == "P" else x


OUTER = column(3, "N") + 3.8 + SPINE_SLOT      # outer dummy column, N side
X_SPINE_AT = column(3, "N") + STUB_END + 1.5 * STUB + 0.01
A_SPINE_AT = column(-3, "N") - STUB_END - 1.5 * STUB - 0.01
TOP = row(4) + 1.9 + 1.0       # edge of the Metal5 frame
BOTTOM = -TOP
EXIT = TOP + 4.0               # spine ends, where X and A are labelled

# plates
plates = []   # (centre x, centre y, code, side, place)
for side in "PN":
    for place, code in CELLS.items():
        plates.append(centre(place, side) + (code, side, place))

# dummy ring
ring_columns = [column(x, s) for s in "PN" for x in range(-3, 4)] + [-OUTER, OUTER]
for cx in ring_columns:
    for r in (-4, 4):
        plates.append((cx, row(r), "D", "P" if cx < 0 else "N", None))
for r in range(-3, 4):
    plates.append((-OUTER, row(r), "D", "P", None))
    plates.append((OUTER, row(r), "D", "N", None))

mesh_holes = pya.Region()
dummies = 0
for cx, cy, code, side, place in plates:
    size = BRIDGE if code == "B" else 2.6
    cell = bridge if code == "B" else unit
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(cx - size / 2), snap(cy - size / 2))))
    if code == "D":
        dummies += 1
    else:
        half = size / 2 + 0.6 + CLEAR
        mesh_holes.insert(box(cx - half, cy - half, cx + half, cy + half))

# straps and spines
linked = set()
for side in "PN":
    spine = {"X": mirror(X_SPINE_AT, side), "A": mirror(A_SPINE_AT, side)}
    for a, b in X_LINKS + A_LINKS:
        (x1, y1), (x2, y2) = centre(a, side), centre(b, side)
        strap(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        dx, dy = b[0] - a[0], b[1] - a[1]
        linked |= {(side, a, (dx, dy)), (side, b, (-dx, -dy))}
    for place in X_SPINE:
        x1, y1 = centre(place, side)
        strap(min(x1, spine["X"]), y1, max(x1, spine["X"]), y1)
        linked.add((side, place, (1, 0)))
    x1, y1 = centre(A_SPINE, side)
    strap(min(x1, spine["A"]), y1, max(x1, spine["A"]), y1)
    linked.add((side, A_SPINE, (-1, 0)))

    strap(spine["X"], row(-3) - STUB / 2, spine["X"], EXIT)
    strap(spine["A"], row(0) - STUB / 2, spine["A"], EXIT)
    label("TM1", "X" + side, spine["X"], EXIT - 0.8)
    label("TM1", "A" + side, spine["A"], EXIT - 0.8)

    # B's bottom plate reaches into the slot below it for a TopVia1 from the lower
    # capacitor 5, with the pad a STUB clear of B's own top plate
    bx, by = centre(A_SPINE, side)
    near = by - (BRIDGE / 2 - 0.04 + STUB + 0.01)
    pad = near - STUB / 2
    strap(bx, centre(X_LANDING, side)[1], bx, near)
    via(TV1, bx, pad, 0.42)
    plate = by - (BRIDGE / 2 + 0.6)
    rect(M5, bx - 0.5, plate, bx + 0.5, pad - 0.31)
    mesh_holes.insert(box(bx - 0.5 - CLEAR, plate, bx + 0.5 + CLEAR, pad - 0.31 - CLEAR))
    linked |= {(side, X_LANDING, (0, 1)), (side, A_SPINE, (0, -1))}

# stubs
# A dummy gets a stub only towards a plate one pitch away, with a TopVia1 that ties its
# top plate to the mesh.
occupied = {(round(cx, 2), round(cy, 2)) for cx, cy, *_ in plates}
for cx, cy, code, side, place in plates:
    sense = -1 if side == "P" else 1
    for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if place is not None and (side, place, (dx * sense, dy)) in linked:
            continue
        if code == "D" and (round(cx + dx * PITCH, 2), round(cy + dy * PITCH, 2)) not in occupied:
            continue
        end = DUMMY_END if code == "D" else STUB_END
        ex, ey = cx + dx * end, cy + dy * end
        strap(min(cx, ex), min(cy, ey), max(cx, ex), max(cy, ey))
        if code == "D":
            via(TV1, cx + dx * (end - 0.63), cy + dy * (end - 0.63), 0.42)

# AVSS mesh
frame = pya.Region(box(-OUTER - 2.9, BOTTOM, OUTER + 2.9, TOP))
top.shapes(M5).insert(frame - mesh_holes)
label("M5", "AVSS", -OUTER - 2.4, 0)

# bottom-plate tracks
# Each unit drops through a Via4 near its outer lower corner onto a Metal4 jog, which runs
# under the mesh to a Metal3 track in the slot on its outer side. The tracks run down and
# out below the frame to one Metal4 bus a net.
#
# Top plates cross bottom-plate lines only here, always with the mesh between them:
#   every horizontal X or A strap over the tracks of the vertical slots it spans;
#   each X spine along the outer column's tracks.
# The jogs cross the gap between their own plate and the mesh clear of every strap, and
# X and A leave at the top while the buses leave at the bottom.
#
# Magic couples a track to a plate edge within about 1.5 um of it through the mesh, so the
# tracks keep to the middle of the slot. The outer column has five nets, and its slot is
# wide enough for the fifth.
TRACK = [SLOT / 2 - 0.75 + 0.5 * i for i in range(5)]
BUSES = ["B8", "B7", "B6", "B5", "B4", "B3", "B2", "B1", "B0", "BT"]
BUS_AT = {net: BOTTOM - 1.5 - i * 0.9 for i, net in enumerate(BUSES)}
for side in "PN":
    sense = -1 if side == "P" else 1
    reach = {}
    for x in range(-3, 4):
        nets = []
        for r in range(3, -4, -1):
            code = CELLS[(x, r)]
            if code in "BD":
                continue
            net = net_bottom(code)
            if net not in nets:
                nets.append(net)
            assert len(nets) <= (5 if x == 3 else 4), "too many tracks in column %d" % x
            cx, cy = column(x, side), row(r)
            tx = cx + sense * (1.9 + TRACK[nets.index(net)])
            jx, jy = cx + sense * 1.5, cy - 1.5
            via(V4, jx, jy, 0.19)
            rect(M4, min(jx, tx) - 0.25, jy - 0.15, max(jx, tx) + 0.25, jy + 0.15)
            via(V3, tx, jy, 0.19)
            key = (net, tx)
            reach[key] = max(reach.get(key, jy), jy)
    for (net, tx), high in reach.items():
        rect(M3, tx - 0.13, BUS_AT[net] - 0.25, tx + 0.13, high + 0.15)
        via(V3, tx, BUS_AT[net], 0.19)

    # buses
    for net in BUSES:
        xs = [tx for n, tx in reach if n == net]
        end = sense * (OUTER + 2.9)
        rect(M4, min(xs + [end]) - 0.25, BUS_AT[net] - 0.25, max(xs + [end]) + 0.25, BUS_AT[net] + 0.25)
        label("M4", net + side if net == "BT" else net[0] + side + net[1:], end, BUS_AT[net])

os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
layout.write(os.path.join(root, "build", "gds", "cdac_array.gds"))
print("cdac_array: %d dummies, bridge %gu" % (dummies, BRIDGE))

# doc/cdac_array.png is drawn here (make doc/cdac_array.png)
if os.environ.get("PNG"):
    view = pya.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.environ["PNG"], 1000, 520)
