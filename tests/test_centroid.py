import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import klayout.db as kdb

from papril.checks import centroid
from papril.primitives import matched
from papril.tech import templates
from synthetic import draw

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "primitives"
SWAP = ROOT / "tests" / "faults" / "centroid_swap.py"
PITCH = 2000


def built(cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make build first"
    return path


def abba(a_positions, b_positions, pitch=PITCH):
    fingers = [(round(p * pitch), "GA", "DA", "S") for p in a_positions]
    fingers += [(round(p * pitch), "GB", "S", "DB") for p in b_positions]
    return sorted(fingers)


# built cells

@pytest.mark.parametrize("cell", ["abba_p2", "abba_p8", "mirror_n3", "mirror_n8", "cascode_n2", "cascode_p8"])
def test_built_arrays_share_one_centroid(cell):
    passed, lines = centroid.check(built(cell))
    assert passed, "\n".join(lines)


def test_abba_centroid_lies_on_the_row_centre():
    # by hand: the split-gate template of abba_p2 is placed with its diffusion from x = 0, one row at y = 0
    template = templates.mos("pmosHV", 4000, 4000, 4, 1, gates="split")
    activ = template.info["activ"]
    middle_x = (activ[2] - activ[0]) / 2
    passed, lines = centroid.check(built("abba_p2"))
    assert passed
    for line in lines[:2]:
        assert f"centroid ({middle_x / 1000:.4f}, 2.0000) um" in line, line
    # the A fingers are the second and fifth gates, three stripe pitches apart
    _, fingers = centroid.read_fingers(built("abba_p2"))
    a = sorted(f.x for f in fingers if f.gate == "GA")
    assert a[1] - a[0] == 3 * template.info["pitch"]


def test_mirror_devices_are_told_apart_by_their_drains():
    devices, dummies = centroid.group(centroid.read_fingers(built("mirror_n3"))[1])
    counts = sorted((d.diffusion, len(d.fingers)) for d in devices)
    assert counts == [(("DA", "S"), 2), (("DB", "S"), 6)]
    assert [len(d.fingers) for d in dummies] == [2]


def test_swapped_finger_fails(tmp_path):
    copy = tmp_path / "abba_p8.gds"
    shutil.copy(built("abba_p8"), copy)
    subprocess.run([sys.executable, str(SWAP), str(copy)], check=True)
    passed, lines = centroid.check(copy)
    assert not passed
    assert lines[-1].startswith("FAIL abba_p8: centroids")


def test_swap_script_says_it_is_a_planted_bug():
    assert "deliberate test bug" in SWAP.read_text().splitlines()[0].lower()


# synthetic layouts

def test_synthetic_abba_passes(tmp_path):
    passed, lines = centroid.check(draw(tmp_path / "abba.gds", abba([0, 3], [1, 2])))
    assert passed, lines
    assert "centroid (3.0000, 1.0000) um" in lines[0]


def test_finger_moved_by_one_pitch_fails(tmp_path):
    passed, lines = centroid.check(draw(tmp_path / "moved.gds", abba([0, 4], [1, 2])))
    assert not passed
    assert "lie 1.0000 um apart" in lines[-1]


@pytest.mark.parametrize("offset, passes", [(9, True), (10, True), (11, False)])
def test_tolerance_edge(tmp_path, offset, passes):
    # the second A finger moved by twice the offset moves A's centroid by the offset
    fingers = abba([0, 3], [1, 2])
    fingers = [(x + 2 * offset if (x, gate) == (3 * PITCH, "GA") else x, gate, left, right)
               for x, gate, left, right in fingers]
    passed, lines = centroid.check(draw(tmp_path / "edge.gds", fingers))
    assert passed == passes, lines


@pytest.mark.parametrize("order", ["off_device_first", "off_device_last"])
def test_worst_pair_is_found_in_either_order(tmp_path, order):
    # three devices: A and B share a centroid, C lies 0.25 um off
    fingers = abba([0, 3], [1, 2]) + [(-3 * PITCH, "GC", "DC", "S"), (6 * PITCH + 500, "GC", "DC", "S")]
    fingers = sorted(fingers, key=lambda f: (f[1] != "GC") if order == "off_device_first" else (f[1] == "GC"))
    passed, lines = centroid.check(draw(tmp_path / "three.gds", fingers))
    assert not passed
    assert "GC" in lines[-1]
    assert "lie 0.2500 um apart" in lines[-1]


def test_worst_pair_picks_the_larger_distance_in_both_orders():
    near = centroid.Device("GA", ("DA", "S"), [centroid.Finger(0, 0, 1, "GA", ("DA", "S"))])
    mid = centroid.Device("GB", ("DB", "S"), [centroid.Finger(20, 0, 1, "GB", ("DB", "S"))])
    far = centroid.Device("GC", ("DC", "S"), [centroid.Finger(70, 0, 1, "GC", ("DC", "S"))])
    for devices in ([near, mid, far], [far, mid, near]):
        first, second, distance = centroid.worst_pair(devices)
        assert {first.gate, second.gate} == {"GA", "GC"} and distance == 70


def test_dummies_are_left_out(tmp_path):
    fingers = abba([1, 4], [2, 3]) + [(0, "S", "S", "DA"), (5 * PITCH, "S", "DA", "S")]
    devices, dummies = centroid.group(centroid.read_fingers(draw(tmp_path / "d.gds", fingers))[1])
    assert sorted(d.gate for d in devices) == ["GA", "GB"]
    assert [d.gate for d in dummies] == ["S"]


def test_diode_of_a_mirror_is_kept(tmp_path):
    # B B A A B B, gates all on the reference drain DA
    fingers = [(p * PITCH, "DA", "DB", "S") for p in (0, 1, 4, 5)] + [(p * PITCH, "DA", "DA", "S") for p in (2, 3)]
    passed, lines = centroid.check(draw(tmp_path / "mirror.gds", fingers))
    assert passed, lines
    assert sum("fingers" in line and "dummy" not in line for line in lines) == 2


# inputs that must fail

def test_single_device_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="1 device"):
        centroid.check(draw(tmp_path / "one.gds", [(0, "G", "D", "S"), (PITCH, "G", "S", "D")]))
    with pytest.raises(centroid.CentroidError, match="1 device"):
        centroid.check(built("mos_nf4"))


