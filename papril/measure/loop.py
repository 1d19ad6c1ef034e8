"""Phase and gain margin of a loop broken by a Tian double-injection probe."""
import sys

import numpy as np

from papril.measure import data, trace

VOLTAGE_RUN = "tian_v.dat"
CURRENT_RUN = "tian_i.dat"
SENSE = "v(vsense)"
PROBE = "i(vtian)"


def loop_gain(v1, i2):
    with np.errstate(divide="ignore", invalid="ignore"):
        tv = -(1 + v1) / v1
        ti = -i2 / (1 + i2)
        return (tv * ti - 1) / (tv + ti + 2)


def unwrapped_phase(gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if phase[0] <= -180:
        phase += 360
    elif phase[0] > 180:
        phase -= 360
    return phase


def wrapped(degrees):
    return 180 - (180 - degrees) % 360


def margins(frequency, gain):
    """Figures of a loop gain T on a rising frequency sweep:

        pm_deg            180 - |phase of T| at each unity-gain crossing, the phase wrapped
                          into (-180, 180]: the angle from T to -1; the smallest
        gain_margin_db    -20 log10|T| where the phase crosses -180 + 360k, the smallest;
                          with no such crossing, -20 log10|T| at the highest frequency
        gain_margin_note  1 when gain_margin_db is that lower bound, 0 when it is measured
        ugf_hz            the highest unity-gain crossing
        crossings         the number of unity-gain crossings

    The phase is unwrapped from the lowest frequency, whose phase lies in (-180, 180] and must
    be within 90 degrees of 0. Crossings are interpolated linearly in log frequency. Fails when
    |T| never crosses 1 or is above 1 at the highest frequency.

    The margin wraps the phase because the LDO's loop gain, with the error amplifier and the
    fast loop sharing the break, turns upward through +180 degrees below crossover, where the
    unwrapped phase would read 360 degrees too high. It takes the angle to -1 either way round,
    so a phase that leads to near +180 reads as little margin, not as nearly 360. A loop whose
    phase lags past -180 at crossover wraps too, so a second encirclement reads as a positive
    margin here and shows only in gain_margin_db.
    """
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise data.MeasureError("the loop gain is zero or not finite at some frequency")
    db = 20 * np.log10(np.abs(gain))
    phase = unwrapped_phase(gain)
    log_frequency = np.log10(frequency)
    if abs(phase[0]) > 90:
        raise data.MeasureError(f"the loop gain has phase {phase[0]:.1f} deg at {frequency[0]:.4g} Hz, "
                                "not near 0: positive feedback, a reversed probe or a sweep that starts too high")
    if db[-1] > 0:
        raise data.MeasureError(f"|T| is {db[-1]:.2f} dB at {frequency[-1]:.4g} Hz, the end of the sweep; "
                                "extend the sweep")

    # unity-gain crossings
    unity = trace.crossings(db, 0.0)
    if not unity:
        raise data.MeasureError("|T| never crosses 1 within the sweep")
    pm = min(180 - abs(wrapped(trace.at(position, phase))) for position in unity)

    # phase crossings of -180 + 360k
    turns = (phase + 180) / 360
    bands = np.floor(turns)
    positions = []
    for k in np.flatnonzero(bands[1:] != bands[:-1]):
        for level in range(int(min(bands[k], bands[k + 1])) + 1, int(max(bands[k], bands[k + 1])) + 1):
            positions.append(k + (level - turns[k]) / (turns[k + 1] - turns[k]))
    if positions:
        gm, note = min(-trace.at(position, db) for position in positions), 0
    else:
        gm, note = -db[-1], 1

    return {
        "pm_deg": pm,
        "gain_margin_db": gm,
        "gain_margin_note": note,
        "ugf_hz": 10 ** trace.at(unity[-1], log_frequency),
        "crossings": len(unity),
    }


def measure(folder, args):
    return probed(folder)


def probed(folder, voltage_name=VOLTAGE_RUN, current_name=CURRENT_RUN):
    """Loop gain from tian_v.dat (Vtian at ac 1, Itian at 0) and tian_i.dat (Vtian at 0, Itian
    at ac 1), or the two files named, each with the columns frequency, v(vsense) and i(vtian),
    both complex, of

        Vtian vout vsense dc 0 ac 0
        Itian 0 vsense dc 0 ac 0

    With v1 = v(vsense) of the first run and i2 = i(vtian) of the second (from vout to vsense
    through the source), Tv = -(1 + v1)/v1, Ti = -i2/(1 + i2) and T = (Tv*Ti - 1)/(Tv + Ti + 2),
    positive real at DC for negative feedback.
    """
    voltage_run = data.read(folder / voltage_name)
    current_run = data.read(folder / current_name)
    frequency = voltage_run.scale
    if len(current_run.scale) != len(frequency) or not np.allclose(current_run.scale, frequency,
                                                                     rtol=1e-6, atol=0):
        raise data.MeasureError(f"{voltage_name} and {current_name} have different frequencies")
    if frequency[0] <= 0:
        raise data.MeasureError(f"{voltage_name}: frequencies must be positive")
    return margins(frequency, loop_gain(voltage_run.complex(SENSE), current_run.complex(PROBE)))


def main(argv=None):
    return data.run(measure, data.parser("papril.measure.loop", __doc__, probed.__doc__, margins.__doc__), argv)


if __name__ == "__main__":
    sys.exit(main())
