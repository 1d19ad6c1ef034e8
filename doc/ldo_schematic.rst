LDO on the schematic
====================

The LDO exists so far as a schematic. papril/ldo/sizing.py sizes every part and
papril/ldo/netlist.py writes views/ldo.spice from it. This page describes the circuit, where it
sits at its corners, and what the six benches give on it. Every figure below comes from
``signoff run signoff/ldo.toml`` on the schematic netlist at commit 48ea579 with the dc bench of
the commit after it (2026-12-23), or from ``python -m papril.ldo.report`` at the same commit where a
budget is quoted.

Circuit
-------

The pass device MP (parray_pass, 4,800 um of pmosHV at L = 0.45 um) has its gate on vpg. M1
senses VSENSE at its source, takes the error amplifier's output vea on its gate and carries the
tail: a fixed 10 uA in MT and a boosted part in MTB that the CCDB drives. Its drain va drives the
level shifter MLS, a PMOS follower in its own n-well whose source is vpg. MLSP pulls vpg up with
120 uA, and MRD, a diode-connected copy of MP at 1/240 of its width, adds a share of the load
current into vpg. MLS must sink that share, so its transconductance, and with it the pole at vpg,
grows with the load. A bleed of 120 uA from VOUT keeps MP at about 180 uA at zero load, which
lowers vpg there and raises MP's gm where the output pole is lowest.

The Miller compensation between va and VSENSE comes in two shares. Rc and Cc sit directly on va
and damp the fast loop. Cb drives va through MCG, a common-gate NMOS whose source cy is a
low-impedance node, so va can slew past Cb in a load step while Cb still splits the poles in small
signal. An overshoot detector, M1R, is a quarter copy of M1 working against the trip sinks MRK and
MRKB. When the output rises, M1's current grows, rd leaves VSS and turns on an output sink MRS, a
pull-down MRL on MLSP's bias and a va pull-up MRV. All three are off at rest. Load step on the
schematic explains why the step needs both, and what the three attempts behind them gave.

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
     - 6 rows of 80 fingers of 10 um, 121.6 mA at ss_hot, VSG 1.8 V, VSD 0.45 V, with straps
   * - LS FVF
     - M1, MT, MTB, MLS, MLSP with MLSB, MSA, MLSK, MCS
     - M1 80 / 0.5 um; MT 10 uA; MLS 72 / 0.45 um in its own well; MLSP 120 uA
   * - load share on vpg
     - MRD
     - 20 / 0.45 um diode from VIN, 1/240 of MP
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
     - RC 2 segments of 3 x 1 um (about 220 Ohm); CC 50 units of 25 x 25 um (47 pF at typical)
   * - Miller branch, buffered share
     - CB, MCG, MCK, MCGB, MCGD, CG
     - CB 80 units; MCG 640 / 1 um in 64 fingers at 1.25 uA; vcg from 10 uA into MCGD 32 / 2 um,
       about 0.65 V, with CG 10 units
   * - overshoot detector
     - M1R, MRK, MRKB, MRN
     - M1R 20 / 0.5 um, a quarter of M1; the trip copies 3/8 of MT (MRK, 3.75 uA) and 8/20 of
       MTB (MRKB)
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
     - 120 uA from VOUT

The current sources are whole fingers of two units of 10 uA: 8 fingers of 8 / 2 um for NMOS,
in weak inversion for a low VDS,sat, and one finger of 8 / 2 um for PMOS.

Operating points
----------------

VA must stay at least 100 mV inside both M1's and MT's saturation, from light load at the fast,
cold, 3.6 V corner to full load at the slow, hot, 3.0 V corner. The dc bench prints the nodes of
the whole LDO:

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
     - 2.753
     - 1.961
     - 1.818
     - 1.910
     - 0.856
     - 1.826
   * - ss_hot
     - 2.542
     - 1.787
     - 1.885
     - 1.427
     - 0.308
     - 1.897
   * - ff_cold
     - 3.033
     - 2.253
     - 1.806
     - 2.316
     - 1.316
     - 1.814

