"""Bandgap PNP array."""
import os
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_pr/gds/sky130_fd_pr.gds"
KIT_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"

# 6.7 um cell; abutted collector rings would be 0.26 um apart, difftap.3 needs 0.27
PITCH = 6.72
ROWS, COLS = 4, 5
# inner 2 x 3 block: B2 B1 B2 in both rows, the rest dummies
ROLE = {(r, c): ("E1" if c == 2 else "E2") for r in (1, 2) for c in (1, 2, 3)}

# kit cell geometry (its own coordinates)
COLL_LI = (0.13, 0.625)     # collector ring li1, inner edge 0.625
BASE_LI = (0.945, 1.305)    # base ring li1
EMIT_LI = (1.615, 5.085)    # emitter li1
EMIT_MID = 3.35
CELL = 6.7

STRAP_W = 2.0               # emitter strap, met2
BUS_W = 1.5                 # E2 bus, met3
BUS_GAP = 1.5               # array edge to bus


def bridges(cell, x, y, to_emitter):
    """Li1 from the collector ring to the base ring (and emitter) on four sides."""
    reach = EMIT_LI[0] + 0.1 if to_emitter else BASE_LI[1]
    lo, hi = EMIT_MID - 0.25, EMIT_MID + 0.25
    p.rect(cell, p.LI1, x + COLL_LI[0], y + lo, x + reach, y + hi)
    p.rect(cell, p.LI1, x + CELL - reach, y + lo, x + CELL - COLL_LI[0], y + hi)
    p.rect(cell, p.LI1, x + lo, y + COLL_LI[0], x + hi, y + reach)
    p.rect(cell, p.LI1, x + lo, y + CELL - reach, x + hi, y + CELL - COLL_LI[0])


def build():
    kit = gdstk.read_rawcells(str(KIT_GDS))[KIT_CELL]
    lib = gdstk.Library("bg_pnp")
    lib.add(kit)
    top = gdstk.Cell("bg_pnp")
    lib.add(top)

    # place the array
    for r in range(ROWS):
        for c in range(COLS):
            x, y = c * PITCH, r * PITCH
            top.add(gdstk.Reference(KIT_CELL, (x, y)))
            bridges(top, x, y, (r, c) not in ROLE)

    width = (COLS - 1) * PITCH + CELL
    height = (ROWS - 1) * PITCH + CELL

    # join the collector rings across the gaps
    for c in range(COLS - 1):
        x = c * PITCH + CELL - COLL_LI[0]
        p.rect(top, p.LI1, x - 0.1, COLL_LI[0], x + PITCH - CELL + 2 * COLL_LI[0] + 0.1, height - COLL_LI[0])
    for r in range(ROWS - 1):
        y = r * PITCH + CELL - COLL_LI[0]
        p.rect(top, p.LI1, COLL_LI[0], y - 0.1, width - COLL_LI[0], y + PITCH - CELL + 2 * COLL_LI[0] + 0.1)

    # close the p+ implant between the cells (psdm.1 needs 0.38 um)
    for c in range(COLS - 1):
        x = c * PITCH + CELL
        p.rect(top, p.PSDM, x - 0.3, 0, x + PITCH - CELL + 0.3, height)
    for r in range(ROWS - 1):
        y = r * PITCH + CELL
        p.rect(top, p.PSDM, 0, y - 0.3, width, y + PITCH - CELL + 0.3)

    # VSS in metal 1 over the outer collector rings
    a, b = COLL_LI
    for box in ((a, a, width - a, b), (a, height - b, width - a, height - a),
                (a, b + 0.3, b, height - b - 0.3), (width - b, b + 0.3, width - a, height - b - 0.3)):
        p.contact_row(top, *box)
    p.label(top, p.MET1_LABEL, width / 2, (a + b) / 2, "VSS")

    # emitter straps: one via array a unit, one met2 strap a column
    y_lo = -BUS_GAP - BUS_W
    y_hi = height + BUS_GAP + BUS_W
    for c in (1, 2, 3):
        xm = c * PITCH + EMIT_MID
        for r in (1, 2):
            ym = r * PITCH + EMIT_MID
            p.via_stack(top, xm - STRAP_W / 2, ym - STRAP_W / 2, xm + STRAP_W / 2, ym + STRAP_W / 2, "met1", "met2")
        p.rect(top, p.MET2, xm - STRAP_W / 2, y_lo, xm + STRAP_W / 2, y_hi)

    # E2 buses at both ends join the outer columns
    x1 = 1 * PITCH + EMIT_MID - STRAP_W / 2
    x3 = 3 * PITCH + EMIT_MID + STRAP_W / 2
    for yb in (y_lo, y_hi - BUS_W):
        p.rect(top, p.MET3, x1, yb, x3, yb + BUS_W)
        for c in (1, 3):
            xm = c * PITCH + EMIT_MID
            p.via_stack(top, xm - STRAP_W / 2, yb, xm + STRAP_W / 2, yb + BUS_W, "met2", "met3")
    p.label(top, p.MET3_LABEL, (x1 + x3) / 2 - PITCH / 2, y_lo + BUS_W / 2, "E2")
    p.label(top, p.MET2_LABEL, 2 * PITCH + EMIT_MID, y_lo + BUS_W / 2, "E1")
    return lib


if __name__ == "__main__":
    p.write_library(build(), "bg_pnp")
