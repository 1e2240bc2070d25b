#!/usr/bin/env python3
"""Write doc/datasheet_table.rst, the datasheet's electrical characteristics, from a run.

Reads RUN/values.csv, which `signoff run` and `signoff sim` leave in the spec folder of their
output (build/signoff/needle_guard/spec after `make test`), and the rows of
signoff/needle_guard.toml and the limits file it includes. Each locked row, then each of the
project's own rows, gets one line: min, typ (tt) and max over the nominal corners, or, for a
row with mismatch samples, one line a corner with min, mean, max, sigma and the sample count.
A missing, empty or garbled values.csv (a missing column, a bad number, an unknown row or
corner, a repeated case, a unit that is not the row's) stops it with a non-zero exit.

usage: datasheet_table.py RUN_SPEC_FOLDER "RUN LABEL" [OUT.rst]
(RUN_SPEC_FOLDER may also be the values.csv itself.)
"""
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "needle_guard.toml"
OUT = ROOT / "doc" / "datasheet_table.rst"
COLUMNS = ("row", "where", "value", "unit", "netlist")
# "tt", "tt sample 7", or, for a row judged on a statistic of its samples, "tt, sigma of 30 samples";
# a row with `at` adds its settings after the corner, "ss_cold vdd=3.6", "ss_cold tmax=10n sample 3"
# (a number, with a SPICE scale suffix where the setting is a parameter of the deck)
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)"
                   r"(?P<at>(?: [a-z_]+=[-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?(?:meg|[fpnumkgt])?)*)"
                   r"(?: sample (?P<sample>[0-9]+)"
                   r"|, (?P<statistic>[a-z0-9/]+) of (?P<count>[0-9]+) samples)?$")


class TableError(Exception):
    """The run's values or the configuration do not give a table."""


