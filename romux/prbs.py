"""PRBS7 bit streams and their 16-bit data words."""

import numpy as np


def prbs7(count, seed=0x7F):
    """First count bits of PRBS7 (x^7 + x^6 + 1) as an array of 0 and 1.

    Every output bit is the feedback bit, so b[n] = b[n-6] xor b[n-7], and
    the seed holds b[-1] in bit 0 up to b[-7] in bit 6.
    """
    if not 0 < seed < 0x80:
        raise ValueError(f"seed {seed:#x} is not a nonzero 7-bit state")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def pack_words(bits, width=16):
    """Split a serial stream into words, one row per word.

    Column j of a row is data[width - 1 - j], so a row reads data15 ... data0
    in the order the bits are sent.
    """
    bits = np.asarray(bits, dtype=np.int8)
    if bits.ndim != 1 or len(bits) % width:
        raise ValueError(f"{bits.size} bits do not make whole {width}-bit words")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    return bits.reshape(-1, width)


def unpack_words(words):
    """Serial stream of rows made by pack_words."""
    return np.asarray(words, dtype=np.int8).reshape(-1)


def word_values(words):
    """Integer value of each row, data15 being the most significant bit."""
    words = np.asarray(words, dtype=np.int64)
    weights = 1 << np.arange(words.shape[1] - 1, -1, -1)
    return words @ weights


def value_words(values, width=16):
    """Rows for integer word values, the inverse of word_values."""
    values = np.asarray(values, dtype=np.int64)
    if np.any((values < 0) | (values >= 1 << width)):
        raise ValueError(f"word value out of range for {width} bits")
    shifts = np.arange(width - 1, -1, -1)
    return ((values[:, None] >> shifts) & 1).astype(np.int8)


def prbs31(count, seed=0x7FFFFFFF):
    """First count bits of PRBS31 (x^31 + x^28 + 1), b[n] = b[n-28] xor b[n-31], seeded as prbs7 is."""
    if not 0 < seed < 1 << 31:
        raise ValueError(f"seed {seed:#x} is not a nonzero 31-bit state")
    history = np.array([(seed >> (30 - age)) & 1 for age in range(31)], dtype=np.int8)
    bits = np.empty(count + 31, dtype=np.int8)
    bits[:31] = history

    # 28 bits at a time, the distance to the nearer tap
    for start in range(31, count + 31, 28):
        stop = min(start + 28, count + 31)
        bits[start:stop] = bits[start - 28:stop - 28] ^ bits[start - 31:stop - 31]
    return bits[31:]
