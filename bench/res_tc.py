#!/usr/bin/env python3
"""Put res_xhigh_po's body temperature coefficient back into an ngspice run.

The kit's sky130_fd_pr__res_xhigh_po (libs.tech/combined/continuous/models_resistors.spice)
gives its body a resistance that depends on its own voltage, so ngspice turns the body into a
behavioural source (b.<path>.brbody) and drops the body's model coefficients:

    tc1 = -1.47e-3 - 5e-7 * rs,  tc2 = 2.7e-6 /C^2,  tnom = 25 C

where rs is the corner's sheet resistance sw_sky130_fd_pr__res_xhigh_po_rs (2000 Ohm at
nominal, 2300 high, 1700 low). The heads are plain resistors and keep their own coefficients.

ngspice's behavioural source takes tc1, tc2 and dtemp as instance parameters, and with
reciproctc=1 (which ngspice sets for a behavioural resistor) scales the resistance by
1 + tc1 dT + tc2 dT^2 with dT = T + dtemp - TNOM. The circuit's TNOM is 27 C, so dtemp = 2
gives the kit's tnom of 25 C.

A deck calls it from its .control section, before its first analysis:

    listing expand > res_tc_devices.txt
    shell python3 $ROOT/bench/res_tc.py
    source res_tc.ngs

It reads the device list that `listing expand` wrote and the run's deck (run.sp, or --deck) for the
resistor corner, and writes res_tc.ngs, an ngspice script of alter lines. It exits non-zero and
leaves no script when the list or the deck can't be read, when no body is found, or when the
deck uses a kit resistor other than res_xhigh_po, whose bodies this does not describe; the
deck's `source` then fails, which voids the run.
"""

import argparse
import os
import re
import sys

TC1_BASE = -1.47e-3     # kit: resbody tc1 = -1.47e-3 - 5e-7 * rs
TC1_PER_RS = -5e-7
TC2 = 2.7e-6            # kit: resbody tc2
TNOM_KIT = 25.0         # kit: resbody tnom
TNOM_NGSPICE = 27.0     # the circuit's TNOM, ngspice's default, which no deck here changes
BODY_SUFFIX = ".brbody"
RS_PARAM = "sw_sky130_fd_pr__res_xhigh_po_rs"
PARAM_FILE = re.compile(r"parameters_res_\w+\.spice$")


class TcError(Exception):
    pass


def tc1_for(rs):
    """The kit's body tc1 at sheet resistance rs (Ohm/sq)."""
    return TC1_BASE + TC1_PER_RS * rs


def read_devices(text):
    """Names of the behavioural resistor bodies in the output of `listing expand`."""
    names = []
    numbered = 0
    for line in text.splitlines():
        found = re.match(r"^\s*\d+\s*:\s*(\S+)", line)
        if found:
            numbered += 1
            names.append(found.group(1))
    if not numbered:
        raise TcError("the device list has no numbered line of `listing expand`")
    bodies = [n for n in names if n.lower().startswith("b.") and n.lower().endswith(BODY_SUFFIX)]
    if not bodies:
        raise TcError("the device list names no behavioural resistor body (*%s)" % BODY_SUFFIX)
    if len(set(bodies)) != len(bodies):
        raise TcError("the device list names a body twice")
    return bodies


