"""Error of VOUT from 2 x VREF shortly after a slow VIN ramp."""
import sys

import numpy as np

from papril.measure import data

FILE = "startup_slow.dat"
OUTPUT = "v(vout)"
SUPPLY = "v(vin)"
REFERENCE = "v(vref)"


def measure(folder, args):
    """Figures of startup_slow.dat (time, v(vout), v(vin), v(vref)):

        vout_error_pct  100 x (VOUT / (2 x VREF) - 1) at ramp end + delay, both read from the
                        trace and linear between samples; a dead output reads -100 and one
                        latched at VIN reads VIN / (2 x VREF) - 1 (+44 at 3.6 V)

    Fails when the trace ends before ramp end + delay, or when VIN still moves after the ramp
    end (the bench's ramp is longer than --ramp-end).
    """
    table = data.read(folder / FILE)
    time, vout, vin, vref = table.scale, table.real(OUTPUT), table.real(SUPPLY), table.real(REFERENCE)
    when = args.ramp_end + args.delay
    if time[-1] < when * (1 - 1e-9):
        raise data.MeasureError(f"{table.path}: the trace ends at {time[-1]:.4g} s, before {when:.4g} s")

    settled = vin[time >= args.ramp_end * (1 - 1e-9)]
    if settled.size == 0 or np.ptp(settled) > 1e-3 * abs(settled[-1]):
        raise data.MeasureError(f"{table.path}: VIN still moves after the ramp end at {args.ramp_end:.4g} s")

    reference = float(np.interp(when, time, vref))
    if not reference > 0:
        raise data.MeasureError(f"{table.path}: VREF is {reference:.4g} V at {when:.4g} s")
    output = float(np.interp(when, time, vout))
    return {"vout_error_pct": (output / (2 * reference) - 1) * 100}


def main(argv=None):
    parser = data.parser("papril.measure.startup_slow", __doc__, measure.__doc__)
    parser.add_argument("--ramp-end", type=data.positive, default=10e-3,
                        help="end of the VIN ramp in s (default 10e-3)")
    parser.add_argument("--delay", type=data.positive, default=50e-6,
                        help="time after the ramp end at which VOUT is read, in s (default 50e-6)")
    return data.run(measure, parser, argv)


if __name__ == "__main__":
    sys.exit(main())
