Load step with the CCDB, the PFA or the boosters cut
====================================================

The preprint shows what its CCDB and PFA are worth by running its LDO with each of them disabled
and everything else kept (section 2.2, Figures 6 and 7). At its own operating point (0 to 400 mA
in 100 ns, 200 pF) the CCDB takes the undershoot from about 117.2 mV to 45.6 mV, and the PFA the
largest deviation from 68.9 mV to 45.6 mV. We run the same comparison on our schematic, with a
third copy that cuts the boosters of attempts 3 and 4 (Load step on the schematic, Attempts).

papril/ldo/study.py copies the generated netlist, build/ldo/ldo.spice, into one run folder a copy
under build/study, applies that copy's patch from papril/ldo/studies/ and runs signoff's step and
dc benches on the design and on each copy at tt and ss_hot. The copies exist only there. The
product has no switch for any of them.

The figures of the sections below come from ``make study`` (``python -m papril.ldo.study --probes
-j 2``) at commit 782f2a6 on 2026-12-23, the design of attempt 4. The last section repeats the
comparison on the kept design.

The copies
----------

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - copy
     - what is cut
     - DC operating point
   * - ccdb_off
     - Cd (XCD0 and XCD1, VSENSE to vc) is removed, so MTB keeps its rest current.
     - Unchanged. Cd is open at DC and Rd carries no current, so vc still sits at vcb. Every
       voltage and current that the step bench probes at the start of both edges agrees with
       the design within 1 ppm.
   * - pfa_off
     - MF1's gate moves from va to vpg, its own source. MF1 is off, nf rests at VSS and MF2 to
       MF4 carry no current.
     - MLS takes over the PFA's rest current (MF3 rests at 2.5 uA at 0 mA and 12 uA at 100 mA
       at tt, MF1 at half of that), so va falls 3.5 and 7.5 mV at 0 and 100 mA at tt, and 4.5
       and 9.7 mV at ss_hot. VOUT, vpg and the no-load current do not move.
   * - boosters_off
     - The gates of MRS, MRL and MRV (overshoot detector) and of MSP and MSF (droop detector) are
       tied to their sources. The detectors themselves stay.
     - Unchanged. The boosters are off at rest and only their leakage goes.

The devices of pfa_off and boosters_off stay in the netlist so that the step bench can still probe
them. MSP still drives vb in ccdb_off, as in the design, so MTB leaves its rest current there only
when the droop detector fires.

Each patch must apply exactly. The netlist is generated, so a patch whose hunk is rejected, needs
fuzz or lands at an offset fails the study, and must be remade from the new netlist. signoff takes
the copy through its ``netlist`` variable (``-D netlist=build/study/ccdb_off/ldo.spice``), and the
study checks that the netlist signoff ran is the copy it was given. Without ``-D``, signoff runs
views/ldo.spice as before.

Results
-------

.. list-table:: Both edges, and the operating points that show each copy kept its DC point
   :header-rows: 1
   :widths: 14 8 9 9 9 9 9 9 8 8 8

   * - copy
     - corner
     - rising: undershoot (mV)
     - rising: ring-back (mV)
     - rising: recovery (us)
     - falling: overshoot (mV)
     - falling: ring-back (mV)
     - falling: recovery (us)
     - VOUT, 0 mA (V)
     - VOUT, 100 mA (V)
     - no-load current (uA)
   * - design
     - tt
     - 306.5
     - 12.5
     - 0.23
     - 123.8
     - 10.1
     - 0.16
     - 2.50007
     - 2.50007
     - 429.1
   * - design
     - ss_hot
     - 413.8
     - 10.8
     - 0.47
     - 167.4
     - 5.7
     - 0.29
     - 2.50001
     - 2.50001
     - 378.1
   * - ccdb_off
     - tt
     - 488.5
     - 96.1
     - 1.41
     - 126.3
     - 10.8
     - 0.16
     - 2.50007
     - 2.50007
     - 429.1
   * - ccdb_off
     - ss_hot
     - 628.8
     - 116.2
     - 3.04
     - 176.3
     - 12.7
     - 0.19
     - 2.50001
     - 2.50001
     - 378.1
   * - pfa_off
     - tt
     - 307.7
     - 12.5
     - 0.23
     - 124.1
     - 10.4
     - 0.16
     - 2.50007
     - 2.50007
     - 429.1
   * - pfa_off
     - ss_hot
     - 415.0
     - 10.7
     - 0.47
     - 167.6
     - 5.6
     - 0.29
     - 2.50001
     - 2.50001
     - 378.1
   * - boosters_off
     - tt
     - 306.5
     - 32.7
     - 1.76
     - 476.8
     - 156.3
     - 2.14
     - 2.50007
     - 2.50007
     - 429.1
   * - boosters_off
     - ss_hot
     - 415.7
     - 56.1
     - 3.67
     - 497.3
     - 218.1
     - 2.61
     - 2.50001
     - 2.50001
     - 378.1

