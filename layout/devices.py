import os
import re
import shutil
import subprocess

import gdstk

KINDS = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "nfet_01v8_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "pfet_01v8_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "res_high_po_0p35": "sky130_fd_pr__res_high_po_0p35",
    "res_high_po_0p69": "sky130_fd_pr__res_high_po_0p69",
    "res_high_po_1p41": "sky130_fd_pr__res_high_po_1p41",
    "res_high_po_2p85": "sky130_fd_pr__res_high_po_2p85",
    "res_high_po_5p73": "sky130_fd_pr__res_high_po_5p73",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}
# res_high_po is drawn only at the kit's widths; "res_high_po" with w picks the procedure.
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# GDS layers (sky130): drawing layers that conduct, and the cuts between them.
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li": (67, 20), "met1": (68, 20),
    "met2": (69, 20), "met3": (70, 20), "met4": (71, 20), "met5": (72, 20), "capm": (89, 44),
    "nwell": (64, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5),
          "met5": (72, 5)}
PINS = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16),
        "met5": (72, 16)}
PR_BOUNDARY = (235, 4)
POLY_RES = (66, 13)   # poly resistor body: cuts the poly between a resistor's two ends
LICON, MCON, VIA1, VIA2, VIA3, VIA4 = (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44)

# Magic tile types of node seeds in the .ext file -> conducting layer of the seed.
SEED_TYPES = {
    "diff": {"ndif", "pdif", "ndiff", "pdiff", "ndiffusion", "pdiffusion", "ndc", "pdc",
             "ndiffc", "pdiffc", "mvndif", "mvpdif"},
    "tap": {"ppd", "nnd", "psd", "nsd", "psc", "nsc", "psubdiff", "nsubdiff", "mvpsd", "mvnsd",
            "ptap", "ntap"},
    "poly": {"p", "poly", "pc", "polycont", "xpc", "npc"},
    "li": {"li", "locali", "lic", "mcon"},
    "met1": {"m1", "metal1", "via1", "v1", "m2c"},
    "met2": {"m2", "metal2", "via2", "v2", "m3c"},
    "met3": {"m3", "metal3", "via3", "v3"},
    "met4": {"m4", "metal4", "via4", "v4", "m4c"},
    "met5": {"m5", "metal5"},
    "capm": {"mim", "capm", "mimcap", "mimcc", "capmc"},
    "nwell": {"nw", "nwell"},
}
ROLES = {"msubckt": ["g", "s", "d"], "rsubckt": ["body", "r0", "r1"], "csubckt": ["top", "bot"]}


class Terminal:
    """One electrical node of a drawn device: its Magic node name, the roles it plays
    (g, s, d, b for MOS; r0, r1, b for resistors; top, bot for MIM) and its shapes by layer."""

    def __init__(self, node, shapes):
        self.node = node
        self.roles = set()
        self.shapes = shapes          # layer name -> [gdstk.Polygon], in the device cell's frame

    def layers(self):
        return [k for k in LAYERS if self.shapes.get(k)]

    def rects(self, layer):
        """Bounding boxes ((x0, y0), (x1, y1)) of the node's shapes on one layer."""
        return [tuple(tuple(round(v, 4) for v in corner) for corner in p.bounding_box())
                for p in self.shapes.get(layer, [])]

    def bbox(self, layer=None):
        polys = self.shapes.get(layer, []) if layer else [p for v in self.shapes.values() for p in v]
        if not polys:
            raise KeyError(f"node {self.node} has no shape on {layer}")
        bb = [p.bounding_box() for p in polys]
        return ((min(b[0][0] for b in bb), min(b[0][1] for b in bb)),
                (max(b[1][0] for b in bb), max(b[1][1] for b in bb)))

    def center(self, layer=None):
        (x0, y0), (x1, y1) = self.bbox(layer)
        return ((x0 + x1) / 2, (y0 + y1) / 2)

    def transformed(self, origin=(0, 0), rotation=0, x_reflection=False):
        t = Terminal(self.node, {k: [p.copy().transform(1, x_reflection, rotation, origin)
                                     for p in v] for k, v in self.shapes.items()})
        t.roles = set(self.roles)
        return t

    def __repr__(self):
        return f"Terminal({self.node}, roles={sorted(self.roles)}, layers={self.layers()})"


