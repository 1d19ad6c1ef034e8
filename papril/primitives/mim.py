"""Square cap_cmim units in parallel on one Metal5 sheet, their top plates bridged on TopMetal1."""
import math
from dataclasses import dataclass

import laygo2

from papril.ldo.sizing import CAP_SIDE
from papril.primitives.common import cdl_subckt, port, rect, subckt, um
from papril.tech import grids, templates

PORTS = ["TOP", "BOT"]

# Under 2.4 um the PCell draws one via column under a 1.26 um top plate, which breaks TM1.a.
# Over 75 um a unit breaks MIM.g (5625 um2).
MIN_SIDE = 2400
MAX_SIDE = 75_000

GAP = 2000
SHEET_MARGIN = GAP // 2
BRIDGE = 5000
BUS = 5000
TOP_BUS_GAP = 2000


@dataclass(frozen=True)
class MimArray:
    name: str
    units: int
    columns: int = None
    side: int = CAP_SIDE

    @property
    def shape(self):
        """Columns and rows of the grid."""
        columns = self.columns or math.ceil(math.sqrt(self.units))
        return columns, math.ceil(self.units / columns)


def check(p: MimArray):
    if not isinstance(p.units, int) or p.units < 1:
        raise ValueError(f"{p.name}: units must be 1 or more, not {p.units!r}")
    if p.columns is not None and not 1 <= p.columns <= p.units:
        raise ValueError(f"{p.name}: columns must lie between 1 and the {p.units} units, not {p.columns!r}")
    if not MIN_SIDE <= p.side <= MAX_SIDE or p.side % 10:
        raise ValueError(f"{p.name}: a unit side of {p.side} nm is outside {MIN_SIDE} to {MAX_SIDE} nm "
                         "or off the 10 nm grid")


def lines(p: MimArray, form):
    check(p)
    size = f"w={um(p.side)} l={um(p.side)}"
    prefix = "XC" if form == "spice" else "C"
    return [f"{prefix}{k + 1} TOP BOT cap_cmim {size}" for k in range(p.units)]


def spice(p: MimArray):
    return subckt(p.name, PORTS, lines(p, "spice"))


def cdl(p: MimArray):
    # the kit's KLayout LVS reads a MIM unit as a C line with the model after the nets
    return cdl_subckt(p.name, PORTS, lines(p, "cdl"))


def slots(p: MimArray):
    """Lower-left corner of each unit's MIM, in the order of the netlist.

    Rows fill from the bottom, so only the top row can be short.
    """
    check(p)
    columns, _ = p.shape
    pitch = p.side + GAP
    return [((k % columns) * pitch, (k // columns) * pitch) for k in range(p.units)]


def layout(p: MimArray):
    check(p)
    unit = templates.cmim(p.side)
    info = unit.info
    columns, rows = p.shape
    pitch = p.side + GAP
    corners = slots(p)
    taken = {(x // pitch, y // pitch) for x, y in corners}
    design = laygo2.object.database.Design(name=p.name, libname="papril")
    place = grids.placement()

    # units, each on its own piece of the Metal5 sheet
    for k, (x, y) in enumerate(corners):
        instance = unit.generate(name=f"C{k + 1}")
        design.place(instance, place, [(x - info["mim"][0]) // 10, (y - info["mim"][1]) // 10])
        rect(design, "Metal5", [[x - SHEET_MARGIN, y - SHEET_MARGIN], [x + p.side + SHEET_MARGIN, y + p.side + SHEET_MARGIN]])

    # top plate bridges to the right and upwards, centre to centre
    plate = info["top"][2] - info["top"][0]
    half = min(BRIDGE, plate) // 2 // 10 * 10
    middle = p.side // 2
    for column, row in sorted(taken):
        x, y = column * pitch + middle, row * pitch + middle
        if (column + 1, row) in taken:
            rect(design, "TopMetal1", [[x, y - half], [x + pitch, y + half]])
        if (column, row + 1) in taken:
            rect(design, "TopMetal1", [[x - half, y], [x + half, y + pitch]])

    # TOP bus on TopMetal1 above the array, fed from the top row; BOT bus on Metal5, the sheet run on below
    width = (columns - 1) * pitch + p.side
    top_edge = (rows - 1) * pitch + p.side
    top_bus = [[0, top_edge + TOP_BUS_GAP], [width, top_edge + TOP_BUS_GAP + BUS]]
    for column, row in taken:
        if row == rows - 1:
            x = column * pitch + middle
            rect(design, "TopMetal1", [[x - half, row * pitch + middle], [x + half, top_bus[0][1]]])
    bottom_bus = [[-SHEET_MARGIN, -SHEET_MARGIN - BUS], [width + SHEET_MARGIN, -SHEET_MARGIN]]
    port(design, "TOP", "TopMetal1", top_bus)
    port(design, "BOT", "Metal5", bottom_bus)
    return design
