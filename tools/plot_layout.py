import argparse

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch

# LAYERS
# Drawn bottom to top; cuts are left out, because a via array reads as a grey blur at this size.
LAYERS = [
    ("nwell", (64, 20), "#c8e6c9", 0.5),
    ("diff", (65, 20), "#66bb6a", 0.8),
    ("tap", (65, 44), "#2e7d32", 0.8),
    ("poly", (66, 20), "#e53935", 0.7),
    ("li", (67, 20), "#8e24aa", 0.45),
    ("met1", (68, 20), "#1e88e5", 0.45),
    ("met2", (69, 20), "#fb8c00", 0.5),
    ("met3", (70, 20), "#00acc1", 0.35),
    ("capm", (89, 44), "#6d4c41", 0.35),
    ("met4", (71, 20), "#fdd835", 0.4),
    ("met5", (72, 20), "#f06292", 0.4),
]
LABEL_TEXTTYPE = 5


def main():
    parser = argparse.ArgumentParser(description="Plot a cell of a GDS file as a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to plot (default: the top cell)")
    parser.add_argument("--width", type=float, default=5.5, help="figure width in inches")
    args = parser.parse_args()

    lib = gdstk.read_gds(args.gds)
    if args.cell:
        cell = next((c for c in lib.cells if c.name == args.cell), None)
        if cell is None:
            raise SystemExit(f"no cell {args.cell} in {args.gds}")
    else:
        tops = lib.top_level()
        if len(tops) != 1:
            raise SystemExit(f"{args.gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]

    polygons = {}
    for p in cell.get_polygons():
        polygons.setdefault((p.layer, p.datatype), []).append(p.points)
    (x0, y0), (x1, y1) = cell.bounding_box()
    height = args.width * (y1 - y0) / (x1 - x0) + 0.9
    fig, ax = plt.subplots(figsize=(args.width, min(height, 12)))

    legend = []
    for name, key, color, alpha in LAYERS:
        shapes = polygons.get(key)
        if not shapes:
            continue
        # Merged outlines keep the PNG small where a layer is drawn in many touching pieces.
        merged = [q.points for q in gdstk.boolean([gdstk.Polygon(s) for s in shapes], [], "or")]
        ax.add_collection(PolyCollection(merged, facecolors=color, edgecolors=color, linewidths=0.3,
                                         alpha=alpha))
        legend.append(Patch(facecolor=color, alpha=alpha, label=name))

    # PORT LABELS
    # Neighbours in a row of pins take turns above and below, so their names stay apart.
    labels = sorted((l for l in cell.get_labels() if l.texttype == LABEL_TEXTTYPE),
                    key=lambda l: (round(l.origin[1], 1), l.origin[0]))
    previous = None
    for label in labels:
        x, y = label.origin
        near = previous is not None and abs(previous[1] - y) < 1 and x - previous[0] < 0.08 * (x1 - x0)
        below = not (near and previous[2])
        ax.plot(x, y, "k.", markersize=3)
        ax.annotate(label.text, (x, y), xytext=(0, -10 if below else 4), textcoords="offset points",
                    fontsize=7, ha="center",
                    bbox=dict(boxstyle="round,pad=0.15", facecolor="white", alpha=0.8, lw=0))
        previous = (x, y, below)

    margin = 0.03 * max(x1 - x0, y1 - y0)
    ax.set_xlim(x0 - margin, x1 + margin)
    ax.set_ylim(y0 - margin, y1 + margin)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{cell.name}, {x1 - x0:.1f} x {y1 - y0:.1f} um", fontsize=9)
    ax.tick_params(labelsize=7)
    ax.legend(handles=legend, loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(args.png, dpi=110, bbox_inches="tight")


if __name__ == "__main__":
    main()
