import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from papril.measure import data, dc, ea, loop, psrr, startup, startup_slow, step

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"

# nominal run folders: module, {file in the run folder: case}, columns that the module reads
MODULES = {
    "loop": (loop, {"tian_v.dat": "measure_loop_tian_v.dat", "tian_i.dat": "measure_loop_tian_i.dat"},
             [("tian_v.dat", "v(vsense)"), ("tian_i.dat", "i(vtian)")]),
    "step": (step, {"rise.dat": "measure_step_rise.dat", "fall.dat": "measure_step_fall.dat",
                    "op.dat": "measure_step_op.dat"},
             [("rise.dat", "v(vout)"), ("fall.dat", "v(vout)"), ("op.dat", "vout0"), ("op.dat", "vout1"),
              ("op.dat", "iin1"), ("op.dat", "iload1")]),
    "dc": (dc, {"load.dat": "measure_dc_load.dat", "line.dat": "measure_dc_line.dat"},
           [("load.dat", "v(vout)"), ("load.dat", "iin"), ("line.dat", "v(vout)")]),
    "psrr": (psrr, {"psrr.dat": "measure_psrr.dat"}, [("psrr.dat", "v(vout)")]),
    "ea": (ea, {"ea.dat": "measure_ea.dat"}, [("ea.dat", "v(out)")]),
    "startup": (startup, {"startup.dat": "measure_startup.dat"},
                [("startup.dat", "v(vout)"), ("startup.dat", "v(vin)")]),
    "startup_slow": (startup_slow, {"startup_slow.dat": "measure_startup_slow.dat"},
                     [("startup_slow.dat", "v(vout)"), ("startup_slow.dat", "v(vin)"),
                      ("startup_slow.dat", "v(vref)")]),
}

# figures of the nominal cases, by hand from the case files
NOMINAL = {
    "loop": {"crossings": 1, "gain_margin_note": 1},
    "step": {"rise_undershoot_mv": 80, "rise_overshoot_mv": 0, "fall_overshoot_mv": 60, "fall_undershoot_mv": 0,
             "rise_recovery_us": 0.5 * (75 - 24.95) / 75 + 0.1, "fall_recovery_us": 0.5 * (55 - 25) / 55 + 0.1,
             "rise_settled": 1, "fall_settled": 1, "peak_dev_mv": 80,
             "rise_i_vtail_at_5ns": 11e-6, "fall_i_vtail_at_20ns": 10e-6,
             "iq_full_ua": 500, "fom_ps": 200e-12 * 0.080 * 0.5e-3 / 0.1 ** 2 * 1e12},
    "dc": {"load_reg_uv_per_ma": 15, "line_reg_mv_per_v": 2, "iq_noload_ua": 300, "vout_error_pct": 0.04},
    "psrr": {"psrr_1k_db": -60, "psrr_100k_db": -20},
    "ea": {"gain_db": 80 - 10 * np.log10(1 + 0.01 ** 2)},
    "startup": {"startup_us": 10 + 10 * 0.975 / 0.99, "startup_settled": 1},
    "startup_slow": {"vout_error_pct": -0.2},
}


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def nominal(folder, module):
    for name, case in MODULES[module][1].items():
        shutil.copyfile(CASES / case, folder / name)


def run(module, folder, capsys):
    code = MODULES[module][0].main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, figures(out), err


def garble(path, how):
    lines = path.read_text().splitlines()
    fields = lines[-1].split()
    if how == "short row":
        fields.pop()
    else:
        fields[-1] = how
    lines[-1] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")


def drop_column(path, name):
    table = data.read(path, sweep=path.name != "op.dat")
    columns = {key: value for key, value in table.columns.items() if key != name}
    data.write(path, table.scale_name, table.scale, columns)


# reader

def test_ngspice_ac_file_reads_as_complex_columns():
    # written by ngspice 45: V1 at ac 1 into 1 kOhm and 1 nF to ground, wrdata v(out) i(v1)
    table = data.read(CASES / "measure_ac_sample.dat")
    assert table.scale_name == "frequency"
    assert len(table.scale) == 7 and table.scale[0] == 1e3
    expected = 1 / (1 + 2j * np.pi * table.scale * 1e3 * 1e-9)
    assert np.allclose(table.complex("v(out)"), expected, rtol=1e-8, atol=0)
    assert np.allclose(table.complex("I(V1)"), -(1 - expected) / 1e3, rtol=1e-6, atol=0)


def test_operating_point_reads_plot_prefixed_values():
    # written by ngspice 45 after two op runs, wrdata op1.vout0 vout1 iin1 iload1; its scale is "in"
    table = data.read(CASES / "measure_op_sample.dat", sweep=False)
    assert table.value("vout0") == 3.3
    assert table.value("vout1") == 2.3
    assert table.value("iin1") == 1e-3


def test_branch_vector_reads_as_current(tmp_path):
    path = tmp_path / "dc.dat"
    path.write_text(" v-sweep v(OUT) v1#branch\n 0 0 -1e-3\n 1 0.5 -2e-3\n")
    table = data.read(path)
    assert table.real("i(v1)").tolist() == [-1e-3, -2e-3]
    assert table.real("v(out)").tolist() == [0, 0.5]


