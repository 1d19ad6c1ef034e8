Load step on the schematic
==========================

A load step of 0 to 100 mA in 100 ns with 200 pF on the output must leave VOUT within 150 mV of
its DC value and bring it back within 1% in 1 us, while the phase margin stays at 45 degrees or
more at 0, 1, 10 and 100 mA. The LDO of ldo_schematic.rst missed both step rows by a factor of 3
to 7. This page explains what set each edge there, how the hand budgets and the closed form
compare with the step bench, and what four attempts to close the gap gave. The fourth is the
design we keep.

The step bench
--------------

benches/step.sp runs each edge as its own transient. The rising edge starts from the DC operating
point at 0 mA and the falling edge from the one at 100 mA. The edge starts at 0.2 us and lasts
100 ns, and the trace runs 4.2 us past its end. papril/measure/step.py takes the deviation of each
edge against the DC value of its starting load and the ring-back and recovery against the DC value
of its final load, both from the operating points of the same run. An edge that does not start
within 1 mV of its DC value fails the run, and an edge whose trace ends outside the 1% band prints
its recovery as a lower bound with ``settled = 0``. An edge counts as settled only when VOUT has
stayed within the 1% band for at least the last 1 us of its trace, so ringing that happens to end
on a sample inside the band also reads as unsettled. The measurement tests cover a synthetic slow
tail that enters the band late, an output that never leaves the band, an unsettled start, both
orders of the longer recovery and a trace that ends early.

Besides the figures, the bench prints vpg, va, vb, nf and vea and the currents of MP, M1, MT, MTB,
MLS, MLSP, MRD, MF3, MF4 and MD3 at 0, 5, 10 and 20 ns into each edge. The device currents use the
schematic's instance names, so the bench will need them renamed for the extracted netlist.

What sets each edge
-------------------

The figures below come from ``signoff sim signoff/ldo.toml step loop dc --schematic`` at commit
7bdea5e (2026-12-23), the design before the attempts below (the baseline of their table).

.. list-table:: Rising edge, 0 to 100 mA
   :header-rows: 1
   :widths: 10 8 9 9 9 10 10 10 10 10

   * - corner
     - t (ns)
     - VOUT (V)
     - vpg (V)
     - va (V)
     - MP (mA)
     - M1 (uA)
     - MT + MTB (uA)
     - MLS (uA)
     - MRD (uA)
   * - tt
     - 0
     - 2.500
     - 2.762
     - 1.971
     - 0.148
     - 47.7
     - 47.7
     - 113
     - 0.6
   * - tt
     - 5
     - 2.437
     - 2.734
     - 1.905
     - 0.309
     - 25.6
     - 47.6
     - 153
     - 1.2
   * - tt
     - 10
     - 2.269
     - 2.638
     - 1.730
     - 1.79
     - 1.07
     - 54.4
     - 258
     - 6.7
   * - tt
     - 20
     - 1.987
     - 2.366
     - 1.427
     - 19.5
     - 0.0004
     - 110
     - 308
     - 79
   * - ss_hot
     - 10
     - 2.261
     - 2.433
     - 1.554
     - 1.04
     - 2.67
     - 44.3
     - 222
     - 3.8
   * - ss_hot
     - 20
     - 1.843
     - 2.100
     - 1.119
     - 16.3
     - 0.0009
     - 94.3
     - 361
     - 66
   * - ff_cold
     - 10
     - 2.278
     - 2.916
     - 2.026
     - 2.67
     - 0.58
     - 67.2
     - 292
     - 10
   * - ff_cold
     - 20
     - 2.090
     - 2.694
     - 1.812
     - 20.7
     - 0.0004
     - 121
     - 275
     - 84