The rising edge of the design and of ccdb_off in more detail. The first four columns are the step
bench's probes, and the rest come from the same run's rising-edge trace (rise.dat). The droop is
taken below VOUT at 0 mA.

.. list-table:: Rising edge, 0 to 100 mA
   :header-rows: 1
   :widths: 12 8 16 16 16 16 16

   * - copy, corner
     - t (ns)
     - vb (V)
     - MTB (uA)
     - MCG (uA)
     - vpg (V)
     - droop (mV)
   * - design, tt
     - 0, 5, 10, 20
     - 0.645, 0.640, 0.651, 0.855
     - 15.6, 14.4, 16.9, 134.3
     - 1.2, 14.2, 444.2, 195.9
     - 2.753, 2.726, 2.606, 2.356
     - 248.3 at 20 ns
   * - ccdb_off, tt
     - 0, 5, 10, 20
     - 0.645, 0.641, 0.629, 0.629
     - 15.6, 14.7, 11.9, 11.7
     - 1.2, 14.2, 446.1, 239.2
     - 2.753, 2.726, 2.605, 2.362
     - 260.6 at 20 ns
   * - design, tt
     - 50, 100
     -
     - 296.9 at 50 ns
     - 83.9 at 50 ns
     -
     - 278.6, 282.8
   * - ccdb_off, tt
     - 50, 100
     -
     - 10.9 at 50 ns
     - 240.8 at 50 ns
     -
     - 377.2, 488.3
   * - design, ss_hot
     - 0, 5, 10, 20
     - 0.586, 0.581, 0.581, 0.818
     - 13.2, 12.4, 12.2, 104.0
     - 1.1, 7.4, 266.9, 376.3
     - 2.542, 2.517, 2.411, 2.025
     - 352.4 at 20 ns
   * - ccdb_off, ss_hot
     - 0, 5, 10, 20
     - 0.586, 0.583, 0.571, 0.564
     - 13.2, 12.6, 10.7, 9.5
     - 1.1, 7.4, 264.7, 401.8
     - 2.542, 2.516, 2.411, 2.030
     - 358.2 at 20 ns
   * - design, ss_hot
     - 50, 100
     -
     - 338.0 at 50 ns
     - 153.6 at 50 ns
     -
     - 393.7, 413.8
   * - ccdb_off, ss_hot
     - 50, 100
     -
     - 8.7 at 50 ns
     - 325.3 at 50 ns
     -
     - 484.3, 628.2

The deepest point of the design's rising edge lies 14 ns into the edge at tt and at the end of the
ramp (100 ns) at ss_hot. In ccdb_off it lies at the end of the ramp at both corners.

What the copies show
--------------------

The CCDB is worth 182 mV of undershoot at tt and 215 mV at ss_hot. Without it the undershoot is
1.6 and 1.5 times the design's, against 2.6 times in the preprint's Figure 6. It acts only after
the first 10 to 20 ns of the rising edge. By 10 ns the output has fallen 220 mV and MD3 already
carries 13.7 uA at tt, but vb has risen by 6 mV, and MTB carries 16.9 uA against 15.6 uA at rest.
In ccdb_off, vb even falls by 16 mV over the same time while MD3 stays at 0.72 uA, most likely
pulled down through MTB's gate-drain capacitance as va falls, so in the design MD3 must first
overcome that. By 20 ns the design's MTB carries 134 uA, and about 300 uA at 50 ns. That holds the
droop under 285 mV at tt from 20 ns to the end of the ramp, while in ccdb_off it keeps growing, to
488 mV. MCG makes up about half of the missing tail in the copy (241 against 84 uA at 50 ns at
tt), since it is driven by the rate of the droop. As a rough check at tt, the net 129 uA that the
copy lacks at 50 ns, over the 80 ns from 20 to 100 ns, is about 10 pC, which on Cc's 47 pF is about
220 mV, against the 193 mV by which the copy's droop grows more than the design's over that time.

The design's deepest point at tt, 306.5 mV at 14 ns, comes before the CCDB has lifted vb, and the
copy's droop at 10 ns is the same to 1 mV. That dip is the delay of the fast loop of Load step on
the schematic, What limits the kept design, and the CCDB cannot reach it. At tt the plateau that
the CCDB holds (283 mV at 100 ns) already lies under that dip, so more CCDB would not move the tt
figure. At ss_hot the end of the ramp is the deepest point, so there a stronger MTB would still
pay until the first dip sets the figure.

