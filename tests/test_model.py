import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT / "tools"))

import link  # noqa: E402
import made_up_params  # noqa: E402
import plot_bathtub  # noqa: E402
import plot_training  # noqa: E402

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


@pytest.mark.parametrize("seed", ["-1", "1.5", "0x10", "1e3", "abc", "", "18446744073709551616"])
def test_bad_noise_seed(model, tmp_path, seed):
    path = tmp_path / "params.txt"
    path.write_text(made_up_params.text())
    result = run_model(model, "bench", path, "--noise-seed", seed)
    assert result.returncode == 2
    assert f"--noise-seed '{seed}' must be a whole number" in result.stderr
    assert "cases = " not in result.stdout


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


# PLOT OUTPUTS

CASES = ROOT / "tests" / "cases"
TT_PARAMS = ROOT / "model" / "params" / "tt.txt"


@pytest.fixture(scope="module")
def plot_run(model, tmp_path_factory):
    folder = tmp_path_factory.mktemp("plot_run")
    result = run_model(model, "run", TT_PARAMS, "--bits-per-lane", 1000,
                       "--bathtub", folder / "bathtub.txt", "--trace", folder / "training.txt")
    assert result.returncode == 0, result.stderr
    return folder, figures(result.stdout)


def test_written_bathtub_meets_the_target_at_the_margin(plot_run):
    folder, printed = plot_run
    bathtubs = plot_bathtub.read_bathtubs(folder / "bathtub.txt")
    assert bathtubs.target == 1e-12
    assert len(bathtubs.curves) == 32
    for margin in bathtubs.margins:
        phase, left, right = bathtubs.curves[(margin.lane, margin.slicer)]
        assert phase[0] == -500 and phase[-1] == 500

        # the edges lie within one step of the last point above the target on each side
        above = np.flatnonzero(left > bathtubs.target)[-1]
        assert phase[above] <= margin.left_ps <= phase[above + 1]
        below = np.flatnonzero(right <= bathtubs.target)[-1]
        assert phase[below] <= margin.right_ps <= phase[below + 1]
        assert margin.margin_ui == pytest.approx(2 * min(-margin.left_ps, margin.right_ps) / 500, abs=1e-5)

    for lane in range(16):
        pair = [margin.margin_ui for margin in bathtubs.margins if margin.lane == lane]
        assert printed[f"lane{lane}_margin_ui"] == pytest.approx(min(pair), abs=6e-5)
    assert printed["margin_ui"] == pytest.approx(plot_bathtub.worst(bathtubs.margins).margin_ui, abs=6e-5)


def test_written_trace_ends_on_the_printed_codes(plot_run):
    folder, printed = plot_run
    header, training_us, changes = plot_training.read_trace(folder / "training.txt")
    assert header["corner"] == "tt" and header["run"].startswith("reef_model run")
    assert training_us == pytest.approx(printed["training_us"], rel=1e-3)
    for lane in range(16):
        last = changes[lane][-1]
        assert last[0] <= training_us
        assert list(last[1:]) == [printed[f"lane{lane}_deskew"], printed[f"lane{lane}_trim_even"],
                                  printed[f"lane{lane}_trim_odd"]]


def test_plots_of_the_run_are_small(plot_run, tmp_path):
    folder, _ = plot_run
    assert plot_bathtub.main(["--data", str(folder / "bathtub.txt"), "--output", str(tmp_path / "b.png")]) == 0
    assert plot_training.main(["--data", str(folder / "training.txt"), "--output", str(tmp_path / "t.png")]) == 0
    for name in ("b.png", "t.png"):
        assert 5e3 < (tmp_path / name).stat().st_size < 100e3


def test_bathtub_reader_on_a_known_file():
    bathtubs = plot_bathtub.read_bathtubs(CASES / "bathtub_small.txt")
    assert bathtubs.header == {"run": "reef_model run made_up.txt seed 1", "corner": "tt",
                               "source": "schematic"}
    phase, left, right = bathtubs.curves[(0, "odd")]
    assert list(phase) == [-200, 0, 200] and left[0] == 1e-2 and right[2] == 1e-2
    least = plot_bathtub.worst(bathtubs.margins)
    assert (least.lane, least.slicer, least.left_ps, least.margin_ui) == (1, "odd", -120, 0.48)


