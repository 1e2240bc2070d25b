#!/usr/bin/env python3
"""Power-up plot of the whole monitor from a ramp10 run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "bench"))
import measure  # noqa: E402


def main(folder, out):
    # Find the run's waveform file
    # the nominal tt run; rows with `at` add runs in folders such as tt_vdd_3.6, left out here
    found = sorted(p for p in Path(folder).glob("**/ramp10.txt") if p.parent.name == "tt")
    if len(found) != 1:
        raise SystemExit(f"plot_powerup: expected one ramp10.txt of the nominal tt run under {folder}, "
                         f"found {len(found)}")
    table = measure.read_table(str(found[0]))
    t, vcc, v12, enbl, rst_n = measure.columns(table, "time", "vcc", "v12", "enbl", "rst_n")

    # Draw supply, tap and flags
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot(t * 1e6, vcc, label="VCC")
    top.plot(t * 1e6, enbl, label="ENBL")
    top.plot(t * 1e6, rst_n, label="RST_N")
    top.set_ylabel("V")
    top.legend(loc="lower right")
    bottom.plot(t * 1e6, v12, color="black", label="V12")
    bottom.axhspan(1.2 * 0.98, 1.2 * 1.02, color="0.9", label="1.2 V +/-2%")
    bottom.set_ylim(0, 1.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="lower right")
    figure.suptitle("needle-guard power-up, 10 us VCC ramp")
    figure.tight_layout()
    figure.savefig(out, dpi=100)
    print(f"plot_powerup: wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_powerup.py RUN_FOLDER OUT.png")
    main(sys.argv[1], sys.argv[2])
