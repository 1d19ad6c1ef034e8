import math

import numpy as np
import pytest

from papril.measure import data, startup

TARGET = 2.5
RAMP = 10e-6
END = 100e-6
SAMPLE = 50e-9


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def run(folder, capsys, *options):
    code = startup.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return code, figures(out), err


def write_case(folder, vout, start=0.0, end=END):
    time = start + np.arange(round((end - start) / SAMPLE) + 1) * SAMPLE
    vin = np.interp(time, [0, RAMP], [0, 3.3])
    data.write(folder / "startup.dat", "time", time, {"v(vout)": vout(time), "v(vin)": vin})


def charging(delay, tau, final=TARGET):
    return lambda time: final * (1 - np.exp(-np.clip(time - delay, 0, None) / tau))


def test_startup_by_hand(tmp_path, capsys):
    # the error 2.5 V x exp(-(t - 5 us) / 4 us) falls to 25 mV at 5 us + 4 us x ln(100) = 23.42 us
    write_case(tmp_path, charging(5e-6, 4e-6))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["startup_us"] == pytest.approx(5 + 4 * math.log(100), abs=1e-3)
    assert printed["startup_settled"] == 1


def test_overshoot_counts_until_last_entry(tmp_path, capsys):
    # up to 2.6 V at 20 us, back to 2.5 V at 30 us: inside 2.525 V from 27.5 us on
    write_case(tmp_path, lambda time: np.interp(time, [0, 10e-6, 20e-6, 30e-6], [0, 2.5, 2.6, 2.5]))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["startup_us"] == pytest.approx(27.5, abs=1e-6)


@pytest.mark.parametrize("time_us", [49, 51])
def test_startup_either_side_of_50us(tmp_path, capsys, time_us):
    write_case(tmp_path, charging(5e-6, (time_us - 5) * 1e-6 / math.log(100)))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["startup_us"] == pytest.approx(time_us, abs=1e-3)
    assert (printed["startup_us"] <= 50) == (time_us < 50)


def test_startup_under_50us_settles_in_the_shortest_trace(tmp_path, capsys):
    # 49 us leaves 11 us of a 60 us trace, more than the 10 us hold
    write_case(tmp_path, charging(5e-6, 44e-6 / math.log(100)), end=60e-6)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["startup_us"] == pytest.approx(49, abs=1e-3)
    assert printed["startup_settled"] == 1


@pytest.mark.parametrize("frequency", [2e6, 100e3])
def test_oscillation_that_ends_inside_the_band_fails_the_limit(tmp_path, capsys, frequency):
    # 50 mV around the target from 20 us on, with the last sample on the target
    def vout(time):
        values = charging(5e-6, 2e-6)(time)
        tail = time >= 20e-6
        values[tail] = TARGET + 0.05 * np.sin(2 * np.pi * frequency * (time[tail] - END))
        return values

    write_case(tmp_path, vout)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["startup_settled"] == 0
    assert printed["startup_us"] == pytest.approx(END * 1e6)
    assert "for the last 10 us" in err


@pytest.mark.parametrize("vout", [
    lambda time: np.zeros_like(time),
    lambda time: np.interp(time, [0, RAMP], [0, 3.28]),
    lambda time: np.interp(time, [0, RAMP], [0, 3.3]),
    charging(5e-6, 2e-6, final=2.45),
], ids=["dead", "latched near VIN", "stuck at VIN", "settled 2% low"])
def test_output_that_misses_the_target_fails_the_limit(tmp_path, capsys, vout):
    write_case(tmp_path, vout)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["startup_settled"] == 0
    assert printed["startup_us"] == pytest.approx(END * 1e6)
    assert printed["startup_us"] > 50
    assert "VOUT ends at" in err


@pytest.mark.parametrize("start, end, message", [(0, 55e-6, "before 6e-05 s"), (1e-6, END, "not at the ramp start")])
def test_trace_that_cannot_be_judged_fails(tmp_path, capsys, start, end, message):
    write_case(tmp_path, charging(5e-6, 4e-6), start, end)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert message in err