def test_written_table_reads_back(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    gain = np.array([1 + 2j, -3.5e-7 + 4j, 5 - 6e3j])
    data.write(tmp_path / "w.dat", "frequency", frequency, {"v(out)": gain, "v(in)": frequency * 2})
    table = data.read(tmp_path / "w.dat")
    assert np.allclose(table.complex("v(out)"), gain, rtol=1e-10, atol=0)
    assert table.real("v(in)").tolist() == [2, 20, 200]


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    (" time v(vout)\n", "0 rows"),
    (" time v(vout)\n 0 1\n", "1 rows"),
    (" 0 1\n 1e-9 2\n", "no header row"),
    (" time v(vout)\n 0 1\n 1e-9 abc\n", "'abc' is not a number"),
    (" time v(vout)\n 0 1\n 1e-9 nan\n", "'nan' is not a number"),
    (" time v(vout)\n 0 1\n 1e-9 -nan\n", "'-nan' is not a number"),
    (" time v(vout)\n 0 1\n 1e-9 inf\n", "'inf' is not a number"),
    (" time v(vout)\n 0 1\n 1e-9 1_0\n", "'1_0' is not a number"),
    (" time v(vout)\n 0 1\n 1e-9 1e999\n", "overflows"),
    (" time v(vout)\n 0 1\n 1e-9\n", "1 values for 2 columns"),
    (" time v(vout)\n 0 1\n 1e-9 2 3\n", "3 values for 2 columns"),
    (" time v(vout)\n 0 1\n 1e-9 2\n 1e-9 3\n", "trace.dat:4: time does not rise"),
    (" time v(vout)\n 0 1\n 2e-9 2\n 1e-9 3\n", "trace.dat:4: time does not rise"),
    (" time v(vout) time v(vout)\n 0 1 0 1\n 1e-9 2 1e-9 2\n", "appears twice"),
])
def test_unreadable_file_fails(tmp_path, text, message):
    path = tmp_path / "trace.dat"
    path.write_text(text)
    with pytest.raises(data.MeasureError, match=message):
        data.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(data.MeasureError, match="no such file"):
        data.read(tmp_path / "none.dat")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "trace.dat"
    path.write_bytes(b"\xff\xfe\x00time\n")
    with pytest.raises(data.MeasureError, match="not a text file"):
        data.read(path)


def test_operating_point_needs_one_row(tmp_path):
    path = tmp_path / "op.dat"
    path.write_text(" in vout0\n 3.3 2.5\n 3.3 2.4\n")
    with pytest.raises(data.MeasureError, match="2 rows, expected one"):
        data.read(path, sweep=False)


def test_column_kind_is_checked():
    table = data.read(CASES / "measure_ac_sample.dat")
    with pytest.raises(data.MeasureError, match="no column v\\(vout\\)"):
        table.complex("v(vout)")
    with pytest.raises(data.MeasureError, match="not real"):
        table.real("v(out)")
    step_table = data.read(CASES / "measure_step_rise.dat")
    with pytest.raises(data.MeasureError, match="not complex"):
        step_table.complex("v(vout)")


# command line

def test_folder_comes_from_signoff_dir(tmp_path, monkeypatch, capsys):
    nominal(tmp_path, "psrr")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert psrr.main([]) == 0
    assert figures(capsys.readouterr().out) == pytest.approx(NOMINAL["psrr"])


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert psrr.main([]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "give --dir or set SIGNOFF_DIR" in err


def test_bad_option_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        step.main(["--dir", str(tmp_path), "--band", "-0.01"])
    assert stop.value.code != 0


def test_command_prints_figures_and_fails_with_reason(tmp_path):
    nominal(tmp_path, "dc")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "papril.measure.dc"]
    good = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert good.returncode == 0, good.stderr
    assert figures(good.stdout) == pytest.approx(NOMINAL["dc"])

    (tmp_path / "line.dat").unlink()
    bad = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    assert bad.returncode != 0
    assert bad.stdout == ""
    assert "line.dat: no such file" in bad.stderr


# every module on its nominal case and on broken inputs

@pytest.mark.parametrize("module", MODULES)
def test_nominal_case(tmp_path, capsys, module):
    nominal(tmp_path, module)
    code, printed, err = run(module, tmp_path, capsys)
    assert code == 0, err
    for name, value in NOMINAL[module].items():
        assert printed[name] == pytest.approx(value, rel=1e-5, abs=1e-9), name


DAMAGE = [(module, "missing file", name) for module, (_, files, _) in MODULES.items() for name in files]
DAMAGE += [(module, "missing column", column) for module, (_, _, columns) in MODULES.items()
           for column in columns]
DAMAGE += [(module, "garbled", how) for module in MODULES for how in ("abc", "nan", "short row")]


@pytest.mark.parametrize("module, damage, what", DAMAGE)
def test_broken_input_fails(tmp_path, capsys, module, damage, what):
    nominal(tmp_path, module)
    files = MODULES[module][1]
    if damage == "missing file":
        (tmp_path / what).unlink()
        message = f"{what}: no such file"
    elif damage == "missing column":
        name, column = what
        drop_column(tmp_path / name, column)
        message = f"no column {column}"
    else:
        for name in files:
            garble(tmp_path / name, what)
        message = "values for" if what == "short row" else f"'{what}' is not a number"
    code, printed, err = run(module, tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert message in err
