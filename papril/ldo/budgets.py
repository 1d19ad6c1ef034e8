"""Hand budgets of the LDO at its corners, from device-level runs of the kit's models."""
import bisect
import math
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from papril.ldo import netlist, sizing
from papril.primitives import power_array

# the specification's limits and load
PEAK_DEVIATION = 0.150
RECOVERY = 1e-6
QUIESCENT = 500e-6
LOAD_CAP = 200e-12
EDGE = 100e-9
SETTLED = 0.01

# budget choices
HEADROOM = 0.100
DELAY = 2e-9
WINDOW = 10e-9
OVERSHOOTS = (0.100, 0.150)
RZ_LOADS = (0.0, 1e-3, 10e-3, 100e-3)
LOW_CORNERS = ("ss_hot", "ss_cold")
RECOVERY_CORNER = "ss_hot"

# numerics
SWEEP_STEP = 0.002
CONDUCTING = 1e-9
VSD_FLOOR = 0.05
SWEEP_POINTS = 2000
STEPS = 2000
TAIL_STEPS = 2000
BISECTIONS = 32
DRIVES = (1e-7, 1.0)
GATE_CAPS = ("cgg", "cgdol", "cgsol")

NEEDED = ("MT", "MTB", "M1", "MLS", "MLSP", "MBL", "RB", "RT", "RL", "CC", "CD",
          "MD1", "MD3", "MD4", "MR", "MZ")
CHARGE = f"{LOAD_CAP * PEAK_DEVIATION * 1e12:g} pC"
RAMP = f"in {EDGE * 1e9:g} ns, loop delay {DELAY * 1e9:g} ns"
TITLES = {
    "headroom": ("M1 and tail headroom at the level shifter's extremes",
                 f"pass device with its strap budget at VSD = VIN - {sizing.VOUT:g} V; I_MLS = MLSP + MRD, "
                 "the PFA's few percent left out; VA = VPG - VSG(MLS) - the battery RLS x MLSI"),
    "lowest VPG": ("lowest VPG at full load, MLS body as generated and on VIN for contrast",
                   f"VA,min = VDS,sat(MT) + {HEADROOM:g} V; pass current with straps at VSD = {sizing.VSD:g} V"),
    "rising edge": (f"rising edge, 0 to {sizing.LOAD * 1e3:g} mA {RAMP}",
                    f"VA pull-down against MT and MTB at {PEAK_DEVIATION * 1e3:g} mV of droop, VPG following VA "
                    "at tail / Cc; C_VPG = cgg + cgdol + cgsol of MP and of the replicas gated from vpg, largest over the edge, "
                    "junctions on vpg left out; "
                    f"a droop of {sizing.VOUT * 1e3:g} mV means the output collapses"),
    "falling edge": (f"falling edge, {sizing.LOAD * 1e3:g} to 0 mA {RAMP}",
                     f"pull-up = MLSP + MRD, MRD at the VSG where the last {WINDOW * 1e9:g} ns begin; "
                     "the overshoot takes MRD along the gate"),
    "recovery": ("overshoot recovery with the fixed sinks, from the start of the edge",
                 "sinks = MT + divider + bleed at the corner; MTB adds nothing while VSENSE rises"),
    "Rz": ("Rz = 1/gds of MZ at VDS = 0 against load",
           "vzg from MR at the load's VPG into MZD with the MZB floor; Rz must fall at each step"),
    "quiescent": ("no-load current from VIN",
                  "bias branches from VIN scaled by I_REF at the corner, plus the pass device's rest current"),
}
UNITS = {
    "V": (1, "{:.3f}"), "mV": (1e-3, "{:.0f}"), "mA": (1e-3, "{:.2f}"), "uA": (1e-6, "{:.1f}"),
    "pF": (1e-12, "{:.2f}"), "us": (1e-6, "{:.2f}"), "kohm": (1e3, "{:.1f}"), "mV/ns": (1e6, "{:.1f}"),
    "": (1, "{:.3f}"),
}


@dataclass(frozen=True)
class Row:
    """One figure at one corner; value and limit in SI units, unit is the one the report prints in."""
    budget: str
    corner: str
    figure: str
    value: float
    unit: str
    limit: float = None
    bound: str = None

    def __post_init__(self):
        object.__setattr__(self, "value", float(self.value))
        if self.limit is not None:
            object.__setattr__(self, "limit", float(self.limit))
        if self.unit not in UNITS:
            raise sizing.SizingError(f"{self.figure}: no report unit {self.unit!r}")
        if (self.limit is None) != (self.bound is None) or self.bound not in (None, "min", "max"):
            raise sizing.SizingError(f"{self.figure}: limit {self.limit!r} with bound {self.bound!r}")

    @property
    def meets(self):
        if self.limit is None:
            return None
        return self.value >= self.limit if self.bound == "min" else self.value <= self.limit


