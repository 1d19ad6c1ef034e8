import os
import subprocess
import sys
from pathlib import Path

import pytest

from papril.ldo import report, sizing
from papril.primitives import power_array

CASES = Path(__file__).parent / "cases"
KIT_ITF = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / sizing.KIT / sizing.ITF
CASE_ROWS = 6


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    return sizing.pass_device(rundir=tmp_path_factory.mktemp("sizing"))


def point(rows, strapped):
    return sizing.Point("ss_hot", rows, strapped, strapped, 0.0, 0.0)


# chosen size

def test_chosen_size_meets_limit(sized):
    array, figures = sized
    assert figures.chosen.corner == "ss_hot"
    assert figures.chosen.strapped >= 0.110


def test_ldo_uses_the_window_rows(sized):
    array, figures = sized
    rows = max(figures.chosen.rows, sizing.WINDOW_ROWS)
    assert figures.used.rows == rows
    assert array == power_array.PowerArray("parray_pass", rows)
    assert array.w == rows * 800 * 1000
    assert figures.used.strapped > figures.chosen.strapped


def test_row_below_chosen_misses(sized):
    _, figures = sized
    rows = figures.chosen.rows
    assert rows > 1
    below = {p.rows: p for p in figures.points}[rows - 1]
    assert below.strapped < 0.110
    assert not below.meets


def test_straps_come_from_budget_and_cost_current(sized):
    array, figures = sized
    source, drain = sizing.strap_totals(figures.budget)
    assert figures.used.source_ohms == pytest.approx(source)
    assert figures.used.drain_ohms == pytest.approx(drain)
    assert source > 0 and drain > 0
    assert figures.used.strapped < figures.used.bare


def test_other_corners_reported(sized):
    _, figures = sized
    assert [p.corner for p in figures.others] == ["tt", "ff_cold"]
    assert all(p.rows == figures.used.rows for p in figures.others)
    assert figures.others[0].strapped > figures.used.strapped


def test_split_fingers_agree_with_ng(sized, tmp_path):
    array, figures = sized
    bias = sizing.CORNERS["ss_hot"]
    straps = (figures.used.source_ohms, figures.used.drain_ohms)
    split = sizing.pass_current(array, bias, *straps, tmp_path, split=True)
    assert split == pytest.approx(figures.used.strapped, rel=0.02)


# limit cases

def test_forced_size_under_limit_is_miss(tmp_path, capsys):
    figures = sizing.size(rows=5, rundir=tmp_path)
    assert figures.chosen.strapped < 0.110
    assert not figures.meets
    with pytest.raises(sizing.SizingError, match="under 110 mA"):
        sizing.pass_device(rows=5, rundir=tmp_path)
    assert report.main(["--rows", "5", "--rundir", str(tmp_path), "--pass-only"]) == 1
    assert "MISS" in capsys.readouterr().out


@pytest.mark.parametrize("case, meets", [("sizing_straps_x5.itf", True), ("sizing_straps_x6.itf", False)])
def test_strap_budget_either_side_of_limit(tmp_path, case, meets):
    kit_values = sizing.read_kit(CASES / case)
    result = sizing.evaluate(CASE_ROWS, kit_values, tmp_path)
    assert result.meets is meets
    assert (result.strapped >= 0.110) is meets
    assert abs(result.strapped - 0.110) < 0.003


def test_heavy_straps_need_more_rows(sized, tmp_path):
    _, figures = sized
    heavy = sizing.size(itf=CASES / "sizing_straps_x6.itf", rundir=tmp_path)
    assert heavy.meets
    assert heavy.chosen.rows > figures.chosen.rows


def test_explicit_straps_push_chosen_size_under(sized, tmp_path):
    _, figures = sized
    result = sizing.evaluate(figures.chosen.rows, {}, tmp_path, straps=(0.5, 0.5))
    assert not result.meets


# smallest size

def test_smallest_in_both_orders():
    points = [point(5, 0.1016), point(6, 0.1216), point(7, 0.1414)]
    assert sizing.smallest(points).rows == 6
    assert sizing.smallest(points[::-1]).rows == 6


def test_smallest_none_when_all_miss():
    assert sizing.smallest([point(4, 0.08), point(5, 0.1099)]) is None
    assert sizing.smallest([point(5, 0.1099), point(4, 0.08)]) is None


def test_limit_is_inclusive():
    assert point(6, 0.110).meets
    assert not point(6, 0.10999).meets


# kit values

def test_kit_itf_values():
    values = sizing.read_kit(KIT_ITF)
    assert set(values) == set(sizing.METALS + sizing.VIAS)
    assert values["Metal1"] == pytest.approx(0.110)
    assert values["Metal2"] == pytest.approx(0.088)
    assert values["TopMetal2"] == pytest.approx(0.011)
    assert values["Via1"] == pytest.approx(9)
    assert values["TopVia1"] == pytest.approx(2.2)
    assert values["TopVia2"] == pytest.approx(1.1)


def test_missing_itf_raises(tmp_path):
    with pytest.raises(sizing.SizingError, match="no such ITF"):
        sizing.read_kit(tmp_path / "nokit.itf")


def test_garbled_rpsq_raises():
    with pytest.raises(sizing.SizingError, match="Metal2"):
        sizing.read_kit(CASES / "sizing_garbled_rpsq.itf")


def test_missing_layer_raises():
    with pytest.raises(sizing.SizingError, match="TopVia2"):
        sizing.read_kit(CASES / "sizing_missing_via.itf")


