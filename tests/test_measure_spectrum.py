import numpy as np
import pytest

from measure import enob, sndr

N = 128
CYCLES = 15
PHASE = 2 * np.pi * np.arange(N) / N


def test_ideal_6bit_quantised_sine():
    # -0.5 dBFS around mid-scale, mid-rise quantiser
    amplitude = 32 * 10 ** (-0.5 / 20)
    codes = np.floor(32 + amplitude * np.sin(CYCLES * PHASE))
    result = sndr(codes, CYCLES)

    assert abs(result - (6.02 * 6 + 1.76 - 0.5)) < 0.5
    assert 37.1 < result < 37.3
    assert 5.85 < enob(result) < 5.92


def test_second_harmonic_at_minus_20_dbc():
    samples = np.sin(CYCLES * PHASE) + 0.1 * np.sin(2 * CYCLES * PHASE + 0.3)
    assert sndr(samples, CYCLES) == pytest.approx(20.0, abs=0.05)


def test_nyquist_component_counts_once():
    # sine power 1/2, nyquist power 0.1**2 (no mirror image)
    samples = np.sin(CYCLES * PHASE) + 0.1 * (-1.0) ** np.arange(N)
    assert sndr(samples, CYCLES) == pytest.approx(10 * np.log10(50), abs=0.01)


def test_offset_is_removed():
    samples = np.sin(CYCLES * PHASE) + 0.1 * np.sin(3 * CYCLES * PHASE)
    assert sndr(samples + 40, CYCLES) == pytest.approx(20.0, abs=0.05)


@pytest.mark.parametrize(
    "length, cycles, message",
    [
        (100, 13, "power of two"),
        (128, 16, "not coherent"),
        (128, 64, "1..63"),
        (128, 0, "1..63"),
        (128, 15.5, "integer"),
    ],
)
def test_bad_record_is_rejected(length, cycles, message):
    samples = np.sin(2 * np.pi * 13 * np.arange(length) / length)
    with pytest.raises(ValueError, match=message):
        sndr(samples, cycles)


def test_nan_is_rejected():
    samples = np.sin(CYCLES * PHASE)
    samples[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        sndr(samples, CYCLES)


def test_constant_record_is_rejected():
    with pytest.raises(ValueError, match="constant"):
        sndr(np.full(N, 31), CYCLES)