def table(path, names):
    """Columns of an ngspice wrdata file with vector names, by name; every entry must be a number."""
    path = Path(path)
    if not path.is_file():
        raise sizing.SizingError(f"{path}: no such sweep file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise sizing.SizingError(f"{path}: fewer than two sweep points")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise sizing.SizingError(f"{path}: no column {', '.join(missing[:3])}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header) or not all(sizing.NUMBER.match(field) for field in fields):
            raise sizing.SizingError(f"{path}:{number}: garbled sweep line")
        rows.append([float(field) for field in fields])
    columns = np.array(rows).T
    return {name: columns[header.index(name.lower())] for name in names}


def op_name(part, quantity):
    return f"@n.x{part.name.lower()}.n{part.model}[{quantity}]"


# pass device against VSG

def interpolate(x, xs, ys):
    k = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    x0, x1 = xs[k - 1], xs[k]
    return ys[k - 1] + (ys[k] - ys[k - 1]) * (x - x0) / (x1 - x0)


class Curve:
    """Pass current against VSG at one VSD, with other sweep columns (cgg, replica currents) beside it."""

    def __init__(self, vsg, current, columns=None, label="pass device"):
        vsg = np.asarray(vsg, dtype=float)
        current = np.asarray(current, dtype=float)
        if vsg.shape != current.shape or vsg.size < 2 or not np.all(np.isfinite(vsg)) \
                or not np.all(np.isfinite(current)):
            raise sizing.SizingError(f"{label}: garbled sweep")
        if np.any(np.diff(vsg) <= 0):
            raise sizing.SizingError(f"{label}: VSG does not rise along the sweep")

        # Leakage and gmin make the first points noisy, so the curve starts where the current rises for good.
        falls = np.nonzero((np.diff(current) <= 0) | (current[1:] <= CONDUCTING))[0]
        start = falls[-1] + 1 if falls.size else 0
        if vsg.size - start < 10:
            raise sizing.SizingError(f"{label}: current does not rise with VSG")
        self.label = label
        self.vsg = vsg[start:]
        self.current = current[start:]
        self.columns = {name: np.asarray(values, dtype=float)[start:] for name, values in (columns or {}).items()}
        self._vsg = self.vsg.tolist()
        self._log = np.log(self.current).tolist()

    def current_at(self, vsg):
        if vsg > self._vsg[-1]:
            raise sizing.SizingError(f"{self.label}: VSG {vsg:.3f} V is past the sweep")
        return math.exp(interpolate(max(vsg, self._vsg[0]), self._vsg, self._log))

    def vsg_at(self, current):
        if current > self.current[-1]:
            raise sizing.SizingError(f"{self.label}: {current * 1e3:.2f} mA is past the sweep "
                                     f"({self.current[-1] * 1e3:.2f} mA)")
        if current <= self.current[0]:
            return self._vsg[0]
        return interpolate(math.log(current), self._log, self._vsg)

    def column_at(self, name, vsg):
        return float(np.interp(vsg, self.vsg, self.columns[name]))

    def largest(self, name, low, high):
        """Largest value of a column over a VSG span, the ends included."""
        low, high = min(low, high), max(low, high)
        inside = (self.vsg > low) & (self.vsg < high)
        values = [self.column_at(name, low), self.column_at(name, high), *self.columns[name][inside]]
        return max(values)


# one edge along the I-V

def edge_charge(curve, rest, step, drive, c_vpg, rising, delay=DELAY, edge=EDGE, steps=STEPS):
    """Peak charge the pass device leaves short (rising) or puts over (falling) along one edge.

    The gate moves toward the VSG that matches the load no faster than drive / c_vpg; drive is
    in A, or a function of VSG giving it.
    """
    if c_vpg <= 0:
        raise sizing.SizingError(f"C_VPG {c_vpg!r} F is not positive")
    drive_at = drive if callable(drive) else (lambda vsg: drive)
    sign = 1 if rising else -1

    def load_at(t):
        fraction = min(max(t / edge, 0.0), 1.0)
        return step * (fraction if rising else 1 - fraction)

    def rate(vsg):
        current = drive_at(vsg)
        if not current > 0:
            raise sizing.SizingError(f"gate drive {current!r} A is not positive")
        return current / c_vpg

    # The loop delay is a dead time: the gate holds for it, then chases the present load. Chasing
    # the load of (t - delay) would leave slope x delay short for the whole ramp, 200 pC at 2 ns,
    # which no drive cures.
    dt = edge / steps
    hold = round(delay / dt)
    start = vsg = curve.vsg_at(rest + load_at(0))
    delivered = curve.current_at(vsg) - rest
    charge = peak = 0.0
    for k in range(max(steps, hold)):
        target = start if k + 1 <= hold else curve.vsg_at(rest + load_at((k + 1) * dt))
        move = rate(vsg) * dt
        vsg += min(max(target - vsg, -move), move)
        before, delivered = delivered, curve.current_at(vsg) - rest
        load = (load_at(k * dt) + load_at((k + 1) * dt)) / 2
        charge += sign * (load - (before + delivered) / 2) * dt
        peak = max(peak, charge)

    # slew after the ramp
    final = load_at(edge)
    target = curve.vsg_at(rest + final)
    dv = (target - vsg) / TAIL_STEPS
    for k in range(TAIL_STEPS if dv else 0):
        v = vsg + (k + 0.5) * dv
        charge += sign * (final - (curve.current_at(v) - rest)) * abs(dv) / rate(v)
        peak = max(peak, charge)
    return peak


