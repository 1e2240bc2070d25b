"""Bandgap start-up and assist."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Layers not in primitives
HVI = (75, 20)
HVNTM = (125, 20)
NSDM_N = (93, 44)

# 5 V MOS geometry, from Magic's nfet/pfet_g5v0d10v5 generators unless noted
SD_ENC = 0.06           # diff past the S/D contact
SD_GATE = 0.10          # S/D contact to gate (generator: 0.06)
SD_END = SD_ENC + 0.17 + SD_GATE
SD_MID = SD_GATE + 0.17 + SD_GATE
GAP_BARE = 0.50         # uncontacted diff between two series gates
# gate contact, distance past the diff edge: 0.19 from n+ diff, 0.235 from p+ diff
GC_T0 = {"n": 0.19, "p": 0.235}
POLY_OUT = 0.08 + 0.17  # poly end past the gate contact's start
POLY_CAP = 0.13         # poly end on the far side
T_PIN = 0.80            # pin box centre past the diff edge
PIN = 0.37              # pin box, via and stub width
HVNTM_ENC = 0.185
IMP_ENC = 0.125

# Rows and channel
RING_W = 0.41
RING_GAP = 0.60         # diff or poly to the inner edge of a tap ring
X0 = 1.60               # first device, clear of the VSS stub
DEV_GAP = 1.00          # diff to diff between stacks
TRACK_PITCH = 0.80
STRIP_PITCH = 0.90      # psense strips

# Channel tracks, bottom (NMOS side) up
TRACKS = ["VSS", "LV2", "LV3", "XHOLD", "VBN", "HOLD", "KB", "ASSIST",
          "LOOP_OK", "SN", "K", "VBP", "BOOST", "TAIL"]
PORTS = ["VBP", "VBN", "TAIL", "LV2", "LV3", "LOOP_OK", "HOLD", "XHOLD"]

# Stacks, left to right: W, then node, (L, gate), node, ... ; a node is
# (net, how): "pin" to the channel, "rail" to the tap ring, "" local only
PMOS_ROW = [
    ("psense_src", 1.0, [("VCC", "rail"), (8, "VBP"), ("SN", "pin")]),
    ("phold_1", 0.42, [("VCC", "rail"), (4, "K"), ("KB", "pin")]),
    ("phold_2", 1.0, [("VCC", "rail"), (1, "KB"), ("HOLD", "pin")]),
    ("passist", 1.0, [("VCC", "rail"), (1, "LOOP_OK"), ("ASSIST", "pin")]),
    ("pboost", 2.0, [("VCC", "rail"), (8, "VBP"), ("BOOST", "pin"), (8, "VBP"), ("VCC", "rail")]),
    ("pboost_sw", 2.0, [("BOOST", "pin"), (1, "LOOP_OK"), ("TAIL", "pin")]),
]
NMOS_ROW = [
    ("nkick", 0.42, [("VSS", "rail"), (20, "K"), ("VBP", "pin")]),
    ("nsense_diode", 2.0, [("VSS", "rail"), (2, "SN"), ("SN", "pin")]),
    ("nsense", 12.0, [("VSS", "rail"), (2, "SN"), ("K", "pin")]),
    ("nhold_1", 2.0, [("VSS", "rail"), (1, "K"), ("KB", "pin")]),
    ("nhold_2", 0.42, [("VSS", "rail"), (1, "KB"), ("HOLD", "pin")]),
    ("nassist", 0.42, [("VSS", "rail"), (1, "LOOP_OK"), ("ASSIST", "pin")]),
    ("npull2", 0.42, [("LV2", "pin"), (2, "XHOLD"), None, (2, "VBN"), ("VSS", "rail")]),
    ("npull3", 0.42, [("LV3", "pin"), (2, "XHOLD"), None, (2, "VBN"), ("VSS", "rail")]),
]
PSENSE_L = 20
PSENSE_W = 0.42
PSENSE_N = 4


def cut_row(cell, layer, x0, x1, yc, size, space, margin):
    """A row of square cuts centred on yc, kept margin inside x0..x1."""
    xa, xb = sorted((x0, x1))
    n = int((xb - xa - 2 * margin + space) / (size + space) + 1e-6)
    if n < 1:
        raise ValueError(f"no room for a cut at y {yc} in {xa}..{xb}")
    span = n * size + (n - 1) * space
    s = p.snap((xa + xb - span) / 2)
    for k in range(n):
        c = s + k * (size + space)
        p.rect(cell, layer, c, yc - size / 2, c + size, yc + size / 2)


def cut_column(cell, layer, xc, y0, y1, size, space, margin):
    """A column of square cuts centred on xc, kept margin inside y0..y1."""
    ya, yb = sorted((y0, y1))
    n = int((yb - ya - 2 * margin + space) / (size + space) + 1e-6)
    if n < 1:
        raise ValueError(f"no room for a cut at x {xc} in {ya}..{yb}")
    span = n * size + (n - 1) * space
    s = p.snap((ya + yb - span) / 2)
    for k in range(n):
        c = s + k * (size + space)
        p.rect(cell, layer, xc - size / 2, c, xc + size / 2, c + size)
    return s, s + span


class Row:
    """One row of MOS stacks; pins face the channel (d = -1 down, +1 up).

    MOS drawing helpers for 5 V stacks, kept here until primitives holds them.
    """

    def __init__(self, cell, kind, edge, d):
        self.cell, self.kind, self.edge, self.d = cell, kind, edge, d
        self.diffs = []         # diff boxes
        self.pins = []          # (net, x)
        self.rails = []         # (x, y of the li1 end)
        self.gates = []         # gate contact x ranges for npc
        self.gc0 = GC_T0[kind]
        self.gc1 = self.gc0 + 0.17
        self.poly_out = self.gc0 + POLY_OUT

    def y(self, t):
        """A distance t past the diff edge, towards the channel."""
        return self.edge + self.d * t

    def sd_contact(self, xc, u0, u1, metal):
        """Contact column over diff from u0 to u1 into the device; returns li1 span."""
        c = self.cell
        a, b = cut_column(c, p.LICON, xc, self.y(-u0), self.y(-u1), 0.17, 0.17, SD_ENC)
        p.rect(c, p.LI1, xc - 0.085, a - 0.08, xc + 0.085, b + 0.08)
        if metal:
            m0, m1 = cut_column(c, p.MCON, xc, a - 0.08, b + 0.08, 0.17, 0.19, 0.0)
            p.rect(c, p.MET1, xc - 0.115, m0 - 0.06, xc + 0.115, m1 + 0.06)
            # down to the pin box
            p.rect(c, p.MET1, xc - 0.115, self.y(0.0) - self.d * 0.2, xc + 0.115, self.y(T_PIN))
        return a - 0.08, b + 0.08

    def gate_contact(self, g0, g1, net, pin=True):
        c = self.cell
        cut_row(c, p.LICON, g0, g1, self.y((self.gc0 + self.gc1) / 2), 0.17, 0.17, 0.08)
        p.rect(c, p.LI1, g0, self.y(self.gc0), g1, self.y(self.gc1))
        self.gates.append((g0, g1))
        if pin:
            xc = (g0 + g1) / 2
            p.rect(c, p.MCON, xc - 0.085, self.y(self.gc0), xc + 0.085, self.y(self.gc1))
            p.rect(c, p.MET1, xc - PIN / 2, self.y(self.gc0 - 0.06), xc + PIN / 2, self.y(T_PIN))
            self.pins.append((net, xc))

    def stack(self, x0, w, seq, poly_far=None):
        """One diffusion with gates in series; returns its right diff edge."""
        c = self.cell
        x = x0
        n = len(seq)
        for i, item in enumerate(seq):
            if i % 2 == 1:
                length, net = item
                far = POLY_CAP + w if poly_far is None else poly_far
                p.rect(c, p.POLY, x, self.y(self.poly_out), x + length, self.y(-far))
                self.gate_contact(x, x + length, net)
                x += length
                continue
            if item is None:
                x += GAP_BARE
                continue
            net, how = item
            if i == 0:
                xc = x + SD_ENC + 0.085
                x += SD_END
            elif i == n - 1:
                xc = x + SD_GATE + 0.085
                x += SD_END
            else:
                xc = x + SD_GATE + 0.085
                x += SD_MID
            self.sd_contact(xc, 0.0, w, how == "pin")
            if how == "pin":
                self.pins.append((net, xc))
            elif how == "rail":
                self.rails.append(xc)
        self.diffs.append(p.rect(c, p.DIFF, x0, self.y(0), x, self.y(-w)))
        return x


def ring(cell, x0, y0, x1, y1, kind, met1_sides=("b", "t", "l", "r")):
    """Tap ring, outer edge at the box; n-tap or p-tap; returns the inner box."""
    w = RING_W
    sides = {"b": (x0, y0, x1, y0 + w), "t": (x0, y1 - w, x1, y1),
             "l": (x0, y0, x0 + w, y1), "r": (x1 - w, y0, x1, y1)}
    for key, (a, b, cc, dd) in sides.items():
        p.rect(cell, p.TAP, a, b, cc, dd)
        p.rect(cell, p.LI1, a, b, cc, dd)
        if key in met1_sides:
            p.rect(cell, p.MET1, a, b, cc, dd)
    for key in "bt":
        a, b, cc, dd = sides[key]
        p.cut_array(cell, "licon", a + w, b, cc - w, dd, 0.12)
        if key in met1_sides:
            p.cut_array(cell, "mcon", a + w, b, cc - w, dd, 0.12)
    for key in "lr":
        a, b, cc, dd = sides[key]
        p.cut_array(cell, "licon", a, b + w + 0.2, cc, dd - w - 0.2, 0.12)
        if key in met1_sides:
            p.cut_array(cell, "mcon", a, b + w + 0.2, cc, dd - w - 0.2, 0.12)
    imp = NSDM_N if kind == "n" else p.PSDM
    e = IMP_ENC
    p.rect(cell, imp, x0 - e, y0 - e, x1 + e, y0 + w + e)
    p.rect(cell, imp, x0 - e, y1 - w - e, x1 + e, y1 + e)
    p.rect(cell, imp, x0 - e, y0 - e, x0 + w + e, y1 + e)
    p.rect(cell, imp, x1 - w - e, y0 - e, x1 + e, y1 + e)
    return x0 + w, y0 + w, x1 - w, y1 - w


def psense_chain(row, x0):
    """Four series PMOS, one strip each, under one gate sheet; serpentine links.

    Strip 1 (nearest the channel) starts at K, the last strip ends at VCC, on the left.
    """
    c = row.cell
    w = PSENSE_W
    xl = x0 + SD_ENC + 0.085
    xr = x0 + SD_END + PSENSE_L + SD_GATE + 0.085
    x1 = x0 + 2 * SD_END + PSENSE_L
    height = (PSENSE_N - 1) * STRIP_PITCH + w
    # gate sheet over all strips, contact on the channel side
    g0, g1 = x0 + SD_END, x0 + SD_END + PSENSE_L
    p.rect(c, p.POLY, g0, row.y(row.poly_out), g1, row.y(-(height + POLY_CAP)))
    row.gate_contact(g0, g1, "VSS")
    spans = []
    for k in range(PSENSE_N):
        u0 = k * STRIP_PITCH
        row.diffs.append(p.rect(c, p.DIFF, x0, row.y(-u0), x1, row.y(-(u0 + w))))
        left = row.sd_contact(xl, u0, u0 + w, k == 0)
        right = row.sd_contact(xr, u0, u0 + w, False)
        spans.append((left, right))
    row.pins.append(("K", xl))
    # links: right side joins strips 1-2, 3-4, ...; left side 2-3, 4-5, ...
    for k in range(PSENSE_N - 1):
        xc, side = (xr, 1) if k % 2 == 0 else (xl, 0)
        a = spans[k][side]
        b = spans[k + 1][side]
        p.rect(c, p.LI1, xc - 0.085, min(a + b), xc + 0.085, max(a + b))
    row.rails.append(xl)
    row.rail_from = {xl: spans[-1][0]}
    return x1


def build():
    cell = gdstk.Cell("bg_start")

    # Vertical plan, bottom up
    max_wn = max(w for _, w, _ in NMOS_ROW)
    pr_y0 = 0.0
    y_n = pr_y0 + RING_W + RING_GAP + max_wn                # NMOS diff top edge
    pr_y1 = y_n + GC_T0["n"] + POLY_OUT + 0.56 + RING_W                  # p-tap ring top
    track_y = {net: pr_y1 + 0.6 + k * TRACK_PITCH for k, net in enumerate(TRACKS)}
    nw_y0 = track_y[TRACKS[-1]] + 0.6                        # n-well bottom
    nr_y0 = nw_y0 + 0.33
    y_p = nr_y0 + RING_W + 1.30                              # PMOS diff bottom edge

    # PMOS row
    prow = Row(cell, "p", y_p, -1)
    prow.rail_from = {}
    x = psense_chain(prow, X0)
    rail_from = dict(prow.rail_from)
    for _, w, seq in PMOS_ROW:
        x = prow.stack(x + DEV_GAP, w, seq)
    xp_end = x

    # NMOS row
    nrow = Row(cell, "n", y_n, 1)
    x = X0
    for _, w, seq in NMOS_ROW:
        x = nrow.stack(x, w, seq) + DEV_GAP
    xn_end = x - DEV_GAP

    x_right = max(xp_end, xn_end) + RING_GAP + RING_W
    p_top = max(b[3] for b in prow.diffs) + POLY_CAP
    nr_y1 = p_top + RING_GAP + RING_W

    # Rings
    n_inner = ring(cell, 0, nr_y0, x_right, nr_y1, "n")
    p_inner = ring(cell, 0, pr_y0, x_right, pr_y1, "p", met1_sides=("b", "l", "r"))
    p.rect(cell, p.NWELL, -0.33, nw_y0, x_right + 0.33, nr_y1 + 0.33)

    # Rails: li1 from the source column to the ring
    for xc in prow.rails:
        start = rail_from.get(xc)
        y0 = start[0] if start else y_p + 0.1
        p.rect(cell, p.LI1, xc - 0.085, y0 - 0.1, xc + 0.085, n_inner[3] + 0.05)
    for xc in nrow.rails:
        p.rect(cell, p.LI1, xc - 0.085, p_inner[1] - 0.05, xc + 0.085, y_n - 0.1)

    # Implants, thick oxide, gate contact npc
    def bbox(boxes, e):
        return (min(b[0] for b in boxes) - e, min(b[1] for b in boxes) - e,
                max(b[2] for b in boxes) + e, max(b[3] for b in boxes) + e)
    p.rect(cell, p.PSDM, *bbox(prow.diffs, IMP_ENC))
    p.rect(cell, NSDM_N, *bbox(nrow.diffs, IMP_ENC))
    p.rect(cell, HVNTM, *bbox(nrow.diffs, HVNTM_ENC))
    # one npc strip a row: gate contacts 0.37 apart would break npc spacing
    for row in (prow, nrow):
        g0 = min(g[0] for g in row.gates)
        g1 = max(g[1] for g in row.gates)
        p.rect(cell, p.NPC, g0 - 0.1, row.y(row.gc0 - 0.1), g1 + 0.1, row.y(row.gc1 + 0.1))
    p.rect(cell, HVI, -0.33 - 0.185, pr_y0 - 0.185 - IMP_ENC, x_right + 0.33 + 0.185, nr_y1 + 0.33 + 0.185)

    # VSS from the p-tap ring up to its track
    vss_x = RING_W + 0.5
    nrow.pins.append(("VSS", vss_x))
    p.rect(cell, p.MCON, vss_x - 0.085, pr_y1 - RING_W / 2 - 0.085, vss_x + 0.085, pr_y1 - RING_W / 2 + 0.085)
    p.rect(cell, p.MET1, vss_x - PIN / 2, pr_y1 - RING_W + 0.06, vss_x + PIN / 2, pr_y1)

    # Channel: met3 down from PMOS pins, met1 up from NMOS pins, met2 tracks
    spans = {}
    for net, xc in prow.pins:
        yt = track_y[net]
        yp = prow.y(T_PIN)
        for layer in (p.MET1, p.MET2, p.MET3):
            p.rect(cell, layer, xc - PIN / 2, yp - PIN / 2, xc + PIN / 2, yp + PIN / 2)
        p.rect(cell, p.VIA1, xc - 0.075, yp - 0.075, xc + 0.075, yp + 0.075)
        p.rect(cell, p.VIA2, xc - 0.1, yp - 0.1, xc + 0.1, yp + 0.1)
        p.rect(cell, p.MET3, xc - PIN / 2, yt - PIN / 2, xc + PIN / 2, yp + PIN / 2)
        p.rect(cell, p.VIA2, xc - 0.1, yt - 0.1, xc + 0.1, yt + 0.1)
        spans.setdefault(net, []).append(xc)
    for net, xc in nrow.pins:
        yt = track_y[net]
        start = nrow.y(T_PIN) - PIN / 2 if net != "VSS" else pr_y1 - RING_W + 0.06
        p.rect(cell, p.MET1, xc - PIN / 2, start, xc + PIN / 2, yt + PIN / 2)
        p.rect(cell, p.VIA1, xc - 0.075, yt - 0.075, xc + 0.075, yt + 0.075)
        spans.setdefault(net, []).append(xc)
    for net, xs in spans.items():
        yt = track_y[net]
        lo, hi = min(xs) - PIN / 2, max(xs) + PIN / 2
        if hi - lo < 2.0:
            lo, hi = (lo + hi) / 2 - 1.0, (lo + hi) / 2 + 1.0
        p.rect(cell, p.MET2, lo, yt - PIN / 2, hi, yt + PIN / 2)
        if net in PORTS:
            p.label(cell, p.MET2_LABEL, (lo + hi) / 2, yt, net)

    # Supply labels on the rings
    p.label(cell, p.MET1_LABEL, x_right / 2, nr_y1 - RING_W / 2, "VCC")
    p.label(cell, p.MET1_LABEL, x_right / 2, pr_y0 + RING_W / 2, "VSS")

    lib = gdstk.Library("bg_start")
    lib.add(cell)
    return lib


if __name__ == "__main__":
    p.write_library(build(), "bg_start")
