CI times
========

Steps of ``bash .ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1``), run of 2026-12-23 on commit 70a7f2b ("Kit KLayout LVS of every primitive
on its CDL netlist (make kit-lvs, a CI step), one build for make build and make test, pending
and README"), with the remaining cores idle. These replace the estimates of the architecture's
CI budget for the steps that exist so far.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - count
     - seconds
   * - install (venv from requirements.txt; no Debian package was missing)
     -
     - 17
   * - build (templates, primitives, matched arrays, their CDL netlists, the LDO netlist), once
     - 10 cells, 1 netlist
     - 55
   * - test (pytest, with one ``signoff extract`` of parray_pass, the kit LVS of mos_nf4, abba_p2
       and abba_p8, the centroid check, the budgets' ngspice runs, the loop at 0 and 1 mA on the
       4.5 sigma booster copy, the mc bench against loop, step and dc at tt, the step bench for
       the FOM, and the two start-up branch copies)
     - 615 tests and two listed misses
     - 166
   * - kit lvs (``make kit-lvs``: the kit's KLayout LVS deck on every primitive)
     - 10 cells
     - 18
   * - signoff primitives (DRC, LVS, RC extraction, bench pass_dc at ss_hot, fault centroid_swap)
     - 10 cells
     - 23
   * - signoff ldo on the schematic (loop at 4 loads, step, dc, psrr, ea, startup at 3 corners;
       startup_slow at 3 corners and at -40 C; dc on 30 samples at tt; mc on 5 samples at 3
       corners; faults pass_quarter and miller_one_unit)
     - 8 benches
     - 225
   * - total
     -
     - 504

Inside the signoff ldo step the spec check took 196 s and the two faults 28 s. The mc bench
costs 9 to 11 s a sample on one thread and startup_slow 7 to 9 s a point (LDO under mismatch,
Start-up). The build runs once: ``make test`` and the signoff targets depend on the stamp
build/built, which the build step leaves. An earlier two-core run of the same commit, cut off in
the signoff ldo step, took 32 s to install, 88 s to build, 284 s to test and 35 s for kit lvs;
the run above is the one that finished.

Extraction of parray_pass with parasitics = "rc" (6 rows, 480 gated fingers plus dummies;
14,544 resistors): 18 s for ``signoff extract`` alone on two cores, in the run of the skeleton
issue.
