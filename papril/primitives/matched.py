"""Matched MOS arrays: the ABBA pair, the ratioed mirror and the cascode stack.

All three are rows of split-gate fingers in one diffusion, with a dummy at each end. A pattern
letter names the device of each finger, the stripe nets follow from the devices' source and
drain nets, and every gate net has its own Metal2 track above its row. Rows of one cell are
joined by Metal3 at the right end, and a p+ or n-well tap strip runs under the first row.
"""
from dataclasses import dataclass

import laygo2

from papril.primitives.common import MODELS, TAPS, WELL_MARGIN, Device, netlist, port, rect
from papril.tech import grids, templates
from papril.tech.layers import RULES

STRAP = 400
TRACK = 260
TRACK_PITCH = 640
RISER = 260
JOIN_PITCH = 640
JOIN_GAP = 800
TAP_HEIGHT = 1000
TAP_GAP = 790
# below the diffusion: the dummy tie's Metal1 reaches 440 nm down, plus one Metal1 space
ROW_CLEARANCE = 440 + RULES["Metal1"]["space"]
HUGE = 10 ** 8


@dataclass(frozen=True)
class Array:
    """A matched array: one pattern string a row, and for each letter its gate and its two diffusion nets."""
    name: str
    device: str
    w_finger: int
    l: int
    rows: tuple
    members: dict
    ports: tuple
    tie: str = "S"
    body: str = "B"


@dataclass(frozen=True)
class AbbaPair:
    name: str
    device: str
    w_finger: int
    l: int
    fingers: int
    rows: int = 1


@dataclass(frozen=True)
class Mirror:
    name: str
    device: str
    w_finger: int
    l: int
    ref_fingers: int
    ratio: int


@dataclass(frozen=True)
class Cascode:
    name: str
    device: str
    w_finger: int
    l: int
    fingers: int


