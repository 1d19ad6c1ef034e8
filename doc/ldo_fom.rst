Transient figure of merit
=========================

The capacitance-normalized figure of merit weighs the deviation that a load step leaves on VOUT
against the output capacitor and the current the LDO burns to hold it, FOM = C_L x dV x I_Q / dI^2.
A lower figure is better. For our LDO, C_L is 200 pF and the step dI is 100 mA. dV is the peak
deviation of the step bench (``peak_dev_mv``, the largest of the four excursions of both edges),
and I_Q is the current drawn from VIN less the load current at the 100 mA operating point of the
same run (``iq_full_ua``). The specification's stretch row asks for at most 1 ps. At our C_L and
dI that means dV x I_Q may be at most 50 uV x A, for example 57 mV at the 876 uA we draw at tt, or
333 uA at the 150 mV of the peak deviation row.

The script
----------

papril/measure/fom.py holds the formula, and the step measurement calls it for ``fom_ps``. From the
command line it takes C_L, dV and dI in SI units and either I_Q or the current efficiency
I_max / (I_max + I_Q) in % with its I_max. An efficiency must be given exactly as printed, because
a printed 99.78 % stands for anything from 99.775 to 99.785 %, and the script prints the interval
of I_Q and of the figure that this allows. The preprint's own inputs, for example:

.. code-block:: text

   $ build/venv/bin/python -m papril.measure.fom --cl 200e-12 --dv 0.1004 --step 0.4 --efficiency 99.78 --imax 0.4
   iq_ua = 881.94027
   iq_ua_low = 861.85298
   iq_ua_high = 902.02957
   fom_ps = 0.1106835
   fom_ps_low = 0.10816255
   fom_ps_high = 0.11320471

A missing option, a value that is not a positive number, or an efficiency at or over 100 % or at
or under 0 ends the command with a message and a non-zero exit status.

Check against the preprint
--------------------------

The preprint compares its FOM with five FVF-based LDOs in Table 2. We take every column from its
own printed inputs and ask whether the printed FOM can come out of them. dI is the printed load
range and I_max its upper end. The C_L of [21] is printed as 0-100 pF and read as 100 pF. Only the
rounding of the efficiency is carried into the interval, and every other input is taken as exact.
A column holds when the rounding interval of its published figure (0.113 stands for 0.1125 up to
0.1135) overlaps the computed interval. The inputs are in tests/fixtures/preprint_table2.csv, and
the intervals below are those of tests/test_fom.py at commit 25acaa7 (2026-12-23).

.. list-table::
   :header-rows: 1
   :widths: 10 10 8 12 10 18 10 10

   * - column
     - C_L
     - dV (mV)
     - load (mA)
     - efficiency (%)
     - computed FOM (ps)
     - published (ps)
     - holds
   * - [18]
     - 2.8 pF
     - 250
     - 0.1 to 20
     - 99.54
     - 0.162 to 0.165
     - 0.163
     - yes
   * - [19]
     - 100 pF
     - 350
     - 0.04 to 100
     - 99.998
     - 0.00525 to 0.00876
     - 0.0056
     - yes
   * - [21]
     - 100 pF
     - 375
     - 0 to 50
     - 99.87
     - 0.939 to 1.01
     - 0.945
     - yes
   * - [28]
     - 200 pF
     - 100
     - 0 to 15
     - 99.98
     - 0.200 to 0.333
     - 0.21
     - yes
   * - [29]
     - 5 pF
     - 86
     - 3 to 300
     - 99.98
     - 0.000219 to 0.000366
     - 0.0065
     - no
   * - [30]
     - 1 uF
     - 35.8
     - 0 to 300
     - 99.991
     - 10.1 to 11.3
     - 10.7
     - yes
   * - this work
     - 200 pF
     - 100.4
     - 0 to 400
     - 99.78
     - 0.108 to 0.113
     - 0.113
     - yes

The preprint's own 0.113 ps holds only through the rounding of its efficiency. At exactly 99.78 %
the figure is 0.111 ps, and I_Q lies between 0.862 and 0.902 mA. The nearest printed efficiencies
that no longer give 0.113 ps are 99.76 % (0.118 to 0.123 ps) and 99.79 % (0.103 to 0.108 ps), while
99.77 % still does (0.113 to 0.118 ps). [19], [21] and [28] also hold only through their rounding.
At its printed 99.98 %, for example, [28] gives 0.267 ps.

[29] does not hold. Its printed inputs give 18 to 30 times less than the published 0.0065 ps, far
more than any rounding of its inputs explains, so the test keeps it as a listed miss (a strict
xfail) with that interval as its reason.

The LDO's own figures
---------------------

The figures below come from ``signoff sim signoff/ldo.toml step --schematic -j 2`` at commit
d5c997f (2026-12-23). Every corner peaks on the rising edge, and the row is missed at all three.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 16 16

   * - corner
     - peak deviation (mV)
     - I_Q at 100 mA (uA)
     - FOM (ps)
     - at most 1 ps
   * - tt
     - 306.52
     - 875.67
     - 5.368
     - missed
   * - ss_hot
     - 413.83
     - 909.75
     - 7.530
     - missed
   * - ff_cold
     - 245.74
     - 919.15
     - 4.517
     - missed

By hand at tt, from the printed ``peak_dev_mv = 306.51979`` and ``iq_full_ua = 875.66657``:

.. code-block:: text

   200e-12 F x 0.30651979 V          = 6.1304e-11 C
   6.1304e-11 C x 875.66657e-6 A     = 5.3682e-14 C x A
   5.3682e-14 C x A / (0.1 A)^2      = 5.368e-12 s = 5.368 ps

The run printed ``fom_ps = 5.3681826``. A run at tt alone,
``signoff sim signoff/ldo.toml step --schematic --corner tt -j 2`` at the same commit, printed the
same three figures. The test of the step bench makes the same comparison on its own run at tt,
within 1 %.

The figure follows the peak deviation. A design that just met the 150 mV row at the same I_Q
would still give 2.6 ps at tt, so the stretch row needs a lower I_Q at 100 mA as well.
