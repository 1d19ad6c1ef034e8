import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from papril.measure import data, loop

CASES = Path(__file__).parent / "cases"
SENSING_OHMS = 1e3


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def run(folder, capsys):
    code = loop.main(["--dir", str(folder)])
    out, err = capsys.readouterr()
    return code, figures(out), err


def probe_files(folder, frequency, gain, ratio=0.3):
    """Both Tian runs of a loop with loop gain `gain`.

    The driving side is a source -A v(vsense) behind Zo, the sensing side Zs to ground, with
    Zo = ratio x Zs; the loop gain is then A Zs / (Zo + Zs), and the probe reads Tv = A + ratio
    and Ti = (A + 1) / ratio.
    """
    forward = gain * (1 + ratio)
    v1 = -1 / (1 + forward + ratio)
    i2 = -(forward + 1) / (ratio + forward + 1)
    data.write(folder / "tian_v.dat", "frequency", frequency, {"v(vsense)": v1, "i(vtian)": v1 / SENSING_OHMS})
    data.write(folder / "tian_i.dat", "frequency", frequency,
               {"v(vsense)": SENSING_OHMS * (i2 + 1), "i(vtian)": i2})


def poles(frequency, dc, *corners):
    gain = np.full(len(frequency), dc, dtype=complex)
    for corner in corners:
        gain /= 1 + 1j * frequency / corner
    return gain


def shaped(db_points, phase_points, step=0.05, end=7):
    """Frequencies 1 Hz to 10^end Hz and a loop gain whose dB and phase are piecewise linear in log f."""
    decades = np.round(np.arange(0, end + step / 2, step), 10)
    db = np.interp(decades, *zip(*db_points))
    phase = np.interp(decades, *zip(*phase_points))
    return 10 ** decades, 10 ** (db / 20) * np.exp(1j * np.radians(phase))


# analytic loops of the decks

def elements(deck):
    """Values of the R, C, G and E elements of a deck, by upper-case name."""
    values = {}
    for line in (CASES / deck).read_text().splitlines()[1:]:
        fields = line.split()
        if fields and fields[0][0].upper() in "RCGE":
            values[fields[0].upper()] = float(fields[-1])
    return values


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def factors(e, frequency):
    """Loop-gain factors of a measure_tian deck, each with a phase within (-180, 180)."""
    s = 2j * math.pi * frequency
    sensing = parallel(e["RS"], e["R3"] + 1 / (s * e["C3"]))
    load = parallel(1 / (s * e["CL"]), sensing)
    gain = [e["G1"] * parallel(e["R1"], 1 / (s * e["C1"])), load / (e["RO"] + load),
            1 / (1 + s * e["R3"] * e["C3"])]
    gain.append(math.prod(value for name, value in e.items() if name.startswith("E")))
    k = 1
    while f"RA{k}" in e:
        ra, rb, ca = e[f"RA{k}"], e[f"RB{k}"], e[f"CA{k}"]
        gain.append(rb / (ra + rb) * (1 + s * ra * ca) / (1 + s * parallel(ra, rb) * ca))
        k += 1
    return gain


def bisect(function, low, high):
    below = function(low) > 0
    for _ in range(80):
        middle = (low + high) / 2
        if (function(middle) > 0) == below:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def analytic_margins(e):
    """Unity-gain crossings as (Hz, phase margin) and phase crossings as (Hz, gain margin)."""
    def db(decade):
        return 20 * math.log10(abs(math.prod(factors(e, 10 ** decade))))

    def phase(decade):
        return sum(math.degrees(np.angle(factor)) for factor in factors(e, 10 ** decade))

    grid = np.linspace(0, 9, 901)
    unity, turns = [], []
    for low, high in zip(grid[:-1], grid[1:]):
        if (db(low) > 0) != (db(high) > 0):
            decade = bisect(db, low, high)
            unity.append((10 ** decade, 180 + phase(decade)))
        if math.floor((phase(low) + 180) / 360) != math.floor((phase(high) + 180) / 360):
            decade = bisect(lambda d: phase(d) + 180, low, high)
            turns.append((10 ** decade, -db(decade)))
    return unity, turns