def test_worst_margin_in_either_order():
    low = plot_bathtub.Margin(3, "even", -100, 110, 0.4)
    high = plot_bathtub.Margin(7, "odd", -150, 150, 0.6)
    assert plot_bathtub.worst([low, high]) is low
    assert plot_bathtub.worst([high, low]) is low


def rewrite(source, target, old, new):
    text = source.read_text()
    assert old in text
    target.write_text(text.replace(old, new, 1))
    return target


@pytest.mark.parametrize("old, new, message", [
    ("target 1e-12\n", "", "no BER target"),
    ("corner tt\n", "", "missing corner"),
    ("margin 1 odd -120.0 190.0 0.480000\n", "", "name different slicers"),
    ("point 1 odd 0.0 1.0e-20 1.0e-20\n", "point 1 odd 0.0 1.0e-20\n", "needs 6 fields"),
    ("point 0 even 0.0 1.0e-20", "point 0 even 0.0 fast", "'fast' is not a number"),
    ("point 0 even 0.0 1.0e-20", "point 0 even 0.0 -1.0e-20", "negative BER"),
    ("point 0 even 0.0 1.0e-20", "point 0 even 0.0 nan", "not finite"),
    ("point 0 even 200.0", "point 0 even -300.0", "rising phases"),
    ("margin 0 odd", "margin 0 left", "neither even nor odd"),
    ("margin 1 even", "margin 16 even", "integer from 0 to 15"),
    ("target 1e-12\n", "target 1e-12\nwidth 3\n", "unknown row 'width'"),
])
def test_bathtub_plot_fails_on_a_garbled_file(tmp_path, capsys, old, new, message):
    path = rewrite(CASES / "bathtub_small.txt", tmp_path / "garbled.txt", old, new)
    output = tmp_path / "bathtub.png"
    assert plot_bathtub.main(["--data", str(path), "--output", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


@pytest.mark.parametrize("script", [plot_bathtub, plot_training])
def test_plot_fails_on_a_missing_or_empty_file(tmp_path, capsys, script):
    output = tmp_path / "plot.png"
    assert script.main(["--data", str(tmp_path / "absent.txt"), "--output", str(output)]) == 1
    assert "absent.txt: cannot be read" in capsys.readouterr().err
    (tmp_path / "empty.txt").write_text("# nothing\n")
    assert script.main(["--data", str(tmp_path / "empty.txt"), "--output", str(output)]) == 1
    assert "no data" in capsys.readouterr().err
    assert not output.exists()


def test_trace_reader_on_a_known_file():
    header, training_us, changes = plot_training.read_trace(CASES / "training_small.txt")
    assert training_us == 2.5 and sorted(changes) == [0, 5]
    assert changes[0][-1].tolist() == [1.0, 40, 48, 37]
    assert changes[5][:, 0].tolist() == [-0.01, 0.5, 1.2]


def test_signed_trim():
    assert [plot_training.signed_trim(code) for code in (0, 5, 31, 32, 37, 63)] == [0, 5, 31, 0, -5, -31]


@pytest.mark.parametrize("old, new, message", [
    ("training_us 2.5\n", "", "no positive training_us"),
    ("training_us 2.5", "training_us -2.5", "no positive training_us"),
    ("code 1.0 0 40 48 37", "code 1.0 0 128 48 37", "deskew"),
    ("code 1.0 0 40 48 37", "code 1.0 0 40 64 37", "trim_even"),
    ("code 1.0 0 40 48 37", "code 1.0 0 40 48", "needs 6 fields"),
    ("code 1.2 5", "code 0.2 5", "time goes back on lane 5"),
    ("source schematic\n", "", "missing source"),
])
def test_training_plot_fails_on_a_garbled_file(tmp_path, capsys, old, new, message):
    path = rewrite(CASES / "training_small.txt", tmp_path / "garbled.txt", old, new)
    output = tmp_path / "training.png"
    assert plot_training.main(["--data", str(path), "--output", str(output)]) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_training_plot_needs_its_lanes(tmp_path, capsys):
    output = tmp_path / "training.png"
    assert plot_training.main(["--data", str(CASES / "training_small.txt"), "--output", str(output),
                               "--lanes", "0,10"]) == 1
    assert "no codes for lanes [10]" in capsys.readouterr().err
    assert not output.exists()
