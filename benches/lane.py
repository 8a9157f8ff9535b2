#!/usr/bin/env python3
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).absolute().parent))

from reef_bench import ngspice
from reef_bench.bits import LOCK_BITS, check_words, sample_words
from reef_bench.deck import (PROBES, SETTLE_NODES, UNIT_INTERVAL, WORD_BITS, DeckSettings,
                             front_end_deck, write_deck)
from reef_bench.energy import energy_per_bit
from reef_bench.eye import centre_offset, circular_mean, eye_at, fold
from reef_bench.prbs import PERIOD, prbs7
from reef_bench.signals import crossings, time_mean
from reef_bench.waveform import WaveformError, read_wrdata

ROOT = Path(__file__).absolute().parent.parent
BITS_SIMULATED = 368
SETTLE_BITS = 60
SERVO_TOLERANCE = 5e-3
MEAN_TOLERANCE = 10e-3
BIT_RATE = 1 / UNIT_INTERVAL

# Fixed PRBS7 seeds, one for each far-end lane
VICTIM_SEED = 0x01
LEFT_SEED = 0x2A
RIGHT_SEED = 0x55


class BenchError(Exception):
    pass


def run_ngspice(folder, deck_name, log_name):
    try:
        cpu, _ = ngspice.run(folder, deck_name, log_name)
    except ngspice.NgspiceError as error:
        raise BenchError(str(error)) from None
    return cpu


OPERATING_POINT = re.compile(r"^\s*front_end_(\w+)\s*=\s*(\S+)\s*$")


