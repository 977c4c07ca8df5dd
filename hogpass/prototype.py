"""Ideal LC prototype of the filter."""

import numpy as np
from scipy import signal

# Doubly terminated third-order Butterworth ladder, normalised to 1 rad/s
SOURCE_OHMS = 1.0
C1 = 1.0
L2 = 2.0
C3 = 1.0
LOAD_OHMS = 1.0


def ladder_tf(fc):
    """Numerator and denominator in s of V(load)/V(source), scaled to fc and to 0 dB at DC.

    Node 1 (C1) and node 3 (C3) joined by L2, each equation multiplied by s L2:
    V1 (s^2 L2 C1 + s L2/Rs + 1) - V3 = Vs s L2/Rs
    V3 (s^2 L2 C3 + s L2/RL + 1) - V1 = 0
    """
    if not np.isfinite(fc) or fc <= 0:
        raise ValueError(f"cutoff must be a positive frequency, not {fc}")
    node1 = np.array([L2 * C1, L2 / SOURCE_OHMS, 1.0])
    node3 = np.array([L2 * C3, L2 / LOAD_OHMS, 1.0])
    denominator = np.polysub(np.polymul(node1, node3), [1.0])
    numerator = np.array([L2 / SOURCE_OHMS, 0.0])

    # both carry a root at s = 0, which cancels
    if abs(denominator[-1]) > 1e-12:
        raise ValueError("ladder equations lost their common root at s = 0")
    numerator, denominator = numerator[:-1], denominator[:-1]

    # scale s to the cutoff and take out the ladder's own 6 dB loss
    omega = 2 * np.pi * fc
    order = len(denominator) - 1
    denominator = denominator / omega ** np.arange(order, -1, -1)
    numerator = numerator * denominator[-1] / numerator[-1]
    return numerator, denominator


def ladder_response(f, fc):
    """Complex response of the normalised prototype at the frequencies f (Hz)."""
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size == 0 or not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("frequencies must be a non-empty list of finite values of at least 0 Hz")
    numerator, denominator = ladder_tf(fc)
    _, response = signal.freqs(numerator, denominator, worN=2 * np.pi * f)
    return response
