import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import channel_check  # noqa: E402
from channel_check import ChannelCheckError  # noqa: E402

START = 100e-12
EDGE = 60e-12
WIDTH = 500e-12


# KNOWN ANSWERS

def ramp_response(time, tau):
    # Single-pole RC driven by a unit ramp of unit slope starting at 0.
    time = np.maximum(time, 0)
    return time - tau * (1 - np.exp(-time / tau))


def rc_pulse(time, tau, amplitude=1.0):
    flat = WIDTH - EDGE
    corners = (START, START + EDGE, START + EDGE + flat, START + 2 * EDGE + flat)
    signs = (1, -1, -1, 1)
    total = sum(sign * ramp_response(time - corner, tau) for sign, corner in zip(signs, corners))
    return amplitude * total / EDGE


def rc_transfer(frequency, tau):
    return 1 / (1 + 2j * np.pi * frequency * tau)


def test_trapezoid_through_unit_transfer():
    frequency = np.arange(0, 40e9, 5e6)
    time, pulse = channel_check.pulse_from_transfer(frequency, np.ones_like(frequency), 1.0,
                                                    START, EDGE, WIDTH)
    assert pulse.max() == pytest.approx(1.0, abs=0.01)
    rising = time[np.argmax(pulse > 0.5)]
    falling = time[len(pulse) - np.argmax(pulse[::-1] > 0.5)]
    assert rising == pytest.approx(START + EDGE / 2, abs=2e-12)
    assert falling == pytest.approx(START + EDGE / 2 + WIDTH, abs=2e-12)


def test_trapezoid_spectrum_area_and_symmetry():
    spectrum = channel_check.trapezoid_spectrum(np.array([0.0, 1e9]), 2.0, START, EDGE, WIDTH)
    assert spectrum[0] == pytest.approx(2.0 * WIDTH)
    # A symmetric pulse has a real spectrum about its centre.
    centre = START + EDGE / 2 + WIDTH / 2
    centred = spectrum[1] * np.exp(2j * np.pi * 1e9 * centre)
    assert centred.real > 0
    assert abs(centred.imag) < 1e-9 * abs(centred)


def test_rc_pulse_matches_analytic():
    tau = 150e-12
    frequency = np.arange(0, 40e9, 5e6)
    time, pulse = channel_check.pulse_from_transfer(frequency, rc_transfer(frequency, tau), 1.0,
                                                    START, EDGE, WIDTH)
    window = time < 5e-9
    expected = rc_pulse(time[window], tau)
    error = pulse[window] - expected
    assert np.abs(error).max() < 0.005 * expected.max()
    assert pulse[window].max() == pytest.approx(expected.max(), rel=0.003)


def test_rc_pulse_from_irregular_grid():
    tau = 150e-12
    frequency = np.concatenate([np.arange(0, 2e9, 2.5e6), np.arange(2e9, 40e9, 10e6)])
    time, pulse = channel_check.pulse_from_transfer(frequency, rc_transfer(frequency, tau), 1.0,
                                                    START, EDGE, WIDTH, step=2.5e6)
    window = time < 5e-9
    expected = rc_pulse(time[window], tau)
    assert np.abs(pulse[window] - expected).max() < 0.005 * expected.max()


def test_transfer_must_start_at_dc():
    frequency = np.arange(1, 100) * 5e6
    with pytest.raises(ChannelCheckError, match="0 Hz"):
        channel_check.pulse_from_transfer(frequency, np.ones(len(frequency)), 1.0, START, EDGE, WIDTH)


# COMPARISON

@pytest.fixture
def rc_waveform():
    time = np.arange(0, 5e-9, 1e-12)
    return time, rc_pulse(time, 150e-12)


def test_compare_identical(rc_waveform):
    time, pulse = rc_waveform
    result = channel_check.compare_waveforms(time, pulse, time[::7], pulse[::7])
    assert abs(result["peak_error"]) < 1e-3
    assert result["rms_error"] < 1e-3
    assert abs(result["lag"]) < 0.2e-12


