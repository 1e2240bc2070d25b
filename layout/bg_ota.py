"""Bandgap loop amplifier layout."""
import re
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import primitives as p  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

HVI = (75, 20)
HVNTM = (125, 20)
MET4 = (71, 20)
VIA3 = (70, 44)
CAPM = (89, 44)

# MOS geometry, as Magic's g5v0d10v5 generators draw it, with 0.1 um contact-to-gate
SD = 0.37               # source/drain strip: contact 0.17, 0.1 either side
GATE_EXT = 0.2          # poly end cap over the diffusion
GC_GAP = 0.24           # diffusion to the gate contact (0.235 to p+ diffusion)
DEV_GAP = 0.9           # diffusion to diffusion between devices in a row
COL_MIN_H = 15.0        # taller diffusions get a tap column on either side (LU.3 reach 15 um)
COL_W = 0.41
COL_GAP = 0.5           # diffusion to tap column; diff/tap.3 needs 0.27

# Channel routing: met1 stubs down from every pin, met2 tracks, met3 spines at the left
TRACK_PITCH = 0.6
TRACK_W = 0.3
CH_TOP = 0.9            # row bottom to the first track's centre
CH_BOT = 0.9            # last track's centre to the next row's top
SPINE_PITCH = 1.2
SPINE_W = 0.5
RING_W = 0.41
RING_GAP = 1.2          # ring inner edge to the devices
BLOCK_GAP = 4.0         # hv n-well to n-well needs 2.0

PORTS = "INN INP OUT TAIL VBP VBN VBT HOLD LOOP_OK XHOLD ENDB VCC VSS".split()


def read_schematic():
    """Devices of the subcircuit: name -> (model, nets, params)."""
    devs = {}
    for line in (ROOT / "netlist/bg_ota.spice").read_text().splitlines():
        line = line.split(";")[0].strip()
        if not line.lower().startswith("x"):
            continue
        tok = line.split()
        model = next(t for t in tok if t.startswith("sky130_fd_pr__"))
        k = tok.index(model)
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        devs[tok[0][1:]] = (model, tok[1:k], {a: float(b) for a, b in params.items()})
    return devs


# Placement: rows of each block, top row first; (device, fingers); "dummy" is a VCC-tied unit
LOADS = [f"pload_{i:02d}" for i in range(1, 45)]
BLOCKS = {
    "pmos": [
        ["dummy"] + LOADS[0:11] + ["dummy"],
        ["dummy"] + LOADS[11:22] + ["dummy"],
        ["dummy"] + LOADS[22:33] + ["dummy"],
        ["dummy"] + LOADS[33:44] + ["dummy"],
        ["pbias_a", "pbias_b", "pps", "ppcs_1", "pok_src_a", "pok_src_b", "pok_stay", "pok_enter",
         "pok_switch"],
        ["phs_sw"] + [f"phs_{i:02d}" for i in range(1, 12)],
        [f"ppc_{i}" for i in range(1, 17)] + ["ppc_sw"],
        [("ptail_diode", 2), ("ptail_1", 2), ("ptail_2", 2), ("ptail_3", 2), ("ptail_4", 2),
         "pps_1", "pps_2", "ppcs_2", "pnor_a", "pnor_b", "pnor_c", "pinv_1", "pinv_2"],
        ["peb_a", "peb_b", "peb_c", "pebq_a", "pebq_b"],
    ],
    # one 50 um finger a device, as simulated: the kit's mismatch is per finger
    # common centroid N P P N P N N P
    "pair": [
        ["pin_na", "pin_pa", "pin_pb", "pin_nb", "pin_pc", "pin_nc", "pin_nd", "pin_pd"],
        [("pcs", 2)],
    ],
    "nmos": [
        ["nmir_da", "nmir_oa", "nmir_ob", "nmir_db", "nps"],
        [("nlimit", 4), ("nhs_lim", 4), "nout", "nhs_rep", "nok", "nhs_bypass", "nhs_bypass_rep",
         "nhs_tie"],
        ["nbias_b", "ntail"] + [f"nbias_a{i}" for i in range(1, 9)]
        + ["nps_1", "nps_2", "npcs", "npcs_1", "npcs_2", "nnor_a", "nnor_b", "nnor_c", "ninv_1",
           "ninv_2", "neb_a", "neb_b", "neb_c", "nebq_a", "nebq_b"],
    ],
}
WELL = {"pmos": "VCC", "pair": "TAIL", "nmos": "VSS"}

