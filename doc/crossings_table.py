#!/usr/bin/env python3
"""Write doc/crossings.rst from the table and values of a crossings run."""
import csv
import pathlib
import sys
import tomllib

CONFIG = pathlib.Path(__file__).resolve().parent.parent / "crossings" / "crossings.toml"

HEADER = """Corner crossings
================

Each block's shortest bench was run once, outside CI, at the crossings of the specification's
ranges: slow and cold at the highest VCC, slow and hot at the lowest, fast and hot at the lowest,
fast and cold at the highest, and the passives against the transistors (slow with low resistors and
capacitors, fast with high ones). The definitions are in ``crossings/crossings.toml`` and the run is
``make crossings`` ({run}). This file is written by ``doc/crossings_table.py`` from that run's
``spec/table.md`` and ``spec/values.csv``; the verdict of each row is signoff's, judged on the
worst case of the row, which the last column names.

"""


def main(folder, out, run):
    spec = pathlib.Path(folder) / "spec"
    rows = {}
    with open(spec / "table.md") as handle:
        lines = [line for line in handle if line.startswith("|")][2:]
    with open(CONFIG, "rb") as handle:
        names = [row["name"] for row in tomllib.load(handle)["spec"]]
    with open(spec / "values.csv") as handle:
        values = list(csv.DictReader(handle))
    if len(lines) != len(names):
        raise SystemExit(f"crossings: {len(lines)} table rows but {len(names)} rows with values")
    for name, line in zip(names, lines):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        rows[name] = {"limit": cells[1], "where": cells[4], "status": cells[7]}
    text = [HEADER.format(run=run)]
    text.append(".. list-table::\n   :header-rows: 1\n   :widths: 20 16 14 20 30\n")
    text.append("   * - Row\n     - Case\n     - Figure\n     - Limit\n     - Row verdict (worst case)")
    for name in names:
        if not any(value["row"] == name for value in values):
            row = rows[name]
            text.append(f"   * - {name}\n     - every case\n     - no figure\n     - {row['limit']}\n"
                        f"     - {row['status']}")
    for value in values:
        row = rows[value["row"]]
        worst = " (worst)" if value["where"] == row["where"] else ""
        figure = f"{value['value']} {value['unit']}".strip()
        text.append(f"   * - {value['row']}\n     - {value['where']}{worst}\n     - {figure}\n"
                    f"     - {row['limit']}\n     - {row['status']}, at {row['where']}")
    pathlib.Path(out).write_text("\n".join(text) + "\n")
    print(f"crossings: wrote {out} with {len(values)} cases", flush=True)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: crossings_table.py RUN_FOLDER OUT.rst [RUN_NAME]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "make crossings")
