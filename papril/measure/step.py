"""Load-step figures of VOUT: deviation, recovery and the transient figure of merit."""
import re
import sys

import numpy as np

from papril.measure import data, fom, trace

RISE = "rise.dat"
FALL = "fall.dat"
OPERATING_POINT = "op.dat"
OUTPUT = "v(vout)"
PROBE_TIMES_NS = (0, 5, 10, 20)


def edge(table, prefix, start, final, args):
    """Figures of one edge that starts at the DC value start and settles to the DC value final.

    rise (0 to 100 mA, from vout0 to vout1):
        rise_undershoot_mv  vout0 - min VOUT, measured from the start value
        rise_overshoot_mv   max VOUT after that minimum - vout1, the ring-back against the final value
    fall (100 to 0 mA, from vout1 to vout0):
        fall_overshoot_mv   max VOUT - vout1, measured from the start value
        fall_undershoot_mv  vout0 - min VOUT after that maximum, the ring-back against the final value
    Only samples from the edge start on count, and a negative deviation reads 0. The ring-back is
    taken after the main excursion against the final value, since from the edge start on it
    would count the DC shift of the load regulation, and before it against the start value.

        PREFIX_recovery_us  from the edge start until VOUT enters and stays within band x |final|
                            of final, 0 if it never leaves; the last exit is interpolated
        PREFIX_settled      1 when VOUT stays within the band for at least the last 1 us of the
                            trace, else 0: the recovery then reads the lower bound (trace end -
                            edge start), and the run still succeeds
        PREFIX_COLUMN_at_Nns  each further column at 0, 5, 10 and 20 ns after the edge start

    Fails when any sample before the edge start lies more than start-tolerance from start, or
    when the trace ends before edge start + edge + tail.
    """
    time, vout = table.scale, table.real(OUTPUT)
    need = args.edge_start + args.edge + args.tail
    if time[-1] < need * (1 - 1e-9):
        raise data.MeasureError(f"{table.path}: the trace ends at {time[-1]:.4g} s, before {need:.4g} s")
    before = time < args.edge_start
    if not before.any():
        raise data.MeasureError(f"{table.path}: no sample before the edge start at {args.edge_start:.4g} s")
    drift = np.max(np.abs(vout[before] - start))
    if drift > args.start_tolerance:
        raise data.MeasureError(f"{table.path}: VOUT is {drift * 1e3:.3g} mV from its DC start value "
                                f"{start:.6g} V before the edge; the edge does not start settled")

    # excursions
    after = vout[time >= args.edge_start]
    # An excursion the other way before the main one counts too, against the start: a fast path
    # that overshoots early in the edge must not hide behind the later dip.
    if prefix == "rise":
        extreme = int(np.argmin(after))
        excursion = ("rise_undershoot_mv", start - after[extreme])
        ring_back = ("rise_overshoot_mv", max(np.max(after[extreme:]) - final, np.max(after[:extreme + 1]) - start))
    else:
        extreme = int(np.argmax(after))
        excursion = ("fall_overshoot_mv", after[extreme] - start)
        ring_back = ("fall_undershoot_mv", max(final - np.min(after[extreme:]), start - np.min(after[:extreme + 1])))
    figures = {name: max(value, 0.0) * 1e3 for name, value in (excursion, ring_back)}

    # recovery
    # The 1 us hold equals the recovery limit and leaves 3 us of the tail spare. It catches
    # ringing through the band faster than 1 MHz that happens to end on an inside sample.
    hold = 1e-6
    recovery, settled = trace.settling(time, vout, final, args.band * abs(final), args.edge_start, hold)
    if not settled:
        print(f"{prefix}: VOUT ends at {vout[-1]:.6g} V and is not within {final:.6g} V +- {args.band:.2%} "
              f"for the last {hold * 1e6:g} us of the trace; the recovery is a lower bound", file=sys.stderr)
    figures[f"{prefix}_recovery_us"] = recovery * 1e6
    figures[f"{prefix}_settled"] = int(settled)

    # probes
    for name in table.columns:
        if name == OUTPUT:
            continue
        values = table.real(name)
        label = re.sub(r"\W+", "_", name).strip("_")
        for delay in PROBE_TIMES_NS:
            key = f"{prefix}_{label}_at_{delay}ns"
            if key in figures:
                raise data.MeasureError(f"{table.path}: two columns print as {key}")
            figures[key] = float(np.interp(args.edge_start + delay * 1e-9, time, values))
    return figures


def measure(folder, args):
    """Figures of rise.dat and fall.dat (time, v(vout) and any further real columns) with the DC
    values vout0, vout1, iin1 and iload1 of the one-row op.dat (VOUT at 0 and 100 mA, current
    drawn from VIN and load current at 100 mA, both positive):

        peak_dev_mv   the largest of the four excursions
        recovery_us   the longer recovery of the two edges
        iq_full_ua    I_Q = iin1 - iload1 > 0, the quiescent current at 100 mA
        fom_ps        cl x peak deviation x I_Q / step^2 (papril.measure.fom)

    Fails when all four excursions read 0, since the output then never answered the step.
    """
    point = data.read(folder / OPERATING_POINT, sweep=False)
    vout0, vout1 = point.value("vout0"), point.value("vout1")
    quiescent = point.value("iin1") - point.value("iload1")
    if quiescent <= 0:
        raise data.MeasureError(f"{point.path}: iin1 - iload1 = {quiescent:.4g} A, no quiescent current")

    rise = edge(data.read(folder / RISE), "rise", vout0, vout1, args)
    fall = edge(data.read(folder / FALL), "fall", vout1, vout0, args)
    peak = max(rise["rise_undershoot_mv"], rise["rise_overshoot_mv"],
               fall["fall_overshoot_mv"], fall["fall_undershoot_mv"])
    summary = {
        "peak_dev_mv": peak,
        "recovery_us": max(rise["rise_recovery_us"], fall["fall_recovery_us"]),
        "iq_full_ua": quiescent * 1e6,
        "fom_ps": fom.fom_ps(args.cl, peak * 1e-3, quiescent, args.step),
    }
    return {**rise, **fall, **summary}


def options(parser):
    """The edge, load and settling options that measure reads."""
    parser.add_argument("--edge-start", type=data.positive, default=0.2e-6, help="edge start in s (default 0.2e-6)")
    parser.add_argument("--edge", type=data.positive, default=100e-9, help="edge duration in s (default 100e-9)")
    parser.add_argument("--tail", type=data.positive, default=4e-6,
                        help="trace needed after the edge in s (default 4e-6)")
    parser.add_argument("--step", type=data.positive, default=0.1, help="load step in A (default 0.1)")
    parser.add_argument("--cl", type=data.positive, default=200e-12, help="load capacitance in F (default 200e-12)")
    parser.add_argument("--band", type=data.positive, default=0.01,
                        help="settling band as a fraction of the final value (default 0.01)")
    parser.add_argument("--start-tolerance", type=data.positive, default=1e-3,
                        help="largest distance in V of VOUT from its start value before the edge (default 1e-3)")
    return parser


def main(argv=None):
    parser = options(data.parser("papril.measure.step", __doc__, measure.__doc__, edge.__doc__))
    return data.run(measure, parser, argv)


if __name__ == "__main__":
    sys.exit(main())