# Resistors: strips left to right, (device, segment); segments of one device are equal and
# in series, linked in pairs at the top heads. The mirror's two degeneration resistors
# share a centroid, D D O O O O D D.
RES_SEG = {"rmir_d": 4, "rmir_o": 4, "rbias": 4, "rz": 2}
RES_ROW = ([("rmir_d", 0), ("rmir_d", 1), ("rmir_o", 0), ("rmir_o", 1),
            ("rmir_o", 2), ("rmir_o", 3), ("rmir_d", 2), ("rmir_d", 3)]
           + [("rbias", i) for i in range(4)] + [("rz", 0), ("rz", 1)])
RES_GAP = 1.0           # poly to poly between strips


def res_strip_w(cell, xc, y0, length, width):
    """One res_xhigh_po strip of a kit width, body from y0 up; returns the head met1 boxes."""
    hw = width / 2
    y1 = y0 + length
    inset = 0.05 if width < 2 else 0.02
    slots = {1.41: 2, 2.85: 4, 5.73: 8}[width]
    p.rect(cell, p.POLY, xc - hw, y0 - p.RES_HEAD, xc + hw, y1 + p.RES_HEAD)
    p.rect(cell, p.POLYRES, xc - hw, y0, xc + hw, y1)
    p.rect(cell, p.NPC, xc - hw - 0.095, y0 - p.RES_HEAD - 0.095, xc + hw + 0.095,
           y1 + p.RES_HEAD + 0.095)
    heads = []
    for base, sign in ((y0, -1), (y1, 1)):
        far = base + sign * (p.RES_HEAD - 0.08)
        for k in range(slots):
            sx = xc + (k - (slots - 1) / 2) * p.RES_SLOT_PITCH - p.RES_SLOT_W / 2
            p.rect(cell, p.LICON, sx, base, sx + p.RES_SLOT_W, far)
        p.rect(cell, p.LI1, xc - hw, base - sign * 0.08, xc + hw, base + sign * p.RES_HEAD)
        m0 = base - sign * (inset + 0.005)
        m1 = base + sign * (p.RES_HEAD - inset - 0.03)
        p.cut_array(cell, "mcon", xc - hw, min(m0, m1), xc + hw, max(m0, m1), 0.08)
        heads.append(p.rect(cell, p.MET1, xc - hw + inset, m0, xc + hw - inset, m1))
    return heads


def mos(cell, x0, y0, nf, wf, l):
    """MOS fingers on one diffusion from (x0, y0); pins (x, y_bottom, role) and the diff box.

    Source and drain alternate from the left (S D S ...); every gate has its contact
    below the diffusion. The caller draws the implants and wells.
    """
    width = nf * l + (nf + 1) * SD
    p.rect(cell, p.DIFF, x0, y0, x0 + width, y0 + wf)
    pins = []
    # source/drain columns
    for k in range(nf + 1):
        xc = x0 + k * (l + SD) + SD / 2
        n = max(1, int((wf - 0.2 + 0.17) / 0.34 + 1e-6))
        ys = y0 + (wf - (n * 0.17 + (n - 1) * 0.17)) / 2
        for j in range(n):
            p.rect(cell, p.LICON, xc - 0.085, ys + j * 0.34, xc + 0.085, ys + j * 0.34 + 0.17)
        ly0, ly1 = ys - 0.1, ys + (n - 1) * 0.34 + 0.17 + 0.1
        p.rect(cell, p.LI1, xc - 0.085, ly0, xc + 0.085, ly1)
        m = max(1, int((ly1 - ly0 + 0.19) / 0.36 + 1e-6))
        ms = (ly0 + ly1 - (m * 0.17 + (m - 1) * 0.19)) / 2
        for j in range(m):
            p.rect(cell, p.MCON, xc - 0.085, ms + j * 0.36, xc + 0.085, ms + j * 0.36 + 0.17)
        mb = ms - 0.06
        p.rect(cell, p.MET1, xc - 0.115, mb, xc + 0.115, ms + (m - 1) * 0.36 + 0.17 + 0.06)
        pins.append((xc, mb, "S" if k % 2 == 0 else "D"))
    # gates with their contacts
    for f in range(nf):
        gx = x0 + SD + f * (l + SD)
        gc = gx + l / 2
        cy = y0 - GC_GAP - 0.085
        p.rect(cell, p.POLY, gx, cy - 0.085 - 0.08, gx + l, y0 + wf + GATE_EXT)
        p.rect(cell, p.LICON, gc - 0.085, cy - 0.085, gc + 0.085, cy + 0.085)
        p.rect(cell, p.MCON, gc - 0.085, cy - 0.085, gc + 0.085, cy + 0.085)
        p.rect(cell, p.LI1, gc - 0.085, cy - 0.185, gc + 0.085, cy + 0.185)
        p.rect(cell, p.NPC, gc - 0.185, cy - 0.185, gc + 0.185, cy + 0.185)
        p.rect(cell, p.MET1, gc - 0.115, cy - 0.145, gc + 0.115, cy + 0.145)
        pins.append((gc, cy - 0.145, "G"))
    return pins, (x0, y0, x0 + width, y0 + wf)


