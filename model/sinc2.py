"""sinc2 decimation"""

import numpy as np

DECIMATION = 2500


class ModelError(Exception):
    """A model input that cannot be used."""


def weights(n=DECIMATION):
    """Taps 1, 2, ..., n, ..., 2, 1 over 2n - 1 clocks, summing to n squared."""
    if n < 1:
        raise ModelError("a sinc2 filter needs at least one clock")
    rising = np.arange(1, n + 1, dtype=np.int64)
    return np.concatenate([rising, rising[-2::-1]])


def check_bits(bits):
    """The bitstream as an integer array of zeros and ones."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0:
        raise ModelError("the bitstream must be a non-empty sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ModelError("a bit is neither 0 nor 1")
    return bits.astype(np.int64)


def code(bits, n=DECIMATION):
    """Integer sinc2 sum of the last 2n - 1 bits, the average times n squared."""
    bits = check_bits(bits)
    if len(bits) < 2 * n - 1:
        raise ModelError(f"{len(bits)} bits, a sinc2 of {n} clocks needs {2 * n - 1}")
    return int(np.dot(weights(n), bits[len(bits) - (2 * n - 1):]))


def codes(bits, n=DECIMATION, first=0):
    """Codes every n clocks, each over the 2n - 1 bits that end a window.

    The first code ends at bit first + 2n - 2, so it holds bits first to
    first + 2n - 2.
    """
    bits = check_bits(bits)
    ends = range(first + 2 * n - 2, len(bits), n)
    return [code(bits[:end + 1], n) for end in ends]


def average(bits, n=DECIMATION):
    """sinc2-weighted average of the last 2n - 1 bits."""
    return code(bits, n) / n ** 2
