import re
import shutil
from pathlib import Path

import pytest
import klayout.db as kdb

from papril.checks import kit_lvs

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build" / "primitives"
CASES = ROOT / "tests" / "cases"
CELLS = kit_lvs.library_cells(ROOT / "signoff" / "primitives.toml")


def built(cell):
    path = BUILT / f"{cell}.gds"
    assert path.is_file(), f"{path} is missing: run make build first"
    return path


@pytest.fixture(scope="module")
def deck():
    return kit_lvs.find_deck()


# three cells here; make kit-lvs, a step of CI, runs every cell of the library
@pytest.fixture(scope="module")
def every_cell(deck, tmp_path_factory):
    out = tmp_path_factory.mktemp("kit_lvs")
    return out, {r.cell: r for r in kit_lvs.check(["mos_nf4", "abba_p2", "abba_p8"], BUILT, out, jobs=2, deck=deck)}


def copy_cell(cell, folder, cdl_edit=None):
    """GDS and CDL of a built cell in folder, the CDL text passed through cdl_edit."""
    shutil.copy(built(cell), folder / f"{cell}.gds")
    text = (BUILT / f"{cell}.cdl").read_text()
    if cdl_edit:
        edited = cdl_edit(text)
        assert edited != text
        text = edited
    (folder / f"{cell}.cdl").write_text(text)
    return folder


# built cells

def test_the_library_is_what_was_built():
    assert len(CELLS) >= 10 and {"abba_p2", "mirror_n8", "cascode_p8", "parray_pass"} <= set(CELLS)
    assert set(CELLS) == {path.stem for path in BUILT.glob("*.gds")}


def test_built_cells_match(every_cell):
    _, results = every_cell
    for result in results.values():
        assert result.passed, result.line()


def test_device_counts_against_hand_counts(every_cell):
    # by hand from the CDL, after the deck merges parallel devices:
    # abba_p2: MA, MB and the two dummies, both DA S S B of equal size, as one
    # mos_nf4: M1 and the two dummies S S S B as one
    # abba_p8: MA, MB and two dummy groups, on DA and on DB
    _, results = every_cell
    assert (results["abba_p2"].layout_devices, results["abba_p2"].schematic_devices) == (3, 3)
    assert (results["mos_nf4"].layout_devices, results["mos_nf4"].schematic_devices) == (2, 2)
    assert (results["abba_p8"].layout_devices, results["abba_p8"].schematic_devices) == (4, 4)


# netlist changed against the layout

def test_one_device_width_changed_fails(deck, tmp_path):
    folder = copy_cell("abba_p2", tmp_path, lambda t: t.replace("MMB DB GB S B sg13_hv_pmos W=8u", "MMB DB GB S B sg13_hv_pmos W=7u"))
    result = kit_lvs.check_cell(deck, "abba_p2", folder, tmp_path / "out")
    assert not result.passed
    assert "log says netlists don't match" in result.reasons


def test_one_device_length_changed_fails(deck, tmp_path):
    folder = copy_cell("mirror_n3", tmp_path, lambda t: re.sub(r"(MMA .*?) L=4u", r"\1 L=3u", t, count=1))
    assert not kit_lvs.check_cell(deck, "mirror_n3", folder, tmp_path / "out").passed


def test_swapped_drains_fail(deck, tmp_path):
    folder = copy_cell("abba_p2", tmp_path, lambda t: t.replace("MMA DA GA", "MMA DB GA").replace("MMB DB GB", "MMB DA GB"))
    assert not kit_lvs.check_cell(deck, "abba_p2", folder, tmp_path / "out").passed


def test_schematic_with_one_more_device_fails(deck, tmp_path):
    extra = "MX DB GA S B sg13_hv_pmos W=1u L=4u ng=1\n.ENDS abba_p2"
    folder = copy_cell("abba_p2", tmp_path, lambda t: t.replace(".ENDS abba_p2", extra))
    result = kit_lvs.check_cell(deck, "abba_p2", folder, tmp_path / "out")
    assert not result.passed
    assert result.schematic_devices == result.layout_devices + 1
    assert "device count 3 against 4" in result.reasons


def test_schematic_with_one_less_device_fails(deck, tmp_path):
    folder = copy_cell("abba_p2", tmp_path, lambda t: t.replace("MMB DB GB S B sg13_hv_pmos W=8u L=4u ng=2\n", ""))
    result = kit_lvs.check_cell(deck, "abba_p2", folder, tmp_path / "out")
    assert not result.passed
    assert "device count 3 against 2" in result.reasons


def test_empty_layout_fails(deck, tmp_path):
    # the deck drops a circuit without devices, so the layout side has no top circuit
    copy_cell("mos_nf4", tmp_path)
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("mos_nf4")
    layout.write(str(tmp_path / "mos_nf4.gds"))
    result = kit_lvs.check_cell(deck, "mos_nf4", tmp_path, tmp_path / "out")
    assert not result.passed
    assert "lvsdb has no circuit mos_nf4 on layout side" in result.reasons


# missing and garbled inputs