def read_operating_point(path):
    """Levels of the settling nodes from the stand-alone front-end log, in volts."""
    levels = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = OPERATING_POINT.match(line)
        if match:
            try:
                levels[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{path}: cannot read {line.strip()!r}") from None
    missing = [name for name in SETTLE_NODES if name not in levels]
    if missing:
        raise BenchError(f"{path} gives no level for {', '.join(missing)}")
    for name in SETTLE_NODES:
        if not np.isfinite(levels[name]):
            raise BenchError(f"{path}: level of {name} is not finite")
    return levels


def settling(waves, levels, start, stop):
    """Time after which the servo node stays within SERVO_TOLERANCE of the stand-alone
    operating point, and the largest error from then to stop.

    The pad and ref carry the data and its rectified ripple, so their means over the
    counted span stand for their levels, within MEAN_TOLERANCE. A lane that does not
    settle by stop counts from stop, so no bit is compared.
    """
    time = waves["time"]
    settled = start
    outside = np.nonzero(np.abs(waves["servo"] - levels["servo"]) > SERVO_TOLERANCE)[0]
    if len(outside):
        settled = max(settled, time[min(outside[-1] + 1, len(time) - 1)])
    settled = min(settled, stop)

    counted = time >= settled
    errors = [np.max(np.abs(waves["servo"][counted] - levels["servo"])) / SERVO_TOLERANCE]
    if settled < stop:
        for name in ("pad", "ref"):
            error = abs(time_mean(time, waves[name], settled, stop) - levels[name])
            errors.append(error / MEAN_TOLERANCE)
    if max(errors) > 1.0:
        settled = stop
    return settled, max(errors)


def measure(waves, vdd, thresholds, stop, levels):
    """Figures of one lane run. thresholds are the trimmed even and odd slicer thresholds in volts."""
    time = waves["time"]
    if time[-1] < stop - 1e-12:
        raise WaveformError(f"waveform stops at {time[-1] * 1e9:.3f} ns, "
                            f"before the end of the run at {stop * 1e9:.3f} ns")
    figures = {}

    # SETTLING
    # No bit counts before the front end sits at its stand-alone operating point.
    settle, settle_error = settling(waves, levels, SETTLE_BITS * UNIT_INTERVAL, stop)
    figures["settle_ns"] = settle * 1e9
    figures["settle_error_pct"] = settle_error * 100

    # BITS
    edges, words = sample_words(time, [waves[name] for name in WORD_BITS],
                                waves["word_clk"], vdd / 2, start=settle)
    pattern = prbs7(VICTIM_SEED, PERIOD)
    result = check_words(words, pattern)
    # A lane that never settles or locks has every bit after the floor counted as an error
    sent_after_settling = BITS_SIMULATED - SETTLE_BITS
    figures["locked"] = int(result.locked)
    if result.locked:
        figures["bit_errors"] = result.errors
        figures["bits_checked"] = result.checked
    else:
        # A dead word clock delivers no bits, so never report fewer errors than bits sent
        figures["bit_errors"] = max(result.errors, sent_after_settling)
        figures["bits_checked"] = 0
        swapped = " (it locks with each bit pair swapped)" if result.swapped else ""
        print(f"lane: no lock in port order in {len(words)} words after {settle * 1e9:.1f} ns"
              f"{swapped}", file=sys.stderr)

    # EYE AT THE SLICER INPUT
    differential = waves["outp"] - waves["outn"]
    after = time >= settle
    even_edges = crossings(time, waves["clk"], vdd / 2, direction=+1)
    odd_edges = crossings(time, waves["clkb"], vdd / 2, direction=+1)
    odd_phase = circular_mean(fold(odd_edges[odd_edges >= settle], even_edges, UNIT_INTERVAL),
                              UNIT_INTERVAL)

    eyes = [eye_at(crossings(time[after], differential[after], level), even_edges, UNIT_INTERVAL)
            for level in thresholds]
    zero = eye_at(crossings(time[after], differential[after], 0.0), even_edges, UNIT_INTERVAL)
    figures["eye_width_even_ui"] = eyes[0].width / UNIT_INTERVAL
    figures["eye_width_odd_ui"] = eyes[1].width / UNIT_INTERVAL
    figures["eye_width_ui"] = min(eye.width for eye in eyes) / UNIT_INTERVAL
    figures["eye_width_zero_ui"] = zero.width / UNIT_INTERVAL

    # Each slicer's clock edge against the centre of the eye at its own threshold
    if all(eye.count for eye in eyes) and np.isfinite(odd_phase):
        even = centre_offset(eyes[0], 0.0, UNIT_INTERVAL)
        odd = centre_offset(eyes[1], odd_phase, UNIT_INTERVAL)
        figures["even_centre_offset_ps"] = even * 1e12
        figures["odd_centre_offset_ps"] = odd * 1e12
        figures["centre_skew_ps"] = abs(even - odd) * 1e12
    else:
        print("lane: no eye crossings or no slicer clock, so no centre offsets", file=sys.stderr)

    # ENERGY OVER THE COMPARED WORDS
    start, end = SETTLE_BITS * UNIT_INTERVAL, stop
    if result.locked and result.checked:
        first_word = (result.lock_index + LOCK_BITS) // 8
        if first_word < len(edges) - 1:
            start, end = edges[first_word], edges[-1]
    energy = energy_per_bit(time, waves["supply_current"], vdd, BIT_RATE, start, end)
    figures["energy_pj_per_bit"] = energy * 1e12
    return figures


def run_lane(folder, vdd, header, netlist, codes):
    """The transistor lane on the given codes. Returns its figures."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise BenchError(f"{path} is missing")

    settings = DeckSettings(
        root=str(ROOT), header=str(header), netlist=str(netlist), waveform="lane_waves.txt",
        victim_bits=prbs7(VICTIM_SEED, BITS_SIMULATED),
        left_bits=prbs7(LEFT_SEED, BITS_SIMULATED),
        right_bits=prbs7(RIGHT_SEED, BITS_SIMULATED),
        deskew=codes.deskew, trim_even=codes.trim_even, trim_odd=codes.trim_odd,
        clock_phase=codes.clock_phase_ps * 1e-12)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "front_end.spice").write_text(front_end_deck(settings))
    cpu = run_ngspice(folder, "front_end.spice", "front_end_ngspice.log")
    levels = read_operating_point(folder / "front_end_ngspice.log")

    (folder / "lane.spice").write_text(write_deck(settings))
    cpu += run_ngspice(folder, "lane.spice", "lane_ngspice.log")

    waves = read_wrdata(folder / settings.waveform, PROBES)
    thresholds = (codes.threshold_even_mv * 1e-3, codes.threshold_odd_mv * 1e-3)
    figures = {"bits_simulated": BITS_SIMULATED, "lane_cpu_seconds": cpu}
    figures.update(measure(waves, vdd, thresholds, settings.stop, levels))
    return figures
