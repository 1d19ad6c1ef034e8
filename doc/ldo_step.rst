Load step on the schematic
==========================

A load step of 0 to 100 mA in 100 ns with 200 pF on the output must leave VOUT within 150 mV of
its DC value and bring it back within 1% in 1 us, while the phase margin stays at 45 degrees or
more at 0, 1, 10 and 100 mA. The LDO of ldo_schematic.rst missed both step rows by a factor of 3
to 7. This page explains what set each edge there, how the hand budgets and the closed form
compare with the step bench, how fast a gate driver must be for 150 mV at all, how the level
shifter was widened for the hot 3.6 V window, and what seven attempts gave. The seventh is the
design we keep. Its falling edge and both recoveries meet the rows, and its rising edge misses
by 2.2 to 2.9 times, for reasons given at the end.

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
7bdea5e (2026-12-23), the design before the attempts below (the baseline of their table). The
kept design is described in its own section further down.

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
reason. (Since the bound below, its C_VPG counts the gate's overlap capacitances as well, which
the PSP model leaves out of cgg; at the kept commit it reads 14.6 pF at ss_hot.) It leaves out the coupling of VSENSE into va through Cc, which on the rising edge moves va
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

What the process allows
-----------------------

Before the later attempts we wanted to know how fast and how strong a gate driver has to be for
150 mV at all. papril/ldo/bound.py answers that with ideal drivers, which exist only in the
analysis decks it writes under build/bound, and each deck says so. On both edges it drives the
gate of the real pass device from the netlist, alone, with 200 pF and the step load of
benches/step.sp. On the falling edge it also runs the whole LDO with ideal pull-ups beside MLS.
The figures below come from ``python -m papril.ldo.bound -j 2`` (``make bound``) at commit
42a5d43, the kept design, on 2026-12-24 (2 min 6 s on two cores). The same study at d5598fe, on
the design before the hot window (six rows of pass device), gave 1.99 and 2.39 pC to 10 mA at tt
and ss_hot and a longest delay of 6.64 ns at ss_hot for 1 mA.

Each corner starts with an operating point of the whole LDO at 0 and 100 mA. The pass-device
decks hold the gate at that vpg until the driver answers, and a resistor on VOUT stands in for
the LDO's own draw. The gate charge comes from a slow ramp: VOUT is held at 2.5 V and the gate
falls from its rest voltage to 0 V in 1 us, and we integrate the gate source's current up to each
level of drain current.

::

   gate charge from rest, slow gate ramp with VOUT held at 2.5 V
   corner  VSD V  vpg rest V  pass rest uA  Q to 10 mA pC  Q to 50 mA pC  Q to 100 mA pC  vpg 10 mA V  vpg 50 mA V  vpg 100 mA V
   tt       0.80       2.778         166.3           2.75           6.05            8.55        2.524        2.275         2.096
   ss_hot   0.50       2.576         144.7           3.33           7.27           10.61        2.248        1.944         1.706

As a hand check, the mean of the gate capacitance at rest and at 10 mA times the swing comes
within 3% of the ramp, and so does the integral of C dV from a DC sweep. The capacitance must be
cgg + cgdol + cgsol of the PSP model. cgg alone leaves out the two overlap capacitances and reads
about 26% low, so the hand budgets' C_VPG now counts them too.

::

   hand check of the charge to 10 mA: the mean gate capacitance C = cgg + cgdol + cgsol at both ends times the swing
   corner  C rest pF  C 10 mA pF  swing V  hand pC  cgg alone pC  integral C dV pC  ramp pC  ramp / hand
   tt           8.31       12.68    0.254     2.67          1.98              2.76     2.75         1.03
   ss_hot       8.07       12.13    0.328     3.32          2.46              3.35     3.33         1.01

On the rising edge the driver holds the gate at rest until a delay d after the edge start, then
sinks its whole current I_max and keeps sinking. No driver of that delay and current can do
better for the first dip, which ends where the pass current catches the load, so the trace after
the minimum means nothing (VOUT runs up towards VIN). The longest delay that holds 150 mV is
searched by nine halvings of 0 to 20 ns. The falling edge mirrors it with a pull-up from VIN.

