"""Error-and-noise model arithmetic"""

import math
import pathlib
import re
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import core, noise, spread  # noqa: E402
from model.table import read_table, row_at  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ideal_curve(celsius, saturation):
    """An ideal junction's V_BE over 0.1 to 20 uA."""
    currents = np.geomspace(0.1e-6, 20e-6, 200)
    return core.PnpCurve(currents, core.thermal_voltage(celsius) * np.log(currents / saturation))


# known answers

def test_delta_vbe_is_vt_ln_ratio():
    print("checking dV_BE = VT ln 6 at 27 C")
    assert core.delta_vbe(27, 6) == pytest.approx(46.34e-3, abs=0.01e-3)
    assert core.delta_vbe(-40, 6) == pytest.approx(36.00e-3, abs=0.01e-3)


def test_core_gives_the_ratio_equation():
    print("solving an ideal core: OUT12 = V_BE1 + (R2/R3) dV_BE with dV_BE = VT ln 6")
    celsius = 27
    one = ideal_curve(celsius, 2e-17)
    two = ideal_curve(celsius, 4e-17)
    point = core.solve_core(one, two, 100e3, 300e3, 27e3)
    # R2/R1 = 3 sets I1 = 3 I2 and BT2 has twice BT1's area
    assert point["i1"] / point["i2"] == pytest.approx(3.0, rel=1e-4)
    dvbe = core.delta_vbe(celsius, 6)
    assert point["vbe1"] - point["vbe2"] == pytest.approx(dvbe, rel=1e-3)
    assert point["i2"] == pytest.approx(dvbe / 27e3, rel=1e-3)
    assert point["out12"] == pytest.approx(point["vbe1"] + 300 / 27 * dvbe, abs=1e-5)


def test_offset_gain_of_the_core():
    print("1 mV of amplifier offset against the small-signal gain of an ideal core")
    one = ideal_curve(27, 2e-17)
    two = ideal_curve(27, 4e-17)
    plain = core.solve_core(one, two, 100e3, 300e3, 27e3)
    moved = core.solve_core(one, two, 100e3, 300e3, 27e3, vos=1e-4)["out12"]
    # LV2 drives R2 and R3 + r_e2; V_BE1 follows OUT12 through R1 and r_e1 (r_e = VT / I)
    vt = core.thermal_voltage(27)
    re1, re2 = vt / plain["i1"], vt / plain["i2"]
    forward = 1 + 300e3 / (27e3 + re2)
    gain = -forward / (1 - forward * re1 / (100e3 + re1))
    assert (moved - plain["out12"]) / 1e-4 == pytest.approx(gain, rel=0.01)
    assert gain < -(1 + 300 / 27)


def test_string_ratio():
    print("12 units under a 2-unit top give 12/14")
    assert core.string_ratio(2.0, 12.0) == pytest.approx(12 / 14)
    with pytest.raises(ValueError):
        core.string_ratio(1.0, 0.0)


def test_strip_resistance_from_the_kit_equation():
    print("a 5.73 x 70.835 strip is 25 kOhm, a 2.85 x 139.63 strip 100 kOhm")
    assert spread.strip_resistance(5.73, 70.835) == pytest.approx(25.0e3, rel=0.005)
    assert spread.strip_resistance(2.85, 139.63) == pytest.approx(100.0e3, rel=0.005)


def test_series_and_parallel_network():
    print("two parallel strips in series with one: R/2 + R, sigma by the root sum of squares")
    strips = [("a", "m", 5.73, 70.835), ("a", "m", 5.73, 70.835), ("m", "b", 5.73, 70.835)]
    values = [spread.strip_resistance(w, l) for _, _, w, l in strips]
    unit = values[0]
    assert spread.resistance(strips, values, "a", "b") == pytest.approx(1.5 * unit, rel=1e-9)
    value, sigma = spread.propagate(strips, lambda v: spread.resistance(strips, v, "a", "b"))
    one = spread.strip_sigma(5.73, 70.835)
    assert sigma == pytest.approx(math.sqrt(2 * (one / 4) ** 2 + one ** 2), rel=1e-3)


def test_divider_sigma_of_a_half_tap():
    print("a tap between two equal strips: ratio 1/2, sigma s/(2 sqrt 2) of the strip's relative sigma")
    strips = [("top", "tap", 2.85, 503), ("tap", "vss", 2.85, 503)]
    relative = spread.strip_sigma(2.85, 503) / spread.strip_resistance(2.85, 503)
    ratio, sigma = spread.propagate(strips, lambda v: spread.node_voltages(strips, v, {"top": 1.0, "vss": 0.0})["tap"])
    assert ratio == pytest.approx(0.5)
    assert sigma == pytest.approx(0.25 * math.sqrt(2) * relative, rel=1e-3)