class Unit:
    """One extracted device inside a drawn cell (a finger of a MOS, one resistor of an nx row)."""

    def __init__(self, model, xy, params, terms):
        self.model = model            # e.g. sky130_fd_pr__res_high_po_1p41
        self.xy = xy                  # Magic's device position, um, device cell frame
        self.params = params          # w, l in um as in the .ext (a res_high_po l is 0.16 short)
        self.terms = terms            # role -> Terminal

    def __repr__(self):
        return f"Unit({self.model} at {self.xy}, {self.params}, {sorted(self.terms)})"


class Device:
    """A drawn kit device: its gdstk cell, its extracted units and its terminals."""

    def __init__(self, name, kind, params, cell, units, nodes, drc_count):
        self.name, self.kind, self.params = name, kind, params
        self.cell = cell              # gdstk.Cell, origin as Magic drew it (centred)
        self.units = units            # [Unit], sorted by x then y
        self.nodes = nodes            # Magic node name -> Terminal
        self.drc_count = drc_count    # Magic DRC errors of the device alone (0 expected)

    def bbox(self):
        return tuple(map(tuple, self.cell.bounding_box()))

    def terminals(self, role):
        """Distinct terminals that play ROLE in any unit, sorted left to right, then bottom up."""
        seen = {}
        for u in self.units:
            t = u.terms.get(role)
            if t is not None:
                seen[t.node] = t
        return sorted(seen.values(), key=lambda t: (round(t.center()[0], 3), t.center()[1]))

    def terminal(self, role, unit=0):
        return self.units[unit].terms[role]

    def diffusions(self):
        """Source and drain nodes of a MOS in order along its fingers. Magic's s and d swap from
        one finger to the next, so wire the even ones [0::2] to one net and the odd ones to the
        other."""
        seen = {t.node: t for u in self.units for r in ("s", "d") for t in [u.terms[r]]}
        return sorted(seen.values(), key=lambda t: (round(t.center()[0], 3), t.center()[1]))

    def place(self, cell, origin=(0, 0), rotation=0, x_reflection=False):
        """Add a reference to CELL; returns a Placed with the terminals in CELL's frame."""
        cell.add(gdstk.Reference(self.cell, origin, rotation, 1, x_reflection))
        return Placed(self, origin, rotation, x_reflection)


class Placed:
    """A Device placed in a parent cell: same queries, coordinates in the parent's frame."""

    def __init__(self, device, origin, rotation, x_reflection):
        self.device = device
        tr = dict(origin=origin, rotation=rotation, x_reflection=x_reflection)
        self.nodes = {k: t.transformed(**tr) for k, t in device.nodes.items()}
        self.units = [Unit(u.model, u.xy, u.params, {r: self.nodes[t.node] for r, t in u.terms.items()})
                      for u in device.units]
        bb = device.cell.bounding_box()
        box = gdstk.rectangle(*bb).transform(1, x_reflection, rotation, origin)
        self._bbox = tuple(map(tuple, box.bounding_box()))

    def bbox(self):
        return self._bbox

    terminals = Device.terminals
    terminal = Device.terminal
    diffusions = Device.diffusions


def procedure(kind, params):
    """Magic procedure name for a kind, e.g. sky130_fd_pr__res_high_po_1p41."""
    if kind == "res_high_po":
        w = round(float(params.get("w", 0)), 2)
        if w not in RES_WIDTHS:
            raise ValueError(f"res_high_po is drawn only at w in {sorted(RES_WIDTHS)}, not {w}")
        return "sky130_fd_pr__res_high_po_" + RES_WIDTHS[w]
    if kind not in KINDS:
        raise ValueError(f"unknown device kind {kind!r}; known: {sorted(KINDS)} and res_high_po")
    return KINDS[kind]


def _tcl_value(v):
    return repr(float(v)) if isinstance(v, float) else str(v)


