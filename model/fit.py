import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from waves import read_table, rising_edges  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
SPICE_OPTIONS = "method=gear"


class FitError(Exception):
    pass


def simulate(source, folder, params=None):
    """Run one deck on the corner's models and netlists, and return its echoed figures."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise FitError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cell netlist")
    lines = Path(source).read_text().replace("$ROOT", str(ROOT)).splitlines()
    head = [lines[0], f".include {header}", f".include {netlist}", f".option {SPICE_OPTIONS}"]
    head += [f".param {name}={value:.9g}" for name, value in (params or {}).items()]
    # a copy named as a cell file would be found by the top's own .include of comparator.sp
    deck = folder / f"run_{Path(source).name}"
    deck.write_text("\n".join(head + lines[1:]) + "\n")
    log = deck.with_suffix(".log")
    run = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=folder,
                         stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if run.returncode != 0 or re.search(r"^\s*error", text, re.I | re.M):
        failed = [line for line in text.splitlines() if "error" in line.lower()][:1]
        raise FitError(f"{deck.name} failed (exit {run.returncode}){': ' + failed[0].strip() if failed else ''}")
    return printed_figures(text)


def printed_figures(text):
    """NAME = VALUE lines of a log or a post script's output."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def needed(figures, names, deck):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise FitError(f"{deck}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def ladder(folder):
    names = [f"v(tap{k})" for k in range(25)] + ["v(reft)"]
    taps = needed(simulate(ROOT / "model/ladder.sp", folder), names, "ladder")
    if not np.all(np.diff(taps) > 0):
        raise FitError("ladder: the taps do not rise")
    return {f"tap{k}": value for k, value in enumerate(taps)}


def tanh_fit(vin, current):
    """Least-squares fit of current = base + amplitude tanh((vin - centre) / scale)."""
    swing = (current.max() - current.min()) / 2
    slope = np.gradient(current, vin)
    centre = vin[np.argmax(np.abs(slope))]
    scale = swing / np.abs(slope).max()
    amplitude = swing * np.sign(slope[np.argmax(np.abs(slope))])
    base = (current.max() + current.min()) / 2
    guess = np.array([base, amplitude, centre, scale])

    def residual(p):
        return p[0] + p[1] * np.tanh((vin - p[2]) / p[3]) - current

    for _ in range(50):
        r = residual(guess)
        u = (vin - guess[2]) / guess[3]
        sech2 = 1 - np.tanh(u) ** 2
        jacobian = np.column_stack([np.ones_like(vin), np.tanh(u), -guess[1] * sech2 / guess[3],
                                    -guess[1] * sech2 * u / guess[3]])
        step = np.linalg.lstsq(jacobian, -r, rcond=None)[0]
        guess = guess + step
        if np.all(np.abs(step[2:]) < 1e-9):
            break
    else:
        raise FitError("scale: the tanh fit did not converge in 50 steps")
    if not guess[3] > 0:
        raise FitError(f"scale: fitted scale {guess[3]:.4g} V is not positive")
    error = np.abs(residual(guess)).max() / abs(guess[1])
    return guess, error


def scale(folder):
    simulate(ROOT / "benches/scale.sp", folder)
    table = read_table(folder / "scale.txt", ["v-sweep", "pair", "remainder", "coarse", "coarse_dc"])
    vin = table["v-sweep"]
    pair, pair_error = tanh_fit(vin, -table["pair"])
    coarse, coarse_error = tanh_fit(vin, table["coarse"])
    middle = np.argmin(np.abs(vin - pair[2]))
    return {
        "pair_current": pair[1],
        "pair_offset": pair[2] - 0.80,
        "pair_scale": pair[3],
        "pair_fit_error": pair_error,
        "remainder": table["remainder"][middle],
        "coarse_current": coarse[1],
        "coarse_offset": coarse[2] - 0.80,
        "coarse_scale": coarse[3],
        "coarse_fit_error": coarse_error,
        "coarse_dc": table["coarse_dc"][middle],
    }


