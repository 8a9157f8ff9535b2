import os
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).parent.parent / "benches"
sys.path.insert(0, str(BENCHES))

import lane
from reef_bench.bits import PORT_ORDER
from reef_bench.codes import check_codes
from reef_bench.deck import PROBES
from reef_bench.prbs import PERIOD, prbs7

VDD = 1.8
LEVELS = {"pad": 0.9, "ref": 0.901, "servo": 0.6}
STOP = lane.BITS_SIMULATED * lane.UNIT_INTERVAL


def synthetic_waves(flip_word=None, clock_edge=130e-12, odd_skew=10e-12):
    time = np.arange(0, round(STOP / 1e-12) + 1) * 1e-12
    waves = {"time": time}

    # Slicer clocks, even rising at clock_edge and odd half a period later plus skew
    waves["clk"] = np.where(((time - clock_edge) % 1e-9) < 0.5e-9, VDD, 0.0)
    waves["clkb"] = np.where(((time - clock_edge - 0.5e-9 - odd_skew) % 1e-9) < 0.5e-9, VDD, 0.0)

    # Differential input with 100 ps edges centred 350 ps into each UI
    bits = np.array(prbs7(0x33, lane.BITS_SIMULATED + 2))
    levels = np.where(bits == 1, 0.1, -0.1)
    boundaries = np.arange(1, len(bits)) * lane.UNIT_INTERVAL + 350e-12 - lane.UNIT_INTERVAL
    knots_t = np.ravel(np.column_stack((boundaries - 50e-12, boundaries + 50e-12)))
    knots_v = np.ravel(np.column_stack((levels[:-1], levels[1:])))
    differential = np.interp(time, knots_t, knots_v)
    waves["outp"] = 1.0 + differential / 2
    waves["outn"] = 1.0 - differential / 2

    # Words launched 100 ps after each word_clk rising edge at 2 ns + 4k ns
    pattern = prbs7(lane.VICTIM_SEED, PERIOD)
    waves["word_clk"] = np.where(((time - 2e-9) % 4e-9) < 2e-9, VDD, 0.0)
    word_index = np.floor((time - 2.1e-9) / 4e-9).astype(int)
    count = word_index.max() + 1
    words = np.array([[pattern[(8 * word + 19 + position) % PERIOD] for position in range(8)]
                      for word in range(count)])
    if flip_word is not None:
        words[flip_word, 5] ^= 1
    for position, index in enumerate(PORT_ORDER):
        column = np.where(word_index >= 0, words[np.maximum(word_index, 0), position], 0)
        waves[f"w{index}"] = column * VDD

    waves["supply_current"] = np.full_like(time, -10e-3)
    waves["pad"] = np.full_like(time, LEVELS["pad"]) + 0.02 * differential
    waves["ref"] = np.full_like(time, LEVELS["ref"])
    waves["servo"] = np.full_like(time, LEVELS["servo"])
    return waves


# MEASUREMENT ON SYNTHETIC WAVEFORMS

def test_measure_clean_lane():
    figures = lane.measure(synthetic_waves(), VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["locked"] == 1
    assert figures["bit_errors"] == 0
    assert figures["bits_checked"] >= 254
    assert figures["eye_width_zero_ui"] == pytest.approx(1.0, abs=0.01)
    assert figures["energy_pj_per_bit"] == pytest.approx(9.0)


def test_measure_one_error_and_trimmed_eye():
    figures = lane.measure(synthetic_waves(flip_word=30), VDD, (0.05, 0.05), STOP, LEVELS)
    assert figures["bit_errors"] == 1
    # 50 mV on a 200 mV edge of 100 ps moves rising and falling crossings 25 ps apart each way
    assert figures["eye_width_ui"] == pytest.approx(0.9, abs=0.01)
    # eye centre 470 ps after the even edge, odd edge 10 ps after it
    assert figures["even_centre_offset_ps"] == pytest.approx(30, abs=2)
    assert figures["odd_centre_offset_ps"] == pytest.approx(40, abs=2)
    assert figures["centre_skew_ps"] == pytest.approx(10, abs=2)


def test_measure_takes_the_narrower_eye_of_the_two_thresholds():
    for thresholds in ((0.05, 0.0), (0.0, 0.05)):
        figures = lane.measure(synthetic_waves(), VDD, thresholds, STOP, LEVELS)
        assert figures["eye_width_ui"] == pytest.approx(0.9, abs=0.01)
        widths = sorted((figures["eye_width_even_ui"], figures["eye_width_odd_ui"]))
        assert widths == pytest.approx([0.9, 1.0], abs=0.01)
    figures = lane.measure(synthetic_waves(), VDD, (0.05, 0.0), STOP, LEVELS)
    assert figures["eye_width_even_ui"] < figures["eye_width_odd_ui"]


def test_measure_stuck_words_count_every_bit_received():
    waves = synthetic_waves()
    for index in range(8):
        waves[f"w{index}"] = np.zeros_like(waves["time"])
    figures = lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["locked"] == 0 and figures["bits_checked"] == 0
    # words at 2 + 4k ns from the 30 ns settling floor to the end
    assert figures["bit_errors"] == 8 * len(np.arange(2e-9, STOP, 4e-9)[np.arange(2e-9, STOP, 4e-9) >= 30e-9])


def test_measure_dead_word_clock_counts_every_bit_sent():
    waves = synthetic_waves()
    waves["word_clk"] = np.zeros_like(waves["time"])
    figures = lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["locked"] == 0
    assert figures["bit_errors"] == lane.BITS_SIMULATED - lane.SETTLE_BITS
    assert figures["energy_pj_per_bit"] == pytest.approx(9.0)


def test_measure_rejects_short_waveform():
    waves = synthetic_waves()
    keep = waves["time"] < STOP / 2
    waves = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(lane.WaveformError, match="stops at"):
        lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)


