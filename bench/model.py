#!/usr/bin/env python3
"""Error-and-noise model bench"""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import core, noise, spread  # noqa: E402
from model.table import read_table, last_row, row_at  # noqa: E402

TEMPERATURES = [-40, -25, -10, 0, 15, 27, 40, 55, 70, 85, 100, 115, 125]

# ngspice turns res_xhigh_po's body into a behavioural source and drops its temperature
# coefficient; every deck here that holds a res_xhigh_po strip puts it back with bench/res_tc.py
# before its first analysis, and ngspice applies it at each temperature that `option temp` sets.
# The resistor, whole-core, sensitivity, gm/ID and noise runs below carry it, so the model's
# resistors have it from their own block run; the PNP and trip decks hold no res_xhigh_po.
RES_TC_SCRIPT = ROOT / "bench" / "res_tc.py"
# what res_tc.ngs echoes once it has altered the bodies (ngspice's echo drops the commas)
RES_TC_DONE = re.compile(r"^res_tc: (\d+) res_xhigh_po bodies,? tc1 = ", re.MULTILINE)

# bench loads and ramps, as the whole-monitor benches have them
TAP_LOAD = "0.5p"
RAMP_FAST = 10e-6
RAMP_SLOW = 1e-3
VDD_RAMP_SLOPE = 10e-3 / 1e-6

# first-stage node X of bor_cmp, from its devices (thick-oxide Cox about 3 fF/um2):
# wire 10 fF, xc1 gate 4 um2 12 fF, drains of xka, xmc, xh5 and the clamp about 5 fF
BOR_X_CAPACITANCE = 27e-15
# X swings about 0.3 V from its clamp to the trip of xc1 (netlist comment)
BOR_X_SWING = 0.3

# bor_cmp and enbl_cmp sizes, as in their netlists
BOR_PAIR_SIDE = [(25, 8)] * 4
BOR_MIRROR_LOWER = (4, 20)
BOR_MIRROR_UPPER = (4, 1)
ENBL_PAIR_SIDE = [(72, 4)] * 4
ENBL_UNIT = (4, 20)
ENBL_UNITS_DIODE = 23
ENBL_UNITS_OUTPUT = 5
# at the trip the two-unit tail splits as the mirror's 23:5 ratio: 2 x 23/28 on the LV2 side
ENBL_PD_SHARE = 2 * ENBL_UNITS_DIODE / (ENBL_UNITS_DIODE + ENBL_UNITS_OUTPUT)
OTA_PAIR_SIDE = [(50, 8)] * 4
OTA_MIRROR_SIDE = [(10, 16)] * 2


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER"]
    missing = [n for n in names if not os.environ.get(n)]
    if missing:
        raise BenchError("missing " + ", ".join(missing) + "; run through signoff")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vcore": float(os.environ.get("SIGNOFF_VCORE", "1.8")),
        "res": os.environ.get("SIGNOFF_RES", "typ"),
        "corner": os.environ["SIGNOFF_CORNER"],
    }


def deck_head(env, title, core_level=False):
    """Title, the corner's header written out in the deck, and the cells.

    The header's lines stand in the deck itself rather than behind an .include, since
    bench/res_tc.py reads the corner's .param lines and the kit's resistor parameter file from
    the deck's own lines.
    """
    header = pathlib.Path(env["header"]).read_text()
    lines = [title, header.rstrip("\n"), f".include {env['netlist']}"]
    if core_level:
        lines.append(f".include {ROOT / 'netlist' / 'bg_core.spice'}")
    return "\n".join(lines) + "\n"


def res_tc_lines(name):
    """Control lines that put res_xhigh_po's body temperature coefficient back (bench/res_tc.py).

    They go before the deck's first analysis; name is the deck's own name, as run() writes it.
    """
    return ["listing expand > res_tc_devices.txt",
            f"shell python3 {RES_TC_SCRIPT} --deck {name}.sp",
            "source res_tc.ngs"]


def control(lines):
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc\n.end\n"


def run(env, name, text, outputs):
    """Run one deck in the bench folder; every output file must appear."""
    folder = env["dir"]
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    print(f"model: running {name}", file=sys.stderr)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode} (see {name}.log)")
    for line in log.splitlines():
        if re.search(r"\berror\b|aborted|too small|singular", line, re.IGNORECASE):
            raise BenchError(f"{name}: {line.strip()}")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchError(f"{name}: {output} not written")
    if "source res_tc.ngs" in text:
        if f"--deck {name}.sp" not in text:
            raise BenchError(f"{name}: res_tc.py is not pointed at {name}.sp")
        done = RES_TC_DONE.search(log)
        if not done or int(done.group(1)) == 0:
            raise BenchError(f"{name}: res_xhigh_po's temperature coefficient was not put back (see {name}.log)")
    return log


# ---- block runs -------------------------------------------------------------------------

