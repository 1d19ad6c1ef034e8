Design review of the LDO plan
=============================

The first plan was reviewed by three reviewers who had no part in it, each hunting one kind of
failure (ordinary operation, limits and mode changes, budgets) by reading, hand calculation and
short device-level ngspice runs of the kit's HV models. The plan was fixed after the review.
This table keeps each finding with the test or run that covers it. Where that test or run does
not exist yet, the last column says so.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 1
     - ss, 125 C, 3.0 V, 0 to 100 mA in 100 ns. Sizing the step from a small-signal output
       conductance of 0.67 S puts the crossover near 530 MHz, which the phase-margin rows forbid;
       compensation that keeps 45 degrees gives about 1 V of deviation, and decoupling would need
       about 33 nF.
     - serious
     - Budget the step as a large-signal charge problem: integrate the kit's I-V along the ramp
       with a loop delay, against 30 pC (200 pF x 150 mV). Drop decoupling as a lever.
     - The hand sizing integrates the kit's I-V along the ramp with a 2 ns loop delay at each
       corner (tests/test_budgets.py). The step bench measures the edges at ss_hot (414 mV on
       the kept design) against a hand budget that misses at every corner, and
       doc/ldo_schematic.rst compares the two.
       In the copies of Load step with the CCDB, the PFA or the boosters cut (make study at
       782f2a6), the rising undershoot grows without the CCDB from 306.5 to 488.5 mV at tt and
       from 413.8 to 628.8 mV at ss_hot. Without the PFA it grows by 1.2 mV, so the PFA-off half
       does not hold (papril:case:pfa_inactive).
   * - 2
     - ss, 125 C, 3.0 V, both edges. The pass current is exponential in VSG, so VSG must move
       0.47 V in the first 10 ns of the rising edge and the last 10 ns of the falling one; a
       150 uA pull-up gives 180 to 340 mV of overshoot.
     - serious
     - Dynamic drives sized from the I-V: 0.5 mA of VPG pull-down within a few ns, Cc x 43 mV/ns
       at VA from the boosted tail, 0.3 mA of VPG pull-up at 12 pF. Cc as small as the phase
       margin allows.
     - tests/test_budgets.py: 150 uA of pull-up at 12 pF reports 274 mV, a miss. The step bench
       prints vpg, va, vb, nf and vea and the currents of MP, M1, MT, MTB, MLS, MLSP, MRD, the
       PFA, the CCDB, MCG and the overshoot boosters at 0, 5, 10 and 20 ns of each edge at every
       corner. Load step on the schematic reads them edge by edge.
   * - 3
     - ss, 125 C, 3.0 V, 100 mA DC. A 4,000 um pass device gives only 104 mA at the planned VPG
       and VSD = 0.5 V, so 45 mV of strap drop puts the LDO in dropout.
     - serious
     - Size the pass device at VSG of at most 1.8 V and VSD = 0.45 V with 10% margin; budget the
       strap and via resistance from the kit's values.
     - tests/test_sizing.py fails under 110 mA; the hand sizing picks 6 rows (4,800 um,
       121.6 mA with a 47 plus 48 mOhm strap budget). The row pass_current of
       signoff/primitives.toml holds the extracted array to 110 mA (121.4 mA at ss_hot), and
       tests/test_pass_extracted.py compares it with the hand figure, and the extracted strap
       drop (55.6 and 57.2 mOhm) with the budget. The extracted dc bench of
       the whole LDO at ss_hot is still to come.
   * - 4
     - ss, 125 C, 3.0 V, 100 mA with MLS in the VIN well. Body effect raises VSG(MLS) to 1.2 to
       1.6 V and the pass device gives 57 to 82 mA.
     - moderate
     - MLS in its own n-well tied to VPG, written so by the netlist generator and kept by LVS.
     - tests/test_netlist.py holds MLS's body on vpg in the generated netlist. The hand sizing
       prints the lowest vpg with the body as generated (98.2 mA at ss_hot, a 2% miss) and on
       VIN (40 mA), and tests/test_budgets.py must see the body on VIN miss. The LDO's LVS is
       still to come.
   * - 5
     - ff, 125 C, 3.6 V, 0 mA. VPG is 3.33 V, VA rises above VSENSE, M1 loses its headroom and
       the output settles 4% high; a fixed level shift has no window once this case is included.
     - serious
     - A level shift that follows the load, or a smaller VPG span; the hand sizing prints and
       asserts the M1 and tail headroom at the four extreme conditions. The case is added to the
       crossings.
     - The hand sizing prints M1's and MT's margins at the four conditions and marks a miss
       under 100 mV: ff, 125 C, 3.6 V, 0 mA misses (-0.33 V). The dc bench prints vpg, va and
       vea at 0 and 100 mA at the three corners. The crossing run of the dc bench at ff, 125 C,
       3.6 V is still to come (papril:crossings).
   * - 6
     - ss, 125 C, 3.0 V, 100 to 0 mA. A CCDB that steers the whole tail cuts it tenfold during
       an overshoot, leaving about 12 uA of sink and over 1.2 us of recovery.
     - serious
     - Split the tail into a fixed and a boosted part so that the CCDB only adds current; budget
       recovery with the fixed sinks at ss_hot from the start of the edge; aim for 100 mV of
       overshoot or add a transient sink.
     - tests/test_netlist.py holds the split tail. The hand sizing prints the recovery with the
       fixed sinks at ss_hot (0.33 us after 150 mV). The step bench at ss_hot prints v(vb) and
       each edge's recovery. The overshoot detector of attempt 3 is the transient sink (falling
       recovery 0.15 to 0.29 us). The CCDB-off copy gives 176.3 mV of falling overshoot and
       0.19 us of recovery at ss_hot, against 167.4 mV and 0.29 us with the CCDB (Load step with
       the CCDB, the PFA or the boosters cut).
   * - 7
     - Phase margin at 0 and 1 mA with Mz gated from VPG. VPG is highest at light load, so Mz
       has its lowest resistance there and the zero moves the wrong way.
     - moderate
     - Gate Mz from a node that rises with load, such as a PMOS replica of the pass device into
       a diode-connected NMOS.
     - The hand sizing prints Rz at 0, 1, 10 and 100 mA at the three corners, falling at every
       step, and tests/test_budgets.py must see Mz gated from vpg miss. tests/test_netlist.py
       holds Mz on the replica. The loop bench at 0 and 1 mA without Cp is still to come.
   * - 8
     - A 2-core CI machine. An estimate of 44 minutes on 8 cores doubles past the 60-minute limit.
     - serious
     - Budget CI for 2 cores with a 50-minute target, short bench forms, and replace estimates by
       timed runs.
     - .ci/run prints the time of each step. The pinned two-core run of a release is still to
       come; the first timed runs are in the closing note of the skeleton issue.
   * - 9
     - The pass_quarter fault with an ideal 100 mA load. The device cannot deliver, VOUT is
       pulled to about -9 V, and a run that does not converge catches nothing.
     - moderate
     - Every bench load is compliant: its current falls to zero as VOUT nears ground.
     - Every bench load is I x tanh(VOUT / 0.1 V). tests/test_benches.py runs the dc bench on a
       quarter pass device and reads a failing load regulation. The pass_quarter fault of
       signoff/ldo.toml is caught on the schematic (24,540 uV/mA at ss_hot); its layout form
       is still to come.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, found four more cases.