def test_pair_offset_from_area():
    print("a 1600 um2 PMOS side: 12 mV um / 40 um = 0.3 mV, a pair 0.42 mV")
    total, pair, mirror = spread.ota_offset_sigma([(50, 8)] * 4, [(10, 16)] * 2, 1.0, 0.0, 0.0, 0.0)
    assert pair == pytest.approx(0.3e-3 * math.sqrt(2), rel=1e-6)
    assert mirror == 0
    assert total == pytest.approx(pair)


def test_self_cascode_weights():
    print("a 4/20 device under a 4/1 device holds 20/21 of the stack's threshold")
    lower, upper = spread.self_cascode_weights((4, 20), (4, 1))
    assert lower == pytest.approx(20 / 21)
    assert upper == pytest.approx(1 / 21)


def test_jitter_and_decision_time():
    print("1 mV over 1 V/us is 1 ns; a 30 fF node, 0.3 V, 10 uS and 0.1 V/us decide in 134 ns")
    assert noise.jitter(1e-3, 1e6) == pytest.approx(1e-9)
    assert noise.decision_time(30e-15, 0.3, 10e-6, 1e5) == pytest.approx(134.16e-9, rel=1e-3)
    with pytest.raises(ValueError):
        noise.jitter(1e-3, -1e6)


def test_integrated_white_noise_through_a_pole():
    print("white noise through one pole: density^2 times pi/2 times the corner")
    frequency = np.geomspace(1, 1e9, 2000)
    density = np.full_like(frequency, 100e-9)
    rms = noise.integrate_rms(frequency, density, 1e5)
    assert rms == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * 1e5), rel=0.01)
    assert noise.pole_for_bandwidth(1e5) * math.pi / 2 == pytest.approx(1e5)


def test_thermal_density():
    print("4kTR of 25 kOhm at 27 C: 20.4 nV/sqrt(Hz)")
    assert noise.thermal_density(25e3, 27) == pytest.approx(20.36e-9, rel=1e-3)


# a worst or a span, in both orders

def test_largest_difference_both_orders():
    print("the largest |model - core| wherever it sits")
    high_first = core.largest_difference([1.0, 1.2, 1.3], [0.997, 1.2, 1.3])
    high_last = core.largest_difference([1.3, 1.2, 1.0], [1.3, 1.2, 0.997])
    assert high_first[0] == pytest.approx(3e-3) and high_first[1] == 0
    assert high_last[0] == pytest.approx(3e-3) and high_last[1] == 2
    below = core.largest_difference([1.0, 1.0], [1.002, 0.999])
    assert below == (pytest.approx(2e-3), 0)


def test_box_both_orders():
    print("box of a rising and of a falling sequence")
    assert core.box_pct([1.19, 1.20, 1.21], 1.20) == pytest.approx(100 * 0.02 / 1.20)
    assert core.box_pct([1.21, 1.20, 1.19], 1.20) == pytest.approx(100 * 0.02 / 1.20)


def bench_module():
    from importlib import util
    spec = util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
    module = util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_falling_crossing_takes_the_first_fall():
    module = bench_module()
    sweep = [0.61, 0.605, 0.60, 0.595, 0.59]
    print("a comparator output falling between 0.605 and 0.600 V, in both orders of its levels")
    assert module.falling_crossing(sweep, [3.3, 3.3, 0.0, 0.0, 0.0], [1.65] * 5) == pytest.approx(0.6025)
    assert module.falling_crossing(sweep, [3.3, 2.0, 0.0, 3.3, 0.0], [1.65] * 5) == pytest.approx(0.605 - 0.005 * 0.35 / 2.0)
    with pytest.raises(module.BenchError):
        module.falling_crossing(sweep, [0.0] * 5, [1.65] * 5)
    print("an output that starts low is refused, even if it rises and falls later")
    with pytest.raises(module.BenchError):
        module.falling_crossing(sweep, [0.0, 3.3, 0.0, 0.0, 0.0], [1.65] * 5)


# res_xhigh_po's body temperature coefficient in the model's decks

class DeckWritten(Exception):
    pass


