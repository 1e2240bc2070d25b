#!/usr/bin/env python3
"""The 1.2 V tap against temperature at tt, with the box of the row tempco_box.

Reads the tempco run made by
    signoff sim signoff/needle_guard.toml tempco --corner tt --samples 0 --out build/plots/tempco_tt
whose bench writes spec/tempco/tt/tempco.txt (one settled start-up a temperature, -40 to
125 C). The measured box spans the least and greatest V12 over the sweep; the row's box is
tempco_box's limit (a share of V12 at 27 C, from the limits file) drawn with the same centre.
The box figure printed on the plot is bench/measure.py's own. The bench gives res_xhigh_po
the body temperature coefficient that ngspice drops (bench/res_tc.py), and the legend says so.

--model FILE overlays the model's curve: a text file with two columns, temperature (C) and
V12 (V), one line a temperature; lines starting with '#' and one header line of words are
skipped, any other line that is not two numbers stops the plot.

usage: plot_tempco.py RUN_FOLDER OUT.png [--model FILE] [--label "RUN LABEL"]
"""
import argparse
import math
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

LIMITS = ROOT / "signoff" / "needle_guard.limits.toml"


def box_limit_pct():
    with open(LIMITS, "rb") as handle:
        rows = {row["name"]: row for row in tomllib.load(handle)["spec"]}
    return float(rows["tempco_box"]["max"])


def read_model(path):
    """Temperature and V12 columns of the model's curve."""
    points = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                pair = [float(word) for word in words]
            except ValueError:
                if not points and number == 1:
                    continue  # a header line of column names
                raise SystemExit(f"plot_tempco: {path}:{number}: not two numbers")
            if len(pair) != 2 or not all(math.isfinite(value) for value in pair):
                raise SystemExit(f"plot_tempco: {path}:{number}: not two numbers")
            points.append(pair)
    if len(points) < 2:
        raise SystemExit(f"plot_tempco: {path}: fewer than two points")
    return np.array(points).T


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--model", help="text file: temperature (C) and V12 (V) of the model")
    parser.add_argument("--label", default="", help="names the run, printed under the plot")
    args = parser.parse_args()

    found = sorted(Path(args.run).glob("**/tempco.txt"))
    if len(found) != 1:
        raise SystemExit(f"plot_tempco: expected one tempco.txt under {args.run}, found {len(found)}")
    table = measure.read_table(str(found[0]))
    figures = measure.tempco(table)
    if "box_pct" not in figures:
        raise SystemExit(f"plot_tempco: {found[0]}: no box ({figures.missing.get('box_pct')})")
    temperature, v12 = measure.columns(table, "temp", "v12")
    order = np.argsort(temperature)
    temperature, v12 = temperature[order], v12[order]
    at_27 = float(np.interp(27.0, temperature, v12))
    low, high = float(v12.min()), float(v12.max())
    allowed = box_limit_pct() / 100 * at_27
    centre = (low + high) / 2

    figure, axis = plt.subplots(figsize=(8, 5))
    span = (temperature[0], temperature[-1])
    axis.fill_between(span, centre - allowed / 2, centre + allowed / 2, color="0.9",
                      label=f"row tempco_box: {box_limit_pct():g}% of V12(27 C)")
    axis.add_patch(plt.Rectangle((span[0], low), span[1] - span[0], high - low, fill=False,
                                 edgecolor="tab:blue", linestyle="--",
                                 label=f"measured box: {figures['box_pct']:.3f}%, "
                                       f"{figures['drift_ppm']:.1f} ppm/C"))
    axis.plot(temperature, v12, "o-", color="black", markersize=4,
              label="V12, ngspice at tt (res_xhigh_po with its body tempco)")
    if args.model:
        model_t, model_v = read_model(args.model)
        axis.plot(model_t, model_v, color="tab:red", label=f"model ({Path(args.model).name})")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("V12 (V)")
    axis.set_xlim(span[0] - 5, span[1] + 5)
    # room under the row's box for the legend
    axis.set_ylim(centre - allowed * 1.3, centre + allowed * 0.65)
    axis.ticklabel_format(axis="y", useOffset=False)
    axis.grid(alpha=0.3)
    axis.legend(loc="lower center", fontsize=9)
    axis.set_title("1.2 V tap against temperature, tt (3.3 V), -40 to 125 C", fontsize=11)
    if args.label:
        figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.out, dpi=100)
    print(f"plot_tempco: wrote {args.out}")


if __name__ == "__main__":
    main()