Each held for the plan as written. Where a case is not covered yet, it stands on
signoff/pending with the rule the part must keep.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 10
     - Every branch, the bias OTA included, takes its current from VREF/Rb, so the bias can rest
       at zero current with VREF present. A 10 us VIN ramp injects enough current through
       parasitic capacitance to start it, a 10 ms ramp does not, and the other benches start
       from a solved operating point.
     - serious
     - A start-up branch feeds the OTA until Rb carries current, then turns off.
     - benches/startup_slow.sp ramps VIN in 10 ms from a bias at zero current (.ic), and the
       rows startup_slow and startup_slow_cold hold on the schematic at every corner and at
       -40 C. In simulation the bias also starts through leakage without the branch, so
       tests/test_benches.py runs two copies at ss, -40 C, 3.0 V with the OTA output held low:
       the branch alone starts the bias, and without it the bench prints -59.4 % (Start-up).
   * - 11
     - The step bench ends about 1.1 us after each edge. A 40 mV error that the EA removes with
       a 3 us time constant is still 30 mV low at the end, so a recovery measured against the
       trace's own end reads 0.2 us where the true figure is 1.6 us.
     - serious
     - Take both steady states from DC operating points at 0 and 100 mA, let VOUT settle before
       each edge, run the trace well past 1 us, and fail a trace that ends unsettled.
     - The step bench runs each edge from the operating point of its starting load and 4.2 us
       past it. tests/test_measure_step.py: a slow tail read against the DC value, an edge that
       starts unsettled fails, and a trace that ends outside the band, or has not stayed inside
       it for the last 1 us, prints a failing lower bound (tests/test_trace.py holds a 2 MHz
       oscillation whose last sample lands inside the band).
   * - 12
     - The startup figure is the time to stay within 1% of VOUT's own final value, so an output
       latched at VIN (3.6 V) or dead at 0 V passes the row.
     - serious
     - Require the settled VOUT to lie within 1% of 2 x VREF, else print a failing figure.
     - tests/test_measure_startup.py: outputs dead at 0 V, stuck at VIN, latched near VIN and
       settled 2% low all print a failing startup time.
   * - 13
     - A 30 mV threshold and 30 mV gate offset turn a booster on at rest. In the planning probe
       a conducting booster left about 25 degrees at light load, against 55 to 75 degrees when
       off, but only the dc bench runs under mismatch and the EA hides the offset there.
     - serious
     - Run the loop bench at 0 and 1 mA, the step bench and the no-load current on the
       fixed-seed mismatch samples at all three corners, with a short subset in CI. Size the
       booster thresholds for a 3 sigma offset.
     - benches/mc.sp runs the loop at 0 and 1 mA, both step edges and the no-load current on
       each sample, held by the rows mc_phase_margin, mc_peak_deviation, mc_recovery and
       mc_quiescent_noload on 5 samples at each corner in CI. Over 30 samples at three corners
       no booster conducted and the margin stayed at 50.9 degrees or more. Seeds 12 and 23 miss
       the no-load current at ff_cold by 2 uA through the class-A copies of vbn, with every
       booster off (LDO under mismatch).

