What the process allows
-----------------------

Before another attempt we wanted to know how fast and how strong a gate driver has to be for
150 mV at all, with the pass device that the sizing gives. papril/ldo/bound.py answers that with
ideal drivers. On the rising edge and on the falling edge it drives the gate of the real pass
device from the netlist, alone, with 200 pF and the step load of benches/step.sp. On the falling
edge it also runs the whole LDO with ideal pull-ups beside MLS. The ideal sources exist only in
the analysis decks that it writes under build/bound, and each deck says so.

Every figure below comes from ``python -m papril.ldo.bound -j 2`` (``make bound``) at commit
d5598fe on build/ldo/ldo.spice, which is the same text as views/ldo.spice. The run took 88 s on
two cores on 2026-12-24. ``--netlist`` takes another netlist, so the same study runs on a later
design.

Rest points and gate charge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each corner starts with an operating point of the whole LDO at 0 and at 100 mA, which gives
VOUT, vpg and va. The pass-device decks hold the gate at that vpg before the driver answers, and
a resistor on VOUT stands in for the LDO's own draw. It takes the pass current at rest (182 uA at
tt, 159 uA at ss_hot) or, at full load, what the pass current carries beyond the load.

The gate charge comes from a slow ramp. VOUT is held at 2.5 V, so VSD is 0.8 V at tt and 0.5 V at
ss_hot, and the gate falls from its rest voltage to 0 V in 1 us. We integrate the current of the
gate source up to the moment the drain current reaches each level. A DC sweep of the same device
gives the integral of the gate capacitance over the same swing, and it agrees with the ramp
within 0.5% at every level, so the ramp is slow enough.

.. list-table:: Gate charge from rest, VOUT held at 2.5 V
   :header-rows: 1
   :widths: 14 14 14 14 14 14 16

   * - corner
     - vpg at rest (V)
     - to 10 mA (pC)
     - to 50 mA (pC)
     - to 100 mA (pC)
     - vpg at 10 mA (V)
     - vpg at 100 mA (V)
   * - tt
     - 2.753
     - 1.99
     - 4.55
     - 6.59
     - 2.463
     - 1.911
   * - ss_hot
     - 2.542
     - 2.39
     - 5.57
     - 8.69
     - 2.174
     - 1.428

As a hand check, the mean of the gate capacitance at rest and at 10 mA times the swing gives
0.5 x (5.26 + 7.83) pF x 0.290 V = 1.90 pC at tt and 0.5 x (5.01 + 7.55) pF x 0.368 V = 2.31 pC
at ss_hot, 5% and 3% under the ramp. Note that the gate capacitance here is cgg + cgdol + cgsol of
the PSP model. Its cgg alone leaves out the two overlap capacitances (0.82 pF each at tt and
10 mA) and gives 1.42 and 1.73 pC, about 29% low. The C_VPG of the hand budgets in
papril/ldo/budgets.py is taken from cgg alone.

Rising edge
~~~~~~~~~~~

The driver holds the gate at its rest voltage until a delay d after the edge start. From then on
it sinks its whole current I_max from the gate and keeps sinking. This is the best any driver of
that delay and current can do for the first dip, because taking the gate charge as early as
possible raises the pass current as early as possible, and the dip ends where the pass current
catches the load. What the deck does after that moment does not count, so the trace
after the minimum means nothing (VOUT runs up towards VIN). The longest delay that holds 150 mV
is searched by nine halvings of 0 to 20 ns and is a delay that held, short by at most 0.04 ns.

.. list-table:: Rising edge, first dip (mV) of the pass device alone under an ideal gate sink
   :header-rows: 1
   :widths: 14 14 14 14 14 18

   * - corner
     - I_max (mA)
     - d = 2 ns
     - d = 5 ns
     - d = 10 ns
     - longest d for 150 mV (ns)
   * - tt
     - 0.5
     - 26.8
     - 119.3
     - 393.2
     - 5.70
   * - tt
     - 1
     - 16.0
     - 84.2
     - 308.8
     - 6.80
   * - tt
     - 2
     - 13.2
     - 72.6
     - 276.1
     - 7.27
   * - ss_hot
     - 0.5
     - 33.7
     - 137.2
     - 430.7
     - 5.27
   * - ss_hot
     - 1
     - 17.3
     - 88.9
     - 321.1
     - 6.64
   * - ss_hot
     - 2
     - 13.7
     - 74.2
     - 280.5
     - 7.23

