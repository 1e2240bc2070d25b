"""Tests of the bench figures."""

import math
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402

US = 1e-6
FIGURE = re.compile(r"^\s*\w+\s*=\s*\S+\s*$")


# signal builders

def grid(stop_us, step_us=0.01, start_us=0.0):
    return np.arange(round((stop_us - start_us) / step_us) + 1) * step_us * US + start_us * US


def pwl(t, points):
    times, values = zip(*points)
    return np.interp(t, np.array(times) * US, np.array(values, dtype=float))


def logic(t, supply, high_from, low_from=None):
    """A VCC-domain signal: high between high_from and low_from (us)."""
    high = t >= high_from * US
    if low_from is not None:
        high &= t < low_from * US
    return np.where(high, supply, 0.0)


START_HEADER = "time v(vcc_src) v(vcc) v(vdd_src) v(vdd) v(xdut.vbp)"


def start_state_block(ramp_us=1.0, vdd=1.8, vbp=0.0, vbp_before=None, vcc=0.0, header=START_HEADER, stop_us=3.0):
    """A run's start: VCC's source at 0 V until ramp_us, then rising; VDD, VCC and VBP as given there."""
    vbp_before = vbp if vbp_before is None else vbp_before
    lines = [header]
    for t_us in np.arange(0.0, stop_us + 1e-9, 0.05):
        source = 0.0 if t_us <= ramp_us else 0.33 * (t_us - ramp_us)
        # VBP moves linearly from vbp_before (half a microsecond before the ramp) to vbp at the ramp
        level = np.interp(t_us, [ramp_us - 0.5, ramp_us], [vbp_before, vbp])
        lines.append(" ".join(f"{value:.9e}" for value in (t_us * US, source, vcc + source, 1.8, vdd, level + source)))
    return "\n".join(lines) + "\n"


def write_deck(folder, stop_s, start=True):
    """The deck as signoff writes it into a run's folder: here only its tran line, which gives the stop
    time; and (unless start is False) the start state that a whole-monitor deck writes."""
    (folder / "run.sp").write_text(f"* bench\n.control\ntran 10n {stop_s / US:.6g}u 0 50n uic\n.endc\n.end\n")
    if start:
        (folder / "start_state.txt").write_text(start_state_block())


def write_table(folder, bench, table, deck=True):
    """A bench's table, and (unless deck is False) a deck whose stop time is the table's end."""
    if deck and "time" in table:
        write_deck(folder, float(table["time"][-1]))
    names = list(table)
    header = " ".join(f"v({name})" if name not in ("time", "temp") and not name.startswith("i(") else name
                      for name in names)
    rows = np.column_stack([table[name] for name in names])
    with open(folder / f"{bench}.txt", "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "measure.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines()
            if FIGURE.match(line)}


# helpers

