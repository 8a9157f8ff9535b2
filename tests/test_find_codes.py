import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).absolute().parent.parent / "tools"))

from find_codes import (SweepError, choose_deskew, choose_trim, raw_trim,  # noqa: E402
                        read_delay_table, read_figures, trim_threshold)

LINEAR = [600.0 + 10.0 * code for code in range(128)]
SLICER = {-31: -155.0, -16: -80.0, 0: 0.0, 16: 80.0, 31: 155.0}


def write_table(path, rows):
    path.write_text("".join(f"{code} {delay} 50.0\n" for code, delay in rows))
    return path


# FIGURES
def test_figures_read_from_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Note: start\nout_idle_mv = -1.25\nheadroom device: xp1\nwidth = 3e-12\nwidth = 4e-12\n")
    figures = read_figures(log)
    assert figures == {"out_idle_mv": -1.25, "width": 4e-12}


def test_figures_skip_garbled_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("offset = nan\nslope = 1.2.3\n")
    assert read_figures(log) == {}


def test_figures_missing_log_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        read_figures(tmp_path / "run.log")


# DELAY TABLE
def test_delay_table_in_code_order(tmp_path):
    rows = [(code, LINEAR[code]) for code in reversed(range(128))]
    assert read_delay_table(write_table(tmp_path / "d.txt", rows)) == LINEAR


def test_delay_table_short_fails(tmp_path):
    rows = [(code, LINEAR[code]) for code in range(127)]
    with pytest.raises(SweepError, match="127 codes"):
        read_delay_table(write_table(tmp_path / "d.txt", rows))


def test_delay_table_garbled_line_fails(tmp_path):
    path = write_table(tmp_path / "d.txt", [(code, LINEAR[code]) for code in range(128)])
    path.write_text(path.read_text().replace("64 1240.0", "64 twelve"))
    with pytest.raises(SweepError, match=":65:"):
        read_delay_table(path)


def test_delay_table_missing_fails(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        read_delay_table(tmp_path / "deskew_delay.txt")


# DESKEW CHOICE
def test_late_clock_takes_a_smaller_code():
    assert choose_deskew(LINEAR, 64, 100.0) == 54


def test_early_clock_takes_a_larger_code():
    assert choose_deskew(LINEAR, 64, -100.0) == 74


def test_target_moves_by_whole_unit_intervals_towards_the_middle():
    # 540 ps is below the range, so 1040 and 1540 ps remain and 1040 lies nearer the middle
    assert choose_deskew(LINEAR, 64, 700.0) == 44


def test_range_shorter_than_a_unit_interval_can_fail():
    short = [1000.0 + code for code in range(128)]
    with pytest.raises(SweepError, match="no deskew code"):
        choose_deskew(short, 64, 300.0)


# TRIM CHOICE
def test_trim_threshold_between_points():
    assert trim_threshold(SLICER, 8) == pytest.approx(40.0)
    assert trim_threshold(SLICER, -24) == pytest.approx(-120.0)


def test_trim_nearest_in_both_directions():
    assert choose_trim(SLICER, 12.0) == 2
    assert choose_trim(SLICER, -12.0) == -2


def test_trim_outside_the_range_takes_the_end():
    assert choose_trim(SLICER, 400.0) == 31
    assert choose_trim(SLICER, -400.0) == -31


def test_raw_trim_sign_bit():
    assert raw_trim(5) == 5
    assert raw_trim(-5) == 37
    assert raw_trim(0) == 0
    with pytest.raises(SweepError):
        raw_trim(32)
