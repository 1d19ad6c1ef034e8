"""Continuity of the guard ring around a device, read from the GDS.

The devices are the Activ crossed by GatPoly and the ring's diffusion is the Activ that no GatPoly
touches. The ring's diffusion, and the Metal1 on its contacts, must each close one loop around
every device, and each of the loop's four sides must carry a contact under both loops. A gap of
one database unit opens a loop, so there is no tolerance to set.

    python -m papril.checks.ring GDS [GDS ...] [--cell NAME]
"""
import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from papril.checks import gds
from papril.tech.layers import LAYERS

SIDES = ["bottom", "right", "top", "left"]


class RingError(RuntimeError):
    pass


@dataclass
class Loop:
    layer: str
    pieces: kdb.Region
    polygon: kdb.Polygon = None
    gaps: list = field(default_factory=list)

    @property
    def closed(self):
        return self.polygon is not None

    @property
    def outer(self):
        return self.polygon.bbox() if self.closed else self.pieces.bbox()

    @property
    def inner(self):
        return kdb.Region(self.polygon).holes().bbox()

    @property
    def widths(self):
        outer, inner = self.outer, self.inner
        return {"bottom": inner.bottom - outer.bottom, "right": outer.right - inner.right,
                "top": outer.top - inner.top, "left": inner.left - outer.left}

    @property
    def width(self):
        return min(self.widths.values())


def um(box):
    return f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}; {box.right / 1000:.3f}, {box.top / 1000:.3f}) um"


def read(path, cell_name=None):
    """Merged regions of the layers the check reads, flattened from the cell."""
    layout, cell = gds.read_cell(path, cell_name, RingError)
    # every length in nm below, whatever the file's database unit
    scale = kdb.ICplxTrans(layout.dbu * 1000)
    regions = {}
    for name in ["Activ", "GatPoly", "Cont", "Metal1", "pSD"]:
        index = layout.find_layer(*LAYERS[name])
        shapes = cell.begin_shapes_rec(index) if index is not None else []
        regions[name] = kdb.Region(shapes).transformed(scale).merged()
    return cell.name, regions


def find_loop(layer, pieces, devices):
    """The loop of pieces around every device, or the gaps that keep it open."""
    loop = Loop(layer, pieces)
    for polygon in pieces.each():
        hull = kdb.Region(polygon).hulls()
        if polygon.holes() and (devices - hull).is_empty():
            loop.polygon = polygon
            return loop
    if pieces.is_empty() or not (devices - kdb.Region(pieces.bbox())).is_empty():
        return loop

    # the frame of the pieces' bounding box, as wide as their narrowest part
    parts = [p.bbox() for polygon in pieces.each() for p in polygon.decompose_trapezoids()]
    width = min(min(b.width(), b.height()) for b in parts)
    box = pieces.bbox()
    frame = kdb.Region(box) - kdb.Region(box.enlarged(-width, -width))
    loop.gaps = [gap.bbox() for gap in (frame - pieces).merged().each()]
    return loop


def describe(loop, kind=""):
    name = f"{loop.layer} loop{kind}"
    if loop.closed:
        return [f"  {name}: closed, bbox {um(loop.outer)}, width {loop.width / 1000:.3f} um"]
    if not loop.gaps:
        return [f"  {name}: none around the device"]
    return [f"  {name}: open, pieces in {um(loop.outer)}"] + [f"    gap {um(gap)}" for gap in loop.gaps]


def side_boxes(loop):
    outer, inner = loop.outer, loop.inner
    return {"bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top)}


def check(path, cell_name=None):
    """Report lines of one cell and whether it passes."""
    cell, layers = read(path, cell_name)
    activ, poly, cont, psd = layers["Activ"], layers["GatPoly"], layers["Cont"], layers["pSD"]
    devices = activ.interacting(poly)
    ring = activ.not_interacting(poly)
    if devices.is_empty():
        return False, [f"FAIL {cell}: no device (no Activ crossed by GatPoly)"]
    if ring.is_empty():
        return False, [f"FAIL {cell}: no ring (every Activ is crossed by GatPoly)"]

    diffusion = find_loop("diffusion", ring, devices)
    if not diffusion.closed and not diffusion.gaps:
        closed = [p for p in ring.each() if p.holes()]
        if closed:
            reason = f"the closed ring at {um(closed[0].bbox())} does not enclose the device"
        else:
            reason = "no ring (the tap diffusion closes no loop around the device)"
        return False, [f"FAIL {cell}: {reason}"]

    drawn = kdb.Region(diffusion.polygon) if diffusion.closed else diffusion.pieces
    if (drawn - psd).is_empty():
        kind = ", p+"
    elif (drawn & psd).is_empty():
        kind = ", n+"
    else:
        kind = ", p+ and n+"
    contacts = cont.overlapping(drawn)
    metal = find_loop("Metal1", layers["Metal1"].interacting(contacts), devices)
    lines = describe(diffusion, kind) + describe(metal)
    failures = [f"{loop.layer} loop open" if loop.gaps else f"no {loop.layer} loop around the device"
                for loop in (diffusion, metal) if not loop.closed]

    if diffusion.closed:
        under = contacts.inside(drawn & metal.pieces)
        centres = [p.bbox().center() for p in under.each()]
        counts = {side: sum(box.contains(c) for c in centres) for side, box in side_boxes(diffusion).items()}
        lines.append("  contacts: " + ", ".join(f"{side} {counts[side]}" for side in SIDES))
        bare = [side for side in SIDES if not counts[side]]
        if bare:
            failures.append(f"no contact on the {' and '.join(bare)} side")

    if failures:
        lines.append(f"FAIL {cell}: {', '.join(failures)}")
        return False, lines
    lines.append(f"PASS {cell}")
    return True, lines


def main(argv=None):
    return gds.main(argv, "ring", __doc__.splitlines()[0], check, RingError)


if __name__ == "__main__":
    sys.exit(main())
