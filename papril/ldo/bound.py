"""What the process allows on the load step: ideal gate drivers on the real pass device, and ideal
pull-ups beside MLS in the whole LDO, at tt and ss_hot."""
import argparse
import dataclasses
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from papril.ldo import budgets, sizing
from papril.ldo.study import layout, number
from papril.measure import data

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "ldo" / "ldo.spice"
RUNS = ROOT / "build" / "bound"
CORNERS = ("tt", "ss_hot")

LOAD = 0.100
EDGE = 100e-9
EDGE_START = 0.2e-6
LOAD_CAP = 200e-12
VREF = 1.25
HELD_VOUT = 2.5
LIMIT_MV = 150.0
START_TOLERANCE = 1e-3

LEVELS = (10e-3, 50e-3, 100e-3)
CURRENTS = (0.5e-3, 1e-3, 2e-3)
DELAYS = (2e-9, 5e-9, 10e-9)
# the longest delays are searched by halving these spans 9 times, to 0.04 and 0.08 ns
SEARCH = {"rise": (0.0, 20e-9), "fall": (0.0, 40e-9)}
BISECTIONS = 9
SHIFTER_TIME = 20e-9

# the hand check: a driver strong enough that only its delay counts
HAND_DELAY = 10e-9
HAND_CURRENT = 0.1

# the gate ramps from rest to 0 V in this time, slow against the device, so its current is C dV/dt
RAMP_TIME = 1e-6
SWEEP_STEP = 0.002

# a driver switches on in 10 ps, holds its rest voltage through 1 S before that and stops short
# of its rail over 100 mV
SWITCH = 10e-12
HOLD = 1.0
RAIL = 0.1
BAND = 1e-3
BAND_VOLTS = 5e-3

PASS_CELL = "parray_pass"
LDO_CELL = "ldo"
SHIFTER = "XMLS"
VARIANTS = ("as_is", "va_lifted")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)((?:\s+[^\s=]+)*)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\w+=")


class BoundError(RuntimeError):
    pass


# netlist

@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str

    def probe(self, path, quantity):
        return f"@n.{path}.{self.name.lower()}.n{self.model}[{quantity}]"


@dataclass(frozen=True)
class Netlist:
    path: Path
    text: str
    gate: str
    shifter: Device
    gated: tuple

    @property
    def shifter_gate(self):
        return self.shifter.nodes[1]


def logical_lines(text):
    """Numbered lines with their + continuations joined on, comments and blank lines left out."""
    lines = []
    for line_number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {stripped[1:].strip()}")
        else:
            lines.append((line_number, stripped))
    return lines


def cells(text, path):
    """Ports and device lines of every subcircuit, by lower-case name."""
    found, current = {}, None
    for line_number, stripped in logical_lines(text):
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            match = SUBCKT.match(stripped)
            if not match or current is not None:
                raise BoundError(f"{path}:{line_number}: cannot read {stripped!r}")
            current = match.group(1).lower()
            found[current] = (tuple(match.group(2).split()), [])
        elif lower.startswith(".ends"):
            if current is None:
                raise BoundError(f"{path}:{line_number}: .ends outside a subcircuit")
            current = None
        elif current is not None and stripped[0] in "xX":
            fields = [field for field in stripped.split() if not PARAMETER.match(field)]
            found[current][1].append(Device(fields[0], tuple(fields[1:-1]), fields[-1].lower()))
    if current is not None:
        raise BoundError(f"{path}: subcircuit {current} has no .ends")
    return found


