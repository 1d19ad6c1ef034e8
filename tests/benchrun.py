"""One of our benches on a netlist at one corner, as signoff assembles it, for tests."""
import re
import tomllib
from pathlib import Path

from papril.ldo import sizing

ROOT = Path(__file__).resolve().parents[1]
VALUE = re.compile(r"^(\w+)\s*=\s*([-+]?[\d.]+(?:[eE][-+]?\d+)?)\s*$")
FF_HOT = sizing.Corner("ff_hot", "mos_ff", 125, 3.6, "bcs")


def corner(name):
    return FF_HOT if name == "ff_hot" else sizing.CORNERS[name]


def deck(bench, where, params=None):
    """The bench with the corner's models; params override the deck's own .param values, as the
    last definition does in ngspice."""
    title, *body = (ROOT / "benches" / bench).read_text().splitlines()
    options = tomllib.loads((ROOT / "signoff" / "ldo.toml").read_text())["spice"]["options"]
    models = [f".lib cornerMOShv.lib {where.lib}", f".lib cornerRES.lib res_{where.res}",
              f".lib cornerCAP.lib cap_{where.res}", f".temp {where.temp}", f".param vdd={where.vin}",
              f".option {options}"]
    if body[-1].strip().lower() != ".end":
        raise ValueError(f"{bench} does not end with .end")
    overrides = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([f"* {title}", *models, ".include cells.spice", *body[:-1], *overrides, ".end"]) + "\n"


def run(bench, cells, folder, where, params=None):
    """Runs the bench in folder and returns what its log prints as name = value."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(cells)
    output = sizing.run_ngspice(deck(bench, where, params), folder, Path(bench).stem)
    return {match[1].lower(): float(match[2]) for match in map(VALUE.match, output.splitlines()) if match}