def edge_deviation(curve, rest, drive, c_vpg, rising, step=sizing.LOAD, delay=DELAY):
    """Peak droop (rising) or overshoot (falling) in V for a gate drive in A and C_VPG in F."""
    return edge_charge(curve, rest, step, drive, c_vpg, rising, delay) / LOAD_CAP


def edge_row(budget, corner, figure, curve, rest, drive, c_vpg, rising):
    # past VOUT the output has collapsed, and more charge means nothing
    deviation = min(edge_deviation(curve, rest, drive, c_vpg, rising), sizing.VOUT)
    return Row(budget, corner, figure, deviation, "mV", PEAK_DEVIATION, "max")


def needed_drive(curve, rest, c_vpg, rising, step=sizing.LOAD, delay=DELAY):
    """Smallest constant gate drive that keeps the edge within the specification's deviation, or inf."""
    charge = LOAD_CAP * PEAK_DEVIATION
    low, high = DRIVES
    if edge_charge(curve, rest, step, high, c_vpg, rising, delay) > charge:
        return math.inf
    if edge_charge(curve, rest, step, low, c_vpg, rising, delay) <= charge:
        return low
    for _ in range(BISECTIONS):
        middle = math.sqrt(low * high)
        if edge_charge(curve, rest, step, middle, c_vpg, rising, delay) <= charge:
            high = middle
        else:
            low = middle
    return high


def window_slope(curve, rest, step=sizing.LOAD, edge=EDGE, window=WINDOW):
    """VSG slope the ramp needs over the window at its light-load end, V/s."""
    light = step * window / edge
    return (curve.vsg_at(rest + light) - curve.vsg_at(rest)) / window


# formulas

def recovery_time(overshoot, sinks, edge=EDGE):
    """Time from the start of the edge until the sinks bring the overshoot into the settling band."""
    if not sinks > 0:
        raise sizing.SizingError(f"sink current {sinks!r} A is not positive")
    band = SETTLED * sizing.VOUT
    return edge + max(overshoot - band, 0.0) * LOAD_CAP / sinks


def worst_rise(values):
    """Largest ratio of each value to the one before it; under 1 when the values fall at every step."""
    if len(values) < 2 or not all(value > 0 for value in values):
        raise sizing.SizingError(f"cannot rank {values!r}")
    return max(later / earlier for earlier, later in zip(values, values[1:]))


# design

def part(design, name):
    try:
        return design.part(name)
    except sizing.SizingError as error:
        raise sizing.SizingError(f"budgets need the part {name}: {error}") from None


def check(design):
    for name in NEEDED:
        part(design, name)
    mls = part(design, "MLS")
    if mls.s != "vpg":
        raise sizing.SizingError(f"MLS runs from {mls.g} to {mls.s}, not to vpg")
    battery(design)


def battery(design):
    """DC shift from va up to MLS's gate, in V: a current into the gate node through rppd segments
    to va, ratiometric to Rb. 0 when MLS's gate is va itself."""
    mls = part(design, "MLS")
    if mls.g == "va":
        return 0.0
    resistors = [p for p in design.ldo.parts if isinstance(p, sizing.Resistor) and {p.a, p.b} == {mls.g, "va"}]
    feeds = [p for p in on_vin(design.ldo, "VIN") if p.d == mls.g and p.current]
    if len(resistors) != 1 or len(feeds) != 1:
        raise sizing.SizingError(f"MLS's gate {mls.g} is neither va nor fed by one source through one "
                                 f"resistor from va")
    rb = part(design, "RB")
    return feeds[0].current / sizing.I_REF * sizing.VREF * resistors[0].segments / rb.segments


def supplies(design):
    """The EA's ports on VIN and VSS."""
    found = [p for p in design.ldo.parts if isinstance(p, sizing.Instance) and p.cell == design.ea.name]
    if len(found) != 1:
        raise sizing.SizingError(f"ldo has {len(found)} instances of {design.ea.name}")
    ports = dict(zip(found[0].nodes, design.ea.ports))
    if "VIN" not in ports or "VSS" not in ports:
        raise sizing.SizingError(f"{design.ea.name} is not on both VIN and VSS")
    return ports["VIN"], ports["VSS"]


def on_vin(cell, vin):
    return [p for p in cell.parts if isinstance(p, sizing.Mos) and p.kind == "p" and p.s == vin]


def gate_on_vpg(design):
    """PMOS from VIN with no current of their own and the gate on vpg: the replicas of the pass device."""
    return [p for p in on_vin(design.ldo, "VIN") if p.current is None and p.g == "vpg"]


def pull_ups(design):
    """PMOS from VIN with no current of their own and the gate on VSS: always-on pull-ups."""
    return [p for p in on_vin(design.ldo, "VIN") if p.current is None and p.g == "VSS"]


