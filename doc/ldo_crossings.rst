Crossings
---------

CI runs the specification's three corners, and at 125 C and 3.6 V it also checks the phase margin
at 0 and 1 mA and the no-load current for each of their processes. The level shifter's window is
set by combinations that those runs leave out. Fast devices at 125 C and 3.6 V lift va at light
load, which takes M1's headroom, and slow devices at -40 C and 3.0 V pull va down at full load,
which takes the tail's. Passives at the opposite corner to the transistors move the battery
(RLS) and the compensation against both. ``python -m papril.ldo.crossings`` (``make crossings``)
runs the project's own dc bench and the loop bench at 0 and 1 mA at each crossing below, so the
whole set can be run outside CI in about half a minute.

How a crossing is run
~~~~~~~~~~~~~~~~~~~~~

Each deck loads ``cornerMOShv.lib``, ``cornerRES.lib`` and ``cornerCAP.lib`` at the crossing's
corners, sets ``.temp`` and ``.param vdd``, takes ``reltol=1e-4`` from the ``[spice]`` options of
signoff/ldo.toml and runs one thread with the kit's .spiceinit. The bench text is used as it is,
except that the loop bench gets its ``.param iload`` line set to 0 or 1m. The dc deck has two
more operating points appended, at 0 and 100 mA, which print the VSD and VDS,sat of M1, the VDS
and VDS,sat of every NMOS from va to VSS (MT, MTB and MLSR) and the current of MRS. The figures
are then taken by papril.measure.dc and papril.measure.loop in each bench's folder, as signoff
does. Every run lands in build/crossings/NAME, with the netlist copy (ldo.spice), the decks, the
ngspice logs and each measurement's post.log.

.. list-table::
   :header-rows: 1
   :widths: 22 50 14

   * - column
     - taken from
     - limit
   * - vout 0 mA, vout 100 mA
     - the ends of the dc bench's load sweep
     -
   * - error
     - vout_error_pct of papril.measure.dc, the larger end in magnitude
     -
   * - no-load
     - iq_noload_ua of papril.measure.dc
     - at most 500 uA
   * - M1 0 mA
     - VSD - VDS,sat of M1 at the 0 mA operating point
     - at least 0.1 V
   * - tail 100 mA
     - VDS - VDS,sat at 100 mA, the smallest over MT, MTB and MLSR (the device is named)
     - at least 0.1 V
   * - MRS 0 mA
     - drain current of the overshoot sink at 0 mA
     -
   * - PM 0 mA, PM 1 mA
     - pm_deg of papril.measure.loop
     - at least 45 degrees