The hand budgets of the sizing give M1 0.141 V of margin at ff_cold, 0 mA, and MT 0.121 V at
ss_hot, 100 mA, with the pass device's strap budget included. At ff, 125 C, 3.6 V and 0 mA, a
crossing outside the CI corners, vpg reaches 3.27 V and va 2.61 V, above VSENSE. Without the
overshoot detector the output would rise out of regulation there; with it, the detector fires and
its sink holds the output at 740 uA of no-load current. The sizing prints the headroom as a miss,
and it stays on signoff/pending with the crossings.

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
     - 47.5
     - 50.4
     - 45.8
     - met
   * - peak deviation (mV)
     - at most 150
     - 307
     - 414
     - 246
     - missed
   * - recovery (us)
     - at most 1
     - 0.23
     - 0.47
     - 0.17
     - met
   * - load regulation (uV/mA)
     - at most 50
     - 0.014
     - 0.022
     - 0.013
     - met
   * - PSRR at 1 kHz, 100 mA (dB)
     - at most -40
     - -75.5
     - -74.6
     - -69.1
     - met
   * - no-load current (uA)
     - at most 500
     - 429
     - 378
     - 487
     - met
   * - start-up (us)
     - at most 50
     - 11.7
     - 15.9
     - 11.2
     - met
   * - line regulation (mV/V), stretch
     - at most 3
     - 0.197
     - 0.187
     - 0.205
     - met
   * - PSRR at 100 kHz (dB), stretch
     - at most -20
     - -20.6
     - -12.7
     - -25.4
     - missed
   * - EA gain (dB), stretch
     - at least 60
     - 80.8
     - 80.0
     - 81.2
     - met
   * - output error, 3 sigma of 30 samples (%), stretch
     - within 1
     - 0.79
     -
     -
     - met
   * - FOM (ps), stretch
     - at most 1
     - 5.4
     - 7.5
     - 4.5
     - missed
   * - gain margin, worst (dB), stretch
     - at least 10
     - 28.0
     - 35.6
     - -68.8
     - missed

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
     - 53.0, 3.3 MHz, 52.7
     - 60.7, 12.5 MHz, 46.3
     - 47.5, 31.3 MHz, 38.8
     - 56.5, 70.0 MHz, 28.0
   * - ss_hot
     - 51.8, 2.2 MHz, 56.6
     - 63.5, 9.7 MHz, 50.9
     - 50.4, 25.3 MHz, 42.5
     - 129.4, 21.2 MHz, 35.6
   * - ff_cold
     - 53.7, 4.7 MHz, 48.9
     - 57.7, 15.0 MHz, -68.8
     - 45.8, 36.1 MHz, -53.6
     - 47.6, 87.6 MHz, 25.6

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
     - 307, 12
     - 0.23
     - 124, 10
     - 0.16
   * - ss_hot
     - 414, 11
     - 0.47
     - 167, 6
     - 0.29
   * - ff_cold
     - 246, 15
     - 0.17
     - 94, 17
     - 0.15

What the numbers mean
---------------------

The DC rows are met with a wide margin. The loop gain is so high that the load regulation is
three orders under the limit, and the bench lists that figure as printed, since signoff would
otherwise take it for a wrong unit. The no-load current is 487 uA at ff_cold, where the
resistors are low and every mirror runs about 10% high; the hand sum of the sizing gives 453 uA.

The phase margin holds at every load and corner, with 0.8 degree to spare at ff_cold, 10 mA.
Sweeps of MRD's width showed the margin at the middle loads following the pole at vpg, which MRD
lifts with load. More MRD buys phase margin at 10 mA and costs MT's headroom at full load, and
20 um keeps both, just. Extraction will add capacitance on vpg and va, and about 1.9 degrees go
per pF on va, so this margin is unlikely to survive the layout as it stands.

The gain margin misses at ff_cold, 1 and 10 mA. The error amplifier and M1's source both sense
VSENSE, so the loop gain seen by the probe changes hands from the amplifier to the fast loop at a
few hundred kHz. Its phase there can turn through +180 degrees while ``|T|`` is still far above
unity, and the locus then crosses the negative real axis left of -1 in the counter-clockwise
sense. The closed loop is stable, since the step runs ring and settle rather than oscillate, so
the return ratio must carry a right-half-plane pole that this crossing balances. The
specification's gain margin counts every such crossing, so the row stays missed. The phase margin
is read as the angle between T and -1 at each unity-gain crossing, with the phase wrapped into
(-180, 180].

The load step still misses by a factor of 1.6 to 2.8, on the rising edge, and the recovery is met.
Load step on the schematic explains what sets each edge and what the four attempts gave. The FOM
follows the peak deviation. The PSRR at 100 kHz misses at ss_hot, where MP runs in its triode
region at 100 mA and MCG sits just inside triode; the cause has not been traced further.

Hand budgets against the benches
--------------------------------

The sizing prints its budgets at each corner, and its tests compare them with the whole LDO on
the dc bench. The hand va and vpg lie within 50 and 30 mV of the bench at six points, and the
no-load current within 10%. The budgets that miss:

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - budget
     - figure
     - against
   * - M1 headroom, ff 125 C 3.6 V 0 mA
     - -0.284 V
     - at least 0.100 V
   * - lowest vpg at ss_hot, pass current
     - 98.2 mA
     - at least 100 mA
   * - rising edge, va pull-down at ss_hot
     - 92 uA available
     - 2.0 mA needed
   * - falling edge, vpg pull-up slope of the last 10 ns at ss_hot
     - 151 uA available
     - 291 uA needed

The lowest-vpg budget sets va at MT's VDS,sat plus 100 mV and asks the pass device for 100 mA at
VSD = 0.45 V with its straps. It misses by 2% at ss_hot. The bench, at VSD = 0.5 V and without
straps on the schematic, keeps MT 150 mV inside saturation there. The step budgets leave out the
buffered Miller share, the two detectors and VSENSE's coupling through Cc, so they say little about
the kept design's edges. The rows that these misses bear on stay on signoff/pending.