On the rising edge the fast loop opens within 10 ns. M1 sits at VSG = VSENSE - vea, and once
VSENSE has dropped 230 mV it carries no current at all, while vea has not moved. From then on va is
pulled down by the tail (MT at 30 uA and MTB, which the CCDB raises from 15 to about 90 uA by
20 ns and 150 uA by the end of the ramp) and dragged down by VSENSE through Cc. Cc is 52 pF at tt,
so the tail alone moves va by 1 to 3 mV/ns. va has to travel 1.1 V at tt, 1.5 V at ss_hot and
0.95 V at ff_cold between the 0 and 100 mA operating points, and most of that travel comes from
VSENSE through Cc. The droop is therefore close to va's travel less the tail's charge over Cc. At
tt that is 1.1 V - 15 pC / 52 pF = 0.8 V, against 823 mV on the bench.

In the first 10 ns the pass current follows the load late, by about 8 ns. The load has taken
50 pC by then and MP only 5 pC, so the output has fallen 230 mV before MLS (258 uA) starts to
pull vpg down hard. vpg then follows va through MLS, and MRD starts to add its share late in the
edge. Neither the VPG slew nor MLS limits this edge. vpg tracks va within 0.1 V throughout, and
MLS has spare current. The VA slew through Cc, with the tail current behind it, sets the deviation.
After the ramp the output climbs back with the 0.5 to 1 mA that MP delivers above the load, while
the error amplifier integrates the droop. It overshoots by 110 to 155 mV and takes 2 to 4 us to
return into the band. At ss_hot va ends at 0.2 V after 1.7 us, M1 is still off,
and the output has not settled when the trace ends.

.. list-table:: Falling edge, 100 to 0 mA
   :header-rows: 1
   :widths: 10 8 9 9 9 10 10 10 10 10

   * - corner
     - t (ns)
     - VOUT (V)
     - vpg (V)
     - va (V)
     - MP (mA)
     - M1 (uA)
     - MLS (uA)
     - MLSP (uA)
     - MRD (uA)
   * - tt
     - 0
     - 2.500
     - 1.910
     - 0.857
     - 100
     - 45
     - 534
     - 116
     - 436
   * - tt
     - 10
     - 2.558
     - 1.945
     - 0.922
     - 91.1
     - 82.7
     - 468
     - 117
     - 398
   * - tt
     - 20
     - 2.604
     - 1.988
     - 0.984
     - 81.0
     - 125
     - 426
     - 119
     - 355
   * - ss_hot
     - 20
     - 2.604
     - 1.500
     - 0.427
     - 81.1
     - 95
     - 513
     - 107
     - 451
   * - ss_hot
     - 100
     - 2.989
     - 2.062
     - 1.305
     - 1.5
     - 723
     - 101
     - 114
     - 79
   * - ff_cold
     - 20
     - 2.586
     - 2.384
     - 1.428
     - 80.8
     - 134
     - 427
     - 131
     - 340

The falling edge is the same problem the other way round. MLS follows va, so vpg can rise only as
fast as va does, and va rises mainly because VSENSE lifts it through Cc. M1's extra current (80 uA
at 20 ns, 700 uA once the output is 500 mV high) is small against Cc x dV/dt. The pull-up on vpg
is there (MLSP and MRD give about 470 uA at the start), but MLS still sinks 430 to 510 uA 20 ns
into the edge because va has not moved. The pass current lags the load by about 1 mA along the
whole ramp, and the output rises 380 to 500 mV. At ss_hot VOUT reaches VIN (3.0 V) at 105 ns and
stays there for 50 ns. Afterwards MP is off, and only the fixed sinks discharge the output: MT, the
divider and the 80 uA bleed, 108 uA at ss_hot, which take the output down at 0.5 V/us. The loop
then catches it 130 to 310 mV low, and the recovery takes 2 to 3.3 us.

The PFA does nothing useful on either edge. MF4 carries nanoamperes and MF3 at most 13 uA, because
MF1 only conducts once vpg rises a threshold above va, which never happens while MLS follows va.

The hand budgets and the closed form
------------------------------------

