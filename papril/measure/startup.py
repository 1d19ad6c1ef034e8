"""Start-up time of VOUT from the start of the VIN ramp."""
import sys

from papril.measure import data, trace

FILE = "startup.dat"
OUTPUT = "v(vout)"
SUPPLY = "v(vin)"


def measure(folder, args):
    """Figures of startup.dat (time from the ramp start at 0, v(vout), v(vin)):

        startup_us       from t = 0 until VOUT enters and stays within band x target of target;
                         the trace length when VOUT has not stayed within that band for the
                         last 10 us
        startup_settled  1, or 0 when it has not (dead, latched near VIN, settled elsewhere or
                         oscillating); the run still succeeds

    The band is around the target, not the final value, so an output that settles elsewhere
    fails. Fails when the trace is shorter than --min-length, since an unsettled output reads
    the trace length and that must fail the limit.
    """
    table = data.read(folder / FILE)
    time, vout, vin = table.scale, table.real(OUTPUT), table.real(SUPPLY)
    if time[0] != 0:
        raise data.MeasureError(f"{table.path}: the trace starts at {time[0]:.4g} s, not at the ramp start 0")
    if time[-1] < args.min_length * (1 - 1e-9):
        raise data.MeasureError(f"{table.path}: the trace ends at {time[-1]:.4g} s, "
                                f"before {args.min_length:.4g} s")

    # A 10 us hold is what a start-up within the 50 us limit always has in a 60 us trace.
    hold = 10e-6
    startup, settled = trace.settling(time, vout, args.target, args.band * args.target, hold=hold)
    if not settled:
        print(f"VOUT ends at {vout[-1]:.6g} V with VIN at {vin[-1]:.6g} V and is not within "
              f"{args.target:g} V +- {args.band:.2%} for the last {hold * 1e6:g} us of the trace",
              file=sys.stderr)
    return {"startup_us": startup * 1e6, "startup_settled": int(settled)}


def main(argv=None):
    parser = data.parser("papril.measure.startup", __doc__, measure.__doc__)
    parser.add_argument("--target", type=data.positive, default=2.5, help="nominal VOUT in V (default 2.5)")
    parser.add_argument("--band", type=data.positive, default=0.01,
                        help="settling band as a fraction of the target (default 0.01)")
    parser.add_argument("--min-length", type=data.positive, default=60e-6,
                        help="shortest trace accepted in s (default 60e-6)")
    return data.run(measure, parser, argv)


if __name__ == "__main__":
    sys.exit(main())
