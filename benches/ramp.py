import argparse
import sys

import numpy as np

from waves import aligned_codes, read_table, run_file

LATENCY = 1
COMPARATORS = [f"v({name})" for name in ("c0", "c1", "c2", "c3", "c4", "c5", "c6", "c7",
                                          "t1", "t2", "t3", "t4", "t5", "t6", "t7", "u", "o")]


def ideal_codes(vin, bottom, top):
    lsb = (top - bottom) / 64
    return np.clip(np.floor((vin - bottom) / lsb), 0, 63).astype(int)


def track_changes(path):
    """Comparator outputs that move while CLK is low, when the encoder may be capturing them."""
    table = read_table(path, ["time", "v(clk)", *COMPARATORS])
    level = table["v(clk)"].max() / 2
    low = table["v(clk)"] < level
    changes = 0
    for name in COMPARATORS:
        high = table[name] > level
        flips = np.nonzero(high[1:] != high[:-1])[0] + 1
        changes += int(np.count_nonzero(low[flips] & low[flips - 1]))
    return changes


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--conversions", type=int, default=128)
    parser.add_argument("--outside", type=float, default=0.0,
                        help="LSB beyond the full scale past which a code must be clamped to 0 or 63")
    parser.add_argument("--track", action="store_true", help="also count comparator outputs moving in track")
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


if __name__ == "__main__":
    main()
