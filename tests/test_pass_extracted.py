"""Hand sizing of the pass device against a DC run of its extracted layout."""
import shutil
import subprocess

import pytest

from papril.build import ROOT
from papril.ldo import sizing


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    gds = ROOT / "build" / "primitives" / "parray_pass.gds"
    if not gds.exists():
        pytest.fail(f"{gds} is not built; run make build first")
    run = subprocess.run(["signoff", "extract", "signoff/primitives.toml", "parray_pass"], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    netlist = ROOT / "build" / "extracted" / "parray_pass.spice"
    assert netlist.exists()
    return netlist


def test_extracted_pass_current_matches_hand_sizing(extracted, tmp_path):
    array, figures = sizing.pass_device()
    corner = sizing.CORNERS[sizing.SIZING_CORNER]
    deck = "\n".join([
        "* extracted parray_pass at the sizing corner",
        f".lib cornerMOShv.lib {corner.lib}",
        f".temp {corner.temp}",
        f".include {extracted}",
        f"VIN vin 0 {corner.vin}",
        f"VG g 0 {corner.vin - sizing.VSG}",
        f"VOUT vout 0 {corner.vin - sizing.VSD}",
        f"XP vout g vin {array.name}",
        ".control", "set num_threads=1", "op", "print i(vout)", ".endc", ".end", ""])
    measured = sizing.simulate(deck, tmp_path, "extracted")
    hand = figures.chosen.strapped
    # the hand budget of the straps is a few mOhm, so both must agree far inside a factor of 2
    assert measured == pytest.approx(hand, rel=0.05)
    assert measured >= sizing.LIMIT
