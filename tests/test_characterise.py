import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise as ch  # noqa: E402
from characterise import CharacterisationError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8


def square(time, rises, high, vdd=VDD, edge=20e-12):
    """A clock that rises at each time in rises and stays high for high, with linear edges."""
    values = np.zeros_like(time)
    for rise in rises:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - high) / edge + 0.5, 0, 1)
        values += vdd * (up - down)
    return values


# LOGS

def test_results_are_read_by_name():
    text = (CASES / "characterise_results_log.txt").read_text()
    values = ch.read_results(text, ["idle_output", "noise_rms"], "noise.sp")
    assert values == {"idle_output": -0.00135872, "noise_rms": 0.00188722}


def test_missing_measure_fails():
    text = (CASES / "characterise_results_log.txt").read_text()
    with pytest.raises(CharacterisationError, match="low_level is missing"):
        ch.read_results(text, ["low_level"], "front.sp")


@pytest.mark.parametrize("name, reason", [("common_mode", "not a number"),
                                          ("noise_rms", "not finite")])
def test_garbled_measure_fails(name, reason):
    text = (CASES / "characterise_garbled_log.txt").read_text()
    with pytest.raises(CharacterisationError, match=reason):
        ch.read_results(text, [name], "noise.sp")


def test_measure_printed_twice_fails():
    with pytest.raises(CharacterisationError, match="twice"):
        ch.read_results("result a 1\nresult a 2\n", ["a"], "x.sp")


def test_error_line_or_exit_code_fails():
    text = (CASES / "characterise_error_log.txt").read_text()
    with pytest.raises(CharacterisationError, match="no such vector"):
        ch.check_log(text, 0, "threshold0.sp")
    with pytest.raises(CharacterisationError, match="exited with 1"):
        ch.check_log((CASES / "characterise_results_log.txt").read_text(), 1, "noise.sp")
    ch.check_log((CASES / "characterise_results_log.txt").read_text(), 0, "noise.sp")


def test_stepping_failure_alone_passes_but_a_failed_measure_does_not():
    ch.check_log("Warning: gmin stepping failed\nNote: source stepping completed\n", 0, "clock.sp")
    with pytest.raises(CharacterisationError, match="failed"):
        ch.check_log("meas tran slicer_rise failed!\n", 0, "loads.sp")


def test_transient_operating_point_fails():
    with pytest.raises(CharacterisationError, match="no DC operating point"):
        ch.check_log("Warning: source stepping failed\nNote: Transient op started\n", 0, "clock.sp")


# WAVEFORMS

def test_waveform_short_of_its_stop_fails():
    with pytest.raises(CharacterisationError, match="before 2.000 ns"):
        ch.read_waves(CASES / "characterise_short_waves.txt", ["v(dist)", "v(clk)"], 2e-9, "deskew.sp")


def test_waveform_with_missing_column_or_file_fails():
    with pytest.raises(CharacterisationError, match="header"):
        ch.read_waves(CASES / "characterise_narrow_waves.txt", ["v(dist)", "v(clk)"], 1e-9, "deskew.sp")
    with pytest.raises(CharacterisationError, match="header"):
        ch.read_waves(CASES / "characterise_short_waves.txt", ["v(clk)", "v(dist)"], 2e-9, "deskew.sp")
    with pytest.raises(CharacterisationError, match="missing"):
        ch.read_waves(CASES / "no_such_waves.txt", ["v(dist)"], 1e-9, "deskew.sp")


# STEP AND PULSE RESPONSES

def test_step_response_samples_from_the_step_less_its_start():
    time = np.linspace(0, 10e-9, 1001)
    values = 5.0 + 2e9 * time             # 2 mV/ps
    step = ch.step_response(time, values, 1e-9, 3e-9, 1e-12)
    assert len(step) == 3000
    assert step[0] == 0.0
    assert step[100] == pytest.approx(0.2)
    assert step[2999] == pytest.approx(5.998)


def test_step_response_needs_its_whole_span():
    time = np.linspace(0, 3e-9, 301)
    with pytest.raises(CharacterisationError, match="waveform covers"):
        ch.step_response(time, time, 1e-9, 7e-9, 1e-12)


def test_pulse_peak_of_an_exponential_step():
    tau = 200.0
    samples = np.arange(4000)
    step = 1 - np.exp(-samples / tau)
    assert ch.pulse_peak(step, 500) == pytest.approx(1 - np.exp(-500 / tau), rel=1e-6)
    assert ch.pulse_peak(step, 250) == pytest.approx(1 - np.exp(-250 / tau), rel=1e-6)


# SLICER TRIM

def test_signed_trim_code():
    assert [ch.signed_trim(code) for code in (0, 5, 31, 32, 37, 63)] == [0, 5, 31, 0, -5, -31]
    with pytest.raises(ValueError):
        ch.signed_trim(64)


def linear_table(zero, up, down):
    return [zero + (up if ch.signed_trim(code) > 0 else down) * ch.signed_trim(code)
            for code in range(64)]


