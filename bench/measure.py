#!/usr/bin/env python3
"""Whole-monitor bench figures."""

import argparse
import math
import os
import re
import sys

import numpy as np

# Crossing rule of the limits: VCC first reaching 2.7 V, or the end of the ramp at a
# corner whose VCC is 2.7 V.
VCC_EVENT_V = 2.7
CORNER_TOLERANCE_V = 1e-3
PLATEAU_TOLERANCE_V = 1e-4

# Logic levels are read at half their own supply. A VCC-domain level is judged only
# where VCC is at least this high: below it the kit's 5 V devices are off and no gate on
# VCC reads the node.
LOGIC_FLOOR_V = 1.0

SETTLE_BAND = 0.02
# A runt of RST_N is judged against VCC, only where VCC is at the logic floor or above.
RUNT_FLOOR_V = LOGIC_FLOOR_V
# The release edge is at most this long, and a dip of RST_N along it smaller than this fraction
# of VCC is a kink of the edge, not a runt that fell back (a 0.2% dip was seen at ss_cold).
RUNT_EDGE_S = 1e-6
RUNT_EDGE_KINK = 0.02
RELEASE_DEADLINE_S = 10e-6
TAP_TOLERANCE = 0.06
TAP_NOMINALS = (("v12", 1.2), ("v10", 1.0), ("v08", 0.8), ("v06", 0.6), ("v05", 0.5), ("v04", 0.4))

# The bor_cmp delay budget: a flag may lag VCC falling under 2.4 V by this much.
FLAG_GRACE_S = 1e-6
VCC_LOW_V = 2.4

TEMPCO_SETTLED_V = 0.5e-3
TEMPCO_SPAN = (-40.0, 125.0)
IQ_WINDOW_S = 25e-6
IQ_MIN_WINDOW_S = 20e-6
GLITCH_AFTER_S = 20e-6
DIP_START_V = 0.01
TIME_TOLERANCE_S = 1e-9

# No node of a 3.6 V monitor reaches this; a run that does has left the physical
# solution (res_xhigh_po can lead ngspice there) and gives no figure at all.
PHYSICAL_LIMIT_V = 10.0


class MeasureError(Exception):
    """The bench's output does not give a figure."""


class InputError(MeasureError):
    """The bench's output is missing, garbled or lacks a column: no figure at all."""


class NotFound(MeasureError):
    """One figure is not in the bench's output; the others may be."""


class Figures(dict):
    """Figures by name, and the reason for each one that was not found."""

    def __init__(self):
        super().__init__()
        self.missing = {}

    def add(self, names, compute):
        """Store compute()'s value (a tuple for several names), or why it was not found."""
        names = (names,) if isinstance(names, str) else names
        try:
            values = compute()
        except NotFound as error:
            for name in names:
                self.missing[name] = str(error)
            return
        values = (values,) if len(names) == 1 else values
        for name, value in zip(names, values):
            self[name] = float(value)


# reading

def column_name(raw):
    name = raw.strip().lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_table(path):
    """Read a wrdata file with a header line (wr_singlescale, wr_vecnames) into columns."""
    if not os.path.isfile(path):
        raise InputError(f"missing input {path}")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            lines = [line for line in handle.read().splitlines() if line.strip()]
        except UnicodeDecodeError as error:
            raise InputError(f"{path}: not text ({error})") from error
    if not lines:
        raise InputError(f"{path}: empty")
    names = [column_name(word) for word in lines[0].split()]
    if len(names) < 2:
        raise InputError(f"{path}: no header with a scale and a signal")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise InputError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise InputError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value not finite")
        rows.append(row)
    if len(rows) < 2:
        raise InputError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    table = {}
    for index, name in enumerate(names):
        table.setdefault(name, data[:, index])
    if np.any(np.diff(data[:, 0]) < 0):
        raise InputError(f"{path}: scale {names[0]} is not monotonic")
    for index, name in enumerate(names[1:], start=1):
        if name.startswith("i("):
            continue
        wild = np.nonzero(np.abs(data[:, index]) > PHYSICAL_LIMIT_V)[0]
        if wild.size:
            row = wild[0]
            raise InputError(f"{path}: non-physical solution, {name} = {data[row, index]:.4g} V "
                             f"at {names[0]} {data[row, 0]:.6g}")
    return table


# A whole-monitor run starts from the state in use before VCC rises: VDD up and VCC at 0 V, where the
# release's bias reset ties VBP to VCC (the operating point there has every VCC-domain node within 1 mV
# of 0 V). The deck starts with uic and VDD at its source, and writes VCC, VDD, their sources and VBP to
# START_STATE_FILE (a tempco run one block a temperature); every bench measured here does. At the
# ramp's start, the last sample before VCC's source leaves 0 V, VDD must be at its source, VCC at 0 V
# and VBP at VCC, and VBP must have settled over the wait before it.
START_STATE_FILE = "start_state.txt"
START_STATE_COLUMNS = ("time", "vcc_src", "vcc", "vdd_src", "vdd", "xdut.vbp")
START_TOLERANCE_V = 0.01
START_SETTLE_S = 0.5e-6
START_SETTLE_V = 0.005
START_VDD_MIN_V = 1.0


