"""Hand sizing report of the LDO: the pass device, the budgets of every part and the boosters at rest."""
import argparse
import sys
import tempfile

from papril.ldo import boosters, budgets
from papril.ldo.sizing import (CORNERS, MODEL, LIMIT, RUNS, SIZING_CORNER, VSD, VSG, SizingError, design,
                               size)
from papril.primitives import power_array


def report(sizing):
    bias = CORNERS[SIZING_CORNER]
    lines = [
        f"pass device {sizing.array.name}, {MODEL}, L {power_array.L / 1000:g} um, "
        f"{power_array.UNIT_FINGERS * sizing.array.units_per_row} fingers of {power_array.W_FINGER / 1000:g} um a row",
        f"{bias.name}: {bias.lib}, {bias.temp:g} C, VIN {bias.vin:g} V, VSG {VSG:g} V and VSD {VSD:g} V at the ports, "
        f"limit {LIMIT * 1e3:.0f} mA",
        "",
        f"{'rows':>4} {'W (um)':>8} {'bare (mA)':>10} {'strapped (mA)':>14} {'over 100 mA':>12}",
    ]
    for point in sizing.points:
        verdict = "meets" if point.meets else "MISS"
        lines.append(f"{point.rows:>4} {point.w_um:>8.0f} {point.bare * 1e3:>10.2f} {point.strapped * 1e3:>14.2f} "
                     f"{point.margin * 100:>+11.1f}% {verdict}")
    chosen = sizing.chosen
    status = "meets" if chosen.meets else "MISSES"
    lines.append(f"chosen {chosen.rows} rows, W {chosen.w_um:.0f} um, {chosen.strapped * 1e3:.2f} mA, {status} the limit")
    used = sizing.used
    if used.rows != chosen.rows:
        lines.append(f"the LDO uses {used.rows} rows, W {used.w_um:.0f} um, {used.strapped * 1e3:.2f} mA, "
                     f"for the level shifter's low end")
    lines.append("")

    lines.append(f"strap and via budget, {used.rows} rows")
    lines.append(f"{'level':<10} {'side':<4} {'mOhm':>8}")
    for level, side, ohms in sizing.budget:
        lines.append(f"{level:<10} {side:<4} {ohms * 1e3:>8.2f}")
    lines.append(f"{'total':<10} {'S':<4} {used.source_ohms * 1e3:>8.2f}")
    lines.append(f"{'total':<10} {'D':<4} {used.drain_ohms * 1e3:>8.2f}")
    lines.append("")

    lines.append("chosen size at the other corners, same VSG and VSD")
    lines.append(f"{'corner':<8} {'model':<7} {'temp':>5} {'VIN':>5} {'bare (mA)':>10} {'strapped (mA)':>14}")
    for point in sizing.others:
        other = CORNERS[point.corner]
        lines.append(f"{other.name:<8} {other.lib:<7} {other.temp:>5g} {other.vin:>5g} "
                     f"{point.bare * 1e3:>10.2f} {point.strapped * 1e3:>14.2f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rows", type=int, help="check this number of rows instead of searching")
    parser.add_argument("--rundir", help="keep decks and logs here instead of a temporary folder")
    parser.add_argument("--pass-only", action="store_true", help="size the pass device and skip the budgets")
    args = parser.parse_args(argv)
    try:
        sizing = size(args.rows, rundir=args.rundir)
        print(report(sizing))
        if not args.pass_only:
            RUNS.mkdir(parents=True, exist_ok=True)
            with tempfile.TemporaryDirectory(prefix="budgets_", dir=RUNS) as scratch:
                rows = budgets.budgets(design(sizing.array), args.rundir or scratch, straps=(
                    sizing.used.source_ohms, sizing.used.drain_ohms))
            print()
            print(budgets.report(rows))
            parts = design(sizing.array)
            with tempfile.TemporaryDirectory(prefix="boosters_", dir=RUNS) as scratch:
                rest = boosters.rest_gm(parts, args.rundir or scratch)
                currents = boosters.rest_currents(parts, args.rundir or scratch)
            print()
            print(boosters.report(rest, parts))
            print()
            print(boosters.report_currents(currents))
    except SizingError as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 2
    return 0 if sizing.meets else 1


if __name__ == "__main__":
    sys.exit(main())
