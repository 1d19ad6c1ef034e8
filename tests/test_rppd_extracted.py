"""Hand figure of the rppd arrays against a DC run of their extracted layouts."""
import shutil
import subprocess

import pytest

from papril.build import ROOT
from papril.ldo import sizing
from papril.primitives import rppd

CASES = ROOT / "tests" / "cases"
CELLS = {"rppd_s16": rppd.Rppd("rppd_s16", 16), "rppd_p4": rppd.Rppd("rppd_p4", 4, form="parallel")}


@pytest.fixture(scope="module")
def extracted():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    for cell in CELLS:
        gds = ROOT / "build" / "primitives" / f"{cell}.gds"
        if not gds.exists():
            pytest.fail(f"{gds} is not built; run make build first")
    run = subprocess.run(["signoff", "extract", "signoff/primitives.toml", *CELLS], cwd=ROOT,
                         capture_output=True, text=True, timeout=900)
    assert run.returncode == 0, run.stdout + run.stderr
    netlists = {cell: ROOT / "build" / "extracted" / f"{cell}.spice" for cell in CELLS}
    assert all(path.exists() for path in netlists.values())
    return netlists


@pytest.fixture(scope="module")
def kit():
    return rppd.kit_values(sizing.kit_root() / rppd.MODELS, "typ")


@pytest.mark.parametrize("cell", CELLS)
def test_extracted_resistance_matches_the_hand_figure(extracted, kit, cell, tmp_path):
    measured = rppd.extracted_resistance(extracted[cell], cell, tmp_path, "tt")
    # the model widens each body by 12 nm, 1.2% under the hand figure; 5% still catches a lost or doubled segment
    assert measured == pytest.approx(rppd.resistance(CELLS[cell], kit), rel=0.05)


def test_series_array_is_sixty_four_times_the_parallel_one(extracted, tmp_path):
    series = rppd.extracted_resistance(extracted["rppd_s16"], "rppd_s16", tmp_path, "tt")
    parallel = rppd.extracted_resistance(extracted["rppd_p4"], "rppd_p4", tmp_path, "tt")
    assert series / parallel == pytest.approx(64, rel=0.01)


@pytest.mark.parametrize("netlist, message", [
    ("rppd_open.spice", "carries"),
    ("rppd_garbled.spice", "ngspice failed"),
    ("rppd_no_such_netlist.spice", "no such netlist"),
])
def test_bad_extracted_netlists_fail(tmp_path, netlist, message):
    with pytest.raises(ValueError, match=message):
        rppd.extracted_resistance(CASES / netlist, "rppd_s16", tmp_path, "tt")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ValueError, match="unknown corner"):
        rppd.extracted_resistance(CASES / "rppd_open.spice", "rppd_s16", tmp_path, "nocorner")
