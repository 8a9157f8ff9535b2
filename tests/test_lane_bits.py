import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "benches"))

from reef_bench.bits import (PAIR_SWAPPED, PORT_ORDER, check_words, compare, find_lock,
                             sample_words, serialize)
from reef_bench.prbs import PERIOD, prbs7

PATTERN = prbs7(0x01, PERIOD)


def periodic(offset, count):
    return [PATTERN[(offset + index) % PERIOD] for index in range(count)]


def words_from(bits, order):
    words = []
    for start in range(0, len(bits) - 7, 8):
        word = [0] * 8
        for position, index in enumerate(order):
            word[index] = bits[start + position]
        words.append(word)
    return np.array(words)


# PRBS7

def test_prbs7_period_and_balance():
    bits = prbs7(0x5A, 3 * PERIOD)
    assert bits[:PERIOD] == bits[PERIOD:2 * PERIOD]
    assert sum(bits[:PERIOD]) == 64
    assert all(bits[n] == bits[n - 6] ^ bits[n - 7] for n in range(7, len(bits)))


def test_prbs7_seeds_shift_one_sequence():
    other = prbs7(0x2A, PERIOD)
    assert other != PATTERN
    assert any(other == PATTERN[shift:] + PATTERN[:shift] for shift in range(PERIOD))


def test_prbs7_rejects_zero_seed():
    with pytest.raises(ValueError):
        prbs7(0, 10)


# LOCK AND COMPARE

def test_lock_at_offset_37():
    assert find_lock(periodic(37, 100), PATTERN) == (0, 37)


def test_lock_after_junk_reports_its_index():
    received = [0] * 10 + periodic(90, 100)
    index, offset = find_lock(received, PATTERN)
    assert index == 10
    assert received[index] == PATTERN[(index + offset) % PERIOD]


def test_one_flipped_bit_is_one_error():
    received = periodic(5, 300)
    received[200] ^= 1
    index, offset = find_lock(received, PATTERN)
    assert compare(received, PATTERN, index, offset) == (1, 300 - 32)


def test_all_zero_and_all_one_never_lock():
    assert find_lock([0] * 300, PATTERN) is None
    assert find_lock([1] * 300, PATTERN) is None


def test_check_words_in_port_order_with_one_error():
    bits = periodic(64, 320)
    bits[100] ^= 1
    result = check_words(words_from(bits, PORT_ORDER), PATTERN)
    assert result.locked and not result.swapped
    assert (result.errors, result.checked, result.offset) == (1, 288, 64)


def test_pair_swapped_stream_never_locks():
    bits = periodic(11, 320)
    words = words_from(bits, PAIR_SWAPPED)
    assert serialize(words, PAIR_SWAPPED) == bits
    result = check_words(words, PATTERN)
    assert not result.locked and result.swapped
    assert (result.errors, result.checked) == (320, 0)


def test_check_words_without_lock_counts_every_bit():
    result = check_words(np.zeros((40, 8), dtype=int), PATTERN)
    assert not result.locked
    assert (result.errors, result.checked) == (320, 0)


# WORD SAMPLING

def test_sample_words_takes_value_at_rising_edge():
    time = np.linspace(0, 20e-9, 20001)
    word_clk = np.where((time % 4e-9) < 2e-9, 0.0, 1.8)
    # w3 changes 50 ps after each rising edge, so the edge must see the old value
    w3 = np.where(((time - 2.05e-9) // 4e-9) % 2 == 0, 1.8, 0.0)
    w3[time < 2.05e-9] = 0.0
    signals = [np.zeros_like(time)] * 3 + [w3] + [np.full_like(time, 1.8)] * 4
    edges, words = sample_words(time, signals, word_clk, 0.9, start=3e-9)
    assert np.allclose(edges, [6e-9, 10e-9, 14e-9, 18e-9], atol=2e-12)
    assert words[:, 3].tolist() == [1, 0, 1, 0]
    assert words[:, 0].tolist() == [0] * 4 and words[:, 7].tolist() == [1] * 4
