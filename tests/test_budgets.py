import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from papril.ldo import budgets, netlist, sizing
from papril.measure import data
from tests import benchrun

CASES = Path(__file__).parent / "cases"
SWEEP = ["v-sweep", "i(vout)", "@n.xpass.xm1.nsg13_hv_pmos[cgg]", "@n.xmrd.nsg13_hv_pmos[ids]"]
EXTREME = {corner.name: corner for corner, _ in sizing.EXTREMES}


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    array, _ = sizing.pass_device(rundir=tmp_path_factory.mktemp("pass"))
    return sizing.design(array)


@pytest.fixture(scope="module")
def bench(design, tmp_path_factory):
    return budgets.Bench(design, tmp_path_factory.mktemp("budgets"))


@pytest.fixture(scope="module")
def rows(bench):
    return budgets.all_rows(bench)


@pytest.fixture(scope="module")
def ss_hot(bench, design):
    data = bench.corner(sizing.CORNERS["ss_hot"])
    return data.high, budgets.rest_current(design, data)


def find(rows, budget, corner, figure):
    found = [row for row in rows if (row.budget, row.corner, row.figure) == (budget, corner, figure)]
    assert len(found) == 1, (budget, corner, figure)
    return found[0]


def with_part(design, name, **changes):
    parts = tuple(replace(p, **changes) if p.name == name else p for p in design.ldo.parts)
    return replace(design, ldo=replace(design.ldo, parts=parts))


def without_part(design, name):
    parts = tuple(p for p in design.ldo.parts if p.name != name)
    return replace(design, ldo=replace(design.ldo, parts=parts))


def check(value, limit, bound):
    return budgets.Row("test", "tt", "figure", value, "V", limit, bound)


# the whole LDO on its dc bench, a second simulation of the same points

@pytest.fixture(scope="module")
def whole(design, tmp_path_factory):
    cells = netlist.text(design)
    runs = {}
    for name in ("tt", "ss_hot", "ff_cold", "ff_hot"):
        folder = tmp_path_factory.mktemp(name)
        runs[name] = benchrun.run("dc.sp", cells, folder, benchrun.corner(name))
        runs[name]["iin_0ma"] = float(data.read(folder / "load.dat").real("iin")[0])
    return runs


@pytest.mark.parametrize("corner, load", [
    ("tt", 0.0), ("tt", 0.1), ("ss_hot", 0.0), ("ss_hot", 0.1), ("ff_cold", 0.0), ("ff_hot", 0.0),
])
def test_level_shifter_matches_whole_ldo(bench, whole, corner, load):
    shift = bench.shift(EXTREME.get(corner) or sizing.CORNERS[corner], load)
    suffix = "100ma" if load else "0ma"
    assert shift.vpg == pytest.approx(whole[corner][f"vpg_{suffix}"], abs=0.03)
    assert shift.va == pytest.approx(whole[corner][f"va_{suffix}"], abs=0.05)


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_quiescent_matches_whole_ldo(rows, whole, corner):
    assert find(rows, "quiescent", corner, "total").value == pytest.approx(whole[corner]["iin_0ma"], rel=0.10)


# headroom

def test_headroom_rows_at_every_extreme(rows):
    for corner, load in sizing.EXTREMES:
        assert find(rows, "headroom", corner.name, "load").value == load
        for figure in ("M1 margin", "tail margin"):
            row = find(rows, "headroom", corner.name, figure)
            assert (row.limit, row.bound) == (0.100, "min")


@pytest.mark.parametrize("corner", ["ff_hot", "ff_hot_wcs", "tt_hot"])
def test_hot_light_load_keeps_m1_headroom(rows, corner):
    assert find(rows, "headroom", corner, "M1 margin").meets is True
    assert find(rows, "headroom", corner, "VA").value < sizing.VOUT - budgets.HEADROOM


def test_wcs_passives_lift_va_at_ff_hot(rows):
    # every bias about 20% lower with wcs resistors, so MLS's VSG shrinks
    bcs, wcs = (find(rows, "headroom", corner, "VA").value for corner in ("ff_hot", "ff_hot_wcs"))
    assert 0.005 < wcs - bcs < 0.06


