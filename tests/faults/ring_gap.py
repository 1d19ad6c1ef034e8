# Deliberate test bug: deletes one side of a guard ring, leaving the ring open.
# It damages a copy of a built GDS for the ring_gap fault and the ring tests.
"""Deletes the Activ, pSD, Cont and Metal1 shapes of one side of a cell's guard ring.

    python tests/faults/ring_gap.py GDS [--side right] [--out GDS]

The ring is the closed loop of Activ that no GatPoly touches. A shape goes when it overlaps the
side's part of that loop and lies outside the loop's hole by no more than the ring's width, so the
device inside keeps every shape.
"""
import argparse
import sys

import klayout.db as kdb

ACTIV = (1, 0)
POLY = (5, 0)
DELETED = {"Activ": (1, 0), "pSD": (14, 0), "Cont": (6, 0), "Metal1": (8, 0)}
SIDES = ["bottom", "right", "top", "left"]


def cut(path, side="right", out=None):
    layout = kdb.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.flatten(-1, True)
    activ = kdb.Region(top.shapes(layout.layer(*ACTIV))).merged()
    poly = kdb.Region(top.shapes(layout.layer(*POLY)))
    devices = activ.interacting(poly)
    loops = [p for p in activ.not_interacting(poly).each()
             if p.holes() and (devices - kdb.Region(p).hulls()).is_empty()]
    if not loops:
        raise SystemExit(f"ring_gap: {path} has no closed ring around its device")
    outer = loops[0].bbox()
    inner = kdb.Region(loops[0]).holes().bbox()
    width = max(inner.left - outer.left, outer.right - inner.right, inner.bottom - outer.bottom, outer.top - inner.top)
    cell = top.bbox()
    part = {"bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top)}[side]
    band = {"bottom": kdb.Box(cell.left, cell.bottom, cell.right, inner.bottom + width),
            "right": kdb.Box(inner.right - width, cell.bottom, cell.right, cell.top),
            "top": kdb.Box(cell.left, inner.top - width, cell.right, cell.top),
            "left": kdb.Box(cell.left, cell.bottom, inner.left + width, cell.top)}[side]

    for name, number in DELETED.items():
        shapes = top.shapes(layout.layer(*number))
        doomed = [s for s in shapes.each() if s.bbox().overlaps(part) and s.bbox().inside(band)]
        if not doomed and name != "pSD":
            raise SystemExit(f"ring_gap: no {name} shape lies on the {side} side of the ring in {path}")
        for shape in doomed:
            shapes.erase(shape)
    layout.write(out or path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--side", choices=SIDES, default="right")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    cut(args.gds, args.side, out=args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
