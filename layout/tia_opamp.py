import math

import gdstk

from devices import LAYERS, MCON, label, make_devices

GRID = 0.005

# DEVICES
# Magic's w is per finger. Gates shorter than 0.45 um end on li (viagate 0), because the kit's
# gate pads are under the met1 minimum area there.
DEVICES = {
    "pair": ("nfet_01v8_lvt", {"w": 12, "l": 4, "nf": 10, "viagl": 100, "viagr": 100}),
    "load": ("pfet_01v8_lvt", {"w": 15, "l": 3, "nf": 18, "viagt": 100}),
    "cas": ("nfet_01v8_lvt", {"w": 6, "l": 0.5, "nf": 2}),
    "rep": ("nfet_01v8_lvt", {"w": 4, "l": 0.5, "nf": 1}),
    "sink": ("nfet_01v8", {"w": 16, "l": 1, "nf": 10, "viagb": 100}),
    "out_n": ("nfet_01v8", {"w": 20, "l": 1, "nf": 24, "viagb": 100}),
    "out_p": ("pfet_01v8_lvt", {"w": 10, "l": 1, "nf": 30, "viagt": 100}),
    "header": ("pfet_01v8", {"w": 5, "l": 0.25, "nf": 80, "viagate": 0, "viagb": 100}),
    "bias": ("pfet_01v8_lvt", {"w": 4, "l": 2, "nf": 4, "viagt": 100}),
    "clamp": ("pfet_01v8", {"w": 0.5, "l": 0.5, "nf": 1, "viagb": 100}),
    "inv_p": ("pfet_01v8", {"w": 1, "l": 0.5, "nf": 1, "viagb": 100}),
    "switch_n": ("nfet_01v8", {"w": 0.5, "l": 0.15, "nf": 1, "viagate": 0, "viagb": 100}),
    "shift": ("res_high_po", {"w": 0.35, "l": 26}),
    "zero": ("res_high_po", {"w": 1.41, "l": 3}),
    "cap": ("cap_mim_m3_1", {"w": 22.23, "l": 22.23, "ny": 2}),
}

# FINGER ORDER
# Input pair: dummy A A B B B B A A dummy (A = xm_in_n on xd, B = xm_in_p on xo). Mirror load:
# dummy, then A B B A A B B A in finger pairs (A = xm_load_d on nd, B = xm_load_o on n1).
# Fingers in a pair share their drain stripe, so every drain sits on an even stripe.
PAIR_DRAINS = {2: "xd", 4: "xo", 6: "xo", 8: "xd"}
PAIR_A, PAIR_B = [1, 2, 7, 8], [3, 4, 5, 6]
LOAD_DRAINS = {2: "nd", 4: "n1", 6: "n1", 8: "nd", 10: "nd", 12: "n1", 14: "n1", 16: "nd"}
SINK_NB_STRIPE = 5                     # xm_nb in the middle of the tail fingers

# FLOOR PLAN
# Device centres. The first stage stacks on x = 0: input pair, cascodes with the replica
# between them, mirror load.
PAIR_XY = (0.0, 0.0)
CAS_D_XY, REP_XY, CAS_O_XY = (-4.5, 15.0), (0.0, 15.0), (4.5, 15.0)
LOAD_XY = (0.0, 29.6)
SINK_XY = (30.96, 0.0)
OUT_N_XY = (55.95, 0.0)
OUT_P_XY = (55.95, 29.6)
HEADER_XY = (54.35, 41.565)            # bottom ring under the vdd bus
BIAS_XY = (-37.86, 35.0)
SHIFT_XY = (-16.0, 9.0)                # turned to run along x, r0 (vbn) at the left
ZERO_XY = (66.0, 17.3)                 # turned to run along x, r0 (n1) at the left
CAP_XY = (89.2, 12.3)
CLAMP_Y = 41.3
INV_P_XY = (-42.0, CLAMP_Y)
OFF_IB_XY = (-38.0, CLAMP_Y)
OFF_ND_XY = (-26.3, CLAMP_Y)
OFF_N1_XY = (26.3, CLAMP_Y)
INV_N_XY = (-44.0, 6.0)
OFF_NB_XY = (-40.5, 6.0)

