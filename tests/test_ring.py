import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import klayout.db as kdb

from papril.checks import ring
from synthetic import draw_ring

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "primitives"
GAP = ROOT / "tests" / "faults" / "ring_gap.py"
RING_CELLS = ["pguard_n4", "pguard_n16", "nwguard_p4", "nwguard_p16"]
SIDES = ["bottom", "right", "top", "left"]


def built(cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make build first"
    return path


def ring_cell(cell):
    path = BUILT / f"{cell}.gds"
    if not path.is_file():
        pytest.fail(f"{path} is missing: the guard-ring primitives are not built yet (make build after their merge)")
    return path


def cut(path, side="right", out=None):
    command = [sys.executable, str(GAP), str(path), "--side", side] + (["--out", str(out)] if out else [])
    return subprocess.run(command, capture_output=True, text=True)


# the four guard-ring cells; these fail until the ring primitives are merged and built

@pytest.mark.parametrize("cell", RING_CELLS)
def test_ring_cell_passes(cell):
    passed, lines = ring.check(ring_cell(cell))
    assert passed, "\n".join(lines)
    kind = "p+" if cell.startswith("pguard") else "n+"
    assert lines[0].startswith(f"  diffusion loop, {kind}: closed"), lines[0]


@pytest.mark.parametrize("cell", RING_CELLS)
def test_ring_cell_with_a_side_deleted_fails(cell, tmp_path):
    copy = tmp_path / f"{cell}.gds"
    shutil.copy(ring_cell(cell), copy)
    assert cut(copy).returncode == 0
    passed, lines = ring.check(copy)
    assert not passed
    assert lines[-1] == f"FAIL {cell}: diffusion loop open, Metal1 loop open", "\n".join(lines)


# synthetic rings

@pytest.mark.parametrize("p_ring, kind", [(True, "p+"), (False, "n+")])
def test_synthetic_rings_pass(tmp_path, p_ring, kind):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", p_ring=p_ring))
    assert passed, lines
    assert lines[0].startswith(f"  diffusion loop, {kind}: closed")
    assert lines[-1] == "PASS ring"


def test_loop_bbox_width_and_contacts_by_hand(tmp_path):
    # MOS diffusion (0, 0; 4.5, 2.0) um, ring 1.0 um clear of it and 0.5 um wide
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", fingers=4))
    assert passed
    assert lines[0] == "  diffusion loop, p+: closed, bbox (-1.500, -1.500; 6.000, 3.500) um, width 0.500 um"
    assert lines[1] == "  Metal1 loop: closed, bbox (-1.500, -1.500; 6.000, 3.500) um, width 0.500 um"
    # 0.34 um pitch from 0.34 um past the inner corner: 6.5 um sides hold 18, 4.0 um sides 11
    assert lines[2] == "  contacts: bottom 18, right 11, top 18, left 11"


@pytest.mark.parametrize("widths", [{"left": 400, "right": 600}, {"left": 600, "right": 400}])
def test_width_is_the_narrowest_side_in_either_order(tmp_path, widths):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", widths=widths))
    assert passed
    left, right = -1000 - widths["left"], 5500 + widths["right"]
    assert f"bbox ({left / 1000:.3f}, -1.500; {right / 1000:.3f}, 3.500) um, width 0.400 um" in lines[0]


@pytest.mark.parametrize("p_ring", [True, False])
@pytest.mark.parametrize("side", SIDES)
def test_side_deleted_fails(tmp_path, p_ring, side):
    path = draw_ring(tmp_path / "ring.gds", p_ring=p_ring)
    assert cut(path, side).returncode == 0
    passed, lines = ring.check(path)
    assert not passed
    assert lines[-1] == "FAIL ring: diffusion loop open, Metal1 loop open"
    assert sum(line.startswith("    gap ") for line in lines) == 2


def test_gap_is_placed_where_the_side_was_deleted(tmp_path):
    path = draw_ring(tmp_path / "ring.gds")
    cut(path, "right")
    _, lines = ring.check(path)
    assert "    gap (5.500, -1.000; 6.000, 3.000) um" in lines


def test_gap_script_keeps_the_device(tmp_path):
    path = draw_ring(tmp_path / "ring.gds")
    assert cut(path, "left", tmp_path / "cut.gds").returncode == 0
    before, after = kdb.Layout(), kdb.Layout()
    before.read(str(path))
    after.read(str(tmp_path / "cut.gds"))

    def region(layout, number):
        return kdb.Region(layout.top_cell().begin_shapes_rec(layout.layer(number, 0)))

    removed = {number: region(before, number) - region(after, number) for number in (1, 5, 6, 8, 10, 14)}
    assert removed[5].is_empty() and removed[10].is_empty()
    for number in (1, 6, 8, 14):
        assert not removed[number].is_empty()
        assert removed[number].bbox().right <= -900, number


def test_gap_script_says_it_is_a_planted_bug():
    assert "deliberate test bug" in GAP.read_text().splitlines()[0].lower()


def test_gap_script_fails_on_a_cell_without_ring(tmp_path):
    run = cut(built("mos_nf4"), out=tmp_path / "cut.gds")
    assert run.returncode != 0
    assert "has no closed ring" in run.stderr


@pytest.mark.parametrize("layer, line", [("Metal1", "  Metal1 loop: open"), ("Activ", "  diffusion loop, p+: open")])
def test_gap_in_one_layer_only_fails(tmp_path, layer, line):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", gaps={layer: ("top", 300)}))
    assert not passed
    assert any(text.startswith(line) for text in lines), lines
    assert "    gap (2.100, 3.000; 2.400, 3.500) um" in lines
    name = "Metal1" if layer == "Metal1" else "diffusion"
    assert lines[-1] == f"FAIL ring: {name} loop open"


@pytest.mark.parametrize("layer", ["Metal1", "Activ"])
@pytest.mark.parametrize("gap, passes", [(0, True), (1, False)])
def test_gap_edge(tmp_path, layer, gap, passes):
    # no tolerance: abutting halves close the loop, one nanometre apart they do not
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", gaps={layer: ("right", gap)}))
    assert passed == passes, lines


def test_ring_beside_the_device_fails(tmp_path):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", device_shift=(10000, 0)))
    assert not passed
    assert lines[-1] == "FAIL ring: the closed ring at (-1.500, -1.500; 6.000, 3.500) um does not enclose the device"


@pytest.mark.parametrize("bare, message", [(("left",), "the left side"), (("top",), "the top side"),
                                           (("right", "bottom"), "the bottom and right side")])
def test_side_without_contacts_fails(tmp_path, bare, message):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", bare=bare))
    assert not passed
    assert lines[-1] == f"FAIL ring: no contact on {message}"


def test_ring_without_any_contact_has_no_metal_loop(tmp_path):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", bare=SIDES))
    assert not passed
    assert "  Metal1 loop: none around the device" in lines
    assert lines[-1] == "FAIL ring: no Metal1 loop around the device, no contact on the bottom and right and top and left side"


def test_ring_partly_without_psd_is_named_both(tmp_path):
    passed, lines = ring.check(draw_ring(tmp_path / "ring.gds", gaps={"pSD": ("right", 1000)}))
    assert passed
    assert lines[0].startswith("  diffusion loop, p+ and n+: closed")


def test_ring_in_a_placed_subcell_passes(tmp_path):
    layout = kdb.Layout()
    layout.read(str(draw_ring(tmp_path / "ring.gds")))
    child = layout.top_cell()
    parent = layout.create_cell("parent")
    parent.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(kdb.Trans.R90, 10000, 0)))
    layout.write(str(tmp_path / "placed.gds"))
    passed, lines = ring.check(tmp_path / "placed.gds")
    assert passed, lines
    assert "bbox (6.500, -1.500; 11.500, 6.000) um" in lines[0]
    assert ring.check(tmp_path / "placed.gds", "ring")[0]