``python -m papril.ldo.report`` prints the charge budget of each edge against 30 pC, the charge
that 150 mV on 200 pF allows. At 7bdea5e it gives:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - edge, ss_hot
     - hand budget
     - step bench
     - why they differ
   * - rising, va pull-down for 30 pC
     - 2,205 uA needed, 50 uA there, output collapses
     - 1,096 mV
     - the budget moves va by the tail alone, the bench also through Cc from VSENSE
   * - falling, vpg pull-up for 30 pC
     - 116 uA needed, 151 uA there, 105 mV
     - 499 mV (VOUT at VIN)
     - the budget lets vpg rise with MLSP and MRD, the bench holds it at va through MLS

The budget is pessimistic on the rising edge and optimistic on the falling one, and for the same
reason. It leaves out the coupling of VSENSE into va through Cc, which on the rising edge moves va
for free, at the price of the droop, and on the falling edge is the only thing that lets MLS
release vpg.

The closed form of the design review (finding 20) treats the loop as one that raises the pass
current at K per volt of error, so a ramp of slope S leaves a peak of (S/K)(1 + exp(-pi zeta /
sqrt(1 - zeta^2))). At 10 mA and tt the loop bench crosses at 30.9 MHz with 47.7 degrees, which
gives K = C_L (2 pi f_c)^2 = 7.5 mA/ns per V and zeta = 0.45. For a 0.05 mA/ns ramp from 10 to 15
mA the closed form gives 8.0 mV, and the step bench with those loads gives 43.7 mV of undershoot
and 40.2 mV of overshoot (a scratch copy of the deck at the same commit). The closed form is five
times low even where the loop stays linear, so one K taken from the crossover does not describe
this loop's response to a ramp, and we take the bench's figures. For the full step the gap is
larger still, since K falls from 38 mA/ns per V at 100 mA to 0.08 at 0 mA (the crossover is
3.1 MHz there), and the rising edge starts from 0 mA.

Attempts
--------

Each attempt is a change of papril/ldo/sizing.py, and the netlist is generated from it. Every
figure below comes from ``signoff sim signoff/ldo.toml step loop dc --schematic`` (with ``psrr``
from attempt 2 on) at the commit named, all on 2026-12-23. Attempt 1 stays on the branch
attempt-1; attempts 2 to 4 are on main.

.. list-table::
   :header-rows: 1
   :widths: 16 12 42 15 15

   * - attempt
     - commit, run
     - change
     - smallest phase margin
     - no-load current, worst
   * - baseline
     - 7bdea5e, 07:50
     - the design as issue 3 left it
     - 45.9 deg, ff_cold 10 mA
     - 440 uA, ff_cold
   * - 1
     - fe7b917, 07:49
     - Cc from 55 to 45 units; the minimum pass current from 80 to 160 uA and MLSP from 120 to
       80 uA, to hold the 0 mA margin inside the no-load current
     - 44.1 deg, ff_cold 10 mA
     - 496 uA, ff_cold
   * - 2
     - c8d3bfa, 08:36
     - Miller compensation split in two shares: Rc (2 segments) and Cc (50 units) on va, and Cb
       (80 units) from VSENSE into the source of the common-gate MCG (640 / 1 um, 1.25 uA), whose
       drain is va. The CCDB is widened (MD1 40, MD3 20, MTB 20 fingers, Rd 4 segments), MT drops
       to 10 uA, the minimum pass current rises to 120 uA, Cp drops to 35 units
     - 45.5 deg, ff_cold 10 mA
     - 476 uA, ff_cold
   * - 3
     - 856f39a, 08:42
     - attempt 2 with an overshoot detector: M1R, a quarter copy of M1, against an 8.75 uA trip
       sink, driving an output sink MRS (160 / 0.5 um), a pull-down MRL on MLSP's bias and a va
       pull-up MRV (96 / 1 um), all off at rest
     - 45.6 deg, ff_cold 10 mA
     - 486 uA, ff_cold
   * - 3, trip on the tail
     - 629630e, 08:48
     - attempt 3 with the trip made of MRK (3.75 uA from vbn) and MRKB (8 fingers from vb), a
       copy of 3/8 of MT and 8/20 of MTB
     - 45.9 deg, ff_cold 10 mA
     - 486 uA, ff_cold
   * - 4
     - 48ea579, 09:22
     - attempt 3 with a droop detector: M1S, one finger of M1, against a 1.25 uA sink, driving
       MSP (0.5 / 10 um) into MTB's gate vb and MSF (0.5 / 20 um) into the divider's midpoint
       vfb, both off at rest
     - 45.8 deg, ff_cold 10 mA
     - 487 uA, ff_cold