def read_netlist(path):
    """The pass device's gate node in the LDO, MLS and the pass device's gated transistors."""
    path = Path(path)
    if not path.is_file():
        raise BoundError(f"{path}: no netlist; run make build first")
    text = path.read_text()
    found = cells(text, path)
    for name in (PASS_CELL, LDO_CELL):
        if name not in found:
            raise BoundError(f"{path}: no subcircuit {name}")
    pass_ports, pass_devices = found[PASS_CELL]
    if len(pass_ports) != 3:
        raise BoundError(f"{path}: {PASS_CELL} has ports {' '.join(pass_ports)}, not D G S")
    gated = tuple(device for device in pass_devices if len(device.nodes) == 4 and device.nodes[1] == pass_ports[1])
    if not gated:
        raise BoundError(f"{path}: no transistor of {PASS_CELL} has its gate on {pass_ports[1]}")

    ports, devices = found[LDO_CELL]
    if len(ports) != 5:
        raise BoundError(f"{path}: {LDO_CELL} has ports {' '.join(ports)}, not VIN VOUT VSENSE VREF VSS")
    passes = [device for device in devices if device.model == PASS_CELL]
    if len(passes) != 1:
        raise BoundError(f"{path}: {LDO_CELL} holds {len(passes)} instances of {PASS_CELL}, not one")
    gate = passes[0].nodes[1]
    shifters = [device for device in devices if device.name.upper() == SHIFTER]
    if len(shifters) != 1 or len(shifters[0].nodes) != 4:
        raise BoundError(f"{path}: no level shifter {SHIFTER} in {LDO_CELL}")
    shifter = shifters[0]
    if shifter.nodes[2] != gate:
        raise BoundError(f"{path}: {SHIFTER} has its source on {shifter.nodes[2]}, not on the pass gate {gate}")
    if gate in ports or shifter.nodes[1] in ports:
        raise BoundError(f"{path}: {gate} or {shifter.nodes[1]} is already a port of {LDO_CELL}")
    return Netlist(path, text, gate, shifter, gated)


def exposed(netlist, folder):
    """A copy of the netlist whose LDO brings out the pass gate and MLS's gate as two more ports."""
    lines = netlist.text.splitlines()
    heads = [k for k, line in enumerate(lines) if (match := SUBCKT.match(line.strip()))
             and match.group(1).lower() == LDO_CELL]
    if len(heads) != 1:
        raise BoundError(f"{netlist.path}: {len(heads)} .subckt lines of {LDO_CELL}")
    if heads[0] + 1 < len(lines) and lines[heads[0] + 1].lstrip().startswith("+"):
        raise BoundError(f"{netlist.path}: the .subckt line of {LDO_CELL} continues, so no port can be added to it")
    lines[heads[0]] = f"{lines[heads[0]].rstrip()} {netlist.gate} {netlist.shifter_gate}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / "ldo_exposed.spice"
    copy.write_text("* study copy: the pass gate and MLS's gate are ports, for the ideal drivers\n"
                    + "\n".join(lines) + "\n")
    return copy


# decks

def header(title, corner, netlist):
    # reltol as signoff runs the step bench
    return [*budgets.header(title, sizing.CORNERS[corner]), ".option reltol=1e-4", f".include {Path(netlist).resolve()}"]


def load_lines(start, final):
    return [
        f"VRAMP ramp 0 pwl(0 {start} {EDGE_START:g} {start} {EDGE_START + EDGE:g} {final} 5u {final})",
        "BLOAD VOUT 0 I=v(ramp)*tanh(v(VOUT)/0.1)",
    ]


def switch_on(delay):
    on = EDGE_START + delay
    return f"VON on 0 pwl(0 0 {on:.6g} 0 {on + SWITCH:.6g} 1)"


def rest_deck(netlist, corner):
    return "\n".join([
        *header(f"LDO at 0 and {LOAD * 1e3:g} mA: the rest points of the bound", corner, netlist.path),
        ".param iload=0",
        f"VREF VREF 0 {VREF}",
        f"XDUT VIN VOUT VOUT VREF VSS {LDO_CELL}",
        "BLOAD VOUT 0 I={iload}*tanh(v(VOUT)/0.1)",
        *budgets.control(
            "op",
            f"wrdata rest0.dat v(vout) v(xdut.{netlist.gate}) v(xdut.{netlist.shifter_gate})",
            f"alterparam iload={LOAD}", "reset", "op",
            f"wrdata rest1.dat v(vout) v(xdut.{netlist.gate}) v(xdut.{netlist.shifter_gate})"),
    ])


