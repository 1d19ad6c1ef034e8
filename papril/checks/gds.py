"""Cell reading and the command line shared by our own GDS checks."""
import argparse
from pathlib import Path

import klayout.db as kdb


def read_cell(path, cell_name, error):
    """The layout of a GDS and its named cell, or its one top cell; error is the check's own exception."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: not a readable layout ({str(failure).splitlines()[0]})") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise error(f"{path}: no cell {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise error(f"{path}: {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def main(argv, name, description, check, error):
    """Runs check on every GDS given; exits 1 when one fails or can't be read."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check in place of the top cell")
    args = parser.parse_args(argv)
    failed = 0
    for path in args.gds:
        print(path)
        try:
            passed, lines = check(path, args.cell)
        except error as failure:
            print(f"FAIL {failure}")
            failed += 1
            continue
        print("\n".join(lines))
        failed += not passed
    print(f"{name}: {len(args.gds) - failed} of {len(args.gds)} cells pass")
    return 1 if failed else 0