Most of the dip is the charge that the load takes before the driver answers. The load ramps at
1 mA/ns, so by the delay d it has taken 0.5 x 1 mA/ns x d^2, and 150 mV on 200 pF allows 30 pC,
which is used up at d = 7.75 ns whatever the current. As a check, the study runs d = 10 ns with
I_max = 100 mA, where the gate charge takes only picoseconds. The hand figure is
0.5 x 1 mA/ns x (10 ns)^2 / 200 pF = 250 mV, and the deck gives 253.7 mV at tt and 254.2 mV at
ss_hot, with the minimum 0.04 ns after the driver answers. The rest current adds nothing here,
because the resistor on VOUT takes it all, just as the LDO's own draw does.

Falling edge, pass device alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The same driver, mirrored, pulls the gate up from VIN. The search runs over 0 to 40 ns, to
0.08 ns.

.. list-table:: Falling edge, first peak (mV) of the pass device alone under an ideal gate pull-up
   :header-rows: 1
   :widths: 14 14 14 14 14 18

   * - corner
     - I_max (mA)
     - d = 2 ns
     - d = 5 ns
     - d = 10 ns
     - longest d for 150 mV (ns)
   * - tt
     - 0.5
     - 9.8
     - 54.7
     - 182.6
     - 8.83
   * - tt
     - 1
     - 9.5
     - 53.3
     - 179.6
     - 8.91
   * - tt
     - 2
     - 9.4
     - 52.7
     - 178.2
     - 8.98
   * - ss_hot
     - 0.5
     - 8.1
     - 34.2
     - 84.2
     - 17.66
   * - ss_hot
     - 1
     - 7.8
     - 33.6
     - 83.5
     - 17.73
   * - ss_hot
     - 2
     - 7.7
     - 33.4
     - 83.2
     - 17.73

Near full load the pass device's gm is high. At tt 2.04 pC moves its current from 50 to 100 mA,
against 1.99 pC from rest to 10 mA, so even 0.5 mA turns it down within a fraction of a
nanosecond and the current hardly matters. At ss_hot the pass device carries 100 mA with only
0.5 V across it. As VOUT rises its VSD shrinks and its current falls by itself, so the longest
delay is twice that at tt.

Falling edge of the whole LDO, with MLS in place
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In these decks the netlist's LDO runs the falling edge of benches/step.sp, and a copy of the
netlist brings out vpg and va as ports. An ideal current source from VIN pulls vpg up beside MLS.
In the copy va_lifted a second one of the same I_max also pulls va up, towards its 0 mA value.
It is fed from VOUT, as M1 is, so that its current comes back to VOUT through Cc. Fed from VIN it
would charge the output through Cc itself.

Inside the loop a pull-up that stays on pulls VOUT far below its start once the pass current is
down to the load. Each pull-up therefore acts, from d on, only while VOUT is above its start or
still rising. Its share runs from 0 to I_max as the current into the output capacitor goes from
0 to 1 mA or VOUT's excess from 0 to 5 mV. The run without any pull-up gives the LDO's own
overshoot, 124.1 mV at tt and 167.3 mV at ss_hot. The step bench
(``signoff sim signoff/ldo.toml step --schematic`` on views/ldo.spice at the same commit) gives
123.8 and 167.4 mV.