def test_cell_without_gate_fails(tmp_path):
    layout = kdb.Layout()
    cell = layout.create_cell("metal_only")
    cell.shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(tmp_path / "metal.gds"))
    with pytest.raises(centroid.CentroidError, match="no gate finger"):
        centroid.check(tmp_path / "metal.gds")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no such file"):
        centroid.check(tmp_path / "absent.gds")
    (tmp_path / "garbled.gds").write_bytes(b"not a layout at all")
    with pytest.raises(centroid.CentroidError, match="not a readable layout"):
        centroid.check(tmp_path / "garbled.gds")


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(centroid.CentroidError, match="no cell"):
        centroid.check(built("abba_p2"), "nocell")


def test_command_exits_non_zero_on_any_failing_cell(tmp_path, capsys):
    copy = tmp_path / "abba_p8.gds"
    shutil.copy(built("abba_p8"), copy)
    subprocess.run([sys.executable, str(SWAP), str(copy)], check=True)
    for paths in ([built("abba_p2"), copy], [copy, built("abba_p2")], [built("abba_p2"), tmp_path / "absent.gds"]):
        assert centroid.main([str(p) for p in paths]) == 1
    assert centroid.main([str(built("abba_p2")), str(built("mirror_n8"))]) == 0
    assert "2 of 2 cells pass" in capsys.readouterr().out


def test_matched_patterns_are_what_the_cells_claim():
    rows = matched.array(matched.AbbaPair("x", "pmosHV", 2000, 1000, 8, rows=2)).rows
    assert rows == ("ABBAABBA", "BAABBAAB")
    assert matched.array(matched.Mirror("x", "nmosHV", 2000, 4000, 2, 3)).rows == ("BBBAABBB",)
