"""Mismatch spread of the thresholds"""

import math
import re

import numpy as np

# Kit mismatch coefficients, typed in from $PDK_ROOT/sky130A/libs.tech/combined/continuous/
# models_global.spice, with the way each is applied in the model file named beside it.
# res_xhigh_po body: sw_mm_sky130_fd_pr__res_xhigh_po, sigma(R)/R = coefficient / sqrt(w l)
# (models_resistors.spice, rbody of sky130_fd_pr__res_xhigh_po)
RES_BODY = 4.640e-02
# poly resistor head: sw_mm_sky130_fd_pr__res_generic_po_head, sigma = coefficient / sqrt(w),
# one draw for both heads of a strip (models_resistors.spice, rhead)
RES_HEAD = 6.300e-02
# threshold voltage, V um: sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 and
# sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5, sigma = coefficient / sqrt(w l) (models_fet.spice, delvto)
PFET_VTH = 1.200e-02
NFET_VTH = 8.200e-03
# pnp_05v5_W3p40L3p40 (models_bjt.spice): mm_is = 0.13 sw_mm_..._W0p68L0p68_is and
# mm_bf = 0.45 sw_mm_..._W0p68L0p68_bf, a draw per instance; bf = 16.603 dkbfpp5x at typical
PNP_IS = 0.13 * 1.662e-02
PNP_BF = 0.45 * 5.537e-02
PNP_BETA = 16.603 * 1.1288

# res_xhigh_po strip (models_resistors.spice): leff = l - 0.0592, weff = w - 0.056,
# rbody0 = rs leff / weff, rhead0 = 188.2 / (weff + 1.41), rs = 2000 Ohm/sq at typical
SHEET = 2000.0


def strip_parts(w, l):
    """Body and one head of a res_xhigh_po strip, Ohm (w >= 0.69 um)."""
    if w < 0.69 or l <= 0.0592:
        raise ValueError(f"strip w={w} l={l} outside the kit's equations used here")
    weff = w - 0.056
    return SHEET * (l - 0.0592) / weff, 188.2 / (weff + 1.41)


def strip_resistance(w, l):
    body, head = strip_parts(w, l)
    return body + 2 * head


def strip_sigma(w, l):
    """Standard deviation of one strip's resistance, Ohm."""
    body, head = strip_parts(w, l)
    return math.hypot(body * RES_BODY / math.sqrt(w * l), 2 * head * RES_HEAD / math.sqrt(w))


# Poly strips of a subcircuit, as written by hand or extracted
_RES_LINE = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__res_xhigh_po(?:_(\d)p(\d\d))?\s+(.*)$",
                       re.IGNORECASE)


