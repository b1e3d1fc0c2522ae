import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import seq_tb  # noqa: E402

SCRIPT = ROOT / "benches" / "seq_tb.py"


def case(name):
    return (CASES / name).read_text()


def test_passing_run_gives_its_figures():
    assert seq_tb.figures(case("seq_tb_pass.log")) == {"failures": 0, "checked_cycles": 2575, "reset_unknowns": 0}


def test_each_figure_under_its_own_name():
    # unequal values, so a swapped name or a lost digit shows
    assert seq_tb.figures(case("seq_tb_fail.log")) == {"failures": 100, "checked_cycles": 2575, "reset_unknowns": 2244}


def test_missing_figure_fails():
    with pytest.raises(seq_tb.BenchError, match="checked_cycles, reset_unknowns"):
        seq_tb.figures(case("seq_tb_truncated.log"))


def test_empty_output_fails():
    with pytest.raises(seq_tb.BenchError, match="no figure line"):
        seq_tb.figures("")


@pytest.mark.parametrize("garbled", ["failures = 0x", "failures =", "failures = nan", "failures = -1",
                                     "failures: 0", "failures = 1e3"])
def test_garbled_figure_fails(garbled):
    text = case("seq_tb_pass.log").replace("failures = 0", garbled)
    with pytest.raises(seq_tb.BenchError, match="garbled"):
        seq_tb.figures(text)


def test_figure_printed_twice_fails():
    text = case("seq_tb_pass.log") + "reset_unknowns = 0\n"
    with pytest.raises(seq_tb.BenchError, match="twice"):
        seq_tb.figures(text)


def command(tmp_path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(tmp_path), *options],
                          capture_output=True, text=True, cwd=ROOT)


def test_bench_runs_and_prints_three_figures(tmp_path):
    result = command(tmp_path)
    assert result.returncode == 0, result.stderr
    names = [re.fullmatch(r"(\w+) = \d+", line).group(1) for line in result.stdout.splitlines()]
    assert names == list(seq_tb.FIGURES)
    assert (tmp_path / "seq_tb.log").is_file()


def test_compile_failure_fails(tmp_path):
    result = command(tmp_path, "--rtl", str(CASES / "seq_tb_garbled.sv"))
    assert result.returncode != 0
    assert result.stdout == ""
    assert "compile failed" in result.stderr
    assert "syntax error" in (tmp_path / "seq_tb.log").read_text()


def test_missing_rtl_fails(tmp_path):
    result = command(tmp_path, "--rtl", str(tmp_path / "absent.sv"))
    assert result.returncode != 0
    assert result.stdout == ""


def test_missing_folder_fails(tmp_path):
    result = command(tmp_path / "absent")
    assert result.returncode != 0
    assert "no such folder" in result.stderr