def test_wrong_kit_raises(tmp_path):
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.size(rows=6, kit="nokit", rundir=tmp_path)


# budget totals

def test_strap_totals_sum_each_side():
    budget = [("Metal1", "S", 0.001), ("Via1", "D", 0.004), ("Via1", "S", 0.002), ("TopMetal2", "D", 0.010)]
    assert sizing.strap_totals(budget) == pytest.approx((0.003, 0.014))
    assert sizing.strap_totals(budget[::-1]) == pytest.approx((0.003, 0.014))


@pytest.mark.parametrize("budget", [
    [("Metal1", "S", 0.001), ("Metal1", "G", 0.001)],
    [("Metal1", "S", 0.001), ("Metal1", "D", -0.001)],
    [("Metal1", "S", 0.001), ("Metal1", "D", float("nan"))],
    [("Metal1", "S", 0.001)],
    [("Metal1", "S")],
])
def test_garbled_budget_raises(budget):
    with pytest.raises(sizing.SizingError):
        sizing.strap_totals(budget)


# ngspice runs

def test_deck_bias():
    array = power_array.PowerArray("parray_pass", 6)
    text = sizing.deck(array, sizing.CORNERS["ss_hot"], 0.047, 0.048)
    lines = text.splitlines()
    assert ".lib cornerMOShv.lib mos_ss" in lines
    assert ".temp 125" in lines
    assert "VIN vin 0 3.0000" in lines
    assert "VG g 0 1.2000" in lines
    assert "VOUT vout 0 2.5500" in lines
    assert "RS vin s 0.047" in lines
    assert "RD d vout 0.048" in lines
    assert "XM d g s vin sg13_hv_pmos w=4800u l=0.45u ng=480" in lines
    assert "set num_threads=1" in lines


def test_parse_good_output():
    assert sizing.parse_current((CASES / "sizing_good.txt").read_text()) == pytest.approx(0.09953259)


@pytest.mark.parametrize("case", ["sizing_no_value.txt", "sizing_bad_value.txt", "sizing_nan_value.txt",
                                  "sizing_two_values.txt"])
def test_unparsable_output_raises(case):
    with pytest.raises(sizing.SizingError):
        sizing.parse_current((CASES / case).read_text())


def test_run_without_value_raises(tmp_path):
    array = power_array.PowerArray("parray_pass", 1)
    text = sizing.deck(array, sizing.CORNERS["ss_hot"], 0, 0).replace("print i(vout)\n", "")
    with pytest.raises(sizing.SizingError, match="not printed: i\\(vout\\)"):
        sizing.simulate(text, tmp_path, "no_print")


def test_failed_run_raises(tmp_path):
    array = power_array.PowerArray("parray_pass", 1)
    text = sizing.deck(array, sizing.CORNERS["ss_hot"], 0, 0).replace("cornerMOShv.lib", "nokit.lib")
    with pytest.raises(sizing.SizingError, match="ngspice failed"):
        sizing.simulate(text, tmp_path, "no_library")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    array = power_array.PowerArray("parray_pass", 1)
    with pytest.raises(sizing.SizingError, match="not on PATH"):
        sizing.pass_current(array, sizing.CORNERS["ss_hot"], 0, 0, tmp_path)


def test_timeout_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "NGSPICE_TIMEOUT", 0.001)
    array = power_array.PowerArray("parray_pass", 1)
    with pytest.raises(sizing.SizingError, match="did not finish"):
        sizing.pass_current(array, sizing.CORNERS["ss_hot"], 0, 0, tmp_path)


def test_rows_must_be_positive(tmp_path):
    with pytest.raises(sizing.SizingError):
        sizing.evaluate(0, {}, tmp_path, straps=(0, 0))


# extracted array: nodes and printed values

def test_device_nodes_sorted_by_port_in_either_order():
    source, drain = sizing.device_nodes(CASES / "extracted_array.spice")
    assert source == ["S__label0xt2", "S__label0xt3"]
    assert drain == ["D__label1xt1", "D__label1xt4"]


@pytest.mark.parametrize("case", ["extracted_no_device.spice", "extracted_foreign_node.spice", "missing.spice"])
def test_device_nodes_bad_netlist_raises(case):
    with pytest.raises((sizing.SizingError, FileNotFoundError)):
        sizing.device_nodes(CASES / case)


def test_parse_values_reads_each_name():
    text = "i(vout) = 1.2e-01\nv(xp.s__a) = 2.99\nv(xp.d__b) = 2.56\n"
    assert sizing.parse_values(text, ["i(vout)", "v(xp.d__b)"]) == {"i(vout)": 0.12, "v(xp.d__b)": 2.56}


@pytest.mark.parametrize("text", [
    "i(vout) = 1.2e-01\n",                      # v(xp.s__a) missing
    "i(vout) = 1.2e-01\nv(xp.s__a) = nan\n",    # not a number
    "i(vout) = 1.2e-01\nv(xp.s__a) = 2.9\nv(xp.s__a) = 2.8\n",  # printed twice
])
def test_parse_values_bad_output_raises(text):
    with pytest.raises(sizing.SizingError):
        sizing.parse_values(text, ["i(vout)", "v(xp.s__a)"])


def test_sizing_imports_no_report():
    # the reports import the design, never the reverse
    code = ("import sys, papril.ldo.sizing; "
            "print(sorted(m for m in sys.modules if m.startswith('papril.ldo.')))")
    result = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True,
                            cwd=Path(__file__).resolve().parents[1])
    assert result.stdout.strip() == "['papril.ldo.sizing']"