def pnp_curves(env):
    """V_BE of both emitters against current, at every temperature.

    bg_pnp holds no res_xhigh_po, so this deck has no body tc to put back.
    """
    lines = []
    for k, celsius in enumerate(TEMPERATURES):
        lines += [f"option temp={celsius}", "dc vx -1.6 1.6 0.05",
                  f"wrdata pnp_{k}.txt i(vm1) v(e1) i(vm2) v(e2)", "destroy all"]
    text = deck_head(env, "needle-guard model: PNP array V_BE against emitter current") + """
xdut e1 e2 0 bg_pnp
* emitter currents swept in ln(I) about 3 uA (BT1) and 1 uA (BT2)
vx x 0 0
vm1 s1 e1 0
vm2 s2 e2 0
bie1 0 s1 i = 3e-6 * exp(v(x))
bie2 0 s2 i = 1e-6 * exp(v(x))
""" + control(lines)
    outputs = [f"pnp_{k}.txt" for k in range(len(TEMPERATURES))]
    run(env, "pnp", text, outputs)
    curves = []
    for output in outputs:
        table = read_table(env["dir"] / output, ["i(vm1)", "v(e1)", "i(vm2)", "v(e2)"])
        curves.append((core.PnpCurve(table["i(vm1)"], table["v(e1)"]),
                       core.PnpCurve(table["i(vm2)"], table["v(e2)"])))
    return curves


def resistor_values(env, bias):
    """Core resistors, string and divider ratios at each temperature's bias, with the body tc."""
    lines = res_tc_lines("resistors")
    for k, (celsius, point) in enumerate(zip(TEMPERATURES, bias)):
        lines += [f"option temp={celsius}",
                  f"alter vout dc = {point['out12']:.6f}", f"alter vtout dc = {point['out12']:.6f}",
                  f"alter vlv1 dc = {point['lv1']:.6f}", f"alter vlv2 dc = {point['lv2']:.6f}",
                  f"alter ve2 dc = {point['e2']:.6f}", "op",
                  f"wrdata res_{k}.txt v(out12) v(lv1) v(lv3) v(lv2) v(e2) i(vout) i(vlv1) i(ve2) "
                  "v(tout) v(v12) v(v06) v(vccs) v(vdds) i(vtout)",
                  "destroy all"]
    text = deck_head(env, "needle-guard model: core resistors, string and dividers") + f"""
xres out12 lv1 lv3 lv2 e2 0 bg_res
vout out12 0 1.23
vlv1 lv1 0 0.7
vlv2 lv2 0 0.7
ve2 e2 0 0.65
xtaps tout v12 v10 v08 v06 v05 v04 0 tap_string
vtout tout 0 1.23
xdvcc dvcc vccs 0 div_vcc
vdvcc dvcc 0 2.4
xdvdd dvdd vdds 0 div_vdd
vdvdd dvdd 0 1.5
""" + control(lines)
    outputs = [f"res_{k}.txt" for k in range(len(TEMPERATURES))]
    run(env, "resistors", text, outputs)
    values = []
    for output in outputs:
        row = last_row(read_table(env["dir"] / output, [
            "v(out12)", "v(lv1)", "v(lv3)", "v(lv2)", "v(e2)", "i(vout)", "i(vlv1)", "i(ve2)",
            "v(tout)", "v(v12)", "v(v06)", "v(vccs)", "v(vdds)", "i(vtout)"]))
        # source currents flow into the + node: OUT12's source delivers -i(vout)
        i_out = -row["i(vout)"]
        i_r1 = row["i(vlv1)"]
        i_r3 = row["i(ve2)"]
        i_r2 = i_out - i_r1
        if min(i_out, i_r1, i_r2, i_r3) <= 0:
            raise BenchError("resistor run gave a non-positive branch current")
        string_current = -row["i(vtout)"]
        values.append({
            "r1": (row["v(out12)"] - row["v(lv1)"]) / i_r1,
            "r21": (row["v(out12)"] - row["v(lv3)"]) / i_r2,
            "r22": (row["v(lv3)"] - row["v(lv2)"]) / i_r2,
            "r2": (row["v(out12)"] - row["v(lv2)"]) / i_r2,
            "r3": (row["v(lv2)"] - row["v(e2)"]) / i_r3,
            "k12": row["v(v12)"] / row["v(tout)"],
            "k06": row["v(v06)"] / row["v(tout)"],
            "r_string": row["v(tout)"] / string_current,
            "k_vcc": row["v(vccs)"] / 2.4,
            "k_vdd": row["v(vdds)"] / 1.5,
        })
    return values


def core_copy(vos_source):
    """bg_core as its netlist wires it, with a source in series with the amplifier's LV1 input."""
    return f"""xpnp lv1 e2 0 bg_pnp
xres out12 lv1 lv3 lv2 e2 0 bg_res
xota lv2 inp out12 tail vbp vbn vbt hold loop_ok xhold endb vcc 0 bg_ota
xstart vbp vbn tail lv2 lv3 endb hold xhold vcc 0 bg_start
* offset source: V(LV1) - V(INP)
vos lv1 inp {vos_source}
cwire_out12 out12 0 20f
cwire_lv1 lv1 0 10f
cwire_lv2 lv2 0 10f
cwire_lv3 lv3 0 10f
cwire_vbp vbp 0 20f
cwire_vbn vbn 0 10f
cwire_vbt vbt 0 10f
cwire_tail tail 0 10f
cwire_hold hold 0 5f
cwire_xhold xhold 0 5f
cwire_endb endb 0 5f
cwire_loop_ok loop_ok 0 10f
xtaps out12 v12 v10 v08 v06 v05 v04 0 tap_string
ct12 v12 0 {TAP_LOAD}
ct10 v10 0 {TAP_LOAD}
ct08 v08 0 {TAP_LOAD}
ct06 v06 0 {TAP_LOAD}
ct05 v05 0 {TAP_LOAD}
ct04 v04 0 {TAP_LOAD}
"""


