"""Incremental decoding of the second-order bitstream, and the ideal loop behind it."""

import numpy as np

K1 = 0.25
B = 2 / 3
K2 = 0.5


def weights(cycles, k1=K1, b=B):
    """Weight of each bit of an incremental conversion of this many cycles, first bit first."""
    n = np.arange(cycles)
    return k1 * (cycles - 1 - n) + b


def decode(bits, k1=K1, b=B):
    """The ratio mu that a conversion started from reset states reports."""
    bits = np.asarray(bits, dtype=float)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError("a conversion needs at least one bit")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be 0 or 1")
    w = weights(bits.size, k1, b)
    return float(np.dot(w, bits) / w.sum())


def mu_of(vbe, dvbe, alpha):
    """mu = alpha*dVBE / (VBE + alpha*dVBE)."""
    return alpha * dvbe / (vbe + alpha * dvbe)


def modulate(vbe, dvbe, alpha, cycles, k1=K1, b=B, k2=K2, offset2=0.0):
    """Bits of the ideal loop from reset states; offset2 is integrator 2's input offset in volts."""
    w1 = w2 = 0.0
    bits = np.zeros(cycles, dtype=int)
    for n in range(cycles):
        bits[n] = w2 > 0
        e = -vbe if bits[n] else alpha * dvbe
        w1, w2 = w1 + k1 * e, w2 + k2 * (w1 + b * e + offset2)
    return bits
