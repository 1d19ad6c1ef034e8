"""Rest state of the LDO's boosters, with an offset on one gate of each booster pair."""
import argparse
import math
import re
import sys
from pathlib import Path

from papril.ldo import budgets, netlist, sizing

ROOT = Path(__file__).resolve().parents[2]

# threshold mismatch of the kit's HV devices, mV um, as the plan quotes the mismatch library
A_VT = {"n": 7.0, "p": 4.5}

# booster pairs: the small device, whose gate gets the offset, the device it copies, and the sense
# of the gate shift that turns its boosters on (M1S fires when starved, the others when strong)
PAIRS = (("M1R", "M1", -1), ("M1S", "M1", 1), ("MF1", "MLS", -1), ("MD3", "MD1", -1))

# devices that must be off at rest, and the ones that rest at a designed current
OFF_AT_REST = ("MRS", "MRL", "MRM", "MRV", "MSP", "MSF")
CLASS_A = ("MTB", "MF3", "MF4")
LIMIT = 0.05
SIGMAS = (0.0, 3.0, 4.5)
QUIESCENT = budgets.QUIESCENT


def sigma(design, small, large):
    """Offset sigma of a pair in V, from the area of both devices."""
    a, b = design.part(small), design.part(large)
    if a.kind != b.kind:
        raise sizing.SizingError(f"{small} and {large} are not of one kind")
    areas = [part.w * part.l * 1e-6 for part in (a, b)]
    return A_VT[a.kind] * 1e-3 * math.sqrt(sum(1 / area for area in areas))


def offset_text(design, multiple):
    """The generated netlist with multiple x sigma in series with the gate of each pair's small
    device, in the sense that turns its boosters on."""
    text = netlist.text(design)
    head, found, rest = text.partition(".subckt ldo ")
    if not found:
        raise sizing.SizingError("no subcircuit ldo in the netlist")
    body, ends, tail = rest.partition(".ends ldo")
    sources = []
    for small, large, sense in PAIRS:
        part = design.part(small)
        volts = sense * multiple * sigma(design, small, large)
        node = f"{part.g}_{small.lower()}"
        pattern = rf"(?m)^(X{small} \S+ ){re.escape(part.g)}( )"
        body, count = re.subn(pattern, rf"\g<1>{node}\g<2>", body)
        if count != 1:
            raise sizing.SizingError(f"X{small} found {count} times in ldo")
        sources.append(f"VOS{small} {node} {part.g} {volts:.6g}")
    body = body.rstrip("\n") + "\n" + "\n".join(sources) + "\n"
    return head + found + body + ends + tail


def deck(design, multiple, corner, devices=("M1", *OFF_AT_REST, *CLASS_A), quantity="gm", extra=()):
    """The offset copy at 0 mA with one op printing extra and the quantity of each device."""
    lines = budgets.header(f"boosters at rest at {corner.name}", corner)
    lines += [offset_text(design, multiple), f"VREF VREF 0 {sizing.VREF}", "XDUT VIN VOUT VOUT VREF VSS ldo"]
    parts = [design.part(name) for name in devices]
    names = [*extra, *(f"@n.xdut.x{part.name.lower()}.n{part.model}[{quantity}]" for part in parts)]
    lines += budgets.control("op", f"print {' '.join(names)}")
    return "\n".join(lines) + "\n", names


def rest_gm(design, rundir):
    """gm of each booster over M1's gm at 0 mA, per corner and offset."""
    rows = []
    for corner in sizing.CORNERS.values():
        for multiple in SIGMAS:
            text, names = deck(design, multiple, corner)
            tag = f"boosters_{corner.name}_{multiple:g}"
            values = sizing.parse_values(sizing.run_ngspice(text, rundir, tag), names)
            gm1 = values[names[0]]
            if not gm1 > 0:
                raise sizing.SizingError(f"M1 has no gm at {corner.name}: {gm1}")
            ratios = {name: values[key] / gm1 for name, key in zip((*OFF_AT_REST, *CLASS_A), names[1:])}
            rows.append((corner.name, multiple, gm1, ratios))
    return rows


