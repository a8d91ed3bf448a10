import sys
from pathlib import Path

import numpy as np

from waves import read_table, run_file

STAGES = [("vin", "source", "node"), ("preamp", "node", "pre"), ("summing", "pre", "split"), ("comparator", "split", "out")]
LIMIT = 160e6


def corner_frequency(frequency, gain):
    """First frequency at which a response has fallen 3 dB below its low-frequency value."""
    relative = 20 * np.log10(gain / gain[0])
    below = np.flatnonzero(relative < -3)
    if below.size == 0:
        return np.inf
    k = below[0]
    if k == 0:
        raise ValueError("the response is already 3 dB down at the first frequency")
    step = (-3 - relative[k - 1]) / (relative[k] - relative[k - 1])
    return float(np.exp(np.log(frequency[k - 1]) + step * np.log(frequency[k] / frequency[k - 1])))


def loss_at(frequency, gain, where):
    return float(-20 * np.log10(np.interp(np.log(where), np.log(frequency), gain) / gain[0]))


def second_order(frequency, gain):
    """Natural frequency and damping of the second-order magnitude that fits the loop's response
    best down to 12 dB of loss; the phase is not used, because the higher poles add excess phase."""
    relative = gain / gain[0]
    inside = relative > 10 ** (-12 / 20)
    if np.all(inside) or not inside[0]:
        raise ValueError("the loop's response does not fall 12 dB within the sweep")
    frequency, relative = frequency[inside], relative[inside]
    naturals = np.geomspace(frequency[-1] / 10, frequency[-1] * 4, 600)
    dampings = np.linspace(0.2, 2.0, 181)
    x = frequency[None, None, :] / naturals[:, None, None]
    zeta = dampings[None, :, None]
    model = 1 / np.sqrt((1 - x**2) ** 2 + (2 * zeta * x) ** 2)
    misfit = np.sum((20 * np.log10(model / relative[None, None, :])) ** 2, axis=2)
    best = np.unravel_index(np.argmin(misfit), misfit.shape)
    return float(naturals[best[0]]), float(dampings[best[1]])


def path_figures(name):
    """Stage figures of one path. The split's current is the transimpedance output over the loop's own
    response to an input current; the summing node's voltage is not the signal once it is held."""
    table = read_table(run_file(f"bandwidth_{name}.txt"), ["frequency", "source", "node", "pre", "out"])
    loop = read_table(run_file(f"bandwidth_loop_{name}.txt"), ["frequency", "loop"])
    frequency = table["frequency"]
    if not np.array_equal(frequency, loop["frequency"]):
        raise ValueError(f"path {name}: the loop run has other frequencies than the chain run")
    table["split"] = table["out"] / loop["loop"]
    figures = {}
    for stage, before, after in STAGES:
        ratio = table[after] / table[before]
        figures[f"{stage}_{name}_mhz"] = 1e-6 * corner_frequency(frequency, ratio)
        figures[f"{stage}_{name}_loss_db"] = loss_at(frequency, ratio, LIMIT)
    whole = table["out"] / table["source"]
    figures[f"chain_{name}_mhz"] = 1e-6 * corner_frequency(frequency, whole)
    figures[f"chain_{name}_loss_db"] = loss_at(frequency, whole, LIMIT)
    natural, damping = second_order(frequency, loop["loop"])
    figures[f"loop_{name}_natural_mhz"] = 1e-6 * natural
    figures[f"loop_{name}_damping"] = damping
    return figures


def main():
    try:
        figures = {**path_figures("a"), **path_figures("b")}
    except ValueError as error:
        sys.exit(f"bandwidth: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"loop_natural_mhz = {min(figures['loop_a_natural_mhz'], figures['loop_b_natural_mhz']):.4g}")
    print(f"fold_bw_mhz = {min(figures['chain_a_mhz'], figures['chain_b_mhz']):.4f}")


if __name__ == "__main__":
    main()
