"""Hand sizing of the LDO pass device from the kit's HV PMOS models."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from papril.primitives import power_array
from papril.primitives.common import um

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "sizing"

KIT = "ihp-sg13g2"
ITF = Path("libs.tech/parasitics/itf/sg13g2_typ.itf")
SPICEINIT = Path("libs.tech/ngspice/.spiceinit")
MODEL = "sg13_hv_pmos"

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

NAME = "parray_pass"
VSG = 1.8
VSD = 0.45
LOAD = 0.100
LIMIT = 0.110
MAX_ROWS = 16
NGSPICE_TIMEOUT = 120


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    temp: float
    vin: float


CORNERS = {c.name: c for c in (
    Corner("ss_hot", "mos_ss", 125, 3.0),
    Corner("tt", "mos_tt", 27, 3.3),
    Corner("ff_cold", "mos_ff", -40, 3.6),
)}
SIZING_CORNER = "ss_hot"


@dataclass(frozen=True)
class Point:
    corner: str
    rows: int
    bare: float
    strapped: float
    source_ohms: float
    drain_ohms: float

    @property
    def w_um(self):
        return power_array.PowerArray(NAME, self.rows).w / 1000

    @property
    def meets(self):
        return self.strapped >= LIMIT

    @property
    def margin(self):
        return self.strapped / LOAD - 1


@dataclass(frozen=True)
class Sizing:
    array: power_array.PowerArray
    chosen: Point
    points: tuple
    budget: tuple
    others: tuple

    @property
    def meets(self):
        return self.chosen.meets


# kit values

def kit_root(kit=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set")
    path = Path(root) / kit
    if not path.is_dir():
        raise SizingError(f"no kit {kit} under {root}")
    return path


DEFINITION = re.compile(r"^\s*(CONDUCTOR|VIA)\s+(\w+)\s*\{([^{}]*)\}\s*$")
HEAD = re.compile(r"^\s*(\w+)\s+(\w+)")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_kit(path):
    """Sheet resistance (ohm per square) of each metal and resistance (ohm per cut) of each via."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no such ITF file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        head = HEAD.match(line)
        if not head or head.group(2) not in METALS + VIAS:
            continue
        keyword, name = head.groups()
        expected, key = ("CONDUCTOR", "RPSQ") if name in METALS else ("VIA", "RPV")
        where = f"{path}:{number}"

        definition = DEFINITION.match(line)
        if keyword != expected or not definition:
            raise SizingError(f"{where}: garbled {name} line: {line.strip()}")
        fields = {}
        for word in definition.group(3).split():
            field, sign, value = word.partition("=")
            if not sign or not field or not value or field in fields:
                raise SizingError(f"{where}: garbled field {word!r} in {name}")
            fields[field] = value
        if key not in fields:
            raise SizingError(f"{where}: {name} has no {key}")
        if not NUMBER.match(fields[key]) or float(fields[key]) <= 0:
            raise SizingError(f"{where}: {name} {key}={fields[key]} is not a positive number")
        if name in values:
            raise SizingError(f"{where}: {name} is defined twice")
        values[name] = float(fields[key])

    missing = [name for name in METALS + VIAS if name not in values]
    if missing:
        raise SizingError(f"{path}: no value for {', '.join(missing)}")
    return values


def strap_totals(budget):
    """Source-side and drain-side totals of a resistance budget, in ohms."""
    totals = {"S": 0.0, "D": 0.0}
    seen = set()
    for entry in budget:
        if len(entry) != 3:
            raise SizingError(f"budget entry {entry!r} is not (level, side, ohms)")
        level, side, ohms = entry
        if side not in totals:
            raise SizingError(f"budget entry {entry!r} has side {side!r}, not S or D")
        if not isinstance(ohms, (int, float)) or not math.isfinite(ohms) or ohms < 0:
            raise SizingError(f"budget entry {entry!r} has no usable resistance")
        totals[side] += ohms
        seen.add(side)
    if seen != {"S", "D"}:
        raise SizingError(f"budget has no entries for side {', '.join(sorted({'S', 'D'} - seen))}")
    return totals["S"], totals["D"]


