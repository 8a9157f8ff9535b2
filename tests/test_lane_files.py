import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from reef_bench.codes import check_codes
from reef_bench.deck import PROBES, DeckSettings, write_deck
from reef_bench.stimulus import clock_pwl, code_bits, data_pwl
from reef_bench.waveform import WaveformError, read_wrdata

NAMES = {"a": "v(a)", "b": "i(vb)"}


def write(path, text):
    path.write_text(text)
    return path


# WAVEFORM FILES

def test_reads_columns_in_order(tmp_path):
    path = write(tmp_path / "w.txt", " time v(a) i(vb)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    waves = read_wrdata(path, NAMES)
    assert np.allclose(waves["time"], [0, 1e-9, 2e-9])
    assert np.allclose(waves["b"], [2, 4, 6])


def test_missing_file(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_garbled_line_is_named(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) i(vb)\n0 1 2\n1e-9 3 x4\n2e-9 5 6\n")
    with pytest.raises(WaveformError, match="line 3"):
        read_wrdata(path, NAMES)


def test_short_line_is_named(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) i(vb)\n0 1 2\n1e-9 3 4\n2e-9 5\n")
    with pytest.raises(WaveformError, match="line 4: 2 fields"):
        read_wrdata(path, NAMES)


def test_wrong_header_width(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a)\n0 1\n1e-9 3\n")
    with pytest.raises(WaveformError, match="header"):
        read_wrdata(path, NAMES)


def test_columns_in_the_other_order_fail(tmp_path):
    path = write(tmp_path / "w.txt", "time i(vb) v(a)\n0 1 2\n1e-9 3 4\n")
    with pytest.raises(WaveformError, match="expected time v\\(a\\) i\\(vb\\)"):
        read_wrdata(path, NAMES)


def test_time_running_backwards(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) i(vb)\n0 1 2\n2e-9 3 4\n1e-9 5 6\n")
    with pytest.raises(WaveformError, match="backwards"):
        read_wrdata(path, NAMES)


def test_nan_value(tmp_path):
    path = write(tmp_path / "w.txt", "time v(a) i(vb)\n0 1 2\n1e-9 nan 4\n")
    with pytest.raises(WaveformError, match="not finite"):
        read_wrdata(path, NAMES)


# CODES

FULL = {"deskew": 70, "trim_even": 35, "trim_odd": 4, "clock_phase_ps": -120,
        "threshold_even_mv": 6.5, "threshold_odd_mv": -2.0}


def test_codes_checked_and_typed():
    codes = check_codes(dict(FULL), "test")
    assert (codes.deskew, codes.trim_even, codes.trim_odd) == (70, 35, 4)
    assert codes.clock_phase_ps == -120.0 and isinstance(codes.clock_phase_ps, float)
    assert (codes.threshold_even_mv, codes.threshold_odd_mv) == (6.5, -2.0)


@pytest.mark.parametrize("change, message", [
    ({"deskew": 128}, "deskew"),
    ({"trim_odd": -1}, "trim_odd"),
    ({"trim_odd": True}, "trim_odd"),
    ({"trim_even": 3.0}, "trim_even"),
    ({"clock_phase_ps": float("nan")}, "clock_phase_ps"),
    ({"clock_phase_ps": True}, "clock_phase_ps"),
    ({"clock_phase_ps": "-120"}, "clock_phase_ps"),
    ({"threshold_odd_mv": 1e6}, "threshold_odd_mv"),
    ({"deskw": 3}, "unknown"),
    ({"threshold_even_mv": None}, "missing keys threshold_even_mv"),
])
def test_codes_rejected(change, message):
    entry = dict(FULL)
    entry.update(change)
    entry = {key: value for key, value in entry.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        check_codes(entry, "test")


def test_codes_must_be_a_table():
    with pytest.raises(ValueError, match="not a table"):
        check_codes([70, 35], "test")
    with pytest.raises(ValueError, match="missing keys"):
        check_codes({}, "test")


# STIMULUS AND DECK

def test_pwl_edge_midpoints_on_bit_boundaries():
    points = data_pwl([0, 1, 1, 0], 500e-12, 60e-12, 0.2, start=1e-9)
    assert points[0] == (0.0, -0.1)
    assert points[1] == pytest.approx((1.47e-9, -0.1))
    assert points[2] == pytest.approx((1.53e-9, 0.1))
    assert points[3] == pytest.approx((2.47e-9, 0.1))
    assert points[4] == pytest.approx((2.53e-9, -0.1))
    assert points[-1] == pytest.approx((3e-9, -0.1))


def test_clock_starts_at_its_mean_and_keeps_the_phase():
    points = clock_pwl(1e-9, 850e-12, 60e-12, 0.2, 3e-9)
    assert points[0] == (0.0, 0.0)
    assert points[1] == pytest.approx((320e-12, 0.0))
    assert points[2] == pytest.approx((380e-12, -0.1))
    rising = [later[0] - 30e-12 for earlier, later in zip(points, points[1:])
              if later[1] > earlier[1] and later[1] == 0.1]
    assert rising == pytest.approx([0.85e-9, 1.85e-9, 2.85e-9])


def test_code_bits_least_significant_first():
    assert code_bits(37, 7) == [1, 0, 1, 0, 0, 1, 0]
    with pytest.raises(ValueError):
        code_bits(64, 6)


def test_deck_contents():
    settings = DeckSettings(
        root="/project", header="/run/header.spice", netlist="/run/cells.spice",
        waveform="waves.txt", victim_bits=[0, 1] * 10, left_bits=[1, 0] * 10,
        right_bits=[1] * 20, deskew=5, trim_even=32, trim_odd=1, clock_phase=250e-12)
    deck = write_deck(settings)
    lines = deck.splitlines()

    assert lines[0] and not lines[0].startswith((".", "*"))
    for path in ("/run/header.spice", "/run/cells.spice", "/project/circuits/clkslice.spice",
                 "/project/circuits/lane.spice", "/project/benches/channel.spice"):
        assert f".include {path}" in lines
    assert "set num_threads=1" in lines
    assert "tran 1p 10n 0 20p" in lines
    assert "vd0 d0 0 {vdd}" in lines and "vd1 d1 0 0" in lines and "vd2 d2 0 {vdd}" in lines
    assert "vte5 te5 0 {vdd}" in lines and "vte0 te0 0 0" in lines and "vto0 to0 0 {vdd}" in lines
    clock = deck[deck.index("vclock"):deck.index("rclock")]
    assert "+ 0.000p 0\n+ 220.000p 0\n+ 280.000p 0.1\n+ 720.000p 0.1\n+ 780.000p -0.1\n" in clock
    assert "vdd_ip vdd_ip 0 {vdd}" in lines
    assert any(line.startswith("wrdata waves.txt") and line.count("(") == len(PROBES)
               for line in lines)
    assert lines[-1] == ".end"
