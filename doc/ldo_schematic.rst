LDO on the schematic
====================

The LDO exists so far as a schematic. papril/ldo/sizing.py sizes every part and
papril/ldo/netlist.py writes views/ldo.spice from it. This page describes the circuit, where it
sits at its corners, and what the benches give on it. Every figure below comes from
``signoff run signoff/ldo.toml`` on the schematic netlist at commit 8e12558 (2026-12-24), the kept
design of attempt 7, or from ``python -m papril.ldo.report`` at 602ed79, the same design, where a
budget is quoted.

Circuit
-------

The pass device MP (parray_pass, 8,000 um of pmosHV at L = 0.45 um) has its gate on vpg. M1
senses VSENSE at its source, takes the error amplifier's output vea on its gate and carries the
tail: a fixed 10 uA in MT and a boosted part in MTB that the CCDB drives. Its drain va drives the
level shifter MLS, a PMOS follower in its own n-well whose source is vpg, through a battery: MLS's
gate vls sits 0.625 V above va, set by 5 uA from MLSI through RLS and taken back by MLSR, with
CLS carrying va's swing to vls. MLSP pulls vpg up with 120 uA, and MRD, a diode-connected copy of
MP at 1/667 of its width, adds a share of the load current into vpg. MLS must sink that share, so
its transconductance, and with it the pole at vpg, grows with the load. A bleed of 100 uA from
VOUT keeps MP at about 150 uA at zero load, which raises MP's gm where the output pole is lowest.
Load step on the schematic (The hot 3.6 V window) explains the battery and the sizes around it.

The Miller compensation between va and VSENSE comes in two shares. Rc and Cc sit directly on va
and damp the fast loop. Cb drives va through MCG, a common-gate NMOS whose source cy is a
low-impedance node, so va can slew past Cb in a load step while Cb still splits the poles in small
signal. An overshoot detector, M1R, is a half copy of M1 working against the trip sinks MRK and
MRKB. When the output rises, M1's current grows, rd leaves VSS and turns on an output sink MRS, a
pull-down MRL on MLSP's bias and a va pull-up MRV. All three are off at rest. Load step on the
schematic explains why the step needs both, and what the seven attempts behind them gave.

The error amplifier ldo_ea is a recycling folded cascode. Its PMOS input pair is split in halves,
the cross-coupled NMOS mirrors have K = 3, and the load is a low-voltage cascode mirror. It
compares VREF with VFB = VSENSE / 2 and holds the DC output at 2 x VREF.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - part
     - devices
     - sizing
   * - pass device
     - XPASS (parray_pass)
     - 10 rows of 80 fingers of 10 um, 199.6 mA at ss_hot, VSG 1.8 V, VSD 0.45 V, with straps;
       the current needs 6 rows (121.6 mA), the level shifter's full-load end the rest
   * - LS FVF
     - M1, MT, MTB, MLS, MLSP with MLSB, MSA, MLSK, MCS
     - M1 80 / 0.5 um; MT 10 uA; MLS 432 / 0.45 um (48 fingers) in its own well; MLSP 120 uA
   * - level-shift battery
     - MLSI, RLS, MLSR, CLS
     - 5 uA into 12 segments of 1 x 40 um rppd, 0.625 V; CLS 12 units
   * - load share on vpg
     - MRD
     - 12 / 0.45 um diode from VIN, 1/667 of MP
   * - CCDB
     - CD, RD, MD1 to MD4, MTB
     - CD 2 units (1.9 pF), RD 4 segments of 0.5 x 40 um; MD1 40 and MD3 20 fingers of 4 / 2 um,
       MTB 20 fingers at 20 times MD4, 12.5 uA at rest
   * - PFA
     - MF1 to MF4
     - MF1 a small copy of MLS sensing vpg - va; MF3 discharges vpg, MF4 steers MLSP's bias
   * - error amplifier
     - ldo_ea
     - tail 20 uA, K = 3, about 60 uA in all
   * - Miller branch, direct share
     - RC, CC
     - RC one segment of 10 x 1 um (33 Ohm); CC 70 units of 25 x 25 um (66 pF at typical)
   * - Miller branch, buffered share
     - CB, MCG, MCK, MCGB, MCGD, CG
     - CB 80 units; MCG 640 / 1 um in 64 fingers at 1.25 uA; vcg from 10 uA into MCGD 32 / 2 um,
       about 0.65 V, with CG 10 units
   * - overshoot detector
     - M1R, MRK, MRKB, MRN
     - M1R 40 / 0.5 um, half of M1; the trip copies 3/4 of MT (MRK, 7.5 uA) and 16/20 of MTB
       (MRKB)
   * - overshoot boosters
     - MRS, MRL, MRM, MRP, MRV
     - MRS 160 / 0.5 um sink on VOUT; MRL 8 / 1 um on MLSP's bias; MRV 96 / 1 um va pull-up
       through MRM and MRP; all off at rest
   * - dynamic pole-zero
     - CP, MZ, MR, MZD, MZB
     - CP 35 units (33 pF at typical); MZ 10 / 0.5 um gated by vzg from the replica MR
   * - divider
     - RT, RL
     - 2 x 12 segments of 1 x 40 um rppd, 124 kOhm each at typical
   * - bias
     - MOA1 to MOAT, MB0 to MB4, RB, MSU1 to MSU3
     - 10 uA from VREF / RB, RB 12 segments; start-up branch MSU1 to MSU3
   * - minimum pass current
     - MBL
     - 100 uA from VOUT

