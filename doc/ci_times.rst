CI times
========

Steps of ``bash .ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1``), run of 2026-12-23 on commit b558647 ("Pending, README and the design
review table after the FOM, the study, startup_slow and the mc runs"), with the remaining cores
idle. These replace the estimates of the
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
   * - build (templates, primitives, the LDO netlist)
     - 4 cells, 1 netlist
     - 19
   * - test (pytest, with one ``signoff extract`` of parray_pass, the budgets' ngspice runs, the
       loop at 0 and 1 mA on the 4.5 sigma booster copy, the mc bench against loop, step and dc
       at tt, the step bench for the FOM, and the two start-up branch copies)
     - 543 tests and two listed misses
     - 137
   * - signoff primitives (DRC, LVS, RC extraction, bench pass_dc at ss_hot)
     - 4 cells
     - 27
   * - signoff ldo on the schematic (loop at 4 loads, step, dc, psrr, ea, startup at 3 corners;
       startup_slow at 3 corners and at -40 C; dc on 30 samples at tt; mc on 5 samples at 3
       corners; faults pass_quarter and miller_one_unit)
     - 8 benches
     - 234
   * - total
     -
     - 432

Inside the signoff ldo step the spec check took 209 s and the two faults 24 s. The mc bench
costs 9 to 11 s a sample on one thread and startup_slow 7 to 9 s a point (LDO under mismatch,
Start-up). ``make test`` builds again before it tests, so the build runs twice; the test step's
137 s include that.

Extraction of parray_pass with parasitics = "rc" (6 rows, 480 gated fingers plus dummies;
14,544 resistors): 18 s for ``signoff extract`` alone on two cores, in the run of the skeleton
issue.