def pass_deck(netlist, corner, rest):
    """Pass current at both rest points, then the gate capacitance along a DC sweep and the gate
    current of a slow ramp, both from rest down to 0 V with VOUT held."""
    # the PSP model's cgg leaves out the overlap capacitances, which the gate charges all the same
    intrinsic = [device.probe("xp", "cgg") for device in netlist.gated]
    overlap = [device.probe("xp", quantity) for device in netlist.gated for quantity in ("cgdol", "cgsol")]
    return "\n".join([
        *header(f"{PASS_CELL} alone: rest currents and gate charge", corner, netlist.path),
        f".param vd={rest.vout0:.9g} vg={rest.gate0:.9g}",
        "VD VOUT 0 {vd}",
        f"VG G 0 dc {{vg}} pwl(0 {{vg}} 10n {{vg}} {10e-9 + RAMP_TIME:g} 0)",
        f"XP VOUT G VIN {PASS_CELL}",
        *budgets.control(
            "op", "wrdata pass0.dat i(vd)",
            f"alterparam vd={rest.vout1:.9g}", f"alterparam vg={rest.gate1:.9g}", "reset", "op",
            "wrdata pass1.dat i(vd)",
            f"alterparam vd={HELD_VOUT}", f"alterparam vg={rest.gate0:.9g}", "reset",
            f"save i(vd) {' '.join(intrinsic + overlap)}",
            f"dc VG 0 {rest.gate0 + SWEEP_STEP:.9g} {SWEEP_STEP}",
            f"let cgg = {' + '.join(intrinsic)}", f"let cgate = cgg + {' + '.join(overlap)}",
            "wrdata sweep.dat i(vd) cgate cgg",
            "save all",
            f"tran 1n {20e-9 + RAMP_TIME:g} 0 1n", "wrdata ramp.dat v(g) i(vg) i(vd)"),
    ])


def rising_deck(netlist, corner, rest, current, delay, tag):
    # The best any driver with this delay and current can do for the first dip: it sinks its
    # whole current from the moment it answers, so the pass current catches the load as early
    # as it can. Holding the sink past the catch only lifts VOUT after its minimum.
    return "\n".join([
        *header(f"rising edge, {PASS_CELL} under an ideal gate driver", corner, netlist.path),
        "* Ideal sources drive the gate and stand in for the LDO's own draw. This is an analysis deck,",
        "* not a circuit for the block.",
        f"XP VOUT G VIN {PASS_CELL}",
        f"CL VOUT 0 {LOAD_CAP:g}",
        f"RREST VOUT 0 {rest.vout0 / rest.pass0:.9g}",
        *load_lines(0, LOAD),
        switch_on(delay),
        f"BDRV G 0 I=(1-v(on))*{HOLD:g}*(v(G)-{rest.gate0:.9g})+v(on)*{current:.6g}*min(max(v(G)/{RAIL:g},0),1)",
        *budgets.control(f"tran 0.1n {EDGE_START + 1.5 * EDGE:g} 0 0.1n", f"wrdata {tag}.dat v(vout) v(g)"),
    ])


def falling_pass_deck(netlist, corner, rest, current, delay, tag):
    # the mirror of the rising deck: a pull-up of the whole current from VIN once the driver answers
    return "\n".join([
        *header(f"falling edge, {PASS_CELL} under an ideal gate driver", corner, netlist.path),
        "* Ideal sources drive the gate and stand in for the LDO's own draw. This is an analysis deck,",
        "* not a circuit for the block.",
        f"XP VOUT G VIN {PASS_CELL}",
        f"CL VOUT 0 {LOAD_CAP:g}",
        f"RREST VOUT 0 {rest.vout1 / rest.draw1:.9g}",
        *load_lines(LOAD, 0),
        switch_on(delay),
        f"BDRV G 0 I=(1-v(on))*{HOLD:g}*(v(G)-{rest.gate1:.9g})"
        f"-v(on)*{current:.6g}*min(max((v(VIN)-v(G))/{RAIL:g},0),1)",
        *budgets.control(f"tran 0.1n {EDGE_START + 1.5 * EDGE:g} 0 0.1n", f"wrdata {tag}.dat v(vout) v(g)"),
    ])