def _deck_lines(path):
    """The deck's lines with continuation lines joined."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _param_value(lines, name):
    pattern = re.compile(r"^\.param\s+%s\s*=\s*(\S+)\s*$" % re.escape(name), re.IGNORECASE)
    for line in lines:
        found = pattern.match(line.strip())
        if found:
            return float(found.group(1))
    raise TcError("the deck sets no .param %s" % name)


def _project_includes(deck_path, lines, depth=0):
    """Lines of the files that the deck includes from outside the kit (cells.spice and such)."""
    if depth > 4:
        raise TcError("includes nest deeper than 4 levels")
    found = []
    base = os.path.dirname(os.path.abspath(deck_path))
    for line in lines:
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line.strip(), re.IGNORECASE)
        if (not match or "libs.tech" in match.group(1) or "libs.ref" in match.group(1)
                or PARAM_FILE.search(match.group(1))):
            continue
        path = match.group(1)
        if not os.path.isabs(path):
            path = os.path.join(base, path)
        if not os.path.isfile(path):
            raise TcError("the deck includes %s, which is not there" % match.group(1))
        included = _deck_lines(path)
        found.extend(included)
        found.extend(_project_includes(path, included, depth + 1))
    return found


def read_rs(deck_path):
    """The corner's sheet resistance, from the kit parameter file that the deck includes."""
    if not os.path.isfile(deck_path):
        raise TcError("no deck at %s" % deck_path)
    lines = _deck_lines(deck_path)
    text = "\n".join(lines + _project_includes(deck_path, lines))
    instances = "\n".join(line for line in text.splitlines() if line.strip()[:1].lower() == "x")
    other = sorted(set(m.lower() for m in re.findall(r"sky130_fd_pr__res_\w+", instances, re.IGNORECASE))
                   - {"sky130_fd_pr__res_xhigh_po"}
                   - {"sky130_fd_pr__res_xhigh_po_%s" % w for w in ("0p35", "0p69", "1p41", "2p85", "5p73")})
    if other:
        raise TcError("the deck uses %s, whose bodies this script does not describe" % ", ".join(other))
    includes = [m.group(1) for m in (re.match(r"^\.include\s+\"?([^\"\s]+)\"?", l.strip(), re.IGNORECASE)
                                     for l in lines) if m and PARAM_FILE.search(m.group(1))]
    if len(includes) != 1:
        raise TcError("the deck includes %d kit resistor parameter files, not one" % len(includes))
    corner_factor = _param_value(lines, "corner_factor")
    if _param_value(lines, "MC_PR_SWITCH") != 0:
        raise TcError("process variation of the sheet resistance is switched on; its value is not known here")
    param_file = includes[0]
    if not os.path.isabs(param_file):
        param_file = os.path.join(os.path.dirname(os.path.abspath(deck_path)), param_file)
    if not os.path.isfile(param_file):
        raise TcError("no kit parameter file at %s" % param_file)
    with open(param_file) as handle:
        for line in handle:
            found = re.match(r"^\.param\s+%s\s*=\s*\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}"
                             % RS_PARAM, line.strip(), re.IGNORECASE)
            if found:
                return float(found.group(1)) + corner_factor * float(found.group(2))
    raise TcError("%s sets no %s in the form {A+corner_factor*B}" % (param_file, RS_PARAM))


def script(bodies, rs):
    tc1 = tc1_for(rs)
    out = ["*ng_script",
           "* written by bench/res_tc.py: res_xhigh_po body temperature coefficient, rs = %g Ohm/sq" % rs,
           ".control"]
    for name in bodies:
        out.append("alter @%s[tc1] = %.6e" % (name, tc1))
        out.append("alter @%s[tc2] = %.6e" % (name, TC2))
        out.append("alter @%s[dtemp] = %g" % (name, TNOM_NGSPICE - TNOM_KIT))
    out.append("echo res_tc: %d res_xhigh_po bodies, tc1 = %.4e, tc2 = %.2e, tnom %g C"
               % (len(bodies), tc1, TC2, TNOM_KIT))
    out.append(".endc")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--devices", default="res_tc_devices.txt", help="output of `listing expand`")
    parser.add_argument("--deck", default="run.sp", help="the run's deck, with the kit's header")
    parser.add_argument("--out", default="res_tc.ngs")
    args = parser.parse_args(argv)
    if os.path.exists(args.out):
        os.remove(args.out)
    try:
        if not os.path.isfile(args.devices):
            raise TcError("no device list at %s" % args.devices)
        with open(args.devices) as handle:
            bodies = read_devices(handle.read())
        rs = read_rs(args.deck)
    except (TcError, ValueError, OSError) as error:
        print("res_tc: %s" % error, file=sys.stderr)
        return 1
    with open(args.out, "w") as handle:
        handle.write(script(bodies, rs))
    return 0


if __name__ == "__main__":
    sys.exit(main())
