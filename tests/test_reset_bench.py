import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "reset"
sys.path.insert(0, str(ROOT / "benches"))

import reset


def test_parses_counts():
    figures = reset.parse_case((CASES / "running.txt").read_text(), "running")
    assert figures == {"train_done": 1, "lanes_failed": 16, "clock_lost": 0, "unknown_output_bits": 3}


def test_unfinished_bench_fails():
    with pytest.raises(reset.ResetBenchError, match="did not finish"):
        reset.parse_case((CASES / "stopped.txt").read_text(), "absent")


def test_garbled_count_fails():
    with pytest.raises(reset.ResetBenchError, match="not a count"):
        reset.parse_case((CASES / "garbled.txt").read_text(), "absent")


def test_other_case_fails():
    with pytest.raises(reset.ResetBenchError, match="ran case running"):
        reset.parse_case((CASES / "running.txt").read_text(), "absent")


def test_missing_rtl_fails(tmp_path):
    with pytest.raises(reset.ResetBenchError, match="no RTL"):
        reset.run(tmp_path / "work", root=tmp_path)


def test_compile_error_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "reef_pkg.sv").write_text("package reef_pkg; endpackage\n")
    (tmp_path / "rtl" / "reef_top.sv").write_text("module reef_top; wire a = ; endmodule\n")
    (tmp_path / "tests" / "rtl").mkdir(parents=True)
    (tmp_path / "tests" / "rtl" / "reset_tb.sv").write_text("module reset_tb; endmodule\n")
    with pytest.raises(reset.ResetBenchError, match="iverilog failed"):
        reset.run(tmp_path / "work", root=tmp_path)


def test_bench_without_signoff_dir_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "reset.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert result.returncode != 0