.. list-table:: Falling edge of the whole LDO, overshoot (mV) and MLS's current 20 ns into the edge (uA)
   :header-rows: 1
   :widths: 10 14 10 11 11 11 11 11 11

   * - corner
     - copy
     - I_max (mA)
     - d = 2 ns
     - d = 5 ns
     - d = 10 ns
     - MLS, d = 2 ns
     - MLS, d = 5 ns
     - MLS, d = 10 ns
   * - tt
     - no pull-up
     - 0
     - 124.1
     - 124.1
     - 124.1
     - 427
     - 427
     - 427
   * - tt
     - as_is
     - 0.5
     - 128.4
     - 127.9
     - 126.2
     - 747
     - 744
     - 737
   * - tt
     - as_is
     - 1
     - 141.0
     - 140.8
     - 140.1
     - 752
     - 750
     - 743
   * - tt
     - as_is
     - 2
     - 203.3
     - 203.3
     - 202.9
     - 754
     - 753
     - 745
   * - tt
     - va_lifted
     - 0.5
     - 69.0
     - 69.1
     - 69.2
     - 562
     - 564
     - 571
   * - tt
     - va_lifted
     - 1
     - 7.8
     - 30.1
     - 57.5
     - 563
     - 564
     - 571
   * - tt
     - va_lifted
     - 2
     - 7.8
     - 30.1
     - 57.4
     - 563
     - 565
     - 571
   * - ss_hot
     - no pull-up
     - 0
     - 167.3
     - 167.3
     - 167.3
     - 514
     - 514
     - 514
   * - ss_hot
     - as_is
     - 0.5
     - 175.4
     - 175.1
     - 173.5
     - 907
     - 906
     - 902
   * - ss_hot
     - as_is
     - 1
     - 190.4
     - 190.2
     - 189.7
     - 916
     - 915
     - 911
   * - ss_hot
     - as_is
     - 2
     - 247.2
     - 247.2
     - 247.2
     - 920
     - 920
     - 916
   * - ss_hot
     - va_lifted
     - 0.5
     - 190.6
     - 190.8
     - 191.4
     - 654
     - 657
     - 667
   * - ss_hot
     - va_lifted
     - 1
     - 6.7
     - 24.9
     - 53.3
     - 656
     - 658
     - 668
   * - ss_hot
     - va_lifted
     - 2
     - 6.6
     - 24.8
     - 53.2
     - 656
     - 659
     - 668

With va as it is, a pull-up on vpg makes the overshoot worse, and more so the stronger it is.
While the pull-up holds VOUT down, VSENSE no longer lifts va through Cc. va stays near its 100 mA
value, so MLS's VSG grows with every millivolt that vpg rises, and MLS sinks 0.75 mA at tt and
0.9 mA at ss_hot 20 ns into the edge, against 0.43 and 0.51 mA without the pull-up. Later in the
ramp MLS outgrows the pull-up, the output rises after all, and va still has its whole travel
ahead of it.

With va lifted as well, 1 mA on each node brings VOUT back within 5 mV of its start 3 ns after
the drivers answer and holds it there. The overshoot is then just what the LDO's own output has
risen by at d. The run without a pull-up has risen 7.8, 30.0 and 57.4 mV at 2, 5 and 10 ns at tt,
and at ss_hot it passes 150 mV at 29.8 ns. At 0.5 mA each the drivers fall behind near the end of
the ramp, where the gate has to travel fastest while MLS still sinks 0.5 mA at tt and 0.6 mA at
ss_hot, and the overshoot is 69 mV at tt and 191 mV at ss_hot.

What the bound asks of a real driver
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the rising edge a driver must take at least 1 mA from vpg within 6.6 ns of the edge start to
hold 150 mV at ss_hot, or 0.5 mA within 5.3 ns. More current buys little, 7.2 ns at 2 mA, and no
current helps past 7.75 ns. The kept design dips 306.5 mV at tt on the same step bench run, which
is what an ideal 1 mA driver gives when it answers after 10 ns (308.8 mV). Its pass current at
10 ns is 2.7 mA against 10 mA of load. In these terms its loop has to answer about 3.5 ns
sooner.

On the falling edge the pass device alone asks for less, 8.8 ns at tt with any current from
0.5 mA. MLS in place changes that bound. A pull-up on vpg alone does not help at all, however
strong, because MLS follows va and takes up the pull-up. The driver has to move va as well, in
the way M1 does, with more than 0.5 mA on each node (1 mA in our runs). The output then rises only
as far as the LDO's own loop lets it before the drivers answer, and the overshoot stays under
60 mV at both corners for every delay up to 10 ns.