def pair_tail(cell, load, ground):
    """The tail source of a pair whose mirror load, this part among it, has no current of its own."""
    loads = [p for p in on_vin(cell, load.s) if p.current is None]
    if any(p.d == p.g == load.g for p in loads):
        for device in cell.parts:
            if isinstance(device, sizing.Mos) and device.kind == "n" and device.d == load.d and device.s != ground:
                for tail in cell.parts:
                    if isinstance(tail, sizing.Mos) and tail.d == device.s and tail.current:
                        return tail
    raise sizing.SizingError(f"{load.name} draws from VIN with no current the budget can find")


def scaled(design, name, data):
    return part(design, name).current * data.scale


def tail_current(design, data):
    return scaled(design, "MT", data) + scaled(design, "MTB", data)


def rest_current(design, data):
    """Pass current at zero load: bleed, M1's tail and the divider."""
    return scaled(design, "MBL", data) + tail_current(design, data) + data.divider


def node_voltage(node, known):
    if node not in known:
        raise sizing.SizingError(f"no voltage known for node {node}")
    return known[node]


# decks

def header(title, corner):
    # Corner carries no capacitor corner; the capacitors follow the resistors, wcs with wcs and bcs with bcs.
    return [
        f"* {title}",
        f".lib cornerMOShv.lib {corner.lib}",
        f".lib cornerRES.lib res_{corner.res}",
        f".lib cornerCAP.lib cap_{corner.res}",
        f".temp {corner.temp}",
        f"VIN VIN 0 {corner.vin:.4f}",
        "VVSS VSS 0 0",
    ]


def control(*commands):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
            *commands, ".endc", ".end"]


def strap(name, plus, minus, ohms):
    return f"V{name} {plus} {minus} 0" if ohms == 0 else f"R{name} {plus} {minus} {ohms:.9g}"


def swept(part, voltages, terminal, start, end):
    """Lines of a part on fixed terminal voltages, one terminal swept from start to end as VSWEEP runs 0 to 1.

    voltages maps d, g, s and b to volts; None ties the terminal to the source.
    """
    tag = part.name.lower()
    nodes = {t: f"{tag}_{t}" for t in "dgsb"}
    lines = []
    for t in "dgsb":
        if t == terminal:
            lines += [f"E{part.name}{t} {nodes[t]} {nodes[t]}x sweep 0 {end - start:.6f}",
                      f"V{part.name}{t} {nodes[t]}x 0 {start:.6f}"]
        elif voltages[t] is None:
            nodes[t] = nodes["s"]
        else:
            lines.append(f"V{part.name}{t} {nodes[t]} 0 {voltages[t]:.6f}")
    return lines + netlist.lines(replace(part, **nodes))


def crossing(sweep, current, target, label):
    """Sweep position where a rising current first reaches the target, interpolated in log current."""
    above = np.nonzero(current >= target)[0]
    if not above.size or above[0] == 0 or current[above[0] - 1] <= 0:
        raise sizing.SizingError(f"{label} does not reach {target * 1e6:.1f} uA along its sweep")
    k = above[0]
    low, high = math.log(current[k - 1]), math.log(current[k])
    return sweep[k - 1] + (sweep[k] - sweep[k - 1]) * (math.log(target) - low) / (high - low)


@dataclass
class CornerData:
    corner: sizing.Corner
    scale: float
    divider: float
    cc: float
    cd: float
    cgg_md3: float
    pull_ups: dict
    high: Curve
    low: Curve


@dataclass(frozen=True)
class Shift:
    """The level shifter's DC point at one load."""
    corner: str
    load: float
    i_mp: float
    vpg: float
    i_mls: float
    vsg_mls: float
    va: float
    m1_vsd: float
    m1_vdsat: float
    mt_vdsat: float

    @property
    def m1_margin(self):
        return self.m1_vsd - self.m1_vdsat

    @property
    def tail_margin(self):
        return self.va - self.mt_vdsat


