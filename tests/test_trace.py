import math

import numpy as np
import pytest

from papril.measure import trace

FINAL = 2.5
BAND = 0.025
SAMPLE = 1e-9
HOLD = 1e-6


def timeline(end, sample=SAMPLE):
    return np.arange(round(end / sample) + 1) * sample


def oscillation(time, amplitude=0.05, frequency=2e6):
    return FINAL + amplitude * np.sin(2 * np.pi * frequency * time)


# oscillations

def test_oscillation_that_ends_inside_is_not_settled():
    # 5 us is ten whole periods, so the last sample lands on 2.5 V
    time = timeline(5e-6)
    values = oscillation(time)
    assert abs(values[-1] - FINAL) < 1e-9
    recovery, settled = trace.settling(time, values, FINAL, BAND, 0.2e-6, HOLD)
    assert not settled
    assert recovery == pytest.approx(4.8e-6)


@pytest.mark.parametrize("end", [5.02e-6, 5.23e-6, 5.48e-6])
def test_oscillation_is_not_settled_at_any_phase_inside_the_band(end):
    time = timeline(end)
    values = oscillation(time)
    assert abs(values[-1] - FINAL) <= BAND
    recovery, settled = trace.settling(time, values, FINAL, BAND, hold=HOLD)
    assert not settled
    assert recovery == pytest.approx(end)


def test_late_excursion_within_one_period_of_the_end_is_not_settled():
    # ringing that decays into the band, then one swing out from 4.2 to 4.3 us, within a period of the end
    time = timeline(4.5e-6)
    values = FINAL + 0.08 * np.exp(-time / 300e-9) * np.cos(2 * np.pi * 2e6 * time)
    values[(time > 4.2e-6) & (time < 4.3e-6)] = FINAL + 0.03
    assert np.all(np.abs(values[time >= 4.3e-6] - FINAL) <= BAND)
    recovery, settled = trace.settling(time, values, FINAL, BAND, hold=HOLD)
    assert not settled
    assert recovery == pytest.approx(4.5e-6)


def test_ringing_that_decays_early_is_settled():
    # the envelope 80 mV x exp(-t / 300 ns) reaches 25 mV at 300 ns x ln(3.2) = 349 ns
    time = timeline(4.5e-6)
    values = FINAL + 0.08 * np.exp(-time / 300e-9) * np.cos(2 * np.pi * 2e6 * time)
    recovery, settled = trace.settling(time, values, FINAL, BAND, hold=HOLD)
    assert settled
    assert 0.25e-6 < recovery <= 300e-9 * math.log(3.2)


# the hold

def step_back(time, exit_time):
    """30 mV above final up to half a sample before exit_time and 20 mV above from half a sample after."""
    return np.interp(time, [exit_time - SAMPLE / 2, exit_time + SAMPLE / 2], [FINAL + 0.03, FINAL + 0.02])


@pytest.mark.parametrize("last, settled", [(2999, False), (3000, False), (3001, True), (3002, True)])
def test_settled_only_after_the_hold(last, settled):
    # the last exit is at 2000.5 ns, so the trace stays inside for the hold -1.5, -0.5, +0.5 and +1.5 samples
    exit_time = 2000.5 * SAMPLE
    time = np.arange(last + 1) * SAMPLE
    recovery, result = trace.settling(time, step_back(time, exit_time), FINAL, BAND, hold=HOLD)
    assert result is settled
    assert recovery == pytest.approx(exit_time if settled else time[-1], abs=1e-15)


def test_hold_counts_from_the_interpolated_exit():
    # 100 ns samples: the exit at 2.05 us lies between two of them
    time = timeline(3.1e-6, 100e-9)
    values = np.interp(time, [0, 2e-6, 2.1e-6, 3.1e-6], [FINAL + 0.03, FINAL + 0.03, FINAL + 0.02, FINAL + 0.02])
    for hold, settled in ((1.04e-6, True), (1.06e-6, False)):
        recovery, result = trace.settling(time, values, FINAL, BAND, hold=hold)
        assert result is settled
        assert recovery == pytest.approx(2.05e-6 if settled else 3.1e-6)


