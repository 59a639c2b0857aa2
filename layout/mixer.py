import gdstk

from devices import LAYERS, MCON, VIA1, VIA2, label, make_devices

# DEVICES
# Magic's w is per finger: 8 x 5 um and 16 x 5 um make the schematic's 40 um and 80 um. Gate
# contacts end on li (viagate 0) because the kit's single gate pads are under the met1 minimum
# area until the strips below join them.
NFET = ("nfet_01v8_lvt", {"w": 5, "l": 0.15, "nf": 8, "viagate": 0})
PFET = ("pfet_01v8_lvt", {"w": 5, "l": 0.35, "nf": 16, "viagate": 0})

# FLOOR PLAN
PITCH = 13.5  # pfet guard ring, gate riser and the nwell spacing
PFET_Y = 13.6
STRAP_Y = 1.0  # source and drain straps, above and below each device centre
IN_X = -0.96  # met3 risers, placed clear of the strap vias below them
OUT_X = 0.48
NFET_GATE_X = 3.15
PFET_GATE_X = 6.4
BUS_WIDTH = 0.4

# Buses, bottom up. Supply shields flank each LO track and part the inputs from the outputs, so
# that both signal paths see the same neighbours.
BUSES = [
    ("vss", -7.8), ("vss", -6.0), ("vss", -4.2),
    ("ina", 4.4), ("inb", 5.3), ("vss", 6.2), ("outp", 7.1), ("outn", 8.0), ("vdd", 8.9),
    ("vdd", 17.9), ("vdd", 19.7), ("vdd", 21.5),
]
BUS_Y = {name: y for name, y in BUSES if name not in ("vss", "vdd")}

# LO tracks as (inner, outer) for the nfet and pfet gates. Each gate takes its phase from the
# inner track, so the two phases swap tracks on met2 and a met3 bridge wherever the column's
# phase changes. Both phases then run half their length on each track with the same risers.
LO_TRACKS = {"ngate": (-5.1, -6.9), "pgate": (18.8, 20.6)}
CROSS_X = 8.0       # crossover, right of the column centre, clear of the risers and ring taps
BRIDGE_HALF = 0.8   # bridge vias either side of the crossover
SHIELD_GAP = 0.6    # shield cut either side of the crossover

# Columns hold gates 1, 3, 4 and 2, so that each LO phase sits symmetric about the centre.
GATES = [
    {"in": "ina", "out": "outp", "ngate": "lon", "pgate": "lop"},
    {"in": "ina", "out": "outn", "ngate": "lobn", "pgate": "lobp"},
    {"in": "inb", "out": "outp", "ngate": "lobn", "pgate": "lobp"},
    {"in": "inb", "out": "outn", "ngate": "lon", "pgate": "lop"},
]


def box(cell, layer, x0, y0, x1, y1):
    layer = LAYERS.get(layer, layer)
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    cut(cell, VIA1, x, y, 0.15)
    cut(cell, "met1", x, y, 0.32)
    cut(cell, "met2", x, y, 0.32)


def via2(cell, x, y):
    cut(cell, VIA2, x, y, 0.2)
    cut(cell, "met2", x, y, 0.37)
    cut(cell, "met3", x, y, 0.4)


def pins(device):
    """Source and drain stripes, gate pads and the guard ring's outer edge, device frame."""
    stripes = {round(terminal.center("met1")[0], 3)
               for role in ("s", "d") for terminal in device.terminals(role)}
    pads = [rect for terminal in device.terminals("g") for rect in terminal.rects("li")]
    (_, ring_bottom), (_, ring_top) = device.terminals("b")[0].bbox("li")
    return {
        "stripes": sorted(stripes),
        "top": [rect for rect in pads if rect[0][1] > 0],
        "bottom": [rect for rect in pads if rect[1][1] < 0],
        "ring_y": (ring_top - ring_bottom) / 2 - 0.085,  # the ring's li is one contact wide
    }


def gate_strips(cell, device, cx, cy, riser_x):
    """Join the gate pads on each side in li and met1, and run the met1 out to the riser."""
    ends = []
    for side in ("top", "bottom"):
        pads = device[side]
        if not pads:
            continue
        y0, y1 = min(p[0][1] for p in pads), max(p[1][1] for p in pads)
        x0, x1 = min(p[0][0] for p in pads), max(p[1][0] for p in pads)
        box(cell, "li", cx + x0, cy + y0, cx + x1, cy + y1)
        for pad in pads:
            cut(cell, MCON, cx + (pad[0][0] + pad[1][0]) / 2, cy + (y0 + y1) / 2, 0.17)
        box(cell, "met1", cx + x0, cy + y0 - 0.03, cx + riser_x + 0.16, cy + y1 + 0.03)
        ends += [cy + y0 - 0.03, cy + y1 + 0.03]
    return min(ends), max(ends)


def straps(cell, device, cx, cy):
    """Odd stripes go to the input strap above the centre, even ones to the output strap below."""
    for parity, y in ((1, STRAP_Y), (0, -STRAP_Y)):
        xs = [x for index, x in enumerate(device["stripes"]) if index % 2 == parity]
        for x in xs:
            via1(cell, cx + x, cy + y)
        box(cell, "met2", cx + xs[0] - 0.2, cy + y - 0.2, cx + xs[-1] + 0.2, cy + y + 0.2)