def test_trim_summary_takes_the_smaller_side_either_way():
    lsb, span = ch.trim_summary(linear_table(2.0, 4.0, 4.0))
    assert lsb == pytest.approx(4.0)
    assert span == pytest.approx(124.0)
    for up, down in ((3.0, 5.0), (5.0, 3.0)):
        lsb, span = ch.trim_summary(linear_table(0.0, up, down))
        assert lsb == pytest.approx(4.0)
        assert span == pytest.approx(93.0)


def test_threshold_table_takes_every_code_as_measured():
    measured = {code: 3.0 * (code if code < 32 else 32 - code) + 0.5 for code in range(64)}
    measured[48] = -40.0
    table = ch.threshold_table(measured, 800.0, 11)
    assert len(table) == 64
    assert table[5] == pytest.approx(15.5) and table[48] == -40.0 and table[37] == pytest.approx(-14.5)


def test_threshold_table_fails_on_a_missing_code_or_the_search_limit():
    measured = {code: 1.0 for code in range(64)}
    del measured[40]
    with pytest.raises(CharacterisationError, match="code 40 was not measured"):
        ch.threshold_table(measured, 800.0, 11)
    measured[40] = -799.9
    with pytest.raises(CharacterisationError, match="code 40 lies at the search limit"):
        ch.threshold_table(measured, 800.0, 11)


# DECISION TIME

def test_decision_time_after_the_chosen_edge():
    time = np.linspace(0, 2e-9, 20001)
    clock = square(time, [0.2e-9, 1.2e-9], 0.5e-9)
    output = square(time, [0.38e-9], 0.95e-9)        # low again at 1.33 ns
    assert ch.decision_time(time, clock, output, VDD / 2, 0, +1, 0.6e-9) == \
        pytest.approx(180e-12, abs=1e-13)
    assert ch.decision_time(time, clock, output, VDD / 2, 1, -1, 0.6e-9) == \
        pytest.approx(130e-12, abs=1e-13)
    assert ch.decision_time(time, clock, output, VDD / 2, 1, +1, 0.6e-9) is None
    with pytest.raises(CharacterisationError, match="rising edges"):
        ch.decision_time(time, clock, output, VDD / 2, 2, +1, 0.6e-9)


# CLOCK PATH

def test_latest_before_and_settled():
    events = np.array([1.0, 2.0, 3.0])
    assert np.allclose(ch.latest_before(events, np.array([2.5, 3.0, 9.0])), [2.0, 3.0, 3.0])
    assert np.isnan(ch.latest_before(events, np.array([0.5]))[0])
    assert ch.settled([5.0, 1.0, 1.2, 1.1], 3, 0.25, "x") == pytest.approx(1.1)
    with pytest.raises(CharacterisationError, match="not settled"):
        ch.settled([1.0, 1.5, 1.0], 3, 0.25, "x")
    with pytest.raises(CharacterisationError, match="needs 3"):
        ch.settled([1.0, 1.0], 3, 0.25, "x")


