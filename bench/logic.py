#!/usr/bin/env python3
"""Logic bench of por_seq, run by signoff as the command bench "logic".

Compiles and runs in Icarus, in $SIGNOFF_DIR (or the folder given as the only argument):
  - tb/tb_por_seq.sv, the self-checking bench against tb/por_seq_model.sv, with the whole-monitor
    bench's parameters, the product's, and two small sets for the random part alone;
  - tb/tb_por_seq_reset.sv, the reset test, on the RTL and on the flattened netlists that
    Yosys (read_slang) writes from it.
Each run must end with one "LOGIC_RESULT failures=N" line followed by "LOGIC_END". Prints
"failures = N" (signoff's figure logic.failures), the sum over the runs, only when every
run finished; a missing tool, a failed compile or synthesis, a crash, a time-out or an
unreadable log exits non-zero.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOOLS = ("iverilog", "vvp", "yosys")
TIMEOUT_S = 600

RTL = ["rtl/por_seq.sv", "rtl/por_seq_cosim.sv"]
MODEL_BENCH = ["tb/por_seq_model.sv", "tb/tb_por_seq.sv", "rtl/por_seq.sv"]
RESET_BENCH = ["tb/tb_por_seq_reset.sv"]

# name, top, sources (None: the Yosys netlists), parameters
RUNS = [
    ("bench_cosim", "tb_por_seq", MODEL_BENCH,
     {"HOLD": 2, "WDOG": 2000, "SEED": 1, "RANDOM_CYCLES": 30000, "DIRECTED": 1}),
    ("product", "tb_por_seq", MODEL_BENCH,
     {"HOLD": 256, "WDOG": 48000, "SEED": 2, "RANDOM_CYCLES": 20000, "DIRECTED": 1}),
    ("random_small", "tb_por_seq", MODEL_BENCH,
     {"HOLD": 3, "WDOG": 24, "SEED": 3, "RANDOM_CYCLES": 60000, "DIRECTED": 0}),
    ("random_edge", "tb_por_seq", MODEL_BENCH,
     {"HOLD": 1, "WDOG": 1, "SEED": 4, "RANDOM_CYCLES": 30000, "DIRECTED": 0}),
    ("reset_rtl", "tb_por_seq_reset", RESET_BENCH + RTL, {"SEED": 11}),
    ("reset_netlist", "tb_por_seq_reset", None, {"SEED": 12}),
]

RESULT_RE = re.compile(r"^LOGIC_RESULT failures=(\d+)$")


class BenchError(Exception):
    """A run that did not give a figure."""


def parse_run(text, name="run"):
    """Failures counted by one finished run, from its output.

    The output must hold exactly one well-formed LOGIC_RESULT line, and LOGIC_END after it.
    """
    lines = [line.strip() for line in text.splitlines()]
    result_lines = [i for i, line in enumerate(lines) if line.startswith("LOGIC_RESULT")]
    end_lines = [i for i, line in enumerate(lines) if line.startswith("LOGIC_END")]
    if len(result_lines) != 1:
        raise BenchError(f"{name}: {len(result_lines)} LOGIC_RESULT lines, expected 1")
    if len(end_lines) != 1 or lines[end_lines[0]] != "LOGIC_END":
        raise BenchError(f"{name}: the run did not reach LOGIC_END")
    if end_lines[0] < result_lines[0]:
        raise BenchError(f"{name}: LOGIC_END before LOGIC_RESULT")
    match = RESULT_RE.match(lines[result_lines[0]])
    if not match:
        raise BenchError(f"{name}: unreadable line {lines[result_lines[0]]!r}")
    return int(match.group(1))


def total_failures(counts):
    """Sum over the runs; every planned run must have given its count."""
    missing = [name for name, _, _, _ in RUNS if name not in counts]
    if missing:
        raise BenchError("runs without a result: " + ", ".join(missing))
    return sum(counts[name] for name, _, _, _ in RUNS)


def run(cmd, log, cwd):
    try:
        proc = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"time-out after {TIMEOUT_S} s: {' '.join(cmd)}")
    log.write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"exit {proc.returncode}: {' '.join(cmd)} (see {log})")
    return proc.stdout


def netlists(work):
    """Flattened Yosys netlists of por_seq_cosim and por_seq from the RTL."""
    out = []
    for top, files in (("por_seq_cosim", RTL), ("por_seq", RTL[:1])):
        netlist = work / f"netlist_{top}.v"
        src = " ".join(str(ROOT / f) for f in files)
        script = (f"read_slang {src} --top {top}; synth -flatten -top {top}; "
                  f"write_verilog -noattr {netlist}")
        run(["yosys", "-q", "-p", script], work / f"yosys_{top}.log", work)
        if not netlist.is_file() or f"module {top}(" not in netlist.read_text():
            raise BenchError(f"yosys wrote no module {top} to {netlist}")
        out.append(str(netlist))
    return out


def main(argv):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        print("logic: missing tool: " + ", ".join(missing), file=sys.stderr)
        return 2
    work = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "build/logic"))
    work.mkdir(parents=True, exist_ok=True)
    work = work.resolve()
    counts = {}
    try:
        gate_files = netlists(work)
        for name, top, files, params in RUNS:
            if files is None:
                sources = [str(ROOT / f) for f in RESET_BENCH] + gate_files
            else:
                sources = [str(ROOT / f) for f in files]
            exe = work / f"{name}.vvp"
            cmd = ["iverilog", "-g2012", "-o", str(exe), "-s", top]
            cmd += [f"-P{top}.{key}={value}" for key, value in params.items()]
            run(cmd + sources, work / f"{name}.compile.log", work)
            text = run(["vvp", "-n", str(exe)], work / f"{name}.log", work)
            counts[name] = parse_run(text, name)
            print(f"logic run {name}: {counts[name]} failures")
        total = total_failures(counts)
    except BenchError as err:
        print(f"logic: {err}", file=sys.stderr)
        return 1
    print(f"failures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