The current sources are whole fingers of two units of 10 uA: 8 fingers of 8 / 2 um for NMOS,
in weak inversion for a low VDS,sat, and one finger of 8 / 2 um for PMOS.

Operating points
----------------

VA must stay at least 100 mV inside both M1's and MT's saturation, from light load at the fast,
hot, 3.6 V crossing to full load at the slow, 3.0 V corners. The dc bench prints the nodes of the
whole LDO:

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - corner
     - vpg, 0 mA
     - va, 0 mA
     - vea, 0 mA
     - vpg, 100 mA
     - va, 100 mA
     - vea, 100 mA
   * - tt
     - 2.778
     - 1.507
     - 1.821
     - 2.095
     - 0.756
     - 1.827
   * - ss_hot
     - 2.576
     - 1.371
     - 1.887
     - 1.706
     - 0.407
     - 1.896
   * - ff_cold
     - 3.053
     - 1.775
     - 1.810
     - 2.470
     - 1.137
     - 1.815

The hand budgets of the sizing give M1 0.107 V of margin at ff, 125 C, 3.6 V, 0 mA with the wcs
passives, its worst case, and the tail 0.112 V at ss, -40 C, 3.0 V, 100 mA with the bcs passives,
with the pass device's strap budget included. The crossing runs of Load step on the schematic
give 0.113 and 0.110 V on the whole LDO there, and the overshoot sink stays off at rest at every
crossing.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 26 12 12 12 12 26

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - on the schematic
   * - phase margin, worst of 0, 1, 10, 100 mA (deg)
     - at least 45
     - 47.6
     - 48.9
     - 46.8
     - met
   * - phase margin at 20 mA (deg), project row
     - at least 45
     - 46.7
     - 49.4
     - 45.8
     - met
   * - phase margin at 0 and 1 mA, 125 C, 3.6 V (deg), project row
     - at least 45
     - 57.1
     - 59.1
     - 54.2
     - met
   * - peak deviation (mV)
     - at most 150
     - 324
     - 437
     - 256
     - missed
   * - recovery (us)
     - at most 1
     - 0.25
     - 0.44
     - 0.17
     - met
   * - load regulation (uV/mA)
     - at most 50
     - 0.011
     - 0.016
     - 0.009
     - met
   * - PSRR at 1 kHz, 100 mA (dB)
     - at most -40
     - -75.5
     - -75.7
     - -69.1
     - met
   * - no-load current (uA)
     - at most 500
     - 418
     - 368
     - 475
     - met
   * - no-load current, 125 C, 3.6 V (uA), project row
     - at most 500
     - 409
     - 373
     - 449
     - met
   * - start-up (us)
     - at most 50
     - 11.7
     - 15.9
     - 11.3
     - met
   * - line regulation (mV/V), stretch
     - at most 3
     - 0.196
     - 0.186
     - 0.206
     - met
   * - PSRR at 100 kHz (dB), stretch
     - at most -20
     - -19.4
     - -13.2
     - -24.2
     - missed
   * - EA gain (dB), stretch
     - at least 60
     - 80.8
     - 80.0
     - 81.2
     - met
   * - output error, 3 sigma of 30 samples (%), stretch
     - within 1
     - 0.70
     -
     -
     - met
   * - FOM (ps), stretch
     - at most 1
     - 3.8
     - 4.8
     - 3.2
     - missed
   * - gain margin, worst (dB), stretch
     - at least 10
     - 55.3
     - 58.1
     - 52.5
     - met