def falling_ldo_deck(netlist, copy, corner, rest, variant, current, delay, tag):
    # Inside the loop a driver held on would pull VOUT far below its start, so each pull-up acts
    # only while VOUT is high or still rising: its share runs from 0 to I_max as the output
    # capacitor's current (VSNS) goes to BAND or VOUT's excess to BAND_VOLTS.
    gate, shifter = netlist.gate, netlist.shifter_gate
    share = f"min(max(v(sense)/{BAND:g}+(v(VOUT)-{rest.vout1:.9g})/{BAND_VOLTS:g},0),1)"
    lines = [
        *header(f"falling edge of the LDO with ideal pull-ups beside {SHIFTER[1:]}", corner, copy),
        "* Ideal current sources pull the pass gate, and in va_lifted MLS's gate, up. This is an",
        "* analysis deck, not a circuit for the block.",
        f"VREF VREF 0 {VREF}",
        f"XDUT VIN VOUT VOUT VREF VSS {gate} {shifter} {LDO_CELL}",
        "VSNS VOUT cl 0",
        f"CL cl 0 {LOAD_CAP:g}",
        "* The capacitor current is copied to a node: a B source that reads i(VSNS) itself moves the",
        "* LDO's own overshoot by 3 mV at tt, even with a zero current.",
        "FSNS 0 sense VSNS 1",
        "RSNS sense 0 1",
        *load_lines(LOAD, 0),
        switch_on(delay),
        f"BGATE VIN {gate} I=v(on)*{current:.6g}*{share}*min(max((v(VIN)-v({gate}))/{RAIL:g},0),1)",
    ]
    if variant == "va_lifted":
        # Fed from VOUT, as M1 is, so that its current returns to VOUT through Cc. Fed from VIN
        # it would charge VOUT through Cc and keep its own share on.
        lines.append(f"BSHIFT VOUT {shifter} I=v(on)*{current:.6g}*{share}"
                     f"*min(max(({rest.shifter0:.9g}-v({shifter}))/{RAIL:g},0),1)")
    probe = netlist.shifter.probe("xdut", "ids")
    lines += budgets.control(f"save v(vout) v({gate}) v({shifter}) v(sense) {probe}",
                             f"tran 0.5n {EDGE_START + 4 * EDGE:g} 0 0.5n",
                             f"let i_shifter = {probe}",
                             f"wrdata {tag}.dat v(vout) v({gate}) v({shifter}) i_shifter v(sense)")
    return "\n".join(lines)


# measurement

@dataclass(frozen=True)
class Capacitance:
    rest: float
    level: float
    rest_cgg: float
    level_cgg: float
    integral: float
    swing: float

    @property
    def hand(self):
        return 0.5 * (self.rest + self.level) * self.swing

    @property
    def hand_cgg(self):
        return 0.5 * (self.rest_cgg + self.level_cgg) * self.swing


@dataclass(frozen=True)
class Rest:
    vout0: float
    gate0: float
    shifter0: float
    vout1: float
    gate1: float
    shifter1: float
    pass0: float = None
    pass1: float = None

    @property
    def draw1(self):
        return self.pass1 - LOAD * math.tanh(self.vout1 / 0.1)


def table(path, sweep=True):
    try:
        return data.read(path, sweep=sweep)
    except data.MeasureError as error:
        raise BoundError(str(error)) from None


def value(point, name):
    try:
        return point.value(name)
    except data.MeasureError as error:
        raise BoundError(str(error)) from None


def column(found, name):
    try:
        return found.real(name)
    except data.MeasureError as error:
        raise BoundError(str(error)) from None


