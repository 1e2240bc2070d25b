"""Tests of bench/res_tc.py, which puts res_xhigh_po's body temperature coefficient back."""

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import res_tc  # noqa: E402

# the lines of `listing expand` that matter, as ngspice writes them (expressions cut short)
LISTING = """	* needle-guard 10 us VCC ramp
  3407 : r.xdut.xcore.xres.x0.x0.rend1 xdut.xcore.xres.lv2 xdut.xcore.xres.x0.x0.t1 xdut.xcore.xres.x0.x0:reshead r= 2.6e+01
  3415 : b.xdut.xcore.xres.x0.x0.brbody xdut.xcore.xres.x0.x0.t1 xdut.xcore.xres.x0.x0.t2 i= v(a,b) / ( ( 2.49e+04 ) ) reciproctc=1
  3416 : b.xdut.xtaps.xr1.brbody xdut.xtaps.xr1.t1 xdut.xtaps.xr1.t2 i= v(c,d) / ( ( 1.0e+05 ) ) reciproctc=1
  3420 : b.xdut.pacer 0 pace v= 1
  3421 : m.xdut.xota.m1 a b c d sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
"""


def write_run(folder, res="high", corner_factor="1", mc="0", extra=""):
    kit = folder / f"parameters_res_{res}.spice"
    step = {"high": "300.0", "nom": "0.0", "low": "-300.0"}[res]
    kit.write_text(f".param sw_sky130_fd_pr__res_xhigh_po_rs = {{2000.0+corner_factor*{step}}} "
                   f"+ process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n")
    (folder / "cells.spice").write_text(".subckt bg_res a b\nx0 a b 0 sky130_fd_pr__res_xhigh_po_5p73 l=70\n.ends\n"
                                        + extra)
    (folder / "run.sp").write_text(f"* run\n.param MC_PR_SWITCH={mc}\n.param corner_factor={corner_factor}\n"
                                   f".include {kit}\n.include cells.spice\n.end\n")
    (folder / "res_tc_devices.txt").write_text(LISTING)


def run(folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "res_tc.py")], cwd=folder,
                          capture_output=True, text=True)


@pytest.mark.parametrize("res, rs, tc1", [("high", 2300, -2.62e-3), ("nom", 2000, -2.47e-3), ("low", 1700, -2.32e-3)])
def test_known_coefficients_for_every_body(tmp_path, res, rs, tc1):
    write_run(tmp_path, res)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "res_tc.ngs").read_text()
    lines = text.splitlines()
    assert lines[0] == "*ng_script"
    assert f"rs = {rs} Ohm/sq" in text
    for body in ("b.xdut.xcore.xres.x0.x0.brbody", "b.xdut.xtaps.xr1.brbody"):
        assert f"alter @{body}[tc1] = {tc1:.6e}" in lines
        assert f"alter @{body}[tc2] = 2.700000e-06" in lines
        # the circuit's TNOM is 27 C and the kit's 25 C: the body runs 2 degrees warmer
        assert f"alter @{body}[dtemp] = 2" in lines
    # neither the head (a plain resistor) nor another behavioural source is touched
    assert "rend1" not in text and "pacer" not in text
    assert sum(line.startswith("alter") for line in lines) == 6


def test_resistance_factor_at_the_corners():
    # R(T)/R(25 C) with the kit's coefficients: 1.172 at -40 C (rs 2300), 0.795 at 125 C (rs 1700)
    def factor(rs, celsius):
        dt = celsius - 25
        return 1 + res_tc.tc1_for(rs) * dt + res_tc.TC2 * dt * dt
    assert factor(2300, -40) == pytest.approx(1.1817, abs=1e-4)
    assert factor(1700, 125) == pytest.approx(0.795, abs=1e-4)
    assert factor(2000, 25) == 1.0


@pytest.mark.parametrize("spoil, message", [
    ("no_devices", "no device list"),
    ("empty_listing", "no numbered line"),
    ("no_body", "names no behavioural resistor body"),
    ("twice", "names a body twice"),
    ("other_resistor", "sky130_fd_pr__res_high_po"),
    ("mc", "process variation"),
    ("no_corner_factor", "corner_factor"),
    ("garbled_kit", "in the form"),
    ("no_deck", "no deck"),
])
def test_missing_or_garbled_input_fails_and_leaves_no_script(tmp_path, spoil, message):
    write_run(tmp_path, mc="1" if spoil == "mc" else "0",
              extra="x9 a b 0 sky130_fd_pr__res_high_po w=1 l=5\n" if spoil == "other_resistor" else "")
    (tmp_path / "res_tc.ngs").write_text("*ng_script\n* stale\n")
    devices = tmp_path / "res_tc_devices.txt"
    if spoil == "no_devices":
        devices.unlink()
    elif spoil == "empty_listing":
        devices.write_text("")
    elif spoil == "no_body":
        devices.write_text("\n".join(line for line in LISTING.splitlines() if "brbody" not in line))
    elif spoil == "twice":
        devices.write_text(LISTING + LISTING.splitlines()[2] + "\n")
    elif spoil == "no_corner_factor":
        run_sp = tmp_path / "run.sp"
        run_sp.write_text(run_sp.read_text().replace(".param corner_factor=1\n", ""))
    elif spoil == "garbled_kit":
        (tmp_path / "parameters_res_high.spice").write_text(".param sw_sky130_fd_pr__res_xhigh_po_rs = 2300\n")
    elif spoil == "no_deck":
        (tmp_path / "run.sp").unlink()
    result = run(tmp_path)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "res_tc.ngs").exists()
