"""Hand sizing of the LDO: the pass device from the kit's HV PMOS models, then every other part."""
import math
import os
import re
import shutil
import subprocess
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
# Four rows over the six that the current needs raise vpg at ss_hot, 100 mA by 0.28 V, which
# the level shifter's low end needs once the battery widens the shift at light load.
WINDOW_ROWS = 10
NGSPICE_TIMEOUT = 120


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str
    temp: float
    vin: float
    res: str = "typ"


CORNERS = {c.name: c for c in (
    Corner("ss_hot", "mos_ss", 125, 3.0, "wcs"),
    Corner("tt", "mos_tt", 27, 3.3, "typ"),
    Corner("ff_cold", "mos_ff", -40, 3.6, "bcs"),
)}
SIZING_CORNER = "ss_hot"

# the level shifter's binding conditions: light load at fast and 3.6 V, full load at slow and 3.0 V
EXTREMES = (
    (Corner("ff_hot", "mos_ff", 125, 3.6, "bcs"), 0.0),
    (Corner("ff_hot_wcs", "mos_ff", 125, 3.6, "wcs"), 0.0),
    (Corner("tt_hot", "mos_tt", 125, 3.6, "typ"), 0.0),
    (Corner("ff_cold", "mos_ff", -40, 3.6, "bcs"), 0.0),
    (Corner("ss_hot", "mos_ss", 125, 3.0, "wcs"), LOAD),
    (Corner("ss_cold", "mos_ss", -40, 3.0, "wcs"), LOAD),
    (Corner("ss_cold_bcs", "mos_ss", -40, 3.0, "bcs"), LOAD),
)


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
    used: Point

    @property
    def meets(self):
        return self.chosen.meets and self.used.meets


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


PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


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
    missing = [name for name in names if name.lower() not in printed]
    if missing:
        raise SizingError(f"not printed: {', '.join(missing[:3])}")
    return {name: printed[name.lower()] for name in names}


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
        used = chosen
        if chosen.rows < WINDOW_ROWS:
            used = evaluate(WINDOW_ROWS, kit_values, rundir, kit=kit)
    else:
        used = chosen = evaluate(rows, kit_values, rundir, kit=kit)
        points = (chosen,)
    array = power_array.PowerArray(NAME, used.rows)
    budget = tuple(power_array.resistance_budget(array, kit_values))
    others = tuple(evaluate(used.rows, kit_values, rundir, corner=name, kit=kit)
                   for name in CORNERS if name != SIZING_CORNER)
    return Sizing(array, chosen, points, budget, others, used)


def pass_device(rows=None, kit=KIT, itf=None, rundir=None):
    """The pass array and its figures. Raises when the size misses the limit."""
    sizing = size(rows, kit, itf, rundir)
    if not sizing.meets:
        raise SizingError(f"{sizing.array.name}: {sizing.chosen.rows} rows give "
                          f"{sizing.chosen.strapped * 1e3:.2f} mA, under {LIMIT * 1e3:.0f} mA")
    return sizing.array, sizing


# parts

VREF = 1.25
VOUT = 2.5
I_REF = 10e-6

# current-source units, 10 uA each; the NMOS unit sits in weak inversion for a low VDS,sat
N_UNIT = (8000, 2000, 8)
P_UNIT = (8000, 2000, 1)

SEGMENT = (1000, 40000)
RD_SEGMENT = (500, 40000)
RC_SEGMENT = (10000, 1000)
CAP_SIDE = 25000

# currents, counts and replica ratios
RB_SEGMENTS = 12
DIVIDER_SEGMENTS = 12
TAIL = 10e-6
CCDB_REST = 1.25e-6
MLSP_REF = 15e-6
RD_SEGMENTS = 4
CD_UNITS = 2

# minimum pass current, for the pass device's gm where the output pole is lowest
BLEED = 100e-6