def read_rest(folder, netlist):
    points = []
    for name in ("rest0.dat", "rest1.dat"):
        point = table(Path(folder) / name, sweep=False)
        points += [value(point, "v(vout)"), value(point, f"v(xdut.{netlist.gate})"),
                   value(point, f"v(xdut.{netlist.shifter_gate})")]
    return Rest(*points)


def read_pass(folder, rest):
    pass0 = value(table(Path(folder) / "pass0.dat", sweep=False), "i(vd)")
    pass1 = value(table(Path(folder) / "pass1.dat", sweep=False), "i(vd)")
    found = dataclasses.replace(rest, pass0=pass0, pass1=pass1)
    if pass0 <= 0 or found.draw1 <= 0:
        raise BoundError(f"{folder}: pass current {pass0:.4g} A at rest and {pass1:.4g} A at full load leave "
                         "no draw of the LDO's own")
    return found


def level_index(current, level, path):
    above = np.flatnonzero(current >= level)
    if not above.size:
        raise BoundError(f"{path}: the pass current reaches {current.max() * 1e3:.3g} mA, never {level * 1e3:g} mA")
    return int(above[0])


def crossing(x, current, level, path):
    """x where current first reaches level, linear between samples."""
    k = level_index(current, level, path)
    if k == 0:
        raise BoundError(f"{path}: the pass current starts at {current[0] * 1e3:.3g} mA, above {level * 1e3:g} mA")
    return float(np.interp(level, current[k - 1:k + 1], x[k - 1:k + 1]))


def gate_charge(path, levels=LEVELS):
    """Charge taken from the gate (C) from the ramp's start to each pass current of levels, and the
    gate voltage there, from the integral of the gate source's current."""
    found = table(path)
    time, gate, current, drain = found.scale, column(found, "v(g)"), column(found, "i(vg)"), column(found, "i(vd)")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    result = {}
    for level in levels:
        when = crossing(time, drain, level, path)
        taken = float(np.interp(when, time, charge))
        if taken <= 0:
            raise BoundError(f"{path}: {taken:.4g} C taken from the gate by {level * 1e3:g} mA; the ramp runs the wrong way")
        result[level] = (taken, float(np.interp(when, time, gate)))
    return result


def sweep_charge(path, start, levels=LEVELS):
    """Gate capacitance (cgate, with the overlaps) and the model's cgg alone at the rest voltage start
    and at each level of pass current, the gate voltage there and the integral of cgate dV between
    the two, from the DC sweep of the gate up to rest."""
    found = table(path)
    gate, drain = found.scale, column(found, "i(vd)")
    cgate, cgg = column(found, "cgate"), column(found, "cgg")
    if not gate[0] < start <= gate[-1] * (1 + 1e-9):
        raise BoundError(f"{path}: the sweep runs {gate[0]:.4g} to {gate[-1]:.4g} V, not up to the rest at {start:.4g} V")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(gate) * (cgate[1:] + cgate[:-1]) / 2)))
    at_rest = [float(np.interp(start, gate, values)) for values in (cgate, cgg, integral)]
    result = {}
    for level in levels:
        at = crossing(gate[::-1], drain[::-1], level, path)
        here = [float(np.interp(at, gate, values)) for values in (cgate, cgg, integral)]
        result[level] = Capacitance(at_rest[0], here[0], at_rest[1], here[1], at_rest[2] - here[2], start - at)
    return result


