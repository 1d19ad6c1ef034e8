"""Power PMOS array: rows of 10 um fingers with interleaved source and drain straps up to TopMetal2.

Each row is one pmosHV of units_per_row x 10 fingers with a dummy at each end, an ntap strip
under it tied to the source stripes, eight alternating Metal2 straps and alternating Metal3
straps. Metal3 climbs by via stacks to two TopMetal1 straps a row, and alternating TopMetal2
straps take source up to a bus above the array and drain down to a bus below it.
"""
from dataclasses import dataclass

import numpy as np
import laygo2

from papril.primitives.common import WELL_MARGIN, Device, netlist, port, rect
from papril.tech import grids, templates, vias

W_FINGER = 10_000
L = 450
UNIT_FINGERS = 10
DUMMIES = 1
PITCH = grids.stripe_pitch(L)

ROW_PITCH = 12_600
NTAP_GAP = 790
NTAP_HEIGHT = 1000
TIE_OVERLAP = 1000

M2_WIDTH, M2_PITCH, M2_STRAPS = 800, 1250, 8
M3_WIDTH = 1260
TM1_WIDTH, TM1_CENTRES = 3900, (2230, 7770)
TM2_WIDTH, TM2_SPACE = 4900, 2000
BUS_HEIGHT = 5000
GATE_BUS_X, GATE_BUS_WIDTH, GATE_BUS_END = -2000, 600, 1000
GATE_VIA_HEIGHT = 400
HUGE = 10 ** 8

PORTS = ["D", "G", "S"]


@dataclass(frozen=True)
class PowerArray:
    name: str
    rows: int
    units_per_row: int = 8

    @property
    def fingers(self):
        return self.rows * self.units_per_row * UNIT_FINGERS

    @property
    def w(self):
        return self.fingers * W_FINGER


def devices(p: PowerArray):
    found = [Device("M1", ("D", "G", "S", "S"), "sg13_hv_pmos", p.w, L, p.fingers)]
    for k in range(2 * DUMMIES * p.rows):
        found.append(Device(f"D{k + 1}", ("S", "S", "S", "S"), "sg13_hv_pmos", W_FINGER, L, 1))
    return found


def spice(p: PowerArray):
    return netlist(p.name, PORTS, devices(p))


def cdl(p: PowerArray):
    return netlist(p.name, PORTS, devices(p), "cdl")


