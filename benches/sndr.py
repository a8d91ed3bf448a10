import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import sndr  # noqa: E402
from waves import aligned_codes, run_file  # noqa: E402

CONVERSIONS = 128
RATE = 20e6
LATENCY = 1


def cycles():
    """Input cycles in the record, from the fin that the run was given (signoff sim --at fin=F)."""
    fin = float(os.environ.get("SIGNOFF_FIN", "2.34375e6"))
    count = fin * CONVERSIONS / RATE
    if abs(count - round(count)) > 1e-6:
        raise ValueError(f"fin = {fin:g} Hz is not coherent with {CONVERSIONS} samples at {RATE:g} S/s")
    return round(count)


def main():
    path = run_file("sndr.txt")
    try:
        vin, code, _, _ = aligned_codes(path, CONVERSIONS, LATENCY)
        figure = sndr(code, cycles())
    except ValueError as error:
        sys.exit(f"sndr: {error}")
    np.savetxt(path.with_name("sndr_codes.txt"), np.column_stack([vin, code]), fmt=["%.6f", "%d"], header="vin code")
    print(f"sndr_db = {figure:.3f}")


if __name__ == "__main__":
    main()
