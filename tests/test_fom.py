import csv
import os
import subprocess
import sys
from pathlib import Path

import pytest

from papril.ldo import sizing
from papril.measure import data, fom, step
from tests import benchrun

ROOT = Path(__file__).resolve().parents[1]
TABLE = Path(__file__).parent / "fixtures" / "preprint_table2.csv"
OWN = "this work"


def table():
    with TABLE.open() as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {row["column"]: row for row in rows}


def interval(row, efficiency=None):
    """The FOM interval of one column: dI is the printed load range, I_max its upper end."""
    low, high = float(row["iload_from_ma"]) * 1e-3, float(row["iload_to_ma"]) * 1e-3
    return fom.fom_range(float(row["cl_pf"]) * 1e-12, float(row["dv_mv"]) * 1e-3,
                         efficiency or row["efficiency_pct"], high, high - low)


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


# the formula by hand

def test_fom_by_hand():
    # 200 pF x 50 mV x 1 mA / (0.1 A)^2 = 1 ps; 100 pF x 100.4 mV x 0.882 mA / (0.4 A)^2 = 0.0553455 ps
    assert fom.fom_ps(200e-12, 0.05, 1e-3, 0.1) == pytest.approx(1, rel=1e-12)
    assert fom.fom_ps(100e-12, 0.1004, 0.882e-3, 0.4) == pytest.approx(0.0553455, rel=1e-6)


def test_quiescent_current_by_hand():
    # 0.4 A x 0.22 / 99.78 and 0.1 A x 1 / 99
    assert fom.quiescent(99.78, 0.4) == pytest.approx(0.881940e-3, rel=1e-6)
    assert fom.quiescent(99, 0.1) == pytest.approx(1.010101e-3, rel=1e-6)


@pytest.mark.parametrize("printed, low, high", [
    ("99.78", 99.775, 99.785),
    ("99.998", 99.9975, 99.9985),
    ("0.113", 0.1125, 0.1135),
    ("10.7", 10.65, 10.75),
    ("100", 99.5, 100.5),
])
def test_rounding_interval_is_half_a_last_digit(printed, low, high):
    assert fom.rounding(printed) == pytest.approx((low, high), rel=1e-15)


def test_range_ends_come_from_opposite_efficiency_ends():
    # the higher efficiency 99.785 % gives the lower I_Q: 0.4 A x 0.215 / 99.785 and 0.4 A x 0.225 / 99.775
    assert fom.quiescent_range("99.78", 0.4) == pytest.approx((0.861853e-3, 0.902030e-3), rel=1e-6)
    low, high = fom.fom_range(200e-12, 0.1004, "99.78", 0.4, 0.4)
    assert low == pytest.approx(fom.fom_ps(200e-12, 0.1004, 0.4 * 0.215 / 99.785, 0.4), rel=1e-12)
    assert high == pytest.approx(fom.fom_ps(200e-12, 0.1004, 0.4 * 0.225 / 99.775, 0.4), rel=1e-12)


# the check of a published figure, just past each bound of [0.1125, 0.1135)

@pytest.mark.parametrize("computed, passes", [
    ((0.100, 0.1125 - 1e-9), False),
    ((0.100, 0.1125 + 1e-9), True),
    ((0.1135 - 1e-9, 0.120), True),
    ((0.1135, 0.120), False),
    ((0.1135 + 1e-9, 0.120), False),
    ((0.1126, 0.1134), True),
    ((0.100, 0.120), True),
])
def test_published_figure_either_side_of_its_rounding(computed, passes):
    assert fom.holds(computed, "0.113") == passes


def test_backward_interval_fails():
    with pytest.raises(data.MeasureError, match="runs backwards"):
        fom.holds((0.113, 0.112), "0.113")


# the preprint's own column: 200 pF, 100.4 mV, 0 to 400 mA, 99.78 %, 0.113 ps

def test_own_column_holds_the_published_figure():
    row = table()[OWN]
    assert (row["cl_pf"], row["dv_mv"], row["iload_to_ma"], row["efficiency_pct"]) == ("200", "100.4", "400", "99.78")
    assert fom.quiescent_range(row["efficiency_pct"], 0.4) == pytest.approx((0.862e-3, 0.902e-3), abs=1e-6)
    computed = interval(row)
    assert computed == pytest.approx((0.1082, 0.1132), abs=1e-4)
    assert fom.holds(computed, row["fom_ps"])