::

   rising edge, first dip mV, pass device alone, ideal gate sink; longest d holding 150 mV
   corner  I_max mA  d 2 ns  d 5 ns  d 10 ns  longest d ns
   tt      0.5         37.8   146.2    445.6          5.08
   tt      1.0         18.4    91.7    326.7          6.52
   tt      2.0         14.2    75.5    283.0          7.15
   ss_hot  0.5         53.2   178.7    506.3          4.41
   ss_hot  1.0         20.6    98.8    344.4          6.29
   ss_hot  2.0         14.9    77.7    288.7          7.07

   falling edge, first peak mV, pass device alone, ideal gate pull-up; longest d holding 150 mV
   corner  I_max mA  d 2 ns  d 5 ns  d 10 ns  longest d ns
   tt      0.5          9.8    55.9    196.1          8.52
   tt      1.0          9.5    54.3    191.8          8.67
   tt      2.0          9.4    53.6    189.4          8.75
   ss_hot  0.5          8.7    40.4    107.3         13.52
   ss_hot  1.0          8.4    39.5    106.1         13.59
   ss_hot  2.0          8.2    39.1    105.6         13.67

Most of the dip is the charge that the load takes before the driver answers. By the delay d the
load has taken 0.5 x 1 mA/ns x d^2, and 150 mV on 200 pF allows 30 pC, which is used up at
d = 7.75 ns whatever the current. With d = 10 ns and I_max = 100 mA the gate charge takes only
picoseconds, and the hand figure of 250 mV is met within 2%:

::

   hand check of the dip: 0.5 x 1 mA/ns x d^2 / 200 pF
   corner  d ns  I_max mA  hand mV  dip mV  minimum at ns
   tt        10       100    250.0   253.8          10.06
   ss_hot    10       100    250.0   254.5          10.05

With MLS in place the falling edge is bound differently. In these decks the whole LDO runs the
falling edge of benches/step.sp, an ideal source from VIN pulls vpg up beside MLS, and in the copy
va_lifted a second one of the same I_max pulls MLS's gate vls up towards its 0 mA value (vls sits
on the battery above va, and CLS carries it to va). That one is fed from VOUT, as M1 is, so its
current comes back to VOUT through Cc. Each pull-up acts from d on, only
while VOUT is above its start or still rising.

::

   falling edge of the whole LDO, overshoot mV and MLS's current 20 ns into the edge, ideal pull-up into vpg (and va in va_lifted)
   corner  copy        I_max mA  d 2 ns  d 5 ns  d 10 ns  MLS uA, d 2  MLS uA, d 5  MLS uA, d 10
   tt      no pull-up  0           94.7    94.7     94.7          202          202           202
   tt      as_is       0.5        101.5   101.0     99.6          505          503           498
   tt      as_is       1.0        111.6   111.3    110.4          513          511           505
   tt      as_is       2.0        138.4   138.2    137.9          518          518           509
   tt      va_lifted   0.5          7.8    26.7     46.2          231          232           238
   tt      va_lifted   1.0          7.6    26.6     46.1          231          231           236
   tt      va_lifted   2.0          7.6    26.5     46.1          231          231           234
   ss_hot  no pull-up  0          128.1   128.1    128.1          204          204           204
   ss_hot  as_is       0.5        137.3   136.9    135.4          552          551           548
   ss_hot  as_is       1.0        150.0   149.7    148.7          561          560           556
   ss_hot  as_is       2.0        183.8   183.6    183.1          565          565           561
   ss_hot  va_lifted   0.5          7.1    25.3     50.5          230          231           239
   ss_hot  va_lifted   1.0          7.0    25.1     50.3          230          231           238
   ss_hot  va_lifted   2.0          6.8    24.9     50.2          230          231           236

A pull-up on vpg alone makes the overshoot worse, and more so the stronger it is. While it holds
VOUT down, VSENSE no longer lifts va through Cc, so va stays near its 100 mA value and MLS takes up
the pull-up: it sinks 0.5 mA at tt and 0.56 mA at ss_hot 20 ns into the edge, against 0.2 mA
without it. With va lifted as well, 1 mA on each node holds the overshoot to what the output has
risen before the drivers answer, 7 to 50 mV for delays up to 10 ns.

::

   longest delay over the corners, pass device alone
   I_max mA  rise longest d ns  set by  fall longest d ns  set by
   0.5                    4.41  ss_hot               8.52      tt
   1.0                    6.29  ss_hot               8.67      tt
   2.0                    7.07  ss_hot               8.75      tt