class Bench:
    """Device-level runs for one design, kept per corner and load."""

    def __init__(self, design, rundir, kit=sizing.KIT, straps=None):
        check(design)
        self.design = design
        self.rundir = Path(rundir)
        self.kit = kit
        if straps is None:
            kit_values = sizing.read_kit(sizing.kit_root(kit) / sizing.ITF)
            straps = sizing.strap_totals(power_array.resistance_budget(design.pass_array, kit_values))
        self.straps = straps
        self._corners = {}
        self._shifts = {}

    def run(self, text, tag):
        return sizing.run_ngspice(text, self.rundir, tag, self.kit)

    def part(self, name):
        return part(self.design, name)

    # corner runs

    def corner(self, corner):
        if corner not in self._corners:
            self._corners[corner] = self._corner(corner)
        return self._corners[corner]

    def _corner(self, corner):
        design = self.design
        array = design.pass_array
        source_ohms, drain_ohms = self.straps
        rb, rt, rl, cc, cd = (self.part(name) for name in ("RB", "RT", "RL", "CC", "CD"))
        md1, md3, md4 = (self.part(name) for name in ("MD1", "MD3", "MD4"))
        replicas = gate_on_vpg(design)
        ups = pull_ups(design)
        tag = f"corner_{corner.name}"

        lines = header(f"pass device and bias parts at {corner.name}", corner)
        lines += [
            power_array.spice(array).rstrip(),
            f"VG vpg 0 {corner.vin:.4f}",
            f"VOUT VOUT 0 {sizing.VOUT:.4f}",
            strap("STRAPS", "VIN", "ps", source_ohms),
            strap("STRAPD", "pd", "VOUT", drain_ohms),
            f"XPASS pd vpg ps {array.name}",
        ]

        # A replica whose drain is off vpg gets its drain on VSS; it is saturated either way.
        for replica in replicas:
            lines += netlist.lines(replace(replica, d="vpg" if replica.d == "vpg" else "VSS"))

        # resistors, one capacitor unit each
        lines += [f"VREFB {rb.a} 0 {sizing.VREF:.4f}", f"VSENSE {rt.a} 0 {sizing.VOUT:.4f}"]
        lines += netlist.lines(rb) + netlist.lines(rt) + netlist.lines(rl)
        for cap in (cc, cd):
            lines += netlist.lines(replace(cap, units=1, a=rt.a, b="VSS"))

        # MD1's current follows Rb's through a B source, and MD3's gate sits on the diode since Rd
        # carries no current.
        lines += [f"BMD1 {md1.d} VSS I={md1.current / sizing.I_REF:.9g}*(-i(VREFB))"]
        lines += netlist.lines(md1) + netlist.lines(replace(md3, g=md1.d)) + netlist.lines(md4)

        # always-on pull-ups into VSS
        for up in ups:
            lines += netlist.lines(replace(up, d="VSS"))

        # the PSP model leaves the overlap capacitances out of cgg, about 30% of the gate charge
        gate = [f"@n.xpass.xm1.n{sizing.MODEL}[{q}]" for q in GATE_CAPS]
        columns = ["i(vout)", *gate] + [op_name(r, q) for r in replicas for q in ("ids", *GATE_CAPS)]
        scalars = ["i(vrefb)", "i(vsense)", op_name(md3, "cgg"),
                   *(f"@c.x{cap.name.lower()}0.c1[capacitance]" for cap in (cc, cd)),
                   *(op_name(up, "ids") for up in ups)]
        sweep = f"dc VG {corner.vin:.4f} 0 {-SWEEP_STEP}"
        lines += control(
            "op", f"print {' '.join(scalars)}",
            f"save {' '.join(columns)}",
            sweep, f"wrdata {tag}_high.dat {' '.join(columns)}",
            f"alter VOUT dc={corner.vin - sizing.VSD:.4f}",
            sweep, f"wrdata {tag}_low.dat i(vout)",
        )
        values = sizing.parse_values(self.run("\n".join(lines) + "\n", tag), scalars)

        i_ref = -values["i(vrefb)"]
        if not i_ref > 0:
            raise sizing.SizingError(f"Rb carries {i_ref!r} A at {corner.name}")
        high = self.curve(f"{tag}_high.dat", corner, columns, f"pass device at {corner.name}, VSD = VIN - VOUT")
        low = self.curve(f"{tag}_low.dat", corner, ["i(vout)"], f"pass device at {corner.name}, VSD = {sizing.VSD} V")
        high.columns["c_vpg"] = sum(high.columns[name] for name in gate) + sum(
            high.columns[op_name(r, q)] for r in replicas for q in GATE_CAPS)
        return CornerData(
            corner=corner, scale=i_ref / sizing.I_REF, divider=-values["i(vsense)"],
            cc=cc.units * values[f"@c.x{cc.name.lower()}0.c1[capacitance]"],
            cd=cd.units * values[f"@c.x{cd.name.lower()}0.c1[capacitance]"],
            cgg_md3=values[op_name(md3, "cgg")],
            pull_ups={up.name: values[op_name(up, "ids")] for up in ups},
            high=high, low=low)

    def curve(self, name, corner, columns, label):
        data = table(self.rundir / name, ["v-sweep", *columns])
        vsg = corner.vin - data["v-sweep"]
        order = np.argsort(vsg)
        extra = {column: data[column][order] for column in columns[1:]}
        return Curve(vsg[order], data["i(vout)"][order], extra, label)

    # level shifter

    def shift(self, corner, load):
        key = (corner, load)
        if key not in self._shifts:
            self._shifts[key] = self._shift(corner, load)
        return self._shifts[key]

    def _shift(self, corner, load):
        data = self.corner(corner)
        design = self.design
        mls, m1, mt = self.part("MLS"), self.part("M1"), self.part("MT")
        tag = f"shift_{corner.name}_{load * 1e3:g}mA"

        i_mp = load + rest_current(design, data)
        vsg = data.high.vsg_at(i_mp)
        vpg = corner.vin - vsg
        diodes = [r for r in gate_on_vpg(design) if r.d == "vpg"]
        i_mls = scaled(design, "MLSP", data) + sum(data.high.column_at(op_name(r, "ids"), vsg) for r in diodes)

        # VA from MLS at its current
        known = {"VIN": corner.vin, "VSS": 0.0, "vpg": vpg}
        body = None if mls.b == mls.s else node_voltage(mls.b, known)
        setups = [(mls, {"d": node_voltage(mls.d, known), "s": vpg, "b": body}, "g", vpg, vpg - corner.vin, i_mls)]
        (vsg_mls, _), = self.sweep(f"MLS at {corner.name}, {load * 1e3:g} mA", corner, tag + "_mls", setups)
        va = vpg - vsg_mls - battery(design)

        # M1 and MT saturation
        # M1 cannot carry its current with VA at or above VSENSE, so its drain stops VSD_FLOOR under
        # VSENSE there; the margin still counts from VA.
        known = {"VIN": corner.vin, "VSS": 0.0, "VSENSE": sizing.VOUT, "VOUT": sizing.VOUT, "va": va}
        m1_vsd = sizing.VOUT - va
        setups = []
        for device, current, source, drain, sign in (
                (m1, tail_current(design, data), sizing.VOUT, min(va, sizing.VOUT - VSD_FLOOR), -1),
                (mt, scaled(design, "MT", data), 0.0, max(va, VSD_FLOOR), 1)):
            body = None if device.b == device.s else node_voltage(device.b, known)
            voltages = {"d": drain, "s": source, "b": body}
            setups.append((device, voltages, "g", source, source + sign * corner.vin, current))
        (_, m1_vdsat), (_, mt_vdsat) = self.sweep(f"M1 and MT at {corner.name}, {load * 1e3:g} mA", corner,
                                                  tag + "_tail", setups)
        return Shift(corner.name, load, i_mp, vpg, i_mls, vsg_mls, va, m1_vsd, m1_vdsat, mt_vdsat)

    # lowest VPG

    def lowest_vpg(self, corner, va_min, i_mls):
        mls = self.part("MLS")
        copies = {"design": mls, "VIN": replace(mls, name=f"{mls.name}V", b="VIN")}
        known = {"VIN": corner.vin, "VSS": 0.0}
        setups = []
        for copy in copies.values():
            body = None if copy.b == copy.s else node_voltage(copy.b, known)
            voltages = {"d": node_voltage(copy.d, known), "g": va_min, "b": body}
            setups.append((copy, voltages, "s", va_min, va_min + corner.vin, i_mls))
        found = self.sweep(f"lowest VPG at {corner.name}", corner, f"lowest_{corner.name}", setups)
        shift = battery(self.design)
        return {key: va_min + shift + vsg for key, (vsg, _) in zip(copies, found)}

    def sweep(self, title, corner, tag, setups):
        """Swept parts, each (part, voltages, terminal, start, end, current): for each, how far the
        terminal moved from its start when the part reached its current, and VDS,sat there."""
        lines = header(title, corner) + ["VSWEEP sweep 0 0"]
        columns = []
        for device, voltages, terminal, start, end, _ in setups:
            lines += swept(device, {"d": None, "g": None, "s": None, "b": None, **voltages}, terminal, start, end)
            columns += [op_name(device, "ids"), op_name(device, "vdss")]
        lines += control(f"save {' '.join(columns)}", f"dc VSWEEP 0 1 {1 / SWEEP_POINTS:.9g}",
                         f"wrdata {tag}.dat {' '.join(columns)}")
        self.run("\n".join(lines) + "\n", tag)

        data = table(self.rundir / f"{tag}.dat", ["v-sweep", *columns])
        found = []
        for device, _, _, start, end, current in setups:
            label = f"{device.name} at {corner.name}"
            position = crossing(data["v-sweep"], data[op_name(device, "ids")], current, label)
            vdsat = float(np.interp(position, data["v-sweep"], data[op_name(device, "vdss")]))
            found.append((abs(end - start) * position, vdsat))
        return found

    # CCDB boost

    def boosted_tail(self, corner, drop, va):
        data = self.corner(corner)
        md1, md3, md4, mtb = (self.part(name) for name in ("MD1", "MD3", "MD4", "MTB"))
        lines = header(f"MTB boosted at {corner.name}", corner)
        lines += [f"IMD1 {md1.d} VSS {md1.current * data.scale:.6e}",
                  f"EVC vcl 0 {md1.d} vdrop 1", f"VDROP vdrop 0 {drop:.6f}",
                  f"VTB vtb 0 {va:.6f}"]
        lines += netlist.lines(md1) + netlist.lines(replace(md3, g="vcl")) + netlist.lines(md4)
        lines += netlist.lines(replace(mtb, d="vtb", g=md4.d))
        name = op_name(mtb, "ids")
        lines += control("op", f"print {name}")
        current = sizing.parse_values(self.run("\n".join(lines) + "\n", f"boost_{corner.name}"), [name])[name]
        if not current > 0:
            raise sizing.SizingError(f"{mtb.name} carries {current!r} A at {corner.name}")
        return current

    # Rz

    def rz(self, corner):
        data = self.corner(corner)
        design = self.design
        mr, mz = self.part("MR"), self.part("MZ")
        rest = rest_current(design, data)
        floor = sum(p.current for p in on_vin(design.ldo, "VIN") if p.d == mr.d and p.current) * data.scale
        diodes = [p for p in design.ldo.parts
                  if isinstance(p, sizing.Mos) and p.kind == "n" and p.d == p.g == mr.d]
        if not diodes:
            raise sizing.SizingError(f"no diode takes {mr.name}'s current on {mr.d}")

        lines = header(f"Rz against load at {corner.name}", corner)
        names = []
        for k, load in enumerate(RZ_LOADS):
            vpg = corner.vin - data.high.vsg_at(rest + load)
            gates = {mr.d: f"{mr.d}{k}", "vpg": f"vpg{k}", "VIN": "VIN", "VSS": "VSS"}
            if mz.g not in gates:
                raise sizing.SizingError(f"MZ gate on {mz.g}: no voltage known for it")
            lines += [f"VPG{k} vpg{k} 0 {vpg:.6f}", f"IFLOOR{k} VIN {mr.d}{k} {floor:.6e}"]
            lines += netlist.lines(replace(mr, name=f"{mr.name}{k}", d=f"{mr.d}{k}", g=f"vpg{k}"))
            lines += [line for d in diodes
                      for line in netlist.lines(replace(d, name=f"{d.name}{k}", d=f"{mr.d}{k}", g=f"{mr.d}{k}"))]
            copy = replace(mz, name=f"{mz.name}{k}", d="VSS", g=gates[mz.g], s="VSS", b="VSS")
            lines += netlist.lines(copy)
            names.append(op_name(copy, "gds"))
        lines += control("op", f"print {' '.join(names)}")
        values = sizing.parse_values(self.run("\n".join(lines) + "\n", f"rz_{corner.name}"), names)
        gds = [values[name] for name in names]
        if not all(g > 0 for g in gds):
            raise sizing.SizingError(f"MZ has no positive gds at {corner.name}: {gds}")
        return [1 / g for g in gds]