# Straps and lines, y
TAIL_Y, XD_Y, XO_Y = -4.0, 2.0, 3.0
CAS_SOURCE_DY, CAS_DRAIN_DY = -1.5, 1.5
N1_Y, ND_Y = 22.9, 23.9
LOAD_VDD_Y = 33.5
NB_Y = 10.355
HEADER_SOURCE_Y, OUT_SRC_Y = 39.6, 40.6
VBN_Y = 18.4
PD_B_Y = 43.3
PORT_Y = -12.0
BLOCK_X = (-48.0, 77.0)
NWELL_BOX = ((-48.0, 20.9), (76.6, 43.0))

# Supply buses and output straps
# Every met2 path of the output stage's current (up to 0.7 mA at ff_hot) is 1.5 um wide. That holds
# 1.5 mA at a conservative 1 mA/um, against the 2.8 mA/um average DC that the kit's tech LEF allows
# for met1 and met2 at 90 C. Its cuts allow 0.29 mA per via1 and 0.48 mA per via2.
POWER_WIDTH = 1.5
VDD_BUS = (37.05, 38.55)              # grown down over the rows' own vdd sheets
VSS_BUS = (-15.0, -13.5)
OUT_STRAP_Y = (6.0, 26.6)             # drain straps of xm_out_n and xm_out_p

# Risers, x
XD_X, XO_X = CAS_D_XY[0], CAS_O_XY[0]
TAIL_X = 1.0
INN_X = -16.0
NB_X = -44.5
VBN_X = -33.28
PD_B_X, PD_X = -46.5, -47.5
OUT_X = 73.45

# CUTS
# kind: (layer, size, pad below, pad above, layer below, layer above)
CUTS = {
    "mcon": (MCON, 0.17, 0.0, 0.0, "li", "met1"),   # the via1 above gives the met1
    "via1": ((68, 44), 0.15, 0.32, 0.32, "met1", "met2"),
    "via2": ((69, 44), 0.20, 0.37, 0.40, "met2", "met3"),
    "via3": ((70, 44), 0.20, 0.40, 0.40, "met3", "met4"),
}
WIDTH = {"li": 0.17, "met1": 0.23, "met2": 0.32, "met3": 0.4, "met4": 0.6}


def snap(v):
    return round(round(v / GRID) * GRID, 3)


class Canvas:
    """Drawing helpers on the top cell."""

    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                      (snap(max(x0, x1)), snap(max(y0, y1))),
                                      layer=layer, datatype=datatype))

    def via(self, kind, x, y):
        (layer, datatype), size, below, above, lower, upper = CUTS[kind]
        x, y = snap(x), snap(y)
        half = size / 2
        self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)), (snap(x + half), snap(y + half)),
                                      layer=layer, datatype=datatype))
        if below:
            self.rect(lower, x - below / 2, y - below / 2, x + below / 2, y + below / 2)
        if above:
            self.rect(upper, x - above / 2, y - above / 2, x + above / 2, y + above / 2)

    def stack(self, x, y, low, high):
        """Vias from metal LOW up to metal HIGH at one point (1 = met1)."""
        for level in range(low, high):
            self.via(f"via{level}", x, y)

    def hline(self, layer, x0, x1, y, width=None):
        half = (width or WIDTH[layer]) / 2
        self.rect(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half)

    def vline(self, layer, x, y0, y1, width=None):
        half = (width or WIDTH[layer]) / 2
        self.rect(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half)


def box_center(r):
    return ((r[0][0] + r[1][0]) / 2, (r[0][1] + r[1][1]) / 2)


def stripes(placed):
    """Source and drain stripes left to right, as met1 boxes."""
    return [t.rects("met1")[0] for t in placed.diffusions()]


def stripe_x(placed):
    return [snap(box_center(r)[0]) for r in stripes(placed)]


def gate_pad(placed, finger, side, layer="met1"):
    pads = placed.units[finger].terms["g"].rects(layer)
    return max(pads, key=lambda r: r[0][1]) if side == "top" else min(pads, key=lambda r: r[0][1])


