"""cap_cmim arrays: layout against netlists, unit count and side limits."""
import re
import shutil
from pathlib import Path

import pytest
import klayout.db as kdb

from papril.checks import kit_lvs
from papril.ldo import sizing
from papril.primitives import mim
from papril.tech import export

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "primitives"
MIM_LAYER = (36, 0)
UNIT = re.compile(r"^(X?C\d+) TOP BOT cap_cmim w=(\S+) l=(\S+)$")


def mim_boxes(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    region = kdb.Region(top.begin_shapes_rec(layout.layer(*MIM_LAYER)))
    return [polygon.bbox() for polygon in region.each()]


def units(text):
    """(name, w, l) of every unit line; any other device line fails."""
    found = []
    for line in text.splitlines():
        if not line or line.startswith((".", "*")):
            continue
        match = UNIT.match(line)
        assert match, f"not a unit line: {line!r}"
        found.append(match.groups())
    return found


def lay_out(p, folder):
    gds = folder / f"{p.name}.gds"
    export.write_gds(mim.layout(p), gds)
    return gds


@pytest.mark.parametrize("cell, count", [("cmim_2x2", 4), ("cmim_6x6", 36)])
def test_built_layout_and_netlists_agree(cell, count):
    gds = BUILT / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing: run make build first"
    boxes = mim_boxes(gds)
    assert len(boxes) == count
    assert {(box.width(), box.height()) for box in boxes} == {(sizing.CAP_SIDE, sizing.CAP_SIDE)}
    side = f"{sizing.CAP_SIDE // 1000}u"
    for form in ("spice", "cdl"):
        found = units((BUILT / f"{cell}.{form}").read_text())
        assert len(found) == count
        assert {(w, l) for _, w, l in found} == {(side, side)}
        assert len({name for name, _, _ in found}) == count


@pytest.mark.parametrize("count, shape", [(1, (1, 1)), (4, (2, 2)), (36, (6, 6))])
def test_units_alone_set_the_array(count, shape, tmp_path):
    p = mim.MimArray(f"cmim_u{count}", units=count)
    assert p.shape == shape
    assert len(mim_boxes(lay_out(p, tmp_path))) == count
    assert len(units(mim.spice(p))) == len(units(mim.cdl(p))) == count


def test_a_short_top_row_keeps_every_unit(tmp_path):
    # 7 units on 3 columns: rows of 3, 3 and 1
    p = mim.MimArray("cmim_u7", units=7, columns=3)
    assert p.shape == (3, 3)
    boxes = mim_boxes(lay_out(p, tmp_path))
    assert len(boxes) == 7
    assert sorted({box.bottom for box in boxes}) == [0, 27_000, 54_000]


def test_ports_top_plate_first():
    p = mim.MimArray("cmim_u4", units=4)
    assert mim.spice(p).splitlines()[0] == ".subckt cmim_u4 TOP BOT"
    assert mim.cdl(p).splitlines()[0] == ".SUBCKT cmim_u4 TOP BOT"


def test_ports_labelled_on_metal_in_the_top_cell(tmp_path):
    layout = kdb.Layout()
    layout.read(str(lay_out(mim.MimArray("cmim_u4", units=4), tmp_path)))
    top = layout.top_cell()
    labels = {}
    for name, number in (("TopMetal1", 126), ("Metal5", 67)):
        for shape in top.shapes(layout.layer(number, 25)).each(kdb.Shapes.STexts):
            labels[shape.text.string] = name
    assert labels == {"TOP": "TopMetal1", "BOT": "Metal5"}


@pytest.mark.parametrize("count", [0, -1])
def test_no_units_fails(count):
    p = mim.MimArray("cmim_bad", units=count)
    for make in (mim.spice, mim.cdl, mim.layout):
        with pytest.raises(ValueError, match="units must be 1 or more"):
            make(p)


@pytest.mark.parametrize("columns", [0, 5])
def test_columns_outside_the_units_fail(columns):
    with pytest.raises(ValueError, match="columns"):
        mim.spice(mim.MimArray("cmim_bad", units=4, columns=columns))


# 2.39 um gives the PCell's one-column top plate (TM1.a), 75.01 um breaks MIM.g, and 25.005 um
# is off the placement grid
@pytest.mark.parametrize("side", [2390, 75_010, 25_005])
def test_sides_the_kit_refuses_fail(side):
    with pytest.raises(ValueError, match="unit side"):
        mim.spice(mim.MimArray("cmim_bad", units=1, side=side))


@pytest.mark.parametrize("side", [mim.MIN_SIDE, mim.MAX_SIDE])
def test_sides_at_the_limits_build(side, tmp_path):
    p = mim.MimArray("cmim_edge", units=1, side=side)
    boxes = mim_boxes(lay_out(p, tmp_path))
    assert [(box.width(), box.height()) for box in boxes] == [(side, side)]


# the kit's KLayout LVS merges parallel units into one device on each side, so only the summed
# area tells a missing unit; both faults must fail

@pytest.fixture(scope="module")
def deck():
    return kit_lvs.find_deck()


def cdl_copy(folder, edit=None):
    shutil.copy(BUILT / "cmim_2x2.gds", folder / "cmim_2x2.gds")
    text = (BUILT / "cmim_2x2.cdl").read_text()
    if edit:
        edited = edit(text)
        assert edited != text
        text = edited
    (folder / "cmim_2x2.cdl").write_text(text)
    return folder


def test_kit_lvs_matches_the_built_array(deck, tmp_path):
    result = kit_lvs.check_cell(deck, "cmim_2x2", cdl_copy(tmp_path), tmp_path / "out")
    assert result.passed, result.line()


def test_kit_lvs_fails_a_unit_missing(deck, tmp_path):
    folder = cdl_copy(tmp_path, lambda text: re.sub(r"^C4 .*\n", "", text, flags=re.M))
    result = kit_lvs.check_cell(deck, "cmim_2x2", folder, tmp_path / "out")
    assert not result.passed
    assert "log says netlists don't match" in result.reasons


def test_kit_lvs_fails_a_unit_resized(deck, tmp_path):
    folder = cdl_copy(tmp_path, lambda text: text.replace("C4 TOP BOT cap_cmim w=25u", "C4 TOP BOT cap_cmim w=24u"))
    result = kit_lvs.check_cell(deck, "cmim_2x2", folder, tmp_path / "out")
    assert not result.passed
    assert "log says netlists don't match" in result.reasons
