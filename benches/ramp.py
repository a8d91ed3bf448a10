import argparse
import sys

import numpy as np

from waves import aligned_codes, read_table, rising_edges, run_file

LATENCY = 1
COMPARATORS = [f"v({name})" for name in ("c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7",
                                          "t1", "t2", "t3", "t4", "t5", "t6", "t7", "u", "o")]


def ideal_codes(vin, bottom, top):
    lsb = (top - bottom) / 64
    return np.clip(np.floor((vin - bottom) / lsb), 0, 63).astype(int)


def flips(wave, level):
    """Indices of the samples at which a wave has just crossed the level."""
    high = wave > level
    return np.nonzero(high[1:] != high[:-1])[0] + 1


def track_changes(path):
    """Comparator outputs that move while CLK is low, when the encoder may be capturing them."""
    table = read_table(path, ["time", "v(clk)", *COMPARATORS])
    level = table["v(clk)"].max() / 2
    low = table["v(clk)"] < level
    changes = 0
    for name in COMPARATORS:
        moved = flips(table[name], level)
        changes += int(np.count_nonzero(low[moved] & low[moved - 1]))
    return changes


def output_delays(path):
    """Least and greatest delay of a comparator output crossing VDD/2 after the rising edge of CLKI before it."""
    table = read_table(path, ["time", "v(clk)", "v(clki)", *COMPARATORS])
    time, clock = table["time"], table["v(clki)"]
    level = table["v(clk)"].max() / 2
    edges = rising_edges(time, clock, level)
    low = clock < level
    delays = []
    for name in COMPARATORS:
        wave = table[name]
        moved = flips(wave, level)
        if np.any(low[moved] & low[moved - 1]):
            raise ValueError(f"{path}: {name} moves while CLKI is low")
        before, after = moved - 1, moved
        moments = time[before] + (level - wave[before]) * (time[after] - time[before]) / (wave[after] - wave[before])
        edge = np.searchsorted(edges, moments) - 1
        if np.any(edge < 0):
            raise ValueError(f"{path}: {name} moves before the first rising edge of CLKI")
        delays.extend(moments - edges[edge])
    if not delays:
        raise ValueError(f"{path}: no comparator output crosses VDD/2")
    return min(delays), max(delays)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, default=128)
    parser.add_argument("--outside", type=float, default=0.0,
                        help="LSB beyond the full scale past which a code must be clamped to 0 or 63")
    parser.add_argument("--track", action="store_true",
                        help="also count comparator outputs moving in track, and time them from CLKI")
    options = parser.parse_args()

    path = run_file("ramp.txt")
    try:
        vin, code, bottom, top = aligned_codes(path, options.conversions, LATENCY)
        moved = track_changes(path) if options.track else None
    except ValueError as error:
        sys.exit(f"ramp: {error}")
    error = code - ideal_codes(vin, bottom, top)
    np.savetxt(path.with_name("ramp_codes.txt"), np.column_stack([vin, code, error]), fmt=["%.6f", "%d", "%d"],
               header="vin code error")

    print(f"codes_hit = {len(set(code))}")
    print(f"max_error_lsb = {np.abs(error).max()}")
    print(f"first_code = {code[0]}")
    print(f"last_code = {code[-1]}")
    if options.outside:
        lsb = (top - bottom) / 64
        below = vin < bottom - options.outside * lsb
        above = vin > top + options.outside * lsb
        print(f"foldback_codes = {np.count_nonzero(below & (code != 0)) + np.count_nonzero(above & (code != 63))}")
    if moved is not None:
        print(f"track_changes = {moved}")
        try:
            fastest, slowest = output_delays(path)
        except ValueError as error:
            sys.exit(f"ramp: {error}")
        print(f"output_delay_min_ns = {fastest * 1e9:.4f}")
        print(f"output_delay_max_ns = {slowest * 1e9:.4f}")


if __name__ == "__main__":
    main()
