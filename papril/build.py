"""Builds every primitive's GDS and SPICE into build/primitives and the LDO netlist into build/ldo."""
import argparse
import sys
from pathlib import Path

from papril.ldo import netlist, sizing
from papril.primitives import mos, power_array
from papril.tech import export

ROOT = Path(__file__).resolve().parents[1]

GENERATORS = {
    mos.Mos: (mos.layout, mos.spice),
    power_array.PowerArray: (power_array.layout, power_array.spice),
}


def primitives(pass_array):
    return [
        mos.Mos("mos_nf4", "nmosHV", w_finger=2000, l=450, fingers=4),
        mos.Mos("mos_pf16", "pmosHV", w_finger=2000, l=450, fingers=16),
        power_array.PowerArray("parray_u8", rows=1),
        pass_array,
    ]


def build(outdir, ldo_out):
    # the pass device takes its rows from the hand sizing
    pass_array, _ = sizing.pass_device()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for params in primitives(pass_array):
        make_layout, make_spice = GENERATORS[type(params)]
        export.write_gds(make_layout(params), outdir / f"{params.name}.gds")
        (outdir / f"{params.name}.spice").write_text(make_spice(params))
        print(f"built {params.name}")
    netlist.write(ldo_out, sizing.design(pass_array))
    print(f"built {ldo_out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "primitives"))
    parser.add_argument("--ldo", default=str(ROOT / "build" / "ldo" / "ldo.spice"))
    args = parser.parse_args(argv)
    build(args.out, args.ldo)


if __name__ == "__main__":
    sys.exit(main())