# budgets

def headroom(bench):
    rows = []
    for corner, load in sizing.EXTREMES:
        shift = bench.shift(corner, load)

        def row(figure, value, unit, limit=None):
            return Row("headroom", corner.name, figure, value, unit, limit, None if limit is None else "min")

        rows += [
            row("load", load, "mA"), row("I_MP", shift.i_mp, "mA"), row("VPG", shift.vpg, "V"),
            row("I_MLS", shift.i_mls, "uA"), row("VSG(MLS)", shift.vsg_mls, "V"), row("VA", shift.va, "V"),
            row("M1 margin", shift.m1_margin, "V", HEADROOM), row("tail margin", shift.tail_margin, "V", HEADROOM),
        ]
    return rows


def lowest_vpg(bench):
    rows = []
    extremes = {corner.name: (corner, load) for corner, load in sizing.EXTREMES}
    for name in LOW_CORNERS:
        corner, load = extremes[name]
        data = bench.corner(corner)
        shift = bench.shift(corner, load)
        va_min = shift.mt_vdsat + HEADROOM
        vpg = bench.lowest_vpg(corner, va_min, shift.i_mls)
        current = {key: data.low.current_at(corner.vin - value) for key, value in vpg.items()}

        def row(figure, value, unit, limit=None):
            return Row("lowest VPG", name, figure, value, unit, limit, None if limit is None else "min")

        rows += [
            row("VA,min", va_min, "V"), row("I_MLS", shift.i_mls, "uA"),
            row("VPG,min", vpg["design"], "V"), row("pass current", current["design"], "mA", load),
            row("VPG,min, body on VIN", vpg["VIN"], "V"),
            row("pass current, body on VIN", current["VIN"], "mA", load),
        ]
    return rows


