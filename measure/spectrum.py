import math

import numpy as np


def sndr(codes, cycles):
    """SNDR in dB of a coherently sampled sine, rectangular window."""
    x = np.asarray(codes, dtype=float)
    n = x.size
    if x.ndim != 1 or n < 4 or n & (n - 1):
        raise ValueError(f"the record length must be a power of two, got {n}")
    if not np.all(np.isfinite(x)):
        raise ValueError("the record contains NaN or inf")
    if not float(cycles).is_integer():
        raise ValueError(f"cycles must be an integer, got {cycles}")
    cycles = int(cycles)
    if not 1 <= cycles < n // 2:
        raise ValueError(f"cycles must lie in 1..{n // 2 - 1} for {n} samples, got {cycles}")
    common = math.gcd(cycles, n)
    if common != 1:
        raise ValueError(
            f"{cycles} cycles in {n} samples is not coherent, they share the factor {common}"
        )
    if np.ptp(x) == 0:
        raise ValueError("the record is constant, there is no signal")

    # one-sided power spectrum
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    power[1 : n // 2] *= 2  # the nyquist bin has no mirror image, so it is not doubled

    signal = power[cycles]
    noise = power[1:].sum() - signal
    if noise == 0:
        return math.inf
    return float(10 * np.log10(signal / noise))


def enob(sndr_db):
    return (sndr_db - 1.76) / 6.02