def interpolator(folder, remainder):
    simulate(ROOT / "model/interpolator.sp", folder, {"remainder": remainder})
    result = {}
    dc = []
    for side in ("a", "b"):
        names = ["v-sweep"] + [f"i(v{p}{j})" for j in range(8) for p in "pn"]
        table = read_table(folder / f"interpolator_{side}.txt", names)
        drive = 1e-6 * table["v-sweep"]
        for j in range(8):
            difference = table[f"i(vp{j})"] - table[f"i(vn{j})"]
            result[f"weight_{side}{j}"] = np.polyfit(drive, difference, 1)[0]
            dc.append((table[f"i(vp{j})"] + table[f"i(vn{j})"])[len(drive) // 2] / 2)
    result["fine_dc"] = float(np.mean(dc))
    return result


def decision_offsets(folder):
    table = read_table(folder / "comparator.txt", ["time", "v(clk)", "v(stair)", "v(qfine)", "v(qcoarse)"])
    time, clock = table["time"], table["v(clk)"]
    level = clock.max() / 2
    edges = rising_edges(time, clock, level)
    edges = edges[edges + 20e-9 < time[-1]]
    drive = np.interp(edges - 1e-9, time, table["v(stair)"])
    offsets = {}
    for name in ("fine", "coarse"):
        decision = np.interp(edges + 20e-9, time, table[f"v(q{name})"]) > level
        flips = np.flatnonzero(decision[1:] != decision[:-1])
        if decision[0] or not decision[-1] or flips.size != 1:
            raise FitError(f"comparator: the {name} decisions {decision.astype(int)} do not flip once along the drive")
        offsets[f"{name}_clocked"] = 1e-6 * (drive[flips[0]] + drive[flips[0] + 1]) / 2
    return offsets


def comparator(folder, fine_dc, coarse_dc):
    figures = simulate(ROOT / "model/comparator.sp", folder, {"finedc": fine_dc, "coarsedc": coarse_dc})
    fine, coarse = needed(figures, ["fine_track_ua", "coarse_track_ua"], "comparator")
    return {"fine_track": 1e-6 * fine, "coarse_track": 1e-6 * coarse, **decision_offsets(folder)}


def comparator_pole(bandwidth, stages):
    """The pole, carried twice, that stands for the comparator's input and transimpedance output: one
    closed loop, so the two are set equal, at the value that makes all five poles give the bench's
    own -3 dB bandwidth."""
    rest = np.prod(1 + (bandwidth / np.asarray(stages, dtype=float)) ** 2)
    if rest >= 2:
        raise FitError(f"bandwidth: the stages before the comparator alone fall 3 dB below {bandwidth:.4g} MHz")
    return bandwidth / math.sqrt(math.sqrt(2 / rest) - 1)


def poles(folder):
    simulate(ROOT / "benches/bandwidth.sp", folder)
    # the bench's stage figures come from its post script, which reads the deck's AC records
    post = subprocess.run([sys.executable, str(ROOT / "benches/bandwidth.py")], cwd=folder,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True)
    if post.returncode != 0:
        raise FitError(f"bandwidth post script failed: {(post.stderr or post.stdout).strip()[:200]}")
    figures = printed_figures(post.stdout)
    names = ["chain_a_mhz", "vin_a_mhz", "preamp_a_mhz", "summing_a_mhz"]
    bandwidth, *stages = needed(figures, names, "bandwidth")
    loop = comparator_pole(bandwidth, stages)
    return {
        "fold_bw_hz": 1e6 * bandwidth,
        "pole_vin_hz": 1e6 * stages[0],
        "pole_preamp_hz": 1e6 * stages[1],
        "pole_sum_hz": 1e6 * stages[2],
        "pole_cmp_hz": 1e6 * loop,
        "pole_tia_hz": 1e6 * loop,
    }


def noise(folder):
    figures = simulate(ROOT / "model/noise.sp", folder)
    (value,) = needed(figures, ["noise_uvrms"], "noise")
    if not value > 0:
        raise FitError(f"noise: {value} uV rms is not positive")
    return {"noise_vrms": 1e-6 * value}


def fit(folder, dynamic=True):
    params = {"vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}
    if not math.isfinite(params["vdd"]):
        raise FitError("SIGNOFF_VDD is not set")
    params.update(ladder(folder))
    params.update(scale(folder))
    params.update(interpolator(folder, params["remainder"]))
    params.update(comparator(folder, params["fine_dc"], params["coarse_dc"]))
    if dynamic:
        params.update(poles(folder))
        params.update(noise(folder))
    return params


def write(params, path):
    with open(path, "w") as out:
        for name, value in params.items():
            out.write(f"{name} {value:.9e}\n")


def main():
    parser = argparse.ArgumentParser(description="model parameters from block simulations at the corner")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", "build/model")))
    parser.add_argument("--static-only", action="store_true", help="leave out the poles and the noise")
    options = parser.parse_args()
    options.out.mkdir(parents=True, exist_ok=True)
    try:
        params = fit(options.out.resolve(), dynamic=not options.static_only)
    except (FitError, ValueError) as error:
        sys.exit(f"model fit: {error}")
    write(params, options.out / "model_params.txt")


if __name__ == "__main__":
    main()