# ngspice

def deck(array, corner, source_ohms, drain_ohms, split=False):
    if source_ohms < 0 or drain_ohms < 0:
        raise SizingError("strap resistance must not be negative")
    if split:
        device = [f"XM{k} d g s vin {MODEL} w={um(power_array.W_FINGER)} l={um(power_array.L)} ng=1"
                  for k in range(array.fingers)]
    else:
        device = [f"XM d g s vin {MODEL} w={um(array.w)} l={um(power_array.L)} ng={array.fingers}"]

    # zero-ohm straps become 0 V sources, since ngspice warns on a zero resistor and sets it to 1 pOhm
    def strap(name, plus, minus, ohms):
        return f"V{name} {plus} {minus} 0" if ohms == 0 else f"R{name} {plus} {minus} {ohms:.9g}"

    return operating_point(f"{array.name}, {array.rows} rows, {corner.name}", corner,
                           [strap("S", "vin", "s", source_ohms), strap("D", "d", "vout", drain_ohms), *device],
                           ["i(vout)"])


def operating_point(title, corner, circuit, prints):
    """Deck with the sizing point's sources (VIN, gate at VIN - VSG, VOUT at VIN - VSD) and one op."""
    lines = [
        f"* {title}",
        f".lib cornerMOShv.lib {corner.lib}",
        f".temp {corner.temp}",
        f"VIN vin 0 {corner.vin:.4f}",
        f"VG g 0 {corner.vin - VSG:.4f}",
        f"VOUT vout 0 {corner.vin - VSD:.4f}",
        *circuit,
        ".control",
        "set num_threads=1",
        "op",
        *(f"print {name}" for name in prints),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


PRINTED = re.compile(r"^\s*([iv]\([^()\s]+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)


def parse_current(text):
    """Current into the VOUT port, in amperes, from ngspice's printed output."""
    return parse_values(text, ["i(vout)"])["i(vout)"]


def parse_values(text, names):
    """Printed ngspice values by lower-case name; every name must be printed once as a number."""
    printed = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            name, value = match.group(1).lower(), match.group(2)
            if name in printed:
                raise SizingError(f"{name} printed twice")
            if not NUMBER.match(value):
                raise SizingError(f"printed {name} {value!r} is not a number")
            printed[name] = float(value)
    missing = [name for name in names if name not in printed]
    if missing:
        raise SizingError(f"not printed: {', '.join(missing[:3])}")
    return {name: printed[name] for name in names}


def run_ngspice(text, rundir, tag, kit=KIT):
    """Runs one deck in its own folder with the kit's .spiceinit; returns ngspice's printed output."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_root(kit) / SPICEINIT
    if not spiceinit.is_file():
        raise SizingError(f"{spiceinit}: no such file")
    shutil.copyfile(spiceinit, rundir / ".spiceinit")
    path = rundir / f"{tag}.cir"
    path.write_text(text)

    env = dict(os.environ, PDK=kit, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=rundir, env=env, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT)
    except FileNotFoundError:
        raise SizingError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SizingError(f"{path}: ngspice did not finish within {NGSPICE_TIMEOUT} s") from None
    output = result.stdout + result.stderr
    (rundir / f"{tag}.log").write_text(output)

    errors = [line.strip() for line in output.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = "; ".join(errors[:3] or output.strip().splitlines()[-1:])
        raise SizingError(f"{path}: ngspice failed (exit {result.returncode}): {detail}")
    return result.stdout


def simulate(text, rundir, tag, kit=KIT):
    return parse_current(run_ngspice(text, rundir, tag, kit))


# extracted array: mean strap drop per side

def device_nodes(netlist, model=MODEL):
    """Source-side and drain-side terminal nodes of the gated devices of an extracted array.

    Magic orders the two diffusion terminals of a device freely, so a node is sorted by the port
    that its name comes from (S__... or D__...). Dummies, whose gate is on S, are left out.
    """
    source, drain = set(), set()
    for line in Path(netlist).read_text().splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] != model:
            continue
        if not fields[2].startswith("G"):
            continue
        for node in (fields[1], fields[3]):
            if node.startswith("S__"):
                source.add(node)
            elif node.startswith("D__"):
                drain.add(node)
            else:
                raise SizingError(f"{netlist}: node {node} belongs to neither S nor D")
    if not source or not drain:
        raise SizingError(f"{netlist}: no gated {model} device with S and D nodes")
    return sorted(source), sorted(drain)


def extracted_straps(netlist, rundir, name=NAME, corner=SIZING_CORNER, kit=KIT):
    """Current and mean strap resistance of each side, in A and ohms, of an extracted array.

    A side's resistance is the mean drop from its port to the device terminals over the current,
    the quantity that strap_totals budgets by hand.
    """
    c = CORNERS[corner]
    source, drain = device_nodes(netlist)
    names = ["i(vout)"] + [f"v(xp.{node})".lower() for node in source + drain]
    text = operating_point(f"extracted {name} at {c.name}", c,
                           [f".include {Path(netlist).resolve()}", f"XP vout g vin {name}"], names)
    values = parse_values(run_ngspice(text, rundir, f"extracted_{name}", kit), names)
    current = values["i(vout)"]
    if current <= 0:
        raise SizingError(f"extracted {name} carries {current} A, no current to measure straps by")
    vs = [values[f"v(xp.{node})".lower()] for node in source]
    vd = [values[f"v(xp.{node})".lower()] for node in drain]
    source_drop = c.vin - sum(vs) / len(vs)
    drain_drop = sum(vd) / len(vd) - (c.vin - VSD)
    return current, source_drop / current, drain_drop / current


def pass_current(array, corner, source_ohms, drain_ohms, rundir, split=False, kit=KIT):
    form = "split" if split else "ng"
    load = "strap" if source_ohms or drain_ohms else "bare"
    tag = f"{corner.name}_r{array.rows}_{form}_{load}"
    return simulate(deck(array, corner, source_ohms, drain_ohms, split), rundir, tag, kit)


# sizing

def evaluate(rows, kit_values, rundir, corner=SIZING_CORNER, straps=None, kit=KIT):
    """Bare and strapped current of a given size. straps overrides the budget's (source, drain) totals."""
    if not isinstance(rows, int) or rows < 1:
        raise SizingError(f"rows must be a whole number of 1 or more, not {rows!r}")
    array = power_array.PowerArray(NAME, rows)
    if straps is None:
        straps = strap_totals(power_array.resistance_budget(array, kit_values))
    source, drain = straps
    bias = CORNERS[corner]
    bare = pass_current(array, bias, 0, 0, rundir, kit=kit)
    strapped = pass_current(array, bias, source, drain, rundir, kit=kit)
    return Point(corner, rows, bare, strapped, source, drain)


def smallest(points):
    """The point with the fewest rows that meets the limit, or None."""
    meeting = [point for point in points if point.meets]
    return min(meeting, key=lambda point: point.rows) if meeting else None


def search(kit_values, rundir, kit=KIT):
    # The bare current is linear in rows and the straps only take current away, so the
    # search starts one row under LIMIT / (one bare row) and still proves the row below a miss.
    bias = CORNERS[SIZING_CORNER]
    one_row = pass_current(power_array.PowerArray(NAME, 1), bias, 0, 0, rundir, kit=kit)
    if one_row <= 0:
        raise SizingError(f"one row gives {one_row * 1e3:.3f} mA at {bias.name}")
    rows = max(1, math.ceil(LIMIT / one_row) - 1)

    points = {}
    for _ in range(MAX_ROWS):
        if rows > MAX_ROWS:
            break
        point = points[rows] = evaluate(rows, kit_values, rundir, kit=kit)
        if point.meets and (rows == 1 or rows - 1 in points):
            break
        if not point.meets and rows + 1 in points:
            break
        rows += -1 if point.meets else 1
    chosen = smallest(points.values())
    if chosen is None:
        raise SizingError(f"no size up to {MAX_ROWS} rows gives {LIMIT * 1e3:.0f} mA at {bias.name}")
    return chosen, tuple(points[r] for r in sorted(points))


def size(rows=None, kit=KIT, itf=None, rundir=None):
    """Size the pass device, or check a forced number of rows. A forced size may miss."""
    if rundir is None:
        RUNS.mkdir(parents=True, exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="run_", dir=RUNS) as scratch:
            return size(rows, kit, itf, scratch)

    kit_values = read_kit(itf if itf is not None else kit_root(kit) / ITF)
    if rows is None:
        chosen, points = search(kit_values, rundir, kit)
    else:
        chosen = evaluate(rows, kit_values, rundir, kit=kit)
        points = (chosen,)
    array = power_array.PowerArray(NAME, chosen.rows)
    budget = tuple(power_array.resistance_budget(array, kit_values))
    others = tuple(evaluate(chosen.rows, kit_values, rundir, corner=name, kit=kit)
                   for name in CORNERS if name != SIZING_CORNER)
    return Sizing(array, chosen, points, budget, others)


def pass_device(rows=None, kit=KIT, itf=None, rundir=None):
    """The pass array and its figures. Raises when the size misses the limit."""
    sizing = size(rows, kit, itf, rundir)
    if not sizing.meets:
        raise SizingError(f"{sizing.array.name}: {sizing.chosen.rows} rows give "
                          f"{sizing.chosen.strapped * 1e3:.2f} mA, under {LIMIT * 1e3:.0f} mA")
    return sizing.array, sizing


# report

def report(sizing):
    bias = CORNERS[SIZING_CORNER]
    lines = [
        f"pass device {sizing.array.name}, {MODEL}, L {power_array.L / 1000:g} um, "
        f"{power_array.UNIT_FINGERS * sizing.array.units_per_row} fingers of {power_array.W_FINGER / 1000:g} um a row",
        f"{bias.name}: {bias.lib}, {bias.temp:g} C, VIN {bias.vin:g} V, VSG {VSG:g} V and VSD {VSD:g} V at the ports, "
        f"limit {LIMIT * 1e3:.0f} mA",
        "",
        f"{'rows':>4} {'W (um)':>8} {'bare (mA)':>10} {'strapped (mA)':>14} {'over 100 mA':>12}",
    ]
    for point in sizing.points:
        verdict = "meets" if point.meets else "MISS"
        lines.append(f"{point.rows:>4} {point.w_um:>8.0f} {point.bare * 1e3:>10.2f} {point.strapped * 1e3:>14.2f} "
                     f"{point.margin * 100:>+11.1f}% {verdict}")
    chosen = sizing.chosen
    status = "meets" if chosen.meets else "MISSES"
    lines += [f"chosen {chosen.rows} rows, W {chosen.w_um:.0f} um, {chosen.strapped * 1e3:.2f} mA, {status} the limit",
              ""]

    lines.append(f"strap and via budget, {chosen.rows} rows")
    lines.append(f"{'level':<10} {'side':<4} {'mOhm':>8}")
    for level, side, ohms in sizing.budget:
        lines.append(f"{level:<10} {side:<4} {ohms * 1e3:>8.2f}")
    lines.append(f"{'total':<10} {'S':<4} {chosen.source_ohms * 1e3:>8.2f}")
    lines.append(f"{'total':<10} {'D':<4} {chosen.drain_ohms * 1e3:>8.2f}")
    lines.append("")

    lines.append("chosen size at the other corners, same VSG and VSD")
    lines.append(f"{'corner':<8} {'model':<7} {'temp':>5} {'VIN':>5} {'bare (mA)':>10} {'strapped (mA)':>14}")
    for point in sizing.others:
        other = CORNERS[point.corner]
        lines.append(f"{other.name:<8} {other.lib:<7} {other.temp:>5g} {other.vin:>5g} "
                     f"{point.bare * 1e3:>10.2f} {point.strapped * 1e3:>14.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=int, help="check this number of rows instead of searching")
    parser.add_argument("--rundir", help="keep decks and logs here instead of a temporary folder")
    args = parser.parse_args(argv)
    try:
        sizing = size(args.rows, rundir=args.rundir)
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 2
    print(report(sizing))
    return 0 if sizing.meets else 1


if __name__ == "__main__":
    sys.exit(main())
