#!/usr/bin/env python3
"""Mismatch-run spread summary"""

import math
import pathlib
import re
import sys

# (bench, figure) pairs that the summary reads from every sample's post.log
FIGURES = [("ramp10", "v12"), ("vddok_ramp", "fall_v")]
_FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
_SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


def read_figure(log_path, name):
    """The last value printed as 'name = number' in a log; a missing or garbled one fails."""
    value = None
    for line in pathlib.Path(log_path).read_text().splitlines():
        match = _FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ValueError(f"{log_path}: {name} = '{match.group(2)}' is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{log_path}: {name} is {match.group(2)}")
    if value is None:
        raise ValueError(f"{log_path}: no line '{name} = number'")
    return value


def spread(values):
    """Count, mean, sample standard deviation, lowest and highest."""
    count = len(values)
    if count < 2:
        raise ValueError("a spread needs two samples or more")
    mean = sum(values) / count
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (count - 1))
    return {"count": count, "mean": mean, "sigma": sigma, "low": min(values), "high": max(values)}


def collect(out_root, bench, figure):
    """Values of one figure per corner over the sample folders of every run under out_root."""
    per_corner = {}
    failed = []
    for folder in sorted(pathlib.Path(out_root).glob(f"*/spec/{bench}/*_sample_*")):
        match = _SAMPLE_FOLDER.match(folder.name)
        if not match:
            continue
        try:
            value = read_figure(folder / "post.log", figure)
        except (OSError, ValueError) as error:
            failed.append(f"{folder}: {error}")
            continue
        per_corner.setdefault(match.group(1), []).append(value)
    return per_corner, failed


def summary(out_root):
    lines = [f"Mismatch spread from {out_root}", ""]
    failed_all = []
    found = False
    for bench, figure in FIGURES:
        per_corner, failed = collect(out_root, bench, figure)
        failed_all += failed
        for corner, values in sorted(per_corner.items()):
            found = True
            s = spread(values)
            lines.append(f"{bench}.{figure} {corner}: {s['count']} samples, mean {s['mean']:.5f}, "
                         f"sigma {1e3 * s['sigma']:.3f} m, 3 sigma {3e3 * s['sigma']:.3f} m, "
                         f"range {s['low']:.5f} to {s['high']:.5f}")
    if failed_all:
        lines += ["", f"{len(failed_all)} samples gave no value:"] + failed_all
    if not found:
        raise ValueError(f"no sample folder under {out_root}")
    return "\n".join(lines) + "\n", len(failed_all)


def main(argv):
    if len(argv) != 3:
        print("usage: mc_summary.py OUT_ROOT SUMMARY.txt", file=sys.stderr)
        return 2
    try:
        text, failed = summary(argv[1])
    except (OSError, ValueError) as error:
        print(f"mc_summary: {error}", file=sys.stderr)
        return 1
    pathlib.Path(argv[2]).write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
