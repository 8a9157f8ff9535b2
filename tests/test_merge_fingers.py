import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402
from merge_fingers import NetlistError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "extracted_fingers.spice"


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


# KNOWN ANSWERS

def test_four_fingers_become_one_device_of_four():
    lines, before, after = merge_fingers.merge(CASE.read_text().splitlines())
    assert (before, after) == (5, 2)
    first = devices(lines)[0]
    assert first[1:6] == ["a", "g", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(first)
    assert values["m"] == "4" and values["mult"] == "4"
    assert float(values["w"]) == 5 and float(values["l"]) == 0.25


def test_turned_fingers_keep_their_drain_and_source_areas():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    values = parameters(devices(lines)[0])
    # drain a: 1.45 + 1.45 (X1's source) + 1.45 + 1.45 (X3's source); source vss: 1.45 + 2.9 + 1.45 + 1.45
    assert float(values["ad"]) == pytest.approx(5.8 / 4)
    assert float(values["as"]) == pytest.approx(7.25 / 4)
    assert float(values["ps"]) == pytest.approx((10.58 + 21.16 + 10.58 + 1400) / 4)


def test_another_length_stays_apart_and_the_rest_is_copied():
    lines, _, _ = merge_fingers.merge(CASE.read_text().splitlines())
    second = devices(lines)[1]
    assert second[1] == "b" and float(parameters(second)["l"]) == 1
    assert "X5 vdd b vss sky130_fd_pr__res_high_po w=0.5 l=50" in lines
    assert "Cw0 a b 1.5e-15" in lines and "Cw1 a vss 2.25e-15" in lines
    assert lines[-1] == ".ends cell"


def test_scale_suffixes():
    assert merge_fingers.number("1.4k", 1) == pytest.approx(1400)
    assert merge_fingers.number("2meg", 1) == pytest.approx(2e6)
    assert merge_fingers.number("3m", 1) == pytest.approx(3e-3)
    assert merge_fingers.number("5f", 1) == pytest.approx(5e-15)


# GARBLED INPUT

@pytest.mark.parametrize("change", [
    ("ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1", "ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5"),
    ("pd=1.4k", "pd=1.4q"),
    ("Cw1 a vss 2.25e-15", "Lw1 a vss 1n"),
    (".ends cell", ""),
    ("X5 vdd b vss", "+ X5 vdd b vss"),
])
def test_garbled_netlist_fails(change):
    old, new = change
    text = CASE.read_text()
    assert old in text
    with pytest.raises(NetlistError):
        merge_fingers.merge(text.replace(old, new).splitlines())


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        sys.argv = ["merge_fingers", str(tmp_path / "none.spice"), "--output", str(tmp_path / "out")]
        merge_fingers.main()
