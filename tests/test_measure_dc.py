import numpy as np
import pytest

from papril.measure import data, dc


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def run(folder, capsys, *options):
    code = dc.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return code, figures(out), err


def write_case(folder, load_vout=(2.5005, 2.5001, 2.4995), iin_noload=300e-6, line_vout=(2.4995, 2.5005),
               load_end=0.1, line_ends=(3.0, 3.6)):
    load = np.linspace(0, load_end, len(load_vout))
    data.write(folder / "load.dat", "i-sweep", load, {"v(vout)": load_vout, "iin": iin_noload + load})
    supply = np.linspace(*line_ends, 7)
    data.write(folder / "line.dat", "v-sweep", supply, {"v(vout)": np.linspace(*line_vout, 7)})


def test_figures_by_hand(tmp_path, capsys):
    # the middle point lies outside the ends: only the ends count
    write_case(tmp_path, load_vout=(2.5012, 2.5100, 2.4987), iin_noload=123.4e-6, line_vout=(2.4990, 2.5005))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["load_reg_uv_per_ma"] == pytest.approx(2.5e-3 * 1e6 / 100, rel=1e-6)
    assert printed["line_reg_mv_per_v"] == pytest.approx(1.5 / 0.6, rel=1e-6)
    assert printed["iq_noload_ua"] == pytest.approx(123.4, rel=1e-6)
    assert printed["vout_error_pct"] == pytest.approx(-0.052, rel=1e-6)


@pytest.mark.parametrize("drop_mv, passes", [(4.9, True), (5.1, False)])
def test_load_regulation_either_side_of_50(tmp_path, capsys, drop_mv, passes):
    write_case(tmp_path, load_vout=(2.5, 2.5 - drop_mv * 1e-3))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["load_reg_uv_per_ma"] == pytest.approx(drop_mv * 10, rel=1e-6)
    assert (printed["load_reg_uv_per_ma"] <= 50) == passes


@pytest.mark.parametrize("rise_mv, passes", [(1.74, True), (1.86, False)])
def test_line_regulation_either_side_of_3(tmp_path, capsys, rise_mv, passes):
    write_case(tmp_path, line_vout=(2.499, 2.499 + rise_mv * 1e-3))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["line_reg_mv_per_v"] == pytest.approx(rise_mv / 0.6, rel=1e-6)
    assert (printed["line_reg_mv_per_v"] <= 3) == passes


@pytest.mark.parametrize("current_ua, passes", [(490, True), (510, False)])
def test_noload_current_either_side_of_500(tmp_path, capsys, current_ua, passes):
    write_case(tmp_path, iin_noload=current_ua * 1e-6)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["iq_noload_ua"] == pytest.approx(current_ua, rel=1e-6)
    assert (printed["iq_noload_ua"] <= 500) == passes


@pytest.mark.parametrize("vout, error_pct", [(2.4755, -0.98), (2.4745, -1.02), (2.5245, 0.98), (2.5255, 1.02)])
def test_output_error_either_side_of_1pct(tmp_path, capsys, vout, error_pct):
    write_case(tmp_path, load_vout=(2.5, vout))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["vout_error_pct"] == pytest.approx(error_pct, rel=1e-6)
    assert (-1 <= printed["vout_error_pct"] <= 1) == (abs(error_pct) < 1)


@pytest.mark.parametrize("ends, error_pct", [((2.5125, 2.48), -0.8), ((2.52, 2.4875), 0.8)])
def test_output_error_of_larger_magnitude_in_either_order(tmp_path, capsys, ends, error_pct):
    write_case(tmp_path, load_vout=ends)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["vout_error_pct"] == pytest.approx(error_pct, rel=1e-6)


@pytest.mark.parametrize("sweeps, message", [
    ({"load_end": 0.09}, "load.dat: the sweep runs from 0 to 0.09 A"),
    ({"line_ends": (3.0, 3.5)}, "line.dat: the sweep runs from 3 to 3.5 V"),
    ({"line_ends": (3.1, 3.6)}, "line.dat: the sweep runs from 3.1 to 3.6 V"),
])
def test_sweep_not_covering_the_range_fails(tmp_path, capsys, sweeps, message):
    write_case(tmp_path, **sweeps)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert message in err


def test_load_sweep_not_from_zero_fails(tmp_path, capsys):
    write_case(tmp_path)
    table = data.read(tmp_path / "load.dat")
    data.write(tmp_path / "load.dat", "i-sweep", table.scale + 1e-3, table.columns)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert "not 0 to 0.1 A" in err


def test_supply_current_of_wrong_sign_fails(tmp_path, capsys):
    write_case(tmp_path, iin_noload=-300e-6)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert "must be the current drawn from VIN" in err
