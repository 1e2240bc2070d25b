#!/usr/bin/env python3
"""Power-up on the 10 us VCC ramp at the three nominal corners, side by side.

Reads one ramp10 run a corner, each made by
    signoff sim signoff/needle_guard.toml ramp10 --corner C --samples 0 --out build/plots/ramp10_C
whose bench writes spec/ramp10/C/ramp10.txt in that folder (the columns that bench/measure.py
reads). The corner is the name of the folder that holds ramp10.txt; its supply and temperature
come from the limits file. The release and settling times printed on each panel are
bench/measure.py's own figures for that run.

usage: plot_corners.py OUT.png RUN_FOLDER [RUN_FOLDER ...] [--label "RUN LABEL"]
"""
import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import measure  # noqa: E402

# The run lasts 50 us; everything but the flat end happens in the first 30
PLOT_US = 30
LIMITS = ROOT / "signoff" / "needle_guard.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def find_run(folder):
    """The nominal run: the ramp10.txt whose folder is named after a corner (rows with `at` add
    runs in folders such as ss_cold_vdd_3.6, which are left out)."""
    known = corners()
    found = sorted(p for p in Path(folder).glob("**/ramp10.txt") if p.parent.name in known)
    if len(found) != 1:
        raise SystemExit(f"plot_corners: expected one nominal ramp10.txt under {folder}, found {len(found)}")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("out")
    parser.add_argument("runs", nargs="+")
    parser.add_argument("--label", default="", help="names the run, printed under the plot")
    args = parser.parse_args()
    known = corners()

    figure, axes = plt.subplots(2, len(args.runs), sharex=True, sharey="row", squeeze=False,
                                figsize=(9, 5))
    for column, folder in enumerate(args.runs):
        path = find_run(folder)
        corner = path.parent.name
        if corner not in known:
            raise SystemExit(f"plot_corners: {path}: folder {corner!r} is not a corner")
        table = measure.read_table(str(path))
        t, source, vcc, v12, enbl, rst_n = measure.columns(
            table, "time", "vcc_src", "vcc", "v12", "enbl", "rst_n")
        figures = measure.ramp10(table)
        crossing = measure.vcc_event(t, vcc, source)
        top, bottom = axes[0][column], axes[1][column]
        us = t * 1e6
        top.plot(us, vcc, label="VCC", color="tab:blue")
        top.plot(us, enbl, label="ENBL", color="tab:orange")
        top.plot(us, rst_n, label="RST_N", color="tab:green", linestyle="--")
        bottom.plot(us, v12, color="black", label="V12")
        final = float(v12[-1])
        bottom.axhspan(final * 0.98, final * 1.02, color="0.85", label="final +/-2%")
        for axis in (top, bottom):
            axis.axvline(crossing * 1e6, color="0.5", linewidth=0.8, linestyle=":")
            axis.axvline(crossing * 1e6 + 10, color="tab:red", linewidth=0.8, linestyle=":")
            axis.grid(alpha=0.3)
        spec = known[corner]
        top.set_title(f"{corner}: process {spec['process']}, VCC {spec['vdd']:g} V, "
                      f"{spec['temp']:g} C", fontsize=9)
        release = figures.get("release_us")
        settle = figures.get("settle_us")
        words = [f"settle {settle:.1f} us" if settle is not None else "not settled",
                 f"release {release:.1f} us" if release is not None else "not released"]
        bottom.text(0.97, 0.3, "\n".join(words) + "\nafter VCC = 2.7 V",
                    transform=bottom.transAxes, ha="right", va="bottom", fontsize=8,
                    bbox=dict(fc="white", ec="0.7", lw=0.5))
        bottom.set_xlabel("time (us)")
    axes[0][0].set_ylabel("V")
    axes[1][0].set_ylabel("V12 (V)")
    axes[1][0].set_ylim(0, 1.6)
    axes[1][0].set_xlim(0, PLOT_US)
    axes[0][0].legend(loc="center right", fontsize=8)
    axes[1][0].legend(loc="lower right", fontsize=8)
    figure.suptitle("Power-up on a 10 us VCC ramp (dotted: VCC reaches 2.7 V; red: 10 us later)",
                    fontsize=10)
    if args.label:
        figure.text(0.99, 0.005, args.label, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(args.out, dpi=100)
    print(f"plot_corners: wrote {args.out}")


if __name__ == "__main__":
    main()
