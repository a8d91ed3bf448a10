from dataclasses import dataclass

import numpy as np

from .transitions import TRANSITIONS


@dataclass(frozen=True)
class Linearity:
    """Static linearity in LSB.

    dnl[k - 1] belongs to inner code k (1..62) and inl[k - 1] to transition k,
    the lower edge of code k. The worst codes are 1-based.
    """

    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float
    inl_lsb: float
    missing_codes: int
    dnl_code: int
    inl_code: int
    lsb: float
    offset: float

    @property
    def inl_rms_lsb(self):
        """Rms of the transitions about the best-fit line, in LSB."""
        return float(np.sqrt(np.mean(self.inl**2)))


def dnl_inl(transitions, lsb=None):
    t = np.asarray(transitions, dtype=float)
    if t.shape != (TRANSITIONS,):
        raise ValueError(f"a 6-bit converter has {TRANSITIONS} transitions, got {t.size}")
    if not np.all(np.isfinite(t)):
        raise ValueError("transitions contain NaN or inf")

    # best-fit line t = a + b k
    k = np.arange(1, TRANSITIONS + 1)
    b = np.sum((k - k.mean()) * (t - t.mean())) / np.sum((k - k.mean()) ** 2)
    a = t.mean() - b * k.mean()
    if b <= 0:
        raise ValueError(f"the fitted LSB is {b:.4g}, the transitions do not rise with code")
    if lsb is not None:
        if not lsb > 0:
            raise ValueError(f"the expected LSB must be positive, got {lsb}")
        if not 0.5 * lsb <= b <= 2 * lsb:
            raise ValueError(
                f"the fitted LSB {b:.4g} is outside 0.5x..2x of the expected {lsb:.4g}"
            )

    # code widths of the inner codes
    width = np.diff(t)
    mean_width = width.mean()
    if mean_width <= 0:
        raise ValueError("the last transition is not above the first one")

    dnl = width / mean_width - 1
    inl = (t - (a + b * k)) / b

    worst_dnl = int(np.argmax(np.abs(dnl)))
    worst_inl = int(np.argmax(np.abs(inl)))
    return Linearity(
        dnl=dnl,
        inl=inl,
        dnl_lsb=float(abs(dnl[worst_dnl])),
        inl_lsb=float(abs(inl[worst_inl])),
        missing_codes=int(np.count_nonzero(width <= 0)),
        dnl_code=worst_dnl + 1,
        inl_code=worst_inl + 1,
        lsb=float(b),
        offset=float(a),
    )