@pytest.mark.parametrize("efficiency, passes", [
    ("99.76", False),
    ("99.77", True),
    ("99.78", True),
    ("99.79", False),
])
def test_own_column_at_neighbouring_efficiencies(efficiency, passes):
    row = table()[OWN]
    assert fom.holds(interval(row, efficiency), row["fom_ps"]) == passes


def test_nearest_efficiencies_that_miss_are_99_76_and_99_79():
    row = table()[OWN]
    nearest = []
    for sign in (-1, 1):
        printed = [f"{(9978 + sign * hundredths) / 100:.2f}" for hundredths in range(1, 20)]
        nearest.append(next(value for value in printed if not fom.holds(interval(row, value), row["fom_ps"])))
    assert nearest == ["99.76", "99.79"]


# the other columns of Table 2, from their own printed inputs

MISSES = {
    "[29]": "[29]: its printed inputs (5 pF, 86 mV, 3 to 300 mA, 99.98 %) give 0.000219 to 0.000366 ps, "
            "and Table 2 prints 0.0065 ps, 18 to 30 times more",
}
COLUMNS = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES
           else name for name in table() if name != OWN]


def test_table_has_every_column():
    assert list(table()) == ["[18]", "[19]", "[21]", "[28]", "[29]", "[30]", OWN]


@pytest.mark.parametrize("name", COLUMNS)
def test_column_holds_its_published_figure(name):
    row = table()[name]
    assert fom.holds(interval(row), row["fom_ps"])


def test_missed_column_interval_is_as_listed():
    assert interval(table()["[29]"]) == pytest.approx((0.000219, 0.000366), abs=1e-6)


# missing or garbled input

@pytest.mark.parametrize("position", range(4))
@pytest.mark.parametrize("value", [0.0, -1e-3, float("nan"), float("inf")])
def test_fom_input_that_is_not_positive_fails(position, value):
    inputs = [200e-12, 0.1, 1e-3, 0.1]
    inputs[position] = value
    with pytest.raises(data.MeasureError, match="not a positive number"):
        fom.fom_ps(*inputs)


@pytest.mark.parametrize("inputs", [(1e300, 1e300, 1.0, 1e-300), (1e-300, 1e-300, 1e-300, 1e300)])
def test_fom_out_of_range_fails(inputs):
    with pytest.raises(data.MeasureError, match="floating-point range"):
        fom.fom_ps(*inputs)


@pytest.mark.parametrize("efficiency", [0.0, -1.0, 100.0, 100.5, float("nan")])
def test_quiescent_from_impossible_efficiency_fails(efficiency):
    with pytest.raises(data.MeasureError, match="not between 0 and 100"):
        fom.quiescent(efficiency, 0.4)


@pytest.mark.parametrize("imax", [0.0, -0.4, float("nan")])
def test_quiescent_without_load_current_fails(imax):
    with pytest.raises(data.MeasureError, match="I_max"):
        fom.quiescent(99.78, imax)


@pytest.mark.parametrize("printed", ["abc", "", "99.78%", "9.978e1", "-99.78", " 99.78", "99.78\n", "99,78", "99."])
def test_garbled_printed_number_fails(printed):
    with pytest.raises(data.MeasureError, match="not a plain decimal"):
        fom.rounding(printed)
    with pytest.raises(data.MeasureError):
        fom.quiescent_range(printed, 0.4)
    with pytest.raises(data.MeasureError):
        fom.holds((0.1, 0.2), printed)


@pytest.mark.parametrize("printed", ["0", "0.00", "100", "100.00", "100.5"])
def test_printed_efficiency_outside_0_to_100_fails(printed):
    with pytest.raises(data.MeasureError, match="not between 0 and 100"):
        fom.quiescent_range(printed, 0.4)


@pytest.mark.parametrize("printed", ["0.01", "99.99", "99.9999"])
def test_printed_efficiency_just_inside_keeps_its_interval_inside(printed):
    low, high = fom.quiescent_range(printed, 0.4)
    assert 0 < low < high


# command line

EXAMPLE = ["--cl", "200e-12", "--dv", "0.1004", "--step", "0.4"]


def test_command_from_efficiency_prints_interval(capsys):
    assert fom.main([*EXAMPLE, "--efficiency", "99.78", "--imax", "0.4"]) == 0
    printed = figures(capsys.readouterr().out)
    assert list(printed) == ["iq_ua", "iq_ua_low", "iq_ua_high", "fom_ps", "fom_ps_low", "fom_ps_high"]
    assert printed["iq_ua"] == pytest.approx(881.940, rel=1e-6)
    assert (printed["iq_ua_low"], printed["iq_ua_high"]) == pytest.approx((861.853, 902.030), rel=1e-6)
    # 200 pF x 100.4 mV x 881.940 uA / (0.4 A)^2
    assert printed["fom_ps"] == pytest.approx(0.110684, rel=1e-5)
    assert (printed["fom_ps_low"], printed["fom_ps_high"]) == pytest.approx((0.108163, 0.113205), rel=1e-5)


