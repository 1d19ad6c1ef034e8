# Deliberate test bug: swaps the gates of one A finger and one B finger of an ABBA pair.
# It damages a copy of a built GDS for the centroid_swap fault and the centroid tests.
"""Exchanges the gate connections of two gate fingers in the lowest row of a built cell.

    python tests/faults/centroid_swap.py GDS [--fingers 1 2] [--out GDS]

The fingers are counted from the left, the dummy at the row's end being finger 0. Above the
row's diffusion, every GatPoly, Cont, Metal1 and Via1 shape within half a pitch of one finger
is moved onto the other, so that each finger takes the other's riser and via to its gate track.
"""
import argparse
import sys

import klayout.db as kdb

SWAPPED = [(5, 0), (6, 0), (8, 0), (19, 0)]
ACTIV = (1, 0)
POLY = (5, 0)


def swap(path, first, second, out=None):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    activ = kdb.Region(top.shapes(layout.layer(*ACTIV))).merged()
    gates = (kdb.Region(top.shapes(layout.layer(*POLY))) & activ).merged()
    bottom = min(p.bbox().bottom for p in gates.each())
    row = sorted((p.bbox() for p in gates.each() if p.bbox().bottom == bottom), key=lambda b: b.left)
    if max(first, second) >= len(row):
        raise SystemExit(f"centroid_swap: the lowest row has {len(row)} fingers")
    boxes = [row[first], row[second]]
    pitch = abs(boxes[1].center().x - boxes[0].center().x)
    top_of_row = boxes[0].top
    above = [p.bbox().bottom for p in activ.each() if p.bbox().bottom > top_of_row]
    ceiling = min(above) if above else top.bbox().top + 1
    bands = [kdb.Box(b.center().x - pitch // 2, top_of_row, b.center().x + pitch // 2, ceiling) for b in boxes]
    shift = boxes[1].center().x - boxes[0].center().x
    for number, datatype in SWAPPED:
        index = layout.layer(number, datatype)
        shapes = kdb.Region(top.shapes(index))
        one, other = shapes & kdb.Region(bands[0]), shapes & kdb.Region(bands[1])
        kept = shapes - kdb.Region(bands[0]) - kdb.Region(bands[1])
        top.shapes(index).clear()
        top.shapes(index).insert(kept + one.moved(shift, 0) + other.moved(-shift, 0))
    layout.write(out or path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--fingers", nargs=2, type=int, default=[1, 2])
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    swap(args.gds, *args.fingers, out=args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