def excursion(path, start, rising, edge_start=EDGE_START, tolerance=START_TOLERANCE):
    """The deepest dip below start (rising) or the highest peak above it (falling) after the edge
    start, in mV, and its time after the edge start in s.

    Fails when VOUT moves more than tolerance from start before the edge, when it never leaves
    start, or when the extreme is the last sample, since the pass current has then not caught the
    load within the trace.
    """
    found = table(path)
    time, vout = found.scale, column(found, "v(vout)")
    before = time < edge_start
    if not before.any():
        raise BoundError(f"{path}: no sample before the edge start")
    drift = float(np.max(np.abs(vout[before] - start)))
    if drift > tolerance:
        raise BoundError(f"{path}: VOUT is {drift * 1e3:.3g} mV from {start:.6g} V before the edge")
    after = ~before
    values = -vout[after] if rising else vout[after]
    k = int(np.argmax(values))
    if k == int(after.sum()) - 1:
        raise BoundError(f"{path}: VOUT is still {'falling' if rising else 'rising'} when the trace ends")
    extreme = float(values[k] + (start if rising else -start))
    if extreme <= 0:
        raise BoundError(f"{path}: VOUT never leaves its start value after the edge")
    return extreme * 1e3, float(time[after][k] - edge_start)


def shifter_current(path, delay=SHIFTER_TIME, edge_start=EDGE_START):
    found = table(path)
    when = edge_start + delay
    if not found.scale[0] <= when <= found.scale[-1]:
        raise BoundError(f"{path}: the trace does not reach {when:.4g} s")
    return float(np.interp(when, found.scale, column(found, "i_shifter")))


def longest_delay(dip_at, low, high, steps=BISECTIONS, limit=LIMIT_MV):
    """Longest delay whose excursion holds limit (at most limit mV), after steps halvings of
    [low, high]; the result is a delay that held, so it errs short by at most (high - low) / 2^steps.

    Fails unless low holds and high does not.
    """
    if dip_at(low) > limit:
        raise BoundError(f"even a delay of {low * 1e9:g} ns misses {limit:g} mV")
    if dip_at(high) <= limit:
        raise BoundError(f"a delay of {high * 1e9:g} ns still holds {limit:g} mV; widen the search")
    for _ in range(steps):
        middle = (low + high) / 2
        if dip_at(middle) <= limit:
            low = middle
        else:
            high = middle
    return low


def shortest(values):
    """The least of a corner's longest delays, with the corner that sets it."""
    corner = min(values, key=lambda name: values[name])
    return values[corner], corner


# runs

def tag_of(kind, current, delay):
    return f"{kind}_i{current * 1e6:.0f}u_d{delay * 1e12:.0f}p"


class Corner:
    """One corner's runs, each deck in a folder of its own task so that no two ngspice runs share one."""

    def __init__(self, netlist, corner, out):
        self.netlist, self.corner, self.out = netlist, corner, Path(out) / corner
        self.rest = None
        self.copy = None

    def run(self, text, folder, tag):
        try:
            sizing.run_ngspice(text, folder, tag)
        except sizing.SizingError as error:
            raise BoundError(str(error)) from None

    def prepare(self):
        folder = self.out / "rest"
        self.run(rest_deck(self.netlist, self.corner), folder, "rest")
        rest = read_rest(folder, self.netlist)
        self.run(pass_deck(self.netlist, self.corner, rest), folder, "pass")
        self.rest = read_pass(folder, rest)
        self.copy = exposed(self.netlist, self.out / "fall_ldo")
        return self.rest

    def charge(self):
        folder = self.out / "rest"
        return gate_charge(folder / "ramp.dat"), sweep_charge(folder / "sweep.dat", self.rest.gate0)

    def rising(self, current, delay, folder):
        tag = tag_of("rise", current, delay)
        self.run(rising_deck(self.netlist, self.corner, self.rest, current, delay, tag), folder, tag)
        return excursion(folder / f"{tag}.dat", self.rest.vout0, rising=True)

    def falling_pass(self, current, delay, folder):
        tag = tag_of("fall", current, delay)
        self.run(falling_pass_deck(self.netlist, self.corner, self.rest, current, delay, tag), folder, tag)
        return excursion(folder / f"{tag}.dat", self.rest.vout1, rising=False)

    def falling_ldo(self, variant, current, delay, folder):
        tag = tag_of(variant, current, delay)
        deck = falling_ldo_deck(self.netlist, self.copy, self.corner, self.rest, variant, current, delay, tag)
        self.run(deck, folder, tag)
        path = folder / f"{tag}.dat"
        overshoot, _ = excursion(path, self.rest.vout1, rising=False)
        return overshoot, shifter_current(path)

    # tasks, each sequential in its own folder

    def edge_task(self, kind, current):
        folder = self.out / f"{kind}_i{current * 1e6:.0f}u"
        measure = self.rising if kind == "rise" else self.falling_pass
        grid = {delay: measure(current, delay, folder)[0] for delay in DELAYS}
        longest = longest_delay(lambda delay: measure(current, delay, folder)[0], *SEARCH[kind])
        return grid, longest

    def ldo_task(self, variant, current):
        folder = self.out / f"{variant}_i{current * 1e6:.0f}u"
        return {delay: self.falling_ldo(variant, current, delay, folder) for delay in DELAYS}

    def reference_task(self):
        return self.falling_ldo("as_is", 0.0, 0.0, self.out / "reference")

    def hand_task(self):
        return self.rising(HAND_CURRENT, HAND_DELAY, self.out / "hand")


