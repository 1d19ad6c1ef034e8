"""Corner crossings of the LDO outside CI: the dc and loop benches at each crossing, as one table."""
import argparse
import contextlib
import io
import math
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from papril.ldo import boosters, netlist, sizing
from papril.measure import data, dc, loop

ROOT = Path(__file__).resolve().parents[2]
BUILT = ROOT / "build" / "ldo" / "ldo.spice"
OUT = ROOT / "build" / "crossings"
CONFIG = ROOT / "signoff" / "ldo.toml"
DC_BENCH = ROOT / "benches" / "dc.sp"
LOOP_BENCH = ROOT / "benches" / "loop.sp"
NETLIST = "ldo.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    lib: str
    temp: float
    vin: float
    res: str
    sigma: float = 0.0

    @property
    def process(self):
        return self.lib.removeprefix("mos_")


PLAIN = (
    Crossing("ss_cold", "mos_ss", -40, 3.0, "wcs"),
    Crossing("ss_cold_bcs", "mos_ss", -40, 3.0, "bcs"),
    Crossing("ff_hot_3v0", "mos_ff", 125, 3.0, "bcs"),
    Crossing("ff_hot", "mos_ff", 125, 3.6, "bcs"),
    Crossing("ff_hot_wcs", "mos_ff", 125, 3.6, "wcs"),
    Crossing("tt_hot", "mos_tt", 125, 3.6, "typ"),
    Crossing("ss_hot_bcs", "mos_ss", 125, 3.0, "bcs"),
    Crossing("ff_cold_wcs", "mos_ff", -40, 3.6, "wcs"),
    Crossing("ss_hot_3v6", "mos_ss", 125, 3.6, "wcs"),
)

# the fast hot pair again with the booster pairs' offsets that turn the boosters on
SIGMA = 4.5
BOOSTED = tuple(Crossing(f"{c.name}_{SIGMA:g}sigma", c.lib, c.temp, c.vin, c.res, SIGMA)
                for c in PLAIN if c.name in ("ff_hot_wcs", "ff_hot"))
CROSSINGS = {c.name: c for c in PLAIN + BOOSTED}

LOADS = (("0ma", "0"), ("1ma", "1m"))
PROBE_LOADS = (("0ma", 0.0), ("100ma", 0.1))

# figure: heading, decimals, limit kind, limit
FIGURES = {
    "vout_0ma_v": ("vout 0 mA V", 5, None, None),
    "vout_100ma_v": ("vout 100 mA V", 5, None, None),
    "vout_error_pct": ("error %", 3, None, None),
    "iq_noload_ua": ("no-load uA", 1, "max", 500.0),
    "m1_headroom_v": ("M1 0 mA V", 3, "min", 0.1),
    "tail_headroom_v": ("tail 100 mA V", 3, "min", 0.1),
    "mrs_0ma_ua": ("MRS 0 mA uA", 3, None, None),
    "pm_0ma_deg": ("PM 0 mA deg", 1, "min", 45.0),
    "pm_1ma_deg": ("PM 1 mA deg", 1, "min", 45.0),
}


@dataclass
class Result:
    crossing: Crossing
    figures: dict = None
    tail_device: str = ""
    misses: tuple = ()
    error: str = ""

    @property
    def failed(self):
        return bool(self.error)


# decks

