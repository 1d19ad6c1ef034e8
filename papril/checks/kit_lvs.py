"""LVS of built primitives with the kit's KLayout deck, in deep mode, on the CDL netlists.

python -m papril.checks.kit_lvs [--gds-dir DIR] [--out DIR] [-j 1|2] (--library TOML | CELL ...)

run_lvs.py exits 0 on a mismatch too, so a cell passes only when its log says the netlists
match, says nothing of a mismatch, and its lvsdb pairs the top circuits with every circuit
and device pair Match and equal device counts on both sides.
"""
import argparse
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

ROOT = Path(__file__).resolve().parents[2]
DECK = Path("ihp-sg13g2", "libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
MATCH_LINE = "INFO : Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"


class SetupError(Exception):
    pass


@dataclass
class Result:
    cell: str
    reasons: list = field(default_factory=list)
    layout_devices: int = None
    schematic_devices: int = None
    seconds: float = 0.0

    @property
    def passed(self):
        return not self.reasons

    def line(self):
        verdict = "PASS" if self.passed else "FAIL"
        counts = f"layout {_count(self.layout_devices)} schematic {_count(self.schematic_devices)}"
        text = f"{self.cell:<12} {verdict}  {counts}  {self.seconds:.1f} s"
        if self.reasons:
            text += "  " + "; ".join(self.reasons)
        return text


def _count(value):
    return "-" if value is None else str(value)


def find_deck(environ=None):
    environ = os.environ if environ is None else environ
    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("PDK_ROOT is not set")
    deck = Path(pdk_root) / DECK
    if not deck.is_file():
        raise SetupError(f"no kit LVS script at {deck}")
    if shutil.which("klayout", path=environ.get("PATH")) is None:
        raise SetupError("no klayout binary on PATH (run_lvs.py runs klayout -b)")
    return deck


def run_deck(deck, cell, layout, netlist, run_dir):
    """Run run_lvs.py once into run_dir; its exit code (0 even on a mismatch)."""
    command = [
        sys.executable, str(deck),
        f"--layout={layout}", f"--netlist={netlist}", f"--run_dir={run_dir}",
        "--run_mode=deep", f"--topcell={cell}",
    ]
    environment = dict(os.environ, OMP_NUM_THREADS="1", NO_COLOR="1")
    with open(run_dir / "run_lvs.out", "w") as output:
        return subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                              env=environment).returncode


def log_reasons(log_path):
    if not log_path.is_file():
        return [f"no deck log {log_path.name}"]
    text = log_path.read_text(errors="replace")
    reasons = []
    if MISMATCH_LINE in text:
        reasons.append("log says netlists don't match")
    if MATCH_LINE not in text:
        reasons.append("log has no match line")
    return reasons


def device_count(circuit):
    count = sum(1 for _ in circuit.each_device())
    for subcircuit in circuit.each_subcircuit():
        count += device_count(subcircuit.circuit_ref())
    return count


def top_circuit(netlist, cell):
    for circuit in netlist.each_circuit():
        if circuit.name.lower() == cell.lower():
            return circuit
    return None


