"""Layout plot of a drawn cell."""
import sys

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.collections import PolyCollection  # noqa: E402

# Drawing layers only: cuts and implants would hide the wiring
LAYERS = [
    ((64, 20), "nwell", "#d8d8a0"),
    ((65, 20), "diff", "#5fbf5f"),
    ((65, 44), "tap", "#3f8f3f"),
    ((66, 20), "poly", "#d04040"),
    ((67, 20), "li1", "#8f6fbf"),
    ((68, 20), "met1", "#4f7fdf"),
    ((69, 20), "met2", "#df9f2f"),
    ((70, 20), "met3", "#2fbfbf"),
]


def flat_top(gds):
    """The GDS file's top cell, flattened."""
    lib = gdstk.read_gds(gds)
    top = lib.top_level()[0]
    return top.copy(top.name + "_flat").flatten()


def draw_layers(ax, flat, offset=(0.0, 0.0)):
    """The drawing layers of a flat cell on ax, shifted by offset (um)."""
    dx, dy = offset
    for key, name, colour in LAYERS:
        polys = [p.points + (dx, dy) for p in flat.polygons if (p.layer, p.datatype) == key]
        if polys:
            ax.add_collection(PolyCollection(polys, facecolors=colour, edgecolors="none",
                                             alpha=0.45, label=name))


def main(gds, png, title):
    flat = flat_top(gds)
    fig, ax = plt.subplots(figsize=(6.4, 5.2), dpi=110)
    draw_layers(ax, flat)
    (x0, y0), (x1, y1) = flat.bounding_box()
    for lab in flat.labels:
        if lab.texttype == 5 and lab.layer in (68, 69, 70):
            ax.annotate(lab.text, lab.origin, fontsize=7, ha="center", va="center",
                        bbox=dict(boxstyle="round,pad=0.15", fc="white", ec="black", lw=0.4))
    ax.set_xlim(x0 - 1, x1 + 1)
    ax.set_ylim(y0 - 1, y1 + 1)
    ax.set_aspect("equal")
    ax.set_xlabel("x (um)")
    ax.set_ylabel("y (um)")
    ax.set_title(f"{title}: {x1 - x0:.1f} x {y1 - y0:.1f} um")
    ax.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=7, frameon=False)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png TITLE")
    main(*sys.argv[1:])