def ring(placed, side):
    """The guard ring's met1 on one side (from the procedure's via option)."""
    rects = placed.terminals("b")[0].rects("met1")
    key = {"top": lambda r: -r[0][1], "bottom": lambda r: r[0][1],
           "left": lambda r: r[0][0], "right": lambda r: -r[0][0]}[side]
    return sorted(rects, key=key)[0]


def ring_li(placed, side):
    rects = placed.terminals("b")[0].rects("li")
    if side == "top":
        return max(rects, key=lambda r: r[0][1])
    if side == "bottom":
        return min(rects, key=lambda r: r[0][1])
    return min(rects, key=lambda r: r[0][0]) if side == "left" else max(rects, key=lambda r: r[0][0])


def gate_bar(canvas, placed, fingers, side, reach=0.16):
    """Join the met1 gate pads of FINGERS on one side and widen the bar outwards by REACH, so a
    via1 fits. Returns the bar's x span and the via row."""
    pads = [gate_pad(placed, f, side) for f in fingers]
    x0, x1 = min(p[0][0] for p in pads), max(p[1][0] for p in pads)
    y0, y1 = pads[0][0][1], pads[0][1][1]
    if side == "top":
        y1 += reach
    else:
        y0 -= reach
    canvas.rect("met1", x0, y0, x1, y1)
    return x0, x1, snap((y0 + y1) / 2)


def stripe_to_bar(canvas, placed, index, side, finger=None):
    """Extend one stripe's met1 onto the gate pad row beside it, and sideways onto FINGER's pad
    where no bar covers the stripe's end (diode or dummy connection)."""
    (x0, y0), (x1, y1) = stripes(placed)[index]
    pad = gate_pad(placed, 0 if finger is None else finger, side)
    if side == "top":
        canvas.rect("met1", x0, y1 - 0.1, x1, pad[1][1])
    else:
        canvas.rect("met1", x0, pad[0][1], x1, y0 + 0.1)
    if finger is None:
        return
    if pad[0][0] > x1:
        canvas.rect("met1", x0, pad[0][1], pad[0][0] + 0.1, pad[1][1])
    elif pad[1][0] < x0:
        canvas.rect("met1", pad[1][0] - 0.1, pad[0][1], x1, pad[1][1])


def strap(canvas, placed, indices, y, span=None):
    """Via1 on the given stripes at Y and a met2 strap across them (or across SPAN)."""
    xs = [stripe_x(placed)[i] for i in indices]
    for x in xs:
        canvas.via("via1", x, y)
    x0, x1 = span if span else (min(xs), max(xs))
    canvas.hline("met2", min(x0, *xs), max(x1, *xs), y)


def ring_vias(canvas, placed, side, xs=None, step=2.0):
    """Widen one ring side's met1 outwards and put via1 along it. Returns the via row."""
    (x0, y0), (x1, y1) = ring(placed, side)
    if side in ("top", "bottom"):
        if side == "top":
            y1 += 0.17
        else:
            y0 -= 0.17
        canvas.rect("met1", x0, y0, x1, y1)
        y = snap((y0 + y1) / 2)
        if xs is None:
            count = max(1, int((x1 - x0 - 0.6) / step) + 1)
            pitch = (x1 - x0 - 0.6) / max(1, count - 1)
            xs = [x0 + 0.3 + pitch * i for i in range(count)] if count > 1 else [(x0 + x1) / 2]
        for x in xs:
            canvas.via("via1", x, y)
        return y
    if side == "left":
        x0 -= 0.17
    else:
        x1 += 0.17
    canvas.rect("met1", x0, y0, x1, y1)
    return snap((x0 + x1) / 2)


def dummy_gate_to_ring(canvas, placed, finger):
    """Tie a dummy finger's gate to the guard ring with li over its top pad."""
    pad = gate_pad(placed, finger, "top", "li")
    top = ring_li(placed, "top")
    x = (pad[0][0] + pad[1][0]) / 2
    canvas.rect("li", x - 0.25, pad[0][1], x + 0.25, top[1][1])


