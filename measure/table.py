import sys

import numpy as np


def data_lines(path):
    """(line number, fields) of every line that holds data, after `#` comments are removed."""
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split("#", 1)[0].split()
            if fields:
                yield number, fields


def integer_code(text, codes, where):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{where}: cannot parse {text!r} as a code") from None
    if not value.is_integer() or not 0 <= value < codes:
        raise ValueError(f"{where}: {text!r} is not a code in 0..{codes - 1}")
    return int(value)


def figure_lines(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}, not a finite number")
    return [f"{name} = {value:.6g}" for name, value in figures.items()]


def report(prog, path, figures):
    """Print the figures that figures() returns, or say on stderr why there are none. Returns the exit status."""
    try:
        lines = figure_lines(figures())
    except OSError as error:
        print(f"{prog}: cannot read {path}: {error.strerror}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"{prog}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
