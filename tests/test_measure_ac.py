import math

import numpy as np
import pytest

from papril.measure import data, ea, psrr


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def run(module, folder, capsys, *options):
    code = module.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return code, figures(out), err


def single_pole(frequency, dc, pole):
    return dc / (1 + 1j * frequency / pole)


# psrr

def test_divider_attenuation(tmp_path, capsys):
    # VIN through 99 kOhm over 1 kOhm: 20 log10(1 / 100) = -40 dB at every frequency
    frequency = np.logspace(1, 7, 13)
    data.write(tmp_path / "psrr.dat", "frequency", frequency, {"v(vout)": np.full(13, 1e3 / 100e3 + 0j)})
    code, printed, err = run(psrr, tmp_path, capsys)
    assert code == 0, err
    assert printed == pytest.approx({"psrr_1k_db": -40, "psrr_100k_db": -40}, abs=1e-9)


def test_rising_rejection_interpolated_in_log_frequency(tmp_path, capsys):
    # |v(vout)| = 1e-6 x f: -60 dB at 1 kHz and -20 dB at 100 kHz, neither on a sample
    frequency = np.logspace(1.55, 6.55, 11)
    data.write(tmp_path / "psrr.dat", "frequency", frequency, {"v(vout)": 1e-6j * frequency})
    code, printed, err = run(psrr, tmp_path, capsys)
    assert code == 0, err
    assert printed["psrr_1k_db"] == pytest.approx(-60, abs=1e-6)
    assert printed["psrr_100k_db"] == pytest.approx(-20, abs=1e-6)


@pytest.mark.parametrize("at_1k, at_100k", [(-40.5, -25), (-39.5, -25), (-45, -20.5), (-45, -19.5)])
def test_rejection_either_side_of_its_limit(tmp_path, capsys, at_1k, at_100k):
    frequency = np.array([100, 1e3, 1e4, 1e5, 1e6])
    db = np.array([at_1k, at_1k, -30, at_100k, at_100k])
    data.write(tmp_path / "psrr.dat", "frequency", frequency, {"v(vout)": 10 ** (db / 20) * np.exp(0.3j)})
    code, printed, err = run(psrr, tmp_path, capsys)
    assert code == 0, err
    assert printed["psrr_1k_db"] == pytest.approx(at_1k, abs=1e-6)
    assert printed["psrr_100k_db"] == pytest.approx(at_100k, abs=1e-6)
    assert (printed["psrr_1k_db"] <= -40) == (at_1k < -40)
    assert (printed["psrr_100k_db"] <= -20) == (at_100k < -20)


@pytest.mark.parametrize("low, high, missing", [(2e3, 1e7, "1000 Hz"), (10, 5e4, "100000 Hz")])
def test_rejection_outside_the_sweep_fails(tmp_path, capsys, low, high, missing):
    frequency = np.geomspace(low, high, 30)
    data.write(tmp_path / "psrr.dat", "frequency", frequency, {"v(vout)": np.full(30, 0.01 + 0j)})
    code, printed, err = run(psrr, tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert f"does not hold {missing}" in err


# error amplifier

@pytest.mark.parametrize("gain_db", [60.2, 59.8])
def test_gain_and_ugf_by_hand(tmp_path, capsys, gain_db):
    dc = 10 ** (gain_db / 20)
    frequency = np.logspace(-1, 9, 101)
    data.write(tmp_path / "ea.dat", "frequency", frequency, {"v(out)": single_pole(frequency, dc, 100)})
    code, printed, err = run(ea, tmp_path, capsys)
    assert code == 0, err
    assert printed["gain_db"] == pytest.approx(gain_db - 10 * math.log10(1 + (0.1 / 100) ** 2), abs=1e-5)
    assert (printed["gain_db"] >= 60) == (gain_db > 60)
    assert printed["ugf_hz"] == pytest.approx(100 * math.sqrt(dc ** 2 - 1), rel=1e-3)


@pytest.mark.parametrize("options, passes", [((), False), (("--flat", "0.3"), True)])
def test_gain_must_be_flat_at_the_lowest_frequencies(tmp_path, capsys, options, passes):
    # a pole at 0.3 Hz costs 0.46 dB at 0.1 Hz and 0.70 dB at 0.126 Hz
    frequency = np.logspace(-1, 9, 101)
    data.write(tmp_path / "ea.dat", "frequency", frequency, {"v(out)": single_pole(frequency, 1e4, 0.3)})
    code, printed, err = run(ea, tmp_path, capsys, *options)
    assert (code == 0) == passes
    if not passes:
        assert "start the sweep lower" in err


def test_gain_without_unity_crossing_prints_no_ugf(tmp_path, capsys):
    frequency = np.logspace(0, 5, 51)
    data.write(tmp_path / "ea.dat", "frequency", frequency, {"v(out)": single_pole(frequency, 1e4, 100)})
    code, printed, err = run(ea, tmp_path, capsys)
    assert code == 0, err
    assert list(printed) == ["gain_db"]
    assert "no ugf_hz" in err
