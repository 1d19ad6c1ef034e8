"""Supply rejection: VOUT over VIN at 1 kHz and 100 kHz."""
import sys

import numpy as np

from papril.measure import data, trace

FILE = "psrr.dat"
OUTPUT = "v(vout)"
POINTS = {"psrr_1k_db": 1e3, "psrr_100k_db": 100e3}


def measure(folder, args):
    """Figures of psrr.dat (frequency, v(vout) complex, with ac 1 on VIN):

        psrr_1k_db    20 log10|v(vout)| at 1 kHz
        psrr_100k_db  20 log10|v(vout)| at 100 kHz

    both interpolated linearly in log frequency; the sweep must hold both frequencies.
    """
    table = data.read(folder / FILE)
    magnitude = np.abs(table.complex(OUTPUT))
    if np.any(magnitude == 0):
        raise data.MeasureError(f"{table.path}: {OUTPUT} is zero at some frequency")
    db = 20 * np.log10(magnitude)
    figures = {}
    for name, frequency in POINTS.items():
        value = trace.in_log(table.scale, db, frequency)
        if value is None:
            raise data.MeasureError(f"{table.path}: the sweep from {table.scale[0]:.4g} to {table.scale[-1]:.4g} Hz "
                                    f"does not hold {frequency:g} Hz")
        figures[name] = value
    return figures


def main(argv=None):
    return data.run(measure, data.parser("papril.measure.psrr", __doc__, measure.__doc__), argv)


if __name__ == "__main__":
    sys.exit(main())
