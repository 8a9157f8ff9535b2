import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent


def make(target):
    return subprocess.run(["make", "-C", str(ROOT), target], capture_output=True, text=True)


def test_rtl_benches_pass():
    result = make("rtl-test")
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    for bench in ("prbs7_tb", "gearbox_tb", "lane_tb", "engine_tb", "top_tb"):
        assert f"{bench} PASSED" in result.stdout
    assert "unknown_output_bits = 0" in result.stdout


def test_rtl_lint_and_synthesis_clean():
    result = make("rtl-lint")
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