def lvsdb_reasons(lvsdb_path, cell, result):
    if not lvsdb_path.is_file():
        return [f"no lvsdb {lvsdb_path.name}"]
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(lvsdb_path))
    except Exception as error:
        return [f"lvsdb unreadable: {str(error).splitlines()[0]}"]

    layout_side, schematic_side = lvs.netlist(), lvs.reference
    xref = lvs.xref()
    if layout_side is None or schematic_side is None or xref is None:
        return ["lvsdb lacks a netlist or the cross-reference"]
    layout_top = top_circuit(layout_side, cell)
    schematic_top = top_circuit(schematic_side, cell)
    if layout_top is None or schematic_top is None:
        return [f"lvsdb has no circuit {cell} on {'layout' if layout_top is None else 'schematic'} side"]
    result.layout_devices = device_count(layout_top)
    result.schematic_devices = device_count(schematic_top)

    reasons = []
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        reasons.append("lvsdb has no circuit pairs")
    top_paired = False
    for pair in pairs:
        name = (pair.first() or pair.second()).name
        if pair.first() is not None and pair.first().name == layout_top.name:
            top_paired = pair.second() is not None
        if pair.status() != kdb.NetlistCrossReference.Match:
            reasons.append(f"circuit {name} {pair.status()}")
        bad = [device for device in xref.each_device_pair(pair)
               if device.status() != kdb.NetlistCrossReference.Match]
        if bad:
            reasons.append(f"circuit {name}: {len(bad)} device pairs not Match")
    if pairs and not top_paired:
        reasons.append(f"circuit {cell} not paired")
    if result.layout_devices == 0:
        reasons.append("layout top circuit holds no device")
    if result.layout_devices != result.schematic_devices:
        reasons.append(f"device count {result.layout_devices} against {result.schematic_devices}")
    return reasons


def judge(cell, run_dir, exit_code, result=None):
    """Verdict of one finished run folder; every failed item is listed, in a fixed order."""
    if result is None:
        result = Result(cell)
    run_dir = Path(run_dir)
    if exit_code != 0:
        result.reasons.append(f"run_lvs.py exit {exit_code}")
    result.reasons += log_reasons(run_dir / f"{cell}.log")
    result.reasons += lvsdb_reasons(run_dir / f"{cell}.lvsdb", cell, result)
    return result


def check_cell(deck, cell, gds_dir, out):
    result = Result(cell)
    layout = Path(gds_dir, f"{cell}.gds").resolve()
    netlist = Path(gds_dir, f"{cell}.cdl").resolve()
    for kind, path in (("layout", layout), ("netlist", netlist)):
        if not path.is_file():
            result.reasons.append(f"{kind} missing: {path}")
    if result.reasons:
        return result

    # stale results of an earlier run must never be read as this run's
    run_dir = Path(out, cell).resolve()
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    start = time.monotonic()
    try:
        exit_code = run_deck(deck, cell, layout, netlist, run_dir)
        judge(cell, run_dir, exit_code, result)
    except Exception as error:
        result.reasons.append(f"runner crashed: {type(error).__name__}: {error}")
    result.seconds = time.monotonic() - start
    return result


def check(cells, gds_dir, out, jobs=1, deck=None):
    deck = deck or find_deck()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda cell: check_cell(deck, cell, gds_dir, out), cells))


def library_cells(path):
    """The cells of the [library] table of a signoff configuration."""
    try:
        with open(path, "rb") as handle:
            cells = tomllib.load(handle)["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise SetupError(f"no [library] cells in {path}: {type(error).__name__}: {error}")
    if not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise SetupError(f"[library] cells of {path} is empty or not a list of names")
    return cells


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds-dir", default=str(ROOT / "build" / "primitives"))
    parser.add_argument("--out", default=str(ROOT / "build" / "kit_lvs"))
    parser.add_argument("-j", "--jobs", type=int, choices=(1, 2), default=1)
    parser.add_argument("--library", help="signoff configuration whose [library] cells are checked")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)

    try:
        cells = list(args.cells) + (library_cells(args.library) if args.library else [])
        if not cells:
            raise SetupError("no cell given")
        deck = find_deck()
    except SetupError as error:
        print(f"kit_lvs: {error}")
        print("KIT LVS FAIL: no cell run")
        return 1

    results = check(cells, args.gds_dir, args.out, args.jobs, deck=deck)
    for result in results:
        print(result.line())
    failed = [result.cell for result in results if not result.passed]
    if failed:
        print(f"KIT LVS FAIL: {len(failed)} of {len(results)} cells fail ({' '.join(failed)})")
        return 1
    print(f"KIT LVS PASS: {len(results)} cells match")
    return 0


if __name__ == "__main__":
    sys.exit(main())