def ring_tap(cell, device, cx, cy, side, bus_ys):
    """Tap the middle of one side of the guard ring and run to the supply buses beyond it."""
    y = cy + side * device["ring_y"]
    for x in (-0.72, -0.36, 0.0, 0.36, 0.72):
        cut(cell, MCON, cx + x, y, 0.17)
    box(cell, "met1", cx - 1.0, y - 0.135, cx + 1.0, y + 0.135)
    box(cell, "met1", cx - 0.16, min(y, *bus_ys), cx + 0.16, max(y, *bus_ys))
    for bus_y in bus_ys:
        via1(cell, cx, bus_y)


def lo_tracks(cell, gate, columns, crossings, x0, x1):
    """Inner and outer LO tracks of one gate row, swapped at each crossover."""
    inner, outer = LO_TRACKS[gate]
    half = BUS_WIDTH / 2
    edges = [x0] + crossings + [x1]
    for index, (left, right) in enumerate(zip(edges, edges[1:])):
        first, last = index == 0, index == len(edges) - 2
        inner_left = left if first else left + BRIDGE_HALF - half
        inner_right = right if last else right + half
        outer_left = left if first else left - half
        outer_right = right if last else right - BRIDGE_HALF + half
        box(cell, "met2", inner_left, inner - half, inner_right, inner + half)
        box(cell, "met2", outer_left, outer - half, outer_right, outer + half)

    # The inner phase drops to the outer track on met2, the outer one climbs over it on met3.
    middle = (inner + outer) / 2
    for xc in crossings:
        box(cell, "met2", xc - half, min(inner, outer) - half, xc + half, max(inner, outer) + half)
        left, right = xc - BRIDGE_HALF, xc + BRIDGE_HALF
        via2(cell, left, outer)
        via2(cell, right, inner)
        box(cell, "met3", left - half, min(outer, middle) - half, left + half, max(outer, middle) + half)
        box(cell, "met3", left - half, middle - half, right + half, middle + half)
        box(cell, "met3", right - half, min(inner, middle) - half, right + half, max(inner, middle) + half)


def draw(work):
    made = make_devices({"nfet": NFET, "pfet": PFET}, work, prefix="mixer_")
    nfet, pfet = pins(made["nfet"]), pins(made["pfet"])
    top = gdstk.Cell("mixer")
    columns = [PITCH * index for index in range(len(GATES))]

    for cx, gate in zip(columns, GATES):
        made["nfet"].place(top, (cx, 0))
        made["pfet"].place(top, (cx, PFET_Y))
        straps(top, nfet, cx, 0)
        straps(top, pfet, cx, PFET_Y)

        # LO gates
        inner = LO_TRACKS["ngate"][0]
        _, high = gate_strips(top, nfet, cx, 0, NFET_GATE_X)
        box(top, "met1", cx + NFET_GATE_X - 0.16, inner - 0.2, cx + NFET_GATE_X + 0.16, high)
        via1(top, cx + NFET_GATE_X, inner)
        inner = LO_TRACKS["pgate"][0]
        low, _ = gate_strips(top, pfet, cx, PFET_Y, PFET_GATE_X)
        box(top, "met1", cx + PFET_GATE_X - 0.16, low, cx + PFET_GATE_X + 0.16, inner + 0.2)
        via1(top, cx + PFET_GATE_X, inner)

        # Signal risers
        box(top, "met3", cx + IN_X - 0.2, STRAP_Y - 0.2, cx + IN_X + 0.2, PFET_Y + STRAP_Y + 0.2)
        for y in (STRAP_Y, PFET_Y + STRAP_Y, BUS_Y[gate["in"]]):
            via2(top, cx + IN_X, y)
        box(top, "met3", cx + OUT_X - 0.2, -STRAP_Y - 0.2, cx + OUT_X + 0.2, PFET_Y - STRAP_Y + 0.2)
        for y in (-STRAP_Y, PFET_Y - STRAP_Y, BUS_Y[gate["out"]]):
            via2(top, cx + OUT_X, y)

        # Body ties and shields
        vss = [y for name, y in BUSES if name == "vss"]
        vdd = [y for name, y in BUSES if name == "vdd"]
        ring_tap(top, nfet, cx, 0, -1, [y for y in vss if y < 0])
        ring_tap(top, nfet, cx, 0, 1, [y for y in vss if y > 0])
        ring_tap(top, pfet, cx, PFET_Y, -1, [y for y in vdd if y < PFET_Y])
        ring_tap(top, pfet, cx, PFET_Y, 1, [y for y in vdd if y > PFET_Y])

    # Buses and ports
    x0, x1 = columns[0] - PITCH / 2, columns[-1] + PITCH / 2
    crossings = {gate: [cx + CROSS_X for cx, left, right in zip(columns, GATES, GATES[1:])
                        if left[gate] != right[gate]] for gate in LO_TRACKS}
    cuts = {round((inner + outer) / 2, 3): crossings[gate] for gate, (inner, outer) in LO_TRACKS.items()}
    for name, y in BUSES:
        edges = [x0] + [x for xc in cuts.get(y, []) for x in (xc - SHIELD_GAP, xc + SHIELD_GAP)] + [x1]
        for left, right in zip(edges[::2], edges[1::2]):
            box(top, "met2", left, y - BUS_WIDTH / 2, right, y + BUS_WIDTH / 2)
    for gate in LO_TRACKS:
        lo_tracks(top, gate, columns, crossings[gate], x0, x1)
    labelled = []
    for name, y in BUSES:
        if name not in labelled:
            label(top, name, "met2", ((x0 + x1) / 2 + (-3 if len(labelled) % 2 else 3), y))
            labelled.append(name)
    for gate, (inner, _) in LO_TRACKS.items():
        for cx, phases in zip(columns, GATES):
            if phases[gate] not in labelled:
                label(top, phases[gate], "met2", (cx, inner))
                labelled.append(phases[gate])
    return top