def _script(cells):
    out = ["drc style drc(full)"]
    for cname, proc, params in cells:
        out.append(f"load {cname}")
        out.append(f"set p [sky130::{proc}_defaults]")
        for k, v in params.items():
            if k == "w" and proc.startswith("sky130_fd_pr__res_high_po_"):
                continue                      # fixed by the procedure
            out.append(f"dict set p {k} {_tcl_value(v)}")
        out.append("set want $p")
        out.append(f"set got [sky130::{proc}_check $p]")
        for k in params:
            out.append(f"if {{[string is double -strict [dict get $want {k}]] && "
                       f"abs([dict get $want {k}] - [dict get $got {k}]) > 1e-9}} "
                       f"{{puts \"DEVCHECK {cname} {k} [dict get $want {k}] [dict get $got {k}]\"}}")
        out.append(f"sky130::{proc}_draw $p")
        out.append(f"save {cname}")
        out.append("extract do local")     # before gds write, which left a resistor row's .ext
        out.append("extract all")          # without its devices
        out.append(f"gds write {cname}.gds")
        out.append("select top cell")
        out.append("drc check")
        out.append("drc catchup")
        out.append(f"puts \"DEVDRC {cname} [drc listall count total]\"")
        out.append(f"puts \"DEVWHY {cname} [lsort -unique [dict keys [drc listall why]]]\"")
    out.append("quit -noprompt")
    return "\n".join(out) + "\n"


def _parse_ext(path):
    scale = 0.005
    nodes, devices = {}, []
    with open(path) as f:
        for line in f:
            tok = line.split()
            if not tok:
                continue
            if tok[0] == "scale":
                scale = float(tok[3]) * 1e-8 if len(tok) > 3 else scale  # 0.005 um in sky130A
            elif tok[0] in ("node", "substrate"):
                name = tok[1].strip('"')
                nodes[name] = (float(tok[4]) * scale, float(tok[5]) * scale, tok[6], tok[0])
            elif tok[0] == "device":
                cls, model = tok[1], tok[2]
                xy = (float(tok[3]) * scale, float(tok[4]) * scale)
                rest = re.findall(r'"[^"]*"|\S+', line)[7:]
                params, i = {}, 0
                while i < len(rest) and not rest[i].startswith('"'):
                    k, _, v = rest[i].partition("=")
                    params[k] = float(v) * scale if k in ("l", "w") else v
                    i += 1
                sub = rest[i].strip('"')
                terms = [rest[j].strip('"') for j in range(i + 1, len(rest), 3)]
                devices.append((cls, model, xy, params, sub, terms))
    return nodes, devices


def _merge(polys):
    return gdstk.boolean(polys, [], "or") if polys else []


def _trace(cell):
    """Connected conductors of a device cell: (regions, find, drawn), where regions maps a layer
    to its merged polygons, find(layer, i) names the component of region i, and drawn holds the
    cell's own polygons by GDS layer."""
    by = {}
    for p in cell.get_polygons():
        by.setdefault((p.layer, p.datatype), []).append(p)
    g = lambda ld: by.get(ld, [])
    poly = g(LAYERS["poly"])
    regions = {
        "diff": gdstk.boolean(g(LAYERS["diff"]), poly, "not") if g(LAYERS["diff"]) else [],
        "poly": gdstk.boolean(poly, g(POLY_RES), "not") if poly else [],
    }
    for k in ("tap", "li", "met1", "met2", "met3", "met4", "met5", "capm", "nwell"):
        regions[k] = _merge(g(LAYERS[k]))
    parent = {(k, i): (k, i) for k, v in regions.items() for i in range(len(v))}

    def find(k, i):
        x = (k, i)
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x

    def union(a, b):
        ra, rb = find(*a), find(*b)
        if ra != rb:
            parent[ra] = rb

    def centres(ld):
        out = []
        for p in g(ld):
            (x0, y0), (x1, y1) = p.bounding_box()
            out.append(((x0 + x1) / 2, (y0 + y1) / 2))
        return out

    def hits(layer, pts):
        """For each point, the index of the region of LAYER holding it, or None."""
        res = [None] * len(pts)
        for i, r in enumerate(regions[layer]):
            for j, inside in enumerate(r.contain(*pts) if len(pts) > 1 else [r.contain(*pts)]):
                if inside and res[j] is None:
                    res[j] = i
        return res

    def join(cut, lowers, upper, pts=None):
        pts = centres(cut) if pts is None else pts
        if not pts:
            return
        up = hits(upper, pts)
        for low in lowers:
            for a, b in zip(hits(low, pts), up):
                if a is not None and b is not None:
                    union((low, a), (upper, b))

    join(LICON, ["diff", "tap", "poly"], "li")
    join(MCON, ["li"], "met1")
    join(VIA1, ["met1"], "met2")
    join(VIA2, ["met2"], "met3")
    v3 = centres(VIA3)
    if v3:
        on_capm = hits("capm", v3)
        join(VIA3, ["capm"], "met4", [p for p, c in zip(v3, on_capm) if c is not None])
        join(VIA3, ["met3"], "met4", [p for p, c in zip(v3, on_capm) if c is None])
    join(VIA4, ["met4"], "met5")
    for i, t in enumerate(regions["tap"]):          # an n tap in a well reaches the well
        for j, w in enumerate(regions["nwell"]):
            if gdstk.boolean(t, w, "and"):
                union(("tap", i), ("nwell", j))
    return regions, find, by


