CI times
========

Steps of ``bash .ci/run`` on a clean clone with an empty HOME, pinned to two cores
(``taskset -c 0,1``), run of 2026-12-23 on commit "Compare the extracted strap drop of the pass
device with the hand budget". These replace the estimates of the architecture's CI budget for the
steps that exist so far.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - step
     - count
     - seconds
   * - install (venv from requirements.txt; no Debian package was missing)
     -
     - 22
   * - build (templates, primitives)
     - 4 cells
     - 23
   * - test (pytest, with one ``signoff extract`` of parray_pass)
     - 85 tests
     - 63
   * - signoff primitives (DRC, LVS, RC extraction, bench pass_dc at ss_hot)
     - 4 cells
     - 33
   * - signoff ldo (nothing built; every binding row open)
     - 2 cells
     - 1
   * - total
     -
     - 142

Extraction of parray_pass with parasitics = "rc" (6 rows, 480 gated fingers plus dummies;
14,544 resistors): 18 s for ``signoff extract`` alone on the same two cores, and 17 s for the
pex check of all four cells inside ``signoff run``, where DRC and LVS run alongside.
