import numpy as np
import pytest

from measure import crossing, transitions_from_comparators, transitions_from_sweep

LSB = 0.005
STEP = 0.1e-3
TRUE = 0.64 + LSB * np.arange(1, 64)


def staircase(true=TRUE):
    vin = np.arange(0.63, 0.97, STEP)
    codes = np.searchsorted(true, vin, side="right")
    return vin, codes


def test_staircase_gives_known_transitions():
    vin, codes = staircase()
    transitions = transitions_from_sweep(vin, codes)
    assert transitions.shape == (63,)
    assert np.all(np.abs(transitions - TRUE) <= STEP)


def test_transition_sits_between_last_point_below_and_first_point_at_or_above():
    vin = np.array([0.0, 1.0, 2.0, 3.0])
    codes = np.array([0, 0, 63, 63])
    assert np.all(transitions_from_sweep(vin, codes) == 1.5)


def test_missing_code_has_zero_width():
    true = TRUE.copy()
    true[29] = true[30]  # code 30 never appears
    vin, codes = staircase(true)
    assert 30 not in codes
    transitions = transitions_from_sweep(vin, codes)
    assert transitions[29] == transitions[30]
    assert abs(transitions[28] - TRUE[28]) <= STEP


def test_code_that_drops_back_keeps_the_first_transition():
    vin, codes = staircase()
    clean = transitions_from_sweep(vin, codes)
    first = np.flatnonzero(codes == 20)[0]
    codes[first + 1 : first + 20] = 19
    assert np.array_equal(transitions_from_sweep(vin, codes), clean)


def test_falling_sweep_is_rejected():
    vin, codes = staircase()
    with pytest.raises(ValueError, match="falls"):
        transitions_from_sweep(vin[::-1], codes[::-1])


@pytest.mark.parametrize(
    "vin, codes, message",
    [
        ([0.0, 1.0, 2.0], [0, 63], "points"),
        ([0.0], [0], "at least 2"),
        ([0.0, 1.0, 1.0], [0, 63, 63], "strictly increasing"),
        ([0.0, 1.0], [0, 64], "outside"),
        ([0.0, 1.0], [-1, 63], "outside"),
        ([0.0, 1.0], [0.0, 62.5], "integers"),
        ([0.0, 1.0], [0, 62], "never reaches code 63"),
        ([0.0, 1.0], [1, 63], "starts at code 1"),
    ],
)
def test_bad_sweep_is_rejected(vin, codes, message):
    with pytest.raises(ValueError, match=message):
        transitions_from_sweep(vin, codes)


def test_crossing_rising_and_falling():
    vin = np.linspace(0.0, 1.0, 11)
    bump = np.array([-1, -1, -1, 1, 3, 3, 3, 1, -1, -1, -1], dtype=float)
    assert crossing(vin, bump, rising=True) == pytest.approx(0.25)
    assert crossing(vin, bump, rising=False) == pytest.approx(0.75)


def test_crossing_interpolates_linearly():
    vin = np.array([0.70, 0.71])
    assert crossing(vin, [-3.0, 1.0]) == pytest.approx(0.7075)
    assert crossing(vin, [3.0, -1.0], rising=False) == pytest.approx(0.7075)


def test_crossing_in_the_other_direction_only_fails():
    vin = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="no falling"):
        crossing(vin, vin - 0.45, rising=False)


def test_no_crossing_fails():
    vin = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError, match="no rising"):
        crossing(vin, vin + 0.1)


def test_two_crossings_fail():
    vin = np.linspace(0.0, 1.0, 11)
    signal = np.cos(4 * np.pi * vin + 0.1)
    with pytest.raises(ValueError, match="2 rising"):
        crossing(vin, signal)


def test_crossing_rejects_nan():
    vin = np.linspace(0.0, 1.0, 11)
    signal = vin - 0.45
    signal[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        crossing(vin, signal)


def test_transitions_from_comparators():
    vin = np.linspace(0.63, 0.97, 341)
    # odd comparators fire on a rising output, even ones on a falling output
    rising = {k: k % 2 == 1 for k in range(1, 64)}
    outputs = {
        k: (vin - TRUE[k - 1]) * (1 if rising[k] else -1) for k in range(1, 64)
    }
    transitions = transitions_from_comparators(vin, outputs, rising)
    assert np.allclose(transitions, TRUE, atol=1e-12)

    with pytest.raises(ValueError, match="transition 2: no rising"):
        transitions_from_comparators(vin, outputs, rising=True)


def test_comparators_missing_a_transition_fail():
    vin = np.linspace(0.63, 0.97, 341)
    outputs = {k: vin - TRUE[k - 1] for k in range(1, 63)}
    with pytest.raises(ValueError, match=r"\[63\]"):
        transitions_from_comparators(vin, outputs)