def test_compare_catches_double_amplitude(rc_waveform):
    time, pulse = rc_waveform
    result = channel_check.compare_waveforms(time, pulse, time, 2 * pulse)
    assert result["peak_error"] == pytest.approx(1.0, abs=1e-6)
    assert result["rms_error"] > 0.2


def test_compare_catches_sign(rc_waveform):
    time, pulse = rc_waveform
    result = channel_check.compare_waveforms(time, pulse, time, -pulse)
    assert result["peak_error"] == pytest.approx(-2.0, abs=1e-6)


def test_compare_catches_swapped_edges(rc_waveform):
    time, pulse = rc_waveform
    # Mirror about the pulse centre: a slow fall and a fast rise.
    centre = START + EDGE / 2 + WIDTH / 2
    mirrored = np.interp(2 * centre + 2 * 150e-12 - time, time, pulse)
    result = channel_check.compare_waveforms(time, pulse, time, mirrored)
    assert result["rms_error"] > 0.02


@pytest.mark.parametrize("shift", [30e-12, -30e-12])
def test_compare_reports_lag_with_sign(rc_waveform, shift):
    time, pulse = rc_waveform
    late = rc_pulse(time - shift, 150e-12)
    result = channel_check.compare_waveforms(time, pulse, time, late)
    assert result["lag"] == pytest.approx(shift, abs=0.5e-12)
    assert result["rms_error"] > 0.02


# READERS

def write(path, text):
    path.write_text(text)
    return path


def test_read_missing_file(tmp_path):
    with pytest.raises(ChannelCheckError, match="missing"):
        channel_check.read_transient(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "fewer than two"),
    (" time v(x)\n", "fewer than two"),
    (" time v(x)\n 0 0\n 1e-12 abc\n", "not a number"),
    (" time v(x)\n 0 0\n 1e-12 0.1 0.2\n", "columns"),
    (" time v(x)\n 0 0\n 1e-12 nan\n", "not finite"),
    (" time v(x)\n 0 0\n 0 0.1\n", "does not increase"),
])
def test_read_garbled_transient(tmp_path, text, message):
    path = write(tmp_path / "tran.txt", text)
    with pytest.raises(ChannelCheckError, match=message):
        channel_check.read_transient(path)


def test_read_ac_columns(tmp_path):
    path = write(tmp_path / "ac.txt", " frequency v(a) v(a)\n 0 1 0\n 1e9 0.5 -0.5\n")
    frequency, values = channel_check.read_ac(path, 1)
    assert values[1, 0] == 0.5 - 0.5j
    with pytest.raises(ChannelCheckError, match="columns"):
        channel_check.read_ac(path, 3)


def test_cpu_time_missing_from_log():
    assert channel_check.read_cpu_seconds("Transient analysis time = 1.5\n") == 1.5
    with pytest.raises(ChannelCheckError, match="transient analysis time"):
        channel_check.read_cpu_seconds("no timing here")


def test_missing_model_fails(tmp_path):
    with pytest.raises(ChannelCheckError):
        channel_check.run_check(tmp_path / "absent.spice", tmp_path)


# MODEL

@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    return channel_check.run_check(channel_check.MODEL, tmp_path_factory.mktemp("channel"))


def test_insertion_loss(figures):
    assert abs(figures["s21_1g_db"] + 3.0) <= 0.3


@pytest.mark.parametrize("side", ["left", "right"])
def test_far_end_coupling(figures, side):
    assert abs(figures[f"fext_{side}_1g_db"] + 25.0) <= 1.0


def test_delay(figures):
    assert abs(figures["delay_1g_ps"] - 160) <= 10


def test_pulse_matches_ac(figures):
    assert abs(figures["pulse_peak_error_pct"]) <= 3
    assert figures["pulse_rms_error_pct"] <= 2
    assert abs(figures["pulse_lag_ps"]) <= 2
