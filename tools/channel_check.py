#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "benches" / "channel.spice"

# REFERENCE SYSTEM
REFERENCE_OHMS = 50.0
PAD_FARADS = 200e-15

# AC GRID
AC_STEP_HZ = 5e6
AC_STOP_HZ = 20e9

# PULSE
PULSE_VOLTS = 1.0
PULSE_START = 100e-12
PULSE_EDGE = 60e-12
PULSE_WIDTH = 500e-12       # at 50 %, edges included
TRAN_STEP = 5e-12
TRAN_STOP = 200e-9
COMPARE_WINDOW = 20e-9
TIME_STEP = 1e-12           # of the inverse FFT after zero padding

CONDUCTORS = ("left", "victim", "right")


class ChannelCheckError(Exception):
    pass


# DECKS

def _channel_instance(label, driven):
    lines = []
    ports = []
    for end in ("near", "far"):
        for conductor in CONDUCTORS:
            ports.append(f"{label}_{conductor}_{end}")
    lines.append(f"x{label} {' '.join(ports)} 0 channel3")
    for conductor in CONDUCTORS:
        near = f"{label}_{conductor}_near"
        far = f"{label}_{conductor}_far"
        if conductor == driven:
            lines.append(f"r{label}_{conductor}_source {label}_{conductor}_source {near} {REFERENCE_OHMS:g}")
        else:
            lines.append(f"r{label}_{conductor}_source {near} 0 {REFERENCE_OHMS:g}")
        lines.append(f"r{label}_{conductor}_load {far} 0 {REFERENCE_OHMS:g}")
        lines.append(f"c{label}_{conductor}_near {near} 0 {PAD_FARADS:g}")
        lines.append(f"c{label}_{conductor}_far {far} 0 {PAD_FARADS:g}")
    return lines


def ac_deck(model, data_file, step=AC_STEP_HZ, stop=AC_STOP_HZ):
    points = int(round(stop / step)) + 1
    lines = ["* channel3 AC, victim through and far-end coupling from both neighbours",
             f".include {model}"]
    for label, driven in (("thru", "victim"), ("fromleft", "left"), ("fromright", "right")):
        lines.append(f"v{label} {label}_{driven}_source 0 dc 0 ac 1")
        lines += _channel_instance(label, driven)
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"ac lin {points} 0 {stop:g}",
              f"wrdata {data_file} v(thru_victim_far) v(fromleft_victim_far) v(fromright_victim_far)",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def pulse_deck(model, data_file, step=TRAN_STEP, stop=TRAN_STOP):
    flat = PULSE_WIDTH - PULSE_EDGE
    lines = ["* channel3 pulse response of the victim",
             f".include {model}",
             f"vpulse pulse_victim_source 0 pulse(0 {PULSE_VOLTS:g} {PULSE_START:g} "
             f"{PULSE_EDGE:g} {PULSE_EDGE:g} {flat:g} 1)"]
    lines += _channel_instance("pulse", "victim")
    lines += [".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              f"tran {step:g} {stop:g} 0 {step:g}",
              f"wrdata {data_file} v(pulse_victim_far)",
              "rusage trantime",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, folder, name):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ChannelCheckError(f"ngspice failed on {deck} (exit {result.returncode}), see {name}.log")
    return log


