"""Load-step runs of the LDO with its CCDB, PFA or boosters cut, against the design."""
import argparse
import difflib
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from papril.measure import data, step

ROOT = Path(__file__).resolve().parents[2]
STUDIES = Path(__file__).resolve().parent / "studies"
CONFIG = "signoff/ldo.toml"
BENCHES = ("step", "dc")
COPIES = ("design", "ccdb_off", "pfa_off", "boosters_off")
CORNERS = ("tt", "ss_hot")
NETLIST = "ldo.spice"
BUILT = ROOT / "build" / "ldo" / NETLIST
FIGURE = re.compile(r"^(\w+) = (\S+)$")
UNSETTLED = re.compile(r"^(rise|fall): VOUT ends at \S+ V and is not within .* the recovery is a lower bound$")
# benches/step.sp starts each edge at 0.2 us
EDGE_START = 0.2e-6

# table columns: heading, bench, figure, decimals; each edge starts settled, so its probes at
# 0 ns are the operating point of its starting load
COLUMNS = (
    ("rise under mV", "step", "rise_undershoot_mv", 1),
    ("rise over mV", "step", "rise_overshoot_mv", 1),
    ("rise rec us", "step", "rise_recovery_us", 2),
    ("fall over mV", "step", "fall_overshoot_mv", 1),
    ("fall under mV", "step", "fall_undershoot_mv", 1),
    ("fall rec us", "step", "fall_recovery_us", 2),
    ("vout 0 mA V", "op", "vout0", 5),
    ("vout 100 mA V", "op", "vout1", 5),
    ("vpg 0 mA V", "step", "rise_v_xdut_vpg_at_0ns", 4),
    ("va 0 mA V", "step", "rise_v_xdut_va_at_0ns", 4),
    ("va 100 mA V", "step", "fall_v_xdut_va_at_0ns", 4),
    ("no-load uA", "dc", "iq_noload_ua", 1),
)

# rising-edge probes of the first 20 ns: heading, figure, scale, decimals
PROBES = (
    ("vb V", "rise_v_xdut_vb_at_{}ns", 1, 3),
    ("MTB uA", "rise_i_mtb_at_{}ns", 1e6, 1),
    ("MCG uA", "rise_i_mcg_at_{}ns", 1e6, 1),
    ("va V", "rise_v_xdut_va_at_{}ns", 1, 3),
    ("vpg V", "rise_v_xdut_vpg_at_{}ns", 1, 3),
    ("MP mA", "rise_i_mp_at_{}ns", 1e3, 2),
)
PROBE_TIMES_NS = (0, 5, 10, 20)

# the rising edge over its whole ramp, from its trace: heading, figure, decimals
RAMP_TIMES_NS = (20, 50, 100)
RAMP = (
    ("minimum at ns", "minimum_ns", 1),
    *((f"droop {time} ns mV", f"droop_{time}ns_mv", 1) for time in RAMP_TIMES_NS),
    ("MTB 50 ns uA", "mtb_50ns_ua", 1),
    ("MCG 50 ns uA", "mcg_50ns_ua", 1),
)


class StudyError(RuntimeError):
    pass


def apply_patch(netlist, patch, folder):
    """Copies netlist into folder and applies patch to the copy; returns the copy's path.

    Fails when the patch does not apply exactly: a rejected hunk, fuzz or an offset all mean that
    the generated netlist has moved under the patch.
    """
    netlist, patch, folder = Path(netlist), Path(patch), Path(folder)
    if not netlist.is_file():
        raise StudyError(f"{netlist}: no netlist; run make build first")
    if not patch.is_file():
        raise StudyError(f"{patch}: no such patch")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / NETLIST
    shutil.copyfile(netlist, copy)
    if shutil.which("patch") is None:
        raise StudyError("patch is not on PATH")
    result = subprocess.run(["patch", "--batch", "--forward", "--fuzz=0", "--no-backup-if-mismatch",
                             "--reject-file=-", str(copy), "-i", str(patch)],
                            capture_output=True, text=True)
    log = (result.stdout + result.stderr).strip()
    if result.returncode != 0 or re.search(r"offset|fuzz|already applied|malformed", log, re.IGNORECASE):
        raise StudyError(f"{patch.name} does not apply cleanly to {netlist}; the generated netlist has "
                         f"changed, so the patch must be remade:\n{log}")
    if copy.read_text() == netlist.read_text():
        raise StudyError(f"{patch.name} left {netlist} unchanged")
    return copy


# the edit each study copy makes: devices dropped, or devices with the gate tied to the source
EDITS = {
    "ccdb_off": ("drop", ("CD",)),
    "pfa_off": ("gate to source", ("MF1",)),
    "boosters_off": ("gate to source", ("MRS", "MRL", "MRV", "MSP", "MSF")),
}