Review of the changed plan
--------------------------

The changed plan was read once more, with the requirements and the kit's mismatch library.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 14
     - A 2-core CI machine. Mismatch on loop at 0 and 1 mA, step and no-load current is 60 runs,
       about 27 minutes, and miller_one_unit reruns all 12 loop points after extraction.
     - serious
     - One sampled deck per corner and sample holds all four figures; miller_one_unit fails one
       load and corner; startup_slow and the kit's LVS get their own lines.
     - .ci/run prints each step's time. The sampled deck mc costs 9 to 11 s a sample on one
       thread, and CI runs 5 samples at each corner (LDO under mismatch). startup_slow runs in
       CI at 7 to 9 s a point. On the schematic both faults still rerun their whole row, and the
       kit's LVS has no line yet, since it needs the layout.
   * - 15
     - A 10 ms start-up ramp printing startup_us: VOUT cannot pass 2.475 V before VIN does, so a
       correct design fails the 50 us row, and a dead output printing nothing goes unjudged.
     - serious
     - A bench of its own, startup_slow, printing VOUT's error from 2 x VREF 50 us after the
       ramp, held to 1% by a project row.
     - startup_slow prints vout_error_pct 50 us after the ramp, held to 1% by the rows
       startup_slow and startup_slow_cold. tests/test_measure_startup_slow.py has outputs stuck
       at 0 V and at VIN, and errors just inside and outside 1% on either side.
   * - 16
     - The falling edge 4 us after the rising one reads a 25 mV error left over from the first
       edge as settled, and the overshoot 9 mV low.
     - moderate
     - Each edge is its own transient from the operating point of its starting load.
     - The step bench (two transients from two operating points) and
       tests/test_measure_step.py, where an edge that starts unsettled fails.
   * - 17
     - Booster thresholds sized for a 3 sigma offset conduct at a +3 sigma sample, which about
       one seed set in eight holds.
     - moderate
     - Size for +4.5 sigma, print rest gm at 0, 3 and 4.5 sigma, and run the loop at 0 and
       1 mA on a copy with a +4.5 sigma source in one gate of each booster pair.
     - papril/ldo/boosters.py prints the rest gm of every booster at 0, 3 and 4.5 sigma at the
       three corners, and tests/test_boosters.py holds it under 5% and runs the loop at 0 and
       1 mA on the 4.5 sigma copy (51.7 degrees or more). The 90 mc runs of 30 samples at three
       corners kept every off-at-rest booster off (LDO under mismatch).

