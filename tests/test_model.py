import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import link  # noqa: E402
import made_up_params  # noqa: E402

MODEL = ROOT / "build" / "model" / "reef_model"


def make(target):
    result = subprocess.run(["make", "-s", target], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.fixture(scope="module")
def model():
    make("model")
    return MODEL


def run_model(model, *arguments):
    return subprocess.run([str(model), *map(str, arguments)], capture_output=True, text=True)


def figures(text):
    return link.read_figures(text, [])


# C++ UNIT TESTS

def test_unit_binary():
    make("model-test")
    result = subprocess.run([str(ROOT / "build" / "model-test" / "unit_test")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout
    assert " 0 failures" in result.stdout


# EYE MODE

RAMP_POINTS = 6501


def ramp_params(tmp_path):
    """A 100 ps linear ramp from -80 to +80 mV after 200 ps, and no coupling."""
    ramp = [0.0 if t <= 200 else min(160.0, 1.6 * (t - 200)) for t in range(RAMP_POINTS)]
    text = made_up_params.text(
        victim_step=f"{RAMP_POINTS} " + " ".join(f"{value:.4f}" for value in ramp),
        neighbour_step=f"{RAMP_POINTS} " + " ".join("0" for _ in range(RAMP_POINTS)))
    path = tmp_path / "ramp.txt"
    path.write_text(text)
    return path


def test_eye_of_a_clean_ramp(model, tmp_path):
    result = run_model(model, "eye", ramp_params(tmp_path), "--deskew", 64, "--trim-even", 0,
                       "--trim-odd", 0)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["eye_width_ui"] == pytest.approx(1.0, abs=0.002)


def test_eye_at_a_raised_threshold(model, tmp_path):
    # code 10 raises the threshold to 40.5 mV: rising edges cross 75.3 ps and falling
    # edges 24.7 ps after the ramp starts, so the eye is 449.4 ps
    result = run_model(model, "eye", ramp_params(tmp_path), "--deskew", 64, "--trim-even", 10,
                       "--trim-odd", 0)
    values = figures(result.stdout)
    assert values["eye_width_even_ui"] == pytest.approx(449.375 / 500, abs=0.002)
    assert values["eye_width_odd_ui"] == pytest.approx(499.0 / 500, abs=0.004)
    assert values["eye_width_ui"] == pytest.approx(449.375 / 500, abs=0.002)

    # a negative code lowers it by the same amount
    result = run_model(model, "eye", ramp_params(tmp_path), "--deskew", 64, "--trim-even", 42,
                       "--trim-odd", 10)
    values = figures(result.stdout)
    assert values["threshold_even_mv"] == pytest.approx(-39.5, abs=1e-3)
    assert values["threshold_odd_mv"] == pytest.approx(40.5, abs=1e-3)


def test_eye_at_an_explicit_threshold(model, tmp_path):
    result = run_model(model, "eye", ramp_params(tmp_path), "--deskew", 64, "--trim-even", 0,
                       "--trim-odd", 0, "--threshold-mv", -40)
    assert figures(result.stdout)["eye_width_at_threshold_ui"] == pytest.approx(0.9, abs=0.002)


# BAD INPUTS

def test_missing_params_file(model, tmp_path):
    path = tmp_path / "absent.txt"
    result = run_model(model, "eye", path, "--deskew", 64, "--trim-even", 0, "--trim-odd", 0)
    assert result.returncode != 0
    assert f"{path}: cannot be opened" in result.stderr
    assert "eye_width_ui" not in result.stdout


@pytest.mark.parametrize("overrides, message", [
    ({"noise_rms_mv": "abc"}, "noise_rms_mv: 'abc' is not a number"),
    ({"noise_rms_mv": None}, "noise_rms_mv: missing"),
    ({"clk_high_ps": "128 500"}, "clk_high_ps: count says 128 values, found 1"),
    ({"deskew_delay_ps": "64 " + " ".join("1000" for _ in range(64))}, "deskew_delay_ps: count is 64"),
])
def test_garbled_params_file(model, tmp_path, overrides, message):
    path = tmp_path / "garbled.txt"
    path.write_text(made_up_params.text(**overrides))
    result = run_model(model, "run", path)
    assert result.returncode != 0
    assert str(path) in result.stderr and message in result.stderr
    assert "margin_ui" not in result.stdout


def test_bad_code_option(model, tmp_path):
    result = run_model(model, "eye", ramp_params(tmp_path), "--deskew", 128, "--trim-even", 0,
                       "--trim-odd", 0)
    assert result.returncode != 0
    assert "--deskew must be an integer from 0 to 127" in result.stderr


# BENCH SCRIPT

def test_read_figures():
    text = "# comment\nmargin_ui = 0.41\ncase nominal: pass\nlanes_trained = 16\n"
    assert link.read_figures(text, ["margin_ui", "lanes_trained"]) == {
        "margin_ui": 0.41, "lanes_trained": 16}


@pytest.mark.parametrize("text, message", [
    ("lanes_trained = 16\n", "missing figures: margin_ui"),
    ("margin_ui = 0.4\nmargin_ui = 0.5\n", "printed twice"),
    ("margin_ui = fast\n", "is not a number"),
    ("margin_ui = nan\n", "is not finite"),
    ("", "missing figures: margin_ui"),
])
def test_read_figures_fails(text, message):
    with pytest.raises(link.BenchError, match=message):
        link.read_figures(text, ["margin_ui"])


def test_bench_needs_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(link.BenchError, match="SIGNOFF_DIR is not set"):
        link.main(["model"])
    with pytest.raises(link.BenchError, match="usage"):
        link.main(["transistors"])


def test_logic_mode_needs_committed_params(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(link, "COMMITTED_PARAMS", tmp_path / "absent.txt")
    with pytest.raises(link.BenchError, match="absent.txt is missing"):
        link.main(["logic"])


# LANE MODE

DECK = {"train_done": 1, "lane_trained": 1, "deskew": 44, "trim_even": 37, "trim_odd": 4,
        "eye_width_ui": 0.87, "threshold_even_mv": -38.7, "threshold_odd_mv": 12.5}


def test_deck_codes_keep_each_slicer_apart():
    codes = link.deck_codes(dict(DECK))
    assert (codes.deskew, codes.trim_even, codes.trim_odd) == (44, 37, 4)
    assert (codes.threshold_even_mv, codes.threshold_odd_mv) == (-38.7, 12.5)
    assert codes.clock_phase_ps == link.CLOCK_PHASE_PS


@pytest.mark.parametrize("change, message", [
    ({"train_done": 0}, "did not train"),
    ({"lane_trained": 0}, "did not train"),
    ({"deskew": 44.5}, "not a whole code"),
    ({"deskew": 128}, "deskew"),
    ({"trim_odd": 64}, "trim_odd"),
])
def test_deck_codes_rejected(change, message):
    figures = dict(DECK)
    figures.update(change)
    with pytest.raises(link.BenchError, match=message):
        link.deck_codes(figures)


def test_agreement_is_a_share_of_the_transistor_eye():
    assert link.agreement_pct(0.8, 0.5) == pytest.approx(60.0)
    assert link.agreement_pct(0.5, 0.8) == pytest.approx(37.5)
    assert link.agreement_pct(0.0, 0.0) == 0.0
    assert link.agreement_pct(0.4, 0.0) == 100.0
    with pytest.raises(link.BenchError, match="negative"):
        link.agreement_pct(-0.1, 0.5)
