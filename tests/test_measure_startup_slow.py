import math

import numpy as np
import pytest

from papril.measure import data, startup_slow

RAMP = 10e-3
READ = RAMP + 50e-6
END = RAMP + 80e-6
SAMPLE = 3e-6
VDD = 3.6


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def run(folder, capsys, *options):
    code = startup_slow.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return code, figures(out), err


def write_case(folder, vout, vref=1.25, end=END, ramp=RAMP):
    # coarse during the ramp, SAMPLE after it, and no sample exactly at the reading time
    time = np.concatenate([np.linspace(0, RAMP - 100e-6, 100), RAMP - 99e-6 + np.arange(0, end - RAMP + 99e-6, SAMPLE)])
    time = np.append(time[time < end], end)
    vin = np.interp(time, [0, ramp], [0, VDD])
    data.write(folder / "startup_slow.dat", "time", time,
               {"v(vout)": vout(time, vin), "v(vin)": vin, "v(vref)": np.full_like(time, vref)})


def settled(error_pct, vref=1.25):
    return lambda time, vin: np.minimum(vin, 2 * vref * (1 + error_pct / 100))


def test_error_by_hand(tmp_path, capsys):
    # VOUT = 2.4 V x (1 - 0.05 exp(-(t - 10 ms) / 20 us)) after the ramp: -5% x exp(-2.5) at 50 us;
    # linear reading between 3 us samples adds about 1e-3 %
    def vout(time, vin):
        tail = 2.4 * (1 - 0.05 * np.exp(-np.clip(time - RAMP, 0, None) / 20e-6))
        return np.minimum(vin, tail)

    write_case(tmp_path, vout, vref=1.2)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["vout_error_pct"] == pytest.approx(-5 * math.exp(-2.5), abs=2e-3)


def test_target_is_twice_the_traced_vref(tmp_path, capsys):
    # 2.5 V against a VREF of 1.2 V is 4.17% high, not on target
    write_case(tmp_path, lambda time, vin: np.minimum(vin, 2.5), vref=1.2)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["vout_error_pct"] == pytest.approx((2.5 / 2.4 - 1) * 100, abs=1e-6)


@pytest.mark.parametrize("vout, error_pct", [
    (lambda time, vin: np.zeros_like(time), -100),
    (lambda time, vin: vin, (VDD / 2.5 - 1) * 100),
], ids=["stuck at 0 V", "stuck at VIN"])
def test_dead_or_latched_output_prints_its_error(tmp_path, capsys, vout, error_pct):
    write_case(tmp_path, vout)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["vout_error_pct"] == pytest.approx(error_pct, abs=1e-6)
    assert abs(printed["vout_error_pct"]) > 1


@pytest.mark.parametrize("error_pct", [1.01, -1.01, 0.99, -0.99])
def test_error_either_side_of_1pct(tmp_path, capsys, error_pct):
    write_case(tmp_path, settled(error_pct))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["vout_error_pct"] == pytest.approx(error_pct, abs=1e-6)
    assert (abs(printed["vout_error_pct"]) <= 1) == (abs(error_pct) < 1)


@pytest.mark.parametrize("case, message", [
    ({"end": READ - 10e-6}, "before 0.01005 s"),
    ({"ramp": RAMP + 40e-6}, "VIN still moves after the ramp end"),
    ({"vref": 0.0}, "VREF is 0 V"),
], ids=["short trace", "longer ramp", "no VREF"])
def test_trace_that_cannot_be_judged_fails(tmp_path, capsys, case, message):
    write_case(tmp_path, settled(0), **case)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert message in err


def test_missing_file_fails(tmp_path, capsys):
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert "startup_slow.dat: no such file" in err


def test_garbled_file_fails(tmp_path, capsys):
    write_case(tmp_path, settled(0))
    path = tmp_path / "startup_slow.dat"
    lines = path.read_text().splitlines()
    lines[-5] = lines[-5].replace("e-02", "e-O2", 1)
    path.write_text("\n".join(lines) + "\n")
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert "is not a number" in err