def test_lengths_are_read_in_the_file_database_unit(tmp_path):
    layout = kdb.Layout()
    layout.read(str(draw_ring(tmp_path / "ring.gds")))
    layout.transform(kdb.ICplxTrans(2))
    layout.dbu = 0.0005
    layout.write(str(tmp_path / "half.gds"))
    passed, lines = ring.check(tmp_path / "half.gds")
    assert passed
    assert "bbox (-1.500, -1.500; 6.000, 3.500) um, width 0.500 um" in lines[0]


# inputs that must fail

@pytest.mark.parametrize("cell", ["mos_nf4", "mos_pf16"])
def test_mos_with_its_tap_beside_has_no_ring(cell):
    passed, lines = ring.check(built(cell))
    assert not passed
    assert lines == [f"FAIL {cell}: no ring (the tap diffusion closes no loop around the device)"]


def test_mos_without_tap_has_no_ring(tmp_path):
    passed, lines = ring.check(draw_ring(tmp_path / "mos.gds", ring=False))
    assert not passed
    assert lines == ["FAIL ring: no ring (every Activ is crossed by GatPoly)"]


def test_ring_without_device_fails(tmp_path):
    passed, lines = ring.check(draw_ring(tmp_path / "empty_ring.gds", device=False))
    assert not passed
    assert lines == ["FAIL ring: no device (no Activ crossed by GatPoly)"]


def test_missing_garbled_and_empty_files_fail(tmp_path):
    with pytest.raises(ring.RingError, match="no such file"):
        ring.check(tmp_path / "absent.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout at all")
    with pytest.raises(ring.RingError, match="not a readable layout"):
        ring.check(tmp_path / "garbled.gds")
    (tmp_path / "empty.gds").write_bytes(b"")
    with pytest.raises(ring.RingError, match="not a readable layout"):
        ring.check(tmp_path / "empty.gds")
    kdb.Layout().write(str(tmp_path / "no_cell.gds"))
    with pytest.raises(ring.RingError, match="0 top cells"):
        ring.check(tmp_path / "no_cell.gds")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(ring.RingError, match="no cell"):
        ring.check(draw_ring(tmp_path / "ring.gds"), "nocell")


def test_two_top_cells_fail(tmp_path):
    layout = kdb.Layout()
    layout.read(str(draw_ring(tmp_path / "ring.gds")))
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    with pytest.raises(ring.RingError, match="2 top cells"):
        ring.check(tmp_path / "two.gds")


def test_command_exits_non_zero_on_any_failing_cell(tmp_path, capsys):
    good = draw_ring(tmp_path / "good.gds")
    bad = draw_ring(tmp_path / "bad.gds", bare=("left",))
    for paths in ([good, bad], [bad, good], [good, tmp_path / "absent.gds"], [good, built("mos_nf4")]):
        assert ring.main([str(p) for p in paths]) == 1
    capsys.readouterr()
    assert ring.main([str(good), str(draw_ring(tmp_path / "n.gds", p_ring=False))]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ring: 2 of 2 cells pass"