def edited(text, copy):
    """The netlist text with the study copy's edit; every named device must be found."""
    action, names = EDITS[copy]
    lines, found = [], set()
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            inside = fields[1] == "ldo"
        if inside and fields and fields[0].startswith("X"):
            name = next((n for n in names if re.fullmatch(rf"X{n}\d*", fields[0]) and
                         (action == "drop" or fields[0] == f"X{n}")), None)
            if name:
                found.add(name)
                if action == "drop":
                    continue
                fields[2] = fields[3]
                line = " ".join(fields)
        lines.append(line)
    missing = [name for name in names if name not in found]
    if missing:
        raise StudyError(f"{copy}: no {', '.join(missing)} in subcircuit ldo")
    return "\n".join(lines) + "\n"


def remake(netlist, copy):
    """The study patch of copy against netlist, with the head of the committed patch kept."""
    patch = STUDIES / f"{copy}.patch"
    head = patch.read_text().split("--- a/", 1)[0] if patch.is_file() else ""
    if not head.strip():
        raise StudyError(f"{patch}: no description above the diff")
    before = Path(netlist).read_text()
    diff = difflib.unified_diff(before.splitlines(), edited(before, copy).splitlines(),
                                f"a/{NETLIST}", f"b/{NETLIST}", lineterm="")
    return head + "\n".join(diff) + "\n"


def prepare(netlist, out, copies):
    """A run folder per copy under out, each with its own netlist; design is the plain copy."""
    paths = {}
    for copy in copies:
        folder = Path(out) / copy
        if copy == "design":
            if not Path(netlist).is_file():
                raise StudyError(f"{netlist}: no netlist; run make build first")
            folder.mkdir(parents=True, exist_ok=True)
            paths[copy] = folder / NETLIST
            shutil.copyfile(netlist, paths[copy])
        else:
            paths[copy] = apply_patch(netlist, STUDIES / f"{copy}.patch", folder)
    return paths


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def simulate(netlist, corner, out):
    """Runs the step and dc benches of signoff on netlist at one corner, into out."""
    command = ["signoff", "sim", CONFIG, *BENCHES, "--schematic", "--corner", corner, "--samples", "0",
               "-D", f"netlist={relative(netlist)}", "--out", relative(out), "-j", "1"]
    if shutil.which("signoff") is None:
        raise StudyError("signoff is not on PATH")
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (Path(out).parent / f"{corner}.log").write_text(" ".join(command) + "\n\n" + result.stdout + result.stderr)
    # signoff sim ends with 1 when a row is missed, which the design does; a bench that gave
    # no value is a failed run
    output = (result.stdout + result.stderr).strip()
    if result.returncode not in (0, 1) or "not measured" in output:
        raise StudyError(f"{' '.join(command)} ended with {result.returncode}:\n{output}")
    check_netlist(netlist, out)


def body(text):
    return [line for line in text.splitlines() if line.strip() and not line.startswith("*")]


def check_netlist(netlist, out):
    """Fails unless signoff ran the copy that it was given, not the committed view."""
    used = Path(out) / "netlists" / "ldo.schematic.spice"
    if not used.is_file():
        raise StudyError(f"{used}: signoff wrote no schematic netlist")
    if body(used.read_text()) != body(Path(netlist).read_text()):
        raise StudyError(f"{used} is not {netlist}; signoff did not take -D netlist")


def figures(path):
    """The `name = number` lines of a measurement's output; any other line fails, but for the
    step measurement's note on an edge that has not settled."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    values = {}
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or UNSETTLED.match(line.strip()):
            continue
        match = FIGURE.match(line.strip())
        if not match or not data.NUMBER.match(match.group(2)):
            raise StudyError(f"{path}:{line_number}: not a figure: {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def results(out, corner):
    """Every figure of one run folder: the step and dc outputs and the step's operating points."""
    spec = Path(out) / "spec"
    printed = figures(spec / "step" / corner / "post.log")
    dc = figures(spec / "dc" / corner / "post.log")
    try:
        point = data.read(spec / "step" / corner / "op.dat", sweep=False)
        op = {name: point.value(name) for name in ("vout0", "vout1")}
    except data.MeasureError as error:
        raise StudyError(str(error)) from None
    return {"step": printed, "dc": dc, "op": op, "ramp": ramp(spec / "step" / corner / step.RISE, op["vout0"])}