.. list-table:: Step figures of each attempt
   :header-rows: 1
   :widths: 16 10 11 11 11 11 11 11

Attempt 1 shows the trade that resizing alone offers. Each 10 units less of Cc takes about 35 mV
off the rising edge and about 3 degrees off the margin at 0 mA, and a larger minimum pass current
buys back only part of that before the no-load current runs out. At 45 units the margin at
ff_cold, 10 mA is already under 45 degrees, and the edges have moved by 5%. It fell short on both
counts, and we did not keep it.

Attempt 2 takes most of Cc off va. A common-gate share alone oscillated: above about 1 MHz the
node cy no longer follows VSENSE, so at the fast loop's crossover (10 to 30 MHz) the buffered share
is only a transconductance added to M1's and gives no phase lead, and va and the output then form
two undamped integrators. A direct share of Rc and Cc must stay, and the buffered share runs at
1.25 uA so that MCG's gm stays well under M1's. With the wider CCDB pulling va down during the
droop, the rising edge drops to 307, 411 and 246 mV. The same change without the buffered share gave 471,
637 and 374 mV in a scratch run of signoff sim on 2026-12-23, so the share is worth 130 to 225 mV. The falling edge is unchanged, since MCG is off while VSENSE rises. The rising recovery
improves but still misses at tt and ss_hot. psrr_100k at ss_hot moves from -14.6 to -12.7 dB,
both already missed.

Attempt 3 adds a fast path for the overshoot. M1 carries more current as soon as the output rises,
so a quarter copy of it (M1R) sees the overshoot within a few nanoseconds. Once M1R's current
passes the trip, rd rises and turns on three devices that are off at rest: the output sink MRS
(about 3 mA at its peak), MRL, which pulls MLSP's bias down so that MLSP sources up to 0.5 mA into
vpg, and MRV, which pulls va up so that MLS lets go of vpg. On a rising edge M1 turns off, so none
of them acts. The falling edge drops to 119, 164 and 89 mV and its recovery to 0.14 to 0.18 us.
With a fixed 8.75 uA trip, the booster table of the sizing code showed MRS at 51% of M1's gm at
ff_cold with a 3 sigma offset on M1R: M1's rest current there put M1R within 3 sigma of the trip.
The trip now copies M1's tail (MRK from vbn and MRKB from vb), so it stays about 1.5 times M1R's
rest current at every corner, and every off-at-rest device is under 0.03% of M1's gm at 4.5 sigma
(``python -m papril.ldo.boosters`` at 629630e). The loop bench on a copy with 4.5 sigma in series
with the small gate of each booster pair (M1R, MF1 and MD3) gives 53.3, 51.7 and 54.3 degrees at
0 mA and 60.6, 63.4 and 57.6 at 1 mA (tt, ss_hot, ff_cold), against 52.8, 51.6, 53.6, 60.8, 63.5
and 57.8 without the offset. tests/test_boosters.py holds both as gates.

