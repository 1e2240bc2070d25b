#!/usr/bin/env python3
"""The four drawn leaves of the core side by side, at one scale.

Reads build/gds/bg_pnp.gds, bg_res.gds, bg_ota.gds and bg_start.gds, which `make layout`
writes, flattens each top cell and draws its drawing layers with doc/plot_layout.py's code.
The cells stand on one baseline in the order given, each named with its size, under one
scale bar.

usage: plot_core_layout.py OUT.png [GDS_FOLDER]   (GDS_FOLDER defaults to build/gds)
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_layout  # noqa: E402

CELLS = ("bg_pnp", "bg_res", "bg_ota", "bg_start")
GAP_UM = 25
SCALE_UM = 50


def main(argv):
    if len(argv) not in (2, 3):
        raise SystemExit("usage: plot_core_layout.py OUT.png [GDS_FOLDER]")
    out = argv[1]
    folder = Path(argv[2]) if len(argv) == 3 else Path("build/gds")
    figure, axis = plt.subplots(figsize=(8, 5))
    x, top = 0.0, 0.0
    for name in CELLS:
        path = folder / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"plot_core_layout: missing {path} (run make layout)")
        flat = plot_layout.flat_top(str(path))
        box = flat.bounding_box()
        if box is None:
            raise SystemExit(f"plot_core_layout: {path}: empty top cell")
        (x0, y0), (x1, y1) = box
        plot_layout.draw_layers(axis, flat, offset=(x - x0, -y0))
        width, height = x1 - x0, y1 - y0
        axis.text(x + width / 2, height + 6, f"{name}\n{width:.0f} x {height:.0f} um",
                  ha="center", va="bottom", fontsize=8)
        x += width + GAP_UM
        top = max(top, height)
    # scale bar under the row of cells
    axis.plot([0, SCALE_UM], [-12, -12], color="black", linewidth=2.5)
    axis.text(SCALE_UM / 2, -16, f"{SCALE_UM} um", ha="center", va="top", fontsize=8)
    axis.set_xlim(-GAP_UM / 2, x - GAP_UM / 2)
    axis.set_ylim(-35, top + 35)
    axis.set_aspect("equal")
    axis.axis("off")
    # one legend entry a layer, whichever cells hold it
    handles = dict(zip(*reversed(axis.get_legend_handles_labels())))
    names = [layer[1] for layer in plot_layout.LAYERS if layer[1] in handles]
    axis.legend([handles[name] for name in names], names, loc="upper left", ncol=2, fontsize=7,
                frameon=False)
    axis.set_title("Drawn leaves of the bandgap core, one scale (build/gds from make layout)",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"plot_core_layout: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
