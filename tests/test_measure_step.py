import math

import numpy as np
import pytest

from papril.measure import data, step

EDGE_START = 0.2e-6
EDGE = 100e-9
PEAK_TIME = EDGE_START + EDGE
SAMPLE = 5e-9
END = 5e-6
VOUT0 = 2.5
VOUT1 = 2.495


def figures(text):
    return {name: float(value) for name, sign, value in (line.partition(" = ") for line in text.splitlines())
            if sign}


def run(folder, capsys, *options):
    code = step.main(["--dir", str(folder), *options])
    out, err = capsys.readouterr()
    return code, figures(out), err


def timeline(end=END):
    return np.arange(round(end / SAMPLE) + 1) * SAMPLE


def pwl(points, end=END):
    time = timeline(end)
    return time, np.interp(time, *zip(*points))


def droop(start, final, peak, tau, end=END):
    """Linear from start to peak over the edge, then an exponential return to final."""
    time, values = pwl([(0, start), (EDGE_START, start), (PEAK_TIME, peak)], end)
    tail = time >= PEAK_TIME
    values[tail] = final + (peak - final) * np.exp(-(time[tail] - PEAK_TIME) / tau)
    return time, values


def droop_recovery_us(final, peak, tau, band=0.01):
    return (EDGE + tau * math.log(abs(peak - final) / (band * final))) * 1e6


def write_case(folder, rise, fall, vout0=VOUT0, vout1=VOUT1, iin1=0.1005, iload1=0.1, **point):
    """Both edges and op.dat, with any further operating-point values given by name."""
    for name, (time, values, *probes) in (("rise.dat", rise), ("fall.dat", fall)):
        data.write(folder / name, "time", time, {"v(vout)": values, **(probes[0] if probes else {})})
    point = {"vout0": vout0, "vout1": vout1, "iin1": iin1, "iload1": iload1, **point}
    data.write(folder / "op.dat", "in", [3.3], {name: [value] for name, value in point.items()})


def quiet_rise():
    return droop(VOUT0, VOUT1, VOUT1 - 0.03, 100e-9)


def quiet_fall():
    return droop(VOUT1, VOUT0, VOUT0 + 0.03, 100e-9)


# excursions

def ringing(start, final, main, ring, sign):
    """PWL edge: main excursion from start, then a ring-back past final, both in mV; sign -1 droops first."""
    return pwl([(0, start), (EDGE_START, start), (PEAK_TIME, start + sign * main * 1e-3),
                (PEAK_TIME + 200e-9, final - sign * ring * 1e-3), (PEAK_TIME + 400e-9, final)])


@pytest.mark.parametrize("excursions, largest", [
    ((90, 20, 60, 10), "rise_undershoot_mv"),
    ((60, 20, 90, 10), "fall_overshoot_mv"),
    ((60, 95, 50, 10), "rise_overshoot_mv"),
    ((60, 20, 50, 95), "fall_undershoot_mv"),
])
def test_each_excursion_by_hand_and_largest_wins(tmp_path, capsys, excursions, largest):
    rise_main, rise_ring, fall_main, fall_ring = excursions
    write_case(tmp_path, ringing(VOUT0, VOUT1, rise_main, rise_ring, -1),
               ringing(VOUT1, VOUT0, fall_main, fall_ring, 1))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_undershoot_mv"] == pytest.approx(rise_main, abs=1e-6)
    assert printed["rise_overshoot_mv"] == pytest.approx(rise_ring, abs=1e-6)
    assert printed["fall_overshoot_mv"] == pytest.approx(fall_main, abs=1e-6)
    assert printed["fall_undershoot_mv"] == pytest.approx(fall_ring, abs=1e-6)
    assert printed["peak_dev_mv"] == printed[largest] == max(excursions)


def early_and_late(start, final, early, main, ring, sign):
    """PWL edge that first moves the wrong way by early mV, then sign x main mV, then rings back."""
    return pwl([(0, start), (EDGE_START, start), (EDGE_START + 40e-9, start - sign * early * 1e-3),
                (PEAK_TIME, start + sign * main * 1e-3), (PEAK_TIME + 200e-9, final - sign * ring * 1e-3),
                (PEAK_TIME + 400e-9, final)])


@pytest.mark.parametrize("early, ring", [(132, 20), (50, 80), (80, 50)])
def test_excursion_before_the_main_one_counts(tmp_path, capsys, early, ring):
    write_case(tmp_path, early_and_late(VOUT0, VOUT1, early, 90, ring, -1),
               early_and_late(VOUT1, VOUT0, early, 60, ring, 1))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_overshoot_mv"] == pytest.approx(max(early, ring), abs=1e-6)
    assert printed["fall_undershoot_mv"] == pytest.approx(max(early, ring), abs=1e-6)
    assert printed["peak_dev_mv"] == pytest.approx(max(early, ring, 90), abs=1e-6)


