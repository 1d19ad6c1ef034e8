Start-up
========

Every branch of the LDO takes its current from the bias, and the bias takes its own from VREF / RB.
The bias OTA (MOA1 to MOAT) holds VREF on vr, MB0 passes VREF / RB into MB1's diode on vbp, and
MB2 and MB3 copy it to vbn. The OTA's tail MOAT hangs on vbn in turn, so the state with no current
anywhere is consistent on paper. A fast VIN ramp leaves it through the current that it injects into
parasitic capacitance, but a ramp of 10 ms injects a thousand times less than one of 10 us, and the
bias has to start itself.

The start-up branch
-------------------

The branch is three devices in the bias (papril/ldo/sizing.py, ``ldo_cell``):

.. list-table::
   :header-rows: 1
   :widths: 12 30 58

   * - device
     - size
     - role
   * - MSU1
     - PMOS 0.5 / 40 um, gate on VSS
     - weak pull-up of su, always on
   * - MSU2
     - 8 fingers of the NMOS unit on vbn (10 uA)
     - pulls su down once vbn carries the bias
   * - MSU3
     - NMOS 1 / 1 um, gate on su
     - pulls vbp down while su is high

With no bias current, MSU2 is off and MSU1 lifts su with VIN. MSU3 then pulls vbp down, MB1 and
MB2 conduct, vbn rises and MOAT gives the OTA its tail, which takes over and regulates vr to VREF.
A small kick through MSU3 is enough, because the bias loop regenerates from there. Once
vbn carries 10 uA, MSU2 sinks far more than MSU1 can source, su falls to a few mV and MSU3 is off.
What the branch draws at rest is MSU1's current, which flows through MSU2 to VSS (table below).

In simulation the OTA also starts the bias without the branch. Unbiased, MOA4 copies the leakage
of MOA3, which MOAT sets, while MOA2 sits with its gate (vr) under its source (oat) and leaks far
less, so oa floats up with VIN and MB0 conducts. This rests on a ratio of leakage currents, and we
do not count on it. Two test copies of the netlist in tests/cases hold oa low with 1 GOhm to VSS:
with the branch the bias starts and VOUT comes up within 1% (startup_oa_held.patch), and with
MSU3's gate also tied to VSS the bias stays off through the whole 10 ms ramp at -40 C and the bench
prints an error far below -1% (startup_no_branch.patch). Both run in tests/test_benches.py at ss,
-40 C, 3.0 V.

The start-up benches
--------------------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - bench
     - stimulus
     - figure
   * - startup
     - VIN from 0 to the corner supply in 10 us, zero load, 200 pF, the initial point solved
     - startup_us, the time until VOUT stays within 1% of 2.5 V; an output that has not stayed in
       the band for the last 10 us of the trace prints the trace length (80 us), which fails the
       50 us row
   * - startup_slow
     - VIN from 0 to the corner supply in 10 ms, zero load, 200 pF, the bias nodes (vbn, vbp, vr,
       oa, oat, ibea, su) set to 0 V by ``.ic``
     - vout_error_pct, the signed error of VOUT from 2 x VREF 50 us after the ramp ends, with VREF
       read from the trace; a dead output prints -100 and one latched at 3.6 V prints +44

The startup row's 50 us cannot apply to a 10 ms ramp, since VOUT cannot pass 2.475 V before VIN
does, 7 to 8 ms into the ramp. startup_slow therefore has rows of its own, which hold the error
to 1% at every corner (startup_slow) and at every corner at -40 C (startup_slow_cold). The deck
also prints MSU1's current (startup_branch_ua) and MB3's (bias_ua) at the end of the trace. Like
the step bench, it names schematic devices, so these probes need renaming for the extracted
netlist.

The transient uses a 2 us step limit and ends 80 us after the ramp, about 5,150 points.

Results on the schematic
------------------------

The figures come from ``signoff sim signoff/ldo.toml startup_slow --schematic -j 2`` at commit
01d71f7 (2026-12-23), which runs both rows. The run times are those of each ngspice run, one thread
each, two runs at a time, with other work on the machine's remaining cores. The same command with
``--at temp=-40`` gave the same figures at -40 C in 7.4 to 8.8 s a run. ff_cold is already at
-40 C, so the cold row repeats it.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 14 18 14 12

   * - corner
     - temp (C)
     - VIN (V)
     - error (%)
     - MSU1 at rest (uA)
     - bias (uA)
     - run (s)
   * - tt
     - 27
     - 3.3
     - 0.0028
     - 1.15
     - 10.1
     - 7.1
   * - ss_hot
     - 125
     - 3.0
     - 0.0005
     - 0.66
     - 9.0
     - 7.1
   * - ff_cold
     - -40
     - 3.6
     - 0.0059
     - 1.81
     - 11.4
     - 6.8
   * - tt
     - -40
     - 3.3
     - 0.0030
     - 1.41
     - 10.2
     - 7.0
   * - ss_hot
     - -40
     - 3.0
     - 0.0012
     - 1.05
     - 9.3
     - 8.2
   * - ff_cold
     - -40
     - 3.6
     - 0.0059
     - 1.81
     - 11.4
     - 8.6

The whole command took 24 s of wall time on two cores, so both rows add well under a minute to CI.
