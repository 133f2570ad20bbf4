Time budget
===========

CI must finish within 60 minutes on a machine of 2 cores. Each stage has a budget, and ``.ci/run`` prints the
time of each stage as it ends (lines that start with ``stage``), so that growth is seen early. A stage that grows
past its budget is cut in what it simulates, never in what it checks.

The measured times below come from ``bash .ci/run`` on a clean clone with an empty HOME, on this project's
8-core machine, once with all cores and once held to two cores with ``taskset -c 0,1``. Stages that are not built
yet have no measurement.

.. list-table::
   :header-rows: 1

   * - Stage
     - Budget, 2 cores
     - Budget, 8 cores
     - Measured, 2 cores
     - Measured, 8 cores
   * - install and unit tests
     - 5 min
     - 4 min
     - 9 s + 5 s
     - 11 s + 7 s
   * - draw the cells and write their LEF
     - part of the next row
     - part of the next row
     - under 1 s
     - under 1 s
   * - draw, extract and characterise the cells at three corners
     - 12 min
     - 4 min
     - not built yet
     - not built yet
   * - ORFS test block
     - 5 min
     - 3 min
     - not built yet
     - not built yet
   * - ``signoff run`` cells
     - 15 min
     - 6 min
     - 16 s
     - 9 s
   * - macro generation
     - 2 min
     - 1 min
     - not built yet
     - not built yet
   * - ``signoff run`` macro
     - 10 min
     - 4 min
     - not built yet
     - not built yet
   * - Monte Carlo study, 8 chips
     - 8 min
     - 3 min
     - not built yet
     - not built yet
   * - total
     - 57 min
     - 25 min
     - 31 s
     - 27 s

The cells' ``signoff run`` covers drc, abutment, lvs, pex, lef, original, logic and rebuilt for the nine cells of
the first stage; its Liberty, arcs, routed and specification items are open and take no time yet. The unit tests
include one short ngspice run at tt of the pulse study. The pulse study itself (``python3 -m wanderbits.pulse``,
three corners on the schematics) takes about 15 s on three cores and is not part of CI.
