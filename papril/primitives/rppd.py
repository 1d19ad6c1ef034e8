"""rppd resistor array: straight kit segments side by side, in series or in parallel, with tied dummies."""
import re
from dataclasses import dataclass
from pathlib import Path

import laygo2

from papril.ldo import sizing
from papril.primitives.common import cdl_subckt, port, rect, subckt, um
from papril.tech import grids, templates

PORTS = ["A", "B", "SUB"]
FORMS = ("series", "parallel")
MIN_SIZE = 500

# 1 um between bodies gives the kit's own 2 um segment pitch at w = 1 um
SEGMENT_SPACE = 1000
TAP_HEIGHT = 1000
TAP_GAP = 1000
# the ptap cell's pSD reaches this far past its diffusion on every side
TAP_MARGIN = 30

MODELS = Path("libs.tech/ngspice/models")
SHEET = re.compile(r"^\s*\.param\s+rsh_rppd\s*=\s*(\S+)\s*$", re.IGNORECASE)
END = re.compile(r"^\s*\+\s*rzspec\s*=\s*(\S+)\s*$", re.IGNORECASE)
PROBE_VOLTS = 1.0


@dataclass(frozen=True)
class Rppd:
    name: str
    segments: int
    w: int = sizing.SEGMENT[0]
    l: int = sizing.SEGMENT[1]
    form: str = "series"
    dummies: int = 1


def check(p: Rppd):
    if not isinstance(p.segments, int) or p.segments < 1:
        raise ValueError(f"{p.name}: segments must be a whole number of 1 or more, not {p.segments!r}")
    if p.form not in FORMS:
        raise ValueError(f"{p.name}: form must be series or parallel, not {p.form!r}")
    if not isinstance(p.dummies, int) or p.dummies < 0:
        raise ValueError(f"{p.name}: dummies must be 0 or more, not {p.dummies!r}")
    for label, size in (("w", p.w), ("l", p.l)):
        if size < MIN_SIZE or size % 10:
            raise ValueError(f"{p.name}: the kit takes no rppd {label} of {size} nm "
                             f"(it must be {MIN_SIZE} nm or more, on the 10 nm grid)")


def nodes(p: Rppd):
    """The two terminal nets of every segment, in layout order."""
    check(p)
    if p.form == "parallel":
        return [("A", "B")] * p.segments
    chain = ["A"] + [f"r_{k}" for k in range(1, p.segments)] + ["B"]
    return [(chain[k], chain[k + 1]) for k in range(p.segments)]


def _size(p: Rppd):
    return f"w={um(p.w)} l={um(p.l)} b=0"


def spice(p: Rppd):
    lines = [f"XR{k} {a} {b} SUB rppd {_size(p)}" for k, (a, b) in enumerate(nodes(p))]
    lines += [f"XD{k} SUB SUB SUB rppd {_size(p)}" for k in range(2 * p.dummies)]
    return subckt(p.name, PORTS, lines)


def cdl(p: Rppd):
    # the kit's LVS reads a poly resistor as R with the substrate net third and the model after it
    lines = [f"RR{k} {a} {b} SUB rppd {_size(p)}" for k, (a, b) in enumerate(nodes(p))]
    lines += [f"RD{k} SUB SUB SUB rppd {_size(p)}" for k in range(2 * p.dummies)]
    return cdl_subckt(p.name, PORTS, lines)


def _box(pin):
    (x0, y0), (x1, y1) = sorted(map(tuple, pin.xy))
    return [x0, y0, x1, y1]


def _join(design, first, last):
    """Metal1 over a row of pads from the first pad to the last."""
    a, b = _box(first), _box(last)
    return rect(design, "Metal1", [[min(a[0], b[0]), a[1]], [max(a[2], b[2]), a[3]]])


