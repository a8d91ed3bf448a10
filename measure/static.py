import argparse
import sys

import numpy as np

from .linearity import dnl_inl
from .table import data_lines, report
from .transitions import TRANSITIONS


def read_transitions(path):
    found = {}
    for number, fields in data_lines(path):
        where = f"{path}:{number}"
        text = " ".join(fields)
        if len(fields) != 2:
            raise ValueError(f"{where}: expected 'k T_k', got {text!r}")
        try:
            k = int(fields[0])
            voltage = float(fields[1])
        except ValueError:
            raise ValueError(f"{where}: cannot parse {text!r}") from None
        if not 1 <= k <= TRANSITIONS:
            raise ValueError(f"{where}: transition index {k} is outside 1..{TRANSITIONS}")
        if k in found:
            raise ValueError(f"{where}: transition {k} is given twice, first on line {found[k][0]}")
        found[k] = (number, voltage)

    if not found:
        raise ValueError(f"{path}: no transitions in the file")
    missing = sorted(set(range(1, TRANSITIONS + 1)) - found.keys())
    if missing:
        raise ValueError(f"{path}: transitions {missing} are missing")

    return np.array([found[k][1] for k in range(1, TRANSITIONS + 1)])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.static",
        description="DNL, INL and missing codes from a table of transition voltages.",
    )
    parser.add_argument("file", help="text file of 'k T_k' lines, k = 1..63")
    parser.add_argument("--lsb", type=float, help="expected LSB in volts, checked against the fit")
    args = parser.parse_args(argv)

    def figures():
        result = dnl_inl(read_transitions(args.file), lsb=args.lsb)
        return {"dnl_lsb": result.dnl_lsb, "inl_lsb": result.inl_lsb, "missing_codes": result.missing_codes}

    return report(parser.prog, args.file, figures)


if __name__ == "__main__":
    sys.exit(main())
