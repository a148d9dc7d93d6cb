"""Pseudo-random bit sequences and 16-bit words."""

import numpy as np

# taps of x^n + x^m + 1, Fibonacci form
POLYNOMIALS = {7: (7, 6), 9: (9, 5), 11: (11, 9), 15: (15, 14), 23: (23, 18), 31: (31, 28)}

WORD_BITS = 16


def prbs(order, count, seed=None):
    """Return count bits of PRBS-order from a non-zero seed register."""
    if order not in POLYNOMIALS:
        raise ValueError(f"no PRBS{order} polynomial")
    length, tap = POLYNOMIALS[order]
    state = (1 << length) - 1 if seed is None else seed & ((1 << length) - 1)
    if state == 0:
        raise ValueError("a PRBS register must not start at zero")
    bits = np.empty(count, dtype=np.uint8)
    for k in range(count):
        new = ((state >> (length - 1)) ^ (state >> (tap - 1))) & 1
        state = ((state << 1) | new) & ((1 << length) - 1)
        bits[k] = new
    return bits


def words_from_bits(bits):
    """Pack bits into 16-bit words, the first bit of each group into d0."""
    bits = np.asarray(bits, dtype=np.uint8)
    if len(bits) % WORD_BITS:
        raise ValueError("bit count is not a whole number of words")
    return bits.reshape(-1, WORD_BITS)


def bits_from_words(words):
    """Serial order of a sequence of words, d0 of each word first."""
    return np.asarray(words, dtype=np.uint8).reshape(-1)
