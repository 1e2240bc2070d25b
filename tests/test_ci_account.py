"""Tests of CI's simulation account (doc/ci_account.py)."""

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import ci_account  # noqa: E402

START = 1_800_000_000.0


def make_run(root, config, bench, case, seconds, marker="run.log", ended=True, closed=True):
    """A run folder whose command file was written at START and whose log at START + seconds;
    closed=False leaves out ngspice's closing line, as in a run stopped at the time limit."""
    folder = root / config / "spec" / bench / case
    folder.mkdir(parents=True)
    command = folder / f"{marker}.cmd"
    command.write_text("cd somewhere && ngspice -b run.sp\n")
    os.utime(command, (START, START))
    if ended:
        log = folder / marker
        log.write_text("No. of Data Rows : 10\n"
                       + ("Note: Simulation executed from .control section \n" if closed else ""))
        os.utime(log, (START + seconds, START + seconds))
    return folder


def run_cli(*roots):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "ci_account.py"), *map(str, roots)],
                          capture_output=True, text=True)


def test_known_account(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path, "needle_guard", "ramp10", "ss_cold", 30)
    make_run(tmp_path, "needle_guard", "restart", "tt_sample_1", 60)
    make_run(tmp_path, "needle_guard", "restart", "tt_sample_2", 100)
    make_run(tmp_path, "needle_guard", "model", "tt", 10, marker="command.log")
    make_run(tmp_path, "bg_ota", "ota_alone", "tt_sample_1", 5)
    rows, unit, total = ci_account.account(ci_account.find_runs([tmp_path]))
    assert unit == pytest.approx(20)
    assert total == pytest.approx((20 + 30 + 60 + 100 + 10 + 5) / 20)
    by_bench = {(row[0], row[1]): row for row in rows}
    assert by_bench[("needle_guard", "restart")][2:5] == (2, pytest.approx(160), pytest.approx(8.0))
    # the longest run is the 100 s sample, 5 units
    assert by_bench[("needle_guard", "restart")][5:] == (pytest.approx(5.0), "tt_sample_2")
    assert rows[0][1] == "restart"


def test_longest_run_in_either_order(tmp_path):
    make_run(tmp_path / "a", "needle_guard", "ramp10", "tt", 10)
    make_run(tmp_path / "a", "needle_guard", "restart", "x_1", 40)
    make_run(tmp_path / "a", "needle_guard", "restart", "x_2", 15)
    make_run(tmp_path / "b", "needle_guard", "ramp10", "tt", 10)
    make_run(tmp_path / "b", "needle_guard", "restart", "x_1", 15)
    make_run(tmp_path / "b", "needle_guard", "restart", "x_2", 40)
    for root, longest in (("a", "x_1"), ("b", "x_2")):
        rows, _, _ = ci_account.account(ci_account.find_runs([tmp_path / root]))
        restart = next(row for row in rows if row[1] == "restart")
        assert restart[5:] == (pytest.approx(4.0), longest)


def test_cli_prints_table_and_total(tmp_path):
    make_run(tmp_path / "signoff", "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path / "signoff", "needle_guard", "sequence", "ss_cold", 200)
    make_run(tmp_path / "powerup", "x", "ramp10", "tt", 22)
    # build/powerup holds spec/ directly
    (tmp_path / "powerup" / "x" / "spec").rename(tmp_path / "powerup" / "spec")
    result = run_cli(tmp_path / "signoff", tmp_path / "powerup")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| needle_guard | sequence | 1 | 200 | 10.0 | 10.00 (ss_cold) |" in lines
    assert "| powerup | ramp10 | 1 | 22 | 1.1 | 1.10 (tt) |" in lines
    assert lines[-3:] == ["unit: 20.0 s", "longest run: 10.00 units (needle_guard sequence ss_cold)",
                          "total: 12 units"]


def test_run_that_did_not_end_fails(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path, "needle_guard", "sequence", "tt", 0, ended=False)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "did not end" in result.stderr
    assert result.stdout == ""


def test_no_unit_run_fails(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "ss_cold", 20)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "no unit" in result.stderr


@pytest.mark.parametrize("make", [False, True])
def test_missing_or_empty_build_fails(tmp_path, make):
    root = tmp_path / "signoff"
    if make:
        root.mkdir()
    result = run_cli(root)
    assert result.returncode != 0
    assert result.stdout == ""


def test_log_older_than_its_start_fails(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path, "needle_guard", "iq", "tt", -5)
    result = run_cli(tmp_path)
    assert result.returncode != 0
    assert "older" in result.stderr


def test_fault_runs_are_named_by_their_fault(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path / "needle_guard" / "faults" / "trim", "run", "ramp10", "tt", 30)
    rows, _, total = ci_account.account(ci_account.find_runs([tmp_path]))
    assert {row[0] for row in rows} == {"needle_guard", "needle_guard, fault trim"}
    assert total == pytest.approx(2.5)


def test_stopped_run_counts_at_the_limit(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path, "needle_guard", "ramp1ms", "ss_cold_sample_13", 1, closed=False)
    make_run(tmp_path, "needle_guard", "ramp1ms", "tt", 40)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "| needle_guard | ramp1ms | 2 | 1840 | 92.0 | 90.00 (ss_cold_sample_13) |" in lines
    assert "stopped at the limit: needle_guard ramp1ms ss_cold_sample_13, counted at 30 minutes" in lines
    assert lines[-1] == "total: 93 units"


def test_command_log_needs_no_closing_line(tmp_path):
    make_run(tmp_path, "needle_guard", "ramp10", "tt", 20)
    make_run(tmp_path, "needle_guard", "model", "tt", 10, marker="command.log", closed=False)
    result = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "| needle_guard | model | 1 | 10 | 0.5 | 0.50 (tt) |" in result.stdout.splitlines()
    assert "stopped" not in result.stdout
