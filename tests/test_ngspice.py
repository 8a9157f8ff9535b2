import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).absolute().parent.parent / "benches"))

from reef_bench import ngspice  # noqa: E402

DIVIDER = """divider with a known answer
vdd top 0 1.8
r1 top mid 1k
r2 mid 0 3k
.options noinit
.control
op
echo "result mid $&v(mid)"
.endc
.end
"""


def test_a_small_deck_gives_its_known_answer(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    cpu, log = ngspice.run(tmp_path, "divider.sp", "divider.log")
    assert cpu >= 0
    values = [line.split()[2] for line in log.splitlines() if line.startswith("result mid")]
    assert len(values) == 1 and abs(float(values[0]) - 1.35) < 1e-6
    assert (tmp_path / "divider.log").read_text() == log


def test_an_error_in_the_deck_fails(tmp_path):
    (tmp_path / "broken.sp").write_text(DIVIDER.replace("$&v(mid)", "$&v(nowhere)"))
    with pytest.raises(ngspice.NgspiceError, match="broken.sp"):
        ngspice.run(tmp_path, "broken.sp", "broken.log")


def test_a_missing_deck_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="missing"):
        ngspice.run(tmp_path, "absent.sp", "absent.log")


def test_the_exit_code_alone_fails():
    with pytest.raises(ngspice.NgspiceError, match="exited with 1"):
        ngspice.check_log("result mid 1.35\n", 1, "deck.sp")
    ngspice.check_log("result mid 1.35\n", 0, "deck.sp")


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                                  "meas tran rise failed!", "Warning: singular matrix"])
def test_failure_lines_fail(line):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.check_log(f"Note: start\n{line}\n", 0, "deck.sp")


def test_a_failed_stepping_method_alone_passes_but_a_transient_op_does_not():
    ngspice.check_log("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n",
                      0, "deck.sp")
    with pytest.raises(ngspice.NgspiceError, match="no DC operating point"):
        ngspice.check_log("Warning: source stepping failed\nNote: Transient op started\n", 0, "deck.sp")