SUPPLY = """vcc_source vcc_src 0 pwl(0 0 1u 0 11u {vdd})
rcc vcc_src vcc 10
ccc vcc 0 1n
"""

# nodes whose running values seed the noise run's operating point
SEED_NODES = ["out12", "lv1", "lv2", "lv3", "e2", "inp", "tail", "vbp", "vbn", "vbt", "hold", "xhold",
              "endb", "loop_ok", "v12", "v06", "xota.x", "xota.xd", "xota.xs", "xota.sd", "xota.so",
              "xota.rs", "xota.xz", "xota.pc", "xota.nok", "xota.psn", "xota.xr", "xota.xsr"]


def whole_core(env):
    """bg_core and tap_string started from zero at every temperature, with the body tc as the tempco bench has it."""
    lines = res_tc_lines("core") + ["save v(v12) v(out12) v(loop_ok)"]
    for k, celsius in enumerate(TEMPERATURES):
        lines += [f"option temp={celsius}", "tran 10n 40u 0 0.2u uic",
                  f"wrdata core_{k}.txt v(v12) v(out12) v(loop_ok)", "destroy all"]
    text = deck_head(env, "needle-guard model: whole core over temperature", core_level=True) + \
        SUPPLY.format(vdd=env["vdd"]) + f"""
xcore vcc 0 out12 lv1 lv2 lv3 vbp loop_ok bg_core
xtaps out12 v12 v10 v08 v06 v05 v04 0 tap_string
ct12 v12 0 {TAP_LOAD}
ct10 v10 0 {TAP_LOAD}
ct08 v08 0 {TAP_LOAD}
ct06 v06 0 {TAP_LOAD}
ct05 v05 0 {TAP_LOAD}
ct04 v04 0 {TAP_LOAD}
""" + control(lines)
    outputs = [f"core_{k}.txt" for k in range(len(TEMPERATURES))]
    run(env, "core", text, outputs)
    result = []
    for celsius, output in zip(TEMPERATURES, outputs):
        table = read_table(env["dir"] / output, ["time", "v(v12)", "v(out12)", "v(loop_ok)"])
        final = last_row(table)
        early = row_at(table, 35e-6)
        if final["v(loop_ok)"] < 0.5 * env["vdd"]:
            raise BenchError(f"whole core at {celsius} C: LOOP_OK low at the end of the run")
        if abs(final["v(v12)"] - early["v(v12)"]) > 0.5e-3:
            raise BenchError(f"whole core at {celsius} C: V12 still moving at 35 us")
        result.append({"v12": final["v(v12)"], "out12": final["v(out12)"]})
    return result


def sensitivities(env):
    """Tap, regulated drop and bias currents, then the same with 1 mV of amplifier offset."""
    saved = " ".join(f"v({n})" for n in SEED_NODES)
    lines = res_tc_lines("sens") + [f"save {saved} v(vcc) i(vunit) i(vtail)",
                                    f"option temp={env['temp']}", "tran 10n 60u 0 0.2u uic",
                                    f"wrdata sens.txt {saved} v(vcc) i(vunit) i(vtail)"]
    text = deck_head(env, "needle-guard model: core sensitivities") + SUPPLY.format(vdd=env["vdd"]) + \
        core_copy("pwl(0 0 40u 0 41u 1m)") + """
* probes: one bias unit on VBP and one tail device on VBT, each into a 0 V source
xunit pu vbp vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
vunit pu 0 0
xtailcopy pt vbt vcc vcc sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vtail pt 0 0
""" + control(lines)
    run(env, "sens", text, ["sens.txt"])
    table = read_table(env["dir"] / "sens.txt", ["time", "v(vcc)", "i(vunit)", "i(vtail)"] +
                       [f"v({n})" for n in SEED_NODES])
    before = row_at(table, 39.5e-6)
    check = row_at(table, 35e-6)
    after = last_row(table)
    if before["v(loop_ok)"] < 0.5 * env["vdd"]:
        raise BenchError("core copy does not regulate at 39.5 us")
    if abs(before["v(v12)"] - check["v(v12)"]) > 0.5e-3:
        raise BenchError("core copy V12 still moving at 35 us")
    step = 1e-3
    return {
        "dv12": (after["v(v12)"] - before["v(v12)"]) / step,
        "dout12": (after["v(out12)"] - before["v(out12)"]) / step,
        "ddrop": ((after["v(lv3)"] - after["v(lv2)"]) - (before["v(lv3)"] - before["v(lv2)"])) / step,
        "unit": before["i(vunit)"],
        "tail": 4 * before["i(vtail)"],
        "vsg": before["v(vcc)"] - before["v(vbp)"],
        "vcc": before["v(vcc)"],
        "v12": before["v(v12)"],
        "v06": before["v(v06)"],
        "drop": before["v(lv3)"] - before["v(lv2)"],
        "seed": {n: before[f"v({n})"] for n in SEED_NODES},
    }