def read_strips(netlist_text, subckt):
    """(node a, node b, w, l) of every res_xhigh_po strip in one subcircuit."""
    lines = _joined_lines(netlist_text)
    strips = []
    inside = False
    found = False
    for line in lines:
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == subckt.lower():
            inside = found = True
            continue
        if inside and head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        match = _RES_LINE.match(line)
        if not match:
            continue
        a, b, whole, fraction, rest = match.groups()
        params = dict(re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", rest))
        if whole is not None:
            width = float(f"{whole}.{fraction}")
        elif "w" in params:
            width = float(params["w"])
        else:
            raise ValueError(f"strip without a width in {subckt}: {line}")
        if "l" not in params:
            raise ValueError(f"strip without a length in {subckt}: {line}")
        if "mult" in params or "m" in params:
            raise ValueError(f"strip with a multiplier in {subckt}: {line}")
        strips.append((a.lower(), b.lower(), width, float(params["l"])))
    if not found:
        raise ValueError(f"subcircuit {subckt} not in the netlist")
    if not strips:
        raise ValueError(f"subcircuit {subckt} has no res_xhigh_po strip")
    return strips


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif not line.startswith("*"):
            lines.append(line)
    return lines


def node_voltages(strips, values, fixed):
    """Node voltages of a resistor network with some nodes forced (no other source)."""
    nodes = sorted({n for a, b, _, _ in strips for n in (a, b)} - set(fixed))
    index = {n: k for k, n in enumerate(nodes)}
    size = len(nodes)
    matrix = np.zeros((size, size))
    rhs = np.zeros(size)
    for (a, b, _, _), value in zip(strips, values):
        g = 1.0 / value
        for here, there in ((a, b), (b, a)):
            if here in index:
                matrix[index[here], index[here]] += g
                if there in index:
                    matrix[index[here], index[there]] -= g
                else:
                    rhs[index[here]] += g * fixed[there]
    # float unconnected islands (dummies) at zero so the matrix stays regular
    for k in range(size):
        if matrix[k, k] == 0:
            matrix[k, k] = 1.0
    solution = np.linalg.solve(matrix, rhs)
    voltages = dict(fixed)
    voltages.update({n: solution[index[n]] for n in nodes})
    return voltages


def resistance(strips, values, a, b):
    """Two-terminal resistance between nodes a and b, every other node left open."""
    connected = _component(strips, a)
    if b not in connected:
        raise ValueError(f"no strip path from {a} to {b}")
    local = [(s, v) for s, v in zip(strips, values) if s[0] in connected]
    sub_strips = [s for s, _ in local]
    sub_values = [v for _, v in local]
    voltages = node_voltages(sub_strips, sub_values, {a: 1.0, b: 0.0})
    current = sum((voltages[x] - voltages[y]) / v if x == a else (voltages[y] - voltages[x]) / v
                  for (x, y, _, _), v in zip(sub_strips, sub_values) if a in (x, y) and x != y)
    if current <= 0:
        raise ValueError(f"no current from {a} to {b}")
    return 1.0 / current


def _component(strips, start):
    reach = {start}
    changed = True
    while changed:
        changed = False
        for a, b, _, _ in strips:
            if (a in reach) != (b in reach):
                reach.update((a, b))
                changed = True
    return reach


def propagate(strips, function):
    """Value and sigma of function(values) over independent strip mismatch (linear)."""
    nominal = [strip_resistance(w, l) for _, _, w, l in strips]
    value = function(nominal)
    variance = 0.0
    for k, (_, _, w, l) in enumerate(strips):
        step = 1e-4 * nominal[k]
        moved = list(nominal)
        moved[k] += step
        variance += ((function(moved) - value) / step * strip_sigma(w, l)) ** 2
    return value, math.sqrt(variance)


def relative_sigma(strips, function):
    value, sigma = propagate(strips, function)
    return sigma / abs(value)


def side_vth_sigma(coefficient, devices):
    """Threshold sigma of one side made of parallel devices [(w, l), ...], V."""
    area = sum(w * l for w, l in devices)
    if area <= 0:
        raise ValueError("a side needs gate area")
    return coefficient / math.sqrt(area)


def self_cascode_weights(lower, upper):
    """Share of each device's threshold in a self-cascoded pair in weak inversion.

    The stack acts as one device of strength S = 1 / (1/S_lower + 1/S_upper), S = W/L.
    """
    strength_lower = lower[0] / lower[1]
    strength_upper = upper[0] / upper[1]
    total = strength_lower + strength_upper
    return strength_upper / total, strength_lower / total


def root_sum_square(*terms):
    return math.sqrt(sum(t * t for t in terms))


def ota_offset_sigma(pair_side, mirror_side, gm_pair, gm_mirror_eff, mirror_ir, resistor_rel):
    """Input offset sigma of the bandgap amplifier, V.

    Pair sides differ by their thresholds; each degenerated mirror side adds
    (gm_mirror_eff / gm_pair) (dVth + I R dR/R) at the input.
    """
    pair = math.sqrt(2) * side_vth_sigma(PFET_VTH, pair_side)
    mirror_vth = side_vth_sigma(NFET_VTH, mirror_side)
    mirror = math.sqrt(2) * gm_mirror_eff / gm_pair * math.hypot(mirror_vth, mirror_ir * resistor_rel)
    return root_sum_square(pair, mirror), pair, mirror


def bor_offset_sigma(pair_side, lower, upper, gm_over_i_pair, gm_over_i_mirror):
    """Input offset sigma of the brown-out comparator, V."""
    pair = math.sqrt(2) * side_vth_sigma(PFET_VTH, pair_side)
    weight_lower, weight_upper = self_cascode_weights(lower, upper)
    mirror_side = math.hypot(weight_lower * side_vth_sigma(NFET_VTH, [lower]),
                             weight_upper * side_vth_sigma(NFET_VTH, [upper]))
    mirror = math.sqrt(2) * gm_over_i_mirror / gm_over_i_pair * mirror_side
    return root_sum_square(pair, mirror), pair, mirror


def enbl_threshold_sigma(pair_side, unit, units_diode, units_output, gm_over_i_pair, gm_over_i_mirror):
    """Trip sigma of the ENBL comparator at its input (drop across R22), V.

    The trip is a ratio of mirror currents, units_diode against units_output units.
    """
    pair = math.sqrt(2) * side_vth_sigma(PFET_VTH, pair_side)
    unit_sigma = side_vth_sigma(NFET_VTH, [unit])
    mirror = gm_over_i_mirror / gm_over_i_pair * unit_sigma * math.sqrt(1 / units_diode + 1 / units_output)
    return root_sum_square(pair, mirror), pair, mirror


def pnp_vbe_sigma(vt, units):
    """V_BE sigma of a group of parallel pnp_05v5 units from IS and beta mismatch, V."""
    if units < 1:
        raise ValueError("a PNP group needs a unit")
    return vt * math.hypot(PNP_IS, PNP_BF / (1 + PNP_BETA)) / math.sqrt(units)
