import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow


def test_slow_setup_and_fast_hold_are_worst():
    figures = flow.parse_corner_slack((CASES / "corner_slack.rpt").read_text())
    assert figures == {"setup_slack_ns": 0.412, "hold_slack_ns": 0.097}


def test_fast_setup_and_slow_hold_are_worst():
    figures = flow.parse_corner_slack((CASES / "corner_slack_fast_first.rpt").read_text())
    assert figures == {"setup_slack_ns": -0.21, "hold_slack_ns": 0.152}


def test_garbled_slack_fails():
    with pytest.raises(flow.FlowBenchError, match="not a number"):
        flow.parse_corner_slack((CASES / "corner_slack_garbled.rpt").read_text())


def test_missing_corner_fails():
    with pytest.raises(flow.FlowBenchError, match="no fast hold slack"):
        flow.parse_corner_slack((CASES / "corner_slack_no_fast_hold.rpt").read_text())


def test_untimed_corner_fails():
    with pytest.raises(flow.FlowBenchError, match="no setup path timed at fast"):
        flow.parse_corner_slack((CASES / "corner_slack_untimed.rpt").read_text())


def test_unknown_line_in_slack_report_fails():
    with pytest.raises(flow.FlowBenchError, match="garbled line"):
        flow.parse_corner_slack("slow setup 0.41\ntypical setup 0.52\n")


def test_route_violations_counted():
    assert flow.parse_route_drc((CASES / "route_drc.rpt").read_text()) == 2


def test_clean_route_has_no_violation():
    assert flow.parse_route_drc((CASES / "route_drc_clean.rpt").read_text()) == 0


def test_garbled_route_report_fails():
    with pytest.raises(flow.FlowBenchError, match="garbled line"):
        flow.parse_route_drc((CASES / "route_drc_garbled.rpt").read_text())


def test_synthesis_statistics():
    figures = flow.parse_synth_stat((CASES / "synth_stat.txt").read_text())
    assert figures == {"cells": 12692, "cell_area_um2": pytest.approx(129860.7968)}


def test_garbled_cell_count_fails():
    with pytest.raises(flow.FlowBenchError, match="not a count"):
        flow.parse_synth_stat((CASES / "synth_stat_garbled.txt").read_text())


def test_core_area():
    assert flow.parse_core_area((CASES / "final_metrics.json").read_text()) == 321929


def test_core_area_missing_fails():
    with pytest.raises(flow.FlowBenchError, match="no finish__design__core__area"):
        flow.parse_core_area('{"finish__design__die__area": 326932}')


def test_stage_times():
    assert flow.parse_elapsed((CASES / "stage_minutes.txt").read_text(), "grt") == pytest.approx((1276.95, 2132.22))
    assert flow.parse_elapsed((CASES / "stage_hours.txt").read_text(), "drt") == pytest.approx((3723.5, 6120.5))


def test_log_without_elapsed_time_fails():
    with pytest.raises(flow.FlowBenchError, match="0 elapsed time lines"):
        flow.parse_elapsed("[INFO DRT-0166] Complete pin access.\n", "5_2_route.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowBenchError, match="No such file"):
        flow.read_results(tmp_path)


def test_failed_flow_fails(tmp_path):
    (tmp_path / "flow").mkdir()
    script = tmp_path / "flow" / "run.sh"
    script.write_text("#!/bin/sh\necho synthesis failed\nexit 3\n")
    script.chmod(0o755)
    with pytest.raises(flow.FlowBenchError, match="exited with 3"):
        flow.run(tmp_path / "work", root=tmp_path)


def test_bench_without_signoff_dir_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin:/usr/local/bin"})
    assert result.returncode != 0