def test_deskew_table_and_its_checks():
    def delay(code):
        return 1e-9 + (code // 8) * 100e-12 + (code % 8) * 12e-12
    measured = {code: delay(code) for code in (0, 4, 64, 120, 127)}
    table, worst = ch.deskew_table(measured, (0, 8, 15), 4, (127,), 3e-12, "delay")
    assert table == pytest.approx([delay(code) for code in range(128)])
    assert worst == pytest.approx(0.0, abs=1e-18)

    measured[127] += 5e-12
    with pytest.raises(CharacterisationError, match="code 127"):
        ch.deskew_table(measured, (0, 8, 15), 4, (127,), 3e-12, "delay")
    del measured[64]
    with pytest.raises(CharacterisationError, match="code 64 was not measured"):
        ch.deskew_table(measured, (0, 8, 15), 4, (127,), 3e-12, "delay")


def deskew_waves(delay, high, late=0.0, extra=None):
    inputs = np.array(ch.deskew_input_rises())
    stop = inputs[-1] + 5e-9
    time = np.linspace(0, stop, int(round(stop / 0.5e-12)) + 1)
    outputs = inputs + delay
    outputs[-1] += late
    if extra is not None:
        outputs = np.sort(np.append(outputs, extra))
    return {"time": time, "dist": square(time, inputs, 0.5e-9),
            "clk": square(time, outputs, high), "clkb": square(time, outputs + high + 3e-12, 0.5e-9)}


def test_deskew_input_is_a_plain_clock():
    rises = np.array(ch.deskew_input_rises())
    assert len(rises) == ch.DESKEW_RISES
    assert np.allclose(np.diff(rises), 1e-9)
    assert ch.deskew_stop(127) > rises[-1] + 1.3e-9 + 127 * 16e-12 + 1.4e-9


@pytest.mark.parametrize("delay", [0.9e-9, 2.3e-9, 3.1e-9])
def test_measure_deskew_reads_delay_high_time_and_clkb(delay):
    result = ch.measure_deskew(deskew_waves(delay, 0.48e-9), VDD)
    assert result["delay"] == pytest.approx(delay, abs=1e-13)
    assert result["high"] == pytest.approx(0.48e-9, abs=1e-13)
    assert result["input_high"] == pytest.approx(0.5e-9, abs=1e-13)
    assert result["clkb_after"] == pytest.approx(3e-12, abs=1e-13)


def test_measure_deskew_fails_when_not_settled_or_short():
    with pytest.raises(CharacterisationError, match="not settled"):
        ch.measure_deskew(deskew_waves(2.3e-9, 0.48e-9, late=10e-12), VDD)
    with pytest.raises(CharacterisationError, match="needs 8 of each"):
        ch.measure_deskew({name: values[:16000] for name, values in
                           deskew_waves(2.3e-9, 0.48e-9).items()}, VDD)


def test_measure_deskew_pairs_rises_from_the_end():
    # an edge lost while the code loads does not move the measured delay
    waves = deskew_waves(2.3e-9, 0.48e-9)
    inputs = np.array(ch.deskew_input_rises())
    waves["clk"] = square(waves["time"], np.delete(inputs + 2.3e-9, 1), 0.48e-9)
    assert ch.measure_deskew(waves, VDD)["delay"] == pytest.approx(2.3e-9, abs=1e-13)


def test_measure_deskew_fails_on_a_late_extra_or_moved_edge():
    with pytest.raises(CharacterisationError, match="lost or gained"):
        ch.measure_deskew(deskew_waves(1.0e-9, 0.3e-9, extra=17.55e-9), VDD)
    waves = deskew_waves(1.0e-9, 0.3e-9)
    inputs = np.array(ch.deskew_input_rises())
    outputs = inputs + 1.0e-9
    outputs[-4] += 0.4e-9
    waves["clk"] = square(waves["time"], outputs, 0.3e-9)
    with pytest.raises(CharacterisationError, match="lost or gained"):
        ch.measure_deskew(waves, VDD)


def test_measure_clock_front_adds_both_hops():
    time = np.linspace(0, 20e-9, 40001)
    source_rises = 0.3e-9 + np.arange(20) * 1e-9
    source = square(time, source_rises, 0.5e-9, vdd=0.2) - 0.1
    front = square(time, source_rises + 0.35e-9, 0.5e-9, vdd=0.3) - 0.15
    dist = square(time, source_rises + 1.25e-9, 0.49e-9, edge=60e-12)
    result = ch.measure_clock_front({"time": time, "source": source, "front": front,
                                     "clk_dist": dist}, VDD)
    assert result["delay"] == pytest.approx(1.25e-9, abs=1e-13)
    assert result["high"] == pytest.approx(0.49e-9, abs=1e-13)
    assert result["rise_time"] == pytest.approx(36e-12, abs=1e-13)


def test_edge_time_of_a_ramp():
    time = np.linspace(0, 1e-9, 1001)
    values = np.clip((time - 0.2e-9) / 100e-12, 0, 1) * VDD
    assert ch.edge_time(time, values, VDD, 0.25e-9, +1) == pytest.approx(60e-12, abs=1e-14)


# PARAMETER FILE

def test_parameter_file_layout(tmp_path):
    figures = {"victim_step": [0.0, 1.5], "neighbour_step": [0.0, -0.25],
               "idle_output_mv": -1.25, "low_level_mv": -290.0, "noise_rms_mv": 1.9,
               "slicer_threshold_mv": [float(code) for code in range(64)],
               "decision_time": [(0.5, 190.0), (50.0, 160.0)],
               "deskew_delay_ps": [float(code) for code in range(128)],
               "clk_high_ps": [500.0] * 128, "clkb_rise_after_clk_fall_ps": 2.5,
               "decision_notes": ["+0.5 mV is not decided right"]}
    path = tmp_path / "params.txt"
    ch.write_params(path, "tt", ("extracted", ["preamp"]), figures)
    lines = {line.split()[0]: line.split()[1:] for line in path.read_text().splitlines()}
    assert lines["format"] == ["reef-params", "1"]
    assert lines["corner"] == ["tt"]
    assert lines["source"] == ["extracted"]
    assert "# extracted: preamp, every other cell schematic" in path.read_text().splitlines()
    assert lines["victim_step"] == ["2", "0.0000", "1.5000"]
    assert lines["neighbour_step"][2] == "-0.2500"
    assert lines["decision_time"] == ["2", "0.5", "190.00", "50", "160.00"]
    assert len(lines["slicer_threshold_mv"]) == 65
    assert len(lines["deskew_delay_ps"]) == 129 and lines["deskew_delay_ps"][-1] == "127.00"
    assert "# +0.5 mV is not decided right" in path.read_text().splitlines()


# NETLIST SOURCE

def test_source_names_the_extracted_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* preamp, extracted by the project\n* preamp\n"
                       ".subckt preamp in ref outp outn ibias vdd vss\n.ends\n* pad\n"
                       ".subckt pad pad vdd vss\n.ends\n")
    assert ch.netlist_source(netlist) == ("extracted", ["preamp"])


def test_source_of_an_all_schematic_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\n* preamp\n.subckt preamp in ref outp outn ibias vdd vss\n"
                       "* a comment that says extracted\n.ends\n")
    assert ch.netlist_source(netlist) == ("schematic", [])


def test_source_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(OSError):
        ch.netlist_source(tmp_path / "absent.spice")