def bound(netlist_path, out, corners, jobs=1):
    netlist = read_netlist(netlist_path)
    runs = {corner: Corner(netlist, corner, out) for corner in corners}
    pool = ThreadPoolExecutor(max_workers=jobs)
    try:
        for future in [pool.submit(run.prepare) for run in runs.values()]:
            future.result()
        tasks = {}
        for corner, run in runs.items():
            for current in CURRENTS:
                tasks[corner, "rise", current] = pool.submit(run.edge_task, "rise", current)
                tasks[corner, "fall", current] = pool.submit(run.edge_task, "fall", current)
                for variant in VARIANTS:
                    tasks[corner, variant, current] = pool.submit(run.ldo_task, variant, current)
            tasks[corner, "reference", None] = pool.submit(run.reference_task)
            tasks[corner, "hand", None] = pool.submit(run.hand_task)
        results = {key: future.result() for key, future in tasks.items()}
    finally:
        # a failed run ends the study without starting the runs still queued
        pool.shutdown(cancel_futures=True)
    return {corner: {"rest": run.rest, "charge": run.charge(),
                     **{key[1:]: value for key, value in results.items() if key[0] == corner}}
            for corner, run in runs.items()}


# report

def hand_dip_mv(delay=HAND_DELAY, slope=LOAD / EDGE, cl=LOAD_CAP):
    return 0.5 * slope * delay ** 2 / cl * 1e3


def nanoseconds(seconds):
    return number(seconds * 1e9, 2)