def geometry(p: PowerArray):
    """Track positions in array coordinates: row r's diffusion starts at (0, r * ROW_PITCH)."""
    if p.rows < 1 or p.units_per_row < 1:
        raise ValueError(f"{p.name}: rows and units per row must be 1 or more")
    gates = p.units_per_row * UNIT_FINGERS + 2 * DUMMIES
    stripes = [150 + k * PITCH for k in range(gates + 1)]
    stripe_nets = ["S" if k <= DUMMIES or k >= gates - DUMMIES or (k - DUMMIES) % 2 == 0 else "D"
                   for k in range(gates + 1)]
    length = gates * PITCH + 300
    m3 = [stripes[2 * j + 1] for j in range(gates // 2)]
    m3_nets = ["S" if j % 2 == 0 else "D" for j in range(len(m3))]
    count = (length + TM2_SPACE) // (TM2_WIDTH + TM2_SPACE)
    start = (length - (count * (TM2_WIDTH + TM2_SPACE) - TM2_SPACE)) // 2 // 10 * 10
    tm2 = [start + TM2_WIDTH // 2 + k * (TM2_WIDTH + TM2_SPACE) for k in range(count)]
    tm2_nets = ["S" if k % 2 == 0 else "D" for k in range(count)]
    rows = [r * ROW_PITCH for r in range(p.rows)]
    m2 = [y + M2_PITCH // 2 + k * M2_PITCH for y in rows for k in range(M2_STRAPS)]
    m2_nets = ["S" if k % 2 == 0 else "D" for _ in rows for k in range(M2_STRAPS)]
    tm1 = [y + c for y in rows for c in TM1_CENTRES]
    tm1_nets = ["S", "D"] * p.rows
    return {
        "gates": gates, "length": length, "rows": rows,
        "stripes": stripes, "stripe_nets": stripe_nets,
        "m2": m2, "m2_nets": m2_nets, "m3": m3, "m3_nets": m3_nets,
        "tm1": tm1, "tm1_nets": tm1_nets, "tm2": tm2, "tm2_nets": tm2_nets,
    }


def _grid(name, vlayer, hlayer, vtracks, htracks, vwidth, hwidth):
    return grids.routing(name, vlayer, hlayer, vtracks, htracks, [vwidth] * len(vtracks),
                         [hwidth] * len(htracks), HUGE, HUGE)


def _strap(design, grid, index, span, vertical):
    first, last = span
    mn = [[index, first], [index, last]] if vertical else [[first, index], [last, index]]
    return design.route(grid, mn, direction="vertical" if vertical else "horizontal")


def _same_net(nets, net):
    return [k for k, n in enumerate(nets) if n == net]


def layout(p: PowerArray):
    g = geometry(p)
    design = laygo2.object.database.Design(name=p.name, libname="papril")
    place = grids.placement()
    device = templates.mos("pmosHV", W_FINGER, L, p.units_per_row * UNIT_FINGERS, DUMMIES)
    tie = templates.tap("ntap1", g["length"], NTAP_HEIGHT)
    activ, tie_activ = device.info["activ"], tie.info["activ"]

    # rows, each with its ntap strip tied to the source stripes
    gate_bars = []
    for r, y in enumerate(g["rows"]):
        row = device.generate(name=f"ROW{r}")
        design.place(row, place, [-activ[0] // 10, (y - activ[1]) // 10])
        gate_bars.append(row.pins["G"].xy)
        strip = tie.generate(name=f"TIE{r}")
        design.place(strip, place, [-tie_activ[0] // 10, (y - NTAP_GAP - NTAP_HEIGHT - tie_activ[1]) // 10])
        for x, net in zip(g["stripes"], g["stripe_nets"]):
            if net == "S":
                rect(design, "Metal1", [[x - 130, y - NTAP_GAP - TIE_OVERLAP], [x + 130, y]])
    top = g["rows"][-1] + activ[3] - activ[1]
    well = [[-WELL_MARGIN, -NTAP_GAP - NTAP_HEIGHT - WELL_MARGIN], [g["length"] + WELL_MARGIN, top + WELL_MARGIN]]
    rect(design, "NWell", well)
    rect(design, "ThickGateOx", well)

    # Metal2 straps over the stripes
    m1m2 = _grid("parray_m1m2", "Metal1", "Metal2", g["stripes"], g["m2"], 260, M2_WIDTH)
    for n, net in enumerate(g["m2_nets"]):
        columns = _same_net(g["stripe_nets"], net)
        _strap(design, m1m2, n, (columns[0], columns[-1]), vertical=False)
        for m in columns:
            design.via(m1m2, [m, n])

    # Metal3 straps, one run per row
    m3m2 = _grid("parray_m3m2", "Metal3", "Metal2", g["m3"], g["m2"], M3_WIDTH, M2_WIDTH)
    for r in range(p.rows):
        row_straps = range(r * M2_STRAPS, (r + 1) * M2_STRAPS)
        for m, net in enumerate(g["m3_nets"]):
            _strap(design, m3m2, m, (row_straps[0], row_straps[-1]), vertical=True)
            for n in row_straps:
                if g["m2_nets"][n] == net:
                    design.via(m3m2, [m, n])

    # TopMetal1 straps fed by via stacks from Metal3
    m3tm1 = _grid("parray_m3tm1", "Metal3", "TopMetal1", g["m3"], g["tm1"], M3_WIDTH, TM1_WIDTH)
    for n, net in enumerate(g["tm1_nets"]):
        columns = _same_net(g["m3_nets"], net)
        _strap(design, m3tm1, n, (0, len(g["m3"]) - 1), vertical=False)
        for m in columns:
            design.via(m3tm1, [m, n])

    # TopMetal2 straps: source up to the bus above, drain down to the bus below
    tm2tm1 = _grid("parray_tm2tm1", "TopMetal2", "TopMetal1", g["tm2"], g["tm1"], TM2_WIDTH, TM1_WIDTH)
    upper = g["tm1"][-1] + TM1_WIDTH // 2 + TM2_SPACE
    lower = g["tm1"][0] - TM1_WIDTH // 2 - TM2_SPACE
    for m, (x, net) in enumerate(zip(g["tm2"], g["tm2_nets"])):
        crossings = _same_net(g["tm1_nets"], net)
        for n in crossings:
            design.via(tm2tm1, [m, n])
        if net == "S":
            rect(design, "TopMetal2", [[x - TM2_WIDTH // 2, lower + TM2_SPACE], [x + TM2_WIDTH // 2, upper + BUS_HEIGHT]])
        else:
            rect(design, "TopMetal2", [[x - TM2_WIDTH // 2, lower - BUS_HEIGHT], [x + TM2_WIDTH // 2, upper - TM2_SPACE]])
    x0 = g["tm2"][0] - TM2_WIDTH // 2
    x1 = g["tm2"][-1] + TM2_WIDTH // 2
    source_bus = [[x0, upper], [x1, upper + BUS_HEIGHT]]
    drain_bus = [[x0, lower - BUS_HEIGHT], [x1, lower]]
    port(design, "S", "TopMetal2", source_bus)
    port(design, "D", "TopMetal2", drain_bus)

    # gate bars out to a Metal3 bus at the left
    stack = vias.via("Metal1", "Metal3", GATE_BUS_WIDTH, GATE_VIA_HEIGHT)
    centres = []
    for r, bar in enumerate(gate_bars):
        bar = np.sort(np.asarray(bar), axis=0)
        yc = int((bar[0][1] + bar[1][1]) // 2)
        rect(design, "Metal1", [[GATE_BUS_X - GATE_BUS_WIDTH // 2, bar[0][1]], [bar[0][0] + 10, bar[1][1]]])
        instance = stack.generate(name=f"GV{r}")
        instance.xy = np.array([GATE_BUS_X, yc])
        design.append(instance)
        centres.append(yc)
    bus = [[GATE_BUS_X - GATE_BUS_WIDTH // 2, centres[0] - GATE_BUS_END],
           [GATE_BUS_X + GATE_BUS_WIDTH // 2, centres[-1] + GATE_BUS_END]]
    rect(design, "Metal3", bus)
    port(design, "G", "Metal3", bus)
    return design


def resistance_budget(p: PowerArray, kit):
    """Hand estimate of the strap and via resistance on each side, in ohms, from sheet and via values.

    Each level is taken as its cuts in parallel, plus the wire segment that the current of one
    crossing runs along on average, divided by the segments in parallel. The TopMetal2 straps
    carry the whole current to the bus, so half their length counts.
    """
    g = geometry(p)
    rows = p.rows
    budget = []
    for side in ("S", "D"):
        stripes = len(_same_net(g["stripe_nets"], side))
        m2_per_row = M2_STRAPS // 2
        m3 = len(_same_net(g["m3_nets"], side))
        tm2 = len(_same_net(g["tm2_nets"], side))
        floor = grids.min_footprint("Metal1", "Metal2")
        via1 = len(vias.cut_array("Via1", max(260, floor), M2_WIDTH)) * stripes * m2_per_row * rows
        via2 = len(vias.cut_array("Via2", M3_WIDTH, M2_WIDTH)) * m3 * m2_per_row * rows
        via3 = len(vias.cut_array("Via3", M3_WIDTH, TM1_WIDTH)) * m3 * rows
        via4 = len(vias.cut_array("Via4", M3_WIDTH, TM1_WIDTH)) * m3 * rows
        topvia1 = len(vias.cut_array("TopVia1", M3_WIDTH, TM1_WIDTH)) * m3 * rows
        topvia2 = len(vias.cut_array("TopVia2", TM2_WIDTH, TM1_WIDTH)) * tm2 * rows

        # Metal1: half a strap pitch along a stripe, each stripe feeding its straps
        m1 = kit["Metal1"] * (M2_PITCH / 2) / 260 / (stripes * m2_per_row * 2 * rows)
        # Metal2: half the distance between same-net Metal3 straps
        m2 = kit["Metal2"] * (2 * PITCH) / M2_WIDTH / (m3 * m2_per_row * 2 * rows)
        # Metal3: from the Metal2 straps to the TopMetal1 strap of the net, a quarter row on average
        m3_run = kit["Metal3"] * (ROW_PITCH / 4) / M3_WIDTH / (m3 * rows)
        # TopMetal1: half the distance between same-net TopMetal2 straps
        tm1_run = kit["TopMetal1"] * (TM2_WIDTH + TM2_SPACE) / TM1_WIDTH / (tm2 * 2 * rows)
        # TopMetal2: current gathered along the strap, half its length to the bus
        height = g["tm1"][-1] - g["tm1"][0] + ROW_PITCH
        tm2_run = kit["TopMetal2"] * (height / 2) / TM2_WIDTH / tm2
        budget += [
            ("Metal1", side, m1), ("Via1", side, kit["Via1"] / via1),
            ("Metal2", side, m2), ("Via2", side, kit["Via2"] / via2),
            ("Metal3", side, m3_run), ("Via3", side, kit["Via3"] / via3),
            ("Via4", side, kit["Via4"] / via4), ("TopVia1", side, kit["TopVia1"] / topvia1),
            ("TopMetal1", side, tm1_run), ("TopVia2", side, kit["TopVia2"] / topvia2),
            ("TopMetal2", side, tm2_run),
        ]
    return budget
