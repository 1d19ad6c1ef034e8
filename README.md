# papril

papril is a layout-primitive library for IHP SG13G2 and, built from it, a fast-transient
LDO regulator for the analog rail of a detector readout chip: a level-shifted flipped voltage
follower (LS FVF) taking 3.0 to 3.6 V in and giving 2.5 V out at 0 to 100 mA into 200 pF.
A charge-sensitive amplifier and shaper fed by this LDO comes next and will reuse the primitives.

Each primitive is a Python function of its parameters that returns a laygo2 design and the SPICE
subcircuit written from the same parameters. Device templates come from the kit's SG13_dev PCells,
run by `klayout -zz -r` (papril/tech/kit_cells.py); laygo2 places them on our placement grid and
routes on our SG13G2 routing grids (papril/tech/grids.py), and our converter
(papril/tech/export.py) writes laygo2's objects to GDS through klayout.db. laygo2's own GDS
export needs gdspy and drops instance transforms, so it is not used.

## Commands

| command | what it does |
|---|---|
| `make` | builds every template, primitive, layout and netlist from source into build/, then runs signoff on them |
| `make test` | builds, then runs the unit tests (the CI gate) |
| `make lock` | copies the locked specification from ../shared/lock; commit the copy |

CI runs `bash .ci/run` on a fresh clone: it installs what it uses (Debian packages where missing,
then a venv under build/ from requirements.txt), runs `make test`, prints signoff/pending and runs
`signoff run` on signoff/primitives.toml and signoff/ldo.toml. It prints the time of each step;
doc/ci_times.rst keeps the times of a run pinned to two cores.

## Tools

The machine must provide these; .ci/run stops if one is missing.

| tool | used for |
|---|---|
| signoff | the sign-off: the kit's KLayout DRC, LVS with Magic and Netgen, Magic extraction, our benches on the extracted netlists |
| KLayout | the kit's PCells for the device templates; the Python module klayout.db comes from PyPI |
| Magic, Netgen | through signoff |
| ngspice | hand-sizing runs and the benches |
| OpenVAF | the Verilog-A model, later |
| xschem | the symbol view, later |
| PDK_ROOT | must hold ihp-sg13g2 |

Python packages are in requirements.txt: laygo2 0.6.9 (with numpy, PyYAML and matplotlib, which it
imports without declaring them), klayout and pytest.

`signoff` is the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on signoff/pending, which lists what is not met or
not built yet.

## Cells

Every cell below took the laygo2 route: templates placed on a placement grid and straps routed on
routing grids with their via maps. Wells, thick-oxide covers, the pass array's TopMetal2 combs and
its gate bus are laygo2 rectangles placed by coordinate. No cell fell back to plain klayout.db
placement.

| cell | primitive | size | route |
|---|---|---|---|
| mos_nf4 | multi-finger MOS with dummies | nmosHV, 4 fingers of 2 um, L 0.45 um, one dummy each end, ptap1 beside | laygo2 |
| mos_pf16 | multi-finger MOS with dummies | pmosHV, 16 fingers of 2 um, L 0.45 um, one dummy each end, ntap1 in its well | laygo2 |
| parray_u8 | power-device array, interleaved straps | 1 row of 8 units, 10 fingers of 10 um each, L 0.45 um | laygo2 |
| parray_pass | power-device array, the LDO pass device | rows from the hand sizing (6 rows, 4,800 um) | laygo2 |

The MOS primitives have ports D, G, S and B; the arrays have D, G and S with the body tied to the
source by an ntap strip under every row. Source and drain of the arrays reach TopMetal2 as two
combs: source to a bus above the array, drain to a bus below it.

## Results

From `signoff run signoff/primitives.toml` (SIGNOFF PASS), `python -m papril.ldo.sizing` and
tests/test_pass_extracted.py (`signoff extract`, then ngspice at ss_hot), all run on 2026-12-23.
The hand budget of the straps is 16% under the extracted figure; the pass current differs by 0.1%.

| figure | value |
|---|---|
| pass device, hand sizing at ss, 125 C, VIN 3.0 V, VSG 1.8 V, VSD 0.45 V | 6 rows, 4,800 um, 121.6 mA with straps |
| the same, extracted with R and C (row pass_current, at least 110 mA) | 121.4 mA at ss_hot |
| strap and via budget of the pass device, source and drain side | 47.0 and 48.0 mOhm |
| the same, extracted: mean drop from port to device terminals over the current | 55.6 and 57.2 mOhm |
| areas: mos_nf4, mos_pf16, parray_u8, parray_pass | 22.6, 59.5, 1,671, 6,161 um2 |

## Folders

| folder | contents |
|---|---|
| papril/tech | layers and rules, KLayout template builder, laygo2 grids and vias, GDS converter |
| papril/primitives | one module per primitive |
| papril/ldo | hand sizing |
| benches | ngspice decks run by signoff |
| signoff | configurations, the copied specification, pending |
| doc | design notes, the design review table, CI times |
| tests | pytest, with cases/ written here and fixtures/ taken from elsewhere |