Review of the load-step changes
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 18
     - A common-gate injector biased at 30 uA has a 1.75 kOhm input, so with 40 pF it acts as a
       booster with a 100 mV threshold, not as a dV/dt injector.
     - serious
     - The injector's input node at 10 to 40 mS, and the sizing computes its current from that
       impedance.
     - The buffered Miller share of attempt 2 (MCG at 1.25 uA, Cb of 80 units) is a common-gate
       path of this kind. In a signoff sim run of the step bench at tt (e910570), MCG carries
       26 uA at 5 ns against about 2.1 mA of Cb x dV/dt, and 503 uA at 10 ns, so it acts as a
       booster with a threshold, as the finding says. The step bench prints MCG's current at 0,
       5, 10 and 20 ns, but the sizing has no table of it (papril:case:injector_table).
   * - 19
     - The injector path alone crosses at 240 to 290 MHz at 100 mA with 29 to 50 degrees.
     - serious
     - The injector's gain falls with load by at least 20 dB at 100 mA.
     - For the buffered Miller share, the loop bench at 100 mA at ff_cold keeps the phase-margin
       row. The sizing's table of its gain at 30 MHz is not built
       (papril:case:injector_table).
   * - 20
     - The closed form S/K for the droop is the critically damped limit; undamped, the peak is
       2 S/K.
     - moderate
     - Peak = (S/K)(1 + exp(-pi zeta / sqrt(1 - zeta^2))), checked at one damped point against
       the ramp integration.
     - Load step on the schematic compares the closed form with the step bench at 10 to 15 mA,
       tt: 8.0 mV against 43.7 mV. It is not compared with the hand integration.

Review of attempt 2
-------------------

Attempt 2 of Load step on the schematic (split Miller compensation with a buffered share, a wider
CCDB) was given, with the requirements and the plan, to a reviewer with no part in it, who worked
by reading and 24 ngspice runs of the kit's HV models on the netlist of c8d3bfa.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 21
     - The first load step after power-up. The VIN ramp drags cy up through Cb to 2.3 V (ss_hot),
       and MCK's 1.25 uA takes 100 to 140 us to bring it back, so MCG is off. A step 60 us after
       the ramp undershoots 643 mV at ss_hot and 378 mV at ff_cold, against 411 and 246 mV from
       the DC operating point.
     - serious
     - A return path for cy that is fast above its rest level and negligible at rest, or a
       power-on hold of cy.
     - None yet: no bench steps the load after a VIN ramp (papril:case:step_sequence).
   * - 22
     - Rising steps 2 us apart. MCG conducts one way only, so cy ratchets up at each edge and the
       undershoot grows from 411 to 538 to 604 mV at ss_hot (307, 388, 456 mV at tt). The step
       bench starts every edge from the DC operating point and cannot see it.
     - serious
     - The return path of finding 21, bringing cy back within about 1 us.
     - None yet (papril:case:step_sequence).
   * - 23
     - ss_hot, 100 mA DC. MCG runs at VDS 97 mV against a VDS,sat of 134 mV, and psrr_100k drops
       to -12.7 dB at ss_hot and -20.6 dB at tt.
     - moderate
     - A lower cy (MCG at a lower current density or a lower vcg) until MCG keeps 100 mV of
       headroom, and a headroom row for MCG in the sizing.
     - None yet; the psrr bench prints the stretch row, which stays missed.
   * - 24
     - Extraction. About 1.9 degrees are lost per pF on va at ff_cold, 10 mA; with 1 pF the
       margin is 43.8 degrees at 10 mA and 42.7 at 100 mA.
     - moderate
     - Retune Rc, Cc and Cp for 2 degrees above the row with 1 pF on va, and give va a routing
       budget.
     - None yet: the layout does not exist, and the schematic keeps 0.9 degree to spare.
   * - 25
     - No-load current at ff_cold rises to 476 uA (486 uA with attempt 3), leaving 14 uA to the
       row; the extra bleed lowers vpg by only 9 mV at ff, 125 C, 3.6 V.
     - minor
     - Take the bleed back to 80 uA unless a row needs 120 uA.
     - The hot window took the bleed to 100 uA; the dc bench at ff_cold reads 474.6 uA on the
       kept design, and 481.3 uA on the worst of 30 samples (LDO under mismatch).