Without the CCDB the output also rings back after the droop, by 96 and 116 mV, and the rising
recovery grows to 1.41 and 3.04 us, over the 1 us of the recovery row. The preprint's Figure 6
shows the same reverse overshoot. On the falling edge the CCDB changes little, as in the
preprint. The overshoot is 2.5 mV (tt) and 8.9 mV (ss_hot) larger without it. The falling
recovery at ss_hot is shorter without it, 0.19 against 0.29 us. In the falling-edge trace of the
same run (fall.dat) the design's output comes back up to 23 mV over its final value 300 ns into
the edge, close to the 25 mV band, and the copy's to 14 mV. We have not traced that further.

The PFA does nothing measurable. Without it the rising undershoot grows by 1.2 mV at both corners
and the falling overshoot by 0.2 to 0.3 mV. This is what Load step on the schematic found for the
first design. MF1 senses vpg - va, which is MLS's own VSG while vpg follows va. In the first
10 ns at tt that grows by only 180 mV, as MLS's current rises, so MF3 goes from 2.5 to 6.2 uA and
MF4 carries nanoamperes. The preprint's PFA takes a third off its deviation.

The boosters act beside the CCDB, not in its place. boosters_off leaves the rising undershoot as
it is (306.5 and 415.7 mV) and shows what attempts 3 and 4 bought. The falling overshoot goes
back to 477 and 497 mV without the overshoot detector, and the rising ring-back to 33 and 56 mV
without the droop detector, with a rising recovery of 1.76 and 3.67 us. The rising peak owes at
most 2 mV to either detector, and its remaining 300 to 400 mV are the fast loop's delay and the
plateau that the CCDB and MCG hold.

The CCDB-off copy therefore comes out far worse on the rising edge, though by a factor of 1.5 to
1.6 rather than the preprint's 2.6, and fails the recovery row. The PFA-off copy does not, since
our PFA contributes nothing at these corners. The claim of Design review of the LDO plan, finding 1,
that both copies must come out far larger holds for the CCDB only.

The kept design
---------------

The same run on the kept design (attempt 7, with the battery of the hot window and the larger
overshoot detector) at commit 9b1be19 on 2026-12-24 took 55 s on two cores. Its table was read
back with ``--table-only`` at 42a5d43, after the study learned to read past the step
measurement's note on an edge that has not settled (boosters_off at ss_hot):

::

   copy          corner  rise under mV  rise over mV  rise rec us  fall over mV  fall under mV  fall rec us  vout 0 mA V  vout 100 mA V  vpg 0 mA V  va 0 mA V  va 100 mA V  no-load uA
   design        tt              323.7          13.7         0.25          94.0            6.1         0.15      2.50007        2.50007      2.7781     1.5066       0.7562       417.7
   design        ss_hot          436.8          11.4         0.44         127.7            7.7         0.19      2.50001        2.50001      2.5761     1.3709       0.4074       367.7
   ccdb_off      tt              417.3          79.1         1.32          96.8           11.2         0.15      2.50007        2.50007      2.7781     1.5066       0.7562       417.7
   ccdb_off      ss_hot          539.9         117.1         2.77         133.9           12.6         0.20      2.50001        2.50001      2.5761     1.3709       0.4074       367.7
   pfa_off       tt              323.7          13.7         0.25          94.0            6.1         0.15      2.50007        2.50007      2.7781     1.5064       0.7558       417.7
   pfa_off       ss_hot          436.7          11.4         0.44         127.7            7.7         0.19      2.50001        2.50001      2.5761     1.3704       0.4068       367.7
   boosters_off  tt              323.7          32.8         1.82         485.0          301.5         1.44      2.50007        2.50007      2.7781     1.5066       0.7562       417.7
   boosters_off  ss_hot          436.8          51.0         4.30         495.1          330.9         1.85      2.50001        2.50001      2.5761     1.3709       0.4074       367.7

The CCDB is still worth 94 and 103 mV of rising undershoot, and the boosters still hold the
falling edge (485 and 495 mV without them) and the rising recovery.

The PFA is now worth less than 0.1 mV. This form cannot act, and the reason is where MF1 sits.
MF1 has its gate on vls and its source on vpg, like MLS, so it sees exactly MLS's VSG and runs at
MLS's current density. On a rising edge vpg follows vls, and MLS's VSG grows only as far as its
own current grows (115 to 400 uA at tt in the first 10 ns), so MF1's current grows by the same
small factor. With MLS widened to 48 fingers for the hot window, MF1 (2 / 1 um) rests lower
still: MF3 carries 0.32 uA at rest and 0.93 uA 20 ns into the edge at tt, and MF4 tens of pA. A
PFA that acts would have to sense how far vpg lags behind the gate drive it should follow, not
MLS's VSG. For example a comparator between vpg and a copy of vls plus MLS's rest shift, off at
rest beyond the 4.5 sigma offset, which is one more booster with its own delay (Load step on the
schematic, attempts 5 and 6), or MF1 at a far lower current density than MLS so that MLS's VSG
growth drives it from weak into strong inversion, which raises the PFA's own positive loop gain
around vpg.