def ramp(path, start, edge_start=EDGE_START):
    """Droop of the rising edge below start at RAMP_TIMES_NS, the time of its minimum and the
    MTB and MCG currents 50 ns into the edge, from the bench's trace."""
    try:
        table = data.read(path)
        time, vout = table.scale, table.real(step.OUTPUT)
        currents = {name: table.real(f"i_{name}") for name in ("mtb", "mcg")}
    except data.MeasureError as error:
        raise StudyError(str(error)) from None
    end = edge_start + max(RAMP_TIMES_NS) * 1e-9
    if time[0] > edge_start or time[-1] < end:
        raise StudyError(f"{path}: the trace does not cover {edge_start:.4g} to {end:.4g} s")
    after = time >= edge_start
    lowest = int(np.argmin(vout[after]))
    found = {"minimum_ns": (time[after][lowest] - edge_start) * 1e9}
    for delay in RAMP_TIMES_NS:
        found[f"droop_{delay}ns_mv"] = (start - np.interp(edge_start + delay * 1e-9, time, vout)) * 1e3
    for name, values in currents.items():
        found[f"{name}_50ns_ua"] = np.interp(edge_start + 50e-9, time, values) * 1e6
    return found


def pick(found, bench, name, where):
    value = found[bench].get(name)
    if value is None:
        raise StudyError(f"{where}: the {bench} run prints no {name}")
    if not math.isfinite(value):
        raise StudyError(f"{where}: {name} is {value}")
    return value


def row(found, where):
    return [pick(found, bench, name, where) for _, bench, name, _ in COLUMNS]


def probes(found, where):
    return [[pick(found, "step", pattern.format(time), where) * scale for time in PROBE_TIMES_NS]
            for _, pattern, scale, _ in PROBES]


def layout(headings, rows, labels=2):
    """A plain text table of strings, with the first labels columns to the left."""
    widths = [max(len(heading), *(len(cells[k]) for cells in rows)) for k, heading in enumerate(headings)]
    lines = ["  ".join(heading.ljust(width) for heading, width in zip(headings, widths))]
    lines += ["  ".join(cell.ljust(width) if k < labels else cell.rjust(width)
                        for k, (cell, width) in enumerate(zip(cells, widths))) for cells in rows]
    return "\n".join(lines)


def number(value, digits):
    return f"{value:.{digits}f}"


def tables(found, copies, corners, with_probes=False):
    headings = ["copy", "corner", *(heading for heading, *_ in COLUMNS)]
    rows = [[copy, corner, *(number(value, digits) for value, (*_, digits) in
                             zip(row(found[copy, corner], f"{copy} at {corner}"), COLUMNS))]
            for copy in copies for corner in corners]
    text = layout(headings, rows)
    if with_probes:
        headings = ["copy", "corner", "rising edge", *(f"{time} ns" for time in PROBE_TIMES_NS)]
        rows = [[copy, corner, heading, *(number(value, digits) for value in line)]
                for copy in copies for corner in corners
                for (heading, _, _, digits), line in zip(PROBES, probes(found[copy, corner], f"{copy} at {corner}"))]
        text += "\n\n" + layout(headings, rows, labels=3)
        headings = ["copy", "corner", *(heading for heading, *_ in RAMP)]
        rows = [[copy, corner, *(number(pick(found[copy, corner], "ramp", name, f"{copy} at {corner}"), digits)
                                 for _, name, digits in RAMP)]
                for copy in copies for corner in corners]
        text += "\n\n" + layout(headings, rows)
    return text


def study(netlist, out, copies, corners, jobs=1, simulate_runs=True):
    out = Path(out)
    paths = prepare(netlist, out, copies)
    runs = [(copy, corner) for copy in copies for corner in corners]
    if simulate_runs:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            for future in [pool.submit(simulate, paths[copy], corner, out / copy / corner) for copy, corner in runs]:
                future.result()
    return {(copy, corner): results(out / copy / corner, corner) for copy, corner in runs}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m papril.ldo.study", description=__doc__)
    parser.add_argument("--netlist", default=str(BUILT))
    parser.add_argument("--out", default=str(ROOT / "build" / "study"))
    parser.add_argument("--copies", default=",".join(COPIES), help="with commas between them")
    parser.add_argument("--corners", default=",".join(CORNERS), help="with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="signoff runs at once, each on one core")
    parser.add_argument("--probes", action="store_true", help="also print the rising edge's probes and ramp")
    parser.add_argument("--table-only", action="store_true", help="read the runs already in --out")
    parser.add_argument("--remake", action="store_true", help="write the study patches again from --netlist")
    args = parser.parse_args(argv)
    copies = args.copies.split(",")
    corners = args.corners.split(",")
    if args.jobs < 1:
        parser.error("-j needs 1 or more")
    unknown = [copy for copy in copies if copy not in COPIES]
    if unknown:
        parser.error(f"unknown copy {unknown[0]}; the copies are {', '.join(COPIES)}")
    try:
        if args.remake:
            for copy in copies:
                if copy != "design":
                    (STUDIES / f"{copy}.patch").write_text(remake(args.netlist, copy))
            return 0
        found = study(args.netlist, args.out, copies, corners, args.jobs, not args.table_only)
        print(tables(found, copies, corners, args.probes))
    except StudyError as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