So a real driver on the rising edge must take at least 1 mA from vpg within 6.3 ns of the edge
start at ss_hot, or 0.5 mA within 4.4 ns, and no current helps past 7.75 ns. The kept design's
dip at tt, 324 mV, is what an ideal 1 mA driver gives when it answers after about 10 ns
(327 mV). On the falling edge the pass device alone asks for 8.7 ns at tt, and with MLS in place
the driver has to move va as well as vpg, with about 1 mA on each.

The hot 3.6 V window
--------------------

The level shifter has to fit va between two limits. At light load va = vpg - VSG(MLS) must stay
at least 100 mV inside M1's saturation, and M1's source is VSENSE at 2.5 V. At full load va must
stay 100 mV above the tail's VDS,sat. vpg follows VIN at light load and the load at full load, so
the binding ends are ff, 125 C, 3.6 V, 0 mA and ss, 3.0 V, 100 mA at 125 C and -40 C. In the
design of attempt 4 a fixed shift had to be at least 0.94 V at the first and at most 1.16 V at
the second. MLS's VSG at the same current differs by only 0.13 to 0.15 V between ss and ff at
125 C, but its current rose from 132 uA to 637 uA with the load, through MRD, and that took
another 0.3 to 0.45 V. At ff, 125 C, 3.6 V, 0 mA va reached 2.54 V on the dc bench (e7b1087), M1
lost its headroom, the overshoot detector fired at rest, and the no-load current was 745 uA.

The kept design widens the window in five ways:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - change
     - effect
   * - battery: MLSI drives 5 uA from VIN into vls, MLS's gate, through RLS (12 rppd segments)
       to va, where MLSR takes it back; CLS (12 units) carries va's swing to vls
     - shift = VSG(MLS) + 0.625 V at every corner, since the 5 uA and Rb come from the same
       reference; va falls by 0.625 V at light load and at full load alike
   * - pass device from 6 to 10 rows (4,800 to 8,000 um), the sizing's WINDOW_ROWS
     - vpg at ss_hot, 100 mA rises by 0.28 V, which the full-load end needs back
   * - MLS from 8 to 48 fingers of 9 / 0.45 um
     - a smaller VSG at full load, closer to weak inversion, so its growth with current shrinks
   * - MRD from 20 to 12 um (1/667 of MP)
     - MLS carries 281 instead of 637 uA at ss_hot, 100 mA
   * - Rc one segment of 10 x 1 um (33 Ohm), Cc 70 units, bleed 100 uA
     - the phase margin at 10 and 100 mA and at 0 mA, 125 C, 3.6 V back above 45 degrees

The hand budget (``python -m papril.ldo.report`` at 602ed79) prints both ends, with ff at 125 C,
3.6 V with the wcs passives as well (finding 36: every bias about 20% lower, va 27 mV higher) and
ss at -40 C, 3.0 V with the bcs passives:

::

   corner       load    I_MP    VPG    I_MLS  VSG(MLS)  VA     M1 margin            tail margin
                mA      mA      V      uA     V         V      V, min               V, min
   ff_hot       0.00    0.15    3.301  131.8  0.466     2.210  0.129 / 0.100 meets  2.048 / 0.100 meets
   ff_hot_wcs   0.00    0.12    3.312  107.9  0.450     2.237  0.107 / 0.100 meets  2.079 / 0.100 meets
   tt_hot       0.00    0.13    3.246  118.7  0.521     2.100  0.242 / 0.100 meets  1.939 / 0.100 meets
   ff_cold      0.00    0.15    3.061  135.6  0.645     1.792  0.601 / 0.100 meets  1.682 / 0.100 meets
   ss_hot       100.00  100.12  1.699  281.1  0.669     0.405  1.938 / 0.100 meets  0.245 / 0.100 meets
   ss_cold      100.00  100.12  1.687  278.5  0.830     0.232  2.163 / 0.100 meets  0.124 / 0.100 meets
   ss_cold_bcs  100.00  100.15  1.687  303.0  0.837     0.225  2.166 / 0.100 meets  0.112 / 0.100 meets