Review of attempt 3
-------------------

Attempt 3 (the overshoot detector M1R against a trip sink, with the boosters MRS, MRL and MRV)
was reviewed the same way, by a second reviewer, on the netlist of 856f39a. That version had a
fixed trip of 8.75 uA. Finding 26 led to the trip that copies M1's tail (629630e); the others
hold for the kept design as well, except where the last column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 26
     - ff_cold, 0 mA, mismatch. With a fixed trip, MRS reaches 5% of gm1 with 4.2 mV at M1R's
       gate, under the 7.2 mV of 4.5 sigma, and the margin falls to 28.6 degrees. The kit's
       mismatch sample 8 rests with MRS at 1.06 gm1. M1R also carries 1.08 to 1.15 times a
       quarter of M1's current, since it runs at a VSD of 2.4 V.
     - serious
     - A trip that follows M1's tail, a ratio that covers the copy's error, and a larger M1R.
     - The trip now copies MT and MTB (629630e). papril/ldo/boosters.py and tests/test_boosters.py
       hold every off-at-rest device under 0.1% of gm1 at 4.5 sigma on M1R at the three corners;
       at 8 sigma MRS reaches 27% at ff_cold (a scratch run at 629630e). The trip sink's own mismatch is not in the offset
       copy; the 30-sample mc runs at three corners keep every booster off (LDO under mismatch).
   * - 27
     - tt and ff, 125 C, 3.6 V, 0 mA. M1 has no headroom (finding 5), vea goes to its rail, and
       M1R fires at rest: MRS sinks 231 uA at ff, the detector works as a shunt regulator, the
       no-load current is 740 uA, the margin is 13 to 15 degrees and a 1 mA step rings at 7 to
       11 MHz. MRV lifts va 41 mV above VSENSE.
     - serious
     - Give M1 its headroom at light load (finding 5); keep MRV from lifting va above VSENSE.
     - The hot window's battery gives M1 its headroom there (0.133 V at ff, 0.113 V with wcs
       passives, MRS at 32 nA in the crossing runs), and the rows phase_margin_hot (54.2 degrees)
       and quiescent_noload_hot (448.7 uA) hold it in CI. MRV's lift of va is not checked
       separately.
   * - 28
     - ss_hot, 100 to 0 mA. The overshoot is 164 mV, over the row. The sink starts 14 to 16 ns
       after M1 passes the trip, because rd carries 94 um2 of gate and is charged by a few uA, and
       it hunts with a 35 ns period during the ramp.
     - serious
     - Current gain into rd, or a buffer driving MRS; damp the sink with a dV/dt term.
     - Attempt 7 doubles M1R and with it the current into rd: the step bench gives 128 mV at
       ss_hot on the kept design, under the row. The sink's hunting is not checked again.
   * - 29
     - Start-up, 10 us ramp. M1R reads VSENSE - vea, so the sink fires in pulses of up to 4 to
       5.7 mA while the output is still low, with dips of 291 mV (tt) and 634 mV (ss_hot). The
       start-up row still passes (11.3 and 15.7 us).
     - moderate
     - Fire the sink only when the output is high, for example from vfb against VREF.
     - The startup bench prints only the start-up time. None yet for the dips.
   * - 30
     - ff_cold no-load current under mismatch. Two of 30 kit samples (seeds 8 and 19) draw 507
       and 501 uA with the fixed trip.
     - moderate
     - The fix of finding 26; a smaller M1R.
     - The mc bench on 30 samples at three corners holds the no-load current on every sample
       (481.3 uA at worst, ff_cold), with the trip on the tail and M1R at half of M1.
   * - 31
     - ff_cold, 0 mA, VIN 3.6 to 3.0 V in 1 us. The output dips to 2.240 V and overshoots to
       2.729 V 1.5 us later, with vea still wound up.
     - minor
     - The output-referred trip of finding 29.
     - None: no row covers line transients.

