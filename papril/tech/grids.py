"""Placement and routing grids for SG13G2, in nm."""
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid

from papril.tech import vias
from papril.tech.layers import CUT_METALS, METALS, RULES

# placement on the 10 nm grid; MOS rows use the stripe pitch of their gate length
PLACEMENT_STEP = 10
STRIPE_PITCH_EXTRA = 380


def stripe_pitch(length):
    """Source/drain stripe pitch of the HV PCells: gate length plus 380 nm."""
    return int(length) + STRIPE_PITCH_EXTRA


def placement(x_step=PLACEMENT_STEP, y_step=PLACEMENT_STEP, name="placement"):
    return PlacementGrid(name=name,
                         vgrid=OneDimGrid(name=name + "_x", scope=[0, int(x_step)], elements=[0]),
                         hgrid=OneDimGrid(name=name + "_y", scope=[0, int(y_step)], elements=[0]))


def min_footprint(bottom, top):
    """Smallest square pad that holds one cut of every level from bottom to top."""
    lower, upper = METALS.index(bottom), METALS.index(top)
    side = 0
    for cut, (below, above) in CUT_METALS.items():
        if METALS.index(below) >= lower and METALS.index(above) <= upper:
            rule = RULES[cut]
            side = max(side, rule["size"] + 2 * max(max(rule["below"]), max(rule["above"])))
    return side


def routing(name, vlayer, hlayer, vtracks, htracks, vwidths, hwidths, width, height):
    """A routing grid with vertical wires on vlayer and horizontal ones on hlayer.

    vtracks and htracks are track centres inside one period of width x height;
    each crossing gets a via sized to both wires.
    """
    vtracks, htracks = [int(v) for v in vtracks], [int(h) for h in htracks]
    vwidths, hwidths = [int(w) for w in vwidths], [int(w) for w in hwidths]
    if len(vtracks) != len(vwidths) or len(htracks) != len(hwidths):
        raise ValueError(f"{name}: every track needs a width")
    for w in vwidths + hwidths:
        if w % 2:
            # laygo2 halves widths with int(), so an odd width comes out 1 nm narrow
            raise ValueError(f"{name}: wire width {w} nm is odd")
    for layer, widths in ((vlayer, vwidths), (hlayer, hwidths)):
        if min(widths) < RULES[layer]["width"]:
            raise ValueError(f"{name}: a {layer} wire under {RULES[layer]['width']} nm")
    low, high = sorted([vlayer, hlayer], key=METALS.index)
    floor = min_footprint(low, high)
    viamap = [[vias.via(low, high, max(vw, floor), max(hw, floor)) for hw in hwidths] for vw in vwidths]
    return RoutingGrid(
        name=name,
        vgrid=OneDimGrid(name=name + "_x", scope=[0, int(width)], elements=vtracks),
        hgrid=OneDimGrid(name=name + "_y", scope=[0, int(height)], elements=htracks),
        vwidth=CircularMapping(vwidths),
        hwidth=CircularMapping(hwidths),
        # wire ends reach past the widest via pad they meet
        vextension=CircularMapping([max(max(hwidths), floor) // 2] * len(vwidths)),
        hextension=CircularMapping([max(max(vwidths), floor) // 2] * len(hwidths)),
        vextension0=CircularMapping([max(hwidths)] * len(vwidths)),
        hextension0=CircularMapping([max(vwidths)] * len(hwidths)),
        vlayer=CircularMapping([[vlayer, "drawing"]] * len(vwidths), dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]] * len(hwidths), dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]] * len(vwidths), dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]] * len(hwidths), dtype=object),
        viamap=CircularMappingArray(np.array(viamap, dtype=object), dtype=object),
        xcolor=CircularMapping([None] * len(vwidths), dtype=object),
        ycolor=CircularMapping([None] * len(hwidths), dtype=object),
        primary_grid="vertical",
    )


def uniform(name, vlayer, hlayer, vpitch, hpitch, vwidth=None, hwidth=None):
    vwidth = vwidth or RULES[vlayer]["width"]
    hwidth = hwidth or RULES[hlayer]["width"]
    return routing(name, vlayer, hlayer, [0], [0], [vwidth], [hwidth], vpitch, hpitch)


def library():
    """The project's standard grids."""
    return {
        "placement": placement(),
        "m1m2": uniform("m1m2", "Metal1", "Metal2", 480, 480, 200, 260),
        "m3m2": uniform("m3m2", "Metal3", "Metal2", 480, 480, 260, 260),
        "m3m4": uniform("m3m4", "Metal3", "Metal4", 480, 480, 260, 260),
        "m5m4": uniform("m5m4", "Metal5", "Metal4", 480, 480, 260, 260),
        "m5tm1": uniform("m5tm1", "Metal5", "TopMetal1", 3300, 3300, 1000, 1640),
        "tm2tm1": uniform("tm2tm1", "TopMetal2", "TopMetal1", 4000, 4000, 2000, 2000),
    }