def test_margins_follow_from_the_shift(bench, design):
    shift = bench.shift(sizing.CORNERS["ff_cold"], 0.0)
    assert shift.va == pytest.approx(shift.vpg - shift.vsg_mls - budgets.battery(design))
    assert shift.m1_margin == pytest.approx(sizing.VOUT - shift.va - shift.m1_vdsat)
    assert shift.tail_margin == pytest.approx(shift.va - shift.mt_vdsat)
    assert 0.05 < shift.m1_vdsat < 0.3 and 0.05 < shift.mt_vdsat < 0.3


@pytest.mark.parametrize("value, meets", [(0.0999, False), (0.1001, True)])
def test_margin_limit_either_side(value, meets):
    assert check(value, budgets.HEADROOM, "min").meets is meets


def test_battery_by_hand(design):
    # 5 uA into 12 segments against 10 uA into Rb's 12 segments, from VREF
    assert budgets.battery(design) == pytest.approx(0.5 * 1.25 * 12 / 12, rel=1e-9)
    assert budgets.battery(with_part(design, "MLS", g="va")) == 0.0


@pytest.mark.parametrize("name, change", [("RLS", {"b": "vb"}), ("MLSI", {"d": "vb"})])
def test_battery_without_its_resistor_or_feed_raises(design, name, change):
    with pytest.raises(sizing.SizingError, match="neither va nor fed"):
        budgets.battery(with_part(design, name, **change))


def test_mls_body_on_unknown_node_raises(design, tmp_path):
    copy = budgets.Bench(with_part(design, "MLS", b="nowhere"), tmp_path)
    with pytest.raises(sizing.SizingError, match="nowhere"):
        copy.shift(sizing.CORNERS["tt"], 0.0)


# lowest VPG

def test_body_on_vin_contrast_misses(rows):
    for corner in budgets.LOW_CORNERS:
        assert find(rows, "lowest VPG", corner, "pass current, body on VIN").meets is False
        assert find(rows, "lowest VPG", corner, "VPG,min, body on VIN").value > \
            find(rows, "lowest VPG", corner, "VPG,min").value + 0.2


def test_design_with_body_on_vin_misses(design, tmp_path):
    copy = with_part(design, "MLS", b="VIN")
    rows = budgets.lowest_vpg(budgets.Bench(copy, tmp_path))
    for corner in budgets.LOW_CORNERS:
        row = find(rows, "lowest VPG", corner, "pass current")
        assert row.meets is False
        assert row.value < 0.06


def test_lowest_vpg_pass_current_either_side(bench):
    curve = bench.corner(sizing.CORNERS["ss_hot"]).low
    vsg = curve.vsg_at(sizing.LOAD)
    above = check(curve.current_at(vsg + 0.002), sizing.LOAD, "min")
    below = check(curve.current_at(vsg - 0.002), sizing.LOAD, "min")
    assert above.meets is True and below.meets is False
    assert above.value == pytest.approx(sizing.LOAD, rel=0.01)


# step

def test_review_pull_up_misses(ss_hot):
    curve, rest = ss_hot
    row = budgets.edge_row("falling edge", "ss_hot", "overshoot", curve, rest, 150e-6, 12e-12, rising=False)
    assert row.meets is False
    # 180 to 340 mV in the plan, on the six-row pass device; the ten-row one gives 152 mV
    assert 0.15 <= row.value <= 0.34


def test_review_fix_pull_up_meets(ss_hot):
    curve, rest = ss_hot
    row = budgets.edge_row("falling edge", "ss_hot", "overshoot", curve, rest, 300e-6, 12e-12, rising=False)
    assert row.meets is True


@pytest.mark.parametrize("rising", [True, False])
def test_needed_drive_either_side(ss_hot, rising):
    curve, rest = ss_hot
    needed = budgets.needed_drive(curve, rest, 12e-12, rising)
    assert 10e-6 < needed < 10e-3
    assert budgets.edge_deviation(curve, rest, needed * 1.02, 12e-12, rising) <= budgets.PEAK_DEVIATION
    assert budgets.edge_deviation(curve, rest, needed * 0.98, 12e-12, rising) > budgets.PEAK_DEVIATION