Review of attempt 4
-------------------

Attempt 4 (the droop detector M1S against a 1.25 uA sink, with MSP into vb and MSF into vfb) was
reviewed by a third reviewer on the netlist of 48ea579, with 25 ngspice runs. The rest margin of
the detector is 13 sigma or more at every corner, supply and temperature run (ss, -40 C, 3.0 V,
100 mA is the smallest), no latch was found (sd stays low only in dropout), and small load steps,
line steps and start-up fire it once or not at all. One minor finding holds.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 32
     - Load ramps slower than the benches' 100 ns: 0 to 100 mA in 1 and 3 us at ss_hot and in
       1 us at ff_cold. M1 stays starved for the whole ramp, the detector parks in its linear
       range, and MSF's current into vfb holds the output 27 to 35 mV low (about 1.2%) until the
       ramp ends. Without the detector the same ramps leave the band for longer (4.4 and 6.2 us).
     - minor
     - A smaller MSF against MSP, rechecked on the 100 ns step at three corners.
     - None yet: no bench ramps the load slowly (papril:case:slow_ramp).

Review of the process bound and the crossing rows
-------------------------------------------------

The paragraphs of the plan on what the process allows and on the crossings as rows had an
independent review of their own, made from the requirements and the whole plan by reading and by
hand. Its four findings changed the plan, and the table keeps each with the test or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 33
     - A booster resting at 30 uA that must give 0.5 mA at 58 mV of droop has 10 to 21 times the
       rest gm that the booster rule allows, and its rest current grows 55% at 4.5 sigma.
     - serious
     - Only the inner nodes of a booster chain rest at tens of uA; the device that drives the
       pass gate stays off at rest beyond 4.5 sigma plus the corner shift, and its rest current
       is printed against the no-load margin.
     - ``python -m papril.ldo.boosters`` now prints the no-load current of the 4.5 sigma copy and
       the rest current of every off-at-rest device at 0, 3 and 4.5 sigma, and
       tests/test_boosters.py holds the copy's no-load current under 500 uA. Attempts 5 and 6 put
       their chains' pairs into the booster table and their output devices into the off-at-rest
       list, on their branches (Load step on the schematic, Attempts).
   * - 34
     - The falling edge misses too (167 mV at ss_hot), the gate-delay bound covers the rising
       edge only, and 20 ns into the falling edge MLS still sinks about 0.5 mA.
     - serious
     - A falling-edge bound with MLS in place, falling-edge attempts in their own right, and an
       analysis of why no circuit within the no-load budget reaches the bound's delay.
     - papril/ldo/bound.py runs both edges and the whole LDO with ideal pull-ups beside MLS
       (tests/test_bound.py). Attempt 7 meets the falling edge (128 mV at ss_hot). Load step on
       the schematic, Why the rising edge stays out of reach, holds the analysis.
   * - 35
     - An auxiliary pass device at a tenth of MP with a drive gain of about 8 turns 4.5 sigma of
       drive offset into about 240 uA of rest current, drives MP off and fires the overshoot
       detector at rest.
     - serious
     - The auxiliary drive is off at rest beyond 4.5 sigma, or a slow replica loop holds its
       rest current; its rest current is printed at 0, 3 and 4.5 sigma.
     - Attempt 6 keeps MX's gate at VIN at rest behind two dead zones, with its sensor and dead-
       zone pairs in the booster table and the 4.5 sigma copy (branch attempt-6).
   * - 36
     - The CI rows at 125 C and 3.6 V run ff with the bcs passives, while the worst M1 headroom
       is at ff with wcs passives, where every bias is about 20% lower.
     - moderate
     - The sizing prints M1's headroom at ff, wcs, 125 C, 3.6 V, 0 mA, and that case and the
       4.5 sigma booster copy run there outside CI.
     - The hand headroom table has ff_hot_wcs (0.107 V) and tests/test_budgets.py holds it over
       100 mV; ``python -m papril.ldo.crossings`` runs ff_hot_wcs and its 4.5 sigma copy
       (0.113 V, the overshoot sink at 45 nA).