def layout(p: Rppd):
    check(p)
    segment = templates.rppd(p.w, p.l)
    width = segment.info["size"][0]
    pitch = p.w + SEGMENT_SPACE
    columns = p.segments + 2 * p.dummies
    span = (columns - 1) * pitch + width
    design = laygo2.object.database.Design(name=p.name, libname="papril")
    place = grids.placement()

    # p+ tap strip under the array for SUB
    tap = templates.tap("ptap1", span - 2 * TAP_MARGIN, TAP_HEIGHT)
    tap_inst = tap.generate(name="TAP")
    design.place(tap_inst, place, [0, 0])
    tap_metal = _box(tap_inst.pins["TAP"])
    y_row = tap.info["size"][1] + TAP_GAP

    placed = []
    for c in range(columns):
        instance = segment.generate(name=f"R{c}")
        design.place(instance, place, [c * pitch // 10, y_row // 10])
        placed.append(instance)
    active = placed[p.dummies:p.dummies + p.segments]
    dummies = placed[:p.dummies] + placed[p.dummies + p.segments:]

    # head to tail: tops join after an even segment, bottoms after an odd one
    if p.form == "series":
        for k in range(p.segments - 1):
            pad = "MINUS" if k % 2 == 0 else "PLUS"
            _join(design, active[k].pins[pad], active[k + 1].pins[pad])
        last = "MINUS" if p.segments % 2 else "PLUS"
        port(design, "A", "Metal1", active[0].pins["PLUS"].xy)
        port(design, "B", "Metal1", active[-1].pins[last].xy)
    else:
        bottom = _join(design, active[0].pins["PLUS"], active[-1].pins["PLUS"])
        top = _join(design, active[0].pins["MINUS"], active[-1].pins["MINUS"])
        port(design, "A", "Metal1", bottom.xy)
        port(design, "B", "Metal1", top.xy)

    # each dummy under one Metal1 strip from its top pad down to the tap
    for instance in dummies:
        low, high = _box(instance.pins["PLUS"]), _box(instance.pins["MINUS"])
        rect(design, "Metal1", [[low[0], tap_metal[1]], [low[2], high[3]]])

    port(design, "SUB", "Metal1", tap_inst.pins["TAP"].xy)
    return design


# hand figure from the kit's model values

def _section_value(path, begin, end, pattern, label):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such model file")
    begin, end = [word.lower() for word in begin], [word.lower() for word in end]
    found, inside = [], False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = [word.lower() for word in line.split()[:2]]
        if words == begin:
            inside = True
        elif inside and words == end:
            break
        elif inside:
            match = pattern.match(line)
            if match:
                found.append((number, match.group(1)))
    if not inside:
        raise ValueError(f"{path}: no {' '.join(begin)} section")
    if len(found) != 1:
        raise ValueError(f"{path}: {label} is given {len(found)} times in {' '.join(begin)}, not once")
    number, text = found[0]
    if not sizing.NUMBER.match(text) or float(text) <= 0:
        raise ValueError(f"{path}:{number}: {label} {text!r} is not a positive number")
    return float(text)


def sheet_resistance(path, corner="typ"):
    """rppd's sheet resistance in ohm per square at a resistor corner of cornerRES.lib."""
    section = f"res_{corner}"
    return _section_value(path, [".LIB", section], [".ENDL", section], SHEET, "rsh_rppd")


def end_resistance(path):
    """rppd's end resistance times width in ohm m, from its subcircuit in resistors_mod.lib."""
    return _section_value(path, [".subckt", "rppd"], [".ends", "rppd"], END, "rzspec")


def kit_values(models, corner="typ"):
    models = Path(models)
    return {"rsh": sheet_resistance(models / "cornerRES.lib", corner),
            "rzspec": end_resistance(models / "resistors_mod.lib")}


def resistance(p: Rppd, kit):
    """Hand figure from A to B in ohms: each segment is its body's squares plus one end at each head."""
    check(p)
    segment = kit["rsh"] * p.l / p.w + 2 * kit["rzspec"] / (p.w * 1e-9)
    return segment * p.segments if p.form == "series" else segment / p.segments


def extracted_resistance(netlist, name, rundir, corner="tt", kit=sizing.KIT):
    """Resistance from A to B in ohms of an extracted array, with B and SUB at 0 V, from one ngspice op."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ValueError(f"{netlist}: no such netlist")
    if corner not in sizing.CORNERS:
        raise ValueError(f"unknown corner {corner!r}")
    c = sizing.CORNERS[corner]
    text = "\n".join([
        f"* extracted {name} at {c.name}",
        f".lib cornerRES.lib res_{c.res}",
        f".temp {c.temp}",
        f".include {netlist.resolve()}",
        f"VA a 0 {PROBE_VOLTS}",
        f"XR a 0 0 {name}",
        ".control",
        "set num_threads=1",
        "op",
        "print i(va)",
        ".endc",
        ".end",
    ]) + "\n"
    try:
        output = sizing.run_ngspice(text, rundir, f"extracted_{name}_{c.name}", kit)
        current = -sizing.parse_values(output, ["i(va)"])["i(va)"]
    except sizing.SizingError as error:
        raise ValueError(str(error)) from None
    if current <= 0:
        raise ValueError(f"extracted {name} carries {current} A from A to B at {PROBE_VOLTS} V")
    return PROBE_VOLTS / current