def step(bench):
    design = bench.design
    rising, falling = [], []
    for name, corner in sizing.CORNERS.items():
        data = bench.corner(corner)
        curve = data.high
        rest = rest_current(design, data)
        full = rest + sizing.LOAD
        c_vpg = curve.largest("c_vpg", curve.vsg_at(rest), curve.vsg_at(full))
        slope = window_slope(curve, rest)

        # rising edge
        drop = PEAK_DEVIATION * data.cd / (data.cd + data.cgg_md3)
        tail = scaled(design, "MT", data) + bench.boosted_tail(corner, drop, bench.shift(corner, 0.0).va)
        pull_down = c_vpg * tail / data.cc
        needed = needed_drive(curve, rest, c_vpg, rising=True)
        rising += [
            Row("rising edge", name, "C_VPG", c_vpg, "pF"),
            Row("rising edge", name, f"VSG slope, first {WINDOW * 1e9:g} ns", slope, "mV/ns"),
            Row("rising edge", name, "VA pull-down needed", data.cc * slope, "uA", tail, "max"),
            Row("rising edge", name, "VPG pull-down needed", c_vpg * slope, "uA", pull_down, "max"),
            Row("rising edge", name, f"drive for {CHARGE}", needed, "uA", pull_down, "max"),
            edge_row("rising edge", name, "droop", curve, rest, pull_down, c_vpg, rising=True),
        ]

        # falling edge
        diodes = [r for r in gate_on_vpg(design) if r.d == "vpg"]
        mlsp = scaled(design, "MLSP", data)

        def pull_up(vsg):
            return mlsp + sum(curve.column_at(op_name(r, "ids"), vsg) for r in diodes)

        late = pull_up(curve.vsg_at(rest + sizing.LOAD * WINDOW / EDGE))
        needed = needed_drive(curve, rest, c_vpg, rising=False)
        falling += [
            Row("falling edge", name, "C_VPG", c_vpg, "pF"),
            Row("falling edge", name, f"VSG slope, last {WINDOW * 1e9:g} ns", slope, "mV/ns"),
            Row("falling edge", name, "VPG pull-up needed", c_vpg * slope, "uA", late, "max"),
            Row("falling edge", name, f"drive for {CHARGE}", needed, "uA", late, "max"),
            edge_row("falling edge", name, "overshoot", curve, rest, pull_up, c_vpg, rising=False),
        ]
    return rising + falling