def report(found, corners):
    sections = []

    headings = ["corner", "VSD V", "vpg rest V", "pass rest uA",
                *(f"Q to {level * 1e3:g} mA pC" for level in LEVELS), *(f"vpg {level * 1e3:g} mA V" for level in LEVELS)]
    rows = []
    for corner in corners:
        rest, (ramp, _) = found[corner]["rest"], found[corner]["charge"]
        vin = sizing.CORNERS[corner].vin
        rows.append([corner, number(vin - HELD_VOUT, 2), number(rest.gate0, 3), number(rest.pass0 * 1e6, 1),
                     *(number(ramp[level][0] * 1e12, 2) for level in LEVELS),
                     *(number(ramp[level][1], 3) for level in LEVELS)])
    sections.append("gate charge from rest, slow gate ramp with VOUT held at 2.5 V\n" + layout(headings, rows, labels=1))

    level = LEVELS[0]
    headings = ["corner", "C rest pF", f"C {level * 1e3:g} mA pF", "swing V", "hand pC", "cgg alone pC",
                "integral C dV pC", "ramp pC", "ramp / hand"]
    rows = []
    for corner in corners:
        ramp, sweep = found[corner]["charge"]
        gate = sweep[level]
        rows.append([corner, number(gate.rest * 1e12, 2), number(gate.level * 1e12, 2), number(gate.swing, 3),
                     number(gate.hand * 1e12, 2), number(gate.hand_cgg * 1e12, 2), number(gate.integral * 1e12, 2),
                     number(ramp[level][0] * 1e12, 2), number(ramp[level][0] / gate.hand, 2)])
    sections.append(f"hand check of the charge to {level * 1e3:g} mA: the mean gate capacitance C = cgg + cgdol + "
                    "cgsol at both ends times the swing\n" + layout(headings, rows, labels=1))

    for kind, title in (("rise", "rising edge, first dip mV, pass device alone, ideal gate sink"),
                        ("fall", "falling edge, first peak mV, pass device alone, ideal gate pull-up")):
        headings = ["corner", "I_max mA", *(f"d {delay * 1e9:g} ns" for delay in DELAYS), "longest d ns"]
        rows = [[corner, number(current * 1e3, 1), *(number(grid[delay], 1) for delay in DELAYS), nanoseconds(longest)]
                for corner in corners for current in CURRENTS
                for grid, longest in [found[corner][kind, current]]]
        sections.append(f"{title}; longest d holding {LIMIT_MV:g} mV\n" + layout(headings, rows, labels=2))

    headings = ["corner", "d ns", "I_max mA", "hand mV", "dip mV", "minimum at ns"]
    rows = []
    for corner in corners:
        dip, when = found[corner]["hand", None]
        rows.append([corner, number(HAND_DELAY * 1e9, 0), number(HAND_CURRENT * 1e3, 0), number(hand_dip_mv(), 1),
                     number(dip, 1), nanoseconds(when)])
    sections.append("hand check of the dip: 0.5 x 1 mA/ns x d^2 / 200 pF\n" + layout(headings, rows, labels=1))

    headings = ["corner", "copy", "I_max mA", *(f"d {delay * 1e9:g} ns" for delay in DELAYS),
                *(f"MLS uA, d {delay * 1e9:g}" for delay in DELAYS)]
    rows = []
    for corner in corners:
        overshoot, shifter = found[corner]["reference", None]
        rows.append([corner, "no pull-up", "0", *([number(overshoot, 1)] * len(DELAYS)),
                     *([number(shifter * 1e6, 0)] * len(DELAYS))])
        for variant in VARIANTS:
            for current in CURRENTS:
                grid = found[corner][variant, current]
                rows.append([corner, variant, number(current * 1e3, 1),
                             *(number(grid[delay][0], 1) for delay in DELAYS),
                             *(number(grid[delay][1] * 1e6, 0) for delay in DELAYS)])
    sections.append(f"falling edge of the whole LDO, overshoot mV and MLS's current {SHIFTER_TIME * 1e9:g} ns into "
                    "the edge, ideal pull-up into vpg (and va in va_lifted)\n" + layout(headings, rows, labels=3))

    headings = ["I_max mA", "rise longest d ns", "set by", "fall longest d ns", "set by"]
    rows = []
    for current in CURRENTS:
        cells = [number(current * 1e3, 1)]
        for kind in ("rise", "fall"):
            delay, corner = shortest({corner: found[corner][kind, current][1] for corner in corners})
            cells += [nanoseconds(delay), corner]
        rows.append(cells)
    sections.append("longest delay over the corners, pass device alone\n" + layout(headings, rows, labels=1))
    return "\n\n".join(sections)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m papril.ldo.bound", description=__doc__)
    parser.add_argument("--netlist", default=str(BUILT))
    parser.add_argument("--out", default=str(RUNS))
    parser.add_argument("--corners", default=",".join(CORNERS), help="with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="ngspice runs at once, each on one core")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")
    unknown = [corner for corner in corners if corner not in sizing.CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}; the corners are {', '.join(sizing.CORNERS)}")
    if args.jobs < 1:
        parser.error("-j needs 1 or more")
    try:
        print(report(bound(args.netlist, args.out, corners, args.jobs), corners))
    except BoundError as error:
        print(f"bound: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
