import importlib
import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)

# BLOCKS
# Each module's draw(work) returns the block's top cell, and takes its own Magic folder.
BLOCKS = {
    "tia_feedback": "tia_feedback",
    "mixer": "mixer",
    "tia_opamp": "tia_opamp",
}


def build(cell_name, outdir):
    module = importlib.import_module(BLOCKS[cell_name])
    top = module.draw(os.path.join(ROOT, "build", "devices", cell_name))
    if top.name != cell_name:
        raise SystemExit(f"{cell_name}: top cell is named {top.name}")
    lib = gdstk.Library(cell_name, unit=1e-6, precision=1e-9)
    lib.add(top, *top.dependencies(True))
    path = os.path.join(outdir, cell_name + ".gds")
    lib.write_gds(path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


def main(argv):
    if not argv:
        raise SystemExit("usage: python3 layout/draw.py OUTDIR [CELL ...]  (writes OUTDIR/CELL.gds)")
    outdir, cells = argv[0], argv[1:] or list(BLOCKS)
    unknown = [c for c in cells if c not in BLOCKS]
    if unknown:
        raise SystemExit(f"unknown block(s) {unknown}; known: {sorted(BLOCKS)}")
    os.makedirs(outdir, exist_ok=True)
    for c in cells:
        build(c, outdir)


if __name__ == "__main__":
    main(sys.argv[1:])
