import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from reef_bench.energy import energy_per_bit
from reef_bench.eye import centre_offset, eye_at, fold, largest_gap
from reef_bench.signals import crossings, time_mean

UI = 500e-12


# CROSSINGS

def test_crossings_interpolate_and_split_by_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 1.0, -1.0, 0.5])
    assert np.allclose(crossings(time, values, 0.5, +1), [0.5, 4.0])
    assert np.allclose(crossings(time, values, 0.5, -1), [2.25])
    assert np.allclose(crossings(time, values, 0.5), [0.5, 2.25, 4.0])


# EYE WIDTH

def test_largest_gap_inside_the_ui():
    eye = largest_gap(np.array([10, 20, 400, 410]) * 1e-12, UI)
    assert eye.width == pytest.approx(380e-12)
    assert eye.centre == pytest.approx(210e-12)


def test_largest_gap_across_the_ui_boundary():
    eye = largest_gap(np.array([100, 130, 150]) * 1e-12, UI)
    assert eye.width == pytest.approx(450e-12)
    assert eye.centre == pytest.approx(375e-12)


def test_eye_width_from_crossings_shifted_both_ways():
    # Crossings at +x and -x about the nominal edge, fed in both orders.
    edges = np.arange(0, 40) * 1e-9
    for spread in (30e-12, 70e-12):
        nominal = edges[1:-1] + 100e-12
        late = nominal + spread
        early = nominal + UI - spread
        for times in (np.concatenate((late, early)), np.concatenate((early, late))):
            eye = eye_at(times, edges, UI)
            assert eye.width == pytest.approx(UI - 2 * spread)
            assert eye.centre == pytest.approx(100e-12 + UI / 2)


def test_fold_uses_latest_edge_and_drops_early_times():
    edges = np.array([1e-9, 2e-9])
    phases = fold(np.array([0.5e-9, 1.1e-9, 1.7e-9, 2.05e-9]), edges, UI)
    assert np.allclose(phases, [100e-12, 200e-12, 50e-12])


def test_no_crossing_is_a_closed_eye():
    assert largest_gap(np.array([]), UI).width == 0.0


def test_centre_offset_sign_and_wrap():
    eye = largest_gap(np.array([100e-12]), UI)       # centre at 350 ps
    assert centre_offset(eye, 0.0, UI) == pytest.approx(150e-12)
    assert centre_offset(eye, 300e-12, UI) == pytest.approx(-50e-12)
    assert centre_offset(eye, 380e-12, UI) == pytest.approx(30e-12)


# ENERGY

def test_time_mean_on_an_uneven_grid():
    time = np.array([0.0, 1.0, 1.5, 4.0])
    values = np.array([0.0, 2.0, 2.0, 2.0])
    assert time_mean(time, values, 0.0, 4.0) == pytest.approx((1.0 + 6.0) / 4.0)
    assert time_mean(time, values, 0.5, 1.0) == pytest.approx(1.5)


def test_time_mean_rejects_window_outside():
    with pytest.raises(ValueError):
        time_mean(np.array([0.0, 1.0]), np.array([1.0, 1.0]), 0.5, 2.0)


def test_energy_per_bit_from_source_current():
    time = np.linspace(0, 100e-9, 1001)
    current = np.where(time < 50e-9, -20e-3, -10e-3)    # source delivering 20 mA, then 10 mA
    energy = energy_per_bit(time, current, 1.8, 2e9, 60e-9, 100e-9)
    assert energy == pytest.approx(1.8 * 10e-3 / 2e9)
    energy = energy_per_bit(time, current, 1.8, 2e9, 0.0, 100e-9)
    assert energy == pytest.approx(1.8 * 15e-3 / 2e9, rel=1e-3)
