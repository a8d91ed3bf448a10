import argparse
import sys

import numpy as np

from .spectrum import enob, sndr
from .table import data_lines, integer_code, report
from .transitions import CODES


def read_codes(path, column=None):
    lines = data_lines(path)
    index = 0
    if column is not None:
        header = next(lines, None)
        if header is None:
            raise ValueError(f"{path}: no header line")
        names = header[1]
        if column not in names:
            raise ValueError(f"{path}:{header[0]}: no column {column!r}, the header has {names}")
        index = names.index(column)

    codes = []
    for number, fields in lines:
        where = f"{path}:{number}"
        width = 1 if column is None else len(names)
        if len(fields) != width:
            raise ValueError(f"{where}: expected {width} field(s), got {' '.join(fields)!r}")
        codes.append(integer_code(fields[index], CODES, where))

    if not codes:
        raise ValueError(f"{path}: no codes in the file")
    return np.array(codes)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m measure.sndr",
        description="SNDR of a coherently sampled sine from a file of output codes.",
    )
    parser.add_argument("file", help="text file of one code per line, or a table with --column")
    parser.add_argument("--cycles", type=int, required=True, help="input cycles in the record")
    parser.add_argument("--column", help="read this column of a table whose first line names the columns")
    args = parser.parse_args(argv)

    def figures():
        sndr_db = sndr(read_codes(args.file, args.column), args.cycles)
        return {"sndr_db": sndr_db, "enob": enob(sndr_db)}

    return report(parser.prog, args.file, figures)


if __name__ == "__main__":
    sys.exit(main())