@pytest.mark.parametrize("rising", [True, False])
def test_dead_time_charge_matches_hand(ss_hot, rising):
    curve, rest = ss_hot
    charge = budgets.edge_charge(curve, rest, sizing.LOAD, 1.0, 1e-12, rising)
    hand = 0.5 * sizing.LOAD / budgets.EDGE * budgets.DELAY ** 2
    assert charge == pytest.approx(hand, rel=0.05)


@pytest.mark.parametrize("rising", [True, False])
def test_integration_converges(ss_hot, monkeypatch, rising):
    curve, rest = ss_hot
    coarse = budgets.edge_charge(curve, rest, sizing.LOAD, 300e-6, 12e-12, rising)
    monkeypatch.setattr(budgets, "TAIL_STEPS", budgets.TAIL_STEPS * 2)
    fine = budgets.edge_charge(curve, rest, sizing.LOAD, 300e-6, 12e-12, rising, steps=budgets.STEPS * 2)
    assert coarse == pytest.approx(fine, rel=0.01)


def test_slope_matches_review(ss_hot):
    curve, _ = ss_hot
    assert budgets.window_slope(curve, 40e-6) == pytest.approx(43e6, rel=0.10)


def test_drive_and_capacitance_must_be_positive(ss_hot):
    curve, rest = ss_hot
    with pytest.raises(sizing.SizingError, match="drive"):
        budgets.edge_charge(curve, rest, sizing.LOAD, 0.0, 12e-12, rising=True)
    with pytest.raises(sizing.SizingError, match="C_VPG"):
        budgets.edge_charge(curve, rest, sizing.LOAD, 150e-6, 0.0, rising=False)


def test_design_step_misses_plainly(rows):
    text = budgets.report(rows)
    for corner in sizing.CORNERS:
        assert find(rows, "rising edge", corner, "droop").meets is False
        assert find(rows, "rising edge", corner, "VA pull-down needed").meets is False
    assert "0 of 12 checks meet, 12 MISS" in text


def test_c_vpg_counts_the_replicas(bench, rows):
    for corner in sizing.CORNERS.values():
        curve = bench.corner(corner).high
        mp = sum(curve.columns[f"@n.xpass.xm1.nsg13_hv_pmos[{q}]"] for q in ("cgg", "cgdol", "cgsol"))
        overlap = curve.columns["@n.xpass.xm1.nsg13_hv_pmos[cgdol]"]
        assert np.all((overlap > 0.5e-12) & (overlap < 3e-12))
        assert np.all(curve.columns["c_vpg"] > mp)
        assert 3e-12 < find(rows, "rising edge", corner.name, "C_VPG").value < 20e-12


@pytest.mark.parametrize("cgg", [[1.0, 2.0, 3.0, 4.0, 5.0], [5.0, 4.0, 3.0, 2.0, 1.0]])
def test_largest_picks_worst_in_both_orders(cgg):
    vsg = np.linspace(0.5, 1.5, 11)
    column = np.interp(vsg, [0.5, 0.7, 0.9, 1.1, 1.3], cgg)
    curve = budgets.Curve(vsg, np.exp(10 * vsg) * 1e-6, {"c": column})
    assert curve.largest("c", 0.7, 1.3) == max(cgg[1:])
    assert curve.largest("c", 1.3, 0.7) == max(cgg[1:])


# recovery

def test_twelve_microamp_sink_misses():
    time = budgets.recovery_time(0.150, 12e-6)
    assert time > 1.2e-6
    assert budgets.Row("recovery", "ss_hot", "after 150 mV", time, "us", budgets.RECOVERY, "max").meets is False


@pytest.mark.parametrize("factor, meets", [(0.99, False), (1.01, True)])
def test_recovery_limit_either_side(factor, meets):
    sinks = (0.150 - 0.025) * budgets.LOAD_CAP / (budgets.RECOVERY - budgets.EDGE)
    time = budgets.recovery_time(0.150, sinks * factor)
    assert (time <= budgets.RECOVERY) is meets