def _terminals(cell, ext_nodes, ext_devices, name):
    regions, find, drawn = _trace(cell)
    comps = {}
    for k, v in regions.items():
        if k in ("diff", "poly"):
            # cut shapes: a diffusion crosses its gates, a poly strip its resistor body
            for i, p in enumerate(v):
                comps.setdefault(find(k, i), {}).setdefault(k, []).append(p)
            continue
        # the drawn rectangles, not their merged outline, so that rects() gives real pieces
        for p in drawn.get(LAYERS[k], []):
            (x0, y0), (x1, y1) = p.bounding_box()
            c = ((x0 + x1) / 2, (y0 + y1) / 2)
            i = None
            if p.contain(c):
                i = next((j for j, r in enumerate(v) if r.contain(c)), None)
            if i is None:
                i = next(j for j, r in enumerate(v) if gdstk.boolean(p, r, "and"))
            comps.setdefault(find(k, i), {}).setdefault(k, []).append(p)
    eps = 0.001
    nodes = {}

    def terminal(node):
        if node in nodes:
            return nodes[node]
        if node not in ext_nodes:
            raise RuntimeError(f"{name}: node {node} not in the extraction")
        x, y, ttype, _ = ext_nodes[node]
        layer = next((k for k, s in SEED_TYPES.items() if ttype in s), None)
        if layer is None:
            raise RuntimeError(f"{name}: node {node} seeds on Magic type {ttype}, not mapped")
        pt = (x + eps, y + eps)
        idx = next((i for i, r in enumerate(regions[layer]) if r.contain(pt)), None)
        if idx is None:
            # Magic's end-contact tile of a poly resistor starts 0.08 um inside the GDS body
            # marker, so its seed may sit just off the cut poly: take the one region within 0.1 um.
            near = [i for i, r in enumerate(regions[layer])
                    if any(r.contain((x + dx, y + dy)) for dx in (-0.1, 0, 0.1) for dy in (-0.1, 0, 0.1))]
            idx = near[0] if len(near) == 1 else None
        if idx is None:
            raise RuntimeError(f"{name}: seed of node {node} ({ttype} at {x:.3f},{y:.3f}) "
                               f"lies on no {layer} shape of the GDS")
        nodes[node] = Terminal(node, comps[find(layer, idx)])
        return nodes[node]

    units = []
    for cls, model, xy, params, sub, terms in ext_devices:
        roles = ROLES.get(cls)
        if roles is None or len(terms) < len(roles):
            raise RuntimeError(f"{name}: device class {cls} with {len(terms)} terminals not understood")
        tmap = {}
        for role, node in zip(roles, terms):
            if role == "body":
                continue                        # a resistor's own body node
            tmap[role] = terminal(node)
            tmap[role].roles.add(role)
        if sub and sub != "None" and sub in ext_nodes and ext_nodes[sub][2] != "space":
            tmap["b"] = terminal(sub)
            tmap["b"].roles.add("b")
        units.append(Unit(model, xy, params, tmap))
    units.sort(key=lambda u: (round(u.xy[0], 3), u.xy[1]))
    return units, nodes


