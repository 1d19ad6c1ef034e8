"""Builds every primitive's GDS and SPICE into build/primitives and the LDO netlist into build/ldo."""
import argparse
import sys
from pathlib import Path

from papril.ldo import netlist, sizing
from papril.primitives import matched, mim, mos, power_array, ring, rppd
from papril.tech import export

ROOT = Path(__file__).resolve().parents[1]

GENERATORS = {
    mos.Mos: mos,
    power_array.PowerArray: power_array,
    matched.AbbaPair: matched,
    matched.Mirror: matched,
    matched.Cascode: matched,
    ring.GuardedMos: ring,
    mim.MimArray: mim,
    rppd.Rppd: rppd,
}


def primitives(pass_array):
    return [
        mos.Mos("mos_nf4", "nmosHV", w_finger=2000, l=450, fingers=4),
        mos.Mos("mos_pf16", "pmosHV", w_finger=2000, l=450, fingers=16),
        power_array.PowerArray("parray_u8", rows=1),
        pass_array,
        # the EA's input pair device (8 um / 4 um) in two fingers, and a two-row size
        matched.AbbaPair("abba_p2", "pmosHV", w_finger=4000, l=4000, fingers=2),
        matched.AbbaPair("abba_p8", "pmosHV", w_finger=2000, l=1000, fingers=8, rows=2),
        # the EA's K = 3 mirror (4 um / 4 um to 12 um / 4 um) and the bias's 1:8
        matched.Mirror("mirror_n3", "nmosHV", w_finger=2000, l=4000, ref_fingers=2, ratio=3),
        matched.Mirror("mirror_n8", "nmosHV", w_finger=4000, l=2000, ref_fingers=2, ratio=8),
        matched.Cascode("cascode_n2", "nmosHV", w_finger=5000, l=1000, fingers=2),
        matched.Cascode("cascode_p8", "pmosHV", w_finger=2000, l=1000, fingers=8),
        # the small and the large MOS behind a p+ ring (NMOS) or an n-well ring (PMOS)
        ring.GuardedMos("pguard_n4", "p", w_finger=2000, l=450, fingers=4),
        ring.GuardedMos("pguard_n16", "p", w_finger=2000, l=450, fingers=16),
        ring.GuardedMos("nwguard_p4", "n", w_finger=2000, l=450, fingers=4),
        ring.GuardedMos("nwguard_p16", "n", w_finger=2000, l=450, fingers=16),
        mim.MimArray("cmim_2x2", units=4),
        mim.MimArray("cmim_6x6", units=36),
        rppd.Rppd("rppd_p4", 4, form="parallel"),
        rppd.Rppd("rppd_s16", 16),
    ]


def build(outdir, ldo_out):
    # the pass device takes its rows from the hand sizing
    pass_array, _ = sizing.pass_device()
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    for params in primitives(pass_array):
        generator = GENERATORS[type(params)]
        export.write_gds(generator.layout(params), outdir / f"{params.name}.gds")
        (outdir / f"{params.name}.spice").write_text(generator.spice(params))
        (outdir / f"{params.name}.cdl").write_text(generator.cdl(params))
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