def test_no_ringback_reads_zero_not_the_dc_shift(tmp_path, capsys):
    write_case(tmp_path, quiet_rise(), quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_overshoot_mv"] == 0
    assert printed["fall_undershoot_mv"] == 0
    assert printed["rise_undershoot_mv"] == pytest.approx((VOUT0 - VOUT1 + 0.03) * 1e3, abs=1e-6)
    assert printed["fall_overshoot_mv"] == pytest.approx((VOUT0 + 0.03 - VOUT1) * 1e3, abs=1e-6)


@pytest.mark.parametrize("undershoot_mv", [149, 151])
def test_peak_deviation_either_side_of_150(tmp_path, capsys, undershoot_mv):
    rise = droop(VOUT0, VOUT1, VOUT0 - undershoot_mv * 1e-3, 150e-9)
    write_case(tmp_path, rise, quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["peak_dev_mv"] == pytest.approx(undershoot_mv, abs=1e-6)
    assert (printed["peak_dev_mv"] <= 150) == (undershoot_mv < 150)


# recovery

def test_recovery_of_both_edges_by_hand(tmp_path, capsys):
    rise = droop(VOUT0, VOUT1, VOUT1 - 0.06, 300e-9)
    fall = droop(VOUT1, VOUT0, VOUT1 + 0.07, 200e-9)
    write_case(tmp_path, rise, fall)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    # 0.1 us + 0.3 us x ln(60 / 24.95) and 0.1 us + 0.2 us x ln(65 / 25)
    assert printed["rise_recovery_us"] == pytest.approx(0.36324, abs=1e-4)
    assert printed["fall_recovery_us"] == pytest.approx(0.29110, abs=1e-4)
    assert printed["recovery_us"] == printed["rise_recovery_us"]
    assert printed["rise_settled"] == printed["fall_settled"] == 1


def test_slow_tail_crosses_the_band_late(tmp_path, capsys):
    # 40 mV decaying with 3 us is still 30 mV at 1 us: it enters the 24.95 mV band at
    # 0.1 us + 3 us x ln(40 / 24.95) = 1.5159 us
    rise = droop(VOUT0, VOUT1, VOUT1 - 0.04, 3e-6)
    write_case(tmp_path, rise, quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_recovery_us"] == pytest.approx(1.5159, abs=1e-3)
    assert printed["recovery_us"] > 1
    assert printed["rise_settled"] == 1


def test_output_that_stays_in_band_recovers_at_once(tmp_path, capsys):
    rise = droop(VOUT0, VOUT1, VOUT1 - 0.01, 100e-9)
    write_case(tmp_path, rise, quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_recovery_us"] == 0


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("recovery_us", [0.98, 1.02])
def test_recovery_either_side_of_1us(tmp_path, capsys, edge, recovery_us):
    start, final, sign = (VOUT0, VOUT1, -1) if edge == "rise" else (VOUT1, VOUT0, 1)
    peak = final + sign * 0.08
    tau = (recovery_us * 1e-6 - EDGE) / math.log(0.08 / (0.01 * final))
    slow = droop(start, final, peak, tau)
    rise, fall = (slow, quiet_fall()) if edge == "rise" else (quiet_rise(), slow)
    write_case(tmp_path, rise, fall)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed[f"{edge}_recovery_us"] == pytest.approx(droop_recovery_us(final, peak, tau), abs=1e-4)
    assert printed["recovery_us"] == printed[f"{edge}_recovery_us"]
    assert (printed["recovery_us"] <= 1) == (recovery_us < 1)


@pytest.mark.parametrize("rise_tau, fall_tau, longer", [(150e-9, 300e-9, "fall"), (300e-9, 150e-9, "rise")])
def test_longer_recovery_in_either_order(tmp_path, capsys, rise_tau, fall_tau, longer):
    write_case(tmp_path, droop(VOUT0, VOUT1, VOUT1 - 0.08, rise_tau), droop(VOUT1, VOUT0, VOUT0 + 0.08, fall_tau))
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_recovery_us"] != pytest.approx(printed["fall_recovery_us"], rel=0.1)
    assert printed["recovery_us"] == printed[f"{longer}_recovery_us"]


def test_unsettled_edge_reads_lower_bound_and_succeeds(tmp_path, capsys):
    fall = pwl([(0, VOUT1), (EDGE_START, VOUT1), (PEAK_TIME, VOUT0 + 0.06), (PEAK_TIME + 1e-6, VOUT0 + 0.03)])
    write_case(tmp_path, quiet_rise(), fall)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["fall_settled"] == 0
    assert printed["fall_recovery_us"] == pytest.approx((END - EDGE_START) * 1e6, abs=1e-6)
    assert printed["recovery_us"] == printed["fall_recovery_us"]
    assert printed["rise_settled"] == 1
    assert "lower bound" in err


def test_oscillation_that_ends_inside_the_band_is_not_settled(tmp_path, capsys):
    # 50 mV at 2 MHz around vout1 to the end of the trace, whose last sample falls on vout1
    time, values = quiet_rise()
    tail = time >= PEAK_TIME
    values[tail] = VOUT1 + 0.05 * np.sin(2 * np.pi * 2e6 * (time[tail] - END))
    assert abs(values[-1] - VOUT1) < 1e-9
    write_case(tmp_path, (time, values), quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["rise_settled"] == 0
    assert printed["rise_recovery_us"] == pytest.approx((END - EDGE_START) * 1e6, abs=1e-6)
    assert printed["recovery_us"] > 1
    assert "lower bound" in err


# inputs that cannot be judged

@pytest.mark.parametrize("offset, fails", [(0.5e-3, False), (1.5e-3, True)])
def test_edge_must_start_settled(tmp_path, capsys, offset, fails):
    time, values = quiet_rise()
    values[time < EDGE_START / 2] += offset
    write_case(tmp_path, (time, values), quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert (code != 0) == fails
    if fails:
        assert "does not start settled" in err


def test_short_trace_fails(tmp_path, capsys):
    end = EDGE_START + EDGE + 3.9e-6
    write_case(tmp_path, droop(VOUT0, VOUT1, VOUT1 - 0.05, 100e-9, end), quiet_fall())
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert "rise.dat: the trace ends" in err


def test_no_quiescent_current_fails(tmp_path, capsys):
    write_case(tmp_path, quiet_rise(), quiet_fall(), iin1=0.1, iload1=0.1)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert "no quiescent current" in err


# figure of merit

def test_output_that_never_moves_fails(tmp_path, capsys):
    flat = pwl([(0, VOUT0), (END, VOUT0)])
    write_case(tmp_path, flat, flat, vout1=VOUT0)
    code, printed, err = run(tmp_path, capsys)
    assert code != 0
    assert printed == {}
    assert "peak deviation is 0" in err


# 200 pF x 100.4 mV x 0.882 mA / (0.1 A)^2 = 1.771056 ps; 100 pF and 0.4 A give 0.0553455 ps
@pytest.mark.parametrize("options, expected_ps", [
    ((), 1.771056),
    (("--cl", "100e-12", "--step", "0.4"), 0.0553455),
])
def test_figure_of_merit_by_hand(tmp_path, capsys, options, expected_ps):
    write_case(tmp_path, droop(VOUT0, VOUT1, VOUT0 - 0.1004, 100e-9), quiet_fall(), iin1=0.100882)
    code, printed, err = run(tmp_path, capsys, *options)
    assert code == 0, err
    assert printed["peak_dev_mv"] == pytest.approx(100.4, abs=1e-6)
    assert printed["iq_full_ua"] == pytest.approx(882, rel=1e-6)
    assert printed["fom_ps"] == pytest.approx(expected_ps, rel=1e-5)


@pytest.mark.parametrize("quiescent, passes", [(0.99e-3, True), (1.01e-3, False)])
def test_figure_of_merit_either_side_of_1ps(tmp_path, capsys, quiescent, passes):
    # 200 pF x 50 mV x 1 mA / (0.1 A)^2 = 1 ps
    write_case(tmp_path, droop(VOUT0, VOUT1, VOUT0 - 0.05, 100e-9), quiet_fall(), iin1=0.1 + quiescent)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    assert printed["fom_ps"] == pytest.approx(quiescent * 1e3, rel=1e-5)
    assert (printed["fom_ps"] <= 1) == passes


# probes

def test_probe_columns_at_0_5_10_20ns(tmp_path, capsys):
    time, values = quiet_rise()
    gate = 1.2 + np.clip(time - EDGE_START, 0, None) * 1e6
    rise = (time, values, {"v(xdut.vpg)": gate})
    time, values = quiet_fall()
    tail = 20e-6 - np.clip(time - EDGE_START, 0, None) * 1e2
    fall = (time, values, {"i(vtail)": tail})
    write_case(tmp_path, rise, fall)
    code, printed, err = run(tmp_path, capsys)
    assert code == 0, err
    for delay in (0, 5, 10, 20):
        assert printed[f"rise_v_xdut_vpg_at_{delay}ns"] == pytest.approx(1.2 + delay * 1e-3, abs=1e-9)
        assert printed[f"fall_i_vtail_at_{delay}ns"] == pytest.approx(20e-6 - delay * 1e-7, rel=1e-5)
    assert not any(name.startswith("fall_v_xdut") for name in printed)
