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
| `make test` | builds if a source changed since the last build, then runs the unit tests (the CI gate) |
| `make kit-lvs` | the kit's KLayout LVS on every cell of signoff/primitives.toml |
| `make study` | step and dc runs of netlist copies with the CCDB, the PFA or the boosters cut, at tt and ss_hot |
| `make bound` | what the process allows on the load step: ideal gate drivers on the pass device, and ideal pull-ups beside MLS in the whole LDO |
| `make crossings` | dc and loop at the crossings that CI leaves out (opposite passive corners, hot at both supplies, slow and cold, the 4.5 sigma booster copy) |
| `make views` | rebuilds and copies the LDO netlist to views/ldo.spice; commit it after a change of the sizing |
| `make lock` | copies the locked specification from ../shared/lock; commit the copy |
| `python -m papril.ldo.report` | the hand sizing: the pass device, the budgets of every part at each corner, and the boosters' rest gm and rest current with 0, 3 and 4.5 sigma offsets |
| `signoff sim signoff/ldo.toml BENCH --schematic` | one bench on the schematic at the three corners, while designing |

CI runs `bash .ci/run` on a fresh clone: it installs what it uses (Debian packages where missing,
then a venv under build/ from requirements.txt), runs `make build` and `make test` (one build:
the stamp build/built is newer than every source under papril/), prints signoff/pending, runs
`make kit-lvs` and `signoff run` on signoff/primitives.toml and signoff/ldo.toml. It prints the time of each step;
doc/ci_times.rst keeps the times of a run pinned to two cores.

## Tools

The machine must provide these; .ci/run stops if one is missing.

| tool | used for |
|---|---|
| signoff | the sign-off: the kit's KLayout DRC, LVS with Magic and Netgen, Magic extraction, our benches on the extracted netlists |
| KLayout | the kit's PCells for the device templates, and the kit's LVS deck (run_lvs.py) in `make kit-lvs`; the Python module klayout.db comes from PyPI |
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
its gate bus, the matched arrays' Metal1 gate risers, the guard rings and the MIM arrays' Metal5
sheet, TopMetal1 bridges and buses are laygo2 rectangles placed by coordinate, since they are plain
shapes that no routing grid helps with. No cell fell back to plain klayout.db placement; our
converter is the one path to GDS for all of them.