A crossing whose run fails (an ngspice error, a measurement error, a figure that is missing or not
a number, or VIN not at the crossing's value in the appended operating points) prints as failed
in every column, and the command ends with 1 when any crossing misses or fails.

The two booster crossings repeat ff_hot and ff_hot_wcs on a copy of the netlist from
``papril.ldo.boosters.offset_text`` at 4.5 sigma. It puts an ideal source in series with the gate
of each booster pair's small device, in the sense that turns its booster on: -7.16 mV on M1R,
+9.61 mV on M1S, -14.39 mV on MF1 and -1.96 mV on MD3. These sources belong to the analysis deck
only. The copy is refused unless the given netlist is exactly the one that papril.ldo.sizing
generates, because the offsets are computed from that design.

Results
~~~~~~~

``build/venv/bin/python -m papril.ldo.crossings -j 2`` at commit 7502c9b on 2026-12-24, with
build/ldo/ldo.spice identical to views/ldo.spice, took 29 s of wall time, with the 30 bench runs
two at a time. Every crossing meets.

.. list-table::
   :header-rows: 1
   :widths: 18 5 5 5 6 9 9 7 8 7 8 8 7 7 6

   * - crossing
     - MOS
     - temp (C)
     - VIN (V)
     - passives
     - vout 0 mA (V)
     - vout 100 mA (V)
     - error (%)
     - no-load (uA)
     - M1 0 mA (V)
     - tail 100 mA (V)
     - MRS 0 mA (uA)
     - PM 0 mA (deg)
     - PM 1 mA (deg)
     - verdict
   * - ss_cold
     - ss
     - -40
     - 3.0
     - wcs
     - 2.50003
     - 2.50003
     - 0.001
     - 372.0
     - 1.457
     - 0.121 (MTB)
     - 0.000
     - 59.1
     - 62.8
     - meets
   * - ff_hot_3v0
     - ff
     - 125
     - 3.0
     - bcs
     - 2.50001
     - 2.50000
     - 0.000
     - 434.7
     - 0.735
     - 0.530 (MTB)
     - 0.025
     - 48.9
     - 65.7
     - meets
   * - ff_hot
     - ff
     - 125
     - 3.6
     - bcs
     - 2.50015
     - 2.50015
     - 0.006
     - 439.7
     - 0.130
     - 1.167 (MTB)
     - 0.032
     - 48.5
     - 65.6
     - meets
   * - ff_hot_wcs
     - ff
     - 125
     - 3.6
     - wcs
     - 2.50016
     - 2.50016
     - 0.006
     - 363.2
     - 0.110
     - 1.180 (MTB)
     - 0.032
     - 52.5
     - 65.0
     - meets
   * - tt_hot
     - tt
     - 125
     - 3.6
     - typ
     - 2.50013
     - 2.50013
     - 0.005
     - 400.8
     - 0.247
     - 1.030 (MTB)
     - 0.008
     - 51.4
     - 65.6
     - meets
   * - ss_hot_bcs
     - ss
     - 125
     - 3.0
     - bcs
     - 2.50001
     - 2.50000
     - 0.000
     - 439.1
     - 0.988
     - 0.232 (MTB)
     - 0.002
     - 50.4
     - 66.4
     - meets
   * - ff_cold_wcs
     - ff
     - -40
     - 3.6
     - wcs
     - 2.50017
     - 2.50017
     - 0.007
     - 383.1
     - 0.598
     - 1.033 (MTB)
     - 0.000
     - 59.6
     - 61.7
     - meets
   * - ss_hot_3v6
     - ss
     - 125
     - 3.6
     - wcs
     - 2.50012
     - 2.50012
     - 0.005
     - 365.7
     - 0.361
     - 0.891 (MTB)
     - 0.002
     - 53.4
     - 65.6
     - meets
   * - ff_hot_4.5sigma
     - ff
     - 125
     - 3.6
     - bcs
     - 2.50015
     - 2.50015
     - 0.006
     - 441.2
     - 0.130
     - 1.166 (MTB)
     - 0.050
     - 48.8
     - 65.4
     - meets
   * - ff_hot_wcs_4.5sigma
     - ff
     - 125
     - 3.6
     - wcs
     - 2.50016
     - 2.50016
     - 0.006
     - 364.5
     - 0.110
     - 1.179 (MTB)
     - 0.053
     - 52.9
     - 64.9
     - meets

What each crossing shows
~~~~~~~~~~~~~~~~~~~~~~~~

ss_cold is the tail's worst case. At 100 mA va sits at 0.230 V, and MTB keeps 0.121 V over its
VDS,sat (MT 0.123 V), so the tail has 21 mV to spare. MTB always reads a few millivolts below MT
because its VDS,sat is slightly larger at the same VDS, so it is the device named in every row.
ss_hot_bcs, the same slow devices hot at 3.0 V with the low resistors, is next with 0.232 V.

ff_hot and ff_hot_wcs are M1's worst cases. At 0 mA va is 2.204 V and 2.228 V, which leaves M1
0.130 V and 0.110 V over its VDS,sat. With the high resistors vpg sits 11 mV higher and MLS
carries less current (108 against 132 uA in the hand budget), so va is 24 mV higher and
ff_hot_wcs is the tighter of the two, with 10 mV to spare. MRS carries 32 nA in both, so the
overshoot detector is off at rest, and the no-load current stays at 440 and 363 uA. ff_hot also
has the smallest phase margin of the set at 0 mA, 48.5 degrees. ff_hot_3v0 shows that the same
devices at 3.0 V are far from the M1 limit (0.735 V), because vpg and va follow VIN down.

tt_hot, ss_hot_3v6 and ff_cold_wcs sit inside the window on both sides. ff_cold_wcs checks the
fast devices cold with the high passives and gives the largest phase margins of the set at 0 mA
(59.6 degrees).

The booster crossings move very little. At 4.5 sigma MRS rises from 32 to 50 nA at ff_hot and to
53 nA at ff_hot_wcs, the no-load current by 1.3 to 1.5 uA, and the phase margin at 0 mA by 0.3 to
0.4 degrees. M1's headroom is unchanged, since the offsets sit on the copies and not on M1.

No crossing misses. The closest figures are M1's headroom at ff_hot_wcs (0.110 V against 0.1 V),
the tail at ss_cold (0.121 V against 0.1 V), the phase margin at 0 mA at ff_hot and its booster
copy (48.5 and 48.8 degrees against 45) and the no-load current at ff_hot_4.5sigma (441.2 uA
against 500 uA). The output error stays within 0.007% everywhere.

Cross-checks
~~~~~~~~~~~~

The hand budget (``python -m papril.ldo.report``, M1 and tail headroom) agrees with these runs to
within a few millivolts. It gives M1 0.129 V at ff_hot, 0.107 V at ff_hot_wcs and 0.242 V at
tt_hot, against 0.130, 0.110 and 0.247 V here, and the tail 0.124 V at ss_cold from MT alone,
against 0.123 V for MT and 0.121 V for MTB here.

``signoff sim signoff/ldo.toml dc loop --schematic --corner ff_cold --samples 0 -D
netlist=build/ldo/ldo.spice --at temp=125 --at vdd=3.6``, which is the ff_hot crossing through
signoff's own decks (with its extra model libraries), gave 439.67 uA of no-load current and 48.536
and 65.551 degrees at 0 and 1 mA, the same as the rows above. The same run at 10 mA read a gain
margin of -82.8 dB, because the loop-gain phase dips to -197 degrees between about 110 and
270 kHz while the loop gain is still 55 to 84 dB. This is the conditional phase dip of the gain_margin
stretch row, which is not one of the figures of this table.
