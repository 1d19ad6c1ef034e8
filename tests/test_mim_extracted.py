"""Capacitance of the extracted 6 x 6 cap_cmim array against the kit's unit values by hand."""
import math
import shutil
import subprocess

import pytest

from papril.build import ROOT
from papril.ldo import sizing
from papril.primitives import mim

CELL = "cmim_6x6"
FREQUENCY = 1e6

# cap_carea of cap_typ in cornerCAP.lib and CJSW of cmim_core in capacitors_mod.lib, per um2 and um
AREA_CAPACITANCE = 1.5e-15
PERIMETER_CAPACITANCE = 40e-18


def hand_capacitance(p):
    side = p.side / 1000
    return p.units * (AREA_CAPACITANCE * side ** 2 + PERIMETER_CAPACITANCE * 4 * side)


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    gds = ROOT / "build" / "primitives" / f"{CELL}.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is not built; run make build first")
    run = subprocess.run(["signoff", "extract", "signoff/primitives.toml", CELL], cwd=ROOT,
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    assert netlist.exists()
    return netlist


def test_extracted_units(extracted):
    lines = [line.split() for line in extracted.read_text().splitlines()]
    units = [fields for fields in lines if fields and fields[0].startswith("X")]
    assert len(units) == 36
    assert {" ".join(fields[1:]) for fields in units} == {"TOP BOT cap_cmim l=25u w=25u"}


def test_extracted_capacitance_matches_the_hand_figure(extracted, tmp_path):
    parasitics = [line.split() for line in extracted.read_text().splitlines() if line.startswith("C")]
    assert parasitics, f"{extracted} holds no wiring capacitance"
    for name, plus, minus, value in parasitics:
        print(f"extracted wiring {name} {plus} {minus} {float(value) * 1e15:.1f} fF")

    # AC at one frequency into TOP with BOT and the substrate at ground
    deck = "\n".join([
        f"* {CELL} extracted, tt",
        ".lib cornerCAP.lib cap_typ",
        f".include {extracted}",
        ".temp 27",
        f"XA top 0 {CELL}",
        "VTOP top 0 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let ctop = imag(-i(vtop)) / (2 * pi * {FREQUENCY:g})",
        "print ctop",
        ".endc",
        ".end",
    ]) + "\n"
    measured = sizing.parse_values(sizing.run_ngspice(deck, tmp_path, f"{CELL}_ac"), ["ctop"])["ctop"]
    hand = hand_capacitance(mim.MimArray(CELL, units=36))
    print(f"{CELL}: {measured * 1e12:.3f} pF from ngspice, {hand * 1e12:.3f} pF by hand")
    assert math.isclose(hand, 33.894e-12, rel_tol=1e-6)
    # the wiring adds about 0.5% and the model's 55 mOhm in series nothing at 1 MHz, so 5% catches a factor of 2
    assert measured == pytest.approx(hand, rel=0.05)
