CI times
========

Steps of ``bash .ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1``), run of 2026-12-23 on commit 05ed2d7 ("Checks: one cell reader and one
command line for the centroid and ring checks"), with the guard rings, the MIM and rppd arrays and
the ring check in place and the remaining cores idle. These replace the estimates of the
architecture's CI budget for the steps that exist so far.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - count
     - seconds
   * - install (venv from requirements.txt; no Debian package was missing)
     -
     - 15
   * - build (templates, primitives, matched arrays, rings, MIM and rppd arrays, their CDL
       netlists, the LDO netlist), once
     - 18 cells, 1 netlist
     - 57
   * - test (pytest, with ``signoff extract`` of parray_pass, cmim_6x6, rppd_p4 and rppd_s16 and
       their ngspice runs, the kit LVS of mos_nf4, abba_p2, abba_p8, the MIM and rppd arrays and
       their damaged CDL copies, the centroid and ring checks, the budgets' ngspice runs, the loop
       at 0 and 1 mA on the 4.5 sigma booster copy, the mc bench against loop, step and dc at tt,
       the step bench for the FOM, and the two start-up branch copies)
     - 738 tests and two listed misses
     - 208
   * - kit lvs (``make kit-lvs``: the kit's KLayout LVS deck on every primitive)
     - 18 cells
     - 29
   * - signoff primitives (DRC, LVS, extraction, bench pass_dc at ss_hot, faults centroid_swap
       and ring_gap)
     - 18 cells
     - 27
   * - signoff ldo on the schematic (loop at 4 loads, step, dc, psrr, ea, startup at 3 corners;
       startup_slow at 3 corners and at -40 C; dc on 30 samples at tt; mc on 5 samples at 3
       corners; faults pass_quarter and miller_one_unit)
     - 8 benches
     - 179
   * - total
     -
     - 515

Inside the signoff ldo step the spec check took 159 s and the two faults 20 s. Inside the
signoff primitives step the checks run side by side: drc reported 20 s, lvs 16 s, pex 17 s and
the two faults 3 s. The kit LVS took 3.0 to 4.3 s a cell on two workers. The mc bench costs 9 to
11 s a sample on one thread and startup_slow 7 to 9 s a point (LDO under mismatch, Start-up).
The build runs once: ``make test`` and the signoff targets depend on the stamp build/built, which
the build step leaves. The run of commit 70a7f2b, before the rings and passive arrays, took 504 s
on two cores with 10 cells and 615 tests.

Extraction of parray_pass with parasitics = "rc" (6 rows, 480 gated fingers plus dummies;
14,544 resistors): 18 s for ``signoff extract`` alone on two cores, in the run of the skeleton
issue.
