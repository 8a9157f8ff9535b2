from dataclasses import dataclass

import numpy as np

from .signals import crossings

LOCK_BITS = 32
PORT_ORDER = (0, 1, 2, 3, 4, 5, 6, 7)
PAIR_SWAPPED = (1, 0, 3, 2, 5, 4, 7, 6)


def sample_words(time, word_bits, word_clk, level, start=0.0):
    """Word bits w0..w7 at each rising edge of word_clk after start.

    Returns the edge times and an array of shape (edges, 8) of 0 and 1.
    """
    edges = crossings(time, word_clk, level, direction=+1)
    edges = edges[edges >= start]
    words = np.array([np.interp(edges, time, signal) >= level for signal in word_bits],
                     dtype=int).T
    return edges, words.reshape(len(edges), len(word_bits))


def serialize(words, order):
    """Bits in time order, taking each word's bits in the given order."""
    return [int(word[index]) for word in words for index in order]


@dataclass
class Comparison:
    locked: bool
    offset: int          # received bit i is sent bit (i + offset) mod period
    lock_index: int      # first received bit of the lock window
    errors: int
    checked: int
    swapped: bool        # locks only with each bit pair swapped


def find_lock(received, pattern, window=LOCK_BITS):
    """First index where window received bits match the periodic pattern.

    Returns (index, offset) or None. A window of more than 7 bits matches at most
    one offset of a PRBS7 period.
    """
    period = len(pattern)
    repeated = list(pattern) * (window // period + 2)
    starts = {}
    for offset in range(period):
        starts.setdefault(tuple(repeated[offset:offset + window]), offset)

    for index in range(len(received) - window + 1):
        offset = starts.get(tuple(received[index:index + window]))
        if offset is not None:
            return index, (offset - index) % period
    return None


def compare(received, pattern, index, offset, window=LOCK_BITS):
    """Errors and count of the bits that follow the lock window."""
    period = len(pattern)
    errors = 0
    checked = 0
    for position in range(index + window, len(received)):
        checked += 1
        errors += received[position] != pattern[(position + offset) % period]
    return errors, checked


def check_words(words, pattern, window=LOCK_BITS):
    """Lock on the words in the port order (bit 0 first) and compare what follows.

    Without lock every received bit counts as an error and none as checked. A
    stream that locks only with the bits of each pair swapped is a wiring fault,
    not a lane that works, so it stays unlocked and is marked as swapped.
    """
    received = serialize(words, PORT_ORDER)
    lock = find_lock(received, pattern, window)
    if lock is None:
        swapped = find_lock(serialize(words, PAIR_SWAPPED), pattern, window) is not None
        return Comparison(False, 0, -1, len(words) * 8, 0, swapped)

    index, offset = lock
    errors, checked = compare(received, pattern, index, offset, window)
    return Comparison(True, offset, index, errors, checked, False)
