import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import crossing, dnl_inl, transitions_from_sweep  # noqa: E402
from waves import read_table, rising_edges, run_file  # noqa: E402

FINE = [f"fine{j}" for j in range(8)]
COARSE = [f"coarse{k}" for k in range(1, 8)]
COMPARATORS = [*FINE, *COARSE, "under", "over"]
OUTPUTS = [f"v({port})" for port in ("c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7",
                                    "t1", "t2", "t3", "t4", "t5", "t6", "t7", "u", "o")]
WINDOW = 0.020
TRACK_READ = 1e-9
DECISION_READ = 20e-9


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


def clocked_offsets(record):
    """Each comparator's clocked decision offset, as a voltage on its track output.

    The record is a clocked run in which every comparator's input drive (uA) rises one step a
    cycle about its track balance. The track output just before each rising edge gives the
    track balance and the transimpedance there, the latched output after the edge the drive
    at which the decision flips. Their difference is a current, and the transimpedance turns
    it into the track-output level that the latch really decides at.
    """
    time, clock = record["time"], record["v(clk)"]
    level = clock.max() / 2
    edges = rising_edges(time, clock, level)
    edges = edges[edges + DECISION_READ < time[-1]]
    if len(edges) < 8:
        raise ValueError(f"{len(edges)} decisions in the clocked run, too few")
    drive = np.interp(edges - TRACK_READ, time, record["v(stair)"])
    if not np.all(np.diff(drive) > 0):
        raise ValueError("the drive does not rise by one step a decision")

    offsets = {}
    for name, output in zip(COMPARATORS, OUTPUTS):
        track = np.interp(edges - TRACK_READ, time, record[name])
        decision = np.interp(edges + DECISION_READ, time, record[output]) > level
        try:
            balance = crossing(drive, track, True)
        except ValueError as error:
            raise ValueError(f"{name} in the clocked run: track output, {error}") from None
        above = np.searchsorted(drive, balance)
        resistance = (track[above] - track[above - 1]) / (drive[above] - drive[above - 1])
        flips = np.flatnonzero(decision[1:] != decision[:-1])
        if decision[0] or not decision[-1] or flips.size != 1:
            raise ValueError(f"{name} in the clocked run: the latched decisions {decision.astype(int)} "
                             "do not flip once from low to high along the drive")
        latched = (drive[flips[0]] + drive[flips[0] + 1]) / 2
        offsets[name] = resistance * (latched - balance)
    return offsets


def latched(table, offsets):
    """Track outputs moved by each comparator's clocked offset, so their zero crossings are the latched thresholds."""
    moved = dict(table)
    for name, offset in offsets.items():
        moved[name] = table[name] - offset
    return moved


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
        track = read_table(path, ["v-sweep", *COMPARATORS, "bottom", "top"])
        record = read_table(run_file("clocked.txt"), ["time", "v(clk)", "v(stair)", *COMPARATORS, *OUTPUTS])
        table = latched(track, clocked_offsets(record))
        bottom, lsb = table["bottom"][0], (table["top"][0] - table["bottom"][0]) / 64
        points = transitions(table)
        shift = points - transitions(track)
        result = dnl_inl(points, lsb=lsb)
        coarse = coarse_errors(table, bottom, lsb)
        under = (near(table["v-sweep"], table["under"], bottom - 2 * lsb, False) - bottom) / lsb
        over = (near(table["v-sweep"], table["over"], bottom + 66 * lsb, True) - bottom) / lsb
    except ValueError as error:
        sys.exit(f"static: {error}")

    np.savetxt(path.with_name("transitions.txt"), np.column_stack([np.arange(1, 64), points, shift]),
               fmt=["%d", "%.7f", "%.7f"], header="k transition_v clocked_shift_v")
    print(f"dnl_lsb = {result.dnl_lsb:.4f}")
    print(f"inl_lsb = {result.inl_lsb:.4f}")
    print(f"missing_codes = {result.missing_codes}")
    print(f"offset_sigma_mv = {1e3 * result.inl_rms_lsb * result.lsb:.4f}")
    print(f"clocked_shift_lsb = {np.abs(shift).max() / lsb:.4f}")
    print(f"coarse_error_lsb = {np.abs(coarse).max():.4f}")
    print(f"under_lsb = {under:.4f}")
    print(f"over_lsb = {over:.4f}")


if __name__ == "__main__":
    main()
