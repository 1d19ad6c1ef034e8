LDO under mismatch
==================

Mismatch moves the LDO in two ways, and only one of them shows at the output. Any offset in the
DC path (the error amplifier's pair, M1 against its tail, the level shifter) is a small error
that the error amplifier removes, since it holds VSENSE / 2 on VREF. Over 30 samples at tt the
output error's mean plus and minus 3 sigma spans -0.70 % to +0.63 %, and that is all the dc bench
can see. The other effects are hidden from the error amplifier. The boosters (the overshoot
detector's MRS, MRL, MRM, MRP and MRV, the droop detector's MSP and MSF) are biased off at rest,
and an offset between a booster's sensing device and the device it copies can turn it on at rest.
A booster that conducts at rest adds loop gain at light load, where the phase margin is lowest,
and adds current at zero load. The no-load current is also a sum of mirror
copies of the 10 uA reference, and every copy carries its own error.

We therefore size each booster for a 4.5 sigma offset and run the light-load loop, the load step
and the no-load current on the kit's mismatch samples at every corner.

Boosters at rest
----------------

``python -m papril.ldo.boosters`` puts an offset in series with the gate of the small device of
each booster pair, in the sense that turns its booster on, and prints the gm of each device over
the gm of M1 at 0 mA. The offset sigma of each pair comes from the mismatch coefficients of the
HV devices (7 mV um for NMOS, 4.5 mV um for PMOS) and the area of both devices. The figures below
are from ``python -m papril.ldo.report`` at commit 8e12558 (2026-12-24), the kept design.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20 20

   * - pair
     - booster it drives
     - sigma (mV)
     - 4.5 sigma (mV)
   * - M1R against M1
     - overshoot detector: MRS, MRL, MRM, MRP, MRV
     - 1.23
     - 5.5
   * - M1S against M1
     - droop detector: MSP, MSF
     - 2.13
     - 9.6
   * - MF1 against MLS
     - PFA: MF3, MF4
     - 3.20
     - 14.4
   * - MD3 against MD1
     - CCDB: MTB
     - 0.44
     - 2.0

At 4.5 sigma the off-at-rest devices stay at or under 0.01 % of M1's gm at every corner, where the
limit is 5 %. MTB and MF3 are class A. They rest at 60 to 63 % and 1.7 to 3.2 % of M1's gm, and move
by under one point of that at 4.5 sigma.

The same offset copy also gives the no-load current and the rest current of each off-at-rest
device, against the 500 uA limit. The worst is ff_cold at 4.5 sigma, 477.8 uA, 3.2 uA above the
design without offsets, and no off-at-rest device carries more than 2.3 nA (MRS at ss_hot).
tests/test_boosters.py holds the no-load current of the copy under the limit at every corner.

The sampled bench
-----------------

benches/mc.sp holds every sampled figure in one deck, so a sample costs one netlist load. It takes
the operating points at 0 and 100 mA, runs the loop gain at 0 and 1 mA with the Tian probe of the
loop bench, and runs both load-step edges exactly as the step bench does, each edge from the
operating point of its starting load. The probe stays in the deck for the step, where its voltage
source is a short and its current source carries nothing. Every operating point starts from
VOUT = 2.5 V, because one sample of the dc bench once found a solution with VOUT far below ground.
papril/measure/mc.py reads the files with the loop and step measurements and prints:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - figure
     - meaning
   * - ``pm_deg``
     - the smaller of ``pm_0ma_deg`` and ``pm_1ma_deg``
   * - ``pm_0ma_deg``, ``pm_1ma_deg``
     - phase margin at 0 and 1 mA, as the loop bench gives it
   * - ``gain_margin_0ma_db``, ``gain_margin_1ma_db``
     - gain margin at 0 and 1 mA, with ``gain_margin_0ma_note``, ``ugf_0ma_hz``, ``crossings_0ma``
       and the same at 1 mA, as the loop bench gives them
   * - ``iq_noload_ua``
     - current drawn from VIN at 0 mA
   * - ``peak_dev_mv``, ``recovery_us``, ``fom_ps``
     - as the step bench gives them, with each edge's undershoot, overshoot and recovery

signoff runs a sample from the kit's ``*_mismatch`` library entries with ``.option seed``. Sample
k uses seed k at every corner, and ``--seed S`` gives seed 10000 S + k. A sample keeps its draw
across ``alterparam`` and ``reset``: at tt, seed 1, an operating point at 0 mA taken before and
after a reset at 100 mA gave the same vea, VOUT and VIN current to ten digits. Sample k of the dc
bench draws the same devices as sample k of the mc bench (the 30 no-load currents at tt agree to
six digits).

With no mismatch, the figures of the mc bench agree with the loop, step and dc benches on the same
netlist. tests/test_measure_mc.py holds them within 0.5 degree and 1 %, and in ``signoff sim``
runs of the four benches at tt (commit 0318bc5) they agree in every printed digit (52.98 and
60.72 degrees, 306.5 mV, 429.1 uA).

Rows and run time
-----------------

The rows below are the sampled forms of four binding rows. They use the specification's limits
and hold at every corner on every sample. CI runs 5 samples at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 25 20 25

   * - row
     - figure
     - limit
     - of the row
   * - ``mc_phase_margin``
     - ``mc.pm_deg``
     - at least 45 deg
     - ``phase_margin``
   * - ``mc_peak_deviation``
     - ``mc.peak_dev_mv``
     - at most 150 mV
     - ``peak_deviation``
   * - ``mc_recovery``
     - ``mc.recovery_us``
     - at most 1 us
     - ``recovery``
   * - ``mc_quiescent_noload``
     - ``mc.iq_noload_ua``
     - at most 500 uA
     - ``quiescent_noload``

One sample on the schematic takes 10.8 s at tt, 9.0 s at ss_hot and 9.3 s at ff_cold in
ngspice alone on one thread (the deck of sample 1, run by hand at commit 0318bc5). The CI subset
of 15 runs therefore needs about 2.5 minutes of one core. ``signoff sim signoff/ldo.toml mc
--schematic -j 2`` ran it in 83 s on two cores at the same commit, while other work shared the
machine. The extracted
netlist is expected to be slower, and the subset then shrinks in samples, never in corners or
figures.

Results of 30 samples
---------------------

The tables come from two runs on the schematic of the kept design at commit 42a5d43, on
2026-12-24:

- ``signoff sim signoff/ldo.toml mc --schematic --samples 30 -j 3 --out build/mc30``, from 01:05
  to 01:10 UTC
- ``signoff sim signoff/ldo.toml dc --schematic --corner tt --samples 30 -j 3 --out build/dc30``,
  within 01:10 UTC

``python -m papril.ldo.mismatch build/mc30 build/dc30 --out doc/ldo_mismatch_tables.rst``
generates them. The worst is the least for the margins and the greatest for the rest.

.. include:: ldo_mismatch_tables.rst

The phase margin holds on every sample, with at least 58.4 degrees (ss_hot, seed 5), and its
sigma is under a degree at every corner. A booster that conducts at rest costs tens of degrees at
light load (Design review of the LDO plan, finding 13), and none does on these samples. The
recovery holds everywhere too, 0.48 us at worst (ss_hot, seed 15). The peak deviation misses on
every sample, as it does on the nominal schematic, and spreads by 5 to 7 mV over the samples.

The no-load current now holds on every sample at every corner, with 481.3 uA at worst (ff_cold,
seed 11) and a sigma of 4.4 uA there. The design before the hot window missed on two samples of
30 at ff_cold, as the next section records. The hot window cut the bleed from 120 to 100 uA and
put 10 uA into the battery, and attempt 7 added 9 uA to the overshoot detector, which left the
nominal ff_cold at 474.6 uA, 12.7 uA lower than before.

The gain margin at 1 mA is 58 to 64 dB on every sample. The crossing of -180 degrees below the
unity-gain frequency that the design before the hot window showed at ff_cold, and on four samples
at tt, does not appear on the kept design at the three corners.

No-load current at ff_cold before the hot window
------------------------------------------------

On the design of attempt 4 (commit 0318bc5, 2026-12-23), two samples of 30 drew more than 500 uA
at ff_cold: seed 12 drew 501.9 uA and seed 23 501.5 uA.
The same two seeds draw the most at tt and ss_hot as well, where the limit is far away. We ran the
operating point at 0 mA of each with the sample's own deck, its control section replaced by one
that prints the current of every MOS device, and compared them with the nominal ff_cold deck:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - branch (uA)
     - nominal
     - seed 12
     - seed 23
   * - current from VIN
     - 487.3
     - 501.9
     - 501.5
   * - bias reference MB0
     - 11.30
     - 11.33
     - 11.32
   * - its copy into vbn, MB2
     - 11.37
     - 11.60
     - 11.57
   * - minimum pass current MBL
     - 154.6
     - 159.6
     - 159.8
   * - vpg pull-up MLSP (and MLS below it)
     - 128.0
     - 132.9
     - 133.6
   * - FVF tail through M1
     - 32.9
     - 36.4
     - 34.0
   * - of which MTB
     - 18.8
     - 22.0
     - 19.4
   * - MRS, MRL, MRM, MRP, MRV, MSP, MSF
     - under 2 pA each
     - under 2 pA each
     - under 2 pA each

No booster conducts. The reference itself barely moves, but MB2 copies it into vbn about 2 % high
at both seeds, and the NMOS copies of vbn (MBL, MT and MLSK, which sets MLSB and MLSP) run 3 to 4 %
high. MBL and MLSP carry 280 uA between them, so those few percent are 10 uA. At seed 12 the CCDB
(MD1 to MD4 and its copy MTB) adds 3 uA more in MTB. The nominal design leaves only 13 uA below the limit at
ff_cold, and the sigma there is 6.5 uA, so a sample about 2 sigma high misses. The fix was margin
in the class-A budget at ff_cold (MBL's 155 uA was the largest single item) rather than in the
boosters. The 5 samples of CI reached 491.8 uA and did not show it. The kept design takes the
bleed to 100 uA and leaves 25 uA below the limit at ff_cold, about 6 sigma.