# MRD, a 1/667 diode replica of the pass device on VPG, makes MLS sink a share of the load
# current, so the VPG pole rises with load as the loop's crossover does. Every uA of it also
# widens MLS's VSG at full load, which the level shifter's low end pays for.
REPLICA_DIODE = 12000
REPLICA = 500

# Miller compensation in two shares. Rc-Cc on va is what damps the fast loop, and every unit of
# it is charge that va must move in a load step. Cb drives va through the common-gate MCG from
# the low-impedance node cy, so va slews past it; its branch runs at 1.25 uA to keep MCG's gm well
# under M1's, since on its own it gives no phase lead at the fast loop's crossover.
CC_UNITS = 70
RC_SEGMENTS = 1
CB_UNITS = 80
BUFFER_BIAS = 1.25e-6
CP_UNITS = 35

# Overshoot detector: M1R, half of M1, against the trip sinks MRK and MRKB, which copy 3/4
# of MT and 16/20 of MTB. The trip then stays near 1.5 times M1R's rest current at every corner
# and follows the CCDB; a fixed trip sat within 3 sigma of M1R's rest current at ff_cold. Once
# tripped, rd fires an output sink, MLSP's boost and a va pull-up, all off at rest.
TRIP = 7.5e-6
TRIP_CCDB_FINGERS = 16

# Level shifter. MLS's gate sits a battery above va: MLSI drives 5 uA through RLS to va, where
# MLSR takes it back, so the shift is VSG(MLS) + 0.625 V, ratiometric to Rb, and CLS carries va's
# swing to the gate. The battery lowers va at light load, where M1 needs its headroom (ff, 125 C,
# 3.6 V), and the wide MLS and the larger pass device give the full-load end its room back.
LEVEL_SEGMENTS = 12
LEVEL_CURRENT = 5e-6
LEVEL_UNITS = 12
MLS_FINGERS = 48
MLSP_UNITS = 8
M1_FINGERS = 8


@dataclass(frozen=True)
class Mos:
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: int
    l: int
    fingers: int = 1
    current: float = None

    @property
    def model(self):
        return {"n": "sg13_hv_nmos", "p": "sg13_hv_pmos"}[self.kind]


@dataclass(frozen=True)
class Resistor:
    """rppd segments in series from a to b."""
    name: str
    a: str
    b: str
    segments: int
    w: int
    l: int


@dataclass(frozen=True)
class Capacitor:
    """Square cap_cmim units in parallel, top plate on a."""
    name: str
    a: str
    b: str
    units: int
    side: int = CAP_SIDE


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nodes: tuple


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    parts: tuple

    def part(self, name):
        found = [part for part in self.parts if part.name == name]
        if len(found) != 1:
            raise SizingError(f"{self.name} has {len(found)} parts named {name}")
        return found[0]


@dataclass(frozen=True)
class Design:
    pass_array: power_array.PowerArray
    ea: Cell
    ldo: Cell

    def part(self, name):
        return self.ldo.part(name)


def source(name, kind, drain, current, gate=None):
    """A current source of the bias mirrors, in whole fingers of the kit unit."""
    w_finger, l, per_unit = N_UNIT if kind == "n" else P_UNIT
    fingers = current / I_REF * per_unit
    if fingers < 1 or abs(fingers - round(fingers)) > 1e-6:
        raise SizingError(f"{name}: {current * 1e6:g} uA is no whole number of {w_finger / 1000:g} um fingers")
    fingers = round(fingers)
    if kind == "n":
        return Mos(name, "n", drain, gate or "vbn", "VSS", "VSS", w_finger * fingers, l, fingers, current)
    return Mos(name, "p", drain, gate or "vbp", "VIN", "VIN", w_finger * fingers, l, fingers, current)


