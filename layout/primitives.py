"""Drawing primitives for sky130A."""
from pathlib import Path

import gdstk

# sky130A GDS layers (layer, datatype)
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI1 = (67, 20)
LI1_LABEL = (67, 5)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_LABEL = (70, 5)
URPM = (79, 20)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
BOUNDARY = (235, 4)

GRID = 0.005

# Cuts: (layer, size, spacing)
CUTS = {
    "licon": (LICON, 0.17, 0.17),
    "mcon": (MCON, 0.17, 0.19),
    "via1": (VIA1, 0.15, 0.17),
    "via2": (VIA2, 0.20, 0.20),
}

# res_xhigh_po_5p73 strip as Magic's generator draws it
RES_W = 5.73
RES_HEAD = 2.08         # licon slot 2.0 plus 0.08 poly end
RES_GAP = 0.48          # poly to poly between strips
RES_PITCH = RES_W + RES_GAP
RES_SLOT_W = 0.19       # licon slot, 0.19 x 2.0
RES_SLOT_PITCH = 0.71
RES_SLOTS = 8
RES_MET1_INSET = 0.02


def snap(v):
    """Round to the manufacturing grid."""
    return round(round(v / GRID) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    """Draw one rectangle, corners in any order."""
    xa, xb = sorted((snap(x0), snap(x1)))
    ya, yb = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((xa, ya), (xb, yb), layer=layer[0], datatype=layer[1]))
    return xa, ya, xb, yb


def label(cell, layer, x, y, text):
    """Place a text label on a label layer."""
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=layer[1]))


def cut_array(cell, kind, x0, y0, x1, y1, margin):
    """Fill a box with cuts of one kind, kept margin inside its edges."""
    layer, size, space = CUTS[kind]
    xa, xb = sorted((x0, x1))
    ya, yb = sorted((y0, y1))
    # a small tolerance keeps an exact fit from rounding down
    nx = int((xb - xa - 2 * margin + space) / (size + space) + 1e-6)
    ny = int((yb - ya - 2 * margin + space) / (size + space) + 1e-6)
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a {kind} in ({x0}, {y0}) ({x1}, {y1})")
    # centre the array on the grid
    wx = nx * size + (nx - 1) * space
    wy = ny * size + (ny - 1) * space
    sx = snap((xa + xb - wx) / 2)
    sy = snap((ya + yb - wy) / 2)
    for i in range(nx):
        for j in range(ny):
            cx = sx + i * (size + space)
            cy = sy + j * (size + space)
            rect(cell, layer, cx, cy, cx + size, cy + size)
    return nx * ny


def contact_row(cell, x0, y0, x1, y1, top="met1"):
    """Li1 to a metal over one box: mcon, and via1 for met2, via2 for met3."""
    rect(cell, LI1, x0, y0, x1, y1)
    rect(cell, MET1, x0, y0, x1, y1)
    cut_array(cell, "mcon", x0, y0, x1, y1, 0.06)
    via_stack(cell, x0, y0, x1, y1, "met1", top)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Vias and metal from one metal up to another over one box."""
    order = ["met1", "met2", "met3"]
    metals = {"met1": MET1, "met2": MET2, "met3": MET3}
    cuts = {"met1": "via1", "met2": "via2"}
    for low, high in zip(order[order.index(bottom):order.index(top)],
                         order[order.index(bottom) + 1:order.index(top) + 1]):
        rect(cell, metals[low], x0, y0, x1, y1)
        rect(cell, metals[high], x0, y0, x1, y1)
        cut_array(cell, cuts[low], x0, y0, x1, y1, 0.09)


def res_strip(cell, xc, y0, length):
    """One res_xhigh_po_5p73 strip, body from y0 to y0 + length, centred on xc.

    Returns the two head boxes of metal 1, bottom then top. The caller draws the
    p+ implant and the urpm marker over the whole group of strips.
    """
    hw = RES_W / 2
    y1 = y0 + length
    rect(cell, POLY, xc - hw, y0 - RES_HEAD, xc + hw, y1 + RES_HEAD)
    rect(cell, POLYRES, xc - hw, y0, xc + hw, y1)
    rect(cell, NPC, xc - hw - 0.095, y0 - RES_HEAD - 0.095, xc + hw + 0.095, y1 + RES_HEAD + 0.095)
    heads = []
    for base, sign in ((y0, -1), (y1, 1)):
        # licon slots from the body edge to 0.08 short of the poly end
        far = base + sign * (RES_HEAD - 0.08)
        for k in range(RES_SLOTS):
            sx = xc + (k - (RES_SLOTS - 1) / 2) * RES_SLOT_PITCH - RES_SLOT_W / 2
            rect(cell, LICON, sx, base, sx + RES_SLOT_W, far)
        rect(cell, LI1, xc - hw, base - sign * 0.08, xc + hw, base + sign * RES_HEAD)
        m0 = base - sign * 0.025
        m1 = base + sign * (RES_HEAD - 0.06)
        cut_array(cell, "mcon", xc - hw, min(m0, m1), xc + hw, max(m0, m1), 0.08)
        heads.append(rect(cell, MET1, xc - hw + RES_MET1_INSET, m0, xc + hw - RES_MET1_INSET, m1))
    return heads


def res_group_layers(cell, x0, y0, x1, y1):
    """Urpm marker and p+ implant over a group of strips (poly extent given)."""
    rect(cell, URPM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    rect(cell, PSDM, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)


def tap_ring(cell, x0, y0, x1, y1, width=0.41):
    """P-tap ring (substrate contact) with li1 and met1, outer edge at the box.

    Returns the inner box of the ring.
    """
    w = width
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
             (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, TAP, sx0, sy0, sx1, sy1)
        rect(cell, LI1, sx0, sy0, sx1, sy1)
        rect(cell, MET1, sx0, sy0, sx1, sy1)
    # cuts along each side, clear of the corners so that rows never overlap
    for sx0, sy0, sx1, sy1 in sides[:2]:
        cut_array(cell, "licon", sx0 + w, sy0, sx1 - w, sy1, 0.12)
        cut_array(cell, "mcon", sx0 + w, sy0, sx1 - w, sy1, 0.12)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        cut_array(cell, "licon", sx0, sy0 + w + 0.2, sx1, sy1 - w - 0.2, 0.12)
        cut_array(cell, "mcon", sx0, sy0 + w + 0.2, sx1, sy1 - w - 0.2, 0.12)
    for sx0, sy0, sx1, sy1 in sides:
        rect(cell, PSDM, sx0 - 0.13, sy0 - 0.13, sx1 + 0.13, sy1 + 0.13)
    return x0 + w, y0 + w, x1 - w, y1 - w


def write_library(lib, name):
    """Write a built cell to build/gds/NAME.gds under the project's root."""
    root = Path(__file__).resolve().parent.parent
    out = root / "build" / "gds" / f"{name}.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(str(out))
    print(f"wrote {out.relative_to(root)}", flush=True)