def make_devices(specs, workdir, prefix="", magic="magic"):
    """Draw every device of SPECS in one Magic run and read them back as gdstk cells.

        devs = make_devices({
            "m1": ("nfet_01v8", {"w": 2.0, "l": 0.5, "nf": 2}),
            "row": ("res_high_po", {"w": 1.41, "l": 85.65, "nx": 8}),
            "cf": ("cap_mim_m3_1", {"w": 22.23, "l": 22.23, "ny": 2}),
        }, "build/devices/myblock", prefix="myblock_")
        m1 = devs["m1"].place(top, (10, 0))
        for drain in m1.terminals("d"):
            print(drain.node, drain.rects("met1"))

    specs maps a name to (kind, parameters). The kind is one of KINDS, or "res_high_po" whose
    w picks the procedure. The parameters are the Magic procedure's own keys in um (w, l, nf, m,
    nx, ny, guard, viagate, viagl, ...), and a MOS w is per finger, as Magic draws and extracts
    it. workdir is a folder under build/ and is emptied first. Cells are named PREFIX+NAME, so
    give each block its own prefix.

    Magic draws, saves, extracts and DRC-checks each device. The extraction names the
    terminals, and each terminal's shapes are traced through the device's own GDS (contacts and
    vias), so the caller wires to what Magic drew. Raises where the kit's check procedure would
    change a parameter (it clamps silently), where Magic finds DRC errors, or where the
    extraction does not give the expected number of devices.
    """
    if os.path.isdir(workdir):
        shutil.rmtree(workdir)
    os.makedirs(workdir)
    cells = [(prefix + name, procedure(kind, params), params) for name, (kind, params) in specs.items()]
    with open(os.path.join(workdir, "draw.tcl"), "w") as f:
        f.write(_script(cells))
    rc = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rc, "draw.tcl"], cwd=workdir,
                         capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    log = run.stdout + run.stderr
    with open(os.path.join(workdir, "magic.log"), "w") as f:
        f.write(log)
    clamps = [l for l in log.splitlines() if l.startswith("DEVCHECK")]
    if clamps:
        raise ValueError("the kit's check would change these parameters (cell key asked got):\n  "
                         + "\n  ".join(c[9:] for c in clamps))
    drc = {m.group(1): int(m.group(2)) for m in re.finditer(r"^DEVDRC (\S+) (\d+)", log, re.M)}
    out = {}
    for (name, (kind, params)), (cname, proc, _) in zip(specs.items(), cells):
        gds = os.path.join(workdir, cname + ".gds")
        ext = os.path.join(workdir, cname + ".ext")
        if run.returncode != 0 or not os.path.exists(gds) or not os.path.exists(ext):
            raise RuntimeError(f"Magic did not draw {cname} (see {workdir}/magic.log)")
        if drc.get(cname, -1) != 0:
            why = re.search(rf"^DEVWHY {cname} (.*)$", log, re.M)
            hint = ""
            if why and "met1.6" in why.group(1):
                hint = ("; a MOS under about l=0.45 um gets gate pads of too little met1 from the kit's"
                        " procedure: pass viagate=0 (gate contacts end on li)")
            raise RuntimeError(f"{cname}: Magic DRC count {drc.get(cname)}: "
                               f"{why.group(1) if why else '?'} (see {workdir}/magic.log){hint}")
        lib = gdstk.read_gds(gds)
        cell = next(c for c in lib.cells if c.name == cname)
        # Each device carries its own prBoundary, and Magic warns of a redefined boundary once
        # several sit in one flattened block.
        cell.filter([PR_BOUNDARY], True)
        ext_nodes, ext_devs = _parse_ext(ext)
        if not ext_devs:
            raise RuntimeError(f"{cname}: Magic extracted no device")
        units, nodes = _terminals(cell, ext_nodes, ext_devs, cname)
        n = lambda k: int(params.get(k, 1))
        want = (n("nf") * n("m") if "fet" in kind else n("nx") * n("m") if "res" in kind
                else n("nx") * n("ny"))
        if len(units) != want:
            raise RuntimeError(f"{cname}: Magic extracted {len(units)} devices, {want} expected")
        out[name] = Device(name, kind, dict(params), cell, units, nodes, drc[cname])
    return out


def label(cell, text, layer, xy, size=0.2):
    """A port: a text label on LAYER's label purpose and a small pin rectangle, at XY, in CELL.
    XY must lie on a drawn shape of that layer."""
    x, y = xy
    cell.add(gdstk.Label(text, xy, layer=LABELS[layer][0], texttype=LABELS[layer][1]))
    cell.add(gdstk.rectangle((x - size / 2, y - size / 2), (x + size / 2, y + size / 2),
                             layer=PINS[layer][0], datatype=PINS[layer][1]))