def model_env(tmp_path, res="high", corner_factor="1"):
    """A corner's header as signoff writes it, and the project's cells, in a bench folder."""
    kit = tmp_path / f"parameters_res_{res}.spice"
    step = {"high": "300.0", "nom": "0.0", "low": "-300.0"}[res]
    kit.write_text(f".param sw_sky130_fd_pr__res_xhigh_po_rs = {{2000.0+corner_factor*{step}}} "
                   "+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n")
    header = tmp_path / "header.spice"
    header.write_text(f"* ss_cold\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n"
                      f".param corner_factor={corner_factor}\n.include {kit}\n.temp -40\n.param vdd=2.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text("".join((ROOT / "netlist" / f"{name}.spice").read_text() for name in
                             ("bg_pnp", "bg_res", "bg_ota", "bg_start", "tap_string", "div_vcc", "div_vdd",
                              "bor_cmp", "enbl_cmp")))
    return {"header": str(header), "netlist": str(cells), "dir": tmp_path, "vdd": 2.7, "temp": -40.0,
            "vcore": 1.8, "res": res, "corner": "ss_cold"}


def written_decks(module, env, monkeypatch):
    """The text of every deck the bench writes, by name, stopped before ngspice runs."""
    decks = {}

    def record(env, name, text, outputs):
        decks[name] = text
        raise DeckWritten(name)

    monkeypatch.setattr(module, "run", record)
    seed = {n: 0.5 for n in module.SEED_NODES}
    sens = {"unit": 1e-6, "tail": 4e-6, "vsg": 1.0, "v06": 0.6, "seed": seed, "v12": 1.2}
    bias = [{"out12": 1.23, "lv1": 0.7, "lv2": 0.7, "e2": 0.65}] * len(module.TEMPERATURES)
    for call in (lambda: module.pnp_curves(env), lambda: module.resistor_values(env, bias),
                 lambda: module.whole_core(env), lambda: module.sensitivities(env),
                 lambda: module.gm_over_id(env, sens), lambda: module.comparator_trips(env, sens, 0.25, 0.4),
                 lambda: module.strip_noise_check(env, 1.0), lambda: module.input_noise(env, sens, 1.0)):
        with pytest.raises(DeckWritten):
            call()
    return decks


ANALYSIS = re.compile(r"^(op|dc|tran|ac|noise)\b")


def test_every_deck_with_a_poly_strip_puts_the_body_tc_back(tmp_path, monkeypatch):
    module = bench_module()
    decks = written_decks(module, model_env(tmp_path), monkeypatch)
    print("res_tc.py before the first analysis in every deck that holds res_xhigh_po, pointed at that deck")
    assert set(decks) == {"pnp", "resistors", "core", "sens", "gm", "trips", "strip_noise", "noise"}
    # the PNP deck holds bg_pnp alone and the trip deck bor_cmp alone, neither with a poly strip
    for cell in ("bg_pnp", "bor_cmp"):
        assert "res_xhigh_po" not in (ROOT / "netlist" / f"{cell}.spice").read_text()
    carrying = {"resistors", "core", "sens", "gm", "strip_noise", "noise"}
    for name, text in decks.items():
        control = text.split(".control\n", 1)[1].splitlines()
        if name not in carrying:
            assert "res_tc" not in text
            continue
        first = next(k for k, line in enumerate(control) if ANALYSIS.match(line))
        steps = [control.index(line) for line in module.res_tc_lines(name)]
        assert steps == sorted(steps) and steps[-1] < first, name
        assert f"--deck {name}.sp" in text
        assert f"python3 {ROOT / 'bench' / 'res_tc.py'} " in text


def test_res_tc_reads_the_corner_from_a_deck_the_bench_wrote(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "bench"))
    import res_tc
    module = bench_module()
    for res, corner_factor, rs in (("high", "1", 2300.0), ("low", "1", 1700.0), ("nom", "1", 2000.0)):
        folder = tmp_path / res
        folder.mkdir()
        decks = written_decks(module, model_env(folder, res, corner_factor), monkeypatch)
        print(f"res {res}: the deck's own lines give rs = {rs:g} Ohm/sq")
        for name in ("resistors", "noise"):
            deck = folder / f"{name}.sp"
            deck.write_text(decks[name])
            assert res_tc.read_rs(str(deck)) == pytest.approx(rs)


def fake_ngspice(module, monkeypatch, log):
    class Done:
        returncode = 0
        stdout = log
        stderr = ""
    monkeypatch.setattr(module.subprocess, "run", lambda *args, **kwargs: Done())