def source_to_ring(canvas, placed):
    """Tie a single-finger switch's left stripe to the guard ring's left side with li."""
    left = min((t for t in placed.diffusions()), key=lambda t: t.center()[0])
    (sx0, sy0), (sx1, sy1) = left.rects("li")[0]
    side = ring_li(placed, "left")
    half = min(0.2, (sy1 - sy0) / 2 - 0.05)
    y = (sy0 + sy1) / 2
    canvas.rect("li", side[0][0], y - half, sx1, y + half)


def switch_gate(canvas, placed):
    """Gate via of a single-finger switch: the top pad widened for via1 (or mcon first for an li
    pad). Returns the via1 point."""
    pad = gate_pad(placed, 0, "top", "li")
    x = snap((pad[0][0] + pad[1][0]) / 2)
    met = placed.units[0].terms["g"].rects("met1")
    if met:
        top = max(met, key=lambda r: r[0][1])
        canvas.rect("met1", top[0][0], top[0][1], top[1][0], top[1][1] + 0.16)
        y = snap((top[0][1] + top[1][1] + 0.16) / 2)
    else:
        canvas.via("mcon", x, snap((pad[0][1] + pad[1][1]) / 2))
        y = snap(pad[0][1] + 0.13)
    canvas.via("via1", x, y)
    return x, y


def switch_drain(canvas, placed):
    right = max((t for t in placed.diffusions()), key=lambda t: t.center()[0])
    x, y = box_center(right.rects("met1")[0])
    canvas.via("via1", x, y)
    return snap(x), snap(y)


def via_block(canvas, kind, x, y, pitch=0.4):
    """Four cuts in a square around one point, for a path of the output current."""
    for dx in (-pitch / 2, pitch / 2):
        for dy in (-pitch / 2, pitch / 2):
            canvas.via(kind, x + dx, y + dy)