# READERS

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise ChannelCheckError(f"{path}: file is missing")
    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _is_number(fields[0]):
                continue
            if len(fields) != columns:
                raise ChannelCheckError(f"{path}:{number}: expected {columns} columns, found {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ChannelCheckError(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(rows) < 2:
        raise ChannelCheckError(f"{path}: fewer than two data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ChannelCheckError(f"{path}: contains a value that is not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ChannelCheckError(f"{path}: first column does not increase")
    return table


def _is_number(text):
    try:
        float(text)
        return True
    except ValueError:
        return False


def read_ac(path, signals):
    table = read_table(path, 1 + 2 * signals)
    frequency = table[:, 0]
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return frequency, values


def read_transient(path):
    table = read_table(path, 2)
    return table[:, 0], table[:, 1]


def read_cpu_seconds(log):
    match = re.search(r"Transient analysis time\s*=\s*([0-9.eE+-]+)", log)
    if not match:
        raise ChannelCheckError("ngspice log gives no transient analysis time")
    return float(match.group(1))


# FREQUENCY TO TIME

def trapezoid_spectrum(frequency, amplitude, start, edge, width):
    # Rectangle of the 50 % width convolved with a box of the edge time.
    centre = start + edge / 2 + width / 2
    shape = width * np.sinc(frequency * width) * np.sinc(frequency * edge)
    return amplitude * shape * np.exp(-2j * np.pi * frequency * centre)


def pulse_from_transfer(frequency, transfer, amplitude, start, edge, width,
                        step=None, time_step=TIME_STEP):
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency[0] != 0:
        raise ChannelCheckError("transfer function must start at 0 Hz")
    if step is None:
        step = float(np.min(np.diff(frequency)))
    count = int(np.floor(frequency[-1] / step)) + 1
    grid = np.arange(count) * step
    resampled = np.interp(grid, frequency, transfer.real) + 1j * np.interp(grid, frequency, transfer.imag)

    # Zero pad so that the time step is fine enough to see the peak.
    points = int(round(1 / (step * time_step)))
    points = max(points, 2 * (count - 1))
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:count] = resampled * trapezoid_spectrum(grid, amplitude, start, edge, width)
    waveform = np.fft.irfft(spectrum, n=points) * points * step
    time = np.arange(points) / (points * step)
    return time, waveform


def compare_waveforms(time, reference, other_time, other):
    # The second waveform is read at the reference instants, with no shift.
    inside = (time >= other_time[0]) & (time <= other_time[-1])
    if np.count_nonzero(inside) < 10:
        raise ChannelCheckError("waveforms hardly overlap in time")
    time = time[inside]
    reference = reference[inside]
    sampled = np.interp(time, other_time, other)
    peak_reference = reference[np.argmax(np.abs(reference))]
    peak_other = sampled[np.argmax(np.abs(sampled))]
    if peak_reference == 0:
        raise ChannelCheckError("reference waveform is zero")
    peak_error = peak_other / peak_reference - 1
    rms_error = np.sqrt(np.mean((sampled - reference) ** 2)) / abs(peak_reference)
    return {"peak_error": float(peak_error),
            "rms_error": float(rms_error),
            "lag": float(_lag(time, reference, sampled))}


def _lag(time, reference, other):
    # Circular correlation, padded to twice the length so that it equals the linear one.
    step = time[1] - time[0]
    points = 2 * len(reference)
    correlation = np.fft.irfft(np.fft.rfft(other, points) * np.conj(np.fft.rfft(reference, points)), points)
    index = int(np.argmax(correlation))
    offset = 0.0
    before, at, after = correlation[index - 1], correlation[index], correlation[(index + 1) % points]
    curvature = before - 2 * at + after
    if curvature != 0:
        offset = 0.5 * (before - after) / curvature
    if index >= points // 2:
        index -= points
    return (index + offset) * step


def magnitude_db(value):
    return 20 * np.log10(np.abs(value))


# CHECK

def ac_figures(model, folder, step=AC_STEP_HZ, stop=AC_STOP_HZ):
    data = Path(folder) / "channel_ac.txt"
    if data.exists():
        data.unlink()
    run_ngspice(ac_deck(model, data.name, step, stop), folder, "channel_ac")
    frequency, values = read_ac(data, 3)
    # The source is 1 V behind the reference resistor, so S21 = 2 V(far).
    return frequency, 2 * values


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise ChannelCheckError(f"no AC point at {target:g} Hz")
    return values[index]


def group_delay(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if not 0 < index < len(frequency) - 1:
        raise ChannelCheckError(f"no AC points either side of {target:g} Hz")
    turn = np.angle(values[index + 1] / values[index - 1])
    return -turn / (2 * np.pi * (frequency[index + 1] - frequency[index - 1]))


def run_check(model=MODEL, folder="/tmp/channel_check"):
    folder = Path(folder)
    frequency, sparams = ac_figures(model, folder)
    through, from_left, from_right = (sparams[:, index] for index in range(3))
    figures = {
        "s21_1g_db": float(magnitude_db(at_frequency(frequency, through, 1e9))),
        "fext_left_1g_db": float(magnitude_db(at_frequency(frequency, from_left, 1e9))),
        "fext_right_1g_db": float(magnitude_db(at_frequency(frequency, from_right, 1e9))),
        "delay_1g_ps": 1e12 * group_delay(frequency, through, 1e9),
    }

    data = folder / "channel_pulse.txt"
    if data.exists():
        data.unlink()
    log = run_ngspice(pulse_deck(model, data.name), folder, "channel_pulse")
    tran_time, tran_far = read_transient(data)
    figures["pulse_cpu_s"] = read_cpu_seconds(log)

    time, expected = pulse_from_transfer(frequency, through / 2, PULSE_VOLTS, PULSE_START,
                                         PULSE_EDGE, PULSE_WIDTH)
    window = time < COMPARE_WINDOW
    comparison = compare_waveforms(time[window], expected[window], tran_time, tran_far)
    figures["pulse_peak_v"] = float(np.max(np.abs(expected)))
    figures["pulse_peak_error_pct"] = 100 * comparison["peak_error"]
    figures["pulse_rms_error_pct"] = 100 * comparison["rms_error"]
    figures["pulse_lag_ps"] = 1e12 * comparison["lag"]
    return figures


def main():
    parser = argparse.ArgumentParser(description="AC and pulse check of the channel model")
    parser.add_argument("--model", default=str(MODEL))
    parser.add_argument("--folder", default=f"/tmp/channel_check_{os.getpid()}")
    arguments = parser.parse_args()
    try:
        figures = run_check(Path(arguments.model).resolve(), arguments.folder)
    except ChannelCheckError as error:
        print(f"channel check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
