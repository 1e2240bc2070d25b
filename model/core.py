"""Bandgap core equations"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + KELVIN) / CHARGE


def delta_vbe(celsius, density_ratio):
    """V_BE difference of two ideal junctions at a current-density ratio."""
    return thermal_voltage(celsius) * math.log(density_ratio)


class PnpCurve:
    """V_BE of one emitter against its emitter current, one temperature.

    Built from a simulated sweep; V_BE is interpolated in ln(I_E), where a
    junction is nearly straight, and never extrapolated.
    """

    def __init__(self, currents, vbe):
        currents = np.asarray(currents, dtype=float)
        vbe = np.asarray(vbe, dtype=float)
        if currents.shape != vbe.shape or currents.size < 3:
            raise ValueError("PNP sweep needs matching current and V_BE columns of 3 points or more")
        if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(vbe))):
            raise ValueError("PNP sweep holds a value that is not a number")
        if np.any(currents <= 0):
            raise ValueError("PNP sweep current must be positive")
        order = np.argsort(currents)
        self.log_current = np.log(currents[order])
        self.vbe = vbe[order]
        if np.any(np.diff(self.log_current) <= 0) or np.any(np.diff(self.vbe) <= 0):
            raise ValueError("PNP sweep is not monotonic")

    def __call__(self, current):
        x = math.log(current)
        if x < self.log_current[0] or x > self.log_current[-1]:
            raise ValueError(f"emitter current {current:.3e} A outside the simulated sweep")
        return float(np.interp(x, self.log_current, self.vbe))

    def current(self, vbe):
        if vbe < self.vbe[0] or vbe > self.vbe[-1]:
            raise ValueError(f"V_BE {vbe:.4f} V outside the simulated sweep")
        return float(math.exp(np.interp(vbe, self.vbe, self.log_current)))


def solve_core(pnp1, pnp2, r1, r2, r3, vos=0.0, shift1=0.0, shift2=0.0, iterations=60):
    """Operating point of the core as it is wired.

    OUT12 feeds R1 into BT1 (node LV1) and R2 = R21 + R22 into LV2, which R3 takes
    down to BT2 (node E2). The amplifier holds LV2 at LV1 less its input offset vos
    (vos = V(LV1) - V(LV2)). shift1 and shift2 add to each V_BE (mismatch).

        LV1   = V_BE1(I1)
        LV2   = LV1 - vos
        I2 R3 = LV2 - V_BE2(I2)
        OUT12 = LV2 + I2 R2 = V_BE1 - vos + (R2/R3)(V_BE1 - vos - V_BE2)
        I1    = (OUT12 - LV1) / R1
    """
    for value, name in ((r1, "R1"), (r2, "R2"), (r3, "R3")):
        if not (value > 0 and math.isfinite(value)):
            raise ValueError(f"{name} must be a positive resistance")

    # start from the mid-sweep current of each branch
    i1 = math.exp(0.5 * (pnp1.log_current[0] + pnp1.log_current[-1]))
    out12 = None
    for _ in range(iterations):
        vbe1 = pnp1(i1) + shift1
        lv2 = vbe1 - vos
        i2 = _solve_r3_branch(pnp2, r3, lv2 - shift2)
        vbe2 = pnp2(i2) + shift2
        new_out12 = lv2 + r2 / r3 * (lv2 - vbe2)
        i1 = (new_out12 - vbe1) / r1
        if i1 <= 0:
            raise ValueError("core has no positive R1 current")
        if out12 is not None and abs(new_out12 - out12) < 1e-9:
            out12 = new_out12
            break
        out12 = new_out12
    else:
        raise RuntimeError("core equations did not converge")
    return {"out12": out12, "lv1": vbe1, "lv2": lv2, "e2": vbe2, "i1": i1, "i2": i2,
            "vbe1": vbe1, "vbe2": vbe2}


def _solve_r3_branch(pnp2, r3, lv2):
    """I2 from I2 R3 + V_BE2(I2) = LV2, by bisection in ln(I2)."""
    low, high = pnp2.log_current[0], pnp2.log_current[-1]

    def excess(x):
        current = math.exp(x)
        return current * r3 + pnp2(current) - lv2

    if excess(low) > 0 or excess(high) < 0:
        raise ValueError("R3 branch current outside the simulated PNP sweep")
    for _ in range(80):
        mid = 0.5 * (low + high)
        if excess(mid) > 0:
            high = mid
        else:
            low = mid
    return math.exp(0.5 * (low + high))


def string_ratio(r_top, r_below):
    """Tap of a resistor string: the share of OUT12 below the tap."""
    if r_top < 0 or r_below <= 0:
        raise ValueError("string resistances must be positive")
    return r_below / (r_top + r_below)


def box_pct(values, reference):
    """Temperature box: (max - min) / value at the reference temperature, in %."""
    values = np.asarray(values, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)) or not math.isfinite(reference):
        raise ValueError("box needs two finite values or more and a finite reference")
    if reference <= 0:
        raise ValueError("box reference must be positive")
    return 100.0 * (values.max() - values.min()) / reference


def largest_difference(model, measured):
    """Largest |model - measured| over matching points, and its index."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.size == 0:
        raise ValueError("model and measurement need the same number of points")
    if not (np.all(np.isfinite(model)) and np.all(np.isfinite(measured))):
        raise ValueError("a compared value is not a number")
    difference = np.abs(model - measured)
    index = int(np.argmax(difference))
    return float(difference[index]), index