def simulate(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    shutil.copyfile(CASES / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


# against ngspice

def test_three_pole_loop_matches_analytic(tmp_path, capsys):
    simulate("measure_tian_rc.sp", tmp_path)
    unity, turns = analytic_margins(elements("measure_tian_rc.sp"))
    assert len(unity) == 1 and len(turns) == 1
    (ugf, pm), (_, gm) = unity[0], turns[0]
    assert 45 < pm < 60

    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert printed["ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert printed["gain_margin_db"] == pytest.approx(gm, abs=0.2)
    assert printed["gain_margin_note"] == 0
    assert printed["crossings"] == 1


def test_dipping_loop_reads_smallest_margin_and_highest_crossing(tmp_path, capsys):
    simulate("measure_tian_dip.sp", tmp_path)
    unity, turns = analytic_margins(elements("measure_tian_dip.sp"))
    assert len(unity) == 3
    margins = [pm for _, pm in unity]
    assert margins[0] < min(margins[1:]) - 20

    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["crossings"] == 3
    assert printed["pm_deg"] == pytest.approx(margins[0], abs=0.5)
    assert printed["ugf_hz"] == pytest.approx(unity[-1][0], rel=0.02)
    assert printed["gain_margin_db"] == pytest.approx(min(gm for _, gm in turns), abs=0.2)


# limits

def two_poles(frequency, margin, ugf=1e5, first=10.0):
    """A two-pole loop gain with its unity-gain crossing at ugf and the given phase margin."""
    second = ugf / math.tan(math.radians(180 - margin - math.degrees(math.atan(ugf / first))))
    dc = math.sqrt((1 + (ugf / first) ** 2) * (1 + (ugf / second) ** 2))
    return poles(frequency, dc, first, second)


@pytest.mark.parametrize("margin", [45.5, 44.5])
def test_phase_margin_either_side_of_45(tmp_path, capsys, margin):
    frequency = np.logspace(0, 8, 801)
    ugf = 1e5
    probe_files(tmp_path, frequency, two_poles(frequency, margin, ugf))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert (printed["pm_deg"] >= 45) == (margin > 45)
    assert printed["ugf_hz"] == pytest.approx(ugf, rel=1e-3)


@pytest.mark.parametrize("margin", [10.5, 9.5])
def test_gain_margin_either_side_of_10(tmp_path, capsys, margin):
    # three equal poles turn by -180 degrees at sqrt(3) x the pole, where |T| = dc / 8
    frequency = np.logspace(0, 7, 701)
    probe_files(tmp_path, frequency, poles(frequency, 8 * 10 ** (-margin / 20), 1e3, 1e3, 1e3))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["gain_margin_db"] == pytest.approx(margin, abs=0.02)
    assert (printed["gain_margin_db"] >= 10) == (margin > 10)
    assert printed["gain_margin_note"] == 0


# worst over crossings

# unity crossings at 10^2, 10^3 and 10^4 Hz
DIP = [(0, 40), (2.5, -10), (3.5, 10), (6, -40), (7, -50)]


@pytest.mark.parametrize("phase, margin", [
    ([(0, 0), (2, -140), (3, -60), (4, -120), (7, -170)], 40),
    ([(0, 0), (2, -120), (3, -60), (4, -140), (7, -170)], 40),
])
def test_smallest_phase_margin_in_either_order(tmp_path, capsys, phase, margin):
    frequency, gain = shaped(DIP, phase)
    probe_files(tmp_path, frequency, gain)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_deg"] == pytest.approx(margin, abs=1e-3)
    assert printed["crossings"] == 3
    assert printed["ugf_hz"] == pytest.approx(1e4, rel=1e-6)
    assert printed["gain_margin_db"] == pytest.approx(50, abs=1e-3)
    assert printed["gain_margin_note"] == 1


# phase crosses -180 at 10^3.25, 10^4 and 10^5 Hz
TURNS = [(0, 0), (1, -100), (3, -170), (3.5, -190), (4.5, -170), (5.5, -190), (7, -200)]


@pytest.mark.parametrize("db, margin", [
    ([(0, 20), (1, 0), (3, -12), (4, -24), (5, -10), (7, -50)], 10),
    ([(0, 20), (1, 0), (3, -6), (4, -24), (5, -16), (7, -50)], 10.5),
])
def test_smallest_gain_margin_in_either_order(tmp_path, capsys, db, margin):
    frequency, gain = shaped(db, TURNS)
    probe_files(tmp_path, frequency, gain)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["gain_margin_db"] == pytest.approx(margin, abs=1e-3)
    assert printed["gain_margin_note"] == 0
    assert printed["ugf_hz"] == pytest.approx(10, rel=1e-6)


def test_gain_margin_without_phase_crossing_is_lower_bound(tmp_path, capsys):
    frequency = np.logspace(0, 8, 401)
    gain = poles(frequency, 1e3, 10.0, 1e6)
    probe_files(tmp_path, frequency, gain)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["gain_margin_note"] == 1
    assert printed["gain_margin_db"] == pytest.approx(-20 * math.log10(abs(gain[-1])), abs=1e-3)


# sweeps that cannot be judged

@pytest.mark.parametrize("dc, corner, end, message", [
    (0.5, 10.0, 8, "never crosses 1"),
    (1e6, 1.0, 5, "extend the sweep"),
    (-1e3, 10.0, 8, "positive feedback"),
])
def test_unjudged_sweep_fails(tmp_path, capsys, dc, corner, end, message):
    frequency = np.logspace(0, end, 20 * end + 1)
    probe_files(tmp_path, frequency, poles(frequency, dc, corner))
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert message in err


@pytest.mark.parametrize("other", [np.logspace(0, 8, 161) * 1.001, np.logspace(0, 8, 162)])
def test_runs_on_different_frequencies_fail(tmp_path, capsys, other):
    frequency = np.logspace(0, 8, 161)
    probe_files(tmp_path, other, poles(other, 1e3, 10.0))
    voltage_run = (tmp_path / "tian_v.dat").read_text()
    probe_files(tmp_path, frequency, poles(frequency, 1e3, 10.0))
    (tmp_path / "tian_v.dat").write_text(voltage_run)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert "different frequencies" in err


# wrapped phase at crossover

@pytest.mark.parametrize("crossover_phase, margin", [(229, 49), (-131, 49), (-400, 140), (175.8, 4.2), (30, 150)])
def test_phase_margin_reads_the_wrapped_phase(tmp_path, capsys, crossover_phase, margin):
    # +229 is the LDO's case: the phase turns upward through +180 below crossover
    frequency, gain = shaped([(0, 60), (3, 60), (5, 20), (6, 0), (7, -20)],
                             [(0, 0), (3, 0), (5, crossover_phase / 2), (6, crossover_phase), (7, crossover_phase)])
    probe_files(tmp_path, frequency, gain)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_deg"] == pytest.approx(margin, abs=1e-3)
    assert printed["ugf_hz"] == pytest.approx(1e6, rel=1e-6)


def test_second_encirclement_shows_in_gain_margin(tmp_path, capsys):
    # the -400 degree crossover passes -180 where |T| is 40 dB
    frequency, gain = shaped([(0, 60), (3, 60), (5, 20), (6, 0), (7, -20)],
                             [(0, 0), (3, 0), (5, -200), (6, -400), (7, -400)])
    probe_files(tmp_path, frequency, gain)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["pm_deg"] == pytest.approx(140, abs=1e-3)
    assert printed["gain_margin_db"] < 0
