#!/usr/bin/env python3
"""CI's simulation account: the runs and time of each bench, in units of one ramp10 run at tt.

Reads run folders under the given build folders (build/signoff/CONFIG/spec/BENCH/CASE for a
signoff run, build/signoff/CONFIG/faults/FAULT/run/spec/BENCH/CASE for its planted faults,
build/powerup/spec/ramp10/tt for `make`): each run's time is from its command file
(run.log.cmd, or command.log.cmd for a command bench, written when the run starts) to its log's
last write (run.log or command.log, when it ends). Every
simulation runs one ngspice thread, and signoff runs at most one per core, so a run's time is the
CPU time of its simulator. The unit is the time of the ramp10 run at tt of the configuration
needle_guard in the same build.

    python3 doc/ci_account.py build/signoff build/powerup

prints a Markdown table, one row a configuration's bench, then the lines `unit: S s`,
`longest run: ...` and `total: N units`. A folder with no run, a run without its log, or a build
without the unit's run is an error (exit 1), never a zero. A deck's run whose log lacks ngspice's
closing line (signoff stopped it at its time limit) is counted at that limit, 30 minutes, since
its log's last write was at its start, and is listed on a line `stopped at the limit: ...`.
"""

import argparse
import os
import sys

UNIT_CONFIG = "needle_guard"
UNIT_BENCH = "ramp10"
UNIT_CASE = "tt"


class AccountError(Exception):
    """The build does not give an account."""


# A deck's run writes run.log.cmd and run.log; a command bench command.log.cmd and command.log.
MARKERS = ("run.log", "command.log")
# ngspice's last line in batch mode once the control section has run; a deck's log without it is a
# run that signoff stopped at its time limit (30 minutes for a run, none of the decks sets another)
DECK_END = "Note: Simulation executed from .control section"
LIMIT_SECONDS = 30 * 60


def run_seconds(folder, name):
    """Seconds from a run's start (its command file) to its end (its log's last write), and whether
    the run was stopped at the time limit (a deck's log without ngspice's closing line)."""
    command, log = os.path.join(folder, name + ".cmd"), os.path.join(folder, name)
    if not os.path.isfile(log):
        raise AccountError(f"{folder}: {name}.cmd without {name} (a run that did not end)")
    seconds = os.stat(log).st_mtime - os.stat(command).st_mtime
    if seconds < 0:
        raise AccountError(f"{folder}: run.log is older than run.log.cmd")
    if name == "run.log":
        with open(log, errors="replace") as handle:
            if DECK_END not in handle.read():
                return max(seconds, LIMIT_SECONDS), True
    return seconds, False


def find_runs(roots, stopped=None):
    """{(config, bench): {case: seconds}} for every run folder under the roots; the runs stopped at
    the time limit are appended to stopped as (config, bench, case)."""
    runs = {}
    for root in roots:
        if not os.path.isdir(root):
            raise AccountError(f"missing build folder {root}")
        found = 0
        for folder, _, files in os.walk(root):
            names = [name for name in MARKERS if name + ".cmd" in files]
            if len(names) != 1:
                continue
            parts = os.path.relpath(folder, root).split(os.sep)
            if "spec" not in parts or len(parts) < parts.index("spec") + 3:
                continue
            at = parts.index("spec")
            config = parts[0] if at > 0 else os.path.basename(os.path.abspath(root))
            if "faults" in parts[:at] and parts.index("faults") + 1 < at:
                config += ", fault " + parts[parts.index("faults") + 1]
            bench, case = parts[at + 1], os.sep.join(parts[at + 2:])
            seconds, cut = run_seconds(folder, names[0])
            runs.setdefault((config, bench), {})[case] = seconds
            if cut and stopped is not None:
                stopped.append((config, bench, case))
            found += 1
        if not found:
            raise AccountError(f"no run folder under {root}")
    return runs


def account(runs):
    """Rows (config, bench, runs, seconds, units, longest units), the unit's seconds, the total units."""
    unit = runs.get((UNIT_CONFIG, UNIT_BENCH), {}).get(UNIT_CASE)
    if unit is None:
        raise AccountError(f"no {UNIT_BENCH} run at {UNIT_CASE} of {UNIT_CONFIG}: no unit")
    if unit <= 0:
        raise AccountError("the unit's run took no time")
    rows = []
    for (config, bench), cases in sorted(runs.items(), key=lambda item: -sum(item[1].values())):
        seconds = sum(cases.values())
        longest = max(cases, key=cases.get)
        rows.append((config, bench, len(cases), seconds, seconds / unit, cases[longest] / unit, longest))
    total = sum(row[4] for row in rows)
    return rows, unit, total


def main(argv=None):
    parser = argparse.ArgumentParser(description="CI's simulation account in units of ramp10 at tt.")
    parser.add_argument("roots", nargs="+", help="build folders holding signoff run folders")
    arguments = parser.parse_args(argv)
    stopped = []
    try:
        rows, unit, total = account(find_runs(arguments.roots, stopped))
    except (AccountError, OSError) as error:
        print(f"ci_account: {error}", file=sys.stderr)
        return 1
    print("| configuration | bench | runs | seconds | units | longest run, units |")
    print("|---|---|---|---|---|---|")
    for config, bench, count, seconds, units, longest, case in rows:
        print(f"| {config} | {bench} | {count} | {seconds:.0f} | {units:.1f} | {longest:.2f} ({case}) |")
    worst = max(rows, key=lambda row: row[5])
    print(f"unit: {unit:.1f} s")
    print(f"longest run: {worst[5]:.2f} units ({worst[0]} {worst[1]} {worst[6]})")
    for config, bench, case in sorted(stopped):
        print(f"stopped at the limit: {config} {bench} {case}, counted at {LIMIT_SECONDS / 60:.0f} minutes")
    print(f"total: {total:.0f} units")
    return 0


if __name__ == "__main__":
    sys.exit(main())