def gm_over_id(env, sens):
    """gm/ID of each matched device at its running current, from +/-1% current steps."""
    unit, tail = sens["unit"], sens["tail"]
    if not (unit > 0 and tail > 0):
        raise BenchError("bias probes gave no current")
    currents = {
        "ota_pair": tail / 2, "ota_mirror": tail / 2, "ota_mirror_deg": tail / 2,
        "bor_pair": 1.5 * unit, "bor_mirror": 1.5 * unit,
        "enbl_pd": ENBL_PD_SHARE * unit, "enbl_px": (2 - ENBL_PD_SHARE) * unit,
        "enbl_unit": ENBL_PD_SHARE * unit / ENBL_UNITS_DIODE,
    }
    text = deck_head(env, "needle-guard model: gm/ID of the matched devices") + f"""
vsup sup 0 {env['vdd']}
vx x 0 0
* PMOS diodes from the supply, wells on their sources
{pmos_diode('ota_pair', OTA_PAIR_SIDE)}
bs_ota_pair ota_pair 0 i = {currents['ota_pair']:.6e} * exp(v(x))
{pmos_diode('bor_pair', BOR_PAIR_SIDE)}
bs_bor_pair bor_pair 0 i = {currents['bor_pair']:.6e} * exp(v(x))
{pmos_diode('enbl_pd', ENBL_PAIR_SIDE)}
bs_enbl_pd enbl_pd 0 i = {currents['enbl_pd']:.6e} * exp(v(x))
{pmos_diode('enbl_px', ENBL_PAIR_SIDE)}
bs_enbl_px enbl_px 0 i = {currents['enbl_px']:.6e} * exp(v(x))
* NMOS diodes: the amplifier mirror plain and with its 250 kOhm degeneration, the comparator's
* self-cascoded mirror and the ENBL mirror unit
xom1 ota_mirror ota_mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xom2 ota_mirror ota_mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
bs_ota_mirror sup ota_mirror i = {currents['ota_mirror']:.6e} * exp(v(x))
xod1 ota_mirror_deg ota_mirror_deg sd 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xod2 ota_mirror_deg ota_mirror_deg sd 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xodr sd 0 0 sky130_fd_pr__res_xhigh_po w=2.85 l=349
bs_ota_mirror_deg sup ota_mirror_deg i = {currents['ota_mirror_deg']:.6e} * exp(v(x))
xbm1 bor_mirror bor_mirror md 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbm2 md bor_mirror 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
bs_bor_mirror sup bor_mirror i = {currents['bor_mirror']:.6e} * exp(v(x))
xeu enbl_unit enbl_unit 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
bs_enbl_unit sup enbl_unit i = {currents['enbl_unit']:.6e} * exp(v(x))
""" + control(res_tc_lines("gm") + [f"option temp={env['temp']}", "dc vx -0.01 0.01 0.01",
               "wrdata gm.txt " + " ".join(f"v({n})" for n in currents)])
    run(env, "gm", text, ["gm.txt"])
    table = read_table(env["dir"] / "gm.txt", [f"v({n})" for n in currents])
    result = {}
    for name, current in currents.items():
        v = table[f"v({name})"]
        if len(v) != 3:
            raise BenchError("gm run did not give three points")
        # a PMOS diode's gate falls as its current rises
        slope = abs(v[2] - v[0])
        if slope <= 0:
            raise BenchError(f"gm run: {name} did not move")
        result[name] = {"current": current, "gm_over_id": 0.02 / slope, "gm": current * 0.02 / slope}
    return result


