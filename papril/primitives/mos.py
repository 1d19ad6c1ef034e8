"""Multi-finger HV MOS with a dummy gate at each end, M2 source and drain straps and its own tap."""
from dataclasses import dataclass

import numpy as np
import laygo2

from papril.primitives.common import MODELS, TAPS, WELL_MARGIN, Device, netlist, port, rect
from papril.tech import grids, templates
from papril.tech.layers import RULES

PORTS = ["D", "G", "S", "B"]
STRAP = 400
TAP_GAP = 600


@dataclass(frozen=True)
class Mos:
    name: str
    device: str
    w_finger: int
    l: int
    fingers: int
    dummies: int = 1

    @property
    def w(self):
        return self.w_finger * self.fingers


def devices(p: Mos):
    model = MODELS[p.device]
    found = [Device("M1", ("D", "G", "S", "B"), model, p.w, p.l, p.fingers)]
    # dummies are tied to the source on all three terminals
    for k in range(2 * p.dummies):
        found.append(Device(f"D{k + 1}", ("S", "S", "S", "B"), model, p.w_finger, p.l, 1))
    return found


def spice(p: Mos):
    return netlist(p.name, PORTS, devices(p))


def cdl(p: Mos):
    return netlist(p.name, PORTS, devices(p), "cdl")


def strap_tracks(w_finger):
    """Centres of the source and drain straps above the bottom of the diffusion."""
    floor = grids.min_footprint("Metal1", "Metal2")
    need = 2 * max(STRAP, floor) + RULES["Metal2"]["wide_space"]
    if w_finger < need:
        raise ValueError(f"a {w_finger} nm finger holds no separate source and drain straps (need {need} nm)")
    return w_finger // 4 // 10 * 10, (3 * w_finger) // 4 // 10 * 10


def check(p: Mos):
    if p.device not in MODELS:
        raise ValueError(f"unknown device {p.device!r}")


def place_device(design, p: Mos, xy):
    """The device at xy on the placement grid, with its source and drain straps and ports D, S and G."""
    device = templates.mos(p.device, p.w_finger, p.l, p.fingers, p.dummies)
    info = device.info
    mos = device.generate(name="M")
    design.place(mos, grids.placement(), xy)

    # source and drain straps on Metal2
    stripes = info["stripes"]
    origin = mos.xy
    y_source, y_drain = strap_tracks(p.w_finger)
    y0 = origin[1] + stripes[0]["y0"]
    grid = grids.routing("mos_m1m2", "Metal1", "Metal2",
                         vtracks=[(origin[0] + stripes[0]["x"]) % info["pitch"]], htracks=[y0 + y_source, y0 + y_drain],
                         vwidths=[stripes[0]["width"]], hwidths=[STRAP, STRAP],
                         width=info["pitch"], height=10 ** 7)
    m_first = int(grid.mn([origin[0] + stripes[0]["x"], y0 + y_source])[0])
    n_source = int(grid.mn([origin[0] + stripes[0]["x"], y0 + y_source])[1])
    n_drain = n_source + 1
    straps = {}
    for net, n in (("S", n_source), ("D", n_drain)):
        ms = [m_first + k for k, s in enumerate(stripes) if s["net"] == net]
        straps[net] = design.route(grid, [[ms[0], n], [ms[-1], n]])
        for m in ms:
            design.via(grid, [m, n])

    for net in ("S", "D"):
        bbox = np.sort(straps[net].xy, axis=0)
        half = STRAP // 2
        port(design, net, "Metal2", [[bbox[0][0], bbox[0][1] - half], [bbox[1][0], bbox[1][1] + half]])
    port(design, "G", "Metal1", mos.pins["G"].xy)
    return mos


def layout(p: Mos):
    check(p)
    info = templates.mos(p.device, p.w_finger, p.l, p.fingers, p.dummies).info
    design = laygo2.object.database.Design(name=p.name, libname="papril")

    # tap beside the device, inside the device's well for PMOS
    tap = templates.tap(TAPS[p.device], 1000, max(1000, p.w_finger // 10 * 10))
    tap_inst = tap.generate(name="TAP")
    design.place(tap_inst, grids.placement(), [0, 0])
    tap_activ = tap.info["activ"]
    x_device = (tap_activ[2] + TAP_GAP + 270 - info["activ"][0]) // 10
    y_device = (tap_activ[1] - info["activ"][1]) // 10
    mos = place_device(design, p, [x_device, y_device])
    if p.device == "pmosHV":
        # one well over device and tap, so that the tap's nBuLay sits in the device's well
        low, high = mos.bbox
        tap_x0 = tap_inst.xy[0] + tap_activ[0] - WELL_MARGIN
        tap_y0 = tap_inst.xy[1] + tap_activ[1] - WELL_MARGIN
        tap_y1 = tap_inst.xy[1] + tap_activ[3] + WELL_MARGIN
        well = [[min(tap_x0, low[0]), min(tap_y0, low[1])], [high[0], max(tap_y1, high[1])]]
        rect(design, "NWell", well)
        rect(design, "ThickGateOx", well)
    port(design, "B", "Metal1", tap_inst.pins["TAP"].xy)
    return design
