"""DC figures of VOUT: load and line regulation, no-load current and output error."""
import sys

from papril.measure import data

LOAD = "load.dat"
LINE = "line.dat"
OUTPUT = "v(vout)"
SUPPLY_CURRENT = "iin"
SWEEP_SLACK = 1e-9


def sweep_ends(table, low, high, unit):
    first, last = table.scale[0], table.scale[-1]
    if abs(first - low) > SWEEP_SLACK or abs(last - high) > SWEEP_SLACK:
        raise data.MeasureError(f"{table.path}: the sweep runs from {first:.10g} to {last:.10g} {unit}, "
                                f"not {low:g} to {high:g} {unit}")


def measure(folder, args):
    """Figures of load.dat (load current in A from 0 to --load, v(vout), iin: the current drawn
    from VIN, positive) and line.dat (VIN in V from --line-low to --line-high, v(vout)):

        load_reg_uv_per_ma  |VOUT(load) - VOUT(0)| / load, in uV/mA
        line_reg_mv_per_v   |VOUT(line-high) - VOUT(line-low)| / (line-high - line-low), in mV/V
        iq_noload_ua        iin at 0 A, in uA
        vout_error_pct      (VOUT - target) / target in %, signed, of the load sweep's end
                            (0 A or load) whose error is larger in magnitude
    """
    load = data.read(folder / LOAD)
    sweep_ends(load, 0.0, args.load, "A")
    vout = load.real(OUTPUT)
    supply = load.real(SUPPLY_CURRENT)
    if supply[0] <= 0:
        raise data.MeasureError(f"{load.path}: {SUPPLY_CURRENT} is {supply[0]:.4g} A at no load; "
                                "it must be the current drawn from VIN, positive")

    line = data.read(folder / LINE)
    sweep_ends(line, args.line_low, args.line_high, "V")
    line_vout = line.real(OUTPUT)

    errors = [(value - args.target) / args.target * 100 for value in (vout[0], vout[-1])]
    return {
        "load_reg_uv_per_ma": abs(vout[-1] - vout[0]) * 1e6 / (args.load * 1e3),
        "line_reg_mv_per_v": abs(line_vout[-1] - line_vout[0]) * 1e3 / (args.line_high - args.line_low),
        "iq_noload_ua": supply[0] * 1e6,
        "vout_error_pct": max(errors, key=abs),
    }


def main(argv=None):
    parser = data.parser("papril.measure.dc", __doc__, measure.__doc__)
    parser.add_argument("--target", type=data.positive, default=2.5, help="nominal VOUT in V (default 2.5)")
    parser.add_argument("--load", type=data.positive, default=0.1, help="end of the load sweep in A (default 0.1)")
    parser.add_argument("--line-low", type=data.positive, default=3.0, help="start of the VIN sweep in V (default 3.0)")
    parser.add_argument("--line-high", type=data.positive, default=3.6, help="end of the VIN sweep in V (default 3.6)")
    return data.run(measure, parser, argv)


if __name__ == "__main__":
    sys.exit(main())
