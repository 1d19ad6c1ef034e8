"""Device template cells from the kit's SG13_dev PCells.

Run inside KLayout:
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
        klayout -zz -r papril/tech/kit_cells.py -rd requests=REQ.json -rd outdir=DIR

Each request gives one cell, written to DIR/NAME.gds with its geometry in DIR/NAME.json.
A cell's origin is the lower-left corner of its bounding box.
"""
import json
import os
import sys

import pya  # noqa: F401  (KLayout's own module)

# rules this adapter draws to, in nm
CONT = 160
CONT_POLY_ENCLOSURE = 70
CONT_TO_ACTIV = 140
M1_SPACE = 180
M1_END = 50
STRIPE_WIDTH = 260
STRIPE_PITCH_EXTRA = 380
STRIPE_FIRST = 150
ACTIV_END = 300

GDS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
       "NWell": (31, 0), "ThickGateOx": (44, 0)}


MIM_GDS = {"MIM": (36, 0), "Vmim": (129, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}


def fail(message):
    sys.stderr.write(f"kit_cells: {message}\n")
    sys.exit(1)


def nm(value):
    return int(round(value))


def kit_cell(layout, pcell, params):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        fail(f"the kit has no PCell {pcell} (is KLAYOUT_PATH set to the kit's klayout folder?)")
    return cell


def static_copy(layout, name, source):
    """Flat copy of a PCell variant without its text labels, which would name nets in LVS."""
    target = layout.create_cell(name)
    for index in layout.layer_indexes():
        shapes = target.shapes(index)
        iterator = source.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if not shape.is_text():
                shapes.insert(shape.polygon.transformed(iterator.trans()) if not shape.is_box()
                              else shape.box.transformed(iterator.trans()))
            iterator.next()
    return target


def box(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(layout.layer(*GDS[name])).insert(pya.Box(nm(x0), nm(y0), nm(x1), nm(y1)))


def mos_cell(layout, request):
    device = request["device"]
    if device not in ("nmosHV", "pmosHV"):
        fail(f"unknown device {device!r}")
    fingers = int(request["fingers"])
    dummies = int(request.get("dummies", 0))
    w_finger = nm(request["w_finger"])
    length = nm(request["l"])
    gate_style = request.get("gates", "bar")
    if gate_style not in ("bar", "split"):
        fail(f"{request['name']}: gates must be bar or split, not {gate_style!r}")
    split = gate_style == "split"
    if fingers < 1 or dummies < 0:
        fail(f"{request['name']}: fingers must be 1 or more and dummies 0 or more")
    if dummies and fingers % 2 and not split:
        fail(f"{request['name']}: dummies need an even number of fingers, so that both ends are sources")
    if split and length < CONT + 2 * CONT_POLY_ENCLOSURE:
        fail(f"{request['name']}: a split gate needs a finger of {CONT + 2 * CONT_POLY_ENCLOSURE} nm or longer")
    if w_finger < 300 or w_finger % 10:
        fail(f"{request['name']}: a finger of {w_finger} nm is under 300 nm or off the 10 nm grid")
    gates = fingers + 2 * dummies
    params = {"w": f"{w_finger * gates / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "ng": gates}
    pcell = kit_cell(layout, device, params)
    cell = static_copy(layout, request["name"], pcell)

    pitch = length + STRIPE_PITCH_EXTRA
    stripes = []
    for k in range(gates + 1):
        x = STRIPE_FIRST + k * pitch
        box(cell, layout, "Metal1", x - STRIPE_WIDTH / 2, 0, x + STRIPE_WIDTH / 2, w_finger)
        if k < dummies or k > dummies + fingers:
            net = "S"
        else:
            net = "S" if (k - dummies) % 2 == 0 else "D"
        stripes.append({"x": x, "net": None if split else net})

    def gate_x(g):
        return ACTIV_END + 40 + g * pitch

    # gate contacts over the active fingers above the diffusion
    cont_y0 = w_finger + M1_SPACE + M1_END
    poly_y0 = cont_y0 - CONT_POLY_ENCLOSURE
    poly_y1 = cont_y0 + CONT + CONT_POLY_ENCLOSURE
    first, last = dummies, dummies + fingers - 1
    for g in range(first, last + 1):
        box(cell, layout, "GatPoly", gate_x(g), w_finger, gate_x(g) + length, poly_y1)
        cx = gate_x(g) + length / 2
        box(cell, layout, "Cont", cx - CONT / 2, cont_y0, cx + CONT / 2, cont_y0 + CONT)
    pads = []
    if split:
        # one Metal1 pad a finger; the generator joins them
        for g in range(first, last + 1):
            cx = gate_x(g) + length / 2
            pad = (cx - CONT / 2 - M1_END, cont_y0 - M1_END, cx + CONT / 2 + M1_END, cont_y0 + CONT + M1_END)
            box(cell, layout, "Metal1", *pad)
            pads.append(pad)
        gate_bar = None
    else:
        box(cell, layout, "GatPoly", gate_x(first), poly_y0, gate_x(last) + length, poly_y1)
        bar_x0 = gate_x(first) + length / 2 - CONT / 2 - M1_END
        bar_x1 = gate_x(last) + length / 2 + CONT / 2 + M1_END
        gate_bar = (bar_x0, cont_y0 - M1_END, bar_x1, cont_y0 + CONT + M1_END)
        box(cell, layout, "Metal1", *gate_bar)

    # dummy gates tied below the diffusion: to both neighbours with a gate bar, else to the outer one
    dummy_y1 = -(M1_SPACE + M1_END)
    dummy_y0 = dummy_y1 - CONT
    for g in list(range(dummies)) + list(range(last + 1, gates)):
        cx = gate_x(g) + length / 2
        box(cell, layout, "GatPoly", gate_x(g), dummy_y0 - CONT_POLY_ENCLOSURE, gate_x(g) + length, 0)
        box(cell, layout, "Cont", cx - CONT / 2, dummy_y0, cx + CONT / 2, dummy_y1)
        left, right = stripes[g]["x"], stripes[g + 1]["x"]
        if split:
            ties = [left] if g < first else [right]
            x0 = min(ties[0] - STRIPE_WIDTH / 2, cx - CONT / 2 - M1_END)
            x1 = max(ties[0] + STRIPE_WIDTH / 2, cx + CONT / 2 + M1_END)
        else:
            ties = [left, right]
            x0, x1 = left - STRIPE_WIDTH / 2, right + STRIPE_WIDTH / 2
        box(cell, layout, "Metal1", x0, dummy_y0 - M1_END, x1, dummy_y1 + M1_END)
        for x in ties:
            box(cell, layout, "Metal1", x - STRIPE_WIDTH / 2, dummy_y1, x + STRIPE_WIDTH / 2, 0)

    bbox = cell.bbox()
    origin = pya.Trans(-bbox.left, -bbox.bottom)
    cell.transform(origin)
    dx, dy = -bbox.left, -bbox.bottom
    return cell, {
        "kind": "mos",
        "device": device,
        "w_finger": w_finger,
        "l": length,
        "fingers": fingers,
        "dummies": dummies,
        "gates": "split" if split else "bar",
        "pitch": pitch,
        "activ": [dx, dy, dx + gates * pitch + ACTIV_END, dy + w_finger],
        "stripes": [{"x": s["x"] + dx, "y0": dy, "y1": dy + w_finger, "width": STRIPE_WIDTH,
                     "net": s["net"]} for s in stripes],
        "gate": None if gate_bar is None else [gate_bar[0] + dx, gate_bar[1] + dy, gate_bar[2] + dx, gate_bar[3] + dy],
        "gate_pads": [[p[0] + dx, p[1] + dy, p[2] + dx, p[3] + dy] for p in pads],
        "size": [bbox.width(), bbox.height()],
    }


def tap_cell(layout, request):
    device = request["device"]
    if device not in ("ptap1", "ntap1"):
        fail(f"unknown tap {device!r}")
    width, length = nm(request["w"]), nm(request["l"])
    if device == "ntap1" and min(width, length) < 1000:
        fail(f"{request['name']}: an ntap1 under 1 um breaks NBL.a")
    pcell = kit_cell(layout, device, {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u"})
    cell = static_copy(layout, request["name"], pcell)
    metal = pya.Region(cell.begin_shapes_rec(layout.layer(*GDS["Metal1"]))).bbox()
    bbox = cell.bbox()
    cell.transform(pya.Trans(-bbox.left, -bbox.bottom))
    dx, dy = -bbox.left, -bbox.bottom
    return cell, {
        "kind": "tap",
        "device": device,
        "activ": [dx, dy, dx + width, dy + length],
        "metal": [metal.left + dx, metal.bottom + dy, metal.right + dx, metal.top + dy],
        "size": [bbox.width(), bbox.height()],
    }


def cmim_cell(layout, request):
    side = nm(request["w"])
    if nm(request["l"]) != side:
        fail(f"{request['name']}: a cmim unit must be square, not {request['w']} x {request['l']} nm")
    pcell = kit_cell(layout, "cmim", {"w": f"{side / 1000:.3f}u", "l": f"{side / 1000:.3f}u"})
    cell = static_copy(layout, request["name"], pcell)
    bbox = cell.bbox()
    cell.transform(pya.Trans(-bbox.left, -bbox.bottom))

    def extent(gds):
        found = pya.Region(cell.begin_shapes_rec(layout.layer(*gds))).bbox()
        return [found.left, found.bottom, found.right, found.top]

    vias = pya.Region(cell.begin_shapes_rec(layout.layer(*MIM_GDS["Vmim"])))
    return cell, {
        "kind": "cmim",
        "side": side,
        "mim": extent(MIM_GDS["MIM"]),
        "metal5": extent(MIM_GDS["Metal5"]),
        "top": extent(MIM_GDS["TopMetal1"]),
        "vias": vias.count(),
        "size": [bbox.width(), bbox.height()],
    }


# rppd: the kit's minimum body, its resistor marker and the pin shapes its PCell adds
RPPD_MIN = 500
POLYRES = (128, 0)
METAL1_PIN = (8, 2)


def rppd_cell(layout, request):
    width, length = nm(request["w"]), nm(request["l"])
    if min(width, length) < RPPD_MIN or width % 10 or length % 10:
        fail(f"{request['name']}: rppd w and l must be {RPPD_MIN} nm or more on the 10 nm grid, "
             f"not {width} x {length} nm")

    # one straight body (b=0): the model counts a correction for every bend
    pcell = kit_cell(layout, "rppd", {"w": f"{width / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "b": 0})
    cell = static_copy(layout, request["name"], pcell)

    # unlabelled pin shapes inside a device cell serve no port, so they go
    cell.shapes(layout.layer(*METAL1_PIN)).clear()
    body = pya.Region(cell.begin_shapes_rec(layout.layer(*POLYRES))).merged()
    pads = sorted(pya.Region(cell.begin_shapes_rec(layout.layer(*GDS["Metal1"]))).merged().each(),
                  key=lambda polygon: polygon.bbox().bottom)
    if body.count() != 1 or len(pads) != 2:
        fail(f"{request['name']}: the kit's rppd gave {body.count()} bodies and {len(pads)} pads, not 1 and 2")
    body, bottom, top = body.bbox(), pads[0].bbox(), pads[1].bbox()
    if body.width() != width or body.height() != length:
        fail(f"{request['name']}: the kit drew a {body.width()} x {body.height()} nm body for {width} x {length} nm")

    bbox = cell.bbox()
    cell.transform(pya.Trans(-bbox.left, -bbox.bottom))
    dx, dy = -bbox.left, -bbox.bottom

    def moved(b):
        return [b.left + dx, b.bottom + dy, b.right + dx, b.top + dy]

    return cell, {
        "kind": "rppd",
        "device": "rppd",
        "w": width,
        "l": length,
        "body": moved(body),
        "plus": moved(bottom),
        "minus": moved(top),
        "size": [bbox.width(), bbox.height()],
    }


def main(requests_path, outdir):
    try:
        with open(requests_path) as handle:
            requests = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"can't read {requests_path}: {error}")
    if not isinstance(requests, list):
        fail(f"{requests_path} holds no list of requests")
    os.makedirs(outdir, exist_ok=True)
    for request in requests:
        if not isinstance(request, dict) or "name" not in request or "kind" not in request:
            fail(f"a request without name or kind: {request!r}")
        layout = pya.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        builder = {"mos": mos_cell, "tap": tap_cell, "cmim": cmim_cell, "rppd": rppd_cell}.get(request["kind"])
        if builder is None:
            fail(f"unknown kind {request['kind']!r}")
        cell, info = builder(layout, request)
        info["name"] = request["name"]
        keep = layout.cell(cell.cell_index())
        for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != keep.cell_index()]:
            layout.delete_cell(other)
        layout.write(os.path.join(outdir, request["name"] + ".gds"))
        with open(os.path.join(outdir, request["name"] + ".json"), "w") as handle:
            json.dump(info, handle, indent=1)


main(requests, outdir)  # noqa: F821  (set by klayout -rd)
