"""Figures of the sampled bench: loop margins at 0 and 1 mA, no-load current and the load step."""
import sys

from papril.measure import data, loop, step

LOADS = ("0ma", "1ma")


def tagged(name, load):
    """pm_deg at 0ma prints as pm_0ma_deg; a name without a unit, such as crossings, as crossings_0ma."""
    head, _, unit = name.rpartition("_")
    return f"{head}_{load}_{unit}" if head else f"{name}_{load}"


def measure(folder, args):
    """Figures of tian_v_LOAD.dat and tian_i_LOAD.dat for LOAD 0ma and 1ma (the loop bench's
    probe runs at that load), op.dat (the step bench's operating points with iin0, the current
    drawn from VIN at 0 mA, positive) and the step bench's rise.dat and fall.dat:

        pm_deg                  the smaller of pm_0ma_deg and pm_1ma_deg
        pm_LOAD_deg, gain_margin_LOAD_db, gain_margin_LOAD_note, ugf_LOAD_hz, crossings_LOAD
                                the loop bench's figures at each load
        iq_noload_ua            iin0 in uA
        and every figure of the step bench.
    """
    margins = {}
    for load in LOADS:
        figures = loop.probed(folder, f"tian_v_{load}.dat", f"tian_i_{load}.dat")
        margins.update({tagged(name, load): value for name, value in figures.items()})

    supply = data.read(folder / step.OPERATING_POINT, sweep=False).value("iin0")
    if supply <= 0:
        raise data.MeasureError(f"{step.OPERATING_POINT}: iin0 is {supply:.4g} A at no load; "
                                "it must be the current drawn from VIN, positive")

    smallest = min(margins[tagged("pm_deg", load)] for load in LOADS)
    return {"pm_deg": smallest, **margins, "iq_noload_ua": supply * 1e6, **step.measure(folder, args)}


def main(argv=None):
    parser = data.parser("papril.measure.mc", __doc__, measure.__doc__, loop.margins.__doc__, step.edge.__doc__)
    return data.run(measure, step.options(parser), argv)


if __name__ == "__main__":
    sys.exit(main())
