import os
import sys
from pathlib import Path

import numpy as np


def run_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit(f"{sys.argv[0]}: SIGNOFF_DIR is not set, so {name} cannot be found")
    return Path(folder) / name


def read_table(path, wanted):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file, the simulation wrote no data")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines)} lines, too few for a run")
    names = [name.lower() for name in lines[0].split()]
    missing = [name for name in wanted if name.lower() not in names]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)} in the header {lines[0]!r}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} columns of the header")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or inf in the data")
    return {name: data[:, names.index(name.lower())] for name in wanted}


def rising_edges(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - wave[index]) * (time[index + 1] - time[index]) / (wave[index + 1] - wave[index])


def codes_at(time, table, bits, moments, level):
    code = np.zeros(len(moments), dtype=int)
    for weight, name in enumerate(bits):
        code += (np.interp(moments, time, table[name]) > level).astype(int) << weight
    return code


def aligned_codes(path, conversions, latency, name="vinsrc"):
    """Input at each sampling edge after reset, the code registered `latency` edges later, and the ladder's end taps."""
    bits = [f"v(d{bit})" for bit in range(6)]
    table = read_table(path, ["time", f"v({name})", "v(clk)", "v(rst)", "v(xdut.tap5)", "v(xdut.tap21)", *bits])
    time, level = table["time"], table["v(clk)"].max() / 2
    released = time[np.argmax(table["v(rst)"] > level)]
    edges = rising_edges(time, table["v(clk)"], level)
    edges = edges[edges > released]
    if len(edges) < conversions + latency + 1:
        raise ValueError(f"{path}: {len(edges)} clock edges after reset, {conversions + latency + 1} needed")
    samples = edges[:conversions]
    period = np.median(np.diff(edges))
    reads = edges[latency:conversions + latency] + period / 2
    vin = np.interp(samples, time, table[f"v({name})"])
    code = codes_at(time, table, bits, reads, level)
    return vin, code, table["v(xdut.tap5)"][-1], table["v(xdut.tap21)"][-1]