Review of the hot window and of attempts 5 and 6
------------------------------------------------

The kept design's level shifter with its battery, the larger pass device and the larger
overshoot detector (the hot window and attempt 7), and attempt 5, had an independent review with
no part in either, made from the requirements, the plan and the netlists by short ngspice runs of
its own (about 400 runs on the netlists of 42a5d43, e7b1087 and 87fc3b4). Findings 37 to 43 are
on the kept design and 44 to 47 on attempt 5. Attempt 6 had a review of its own, below.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 37
     - Edge sequences at ss_hot: a falling edge 0.2 us after a rising one overshoots 225 mV
       (158 mV after 0.5 us, 133 mV after 4 us), and the next rising edge dips 522 mV, since cy
       is lifted by every rise of VSENSE and returns at about 15 mV/us, and vea is still wound up.
     - moderate
     - A fast return path for cy above its rest level (finding 21) and anti-windup for the error
       amplifier after a droop.
     - None yet: no bench steps the load in sequence (papril:case:step_sequence).
   * - 38
     - Rc is 33 Ohm. Doubled, it leaves 45.0 degrees at ff_cold, 20 mA; shorted, 46.5. Wiring
       resistance in series with the 70-unit Cc array can only cost margin.
     - moderate
     - Retune Rc and Cc or drop Rc, and give the Cc branch a routing budget.
     - None yet: the layout does not exist (papril:case:va_parasitics).
   * - 39
     - The smallest phase margin at ff_cold lies between the bench's loads: 46.8 degrees at
       10 mA, 45.8 at 20 mA, 45.9 at 30 mA; 45.6 at 20 mA on the worst of 30 mismatch seeds.
     - minor
     - A project row at 20 mA.
     - The row phase_margin_mid (45.8 degrees at ff_cold, 20 mA) in signoff/ldo.toml.
   * - 40
     - Mismatch of the battery and of M1 spreads M1's headroom at ff, 125 C, 3.6 V, wcs, 0 mA
       with a sigma of 8.1 mV, to 88 mV on one seed of 30, and the tail at ss, -40 C, bcs,
       100 mA to 96.6 mV. No row fails and the overshoot sink stays off.
     - minor
     - The battery's 4.5 sigma term in the headroom table, ss_cold_bcs in the extremes and the
       crossings, and larger MLSI and MB1.
     - ss_cold_bcs is now in the hand headroom table (0.112 V) and in the crossings (0.110 V).
       The mismatch term is not built (papril:case:battery_mismatch).
   * - 41
     - startup_slow voids at ss, -40 C, 3.0 V, bcs with a timestep of 1e-18 s at VIN = 0.74 V.
     - minor
     - A shorter maximum step or gear integration.
     - benches/startup_slow.sp runs gear integration beside the 1 pS shunt, and passes at that
       point and at the six of CI.
   * - 42
     - The 10 us start-up overshoots to 2.584 V at ff_cold and fires rd; the row still passes.
     - minor
     - The startup bench prints VOUT's peak.
     - None yet (papril:case:startup_peak).
   * - 43
     - The crossings' first run predates attempt 7.
     - minor
     - Run the crossings on the kept netlist.
     - The crossings of Load step on the schematic come from 602ed79, the kept design.
   * - 44
     - Attempt 5, built on the design before the hot window, fails there as it does: at ff,
       125 C, 3.6 V, 0 mA M1 has -239 mV of headroom, MRS carries 241 uA and the no-load
       current is 732 uA.
     - serious, if revived
     - Rebuild the booster on the kept design before reading its figures.
     - The hot rows on main would catch it.
   * - 45
     - Attempt 5's va sink answers a falling slope, not a low level, so it sinks 330 to 343 uA
       on the way down from an overshoot while VOUT is still above its target.
     - moderate
     - Gate MXO with the output's level, for example M1S's starvation signal, or block it while
       rd is high.
     - Attempt 5 is not kept.
   * - 46
     - Attempt 5 under edge sequences: the second rising edge dips 396 to 409 mV at ss_hot, and
       a falling edge 0.2 us after a rising one overshoots 230 mV.
     - moderate
     - As 37.
     - Attempt 5 is not kept.
   * - 47
     - Attempt 5's front end sits on VOUT, on the far side of the Tian probe from VSENSE; with
       its resistor moved to VSENSE the margin at 0 mA reads 39 instead of 52 degrees, although
       a closed-loop small step shows the VOUT reading right.
     - minor
     - Put the whole booster on VSENSE.
     - Attempt 5 is not kept.

