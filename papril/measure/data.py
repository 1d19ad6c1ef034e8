"""Strict reader of ngspice wrdata files, and the command-line frame that every measurement shares."""
import argparse
import inspect
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
BRANCH = re.compile(r"^(.+)#branch$")


class MeasureError(RuntimeError):
    pass


@dataclass
class Table:
    path: Path
    scale_name: str
    scale: np.ndarray
    columns: dict

    def column(self, name, complex_=False):
        key = normal(name)
        if key not in self.columns:
            names = ", ".join(self.columns) or "none"
            raise MeasureError(f"{self.path}: no column {name} (columns: {names})")
        values = self.columns[key]
        if np.iscomplexobj(values) != complex_:
            kind = "complex (two columns)" if complex_ else "real (one column)"
            raise MeasureError(f"{self.path}: column {name} is not {kind}")
        return values

    def real(self, name):
        return self.column(name)

    def complex(self, name):
        return self.column(name, complex_=True)

    def value(self, name):
        """One real value of a one-row table; a column written as PLOT.name, such as op1.vout0, counts."""
        key = normal(name)
        prefixed = [other for other in self.columns if other.endswith("." + key)]
        if key not in self.columns and len(prefixed) == 1:
            key = prefixed[0]
        return float(self.real(key)[0])


def normal(name):
    """Lower case, with ngspice's src#branch written as i(src)."""
    name = name.lower()
    branch = BRANCH.match(name)
    return f"i({branch.group(1)})" if branch else name


def read(path, sweep=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by lower-case name.

    The first column is the scale. Two neighbouring columns of one name are the real and
    imaginary parts of a complex vector. A sweep needs two or more rows and a strictly rising
    scale; otherwise the file must hold exactly one row, and its scale column is ignored.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise MeasureError(f"{path}: not a text file") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not rows:
        raise MeasureError(f"{path}: empty file")

    # header
    number, header = rows[0]
    if any(NUMBER.match(name) for name in header):
        raise MeasureError(f"{path}:{number}: no header row of vector names (set wr_vecnames in the deck)")
    groups = []
    k = 1
    while k < len(header):
        width = 2 if k + 1 < len(header) and header[k + 1] == header[k] else 1
        groups.append((normal(header[k]), k, width))
        k += width
    names = [normal(header[0])] + [name for name, _, _ in groups]
    checked = names if sweep else names[1:]
    repeated = sorted({name for name in checked if checked.count(name) > 1})
    if repeated:
        raise MeasureError(f"{path}: column {repeated[0]} appears twice (set wr_singlescale in the deck)")

    # values
    values = []
    for number, fields in rows[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} values for {len(header)} columns")
        for field in fields:
            if not NUMBER.match(field):
                raise MeasureError(f"{path}:{number}: {field!r} is not a number")
        values.append([float(field) for field in fields])
    values = np.array(values, dtype=float).reshape(-1, len(header))
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value overflows to infinity")

    if sweep:
        if len(values) < 2:
            raise MeasureError(f"{path}: {len(values)} rows, a sweep needs two or more")
        steps = np.diff(values[:, 0])
        if not np.all(steps > 0):
            number = rows[int(np.flatnonzero(steps <= 0)[0]) + 2][0]
            raise MeasureError(f"{path}:{number}: {header[0]} does not rise")
    elif len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} rows, expected one")

    columns = {}
    for name, k, width in groups:
        columns[name] = values[:, k] if width == 1 else values[:, k] + 1j * values[:, k + 1]
    return Table(path, names[0], values[:, 0], columns)


def write(path, scale_name, scale, columns):
    """Writes columns in the form that wrdata gives with wr_singlescale, wr_vecnames and numdgt=10."""
    names, values = [scale_name], [np.asarray(scale, dtype=float)]
    for name, column in columns.items():
        column = np.asarray(column)
        if np.iscomplexobj(column):
            names += [name, name]
            values += [column.real, column.imag]
        else:
            names.append(name)
            values.append(column.astype(float))
    lines = ["".join(f" {name:<17}" for name in names)]
    lines += ["".join(f"{value: .10e} " for value in row) for row in np.column_stack(values)]
    Path(path).write_text("\n".join(lines) + "\n")


# command line

def positive(text):
    value = float(text)
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser(module, doc, *details, folder=True):
    """Options common to every measurement; details are docstrings shown after the options.
    A calculation from given numbers alone (folder=False) has no run folder."""
    epilog = "\n\n".join(inspect.cleandoc(text) for text in details)
    parser = argparse.ArgumentParser(prog=f"python -m {module}", description=doc, epilog=epilog,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    if folder:
        parser.add_argument("--dir", help="run folder holding the data files (default: $SIGNOFF_DIR)")
    return parser


def folder(given):
    path = given or os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    path = Path(path)
    if not path.is_dir():
        raise MeasureError(f"{path}: no such folder")
    return path


def show(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{value:.8g}"


def run(measure, parser, argv=None):
    """Parses the options, measures in the run folder and prints `name = number` lines.

    measure(folder, args) returns the figures in print order.
    """
    args = parser.parse_args(argv)
    return report(parser, lambda: measure(folder(args.dir), args))


def report(parser, figures_of):
    """Prints the figures that figures_of() returns as `name = number` lines and returns 0.

    A MeasureError or a figure that is not a finite number ends the run with exit status 1 and
    the reason on stderr.
    """
    try:
        figures = figures_of()
        for key, value in figures.items():
            if not math.isfinite(value):
                raise MeasureError(f"{key} is {value}")
    except MeasureError as error:
        print(f"{parser.prog.split()[-1]}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {show(value)}")
    return 0