CI now holds the window through three project rows in signoff/ldo.toml: the phase margin at 0
and 1 mA and the no-load current with every corner at 125 C and 3.6 V (``at = {temp = [125], vdd
= [3.6]}``), and the phase margin at 20 mA, where the smallest margin at ff_cold lies between
the specification's loads (finding 39). In ``signoff run signoff/ldo.toml`` at 8e12558 they read
54.2 degrees (ff_cold's devices at 125 C, 3.6 V, 0 mA) and 448.7 uA, and the row at 20 mA reads
45.8 degrees at ff_cold (``signoff sim`` at b6e60d3). The slow start-up bench needed a 1 pS shunt
on every node and gear integration: with the battery in place ngspice stalled on a timestep of
1e-18 s near VIN = 0.7 V at ff_cold and at ss, -40 C, bcs. The bench's dead-bias copy still fails
with both.

The window is tight at both ends under mismatch. Over 30 seeds M1's headroom at ff, 125 C, 3.6 V,
wcs, 0 mA has a sigma of 8.1 mV and reaches 88 mV on one seed, and the tail at ss, -40 C, bcs,
100 mA reaches 96.6 mV (Design review of the LDO plan, finding 40). No row fails there, and the
overshoot sink stays off, but the 100 mV aim holds for the nominal design only
(papril:case:battery_mismatch).

Crossings
---------

CI runs the specification's three corners. ``python -m papril.ldo.crossings -j 2`` (``make
crossings``) runs the project's dc bench and the loop bench at 0 and 1 mA at the crossings that
CI leaves out: the transistors against the opposite passive corner, the fast devices hot at both
supplies, the slow devices cold, and the 4.5 sigma booster copy at ff, 125 C, 3.6 V with both
passive corners. The dc deck gets two more operating points, at 0 and 100 mA, for M1's and the
tail's VDS - VDS,sat and the overshoot sink's current. A crossing whose run fails prints as failed,
never as a pass. The run at 602ed79 on 2026-12-24 took 40 s on two cores:

::

   crossing             MOS  temp  VIN  passives  vout 0 mA V  vout 100 mA V  error %  no-load uA  M1 0 mA V  tail 100 mA V  MRS 0 mA uA  PM 0 mA deg  PM 1 mA deg  tail at  verdict
   ss_cold              ss   -40   3    wcs           2.50003        2.50003    0.001       378.3      1.458          0.121        0.000         65.1         62.8      MTB  meets
   ss_cold_bcs          ss   -40   3    bcs           2.50002        2.50002    0.001       460.3      1.472          0.110        0.000         61.5         63.5      MTB  meets
   ff_hot_3v0           ff   125   3    bcs           2.50001        2.50000    0.000       443.0      0.738          0.530        0.025         54.2         66.0      MTB  meets
   ff_hot               ff   125   3.6  bcs           2.50015        2.50015    0.006       448.7      0.133          1.167        0.032         54.2         65.8      MTB  meets
   ff_hot_wcs           ff   125   3.6  wcs           2.50016        2.50016    0.006       370.7      0.113          1.180        0.032         58.3         65.1      MTB  meets
   tt_hot               tt   125   3.6  typ           2.50013        2.50013    0.005       408.6      0.250          1.030        0.008         57.1         65.8      MTB  meets
   ss_hot_bcs           ss   125   3    bcs           2.50001        2.50000    0.000       446.8      0.990          0.232        0.002         55.6         66.5      MTB  meets
   ff_cold_wcs          ff   -40   3.6  wcs           2.50017        2.50017    0.007       390.6      0.599          1.033        0.000         66.4         61.8      MTB  meets
   ss_hot_3v6           ss   125   3.6  wcs           2.50012        2.50012    0.005       372.6      0.364          0.891        0.002         59.1         65.7      MTB  meets
   ff_hot_4.5sigma      ff   125   3.6  bcs           2.50015        2.50015    0.006       450.8      0.133          1.166        0.044         54.6         65.7      MTB  meets
   ff_hot_wcs_4.5sigma  ff   125   3.6  wcs           2.50016        2.50016    0.006       372.5      0.113          1.179        0.045         59.0         65.0      MTB  meets

   11 crossings: 11 meet, 0 miss, 0 failed
   run time 40 s

Every crossing meets. The closest figures are M1's headroom at ff_hot_wcs (0.113 V), the tail at
ss_cold_bcs (0.110 V) and the phase margin at 0 mA at ff_hot (54.2 degrees). The overshoot sink
MRS carries at most 45 nA at rest, so the detector stays off at every crossing, the 4.5 sigma
copy included. The hand budget agrees with these runs to a few millivolts. The ff_hot crossing
through signoff's own decks (``signoff sim signoff/ldo.toml dc loop --schematic --corner ff_cold
--at temp=125 --at vdd=3.6``) gave the same no-load current and phase margins in the run of
7502c9b, before attempt 7.