def spice_options(config=CONFIG):
    try:
        options = tomllib.loads(Path(config).read_text())["spice"]["options"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{config}: no [spice] options ({error})") from None
    return options


def header(title, crossing, netlist_path, options):
    return [
        f"* {title}",
        f".lib cornerMOShv.lib {crossing.lib}",
        f".lib cornerRES.lib res_{crossing.res}",
        f".lib cornerCAP.lib cap_{crossing.res}",
        f".temp {crossing.temp:g}",
        f".param vdd={crossing.vin:g}",
        f".option {options}",
        f".include {Path(netlist_path).resolve()}",
    ]


def bench_body(text, bench):
    """The bench without its title line and .end, with one thread set as the control block opens."""
    lines = text.splitlines()[1:]
    if [line.strip().lower() for line in lines].count(".control") != 1:
        raise CrossingError(f"{bench}: expected one .control block")
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    body = []
    for line in lines:
        body.append(line)
        if line.strip().lower() == ".control":
            body.append("set num_threads=1")
    if body[-1].strip().lower() != ".endc":
        raise CrossingError(f"{bench}: the control block does not end the deck")
    return body


def ldo_lines(text):
    """The fields of every line inside subcircuit ldo of the netlist text."""
    inside = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "ldo"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside:
            yield fields


def device_models(text, names):
    """Model of each named device in subcircuit ldo of the netlist text."""
    models = {}
    for fields in ldo_lines(text):
        if fields[0][1:] in names and len(fields) > 5:
            models[fields[0][1:]] = fields[5]
    missing = [name for name in names if name not in models]
    if missing:
        raise CrossingError(f"no {', '.join(missing)} in subcircuit ldo")
    return models


def tail_devices(text):
    """The NMOS devices from va to VSS in subcircuit ldo: MT and the others that share its drain."""
    found = []
    for fields in ldo_lines(text):
        if (fields[0].startswith("X") and len(fields) > 5 and fields[5].endswith("_nmos")
                and fields[1] == "va" and fields[3] == "VSS"):
            found.append(fields[0][1:])
    if "MT" not in found:
        raise CrossingError("no MT from va to VSS in subcircuit ldo")
    return found


def probe(name, model, quantity):
    return f"@n.xdut.x{name.lower()}.n{model}[{quantity}]"


def probe_names(tails, tag):
    names = [f"vin_{tag}", f"m1_vsd_{tag}", f"m1_vdss_{tag}", f"mrs_ids_{tag}"]
    for name in tails:
        names += [f"{name.lower()}_vds_{tag}", f"{name.lower()}_vdss_{tag}"]
    return names


def probe_lines(text):
    """Extra operating points at 0 and 100 mA for the dc bench, printing M1, the tail and MRS.

    Each op's vectors are printed before the next op, because print finds only the vectors of
    the current plot and skips the others with a warning.
    """
    tails = tail_devices(text)
    models = device_models(text, ["M1", "MRS", *tails])
    lines = []
    # the PSP model gives a PMOS's vds as VSD, positive
    for tag, load in PROBE_LOADS:
        lines += [f"alter VSET dc={load:g}", "op", f"let vin_{tag} = v(vin)",
                  f"let m1_vsd_{tag} = {probe('M1', models['M1'], 'vds')}",
                  f"let m1_vdss_{tag} = {probe('M1', models['M1'], 'vdss')}",
                  f"let mrs_ids_{tag} = {probe('MRS', models['MRS'], 'ids')}"]
        for name in tails:
            lines += [f"let {name.lower()}_vds_{tag} = {probe(name, models[name], 'vds')}",
                      f"let {name.lower()}_vdss_{tag} = {probe(name, models[name], 'vdss')}"]
        lines += [f"print {name}" for name in probe_names(tails, tag)]
    return lines


def dc_deck(crossing, netlist_path, options, bench=DC_BENCH):
    text = Path(netlist_path).read_text()
    body = bench_body(Path(bench).read_text(), bench)
    title = f"dc bench at {crossing.name}" + booster_note(crossing)
    lines = header(title, crossing, netlist_path, options) + body[:-1] + probe_lines(text) + [body[-1], ".end"]
    return "\n".join(lines) + "\n"


def loop_deck(crossing, netlist_path, options, iload, bench=LOOP_BENCH):
    body = bench_body(Path(bench).read_text(), bench)
    params = [k for k, line in enumerate(body) if re.match(r"^\.param\s+iload\s*=", line.strip(), re.IGNORECASE)]
    if len(params) != 1:
        raise CrossingError(f"{bench}: expected one .param iload line, found {len(params)}")
    body[params[0]] = f".param iload={iload}"
    title = f"loop bench at {crossing.name}, load {iload}" + booster_note(crossing)
    return "\n".join(header(title, crossing, netlist_path, options) + body + [".end"]) + "\n"


def booster_note(crossing):
    if not crossing.sigma:
        return ""
    return f", {crossing.sigma:g} sigma on each booster pair by ideal sources in the netlist copy (analysis only)"


def netlist_copy(crossing, given, folder, design=None):
    """Writes the crossing's netlist into its folder: the given netlist, or for a booster crossing
    the generated netlist with the offsets, which needs the given netlist to be the generated one."""
    text = Path(given).read_text()
    if crossing.sigma:
        if design is None:
            raise CrossingError(f"{crossing.name}: no design for the booster copy")
        if netlist.text(design) != text:
            raise CrossingError(f"{given} is not the netlist that papril.ldo.sizing generates, "
                                "so the booster copy would be of another design")
        text = boosters.offset_text(design, crossing.sigma)
    path = Path(folder) / NETLIST
    path.write_text(text)
    return path


# runs

def simulate(crossing, given, folder, options, design=None):
    """Runs the dc bench and the loop bench at 0 and 1 mA into folder, each in its own subfolder."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    copy = netlist_copy(crossing, given, folder, design)
    bench = folder / "dc"
    output = sizing.run_ngspice(dc_deck(crossing, copy, options), bench, "dc")
    (bench / "dc.out").write_text(output)
    for tag, iload in LOADS:
        sizing.run_ngspice(loop_deck(crossing, copy, options, iload), folder / f"loop_{tag}", "loop")


def measured(main, folder):
    """Figures that a measurement's main prints for folder; its post.log holds what it printed."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = main(["--dir", str(folder)])
    (Path(folder) / "post.log").write_text(out.getvalue() + err.getvalue())
    if status != 0:
        raise CrossingError(f"{folder}: {err.getvalue().strip() or f'measurement ended with {status}'}")
    values = {}
    for line in out.getvalue().splitlines():
        match = FIGURE.match(line.strip())
        if not match or not data.NUMBER.match(match.group(2)):
            raise CrossingError(f"{folder}: not a figure: {line.strip()!r}")
        values[match.group(1)] = float(match.group(2))
    return values


def tail_headroom(devices):
    """The smallest VDS - VDS,sat of the tail devices, {name: (vds, vdss)}, and its device."""
    if not devices:
        raise CrossingError("no tail device")
    name = min(devices, key=lambda key: devices[key][0] - devices[key][1])
    vds, vdss = devices[name]
    return vds - vdss, name


def measure(crossing, folder):
    """Every figure of one crossing from its run folder, and the tail device that sets the tail's figure."""
    folder = Path(folder)
    copy = folder / NETLIST
    if not copy.is_file():
        raise CrossingError(f"{copy}: no netlist copy")
    tails = tail_devices(copy.read_text())
    printed = folder / "dc" / "dc.out"
    if not printed.is_file():
        raise CrossingError(f"{printed}: no such file")
    try:
        names = [name for tag, _ in PROBE_LOADS for name in probe_names(tails, tag)]
        probes = sizing.parse_values(printed.read_text(), names)
    except sizing.SizingError as error:
        raise CrossingError(f"{printed}: {error}") from None
    for tag, _ in PROBE_LOADS:
        if abs(probes[f"vin_{tag}"] - crossing.vin) > 1e-6:
            raise CrossingError(f"{printed}: VIN is {probes[f'vin_{tag}']:.6g} V at the {tag} probe, "
                                f"not {crossing.vin:g} V")

    figures = measured(dc.main, folder / "dc")
    try:
        load = data.read(folder / "dc" / dc.LOAD).real(dc.OUTPUT)
    except data.MeasureError as error:
        raise CrossingError(str(error)) from None
    margins = {tag: measured(loop.main, folder / f"loop_{tag}") for tag, _ in LOADS}

    tail, device = tail_headroom({name: (probes[f"{name.lower()}_vds_100ma"], probes[f"{name.lower()}_vdss_100ma"])
                                  for name in tails})
    found = {
        "vout_0ma_v": load[0],
        "vout_100ma_v": load[-1],
        "vout_error_pct": figures.get("vout_error_pct"),
        "iq_noload_ua": figures.get("iq_noload_ua"),
        "m1_headroom_v": probes["m1_vsd_0ma"] - probes["m1_vdss_0ma"],
        "tail_headroom_v": tail,
        "mrs_0ma_ua": probes["mrs_ids_0ma"] * 1e6,
        "pm_0ma_deg": margins["0ma"].get("pm_deg"),
        "pm_1ma_deg": margins["1ma"].get("pm_deg"),
    }
    check(found)
    return found, device


def check(figures):
    """Fails unless every figure of the table is there as a finite number."""
    for name in FIGURES:
        value = figures.get(name)
        if value is None:
            raise CrossingError(f"no figure {name}")
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossingError(f"{name} is {value!r}")


def misses(figures):
    """The figures past their limits, as text."""
    check(figures)
    found = []
    for name, (heading, digits, kind, limit) in FIGURES.items():
        value = figures[name]
        if kind == "max" and not value <= limit:
            found.append(f"{heading} {value:.{digits}f} over {limit:g}")
        elif kind == "min" and not value >= limit:
            found.append(f"{heading} {value:.{digits}f} under {limit:g}")
    return found


def simulated(crossing, given, out, options, design=None):
    """Runs one crossing; returns the reason when it failed, else an empty string."""
    try:
        simulate(crossing, given, Path(out) / crossing.name, options, design)
    except (CrossingError, sizing.SizingError, OSError) as error:
        return str(error) or type(error).__name__
    return ""


def result(crossing, out, error=""):
    if error:
        return Result(crossing, error=error)
    try:
        figures, device = measure(crossing, Path(out) / crossing.name)
        found = tuple(misses(figures))
    except (CrossingError, sizing.SizingError, data.MeasureError, OSError) as error:
        return Result(crossing, error=str(error) or type(error).__name__)
    return Result(crossing, figures, device, found)


def run(given, out, names, jobs=1, simulate_runs=True):
    """Results of the named crossings. The measurements run one at a time after the simulations,
    because each one's printed figures are taken by redirecting stdout."""
    given = Path(given)
    if not given.is_file():
        raise CrossingError(f"{given}: no netlist; run make build first")
    crossings = [CROSSINGS[name] for name in names]
    errors = [""] * len(crossings)
    if simulate_runs:
        options = spice_options()
        design, design_error = None, ""
        if any(c.sigma for c in crossings):
            try:
                design = sizing.design(sizing.pass_device()[0])
            except sizing.SizingError as error:
                design_error = f"no design for the booster copy: {error}"

        def one(crossing):
            if crossing.sigma and design_error:
                return design_error
            return simulated(crossing, given, out, options, design)

        with ThreadPoolExecutor(max_workers=jobs) as pool:
            errors = list(pool.map(one, crossings))
    return [result(c, out, error) for c, error in zip(crossings, errors)]


# table

def verdict(result):
    if result.failed:
        return f"FAILED: {result.error}"
    found = result.misses
    if not found:
        return "meets"
    if any(text.startswith("tail") for text in found):
        found = [f"{text} ({result.tail_device})" if text.startswith("tail") else text for text in found]
    return "MISS " + ", ".join(found)


def layout(headings, rows, labels):
    widths = [max(len(heading), *(len(cells[k]) for cells in rows)) for k, heading in enumerate(headings)]
    lines = ["  ".join(heading.ljust(width) for heading, width in zip(headings, widths)).rstrip()]
    lines += ["  ".join(cell.ljust(width) if k < labels or k == len(cells) - 1 else cell.rjust(width)
                        for k, (cell, width) in enumerate(zip(cells, widths))).rstrip() for cells in rows]
    return "\n".join(lines)


def table(results):
    headings = ["crossing", "MOS", "temp", "VIN", "passives",
                *(heading for heading, *_ in FIGURES.values()), "tail at", "verdict"]
    rows = []
    for result in results:
        c = result.crossing
        cells = [c.name, c.process, f"{c.temp:g}", f"{c.vin:g}", c.res]
        if result.failed:
            cells += ["failed"] * len(FIGURES) + ["-"]
        else:
            cells += [f"{result.figures[name]:.{digits}f}" for name, (_, digits, *_) in FIGURES.items()]
            cells.append(result.tail_device)
        rows.append(cells + [verdict(result)])
    return layout(headings, rows, labels=5)


def summary(results):
    failed = [r.crossing.name for r in results if r.failed]
    missed = [r.crossing.name for r in results if not r.failed and r.misses]
    lines = [f"{len(results)} crossings: {len(results) - len(failed) - len(missed)} meet, "
             f"{len(missed)} miss, {len(failed)} failed"]
    if missed:
        lines.append("missed: " + ", ".join(missed))
    if failed:
        lines.append("failed: " + ", ".join(failed))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m papril.ldo.crossings", description=__doc__)
    parser.add_argument("netlist", nargs="?", default=str(BUILT))
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--crossings", default=",".join(CROSSINGS), help="with commas between them")
    parser.add_argument("-j", "--jobs", type=int, default=1, choices=(1, 2), help="crossings run at once")
    parser.add_argument("--table-only", action="store_true", help="read the runs already in --out")
    args = parser.parse_args(argv)
    names = args.crossings.split(",")
    unknown = [name for name in names if name not in CROSSINGS]
    if unknown:
        parser.error(f"unknown crossing {unknown[0]}; the crossings are {', '.join(CROSSINGS)}")

    start = time.monotonic()
    try:
        results = run(args.netlist, args.out, names, args.jobs, not args.table_only)
    except (CrossingError, sizing.SizingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2
    print(table(results))
    print()
    print(summary(results))
    if not args.table_only:
        print(f"run time {time.monotonic() - start:.0f} s")
    return 0 if all(not r.failed and not r.misses for r in results) else 1


if __name__ == "__main__":
    sys.exit(main())
