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
