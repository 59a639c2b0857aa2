import gdstk

from devices import LAYERS, label, make_devices

GRID = 0.005

# ROW
# One Magic resistor array with a shared guard ring, in the schematic's order (A = Rf, B = Rtest).
ROW = ["dummy", "B1", "A1", "B2", "B3", "A2", "B4", "dummy"]
R_UNIT = {"w": 1.41, "l": 85.65}   # 20 kOhm at tt

# Straps over the top end contacts on met2, as (unit, unit, track). Track 0 runs low on the
# pads and track 1 high, so the A strap crosses the pads of B2 and B3 without a via.
TOP_STRAPS = [("B1", "B2", 0), ("A1", "A2", 1), ("B3", "B4", 0)]
BOTTOM_BRIDGES = [("B2", "B3")]    # adjacent bottom contacts joined on met1
PORTS = {"B1": "tsta", "A1": "we", "A2": "vt", "B4": "tstb"}

# CAPACITOR
# Two plates in one Magic array, joined by the kit's own straps (top plate we, bottom plate vt).
C_PLATE = {"w": 22.23, "l": 22.23}

# FLOOR PLAN
GAP_CAP = 2.0          # guard ring to capacitor
STUB_WIDTH = 0.5       # met2 port stubs
TRACK_HEIGHT = 0.4     # met2 straps
RUN_HEIGHT = 0.6       # met3 runs to the capacitor
Y_WE, Y_VT = -47.5, -49.5
Y_PIN, Y_STUB_END = -50.75, -51.0

# CUTS
# kind: (layer, size, half pad below, half pad above, layer below, layer above)
CUTS = {
    "via1": ((68, 44), 0.15, 0.25, 0.25, "met1", "met2"),
    "via2": ((69, 44), 0.20, 0.25, 0.30, "met2", "met3"),
    "via3": ((70, 44), 0.20, 0.30, 0.30, "met3", "met4"),
}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    layer, datatype = LAYERS[layer]
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))


def via(cell, kind, x, y):
    (layer, datatype), size, below_half, above_half, below, above = CUTS[kind]
    half = size / 2
    cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                             layer=layer, datatype=datatype))
    rect(cell, below, x - below_half, y - below_half, x + below_half, y + below_half)
    rect(cell, above, x - above_half, y - above_half, x + above_half, y + above_half)


def center_x(r):
    return snap((r[0][0] + r[1][0]) / 2)


def center_y(r):
    return snap((r[0][1] + r[1][1]) / 2)


def draw(work):
    devices = make_devices({
        "row": ("res_high_po", dict(R_UNIT, nx=len(ROW), viagl=100, viagr=100)),
        "cf": ("cap_mim_m3_1", dict(C_PLATE, ny=2)),
    }, work, prefix="tia_feedback_")
    top = gdstk.Cell("tia_feedback")

    # PLACEMENT
    row = devices["row"].place(top, (0, 0))
    (row_x0, row_y0), (row_x1, _) = row.bbox()
    (cap_x0, cap_y0), _ = devices["cf"].bbox()
    cap = devices["cf"].place(top, (snap(row_x1 + GAP_CAP - cap_x0), snap(row_y0 - cap_y0)))
    assert len(row.units) == len(ROW)
    units = dict(zip(ROW, row.units))

    def pad(name, end):
        first, second = (units[name].terms[t].rects("met1")[0] for t in ("r0", "r1"))
        upper, lower = (first, second) if first[0][1] > second[0][1] else (second, first)
        return upper if end == "top" else lower

    # TOP STRAPS
    reference = pad("A1", "top")
    track_y = [snap(reference[0][1] + 0.45), snap(reference[1][1] - 0.45)]
    for a, b, track in TOP_STRAPS:
        xa, xb = center_x(pad(a, "top")), center_x(pad(b, "top"))
        y = track_y[track]
        via(top, "via1", xa, y)
        via(top, "via1", xb, y)
        rect(top, "met2", min(xa, xb) - 0.25, y - TRACK_HEIGHT / 2, max(xa, xb) + 0.25, y + TRACK_HEIGHT / 2)

    # BOTTOM BRIDGES
    for a, b in BOTTOM_BRIDGES:
        left, right = sorted((pad(a, "bot"), pad(b, "bot")))
        y = center_y(left)
        rect(top, "met1", left[1][0] - 0.1, y - 0.5, right[0][0] + 0.1, y + 0.5)

    # DUMMIES
    guard = sorted(units["B1"].terms["b"].rects("met1"))
    for unit, side in ((row.units[0], guard[0]), (row.units[-1], guard[-1])):
        for end in ("r0", "r1"):
            contact = unit.terms[end].rects("met1")[0]
            y = center_y(contact)
            if side[0][0] < contact[0][0]:
                rect(top, "met1", side[0][0], y - 0.5, contact[0][0] + 0.1, y + 0.5)
            else:
                rect(top, "met1", contact[1][0] - 0.1, y - 0.5, side[1][0], y + 0.5)

    # PORT STUBS
    stub_x = {}
    for name, port in PORTS.items():
        contact = pad(name, "bot")
        x, y = center_x(contact), center_y(contact)
        via(top, "via1", x, y)
        rect(top, "met2", x - STUB_WIDTH / 2, y + 0.25, x + STUB_WIDTH / 2, Y_STUB_END)
        label(top, port, "met2", (x, Y_PIN))
        stub_x[port] = x
    label(top, "vss", "met1", (center_x(guard[0]), 0.0), size=0.15)

    # CAPACITOR WIRING
    # we lands on the top plate's lower strap, vt on the bottom plate's met4 strap at the right.
    top_plate = min(cap.units[0].terms["top"].rects("met4"), key=lambda r: r[0][1])
    bottom_plate = max(cap.units[0].terms["bot"].rects("met4"), key=lambda r: r[0][0])
    for port, y, target in (("we", Y_WE, top_plate), ("vt", Y_VT, bottom_plate)):
        x, x_target = stub_x[port], center_x(target)
        via(top, "via2", x, y)
        rect(top, "met3", x - 0.3, y - RUN_HEIGHT / 2, x_target + 0.3, y + RUN_HEIGHT / 2)
        via(top, "via3", x_target, y)
        rect(top, "met4", target[0][0], y - 0.3, target[1][0], target[0][1] + 0.5)
    return top
