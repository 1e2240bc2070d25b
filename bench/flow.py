#!/usr/bin/env python3
"""Flow bench of por_seq, run by signoff as the command bench "flow".

Runs flow/run.sh (the stock ORFS flow on sky130hd, then flow/sta.tcl) in $SIGNOFF_DIR (or the
folder given as the only argument) and prints, as "name = number" (signoff's figures
flow.NAME):
  setup_slack_ns   worst setup slack (recovery included) over the slow and fast corners
  hold_slack_ns    worst hold slack (removal included) over the slow and fast corners
  drc_violations   the detailed router's remaining violations plus antenna-violating nets
with the SDC's 5% derate, on the extracted parasitics. A missing tool, a failed flow, a
missing report or an unreadable line exits non-zero and prints no figure.
"""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("slow", "fast")
TIMEOUT_S = 1800
FLOW_SUBDIR = Path("orfs")
DESIGN_DIR = Path("sky130hd") / "por_seq" / "base"

SLACK_RE = re.compile(r"^NG_SLACK (setup|hold) (\S+) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class FlowError(Exception):
    """A run that did not give a figure."""


def parse_sta(text):
    """Worst setup and hold slack over both corners, from flow/sta.tcl's output."""
    found = {}
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith("NG_SLACK"):
            continue
        match = SLACK_RE.match(line)
        if not match:
            raise FlowError(f"unreadable slack line {line!r}")
        kind, corner, value = match.groups()
        if corner not in CORNERS:
            raise FlowError(f"unknown corner in {line!r}")
        if (kind, corner) in found:
            raise FlowError(f"{kind} slack at {corner} given twice")
        found[(kind, corner)] = float(value)
    if "NG_STA_END" not in [line.strip() for line in text.splitlines()]:
        raise FlowError("the timing run did not finish (no NG_STA_END)")
    missing = [f"{k} {c}" for k in ("setup", "hold") for c in CORNERS if (k, c) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return (min(found[("setup", c)] for c in CORNERS),
            min(found[("hold", c)] for c in CORNERS))


def count_drc_report(text):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise FlowError("DRC report holds text but no violation record")
    return count


def parse_route_metrics(text):
    """Router violations and antenna-violating nets from the route step's metrics JSON."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as err:
        raise FlowError(f"unreadable route metrics: {err}")
    try:
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (KeyError, TypeError):
        raise FlowError("route metrics lack the DRC or antenna count")
    if not all(isinstance(v, int) and v >= 0 for v in (drc, antenna)):
        raise FlowError(f"route metrics not counts: {drc!r}, {antenna!r}")
    return drc, antenna


def drc_violations(report_text, metrics_text):
    """Router DRC violations (report and metrics must agree) plus antenna-violating nets."""
    drc, antenna = parse_route_metrics(metrics_text)
    listed = count_drc_report(report_text)
    if listed != drc:
        raise FlowError(f"DRC report lists {listed} violations, route metrics say {drc}")
    return drc + antenna


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text()


def main(argv):
    work = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/flow"))
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()
    start_wall, start_cpu = time.monotonic(), os.times()
    try:
        try:
            proc = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                                  capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"time-out after {TIMEOUT_S} s")
        if proc.returncode != 0:
            sys.stderr.write(proc.stdout + proc.stderr)
            raise FlowError(f"flow/run.sh exited {proc.returncode}")
        setup, hold = parse_sta(read(work / "sta.log"))
        violations = drc_violations(
            read(work / FLOW_SUBDIR / "reports" / DESIGN_DIR / "5_route_drc.rpt"),
            read(work / FLOW_SUBDIR / "logs" / DESIGN_DIR / "5_2_route.json"))
    except FlowError as err:
        print(f"flow: {err}", file=sys.stderr)
        return 1
    end_cpu = os.times()
    cpu = (end_cpu.children_user - start_cpu.children_user
           + end_cpu.children_system - start_cpu.children_system)
    print(f"flow run: {time.monotonic() - start_wall:.0f} s wall, {cpu:.0f} s CPU")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