def ring(cell, x0, y0, x1, y1, implant, width=RING_W):
    """Tap ring with li1 and met1, outer edge at the box; implant PSDM (p-tap) or NSDM (n-tap)."""
    w = width
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1),
             (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for s in sides:
        p.rect(cell, p.TAP, *s)
        p.rect(cell, p.LI1, *s)
        p.rect(cell, p.MET1, *s)
    for sx0, sy0, sx1, sy1 in sides[:2]:
        p.cut_array(cell, "licon", sx0 + w, sy0, sx1 - w, sy1, 0.12)
        p.cut_array(cell, "mcon", sx0 + w, sy0, sx1 - w, sy1, 0.12)
    for sx0, sy0, sx1, sy1 in sides[2:]:
        p.cut_array(cell, "licon", sx0, sy0 + w + 0.2, sx1, sy1 - w - 0.2, 0.12)
        p.cut_array(cell, "mcon", sx0, sy0 + w + 0.2, sx1, sy1 - w - 0.2, 0.12)
    for sx0, sy0, sx1, sy1 in sides:
        p.rect(cell, implant, sx0 - 0.13, sy0 - 0.13, sx1 + 0.13, sy1 + 0.13)


def via(cell, kind, x, y):
    """One via centred at (x, y) with its landing pads."""
    if kind == "via1":
        p.rect(cell, p.VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        p.rect(cell, p.MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        p.rect(cell, p.MET2, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    elif kind == "via2":
        p.rect(cell, p.VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        p.rect(cell, p.MET2, x - 0.185, y - 0.15, x + 0.185, y + 0.15)
        p.rect(cell, p.MET3, x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    elif kind == "via3":
        p.rect(cell, VIA3, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        p.rect(cell, p.MET3, x - 0.19, y - 0.16, x + 0.19, y + 0.16)
        p.rect(cell, MET4, x - 0.165, y - 0.165, x + 0.165, y + 0.165)


class Layout:
    def __init__(self):
        self.cell = gdstk.Cell("bg_ota")
        self.devs = read_schematic()
        self.channels = []      # (pins [(x, y, net)], y_top, ring box or None, ring net)
        self.spine_vias = {}    # net -> [y]
        self.strips = []        # (block, y0, y1) of tap strips

    def net_of(self, dev, role):
        model, nets, _ = self.devs[dev]
        d, g, s, _ = nets
        return {"D": d, "G": g, "S": s}[role]

    # MOS rows
    def mos_block(self, name, x0, y_top):
        """Draw one block's rows downward from y_top; returns its bottom y and box."""
        cell = self.cell
        rows = BLOCKS[name]
        y = y_top - RING_W - RING_GAP
        xmax = x0
        chans = []
        for row in rows:
            items = [(r, 1) if isinstance(r, str) else r for r in row]
            hmax = 0.0
            for dev, nf in items:
                w = 2.0 if dev == "dummy" else self.devs[dev][2]["w"]
                hmax = max(hmax, w / nf)
            y_row = y - GATE_EXT - hmax
            strip_top = y_row - GC_GAP - 0.17 - 0.06 - 0.3
            cols = hmax > COL_MIN_H
            x = x0 + RING_W + RING_GAP
            pins = []
            kind_n = name == "nmos"
            diffs = []
            for dev, nf in items:
                if cols:
                    self.tap_column(x, strip_top, y_row + hmax, kind_n)
                    x += COL_W + COL_GAP
                if dev == "dummy":
                    w, l = 2.0, 8.0
                else:
                    w, l = self.devs[dev][2]["w"], self.devs[dev][2]["l"]
                dp, box = mos(cell, x, y_row, nf, w / nf, l)
                diffs.append(box)
                for px, py, role in dp:
                    net = "VCC" if dev == "dummy" else self.net_of(dev, role)
                    pins.append((px, py, net))
                x = box[2] + (COL_GAP if cols else DEV_GAP)
            if cols:
                self.tap_column(x, strip_top, y_row + hmax, kind_n)
                x += COL_W + DEV_GAP
            xmax = max(xmax, x)
            # implants over the row's diffusion, device by device between tap columns
            by1 = max(b[3] for b in diffs)
            spans = ([(b[0], b[2]) for b in diffs] if cols
                     else [(min(b[0] for b in diffs), max(b[2] for b in diffs))])
            for bx0, bx1 in spans:
                p.rect(cell, p.NSDM if kind_n else p.PSDM, bx0 - 0.125, y_row - 0.125, bx1 + 0.125,
                       by1 + 0.125)
                if kind_n:
                    p.rect(cell, HVNTM, bx0 - 0.185, y_row - 0.185, bx1 + 0.185, by1 + 0.185)
            # a tap strip under every row keeps each diffusion within 15 um of a tap
            self.strips.append((name, strip_top - 0.34, strip_top))
            ch_top = strip_top - 0.34 - 0.2
            self.channels.append({"pins": pins, "top": ch_top, "block": name})
            chans.append(len(self.channels) - 1)
            y = self.route_channel(len(self.channels) - 1)
        return y, xmax, chans

    def tap_column(self, x, y0, y1, kind_n):
        """Tap column of the block's well type from the row's strip up to y1."""
        cell = self.cell
        p.rect(cell, p.TAP, x, y0 - 0.1, x + COL_W, y1)
        p.rect(cell, p.LI1, x, y0 - 0.1, x + COL_W, y1)
        p.cut_array(cell, "licon", x, y0 + 0.1, x + COL_W, y1, 0.12)
        p.rect(cell, p.PSDM if kind_n else p.NSDM, x - 0.13, y0 - 0.13, x + COL_W + 0.13, y1 + 0.13)

    def route_channel(self, idx):
        """Pack the channel's tracks; returns the channel's bottom y."""
        ch = self.channels[idx]
        nets = {}
        for px, py, net in ch["pins"]:
            nets.setdefault(net, []).append(px)
        lines = []
        ch["tracks"] = {}
        order = sorted(nets, key=lambda n: (0 if n in self.spines else 1, min(nets[n])))
        for net in order:
            xs = nets[net]
            lo = self.spine_x[net] if net in self.spines else min(xs)
            hi = max(xs)
            for k, end in enumerate(lines):
                if end + 1.0 <= lo:
                    lines[k] = hi
                    break
            else:
                k = len(lines)
                lines.append(hi)
            ch["tracks"][net] = (k, lo, hi)
        n = max(1, len(lines))
        return ch["top"] - CH_TOP - (n - 1) * TRACK_PITCH - CH_BOT

    def draw_channel(self, idx, ring_x=None):
        cell = self.cell
        ch = self.channels[idx]
        for net, (k, lo, hi) in ch["tracks"].items():
            yc = ch["top"] - CH_TOP - k * TRACK_PITCH
            p.rect(cell, p.MET2, lo - 0.2, yc - TRACK_W / 2, hi + 0.2, yc + TRACK_W / 2)
            if net in self.spines:
                via(cell, "via2", self.spine_x[net], yc)
                self.spine_vias.setdefault(net, []).append(yc)
            if ring_x is not None and net == ch.get("ring_net"):
                via(cell, "via1", ring_x, yc)
        for px, py, net in ch["pins"]:
            k = ch["tracks"][net][0]
            yc = ch["top"] - CH_TOP - k * TRACK_PITCH
            p.rect(cell, p.MET1, px - 0.115, yc, px + 0.115, py + 0.1)
            via(cell, "via1", px, yc)


def build():
    lay = Layout()
    cell = lay.cell

    # Nets that leave a channel get a spine: ports and nets of two or more channels.
    # First pass collects the channels' nets with a dry placement.
    lay.spines, lay.spine_x = [], {}
    x_blocks = 2.0 + 40 * SPINE_PITCH   # provisional

    def place(x_blocks):
        lay.channels = []
        lay.strips = []
        lay.spine_vias = {}
        cell.remove(*cell.polygons)
        y = 0.0
        boxes = {}
        for name in ("pmos", "pair", "nmos"):
            bottom, xmax, idxs = lay.mos_block(name, x_blocks, y)
            boxes[name] = (x_blocks, bottom - RING_W - 0.2, xmax + RING_GAP + RING_W, y, idxs)
            y = bottom - RING_W - 0.2 - BLOCK_GAP
        res_bottom, res_box = res_block(lay, x_blocks, y)
        boxes["res"] = res_box
        return boxes

    place(x_blocks)
    count = {}
    for ch in lay.channels:
        for net in {n for _, _, n in ch["pins"]}:
            count[net] = count.get(net, 0) + 1
    lay.spines = sorted({n for n, c in count.items() if c > 1} | set(PORTS),
                        key=lambda n: (n not in PORTS, n))
    x_blocks = 2.0 + len(lay.spines) * SPINE_PITCH + 1.0
    lay.spine_x = {n: 1.0 + i * SPINE_PITCH for i, n in enumerate(lay.spines)}
    boxes = place(x_blocks)

    # Rings, wells and the thick-oxide marker over each MOS block; channels routed inside
    for name in ("pmos", "pair", "nmos"):
        bx0, by0, bx1, by1, idxs = boxes[name]
        well = WELL[name]
        ring(cell, bx0, by0, bx1, by1, p.PSDM if name == "nmos" else p.NSDM)
        if name == "nmos":
            p.rect(cell, HVI, bx0 - 0.2, by0 - 0.2, bx1 + 0.2, by1 + 0.2)
        else:
            p.rect(cell, p.NWELL, bx0 - 0.33, by0 - 0.33, bx1 + 0.33, by1 + 0.33)
            p.rect(cell, HVI, bx0 - 0.33, by0 - 0.33, bx1 + 0.33, by1 + 0.33)
        for blk, sy0, sy1 in lay.strips:
            if blk != name:
                continue
            p.rect(cell, p.TAP, bx0, sy0, bx1, sy1)
            p.rect(cell, p.LI1, bx0, sy0, bx1, sy1)
            p.cut_array(cell, "licon", bx0 + RING_W, sy0, bx1 - RING_W, sy1, 0.085)
            p.rect(cell, p.PSDM if name == "nmos" else p.NSDM, bx0 + RING_W, sy0 - 0.13,
                   bx1 - RING_W, sy1 + 0.13)
        for i in idxs:
            lay.channels[i]["ring_net"] = well
            lay.draw_channel(i, ring_x=bx0 + RING_W / 2)
    bx0, by0, bx1, by1, idxs = boxes["res"]
    ring(cell, bx0, by0, bx1, by1, p.PSDM)
    for i in idxs:
        lay.channels[i]["ring_net"] = "VSS"
        lay.draw_channel(i, ring_x=bx0 + RING_W / 2)

    # Spines in metal 3, ports labelled on them
    for net in lay.spines:
        ys = lay.spine_vias.get(net, [])
        if not ys:
            raise ValueError(f"spine {net} has no track")
        x = lay.spine_x[net]
        y0, y1 = min(ys) - 0.3, max(ys) + 0.3
        if y1 - y0 < 2.0:
            y1 = y0 + 2.0
        p.rect(cell, p.MET3, x - SPINE_W / 2, y0, x + SPINE_W / 2, y1)
        if net in PORTS:
            p.label(cell, p.MET3_LABEL, x, (y0 + y1) / 2, net)

    lib = gdstk.Library("bg_ota")
    lib.add(cell)
    return lib


def res_block(lay, x0, y_top):
    """Resistor strips and the Miller capacitor in a p-tap ring, with their channel."""
    cell = lay.cell
    devs = lay.devs
    inner_x = x0 + RING_W + RING_GAP + 1.0
    head = p.RES_HEAD
    lmax = max(devs[d][2]["l"] / n for d, n in RES_SEG.items())
    y_body = y_top - RING_W - RING_GAP - head - lmax
    x = inner_x
    pins = []
    tops = {}
    bottoms = {}
    strips_x = []
    for dev, seg in RES_ROW:
        w = devs[dev][2]["w"]
        length = p.snap(devs[dev][2]["l"] / RES_SEG[dev])
        xc = x + w / 2
        bot, top = res_strip_w(cell, xc, y_body + lmax - length, length, w)
        # tops aligned, so that the links at the top heads are straight
        tops[(dev, seg)] = top
        bottoms[(dev, seg)] = bot
        strips_x.append((xc - w / 2, xc + w / 2, y_body + lmax - length))
        x = xc + w / 2 + RES_GAP
    # implant and marker over the strips
    xr0 = strips_x[0][0]
    xr1 = strips_x[-1][1]
    ylo = min(s[2] for s in strips_x) - head
    p.res_group_layers(cell, xr0, ylo, xr1, y_body + lmax + head)

    # series links: segments 2k, 2k+1 at the top; 2k+1, 2k+2 through the channel
    model_nets = {d: devs[d][1] for d in RES_SEG}
    for dev, n in RES_SEG.items():
        a, b = model_nets[dev][0], model_nets[dev][1]
        for k in range(0, n, 2):
            t0, t1 = tops[(dev, k)], tops[(dev, k + 1)]
            lo, hi = sorted((t0, t1), key=lambda t: t[0])
            # both heads must be neighbours in the row
            assert abs(RES_ROW.index((dev, k)) - RES_ROW.index((dev, k + 1))) == 1, dev
            p.rect(cell, p.MET1, lo[0], max(lo[1], hi[1]), hi[2], min(lo[3], hi[3]))
        for k in range(n):
            if k == 0:
                net = a
            elif k == n - 1:
                net = b
            else:
                net = f"{dev}_{(k + 1) // 2}"
            bx = bottoms[(dev, k)]
            pins.append(((bx[0] + bx[2]) / 2, bx[1], net))

    # Miller capacitor: MIM, top plate XZ, bottom plate OUT
    _, nets, prm = devs["cc"]
    top_net, bot_net = nets
    cw = prm["w"]
    cx = x + 3.0
    cy = y_body + lmax + head - cw - 0.5
    p.rect(cell, CAPM, cx, cy, cx + cw, cy + prm["l"])
    p.rect(cell, p.MET3, cx - 0.2, cy - 0.2, cx + cw + 0.2, cy + prm["l"] + 0.2)
    p.rect(cell, MET4, cx + 0.2, cy + 0.2, cx + cw - 0.2, cy + prm["l"] - 0.2)
    nv = int((cw - 0.8 + 0.2) / 0.4)
    for i in range(nv):
        for j in range(nv):
            vx = cx + 0.4 + i * 0.4
            vy = cy + 0.4 + j * 0.4
            p.rect(cell, VIA3, vx, vy, vx + 0.2, vy + 0.2)
    # bottom plate down to a pin
    px = cx + 2.0
    p.rect(cell, p.MET3, px - 0.25, cy - 2.0, px + 0.25, cy)
    via(cell, "via2", px, cy - 1.7)
    via(cell, "via1", px, cy - 1.7)
    pins.append((px, cy - 1.85, bot_net))
    # top plate: met4 down past the plate, then a met3 island
    tx = cx + cw - 2.0
    p.rect(cell, MET4, tx - 0.3, cy - 3.2, tx + 0.3, cy + 0.5)
    via(cell, "via3", tx, cy - 2.9)
    p.rect(cell, p.MET3, tx - 0.25, cy - 3.4, tx + 0.25, cy - 2.6)
    via(cell, "via2", tx, cy - 3.15)
    via(cell, "via1", tx, cy - 3.15)
    pins.append((tx, cy - 3.3, top_net))
    xmax = cx + cw + 2.0

    ch_top = min(ylo, cy - 3.4) - 0.3
    lay.channels.append({"pins": pins, "top": ch_top, "block": "res"})
    idx = len(lay.channels) - 1
    bottom = lay.route_channel(idx)
    box = (x0, bottom - RING_W - 0.2, xmax + RING_W, y_top, [idx])
    return bottom, box


if __name__ == "__main__":
    p.write_library(build(), "bg_ota")