Attempts
--------

Each attempt is a change of papril/ldo/sizing.py, and the netlist is generated from it. The figures
of the baseline and of attempts 2 to 4 come from ``signoff sim signoff/ldo.toml step dc
--schematic`` run again on 2026-12-24 on a clone at each commit, and agree with the runs of
2026-12-23 that the margins come from. Attempt 1 was made on a branch that is no longer in the
repository, so its figures come from its change rebuilt on 7bdea5e (Cc 45 units, the bleed at
160 uA, MLSP at 80 uA), which gives the same 44.1 degrees and 496 uA as the run of 2026-12-23.
Attempts 5 and 6 stay on their branches, based on e7b1087, the design of attempt 4. The hot
window and attempt 7 are on main. A baseline rising recovery of 4.30 us is the lower bound of an
edge that has not settled by the end of its trace.

.. list-table::
   :header-rows: 1
   :widths: 14 16 42 14 14

   * - attempt
     - commit
     - change
     - smallest phase margin
     - no-load current, worst
   * - baseline
     - 7bdea5e
     - the design as issue 3 left it
     - 45.9 deg, ff_cold 10 mA
     - 440 uA, ff_cold
   * - 1
     - fe7b917 (rebuilt)
     - Cc from 55 to 45 units; the minimum pass current from 80 to 160 uA and MLSP from 120 to 80
       uA, to hold the 0 mA margin inside the no-load current
     - 44.1 deg, ff_cold 10 mA
     - 496 uA, ff_cold
   * - 2
     - c8d3bfa
     - Miller compensation split in two shares: Rc (2 segments) and Cc (50 units) on va, and Cb (80
       units) from VSENSE into the source of the common-gate MCG (640 / 1 um, 1.25 uA), whose drain
       is va. The CCDB is widened (MD1 40, MD3 20, MTB 20 fingers, Rd 4 segments), MT drops to 10
       uA, the minimum pass current rises to 120 uA, Cp drops to 35 units
     - 45.5 deg, ff_cold 10 mA
     - 476 uA, ff_cold
   * - 3
     - 856f39a
     - attempt 2 with an overshoot detector: M1R, a quarter copy of M1, against an 8.75 uA trip
       sink, driving an output sink MRS (160 / 0.5 um), a pull-down MRL on MLSP's bias and a va
       pull-up MRV (96 / 1 um), all off at rest
     - 45.6 deg, ff_cold 10 mA
     - 486 uA, ff_cold
   * - 3, trip on the tail
     - 629630e
     - attempt 3 with the trip made of MRK (3.75 uA from vbn) and MRKB (8 fingers from vb), a copy
       of 3/8 of MT and 8/20 of MTB
     - 45.9 deg, ff_cold 10 mA
     - 486 uA, ff_cold
   * - 4
     - 48ea579
     - attempt 3 with a droop detector: M1S, one finger of M1, against a 1.25 uA sink, driving MSP
       (0.5 / 10 um) into MTB's gate vb and MSF (0.5 / 20 um) into the divider's midpoint vfb, both
       off at rest
     - 45.8 deg, ff_cold 10 mA
     - 487 uA, ff_cold
   * - 5
     - 87fc3b4, branch attempt-5
     - on attempt 4, a droop booster into va: CX (60 units) from VOUT through RX into xs, held by
       the regulated common gate MXC with MXA; MXM copies a quarter of MXC against the dead-zone
       sink MXZ, and MXO sinks va, off at rest; the chain runs from VOUT, so the bleed drops to 5
       uA
     - 46.4 deg, ff_cold 1 mA
     - 460 uA, ff_cold
   * - 6
     - ba69955, branch attempt-6
     - on attempt 4, an auxiliary pass device MX (480 / 0.45 um) with its own gate drive: a droop
       sensor (CXS, 3 units, from VSENSE into xs, held by a flipped-voltage follower) copied
       through two dead zones onto MX's gate, which rests at VIN; a hand-back path pulls va down
       while MX conducts, rd blocks both, and the bleed drops to 92.5 uA
     - 46.9 deg, ff_cold 100 mA
     - 466 uA, ff_cold
   * - hot window
     - 79f25a3
     - the battery of 0.625 V from va to MLS's gate, the pass device at 10 rows, MLS 48 fingers,
       MRD 12 um, Rc one 10 x 1 um segment, Cc 70 units, the bleed at 100 uA (The hot 3.6 V window)
     - 46.8 deg, ff_cold 10 mA
     - 466 uA, ff_cold
   * - 7, kept
     - 9de01d6
     - the hot window with the overshoot detector at half of M1 and its trip at 3/4 of MT and 16/20
       of MTB
     - 46.8 deg, ff_cold 10 mA (45.8 at 20 mA)
     - 475 uA, ff_cold

