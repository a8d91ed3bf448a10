import numpy as np
import pytest

from measure import dnl_inl

LSB = 0.005
K = np.arange(1, 64)


def ideal():
    return 0.64 + LSB * K


def from_widths(widths):
    # widths in LSB for inner codes 1..62
    return 0.64 + LSB * (1 + np.concatenate(([0.0], np.cumsum(widths))))


def test_ideal_transfer():
    result = dnl_inl(ideal(), lsb=LSB)
    assert np.all(np.abs(result.dnl) < 1e-9)
    assert np.all(np.abs(result.inl) < 1e-9)
    assert result.dnl.size == 62
    assert result.inl.size == 63
    assert result.missing_codes == 0
    assert result.lsb == pytest.approx(LSB, rel=1e-9)
    assert result.offset == pytest.approx(0.64, abs=1e-12)


def test_rms_about_the_line():
    # a pattern orthogonal to the best-fit line keeps its rms of 0.3 LSB
    pattern = np.sin(0.7 * K) + 0.5 * np.cos(2.1 * K)
    basis = np.column_stack([np.ones(63), K])
    pattern -= basis @ np.linalg.lstsq(basis, pattern, rcond=None)[0]
    pattern *= 0.3 / np.sqrt(np.mean(pattern**2))
    result = dnl_inl(ideal() + LSB * pattern)
    assert result.inl_rms_lsb == pytest.approx(0.3, rel=1e-9)


def test_half_lsb_step_widens_code_below_and_narrows_code_above():
    transitions = ideal()
    transitions[19] += LSB / 2  # T20
    result = dnl_inl(transitions)

    assert result.dnl[18] == pytest.approx(0.5, abs=1e-9)  # code 19
    assert result.dnl[19] == pytest.approx(-0.5, abs=1e-9)  # code 20
    others = np.delete(result.dnl, [18, 19])
    assert np.all(np.abs(others) < 1e-9)
    assert result.dnl_lsb == pytest.approx(0.5, abs=1e-9)
    assert result.dnl_code == 19

    assert result.inl[19] > 0
    assert result.inl_lsb == pytest.approx(0.4887, abs=1e-3)
    assert result.inl_code == 20
    assert result.missing_codes == 0


def test_missing_code_counts_once():
    transitions = ideal()
    transitions[29] = transitions[30]  # code 30 has no width
    result = dnl_inl(transitions)
    assert result.missing_codes == 1
    assert result.dnl[29] == pytest.approx(-1, abs=1e-9)


def test_non_monotonic_transition_counts_as_missing():
    transitions = ideal()
    transitions[29] = transitions[30] + LSB / 5
    assert dnl_inl(transitions).missing_codes == 1


def test_gain_error_alone_gives_no_inl():
    transitions = 0.64 + 1.1 * LSB * K
    result = dnl_inl(transitions, lsb=LSB)
    assert result.inl_lsb < 1e-9
    assert result.dnl_lsb < 1e-9
    assert result.lsb == pytest.approx(1.1 * LSB, rel=1e-9)


def test_bow_gives_known_inl():
    # a bow of 2 LSB at both ends; the best-fit line sits at its mean, 2 * 32/93 LSB
    bow = 2 * ((K - 32) / 31) ** 2
    result = dnl_inl(ideal() + LSB * bow)
    assert result.inl[0] == pytest.approx(122 / 93, abs=1e-9)
    assert result.inl[62] == pytest.approx(122 / 93, abs=1e-9)
    assert result.inl[31] == pytest.approx(-64 / 93, abs=1e-9)
    assert result.inl_lsb == pytest.approx(122 / 93, abs=1e-9)
    assert result.inl_code == 1


@pytest.mark.parametrize(
    "changes, worst_code, worst",
    [
        ({10: 0.6, 40: -0.4, 50: -0.2}, 10, 0.6),
        ({10: 0.4, 40: -0.6, 50: 0.2}, 40, -0.6),
    ],
)
def test_worst_dnl_takes_the_largest_magnitude(changes, worst_code, worst):
    # the changes sum to zero, so the mean width stays one LSB
    widths = np.ones(62)
    for code, change in changes.items():
        widths[code - 1] += change
    result = dnl_inl(from_widths(widths))

    for code, change in changes.items():
        assert result.dnl[code - 1] == pytest.approx(change, abs=1e-9)
    assert result.dnl_code == worst_code
    assert result.dnl_lsb == pytest.approx(abs(worst), abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_inl_takes_the_largest_magnitude(sign):
    # zero sum and zero moment about k = 32, so the best-fit line is unchanged
    shifts = {22: 0.6, 42: 0.6, 27: -0.4, 32: -0.4, 37: -0.4}
    transitions = ideal()
    for k, shift in shifts.items():
        transitions[k - 1] += sign * shift * LSB
    result = dnl_inl(transitions)

    for k, shift in shifts.items():
        assert result.inl[k - 1] == pytest.approx(sign * shift, abs=1e-9)
    assert result.inl_code == 22
    assert result.inl_lsb == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("expected", [0.0024, 0.011])
def test_fitted_lsb_far_from_expected_is_rejected(expected):
    with pytest.raises(ValueError, match="fitted LSB"):
        dnl_inl(ideal(), lsb=expected)


@pytest.mark.parametrize("count", [62, 64])
def test_wrong_transition_count_is_rejected(count):
    with pytest.raises(ValueError, match="63 transitions"):
        dnl_inl(0.64 + LSB * np.arange(1, count + 1))


def test_nan_is_rejected():
    transitions = ideal()
    transitions[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        dnl_inl(transitions)


def test_falling_transitions_are_rejected():
    with pytest.raises(ValueError, match="do not rise"):
        dnl_inl(ideal()[::-1])
