import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "results"
sys.path.insert(0, str(ROOT / "tools"))

import results_table


def row_cells(text, name):
    lines = text.splitlines()
    start = lines.index(f"   * - ``{name}``")
    return [line.strip().removeprefix("- ").strip() for line in lines[start + 1:start + 7]]


def test_table_gives_each_corner_and_the_worst_sample(tmp_path):
    output = tmp_path / "table.rst"
    results_table.write("commit 0000000, make check", [(CASES / "rows.toml", CASES / "run")], CASES / "flow_figures.txt", output)
    text = output.read_text()
    assert "Run: commit 0000000, make check" in text
    assert row_cells(text, "errors") == ["Bit errors", "<= 0 bits", "0", "0", "2", "met"]
    # the largest of a row with a maximum, the smallest of a row with a minimum
    assert row_cells(text, "offset")[2] == "7.25 (worst of 3 samples)"
    assert row_cells(text, "range")[2] == "1179 (worst of 3 samples)"
    assert row_cells(text, "use")[2] == "-48.6 to 67.9 (3sigma of 20 samples)"
    assert row_cells(text, "slack")[2:] == ["-12.5", "-", "-", "**open**"]
    assert "   * - ``setup_slack_ns``\n     - -12.5" in text


def test_stretch_rows_take_their_status_from_the_notes(tmp_path):
    output = tmp_path / "table.rst"
    results_table.write("commit 0000000, make check", [(CASES / "rows.toml", CASES / "run")], CASES / "flow_figures.txt", output)
    text = output.read_text()
    assert row_cells(text, "speed")[2:] == ["19.7", "19.4", "19.6", "met (stretch)"]
    assert row_cells(text, "reach")[2:] == ["21", "-", "-", "**missed** (stretch)"]


def test_unreadable_stretch_note_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    report = run / "report.json"
    report.write_text(report.read_text().replace("stretch row speed, met on the schematic:", "stretch row speed met"))
    with pytest.raises(results_table.ResultsError, match="unreadable note"):
        results_table.write("commit 0000000", [(CASES / "rows.toml", run)], CASES / "flow_figures.txt", tmp_path / "t.rst")


def test_garbled_value_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nerrors,tt,1.2.3,bits,schematic\n")
    with pytest.raises(results_table.ResultsError, match="not a number"):
        results_table.write("x", [(CASES / "rows.toml", run)], CASES / "flow_figures.txt", tmp_path / "t.rst")


def test_unknown_place_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nerrors,sf,0,bits,schematic\n")
    with pytest.raises(results_table.ResultsError, match="unknown place 'sf'"):
        results_table.write("x", [(CASES / "rows.toml", run)], CASES / "flow_figures.txt", tmp_path / "t.rst")


def test_missing_report_fails(tmp_path):
    with pytest.raises(results_table.ResultsError, match="report.json"):
        results_table.write("x", [(CASES / "rows.toml", tmp_path)], CASES / "flow_figures.txt", tmp_path / "t.rst")


def test_row_missing_from_configuration_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASES / "run", run)
    text = (run / "report.json").read_text().replace('"name": "errors"', '"name": "other"')
    (run / "report.json").write_text(text)
    with pytest.raises(results_table.ResultsError, match="rows other are in the report"):
        results_table.write("x", [(CASES / "rows.toml", run)], CASES / "flow_figures.txt", tmp_path / "t.rst")


def test_flow_log_without_figures_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("flow bench: flow/run.sh exited with 2\n")
    with pytest.raises(results_table.ResultsError, match="no figure printed"):
        results_table.write("x", [(CASES / "rows.toml", CASES / "run")], log, tmp_path / "t.rst")