def test_command_from_quiescent_current(capsys):
    assert fom.main(["--cl", "200e-12", "--dv", "0.05", "--step", "0.1", "--iq", "1e-3"]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx({"fom_ps": 1})


BAD_COMMANDS = [
    (["--dv", "0.1004", "--step", "0.4", "--iq", "1e-3"], "required: --cl"),
    (["--cl", "200e-12", "--step", "0.4", "--iq", "1e-3"], "required: --dv"),
    (["--cl", "200e-12", "--dv", "0.1004", "--iq", "1e-3"], "required: --step"),
    ([*EXAMPLE], "one of the arguments --iq --efficiency is required"),
    ([*EXAMPLE, "--efficiency", "99.78"], "--imax goes with --efficiency"),
    ([*EXAMPLE, "--iq", "1e-3", "--imax", "0.4"], "--imax goes with --efficiency"),
    ([*EXAMPLE, "--iq", "1e-3", "--efficiency", "99.78", "--imax", "0.4"], "not allowed with argument"),
    (["--cl", "abc", "--dv", "0.1004", "--step", "0.4", "--iq", "1e-3"], "argument --cl"),
    (["--cl", "200e-12", "--dv", "-0.1", "--step", "0.4", "--iq", "1e-3"], "argument --dv"),
    (["--cl", "200e-12", "--dv", "0.1004", "--step", "0", "--iq", "1e-3"], "argument --step"),
    ([*EXAMPLE, "--iq", "nan"], "argument --iq"),
    ([*EXAMPLE, "--efficiency", "99.78", "--imax", "-0.4"], "argument --imax"),
    ([*EXAMPLE, "--efficiency", "abc", "--imax", "0.4"], "not a plain decimal"),
    ([*EXAMPLE, "--efficiency", "-5", "--imax", "0.4"], "not a plain decimal"),
    ([*EXAMPLE, "--efficiency", "0", "--imax", "0.4"], "not between 0 and 100"),
    ([*EXAMPLE, "--efficiency", "100", "--imax", "0.4"], "not between 0 and 100"),
    ([*EXAMPLE, "--efficiency", "100.01", "--imax", "0.4"], "not between 0 and 100"),
]


@pytest.mark.parametrize("argv, message", BAD_COMMANDS)
def test_bad_command_fails_with_reason(capsys, argv, message):
    with pytest.raises(SystemExit) as stop:
        fom.main(argv)
    assert stop.value.code != 0
    out, err = capsys.readouterr()
    assert out == ""
    assert message in err


def test_figure_out_of_range_fails_with_reason(capsys):
    assert fom.main(["--cl", "1e300", "--dv", "1e300", "--step", "1e-300", "--iq", "1"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "floating-point range" in err


def test_command_runs_as_a_module():
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "papril.measure.fom", *EXAMPLE]
    good = subprocess.run([*command, "--efficiency", "99.78", "--imax", "0.4"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout)["fom_ps_high"] == pytest.approx(0.113205, rel=1e-5)

    bad = subprocess.run([*command, "--efficiency", "100", "--imax", "0.4"], cwd=ROOT, env=env,
                         capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "not between 0 and 100" in bad.stderr


# the LDO's own figure from the step bench at tt

def test_step_bench_fom_against_hand_calculation(tmp_path, capsys):
    cells = (ROOT / "build" / "ldo" / "ldo.spice").read_text()
    benchrun.run("step.sp", cells, tmp_path, sizing.CORNERS["tt"])
    assert step.main(["--dir", str(tmp_path)]) == 0
    printed = figures(capsys.readouterr().out)

    point = data.read(tmp_path / "op.dat", sweep=False)
    assert printed["iq_full_ua"] == pytest.approx((point.value("iin1") - point.value("iload1")) * 1e6, rel=1e-6)

    peak, quiescent = printed["peak_dev_mv"] * 1e-3, printed["iq_full_ua"] * 1e-6
    assert printed["fom_ps"] == pytest.approx(200e-12 * peak * quiescent / 0.1 ** 2 * 1e12, rel=0.01)
