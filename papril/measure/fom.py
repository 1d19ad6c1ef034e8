"""Capacitance-normalized transient figure of merit of an LDO, C_L x dV x I_Q / dI^2, in ps."""
import argparse
import math
import re
import sys
from decimal import Decimal

from papril.measure import data

PLAIN = re.compile(r"\d+(\.\d+)?")


def fom_ps(cl, deviation, quiescent, step):
    """C_L in F, peak deviation dV in V, quiescent current I_Q and load step dI in A."""
    for name, value in (("C_L", cl), ("peak deviation", deviation), ("I_Q", quiescent), ("load step", step)):
        if not (math.isfinite(value) and value > 0):
            raise data.MeasureError(f"{name} is {value:g}, not a positive number")
    figure = cl * deviation * quiescent * 1e12 / step / step
    if not (math.isfinite(figure) and figure > 0):
        raise data.MeasureError(f"the figure of merit comes out as {figure:g} ps, out of floating-point range")
    return figure


def quiescent(efficiency_pct, imax):
    """I_Q in A from the current efficiency I_max / (I_max + I_Q) in % and I_max in A."""
    if not (math.isfinite(imax) and imax > 0):
        raise data.MeasureError(f"I_max is {imax:g}, not a positive number")
    if not 0 < efficiency_pct < 100:
        raise data.MeasureError(f"a current efficiency of {efficiency_pct:g} % is not between 0 and 100 %")
    return imax * (100 - efficiency_pct) / efficiency_pct


def rounding(printed):
    """The interval (low, high) that a plain decimal such as 99.78 stands for: half a unit of
    its last digit either side (99.775 to 99.785)."""
    if not PLAIN.fullmatch(printed):
        raise data.MeasureError(f"{printed!r} is not a plain decimal number such as 99.78")
    value = Decimal(printed)
    half = Decimal(5).scaleb(value.as_tuple().exponent - 1)
    return float(value - half), float(value + half)


def efficiency(printed):
    """The rounding interval (low, high) in % of a current efficiency printed strictly between
    0 and 100. Such a value keeps its whole interval inside, so neither end divides by 0."""
    low, high = rounding(printed)
    if not 0 < float(printed) < 100:
        raise data.MeasureError(f"a current efficiency of {printed} % is not between 0 and 100 %")
    return low, high


def quiescent_range(printed_efficiency, imax):
    """The I_Q interval (low, high) in A that an efficiency printed to its last digit allows."""
    low, high = efficiency(printed_efficiency)
    return quiescent(high, imax), quiescent(low, imax)


def fom_range(cl, deviation, printed_efficiency, imax, step):
    """The figure's interval (low, high) in ps from the rounding of the printed efficiency alone."""
    low, high = quiescent_range(printed_efficiency, imax)
    return fom_ps(cl, deviation, low, step), fom_ps(cl, deviation, high, step)


def holds(interval, published):
    """Whether a computed interval (low, high) in ps can give a published figure printed as a
    plain decimal: the published figure's own rounding interval [p - h, p + h) must overlap it."""
    low, high = interval
    if not low <= high:
        raise data.MeasureError(f"the interval {low:g} to {high:g} runs backwards")
    published_low, published_high = rounding(published)
    return low < published_high and high >= published_low


# command line

def printed_efficiency(text):
    try:
        efficiency(text)
    except data.MeasureError as error:
        raise argparse.ArgumentTypeError(str(error)) from None
    return text


def figures(args):
    """Printed figures:

        fom_ps               C_L x dV x I_Q / dI^2
    and, from --efficiency, with I_Q = I_max x (100 - efficiency) / efficiency:
        iq_ua                I_Q at the printed efficiency
        iq_ua_low, iq_ua_high    I_Q at the ends of the efficiency's rounding interval
        fom_ps_low, fom_ps_high  the figure at those ends

    The rounding interval of a printed efficiency is half a unit of its last digit either side,
    so 99.78 stands for 99.775 to 99.785 %. Give the efficiency exactly as printed.
    """
    if args.iq is not None:
        return {"fom_ps": fom_ps(args.cl, args.dv, args.iq, args.step)}

    current = quiescent(float(args.efficiency), args.imax)
    low, high = quiescent_range(args.efficiency, args.imax)
    return {
        "iq_ua": current * 1e6,
        "iq_ua_low": low * 1e6,
        "iq_ua_high": high * 1e6,
        "fom_ps": fom_ps(args.cl, args.dv, current, args.step),
        "fom_ps_low": fom_ps(args.cl, args.dv, low, args.step),
        "fom_ps_high": fom_ps(args.cl, args.dv, high, args.step),
    }


def main(argv=None):
    parser = data.parser("papril.measure.fom", __doc__, figures.__doc__, folder=False)
    parser.add_argument("--cl", type=data.positive, required=True, help="load capacitance in F")
    parser.add_argument("--dv", type=data.positive, required=True, help="peak deviation of VOUT in V")
    parser.add_argument("--step", type=data.positive, required=True, help="load step dI in A")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--iq", type=data.positive, help="quiescent current in A")
    source.add_argument("--efficiency", type=printed_efficiency,
                        help="current efficiency in %% as printed, such as 99.78 (needs --imax)")
    parser.add_argument("--imax", type=data.positive, help="largest load current in A, with --efficiency")
    args = parser.parse_args(argv)
    if (args.efficiency is None) != (args.imax is None):
        parser.error("--imax goes with --efficiency, and only with it")
    return data.report(parser, lambda: figures(args))


if __name__ == "__main__":
    sys.exit(main())