def array(p):
    """The Array of a primitive's parameters."""
    if isinstance(p, AbbaPair):
        per_row = 2 * p.fingers // p.rows
        if p.fingers < 1 or p.rows < 1 or (2 * p.fingers) % p.rows or per_row % 4:
            raise ValueError(f"{p.name}: {p.fingers} fingers each do not fill {p.rows} rows of ABBA")
        rows = []
        for r in range(p.rows):
            # odd rows swap A and B, so that a gradient across the rows cancels too
            rows.append(("BAAB" if r % 2 else "ABBA") * (per_row // 4))
        members = {"A": ("GA", ("DA", "S")), "B": ("GB", ("DB", "S"))}
        return Array(p.name, p.device, p.w_finger, p.l, tuple(rows), members, ("DA", "DB", "GA", "GB", "S", "B"))
    if isinstance(p, Mirror):
        out = p.ref_fingers * p.ratio
        if p.ref_fingers < 2 or p.ref_fingers % 2 or out % 2:
            raise ValueError(f"{p.name}: the reference needs an even finger count and the output an even one")
        # reference in the middle, with a source stripe on each side of it
        pattern = "B" * (out // 2) + "A" * p.ref_fingers + "B" * (out // 2)
        members = {"A": ("DA", ("DA", "S")), "B": ("DA", ("DB", "S"))}
        return Array(p.name, p.device, p.w_finger, p.l, (pattern,), members, ("DA", "DB", "S", "B"))
    if isinstance(p, Cascode):
        if p.fingers < 2 or p.fingers % 2:
            raise ValueError(f"{p.name}: a cascode stack needs an even finger count")
        # lower device L from S to X, cascode C from X to D, sharing the X stripes
        members = {"L": ("G", ("X", "S")), "C": ("GC", ("D", "X"))}
        return Array(p.name, p.device, p.w_finger, p.l, ("LCCL" * (p.fingers // 2),), members,
                     ("D", "GC", "X", "G", "S", "B"))
    raise TypeError(f"not a matched primitive: {p!r}")


def stripe_nets(a: Array, pattern):
    """Net of every diffusion stripe of a row, the dummies' outer stripes included."""
    for start in a.members[pattern[0]][1]:
        nets = [start]
        for letter in pattern:
            pair = a.members[letter][1]
            if nets[-1] not in pair:
                break
            nets.append(pair[1] if nets[-1] == pair[0] else pair[0])
        else:
            return [a.tie] + nets + [a.tie]
    raise ValueError(f"{a.name}: pattern {pattern} gives no stripe order")


def devices(a: Array):
    model = MODELS[a.device]
    found = []
    for letter, (gate, (first, second)) in a.members.items():
        count = sum(row.count(letter) for row in a.rows)
        found.append(Device(f"M{letter}", (first, gate, second, a.body), model, count * a.w_finger, a.l, count))
    for r, pattern in enumerate(a.rows):
        nets = stripe_nets(a, pattern)
        for k, inner in enumerate((nets[1], nets[-2])):
            found.append(Device(f"D{2 * r + k + 1}", (inner, a.tie, a.tie, a.body), model, a.w_finger, a.l, 1))
    return found


def spice(p):
    a = array(p)
    return netlist(a.name, a.ports, devices(a))


def cdl(p):
    a = array(p)
    return netlist(a.name, a.ports, devices(a), "cdl")


def _order(items):
    return list(dict.fromkeys(items))


def layout(p):
    a = array(p)
    if a.device not in MODELS:
        raise ValueError(f"unknown device {a.device!r}")
    lengths = {len(row) for row in a.rows}
    if len(lengths) != 1:
        raise ValueError(f"{a.name}: every row needs the same finger count")
    template = templates.mos(a.device, a.w_finger, a.l, lengths.pop(), 1, gates="split")
    info = template.info
    activ = info["activ"]
    width = a.w_finger
    design = laygo2.object.database.Design(name=a.name, libname="papril")
    place = grids.placement()

    # rows, bottom of diffusion at y_row
    gate_nets = [_order(a.members[letter][0] for letter in row) for row in a.rows]
    strap_nets = [_order(stripe_nets(a, row)) for row in a.rows]
    pad_centre = (info["gate_pads"][0][1] + info["gate_pads"][0][3]) // 2 - activ[1]
    rows_y = [0]
    for r in range(1, len(a.rows)):
        top = pad_centre + (len(gate_nets[r - 1]) - 1) * TRACK_PITCH + 190
        rows_y.append(rows_y[-1] + (top + ROW_CLEARANCE + 9) // 10 * 10)
    instances = []
    for r, y in enumerate(rows_y):
        inst = template.generate(name=f"ROW{r}")
        design.place(inst, place, [-activ[0] // 10, (y - activ[1]) // 10])
        instances.append(inst)
    x_origin = instances[0].xy[0]
    stripes_x = [x_origin + s["x"] for s in info["stripes"]]
    fingers_x = [x_origin + (pad[0] + pad[2]) // 2 for pad in info["gate_pads"]]
    length = activ[2] - activ[0]

    # straps inside each row's diffusion, gate tracks above it
    wires = []
    for r, y in enumerate(rows_y):
        count = len(strap_nets[r])
        if width // count < STRAP + RULES["Metal2"]["wide_space"]:
            raise ValueError(f"{a.name}: a {width} nm finger holds no {count} separate straps")
        for k, net in enumerate(strap_nets[r]):
            wires.append({"row": r, "net": net, "y": y + (width * (2 * k + 1) // (2 * count)) // 10 * 10,
                          "width": STRAP, "kind": "strap"})
        for k, net in enumerate(gate_nets[r]):
            wires.append({"row": r, "net": net, "y": y + pad_centre + k * TRACK_PITCH, "width": TRACK,
                          "kind": "gate"})

    # Metal3 joins at the right end for nets in more than one row
    shared = [net for net in _order(w["net"] for w in wires) if len({w["row"] for w in wires if w["net"] == net}) > 1]
    joins = {net: length + JOIN_GAP + k * JOIN_PITCH for k, net in enumerate(shared)}

    # diode connections: a gate net that is also a strap net, jumped on Metal3 beside its first stripe
    jumpers = {}
    for r in range(len(a.rows)):
        for net in gate_nets[r]:
            if net in strap_nets[r]:
                k = stripe_nets(a, a.rows[r]).index(net)
                jumpers[(r, net)] = stripes_x[k]

    ys = sorted({w["y"] for w in wires})
    widths = {w["y"]: w["width"] for w in wires}
    xs = sorted(set(stripes_x) | set(fingers_x) | set(joins.values()))
    m1m2 = grids.routing(f"{a.name}_m1m2", "Metal1", "Metal2", xs, ys, [RISER] * len(xs),
                         [widths[y] for y in ys], HUGE, HUGE)
    xs3 = sorted(set(joins.values()) | set(jumpers.values()))
    m3m2 = grids.routing(f"{a.name}_m3m2", "Metal3", "Metal2", xs3, ys, [TRACK] * len(xs3),
                         [widths[y] for y in ys], HUGE, HUGE) if xs3 else None

    for wire in wires:
        r, net, n = wire["row"], wire["net"], ys.index(wire["y"])
        if wire["kind"] == "strap":
            nets = stripe_nets(a, a.rows[r])
            points = [xs.index(x) for x, k in zip(stripes_x, nets) if k == net]
        else:
            points = [xs.index(x) for x, letter in zip(fingers_x, a.rows[r]) if a.members[letter][0] == net]
        # gate tracks run over the whole row, so that every track sees the same fingers
        span = points if wire["kind"] == "strap" else [xs.index(x) for x in fingers_x]
        ends = span + ([xs.index(joins[net])] if net in joins else [])
        wire["shape"] = design.route(m1m2, [[min(ends), n], [max(ends), n]])
        for m in points:
            design.via(m1m2, [m, n])
        if wire["kind"] == "gate":
            for m in points:
                pad = instances[r].pins[f"G{fingers_x.index(xs[m])}"].xy
                bottom = int(min(pad[0][1], pad[1][1]))
                if wire["y"] - bottom > TRACK_PITCH // 2:
                    rect(design, "Metal1", [[xs[m] - RISER // 2, bottom], [xs[m] + RISER // 2, wire["y"]]])

    # Metal3 columns: a join over every row of its net, a jumper over one row
    columns = [(x, [w for w in wires if w["net"] == net]) for net, x in joins.items()]
    columns += [(x, [w for w in wires if w["net"] == net and w["row"] == r]) for (r, net), x in jumpers.items()]
    for x, joined in columns:
        column = xs3.index(x)
        rows = [ys.index(w["y"]) for w in joined]
        design.route(m3m2, [[column, min(rows)], [column, max(rows)]], direction="vertical")
        for n in rows:
            design.via(m3m2, [column, n])

    # tap strip under the first row; one well over every row and the tap for PMOS
    tap = templates.tap(TAPS[a.device], length, TAP_HEIGHT)
    tap_activ = tap.info["activ"]
    tap_inst = tap.generate(name="TAP")
    design.place(tap_inst, place, [-tap_activ[0] // 10, (-TAP_GAP - TAP_HEIGHT - tap_activ[1]) // 10])
    if a.device == "pmosHV":
        top = rows_y[-1] + width + WELL_MARGIN
        well = [[-WELL_MARGIN, -TAP_GAP - TAP_HEIGHT - WELL_MARGIN], [length + WELL_MARGIN, top]]
        rect(design, "NWell", well)
        rect(design, "ThickGateOx", well)

    # ports on the first row's wires
    labelled = set()
    for wire in wires:
        if wire["row"] == 0 and wire["net"] not in labelled and wire["net"] in a.ports:
            xy = wire["shape"].xy
            half = wire["width"] // 2
            grow = int(wire["shape"].hextension)
            x0, x1 = int(min(xy[0][0], xy[1][0])) - grow, int(max(xy[0][0], xy[1][0])) + grow
            port(design, wire["net"], "Metal2", [[x0, wire["y"] - half], [x1, wire["y"] + half]])
            labelled.add(wire["net"])
    port(design, a.body, "Metal1", tap_inst.pins["TAP"].xy)
    missing = set(a.ports) - labelled - {a.body}
    if missing:
        raise ValueError(f"{a.name}: ports {sorted(missing)} have no wire in the first row")
    return design