Attempt 4 takes on the rising edge's recovery, which in attempt 3 missed only because the error
amplifier rings back. During the droop M1 is off and the amplifier winds vea up by 40 to 50 mV.
As the output climbs back, the CCDB sees VOUT rising and cuts MTB to about half, so M1 comes back
starved (7 of 27 uA at tt 500 ns after the edge), and the windup then shows as a ring-back of 33 to
56 mV once MTB recovers, over the 25 mV band. A slower amplifier only trades the ring-back for a
slower approach from below, and more fixed tail costs about 0.1 degree per uA at ff_cold, 10 mA.
M1S, one finger of M1, sees the same starvation. At rest it carries 2.2 to 2.9 times its 1.25 uA
sink and sits in triode with sd 21 to 28 mV under VSENSE. Once M1 falls under about 10 uA, sd
drops and turns on MSP, which lifts vb so that MTB pulls va down by 25 to 40 uA while the output
climbs back, and MSF, which puts about 1 uA into vfb, so the amplifier sees less of the droop and
winds up a third as much. The ring-back falls to 11 to 15 mV and the rising recovery to 0.23,
0.47 and 0.17 us, which meets the row at all three corners. The off-at-rest devices stay at 0.00%
of M1's gm with 4.5 sigma on M1S's gate in the booster table. The same change by resizing alone
(fixed tail 15 uA, the amplifier's tail 10 uA, Cp 55 units) met the row too in a scratch run,
but at ss_hot with 0.96 us and 23.9 mV, 45.1 degrees at ff_cold 10 mA, 3 to 5 dB less PSRR at
100 kHz and a slower start-up, so we took the detector.

The kept design is attempt 4, in views/ldo.spice. Its recovery row is met on the schematic and
holds in CI from now on.

Attempts 2 to 4 add parts, so each had a separate review that started from the requirements and
the plan alone, apart from the work on the attempt. Its findings are 21 to 32 of Design review of the LDO plan. Those
that still hold for the kept design are the slow return of cy after a VIN ramp or an earlier edge,
which costs the buffered share its gain on a later edge (findings 21 and 22), the overshoot
detector firing at rest where M1 runs out of headroom at hot, 3.6 V and light load (27), the sink's
delay and hunting at ss_hot (28), sink pulses during start-up (29), and a standing error of about
1% during load ramps of 1 to 3 us (32). Each stays on signoff/pending.

What limits the kept design
---------------------------

In the step run of 629630e (attempt 4 leaves the first 100 ns as they were), the rising edge
dips about 300 mV at tt 15 ns into the edge, and then sits 250 to 290 mV low
for the rest of the ramp. The first dip is the delay of the fast loop: at 10 ns MP carries 2.7 mA
against 10 mA of load, while MCG has only just started to pull va (0.45 mA at 10 ns). The plateau
is the droop that keeps the CCDB and MCG pulling va down through the direct Cc at the rate the ramp
needs, about 8 mV/ns on 47 pF. Both halves would have to shrink by half for 150 mV, and each is
tied to the phase margin at ff_cold, 10 mA (45.8 degrees): a larger Rc or a stronger CCDB moves
it under 45. With the droop detector the ring-back stays at 11 to 15 mV, so the rising
recovery is set by the climb back from the plateau, 0.47 us at ss_hot.

The first dip is also where MLS costs most. At tt 10 ns into the edge va has fallen 330 mV but
vpg only 150 mV, because MLS's VSG grows by about 180 mV as its current rises from 113 to 374 uA.
Scratch runs of signoff sim on 2026-12-23 with MLS twice as wide (144 um) gave 282, 395 and 225 mV
and 2.7 degrees more at ff_cold, 10 mA, and three times as wide 271, 387 and 215 mV. A wider MLS
also lifts va at light load, by 64 mV at ff_cold, 0 mA for twice the width, which takes M1's
margin there under the 100 mV that the plan asks for. This is the level-shift window of the plan's
finding 5 again, so we kept MLS at 72 um. A stronger MSP in the droop detector did not move the
dip either (307, 411 and 246 mV with 40 to 160 times its W/L) and only added ring-back.

The falling edge is held by the overshoot detector's delay. It trips once the output is about 40 mV high,
and rd then needs about 20 ns to lift the sink's gate. At ss_hot va must still travel 1.5 V, and
MLS keeps sinking 0.4 to 0.6 mA early in the edge, so the overshoot is 164 mV there.

At ff, 125 C, 3.6 V and 0 mA, a crossing outside the CI corners where M1 runs out of headroom and
the output would settle 4.8% high (attempt 2), the detector now fires and its sink holds the output
at 2.5 V with about 290 uA more pass current. The no-load current there is 740 uA, over the 500 uA
limit. The crossing stays on signoff/pending with that figure.
