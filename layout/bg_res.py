"""Bandgap core resistor array."""
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

L_UNIT = 67.49          # 23.82 kOhm strip, as netlist/gen_arrays.py sizes it
L_TRIM = 17.62          # R3 trim strip
PITCH = p.RES_PITCH

# Slot order of one row, left to right: 17 units of two adjacent strips, a dummy
# strip at each end. The right half mirrors the left, so every resistor has its
# centroid at the row's centre; both rows are the same, so it is also the
# array's. R1 and R2 (R21 + R22) keep about the same second moment about the centre.
LEFT = ["L1", "L2", "L3", "L4", "L5", "L6", "L7", "L8"]
SLOTS = LEFT + ["C"] + [s.replace("L", "R") for s in reversed(LEFT)]
HALF = {"L1": "r21", "L2": "r1", "L3": "r21", "L4": "r21",
        "L5": "r22", "L6": "r21", "L7": "r1", "L8": "r21"}

# Chains in series order, (row, slot) for each unit. Row 1 is the upper row.
# A unit's entry and exit heads alternate, and rows change only through the
# middle channel at one slot, so every chain starts in the top channel.
CHAINS = {
    "r1": ("OUT12", "LV1", [
        (1, "L2"), (2, "L2"), (2, "L7"), (2, "R7"),
        (2, "R2"), (1, "R2"), (1, "R7"), (1, "L7")]),
    "r21": ("OUT12", "LV3", [
        (1, "L1"), (2, "L1"), (2, "L3"), (2, "L4"), (2, "L6"),
        (2, "L8"), (2, "R8"), (2, "R6"), (2, "R4"), (2, "R3"),
        (2, "R1"), (1, "R1"), (1, "R3"), (1, "R4"), (1, "R6"),
        (1, "R8"), (1, "L8"), (1, "L6"), (1, "L4"), (1, "L3")]),
    "r22": ("LV3", "LV2", [(1, "L5"), (2, "L5"), (2, "R5"), (1, "R5")]),
}
# R3: the upper centre unit, the trim pair in the middle channel, the lower centre unit
R3 = ("LV2", "E2")

# Channel routing: met1 stubs from the heads, met2 tracks along the channel
STUB_W = 1.0
TRACK_W = 1.0
TRACK_PITCH = 1.6
TRACK_OFF = 1.2         # head metal edge to the first track's centre
TRACK_GAP = 1.0         # between two tracks on one line
RING_GAP = 2.0          # array to the inner edge of the tap ring


def unit_x(slot):
    """Centres of a unit's two strips."""
    i = SLOTS.index(slot)
    return (1 + 2 * i) * PITCH, (2 + 2 * i) * PITCH


def channel(row, side):
    """The channel a head faces: top, middle or bottom."""
    if row == 1:
        return "top" if side == "top" else "mid1"
    return "mid2" if side == "top" else "bot"


def facing(row, ch):
    """The head of a unit in this row that faces a channel."""
    for side in ("top", "bottom"):
        if channel(row, side).rstrip("12") == ch.rstrip("12"):
            return side
    raise ValueError(f"row {row} does not face the {ch} channel")


def check_assignment():
    """Every unit slot holds the resistor that the chains say."""
    want = {}
    for s in LEFT:
        want[s] = want[s.replace("L", "R")] = HALF[s]
    seen = set()
    for name, (_, _, units) in CHAINS.items():
        for u in units:
            assert want[u[1]] == name, f"{u} is not a {name} slot"
            assert u not in seen, f"{u} used twice"
            seen.add(u)
    assert len(seen) == 2 * 16, "a unit slot is unused"


class Array:
    def __init__(self):
        self.cell = gdstk.Cell("bg_res")
        self.heads = {}         # (row, strip, side) -> met1 box of the head

    def strip(self, key, xc, y0, length):
        bottom, top = p.res_strip(self.cell, xc, y0, length)
        self.heads[key + ("bottom",)] = bottom
        self.heads[key + ("top",)] = top

    def unit_heads(self, row, slot, side):
        """Met1 box over both heads of a unit, its parallel link."""
        a = self.heads[(row, slot + "a", side)]
        b = self.heads[(row, slot + "b", side)]
        box = (a[0], a[1], b[2], b[3])
        p.rect(self.cell, p.MET1, *box)
        return box