def load_rows(config=CONFIG):
    """Corner names, then the locked rows and the project's own rows, in file order."""
    with open(config, "rb") as handle:
        own = tomllib.load(handle)
    with open(ROOT / own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    corners = [corner["name"] for corner in locked["corner"]]
    return corners, locked.get("spec", []), own.get("spec", [])


def read_values(path, rows, corners):
    """values.csv as {row: [(corner, sample or None, value, unit, netlist)]}, checked."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"missing {path}")
    with open(path, newline="", encoding="utf-8") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None:
            raise TableError(f"{path}: empty")
        missing = [name for name in COLUMNS if name not in reader.fieldnames]
        if missing:
            raise TableError(f"{path}: missing column {', '.join(missing)}")
        values, seen = {}, set()
        for number, entry in enumerate(reader, start=2):
            if None in entry or any(entry[name] is None for name in COLUMNS):
                raise TableError(f"{path}:{number}: wrong number of fields")
            name, where = entry["row"].strip(), entry["where"].strip()
            if name not in rows:
                raise TableError(f"{path}:{number}: unknown row {name!r}")
            match = WHERE.match(where)
            if not match or match["corner"] not in corners:
                raise TableError(f"{path}:{number}: unknown case {where!r}")
            try:
                value = float(entry["value"])
            except ValueError:
                raise TableError(f"{path}:{number}: bad number {entry['value']!r}") from None
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value not finite")
            unit = entry["unit"].strip()
            if unit != rows[name].get("unit", ""):
                raise TableError(f"{path}:{number}: unit {unit!r}, row {name} has "
                                 f"{rows[name].get('unit', '')!r}")
            if (name, where) in seen:
                raise TableError(f"{path}:{number}: {name} at {where} repeated")
            seen.add((name, where))
            if match["at"] and "at" not in rows[name]:
                raise TableError(f"{path}:{number}: {where!r} does not fit row {name}, which has no at")
            sample = int(match["sample"]) if match["sample"] else None
            statistic = match["statistic"]
            if statistic is not None:
                if statistic != rows[name].get("statistic"):
                    raise TableError(f"{path}:{number}: {where!r} does not fit row {name}")
                case, count = f"{statistic} of {match['count']} samples", match["count"]
            elif (sample is None) == ("samples" in rows[name]) or "statistic" in rows[name]:
                raise TableError(f"{path}:{number}: {where!r} does not fit row {name}")
            else:
                case, count = "", None
            values.setdefault(name, []).append(
                (match["corner"] + match["at"], sample, value, unit, entry["netlist"].strip(), case, count))
    if not seen:
        raise TableError(f"{path}: no values")
    return values


def statistics(numbers):
    """Count, mean, sample sigma (n - 1; None for one value), least and greatest."""
    if not numbers:
        raise TableError("no values for statistics")
    count = len(numbers)
    mean = sum(numbers) / count
    sigma = math.sqrt(sum((x - mean) ** 2 for x in numbers) / (count - 1)) if count > 1 else None
    return count, mean, sigma, min(numbers), max(numbers)


def plain(text):
    """Words from the configuration as RST text: no markup in them."""
    return re.sub(r"([\\*|`_])", r"\\\1", text)


def number(value):
    return "" if value is None else f"{value:.5g}"


def limit_text(row):
    low, high, unit = row.get("min"), row.get("max"), row.get("unit", "")
    if low is not None and high is not None:
        text = f"{low:g}" if low == high else f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise TableError(f"row {row['name']} has no limit")
    text = f"{text} {unit}".strip()
    if "statistic" in row:
        text += f" ({row['statistic']} over samples)"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def table_lines(row, entries, corners):
    """[(case, min, typ or mean, max, sigma, count, netlist)] for one row."""
    if not entries:
        return [("no value in this run", "", "", "", "", "0", "")]
    netlist = ", ".join(sorted({entry[4] for entry in entries}))
    if "statistic" in row:
        return [(f"{entry[0]}, {entry[5]}", "", number(entry[2]), "", "", entry[6], entry[4])
                for corner in corners for entry in entries if entry[0] == corner]
    if "samples" not in row:
        by_corner = {entry[0]: entry[2] for entry in entries}
        count, _, _, least, greatest = statistics(list(by_corner.values()))
        cases = ", ".join(case for corner in corners for case in sorted(by_corner)
                          if case.split(" ")[0] == corner)
        typ = by_corner.get("tt")
        return [(cases, number(least), number(typ), number(greatest), "", str(count), netlist)]
    # one line a case: the corner, with a row's at-settings after it ("ss_cold vdd=3.6")
    lines, placed = [], 0
    for corner in corners:
        for case in sorted({entry[0] for entry in entries if entry[0].split(" ")[0] == corner}):
            mine = [entry for entry in entries if entry[0] == case]
            placed += len(mine)
            count, mean, sigma, least, greatest = statistics([entry[2] for entry in mine])
            of = f" of {row['samples']}" if count != row["samples"] else ""
            lines.append((f"{case}, samples", number(least), number(mean), number(greatest),
                          number(sigma), f"{count}{of}",
                          ", ".join(sorted({entry[4] for entry in mine}))))
    if placed != len(entries):
        raise TableError(f"row {row['name']}: {len(entries) - placed} values at no corner")
    return lines


HEADER = """.. Generated by doc/datasheet_table.py from {source}; do not edit by hand.

Electrical characteristics
--------------------------

Generated by ``doc/datasheet_table.py`` from ``{source}`` ({label}). Corners: {corners}.
For a row judged at the nominal corners, Min and Max are taken over those corners and Typ is
the value at tt. For a row with mismatch samples there is one line a corner: Min and Max over
its samples, Typ/mean is their mean and Sigma their standard deviation (n - 1); n counts the
samples that gave a value. Netlist is the run's own word for the netlists simulated."""

TABLE = """
.. list-table:: {title}
   :header-rows: 1
   :widths: 34 16 14 9 9 9 8 6 10

   * - Parameter
     - Limit
     - Case
     - Min
     - Typ/mean
     - Max
     - Sigma
     - n
     - Netlist"""

GROUPS = ("Rows of the specification (locked)", "The project's own rows (design review)")


def render(run, label, config=CONFIG):
    """The table's text from RUN/values.csv (or from RUN itself, a CSV file)."""
    corners, locked, own = load_rows(config)
    rows = {row["name"]: row for row in locked + own}
    source = Path(run) / "values.csv" if Path(run).is_dir() else Path(run)
    values = read_values(source, rows, corners)
    text = [HEADER.format(source=source, label=label, corners=", ".join(corners))]
    for title, specs in zip(GROUPS, (locked, own)):
        text.append(TABLE.format(title=title))
        for row in specs:
            lines = table_lines(row, values.get(row["name"], []), corners)
            for index, line in enumerate(lines):
                parameter = f"{plain(row['about'])} (``{row['name']}``)" if index == 0 else ""
                limit = limit_text(row) if index == 0 else ""
                cells = [parameter, limit, *line]
                text.append("   * - " + "\n     - ".join(cells).replace(" \n", "\n"))
    return "\n".join(line.rstrip() for line in "\n".join(text).splitlines()) + "\n"


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit("usage: datasheet_table.py RUN_SPEC_FOLDER 'RUN LABEL' [OUT.rst]")
    out = Path(argv[3]) if len(argv) == 4 else OUT
    try:
        text = render(argv[1], argv[2])
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"datasheet_table: {error}")
    out.write_text(text)
    print(f"datasheet_table: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