def _start_blocks(path):
    """The blocks of START_STATE_FILE, each a dict of columns; a block starts at a header line."""
    if not os.path.isfile(path):
        raise InputError(f"missing start state {path}")
    with open(path, encoding="ascii", errors="strict") as handle:
        try:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
        except UnicodeDecodeError as error:
            raise InputError(f"{path}: not text ({error})") from error
    blocks = []
    names = None
    for number, fields in enumerate(lines, start=1):
        try:
            row = [float(field) for field in fields]
        except ValueError:
            names = [column_name(word) for word in fields]
            if tuple(names) != START_STATE_COLUMNS:
                raise InputError(f"{path}:{number}: columns {' '.join(names)}, expected "
                                 f"{' '.join(START_STATE_COLUMNS)}")
            blocks.append([])
            continue
        if names is None:
            raise InputError(f"{path}:{number}: values before a header")
        if len(row) != len(names):
            raise InputError(f"{path}:{number}: {len(row)} fields, header has {len(names)}")
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path}:{number}: value not finite")
        if blocks[-1] and row[0] < blocks[-1][-1][0]:
            blocks.append([])
        blocks[-1].append(row)
    if not blocks:
        raise InputError(f"{path}: no header")
    tables = []
    for rows in blocks:
        if len(rows) < 2:
            raise InputError(f"{path}: a block with fewer than two rows")
        data = np.array(rows)
        tables.append({name: data[:, index] for index, name in enumerate(START_STATE_COLUMNS)})
    return tables


def check_start_state(path):
    """Check the start of each run in START_STATE_FILE; return how many runs there were."""
    tables = _start_blocks(path)
    for number, table in enumerate(tables, start=1):
        t = table["time"]
        where = f"{path}, run {number}"
        moving = np.nonzero(np.abs(table["vcc_src"]) > 1e-3)[0]
        if not moving.size:
            raise InputError(f"{where}: VCC's source never leaves 0 V")
        if moving[0] == 0:
            raise InputError(f"{where}: VCC's source is not at 0 V when the run starts")
        start = float(t[moving[0] - 1])
        if start < START_SETTLE_S:
            raise InputError(f"{where}: VCC rises at {start / 1e-6:.3g} us, before a wait of "
                             f"{START_SETTLE_S / 1e-6:g} us at 0 V")
        at = {name: float(np.interp(start, t, table[name])) for name in START_STATE_COLUMNS[1:]}
        before = float(np.interp(start - START_SETTLE_S, t, table["xdut.vbp"]))
        if at["vdd_src"] < START_VDD_MIN_V or abs(at["vdd"] - at["vdd_src"]) > START_TOLERANCE_V:
            raise InputError(f"{where}: VDD is {at['vdd']:.4g} V at the ramp's start, its source "
                             f"{at['vdd_src']:.4g} V: not up")
        if abs(at["vcc"]) > START_TOLERANCE_V:
            raise InputError(f"{where}: VCC is {at['vcc']:.4g} V at the ramp's start, not 0 V")
        if abs(at["xdut.vbp"] - at["vcc"]) > START_TOLERANCE_V:
            raise InputError(f"{where}: VBP is {at['xdut.vbp']:.4g} V at the ramp's start, not at VCC")
        if abs(at["xdut.vbp"] - before) > START_SETTLE_V:
            raise InputError(f"{where}: VBP moved {1e3 * (at['xdut.vbp'] - before):.3g} mV in the "
                             f"{START_SETTLE_S / 1e-6:g} us before the ramp: not settled")
    return len(tables)


SPICE_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
               "f": 1e-15}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