# SETTLING

def test_settled_lane_counts_from_the_settling_floor():
    figures = lane.measure(synthetic_waves(), VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["settle_ns"] == pytest.approx(lane.SETTLE_BITS * 0.5)
    assert figures["settle_error_pct"] < 20


def test_slow_servo_delays_the_first_counted_bit():
    waves = synthetic_waves()
    # servo 20 mV high until 70 ns, then settled
    waves["servo"] = np.where(waves["time"] < 70e-9, LEVELS["servo"] + 0.02, LEVELS["servo"])
    figures = lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["settle_ns"] == pytest.approx(70.0, abs=0.01)
    early = lane.measure(synthetic_waves(), VDD, (0.0, 0.0), STOP, LEVELS)
    assert 0 < figures["bits_checked"] < early["bits_checked"]


def test_ref_ripple_about_its_level_is_settled():
    waves = synthetic_waves()
    waves["ref"] = waves["ref"] + 0.04 * (waves["outp"] - waves["outn"])
    figures = lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["settle_ns"] == pytest.approx(lane.SETTLE_BITS * 0.5)


def test_second_state_counts_no_bit():
    waves = synthetic_waves()
    waves["pad"] = waves["pad"] - 0.28
    figures = lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["settle_error_pct"] == pytest.approx(2800, rel=0.02)
    assert figures["settle_ns"] == pytest.approx(STOP * 1e9)
    assert figures["bits_checked"] == 0
    assert figures["bit_errors"] == lane.BITS_SIMULATED - lane.SETTLE_BITS


def test_ref_off_by_more_than_its_tolerance_counts_no_bit():
    waves = synthetic_waves()
    waves["ref"] = waves["ref"] + 0.012
    figures = lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)
    assert figures["settle_error_pct"] == pytest.approx(120, abs=1)
    assert figures["bits_checked"] == 0
    waves["ref"] = waves["ref"] - 0.004
    assert lane.measure(waves, VDD, (0.0, 0.0), STOP, LEVELS)["bits_checked"] > 0


def test_operating_point_log_must_hold_every_node(tmp_path):
    log = tmp_path / "front_end.log"
    log.write_text("front_end_pad = 0.9\nfront_end_ref = 0.901\nfront_end_servo = 0.6\n")
    assert lane.read_operating_point(log) == LEVELS
    log.write_text("front_end_pad = 0.9\nfront_end_ref = 0.901\n")
    with pytest.raises(lane.BenchError, match="servo"):
        lane.read_operating_point(log)
    log.write_text("front_end_pad = 0.9\nfront_end_ref = x\nfront_end_servo = 0.6\n")
    with pytest.raises(lane.BenchError, match="cannot read"):
        lane.read_operating_point(log)


# THE COMMAND WITH A FAKE SIMULATOR

CODES = check_codes({"deskew": 64, "trim_even": 0, "trim_odd": 0, "clock_phase_ps": 0.0,
                     "threshold_even_mv": 0.0, "threshold_odd_mv": 0.0}, "test")


def run_bench(tmp_path, script, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    # The stand-alone operating point comes first and always works here
    fake.write_text("#!/bin/sh\n"
                    "if [ \"$2\" = front_end.spice ]; then\n"
                    "  echo 'front_end_pad = 0.9'; echo 'front_end_ref = 0.9'; echo 'front_end_servo = 0.6'\n"
                    "  exit 0\nfi\n" + script)
    fake.chmod(0o755)
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    return lane.run_lane(tmp_path / "run", 1.8, header, header, CODES)


HEADER_LINE = "time " + " ".join(PROBES.values())
ONES = " ".join(["1"] * len(PROBES))


@pytest.mark.parametrize("script, message", [
    ("exit 1\n", "ngspice exited with 1"),
    ("echo 'doAnalyses: TRAN:  Timestep too small'\n", "exited with 0: doAnalyses"),
    ("echo 'Transient op started'\n", "no DC operating point"),
    ("echo 'Error: Could not find include file x.spice'; exit 1\n", "exited with 1: Error: Could"),
    ("exit 0\n", "lane_waves.txt is missing"),
    (f"printf '{HEADER_LINE}\\n' > lane_waves.txt\n"
     f"printf '0 {ONES}\\n' >> lane_waves.txt\n"
     f"printf '1e-12 {ONES[:-1]}1.0.3\\n' >> lane_waves.txt\n", "line 3"),
    (f"printf '{HEADER_LINE}\\n' > lane_waves.txt\n"
     f"printf '0 {ONES}\\n' >> lane_waves.txt\n"
     f"printf '1e-9 {ONES}\\n' >> lane_waves.txt\n", "stops at"),
])
def test_bench_fails_clearly(tmp_path, script, message, monkeypatch):
    with pytest.raises((lane.BenchError, lane.WaveformError)) as caught:
        run_bench(tmp_path, script, monkeypatch)
    assert message in str(caught.value)
    assert (tmp_path / "run" / "lane.spice").read_text().startswith("REEF lane")
