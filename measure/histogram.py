import numpy as np

from .transitions import CODES, TRANSITIONS, _codes


def sine_histogram_transitions(codes):
    """Transitions of a sine that overdrives both ends, in units of its amplitude about its centre.

    A sine spends a share of its time below level x equal to arccos(-x) / pi, so the share of
    samples below code k gives transition k as -cos(pi * share).
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("the record holds no codes")
    codes = _codes(codes)
    counts = np.bincount(codes, minlength=CODES)
    for end in (0, CODES - 1):
        if counts[end] == 0:
            raise ValueError(f"code {end} never appears, so the sine does not overdrive that end")
    below = np.cumsum(counts)[:TRANSITIONS] / codes.size
    return -np.cos(np.pi * below)