Review of attempt 6
-------------------

Attempt 6 (the auxiliary pass device MX with its droop sensor, branch attempt-6) had an independent
review of its own, with no part in it, by about 90 short ngspice runs on its netlist (ba69955) and
on e7b1087. It found MX at rest safe under offset (its dead zone is about 2.5 times 4.5 sigma), but
found it firing when it should not and too late.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 26 26

   * - #
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - 48
     - Attempt 6, rising edge: MX over-drives. At tt VOUT rises to 2.632 V, 132 mV above its
       start, 0.238 us into the edge, the overshoot detector fires and VOUT then falls to 2.319
       V, so the reported 181 mV is this second dip. The step measurement did not count the early
       rise.
     - serious
     - Limit MX's charge to what the first 10 ns need (clamp xg's swing or MXN's current), and
       count an excursion before the main one.
     - The step measurement now counts an excursion the other way before the main one against the
       start (tests/test_measure_step.py). Attempt 6 is not kept.
   * - 49
     - Attempt 6, falling edge: the fall-back after the overshoot peak looks like a droop, so MX
       fires 3.9 to 5.1 mA about 20 ns after the ramp, while VOUT is still high; rd does not
       block it.
     - serious
     - Qualify the sensor by the output's level, or hold MXB and MXBV on for about 200 ns after
       rd lets go.
     - Attempt 6 is not kept.
   * - 50
     - Attempt 6, VIN step 3.0 to 3.6 V in 100 ns at 0 mA: MX and the overshoot sink fire against
       each other, 14 to 15 MX pulses of up to 5.2 mA over 0.6 us at tt and ff_cold.
     - moderate
     - As 49.
     - Attempt 6 is not kept; no bench steps VIN (papril:case:line_step).
   * - 51
     - Attempt 6, 0 to 10 mA in 100 ns droops 161 / 226 / 117 mV, more than the base design by 2
       to 6 mV, since MX fires after the dip.
     - moderate
     - The light-load fast loop is the limit; a project step row at 0 to 10 mA.
     - Attempt 6 is not kept. No row covers partial steps.
   * - 52
     - Attempt 6, VIN step 3.6 to 3.0 V in 100 ns at 0 mA: VOUT drops to 2.25 to 2.29 V; MX stays
       off.
     - moderate
     - The main loop's line response.
     - None yet (papril:case:line_step).
   * - 53
     - Attempt 6 at ff, 125 C, 3.6 V, 0 mA inherits the base design's failure: 739 uA at no load,
       and rd rests high, so MX cannot fire there.
     - serious, inherited
     - Port onto the hot window's level shifter.
     - The hot rows on main.
   * - 54
     - Attempt 6 under edge sequences 0.2 to 1 us apart: within 6 mV of the single edges.
     - minor
     - None beyond 48 and 49.
     - papril:case:step_sequence.
   * - 55
     - Attempt 6 on a 1 us ramp to 10 mA: MX does not fire, and VOUT ends 11 mV high at ss_hot 3
       us later.
     - minor
     - None for MX.
     - papril:case:slow_ramp.
