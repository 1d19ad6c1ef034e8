CI times
========

Steps of ``bash .ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1``), run of 2026-12-23 on commit 7b0f3ec ("Load step: MSP's sizes as run"),
with other work running on the remaining cores. These replace the estimates of the
architecture's CI budget for the steps that exist so far.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - count
     - seconds
   * - install (venv from requirements.txt; no Debian package was missing)
     -
     - 16
   * - build (templates, primitives, the LDO netlist)
     - 4 cells, 1 netlist
     - 17
   * - test (pytest, with one ``signoff extract`` of parray_pass, the budgets' ngspice runs and the
       loop at 0 and 1 mA on the 4.5 sigma booster copy)
     - 355 tests and one listed miss
     - 85
   * - signoff primitives (DRC, LVS, RC extraction, bench pass_dc at ss_hot)
     - 4 cells
     - 21
   * - signoff ldo on the schematic (loop at 4 loads, step, dc, psrr, ea, startup at 3 corners;
       dc on 30 samples; faults pass_quarter and miller_one_unit)
     - 6 benches
     - 101
   * - total
     -
     - 240

Inside the signoff ldo step the spec check took 80 s and the two faults 21 s. ``make test``
builds again before it tests, so the build runs twice; the test step's 85 s include that.

Extraction of parray_pass with parasitics = "rc" (6 rows, 480 gated fingers plus dummies;
14,544 resistors): 18 s for ``signoff extract`` alone on two cores, in the run of the skeleton
issue.
