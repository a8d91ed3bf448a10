import numpy as np
import pytest

from measure import dnl_inl
from measure.histogram import sine_histogram_transitions

SAMPLES = 1 << 16
CYCLES = 1021
LSB = 0.005


def quantised(transitions, amplitude=0.17, centre=0.80):
    vin = centre + amplitude * np.sin(2 * np.pi * CYCLES * np.arange(SAMPLES) / SAMPLES)
    return np.searchsorted(transitions, vin, side="right")


def ideal():
    return 0.64 + LSB * np.arange(1, 64)


def test_ideal_quantiser_gives_its_own_transitions():
    found = sine_histogram_transitions(quantised(ideal()))
    assert 0.17 * found + 0.80 == pytest.approx(ideal(), abs=0.03 * LSB)
    result = dnl_inl(found)
    assert result.dnl_lsb < 0.02
    assert result.inl_lsb < 0.02


def test_wide_code_shows_in_dnl():
    # code 20 half an LSB wider, the codes above moved up
    transitions = ideal()
    transitions[20:] += LSB / 2
    result = dnl_inl(sine_histogram_transitions(quantised(transitions)))
    assert result.dnl_code == 20
    assert result.dnl[19] == pytest.approx(0.5, abs=0.05)


def test_transitions_rise_with_the_sine_not_against_it():
    found = sine_histogram_transitions(quantised(ideal()))
    assert np.all(np.diff(found) > 0)
    assert found[0] < 0 < found[-1]


def test_missing_code_has_zero_width():
    transitions = ideal()
    transitions[30] = transitions[31]
    assert dnl_inl(sine_histogram_transitions(quantised(transitions))).missing_codes == 1


@pytest.mark.parametrize("amplitude", [0.15, 0.154])
def test_a_sine_inside_the_full_scale_is_refused(amplitude):
    with pytest.raises(ValueError, match="overdrive"):
        sine_histogram_transitions(quantised(ideal(), amplitude=amplitude))


@pytest.mark.parametrize("codes, message", [
    ([], "no codes"),
    ([0, 63, 64], "outside"),
    ([0.0, 63.0, 1.5], "integers"),
])
def test_garbled_records_are_refused(codes, message):
    with pytest.raises(ValueError, match=message):
        sine_histogram_transitions(np.array(codes))
