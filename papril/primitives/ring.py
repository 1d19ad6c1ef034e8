"""Guard rings drawn from plain shapes, and the multi-finger MOS inside one."""
from dataclasses import dataclass

import laygo2

from papril.primitives import mos
from papril.primitives.common import WELL_MARGIN, netlist, port, rect
from papril.tech.layers import RULES

KINDS = {"p": "nmosHV", "n": "pmosHV"}

# ring cross-section, in nm
ACTIV = 480
METAL = 400
PSD_ENCLOSURE = 30
CONT = RULES["Cont"]["size"]
CONT_PITCH = 400
# from the device's template box to the ring's inner diffusion edge
CLEARANCE = 600


@dataclass(frozen=True)
class GuardedMos:
    name: str
    ring: str
    w_finger: int
    l: int
    fingers: int
    dummies: int = 1

    @property
    def device(self):
        return KINDS[self.ring]

    @property
    def mos(self):
        return mos.Mos(self.name, self.device, self.w_finger, self.l, self.fingers, self.dummies)


def sides(outer, width):
    """Bottom, top, left and right of a frame: bottom and top span its whole width."""
    (x0, y0), (x1, y1) = outer
    return {
        "bottom": [[x0, y0], [x1, y0 + width]],
        "top": [[x0, y1 - width], [x1, y1]],
        "left": [[x0, y0 + width], [x0 + width, y1 - width]],
        "right": [[x1 - width, y0 + width], [x1, y1 - width]],
    }


def contacts(design, side, box):
    """A row of contacts along the middle of one side, clear of the corner squares."""
    (x0, y0), (x1, y1) = box
    along_x = side in ("bottom", "top")
    start, stop = (x0, x1) if along_x else (y0, y1)
    middle = (y0 + y1) // 2 if along_x else (x0 + x1) // 2
    if along_x:
        start, stop = start + ACTIV, stop - ACTIV
    count = (stop - start - CONT) // CONT_PITCH + 1
    if count < 1:
        raise ValueError(f"a ring side of {stop - start} nm holds no contact")
    first = start + (stop - start - CONT - (count - 1) * CONT_PITCH) // 2 // 5 * 5
    for k in range(count):
        low = first + k * CONT_PITCH
        lo = middle - CONT // 2
        xy = [[low, lo], [low + CONT, lo + CONT]] if along_x else [[lo, low], [lo + CONT, low + CONT]]
        rect(design, "Cont", xy)
    return count


def draw(design, kind, inner, clearance=CLEARANCE):
    """A p+ ring (kind p) or an n-well tap ring (kind n) around the box inner; returns its Metal1 sides."""
    if kind not in KINDS:
        raise ValueError(f"unknown ring kind {kind!r}")
    (x0, y0), (x1, y1) = inner
    outer = [[x0 - clearance - ACTIV, y0 - clearance - ACTIV], [x1 + clearance + ACTIV, y1 + clearance + ACTIV]]
    outer = [[v // 5 * 5 for v in outer[0]], [-(-v // 5) * 5 for v in outer[1]]]
    inset = (ACTIV - METAL) // 2
    metal_outer = [[outer[0][0] + inset, outer[0][1] + inset], [outer[1][0] - inset, outer[1][1] - inset]]
    metal = sides(metal_outer, METAL)
    for name, box in sides(outer, ACTIV).items():
        rect(design, "Activ", box)
        contacts(design, name, box)
    for box in metal.values():
        rect(design, "Metal1", box)
    if kind == "p":
        grown = [[outer[0][0] - PSD_ENCLOSURE, outer[0][1] - PSD_ENCLOSURE],
                 [outer[1][0] + PSD_ENCLOSURE, outer[1][1] + PSD_ENCLOSURE]]
        for box in sides(grown, ACTIV + 2 * PSD_ENCLOSURE).values():
            rect(design, "pSD", box)
    else:
        # one well under ring and contents, as wide as the PMOS template's own margin
        well = [[outer[0][0] - WELL_MARGIN, outer[0][1] - WELL_MARGIN],
                [outer[1][0] + WELL_MARGIN, outer[1][1] + WELL_MARGIN]]
        rect(design, "NWell", well)
        rect(design, "ThickGateOx", well)
    return metal


def devices(p: GuardedMos):
    return mos.devices(p.mos)


def spice(p: GuardedMos):
    return netlist(p.name, mos.PORTS, devices(p))


def cdl(p: GuardedMos):
    return netlist(p.name, mos.PORTS, devices(p), "cdl")


def layout(p: GuardedMos):
    if p.ring not in KINDS:
        raise ValueError(f"unknown ring kind {p.ring!r}")
    design = laygo2.object.database.Design(name=p.name, libname="papril")
    device = mos.place_device(design, p.mos, [0, 0])
    metal = draw(design, p.ring, device.bbox.tolist())
    port(design, "B", "Metal1", metal["bottom"])
    return design