def error_amplifier():
    """Recycling folded cascode: PMOS input pair split in halves, cross-coupled mirrors of K = 3."""
    tail = 20e-6
    half = tail / 4
    k = 3
    parts = [
        # bias from the input current IB
        Mos("MB1", "n", "IB", "IB", "VSS", "VSS", 4000, 2000, 1, I_REF),
        Mos("MB2", "n", "bp", "IB", "VSS", "VSS", 4000, 2000, 1, I_REF),
        Mos("MB3", "p", "bp", "bp", "VIN", "VIN", 8000, 2000, 1, I_REF),
        Mos("MT", "p", "tail", "bp", "VIN", "VIN", 16000, 2000, 2, tail),

        # input pair, split
        Mos("M1A", "p", "x1", "INP", "tail", "VIN", 8000, 4000, 1, half),
        Mos("M1B", "p", "d1", "INP", "tail", "VIN", 8000, 4000, 1, half),
        Mos("M2A", "p", "x2", "INM", "tail", "VIN", 8000, 4000, 1, half),
        Mos("M2B", "p", "d2", "INM", "tail", "VIN", 8000, 4000, 1, half),

        # cross-coupled mirrors
        Mos("M3B", "n", "d1", "d1", "VSS", "VSS", 4000, 4000, 1, half),
        Mos("M3A", "n", "x2", "d1", "VSS", "VSS", 4000 * k, 4000, k, k * half),
        Mos("M4B", "n", "d2", "d2", "VSS", "VSS", 4000, 4000, 1, half),
        Mos("M4A", "n", "x1", "d2", "VSS", "VSS", 4000 * k, 4000, k, k * half),

        # cascodes and the low-voltage cascode load
        Mos("M5", "n", "y1", "vcn", "x1", "VSS", 10000, 1000, 1, (k - 1) * half),
        Mos("M6", "n", "OUT", "vcn", "x2", "VSS", 10000, 1000, 1, (k - 1) * half),
        Mos("M9", "p", "y1", "vcp", "z1", "VIN", 10000, 1000, 1, (k - 1) * half),
        Mos("M10", "p", "OUT", "vcp", "z2", "VIN", 10000, 1000, 1, (k - 1) * half),
        Mos("M7", "p", "z1", "y1", "VIN", "VIN", 16000, 4000, 2, (k - 1) * half),
        Mos("M8", "p", "z2", "y1", "VIN", "VIN", 16000, 4000, 2, (k - 1) * half),

        # cascode gate bias
        Mos("MB4", "p", "vcn", "bp", "VIN", "VIN", 4000, 2000, 1, I_REF / 2),
        Mos("MB5", "n", "vcn", "vcn", "VSS", "VSS", 1000, 4000, 1, I_REF / 2),
        Mos("MB6", "n", "vcp", "IB", "VSS", "VSS", 2000, 2000, 1, I_REF / 2),
        Mos("MB7", "p", "vcp", "vcp", "VIN", "VIN", 1000, 4000, 1, I_REF / 2),
    ]
    return Cell("ldo_ea", ("VIN", "VSS", "INP", "INM", "OUT", "IB"), tuple(parts))


