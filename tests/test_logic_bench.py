"""Tests of bench/logic.py, the parser of the logic bench's runs."""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)


def case(name):
    return (CASES / name).read_text()


def test_passing_run_reads_zero():
    assert logic.parse_run(case("logic_pass.txt")) == 0


def test_failing_run_reads_its_count():
    assert logic.parse_run(case("logic_fail7.txt")) == 7


@pytest.mark.parametrize("name", [
    "logic_no_end.txt", "logic_garbled.txt", "logic_two_results.txt",
    "logic_end_first.txt", "logic_crash.txt", "logic_empty.txt"])
def test_unfinished_or_garbled_run_fails(name):
    with pytest.raises(logic.BenchError):
        logic.parse_run(case(name), name)


def test_total_sums_every_run_in_either_order():
    names = [run[0] for run in logic.RUNS]
    counts = {name: 0 for name in names}
    counts[names[0]] = 7
    counts[names[-1]] = 2
    assert logic.total_failures(counts) == 9
    reverse = dict(reversed(list(counts.items())))
    assert logic.total_failures(reverse) == 9


def test_total_with_a_missing_run_fails():
    counts = {run[0]: 0 for run in logic.RUNS[1:]}
    with pytest.raises(logic.BenchError):
        logic.total_failures(counts)


def test_missing_tool_exits_nonzero(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["logic.py", str(tmp_path / "out")]) != 0
    out = capsys.readouterr().out
    assert "failures =" not in out


def test_broken_rtl_exits_nonzero_without_a_figure(monkeypatch, tmp_path, capsys):
    # a copy of the project's logic with a syntax error: synthesis and compile must fail
    for folder in ("rtl", "tb"):
        (tmp_path / folder).mkdir()
        for src in (ROOT / folder).glob("*.sv"):
            (tmp_path / folder / src.name).write_text(src.read_text())
    rtl = tmp_path / "rtl" / "por_seq.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", "endmodul", 1))
    monkeypatch.setattr(logic, "ROOT", tmp_path)
    assert logic.main(["logic.py", str(tmp_path / "out")]) != 0
    assert "failures =" not in capsys.readouterr().out
