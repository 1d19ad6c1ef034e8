"""Open-loop gain and unity-gain frequency of the error amplifier."""
import sys

import numpy as np

from papril.measure import data, trace

FILE = "ea.dat"
OUTPUT = "v(out)"


def measure(folder, args):
    """Figures of ea.dat (frequency, v(out) complex, with ac 1 on the input):

        gain_db  20 log10|v(out)| at the lowest frequency
        ugf_hz   the lowest frequency where |v(out)| crosses 1, interpolated in log frequency;
                 left out, with a note on stderr, when it does not cross

    Fails unless the two lowest frequencies agree within --flat dB, since the sweep has not
    reached the flat DC gain otherwise.
    """
    table = data.read(folder / FILE)
    magnitude = np.abs(table.complex(OUTPUT))
    if np.any(magnitude == 0):
        raise data.MeasureError(f"{table.path}: {OUTPUT} is zero at some frequency")
    db = 20 * np.log10(magnitude)
    if abs(db[1] - db[0]) > args.flat:
        raise data.MeasureError(f"{table.path}: the gain changes by {db[1] - db[0]:.3g} dB between the two lowest "
                                f"frequencies, more than {args.flat:g} dB; start the sweep lower")

    figures = {"gain_db": float(db[0])}
    unity = trace.crossings(db, 0.0)
    if unity:
        figures["ugf_hz"] = 10 ** trace.at(unity[0], np.log10(table.scale))
    else:
        print(f"|{OUTPUT}| does not cross 1 within the sweep; no ugf_hz", file=sys.stderr)
    return figures


def main(argv=None):
    parser = data.parser("papril.measure.ea", __doc__, measure.__doc__)
    parser.add_argument("--flat", type=data.positive, default=0.1,
                        help="largest gain change in dB between the two lowest frequencies (default 0.1)")
    return data.run(measure, parser, argv)


if __name__ == "__main__":
    sys.exit(main())
