import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import crossing, dnl_inl, transitions_from_sweep  # noqa: E402
from waves import read_table, run_file  # noqa: E402

FINE = [f"fine{j}" for j in range(8)]
COARSE = [f"coarse{k}" for k in range(1, 8)]
WINDOW = 0.020


def near(sweep, signal, place, rising):
    inside = np.abs(sweep - place) <= WINDOW
    return crossing(sweep[inside], signal[inside], rising)


def fine_patterns():
    """The 16 states of the circular fine code: fine[p:0] high in an even fold, low in an odd one."""
    states = np.zeros((16, 8), dtype=bool)
    for state in range(16):
        position = state % 8
        states[state, :position + 1] = state < 8
        states[state, position + 1:] = state >= 8
    return states


PATTERNS = fine_patterns()


def encoded(table):
    """Output code at each sweep point from the comparator signs, by the rules of rtl/encoder.sv."""
    fine = np.array([table[name] > 0 for name in FINE]).T
    distance = (fine[:, None, :] != PATTERNS[None, :, :]).sum(axis=2)
    nearest = distance == distance.min(axis=1, keepdims=True)
    between = np.roll(nearest, 1, axis=1) & np.roll(nearest, -1, axis=1)
    state = np.where(between.any(axis=1), np.argmax(between, axis=1), np.argmax(nearest, axis=1))
    odd, position = state >= 8, state % 8
    fold = np.array([table[name] > 0 for name in COARSE]).sum(axis=0)
    wrong = (fold % 2 == 1) != odd
    fold = np.where(wrong, np.where(position >= 4, fold - 1, fold + 1), fold)
    code = np.clip(8 * fold + position, 0, 63)
    low = (table["under"] > 0) | (fold < 0)
    high = (table["over"] > 0) | (fold > 7)
    return np.where(low, 0, np.where(high, 63, code))


def transitions(table):
    """Transitions of the encoded transfer, each refined on the zero crossing of the comparator that makes it."""
    sweep = table["v-sweep"]
    coarse = transitions_from_sweep(sweep, encoded(table))
    step = np.median(np.diff(sweep))
    found = coarse.copy()
    for k in range(1, 64):
        fold, position = divmod(k, 8)
        inside = np.abs(sweep - coarse[k - 1]) <= 2 * step
        try:
            found[k - 1] = crossing(sweep[inside], table[FINE[position]][inside], fold % 2 == 0)
        except ValueError:
            pass
    return found


def coarse_errors(table, bottom, lsb):
    """Coarse comparator k belongs on the boundary of fold k; the encoder corrects up to a quarter fold."""
    sweep = table["v-sweep"]
    errors = []
    for k, name in enumerate(COARSE, 1):
        try:
            errors.append((near(sweep, table[name], bottom + 8 * k * lsb, True) - bottom) / lsb - 8 * k)
        except ValueError as error:
            raise ValueError(f"coarse comparator {k}: {error}") from None
    return np.array(errors)


def main():
    path = run_file("static.txt")
    try:
        table = read_table(path, ["v-sweep", *FINE, *COARSE, "under", "over", "bottom", "top"])
        bottom, lsb = table["bottom"][0], (table["top"][0] - table["bottom"][0]) / 64
        points = transitions(table)
        result = dnl_inl(points, lsb=lsb)
        coarse = coarse_errors(table, bottom, lsb)
        under = (near(table["v-sweep"], table["under"], bottom - 2 * lsb, False) - bottom) / lsb
        over = (near(table["v-sweep"], table["over"], bottom + 66 * lsb, True) - bottom) / lsb
    except ValueError as error:
        sys.exit(f"static: {error}")

    np.savetxt(path.with_name("transitions.txt"), np.column_stack([np.arange(1, 64), points]), fmt=["%d", "%.7f"],
               header="k transition_v")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"coarse_error_lsb = {np.abs(coarse).max():.4f}")
    print(f"under_lsb = {under:.4f}")
    print(f"over_lsb = {over:.4f}")


if __name__ == "__main__":
    main()
