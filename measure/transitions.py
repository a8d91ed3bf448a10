from collections.abc import Mapping

import numpy as np

BITS = 6
CODES = 2**BITS
TRANSITIONS = CODES - 1


def _sweep(vin):
    vin = np.asarray(vin, dtype=float)
    if vin.ndim != 1 or vin.size < 2:
        raise ValueError(f"a sweep needs at least 2 points, got {vin.size}")
    if not np.all(np.isfinite(vin)):
        raise ValueError("vin contains NaN or inf")
    step = np.diff(vin)
    if np.all(step < 0):
        raise ValueError("vin falls along the sweep, it must increase")
    if not np.all(step > 0):
        raise ValueError("vin must be strictly increasing")
    return vin


def _same_length(vin, values, name):
    values = np.asarray(values)
    if values.ndim != 1 or values.size != np.size(vin):
        raise ValueError(f"vin has {np.size(vin)} points but {name} has {values.size}")
    return values


def _codes(codes):
    if codes.dtype.kind == "f":
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be integers")
        codes = codes.astype(int)
    elif codes.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, got {codes.dtype}")

    outside = (codes < 0) | (codes > CODES - 1)
    if outside.any():
        raise ValueError(f"code {codes[outside][0]} is outside 0..{CODES - 1}")
    return codes


def transitions_from_sweep(vin, codes):
    codes = _same_length(vin, codes, "codes")
    vin = _sweep(vin)
    codes = _codes(codes)
    if codes[0] != 0:
        raise ValueError(f"the sweep starts at code {codes[0]}, not 0, so the lower transitions are unknown")
    if codes.max() < CODES - 1:
        raise ValueError(
            f"the sweep never reaches code {CODES - 1} (highest is {codes.max()}), "
            "so the upper transitions are unknown"
        )

    # first point at or above code k, taken on the running maximum so that
    # a code which drops back (noise, a bubble) does not move a transition
    peak = np.maximum.accumulate(codes)
    first = np.searchsorted(peak, np.arange(1, CODES))

    return (vin[first - 1] + vin[first]) / 2


def _interpolate(vin, signal, i):
    return vin[i] - signal[i] * (vin[i + 1] - vin[i]) / (signal[i + 1] - signal[i])


def crossing(vin, signal, rising=True):
    """Input where `signal` crosses zero in the given direction.

    A sample of exactly zero counts as below the threshold. The sweep must
    hold exactly one crossing in that direction.
    """
    signal = _same_length(vin, signal, "signal").astype(float)
    vin = _sweep(vin)
    if not np.all(np.isfinite(signal)):
        raise ValueError("signal contains NaN or inf")

    above = signal > 0
    if rising:
        edges = np.flatnonzero(~above[:-1] & above[1:])
    else:
        edges = np.flatnonzero(above[:-1] & ~above[1:])

    direction = "rising" if rising else "falling"
    if edges.size == 0:
        raise ValueError(f"no {direction} zero crossing in the sweep")
    if edges.size > 1:
        places = ", ".join(f"{_interpolate(vin, signal, i):.6g}" for i in edges)
        raise ValueError(f"{edges.size} {direction} zero crossings in the sweep, at vin = {places}")

    return _interpolate(vin, signal, edges[0])


def transitions_from_comparators(vin, outputs, rising=True):
    """Transitions T1..T63 from the comparator that makes each one.

    `outputs` maps the transition index k (1..63) to that comparator's
    differential output along the sweep. `rising` is one direction for all
    comparators or a mapping from k to the direction of comparator k.
    """
    expected = set(range(1, CODES))
    missing = sorted(expected - outputs.keys())
    unknown = sorted(outputs.keys() - expected, key=str)
    if missing:
        raise ValueError(f"no comparator output for transitions {missing}")
    if unknown:
        raise ValueError(f"transition indices {unknown} are outside 1..{TRANSITIONS}")

    transitions = np.empty(TRANSITIONS)
    for k in range(1, CODES):
        if isinstance(rising, Mapping):
            if k not in rising:
                raise ValueError(f"no crossing direction given for transition {k}")
            direction = rising[k]
        else:
            direction = rising
        try:
            transitions[k - 1] = crossing(vin, outputs[k], direction)
        except ValueError as error:
            raise ValueError(f"transition {k}: {error}") from None

    return transitions