| cell | primitive | size | route |
|---|---|---|---|
| mos_nf4 | multi-finger MOS with dummies | nmosHV, 4 fingers of 2 um, L 0.45 um, one dummy each end, ptap1 beside | laygo2 |
| mos_pf16 | multi-finger MOS with dummies | pmosHV, 16 fingers of 2 um, L 0.45 um, one dummy each end, ntap1 in its well | laygo2 |
| parray_u8 | power-device array, interleaved straps | 1 row of 8 units, 10 fingers of 10 um each, L 0.45 um | laygo2 |
| parray_pass | power-device array, the LDO pass device | rows from the hand sizing (10 rows, 8,000 um: 6 for the current, 4 more for the level shifter) | laygo2 |
| abba_p2 | ABBA common-centroid pair | pmosHV (the EA's input pair), 2 fingers each of 4 um, L 4 um, row ABBA, one dummy each end | laygo2 |
| abba_p8 | ABBA common-centroid pair | pmosHV, 8 fingers each of 2 um, L 1 um, two rows ABBAABBA and BAABBAAB, dummies each end | laygo2 |
| mirror_n3 | ratioed mirror 1:3 | nmosHV (the EA's K = 3 mirror), 2 and 6 fingers of 2 um, L 4 um, row BBBAABBB, A diode-connected | laygo2 |
| mirror_n8 | ratioed mirror 1:8 | nmosHV, 2 and 16 fingers of 4 um, L 2 um, A in the middle, diode-connected | laygo2 |
| cascode_n2 | cascode stack, two-high | nmosHV, 2 fingers each of 5 um, L 1 um, row LCCL, middle node shared in diffusion | laygo2 |
| cascode_p8 | cascode stack, two-high | pmosHV, 8 fingers each of 2 um, L 1 um, row LCCL four times, middle node shared in diffusion | laygo2 |
| pguard_n4 | p+ guard ring | around nmosHV, 4 fingers of 2 um, L 0.45 um, one dummy each end | laygo2, ring by coordinate |
| pguard_n16 | p+ guard ring | around nmosHV, 16 fingers of 2 um, L 0.45 um | laygo2, ring by coordinate |
| nwguard_p4 | n-well guard ring | around pmosHV, 4 fingers of 2 um, L 0.45 um, one well under ring and device | laygo2, ring by coordinate |
| nwguard_p16 | n-well guard ring | around pmosHV, 16 fingers of 2 um, L 0.45 um | laygo2, ring by coordinate |
| cmim_2x2 | cap_cmim array | 4 units of 25 x 25 um (the LDO's unit) in 2 columns | laygo2 (kit cmim template), plates by coordinate |
| cmim_6x6 | cap_cmim array | 36 units of 25 x 25 um in 6 columns | laygo2 (kit cmim template), plates by coordinate |
| rppd_p4 | rppd array | 4 segments of 1 x 40 um (the divider's and Rb's segment) in parallel, one dummy each end | laygo2 (kit rppd template), Metal1 joins by coordinate |
| rppd_s16 | rppd array | 16 segments of 1 x 40 um in series, one dummy each end | laygo2 (kit rppd template), Metal1 joins by coordinate |

The MOS primitives have ports D, G, S and B; the power arrays have D, G and S with the body tied
to the source by an ntap strip under every row. Source and drain of the power arrays reach
TopMetal2 as two combs: source to a bus above the array, drain to a bus below it.

The matched arrays are rows of one split-gate template: every finger has its own gate pad, and a
gate track per device runs above each row over all its fingers, so that every device sees the same
track length and crossings. Source and drain straps are Metal2 inside the diffusion; nets in more
than one row join on Metal3 at the right end. A p+ tap strip (nmosHV) or an n-well tap (pmosHV)
runs under the first row. Ports are labelled on the first row's Metal2 and, for B, on the tap's
Metal1.

| cell type | ports |
|---|---|
| ABBA pair | DA, DB, GA, GB, S, B |
| ratioed mirror | DA (the diode-connected reference), DB, S, B |
| cascode stack | D, GC (cascode gate), X (middle node), G, S, B |

In abba_p2 both dummies sit on DA (the row ends are stripes of A), so DA carries two more
dummy drain junctions than DB; abba_p8's two rows mirror each other and balance this. The cascode
stack takes one W and L for both devices: the EA's cascodes, whose devices differ, need a new size
of it.

The guard rings are drawn from plain shapes rather than the kit's ring PCells, which have known LVS
and contact-spacing problems at the corners. A ring is four rectangles a layer: Activ 0.48 um wide,
Metal1 0.40 um wide over it, and a row of contacts at 0.4 um pitch along every side, clear of the
corner squares. It sits 0.6 um clear of the device's template box. A p+ ring carries pSD 30 nm
beyond its Activ on both edges. An n-well ring sits in one NWell and thick-oxide cover, 0.62 um
beyond the ring, which also holds the PMOS. The ring is the body tie, labelled B on its bottom
Metal1. papril.primitives.ring.draw puts a ring around any box, so a larger group can take one.

A MIM array is a grid of square cap_cmim units, 2 um apart, on one Metal5 sheet. The sheet is the
bottom plate and runs on below the array as the BOT bus. TopMetal1 bridges join each unit's top
plate to its right and upper neighbour, and the top row to the TOP bus above the array. The unit
count is one parameter (units), and the grid has ceil(sqrt(units)) columns filled from the bottom,
so that a copy cut to one unit is still a legal cell. No dummy row or shield is drawn. The kit's
rules ask for none, and the LDO uses the arrays as absolute capacitors rather than ratioed pairs,
so an edge unit differs from an inner one only by its share of the perimeter term, which the
model carries. The side may range from 2.4 um (under it the PCell's top plate breaks TM1.a) to
75 um (MIM.g, 5,625 um2 a unit).

An rppd array is a row of straight kit segments (b = 0, since the model adds a correction at each
bend) on a 2 um pitch, the kit's own spacing at w = 1 um. In series the segments are joined head
to tail on Metal1, alternately at the top and the bottom; in parallel one Metal1 bar joins every
bottom (A) and one every top (B). Each dummy at the row's ends is tied at both heads to SUB, a
ptap1 strip under the array, so that both LVS engines see it as a shorted device. signoff's LVS
drops shorted dummies, and the kit's deck keeps them as one merged device on SUB, which the CDL
then carries too. The kit's PCell raises a w or l under 0.5 um to 0.5 um with only a message, so
the generator refuses such sizes.

| cell type | ports |
|---|---|
| MOS in a guard ring | D, G, S, B (the ring) |
| MIM array | TOP (top plate, on TopMetal1), BOT (bottom plate, on Metal5) |
| rppd array | A, B, SUB (the substrate terminal, on the tap), all on Metal1 |

## Checks

| check | engine | what it does |
|---|---|---|
| `signoff run` LVS | Magic extraction and Netgen | signoff's LVS of every cell against its SPICE netlist |
| `make kit-lvs` (papril/checks/kit_lvs.py) | the kit's KLayout deck run_lvs.py, deep mode | second LVS of every cell of signoff/primitives.toml against its CDL netlist (kit devices as M lines, from the same parameters as the SPICE). run_lvs.py exits 0 on a mismatch, so a cell passes only when its log says the netlists match and its lvsdb pairs the top circuits with every device pair matched and equal device counts. The deck merges parallel devices, so the counts are of merged devices. |
| `python -m papril.checks.centroid GDS...` | klayout.db connectivity | finds every gate finger (GatPoly over Activ), groups fingers into devices by their gate and diffusion nets from the layout's own connectivity (labels only name the nets), sets tied fingers apart as dummies, prints each device's centroid, and fails when two devices' centroids differ by more than 10 nm |

| `python -m papril.checks.ring GDS...` | klayout.db regions | takes the Activ that no GatPoly crosses as the ring, merges it and the Metal1 on its contacts, requires each to close one loop whose hole holds every device, and a contact under both loops on each of the four sides; prints each loop's box and width, the contacts per side, and for an open ring every gap with where it is |

Two faults are planted by signoff in a copy of the project ([[fault]] in signoff/primitives.toml).
centroid_swap (tests/faults/centroid_swap.py) exchanges the gate connections of one A finger and
one B finger of abba_p8, and the centroid check must fail it. ring_gap (tests/faults/ring_gap.py)
deletes the right side of pguard_n16's ring on every ring layer, and the ring check must fail it.

## LDO

The LDO exists as a schematic only. papril/ldo/sizing.py sizes every part, and
papril/ldo/netlist.py writes views/ldo.spice from it (cells ldo and ldo_ea, with the pass array
parray_pass). signoff checks that the committed views/ldo.spice equals the one just built.
The circuit, its operating points and the results at the three corners are in
doc/ldo_schematic.rst. doc/ldo_step.rst explains what sets each edge of the load step, what the
process allows, the hot 3.6 V window and the crossings, and keeps the seven attempts to meet the
step rows with the analysis of why the rising edge stays out of reach; doc/design_review.rst
keeps the findings of every review with what covers them. The other notes:

| note | what it holds |
|---|---|
| doc/ldo_study.rst | the load step with the CCDB, the PFA or the boosters cut (`make study`) |
| doc/ldo_startup.rst | the bias start-up branch and the two start-up benches |
| doc/ldo_mismatch.rst | the 30-sample runs of mc and dc, with every failing seed |
| doc/ldo_fom.rst | the transient figure of merit, its check against the preprint's Table 2 and our own figures |

| pin | function |
|---|---|
| VIN | 3.0 to 3.6 V supply, source of the pass device |
| VOUT | pass-device drain and the load, 2.5 V, 0 to 100 mA, 200 pF |
| VSENSE | Kelvin sense of the output; M1, the divider, Cd and the Miller branch return here |
| VREF | 1.25 V reference |
| VSS | ground and substrate |

Each bench in benches/ is a plain ngspice deck that writes its waveforms with wrdata. signoff
runs it, then the post command `build/venv/bin/python -m papril.measure.BENCH`, which prints the
figures.

| bench | what it runs | figures |
|---|---|---|
| loop | AC loop gain by a Tian probe between VOUT and VSENSE, 200 pF, load iload | pm_deg, gain_margin_db, ugf_hz |
| step | 0 to 100 mA and back in 100 ns, each edge from its own operating point, 4.2 us after it | peak_dev_mv, recovery_us, iq_full_ua, fom_ps, each edge's figures, and inner nodes and device currents at 0, 5, 10 and 20 ns |
| dc | load sweep, VIN sweep at 100 mA, operating points | load_reg_uv_per_ma, line_reg_mv_per_v, iq_noload_ua, vout_error_pct |
| psrr | AC from VIN at 100 mA | psrr_1k_db, psrr_100k_db |
| ea | ldo_ea alone, open loop | gain_db |
| startup | VIN from 0 to the corner supply in 10 us, no load | startup_us |
| startup_slow | VIN from 0 to the corner supply in 10 ms from a bias at zero current, no load | vout_error_pct, startup_branch_ua, bias_ua |
| mc | one mismatch sample: operating points at 0 and 100 mA, the loop at 0 and 1 mA, both step edges | pm_deg, iq_noload_ua, peak_dev_mv, recovery_us, and the loop and step figures of each load and edge |

Every bench load is compliant (I x tanh(VOUT / 0.1 V)), so a copy that cannot deliver the load
still converges and prints a failing figure.

## Results

The LDO's schematic results at the three corners, and what they mean, are in
doc/ldo_schematic.rst. The tables below are the primitives'.

From `signoff run signoff/primitives.toml` (SIGNOFF PASS), `python -m papril.ldo.report`,
tests/test_pass_extracted.py (`signoff extract`, then ngspice at ss_hot), `make kit-lvs` and
`python -m papril.checks.centroid` on the six matched arrays, all run on 2026-12-23. The rows of
the rings and the passive arrays come from the same commands and from `python -m papril.checks.ring`,
tests/test_mim_extracted.py and papril.primitives.rppd.extracted_resistance, run on the build of
commit 1854039. The pass device's rows come from `signoff run signoff/primitives.toml`,
`python -m papril.ldo.report` and papril.ldo.sizing.extracted_straps on the build of commit
827cea6 (2026-12-24), with the ten-row array. The hand budget of the straps is 6 to 10% under the
extracted figure; the pass current differs by 0.2%.

| figure | value |
|---|---|
| pass device, hand sizing at ss, 125 C, VIN 3.0 V, VSG 1.8 V, VSD 0.45 V | 6 rows (4,800 um, 121.6 mA) for the current; the LDO uses 10 rows, 8,000 um, 199.6 mA with straps |
| the same, extracted with R and C (row pass_current, at least 110 mA) | 199.9 mA at ss_hot |
| strap and via budget of the pass device, source and drain side | 46.8 and 47.4 mOhm |
| the same, extracted: mean drop from port to device terminals over the current | 49.6 and 52.9 mOhm |
| areas: mos_nf4, mos_pf16, parray_u8, parray_pass | 22.6, 59.5, 1,671, 9,754 um2 |
| areas: abba_p2, abba_p8, mirror_n3, mirror_n8, cascode_n2, cascode_p8 | 210.0, 170.3, 193.7, 307.1, 72.6, 146.4 um2 |
| areas: pguard_n4, pguard_n16, nwguard_p4, nwguard_p16 | 42.3, 94.7, 65.9, 132.0 um2 |
| areas: cmim_2x2, cmim_6x6, rppd_p4, rppd_s16 | 3,510, 28,026, 493.4, 1,532.1 um2 |
| centroid check, every matched array | the devices' centroids equal (0 nm apart) |
| ring check, the four guard rings | one closed loop in Activ (0.48 um wide) and one in Metal1 (0.40 um) around the device, contacts on every side (18, 11, 18 and 11 on pguard_n4) |
| cmim_6x6 by hand: 36 x (1.5 fF/um2 x 625 um2 + 0.04 fF/um x 100 um), cap_typ | 33.894 pF |
| the same, extracted (C only), ngspice AC at 1 MHz, tt | 34.065 pF, +0.5% (129 fF of wiring between the plates) |
| rppd_s16 by hand: 16 x (260 Ohm/sq x 40 sq + 2 x 35 Ohm um / 1 um), res_typ | 167.52 kOhm |
| the same, extracted, ngspice op at tt | 165.55 kOhm, -1.2% (the kit's subcircuit and model widen each segment by 12 nm) |
| kit KLayout LVS (`make kit-lvs`, CI run of commit 05ed2d7 on two cores) | all 18 cells match, 3.0 to 4.3 s a cell on two workers |

## Folders

| folder | contents |
|---|---|
| papril/tech | layers and rules, KLayout template builder, laygo2 grids and vias, GDS converter |
| papril/primitives | one module per primitive |
| papril/checks | our own checks: the centroid check, the ring-continuity check, the kit's KLayout LVS runner |
| papril/ldo | hand sizing and its report, budgets, booster rest table, netlist generator, the study, the bound and the crossings |
| papril/measure | figures of the benches' waveforms |
| benches | ngspice decks run by signoff |
| views | committed netlist of the LDO (generated) |
| signoff | configurations, the copied specification, pending |
| doc | design notes, the design review table, CI times |
| tests | pytest, with cases/ written here, fixtures/ taken from elsewhere and faults/ planted by signoff |