def build():
    check_assignment()
    arr = Array()
    cell = arr.cell

    # Collect each node's unit heads
    nodes = {}
    for name, (start, end, units) in CHAINS.items():
        names = [start] + [f"{name}_{i}" for i in range(1, len(units))] + [end]
        side = "top"
        for i, (row, slot) in enumerate(units):
            if i > 0:
                side = facing(row, channel(*last_exit))
            nodes.setdefault(names[i], []).append((row, slot, side))
            last_exit = (row, "bottom" if side == "top" else "top")
            nodes.setdefault(names[i + 1], []).append((row, slot, last_exit[1]))
    r3_start, r3_end = R3
    nodes.setdefault(r3_start, []).append((1, "C", "top"))
    nodes.setdefault(r3_end, []).append((2, "C", "bottom"))

    # Sort each node's heads into plates, vertical links and tracks
    idx = {s: i for i, s in enumerate(SLOTS)}
    plan = []
    for node, heads in nodes.items():
        chans = {channel(r, s) for r, _, s in heads}
        rows_sides = {(r, s) for r, _, s in heads}
        order = sorted(idx[h[1]] for h in heads)
        if len(rows_sides) == 1 and order == list(range(order[0], order[0] + len(order))):
            plan.append((node, "plate", heads))
        elif chans == {"mid1", "mid2"} and len(heads) == 2 and heads[0][1] == heads[1][1]:
            plan.append((node, "vertical", heads))
        else:
            assert len(chans) == 1, f"{node} spans two channels"
            plan.append((node, "track", heads))

    # Pack tracks on lines, nearest the row first; they set the channel heights
    lines = {}
    track_of = {}
    for node, kind, heads in sorted(plan, key=lambda t: min(idx[h[1]] for h in t[2])):
        if kind != "track":
            continue
        ch = channel(heads[0][0], heads[0][2])
        xs = [sum(unit_x(h[1])) / 2 for h in heads]
        lo, hi = min(xs) - STUB_W / 2, max(xs) + STUB_W / 2
        ends = lines.setdefault(ch, [])
        for k, end in enumerate(ends):
            if end + TRACK_GAP <= lo:
                ends[k] = hi
                break
        else:
            k = len(ends)
            ends.append(hi)
        track_of[node] = (ch, k, lo, hi)
    n_top = len(lines.get("top", []))
    n_bot = len(lines.get("bot", []))
    n_mid = max(len(lines.get("mid1", [])), len(lines.get("mid2", [])))

    # Place rows and trim, bottom up; the trim is centred between the rows
    head_m1 = p.RES_HEAD - 0.06                     # body edge to outer head metal edge
    band = TRACK_OFF + (n_mid - 1) * TRACK_PITCH + TRACK_W / 2 + 1.0
    bot_band = TRACK_OFF + (n_bot - 1) * TRACK_PITCH + TRACK_W / 2 if n_bot else 0
    y2 = RING_GAP + bot_band + head_m1                # row 2 body
    y_trim = y2 + L_UNIT + head_m1 + band + p.RES_HEAD
    y1 = y_trim + L_TRIM + p.RES_HEAD + band + head_m1
    row_y = {1: y1, 2: y2}

    # Draw the strips: dummies at both ends, units between
    n_strips = 2 * len(SLOTS) + 2
    for row in (1, 2):
        y0 = row_y[row]
        arr.strip((row, "dummy0"), 0.0, y0, L_UNIT)
        arr.strip((row, "dummy1"), (n_strips - 1) * PITCH, y0, L_UNIT)
        for slot in SLOTS:
            xa, xb = unit_x(slot)
            arr.strip((row, slot + "a"), xa, y0, L_UNIT)
            arr.strip((row, slot + "b"), xb, y0, L_UNIT)
        p.res_group_layers(cell, -p.RES_W / 2, y0 - p.RES_HEAD,
                           (n_strips - 1) * PITCH + p.RES_W / 2, y0 + L_UNIT + p.RES_HEAD)
    xa, xb = unit_x("C")
    arr.strip((0, "Ca"), xa, y_trim, L_TRIM)
    arr.strip((0, "Cb"), xb, y_trim, L_TRIM)
    p.res_group_layers(cell, xa - p.RES_W / 2, y_trim - p.RES_HEAD, xb + p.RES_W / 2, y_trim + L_TRIM + p.RES_HEAD)

    # Parallel links over every unit's heads
    plates = {}
    for row in (1, 2):
        for slot in SLOTS:
            for side in ("top", "bottom"):
                plates[(row, slot, side)] = arr.unit_heads(row, slot, side)
    trim_top = arr.unit_heads(0, "C", "top")
    trim_bot = arr.unit_heads(0, "C", "bottom")

    # R3 through the trim pair: straight down the middle channel
    up = plates[(1, "C", "bottom")]
    p.rect(cell, p.MET1, up[0], trim_top[1], up[2], up[3])
    down = plates[(2, "C", "top")]
    p.rect(cell, p.MET1, down[0], down[1], down[2], trim_bot[3])

    # Series links
    def track_y(ch, k):
        if ch == "top":
            return plates[(1, "L1", "top")][3] + TRACK_OFF + k * TRACK_PITCH
        if ch == "mid1":
            return plates[(1, "L1", "bottom")][1] - TRACK_OFF - k * TRACK_PITCH
        if ch == "mid2":
            return plates[(2, "L1", "top")][3] + TRACK_OFF + k * TRACK_PITCH
        return plates[(2, "L1", "bottom")][1] - TRACK_OFF - k * TRACK_PITCH

    where = {}
    for node, kind, heads in plan:
        boxes = [plates[h] for h in heads]
        if kind == "plate":
            box = (min(b[0] for b in boxes), boxes[0][1], max(b[2] for b in boxes), boxes[0][3])
            p.rect(cell, p.MET1, *box)
            where[node] = (p.MET1_LABEL, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
        elif kind == "vertical":
            a, b = sorted(boxes, key=lambda b: b[1])
            p.rect(cell, p.MET1, a[0], a[1], a[2], b[3])
        else:
            ch, k, lo, hi = track_of[node]
            yc = track_y(ch, k)
            p.rect(cell, p.MET2, lo, yc - TRACK_W / 2, hi, yc + TRACK_W / 2)
            for h, b in zip(heads, boxes):
                xm = sum(unit_x(h[1])) / 2
                edge = b[3] if h[2] == "top" else b[1]
                p.rect(cell, p.MET1, xm - STUB_W / 2, edge, xm + STUB_W / 2, yc)
                p.via_stack(cell, xm - STUB_W / 2, yc - TRACK_W / 2, xm + STUB_W / 2, yc + TRACK_W / 2,
                            "met1", "met2")
            where[node] = (p.MET2_LABEL, (lo + hi) / 2, yc)

    # Tap ring on VSS, dummies tied to it at both heads
    x_lo = -p.RES_W / 2 - RING_GAP
    x_hi = (n_strips - 1) * PITCH + p.RES_W / 2 + RING_GAP
    y_lo = 0.0
    top_band = TRACK_OFF + (n_top - 1) * TRACK_PITCH + TRACK_W / 2 if n_top else 0
    y_hi = y1 + L_UNIT + head_m1 + top_band + RING_GAP
    w = 0.41
    inner = p.tap_ring(cell, x_lo - w, y_lo - w, x_hi + w, y_hi + w, w)
    for row in (1, 2):
        for side in ("top", "bottom"):
            b = arr.heads[(row, "dummy0", side)]
            p.rect(cell, p.MET1, inner[0] - 0.1, b[1], b[2], b[3])
            b = arr.heads[(row, "dummy1", side)]
            p.rect(cell, p.MET1, b[0], b[1], inner[2] + 0.1, b[3])
    p.label(cell, p.MET1_LABEL, (x_lo + x_hi) / 2, y_lo - w / 2, "VSS")

    # Ports
    for port in ("OUT12", "LV1", "LV3", "LV2", "E2"):
        layer, x, y = where[port]
        p.label(cell, layer, x, y, port)

    lib = gdstk.Library("bg_res")
    lib.add(cell)
    return lib


if __name__ == "__main__":
    p.write_library(build(), "bg_res")
