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
     - None yet. The ramp integration in the hand sizing, its comparison with the step bench at
       ss_hot, and the CCDB-off and PFA-off copies are still to be written.
   * - 2
     - ss, 125 C, 3.0 V, both edges. The pass current is exponential in VSG, so VSG must move
       0.47 V in the first 10 ns of the rising edge and the last 10 ns of the falling one; a
       150 uA pull-up gives 180 to 340 mV of overshoot.
     - serious
     - Dynamic drives sized from the I-V: 0.5 mA of VPG pull-down within a few ns, Cc x 43 mV/ns
       at VA from the boosted tail, 0.3 mA of VPG pull-up at 12 pF. Cc as small as the phase
       margin allows.
     - None yet. A hand-sizing case with 150 uA and 12 pF that must report a miss, and the step
       bench printing VPG, VA, the tail and MLS currents over the first 20 ns of each edge.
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
     - None yet: the netlist generator and the LDO's LVS.
   * - 5
     - ff, 125 C, 3.6 V, 0 mA. VPG is 3.33 V, VA rises above VSENSE, M1 loses its headroom and
       the output settles 4% high; a fixed level shift has no window once this case is included.
     - serious
     - A level shift that follows the load, or a smaller VPG span; the hand sizing prints and
       asserts the M1 and tail headroom at the four extreme conditions. The case is added to the
       crossings.
     - None yet: the headroom table of the hand sizing and the dc bench at ff, 125 C, 3.6 V,
       0 mA in the crossing runs.
   * - 6
     - ss, 125 C, 3.0 V, 100 to 0 mA. A CCDB that steers the whole tail cuts it tenfold during
       an overshoot, leaving about 12 uA of sink and over 1.2 us of recovery.
     - serious
     - Split the tail into a fixed and a boosted part so that the CCDB only adds current; budget
       recovery with the fixed sinks at ss_hot from the start of the edge; aim for 100 mV of
       overshoot or add a transient sink.
     - None yet: the step bench at ss_hot printing v(VB), the tail current and each edge's
       recovery, and the CCDB-off copy.
   * - 7
     - Phase margin at 0 and 1 mA with Mz gated from VPG. VPG is highest at light load, so Mz
       has its lowest resistance there and the zero moves the wrong way.
     - moderate
     - Gate Mz from a node that rises with load, such as a PMOS replica of the pass device into
       a diode-connected NMOS.
     - None yet: the hand-sizing table of Rz against load and the loop bench at 0 and 1 mA with
       and without Cp.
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
     - None yet: the pass_quarter fault and a unit test of the dc bench on a too-small pass
       device.

Second review of the plan
-------------------------

A second reading of the plan and the specification, with no simulation, found four more cases.
Each held for the plan as written. None of the parts they concern is built yet, so each stands
on signoff/pending with the rule the part must keep, and the last column names the test that
must cover it once the part exists.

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
     - None yet (papril:case:bias_startup): a startup run with a 10 ms ramp and the bias nodes
       started at zero current, at every corner and at -40 C.
   * - 11
     - The step bench ends about 1.1 us after each edge. A 40 mV error that the EA removes with
       a 3 us time constant is still 30 mV low at the end, so a recovery measured against the
       trace's own end reads 0.2 us where the true figure is 1.6 us.
     - serious
     - Take both steady states from DC operating points at 0 and 100 mA, let VOUT settle before
       each edge, run the trace well past 1 us, and fail a trace that ends unsettled.
     - None yet (papril:case:step_window): the recovery measurement's tests with a synthetic
       slow tail.
   * - 12
     - The startup figure is the time to stay within 1% of VOUT's own final value, so an output
       latched at VIN (3.6 V) or dead at 0 V passes the row.
     - serious
     - Require the settled VOUT to lie within 1% of 2 x VREF, else print a failing figure.
     - None yet (papril:case:startup_final_value): tests of the startup measurement on
       waveforms stuck at 0 V and at VIN.
   * - 13
     - A 30 mV threshold and 30 mV gate offset turn a booster on at rest. In the planning probe
       a conducting booster left about 25 degrees at light load, against 55 to 75 degrees when
       off, but only the dc bench runs under mismatch and the EA hides the offset there.
     - serious
     - Run the loop bench at 0 and 1 mA, the step bench and the no-load current on the
       fixed-seed mismatch samples at all three corners, with a short subset in CI. Size the
       booster thresholds for a 3 sigma offset.
     - None yet (papril:case:booster_mismatch): project rows with samples on the loop and step
       benches.