Phase margin, unity-gain frequency and gain margin of each load:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - 0 mA
     - 1 mA
     - 10 mA
     - 100 mA
   * - tt
     - 61.2, 2.8 MHz, 55.3
     - 64.3, 13.4 MHz, 61.4
     - 47.6, 34.0 MHz, 61.7
     - 52.5, 75.4 MHz, 59.4
   * - ss_hot
     - 59.4, 1.9 MHz, 58.1
     - 65.9, 10.3 MHz, 64.0
     - 48.9, 27.4 MHz, 62.8
     - 81.9, 43.6 MHz, 61.5
   * - ff_cold
     - 62.7, 4.1 MHz, 52.5
     - 62.3, 16.2 MHz, 58.6
     - 46.8, 39.4 MHz, 60.6
     - 48.2, 90.4 MHz, 58.5

Each edge of the step bench:

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - corner
     - rising: undershoot, ring-back (mV)
     - rising: recovery (us)
     - falling: overshoot, ring-back (mV)
     - falling: recovery (us)
   * - tt
     - 324, 14
     - 0.25
     - 94, 6
     - 0.15
   * - ss_hot
     - 437, 11
     - 0.44
     - 128, 8
     - 0.19
   * - ff_cold
     - 256, 17
     - 0.17
     - 72, 11
     - 0.11

What the numbers mean
---------------------

The DC rows are met with a wide margin. The loop gain is so high that the load regulation is
three orders under the limit, and the bench lists that figure as printed, since signoff would
otherwise take it for a wrong unit. The no-load current is 475 uA at ff_cold, where the
resistors are low and every mirror runs about 10% high; the hand sum of the sizing gives 436 uA.

On the schematic the phase margin holds at every load and corner, with 1.8 degrees to spare at
ff_cold, 10 mA, and 0.8 degree at 20 mA, where the smallest margin lies between the
specification's loads. The pole at vpg follows the load through MRD, and the hot window traded
some of MRD for the level shifter's full-load end. Extraction will add capacitance on vpg and va
and resistance in the Cc branch, and about 2 degrees go per pF on va (Design review of the LDO
plan, findings 24 and 38). These margins rest on the schematic's pass device, one instance of 800
fingers, which the kit's model loads with far more drain capacitance than the layout's 800
one-finger devices. With the extracted pass array in its place the margin fails the 45-degree row
at ff_cold and tt at 10, 20 and 100 mA, and at ss_hot at 20 mA, before any wiring of va, vpg or
the Cc branch is added.

The gain margin now holds at the three corners, with 52.5 dB at worst. The conditional phase dip
where the error amplifier hands the loop to the fast loop, which made the row miss before the hot
window, still shows at ff, 125 C, 3.6 V, 10 mA (-197 degrees between 110 and 270 kHz, with
``|T|`` at 55 to 84 dB), outside the specification's corners.

The load step still misses on the rising edge by a factor of 1.7 to 2.9, and the falling edge and
the recovery are met. Load step on the schematic explains what sets each edge and what the seven
attempts gave, and why the rising edge stays out of reach within the no-load budget. The FOM
follows the peak deviation. The PSRR at 100 kHz misses at tt and ss_hot, where MP runs in its
triode region at 100 mA and MCG sits just inside triode; the cause has not been traced further.

Hand budgets against the benches
--------------------------------

The sizing prints its budgets at each corner, and its tests compare them with the whole LDO on
the dc bench. The hand va and vpg lie within 50 and 30 mV of the bench at six points, ff, 125 C,
3.6 V included, and the no-load current within 10%. The headroom and lowest-vpg budgets are met
since the hot window. The budgets that miss are the step budgets:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - budget
     - figure
     - against
   * - rising edge, va pull-down at ss_hot
     - 91 uA available
     - 2.47 mA needed
   * - falling edge, vpg pull-up slope of the last 10 ns at ss_hot
     - 124 uA available
     - 497 uA needed

The step budgets leave out the buffered Miller share, the two detectors and VSENSE's coupling
through Cc, so they say little about the kept design's edges. The rows that these misses bear on
stay on signoff/pending.