.. list-table:: Step figures of each attempt, tt / ss_hot / ff_cold
   :header-rows: 1
   :widths: 16 24 24 18 18

   * - attempt
     - rising undershoot (mV)
     - falling overshoot (mV)
     - rising recovery, worst (us)
     - falling recovery, worst (us)
   * - baseline
     - 823 / 1,100 / 637
     - 494 / 499 / 377
     - 4.30
     - 3.29
   * - 1 (rebuilt)
     - 786 / 1,060 / 598
     - 506 / 498 / 383
     - 4.30
     - 2.06
   * - 2
     - 307 / 411 / 246
     - 483 / 499 / 370
     - 3.81
     - 3.64
   * - 3
     - 307 / 411 / 244
     - 119 / 164 / 89
     - 3.81
     - 0.18
   * - 3, trip on the tail
     - 307 / 416 / 246
     - 124 / 167 / 94
     - 3.67
     - 0.29
   * - 4
     - 307 / 414 / 246
     - 124 / 167 / 94
     - 0.47
     - 0.29
   * - 5
     - 255 / 346 / 204
     - 124 / 167 / 94
     - 0.41
     - 0.25
   * - 6
     - 181 / 202 / 173
     - 126 / 175 / 95
     - 0.22
     - 0.16
   * - hot window
     - 325 / 439 / 258
     - 112 / 166 / 83
     - 0.47
     - 0.23
   * - 7, kept
     - 324 / 437 / 256
     - 94 / 128 / 72
     - 0.44
     - 0.19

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

Attempts 5 to 7 were made after the bound (What the process allows). It asks for about 1 mA on
the pass gate within 6.3 ns of the edge start, and the kept design of attempt 4 answers about
3.5 ns too late. Both rising-edge attempts therefore build a fast path from the output's droop
that is off at rest beyond the 4.5 sigma offset plus the corner shift, so that it adds no loop
gain at any steady load (Design review of the LDO plan, findings 33 and 35). Each adds its input
pair to the booster table and its output devices to the off-at-rest list.