def pmos_diode(name, devices):
    lines = []
    for k, (w, l) in enumerate(devices):
        area, perimeter = 0.29 * w, 2 * w + 0.58
        lines.append(f"x{name}_{k} {name} {name} sup sup sky130_fd_pr__pfet_g5v0d10v5 w={w} l={l} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
    return "\n".join(lines)


def comparator_trips(env, sens, k_vcc, k_vdd, offset=5e-3, slope=1e3):
    """Falling trips of the brown-out comparator at its input, plain and with an offset at INN.

    One pair of copies runs from the corner's VCC (the VDD comparator), the other from VCC at
    its own trip (the VCC comparator). The input falls at 1 mV/us from 40 mV above V06, above
    either copy's rising trip (about 12 mV of hysteresis and the offset at the input), so every
    copy starts high; from 15 mV the ff_hot operating point put the offset copies low. A DC
    sweep jumps between the two states of the hysteresis. The supply thresholds follow
    through the simulated divider ratios. bor_cmp holds no res_xhigh_po, so this deck has no
    body tc to put back.
    """
    v06 = sens["v06"]
    vcc_trip = v06 / k_vcc
    start, stop = v06 + 0.04, v06 - 0.01
    ramp_start = 2e-6
    ramp_end = ramp_start + (start - stop) / slope
    text = deck_head(env, "needle-guard model: brown-out trips") + f"""
* bias line and V06 held at the core's running values
vcc vcc 0 {env['vdd']}
vbias vcc vbp {sens['vsg']:.6f}
vcc_low vcc_low 0 {vcc_trip:.6f}
vbias_low vcc_low vbp_low {sens['vsg']:.6f}
vref v06 0 {v06:.6f}
voffset v06b v06 {offset}
vin inp 0 pwl(0 {start:.6f} {ramp_start:.4e} {start:.6f} {ramp_end:.4e} {stop:.6f})
xcdd_a inp v06 vbp odd_a vcc 0 bor_cmp
xcdd_b inp v06b vbp odd_b vcc 0 bor_cmp
xccc_a inp v06 vbp_low occ_a vcc_low 0 bor_cmp
xccc_b inp v06b vbp_low occ_b vcc_low 0 bor_cmp
""" + control([f"option temp={env['temp']}", "save v(inp) v(odd_a) v(odd_b) v(occ_a) v(occ_b)",
               f"tran 10n {ramp_end:.4e} 0 20n",
               "wrdata trips.txt v(inp) v(odd_a) v(odd_b) v(occ_a) v(occ_b)"])
    run(env, "trips", text, ["trips.txt"])
    table = read_table(env["dir"] / "trips.txt", ["time", "v(inp)", "v(odd_a)", "v(odd_b)", "v(occ_a)", "v(occ_b)"])
    # read from the ramp's start on
    first = next((k for k, t in enumerate(table["time"]) if t >= ramp_start), None)
    if first is None:
        raise BenchError("trips run ended before the ramp")
    ramp = {name: values[first:] for name, values in table.items()}
    sweep = ramp["v(inp)"]
    high = [env["vdd"] / 2] * len(sweep)
    low = [vcc_trip / 2] * len(sweep)
    vdd_plain = falling_crossing(sweep, ramp["v(odd_a)"], high)
    vdd_moved = falling_crossing(sweep, ramp["v(odd_b)"], high)
    vcc_plain = falling_crossing(sweep, ramp["v(occ_a)"], low)
    vcc_moved = falling_crossing(sweep, ramp["v(occ_b)"], low)
    return {"vdd_fall": vdd_plain / k_vdd, "vdd_per_offset": (vdd_moved - vdd_plain) / offset / k_vdd,
            "vdd_input_offset": vdd_plain - v06,
            "vcc_fall": vcc_plain / k_vcc, "vcc_per_offset": (vcc_moved - vcc_plain) / offset / k_vcc,
            "vcc_input_offset": vcc_plain - v06}


def falling_crossing(sweep, output, level):
    """Input value where output first falls through level; the output must start above it."""
    if not output or output[0] < level[0]:
        raise BenchError("comparator output not high at the start of the sweep")
    for k in range(1, len(sweep)):
        if output[k - 1] >= level[k - 1] and output[k] < level[k]:
            a = output[k - 1] - level[k - 1]
            b = output[k] - level[k]
            return sweep[k - 1] + (sweep[k] - sweep[k - 1]) * a / (a - b)
    raise BenchError("comparator output never fell in the sweep")


def strip_noise_check(env, scale):
    """A lone res_xhigh_po strip's noise against 4kTR, plain and with the bench's noise pair.

    scale takes the kit equation's typical strip to the corner's simulated one.
    """
    w, l = 5.73, 70.835
    value = spread.strip_resistance(w, l) * scale
    text = deck_head(env, "needle-guard model: poly strip noise") + f"""
xplain a 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
iplain 0 a dc 1u ac 1
xpaired b 0 0 sky130_fd_pr__res_xhigh_po w={w} l={l}
{noise_pair('pair', 'b', '0', value)}
ipaired 0 b dc 1u ac 1
""" + control(res_tc_lines("strip_noise") + [f"option temp={env['temp']}", "op", "wrdata strip_op.txt v(a) v(b)",
               "noise v(a) iplain lin 2 1k 2k", "setplot noise1",
               "wrdata strip_plain.txt onoise_spectrum", "setplot const",
               "noise v(b) ipaired lin 2 1k 2k", "setplot noise3",
               "wrdata strip_paired.txt onoise_spectrum"])
    run(env, "strip_noise", text, ["strip_op.txt", "strip_plain.txt", "strip_paired.txt"])
    op = last_row(read_table(env["dir"] / "strip_op.txt", ["v(a)", "v(b)"]))
    plain = read_table(env["dir"] / "strip_plain.txt", ["onoise_spectrum"])["onoise_spectrum"][0]
    paired = read_table(env["dir"] / "strip_paired.txt", ["onoise_spectrum"])["onoise_spectrum"][0]
    resistance = op["v(a)"] / 1e-6
    if abs(op["v(b)"] / 1e-6 / resistance - 1) > 1e-3:
        raise BenchError("the noise pair changed the strip's resistance")
    expected = noise.thermal_density(resistance, env["temp"])
    return {"plain": plain / expected, "paired": paired / expected}


def noise_pair(name, a, b, value):
    """Thermal noise of a resistor without its conductance: +R noisy in parallel with -R silent."""
    return (f"rn_{name} {a} {b} {value:.6g}\n"
            f"rq_{name} {a} {b} {-value:.6g} noisy=0")


def noise_pairs(netlist_text, instances, scale):
    """Noise pairs across every strip of the given instances, nodes named through the hierarchy."""
    lines = []
    for instance, subckt, ports in instances:
        pins = subckt_pins(netlist_text, subckt)
        if len(pins) != len(ports):
            raise BenchError(f"{subckt}: {len(pins)} pins against {len(ports)} connections")
        mapping = dict(zip(pins, ports))
        for k, (a, b, w, l) in enumerate(spread.read_strips(netlist_text, subckt)):
            if a == b:
                continue
            node_a = mapping.get(a, f"{instance}.{a}")
            node_b = mapping.get(b, f"{instance}.{b}")
            lines.append(noise_pair(f"{instance}_{k}".replace(".", "_"), node_a, node_b,
                                    spread.strip_resistance(w, l) * scale))
    return "\n".join(lines)


def subckt_pins(netlist_text, subckt):
    for line in spread._joined_lines(netlist_text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return [w.lower() for w in words[2:] if "=" not in w]
    raise BenchError(f"subcircuit {subckt} not in the netlist")


CORE_INSTANCES = [
    ("xres", "bg_res", ["out12", "lv1", "lv3", "lv2", "e2", "0"]),
    ("xota", "bg_ota", ["lv2", "inp", "out12", "tail", "vbp", "vbn", "vbt", "hold", "loop_ok", "xhold",
                        "endb", "vcc", "0"]),
    ("xtaps", "tap_string", ["out12", "v12", "v10", "v08", "v06", "v05", "v04", "0"]),
    ("xdvcc", "div_vcc", ["vcc", "vccs", "0"]),
    ("xdvdd", "div_vdd", ["vdd", "vdds", "0"]),
]


def input_noise(env, sens, scale):
    """Noise density at each brown-out comparator's input pair, from .noise with the monitor's loads."""
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    nodesets = "\n".join(f".nodeset v({n})={v:.6f}" for n, v in sens["seed"].items())
    text = deck_head(env, "needle-guard model: noise at the brown-out inputs") + f"""
vcc_source vcc_src 0 {env['vdd']} ac 0
rcc vcc_src vcc 10
ccc vcc 0 1n
vdd_source vdd_src 0 {env['vcore']}
rdd vdd_src vdd 10
cdd vdd 0 1n
""" + core_copy("0") + f"""
xdvcc vcc vccs 0 div_vcc
xdvdd vdd vdds 0 div_vdd
* enbl_cmp stays out: its logic gates hold fully-on nfet_g5v0d10v5, whose kit noise is NaN,
* and its inputs are gates on LV2 and LV3 (about 2 pF, given here as the wire loads below)
xcmp_vcc vccs v06 vbp cmp_vcc vcc 0 bor_cmp
xcmp_vdd vdds v06 vbp cmp_vdd vcc 0 bor_cmp
cw_out12 out12 0 30f
cw_lv2 lv2 0 30f
cw_lv3 lv3 0 30f
cenbl_lv2 lv2 0 1p
cenbl_lv3 lv3 0 1p
cw_vbp vbp 0 50f
cw_v06 v06 0 40f
cw_vccs vccs 0 20f
cw_vdds vdds 0 20f
* the kit's poly bodies are silent in .noise: every strip gets its thermal noise back
{noise_pairs(netlist_text, CORE_INSTANCES, scale)}
{nodesets}
.options sparse
""" + control(res_tc_lines("noise") + [f"option temp={env['temp']}", "op",
               "wrdata noise_op.txt v(v12) v(loop_ok) v(vccs) v(vdds) v(v06)",
               "noise v(vccs, v06) vcc_source dec 10 1 1g 1",
               "setplot noise1", "wrdata noise_vcc.txt onoise_spectrum",
               "setplot noise2", "print all > noise_vcc_parts.txt",
               "setplot const",
               "noise v(vdds, v06) vcc_source dec 10 1 1g 1",
               "setplot noise3", "wrdata noise_vdd.txt onoise_spectrum",
               "setplot noise4", "print all > noise_vdd_parts.txt"])
    run(env, "noise", text, ["noise_op.txt", "noise_vcc.txt", "noise_vdd.txt",
                             "noise_vcc_parts.txt", "noise_vdd_parts.txt"])
    op = last_row(read_table(env["dir"] / "noise_op.txt", ["v(v12)", "v(loop_ok)"]))
    if abs(op["v(v12)"] - sens["v12"]) > 2e-3 or op["v(loop_ok)"] < 0.5 * env["vdd"]:
        raise BenchError(f"noise run's operating point is not the running core (V12 {op['v(v12)']:.4f} V)")
    spectra = {}
    for side in ("vcc", "vdd"):
        check_parts(env["dir"] / f"noise_{side}_parts.txt")
        table = read_table(env["dir"] / f"noise_{side}.txt", ["frequency", "onoise_spectrum"])
        spectra[side] = (table["frequency"], table["onoise_spectrum"])
    return spectra


def check_parts(path):
    """Every device's share of the integrated noise must be a number of zero or more."""
    count = 0
    for line in path.read_text().splitlines():
        match = re.match(r"\s*(onoise_total\S*)\s*=\s*(\S+)", line)
        if not match:
            continue
        count += 1
        try:
            value = float(match.group(2))
        except ValueError:
            raise BenchError(f"{path.name}: {match.group(1)} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise BenchError(f"{path.name}: {match.group(1)} = {match.group(2)} (a device with "
                             "negative noise, such as a fully-on nfet_g5v0d10v5, is in the path)")
    if count < 10:
        raise BenchError(f"{path.name}: no device noise summary")


# ---- the model ------------------------------------------------------------------------------

def solve_all(curves, resistors):
    return [core.solve_core(p1, p2, r["r1"], r["r2"], r["r3"]) for (p1, p2), r in zip(curves, resistors)]


def v12_sigma(curves, resistors, index, sens, netlist_text, ota_sigma, celsius):
    """Sigma of V12, V06 and the regulated drop from amplifier, resistor and PNP mismatch."""
    p1, p2 = curves[index]
    r = resistors[index]

    def solve(r1=r["r1"], r21=r["r21"], r22=r["r22"], r3=r["r3"], shift1=0.0, shift2=0.0):
        point = core.solve_core(p1, p2, r1, r21 + r22, r3, shift1=shift1, shift2=shift2)
        return point["out12"], point["i2"] * r22

    out12, drop = solve()
    core_strips = spread.read_strips(netlist_text, "bg_res")
    terms_out, terms_drop = [], []
    for name, (a, b) in (("r1", ("out12", "lv1")), ("r21", ("out12", "lv3")),
                         ("r22", ("lv3", "lv2")), ("r3", ("lv2", "e2"))):
        relative = spread.relative_sigma(core_strips, lambda v, a=a, b=b: spread.resistance(core_strips, v, a, b))
        step = 1e-4 * r[name]
        moved_out, moved_drop = solve(**{name: r[name] + step})
        terms_out.append((moved_out - out12) / step * r[name] * relative)
        terms_drop.append((moved_drop - drop) / step * r[name] * relative)
    vt = core.thermal_voltage(celsius)
    for shift_name, units in (("shift1", 2), ("shift2", 4)):
        sigma = spread.pnp_vbe_sigma(vt, units)
        moved_out, moved_drop = solve(**{shift_name: 1e-4})
        terms_out.append((moved_out - out12) / 1e-4 * sigma)
        terms_drop.append((moved_drop - drop) / 1e-4 * sigma)
    terms_out.append(sens["dout12"] * ota_sigma)
    terms_drop.append(sens["ddrop"] * ota_sigma)
    sigma_out12 = spread.root_sum_square(*terms_out)

    string_strips = spread.read_strips(netlist_text, "tap_string")

    def tap(node):
        return lambda v: spread.node_voltages(string_strips, v, {"out12": 1.0, "vss": 0.0})[node]

    k12_rel = spread.relative_sigma(string_strips, tap("v12"))
    k06_rel = spread.relative_sigma(string_strips, tap("v06"))
    v12 = out12 * r["k12"]
    v06 = out12 * r["k06"]
    return {
        "out12": sigma_out12,
        "v12": v12 * math.hypot(sigma_out12 / out12, k12_rel),
        "v06": v06 * math.hypot(sigma_out12 / out12, k06_rel),
        "drop": spread.root_sum_square(*terms_drop),
    }


def divider_sigma(netlist_text, subckt, top, tap):
    strips = spread.read_strips(netlist_text, subckt)
    return spread.relative_sigma(strips, lambda v: spread.node_voltages(strips, v, {top: 1.0, "vss": 0.0})[tap])


def main():
    env = environment()
    netlist_text = pathlib.Path(env["netlist"]).read_text()
    index = TEMPERATURES.index(27) if env["temp"] not in TEMPERATURES else TEMPERATURES.index(int(env["temp"]))

    # block runs: PNP curves, then the resistors at the model's own bias, twice
    curves = pnp_curves(env)
    first_guess = [{"out12": 1.23, "lv1": 0.70, "lv2": 0.70, "e2": 0.65}] * len(TEMPERATURES)
    resistors = resistor_values(env, first_guess)
    resistors = resistor_values(env, solve_all(curves, resistors))
    points = solve_all(curves, resistors)
    model_v12 = [p["out12"] * r["k12"] for p, r in zip(points, resistors)]

    # whole core against the model
    whole = whole_core(env)
    tap_err, worst = core.largest_difference(model_v12, [w["v12"] for w in whole])
    reference = TEMPERATURES.index(27)

    # offsets and sensitivities at the run's corner
    sens = sensitivities(env)
    gm = gm_over_id(env, sens)
    ota_strips = spread.read_strips(netlist_text, "bg_ota")
    degeneration_rel = spread.relative_sigma(
        ota_strips, lambda v: spread.resistance(ota_strips, v, "sd", "vss"))
    degeneration = spread.resistance(ota_strips, [spread.strip_resistance(w, l) for _, _, w, l in ota_strips],
                                     "sd", "vss")
    ota_sigma, ota_pair, ota_mirror = spread.ota_offset_sigma(
        OTA_PAIR_SIDE, OTA_MIRROR_SIDE, gm["ota_pair"]["gm"], gm["ota_mirror_deg"]["gm"],
        gm["ota_mirror_deg"]["current"] * degeneration, degeneration_rel)
    bor_sigma, _, _ = spread.bor_offset_sigma(
        BOR_PAIR_SIDE, BOR_MIRROR_LOWER, BOR_MIRROR_UPPER,
        gm["bor_pair"]["gm_over_id"], gm["bor_mirror"]["gm_over_id"])
    enbl_sigma, _, _ = spread.enbl_threshold_sigma(
        ENBL_PAIR_SIDE, ENBL_UNIT, ENBL_UNITS_DIODE, ENBL_UNITS_OUTPUT,
        0.5 * (gm["enbl_pd"]["gm_over_id"] + gm["enbl_px"]["gm_over_id"]), gm["enbl_unit"]["gm_over_id"])
    k_vcc = resistors[index]["k_vcc"]
    k_vdd = resistors[index]["k_vdd"]
    trips = comparator_trips(env, sens, k_vcc, k_vdd)

    # threshold spreads: the kit's coefficients through the equations; only the sensitivities
    # (tap and drop per mV of amplifier offset, trips per mV of comparator offset) and gm/ID
    # are simulated
    sigmas = v12_sigma(curves, resistors, index, sens, netlist_text, ota_sigma, TEMPERATURES[index])
    vcc_div_rel = divider_sigma(netlist_text, "div_vcc", "vcc", "vccs")
    vdd_div_rel = divider_sigma(netlist_text, "div_vdd", "vdd", "vdds")
    vccok_sigma = spread.root_sum_square(sigmas["v06"] / k_vcc, trips["vcc_per_offset"] * bor_sigma,
                                         trips["vcc_fall"] * vcc_div_rel)
    vddok_sigma = spread.root_sum_square(sigmas["v06"] / k_vdd, trips["vdd_per_offset"] * bor_sigma,
                                         trips["vdd_fall"] * vdd_div_rel)

    # temperature box of the model's V12, whose resistors carry the body tc from their block run
    box = core.box_pct(model_v12, model_v12[reference])

    # noise: check the poly strips first, then the inputs of both comparators
    core_strips = spread.read_strips(netlist_text, "bg_res")
    scale = resistors[index]["r1"] / spread.resistance(
        core_strips, [spread.strip_resistance(w, l) for _, _, w, l in core_strips], "out12", "lv1")
    strip = strip_noise_check(env, scale)
    if abs(strip["paired"] - 1) > 0.05:
        raise BenchError(f"strip noise with its pair is {strip['paired']:.3f} of 4kTR")
    spectra = input_noise(env, sens, scale)
    pair_density = noise.pair_white_density(gm["bor_pair"]["current"], gm["bor_pair"]["gm"],
                                            gm["bor_pair"]["gm"] * gm["bor_mirror"]["gm_over_id"] /
                                            gm["bor_pair"]["gm_over_id"])
    jitters = {}
    rms = {}
    for name, side, divided_slope in (
            ("10us", "vcc", k_vcc * env["vdd"] / RAMP_FAST),
            ("1ms", "vcc", k_vcc * env["vdd"] / RAMP_SLOW),
            ("vdd", "vdd", k_vdd * VDD_RAMP_SLOPE)):
        bandwidth = noise.decision_bandwidth(noise.decision_time(
            BOR_X_CAPACITANCE, BOR_X_SWING, gm["bor_pair"]["gm"], divided_slope))
        corner = noise.pole_for_bandwidth(bandwidth)
        outside = noise.integrate_rms(*spectra[side], corner)
        own = pair_density * math.sqrt(bandwidth)
        rms[name] = math.hypot(outside, own)
        jitters[name] = noise.jitter(rms[name], divided_slope)
        print(f"model: {name}: bandwidth {bandwidth / 1e3:.1f} kHz, inputs {outside * 1e6:.1f} uV, "
              f"comparator {own * 1e6:.1f} uV", file=sys.stderr)

    # report
    figures = {
        "tap_err_mv": 1e3 * tap_err,
        "tap_err_at_c": TEMPERATURES[worst],
        "v12_v": model_v12[index],
        "out12_v": points[index]["out12"],
        "core_v12_v": whole[index]["v12"],
        "r1_kohm": resistors[index]["r1"] / 1e3,
        "r2_kohm": resistors[index]["r2"] / 1e3,
        "r3_kohm": resistors[index]["r3"] / 1e3,
        "i2_ua": points[index]["i2"] * 1e6,
        "dvbe_mv": 1e3 * (points[index]["vbe1"] - points[index]["vbe2"]),
        "r3_tc_ppm": 1e6 * (resistors[-1]["r3"] / resistors[0]["r3"] - 1) / (TEMPERATURES[-1] - TEMPERATURES[0]),
        "tempco_box_pct": box,
        "tap_per_ota_mv": sens["dv12"],
        "ota_offset_sigma_mv": 1e3 * ota_sigma,
        "ota_pair_sigma_mv": 1e3 * ota_pair,
        "ota_mirror_sigma_mv": 1e3 * ota_mirror,
        "bor_offset_sigma_mv": 1e3 * bor_sigma,
        "v12_sigma_mv": 1e3 * sigmas["v12"],
        "v12_sigma_pct": 100 * sigmas["v12"] / model_v12[index],
        "v06_sigma_mv": 1e3 * sigmas["v06"],
        "vccok_fall_v": trips["vcc_fall"],
        "vddok_fall_v": trips["vdd_fall"],
        "vccok_per_offset": trips["vcc_per_offset"],
        "bor_input_trip_mv": 1e3 * trips["vdd_input_offset"],
        "vddok_per_offset": trips["vdd_per_offset"],
        "vccok_sigma_mv": 1e3 * vccok_sigma,
        "vddok_sigma_mv": 1e3 * vddok_sigma,
        "enbl_trip_sigma_mv": 1e3 * enbl_sigma,
        "enbl_drop_mv": 1e3 * sens["drop"],
        "enbl_drop_sigma_mv": 1e3 * sigmas["drop"],
        "enbl_od_sigma_mv": 1e3 * math.hypot(sigmas["drop"], enbl_sigma),
        "strip_noise_plain": strip["plain"],
        "strip_noise_paired": strip["paired"],
        "vccok_noise_uv": 1e6 * rms["10us"],
        "vddok_noise_uv": 1e6 * rms["vdd"],
        "jitter_10us_ns": 1e9 * jitters["10us"],
        "jitter_1ms_ns": 1e9 * jitters["1ms"],
        "vddok_jitter_ns": 1e9 * jitters["vdd"],
    }
    for celsius, m, w in zip(TEMPERATURES, model_v12, whole):
        print(f"model: {celsius:4d} C  model V12 {m:.5f} V  whole core {w['v12']:.5f} V  "
              f"difference {1e3 * (m - w['v12']):+.2f} mV", file=sys.stderr)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, RuntimeError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