def draw(work):
    made = make_devices(DEVICES, work, prefix="tia_opamp_")
    top = gdstk.Cell("tia_opamp")
    c = Canvas(top)

    # PLACEMENT
    pair = made["pair"].place(top, PAIR_XY)
    cas_d = made["cas"].place(top, CAS_D_XY)
    cas_o = made["cas"].place(top, CAS_O_XY, rotation=math.pi, x_reflection=True)
    rep = made["rep"].place(top, REP_XY)
    load = made["load"].place(top, LOAD_XY)
    sink = made["sink"].place(top, SINK_XY)
    out_n = made["out_n"].place(top, OUT_N_XY)
    out_p = made["out_p"].place(top, OUT_P_XY)
    header = made["header"].place(top, HEADER_XY)
    bias = made["bias"].place(top, BIAS_XY)
    shift = made["shift"].place(top, SHIFT_XY, rotation=math.pi / 2)
    zero = made["zero"].place(top, ZERO_XY, rotation=math.pi / 2)
    cap = made["cap"].place(top, CAP_XY)
    inv_p = made["inv_p"].place(top, INV_P_XY)
    off_ib = made["clamp"].place(top, OFF_IB_XY)
    off_nd = made["clamp"].place(top, OFF_ND_XY)
    off_n1 = made["clamp"].place(top, OFF_N1_XY)
    inv_n = made["switch_n"].place(top, INV_N_XY)
    off_nb = made["switch_n"].place(top, OFF_NB_XY)
    c.rect("nwell", *NWELL_BOX[0], *NWELL_BOX[1])

    # SUPPLY BUSES
    c.rect("met2", BLOCK_X[0], VDD_BUS[0], OUT_P_XY[0] + 20.0, VDD_BUS[1])
    c.rect("met2", BLOCK_X[0], VSS_BUS[0], BLOCK_X[1], VSS_BUS[1])
    label(top, "vdd", "met2", (BLOCK_X[0] + 1.0, sum(VDD_BUS) / 2))
    label(top, "vss", "met2", (BLOCK_X[0] + 1.0, sum(VSS_BUS) / 2))

    # INPUT PAIR
    px = stripe_x(pair)
    tail_stripes = [i for i in range(len(px)) if i not in PAIR_DRAINS]
    sx = stripe_x(sink)
    sink_tail = [i for i in range(1, len(sx), 2) if i != SINK_NB_STRIPE]
    strap(c, pair, tail_stripes, TAIL_Y, span=(px[0], sx[sink_tail[-1]]))
    strap(c, sink, sink_tail, TAIL_Y)
    strap(c, pair, [i for i, n in PAIR_DRAINS.items() if n == "xd"], XD_Y)
    strap(c, pair, [i for i, n in PAIR_DRAINS.items() if n == "xo"], XO_Y, span=(px[2], px[8]))
    # Dummy gates go to their outer stripes on tail, so each dummy is shorted whole.
    stripe_to_bar(c, pair, 0, "bottom", finger=0)
    stripe_to_bar(c, pair, len(px) - 1, "bottom", finger=len(pair.units) - 1)

    # The inn fingers sit at both ends and join over the top on met2.
    left = gate_bar(c, pair, PAIR_A[:2], "top")
    right = gate_bar(c, pair, PAIR_A[2:], "top")
    inn_y = left[2]
    for bar in (left, right):
        c.via("via1", (bar[0] + bar[1]) / 2, inn_y)
    c.hline("met2", INN_X, (right[0] + right[1]) / 2, inn_y)
    c.via("via2", INN_X, inn_y)
    c.vline("met3", INN_X, inn_y, PORT_Y)
    label(top, "inn", "met3", (INN_X, PORT_Y))
    x0, x1, inp_y = gate_bar(c, pair, PAIR_B, "bottom")
    c.via("via1", 0.0, inp_y)
    c.vline("met2", 0.0, inp_y, PORT_Y)
    label(top, "inp", "met2", (0.0, PORT_Y))

    # Ring sides to vss
    for side in ("left", "right"):
        x = ring_vias(c, pair, side)
        c.via("via1", x, TAIL_Y - 2.0)
        c.vline("met2", x, TAIL_Y - 2.0, VSS_BUS[0] + 0.2)

    # CASCODES AND REPLICA
    for cas, riser_x, source_y in ((cas_d, XD_X, XD_Y), (cas_o, XO_X, XO_Y)):
        cy = CAS_D_XY[1]
        strap(c, cas, [0, 2], cy + CAS_SOURCE_DY)
        c.via("via2", riser_x, cy + CAS_SOURCE_DY)
        c.via("via2", riser_x, source_y)
        c.vline("met3", riser_x, source_y, cy + CAS_SOURCE_DY)
        c.via("via1", stripe_x(cas)[1], cy + CAS_DRAIN_DY)
        c.via("via2", riser_x, cy + CAS_DRAIN_DY)
        bar = gate_bar(c, cas, [0, 1], "top")
        c.via("via1", (bar[0] + bar[1]) / 2, bar[2])
    c.vline("met3", XD_X, CAS_D_XY[1] + CAS_DRAIN_DY, ND_Y)
    c.via("via2", XD_X, ND_Y)
    c.vline("met3", XO_X, CAS_O_XY[1] + CAS_DRAIN_DY, N1_Y)
    c.via("via2", XO_X, N1_Y)

    # Replica: drain and gate on the left, tail on the right
    rx = stripe_x(rep)
    pad = gate_pad(rep, 0, "bottom")
    (sx0, sy0), (sx1, sy1) = stripes(rep)[0]
    c.rect("met1", sx0, pad[0][1], pad[0][0] + 0.1, sy0 + 0.1)
    c.via("via1", rx[1], REP_XY[1] - 1.0)
    c.hline("met2", rx[1], TAIL_X, REP_XY[1] - 1.0)
    c.via("via2", TAIL_X, REP_XY[1] - 1.0)
    c.via("via2", TAIL_X, TAIL_Y)
    c.vline("met3", TAIL_X, TAIL_Y, REP_XY[1] - 1.0)

    # CASCODE BIAS
    # vbr runs on met1 from the resistor's right end up to the replica's lower gate pad.
    r1 = shift.units[0].terms["r1"].rects("met1")[0]
    r0 = shift.units[0].terms["r0"].rects("met1")[0]
    if r1[0][0] < r0[0][0]:
        r0, r1 = r1, r0
    vbr_x = snap(r1[0][0] + 1.0)
    c.vline("met1", vbr_x, SHIFT_XY[1], (pad[0][1] + pad[1][1]) / 2)
    c.rect("met1", vbr_x - 0.115, pad[0][1], pad[1][0], pad[1][1])
    r0_x = snap(box_center(r0)[0])
    c.via("via1", r0_x, SHIFT_XY[1])
    c.hline("met2", VBN_X, r0_x, SHIFT_XY[1])
    c.via("via2", VBN_X, SHIFT_XY[1])
    c.hline("met2", VBN_X, XO_X + 0.4, VBN_Y)
    c.via("via2", VBN_X, VBN_Y)

    # MIRROR LOAD
    lx = stripe_x(load)
    vdd_stripes = [i for i in range(len(lx)) if i not in LOAD_DRAINS]
    nd_stripes = [i for i, n in LOAD_DRAINS.items() if n == "nd"]
    n1_stripes = [i for i, n in LOAD_DRAINS.items() if n == "n1"]
    gate_bar(c, load, list(range(1, len(load.units) - 1)), "bottom", reach=0.0)
    for i in nd_stripes:
        stripe_to_bar(c, load, i, "bottom")
    strap(c, load, nd_stripes, ND_Y, span=(OFF_ND_XY[0] + 0.4, lx[nd_stripes[-1]]))
    out_p_x = stripe_x(out_p)
    n1_end = out_p_x[0] + 0.65
    strap(c, load, n1_stripes, N1_Y, span=(lx[nd_stripes[0]], n1_end))
    strap(c, load, vdd_stripes, LOAD_VDD_Y)
    ring_vias(c, load, "top")
    c.rect("met2", lx[0] - 0.16, LOAD_VDD_Y - 0.16, lx[-1] + 0.16, VDD_BUS[1])
    for finger in (0, len(load.units) - 1):
        dummy_gate_to_ring(c, load, finger)

    # OUTPUT STAGE
    # n1 reaches the output pfet's lower gate bar at its left end.
    x0, x1, bar_y = gate_bar(c, out_p, list(range(len(out_p.units))), "bottom")
    c.vline("met2", n1_end, N1_Y, bar_y)
    c.via("via1", n1_end, bar_y)
    even = list(range(0, len(out_p_x), 2))
    odd = list(range(1, len(out_p_x), 2))
    py = OUT_P_XY[1]
    strap(c, out_p, odd, OUT_STRAP_Y[1], span=(out_p_x[1], OUT_X))
    c.hline("met2", out_p_x[1], OUT_X, OUT_STRAP_Y[1], width=POWER_WIDTH)
    strap(c, out_p, even, py + 2.5)
    ring_y = ring_vias(c, out_p, "top")
    c.rect("met2", out_p_x[0] - 0.16, ring_y - 0.16, out_p_x[-1] + 0.16, VDD_BUS[1])

    # Power-down header
    # A met2 band joins the header's sources to the vdd bus below them. out_src crosses the bus
    # to the output pfet's sources on a met3 sheet.
    hx = stripe_x(header)
    hy = HEADER_XY[1]
    ring_vias(c, header, "bottom", xs=[hx[i] for i in range(1, len(hx), 4)])
    strap(c, header, list(range(0, len(hx), 2)), HEADER_SOURCE_Y)
    c.rect("met2", hx[0] - 0.16, VDD_BUS[1] - 0.1, hx[-1] + 0.16, HEADER_SOURCE_Y + 0.16)
    header_drain = list(range(1, len(hx), 2))
    strap(c, header, header_drain, OUT_SRC_Y)
    for i in header_drain:
        c.via("via2", hx[i], OUT_SRC_Y)
    for i in even:
        c.via("via2", out_p_x[i], py + 2.5)
    c.rect("met3", min(hx[1], out_p_x[0]) - 0.2, py + 2.3,
           max(hx[-2], out_p_x[-1]) + 0.2, OUT_SRC_Y + 0.2)

    # Short gates get their contacts at alternate ends, so an li bar joins each row of pads and
    # mcons lift both rows onto met1 bars, which meet over the ring's left side.
    pads = [gate_pad(header, f, "top", "li") for f in range(len(header.units))]
    rows = {}
    for f, pad in enumerate(pads):
        rows.setdefault("top" if pad[0][1] > hy else "bottom", []).append(f)
    ring_x = snap(ring_li(header, "left")[0][0])
    for side, fingers in rows.items():
        first, last = pads[fingers[0]], pads[fingers[-1]]
        y = snap((first[0][1] + first[1][1]) / 2)
        c.rect("li", first[0][0], first[0][1], last[1][0], first[1][1])
        c.rect("met1", ring_x - 0.3, y - 0.145, last[1][0], y + 0.145)
        for f in fingers[::4]:
            c.via("mcon", snap((pads[f][0][0] + pads[f][1][0]) / 2), y)
        rows[side] = y
    c.rect("met1", ring_x - 0.3, rows["bottom"] - 0.145, ring_x, rows["top"] + 0.145)
    pd_y = rows["top"]
    c.via("via1", ring_x - 0.15, pd_y)
    c.hline("met2", PD_X, ring_x - 0.15, pd_y)

    nx = stripe_x(out_n)
    strap(c, out_n, list(range(1, len(nx), 2)), OUT_STRAP_Y[0], span=(nx[1], OUT_X))
    c.hline("met2", nx[1], OUT_X, OUT_STRAP_Y[0], width=POWER_WIDTH)
    strap(c, out_n, list(range(0, len(nx), 2)), OUT_N_XY[1] - 6.0)
    ring_vias(c, out_n, "bottom")
    c.rect("met2", nx[0] - 0.16, VSS_BUS[0], nx[-1] + 0.16, OUT_N_XY[1] - 5.84)
    bar = gate_bar(c, out_n, list(range(len(out_n.units))), "top")
    for x in (nx[1], nx[12], nx[-2]):
        c.via("via1", x, bar[2])
    for y in OUT_STRAP_Y:
        via_block(c, "via2", OUT_X, y)
    c.vline("met3", OUT_X, *OUT_STRAP_Y, width=1.0)
    label(top, "out", "met3", (OUT_X, 12.0))

    # Tail and nb sink
    sy = SINK_XY[1]
    strap(c, sink, list(range(0, len(sx), 2)), sy - 6.5)
    ring_vias(c, sink, "bottom")
    c.rect("met2", sx[0] - 0.16, VSS_BUS[0], sx[-1] + 0.16, sy - 6.34)
    bar = gate_bar(c, sink, list(range(len(sink.units))), "top")
    stripe_to_bar(c, sink, SINK_NB_STRIPE, "top")
    c.via("via1", sx[1], bar[2])
    c.vline("met2", sx[1], bar[2], NB_Y)
    c.hline("met2", NB_X, nx[-2], NB_Y)

    # COMPENSATION
    z0 = zero.units[0].terms["r0"].rects("met1")[0]
    z1 = zero.units[0].terms["r1"].rects("met1")[0]
    if z1[0][0] < z0[0][0]:
        z0, z1 = z1, z0
    zx0 = snap(box_center(z0)[0])
    c.via("via1", zx0, ZERO_XY[1])
    c.vline("met2", zx0, ZERO_XY[1], bar_y)
    c.via("via1", zx0, bar_y)
    zx1 = snap(box_center(z1)[0])
    c.via("via1", zx1 - 0.5, ZERO_XY[1])
    c.hline("met2", zx1 - 0.5, zx1 + 0.2, ZERO_XY[1])
    c.via("via2", zx1 + 0.2, ZERO_XY[1])
    c.hline("met3", zx1 + 0.2, zx1 + 0.9, ZERO_XY[1])
    c.via("via3", zx1 + 0.9, ZERO_XY[1])
    plate = [r for r in cap.units[0].terms["top"].rects("met4") if r[1][1] - r[0][1] > 10]
    plate = min(plate, key=lambda r: abs(box_center(r)[1] - ZERO_XY[1]))
    c.hline("met4", zx1 + 0.9, plate[0][0] + 1.0, ZERO_XY[1], width=1.0)
    bottom = cap.units[0].terms["bot"].rects("met3")
    bottom = min(bottom, key=lambda r: r[0][0])
    c.hline("met3", OUT_X, bottom[0][0] + 1.0, OUT_N_XY[1] + 8.0, width=1.0)

    # BIAS RECEIVER
    bx = stripe_x(bias)
    by = BIAS_XY[1]
    bar = gate_bar(c, bias, [0, 1, 2, 3], "bottom")
    stripe_to_bar(c, bias, 0, "bottom", finger=0)
    ib_bar_y = bar[2]
    label(top, "ib", "met1", (bx[1], ib_bar_y))
    strap(c, bias, [1, 3], by + 1.0)
    ring_vias(c, bias, "top")
    c.rect("met2", bx[1] - 0.16, by + 0.84, bx[3] + 0.16, VDD_BUS[1])
    c.via("via1", bx[2], by - 1.0)
    c.hline("met2", NB_X, bx[2], by - 1.0)
    c.via("via2", NB_X, by - 1.0)
    c.via("via2", NB_X, NB_Y)
    c.vline("met3", NB_X, NB_Y, by - 1.0)
    c.via("via1", bx[4], by - 1.0)
    c.vline("met2", bx[4], by - 1.0, by - 1.6)
    c.via("via2", VBN_X, by - 1.6)
    c.vline("met3", VBN_X, by - 1.6, SHIFT_XY[1])

    # POWER-DOWN
    # Every pfet switch ties its source to its guard ring and the ring to the vdd bus.
    for switch in (inv_p, off_ib, off_nd, off_n1):
        source_to_ring(c, switch)
        ring_y = ring_vias(c, switch, "bottom", xs=[switch.bbox()[0][0] + 1.23])
        c.vline("met2", switch.bbox()[0][0] + 1.23, ring_y, VDD_BUS[1] - 0.2)
    c.hline("met2", PD_B_X, OFF_N1_XY[0], PD_B_Y)
    c.via("via2", PD_B_X, PD_B_Y)
    for switch in (off_ib, off_nd, off_n1):
        gx, gy = switch_gate(c, switch)
        c.vline("met2", gx, gy, PD_B_Y)
    gx, gy = switch_gate(c, inv_p)
    c.hline("met2", PD_X, gx, gy)
    c.via("via2", PD_X, gy)
    dx, dy = switch_drain(c, inv_p)
    c.via("via2", dx, dy)
    c.vline("met3", dx, dy, PD_B_Y)
    c.via("via2", dx, PD_B_Y)
    for switch, y in ((off_ib, ib_bar_y), (off_nd, ND_Y), (off_n1, N1_Y)):
        dx, dy = switch_drain(c, switch)
        c.via("via2", dx, dy)
        c.vline("met3", dx, dy, y)
        c.stack(dx, y, 1 if switch is off_ib else 2, 3)

    # Pulldowns: inv_n drives pd_b, off_nb clamps nb
    for switch in (inv_n, off_nb):
        source_to_ring(c, switch)
        x = switch.bbox()[0][0] + 1.26
        ring_y = ring_vias(c, switch, "bottom", xs=[x])
        c.vline("met2", x, ring_y, VSS_BUS[1] - 0.2)
    g0 = switch_gate(c, inv_n)
    g1 = switch_gate(c, off_nb)
    c.hline("met2", PD_X, g1[0], g0[1])
    dx, dy = switch_drain(c, inv_n)
    c.hline("met2", PD_B_X, dx, dy)
    c.via("via2", PD_B_X, dy)
    c.vline("met3", PD_B_X, dy, PD_B_Y)
    c.via("via2", PD_X, g0[1])
    c.vline("met3", PD_X, g0[1], pd_y)
    c.via("via2", PD_X, pd_y)
    label(top, "pd", "met3", (PD_X, 25.0))
    dx, dy = switch_drain(c, off_nb)
    c.via("via2", dx, dy)
    c.vline("met3", dx, dy, NB_Y)
    c.via("via2", dx, NB_Y)
    return top