def test_run_refuses_a_deck_whose_body_tc_was_not_put_back(tmp_path, monkeypatch):
    module = bench_module()
    env = {"dir": tmp_path}
    text = "* deck\n.control\n" + "\n".join(module.res_tc_lines("resistors")) + "\nop\n.endc\n"
    # ngspice's echo drops the script's commas
    done = "res_tc: 108 res_xhigh_po bodies tc1 = -2.4700e-03 tc2 = 2.70e-06 tnom 25 C\n"
    fake_ngspice(module, monkeypatch, "Doing analysis at TEMP = 27\n" + done)
    module.run(env, "resistors", text, [])
    print("no echo of res_tc.ngs, no body altered, or a script pointed at another deck: the run fails")
    for log in ("Doing analysis at TEMP = 27\n", "res_tc: 0 res_xhigh_po bodies tc1 = -2.4700e-03\n",
                "res_tc: the deck includes 0 kit resistor parameter files, not one\n"):
        fake_ngspice(module, monkeypatch, log)
        with pytest.raises(module.BenchError):
            module.run(env, "resistors", text, [])
    fake_ngspice(module, monkeypatch, done)
    with pytest.raises(module.BenchError):
        module.run(env, "core", text, [])
    print("a deck without the script needs no echo")
    fake_ngspice(module, monkeypatch, "Doing analysis at TEMP = 27\n")
    module.run(env, "pnp", "* deck\n.control\nop\n.endc\n", [])


# garbled or missing input

@pytest.mark.parametrize("case", ["model_empty.txt", "model_header_only.txt", "model_garbled.txt",
                                  "model_short_row.txt", "model_nan.txt"])
def test_bad_tables_fail(case):
    print(f"reading {case} must fail")
    with pytest.raises(ValueError):
        read_table(CASES / case, ["v(v12)"])


def test_missing_table_fails():
    with pytest.raises(OSError):
        read_table(CASES / "no_such_table.txt", ["v(v12)"])


def test_missing_column_fails():
    with pytest.raises(ValueError):
        read_table(CASES / "model_known.txt", ["v(out12)"])


def test_known_table():
    table = read_table(CASES / "model_known.txt", ["time", "v(v12)"])
    assert row_at(table, 35e-6)["v(v12)"] == pytest.approx(1.2001)
    with pytest.raises(ValueError):
        row_at(table, 1.0)


def test_pnp_curve_refuses_bad_sweeps():
    with pytest.raises(ValueError):
        core.PnpCurve([1e-6, 2e-6, 3e-6], [0.7, 0.69, 0.72])
    with pytest.raises(ValueError):
        core.PnpCurve([1e-6, 2e-6], [0.7, 0.71])
    with pytest.raises(ValueError):
        core.PnpCurve([1e-6, 2e-6, float("nan")], [0.7, 0.71, 0.72])
    curve = ideal_curve(27, 2e-17)
    with pytest.raises(ValueError):
        curve(1e-3)


def test_core_refuses_a_missing_resistor():
    one = ideal_curve(27, 2e-17)
    two = ideal_curve(27, 4e-17)
    with pytest.raises(ValueError):
        core.solve_core(one, two, 100e3, 0.0, 27e3)
    with pytest.raises(ValueError):
        core.solve_core(one, two, float("nan"), 300e3, 27e3)


def test_strips_read_from_a_netlist():
    text = (ROOT / "netlist" / "bg_res.spice").read_text()
    strips = spread.read_strips(text, "bg_res")
    values = [spread.strip_resistance(w, l) for _, _, w, l in strips]
    print("R3 of the netlist: two units and the trim pair, about 26.94 kOhm")
    assert spread.resistance(strips, values, "lv2", "e2") == pytest.approx(26.94e3, rel=0.002)
    with pytest.raises(ValueError):
        spread.read_strips(text, "nokit_cell")
    with pytest.raises(ValueError):
        spread.read_strips(".subckt lone a b\nxr a b 0 sky130_fd_pr__res_xhigh_po w=2.85\n.ends\n", "lone")


# mismatch-run summary

def test_mc_summary_known_spread():
    from model import mc_summary
    print("three tap samples 1.19, 1.21, 1.20: mean 1.20, sigma 10 mV; the nominal run is left out")
    text, failed = mc_summary.summary(CASES / "mc")
    assert failed == 0
    assert "ramp10.v12 ss_cold: 3 samples, mean 1.20000, sigma 10.000 m" in text
    assert "vddok_ramp.fall_v ff_hot: 2 samples, mean 1.48000, sigma 14.142 m" in text
    assert "9.99" not in text


def test_mc_spread_both_orders():
    from model import mc_summary
    rising = mc_summary.spread([1.0, 2.0, 4.0])
    falling = mc_summary.spread([4.0, 2.0, 1.0])
    assert rising == falling
    assert rising["low"] == 1.0 and rising["high"] == 4.0


@pytest.mark.parametrize("case", ["mc_garbled.log", "mc_missing.log", "mc_nan.log"])
def test_mc_bad_logs_fail(case):
    from model import mc_summary
    with pytest.raises(ValueError):
        mc_summary.read_figure(CASES / case, "v12")


def test_mc_empty_folder_fails(tmp_path):
    from model import mc_summary
    with pytest.raises(ValueError):
        mc_summary.summary(tmp_path)
    with pytest.raises(ValueError):
        mc_summary.spread([1.2])
