"""Centroid check of matched pairs and mirrors, read from the GDS.

Every gate finger (gate poly over active) is given the net of its gate and the nets of the
diffusion on both sides, from the layout's own connectivity through contacts and the metal
stack. Fingers with the same three nets form one device. A finger whose gate is tied to one of
its own diffusions is a dummy, unless its gate net also drives a device that is not tied (the
diode of a mirror). The check fails when the centroids of the devices lie further apart than
TOLERANCE_NM.

    python -m papril.checks.centroid GDS [GDS ...] [--cell NAME]
"""
import itertools
import math
import sys
from dataclasses import dataclass

import klayout.db as kdb

from papril.checks import gds
from papril.tech.layers import CUT_METALS, LAYERS, METALS, TEXT_DATATYPE

# Our generators put every finger on the 10 nm grid, so a common-centroid array drawn right has
# centroids equal to the nm. The smallest shift of a misplaced finger: the shortest pitch (830 nm,
# at the HV devices' least L of 0.45 um) in a 16-finger device moves its centroid by 52 nm, so
# 10 nm keeps the two apart.
TOLERANCE_NM = 10


class CentroidError(RuntimeError):
    pass


@dataclass(frozen=True)
class Finger:
    x: float
    y: float
    area: float
    gate: str
    diffusion: tuple


@dataclass
class Device:
    gate: str
    diffusion: tuple
    fingers: list

    @property
    def name(self):
        return f"gate {self.gate}, diffusion {'/'.join(self.diffusion)}"

    @property
    def area(self):
        return sum(f.area for f in self.fingers)

    @property
    def centroid(self):
        return (sum(f.x * f.area for f in self.fingers) / self.area,
                sum(f.y * f.area for f in self.fingers) / self.area)


def _net_name(net):
    return net.name if net.name else f"net{net.cluster_id}"


def read_fingers(path, cell_name=None):
    """Every gate finger of a cell with its three nets, in nm."""
    layout, cell = gds.read_cell(path, cell_name, CentroidError)

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))

    def drawn(name):
        number, datatype = LAYERS[name]
        return l2n.make_layer(layout.layer(number, datatype), name)

    activ, poly, cont = drawn("Activ"), drawn("GatPoly"), drawn("Cont")
    gates = (poly & activ).merged()
    diffusion = activ - poly
    metals = {name: drawn(name) for name in METALS}
    cuts = {name: drawn(name) for name in CUT_METALS}
    for region in [diffusion, poly, cont] + list(metals.values()) + list(cuts.values()):
        l2n.connect(region)
    l2n.connect(diffusion, cont)
    l2n.connect(poly, cont)
    l2n.connect(cont, metals["Metal1"])
    for cut, (below, above) in CUT_METALS.items():
        l2n.connect(metals[below], cuts[cut])
        l2n.connect(cuts[cut], metals[above])

    # port labels name the nets in the printout only
    for name in METALS:
        texts = l2n.make_text_layer(layout.layer(LAYERS[name][0], TEXT_DATATYPE), name + "_label")
        l2n.connect(metals[name], texts)
    l2n.extract_netlist()

    fingers = []
    for polygon in gates.each():
        box = polygon.bbox()
        centre = box.center()
        gate = l2n.probe_net(poly, centre)
        sides = [(kdb.Point(box.left - 1, centre.y), kdb.Point(box.right + 1, centre.y)),
                 (kdb.Point(centre.x, box.bottom - 1), kdb.Point(centre.x, box.top + 1))]
        nets = None
        for first, second in sides:
            found = (l2n.probe_net(diffusion, first), l2n.probe_net(diffusion, second))
            if all(found):
                nets = found
                break
        if gate is None or nets is None:
            raise CentroidError(f"{path}: the finger at ({centre.x / 1000:.3f}, {centre.y / 1000:.3f}) um "
                                f"has no gate net or no diffusion on two opposite sides")
        fingers.append(Finger(centre.x, centre.y, polygon.area(), _net_name(gate),
                              tuple(sorted(_net_name(n) for n in nets))))
    if not fingers:
        raise CentroidError(f"{path}: cell {cell.name} has no gate finger")
    return cell.name, fingers


def group(fingers):
    """Devices and dummies from the fingers."""
    devices = {}
    for finger in fingers:
        key = (finger.gate, finger.diffusion)
        devices.setdefault(key, Device(finger.gate, finger.diffusion, [])).fingers.append(finger)
    tied = [d for d in devices.values() if d.gate in d.diffusion]
    driving = {d.gate for d in devices.values() if d.gate not in d.diffusion}
    dummies = [d for d in tied if d.gate not in driving]
    kept = [d for d in devices.values() if d not in dummies]
    return kept, dummies


def worst_pair(devices):
    """The two devices whose centroids lie furthest apart, and that distance in nm."""
    if len(devices) < 2:
        raise CentroidError(f"{len(devices)} device; a pair or mirror needs two or more")
    worst = None
    for first, second in itertools.combinations(devices, 2):
        distance = math.dist(first.centroid, second.centroid)
        if worst is None or distance > worst[2]:
            worst = (first, second, distance)
    return worst


def check(path, cell_name=None, tolerance=TOLERANCE_NM):
    """Report lines of one cell and whether it passes."""
    cell, fingers = read_fingers(path, cell_name)
    devices, dummies = group(fingers)
    lines = []
    for device in devices:
        x, y = device.centroid
        lines.append(f"  {device.name}: {len(device.fingers)} fingers, {device.area / 1e6:.3f} um2, "
                     f"centroid ({x / 1000:.4f}, {y / 1000:.4f}) um")
    for dummy in dummies:
        lines.append(f"  dummy, {dummy.name}: {len(dummy.fingers)} fingers")
    if len(devices) < 2:
        raise CentroidError(f"{path}: cell {cell} holds {len(devices)} device after its dummies; "
                            f"a pair or mirror needs two or more")
    first, second, distance = worst_pair(devices)
    passed = distance <= tolerance
    verdict = "pass" if passed else "FAIL"
    lines.append(f"{verdict} {cell}: centroids of {first.gate}/{'/'.join(first.diffusion)} and "
                 f"{second.gate}/{'/'.join(second.diffusion)} lie {distance / 1000:.4f} um apart "
                 f"(at most {tolerance / 1000:.3f} um)")
    return passed, lines


def main(argv=None):
    return gds.main(argv, "centroid", __doc__.splitlines()[0], check, CentroidError)


if __name__ == "__main__":
    sys.exit(main())