@pytest.mark.parametrize("missing", ["gds", "cdl"])
def test_missing_layout_or_netlist_fails(deck, tmp_path, missing):
    copy_cell("mos_nf4", tmp_path)
    (tmp_path / f"mos_nf4.{missing}").unlink()
    result = kit_lvs.check_cell(deck, "mos_nf4", tmp_path, tmp_path / "out")
    assert not result.passed
    assert result.reasons[0].startswith("layout missing" if missing == "gds" else "netlist missing")
    assert not (tmp_path / "out").exists()


def test_unknown_top_cell_fails(deck, tmp_path):
    copy_cell("mos_nf4", tmp_path)
    (tmp_path / "mos_nf4.gds").rename(tmp_path / "nokit_cell.gds")
    (tmp_path / "mos_nf4.cdl").rename(tmp_path / "nokit_cell.cdl")
    assert not kit_lvs.check_cell(deck, "nokit_cell", tmp_path, tmp_path / "out").passed


def good_run(every_cell, cell, tmp_path):
    out, _ = every_cell
    run_dir = tmp_path / cell
    shutil.copytree(out / cell, run_dir)
    assert kit_lvs.judge(cell, run_dir, 0).passed
    return run_dir


def test_garbled_log_fails(every_cell, tmp_path):
    run_dir = good_run(every_cell, "mos_nf4", tmp_path)
    (run_dir / "mos_nf4.log").write_text("\x00\x7f garbled\n")
    assert kit_lvs.judge("mos_nf4", run_dir, 0).reasons == ["log has no match line"]


def test_log_with_both_lines_fails(every_cell, tmp_path):
    run_dir = good_run(every_cell, "mos_nf4", tmp_path)
    with open(run_dir / "mos_nf4.log", "a") as log:
        log.write(kit_lvs.MISMATCH_LINE + "\n")
    assert kit_lvs.judge("mos_nf4", run_dir, 0).reasons == ["log says netlists don't match"]


@pytest.mark.parametrize("name", ["mos_nf4.log", "mos_nf4.lvsdb"])
def test_missing_result_file_fails(every_cell, tmp_path, name):
    run_dir = good_run(every_cell, "mos_nf4", tmp_path)
    (run_dir / name).unlink()
    result = kit_lvs.judge("mos_nf4", run_dir, 0)
    assert not result.passed and name in result.reasons[0]


def test_garbled_lvsdb_fails(every_cell, tmp_path):
    run_dir = good_run(every_cell, "mos_nf4", tmp_path)
    (run_dir / "mos_nf4.lvsdb").write_text("#%lvsdb-klayout\nJ(\n garbled\n")
    result = kit_lvs.judge("mos_nf4", run_dir, 0)
    assert not result.passed
    assert [r for r in result.reasons if r.startswith("lvsdb")][0].startswith("lvsdb unreadable")


def test_lvsdb_of_another_cell_fails(every_cell, tmp_path):
    run_dir = good_run(every_cell, "mos_nf4", tmp_path)
    out, _ = every_cell
    shutil.copy(out / "abba_p2" / "abba_p2.lvsdb", run_dir / "mos_nf4.lvsdb")
    result = kit_lvs.judge("mos_nf4", run_dir, 0)
    assert not result.passed and "no circuit mos_nf4" in result.reasons[0]


def test_nonzero_exit_fails(every_cell, tmp_path):
    run_dir = good_run(every_cell, "mos_nf4", tmp_path)
    assert kit_lvs.judge("mos_nf4", run_dir, 1).reasons == ["run_lvs.py exit 1"]


# setup and command line

def test_no_kit_root_fails():
    with pytest.raises(kit_lvs.SetupError, match="PDK_ROOT"):
        kit_lvs.find_deck({"PATH": "/usr/bin"})
    with pytest.raises(kit_lvs.SetupError, match="no kit LVS script"):
        kit_lvs.find_deck({"PDK_ROOT": "/nokit", "PATH": "/usr/bin"})


@pytest.mark.parametrize("case, says", [
    ("kit_lvs_library_garbled.toml", "TOMLDecodeError"),
    ("kit_lvs_library_empty.toml", "is empty"),
    ("kit_lvs_library_no_table.toml", "KeyError"),
    ("kit_lvs_library_nokit.toml", "FileNotFoundError"),
])
def test_bad_library_fails(case, says, capsys):
    with pytest.raises(kit_lvs.SetupError, match=says):
        kit_lvs.library_cells(CASES / case)
    assert kit_lvs.main(["--library", str(CASES / case)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "KIT LVS FAIL: no cell run"


def test_no_cell_given_fails(capsys):
    assert kit_lvs.main([]) == 1
    assert "no cell given" in capsys.readouterr().out


def test_command_line_exit_codes(tmp_path, monkeypatch, capsys):
    copy_cell("mos_nf4", tmp_path)
    assert kit_lvs.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "out"), "mos_nf4"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "KIT LVS PASS: 1 cells match"
    assert kit_lvs.main(["--gds-dir", str(tmp_path), "--out", str(tmp_path / "out"), "mos_nf4", "nokit_cell"]) == 1
    assert "KIT LVS FAIL: 1 of 2 cells fail (nokit_cell)" in capsys.readouterr().out
    monkeypatch.delenv("PDK_ROOT")
    assert kit_lvs.main(["--gds-dir", str(tmp_path), "mos_nf4"]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().out