Attempt 5 senses the droop's slope. CX (60 units, 56.5 pF) couples VOUT through RX into xs, which
the common gate MXC holds with the help of MXA, so MXC carries about CX x dV/dt. MXM copies a
quarter of MXC against the dead-zone sink MXZ (25 uA, 1.5 times MXM's rest share at 4.5 sigma),
and MXO sinks va once the slope passes about 1 mV/ns. The chain's bias runs from VOUT, so it
serves as the minimum pass current and the bleed drops to 5 uA, which also leaves 40 uA more
no-load margin at ff_cold. It takes the rising edge to 255, 346 and 204 mV. It drives va and not
vpg, because every version that pulled vpg made the edge worse: MLS turns off while vpg is pulled
below va plus its VSG, and once the booster lets go vpg springs back and the loop rings. In an
analysis deck with ideal parts (scratch, on e7b1087), a sink on va of 200 pF x dV/dt, capped at
1 mA and 1 ns late, gave 169, 244 and 126 mV. It fell short on delay: at ss_hot MXC reaches only
a quarter to a half of CX x dV/dt by 5 ns, because its gate capacitance couples xs into the
regulating loop, and MXO turns on between 7 and 10 ns, after the first dip has begun. Its margin
at 1 mA fell by 11 to 13 degrees (45.5 degrees at ff_cold on the 4.5 sigma copy), and the
independent review found that MXO also sinks va on the way down from an overshoot, while the
output is still above its target (finding 45), and that the attempt, built on the design before
the hot window, fails there like that design (finding 44). We did not keep it.

Attempt 6 drives a separate, smaller pass device instead, so that its gate charge is small and
Cc is out of the way. MX is a tenth of the pass device (480 um), off at rest with its gate xg
pulled to VIN by MXU. CXS (3 units, 2.8 pF) couples VSENSE into xs, which a flipped-voltage
follower (MXC, MXF) holds, so that MXF carries CXS x dV/dt. MXM copies it into xn against the
dead-zone sink MXNK, and MXN pulls xg down past MXU's dead zone once the output falls faster than
about 1 mV/ns. While MX carries the load, a 1/96 replica of it (MXR into MXRV) and a held copy of
the sensor current (MXMV onto xv, into MXV) pull va down, so that MP takes the load over as MX
lets go, and rd blocks both paths after an overshoot. The bleed drops to 92.5 uA to pay for the
sensor's 14 uA. It takes the rising edge to 181, 202 and 173 mV (ba69955, 2026-12-24, 02:32 UTC),
the best of any attempt, with the recovery met and MX peaking at 16.7 to 19.2 mA. At ss_hot MX is
still off at 5 ns and carries 9.9 mA at 10 ns: the follower's shunt rests at only 3 uA, so the
sensor lags CXS x dV/dt by about 2 ns, and xg must then swing 1.5 V. At tt and ff_cold the
minimum comes at the end of the ramp, after MX has let go and the held va sink has decayed. The
falling edge got slightly worse (175 mV at ss_hot), the loop lost about 5 degrees at 1 mA to the
sensor's load on VSENSE and 4 degrees at 0 mA to the bleed cut, and at tt the output rose 132 mV
above its start at 37.6 ns, before its minimum, which the step measurement then did not count. It
now does (an excursion the other way before the main one counts against the start). Analysis
decks with ideal parts (scratch) held 60 to 67 mV at tt and 74 to 126 mV at ss_hot with a drive
proportional to the droop's level (30 V/V, 1 ns late), but every real variant with that much gain
and the sensor's lag hunted or overshot. Its dead zone at xn keeps only 1.3 times MXM's rest
current at 4.5 sigma at ff_cold, and MXNK's own mismatch is not in the booster table. Its
independent review found that the 181 mV at tt is a second dip, after MX has lifted the output
132 mV above its start and fired the overshoot detector (finding 48), and that MX also fires
into the fall-back after a falling edge's overshoot and against the overshoot sink after a fast
VIN step (findings 49 and 50).

Attempt 6 is built on the design before the hot window. Its circuit, ported onto the kept design
in a scratch run (602ed79 with attempt 6's parts and the bleed at 100 uA), gave 227, 298 and
222 mV rising and 96, 130 and 73 mV falling, but 45.0 degrees at ff_cold, 20 mA, on the limit of
the new row there, and 489 uA at no load at ff_cold, 11 uA from the limit against a mismatch
sigma of 4.4 uA. We did not keep it. It is the lead for the next attempt, which needs the
sensor's lag cut from about 3 ns and a drive that follows the droop's level without hunting,
within the margins that the hot window left.

Attempt 7 takes on the falling edge, which missed by 17 mV at ss_hot on the hot-window design
(166 mV). The bound shows that a pull-up on vpg alone cannot help while MLS follows va, and that
va has to be lifted too. The overshoot detector already does that (MRV lifts va, MRL boosts
MLSP, MRS sinks the output), but rd needs about 20 ns to lift the sinks' gates on M1R's few uA.
M1R at half of M1 instead of a quarter, with its trip scaled to match (MRK 7.5 uA, MRKB 16
fingers, still about 1.5 times M1R's rest current), doubles the current that charges rd. The
falling edge drops to 94, 128 and 72 mV, which meets the row at every corner, for 9 uA more at
no load (474.6 uA at ff_cold). A larger output sink MRS made it worse (141 mV at ss_hot), since
rd then has more gate to charge, and M1R at the full size of M1 gave 116 mV for 27 uA, too close
to the no-load limit. The booster table keeps every off-at-rest device under 0.01% of M1's gm at
4.5 sigma, and the offset copy's no-load current under 478 uA.

The kept design is attempt 7, in views/ldo.spice. Its falling edge and both recoveries meet the
rows on the schematic and hold in CI from now on. Its rising edge misses by 2.2 to 2.9 times.

Attempts 2 to 4 add parts, so each had a separate review that started from the requirements and
the plan alone, apart from the work on the attempt. Its findings are 21 to 32 of Design review of
the LDO plan. The hot window's battery and attempt 5 had the same kind of review, findings 37 to
47, and attempt 6 its own, findings 48 on. Those that still hold for the kept design are the slow return of cy and the
wound-up vea after an edge, which cost a later edge up to 522 mV at ss_hot (findings 21, 22 and
37), the sink's delay and hunting at ss_hot (28), sink pulses and an 84 mV overshoot during the
10 us start-up (29 and 42), a standing error during load ramps of 1 to 3 us (32), the Cc branch's
sensitivity to series resistance (38) and the battery's mismatch (40). Each stays on
signoff/pending.

What limits the kept design
---------------------------

In the study run of the kept design (The kept design in Load step with the CCDB, the PFA or the
boosters cut), the rising edge dips 324 mV at tt 15 ns into the edge and 437 mV at ss_hot
17 ns into it, and then sits 260 to 275 mV low at tt and 380 to 405 mV low at ss_hot for the
rest of the ramp. At 10 ns MP carries
2.9 mA at tt and 1.6 mA at ss_hot against 10 mA of load, while MCG has only begun to pull va
(420 and 255 uA). The first dip is the fast loop's delay: va moves with VSENSE through Cc, so vpg
falls only as far as the output has, and the pass current grows by exp(droop / n Ut) from its
rest of about 0.15 mA. The plateau is the droop that keeps the CCDB and MCG pulling va down
through the direct Cc, now 70 units, at the rate the ramp needs.

The hot window made the rising edge 5% worse (325 against 307 mV at tt). The larger pass device
needs 2.75 instead of 1.99 pC to 10 mA at tt, and Cc grew from 50 to 70 units to give the margin
at 0 mA, 125 C, 3.6 V back. That is the price of M1's headroom at the hot end.

Why the rising edge stays out of reach
--------------------------------------

The rising edge needs the pass gate to take about 3.3 pC at ss_hot within about 6 ns of the edge
start, and every path to it has to come out of the no-load budget. The kept design leaves 25 uA
of it at ff_cold (about 6 sigma of mismatch).

The small-signal loop cannot do it. At 0 mA its bandwidth is set by the output pole, gm of MP over
200 pF, and MP rests at the minimum pass current. The loop crosses at 1.8 to 4.2 MHz at 0 mA
(LDO under mismatch), so its time constant is 40 to 90 ns. A loop fast enough for a 6 ns answer
would cross near 50 MHz at 0 mA and need MP to rest at 12 to 28 times its current, 2 to 4 mA,
four to eight times the whole no-load limit.

So the answer must come from a path that is off at rest, and the path has to deliver a large
current in a few nanoseconds from a signal that is small at first. The output has moved 2.5 mV
after 1 ns and 10 mV after 2 ns. With MLS in place the path must also move va, not vpg alone
(attempt 5, and the falling-edge bound), and va sits on Cc: moving it 0.25 V beyond VSENSE in
6 ns takes 70 units x 0.25 V, about 16 pC, or 2.7 mA. Driving a separate pass device instead
(attempt 6) avoids Cc, but that device then carries the load until va has caught up and must
hand it back without a second dip. Either way the detector's signal, a few uA or Cs x dV/dt of
100 to 200 uA at 1 to 2 ns, must be amplified 10 to 600 times within 1 to 2 ns through nodes of
tens to hundreds of fF. Each stage of such a chain slews 0.5 V on 100 fF in 1 ns only at 50 uA or
more, and the chain must still be off at rest beyond 4.5 sigma, which adds a threshold of 10 to
20 mV of droop, reached only at 2 to 3 ns. A chain of two or three such stages needs 100 to
150 uA at rest, which the kept design does not have; attempt 5 found its 100 uA by taking the
bleed's place, and still turned on only at 7 to 10 ns. Attempt 6 came closest. With a
separate pass device of a tenth of MP and a sensor resting at 14 uA it answered at 5 to 10 ns and
held 202 mV at ss_hot, and on the kept design 298 mV, with no phase margin or no-load current to
spare. Its ideal form shows what is missing, a drive that follows the droop's level within about
1 ns, and every real version of that drive with the sensor's 2 to 3 ns of lag rang.

The best figure of any attempt is therefore 202 mV at ss_hot (attempt 6, on the design before the
hot window, which fails at ff, 125 C, 3.6 V), and 437 mV on the kept design, against 150 mV. The row stays on
signoff/pending as unmet with that figure and this analysis.
