"""Checks on what the logic sends: bit order, PRBS streams, word sequences and code bundles."""

import numpy as np

from romux import prbs

PRBS7_PERIOD = 127
TARGET_OHM = 50.0


class StreamError(ValueError):
    """A record that can't be checked."""


def bits_of(values, width):
    """Serial bits of words sent most significant bit first."""
    values = [int(value) for value in values]
    if any(value < 0 or value >= 1 << width for value in values):
        raise StreamError(f"a word does not fit {width} bits")
    shifts = np.arange(width - 1, -1, -1)
    return ((np.array(values, dtype=np.int64)[:, None] >> shifts) & 1).astype(np.int8).reshape(-1)


def halves_of(words):
    """data[15:0] values that carry 32-bit words, word[31:16] first."""
    halves = []
    for word in words:
        halves += [(int(word) >> 16) & 0xFFFF, int(word) & 0xFFFF]
    return halves


def prbs7_errors(bits):
    """Bits that differ from PRBS7 of romux.prbs at the offset the first seven bits give."""
    bits = np.asarray(bits, dtype=np.int8)
    if len(bits) < 7:
        raise StreamError("fewer than seven bits")
    period = prbs.prbs7(PRBS7_PERIOD)
    doubled = np.concatenate((period, period))
    starts = [n for n in range(PRBS7_PERIOD) if np.array_equal(doubled[n:n + 7], bits[:7])]
    if not starts:
        return len(bits)
    reference = np.resize(np.roll(period, -starts[0]), len(bits))
    return int(np.count_nonzero(reference != bits))


def prbs31_errors(bits):
    """Bits after the first 31 that break the PRBS31 recurrence."""
    bits = np.asarray(bits, dtype=np.int8)
    if len(bits) <= 31:
        raise StreamError("no more than 31 bits")
    return int(np.count_nonzero(bits[31:] != (bits[3:-28] ^ bits[:-31])))


def half_word_mismatches(received, first_high, sent):
    """For each received data[15:0] value, whether it breaks the run of sent 32-bit words.

    received starts with a word's first half when first_high is set, else with a second half. The
    run is placed by the first whole word received, so sent words must not repeat.
    """
    received = [int(half) for half in received]
    sent = [int(word) for word in sent]
    if len(set(sent)) != len(sent):
        raise StreamError("sent words repeat, so a run can't be placed")
    skip = 0 if first_high else 1
    if len(received) < skip + 2:
        raise StreamError("no whole word received")
    first_word = received[skip] << 16 | received[skip + 1]
    start = 2 * sent.index(first_word) - skip if first_word in sent else -1
    if start < 0:
        return [True] * len(received)
    expected = halves_of(sent)[start:start + len(received)]
    expected += [None] * (len(received) - len(expected))
    return [got != want for got, want in zip(received, expected)]


def half_word_errors(received, first_high, sent):
    return sum(half_word_mismatches(received, first_high, sent))


def mixed_bundles(offered, observed):
    """Observed code bundles that are not whole bundles offered earlier, in the order offered."""
    offered = [int(value) for value in offered]
    if not offered:
        raise StreamError("no bundle offered")
    position = 0
    mixed = 0
    for value in observed:
        try:
            position = offered.index(int(value), position)
        except ValueError:
            mixed += 1
    return mixed


def impedance_error(curves, code_up, code_down, temp_c):
    """Larger relative error of the driver's pull-up and pull-down impedance against 50 ohm."""
    up = curves.driver_up(code_up, temp_c)
    down = curves.driver_down(code_down, temp_c)
    return max(abs(up / TARGET_OHM - 1), abs(down / TARGET_OHM - 1))