def test_exit_is_interpolated_below_the_band_too():
    time = timeline(3e-6, 100e-9)
    values = np.interp(time, [0, 1e-6, 1.1e-6, 3e-6], [FINAL - 0.035, FINAL - 0.035, FINAL - 0.015, FINAL])
    recovery, settled = trace.settling(time, values, FINAL, BAND, hold=HOLD)
    assert settled
    assert recovery == pytest.approx(1.05e-6)


def test_recovery_counts_from_start():
    time = timeline(4.5e-6)
    values = step_back(time, 1.2005e-6)
    recovery, settled = trace.settling(time, values, FINAL, BAND, 0.2e-6, HOLD)
    assert settled
    assert recovery == pytest.approx(1.0005e-6)


# never out, ends out, too short

def test_output_that_never_leaves_the_band_recovers_at_once():
    time = timeline(3e-6)
    values = FINAL + 0.02 * np.sin(2 * np.pi * 2e6 * time)
    assert trace.settling(time, values, FINAL, BAND, hold=HOLD) == (0.0, True)


def test_samples_before_start_do_not_count():
    time = timeline(3e-6)
    values = np.where(time < 0.5e-6, FINAL + 0.1, FINAL)
    assert trace.settling(time, values, FINAL, BAND, 0.5e-6, HOLD) == (0.0, True)


@pytest.mark.parametrize("last", [FINAL + 0.026, FINAL - 0.026])
def test_trace_that_ends_outside_reads_the_lower_bound(last):
    time = timeline(3e-6)
    values = np.full_like(time, FINAL)
    values[-1] = last
    recovery, settled = trace.settling(time, values, FINAL, BAND, 0.2e-6, HOLD)
    assert not settled
    assert recovery == pytest.approx(2.8e-6)


def test_value_on_the_band_edge_is_inside():
    time = timeline(2e-6)
    values = np.full_like(time, FINAL - BAND)
    assert trace.settling(time, values, FINAL, BAND, hold=HOLD) == (0.0, True)


@pytest.mark.parametrize("end", [0.5e-6, 0.999e-6])
def test_trace_shorter_than_the_hold_is_not_settled(end):
    time = timeline(end)
    recovery, settled = trace.settling(time, np.full_like(time, FINAL), FINAL, BAND, hold=HOLD)
    assert not settled
    assert recovery == pytest.approx(end)


@pytest.mark.parametrize("end, settled", [(1.5e-6, False), (1.7e-6, True)])
def test_default_hold_is_1us(end, settled):
    time = timeline(end)
    recovery, result = trace.settling(time, step_back(time, 0.6005e-6), FINAL, BAND)
    assert result is settled
    assert recovery == pytest.approx(0.6005e-6 if settled else end)


# inputs that cannot be judged

def garbled(how):
    time = timeline(2e-6, 10e-9)
    values = np.full_like(time, FINAL)
    if how == "nan in values":
        values[50] = np.nan
    elif how == "inf in values":
        values[-1] = np.inf
    elif how == "nan in time":
        time[50] = np.nan
    elif how == "time repeats":
        time[50] = time[49]
    elif how == "time falls":
        time = time[::-1].copy()
    elif how == "empty":
        time, values = np.array([]), np.array([])
    elif how == "lengths differ":
        values = values[:-1]
    elif how == "two dimensional":
        time, values = np.stack([time, time]), np.stack([values, values])
    elif how == "start after the end":
        return time, values, {"start": 3e-6}
    elif how == "zero band":
        return time, values, {"tolerance": 0.0}
    elif how == "nan band":
        return time, values, {"tolerance": np.nan}
    elif how == "nan final":
        return time, values, {"final": np.nan}
    elif how == "negative hold":
        return time, values, {"hold": -1e-6}
    return time, values, {}


@pytest.mark.parametrize("how", ["nan in values", "inf in values", "nan in time", "time repeats", "time falls",
                                 "empty", "lengths differ", "two dimensional", "start after the end",
                                 "zero band", "nan band", "nan final", "negative hold"])
def test_input_that_cannot_be_judged_raises(how):
    time, values, changed = garbled(how)
    arguments = {"final": FINAL, "tolerance": BAND, "start": 0.0, "hold": 0.5e-6, **changed}
    with pytest.raises(ValueError):
        trace.settling(time, values, **arguments)