def spice_number(word):
    """A SPICE number with its scale suffix (51u, 1.5meg, 2e-6)."""
    match = SPICE_NUMBER.match(word.strip().lower())
    if not match:
        raise InputError(f"not a number: {word!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def deck_stop_time(path):
    """Stop time of the one transient a whole-monitor deck runs, read from its tran line."""
    if not os.path.isfile(path):
        raise InputError(f"missing deck {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        stops = [line.split()[2] for line in handle
                 if re.match(r"^\s*tran\s", line, re.IGNORECASE) and len(line.split()) > 2]
    if len(stops) != 1:
        raise InputError(f"{path}: {len(stops)} tran lines, one expected")
    return spice_number(stops[0])


def check_stop(table, stop):
    """A run that ends before its deck's stop time was cut short (a solver failure writes what it had)."""
    if "time" not in table:
        raise InputError("no time scale")
    end = float(table["time"][-1])
    if end < stop - TIME_TOLERANCE_S:
        raise InputError(f"run ends at {end / 1e-6:.4g} us, its deck stops at {stop / 1e-6:.4g} us")


def columns(table, *names):
    missing = [name for name in names if name not in table]
    if missing:
        raise InputError("missing column " + ", ".join(missing))
    return [table[name] for name in names]


# signal helpers

def crossings(t, y, level, direction):
    """Interpolated times at which y crosses level; direction 'rise' or 'fall'."""
    d = np.asarray(y, dtype=float) - level
    if direction == "rise":
        index = np.nonzero((d[:-1] < 0) & (d[1:] >= 0))[0]
    elif direction == "fall":
        index = np.nonzero((d[:-1] > 0) & (d[1:] <= 0))[0]
    else:
        raise ValueError(direction)
    times = []
    for i in index:
        fraction = d[i] / (d[i] - d[i + 1])
        times.append(t[i] + fraction * (t[i + 1] - t[i]))
    return times


def first_crossing(t, y, level, direction, after=None, before=None):
    for time in crossings(t, y, level, direction):
        if after is not None and time < after:
            continue
        if before is not None and time > before:
            return None
        return time
    return None


def value_at(t, y, time):
    if time < t[0] or time > t[-1]:
        raise NotFound(f"time {time:.4g} s outside the run")
    return float(np.interp(time, t, y))


def window_mean(t, y, start, stop):
    """Time-weighted mean of y over [start, stop], sampled as a piecewise-linear signal."""
    if not t[0] <= start < stop <= t[-1]:
        raise NotFound(f"window {start:.4g} to {stop:.4g} s outside the run")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([value_at(t, y, start)], y[inside], [value_at(t, y, stop)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(times))
    return float(area / (stop - start))


def last_entry_into_band(t, y, center, half_width):
    """Time at which y enters center +/- half_width for the last time, or None if it ends outside."""
    outside = np.abs(y - center) > half_width
    if outside[-1]:
        return None
    if not outside.any():
        return float(t[0])
    i = int(np.nonzero(outside)[0][-1])
    edge = center + half_width if y[i] > center else center - half_width
    fraction = (y[i] - edge) / (y[i] - y[i + 1])
    return float(t[i] + fraction * (t[i + 1] - t[i]))


def logic_edges(t, signal, supply, floor=LOGIC_FLOOR_V):
    """Rising and falling edges of a logic signal read at half its supply.

    Only samples where the supply is at least floor are judged. A signal that is high
    when its supply comes up to the floor rises at that moment; a high signal whose
    supply drops below the floor does not fall.
    """
    d = signal - 0.5 * supply
    valid = supply >= floor
    rises, falls = [], []
    for i in range(len(t) - 1):
        if valid[i] and valid[i + 1]:
            if d[i] <= 0 < d[i + 1]:
                rises.append(t[i] + d[i] / (d[i] - d[i + 1]) * (t[i + 1] - t[i]))
            elif d[i] > 0 >= d[i + 1]:
                falls.append(t[i] + d[i] / (d[i] - d[i + 1]) * (t[i + 1] - t[i]))
        elif not valid[i] and valid[i + 1] and d[i + 1] > 0:
            fraction = (floor - supply[i]) / (supply[i + 1] - supply[i])
            rises.append(t[i] + fraction * (t[i + 1] - t[i]))
    if valid[0] and d[0] > 0:
        rises.insert(0, float(t[0]))
    return rises, falls


def is_high_at(t, signal, supply, time):
    return value_at(t, signal, time) > 0.5 * value_at(t, supply, time)


def window_samples(t, start, stop):
    inside = (t >= start) & (t <= stop)
    if not inside.any():
        raise NotFound(f"no sample between {start:.4g} and {stop:.4g} s")
    return inside


def ramp_end(t, source, start=None, stop=None):
    """First time the supply source reaches its plateau (its value at stop, or at the end)."""
    plateau = source[-1] if stop is None else value_at(t, source, stop)
    mask = source >= plateau - PLATEAU_TOLERANCE_V
    if start is not None:
        mask &= t >= start - TIME_TOLERANCE_S
    if stop is not None:
        mask &= t <= stop + TIME_TOLERANCE_S
    if not mask.any():
        raise NotFound("supply never reaches its plateau")
    return float(t[np.nonzero(mask)[0][0]]), float(plateau)


def vcc_event(t, vcc, source, start=None, stop=None):
    """The moment VCC crosses 2.7 V, with the end-of-ramp rule of a 2.7 V corner."""
    end, plateau = ramp_end(t, source, start, stop)
    if plateau <= VCC_EVENT_V + CORNER_TOLERANCE_V:
        return end
    time = first_crossing(t, vcc, VCC_EVENT_V, "rise", after=start, before=stop)
    if time is None:
        raise NotFound("VCC never crosses 2.7 V")
    return time


def release_time(t, rst_n, vcc, start, stop):
    """Last rise of RST_N in [start, stop], with RST_N high at stop; None if not released."""
    if not is_high_at(t, rst_n, vcc, stop):
        return None
    rises, _ = logic_edges(t, rst_n, vcc)
    rises = [time for time in rises if start <= time <= stop]
    if rises:
        return rises[-1]
    return start


# benches

def ramp(table, line_check=False):
    t, source, vcc, v12, enbl, rst_n = columns(table, "time", "vcc_src", "vcc", "v12", "enbl", "rst_n")
    final = float(v12[-1])

    def crossing():
        return vcc_event(t, vcc, source)

    def regulating():
        """Settling and line are judged against V12's own final value, so they need a core that
        regulates at the end: ENBL high and V12 within the tap's tolerance of 1.2 V."""
        if not is_high_at(t, enbl, vcc, float(t[-1])):
            raise NotFound("ENBL is low at the end of the run: the core does not regulate")
        nominal = dict(TAP_NOMINALS)["v12"]
        if abs(final - nominal) > TAP_TOLERANCE * nominal:
            raise NotFound(f"V12 ends at {final:.4g} V, outside {TAP_TOLERANCE:.0%} of {nominal} V")

    def settle():
        regulating()
        entry = last_entry_into_band(t, v12, final, SETTLE_BAND * abs(final))
        if entry is None:
            raise NotFound("V12 ends outside its band")
        return max(0.0, entry - crossing()) * 1e6

    released = release_time(t, rst_n, vcc, float(t[0]), float(t[-1]))

    def release_at():
        if released is None:
            raise NotFound("RST_N is not released at the end of the run")
        return released

    def release():
        return max(0.0, release_at() - crossing()) * 1e6

    def from_final_pct(value):
        """Signed difference of a tap value from V12's final value, in % of that value."""
        if final <= 0:
            raise NotFound("V12 final is not positive")
        return (value - final) / final * 100

    def enbl_error():
        """The largest error of the tap at any rise of ENBL: a second rise must meet it too."""
        rises, _ = logic_edges(t, enbl, vcc)
        if not rises:
            raise NotFound("ENBL never rises")
        return max(abs(from_final_pct(value_at(t, v12, time))) for time in rises)

    def overshoot():
        return max(0.0, from_final_pct(float(np.max(v12))))

    def rises_of(signal):
        return lambda: len(logic_edges(t, signal, vcc)[0])

    def runt():
        """Highest RST_N, in % of VCC, before the release edge. The edge is followed back from
        the release crossing while RST_N (as a fraction of VCC) falls, or rises by less than a
        kink's RUNT_EDGE_KINK, for at most RUNT_EDGE_S: a level that RST_N holds longer, or
        from which it falls back further, lies before the edge and counts."""
        time = release_at()
        judged = np.nonzero((t < time) & (vcc >= RUNT_FLOOR_V))[0]
        if not judged.size:
            return 0.0
        ratio = rst_n / np.maximum(vcc, RUNT_FLOOR_V)
        start = int(judged[-1])
        while (start > judged[0] and ratio[start - 1] <= ratio[start] + RUNT_EDGE_KINK
               and time - t[start - 1] <= RUNT_EDGE_S):
            start -= 1
        before = judged[judged < start]
        if not before.size:
            return 0.0
        return max(0.0, float(np.max(ratio[before])) * 100)

    def line():
        regulating()
        return abs(from_final_pct(value_at(t, v12, crossing())))

    figures = Figures()
    figures.add("v12", lambda: final)
    figures.add("settle_us", settle)
    figures.add("release_us", release)
    figures.add("enbl_err_pct", enbl_error)
    figures.add("v12_peak", lambda: np.max(v12))
    figures.add("overshoot_pct", overshoot)
    figures.add("enbl_rises", rises_of(enbl))
    figures.add("rstn_rises", rises_of(rst_n))
    figures.add("rstn_runt_pct", runt)
    if line_check:
        figures.add("line_pct", line)
    return figures


def ramp10(table):
    return ramp(table)


def ramp1ms(table):
    return ramp(table, line_check=True)


def box(temperature, values):
    reference = float(np.interp(27.0, temperature, values))
    return (float(np.max(values)) - float(np.min(values))) / reference


def tempco(table):
    temperature, v12, v12_before, out12, loop_ok, enbl, vcc = columns(
        table, "temp", "v12", "v12_before", "out12", "loop_ok", "enbl", "vcc")
    order = np.argsort(temperature)
    temperature, v12, v12_before, out12 = temperature[order], v12[order], v12_before[order], out12[order]
    loop_ok, enbl, vcc = loop_ok[order], enbl[order], vcc[order]

    def boxes():
        if abs(temperature[0] - TEMPCO_SPAN[0]) > 0.01 or abs(temperature[-1] - TEMPCO_SPAN[1]) > 0.01:
            raise NotFound(f"sweep runs {temperature[0]:g} to {temperature[-1]:g} C, not -40 to 125 C")
        for index, celsius in enumerate(temperature):
            if loop_ok[index] <= 0.5 * vcc[index] or enbl[index] <= 0.5 * vcc[index]:
                raise NotFound(f"not regulating at {celsius:g} C (LOOP_OK or ENBL low)")
            if abs(v12[index] - v12_before[index]) > TEMPCO_SETTLED_V:
                raise NotFound(f"V12 not settled at {celsius:g} C")
        span = float(temperature[-1] - temperature[0])
        v12_box = box(temperature, v12)
        return v12_box * 100, v12_box / span * 1e6, box(temperature, out12) * 100

    figures = Figures()
    figures.add(("box_pct", "drift_ppm", "out12_box_pct"), boxes)
    return figures


def iq(table):
    t, vcc, icc, rst_n = columns(table, "time", "vcc", "i(vicc)", "rst_n")

    def current():
        stop = float(t[-1])
        start = max(float(t[0]), stop - IQ_WINDOW_S)
        if stop - start < IQ_MIN_WINDOW_S:
            raise NotFound("run too short for the current window")
        inside = window_samples(t, start, stop)
        if np.any(rst_n[inside] <= 0.5 * vcc[inside]):
            raise NotFound("reset not released over the current window")
        return window_mean(t, icc, start, stop) * 1e6

    figures = Figures()
    figures.add("icc_ua", current)
    return figures


def falling_start(t, supply):
    """First time a supply drops DIP_START_V under its value at the start of the run."""
    time = first_crossing(t, supply, supply[0] - DIP_START_V, "fall")
    if time is None:
        raise NotFound("supply never falls")
    return time


def vdd_ok_falls(t, vcc, vdd, vdd_ok):
    """Falls of VDD_OK after VDD starts to fall, which it must meet high."""
    start = falling_start(t, vdd)
    if not is_high_at(t, vdd_ok, vcc, start):
        raise NotFound("VDD_OK is not high when VDD starts to fall")
    rises, falls = logic_edges(t, vdd_ok, vcc)
    falls = [time for time in falls if time >= start]
    if not falls:
        raise NotFound("VDD_OK never falls")
    return rises, falls


def vddok_ramp(table):
    t, vcc, vdd, vdd_ok = columns(table, "time", "vcc", "vdd", "vdd_ok")
    figures = Figures()
    figures.add("fall_v", lambda: value_at(t, vdd, vdd_ok_falls(t, vcc, vdd, vdd_ok)[1][0]))
    return figures


def vddok_step(table):
    """VDD_OK's delay on the fast step: the step is VDD's last departure from its plateau, VDD_OK
    must be high when it starts, and the delay runs from VDD crossing the threshold that the slow
    ramp measured to VDD_OK's first fall after the step's start."""
    t, vcc, vdd, vdd_ok = columns(table, "time", "vcc", "vdd", "vdd_ok")

    def step():
        _, falls = vdd_ok_falls(t, vcc, vdd, vdd_ok)
        threshold = value_at(t, vdd, falls[0])
        departures = crossings(t, vdd, vdd[0] - DIP_START_V, "fall")
        if len(departures) < 2:
            raise NotFound("VDD has no step after its slow ramp")
        start = departures[-1]
        if not is_high_at(t, vdd_ok, vcc, start):
            raise NotFound("VDD_OK is not high when the step starts")
        cross = first_crossing(t, vdd, threshold, "fall", after=start)
        if cross is None:
            raise NotFound("VDD never steps through the threshold")
        step_falls = [time for time in falls if time > start]
        if not step_falls:
            raise NotFound("VDD_OK never falls on the step")
        return max(0.0, step_falls[0] - cross) * 1e6, threshold

    figures = Figures()
    figures.add(("delay_us", "threshold_v"), step)
    return figures


def trips(t, supply, flag, flag_supply, start):
    """Supply at the flag's first fall after start and the hysteresis to its next rise, in mV."""
    rises, falls = logic_edges(t, flag, flag_supply)
    falls = [time for time in falls if time >= start]
    if not falls:
        raise NotFound("flag never falls")
    after = [time for time in rises if time > falls[0]]
    if not after:
        raise NotFound("flag never rises again")
    fall, rise = value_at(t, supply, falls[0]), value_at(t, supply, after[0])
    return fall, (rise - fall) * 1e3


def vccok(table):
    t, vcc, vdd, vcc_ok, vdd_ok = columns(table, "time", "vcc", "vdd", "vcc_ok", "vdd_ok")

    def vcc_trips():
        plateau = float(vcc[-1])
        reached = first_crossing(t, vcc, plateau - DIP_START_V, "rise")
        if reached is None:
            raise NotFound("VCC never reaches its plateau")
        start = first_crossing(t, vcc, plateau - DIP_START_V, "fall", after=reached)
        if start is None:
            raise NotFound("VCC never falls from its plateau")
        return trips(t, vcc, vcc_ok, vcc, start)

    figures = Figures()
    figures.add(("vccok_fall_v", "vccok_hyst_mv"), vcc_trips)
    figures.add(("vddok_fall_v", "vddok_hyst_mv"), lambda: trips(t, vdd, vdd_ok, vcc, falling_start(t, vdd)))
    return figures


def glitch(table):
    t, source, vcc, v12, rst_n = columns(table, "time", "vcc_src", "vcc", "v12", "rst_n")

    def largest_move():
        plateau = float(source[-1])
        on = first_crossing(t, source, plateau - PLATEAU_TOLERANCE_V, "rise")
        if on is None:
            on = float(t[0])
        deep = np.nonzero((t > on) & (source < plateau - 0.1))[0]
        if not deep.size:
            raise NotFound("no glitch on VCC")
        level = plateau - PLATEAU_TOLERANCE_V
        before = np.nonzero((t < t[deep[0]]) & (source >= level))[0]
        after = np.nonzero((t > t[deep[-1]]) & (source >= level))[0]
        if not before.size or not after.size:
            raise NotFound("glitch does not start and end at the plateau")
        start, back = float(t[before[-1]]), float(t[after[0]])
        stop = back + GLITCH_AFTER_S
        if stop > t[-1]:
            raise NotFound("run ends too soon after the glitch")
        if not is_high_at(t, rst_n, vcc, start):
            raise NotFound("reset not released before the glitch")
        reference = value_at(t, v12, start)
        inside = window_samples(t, start, stop)
        return np.max(np.abs(v12[inside] - reference)) * 1e3

    figures = Figures()
    figures.add("dv_mv", largest_move)
    return figures


# ENBL_Q delay against V06's loaded time constant (DR15)

# Times in us of bench/enblq.sp: the 20 nA step into V06, and the windows before and after it
# over which V06's level is averaged.
ENBLQ_STEP_US = 45.0
ENBLQ_BEFORE_US = (40.0, 45.0)
ENBLQ_AFTER_US = (57.0, 60.0)
# the step must move V06 by at least this much to be read; 20 nA on 308 kOhm gives about 6 mV
ENBLQ_MIN_STEP_V = 1e-3


def step_time_constant(t, v, step, before, after):
    """Time constant of a node's response to a step at `step`: the time its deviation from the
    level before takes to reach 1 - 1/e of the level after (first-order reading)."""
    start = window_mean(t, v, *before)
    end = window_mean(t, v, *after)
    if abs(end - start) < ENBLQ_MIN_STEP_V:
        raise NotFound(f"the step moved the node by {abs(end - start) * 1e3:.3g} mV only")
    level = start + (1.0 - math.exp(-1.0)) * (end - start)
    direction = "rise" if end > start else "fall"
    reached = first_crossing(t, v, level, direction, after=step)
    if reached is None:
        raise NotFound("the node never reached 63% of its step")
    return reached - step


def enblq(table):
    t, vcc, v06, enbl, enbl_q = columns(table, "time", "vcc", "v06", "enbl", "xdut.xrelease.enbl_q")
    figures = Figures()

    def delay():
        enbl_rises, _ = logic_edges(t, enbl, vcc)
        q_rises, _ = logic_edges(t, enbl_q, vcc)
        if not enbl_rises or not q_rises:
            raise NotFound("ENBL or ENBL_Q never rose")
        return (q_rises[0] - enbl_rises[0]) / US

    def tau():
        return step_time_constant(t, v06, ENBLQ_STEP_US * US, tuple(x * US for x in ENBLQ_BEFORE_US),
                                  tuple(x * US for x in ENBLQ_AFTER_US)) / US

    figures.add("td_us", delay)
    figures.add("v06_tau_us", tau)
    figures.add("td_over_tau", lambda: delay() / tau())
    return figures


# sequence

US = 1e-6

# Times in us of the sequence deck's stimulus; bench/sequence.sp holds the same PWL.
# Each ramp up: (name, start of the ramp, its end, end of the hold after it). The VCC dip
# only recovers: its ramp starts at 2.2 V, inside the working range, with no deadline.
SEQUENCE_RESTARTS = (
    ("power_up", 1, 11, 40),
    ("vcc_off", 153, 163, 195),
    ("fast_off", 310, 320, 350),
    ("restart_0v5_10us", 403, 413, 445),
    ("restart_1v0_10us", 498, 508, 540),
    ("restart_1v5_10us", 593, 603, 635),
    ("restart_0v5_1ms", 688, 1688, 1720),
    ("restart_1v0_1ms", 1773, 2773, 2805),
    ("restart_1v5_1ms", 2858, 3858, 3890),
)
# Stimulus levels that pin the deck to this schedule: (column, time in us, value or "vdd"/"vcore").
SEQUENCE_LEVELS = (
    ("vcc_src", 40, "vdd"), ("vdd_src", 50, 1.3), ("vcc_src", 90, 2.2),
    ("vcc_src", 140, 0.0), ("vdd_src", 230, 1.45), ("vcc_src", 220, 0.0),
    ("vcc_src", 300, 0.0), ("vcc_src", 380, 0.5), ("vcc_src", 480, 1.0),
    ("vcc_src", 580, 1.5), ("vcc_src", 660, 0.5), ("vcc_src", 1750, 1.0),
    ("vcc_src", 2830, 1.5), ("vcc_src", 3890, "vdd"), ("vdd_src", 3890, "vcore"),
)
LOGIC_VCC = ("rst_n", "enbl", "vcc_ok", "vdd_ok")

# The reset logic por_seq, co-simulated in the sequence deck on VDD: its inputs from the bench
# and its outputs. Cause-flag checks, (name, start us, stop us, the flags that are high): a
# flag is set only by an unplanned loss (the VDD dip and the VDD at 1.45 V with VCC_OK high;
# the VCC dip and the fast switch-off with VCC_EN high) and cleared by the FLAG_CLR pulses
# at 69, 122, 286 and 346 us; the planned frame gaps and restarts set nothing.
POR_SEQ_INPUTS = ("vdd_por", "vcc_en", "flag_clr")
POR_SEQ_OUTPUTS = ("core_rst_n", "wdog", "flag_vcc", "flag_vdd", "flag_ref")
CAUSE_FLAGS = ("flag_vcc", "flag_vdd", "flag_ref")
SEQUENCE_FLAG_CHECKS = (
    ("vdd_dip.flags", 63, 68, ("flag_vdd",)),
    ("vdd_dip.cleared", 72, 74, ()),
    ("vcc_dip.flags", 112, 121, ("flag_vcc",)),
    ("vcc_dip.cleared", 125, 127, ()),
    ("frame_gap.flags", 190, 199, ()),
    ("vdd_low.flags", 270, 285, ("flag_vdd",)),
    ("vdd_low.cleared", 289, 289.9, ()),
    ("fast_off.flags", 330, 345, ("flag_vcc",)),
    ("fast_off.cleared", 350, 352, ()),
    ("restarts.flags", 352, 3890, ()),
)
# From here on the power-on pulse has ended at every corner and por_seq's outputs are judged.
POR_SEQ_JUDGED_US = 30


# Times in us of the restart deck's stimulus (bench/restart.sp), as above.
RESTART_RESTARTS = (
    ("power_up", 1, 11, 33),
    ("restart_0v5_10us", 86, 96, 118),
    ("restart_1v0_10us", 171, 181, 203),
    ("restart_1v5_10us", 256, 266, 288),
)
RESTART_LEVELS = (
    ("vcc_src", 25, "vdd"), ("vcc_src", 61, 0.5), ("vcc_src", 146, 1.0), ("vcc_src", 231, 1.5),
    ("vcc_src", 288, "vdd"), ("vdd_src", 288, "vcore"),
)


class Sequence:
    """The sequence bench's checks; each failed check is one wrong state."""

    restarts = SEQUENCE_RESTARTS
    schedule = SEQUENCE_LEVELS
    logic = POR_SEQ_INPUTS + POR_SEQ_OUTPUTS

    def __init__(self, table):
        names = ("time", "vcc_src", "vcc", "vdd_src", "vdd", "enbl", "vcc_ok", "vdd_ok",
                 "rst_n", "rstn_1v8") + tuple(name for name, _ in TAP_NOMINALS) + self.logic
        self.signals = dict(zip(names, columns(table, *names)))
        self.t = self.signals["time"]
        self.failures = []
        self.checked = 0
        self.releases = {}

    def supply_of(self, name):
        on_vdd = name == "rstn_1v8" or name in self.logic
        return self.signals["vdd"] if on_vdd else self.signals["vcc"]

    def fail(self, check, text):
        self.failures.append(f"FAIL {check}: {text}")

    def check_schedule(self):
        vdd = float(self.signals["vcc_src"][-1])
        vcore = float(self.signals["vdd_src"][-1])
        for name, time, level in self.schedule:
            expected = {"vdd": vdd, "vcore": vcore}.get(level, level)
            value = value_at(self.t, self.signals[name], time * US)
            if abs(value - expected) > 1e-3:
                raise InputError(f"stimulus {name} is {value:.4g} V at {time} us, schedule says {expected:.4g} V")

    def levels(self, check, names, start, stop, high):
        """Every judged sample of each signal in [start, stop] us is high (or low)."""
        inside = window_samples(self.t, start * US, stop * US)
        for name in names:
            self.checked += 1
            signal, supply = self.signals[name][inside], self.supply_of(name)[inside]
            judged = supply >= LOGIC_FLOOR_V
            wrong = judged & ((signal > 0.5 * supply) != high)
            if wrong.any():
                when = self.t[inside][np.nonzero(wrong)[0][0]] / US
                state = "low" if high else "high"
                self.fail(f"{check}.{name}", f"{state} at {when:.2f} us")

    def all_high(self, check, start, stop):
        released = ("core_rst_n",) if "core_rst_n" in self.logic else ()
        self.levels(check, LOGIC_VCC + ("rstn_1v8",) + released, start, stop, high=True)

    def taps(self, check, time):
        values = {name: value_at(self.t, self.signals[name], time * US) for name, _ in TAP_NOMINALS}
        self.checked += 1
        ordered = [values[name] for name, _ in reversed(TAP_NOMINALS)]
        if any(low >= high for low, high in zip(ordered, ordered[1:])):
            text = " ".join(f"{name} {values[name]:.4f}" for name, _ in TAP_NOMINALS)
            self.fail(f"{check}.order", f"taps out of order at {time} us ({text})")
        for name, nominal in TAP_NOMINALS:
            self.checked += 1
            if abs(values[name] - nominal) > TAP_TOLERANCE * nominal:
                self.fail(f"{check}.{name}", f"{values[name]:.4f} V at {time} us, nominal {nominal} V")

    def restart(self, name, ramp_start, ramp_stop, hold_stop):
        t, vcc, source = self.t, self.signals["vcc"], self.signals["vcc_src"]
        cross = vcc_event(t, vcc, source, ramp_start * US, ramp_stop * US)
        release = release_time(t, self.signals["rst_n"], vcc, ramp_start * US, hold_stop * US)
        self.releases[name] = None if release is None else max(0.0, release - cross) / US
        self.checked += 1
        if release is None:
            self.fail(f"{name}.release", f"RST_N not high at {hold_stop} us")
        elif release - cross > RELEASE_DEADLINE_S:
            self.fail(f"{name}.release", f"released {(release - cross) / US:.2f} us after VCC crossed 2.7 V")
        self.all_high(f"{name}.released", hold_stop - 5, hold_stop)

    def held(self, condition, supply="vcc"):
        """Samples where the condition has held for the grace time, with the supply high enough to judge."""
        t, vcc = self.t, self.signals[supply]
        since = np.full(len(t), np.inf)
        for i in range(len(t)):
            if condition[i]:
                since[i] = since[i - 1] if i and condition[i - 1] else t[i]
        return condition & (t - since >= FLAG_GRACE_S) & (vcc >= LOGIC_FLOOR_V)

    def low_while(self, check, names, judged, text):
        vcc = self.signals["vcc"]
        for name in names:
            self.checked += 1
            wrong = judged & (self.signals[name] > 0.5 * vcc)
            if wrong.any():
                when = self.t[np.nonzero(wrong)[0][0]] / US
                self.fail(f"{check}.{name}", f"high with {text} at {when:.2f} us")

    def vcc_low(self):
        """RST_N and the OK flags are low wherever VCC has been under 2.4 V for the grace time."""
        judged = self.held(self.signals["vcc"] < VCC_LOW_V)
        self.low_while("vcc_low", ("rst_n", "vcc_ok", "vdd_ok"), judged, "VCC under 2.4 V")

    def reference_invalid(self):
        """RST_N and VDD_OK are low wherever ENBL has been low for the grace time."""
        vcc = self.signals["vcc"]
        judged = self.held(self.signals["enbl"] <= 0.5 * vcc)
        self.low_while("enbl_low", ("vdd_ok", "rst_n"), judged, "ENBL low")

    def ramps(self):
        """The schedule, each ramp's release and the taps at the end of the power-up's hold."""
        self.check_schedule()
        for restart in self.restarts:
            self.restart(*restart)
        self.taps("power_up.taps", self.restarts[0][3])

    def run(self):
        self.ramps()
        self.all_high("vcc_dip.recovered", 125, 130)

        # VDD dip to 1.3 V from 40 to 60 us
        self.levels("vdd_dip.low", ("vdd_ok", "rst_n", "rstn_1v8"), 47, 55, high=False)
        self.levels("vdd_dip.vcc_ok", ("vcc_ok",), 40, 75, high=True)
        self.all_high("vdd_dip.recovered", 70, 75)

        # VCC dip to 2.2 V from 75 to 105 us
        self.levels("vcc_dip.low", ("vcc_ok", "rst_n"), 87, 95, high=False)

        # VCC off from 133 to 153 us
        self.levels("vcc_off.low", ("rstn_1v8",), 134, 153, high=False)

        # VDD at 1.45 V from 200 to 260 us, VCC off from 205 us and on again; a VDD_OK
        # threshold near 1.45 V makes a slow fall, so the check starts at the switch-off
        self.levels("vdd_low_restart.never_high", ("rst_n", "rstn_1v8", "vdd_ok"), 204, 260, high=False)
        self.all_high("vdd_low_restart.recovered", 285, 290)

        # fast switch-off with RST_N high at 290 us
        self.levels("fast_off.low", ("rstn_1v8",), 292, 310, high=False)

        self.vcc_low()
        self.reference_invalid()
        self.taps("end.taps", 3890)
        self.reset_logic()
        figures = Figures()
        figures.add("errors", lambda: len(self.failures))
        return figures

    def reset_logic(self):
        """por_seq: its power-on pulse, its reset against RSTN_1V8, no watchdog, and the cause flags."""
        t, vdd = self.t, self.signals["vdd"]
        self.checked += 1
        rises, _ = logic_edges(t, self.signals["vdd_por"], vdd)
        if not rises or rises[0] > 2 * US:
            self.fail("vdd_por.pulse", "VDD_POR not high within 2 us of VDD")
        judged_from = POR_SEQ_JUDGED_US
        stop = t[-1] / US
        self.levels("vdd_por.ended", ("vdd_por",), judged_from, stop, high=False)
        self.levels("watchdog", ("wdog",), judged_from, stop, high=False)
        # the core is held in reset wherever RSTN_1V8 has been low for the grace time
        self.checked += 1
        reset = self.held(self.signals["rstn_1v8"] <= 0.5 * vdd, supply="vdd")
        wrong = reset & (self.signals["core_rst_n"] > 0.5 * vdd)
        if wrong.any():
            when = t[np.nonzero(wrong)[0][0]] / US
            self.fail("core_reset.held", f"CORE_RST_N high with RSTN_1V8 low at {when:.2f} us")
        for check, start, end, high in SEQUENCE_FLAG_CHECKS:
            self.levels(check, high, start, end, high=True)
            self.levels(check, tuple(flag for flag in CAUSE_FLAGS if flag not in high), start, end, high=False)


class Restart(Sequence):
    """The restart bench: the sequence's checks on the power-up and the three partly discharged restarts."""

    restarts = RESTART_RESTARTS
    schedule = RESTART_LEVELS
    logic = ()

    def run(self):
        self.ramps()
        self.vcc_low()
        self.reference_invalid()
        self.taps("end.taps", self.restarts[-1][3])
        figures = Figures()
        figures.add("errors", lambda: len(self.failures))
        figures.add("release_worst_us", self.worst_release)
        return figures

    def worst_release(self):
        """Latest release after VCC crossed 2.7 V over the power-up and the restarts, in us."""
        missing = [name for name, value in self.releases.items() if value is None]
        if missing:
            raise NotFound("RST_N not released after " + ", ".join(missing))
        return max(self.releases.values())


def sequence(table):
    return Sequence(table).run()


def restart(table):
    return Restart(table).run()


def sequence_report(table, checks_class=Sequence):
    checks = checks_class(table)
    figures = checks.run()
    return figures, checks.failures, checks.checked


# command line

BENCHES = {
    "ramp10": ramp10, "ramp1ms": ramp1ms, "tempco": tempco, "iq": iq,
    "vddok_ramp": vddok_ramp, "vddok_step": vddok_step, "vccok": vccok,
    "glitch": glitch, "sequence": sequence, "restart": restart, "enblq": enblq,
}
REPORTED = {"sequence": Sequence, "restart": Restart}
# Benches whose table is a sweep, not one transient: tempco checks its own span.
SWEPT = {"tempco"}

DECIMALS = {
    "v12": 6, "v12_peak": 6, "fall_v": 5, "threshold_v": 5, "vccok_fall_v": 5, "vddok_fall_v": 5,
    "settle_us": 3, "release_us": 3, "delay_us": 3, "enbl_err_pct": 4, "box_pct": 4,
    "out12_box_pct": 4, "drift_ppm": 3, "icc_ua": 4, "vccok_hyst_mv": 3, "vddok_hyst_mv": 3,
    "dv_mv": 3, "errors": 0, "overshoot_pct": 3, "enbl_rises": 0, "rstn_rises": 0,
    "rstn_runt_pct": 2, "line_pct": 4, "release_worst_us": 3,
    "td_us": 3, "v06_tau_us": 4, "td_over_tau": 3,
}


def format_figure(name, value):
    return f"{name} = {value:.{DECIMALS[name]}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a whole-monitor bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="folder holding BENCH.txt (default: $SIGNOFF_DIR)")
    parser.add_argument("--deck", help="the deck that was run, whose tran line gives the stop time "
                                       "(default: run.sp in that folder, as signoff writes it)")
    arguments = parser.parse_args(argv)
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: no --dir and no SIGNOFF_DIR", file=sys.stderr)
        return 2
    path = os.path.join(folder, arguments.bench + ".txt")
    deck = arguments.deck or os.path.join(folder, "run.sp")
    try:
        table = read_table(path)
        if arguments.bench not in SWEPT:
            check_stop(table, deck_stop_time(deck))
        rows = len(next(iter(table.values())))
        starts = check_start_state(os.path.join(folder, START_STATE_FILE))
        if arguments.bench in SWEPT and starts != rows:
            raise InputError(f"{starts} start states for {rows} rows of the sweep")
        print(f"measure: {arguments.bench}: {starts} run start(s) checked", file=sys.stderr)
        print(f"measure: {arguments.bench} from {path}, {rows} rows", file=sys.stderr)
        if arguments.bench in REPORTED:
            figures, failures, checked = sequence_report(table, REPORTED[arguments.bench])
            for line in failures:
                print(line)
            print(f"measure: {checked} checks, {len(failures)} failed", file=sys.stderr)
        else:
            figures = BENCHES[arguments.bench](table)
    except MeasureError as error:
        print(f"measure: {arguments.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(format_figure(name, value))
    for name, reason in figures.missing.items():
        print(f"measure: {arguments.bench}: no {name}: {reason}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