def rest_currents(design, rundir):
    """No-load current from VIN and the rest current of each off-at-rest device, per corner and
    offset, on the offset copy."""
    rows = []
    for corner in sizing.CORNERS.values():
        for multiple in SIGMAS:
            text, names = deck(design, multiple, corner, OFF_AT_REST, "ids", ("i(vin)",))
            tag = f"currents_{corner.name}_{multiple:g}"
            values = sizing.parse_values(sizing.run_ngspice(text, rundir, tag), names)
            noload = -values["i(vin)"]
            if not noload > 0:
                raise sizing.SizingError(f"no current from VIN at {corner.name}: {noload}")
            currents = {name: abs(values[key]) for name, key in zip(OFF_AT_REST, names[1:])}
            rows.append((corner.name, multiple, noload, currents))
    return rows


def current_misses(rows):
    return [(corner, multiple, noload) for corner, multiple, noload, _ in rows if not noload <= QUIESCENT]


def report_currents(rows):
    lines = [f"no-load current with the same offsets, against {QUIESCENT * 1e6:.0f} uA, and the rest current "
             "of each off-at-rest device (nA)",
             f"{'corner':8s} {'sigma':>5s} {'no-load uA':>10s} {'margin uA':>9s} " +
             " ".join(f"{name:>7s}" for name in OFF_AT_REST)]
    for corner, multiple, noload, currents in rows:
        cells = [f"{currents[name] * 1e9:7.2f}" for name in OFF_AT_REST]
        lines.append(f"{corner:8s} {multiple:5.1f} {noload * 1e6:10.1f} {(QUIESCENT - noload) * 1e6:9.1f} " +
                     " ".join(cells))
    found = current_misses(rows)
    lines.append(f"{len(found)} no-load currents over {QUIESCENT * 1e6:.0f} uA" + "".join(
        f"; {noload * 1e6:.1f} uA at {corner}, {multiple:g} sigma MISS" for corner, multiple, noload in found))
    return "\n".join(lines)


def misses(rows):
    return [(corner, multiple, name, ratio) for corner, multiple, _, ratios in rows
            for name, ratio in ratios.items() if name in OFF_AT_REST and not ratio < LIMIT]


def report(rows, design):
    sigmas = ", ".join(f"{small} {sigma(design, small, large) * 1e3:.2f} mV" for small, large, _ in PAIRS)
    lines = [f"boosters at rest, 0 mA: gm over gm of M1, with an offset of 0, 3 and 4.5 sigma on each "
             f"pair's small gate ({sigmas}); off-at-rest devices must stay under {LIMIT:.0%}",
             f"{'corner':8s} {'sigma':>5s} {'gm1 uS':>7s} " + " ".join(f"{name:>7s}" for name in (*OFF_AT_REST, *CLASS_A))]
    for corner, multiple, gm1, ratios in rows:
        cells = [f"{ratios[name]:7.2%}" for name in (*OFF_AT_REST, *CLASS_A)]
        lines.append(f"{corner:8s} {multiple:5.1f} {gm1 * 1e6:7.1f} " + " ".join(cells))
    found = misses(rows)
    lines.append(f"{len(found)} off-at-rest gm over {LIMIT:.0%}" + "".join(
        f"; {name} {ratio:.1%} at {corner}, {multiple:g} sigma MISS" for corner, multiple, name, ratio in found))
    return "\n".join(lines)


def main(argv=None):
    argparse.ArgumentParser(description=__doc__).parse_args(argv)
    try:
        design = sizing.design(sizing.pass_device()[0])
        rows = rest_gm(design, ROOT / "build" / "sizing" / "boosters")
        currents = rest_currents(design, ROOT / "build" / "sizing" / "boosters")
    except sizing.SizingError as error:
        print(f"boosters failed: {error}", file=sys.stderr)
        return 2
    print(report(rows, design))
    print()
    print(report_currents(currents))
    return 1 if misses(rows) or current_misses(currents) else 0


if __name__ == "__main__":
    sys.exit(main())
