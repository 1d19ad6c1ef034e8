import numpy as np
import pytest

from papril.ldo import sizing
from papril.measure import dc, loop, mc, step
from tests import benchrun
from tests.test_measure_loop import probe_files, two_poles
from tests.test_measure_step import (VOUT0, VOUT1, droop, droop_recovery_us, figures, quiet_fall, quiet_rise,
                                     write_case)

FREQUENCY = np.logspace(0, 8, 801)
FILES = ("tian_v_0ma.dat", "tian_i_0ma.dat", "tian_v_1ma.dat", "tian_i_1ma.dat", "op.dat", "rise.dat", "fall.dat")


def run(main, folder, capsys):
    code = main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, figures(out), err


def write_mc(folder, margins=(60.0, 55.0), iin0=300e-6, rise=None, fall=None):
    """Both probe runs at 0 and 1 mA with the given phase margins, then the step files."""
    for load, margin in zip(mc.LOADS, margins):
        probe_files(folder, FREQUENCY, two_poles(FREQUENCY, margin))
        for kind in "vi":
            (folder / f"tian_{kind}.dat").rename(folder / f"tian_{kind}_{load}.dat")
    point = {} if iin0 is None else {"iin0": iin0}
    write_case(folder, rise or quiet_rise(), fall or quiet_fall(), **point)


# worst of the two loads

@pytest.mark.parametrize("margins", [(50.0, 62.0), (62.0, 50.0)])
def test_smaller_phase_margin_in_either_order(tmp_path, capsys, margins):
    write_mc(tmp_path, margins)
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_0ma_deg"] == pytest.approx(margins[0], abs=0.05)
    assert printed["pm_1ma_deg"] == pytest.approx(margins[1], abs=0.05)
    assert printed["pm_deg"] == pytest.approx(50, abs=0.05)
    assert printed["crossings_0ma"] == printed["crossings_1ma"] == 1


# limits

@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("margin", [45.5, 44.5])
def test_phase_margin_either_side_of_45(tmp_path, capsys, order, margin):
    margins = (margin, 70.0) if order == 0 else (70.0, margin)
    write_mc(tmp_path, margins)
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert (printed["pm_deg"] >= 45) == (margin > 45)


@pytest.mark.parametrize("overshoot_mv", [149, 151])
def test_peak_deviation_either_side_of_150_on_the_falling_edge(tmp_path, capsys, overshoot_mv):
    fall = droop(VOUT1, VOUT0, VOUT1 + overshoot_mv * 1e-3, 150e-9)
    write_mc(tmp_path, fall=fall)
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code == 0, err
    assert printed["fall_overshoot_mv"] == pytest.approx(overshoot_mv, abs=1e-6)
    assert printed["peak_dev_mv"] == printed["fall_overshoot_mv"]
    assert (printed["peak_dev_mv"] <= 150) == (overshoot_mv < 150)


@pytest.mark.parametrize("recovery_us", [0.98, 1.02])
def test_recovery_either_side_of_1us_on_the_rising_edge(tmp_path, capsys, recovery_us):
    peak = VOUT1 - 0.08
    tau = (recovery_us * 1e-6 - 100e-9) / np.log(0.08 / (0.01 * VOUT1))
    write_mc(tmp_path, rise=droop(VOUT0, VOUT1, peak, tau))
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code == 0, err
    assert printed["recovery_us"] == printed["rise_recovery_us"]
    assert printed["recovery_us"] == pytest.approx(droop_recovery_us(VOUT1, peak, tau), abs=1e-4)
    assert (printed["recovery_us"] <= 1) == (recovery_us < 1)


@pytest.mark.parametrize("current_ua", [499.5, 500.5])
def test_no_load_current_either_side_of_500ua(tmp_path, capsys, current_ua):
    write_mc(tmp_path, iin0=current_ua * 1e-6)
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code == 0, err
    assert printed["iq_noload_ua"] == pytest.approx(current_ua, abs=1e-6)
    assert (printed["iq_noload_ua"] <= 500) == (current_ua < 500)


# inputs that cannot be judged

@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, capsys, name):
    write_mc(tmp_path)
    (tmp_path / name).unlink()
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert f"{name}: no such file" in err


@pytest.mark.parametrize("name", FILES)
def test_garbled_file_fails(tmp_path, capsys, name):
    write_mc(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[1] = lines[1].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert "is not a number" in err


@pytest.mark.parametrize("iin0, message", [(None, "no column iin0"), (-1e-6, "must be the current drawn")])
def test_no_load_current_missing_or_reversed_fails(tmp_path, capsys, iin0, message):
    write_mc(tmp_path, iin0=iin0)
    code, printed, err = run(mc.main, tmp_path, capsys)
    assert code != 0
    assert message in err


# against the loop, step and dc benches

def test_nominal_sample_matches_the_own_benches(tmp_path, capsys):
    cells = (benchrun.ROOT / "views" / "ldo.spice").read_text()
    tt = sizing.CORNERS["tt"]
    runs = {"mc": ("mc.sp", None, mc), "loop_0ma": ("loop.sp", {"iload": 0}, loop),
            "loop_1ma": ("loop.sp", {"iload": "1m"}, loop), "step": ("step.sp", None, step), "dc": ("dc.sp", None, dc)}
    printed = {}
    for name, (bench, params, module) in runs.items():
        benchrun.run(bench, cells, tmp_path / name, tt, params)
        code, printed[name], err = run(module.main, tmp_path / name, capsys)
        assert code == 0, err

    sampled = printed["mc"]
    assert sampled["pm_0ma_deg"] == pytest.approx(printed["loop_0ma"]["pm_deg"], abs=0.5)
    assert sampled["pm_1ma_deg"] == pytest.approx(printed["loop_1ma"]["pm_deg"], abs=0.5)
    assert sampled["pm_deg"] == min(sampled["pm_0ma_deg"], sampled["pm_1ma_deg"])
    for figure in ("peak_dev_mv", "rise_undershoot_mv", "fall_overshoot_mv", "recovery_us"):
        assert sampled[figure] == pytest.approx(printed["step"][figure], rel=0.01), figure
    assert sampled["iq_noload_ua"] == pytest.approx(printed["dc"]["iq_noload_ua"], rel=0.01)
