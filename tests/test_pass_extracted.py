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


@pytest.fixture(scope="module")
def measured(extracted, tmp_path_factory):
    return sizing.extracted_straps(extracted, tmp_path_factory.mktemp("straps"))


@pytest.fixture(scope="module")
def figures():
    return sizing.pass_device()[1]


def test_extracted_pass_current_matches_hand_sizing(measured, figures):
    current, _, _ = measured
    # the straps cost about 1% of the current, so both must agree far inside a factor of 2
    assert current == pytest.approx(figures.used.strapped, rel=0.05)
    assert current >= sizing.LIMIT


def test_extracted_straps_match_the_hand_budget(measured, figures):
    # mean drop from port to device terminals over the current, each side, against strap_totals;
    # 30% catches a budget off by a factor of 2 or a side counted twice
    _, source, drain = measured
    hand_source, hand_drain = sizing.strap_totals(figures.budget)
    assert source == pytest.approx(hand_source, rel=0.3)
    assert drain == pytest.approx(hand_drain, rel=0.3)
