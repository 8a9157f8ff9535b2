import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "seeds"
sys.path.insert(0, str(ROOT / "tools"))
import logic_seeds  # noqa: E402
from logic_seeds import SeedLogError  # noqa: E402

SEEDS = [CASES / "11.txt", CASES / "12.txt", CASES / "13.txt"]


def run_tool(*paths):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "logic_seeds.py"), *map(str, paths)],
                          capture_output=True, text=True)


# KNOWN ANSWERS

def test_each_case_counts_its_own_seeds():
    passes, failed_seeds = logic_seeds.tally(SEEDS)
    assert passes == [("nominal", 3), ("offsets", 1), ("retry", 2)]
    assert failed_seeds == ["12", "13"]


def test_order_of_the_logs_does_not_matter():
    passes, failed_seeds = logic_seeds.tally(SEEDS[::-1])
    assert dict(passes) == {"nominal": 3, "offsets": 1, "retry": 2}
    assert sorted(failed_seeds) == ["12", "13"]


def test_one_log_with_no_failure():
    assert logic_seeds.tally(SEEDS[:1]) == ([("nominal", 1), ("offsets", 1), ("retry", 1)], [])


def test_printed_table():
    result = run_tool(*SEEDS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "nominal passed 3 of 3",
        "offsets passed 1 of 3",
        "retry passed 2 of 3",
        "seeds with a failing case: 2 of 3 (12, 13)",
    ]


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "garbled.txt:5: cannot read 'case retry: passed'"),
    ("ended_early.txt", "no 'cases = ' line"),
    ("wrong_failures.txt", "failures = 0, but 1 cases failed"),
    ("stray_detail.txt", "stray_detail.txt:8: cannot read"),
])
def test_bad_log_fails(name, message):
    with pytest.raises(SeedLogError, match=message):
        logic_seeds.read_log(CASES / name)


def test_missing_log_fails(tmp_path):
    result = run_tool(SEEDS[0], tmp_path / "14.log")
    assert result.returncode == 1
    assert "14.log: cannot be read" in result.stderr
    assert result.stdout == ""


def test_log_without_failures_line_fails(tmp_path):
    path = tmp_path / "14.log"
    path.write_text(SEEDS[0].read_text().replace("failures = 0\n", ""))
    with pytest.raises(SeedLogError, match="no 'failures = ' line"):
        logic_seeds.read_log(path)


def test_case_count_must_match_its_lines(tmp_path):
    path = tmp_path / "14.log"
    path.write_text(SEEDS[0].read_text().replace("cases = 3", "cases = 4"))
    with pytest.raises(SeedLogError, match="cases = 4, but 3 case lines"):
        logic_seeds.read_log(path)


def test_different_case_lists_fail():
    with pytest.raises(SeedLogError, match="fewer_cases.txt: its cases .* differ"):
        logic_seeds.tally([SEEDS[0], CASES / "fewer_cases.txt"])


def test_reordered_cases_fail(tmp_path):
    lines = SEEDS[0].read_text().splitlines(keepends=True)
    lines[3], lines[4] = lines[4], lines[3]
    path = tmp_path / "14.log"
    path.write_text("".join(lines))
    with pytest.raises(SeedLogError, match="differ"):
        logic_seeds.tally([SEEDS[0], path])


def test_no_logs_fails():
    result = run_tool()
    assert result.returncode == 1 and "no logs given" in result.stderr