def recovery(bench):
    design = bench.design
    corner = sizing.CORNERS[RECOVERY_CORNER]
    data = bench.corner(corner)
    sinks = scaled(design, "MT", data) + data.divider + scaled(design, "MBL", data)
    rows = [Row("recovery", corner.name, "fixed sinks", sinks, "uA")]
    for overshoot in OVERSHOOTS:
        rows.append(Row("recovery", corner.name, f"after {overshoot * 1e3:g} mV", recovery_time(overshoot, sinks),
                        "us", RECOVERY, "max"))
    return rows


def rz(bench):
    rows = []
    for name, corner in sizing.CORNERS.items():
        values = bench.rz(corner)
        rows += [Row("Rz", name, f"{load * 1e3:g} mA", value, "kohm") for load, value in zip(RZ_LOADS, values)]
        rows.append(Row("Rz", name, "largest ratio to the lighter load", worst_rise(values), "", 1.0, "max"))
    return rows


def quiescent(design, data):
    """Bias current drawn from VIN and the pass device's rest current, at zero load."""
    ea_vin, ea_ground = supplies(design)
    vsg_rest = data.high.vsg_at(rest_current(design, data))
    bias = 0.0
    tails = {}
    for cell, vin, ground in ((design.ldo, "VIN", "VSS"), (design.ea, ea_vin, ea_ground)):
        for p in on_vin(cell, vin):
            if p.current is not None:
                bias += p.current * data.scale
            elif cell is design.ldo and p.g == "vpg":
                bias += data.high.column_at(op_name(p, "ids"), vsg_rest)
            elif cell is design.ldo and p.g == ground:
                bias += data.pull_ups[p.name]
            else:
                tail = pair_tail(cell, p, ground)
                tails[(cell.name, tail.name)] = tail.current * data.scale
    return bias + sum(tails.values()), rest_current(design, data)


def quiescent_corner(design, data):
    bias, rest = quiescent(design, data)
    name = data.corner.name
    return [
        Row("quiescent", name, "bias branches", bias, "uA"),
        Row("quiescent", name, "pass device at rest", rest, "uA"),
        Row("quiescent", name, "total", bias + rest, "uA", QUIESCENT, "max"),
    ]


def quiescent_rows(bench):
    return [row for corner in sizing.CORNERS.values() for row in quiescent_corner(bench.design, bench.corner(corner))]


def all_rows(bench):
    return [*headroom(bench), *lowest_vpg(bench), *step(bench), *recovery(bench), *rz(bench),
            *quiescent_rows(bench)]


def budgets(design, rundir, kit=sizing.KIT, straps=None):
    """Every budget row at its corners; straps overrides the pass device's (source, drain) strap ohms."""
    return all_rows(Bench(design, rundir, kit, straps))


# report

def cell(row):
    if row is None:
        return ""
    scale, form = UNITS[row.unit]
    text = form.format(row.value / scale)
    if row.limit is None:
        return text
    return f"{text} / {form.format(row.limit / scale)} {'meets' if row.meets else 'MISS'}"


def report(rows):
    blocks = []
    for budget in dict.fromkeys(row.budget for row in rows):
        chosen = [row for row in rows if row.budget == budget]
        corners = list(dict.fromkeys(row.corner for row in chosen))
        figures = {}
        for row in chosen:
            figures.setdefault(row.figure, row)
        cells = {(row.corner, row.figure): row for row in chosen}

        lines = [["corner", *figures],
                 ["", *(", ".join(filter(None, (r.unit, r.bound))) for r in figures.values())]]
        lines += [[corner, *(cell(cells.get((corner, figure))) for figure in figures)] for corner in corners]
        widths = [max(len(line[k]) for line in lines) for k in range(len(lines[0]))]
        title, note = TITLES.get(budget, (budget, ""))
        misses = sum(1 for row in chosen if row.meets is False)
        checks = sum(1 for row in chosen if row.meets is not None)
        text = [title, note] if note else [title]
        text += ["  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip() for line in lines]
        text.append(f"{checks - misses} of {checks} checks meet" + (f", {misses} MISS" if misses else ""))
        blocks.append("\n".join(text))
    return "\n\n".join(blocks)