def test_recovery_matches_hand():
    assert budgets.recovery_time(0.150, 36e-6) == pytest.approx(0.794e-6, rel=0.01)
    assert budgets.recovery_time(0.020, 36e-6) == pytest.approx(budgets.EDGE)


def test_design_recovery(rows, bench, design):
    data = bench.corner(sizing.CORNERS["ss_hot"])
    sinks = find(rows, "recovery", "ss_hot", "fixed sinks").value
    fixed = sum(design.part(name).current for name in ("MBL", "MT"))
    assert sinks == pytest.approx(fixed * data.scale + data.divider)
    assert 80e-6 < sinks < 130e-6
    for overshoot in budgets.OVERSHOOTS:
        assert find(rows, "recovery", "ss_hot", f"after {overshoot * 1e3:g} mV").meets is True


def test_sink_must_be_positive():
    with pytest.raises(sizing.SizingError, match="sink"):
        budgets.recovery_time(0.150, 0.0)


# Rz

def test_rz_falls_with_load(rows):
    for corner in sizing.CORNERS:
        assert find(rows, "Rz", corner, "largest ratio to the lighter load").meets is True
        assert find(rows, "Rz", corner, "0 mA").value > 2 * find(rows, "Rz", corner, "100 mA").value


def test_mz_gated_from_vpg_misses(design, tmp_path):
    rows = budgets.rz(budgets.Bench(with_part(design, "MZ", g="vpg"), tmp_path))
    for corner in sizing.CORNERS:
        assert find(rows, "Rz", corner, "largest ratio to the lighter load").meets is False
        assert find(rows, "Rz", corner, "0 mA").value < find(rows, "Rz", corner, "100 mA").value


@pytest.mark.parametrize("values, worst", [
    ([4.0, 3.0, 2.0, 1.0], 0.75),
    ([1.0, 2.0, 3.0, 4.0], 2.0),
    ([3.0, 1.0, 2.0], 2.0),
    ([2.0, 1.0, 3.0], 3.0),
])
def test_worst_rise_in_both_orders(values, worst):
    assert budgets.worst_rise(values) == pytest.approx(worst)


@pytest.mark.parametrize("value, meets", [(0.999, True), (1.001, False)])
def test_rz_limit_either_side(value, meets):
    assert check(value, 1.0, "max").meets is meets


@pytest.mark.parametrize("values", [[1.0], [1.0, 0.0], [2.0, -1.0]])
def test_worst_rise_garbled_raises(values):
    with pytest.raises(sizing.SizingError, match="cannot rank"):
        budgets.worst_rise(values)


def test_mz_gate_on_unknown_node_raises(design, tmp_path):
    copy = budgets.Bench(with_part(design, "MZ", g="nowhere"), tmp_path)
    with pytest.raises(sizing.SizingError, match="nowhere"):
        copy.rz(sizing.CORNERS["tt"])


# quiescent

@pytest.mark.parametrize("offset, meets", [(-1e-6, True), (1e-6, False)])
def test_quiescent_limit_either_side(bench, design, offset, meets):
    data = bench.corner(sizing.CORNERS["ff_cold"])
    bias, rest = budgets.quiescent(design, data)
    mlsp = design.part("MLSP")
    extra = (budgets.QUIESCENT - bias - rest + offset) / data.scale
    copy = with_part(design, "MLSP", current=mlsp.current + extra)
    total = budgets.quiescent_corner(copy, data)[-1]
    assert total.value == pytest.approx(budgets.QUIESCENT + offset)
    assert total.meets is meets


def test_quiescent_counts_vin_once(bench, design):
    data = bench.corner(sizing.CORNERS["tt"])
    bias, rest = budgets.quiescent(design, data)
    fixed = sum(design.part(name).current for name in ("MBL", "MT", "MTB"))
    assert rest == pytest.approx(fixed * data.scale + data.divider)
    assert 200e-6 < bias < 300e-6


def test_quiescent_branch_without_current_raises(bench, design):
    data = bench.corner(sizing.CORNERS["tt"])
    with pytest.raises(sizing.SizingError, match="MLSP draws from VIN"):
        budgets.quiescent(with_part(design, "MLSP", current=None), data)


# missing and garbled inputs

