"""Small connectivity-only layouts for the centroid tests: fingers on their own diffusion islands."""
import klayout.db as kdb

W = 2000
L = 500
ISLAND = 250


def draw(path, fingers, cell="synth"):
    """fingers: (x_nm, gate, left, right) each; every net gets a Metal2 track that its terminals reach by Via1."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = {name: layout.layer(*number) for name, number in
             {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
              "Metal2": (10, 0)}.items()}
    gates = list(dict.fromkeys(f[1] for f in fingers))
    diffusions = list(dict.fromkeys(net for f in fingers for net in f[2:]))
    track = {net: W + 1500 + 600 * k for k, net in enumerate(gates)}
    track.update({net: -1500 - 600 * k for k, net in enumerate(n for n in diffusions if n not in track)})
    xs = [f[0] for f in fingers]
    x0, x1 = min(xs) - 2000, max(xs) + 2000

    def box(name, left, bottom, right, top_):
        top.shapes(layer[name]).insert(kdb.Box(left, bottom, right, top_))

    def reach(x, y, net):
        # contact at (x, y), Metal1 to the net's track, Via1 on it
        box("Cont", x - 80, y - 80, x + 80, y + 80)
        low, high = sorted([y, track[net]])
        box("Metal1", x - 130, low - 130, x + 130, high + 130)
        box("Via1", x - 95, track[net] - 95, x + 95, track[net] + 95)

    for x, gate, left, right in fingers:
        box("Activ", x - L // 2 - ISLAND, 0, x + L // 2 + ISLAND, W)
        box("GatPoly", x - L // 2, -200, x + L // 2, W + 400)
        reach(x, W + 300, gate)
        reach(x - L // 2 - ISLAND // 2, W // 2, left)
        reach(x + L // 2 + ISLAND // 2, W // 2, right)
    label = layout.layer(10, 25)
    for net, y in track.items():
        box("Metal2", x0, y - 130, x1, y + 130)
        top.shapes(label).insert(kdb.Text(net, kdb.Trans(x0 + 100, y)))
    layout.write(str(path))
    return path


RING_WIDTH = 500
RING_CLEARANCE = 1000
CONT = 160
CONT_PITCH = 340
SIDES = ["bottom", "right", "top", "left"]


def mos(top, layer, x, y, fingers=4, pitch=1000, width=2000, p=False):
    """An HV MOS in outline: Activ crossed by GatPoly fingers, Metal1 stripes and two Metal2 straps."""
    length = pitch * fingers + 500
    top.shapes(layer["Activ"]).insert(kdb.Box(x, y, x + length, y + width))
    for k in range(fingers):
        left = x + 500 + k * pitch
        top.shapes(layer["GatPoly"]).insert(kdb.Box(left, y - 200, left + 450, y + width + 200))
    for k in range(fingers + 1):
        middle = x + 250 + k * pitch
        top.shapes(layer["Metal1"]).insert(kdb.Box(middle - 130, y + 100, middle + 130, y + width - 100))
        top.shapes(layer["Cont"]).insert(kdb.Box(middle - 80, y + 300, middle + 80, y + 300 + CONT))
    for strap in (y + 300, y + width - 700):
        top.shapes(layer["Metal2"]).insert(kdb.Box(x, strap, x + length, strap + 400))
    if p:
        top.shapes(layer["pSD"]).insert(kdb.Box(x - 300, y - 300, x + length + 300, y + width + 300))
    return kdb.Box(x, y, x + length, y + width)


def ring_sides(inner, widths):
    """Bottom and top over the whole outer width, left and right between them."""
    outer = kdb.Box(inner.left - widths["left"], inner.bottom - widths["bottom"],
                    inner.right + widths["right"], inner.top + widths["top"])
    return {"bottom": kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom),
            "right": kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
            "top": kdb.Box(outer.left, inner.top, outer.right, outer.top),
            "left": kdb.Box(outer.left, inner.bottom, inner.left, inner.top)}


def split(box, side, gap):
    """The box in two, a gap wide at its middle, across the side's run."""
    if gap is None:
        return [box]
    if side in ("bottom", "top"):
        middle = box.center().x - gap // 2
        return [kdb.Box(box.left, box.bottom, middle, box.top), kdb.Box(middle + gap, box.bottom, box.right, box.top)]
    middle = box.center().y - gap // 2
    return [kdb.Box(box.left, box.bottom, box.right, middle), kdb.Box(box.left, middle + gap, box.right, box.top)]


def draw_ring(path, p_ring=True, fingers=4, widths=None, gaps=None, bare=(), device_shift=(0, 0), device=True,
              ring=True, cell="ring"):
    """A p+ ring around an NMOS, or an n+ ring in an n-well around a PMOS, drawn four rectangles a layer.

    widths: nm per side (RING_WIDTH where not given); gaps: {layer: (side, nm)} splits that layer's side;
    bare: sides left without contacts; device_shift moves the MOS only; device and ring can be left out.
    """
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    layer = {name: layout.layer(*number) for name, number in
             {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
              "pSD": (14, 0), "NWell": (31, 0)}.items()}
    widths = {side: (widths or {}).get(side, RING_WIDTH) for side in SIDES}
    gaps = gaps or {}
    outline = kdb.Box(0, 0, 1000 * fingers + 500, 2000)
    if device:
        mos(top, layer, device_shift[0], device_shift[1], fingers, p=not p_ring)
    inner = outline.enlarged(RING_CLEARANCE, RING_CLEARANCE)
    sides = ring_sides(inner, widths)
    if not ring:
        layout.write(str(path))
        return path

    def shapes(name, boxes, grow=0):
        for side, box in boxes.items():
            gap_side, gap = gaps.get(name, (None, None))
            for piece in split(box.enlarged(grow, grow), side, gap if side == gap_side else None):
                top.shapes(layer[name]).insert(piece)

    shapes("Activ", sides)
    shapes("Metal1", sides)
    if p_ring:
        shapes("pSD", ring_sides(inner.enlarged(-100, -100), {s: w + 200 for s, w in widths.items()}))
    else:
        outer = kdb.Region(sides["bottom"]) + kdb.Region(sides["top"])
        top.shapes(layer["NWell"]).insert(outer.bbox().enlarged(500, 500))

    # one row of contacts along the middle of each side, none in the corner squares
    cut = kdb.Region()
    for name in ("Activ", "Metal1"):
        side, gap = gaps.get(name, (None, None))
        if side:
            pieces = split(sides[side], side, gap)
            cut += kdb.Region(sides[side]) - kdb.Region(pieces[0]) - kdb.Region(pieces[1])
    for side, box in sides.items():
        if side in bare:
            continue
        centre = box.center()
        if side in ("bottom", "top"):
            run, fixed = range(inner.left + CONT_PITCH, inner.right - CONT_PITCH // 2, CONT_PITCH), centre.y
            places = [(x, fixed) for x in run]
        else:
            run, fixed = range(inner.bottom + CONT_PITCH, inner.top - CONT_PITCH // 2, CONT_PITCH), centre.x
            places = [(fixed, y) for y in run]
        for x, y in places:
            square = kdb.Box(x - CONT // 2, y - CONT // 2, x + CONT // 2, y + CONT // 2)
            if not kdb.Region(square).overlapping(cut).count():
                top.shapes(layer["Cont"]).insert(square)
    layout.write(str(path))
    return path
