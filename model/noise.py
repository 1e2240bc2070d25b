"""Reset-threshold jitter estimate"""

import math

import numpy as np

from model.core import BOLTZMANN, CHARGE, KELVIN


def integrate_rms(frequency, density, corner):
    """RMS of a noise density (V/sqrt(Hz)) through a single pole at corner (Hz), V."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum holds a value that is not a number")
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("noise spectrum must be positive on rising frequencies")
    if not corner > 0:
        raise ValueError("bandwidth must be positive")
    weighted = density ** 2 / (1 + (frequency / corner) ** 2)
    # the pole's tail above the last point, with the density held at its last value
    tail = density[-1] ** 2 * corner * (math.pi / 2 - math.atan(frequency[-1] / corner))
    return math.sqrt(float(np.trapezoid(weighted, frequency)) + tail)


def pole_for_bandwidth(noise_bandwidth):
    """Single-pole corner whose noise bandwidth is the given one."""
    return 2 * noise_bandwidth / math.pi


def decision_time(node_capacitance, swing, transconductance, input_slope):
    """Time for a first stage to slew its node by swing after the input crosses the trip.

    The stage integrates: C dV/dt = gm s t, so swing = gm s t^2 / (2 C).
    """
    if min(node_capacitance, swing, transconductance, input_slope) <= 0:
        raise ValueError("decision time needs positive values")
    return math.sqrt(2 * node_capacitance * swing / (transconductance * input_slope))


def decision_bandwidth(time):
    """Noise bandwidth of an average over the decision time."""
    return 1 / (2 * time)


def pair_white_density(side_current, gm_pair, gm_mirror):
    """Input noise density of a weak-inversion pair with a mirror load, V/sqrt(Hz).

    Each device carries shot noise 2 q I; the mirror's is referred by gm_mirror / gm_pair.
    """
    if min(side_current, gm_pair) <= 0 or gm_mirror < 0:
        raise ValueError("pair noise needs positive current and gm")
    per_side = 2 * CHARGE * side_current / gm_pair ** 2 * (1 + gm_mirror / gm_pair)
    return math.sqrt(2 * per_side)


def thermal_density(resistance, celsius):
    """Thermal noise density of a resistor, V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * resistance)


def jitter(noise_rms, slope):
    """Time jitter of a threshold crossing: noise over the slope of the compared signal."""
    if slope <= 0 or noise_rms < 0:
        raise ValueError("jitter needs a rising signal and a noise")
    return noise_rms / slope
