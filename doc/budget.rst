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
     - 22 s + 106 s
     - 21 s + 80 s
   * - draw the cells and write their LEF
     - part of the next row
     - part of the next row
     - 1 s
     - under 1 s
   * - draw, extract and characterise the cells at three corners
     - 12 min
     - 4 min
     - 11 min 15 s (1 s + 3 s + 671 s)
     - 3 min 10 s (0 s + 2 s + 188 s)
   * - ORFS test block
     - 5 min
     - 3 min
     - not built yet
     - not built yet
   * - ``signoff run`` cells
     - 15 min
     - 6 min
     - 126 s
     - 45 s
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
     - 15 min 29 s
     - 5 min 36 s

The characterisation runs 27 ngspice processes, one for each cell, part of its plan and corner, on ``JOBS`` cores
(all of them by default), and the four parts of the flip-flop's setup and hold at each corner take two thirds of
the processor time (889 of 1333 s in the 2-core run). It was brought under its budget on 2 cores by searching each constraint over a range that fits
it, in 10 steps, with time steps of at most 10 ps (see the characterisation guide). On 8 cores the longest single
process, a setup or hold part of the flip-flop, sets the stage's time.

The unit tests include the second simulations of the flip-flop at tt_025C_1v80 (about 80 s of ngspice on three
cores) and short ngspice runs of the spice module and of one search deck of the pulse study. The cells' ``signoff run`` covers every
check of the nine cells, the bench ``pulse`` at the three corners among them; the routed block and the paper bench
are open and take no time yet. The pulse study itself (``python3 -m wanderbits.pulse``, three corners on the
schematics) and the retention bench are not part of CI.
