import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import dnl_inl  # noqa: E402

CONFIG = "signoff/putfold.toml"
TABLE = ROOT / "build" / "budget" / "budget.md"
GROUPS = {"comparator": ["transimpedance", "latch", "coarse_transimpedance", "coarse_latch"],
          "preamp": ["preamp", "averaging"], "other": ["ladder", "bias", "coarse_pair", "clock_driver"]}
MATCHED = re.compile(r"(\s)(sg13_lv_nmos|sg13_lv_pmos|rppd)(\s)")
FOLDS = 8


def quiet_copy(cell, keep):
    """A cell's netlist with the kit's mismatch switched off in every device, unless the cell is in `keep`."""
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    if cell in keep:
        return text
    lines = []
    for line in text.splitlines():
        if line.lower().startswith("x"):
            line = MATCHED.sub(r"\1\2 mm_ok=0\3", line, count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def split(transitions):
    """Offset of one sample, in LSB about the best-fit line, split into each fine comparator's path
    (a term that repeats with alternating sign in every fold) and the rest, which changes fold to fold."""
    result = dnl_inl(transitions)
    residual = np.concatenate(([np.nan], result.inl))
    folds = residual.reshape(FOLDS, 8)
    sign = np.where(np.arange(FOLDS) % 2 == 0, 1.0, -1.0)[:, None]
    path = np.nanmean(folds * sign, axis=0)
    rest = folds - sign * path
    return {
        "path_lsb": float(np.sqrt(np.mean(path**2))),
        "rest_lsb": float(np.sqrt(np.nanmean(rest**2))),
        "rms_lsb": result.inl_rms_lsb,
        "inl_lsb": result.inl_lsb,
        "missing": result.missing_codes,
    }


def read_transitions(path):
    data = np.loadtxt(path, comments="#", ndmin=2)
    if data.shape[0] != 63 or not np.array_equal(data[:, 0], np.arange(1, 64)):
        raise ValueError(f"{path}: not the 63 transitions of one run")
    return data[:, 1]


def block_share(folder, samples):
    runs = sorted((folder / "spec" / "static").glob("tt_sample_*/transitions.txt"))
    figures = [split(read_transitions(run)) for run in runs]
    if not figures:
        raise ValueError(f"{folder}: no sample gave transitions")
    return {
        "samples": f"{len(figures)} of {samples}",
        "path_lsb": np.sqrt(np.mean([f["path_lsb"] ** 2 for f in figures])),
        "rest_lsb": np.sqrt(np.mean([f["rest_lsb"] ** 2 for f in figures])),
        "rms_lsb": np.sqrt(np.mean([f["rms_lsb"] ** 2 for f in figures])),
        "inl_lsb": max(f["inl_lsb"] for f in figures),
        "missing": max(f["missing"] for f in figures),
    }


def main():
    parser = argparse.ArgumentParser(description="offset share of each block: the static bench with the kit's "
                                                 "mismatch on in one block at a time")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--cores", type=int, default=8)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("blocks", nargs="*", help="blocks to run, every listed cell when none is given")
    options = parser.parse_args()

    cells = tomllib.loads((ROOT / CONFIG).read_text())["library"]["cells"]
    grouped = {cell for members in GROUPS.values() for cell in members}
    blocks = options.blocks or [*GROUPS, *(cell for cell in cells if cell not in grouped)]
    unknown = sorted(block for block in blocks if block not in cells and block not in GROUPS)
    if unknown:
        sys.exit(f"budget: {', '.join(unknown)} not among the listed cells {cells} or the groups {list(GROUPS)}")
    strays = sorted(cell for members in GROUPS.values() for cell in members if cell not in cells)
    if strays:
        sys.exit(f"budget: the groups name {', '.join(strays)}, which is not a listed cell")

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if commit.returncode != 0:
        sys.exit(f"budget: no commit to name the run by: {commit.stderr.strip()}")
    started = time.strftime("%Y-%m-%d %H:%M")

    # every copy first, so that all blocks see the same netlists
    for block in blocks:
        copies = ROOT / "build" / "budget" / block / "cells"
        copies.mkdir(parents=True, exist_ok=True)
        for cell in cells:
            (copies / f"{cell}.sp").write_text(quiet_copy(cell, GROUPS.get(block, [block])))

    rows = []
    for block in blocks:
        folder = ROOT / "build" / "budget" / block
        copies = folder / "cells"
        # the schematics, because the mismatch switches live in the copied netlists, not in an extraction
        command = ["signoff", "sim", CONFIG, "static", "--schematic", "--corner", options.corner,
                   "--samples", str(options.samples),
                   "-D", f"cells={copies.relative_to(ROOT)}", "--out", str((folder / "run").relative_to(ROOT)),
                   "-j", str(options.cores)]
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False, stdout=subprocess.DEVNULL)
        try:
            rows.append((block, block_share(folder / "run", options.samples)))
        except ValueError as error:
            sys.exit(f"budget: {error}")

    table = ["| Block with mismatch | Samples | Comparator path, sigma (LSB) | Fold to fold, sigma (LSB) "
             "| Rms about the line (LSB) | Worst INL (LSB) | Worst missing codes |",
             "|---|---|---|---|---|---|---|"]
    for block, row in rows:
        table.append(f"| {block} | {row['samples']} | {row['path_lsb']:.3f} | {row['rest_lsb']:.3f} "
                     f"| {row['rms_lsb']:.3f} | {row['inl_lsb']:.2f} | {row['missing']} |")
    print()
    print("\n".join(table))

    # the datasheet includes this file, so its first line names the run
    named = (f"Run of {started} at commit {commit.stdout.strip()}, corner {options.corner}, {options.samples} "
             f"mismatch samples a block, blocks {', '.join(blocks)}.")
    TABLE.write_text(named + "\n\n" + "\n".join(table) + "\n")


if __name__ == "__main__":
    main()