def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    assert measure.crossings(t, y, 0.5, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(t, y, 0.5, "fall") == pytest.approx([1.75, 3.75])
    assert measure.first_crossing(t, y, 0.5, "rise", after=1.0) == pytest.approx(2.25)
    assert measure.first_crossing(t, y, 0.5, "fall", after=3.8) is None


def test_last_entry_into_band_after_overshoot():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    y = np.array([0.0, 1.2, 0.9, 1.05, 1.01, 1.0])
    # band 0.98 to 1.02: leaves it at 1.05 (t = 3) and enters at 1.02 between 3 and 4
    assert measure.last_entry_into_band(t, y, 1.0, 0.02) == pytest.approx(3.75)
    below = 2.0 - y
    assert measure.last_entry_into_band(t, below, 1.0, 0.02) == pytest.approx(3.75)
    assert measure.last_entry_into_band(t, np.ones(6), 1.0, 0.02) == 0.0
    assert measure.last_entry_into_band(t, y + 0.5, 1.0, 0.02) is None


def test_window_mean_weights_time_not_samples():
    t = np.array([0.0, 1.0, 1.001, 1.002, 1.003, 4.0])
    y = np.array([1.0, 1.0, 3.0, 3.0, 3.0, 3.0])
    mean = measure.window_mean(t, y, 0.0, 4.0)
    assert mean == pytest.approx((1.0 * 1.0 + 0.001 * 2.0 + 2.999 * 3.0) / 4.0)
    assert measure.window_mean(t, np.linspace(0, 4, 6) * 0 + t, 1.0, 3.0) == pytest.approx(2.0)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(t, y, 3.0, 5.0)


def test_logic_edges_read_half_supply_above_floor():
    t = grid(10, 0.1)
    supply = pwl(t, [(0, 0), (5, 3.3), (10, 3.3)])
    # high from the start: rises when the supply reaches the 1.0 V floor, at 5 * 1.0 / 3.3 us
    rises, falls = measure.logic_edges(t, supply.copy(), supply)
    assert rises == pytest.approx([5 / 3.3 * US], abs=1e-9)
    assert falls == []
    signal = logic(t, supply, 6, 8)
    rises, falls = measure.logic_edges(t, signal, supply)
    assert rises == pytest.approx([6 * US], abs=0.1 * US)
    assert falls == pytest.approx([8 * US], abs=0.1 * US)


def test_vcc_event_crossing_and_end_of_ramp():
    t = grid(20)
    for plateau, expected in ((3.3, 1 + 10 * 2.7 / 3.3), (3.6, 1 + 10 * 2.7 / 3.6), (2.7, 11.0)):
        source = pwl(t, [(0, 0), (1, 0), (11, plateau), (20, plateau)])
        vcc = source - 1e-4
        assert measure.vcc_event(t, vcc, source) == pytest.approx(expected * US, abs=0.011 * US)


# ramp benches

def ramp_table(plateau=3.3, release_us=14.0, enbl_us=12.0, tau_us=2.0, start_us=8.0, stop_us=51.0):
    t = grid(stop_us)
    source = pwl(t, [(0, 0), (1, 0), (11, plateau), (stop_us, plateau)])
    vcc = source - 1e-4
    age = np.clip(t - start_us * US, 0, None)
    v12 = 1.2 * (1 - np.exp(-age / (tau_us * US)))
    return {"time": t, "vcc_src": source, "vcc": vcc, "v12": v12,
            "enbl": logic(t, vcc, enbl_us), "rst_n": logic(t, vcc, release_us)}


def test_ramp10_known_answer():
    table = ramp_table()
    result = measure.ramp10(table)
    cross = 1 + 10 * 2.7 / 3.3
    final = 1.2 * (1 - math.exp(-43 / 2))
    # enters the band where 1.2 (1 - exp(-age / 2 us)) = 0.98 final
    entry = 8 - 2 * math.log(1 - 0.98 * final / 1.2)
    assert result["v12"] == pytest.approx(final, abs=1e-6)
    assert result["settle_us"] == pytest.approx(entry - cross, abs=0.02)
    assert result["release_us"] == pytest.approx(14 - cross, abs=0.02)
    expected_error = abs(1.2 * (1 - math.exp(-2)) - final) / final * 100
    assert result["enbl_err_pct"] == pytest.approx(expected_error, rel=0.01)
    assert result["v12_peak"] == pytest.approx(final, abs=1e-6)


def test_ramp_release_before_crossing_is_zero():
    table = ramp_table(release_us=9.0, enbl_us=8.5, start_us=0.0)
    result = measure.ramp1ms(table)
    assert result["release_us"] == 0.0
    assert result["settle_us"] == 0.0
    assert set(result) == {"v12", "settle_us", "release_us", "enbl_err_pct", "v12_peak", "overshoot_pct",
                           "enbl_rises", "rstn_rises", "rstn_runt_pct", "line_pct"}


def test_ramp_uses_end_of_ramp_at_2v7_corner():
    table = ramp_table(plateau=2.7, release_us=16.0)
    assert measure.ramp10(table)["release_us"] == pytest.approx(5.0, abs=0.02)


def test_ramp_release_is_the_last_rise():
    table = ramp_table(release_us=12.0)
    t, vcc = table["time"], table["vcc"]
    # a short false release at 12 us, then the real one at 18 us
    table["rst_n"] = np.where(((t >= 12 * US) & (t < 13 * US)) | (t >= 18 * US), vcc, 0.0)
    cross = 1 + 10 * 2.7 / 3.3
    assert measure.ramp10(table)["release_us"] == pytest.approx(18 - cross, abs=0.02)


def test_ramp_enbl_error_is_the_worst_rise_and_either_sign():
    table = ramp_table(enbl_us=9.0)
    t, vcc = table["time"], table["vcc"]
    table["enbl"] = np.where(((t >= 9 * US) & (t < 10 * US)) | (t >= 30 * US), vcc, 0.0)
    final = table["v12"][-1]
    early = measure.ramp10(table)["enbl_err_pct"]
    assert early == pytest.approx(abs(1.2 * (1 - math.exp(-0.5)) - final) / final * 100, rel=0.01)
    # an overshooting tap: the error is a magnitude
    table["v12"] = 2 * final - table["v12"]
    table["v12"][t < 8 * US] = 0.0
    over = measure.ramp10(table)["enbl_err_pct"]
    assert over == pytest.approx(early, rel=0.01)
    assert measure.ramp10(table)["v12_peak"] == pytest.approx(2 * final - 1.2 * (1 - math.exp(0)), abs=1e-3)


def test_ramp_without_release_prints_the_rest():
    table = ramp_table()
    table["rst_n"] = np.zeros_like(table["time"])
    result = measure.ramp10(table)
    assert "release_us" not in result
    assert "not released" in result.missing["release_us"]
    assert set(result) == {"v12", "settle_us", "enbl_err_pct", "v12_peak", "overshoot_pct", "enbl_rises",
                           "rstn_rises"}
    assert set(result.missing) == {"release_us", "rstn_runt_pct"}
    table["enbl"] = np.zeros_like(table["time"])
    result = measure.ramp10(table)
    assert set(result.missing) == {"release_us", "settle_us", "enbl_err_pct", "rstn_runt_pct"}
    assert result["enbl_rises"] == 0


def ringing_table(peak, final=1.2, stop_us=51.0):
    """A tap that rises to peak at 12 us and then decays to final."""
    table = ramp_table(stop_us=stop_us)
    t = table["time"]
    table["v12"] = pwl(t, [(0, 0), (8, 0), (12, peak), (20, final), (stop_us, final)])
    return table


@pytest.mark.parametrize("peak, expected", [(1.26, 5.0), (1.23, 2.5), (1.2, 0.0)])
def test_ramp_overshoot_over_its_own_final(peak, expected):
    assert measure.ramp10(ringing_table(peak))["overshoot_pct"] == pytest.approx(expected, abs=1e-3)
    # relative to each run's own final value, not to 1.2 V
    assert measure.ramp10(ringing_table(peak * 1.05, final=1.26))["overshoot_pct"] == \
        pytest.approx(max(0.0, (peak * 1.05 - 1.26) / 1.26 * 100), abs=1e-3)


def test_ramp_overshoot_of_a_tap_from_above_is_zero():
    table = ringing_table(1.2)
    t = table["time"]
    table["v12"] = pwl(t, [(0, 0), (8, 0), (12, 1.1), (20, 1.2), (51, 1.2)])
    assert measure.ramp10(table)["overshoot_pct"] == 0.0


def test_ramp_counts_enbl_and_rst_n_rises():
    table = ramp_table()
    assert measure.ramp10(table)["enbl_rises"] == 1
    assert measure.ramp10(table)["rstn_rises"] == 1
    t, vcc = table["time"], table["vcc"]
    table["enbl"] = np.where(((t >= 12 * US) & (t < 13 * US)) | (t >= 15 * US), vcc, 0.0)
    table["rst_n"] = np.where(((t >= 14 * US) & (t < 14.5 * US)) | (t >= 16 * US) & (t < 17 * US)
                              | (t >= 20 * US), vcc, 0.0)
    result = measure.ramp10(table)
    assert result["enbl_rises"] == 2
    assert result["rstn_rises"] == 3


@pytest.mark.parametrize("runt_level, expected", [(0.3, 30.0), (0.05, 5.0), (0.0, 0.0)])
def test_ramp_runt_before_release(runt_level, expected):
    table = ramp_table(release_us=18.0)
    t, vcc = table["time"], table["vcc"]
    bump = (t >= 13 * US) & (t < 14 * US)
    table["rst_n"] = np.where(bump, runt_level * vcc, table["rst_n"])
    assert measure.ramp10(table)["rstn_runt_pct"] == pytest.approx(expected, abs=1e-3)


def test_ramp_runt_leaves_out_the_release_edge():
    table = ramp_table(release_us=18.0)
    t, vcc = table["time"], table["vcc"]
    # a slow release edge from 17 to 19 us is no runt
    table["rst_n"] = vcc * np.clip((t - 17 * US) / (2 * US), 0, 1)
    assert measure.ramp10(table)["rstn_runt_pct"] == 0.0


def test_ramp_runt_ignores_vcc_under_the_floor():
    table = ramp_table(release_us=18.0)
    t, vcc = table["time"], table["vcc"]
    # a supply of a few hundred mV lets RST_N follow it: not judged
    table["rst_n"] = np.where(vcc < 0.9, vcc, table["rst_n"])
    assert measure.ramp10(table)["rstn_runt_pct"] == 0.0


@pytest.mark.parametrize("at_crossing, expected", [(1.194, 0.5), (1.206, 0.5), (1.2, 0.0), (1.188, 1.0)])
def test_ramp1ms_line_at_2v7_either_sign(at_crossing, expected):
    table = ramp_table()
    t = table["time"]
    cross = 1 + 10 * 2.7 / 3.3
    table["v12"] = pwl(t, [(0, 0), (7, 0), (8, at_crossing), (cross + 0.5, at_crossing), (cross + 2, 1.2), (51, 1.2)])
    assert measure.ramp1ms(table)["line_pct"] == pytest.approx(expected, abs=1e-3)


def test_ramp1ms_line_at_2v7_corner_uses_end_of_ramp():
    table = ramp_table(plateau=2.7)
    t = table["time"]
    table["v12"] = pwl(t, [(0, 0), (7, 0), (8, 1.176), (11.2, 1.176), (13, 1.2), (51, 1.2)])
    assert measure.ramp1ms(table)["line_pct"] == pytest.approx(2.0, abs=1e-3)


# tempco

def tempco_table(v12, order=1):
    temperature = np.array([-40, -25, -10, 0, 15, 27, 40, 55, 70, 85, 100, 115, 125], dtype=float)
    values = np.array([v12(celsius) for celsius in temperature])
    table = {"temp": temperature, "v12": values, "v12_before": values + 1e-5, "out12": values * 1.025,
             "loop_ok": np.full(13, 3.3), "enbl": np.full(13, 3.3), "vcc": np.full(13, 3.3)}
    return {name: column[::order] for name, column in table.items()}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("slope", [1e-4, -1e-4])
def test_tempco_box_any_order(order, slope):
    result = measure.tempco(tempco_table(lambda celsius: 1.2 + slope * (celsius - 27), order))
    box = 165 * 1e-4 / 1.2
    assert result["box_pct"] == pytest.approx(box * 100, rel=1e-6)
    assert result["drift_ppm"] == pytest.approx(box / 165 * 1e6, rel=1e-6)
    assert result["out12_box_pct"] == pytest.approx(box * 100, rel=1e-6)


def test_tempco_curved_box_uses_value_at_27():
    result = measure.tempco(tempco_table(lambda celsius: 1.2 - 1e-6 * (celsius - 40) ** 2))
    values = [1.2 - 1e-6 * (celsius - 40) ** 2 for celsius in (-40, 125, 40)]
    assert result["box_pct"] == pytest.approx((1.2 - min(values)) / (1.2 - 1e-6 * 169) * 100, rel=1e-6)


@pytest.mark.parametrize("points, ok", [(13, True), (12, False), (14, False)])
def test_cli_tempco_needs_one_start_a_temperature(tmp_path, points, ok):
    write_table(tmp_path, "tempco", tempco_table(lambda celsius: 1.2), deck=False)
    (tmp_path / "start_state.txt").write_text(start_state_block() * points)
    result = run_cli("tempco", "--dir", str(tmp_path))
    assert (result.returncode == 0) == ok, result.stderr
    if not ok:
        assert f"{points} start states for 13 rows" in result.stderr
        assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_tempco_refuses_a_point_out_of_regulation():
    table = tempco_table(lambda celsius: 1.2)
    table["loop_ok"][3] = 0.0
    result = measure.tempco(table)
    assert not result and "not regulating at 0 C" in result.missing["box_pct"]
    assert set(result.missing) == {"box_pct", "drift_ppm", "out12_box_pct"}
    table = tempco_table(lambda celsius: 1.2)
    table["v12_before"][5] = 1.21
    assert "not settled at 27 C" in measure.tempco(table).missing["box_pct"]
    table = tempco_table(lambda celsius: 1.2)
    result = measure.tempco({name: column[1:] for name, column in table.items()})
    assert "not -40 to 125 C" in result.missing["drift_ppm"]
    # a sweep past the range would widen the box
    table["temp"][0] = -75
    assert "not -40 to 125 C" in measure.tempco(table).missing["box_pct"]


# supply current

def test_iq_mean_after_settling():
    # dense samples in the 20 uA part catch a mean over samples instead of time
    t = np.concatenate((grid(50, 0.01), grid(70, 0.5, 50.5), grid(72, 0.01, 70.01), grid(80, 0.5, 72.5)))
    vcc = np.full(len(t), 3.3)
    icc = np.where(t < 50 * US, 2e-3, 16e-6)
    icc[t > 70 * US] = 20e-6
    table = {"time": t, "vcc": vcc, "i(vicc)": icc, "rst_n": vcc.copy()}
    expected = (15 * 16 + 10 * 20) / 25
    assert measure.iq(table)["icc_ua"] == pytest.approx(expected, rel=0.01)
    table["rst_n"] = np.where(t < 60 * US, vcc, 0.0)
    assert "released" in measure.iq(table).missing["icc_ua"]
    assert "short" in measure.iq({name: column[t < 15 * US] for name, column in table.items()}).missing["icc_ua"]


# VDD_OK and VCC_OK

def vddok_table(fall_v=1.5):
    t = grid(105, 0.05)
    vcc = np.full(len(t), 3.3)
    vdd = pwl(t, [(0, 1.8), (40, 1.8), (100, 1.2), (105, 1.2)])
    fall_us = 40 + (1.8 - fall_v) / 0.01 + 0.4
    # VDD_OK was also low during power-up, which must not count, and chatters after its fall
    vdd_ok = logic(t, vcc, 20, fall_us) + logic(t, vcc, fall_us + 5, fall_us + 6)
    return {"time": t, "vcc": vcc, "vdd": vdd, "vdd_ok": vdd_ok}


@pytest.mark.parametrize("fall_v", [1.45, 1.55])
def test_vddok_ramp_reads_vdd_at_the_fall(fall_v):
    assert measure.vddok_ramp(vddok_table(fall_v))["fall_v"] == pytest.approx(fall_v - 0.004, abs=6e-4)


def test_vddok_ramp_needs_vdd_ok_high_first():
    table = vddok_table()
    table["vdd_ok"] = np.zeros_like(table["time"])
    result = measure.vddok_ramp(table)
    assert not result and "not high" in result.missing["fall_v"]


def step_table(delay_us=0.7, early=False):
    t = grid(175, 0.01)
    vcc = np.full(len(t), 3.3)
    vdd = pwl(t, [(0, 1.8), (40, 1.8), (90, 1.3), (140, 1.8), (160, 1.8), (160.5, 1.3), (175, 1.3)])
    # slow fall trips at 1.5 V (70 us), recovers at 1.53 V (113 us); the step crosses 1.5 V at 160.3 us
    fall = 160.3 + delay_us if not early else 160.1
    vdd_ok = np.where(((t >= 20 * US) & (t < 70 * US)) | ((t >= 113 * US) & (t < fall * US)), vcc, 0.0)
    return {"time": t, "vcc": vcc, "vdd": vdd, "vdd_ok": vdd_ok}


@pytest.mark.parametrize("delay_us", [0.3, 1.6])
def test_vddok_step_delay(delay_us):
    result = measure.vddok_step(step_table(delay_us))
    assert result["threshold_v"] == pytest.approx(1.5, abs=2e-3)
    assert result["delay_us"] == pytest.approx(delay_us, abs=0.02)


def test_vddok_step_early_fall_is_zero():
    assert measure.vddok_step(step_table(early=True))["delay_us"] == 0.0


def vccok_table(vcc_fall=2.4, vcc_rise=2.45, vdd_fall=1.5, vdd_rise=1.53):
    t = grid(480, 0.05)
    vdd = pwl(t, [(0, 1.8), (40, 1.8), (85, 1.35), (90, 1.35), (135, 1.8), (480, 1.8)])
    vcc = pwl(t, [(0, 0), (1, 0), (11, 3.3), (160, 3.3), (270, 2.2), (275, 2.2), (385, 3.3), (480, 3.3)])
    vdd_ok_fall = 40 + (1.8 - vdd_fall) / 0.01
    vdd_ok_rise = 90 + (vdd_rise - 1.35) / 0.01
    vcc_ok_fall = 160 + (3.3 - vcc_fall) / 0.01
    vcc_ok_rise = 275 + (vcc_rise - 2.2) / 0.01
    vcc_ok = np.where((t >= 20 * US) & ((t < vcc_ok_fall * US) | (t >= vcc_ok_rise * US)), vcc, 0.0)
    vdd_ok = np.where((t >= 20 * US) & ((t < vdd_ok_fall * US) | (t >= vdd_ok_rise * US)), vcc, 0.0)
    return {"time": t, "vcc": vcc, "vdd": vdd, "vcc_ok": vcc_ok, "vdd_ok": vdd_ok}


def test_vccok_trips_and_hysteresis():
    result = measure.vccok(vccok_table())
    assert result["vccok_fall_v"] == pytest.approx(2.4, abs=1e-3)
    assert result["vccok_hyst_mv"] == pytest.approx(50, abs=1)
    assert result["vddok_fall_v"] == pytest.approx(1.5, abs=1e-3)
    assert result["vddok_hyst_mv"] == pytest.approx(30, abs=1)
    # a rising trip under the falling one is a negative hysteresis, not a positive one
    inverted = measure.vccok(vccok_table(vcc_rise=2.37, vdd_rise=1.48))
    assert inverted["vccok_hyst_mv"] == pytest.approx(-30, abs=1)
    assert inverted["vddok_hyst_mv"] == pytest.approx(-20, abs=1)


# glitch

@pytest.mark.parametrize("first, second", [(0.010, -0.025), (-0.025, 0.010), (0.025, -0.010)])
def test_glitch_largest_move_either_sign_and_order(first, second):
    t = grid(65, 0.01)
    source = pwl(t, [(0, 0), (1, 0), (11, 3.3), (40, 3.3), (40.6, 2.7), (41.2, 3.3), (65, 3.3)])
    v12 = 1.2 + pwl(t, [(0, 0), (40, 0), (41, first), (43, 0), (45, second), (50, 0), (65, 0)])
    # a bigger move long after the window must not count
    v12 = v12 + pwl(t, [(0, 0), (62, 0), (63, 0.1), (64, 0), (65, 0)])
    table = {"time": t, "vcc_src": source, "vcc": source - 1e-4, "v12": v12, "rst_n": logic(t, source, 20)}
    assert measure.glitch(table)["dv_mv"] == pytest.approx(max(abs(first), abs(second)) * 1e3, abs=0.01)


def test_glitch_needs_release_and_time_after():
    t = grid(50, 0.01)
    source = pwl(t, [(0, 0), (1, 0), (11, 3.3), (40, 3.3), (40.6, 2.7), (41.2, 3.3), (50, 3.3)])
    table = {"time": t, "vcc_src": source, "vcc": source, "v12": np.full(len(t), 1.2), "rst_n": logic(t, source, 20)}
    assert "too soon" in measure.glitch(table).missing["dv_mv"]
    t = grid(65, 0.01)
    source = pwl(t, [(0, 0), (1, 0), (11, 3.3), (40, 3.3), (40.6, 2.7), (41.2, 3.3), (65, 3.3)])
    table = {"time": t, "vcc_src": source, "vcc": source, "v12": np.full(len(t), 1.2), "rst_n": logic(t, source, 45)}
    assert "not released" in measure.glitch(table).missing["dv_mv"]


# sequence

def deck_pwl(name, vdd=3.3, vcore=1.8, deck="sequence"):
    """The PWL points of a source in bench/DECK.sp, in us and V (a constant source gives one level)."""
    text = (ROOT / "bench" / f"{deck}.sp").read_text()
    text = re.sub(r"\n\+", " ", text)
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    if "pwl(" not in line:
        level = float(line.split()[-1].strip("{}").replace("vcore", str(vcore)).replace("vdd", str(vdd)))
        return [(0.0, level), (1e6, level)]
    words = line.split("pwl(")[1].rstrip(")").split()
    values = []
    for word in words:
        word = word.strip("{}").replace("vdd", str(vdd)).replace("vcore", str(vcore))
        values.append(float(word[:-1]) if word.endswith("u") else float(eval(word, {})))
    return list(zip(values[0::2], values[1::2]))


def ideal_sequence(vdd=3.3, deck="sequence", stop_us=3890):
    """Waveforms of a monitor that does everything right."""
    t = grid(stop_us, 0.1)
    vcc_src = pwl(t, deck_pwl("vcc_source", vdd, deck=deck))
    vdd_src = pwl(t, deck_pwl("vdd_source", vdd, deck=deck))
    vcc, vdd_pin = vcc_src - 1e-4, vdd_src - 1e-5
    core = vcc >= 2.1
    cmp_vcc, cmp_vdd = vcc >= 2.45, vdd_pin >= 1.5
    table = {"time": t, "vcc_src": vcc_src, "vcc": vcc, "vdd_src": vdd_src, "vdd": vdd_pin}
    for name, nominal in measure.TAP_NOMINALS:
        table[name] = np.where(core, nominal, 0.0)
    table["enbl"] = np.where(core, vcc, 0.0)
    table["vcc_ok"] = np.where(cmp_vcc, vcc, 0.0)
    table["vdd_ok"] = np.where(cmp_vcc & cmp_vdd, vcc, 0.0)
    table["rst_n"] = np.where(cmp_vcc & cmp_vdd, vcc, 0.0)
    table["rstn_1v8"] = np.where(cmp_vcc & cmp_vdd, vdd_pin, 0.0)
    if deck == "sequence":
        table.update(ideal_por_seq(t, vdd_pin, vdd, table["rstn_1v8"] > 0))
    return table


def ideal_por_seq(t, vdd_pin, vdd, rstn):
    """por_seq doing everything right in the sequence deck: a 5 us power-on pulse, the core
    released 3 us after RSTN_1V8 and reset with it, and each flag set by its unplanned loss
    until the next FLAG_CLR pulse."""
    def level(high):
        return np.where(high, vdd_pin, 0.0)

    since = np.full(len(t), np.inf)
    for i in range(len(t)):
        if rstn[i]:
            since[i] = since[i - 1] if i and rstn[i - 1] else t[i]
    released = rstn & (t - since >= 3 * US)
    flag_vcc = ((t >= 84 * US) & (t < 122.5 * US)) | ((t >= 290.5 * US) & (t < 346.5 * US))
    flag_vdd = ((t >= 45 * US) & (t < 69.5 * US)) | ((t >= 201 * US) & (t < 286.5 * US))
    return {
        "vdd_por": level(t < 5 * US),
        "vcc_en": pwl(t, deck_pwl("vcc_en_source", vdd)),
        "flag_clr": pwl(t, deck_pwl("vclr_source", vdd)),
        "core_rst_n": level(released),
        "wdog": level(np.zeros(len(t), bool)),
        "flag_vcc": level(flag_vcc),
        "flag_vdd": level(flag_vdd),
        "flag_ref": level(np.zeros(len(t), bool)),
    }


@pytest.mark.parametrize("vdd", [3.3, 2.7, 3.6])
def test_sequence_ideal_monitor_has_no_error(vdd):
    figures, failures, checked = measure.sequence_report(ideal_sequence(vdd))
    assert failures == []
    assert figures == {"errors": 0}
    assert not figures.missing
    assert checked > 50


def spoil(table, name, start_us, stop_us, high, value=None):
    t = table["time"]
    inside = (t >= start_us * US) & (t < stop_us * US)
    on_vdd = name == "rstn_1v8" or name in measure.POR_SEQ_INPUTS + measure.POR_SEQ_OUTPUTS
    supply = table["vdd"] if on_vdd else table["vcc"]
    if value is None:
        value = supply if high else 0.0
    table[name] = np.where(inside, value, table[name])


@pytest.mark.parametrize("name, start, stop, high, check", [
    ("rstn_1v8", 140, 141, True, "vcc_off.low.rstn_1v8"),
    ("vdd_ok", 230, 232, True, "vdd_low_restart.never_high.vdd_ok"),
    ("rst_n", 50, 51, True, "vdd_dip.low.rst_n"),
    ("vcc_ok", 50, 51, False, "vdd_dip.vcc_ok.vcc_ok"),
    ("rstn_1v8", 300, 309, True, "fast_off.low.rstn_1v8"),
    ("v05", 30, 41, None, "power_up.taps.order"),
    ("v12", 3880, 3891, None, "end.taps.v12"),
    ("core_rst_n", 35, 40, False, "power_up.released.core_rst_n"),
    ("core_rst_n", 140, 142, True, "core_reset.held"),
    ("vdd_por", 500, 501, True, "vdd_por.ended.vdd_por"),
    ("wdog", 1000, 1001, True, "watchdog.wdog"),
    ("flag_vdd", 64, 65, False, "vdd_dip.flags.flag_vdd"),
    ("flag_vdd", 112, 113, True, "vcc_dip.flags.flag_vdd"),
    ("flag_vcc", 190, 191, True, "frame_gap.flags.flag_vcc"),
    ("flag_vcc", 73, 74, True, "vdd_dip.cleared.flag_vcc"),
    ("flag_ref", 2000, 2001, True, "restarts.flags.flag_ref"),
    ("flag_vcc", 340, 341, False, "fast_off.flags.flag_vcc"),
    ("vcc_ok", 88, 89, True, "vcc_dip.low.vcc_ok"),
    ("rstn_1v8", 230, 232, True, "vdd_low_restart.never_high.rstn_1v8"),
    ("core_rst_n", 71, 72, False, "vdd_dip.recovered.core_rst_n"),
    ("core_rst_n", 126, 127, False, "vcc_dip.recovered.core_rst_n"),
    ("core_rst_n", 191, 192, False, "vcc_off.released.core_rst_n"),
    ("core_rst_n", 286, 287, False, "vdd_low_restart.recovered.core_rst_n"),
    ("core_rst_n", 346, 347, False, "fast_off.released.core_rst_n"),
    ("core_rst_n", 536, 537, False, "restart_1v0_10us.released.core_rst_n"),
    ("core_rst_n", 3886, 3887, False, "restart_1v5_1ms.released.core_rst_n"),
    ("flag_vdd", 73, 74, True, "vdd_dip.cleared.flag_vdd"),
    ("flag_vcc", 115, 116, False, "vcc_dip.flags.flag_vcc"),
    ("flag_vcc", 126, 127, True, "vcc_dip.cleared.flag_vcc"),
    ("flag_vdd", 275, 276, False, "vdd_low.flags.flag_vdd"),
    ("flag_ref", 275, 276, True, "vdd_low.flags.flag_ref"),
    ("flag_vdd", 289.2, 289.6, True, "vdd_low.cleared.flag_vdd"),
    ("flag_vcc", 351, 352, True, "fast_off.cleared.flag_vcc"),
])
def test_sequence_catches_each_wrong_state(name, start, stop, high, check):
    table = ideal_sequence()
    values = {"v05": 0.61, "v12": 1.275}
    spoil(table, name, start, stop, high, values.get(name))
    figures, failures, _ = measure.sequence_report(table)
    assert figures["errors"] >= 1
    assert any(line.startswith(f"FAIL {check}:") for line in failures), failures


def test_sequence_late_release_after_partial_discharge():
    table = ideal_sequence()
    cross = 1773 + 1000 * (2.7 - 1.0) / (3.3 - 1.0)
    # hold RST_N low until 11 us after the crossing on the 1 ms ramp from 1.0 V
    spoil(table, "rst_n", 2500, cross + 11, False)
    figures, failures, _ = measure.sequence_report(table)
    assert [line.split(":")[0] for line in failures] == ["FAIL restart_1v0_1ms.release"]
    # 9 us after the crossing is in time
    table = ideal_sequence()
    spoil(table, "rst_n", 2500, cross + 9, False)
    assert measure.sequence_report(table)[0] == {"errors": 0}


def test_sequence_leaves_vcc_logic_unjudged_with_vcc_off():
    table = ideal_sequence()
    # RST_N keeps 0.5 V after the fast switch-off; only RSTN_1V8 speaks for it there
    spoil(table, "rst_n", 291, 310, True, 0.5)
    spoil(table, "rst_n", 210, 226, True, 0.5)
    assert measure.sequence_report(table)[0] == {"errors": 0}
    spoil(table, "rst_n", 291, 310, True, 1.1)
    spoil(table, "vcc", 300, 302, True, 1.5)
    _, failures, _ = measure.sequence_report(table)
    # ENBL is low there too, so RST_N breaks both rules
    assert [line.split(":")[0] for line in failures] == ["FAIL vcc_low.rst_n", "FAIL enbl_low.rst_n"]


def test_sequence_flags_with_vcc_under_2v4():
    table = ideal_sequence()
    # VCC_OK stays up through the VCC dip to 2.2 V
    spoil(table, "vcc_ok", 80, 100, True)
    _, failures, _ = measure.sequence_report(table)
    assert any(line.startswith("FAIL vcc_low.vcc_ok:") for line in failures)
    assert any(line.startswith("FAIL vcc_dip.low.vcc_ok:") for line in failures)
    # VDD_OK too
    table = ideal_sequence()
    spoil(table, "vdd_ok", 80, 100, True)
    _, failures, _ = measure.sequence_report(table)
    assert [line.split(":")[0] for line in failures] == ["FAIL vcc_low.vdd_ok"]


def test_sequence_flags_low_while_enbl_low():
    table = ideal_sequence()
    # ENBL drops for 10 us with VCC and VDD in range: reset and VDD_OK must follow it
    spoil(table, "enbl", 108, 118, False)
    _, failures, _ = measure.sequence_report(table)
    assert [line.split(":")[0] for line in failures] == ["FAIL enbl_low.vdd_ok", "FAIL enbl_low.rst_n"]
    spoil(table, "vdd_ok", 108, 118, False)
    spoil(table, "rst_n", 108, 118, False)
    spoil(table, "rstn_1v8", 108, 118, False)
    # with RSTN_1V8 the core's reset follows
    spoil(table, "core_rst_n", 108, 121, False)
    assert measure.sequence_report(table)[0] == {"errors": 0}


def test_sequence_refuses_another_schedule():
    table = ideal_sequence()
    table["vcc_src"] = np.roll(table["vcc_src"], 500)
    with pytest.raises(measure.InputError, match="schedule"):
        measure.sequence(table)


def test_sequence_lines_are_not_figures():
    table = ideal_sequence()
    spoil(table, "rstn_1v8", 140, 141, True)
    _, failures, _ = measure.sequence_report(table)
    assert failures and not any(FIGURE.match(line) for line in failures)


# restart

RESTART_RAMP_STARTS = {name: start for name, start, _, _ in measure.RESTART_RESTARTS}
RESTART_HELD_V = {"restart_0v5_10us": 0.5, "restart_1v0_10us": 1.0, "restart_1v5_10us": 1.5}


def ideal_restart(vdd=3.3):
    return ideal_sequence(vdd, deck="restart", stop_us=measure.RESTART_RESTARTS[-1][3])


def restart_crossing(name):
    """Time in us at which a restart's 10 us ramp from its level to 3.3 V crosses 2.7 V."""
    level = RESTART_HELD_V[name]
    return RESTART_RAMP_STARTS[name] + 10 * (2.7 - level) / (3.3 - level)


def test_restart_schedule_follows_the_deck():
    table = ideal_restart()
    measure.Restart(table).check_schedule()
    stop = measure.deck_stop_time(ROOT / "bench" / "restart.sp")
    assert stop == pytest.approx(measure.RESTART_RESTARTS[-1][3] * US)


@pytest.mark.parametrize("vdd", [3.3, 2.7, 3.6])
def test_restart_ideal_monitor_has_no_error(vdd):
    figures, failures, checked = measure.sequence_report(ideal_restart(vdd), measure.Restart)
    assert failures == []
    assert figures["errors"] == 0
    assert set(figures) == {"errors", "release_worst_us"}
    assert checked > 20


@pytest.mark.parametrize("late_us, name", [
    (11, "restart_0v5_10us"), (10.5, "restart_1v0_10us"), (12, "restart_1v5_10us")])
def test_restart_late_release_is_one_error(late_us, name):
    table = ideal_restart()
    spoil(table, "rst_n", RESTART_RAMP_STARTS[name], restart_crossing(name) + late_us, False)
    figures, failures, _ = measure.sequence_report(table, measure.Restart)
    assert [line.split(":")[0] for line in failures] == [f"FAIL {name}.release"]
    assert figures["errors"] == 1
    assert figures["release_worst_us"] == pytest.approx(late_us, abs=0.15)


def test_restart_worst_release_picks_the_latest_either_order():
    for first, second in ((3.0, 7.0), (7.0, 3.0)):
        table = ideal_restart()
        for name, late in (("restart_0v5_10us", first), ("restart_1v0_10us", second)):
            spoil(table, "rst_n", RESTART_RAMP_STARTS[name], restart_crossing(name) + late, False)
        figures, _, _ = measure.sequence_report(table, measure.Restart)
        assert figures["release_worst_us"] == pytest.approx(7.0, abs=0.15)


def test_restart_without_a_release_has_no_worst():
    table = ideal_restart()
    spoil(table, "rst_n", 86, 125, False)
    figures, _, _ = measure.sequence_report(table, measure.Restart)
    assert "release_worst_us" not in figures
    assert "restart_0v5_10us" in figures.missing["release_worst_us"]


def test_restart_flag_high_with_vcc_low_and_enbl_chatter():
    table = ideal_restart()
    spoil(table, "vcc_ok", 225, 235, True)
    spoil(table, "enbl", 276, 278, False)
    _, failures, _ = measure.sequence_report(table, measure.Restart)
    assert [line.split(":")[0] for line in failures] == ["FAIL vcc_low.vcc_ok", "FAIL enbl_low.vdd_ok",
                                                         "FAIL enbl_low.rst_n"]


def test_restart_refuses_the_sequence_schedule():
    with pytest.raises(measure.InputError, match="schedule"):
        measure.restart(ideal_sequence())


def test_cli_restart_prints_failures_then_count(tmp_path):
    table = ideal_restart()
    spoil(table, "rst_n", 225, 227, True)
    write_table(tmp_path, "restart", table)
    result = run_cli("restart", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["errors"] == 2.0
    assert printed["release_worst_us"] >= 0
    assert "FAIL vcc_low.rst_n" in result.stdout


# reading and command line

@pytest.mark.parametrize("case, bench", [
    ("ramp10_garbled.txt", "ramp10"), ("ramp10_short_row.txt", "ramp10"), ("ramp10_empty.txt", "ramp10"),
    ("ramp10_header_only.txt", "ramp10"), ("ramp10_no_rst_n.txt", "ramp10"), ("iq_nan.txt", "iq"),
])
def test_bad_input_fails_and_prints_no_figure(tmp_path, case, bench):
    shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    result = run_cli(bench, "--dir", str(tmp_path))
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_figure_not_found_is_left_out(tmp_path):
    table = ramp_table()
    table["rst_n"] = np.zeros_like(table["time"])
    write_table(tmp_path, "ramp10", table)
    result = run_cli("ramp10", "--dir", str(tmp_path))
    assert result.returncode == 0
    assert list(figures(result.stdout)) == ["v12", "settle_us", "enbl_err_pct", "v12_peak", "overshoot_pct",
                                            "enbl_rises", "rstn_rises"]
    assert "no release_us" in result.stderr


def test_non_physical_solution_gives_no_figure(tmp_path):
    table = ramp_table()
    table["v12"][-100:] = 2.4e5
    write_table(tmp_path, "ramp10", table)
    result = run_cli("ramp10", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "non-physical" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    # a large current is not a voltage
    table = {"time": grid(80, 0.5), "vcc": np.full(161, 3.3), "i(vicc)": np.full(161, 20.0), "rst_n": np.full(161, 3.3)}
    assert measure.iq(table)["icc_ua"] == pytest.approx(20e6)


# start state (VDD up, VCC at 0 V, VBP at VCC)

def test_start_state_known_answer(tmp_path):
    path = tmp_path / "start_state.txt"
    path.write_text(start_state_block())
    assert measure.check_start_state(str(path)) == 1
    # a tempco file: one block a temperature, each with its header
    path.write_text(start_state_block() + start_state_block(ramp_us=2.0, vbp=0.004))
    assert measure.check_start_state(str(path)) == 2
    # and with the header written once, the time going back starts the next block
    second = start_state_block().split("\n", 1)[1]
    path.write_text(start_state_block() + second + second)
    assert measure.check_start_state(str(path)) == 3


@pytest.mark.parametrize("case, message", [
    (dict(vbp=0.75), "VBP is 0.75 V at the ramp's start, not at VCC"),
    (dict(vbp=-0.05), "not at VCC"),
    (dict(vbp=0.008, vbp_before=0.0), "not settled"),
    (dict(vbp=0.0, vbp_before=0.008), "not settled"),
    (dict(vdd=1.75), "VDD is 1.75 V"),
    (dict(vdd=0.0), "not up"),
    (dict(vcc=0.3, vbp=0.3), "VCC is 0.3 V"),
    (dict(ramp_us=0.2), "before a wait"),
    (dict(ramp_us=5.0), "never leaves 0 V"),
])
def test_start_state_wrong_fails(tmp_path, case, message):
    path = tmp_path / "start_state.txt"
    path.write_text(start_state_block(**case))
    with pytest.raises(measure.InputError, match=re.escape(message)):
        measure.check_start_state(str(path))
    # a bad start fails in either place of a tempco file
    path.write_text(start_state_block() + start_state_block(**case))
    with pytest.raises(measure.InputError, match="run 2"):
        measure.check_start_state(str(path))
    path.write_text(start_state_block(**case) + start_state_block())
    with pytest.raises(measure.InputError, match="run 1"):
        measure.check_start_state(str(path))


def test_start_state_settled_and_on_vcc_passes_small_moves(tmp_path):
    path = tmp_path / "start_state.txt"
    path.write_text(start_state_block(vbp=0.004, vbp_before=0.0))
    assert measure.check_start_state(str(path)) == 1


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (START_HEADER + "\n", "fewer than two rows"),
    (start_state_block(header="time v(vcc_src) v(vcc) v(vdd) v(xdut.vbp)"), "expected"),
    (start_state_block().split("\n", 1)[1], "values before a header"),
    (start_state_block().replace("1.800000000e+00", "nan", 1), "not finite"),
    (start_state_block() + "1.0 2.0\n", "2 fields"),
])
def test_start_state_garbled_fails(tmp_path, text, message):
    path = tmp_path / "start_state.txt"
    path.write_text(text)
    with pytest.raises(measure.InputError, match=message):
        measure.check_start_state(str(path))


def test_cli_without_start_state_gives_no_figure(tmp_path):
    write_table(tmp_path, "ramp10", ramp_table())
    (tmp_path / "start_state.txt").unlink()
    result = run_cli("ramp10", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "missing start state" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())
    (tmp_path / "start_state.txt").write_text(start_state_block(vbp=0.75))
    result = run_cli("ramp10", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert "not at VCC" in result.stderr


def test_missing_input_fails(tmp_path):
    result = run_cli("ramp10", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_cli_prints_figures_from_signoff_dir(tmp_path):
    write_table(tmp_path, "ramp10", ramp_table())
    environment_run = subprocess.run([sys.executable, str(ROOT / "bench" / "measure.py"), "ramp10"],
                                     capture_output=True, text=True, cwd=ROOT,
                                     env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert environment_run.returncode == 0, environment_run.stderr
    printed = figures(environment_run.stdout)
    assert list(printed) == ["v12", "settle_us", "release_us", "enbl_err_pct", "v12_peak", "overshoot_pct",
                             "enbl_rises", "rstn_rises", "rstn_runt_pct"]
    assert printed["release_us"] == pytest.approx(14 - (1 + 10 * 2.7 / 3.3), abs=0.01)


def test_cli_sequence_prints_failures_then_count(tmp_path):
    table = ideal_sequence()
    spoil(table, "rstn_1v8", 140, 141, True)
    write_table(tmp_path, "sequence", table)
    result = run_cli("sequence", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == "errors = 1"
    assert lines[0].startswith("FAIL vcc_off.low.rstn_1v8:")


def test_cli_without_folder_fails():
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "measure.py"), "ramp10"],
                            capture_output=True, text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert result.stdout == ""


# enblq (DR15)

def ideal_enblq(td_us=2.5, tau_us=1.0, step_mv=6.0, enbl_at=20.0):
    """ENBL rising at enbl_at, ENBL_Q td later, and V06 answering the 45 us step with one constant."""
    t = grid(60, 0.01)
    vcc = pwl(t, [(0, 0), (1, 0), (11, 3.3), (60, 3.3)])
    after = np.clip(t - 45 * US, 0, None)
    v06 = 0.6 + step_mv * 1e-3 * (1 - np.exp(-after / (tau_us * US)))
    return {"time": t, "vcc_src": vcc, "vcc": vcc, "v06": v06, "enbl": logic(t, vcc, enbl_at),
            "xdut.xrelease.enbl_q": logic(t, vcc, enbl_at + td_us)}


@pytest.mark.parametrize("td, tau", [(2.5, 1.0), (3.0, 0.5), (1.2, 0.9)])
def test_enblq_known_delay_and_constant(td, tau):
    result = measure.enblq(ideal_enblq(td, tau))
    assert result["td_us"] == pytest.approx(td, abs=0.02)
    assert result["v06_tau_us"] == pytest.approx(tau, rel=0.03)
    assert result["td_over_tau"] == pytest.approx(td / tau, rel=0.04)


def test_enblq_falling_step_reads_the_same_constant():
    result = measure.enblq(ideal_enblq(2.0, 0.8, step_mv=-6.0))
    assert result["v06_tau_us"] == pytest.approx(0.8, rel=0.03)


def test_enblq_delay_is_enbl_q_after_enbl_not_before():
    table = ideal_enblq(2.0, 1.0)
    # ENBL_Q rising before ENBL gives a negative delay, which the row's minimum then refuses
    table["enbl"], table["xdut.xrelease.enbl_q"] = table["xdut.xrelease.enbl_q"], table["enbl"]
    assert measure.enblq(table)["td_us"] == pytest.approx(-2.0, abs=0.02)


def test_enblq_without_a_step_or_release_gives_no_figure():
    result = measure.enblq(ideal_enblq(step_mv=0.2))
    assert "only" in result.missing["v06_tau_us"] and "td_over_tau" in result.missing
    table = ideal_enblq()
    table["xdut.xrelease.enbl_q"] = np.zeros(len(table["time"]))
    result = measure.enblq(table)
    assert "never rose" in result.missing["td_us"]


def test_enblq_needs_every_column():
    table = ideal_enblq()
    del table["v06"]
    with pytest.raises(measure.InputError):
        measure.enblq(table)


def test_cli_enblq(tmp_path):
    write_table(tmp_path, "enblq", ideal_enblq(2.5, 1.0))
    result = run_cli("enblq", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["td_us"] == pytest.approx(2.5, abs=0.02)
    assert values["td_over_tau"] == pytest.approx(2.5, rel=0.04)


# Waveforms that an earlier measurement passed although the circuit behind them fails; the tables
# are tests/cases/hole_*.txt, written by tests/cases/gen_measure_holes.py.

def run_case(tmp_path, case, bench, deck=None):
    shutil.copy(CASES / case, tmp_path / f"{bench}.txt")
    (tmp_path / "start_state.txt").write_text(start_state_block())
    return run_cli(bench, "--dir", str(tmp_path), "--deck", str(deck or ROOT / "bench" / f"{bench}.sp"))


def test_hole_run_cut_short_gives_no_figure(tmp_path):
    result = run_case(tmp_path, "hole_ramp10_cut.txt", "ramp10")
    assert result.returncode != 0
    assert "run ends at 13 us, its deck stops at 51 us" in result.stderr
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


def test_hole_run_to_its_stop_time_is_read(tmp_path):
    # the same case judged against a deck that stops at 13 us gives its figures
    write_deck(tmp_path, 13 * US)
    result = run_case(tmp_path, "hole_ramp10_cut.txt", "ramp10", deck=tmp_path / "run.sp")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["v12"] == pytest.approx(1.2)


@pytest.mark.parametrize("deck", [None, "* a deck with no transient\n.end\n",
                                  "* two transients\ntran 10n 51u\ntran 10n 20u\n", "* garbled\ntran 10n 51x\n"])
def test_deck_missing_or_without_one_stop_time_fails(tmp_path, deck):
    write_table(tmp_path, "ramp10", ramp_table(), deck=False)
    if deck is not None:
        (tmp_path / "run.sp").write_text(deck)
    result = run_cli("ramp10", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert not any(FIGURE.match(line) for line in result.stdout.splitlines())


@pytest.mark.parametrize("word, value", [("51u", 51e-6), ("1041u", 1041e-6), ("0.5u", 0.5e-6), ("2e-6", 2e-6),
                                         ("1.5meg", 1.5e6), ("10n", 1e-8), ("3890us", 3890e-6)])
def test_spice_number(word, value):
    assert measure.spice_number(word) == pytest.approx(value)


def test_hole_ramp1ms_core_never_starts_has_no_settling_or_line(tmp_path):
    result = run_case(tmp_path, "hole_ramp1ms_no_start.txt", "ramp1ms")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["v12"] == pytest.approx(0.35)
    assert "settle_us" not in printed and "line_pct" not in printed
    assert "no settle_us: ENBL is low at the end of the run" in result.stderr


def test_ramp_final_out_of_tolerance_has_no_settling():
    table = ramp_table()
    table["v12"] = table["v12"] * 0.9
    result = measure.ramp1ms(table)
    assert "settle_us" not in result and "line_pct" not in result
    assert "outside 6%" in result.missing["settle_us"]
    # within the tolerance both are read
    table["v12"] = table["v12"] / 0.9 * 0.95
    assert "settle_us" in measure.ramp1ms(table)


def test_hole_runt_plateau_never_under_2pct(tmp_path):
    result = run_case(tmp_path, "hole_ramp10_runt_plateau.txt", "ramp10")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["rstn_runt_pct"] == pytest.approx(40.0, abs=0.01)


def test_runt_plateau_rising_then_held_then_released():
    # RST_N follows 40% of VCC up, holds it, and is released at 18 us: the held level counts
    table = ramp_table(release_us=18.0)
    t, vcc = table["time"], table["vcc"]
    table["rst_n"] = np.where(t >= 18 * US, vcc, 0.4 * np.minimum(vcc, 3.3 * np.clip((t - 12 * US) / US, 0, 1)))
    assert measure.ramp10(table)["rstn_runt_pct"] == pytest.approx(40.0, abs=0.5)


def test_hole_enbl_second_rise_far_from_final(tmp_path):
    result = run_case(tmp_path, "hole_ramp1ms_enbl_second_rise.txt", "ramp1ms")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["enbl_err_pct"] == pytest.approx(15.0, abs=0.01)
    assert printed["enbl_rises"] == 2


def test_enbl_error_worst_rise_in_either_order():
    table = ramp_table(enbl_us=9.0)
    t, vcc = table["time"], table["vcc"]
    final = table["v12"][-1]
    late = abs(1.2 * (1 - math.exp(-0.5)) - final) / final * 100
    # the far rise first, then a near one; and a near rise first, then the far one
    table["enbl"] = np.where(((t >= 9 * US) & (t < 10 * US)) | (t >= 30 * US), vcc, 0.0)
    assert measure.ramp10(table)["enbl_err_pct"] == pytest.approx(late, rel=0.01)
    table["v12"] = np.where(t < 25 * US, final, table["v12"])
    table["v12"] = np.where((t >= 25 * US), pwl(t, [(0, final), (25, final), (29, 0.9 * final), (31, 0.9 * final),
                                                      (35, final), (51, final)]), table["v12"])
    assert measure.ramp10(table)["enbl_err_pct"] == pytest.approx(10.0, rel=0.01)


def test_hole_vddok_step_chatter_and_glitch_before_the_step(tmp_path):
    result = run_case(tmp_path, "hole_vddok_step_chatter.txt", "vddok_step")
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["threshold_v"] == pytest.approx(1.5, abs=1e-3)
    assert printed["delay_us"] == pytest.approx(0.7, abs=0.01)


def test_vddok_step_needs_vdd_ok_high_at_the_step():
    table = step_table(0.7)
    t, vcc = table["time"], table["vcc"]
    table["vdd_ok"] = np.where((t >= 150 * US) & (t < 165 * US), 0.0, table["vdd_ok"])
    result = measure.vddok_step(table)
    assert "delay_us" not in result
    assert "not high when the step starts" in result.missing["delay_us"]


def test_runt_kink_on_the_release_edge_is_no_runt():
    # a release edge that stalls with a 0.2% dip at 35% of VCC, as seen at ss_cold: no runt
    table = ramp_table(release_us=18.0)
    t, vcc = table["time"], table["vcc"]
    table["rst_n"] = vcc * pwl(t, [(0, 0), (17.95, 0), (17.96, 0.354), (17.97, 0.352), (18.0, 1.0), (51, 1.0)])
    assert measure.ramp10(table)["rstn_runt_pct"] == pytest.approx(0.0, abs=1e-6)
    # a fall back by 10% of VCC on the way up is a runt
    table["rst_n"] = vcc * pwl(t, [(0, 0), (17.95, 0), (17.96, 0.35), (17.97, 0.25), (18.0, 1.0), (51, 1.0)])
    assert measure.ramp10(table)["rstn_runt_pct"] == pytest.approx(35.0, abs=0.1)
