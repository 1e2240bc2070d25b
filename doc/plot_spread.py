#!/usr/bin/env python3
"""Spread of the thresholds over the mismatch samples, a panel a row, grouped by corner.

Reads RUN/values.csv, which `signoff run signoff/needle_guard.toml` leaves in
build/signoff/needle_guard/spec (30 fixed-seed samples a corner for each mismatch row), checked
as doc/datasheet_table.py checks it. The rows drawn are the mismatch rows whose unit is V (the
tap and the thresholds: tap_mismatch, vddok_fall_mismatch, and any later one), or those named
with --rows. Each sample is a dot; a diamond marks the same row's nominal value at that corner
where the run has it (the row named without _mismatch); the red lines are the row's limits
from the limits file.

usage: plot_spread.py RUN_SPEC_FOLDER OUT.png [--rows ROW,ROW] [--label "RUN LABEL"]
"""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet_table  # noqa: E402

COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red"}


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="spec folder holding values.csv, or the CSV itself")
    parser.add_argument("out")
    parser.add_argument("--rows", help="rows to draw, with commas between them")
    parser.add_argument("--label", default="", help="names the run, printed under the plot")
    args = parser.parse_args()

    corners, locked, own = datasheet_table.load_rows()
    rows = {row["name"]: row for row in locked + own}
    source = Path(args.run) / "values.csv" if Path(args.run).is_dir() else Path(args.run)
    try:
        values = datasheet_table.read_values(source, rows, corners)
    except datasheet_table.TableError as error:
        raise SystemExit(f"plot_spread: {error}")
    if args.rows:
        names = args.rows.split(",")
        unknown = [name for name in names if name not in rows or "samples" not in rows[name]]
        if unknown:
            raise SystemExit(f"plot_spread: not a mismatch row: {', '.join(unknown)}")
    else:
        names = [row["name"] for row in locked + own
                 if "samples" in row and row.get("unit") == "V"]
    missing = [name for name in names if name not in values]
    if missing:
        raise SystemExit(f"plot_spread: {source}: no samples of {', '.join(missing)}")

    figure, axes = plt.subplots(len(names), 1, figsize=(8, 1.2 + 1.9 * len(names)), squeeze=False)
    for axis, name in zip(axes[:, 0], names):
        row = rows[name]
        nominal = {entry[0]: entry[2] for entry in values.get(name.removesuffix("_mismatch"), [])}
        shown = [corner for corner in corners if any(e[0] == corner for e in values[name])]
        for place, corner in enumerate(shown):
            samples = np.sort([entry[2] for entry in values[name] if entry[0] == corner])
            # spread the dots over the strip's height in the order of their values
            heights = place + np.linspace(-0.25, 0.25, len(samples)) if len(samples) > 1 \
                else np.array([float(place)])
            axis.plot(samples, heights, "o", markersize=3.5, color=COLOURS.get(corner, "black"),
                      alpha=0.8)
            if corner in nominal:
                axis.plot(nominal[corner], place, "D", markersize=7, markerfacecolor="white",
                          markeredgecolor="black")
            count, mean, sigma, _, _ = datasheet_table.statistics(list(samples))
            spread = f"sigma {sigma * 1e3:.1f} mV" if sigma is not None else "one sample"
            axis.annotate(f"mean {mean:.4f} V, {spread}, n = {count}", (1.01, place),
                          xycoords=("axes fraction", "data"), va="center", fontsize=7.5)
        for key in ("min", "max"):
            if key in row:
                axis.axvline(row[key], color="red", linewidth=1.2)
                axis.annotate(f"{key} {row[key]:g}", (row[key], len(shown) - 0.45), color="red",
                              fontsize=7.5, ha="right" if key == "max" else "left",
                              xytext=(-3 if key == "max" else 3, 0), textcoords="offset points")
        axis.set_yticks(range(len(shown)), shown)
        axis.set_ylim(-0.5, len(shown) - 0.3)
        axis.set_title(f"{name}: {row['about']}", fontsize=8.5, loc="left")
        axis.set_xlabel(row["unit"], fontsize=8)
        axis.grid(axis="x", alpha=0.3)
    figure.suptitle("Thresholds over the mismatch samples (diamond: nominal corner)", fontsize=10)
    if args.label:
        figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.out, dpi=100)
    print(f"plot_spread: wrote {args.out} with {', '.join(names)}")


if __name__ == "__main__":
    main()