def ldo_cell(pass_array):
    parts = [
        Instance("XPASS", pass_array.name, ("VOUT", "vpg", "VIN")),
        Instance("XEA", "ldo_ea", ("VIN", "VSS", "VREF", "vfb", "vea", "ibea")),

        # bias: the OTA holds VREF on vr, Rb sets I_REF
        Mos("MOA1", "n", "oam", "VREF", "oat", "VSS", 4000, 2000),
        Mos("MOA2", "n", "oa", "vr", "oat", "VSS", 4000, 2000),
        Mos("MOA3", "p", "oam", "oam", "VIN", "VIN", 4000, 2000),
        Mos("MOA4", "p", "oa", "oam", "VIN", "VIN", 4000, 2000),
        source("MOAT", "n", "oat", I_REF / 2),
        Mos("MB0", "n", "vbp", "oa", "vr", "VSS", 8000, 1000, 1, I_REF),
        Mos("MB1", "p", "vbp", "vbp", "VIN", "VIN", P_UNIT[0] * P_UNIT[2], P_UNIT[1], P_UNIT[2], I_REF),
        source("MB2", "p", "vbn", I_REF),
        Mos("MB3", "n", "vbn", "vbn", "VSS", "VSS", N_UNIT[0] * N_UNIT[2], N_UNIT[1], N_UNIT[2], I_REF),
        source("MB4", "p", "ibea", I_REF),
        Resistor("RB", "vr", "VSS", RB_SEGMENTS, *SEGMENT),

        # start-up: su pulls vbp down until the bias runs
        Mos("MSU1", "p", "su", "VSS", "VIN", "VIN", 500, 40000),
        source("MSU2", "n", "su", I_REF),
        Mos("MSU3", "n", "vbp", "su", "VSS", "VSS", 1000, 1000),

        # divider
        Resistor("RT", "VSENSE", "vfb", DIVIDER_SEGMENTS, *SEGMENT),
        Resistor("RL", "vfb", "VSS", DIVIDER_SEGMENTS, *SEGMENT),

        # LS FVF
        Mos("M1", "p", "va", "vea", "VSENSE", "VSENSE", 10000 * M1_FINGERS, 500, M1_FINGERS, TAIL + 10 * CCDB_REST + BUFFER_BIAS),
        source("MT", "n", "va", TAIL),
        Mos("MTB", "n", "va", "vb", "VSS", "VSS", 80000, 2000, 20, 10 * CCDB_REST),
        Mos("MLS", "p", "VSS", "vls", "vpg", "vpg", 9000 * MLS_FINGERS, 450, MLS_FINGERS),
        Mos("MLSP", "p", "vpg", "vbls", "VIN", "VIN", 8000 * MLSP_UNITS, 2000, MLSP_UNITS, MLSP_UNITS * MLSP_REF),
        Mos("MLSB", "p", "vbls", "vbls", "VIN", "VIN", 8000, 2000, 1, MLSP_REF),
        source("MLSK", "n", "st", MLSP_REF),
        Mos("MSA", "n", "vbls", "vcs", "st", "VSS", 8000, 1000),
        Mos("MCS", "n", "vcs", "vcs", "VSS", "VSS", 1000, 4000, 1, I_REF / 4),
        Mos("MCSP", "p", "vcs", "vbp", "VIN", "VIN", 2000, 2000, 1, I_REF / 4),
        Mos("MRD", "p", "vpg", "vpg", "VIN", "VIN", REPLICA_DIODE, power_array.L, 2),

        # level-shift battery
        Mos("MLSI", "p", "vls", "vbp", "VIN", "VIN", round(P_UNIT[0] * LEVEL_CURRENT / I_REF), P_UNIT[1], 1,
            LEVEL_CURRENT),
        Resistor("RLS", "vls", "va", LEVEL_SEGMENTS, *SEGMENT),
        source("MLSR", "n", "va", LEVEL_CURRENT),
        Capacitor("CLS", "va", "vls", LEVEL_UNITS),

        # PFA
        Mos("MF1", "p", "nf", "vls", "vpg", "vpg", 2000, 1000),
        Mos("MF2", "n", "nf", "nf", "VSS", "VSS", 4000, 1000),
        Mos("MF3", "n", "vpg", "nf", "VSS", "VSS", 8000, 1000, 2),
        Mos("MF4", "n", "vpg", "nf", "st", "VSS", 4000, 1000),

        # CCDB: MD3 at half of MD1's width rests at half its current, and MTB at 20 times MD4
        Mos("MD1", "p", "vcb", "vcb", "VIN", "VIN", 160000, 2000, 40, CCDB_REST),
        source("MD2", "n", "vcb", CCDB_REST),
        Mos("MD3", "p", "vb", "vc", "VIN", "VIN", 80000, 2000, 20, CCDB_REST / 2),
        Mos("MD4", "n", "vb", "vb", "VSS", "VSS", 4000, 2000, 1, CCDB_REST / 2),
        Resistor("RD", "vcb", "vc", RD_SEGMENTS, *RD_SEGMENT),
        Capacitor("CD", "VSENSE", "vc", CD_UNITS),

        # Miller branch, direct share
        Resistor("RC", "va", "cx", RC_SEGMENTS, *RC_SEGMENT),
        Capacitor("CC", "cx", "VSENSE", CC_UNITS),

        # Miller branch, buffered share
        # MCGD is wide to hold vcg near 0.65 V; higher, MCG goes into triode at ss_hot, 100 mA
        # (va 0.31 V), and Cb then couples the supply ripple on va into VSENSE.
        Mos("MCG", "n", "va", "vcg", "cy", "VSS", 640000, 1000, 64),
        source("MCK", "n", "cy", BUFFER_BIAS),
        source("MCGB", "p", "vcg", I_REF),
        Mos("MCGD", "n", "vcg", "vcg", "VSS", "VSS", 32000, 2000, 8, I_REF),
        Capacitor("CB", "VSENSE", "cy", CB_UNITS),
        Capacitor("CG", "vcg", "VSS", 10),

        # overshoot detector
        Mos("M1R", "p", "rd", "vea", "VSENSE", "VSENSE", 10000 * M1_FINGERS // 2, 500, M1_FINGERS // 2),
        source("MRK", "n", "rd", TRIP),
        Mos("MRKB", "n", "rd", "vb", "VSS", "VSS", 4000 * TRIP_CCDB_FINGERS, 2000, TRIP_CCDB_FINGERS),
        Mos("MRN", "n", "rd", "rd", "VSS", "VSS", 2000, 1000),

        # overshoot boosters
        Mos("MRS", "n", "VOUT", "rd", "VSS", "VSS", 160000, 500, 16, 0.0),
        Mos("MRL", "n", "vbls", "rd", "VSS", "VSS", 8000, 1000, 2, 0.0),
        Mos("MRM", "n", "rp", "rd", "VSS", "VSS", 4000, 1000, 1, 0.0),
        Mos("MRP", "p", "rp", "rp", "VIN", "VIN", 4000, 1000, 1, 0.0),
        Mos("MRV", "p", "va", "rp", "VIN", "VIN", 96000, 1000, 24, 0.0),

        # droop detector: one finger of M1 against a 1.25 uA sink. At rest M1S holds sd a few tens
        # of mV under VSENSE; once a droop starves M1 under about 10 uA, sd falls, MSP lifts vb so
        # that MTB pulls va down while the output climbs back, and MSF lifts vfb so that the error
        # amplifier winds up less. Both are off at rest.
        Mos("M1S", "p", "sd", "vea", "VSENSE", "VSENSE", 10000 * M1_FINGERS // 8, 500, M1_FINGERS // 8),
        source("MSK", "n", "sd", 1.25e-6),
        Mos("MSP", "p", "vb", "sd", "VSENSE", "VSENSE", 500, 10000, 1),
        Mos("MSF", "p", "vfb", "sd", "VSENSE", "VSENSE", 500, 20000, 1),

        # dynamic pole-zero: Mz gated from a replica of the pass device
        Mos("MR", "p", "vzg", "vpg", "VIN", "VIN", REPLICA, power_array.L),
        Mos("MZD", "n", "vzg", "vzg", "VSS", "VSS", 4000, 1000),
        Mos("MZB", "p", "vzg", "vbp", "VIN", "VIN", 2000, 2000, 1, I_REF / 4),
        Mos("MZ", "n", "zx", "vzg", "VSS", "VSS", 10000, 500),
        Capacitor("CP", "vea", "zx", CP_UNITS),

        # minimum pass current
        source("MBL", "n", "VOUT", BLEED),
    ]
    return Cell("ldo", ("VIN", "VOUT", "VSENSE", "VREF", "VSS"), tuple(parts))


def design(pass_array):
    return Design(pass_array, error_amplifier(), ldo_cell(pass_array))