def test_design_without_mls_raises(design, tmp_path):
    with pytest.raises(sizing.SizingError, match="budgets need the part MLS"):
        budgets.Bench(without_part(design, "MLS"), tmp_path)


def test_wrong_kit_raises(design, tmp_path):
    with pytest.raises(sizing.SizingError, match="nokit"):
        budgets.Bench(design, tmp_path, kit="nokit")


def test_printed_values():
    values = sizing.parse_values((CASES / "budgets_op_good.txt").read_text(),
                             ["v(mt_s)", "@n.xmt.nsg13_hv_nmos[vdss]"])
    assert values["v(mt_s)"] == pytest.approx(-0.5803831888)
    assert values["@n.xmt.nsg13_hv_nmos[vdss]"] == pytest.approx(0.16064917728)


@pytest.mark.parametrize("case, names, message", [
    ("budgets_op_garbled.txt", ["v(mt_s)"], "not a number"),
    ("budgets_op_twice.txt", ["v(mt_s)"], "printed twice"),
    ("budgets_op_good.txt", ["v(mls_s)"], "not printed"),
])
def test_printed_garbled_raises(case, names, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.parse_values((CASES / case).read_text(), names)


def test_sweep_table():
    data = budgets.table(CASES / "budgets_sweep_good.dat", SWEEP)
    curve = budgets.Curve(3.3 - data["v-sweep"], data["i(vout)"])
    assert len(data["v-sweep"]) == 28
    assert curve.current_at(curve.vsg_at(0.05)) == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("case, names, message", [
    ("budgets_sweep_garbled.dat", SWEEP, "garbled sweep line"),
    ("budgets_sweep_good.dat", SWEEP + ["@n.xmz.nsg13_hv_nmos[gds]"], "no column"),
    ("budgets_no_such_sweep.dat", SWEEP, "no such sweep file"),
])
def test_sweep_garbled_raises(case, names, message):
    with pytest.raises(sizing.SizingError, match=message):
        budgets.table(CASES / case, names)


def test_curve_that_does_not_rise_raises():
    vsg = np.linspace(0, 2, 21)
    with pytest.raises(sizing.SizingError, match="does not rise"):
        budgets.Curve(vsg, np.full(21, 1e-3))
    with pytest.raises(sizing.SizingError, match="garbled"):
        budgets.Curve(vsg, np.where(vsg > 1, np.nan, 1e-3))


def test_curve_past_the_sweep_raises(ss_hot):
    curve, _ = ss_hot
    with pytest.raises(sizing.SizingError, match="past the sweep"):
        curve.vsg_at(curve.current[-1] * 1.01)
    with pytest.raises(sizing.SizingError, match="past the sweep"):
        curve.current_at(curve.vsg[-1] + 0.01)


@pytest.mark.parametrize("limit, bound, unit", [(0.1, None, "V"), (None, "min", "V"), (0.1, "least", "V"),
                                                (0.1, "min", "furlong")])
def test_garbled_row_raises(limit, bound, unit):
    with pytest.raises(sizing.SizingError):
        budgets.Row("test", "tt", "figure", 0.2, unit, limit, bound)


# report

def test_report_has_every_budget(rows):
    text = budgets.report(rows)
    for title, _ in budgets.TITLES.values():
        assert title in text
    assert all(isinstance(row.meets, bool) for row in rows if row.limit is not None)
    misses = sum(1 for row in rows if row.meets is False)
    cells = [line for line in text.splitlines() if "checks meet" not in line]
    assert sum(line.count(" MISS") for line in cells) == misses
    ff_hot = next(line for line in text.splitlines() if line.startswith("ff_hot "))
    assert re.search(r" 0\.\d+ / 0\.100 meets", ff_hot)


def test_report_row_without_limit():
    text = budgets.report([budgets.Row("quiescent", "tt", "bias branches", 243.4e-6, "uA")])
    assert text.splitlines()[-2].split() == ["tt", "243.4"]
    assert "0 of 0 checks meet" in text


def test_run_count(bench, rows):
    assert len(list(bench.rundir.glob("*.cir"))) <= 36
    assert math.isfinite(sum(row.value for row in rows if row.figure != "drive for 30 pC"))
